# =============================================================================
# timing.py   Timing bench loads, transistor reference and edge figures
# =============================================================================

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from handoffaudit.characterise import decks
from handoffaudit.spice import runner
from handoffaudit.spice.output import read_numbers

CACHE = Path("build") / "cache" / "bench"

EDGES = ("rising", "falling")

# Switch resistors in front of every load, ohm
R_CLOSED = 1e-3
R_OPEN   = 1e12
LEAK_VOLTS = 11.0

# Settling: over the last SETTLE_SPAN of its window an edge stays within
# SETTLE_FRACTION of its swing of the final value
SETTLE_FRACTION = 1e-3
SETTLE_SPAN     = 50e-9
MIN_SWING       = 0.05

# ngspice sets a breakpoint one delay ahead wherever the slope at a line's
# end changes by more than abs (V/s) plus rel times the slope. With the
# default abs of 1 V/s, noise in a settled tail set breakpoints closer than
# the least step, and runs with a line in use stopped with "timestep too
# small" 8 to 100 ns after their edge, so abs is 1 mV/ns, far below any edge.
LINE_ABS = 1e6

# Levels of the edge times, as fractions of the swing, and the compared figures
LEVELS = {"t20": 0.2, "t50": 0.5, "t80": 0.8}
QUANTITIES = ("t50", "t2080")

# Greatest difference of the values of a time that ngspice prints twice, V
REPEAT_TOLERANCE = 1e-6


class TimingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Load:
    """One bench load: a resistor to VDDIO / 2, a capacitor, or a line."""
    name: str
    text: str
    window: float                  # transient stop time, s
    limit: float                   # step limit, s
    resistance: float = 0.0        # to VDDIO / 2
    capacitance: float = 0.0       # at the pin, or at the line's far end
    zo: float = 0.0
    td: float = 0.0

    @property
    def line(self):
        return self.td > 0

    @property
    def probe(self):
        """Node whose edge is measured: the line's far end, else the pin."""
        return f"{self.name}_far" if self.line else "pad"

    def settings(self, active):
        """Switch resistors of the load, in use or out of use.

        Out of use, a line's input is shorted to ground and its far end is
        terminated in Z0.
        """
        name = self.name.upper()
        values = {f"RSW_{name}": R_CLOSED if active else R_OPEN}
        if self.line:
            values[f"RSHUNT_{name}"] = R_OPEN if active else R_CLOSED
            values[f"RDAMP_{name}"] = R_OPEN if active else self.zo
        return values

    def netlist(self, corner):
        """Elements of the load, out of use."""
        name = self.name.upper()
        node = f"{self.name}_in"
        values = self.settings(active=False)
        lines = [f"{'RSW_' + name:<11} pad        {node:<10} {values['RSW_' + name]:g}"]
        if self.resistance:
            lines += [f"{'R' + name:<11} {node:<10} {self.name + '_term':<10} "
                      f"{self.resistance:g}",
                      f"{'V' + name:<11} {self.name + '_term':<10} 0          "
                      f"{decks.volts(corner.vcc / 2)}"]
        elif self.line:
            lines += [f"{'RSHUNT_' + name:<11} {node:<10} 0          "
                      f"{values['RSHUNT_' + name]:g}",
                      f"{'T' + name:<11} {node:<10} 0          {self.probe} 0 "
                      f"z0={self.zo:g} td={self.td:g} abs={LINE_ABS:g}",
                      f"{'C' + name:<11} {self.probe:<10} 0          {self.capacitance:g}",
                      f"{'RDAMP_' + name:<11} {self.probe:<10} 0          "
                      f"{values['RDAMP_' + name]:g}"]
        else:
            lines.append(f"{'C' + name:<11} {node:<10} 0          {self.capacitance:g}")
        return lines

    def solver_load(self, corner):
        from handoffaudit.solver import loads
        if self.resistance:
            return loads.Resistor(self.resistance, v_term=corner.vcc / 2)
        if self.line:
            return loads.Line(td=self.td, zo=self.zo, far=loads.Capacitor(self.capacitance))
        return loads.Capacitor(self.capacitance)


