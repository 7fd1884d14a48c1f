# =============================================================================
# predriver.py   Pre-driver current against forced gate voltage
# =============================================================================

import argparse
import csv
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from handoffaudit.characterise import decks
from handoffaudit.kit.netlist import NetlistError, kit_root
from handoffaudit.spice import output, runner
from handoffaudit.spice.output import TableError, read_numbers
from handoffaudit.stage import cut
from handoffaudit.stage.legs import LegError

EDGES = ("rising", "falling")

# OUT level of the pad state before each edge, and the state after it
BEFORE = {"rising": "low", "falling": "high"}
AFTER  = {"rising": "high", "falling": "low"}

# Forced gate levels as fractions of VDDIO. The 5% points near each rail
# hold the knee where the driving device leaves saturation and the current
# runs linearly to zero at the far rail. The points 10% past each rail are
# there because the pre-drivers' own coupling kicks the uncut gates past
# the rails, by up to 0.15 V above VDDIO and 0.18 V below ground at tt.
LEVELS = (-0.1, 0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1.0, 1.1)

# Legs forced together in one run, by kind. The legs of the other kind stay
# joined to their pre-drivers, so their gates move as in the uncut pad.
# Against runs with every leg forced at one level this moved the charge
# check of every leg by less than 3 points. Forcing legs of one kind
# together is not enough: pd8's gate releases the boost of pd1's pre-driver,
# so a table of pd1 taken with pd8 forced at pd1's level misses the pad.
GROUPS = {"pd": "NMOS", "pu": "PMOS"}

# Transient window from the start of the OUT edge, s
STOP = 200e-9

# Table time grid: span end and step, from the start of the OUT edge
TIME_GRID = (
    (2e-9,   10e-12),
    (20e-9,  100e-12),
    (STOP,   1e-9),
)

# Settling: over the last SETTLE_SPAN of the window every current stays
# within SETTLE_FRACTION of its own peak of its final value
SETTLE_SPAN     = 50e-9
SETTLE_FRACTION = 1e-3

# Current before the edge at the level that the uncut pad holds, A
REST_CURRENT = 10e-9

# Largest distance from the pre-edge gate level to a grid level, V
LEVEL_MATCH = 1e-3

# Frequency of the driver-side capacitance, Hz
AC_FREQUENCY = 10e6

# Charge check: leg, edge, end of the window as a share of the gate swing,
# and the largest relative miss
CHECK_LEG      = "pd1"
CHECK_EDGE     = "falling"
CHECK_SHARE    = 0.9
CHECK_LIMIT    = 0.2

# Gate overshoot past the grid that the check still clips, V
OVERSHOOT = 0.05

# Summary points: forced levels (share of VDDIO) and times after the edge, s
SUMMARY_LEVELS = (0.1, 0.5, 0.9)
SUMMARY_TIMES  = (1e-9, 5e-9, 50e-9)

# The V-t decks' options with Gear integration. Under the trapezoidal rule
# the forced-gate currents rang from step to step once the step grew past
# the pre-driver's fastest nodes (pu1 alternated by 4% of its level from
# 3 to 20 ns after a rising edge at 1.65 V, pd1 by 0.02%), and never
# settled. Gear gave the mean of the two trapezoidal values.
METHOD = "gear"

CUT_FILE = "cut.spice"
HEADER = ("time_s", "gate_v", "current_a")


class PredriverError(LegError):
    pass


# -----------------------------------------------------------------------------
# Names
# -----------------------------------------------------------------------------

# ngspice gives a source's current from its + node through it, so the
# current of a forced source is the pre-driver's current into the gate node
def force_source(leg):
    return f"VFORCE_{leg.label.upper()}"


def leg_source(leg):
    return f"VLEG_{leg.label.upper()}"


def link_source(leg):
    return f"VLINK_{leg.label.upper()}"


def current_name(edge, group, index):
    return f"current_{edge}_{group}_{index:02d}.txt"


def capacitance_name(edge, group):
    return f"capacitance_{edge}_{group}.txt"


def grouped(legs, group):
    if group not in GROUPS:
        raise PredriverError(f"unknown group {group!r}; known: {', '.join(GROUPS)}")
    return [leg for leg in legs if leg.kind == GROUPS[group]]


