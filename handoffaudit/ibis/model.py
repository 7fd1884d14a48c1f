# =============================================================================
# model.py   IBIS file, component and model data classes
# =============================================================================

from dataclasses import dataclass, field
from typing import Generic, List, NamedTuple, Optional, TypeVar

COLUMNS = ("typ", "min", "max")
DEFAULT_R_LOAD = 50.0

Value = TypeVar("Value")


@dataclass(frozen=True)
class Corners(Generic[Value]):
    """One typ, min, max triple; None stands for NA."""
    typ: Value
    min: Optional[Value] = None
    max: Optional[Value] = None

    def column(self, name):
        if name not in COLUMNS:
            raise KeyError(f"unknown column {name!r}; known: {', '.join(COLUMNS)}")
        return getattr(self, name)

    def values(self):
        return (self.typ, self.min, self.max)

    def present(self):
        return [value for value in self.values() if value is not None]

    def extremes(self):
        """typ kept, min the least and max the greatest of the columns given.

        A column that is NA stays NA and takes no part in the least and
        greatest, so Min <= Typ <= Max holds and typ is never replaced.
        """
        if self.typ is None:
            raise ValueError("NA (None) in the typ column")
        present = self.present()
        return Corners(self.typ,
                       None if self.min is None else min(present),
                       None if self.max is None else max(present))

    def by_magnitude(self):
        """Same values sorted so that min <= typ <= max (NA kept as typ)."""
        present = sorted(self.present())
        if len(present) != 3:
            return Corners(self.typ, self.min, self.max)
        return Corners(present[1], present[0], present[2])


class Slope(NamedTuple):
    """One [Ramp] entry, written dV/dt: the 20 to 80% swing and its time."""
    dv: float
    dt: float

    @property
    def rate(self):
        return self.dv / self.dt


class Extra(NamedTuple):
    """A known keyword kept as text, written back unchanged.

    text holds the rest of the keyword line, then each non-blank line below
    it (nested keyword lines included, the closing [End ...] line of a block
    left out), comments removed. after names the modelled keyword it
    follows in its scope, with a count where the keyword repeats
    ("Pulldown", "Rising Waveform 2", "Model 1"); None places it first.
    """
    keyword: str
    text: str
    after: Optional[str] = None


@dataclass
class ViTable:
    """A V-I table; voltages are the table's own axis.

    [Pulldown] and [GND Clamp] voltages are pin voltages above the table's
    ground reference. [Pullup] and [POWER Clamp] voltages are Vcc - V(pin),
    with Vcc from the model's reference keyword or [Voltage Range].
    """
    voltage: List[float]
    current: List[Corners[float]]
    relative: bool = False

    def column(self, name):
        return [point.column(name) for point in self.current]

    def at_pin(self, vcc, ground=0.0):
        """Pin voltages of the rows for a given Vcc (and ground)."""
        if not self.relative:
            return [ground + volts for volts in self.voltage]
        return [vcc - volts for volts in self.voltage]


@dataclass
class Ramp:
    """[Ramp]; each edge is Corners of Slope, None where the edge is absent."""
    dv_dt_r: Optional[Corners[Slope]] = None
    dv_dt_f: Optional[Corners[Slope]] = None
    r_load: Optional[float] = None

    def load(self):
        """R_load, or the IBIS default of 50 ohm when the file gives none."""
        return DEFAULT_R_LOAD if self.r_load is None else self.r_load


@dataclass
class Waveform:
    """[Rising Waveform] or [Falling Waveform]: fixture and V-t table."""
    r_fixture: float
    v_fixture: float
    time: List[float] = field(default_factory=list)
    voltage: List[Corners[float]] = field(default_factory=list)
    v_fixture_min: Optional[float] = None
    v_fixture_max: Optional[float] = None
    c_fixture: Optional[float] = None
    l_fixture: Optional[float] = None
    r_dut: Optional[float] = None
    l_dut: Optional[float] = None
    c_dut: Optional[float] = None

    def column(self, name):
        return [point.column(name) for point in self.voltage]

    def fixture(self, column="typ"):
        """V_fixture of a column; min and max fall back to typ."""
        value = {"typ": self.v_fixture, "min": self.v_fixture_min,
                 "max": self.v_fixture_max}[column]
        return self.v_fixture if value is None else value