# Each window is the settling span past the latest time that an edge of any
# corner left 0.1% of its swing of its final value, with room to spare. The
# pad's drive creeps into the 33 ohm load, which settles at 90 to 200 ns,
# and the falling edge into the 65 ohm line settles at 31 to 82 ns. The
# other loads settle within 13 ns.
LOADS = (
    Load("r33", "33 ohm to VDDIO / 2", window=300e-9, limit=decks.VT_LIMIT, resistance=33.0),
    Load("c10", "10 pF", window=100e-9, limit=decks.VT_LIMIT, capacitance=10e-12),
    Load("t50", "50 ohm line, Td 0.4 ns, 2 pF", window=150e-9, limit=decks.VT_LIMIT,
         capacitance=2e-12, zo=50.0, td=0.4e-9),
    Load("t65", "65 ohm line, Td 1 ns, 10 pF", window=150e-9, limit=decks.VT_LIMIT,
         capacitance=10e-12, zo=65.0, td=1e-9),
)


def find_load(name, loads=LOADS):
    for load in loads:
        if load.name == name:
            return load
    raise TimingError(f"unknown load {name!r}; known: {', '.join(item.name for item in loads)}")


# -----------------------------------------------------------------------------
# Transistor reference deck
# -----------------------------------------------------------------------------

def out_source():
    return decks.out_edge_source(f"0 0 {decks.EDGE_TIME:g} 1")


def edge_levels(corner, edge):
    if edge not in EDGES:
        raise TimingError(f"unknown edge {edge!r}")
    return decks.out_edge_levels(corner, edge == "rising")


def output_name(load, edge):
    return f"timing_{load.name}_{edge}.txt"


def outputs(loads=LOADS):
    return [output_name(load, edge) for load in loads for edge in EDGES] + ["run.log"]


def step_limit(load, loads=LOADS):
    """The load's own step limit, and at most the shortest line delay.

    Before the lines' abs was raised, runs whose step grew past the delay
    of a line stopped with "timestep too small", whether or not the line
    was in use, and the limit was kept.
    """
    delays = [item.td for item in loads if item.line]
    return min([load.limit] + delays)


def analyses(corner, loads=LOADS, divisor=1):
    lines = []
    for load in loads:
        lines.append(f"* {load.text}")
        for other in loads:
            for element, value in other.settings(other is load).items():
                lines.append(f"alter {element} = {value:g}")
        limit = step_limit(load, loads) / divisor
        for edge in EDGES:
            level, gain = edge_levels(corner, edge)
            lines += [f"alter VOUT_LEVEL dc = {decks.volts(level)}",
                      f"alter EOUT gain = {decks.volts(gain)}",
                      f"tran {min(decks.VT_STEP, limit):g} {load.window:g} 0 {limit:g}",
                      f"wrdata {output_name(load, edge)} v(pad) v({load.probe})"]
    return lines


def deck(corner, header, loads=LOADS, divisor=1):
    """Both OUT edges into every load, one corner, one ngspice process.

    divisor shortens every step limit, for the convergence rerun.
    """
    netlist = []
    for load in loads:
        netlist += [f"* {load.text}"] + load.netlist(corner)
    leak = LEAK_VOLTS / R_OPEN
    count = open_count(loads)
    return decks.template("pad_timing.sp").substitute(
        column=corner.column, header=header, temp=decks.volts(corner.temperature),
        state=decks.pad_state(corner, "low", out_source=out_source()),
        closed=f"{R_CLOSED:g}", open=f"{R_OPEN:g}", leak=amperes(leak), count=count,
        leak_total=amperes(leak * count), loads="\n".join(netlist),
        options=decks.vt_options(corner), analyses="\n".join(analyses(corner, loads, divisor)))