def joined_name(edge):
    return f"joined_{edge}.txt"


def table_name(label, edge):
    return f"{label}_{edge}.csv"


# -----------------------------------------------------------------------------
# Levels
# -----------------------------------------------------------------------------

def grid_levels(vddio, shares=LEVELS):
    values = [share * vddio for share in shares]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise PredriverError("the gate levels do not rise")
    return values


def gate_level(item, state):
    return {"low": item.low, "high": item.high, "off": item.off}[state]


def by_label(gate_levels, legs):
    found = {item.label: item for item in gate_levels}
    missing = [leg.label for leg in legs if leg.label not in found]
    if missing:
        raise PredriverError(f"no gate levels of leg {', '.join(missing)}")
    return found


def rest_index(levels, value, what):
    """Grid index of the level that the uncut pad holds before the edge."""
    distance = [abs(level - value) for level in levels]
    index = int(np.argmin(distance))
    if distance[index] > LEVEL_MATCH:
        raise PredriverError(f"{what}: no grid level within {LEVEL_MATCH * 1e3:g} mV of the "
                             f"pre-edge gate level {value:.4g} V")
    return index


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def header(corner):
    library = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    return f'.lib "{library}" {corner.process}\n.include "{CUT_FILE}"'


def pin_level(corner, edge):
    """PAD as the open pin holds it before the edge: ground from low, VDDIO
    from high. The legs then sit at their own pre-edge bias and the pin
    source carries only leakage."""
    return 0.0 if BEFORE[edge] == "low" else corner.vddio


def cut_state(corner, legs):
    state = decks.pad_state(corner, "low", out_source=decks.out_edge_source(
        f"0 0 {decks.EDGE_TIME:g} 1"))
    return cut.cut_instance(state, legs)


def edge_lines(corner, edge):
    level, gain = decks.out_edge_levels(corner, edge == "rising")
    return [f"alter VOUT_LEVEL dc = {decks.volts(level)}",
            f"alter EOUT gain = {decks.volts(gain)}",
            f"alter VPAD dc = {decks.volts(pin_level(corner, edge))}"]


def final_lines(corner, edge):
    """OUT held at its level after the edge, for an operating point."""
    level, gain = decks.out_edge_levels(corner, edge == "rising")
    return [f"alter VOUT_LEVEL dc = {decks.volts(level + gain)}", "alter EOUT gain = 0"]


def options(corner):
    return f"{decks.vt_options(corner)} method={METHOD}"


def transient():
    return f"tran {decks.VT_STEP:g} {STOP:g} 0 {decks.VT_LIMIT:g}"


def deck(corner, legs, gate_levels, group, edges=EDGES, shares=LEVELS):
    """Forced-gate transients of the cut pad, one per edge and gate level,
    with the group's legs forced and every other leg joined.

    Before each transient the driver side's capacitance is taken by an AC
    point with OUT at its level after the edge, the state in which the
    pre-driver drives the gate.
    """
    forced = grouped(legs, group)
    if not forced:
        raise PredriverError(f"no leg in group {group}")
    joined = [leg for leg in legs if leg not in forced]
    found = by_label(gate_levels, forced)
    levels = grid_levels(corner.vddio, shares)
    names = [force_source(leg) for leg in forced]
    currents = " ".join(f"i({name})" for name in names)
    charges = " ".join(f"imag(i({name}))" for name in names)

    lines = []
    for edge in edges:
        lines += [f"* {edge} edge"] + edge_lines(corner, edge)
        for leg in forced:
            lines.append(f"alter {leg_source(leg)} dc = "
                         f"{decks.volts(gate_level(found[leg.label], BEFORE[edge]))}")
        for index, level in enumerate(levels):
            lines.append(f"* {edge}, gate forced at {decks.volts(level)} V")
            lines += [f"alter {name} dc = {decks.volts(level)}" for name in names]
            lines += final_lines(corner, edge)
            lines += ["set appendwrite",
                      f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                      f"wrdata {capacitance_name(edge, group)} {charges}",
                      "unset appendwrite"]
            lines += edge_lines(corner, edge)[:2]
            lines += [transient(), f"wrdata {current_name(edge, group, index)} {currents}"]

    sources = ["* pin", "VPAD pad 0 dc 0", "", "* leg side, held at the pre-edge gate level"]
    sources += [f"{leg_source(leg):<12} {cut.leg_port(leg).lower():<12} 0 dc 0 ac 1"
                for leg in forced]
    sources += ["", "* driver side, forced"]
    sources += [f"{force_source(leg):<12} {cut.driver_port(leg).lower():<12} 0 dc 0 ac 1"
                for leg in forced]
    sources += ["", "* other legs, joined"] + link_lines(joined)
    return "\n".join([
        f"* stage_predriver: forced-gate pre-driver currents of the {group} legs "
        f"at {corner.column}",
        header(corner),
        f".temp {decks.volts(corner.temperature)}",
        cut_state(corner, legs),
        "",
        *sources,
        "",
        f".options {options(corner)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *lines,
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        ""])


