# =============================================================================
# pad.py   One IBIS model column and its switching coefficients
# =============================================================================

from dataclasses import dataclass, field
from pathlib import Path
from typing import List, Optional

import numpy as np

from handoffaudit.ibis import read_file
from handoffaudit.ibis.model import COLUMNS, Slope
from handoffaudit.ibis.table import interpolate
from handoffaudit.ibis.units import NumberFormatError, parse_value

EDGES = ("rising", "falling")

# Model_type groups by the drivers they carry
PUSH_PULL = {"Output", "I/O", "3-state", "Output_ECL", "I/O_ECL", "3-state_ECL",
             "Output_diff", "I/O_diff", "3-state_diff"}
SINK      = {"Open_drain", "I/O_open_drain", "Open_sink", "I/O_open_sink"}
SOURCE    = {"Open_source", "I/O_open_source"}

# Least sine of the angle between the two fixture equations, least
# |Ipd - Ipu| / (|Ipd| + |Ipu|) with one fixture, and least driver current
# relative to the table's largest in an open-drain solve
CONDITION_LIMIT = 1e-3

# [Ramp] gives the 20 to 80% time, so the full ramp takes dt / 0.6
RAMP_SHARE = 0.6

# C_comp split by rail; its sum must equal C_comp
SPLIT_C_COMP    = ("c_comp_pullup", "c_comp_pulldown", "c_comp_power_clamp",
                   "c_comp_gnd_clamp")
SPLIT_TOLERANCE = 1e-6

FIXTURE_TERMS = ("l_fixture", "r_dut", "l_dut", "c_dut")
TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")


class SolverError(Exception):
    pass


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

@dataclass
class Table:
    """Current into the pin against pin voltage, linear past both ends."""
    voltage: np.ndarray
    current: np.ndarray

    def __post_init__(self):
        self.voltage = np.asarray(self.voltage, float)
        self.current = np.asarray(self.current, float)
        if len(self.voltage) < 2 or len(self.voltage) != len(self.current):
            raise SolverError("a V-I table needs two or more rows of voltage and current")
        if np.any(np.diff(self.voltage) <= 0):
            raise SolverError("V-I table voltages must rise")

    def __call__(self, volts):
        return interpolate(self.voltage, self.current, volts)

    def slope(self, volts):
        index = np.clip(np.searchsorted(self.voltage, volts, side="right") - 1,
                        0, len(self.voltage) - 2)
        return ((self.current[index + 1] - self.current[index])
                / (self.voltage[index + 1] - self.voltage[index]))


@dataclass
class Fixture:
    """One waveform table of a column and the fixture it was taken into."""
    r_fixture: float
    v_fixture: float
    time: np.ndarray
    voltage: np.ndarray
    c_fixture: float = 0.0


@dataclass
class RampColumn:
    rising: Optional[Slope]
    falling: Optional[Slope]
    r_load: float


# -----------------------------------------------------------------------------
# Model column
# -----------------------------------------------------------------------------