def open_count(loads):
    """Open resistors on the pad's side of the closed switch, at most."""
    return max(sum(1 for item in loads if item is not load)
               + sum(1 for value in load.settings(True).values() if value == R_OPEN)
               for load in loads)


def amperes(value):
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} A"


def signoff_run(corner, work, loads=LOADS):
    """The reference run under signoff, keyed by deck, header and netlist text."""
    header_path = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    header = f".include \"{header_path}\"\n.include \"{netlist_path}\""
    return runner.Run(f"{corner.column}/timing", Path(work) / "timing", deck(corner, header, loads),
                      outputs(loads),
                      [Path(header_path).read_text(), runner.included_text(netlist_path)],
                      {".spiceinit": decks.SPICEINIT},
                      {header_path: "HEADER", netlist_path: "NETLIST"})


def distinct(data, what, tolerance=REPEAT_TOLERANCE):
    """Rows of ngspice output with each time once.

    ngspice cuts its step to about 1e-20 s at some breakpoints, so even
    twelve digits print a time twice. A repeated row must repeat its values
    too, and it is dropped.
    """
    data = np.asarray(data, float)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise TimingError(f"{what}: time does not rise")
    repeated = np.flatnonzero(step == 0)
    if repeated.size and np.max(np.abs(data[repeated + 1, 1:] - data[repeated, 1:])) > tolerance:
        raise TimingError(f"{what}: two values at one time")
    return np.delete(data, repeated + 1, axis=0)


def read_edge(path):
    """Time from the OUT edge's 50% point, pin and probe voltages."""
    data = distinct(read_numbers(path, 3, error=TimingError), path)
    return data[:, 0] - decks.EDGE_MIDDLE, data[:, 1], data[:, 2]


def reached(time, stop, what):
    """A run that stopped short of its window is an error."""
    if time[-1] < stop * (1 - 1e-9):
        raise TimingError(f"{what}: ends at {time[-1] * 1e9:.4g} ns, short of its window "
                          f"of {stop * 1e9:.4g} ns")


def reference_figures(paths, loads=LOADS):
    """Figures of every load and edge of a reference run's outputs."""
    found = {}
    for load in loads:
        for edge in EDGES:
            name = output_name(load, edge)
            if name not in paths:
                raise TimingError(f"no output {name}")
            time, _, probe = read_edge(paths[name])
            reached(time, load.window - decks.EDGE_MIDDLE, paths[name])
            found[(load.name, edge)] = figures(time, probe, what=f"{paths[name]}")
    return found


# -----------------------------------------------------------------------------
# Edge figures
# -----------------------------------------------------------------------------