def link_lines(legs):
    return [f"{link_source(leg):<12} {cut.driver_port(leg).lower():<12} "
            f"{cut.leg_port(leg).lower():<12} 0" for leg in legs]


def joined_deck(corner, legs, edges=EDGES):
    """The cut pad with every driver port joined to its leg port by a 0 V
    source, which is the uncut pad apart from the metal between the leg's
    gate nets, with PAD held as in the forced runs."""
    lines = []
    probes = " ".join([f"v({cut.leg_port(leg).lower()})" for leg in legs]
                      + [f"i({link_source(leg)})" for leg in legs])
    for edge in edges:
        lines += [f"* {edge} edge"] + edge_lines(corner, edge)
        lines += [transient(), f"wrdata {joined_name(edge)} {probes}"]
    links = link_lines(legs)
    return "\n".join([
        f"* stage_predriver_joined: cut pad with its gates joined at {corner.column}",
        header(corner),
        f".temp {decks.volts(corner.temperature)}",
        cut_state(corner, legs),
        "",
        "* pin",
        "VPAD pad 0 dc 0",
        "",
        "* gate links",
        *links,
        "",
        f".options {options(corner)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *lines,
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        ""])


def outputs(edge, group, shares=LEVELS):
    return ([current_name(edge, group, index) for index in range(len(shares))]
            + [capacitance_name(edge, group), "run.log"])


def runs(corner, legs, gate_levels, netlist_text, folder, shares=LEVELS):
    """One forced run per edge and group, and the joined run."""
    files = {".spiceinit": decks.SPICEINIT, CUT_FILE: cut.cut_gates(netlist_text, legs)}
    found = [runner.Run(f"{corner.column}/predriver_{edge}_{group}",
                        Path(folder) / f"{edge}_{group}",
                        deck(corner, legs, gate_levels, group, (edge,), shares),
                        outputs(edge, group, shares), files=files)
             for edge in EDGES for group in GROUPS if grouped(legs, group)]
    found.append(runner.Run(f"{corner.column}/predriver_joined", Path(folder) / "joined",
                            joined_deck(corner, legs),
                            [joined_name(edge) for edge in EDGES] + ["run.log"], files=files))
    return found


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """Pre-driver current into the gate node, current[time, level], A."""
    time: np.ndarray       # from the OUT edge's 50% point, s
    gate: np.ndarray       # forced gate voltage, V
    current: np.ndarray


def time_grid():
    points = [0.0]
    for end, step in TIME_GRID:
        count = int(round((end - points[-1]) / step))
        points += list(np.linspace(points[-1], end, count + 1)[1:])
    return np.array(points)


def distinct(data, what):
    """Rows with each time once; a time printed twice must repeat its values."""
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise PredriverError(f"{what}: time does not rise")
    repeated = np.flatnonzero(step == 0)
    if repeated.size:
        spread = np.max(np.abs(data[repeated + 1, 1:] - data[repeated, 1:]), axis=0)
        scale = np.max(np.abs(data[:, 1:]), axis=0)
        if np.any(spread > 1e-6 * np.maximum(scale, 1e-12)):
            raise PredriverError(f"{what}: two values at one time")
    return np.delete(data, repeated + 1, axis=0)