@dataclass
class PadModel:
    name: str
    model_type: str
    column: str
    vcc: float
    c_comp: float
    r_pkg: float = 0.0
    l_pkg: float = 0.0
    c_pkg: float = 0.0
    pulldown: Optional[Table] = None
    pullup: Optional[Table] = None
    gnd_clamp: Optional[Table] = None
    power_clamp: Optional[Table] = None
    rising: List[Fixture] = field(default_factory=list)
    falling: List[Fixture] = field(default_factory=list)
    ramp: Optional[RampColumn] = None

    @classmethod
    def from_ibis(cls, ibis_file, model_name, column="typ", pin=None):
        """A model of a file at one column, with the package of its component.

        A pin's own R_pin, L_pin and C_pin replace the [Package] values
        where the pin gives them.
        """
        if isinstance(ibis_file, (str, Path)):
            ibis_file = read_file(ibis_file)
        try:
            model = ibis_file.model(model_name)
        except KeyError:
            known = ", ".join(item.name for item in ibis_file.models) or "none"
            raise SolverError(f"no [Model] {model_name} in the file (models: {known})") from None
        component, chosen = find_component(ibis_file, model.name, pin)
        package = [corner_value(getattr(component.package, name), column,
                                f"{name.capitalize()} of [Package] in {component.name}")
                   for name in ("r_pkg", "l_pkg", "c_pkg")]
        if chosen is not None:
            for index, value in enumerate((chosen.r_pin, chosen.l_pin, chosen.c_pin)):
                if value is not None:
                    package[index] = float(value)
        return cls.from_model(model, column, package)

    @classmethod
    def from_model(cls, model, column="typ", package=(0.0, 0.0, 0.0)):
        """One column of every keyword. C_comp and [Package] columns are
        ordered by magnitude in the file, and the column of the same name
        is taken from them too."""
        if column not in COLUMNS:
            raise SolverError(f"unknown column {column!r}; known: {', '.join(COLUMNS)}")
        kind = drive(model.model_type)
        if kind == "sink" and model.pullup is not None:
            raise SolverError(f"model {model.name} is {model.model_type} but has a [Pullup]")
        if kind == "source" and model.pulldown is not None:
            raise SolverError(f"model {model.name} is {model.model_type} but has a [Pulldown]")

        c_comp = corner_value(model.c_comp, column, f"C_comp of model {model.name}")
        split = split_c_comp(model, column)
        if split is not None and abs(split - c_comp) > SPLIT_TOLERANCE * max(c_comp, split):
            raise SolverError(f"model {model.name}: C_comp {c_comp:g} F and the sum of its "
                              f"split by rail {split:g} F differ in the {column} column")
        r_pkg, l_pkg, c_pkg = (float(value) for value in package)
        for name, value in (("C_comp", c_comp), ("R_pkg", r_pkg), ("L_pkg", l_pkg),
                            ("C_pkg", c_pkg)):
            if value < 0:
                raise SolverError(f"model {model.name}: {name} is negative ({value:g})")
        try:
            vcc = model.reference("pullup", column)
        except ValueError as error:
            raise SolverError(str(error)) from None

        tables = {name: pin_table(model, name, column) for name in TABLES}
        ramp = None
        if model.ramp is not None:
            ramp = RampColumn(
                None if model.ramp.dv_dt_r is None else model.ramp.dv_dt_r.column(column),
                None if model.ramp.dv_dt_f is None else model.ramp.dv_dt_f.column(column),
                model.ramp.load())
        return cls(name=model.name, model_type=model.model_type, column=column,
                   vcc=float(vcc), c_comp=c_comp, r_pkg=r_pkg, l_pkg=l_pkg, c_pkg=c_pkg,
                   rising=fixtures(model, "rising", column),
                   falling=fixtures(model, "falling", column),
                   ramp=ramp, **tables)

    @property
    def drive(self):
        return drive(self.model_type)

    def device_current(self, v_die, ku, kd):
        """Current into the die from outside without C_comp, and its slope."""
        current = np.zeros_like(np.asarray(v_die, float))
        slope = np.zeros_like(current)
        for table, weight in ((self.pulldown, kd), (self.pullup, ku),
                              (self.gnd_clamp, 1.0), (self.power_clamp, 1.0)):
            if table is not None:
                current = current + weight * table(v_die)
                slope = slope + weight * table.slope(v_die)
        return current, slope


def drive(model_type):
    if model_type in PUSH_PULL:
        return "push-pull"
    if model_type in SINK:
        return "sink"
    if model_type in SOURCE:
        return "source"
    raise SolverError(f"Model_type {model_type} does not drive the pin, so it cannot be played")


def corner_value(corners, column, what):
    if corners is None:
        raise SolverError(f"{what} is missing")
    value = corners.column(column)
    if value is None:
        raise SolverError(f"{what} is NA in the {column} column")
    return float(value)


def split_c_comp(model, column):
    """Sum of C_comp_pullup and the like, or None where the model has none.

    The rails are ideal here, so a capacitance to a rail draws the same
    current as one to ground, and the split acts as its sum.
    """
    total, found = 0.0, False
    for line in model.extra_parameters:
        words = line.split()
        if not words or words[0].lower() not in SPLIT_C_COMP:
            continue
        if len(words) != 4:
            raise SolverError(f"model {model.name}: cannot read {line!r}")
        try:
            value = parse_value(words[1 + COLUMNS.index(column)])
        except NumberFormatError as error:
            raise SolverError(f"model {model.name}: {error}") from None
        if value is None:
            raise SolverError(f"model {model.name}: {words[0]} is NA in the {column} column")
        total += value
        found = True
    return total if found else None