def checked(time, voltage, what):
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise TimingError(f"{what}: time and voltage must be equal lists of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise TimingError(f"{what}: a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise TimingError(f"{what}: time does not rise")
    return time, voltage


def settled_levels(time, voltage, span=SETTLE_SPAN, fraction=SETTLE_FRACTION, what="edge"):
    """Start and settled levels of an edge: its first and last samples.

    The edge must hold within fraction of its swing of the last sample over
    the last span of its window, or the window is too short.
    """
    time, voltage = checked(time, voltage, what)
    start, final = float(voltage[0]), float(voltage[-1])
    swing = abs(final - start)
    if swing < MIN_SWING:
        raise TimingError(f"{what}: a swing of {swing:.3g} V is no edge")
    if time[-1] - time[0] < span:
        raise TimingError(f"{what}: the window of {(time[-1] - time[0]) * 1e9:.4g} ns is "
                          f"shorter than the settling span of {span * 1e9:.4g} ns")
    tail = time >= time[-1] - span
    moved = float(np.max(np.abs(voltage[tail] - final)))
    if moved > fraction * swing:
        raise TimingError(f"{what}: not settled, it moves {100 * moved / swing:.3g}% of its "
                          f"swing in the last {span * 1e9:.4g} ns (limit {100 * fraction:g}%)")
    return start, final


def crossing(time, voltage, level, sense, what):
    """First time the edge passes the level in the direction of sense."""
    if not sense * (voltage[0] - level) < 0:
        raise TimingError(f"{what}: starts at {voltage[0]:.4g} V, already at {level:.4g} V")
    past = np.flatnonzero(sense * (voltage - level) >= 0)
    if past.size == 0:
        raise TimingError(f"{what}: never reaches {level:.4g} V")
    index = past[0]
    before, after = voltage[index - 1], voltage[index]
    return float(time[index - 1] + (level - before) / (after - before)
                 * (time[index] - time[index - 1]))


def edge_times(time, voltage, start, end, what="edge"):
    """20, 50 and 80% times between the given levels, and the 20 to 80% time."""
    time, voltage = checked(time, voltage, what)
    if not (math.isfinite(start) and math.isfinite(end)) or start == end:
        raise TimingError(f"{what}: levels {start!r} and {end!r} make no edge")
    sense = 1.0 if end > start else -1.0
    found = {name: crossing(time, voltage, start + share * (end - start), sense,
                            f"{what} {name[1:]}%")
             for name, share in LEVELS.items()}
    found["t2080"] = found["t80"] - found["t20"]
    return found


def figures(time, voltage, what="edge"):
    """Edge times of a settled waveform, levels from its start and end."""
    start, final = settled_levels(time, voltage, what=what)
    return edge_times(time, voltage, start, final, what)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def error_pct(value, reference, what="figure"):
    """100 |value - reference| / reference, for a positive reference."""
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise TimingError(f"{what}: {value!r} against {reference!r}, a value is not finite")
    if not reference > 0:
        raise TimingError(f"{what}: the reference {reference!r} is not positive")
    return 100.0 * abs(value - reference) / reference


@dataclass(frozen=True)
class Row:
    load: str
    edge: str
    quantity: str
    reference: float
    value: float
    error: float


def compare(reference, played, loads=LOADS, quantities=QUANTITIES):
    """One row per load, edge and quantity; both dicts keyed by (load, edge)."""
    rows = []
    for load in loads:
        for edge in EDGES:
            key = (load.name, edge)
            for source, found in (("reference", reference), ("playback", played)):
                if key not in found:
                    raise TimingError(f"no {source} figures for {load.name} {edge}")
            for quantity in quantities:
                if quantity not in reference[key] or quantity not in played[key]:
                    raise TimingError(f"{load.name} {edge}: {quantity} is missing")
                value, base = played[key][quantity], reference[key][quantity]
                rows.append(Row(load.name, edge, quantity, base, value,
                                error_pct(value, base, f"{load.name} {edge} {quantity}")))
    return rows


def worst(rows, quantity):
    """Row of greatest error for one quantity; the first of equals."""
    chosen = [row for row in rows if row.quantity == quantity]
    if not chosen:
        raise TimingError(f"no rows of {quantity}")
    return max(chosen, key=lambda row: row.error)


# -----------------------------------------------------------------------------
# Effective switching coefficient
# -----------------------------------------------------------------------------

# The ratio window opens at the 20% time, or later where the fixtures'
# coefficient of the driver that turns on is still below this share
LEAST_COEFFICIENT = 0.05


@dataclass(frozen=True)
class Departure:
    """The pad's own K against the fixtures' K, least and greatest ratio."""
    load: str
    edge: str
    least: float
    least_at: float
    greatest: float
    greatest_at: float


def pin_current(load, corner, pin, slope):
    """Current into the pin from a load placed at the pin."""
    if load.line:
        raise TimingError(f"{load.name}: the pin current of a line is not known at the pin")
    if load.resistance:
        return (corner.vcc / 2 - pin) / load.resistance
    return -load.capacitance * slope


def effective_coefficient(model, edge, load, corner, time, pin, what="edge"):
    """The driving coefficient that the pad itself shows under a pin load.

    Kd for a falling edge and Ku for a rising one, taken from the pin
    current less C_comp, the clamps and the other driver at the fixtures'
    own K. Returns the pad's coefficient and the fixtures' one at each time,
    the first NaN where the driver's table carries no current.
    """
    from handoffaudit.solver.pad import switching
    time, pin = checked(time, pin, what)
    if edge not in EDGES:
        raise TimingError(f"unknown edge {edge!r}")
    slope = np.gradient(pin, time)
    rest = pin_current(load, corner, pin, slope) - model.c_comp * slope
    for table in (model.gnd_clamp, model.power_clamp):
        if table is not None:
            rest = rest - table(pin)

    table_time, ku, kd = switching(model, edge)
    ku = np.interp(time, table_time, ku)
    kd = np.interp(time, table_time, kd)
    if edge == "falling":
        drive, other, own, other_k = model.pulldown, model.pullup, kd, ku
    else:
        drive, other, own, other_k = model.pullup, model.pulldown, ku, kd
    if drive is None:
        raise TimingError(f"{what}: the model has no driver for a {edge} edge")
    if other is not None:
        rest = rest - other_k * other(pin)
    current = drive(pin)
    with np.errstate(divide="ignore", invalid="ignore"):
        effective = np.where(current != 0, rest / current, np.nan)
    return effective, own


def departure(model, edge, load, corner, time, pin, what="edge"):
    """Least and greatest ratio of the pad's K to the fixtures' K up to the
    pin's own 80% time.

    The window opens at the 20% time, or once the fixtures' K has reached
    LEAST_COEFFICIENT, whichever is later. Into 33 ohm the first part of the
    swing is the other driver turning off, where the ratio means nothing.
    """
    time, pin = checked(time, pin, what)
    span = figures(time, pin, what)
    effective, fixtures = effective_coefficient(model, edge, load, corner, time, pin, what)
    reached = np.flatnonzero(fixtures >= LEAST_COEFFICIENT)
    if reached.size == 0:
        raise TimingError(f"{what}: the fixtures' coefficient never reaches "
                          f"{LEAST_COEFFICIENT:g}")
    start = max(span["t20"], time[reached[0]])
    inside = (time >= start) & (time <= span["t80"])
    if np.count_nonzero(inside) < 2:
        raise TimingError(f"{what}: fewer than two samples in the window from "
                          f"{start * 1e9:.4g} to {span['t80'] * 1e9:.4g} ns")
    if np.min(fixtures[inside]) < LEAST_COEFFICIENT:
        raise TimingError(f"{what}: the fixtures' coefficient falls back below "
                          f"{LEAST_COEFFICIENT:g} inside the window")
    if not np.all(np.isfinite(effective[inside])):
        raise TimingError(f"{what}: the driver carries no current inside the window")
    ratio = effective[inside] / fixtures[inside]
    times = time[inside]
    low, high = int(np.argmin(ratio)), int(np.argmax(ratio))
    return Departure(load.name, edge, float(ratio[low]), float(times[low]),
                     float(ratio[high]), float(times[high]))


def reference_departures(paths, model, corner, loads=LOADS):
    """Departures of the transistor pad at every pin load and edge."""
    found = []
    for load in loads:
        if load.line:
            continue
        for edge in EDGES:
            name = output_name(load, edge)
            if name not in paths:
                raise TimingError(f"no output {name}")
            time, pin, _ = read_edge(paths[name])
            found.append(departure(model, edge, load, corner, time, pin, what=str(paths[name])))
    return found


def departure_text(found, column):
    """Departure table for the log. No line reads as a printed figure."""
    texts = {load.name: load.text for load in LOADS}
    lines = [f"# pad's own K over the fixtures' K at {column}, up to the 80% time",
             f"# {'load':<30} {'edge':<8} {'least':>7} {'at ns':>7} {'greatest':>8} {'at ns':>7}"]
    for item in found:
        lines.append(f"# {texts.get(item.load, item.load):<30} {item.edge:<8} {item.least:>7.3f} "
                     f"{item.least_at * 1e9:>7.3f} {item.greatest:>8.3f} "
                     f"{item.greatest_at * 1e9:>7.3f}")
    return "\n".join(lines)