def read_run(path, columns):
    """Time from the start of the edge and the columns of one wrdata file."""
    try:
        data = read_numbers(path, 1 + columns, error=PredriverError)
    except TableError as error:
        raise PredriverError(str(error)) from None
    return distinct(data, path)


def reached(time, stop, what):
    if time[-1] < stop * (1 - 1e-9):
        raise PredriverError(f"{what}: ends at {time[-1] * 1e9:.4g} ns, short of "
                             f"{stop * 1e9:.4g} ns")


def build_tables(paths, legs, levels, edge, group):
    """One table per leg of the group from its forced run of one edge."""
    grid = time_grid()
    columns = {leg.label: np.empty((grid.size, len(levels))) for leg in legs}
    for index in range(len(levels)):
        name = current_name(edge, group, index)
        if name not in paths:
            raise PredriverError(f"no output {name}")
        data = read_run(paths[name], len(legs))
        reached(data[:, 0], STOP, paths[name])
        for position, leg in enumerate(legs):
            columns[leg.label][:, index] = np.interp(grid, data[:, 0], data[:, 1 + position])
    return {label: Table(grid - decks.EDGE_MIDDLE, np.array(levels, float), current)
            for label, current in columns.items()}


def write_table(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for row, time in enumerate(table.time):
            for column, gate in enumerate(table.gate):
                writer.writerow((f"{time:.9e}", f"{gate:.6g}",
                                 f"{table.current[row, column]:.9e}"))


def read_table(path):
    """A table written by write_table: time outer, gate inner, both rising."""
    path = Path(path)
    if not path.is_file():
        raise PredriverError(f"missing table {path}")
    rows = []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.reader(handle), start=1):
            if number == 1:
                if tuple(word.strip() for word in row) != HEADER:
                    raise PredriverError(f"{path}:1: header {row!r} is not {','.join(HEADER)}")
                continue
            if not row:
                continue
            if len(row) != 3:
                raise PredriverError(f"{path}:{number}: expected 3 fields, found {len(row)}")
            try:
                values = [float(word) for word in row]
            except ValueError:
                raise PredriverError(f"{path}:{number}: unparsed line {','.join(row)!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise PredriverError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if not rows:
        raise PredriverError(f"{path}: no data rows")

    data = np.array(rows)
    first = data[:, 0] == data[0, 0]
    count = int(np.argmin(first)) if not first.all() else data.shape[0]
    gate = data[:count, 1]
    if data.shape[0] % count:
        raise PredriverError(f"{path}: {data.shape[0]} rows do not fill a grid of "
                             f"{count} gate levels")
    blocks = data.reshape(-1, count, 3)
    if np.any(blocks[:, :, 1] != gate):
        raise PredriverError(f"{path}: the gate levels differ between times, so the "
                             "grid is not rectilinear")
    if np.any(blocks[:, :, 0] != blocks[:, :1, 0]):
        raise PredriverError(f"{path}: a time block mixes times, so the grid is not "
                             "rectilinear")
    time = blocks[:, 0, 0]
    if count < 2 or np.any(np.diff(gate) <= 0):
        raise PredriverError(f"{path}: the gate levels do not rise")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise PredriverError(f"{path}: the times do not rise")
    return Table(time, gate, blocks[:, :, 2])


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def peak(values):
    """Index of the greatest magnitude; the first of equals."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise PredriverError("no values to take a peak of")
    return int(np.argmax(np.abs(values)))


def settling(time, current, span=SETTLE_SPAN, fraction=SETTLE_FRACTION, what="current"):
    """Last time that the current is further than fraction of its peak from
    its final value; the run fails if that falls inside the last span."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.size < 2 or time.shape != current.shape:
        raise PredriverError(f"{what}: time and current must be equal lists of two or more")
    if time[-1] - time[0] < span:
        raise PredriverError(f"{what}: a window of {(time[-1] - time[0]) * 1e9:.4g} ns is "
                             f"shorter than the settling span of {span * 1e9:.4g} ns")
    bound = fraction * abs(current[peak(current)])
    away = np.flatnonzero(np.abs(current - current[-1]) > bound)
    settled = float(time[away[-1] + 1]) if away.size else float(time[0])
    if settled > time[-1] - span:
        moved = float(np.max(np.abs(current[time >= time[-1] - span] - current[-1])))
        raise PredriverError(f"{what}: not settled, it moves {moved:.3g} A in the last "
                             f"{span * 1e9:.4g} ns, against {bound:.3g} A "
                             f"({fraction:g} of its peak)")
    return settled


def table_settling(table, what):
    """Latest settling time over the table's levels."""
    return max(settling(table.time, table.current[:, column],
                        what=f"{what} at {gate:.4g} V")
               for column, gate in enumerate(table.gate))


def rest_check(table, index, what, bound=REST_CURRENT):
    """Current before the edge at the level that the uncut pad holds."""
    value = float(table.current[0, index])
    if not abs(value) <= bound:
        raise PredriverError(f"{what}: {value:.3g} A before the edge at the pre-edge level "
                             f"{table.gate[index]:.4g} V, past {bound:.3g} A")
    return value


def at(table, time, gate):
    """Current by linear interpolation in time and gate voltage."""
    time = np.atleast_1d(np.asarray(time, float))
    gate = np.atleast_1d(np.asarray(gate, float))
    if np.any(time < table.time[0]) or np.any(time > table.time[-1]):
        raise PredriverError("a time is outside the table")
    if np.any(gate < table.gate[0]) or np.any(gate > table.gate[-1]):
        raise PredriverError("a gate voltage is outside the table")
    by_time = np.column_stack([np.interp(time, table.time, table.current[:, column])
                               for column in range(table.gate.size)])
    return np.array([np.interp(value, table.gate, row) for value, row in zip(gate, by_time)])


@dataclass(frozen=True)
class Summary:
    label: str
    edge: str
    peak: float
    peak_time: float
    peak_gate: float
    points: dict           # (share of VDDIO, time) to current
    settled: float
    rest: float


def summarise(table, label, edge, rest_column, vddio):
    what = f"{label} {edge}"
    flat = table.current.ravel()
    index = peak(flat)
    row, column = divmod(index, table.gate.size)
    points = {(share, time): float(at(table, time, share * vddio)[0])
              for share in SUMMARY_LEVELS for time in SUMMARY_TIMES}
    return Summary(label, edge, float(flat[index]), float(table.time[row]),
                   float(table.gate[column]), points, table_settling(table, what),
                   rest_check(table, rest_column, what))


# -----------------------------------------------------------------------------
# Charge check
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Charge:
    label: str
    edge: str
    window: float          # s from the edge's 50% point
    swing: float           # V moved by the gate in the window
    table: float           # C, the table along the joined gate's path
    leg: float             # C, through the link into the leg side
    driver: float          # C, the driver side's own capacitance over the swing
    miss: float            # table / (leg + driver) - 1


def read_capacitance(path, legs, count):
    try:
        data = read_numbers(path, 1 + len(legs), error=PredriverError, least=1)
    except TableError as error:
        raise PredriverError(str(error)) from None
    if data.shape[0] != count:
        raise PredriverError(f"{path}: {data.shape[0]} AC points for {count} gate levels")
    omega = 2 * math.pi * data[:, 0]
    return {leg.label: -data[:, 1 + position] / omega for position, leg in enumerate(legs)}


def crossing_time(time, voltage, level, sense, what):
    past = np.flatnonzero(sense * (voltage - level) >= 0)
    if past.size == 0 or past[0] == 0:
        raise PredriverError(f"{what}: the gate never crosses {level:.4g} V after the start")
    index = past[0]
    before, after = voltage[index - 1], voltage[index]
    return float(time[index - 1] + (level - before) / (after - before)
                 * (time[index] - time[index - 1]))


def charge_check(table, capacitance, time, gate, link, start, end, label, edge,
                 share=CHECK_SHARE):
    """Charge that the table delivers along the joined gate's path up to a
    share of its swing, against the charge that moved the gate that far.

    The link current feeds only the leg side, so the driver side's own
    capacitance, taken at the grid levels by the AC points, is added over
    the same swing.
    """
    what = f"{label} {edge}"
    sense = 1.0 if end > start else -1.0
    stop = crossing_time(time, gate, start + share * (end - start), sense, what)
    inside = time <= stop
    path_time = np.append(time[inside], stop)
    path_gate = np.append(gate[inside], start + share * (end - start))
    path_link = np.append(link[inside], np.interp(stop, time, link))

    low, high = table.gate[0] - OVERSHOOT, table.gate[-1] + OVERSHOOT
    if np.any(path_gate < low) or np.any(path_gate > high):
        raise PredriverError(f"{what}: the joined gate leaves the table by more than "
                             f"{OVERSHOOT:g} V")
    path_gate = np.clip(path_gate, table.gate[0], table.gate[-1])
    table_time = path_time - decks.EDGE_MIDDLE
    delivered = float(np.trapezoid(at(table, table_time, path_gate), path_time))
    into_leg = float(np.trapezoid(path_link, path_time))

    # driver side over the same swing
    final = path_gate[-1]
    volts = np.linspace(path_gate[0], final, 401)
    into_driver = float(np.trapezoid(np.interp(volts, table.gate, capacitance), volts))

    needed = into_leg + into_driver
    if needed == 0 or not math.isfinite(needed):
        raise PredriverError(f"{what}: no charge moved the gate")
    return Charge(label, edge, stop - decks.EDGE_MIDDLE, final - path_gate[0], delivered,
                  into_leg, into_driver, delivered / needed - 1.0)


# -----------------------------------------------------------------------------
# Gate net fan-out
# -----------------------------------------------------------------------------

def gate_loads(netlist_text, legs):
    """Devices other than the leg's own whose gate sits on the leg's gate net."""
    from handoffaudit.stage import legs as stage_legs
    netlist = stage_legs.read_netlist(netlist_text)
    nets = stage_legs.merge_metal(netlist)
    found = {}
    for leg in legs:
        own = {device.name for device in leg.devices}
        found[leg.label] = [device.name for device in netlist.mos
                            if device.name not in own and nets(device.gate) == nets(leg.gate)]
    return found


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def log_times(path):
    try:
        return output.run_times(path)
    except TableError:
        raise PredriverError(f"{path}: no elapsed or analysis time in the log") from None


@dataclass(frozen=True)
class Result:
    summaries: list
    charges: list
    check: Charge
    times: dict            # run name to (elapsed, analysis) seconds
    cpu: float             # CPU seconds of the ngspice children of this process
    loads: dict
    tables: dict


def study(netlist, column, folder, tables_folder, cache=Path("build") / "cache", jobs=2):
    from handoffaudit.kit import corners
    from handoffaudit.stage import operating
    corner = corners.load(column)
    text = Path(netlist).read_text()
    classified, gate_levels = operating.classified_legs(netlist, column,
                                                        Path(folder) / "operating", cache)
    legs = [leg for leg in classified if leg.role == "driven"]
    if not legs:
        raise PredriverError("no driven leg")
    found = by_label(gate_levels, legs)
    levels = grid_levels(corner.vddio)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    planned = runs(corner, legs, gate_levels, text, folder)
    paths = runner.execute_all(planned, cache_dir=cache, jobs=jobs)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    times = {run.name: log_times(paths[run.name]["run.log"]) for run in planned}

    tables, summaries, charges = {}, [], []
    joined = {}
    for edge in EDGES:
        data = read_run(paths[f"{column}/predriver_joined"][joined_name(edge)], 2 * len(legs))
        reached(data[:, 0], STOP, joined_name(edge))
        joined[edge] = data
    for edge in EDGES:
        built, capacitance = {}, {}
        for group in GROUPS:
            members = grouped(legs, group)
            if not members:
                continue
            outputs = paths[f"{column}/predriver_{edge}_{group}"]
            built.update(build_tables(outputs, members, levels, edge, group))
            capacitance.update(read_capacitance(outputs[capacitance_name(edge, group)],
                                                members, len(levels)))
        for position, leg in enumerate(legs):
            table = built[leg.label]
            tables[(leg.label, edge)] = table
            write_table(Path(tables_folder) / table_name(leg.label, edge), table)
            start = gate_level(found[leg.label], BEFORE[edge])
            end = gate_level(found[leg.label], AFTER[edge])
            index = rest_index(levels, start, f"{leg.label} {edge}")
            summaries.append(summarise(table, leg.label, edge, index, corner.vddio))
            data = joined[edge]
            charges.append(charge_check(table, capacitance[leg.label], data[:, 0],
                                        data[:, 1 + position],
                                        data[:, 1 + len(legs) + position],
                                        start, end, leg.label, edge))

    check = next((item for item in charges
                  if item.label == CHECK_LEG and item.edge == CHECK_EDGE), None)
    if check is None:
        raise PredriverError(f"no charge check of {CHECK_LEG} {CHECK_EDGE}")
    result = Result(summaries, charges, check, times, cpu, gate_loads(text, legs), tables)
    if not abs(check.miss) <= CHECK_LIMIT:
        raise PredriverError(report(result) + f"\n\ncharge check of {CHECK_LEG} {CHECK_EDGE}: "
                             f"the table misses by {100 * check.miss:+.1f}%, past "
                             f"{100 * CHECK_LIMIT:g}%")
    return result


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def milliamps(value):
    return f"{value * 1e3:.4g}"


def report(result):
    lines = ["Pre-driver current into the gate node, mA (forced level in % of VDDIO)"]
    heads = [f"{100 * share:g}%@{time * 1e9:g}ns" for share in SUMMARY_LEVELS
             for time in SUMMARY_TIMES]
    lines.append(f"{'leg':<5}{'edge':<9}{'peak':>9}{'at ns':>8}{'at V':>7}"
                 + "".join(f"{head:>13}" for head in heads)
                 + f"{'settled ns':>12}{'rest nA':>9}")
    for item in result.summaries:
        values = [item.points[(share, time)] for share in SUMMARY_LEVELS
                  for time in SUMMARY_TIMES]
        lines.append(f"{item.label:<5}{item.edge:<9}{milliamps(item.peak):>9}"
                     f"{item.peak_time * 1e9:>8.3f}{item.peak_gate:>7.3f}"
                     + "".join(f"{milliamps(value):>13}" for value in values)
                     + f"{item.settled * 1e9:>12.1f}{item.rest * 1e9:>9.3f}")

    lines += ["", f"Charge to {100 * CHECK_SHARE:g}% of the gate swing on the joined pad, pC"]
    lines.append(f"{'leg':<5}{'edge':<9}{'window ns':>10}{'swing V':>9}{'table':>9}"
                 f"{'leg side':>10}{'driver':>9}{'miss %':>8}")
    for item in result.charges:
        mark = "  checked" if item is result.check else ""
        lines.append(f"{item.label:<5}{item.edge:<9}{item.window * 1e9:>10.3f}"
                     f"{item.swing:>9.3f}{item.table * 1e12:>9.4f}{item.leg * 1e12:>10.4f}"
                     f"{item.driver * 1e12:>9.4f}{100 * item.miss:>+8.1f}{mark}")

    lines += ["", "Other devices gated by each leg's gate net"]
    for label, names in result.loads.items():
        lines.append(f"{label:<5}{len(names):>3}  {' '.join(names[:8])}"
                     + (" ..." if len(names) > 8 else ""))

    lines += ["", "ngspice runs, s (from rusage in each log)"]
    lines.append(f"{'run':<26}{'elapsed':>9}{'analysis':>10}")
    for name, (elapsed, analysis) in result.times.items():
        lines.append(f"{name:<26}{elapsed:>9.1f}{analysis:>10.1f}")
    lines.append(f"CPU of the ngspice processes started here: {result.cpu:.1f} s")
    return "\n".join(lines)


def main(argv=None):
    from handoffaudit.kit.corners import CornerError
    parser = argparse.ArgumentParser(prog="python -m handoffaudit.stage.predriver",
                                     description="Pre-driver current of each driven leg")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--column", default="typ")
    parser.add_argument("--folder", type=Path, default=Path("build") / "stage" / "predriver")
    parser.add_argument("--tables", type=Path, default=None)
    options = parser.parse_args(argv)
    tables = options.tables or Path("build") / "stage" / options.column / "predriver"
    try:
        result = study(options.netlist, options.column, options.folder / options.column,
                       tables)
    except (LegError, runner.RunError, CornerError, NetlistError, OSError) as error:
        raise SystemExit(f"predriver: {error}")
    print(report(result))
    print(f"tables in {tables}", file=sys.stderr)


if __name__ == "__main__":
    main()