def find_component(ibis_file, model_name, pin):
    """Component whose [Pin] list uses the model, and the pin asked for."""
    if pin is not None:
        for component in ibis_file.components:
            for row in component.pins:
                if row.name == str(pin):
                    if row.model.lower() != model_name.lower():
                        raise SolverError(f"pin {pin} of {component.name} uses model "
                                          f"{row.model}, not {model_name}")
                    return component, row
        raise SolverError(f"no [Pin] {pin} in the file")
    users = [component for component in ibis_file.components
             if any(row.model.lower() == model_name.lower() for row in component.pins)]
    if len(users) == 1:
        return users[0], None
    if not users and len(ibis_file.components) == 1:
        return ibis_file.components[0], None
    if not users:
        raise SolverError(f"no [Component] uses model {model_name}; give a pin")
    names = ", ".join(component.name for component in users)
    raise SolverError(f"model {model_name} is used by {names}; give a pin")


def pin_table(model, name, column):
    rows = getattr(model, name)
    if rows is None:
        return None
    current = rows.column(column)
    if any(value is None for value in current):
        raise SolverError(f"model {model.name}: [{name}] is NA in the {column} column")
    try:
        volts = np.asarray(model.pin_voltages(name, column), float)
    except ValueError as error:
        raise SolverError(str(error)) from None
    order = np.argsort(volts)
    try:
        return Table(volts[order], np.asarray(current, float)[order])
    except SolverError as error:
        raise SolverError(f"model {model.name}: [{name}]: {error}") from None


def fixtures(model, edge, column):
    waves = model.rising_waveforms if edge == "rising" else model.falling_waveforms
    found = []
    for number, wave in enumerate(waves, start=1):
        where = f"model {model.name}, {edge} waveform {number}"
        # The K solve places the fixture resistor and capacitor straight at
        # the die and leaves [Package] out, because IBIS takes the table
        # without the package (the reference file's package is zero in any
        # case). A fixture inductor, or R_dut, L_dut and C_dut, would need
        # their own circuit in the solve, so a nonzero one is refused rather
        # than left out.
        extra = [name for name in FIXTURE_TERMS if getattr(wave, name)]
        if extra:
            raise SolverError(f"{where}: {', '.join(extra)} is not zero, and the K solve "
                              "takes a resistor and capacitor fixture only")
        if not wave.r_fixture or wave.r_fixture <= 0:
            raise SolverError(f"{where}: R_fixture must be positive")
        c_fixture = float(wave.c_fixture or 0.0)
        if c_fixture < 0:
            raise SolverError(f"{where}: C_fixture is negative")
        voltage = wave.column(column)
        if any(value is None for value in voltage):
            raise SolverError(f"{where}: NA in the {column} column")
        time = np.asarray(wave.time, float)
        if len(time) < 2:
            raise SolverError(f"{where}: a waveform needs two or more points")
        if np.any(np.diff(time) <= 0):
            raise SolverError(f"{where}: time does not rise")
        if time[0] < 0:
            raise SolverError(f"{where}: time starts before 0")
        found.append(Fixture(float(wave.r_fixture), float(wave.fixture(column)),
                             time, np.asarray(voltage, float), c_fixture))
    return found


# -----------------------------------------------------------------------------
# Switching coefficients
# -----------------------------------------------------------------------------