@dataclass
class Package:
    r_pkg: Corners
    l_pkg: Corners
    c_pkg: Corners


@dataclass
class Pin:
    name: str
    signal: str
    model: str
    r_pin: Optional[float] = None
    l_pin: Optional[float] = None
    c_pin: Optional[float] = None


@dataclass
class Component:
    name: str
    manufacturer: str
    package: Package
    pins: List[Pin] = field(default_factory=list)
    extra: List[Extra] = field(default_factory=list)


@dataclass
class Model:
    name: str
    model_type: str
    c_comp: Optional[Corners]
    voltage_range: Optional[Corners] = None
    temperature_range: Optional[Corners] = None
    polarity: Optional[str] = None
    enable: Optional[str] = None
    pullup_reference: Optional[Corners] = None
    pulldown_reference: Optional[Corners] = None
    power_clamp_reference: Optional[Corners] = None
    gnd_clamp_reference: Optional[Corners] = None
    pulldown: Optional[ViTable] = None
    pullup: Optional[ViTable] = None
    gnd_clamp: Optional[ViTable] = None
    power_clamp: Optional[ViTable] = None
    extra: List[Extra] = field(default_factory=list)
    ramp: Optional[Ramp] = None
    rising_waveforms: List[Waveform] = field(default_factory=list)
    falling_waveforms: List[Waveform] = field(default_factory=list)
    vinl: Optional[float] = None
    vinh: Optional[float] = None
    vmeas: Optional[float] = None
    cref: Optional[float] = None
    rref: Optional[float] = None
    vref: Optional[float] = None
    # other [Model] sub-parameter lines (C_comp_pullup, Rref_diff, ...)
    extra_parameters: List[str] = field(default_factory=list)

    def reference(self, table, column="typ"):
        """Voltage a table's axis is measured from.

        [Pullup] and [POWER Clamp] use their reference keyword, else
        [Voltage Range]. [Pulldown] and [GND Clamp] use theirs, else 0 V.
        """
        keyword, fallback = {
            "pullup": (self.pullup_reference, self.voltage_range),
            "power_clamp": (self.power_clamp_reference, self.voltage_range),
            "pulldown": (self.pulldown_reference, Corners(0.0, 0.0, 0.0)),
            "gnd_clamp": (self.gnd_clamp_reference, Corners(0.0, 0.0, 0.0)),
        }[table]
        source = keyword if keyword is not None else fallback
        if source is None:
            raise ValueError(f"model {self.name} has no Vcc for [{table}]")
        value = source.column(column)
        if value is None:
            raise ValueError(f"model {self.name} has NA as the {column} "
                             f"reference of [{table}]")
        return value

    def vcc(self, table, column="typ"):
        """Vcc of a Vcc-relative table: its reference keyword, else [Voltage Range]."""
        if table not in ("pullup", "power_clamp"):
            raise KeyError(f"[{table}] is not a Vcc-relative table")
        return self.reference(table, column)

    def pin_voltages(self, table, column="typ"):
        """Pin voltages of a table's rows at one column's references."""
        rows = getattr(self, table)
        if rows is None:
            raise ValueError(f"model {self.name} has no [{table}]")
        if rows.relative:
            return rows.at_pin(self.reference(table, column))
        return rows.at_pin(None, self.reference(table, column))


@dataclass
class IbisFile:
    ibis_ver: str
    file_name: str
    file_rev: str
    components: List[Component] = field(default_factory=list)
    models: List[Model] = field(default_factory=list)
    source: Optional[str] = None
    notes: Optional[str] = None
    disclaimer: Optional[str] = None
    copyright: Optional[str] = None
    # keywords outside components and models, kept as text
    extra: List[Extra] = field(default_factory=list)
    # [Date] as read; never written, so not part of equality
    date: Optional[str] = field(default=None, compare=False)

    def model(self, name):
        for model in self.models:
            if model.name.lower() == name.lower():
                return model
        raise KeyError(f"no [Model] {name}")