def switching(model, edge):
    """Time, Ku and Kd of one edge, linear between the times given."""
    if edge not in EDGES:
        raise SolverError(f"unknown edge {edge!r}; known: {', '.join(EDGES)}")
    own = model.rising if edge == "rising" else model.falling
    other = model.falling if edge == "rising" else model.rising
    if not own and other:
        opposite = "falling" if edge == "rising" else "rising"
        raise SolverError(f"model {model.name} has {opposite} waveforms but no {edge} "
                          "waveform, so its waveform pair is incomplete")
    if not own:
        return ramp_switching(model, edge)
    if len(own) > 2:
        raise SolverError(f"model {model.name} has {len(own)} {edge} waveforms; "
                          "the K solve takes one or two")

    time = np.unique(np.round(np.concatenate([wave.time for wave in own]), 15))
    rows = []
    for wave in own:
        voltage = np.interp(time, wave.time, wave.voltage)
        pulldown = model.pulldown(voltage) if model.pulldown is not None else 0 * voltage
        pullup = model.pullup(voltage) if model.pullup is not None else 0 * voltage
        clamps = 0 * voltage
        for table in (model.gnd_clamp, model.power_clamp):
            if table is not None:
                clamps = clamps + table(voltage)
        # Fixture current into the pin less the clamps and C_comp. A table
        # starts and ends at rest, so its slope is zero at both ends; a one-
        # sided difference there would put the first edge step into K(0).
        slope = np.gradient(voltage, time)
        slope[0] = slope[-1] = 0.0
        rest = ((wave.v_fixture - voltage) / wave.r_fixture - clamps
                - (model.c_comp + wave.c_fixture) * slope)
        rows.append((pulldown, pullup, rest))

    kind = model.drive
    if kind == "push-pull" and len(rows) == 2:
        kd, ku = solve_pair(rows, time, model.name, edge)
    elif kind == "push-pull":
        pulldown, pullup, rest = rows[0]
        difference = pulldown - pullup
        scale = np.abs(pulldown) + np.abs(pullup)
        check(np.abs(difference) >= CONDITION_LIMIT * scale, np.abs(difference) > 0,
              time, model.name, edge, "Ku + Kd = 1 gives no Kd (the two drivers carry the "
                                      "same current)")
        kd = (rest - pullup) / difference
        ku = 1.0 - kd
    else:
        index = 0 if kind == "sink" else 1
        table = model.pulldown if kind == "sink" else model.pullup
        largest = np.max(np.abs(table.current))
        drive_current = np.array([row[index] for row in rows])
        rest = np.array([row[2] for row in rows])
        weight = np.sum(drive_current ** 2, axis=0)
        norm = np.sqrt(weight)
        check(norm >= CONDITION_LIMIT * largest, norm > 0, time, model.name, edge,
              "the driver carries no current at the fixture voltage")
        alone = np.sum(drive_current * rest, axis=0) / weight
        zero = np.zeros_like(alone)
        kd, ku = (alone, zero) if kind == "sink" else (zero, alone)
    return time, ku, kd


def solve_pair(rows, time, name, edge):
    (down_1, up_1, rest_1), (down_2, up_2, rest_2) = rows
    determinant = down_1 * up_2 - down_2 * up_1
    norms = np.hypot(down_1, up_1) * np.hypot(down_2, up_2)
    check(np.abs(determinant) >= CONDITION_LIMIT * norms, norms > 0, time, name, edge,
          "the two fixtures give the same equation for Ku and Kd")
    kd = (rest_1 * up_2 - rest_2 * up_1) / determinant
    ku = (down_1 * rest_2 - down_2 * rest_1) / determinant
    return kd, ku


def check(good, nonzero, time, name, edge, reason):
    bad = np.flatnonzero(~(good & nonzero))
    if bad.size:
        at = time[bad[0]]
        raise SolverError(f"model {name}, {edge} edge: singular or ill-conditioned K solve at "
                          f"t = {at * 1e9:.6g} ns: {reason}")


def ramp_switching(model, edge):
    slope = None
    if model.ramp is not None:
        slope = model.ramp.rising if edge == "rising" else model.ramp.falling
    if slope is None:
        keyword = "dV/dt_r" if edge == "rising" else "dV/dt_f"
        raise SolverError(f"model {model.name} has no {edge} waveform and no [Ramp] "
                          f"{keyword} in the {model.column} column")
    time = np.array([0.0, slope.dt / RAMP_SHARE])
    on = np.array([0.0, 1.0]) if edge == "rising" else np.array([1.0, 0.0])
    off = 1.0 - on
    zero = np.zeros(2)
    kind = model.drive
    if kind == "sink":
        return time, zero, off
    if kind == "source":
        return time, on, zero
    return time, on, off
