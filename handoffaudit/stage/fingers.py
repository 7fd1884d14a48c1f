# =============================================================================
# fingers.py   Output finger tables of the driven legs
# =============================================================================

import argparse
import csv
import dataclasses
from collections import defaultdict
from pathlib import Path

import numpy as np

from handoffaudit.characterise import decks
from handoffaudit.ibis.table import interpolate, interpolate_2d
from handoffaudit.kit import corners as kit_corners
from handoffaudit.kit.extract import device_nodes
from handoffaudit.kit.netlist import CELL, logical_lines
from handoffaudit.spice import output, runner
from handoffaudit.spice.output import TableError, read_numbers
from handoffaudit.stage import cut
from handoffaudit.stage import legs as stage_legs
from handoffaudit.stage import operating
from handoffaudit.stage.legs import LegError

# Table grid, V. The pin axis runs KNEE_SPAN past each rail, the span of the
# V-I sweeps' knee segments, so both clamps are well into conduction at its
# ends.
STEP     = 0.05
SHIFT    = 0.025
PIN_SPAN = decks.KNEE_SPAN

# V-I limit, 100 |dI| / max(|I|, FLOOR) in %
VI_LIMIT = 2.0
FLOOR    = 5e-3

# Gate charge. The BSIM4 instance parameter qg of ngspice is the intrinsic
# charge alone, without the overlap charges and in NMOS sense for a PMOS, so
# the table integrates the gate source current over ramps instead: one gate
# ramp per pin voltage, and one pin ramp with the gate at the axis start.
# Time per grid step of a ramp and the step limit, s
RAMP_STEP    = 20e-12
RAMP_LIMIT   = 5e-12

# Charge checks: one grid step of gate at mid-rail, and one of pin 0.5 V
# from the rail with the gate on, each from its own operating point
CHARGE_LIMIT = 3.0          # %
CHECK_DELAY  = 1e-9
CHECK_TIME   = 1e-9
CHECK_STEP   = 1e-12
CHECK_PIN    = 0.5

# Largest distance of a gate level outside the gate axis, V
GATE_MARGIN = 1e-3

# Halvings of the series-resistance bracket, and the fall of a current with
# rising voltage that the bracket allows. The one-finger sweeps fall by up
# to 4e-11 A between neighbouring pins where they are a few pA.
HALVINGS      = 80
BRACKET_SLACK = 1e-9

GROUNDS    = ("VSSA", "VSSD", "VSSIO", "VSSIO_Q")
INSTANCE   = "xfinger"
HEADER     = ("gate_v", "pin_v", "current_a", "charge_c")
VI_HEADER  = ("pin_v", "current_a")
OFF_SUFFIX = "_off"



class FingerError(LegError):
    pass


# -----------------------------------------------------------------------------
# Finger types
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Finger:
    model: str
    w: float
    l: float
    kind: str
    rail: str               # supply port of source and bulk
    pin_area: float         # per finger, as the netlist gives them
    pin_perimeter: float
    rail_area: float
    rail_perimeter: float
    spread: float           # widest spread of a junction value over the devices
    legs: tuple             # (leg label, fingers)

    @property
    def name(self):
        return f"{stage_legs.short(self.model)}_w{self.w:g}_l{self.l:g}"

    @property
    def largest(self):
        return max(count for _, count in self.legs)


def junctions(text, names, cell=CELL):
    """ad, as, pd and ps of the named devices of the cell, from their lines."""
    wanted = set(names)
    found = {}
    inside = False
    for first, _, line in logical_lines(text.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and keyword == ".ends":
            break
        if not inside or words[0] not in wanted:
            continue
        nodes = device_nodes(words)
        values = stage_legs.parameters(words[2 + len(nodes):], line)
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise FingerError(f"line {first + 1}: {words[0]} has no {', '.join(missing)}")
        found[words[0]] = values
    absent = sorted(wanted - set(found))
    if absent:
        raise FingerError(f"devices not in {cell}: {', '.join(absent)}")
    return found


def finger_types(netlist, text, legs, cell=CELL):
    """Each distinct finger of the driven legs, with its rail and junctions.

    A finger's pin side is the terminal on its branch net. The merged devices
    carry per-finger averages, and a type takes the average over its devices
    weighted by their multiplicity.
    """
    nets = stage_legs.merge_metal(netlist)
    supplies = stage_legs.supply_ports(netlist, nets)
    driven = [leg for leg in legs if leg.role == "driven"]
    if not driven:
        raise FingerError("no driven leg, so no finger type")
    values = junctions(text, [device.name for leg in driven for device in leg.devices], cell)

    rows = defaultdict(list)
    for leg in driven:
        for branch in leg.branches:
            for device in branch.devices:
                drain, source, bulk = nets(device.drain), nets(device.source), nets(device.bulk)
                if drain == branch.net and source != branch.net:
                    rail, pin_side, rail_side = source, ("ad", "pd"), ("as", "ps")
                elif source == branch.net and drain != branch.net:
                    rail, pin_side, rail_side = drain, ("as", "ps"), ("ad", "pd")
                else:
                    raise FingerError(f"{device.name} of leg {leg.label} has no single "
                                      f"terminal on its branch net {branch.net}")
                if rail != bulk or rail not in supplies:
                    raise FingerError(f"{device.name} of leg {leg.label} has its rail side on "
                                      f"{device.drain if rail == drain else device.source} "
                                      f"and bulk on {device.bulk}, not on one supply port")
                if len(supplies[rail]) != 1:
                    raise FingerError(f"{device.name}: rail joins ports "
                                      f"{', '.join(supplies[rail])}")
                own = values[device.name]
                rows[device.finger].append((leg.label, device, supplies[rail][0],
                                            [own[key] for key in pin_side + rail_side]))

    found = []
    for (model, w, l), members in sorted(rows.items()):
        rails = sorted({rail for _, _, rail, _ in members})
        if len(rails) > 1:
            raise FingerError(f"{stage_legs.short(model)} w={w:g} l={l:g} sits on rails "
                              f"{', '.join(rails)}")
        weights = np.array([device.m for _, device, _, _ in members], float)
        table = np.array([numbers for _, _, _, numbers in members])
        average = weights @ table / weights.sum()
        spread = float(np.max(np.ptp(table, axis=0)))
        counts = defaultdict(int)
        for label, device, _, _ in members:
            counts[label] += device.m
        found.append(Finger(model, w, l, members[0][1].kind, rails[0], *map(float, average),
                            spread, tuple(counts.items())))
    return found


def rail_voltage(corner, port):
    if port in kit_corners.SUPPLIES:
        return getattr(corner, kit_corners.SUPPLIES[port])
    if port in GROUNDS:
        return 0.0
    raise FingerError(f"no voltage for the rail {port}")


def gate_off(corner, finger):
    """Gate level that holds the finger off: its own rail."""
    return rail_voltage(corner, finger.rail)


# -----------------------------------------------------------------------------
# Grid
# -----------------------------------------------------------------------------

def axis(start, stop, step=STEP):
    count = (stop - start) / step
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise FingerError(f"{start:g} to {stop:g} V is not a whole number of {step:g} V steps")
    return np.round(start + step * np.arange(round(count) + 1), 9)


@dataclasses.dataclass(frozen=True)
class Grid:
    gate: np.ndarray
    pin: np.ndarray

    @property
    def points(self):
        return len(self.gate) * len(self.pin)


def table_grid(corner, step=STEP):
    return Grid(axis(0.0, corner.vddio, step),
                axis(-PIN_SPAN, corner.vddio + PIN_SPAN, step))


def shifted_grid(corner, step=STEP, shift=SHIFT):
    """Interval midpoints of the table grid in both axes."""
    grid = table_grid(corner, step)
    return Grid(grid.gate[:-1] + shift, grid.pin[:-1] + shift)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def instance(finger, name, pin, gate, count=1):
    """The finger with drain on pin, gate on gate, and source and bulk on rail."""
    return (f"{name} {pin} {gate} rail rail {finger.model} "
            f"ad={finger.pin_area:.6g} pd={finger.pin_perimeter:.6g} "
            f"as={finger.rail_area:.6g} ps={finger.rail_perimeter:.6g} "
            f"w={finger.w:g} l={finger.l:g} m={count}")


def finger_lines(corner, finger, count=1, pin="dc 0", gate=None):
    gate = gate or f"dc {decks.volts(gate_off(corner, finger))}"
    return [f"VPIN     pin   0  {pin}",
            f"VGATE    gate  0  {gate}",
            f"VRAIL    rail  0  dc {decks.volts(rail_voltage(corner, finger.rail))}",
            instance(finger, INSTANCE, "pin", "gate", count)]


def ramp(values, delay=0.0, time=None):
    """dc and pwl of a ramp over the axis values, one RAMP_STEP per step."""
    time = time if time is not None else RAMP_STEP * (len(values) - 1)
    start, stop = decks.volts(values[0]), decks.volts(values[-1])
    if delay:
        return f"dc {start} pwl(0 {start} {delay:g} {start} {delay + time:g} {stop})"
    return f"dc {start} pwl(0 {start} {time:g} {stop})"


def sweep(values):
    return f"{decks.volts(values[0])} {decks.volts(values[-1])} {decks.volts(values[1] - values[0])}"


def library_line(corner):
    path, section = kit_corners.model_library(corner)
    return f'.lib "{path}" {section}'


def frame(title, corner, body, analyses):
    library = library_line(corner)
    return "\n".join([f"* {title}", library, f".temp {decks.volts(corner.temperature)}", "",
                      *body, "", ".options klu", ".control", "set num_threads=1",
                      "set wr_singlescale", *analyses, "rusage all", "quit 0", ".endc",
                      ".end", ""])


def table_deck(corner, finger, grid, count=1):
    """One nested sweep of pin inside gate, then the pin sweep with the gate off."""
    analyses = [f"dc VPIN {sweep(grid.pin)} VGATE {sweep(grid.gate)}",
                "let current = -i(VPIN)",
                "wrdata table.txt v(gate) v(pin) current",
                f"alter VGATE dc = {decks.volts(gate_off(corner, finger))}",
                f"dc VPIN {sweep(grid.pin)}",
                "let current = -i(VPIN)",
                "wrdata off.txt v(pin) current"]
    title = (f"finger table: {stage_legs.short(finger.model)} w={finger.w:g} l={finger.l:g} "
             f"m={count} at {corner.column}")
    return frame(title, corner, finger_lines(corner, finger, count), analyses)


def tran(points):
    stop = RAMP_STEP * (points - 1)
    return f"tran {RAMP_STEP:g} {stop:g} 0 {RAMP_LIMIT:g}"


def charge_deck(corner, finger, grid):
    """A gate ramp over the gate axis at each pin voltage, resampled at the
    grid's own gate voltages."""
    rows = ["set appendwrite"]
    for pin_v in grid.pin:
        rows += [f"alter VPIN dc = {decks.volts(pin_v)}", tran(len(grid.gate)),
                 "let charge = integ(-i(VGATE))", "linearize v(gate) v(pin) charge",
                 "wrdata rows.txt v(gate) v(pin) charge"]
    lines = finger_lines(corner, finger, gate=ramp(grid.gate))
    title = (f"finger gate charge, gate ramps: {stage_legs.short(finger.model)} "
             f"w={finger.w:g} l={finger.l:g} at {corner.column}")
    return frame(title, corner, lines, rows)


def pin_charge_deck(corner, finger, grid):
    """A pin ramp over the pin axis with the gate at the start of its axis."""
    analyses = [tran(len(grid.pin)), "let charge = integ(-i(VGATE))",
                "linearize v(gate) v(pin) charge", "wrdata pin.txt v(gate) v(pin) charge"]
    lines = finger_lines(corner, finger, pin=ramp(grid.pin), gate=f"dc {decks.volts(grid.gate[0])}")
    title = (f"finger gate charge, pin ramp: {stage_legs.short(finger.model)} "
             f"w={finger.w:g} l={finger.l:g} at {corner.column}")
    return frame(title, corner, lines, analyses)


@dataclasses.dataclass(frozen=True)
class ChargePoints:
    gate: tuple             # gate from, to at pin_v
    pin_v: float
    pin: tuple              # pin from, to at gate_on
    gate_on: float


def charge_points(corner, finger, grid):
    """Grid points of the two charge checks."""
    step = grid.gate[1] - grid.gate[0]

    def on_grid(axis, volts):
        index = int(round((volts - axis[0]) / step))
        if not 0 <= index < len(axis):
            raise FingerError(f"{volts:g} V is off the axis {axis[0]:g} to {axis[-1]:g} V")
        return float(axis[index])

    middle = on_grid(grid.gate, corner.vddio / 2)
    rail = rail_voltage(corner, finger.rail)
    sense = 1.0 if finger.kind == "NMOS" else -1.0
    pin_start = on_grid(grid.pin, rail + sense * CHECK_PIN)
    return ChargePoints((middle, middle + step), on_grid(grid.pin, corner.vddio / 2),
                        (pin_start, pin_start + sense * step),
                        on_grid(grid.gate, corner.vddio - rail))


def charge_check_deck(corner, finger, points):
    """A gate step at a fixed pin and a pin step at a fixed gate, each from its
    own operating point, on two copies of the finger."""
    gate_ramp = ramp(points.gate, CHECK_DELAY, CHECK_TIME)
    pin_ramp = ramp(points.pin, CHECK_DELAY, CHECK_TIME)
    lines = [f"VPIN_GATE   pin_gate   0  dc {decks.volts(points.pin_v)}",
             f"VGATE_GATE  gate_gate  0  {gate_ramp}",
             f"VPIN_PIN    pin_pin    0  {pin_ramp}",
             f"VGATE_PIN   gate_pin   0  dc {decks.volts(points.gate_on)}",
             f"VRAIL       rail       0  dc {decks.volts(rail_voltage(corner, finger.rail))}",
             instance(finger, "xgate_step", "pin_gate", "gate_gate"),
             instance(finger, "xpin_step", "pin_pin", "gate_pin")]
    analyses = [f"tran {CHECK_STEP:g} {CHECK_TIME + 2 * CHECK_DELAY:g} 0 {CHECK_STEP:g}",
                "let gate_step = integ(-i(VGATE_GATE))",
                "let pin_step = integ(-i(VGATE_PIN))",
                "wrdata check.txt v(gate_gate) v(pin_pin) gate_step pin_step"]
    title = (f"finger gate charge checks: {stage_legs.short(finger.model)} w={finger.w:g} "
             f"l={finger.l:g} at {corner.column}")
    return frame(title, corner, lines, analyses)


def finger_run(name, folder, deck, outputs):
    return runner.Run(name, Path(folder), deck, outputs + ["run.log"],
                      files={".spiceinit": decks.SPICEINIT})


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Table:
    gate: np.ndarray
    pin: np.ndarray
    current: np.ndarray     # [gate, pin], A into the pin, gate-off current taken out
    charge: np.ndarray      # [gate, pin], C on the gate
    off: np.ndarray         # [pin], A into the pin with the gate off

    def current_at(self, gate_v, pin_v):
        return interpolate_2d(self.gate, self.pin, self.current, gate_v, pin_v)

    def off_at(self, pin_v):
        return interpolate(self.pin, self.off, pin_v)

    def charge_at(self, gate_v, pin_v):
        return interpolate_2d(self.gate, self.pin, self.charge, gate_v, pin_v)


def place(values, start, step, count, what):
    index = np.round((values - start) / step)
    if np.any(np.abs(values - (start + index * step)) > 1e-6) or np.any(
            (index < 0) | (index >= count)):
        raise FingerError(f"{what} holds a point off the grid")
    return index.astype(int)


def read_rows(path, columns):
    try:
        return read_numbers(path, columns, header=True)
    except TableError as error:
        raise FingerError(str(error)) from None


def on_grid(data, grid, gate_column, pin_column, value_column, path):
    """Values of rows given by gate and pin voltage, each grid point once."""
    rows = place(data[:, gate_column], grid.gate[0], grid.gate[1] - grid.gate[0],
                 len(grid.gate), path)
    columns = place(data[:, pin_column], grid.pin[0], grid.pin[1] - grid.pin[0],
                    len(grid.pin), path)
    if len(data) != grid.points or len(set(zip(rows, columns))) != grid.points:
        raise FingerError(f"{path}: {len(data)} points do not fill the "
                          f"{len(grid.gate)} by {len(grid.pin)} grid once each")
    values = np.empty((len(grid.gate), len(grid.pin)))
    values[rows, columns] = data[:, value_column]
    return values


def on_pins(data, grid, pin_column, value_column, path):
    columns = place(data[:, pin_column], grid.pin[0], grid.pin[1] - grid.pin[0],
                    len(grid.pin), path)
    if len(data) != len(grid.pin) or len(set(columns)) != len(grid.pin):
        raise FingerError(f"{path}: {len(data)} points do not fill the {len(grid.pin)} "
                          "pin voltages once each")
    values = np.empty(len(grid.pin))
    values[columns] = data[:, value_column]
    return values


def read_table(path, grid):
    """Current of the nested sweep (sweep, gate, pin, current) on the grid."""
    return on_grid(read_rows(path, 4), grid, 1, 2, 3, path)


def read_off(path, grid):
    """Current of the gate-off pin sweep (sweep, pin, current) on the pin axis."""
    return on_pins(read_rows(path, 3), grid, 1, 2, path)


def read_charge(rows_path, pin_path, grid):
    """Gate charge over the grid from its gate ramps and its pin ramp, taken as
    zero at the first point of both axes."""
    rows = on_grid(read_rows(rows_path, 4), grid, 1, 2, 3, rows_path)
    data = read_rows(pin_path, 4)
    if np.any(np.abs(data[:, 1] - grid.gate[0]) > 1e-6):
        raise FingerError(f"{pin_path}: the gate leaves {grid.gate[0]:g} V")
    if np.any(np.abs(rows[0]) > 0):
        raise FingerError(f"{rows_path}: a gate ramp does not start at zero charge")
    return rows + on_pins(data, grid, 2, 3, pin_path)[None, :]


def subtract_off(current, off):
    """The current table with the gate-off current taken from every gate row."""
    current = np.asarray(current, float)
    off = np.asarray(off, float)
    if current.ndim != 2 or off.shape != (current.shape[1],):
        raise FingerError(f"a gate-off sweep of {off.shape} points against a table of "
                          f"{current.shape}")
    return current - off[None, :]


def off_path(path):
    path = Path(path)
    return path.with_name(path.stem + OFF_SUFFIX + path.suffix)


def write_table(path, table):
    """The table, and its gate-off current beside it under the _off name."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for row, gate_v in enumerate(table.gate):
            for column, pin_v in enumerate(table.pin):
                writer.writerow([f"{gate_v:.6g}", f"{pin_v:.6g}",
                                 repr(float(table.current[row, column])),
                                 repr(float(table.charge[row, column]))])
    with open(off_path(path), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(VI_HEADER)
        for pin_v, current in zip(table.pin, table.off):
            writer.writerow([f"{pin_v:.6g}", repr(float(current))])


def read_csv(path, header):
    """Rows of a CSV file of numbers under the given header line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FingerError(f"cannot read {path}: {error}") from None
    if lines[:1] != [",".join(header)]:
        raise FingerError(f"{path}: first line is not {','.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(header):
            raise FingerError(f"{path}:{number}: expected {len(header)} columns: {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FingerError(f"{path}:{number}: unparsed line {line!r}") from None
    data = np.array(rows).reshape(-1, len(header))
    if not np.all(np.isfinite(data)):
        raise FingerError(f"{path}: a value is not finite")
    return data


def read_csv_table(path):
    """A finger table written by write_table; every point of the grid once."""
    data = read_csv(path, HEADER)
    if len(data) < 4:
        raise FingerError(f"{path}: fewer than four points")
    gate = np.unique(data[:, 0])
    pin = np.unique(data[:, 1])
    grid = Grid(gate, pin)
    rows = np.searchsorted(gate, data[:, 0])
    columns = np.searchsorted(pin, data[:, 1])
    if len(data) != grid.points or len(set(zip(rows, columns))) != grid.points:
        raise FingerError(f"{path}: {len(data)} points do not fill the "
                          f"{len(gate)} by {len(pin)} grid once each")
    current = np.empty((len(gate), len(pin)))
    charge = np.empty_like(current)
    current[rows, columns] = data[:, 2]
    charge[rows, columns] = data[:, 3]

    off = read_csv(off_path(path), VI_HEADER)
    if off.shape[0] != len(pin) or np.any(np.abs(off[:, 0] - pin) > 1e-9):
        raise FingerError(f"{off_path(path)}: pin voltages differ from those of {path}")
    return Table(gate, pin, current, charge, off[:, 1])


# -----------------------------------------------------------------------------
# Scaling and series resistance
# -----------------------------------------------------------------------------

def scaled_current(table, fingers, gate_v, pin_v):
    """Channel current into the pin of a leg of the given finger count."""
    if not isinstance(fingers, (int, np.integer)) or fingers < 1:
        raise FingerError(f"finger count {fingers!r} is not a positive whole number")
    return fingers * table.current_at(gate_v, pin_v)


def solve_series(current, pin_v, series):
    """Current i into the pin that meets i = current(pin_v - i * series), per point.

    current must not fall as its voltage rises, so the root lies between 0 and
    current(pin_v), and the bracket is halved a fixed number of times.
    """
    pin_v = np.asarray(pin_v, float)
    if not np.isfinite(series) or series < 0:
        raise FingerError(f"series resistance {series!r} ohm")
    unloaded = np.asarray(current(pin_v), float) * np.ones_like(pin_v)
    if series == 0:
        return unloaded
    low = np.minimum(unloaded, 0.0)
    high = np.maximum(unloaded, 0.0)

    def residual(value):
        return value - current(pin_v - value * series)

    if np.any(residual(low) > BRACKET_SLACK) or np.any(residual(high) < -BRACKET_SLACK):
        raise FingerError("the current falls as its voltage rises, so the series solve "
                          "has no bracket")
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        above = residual(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def node_current(members, pin_v, series=0.0):
    """Current into the pin of the fingers on one node behind series ohm.

    members holds (table, fingers, gate_v) for every finger on the node. Each
    carries its gate-off current too, because the node voltage, and with it
    the junction current, moves when a gate moves.
    """
    if not members:
        raise FingerError("a node without fingers")

    def current(volts):
        return sum(fingers * (table.current_at(gate_v, volts) + table.off_at(volts))
                   for table, fingers, gate_v in members)

    return solve_series(current, pin_v, series)


def leg_parts(leg, tables):
    """(table, fingers) of each finger type of a leg."""
    parts = []
    for (model, w, l), count in sorted(leg.finger_counts().items()):
        key = (model, w, l)
        if key not in tables:
            raise FingerError(f"no finger table of {stage_legs.short(model)} w={w:g} l={l:g} "
                              f"for leg {leg.label}")
        parts.append((tables[key], count))
    return parts


def nodes(legs):
    """Legs grouped by the node behind their series resistance; legs on PAD
    itself stand alone."""
    groups = defaultdict(list)
    for leg in legs:
        if leg.series == 0:
            groups[("PAD", leg.label)].append(leg)
        elif len(leg.branches) == 1:
            groups[("node", leg.branches[0].net)].append(leg)
        else:
            raise FingerError(f"leg {leg.label} has {len(leg.branches)} branches behind poly")
    for members in groups.values():
        values = {round(leg.series, 6) for leg in members}
        if len(values) > 1:
            raise FingerError(f"legs {', '.join(leg.label for leg in members)} share a node "
                              "at different series resistances")
    return list(groups.values())


def moved_current(legs, tables, gates, pin_v):
    """Current into the pin with each leg's gate at its level, less the current
    with every gate at its off level. gates maps a leg label to (level, off)."""
    total = np.zeros_like(np.asarray(pin_v, float))
    for members in nodes(legs):
        if all(gates[leg.label][0] == gates[leg.label][1] for leg in members):
            continue
        states = []
        for which in (0, 1):
            states.append([(table, fingers, gates[leg.label][which]) for leg in members
                           for table, fingers in leg_parts(leg, tables)])
        total = total + (node_current(states[0], pin_v, members[0].series)
                         - node_current(states[1], pin_v, members[0].series))
    return total


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def error_pct(model, reference, floor=FLOOR):
    """100 |dI| / max(|I|, floor), I the reference."""
    model = np.asarray(model, float)
    reference = np.asarray(reference, float)
    if model.shape != reference.shape or model.size == 0:
        raise FingerError("model and reference points do not pair up")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise FingerError("a current is not finite")
    return 100 * np.abs(model - reference) / np.maximum(np.abs(reference), floor)


def worst(errors, *where):
    """Largest error and the coordinates of its point."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise FingerError("no points to judge")
    index = np.unravel_index(int(np.argmax(errors)), errors.shape)
    return (float(errors[index]),) + tuple(float(np.asarray(axis)[index]) for axis in where)


def log_times(path):
    """Analysis and elapsed seconds from a run's rusage lines."""
    try:
        elapsed, analysis = output.run_times(path)
    except TableError as error:
        raise FingerError(str(error)) from None
    return analysis, elapsed


# -----------------------------------------------------------------------------
# Pad checks
# -----------------------------------------------------------------------------

def on_level(leg, levels):
    return levels.low if leg.kind == "NMOS" else levels.high


def forced_deck(corner, legs, levels, pin_axis):
    """The cut pad in the off state with every leg gate forced off, then each
    leg's gate forced on in turn, each state swept over the pin axis from 0 V."""
    by_label = {item.label: item for item in levels}
    sources = [f"V{cut.leg_port(leg)} {cut.leg_port(leg).lower()} 0 "
               f"dc {decks.volts(by_label[leg.label].off)}" for leg in legs]
    step = decks.volts(pin_axis[1] - pin_axis[0])
    analyses = []
    for name, leg in [("base", None)] + [(leg.label, leg) for leg in legs]:
        analyses.append(f"* {name}")
        if leg is not None:
            analyses.append(f"alter V{cut.leg_port(leg)} dc = "
                            f"{decks.volts(on_level(leg, by_label[leg.label]))}")
        analyses += [f"dc VPAD 0 {decks.volts(pin_axis[0])} -{step}",
                     f"wrdata forced_{name}_down.txt -i(VPAD)",
                     f"dc VPAD 0 {decks.volts(pin_axis[-1])} {step}",
                     f"wrdata forced_{name}_up.txt -i(VPAD)"]
        if leg is not None:
            analyses.append(f"alter V{cut.leg_port(leg)} dc = "
                            f"{decks.volts(by_label[leg.label].off)}")
    state = cut.cut_instance(decks.pad_state(corner, "off"), legs)
    library = library_line(corner)
    return "\n".join([
        f"* gate-forced pin sweeps of the cut pad at {corner.column}",
        library, '.include "cut.spice"', f".temp {decks.volts(corner.temperature)}",
        state, "", "* leg gates", *sources, "", "* pin source", "VPAD pad 0 dc 0", "",
        ".options klu", ".control", "set num_threads=1", *analyses,
        "rusage all", "quit 0", ".endc", ".end", ""])


def forced_outputs(legs):
    names = ["base"] + [leg.label for leg in legs]
    return [f"forced_{name}_{part}.txt" for name in names for part in ("down", "up")]


def forced_run(corner, netlist_text, legs, levels, pin_axis, folder):
    return runner.Run(f"{corner.column}/stage_forced", Path(folder),
                      forced_deck(corner, legs, levels, pin_axis),
                      forced_outputs(legs) + ["run.log"],
                      files={".spiceinit": decks.SPICEINIT,
                             "cut.spice": cut.cut_gates(netlist_text, legs)})


def read_segments(paths, pin_axis):
    """One sweep on the pin axis from its down and up segments."""
    voltage = []
    current = []
    for path in paths:
        try:
            data = read_numbers(path, 2, header=True)
        except TableError as error:
            raise FingerError(str(error)) from None
        voltage.append(data[:, 0])
        current.append(data[:, 1])
    voltage = np.concatenate(voltage)
    current = np.concatenate(current)
    step = pin_axis[1] - pin_axis[0]
    columns = place(voltage, pin_axis[0], step, len(pin_axis), paths[0])
    found = np.full(len(pin_axis), np.nan)
    for column, value in zip(columns, current):
        if not np.isnan(found[column]) and abs(found[column] - value) > 1e-6 * max(
                abs(value), FLOOR):
            raise FingerError(f"{paths[0]}: the two segments disagree at "
                              f"{pin_axis[column]:g} V")
        found[column] = value
    if np.any(np.isnan(found)):
        raise FingerError(f"{paths[0]}: the segments miss pin voltages")
    return found


def read_vi(path, low, high):
    """A build V-I sweep inside low to high V."""
    data = read_csv(path, VI_HEADER)
    inside = (data[:, 0] >= low - 1e-9) & (data[:, 0] <= high + 1e-9)
    if inside.sum() < 2:
        raise FingerError(f"{path}: fewer than two points inside {low:g} to {high:g} V")
    return data[inside, 0], data[inside, 1]


def state_gates(legs, levels, state):
    """(level, off) of every leg's gate in a drive state."""
    by_label = {item.label: item for item in levels}
    return {leg.label: ({"low": by_label[leg.label].low, "high": by_label[leg.label].high,
                         "off": by_label[leg.label].off}[state], by_label[leg.label].off)
            for leg in legs}


def forced_gates(legs, levels, label):
    """(level, off) with one leg's gate at its on level and the others off."""
    by_label = {item.label: item for item in levels}
    return {leg.label: (on_level(leg, by_label[leg.label]) if leg.label == label
                        else by_label[leg.label].off, by_label[leg.label].off)
            for leg in legs}


def check_levels(legs, levels, gate_axis):
    by_label = {item.label: item for item in levels}
    for leg in legs:
        if leg.label not in by_label:
            raise FingerError(f"no gate levels of leg {leg.label}")
        item = by_label[leg.label]
        for level in (item.low, item.high, item.off):
            if not gate_axis[0] - GATE_MARGIN <= level <= gate_axis[-1] + GATE_MARGIN:
                raise FingerError(f"leg {leg.label} has a gate level of {level:.4g} V outside "
                                  f"the table's {gate_axis[0]:g} to {gate_axis[-1]:g} V")


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    fingers: list
    tables: dict
    rows: dict


def finger_runs(corner, finger, folder):
    grid = table_grid(corner)
    prefix = f"{corner.column}/finger_{finger.name}"
    folder = Path(folder) / finger.name
    return [
        finger_run(prefix, folder / "table", table_deck(corner, finger, grid),
                   ["table.txt", "off.txt"]),
        finger_run(prefix + "_shifted", folder / "shifted",
                   table_deck(corner, finger, shifted_grid(corner)), ["table.txt", "off.txt"]),
        finger_run(prefix + "_charge", folder / "charge", charge_deck(corner, finger, grid),
                   ["rows.txt"]),
        finger_run(prefix + "_pin_charge", folder / "pin_charge",
                   pin_charge_deck(corner, finger, grid), ["pin.txt"]),
        finger_run(prefix + "_charge_check", folder / "charge_check",
                   charge_check_deck(corner, finger, charge_points(corner, finger, grid)),
                   ["check.txt"])]


def finger_figures(corner, finger, paths):
    """The finger's table and the figures of its own checks."""
    grid = table_grid(corner)
    shifted = shifted_grid(corner)
    prefix = f"{corner.column}/finger_{finger.name}"
    own = paths[prefix]
    off = read_off(own["off.txt"], grid)
    current = subtract_off(read_table(own["table.txt"], grid), off)
    charge = read_charge(paths[prefix + "_charge"]["rows.txt"],
                         paths[prefix + "_pin_charge"]["pin.txt"], grid)
    table = Table(grid.gate, grid.pin, current, charge, off)

    # interval midpoints
    check = paths[prefix + "_shifted"]
    reference = subtract_off(read_table(check["table.txt"], shifted),
                             read_off(check["off.txt"], shifted))
    gate_v, pin_v = np.meshgrid(shifted.gate, shifted.pin, indexing="ij")
    errors = error_pct(table.current_at(gate_v, pin_v), reference, FLOOR / finger.largest)
    times = [log_times(paths[prefix + part]["run.log"])
             for part in ("", "_charge", "_pin_charge")]
    midpoints = (finger, grid, worst(errors, gate_v, pin_v), times)

    # charge steps
    points = charge_points(corner, finger, grid)
    steps = read_rows(paths[prefix + "_charge_check"]["check.txt"], 5)
    if abs(steps[-1, 1] - points.gate[1]) > 1e-6 or abs(steps[-1, 2] - points.pin[1]) > 1e-6:
        raise FingerError(f"the charge check ramps of {finger.name} end at "
                          f"{steps[-1, 1]:g} and {steps[-1, 2]:g} V")
    charges = []
    for name, by_table, by_ramp, where in (
            ("gate", table.charge_at(points.gate[1], points.pin_v)
             - table.charge_at(points.gate[0], points.pin_v), steps[-1, 3],
             f"gate {points.gate[0]:g} to {points.gate[1]:g} V, pin {points.pin_v:g} V"),
            ("pin", table.charge_at(points.gate_on, points.pin[1])
             - table.charge_at(points.gate_on, points.pin[0]), steps[-1, 4],
             f"pin {points.pin[0]:g} to {points.pin[1]:g} V, gate {points.gate_on:g} V")):
        charges.append((finger, name, where, float(by_table), float(by_ramp),
                        100 * abs(float(by_table) - by_ramp) / abs(by_ramp)))
    return table, midpoints, charges


def study(netlist, column, folder, cache=Path("build") / "cache", raw=Path("build") / "raw",
          jobs=2):
    corner = kit_corners.load(column)
    text = Path(netlist).read_text()
    parsed = stage_legs.read_netlist(text)
    legs, levels = operating.classified_legs(netlist, column, Path(folder) / "operating", cache)
    driven = [leg for leg in legs if leg.role == "driven"]
    fingers = finger_types(parsed, text, legs)
    grid = table_grid(corner)
    check_levels(driven, levels, grid.gate)

    # runs, the pad's first because it is the longest
    base = Path(folder) / "fingers"
    runs = [forced_run(corner, text, driven, levels, grid.pin, base / "forced")]
    for finger in fingers:
        runs += finger_runs(corner, finger, base)
    paths = runner.execute_all(runs, cache_dir=cache, jobs=jobs)

    # finger tables
    tables = {}
    rows = defaultdict(list)
    for finger in fingers:
        table, midpoints, charges = finger_figures(corner, finger, paths)
        write_table(base / f"{finger.name}.csv", table)
        tables[(finger.model, finger.w, finger.l)] = table
        rows["fingers"].append(midpoints)
        rows["charge"] += charges

    # gate-forced sweeps of the pad
    forced = paths[f"{column}/stage_forced"]
    by_label = {item.label: item for item in levels}

    def sweep_of(name):
        return read_segments([forced[f"forced_{name}_down.txt"], forced[f"forced_{name}_up.txt"]],
                             grid.pin)

    off_v, off_i = read_vi(Path(raw) / column / "vi_off.csv", grid.pin[0], grid.pin[-1])
    base_sweep = sweep_of("base")
    shared = np.isin(np.round(off_v, 6), np.round(grid.pin, 6))
    index = np.searchsorted(np.round(grid.pin, 6), np.round(off_v[shared], 6))
    rows["base"] = worst(error_pct(base_sweep[index], off_i[shared]), off_v[shared])
    for leg in driven:
        pad = sweep_of(leg.label) - base_sweep
        model = moved_current(driven, tables, forced_gates(driven, levels, leg.label), grid.pin)
        rows["forced"].append((leg, on_level(leg, by_label[leg.label]),
                               worst(error_pct(model, pad), grid.pin)))
    rows["forced_time"] = log_times(forced["run.log"])

    # final states against the build's sweeps
    for state in ("low", "high"):
        pin_v, current = read_vi(Path(raw) / column / f"vi_{state}.csv", grid.pin[0],
                                 grid.pin[-1])
        if pin_v.shape != off_v.shape or np.any(np.abs(pin_v - off_v) > 1e-7):
            raise FingerError(f"vi_{state} and vi_off are not on one pin grid")
        model = off_i + moved_current(driven, tables, state_gates(driven, levels, state), pin_v)
        rows["final"].append((state, len(pin_v), worst(error_pct(model, current), pin_v)))
    return Result(fingers, tables, dict(rows))


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def verdict(value, limit):
    return "meets" if value <= limit else "MISS"


def format_result(result, column):
    lines = [f"Finger tables at {column} (current in % of max(|I|, 5 mA / fingers of the "
             "type's largest leg))"]
    rows = [("Finger", "Rail", "Legs", "Gate (V)", "Pin (V)", "Points", "Midpoint error (%)",
             "At gate, pin (V)", "Analysis current, charge (s)", "Elapsed (s)")]
    for finger, grid, (error, gate_v, pin_v), times in result.rows["fingers"]:
        rows.append((finger.name, finger.rail,
                     ", ".join(f"{label} {count}" for label, count in finger.legs),
                     f"{grid.gate[0]:g} to {grid.gate[-1]:g}",
                     f"{grid.pin[0]:g} to {grid.pin[-1]:g}", str(grid.points),
                     f"{error:.3f}", f"{gate_v:.3f}, {pin_v:.3f}",
                     f"{times[0][0]:.3f}, {times[1][0] + times[2][0]:.3f}",
                     " + ".join(f"{elapsed:.1f}" for _, elapsed in times)))
    lines += stage_legs.align(rows)

    lines += ["", "Junctions per finger (pin side, rail side), m-weighted over the devices"]
    rows = [("Finger", "Pin area", "Pin perimeter", "Rail area", "Rail perimeter",
             "Widest spread")]
    for finger in result.fingers:
        rows.append((finger.name, f"{finger.pin_area:.5g}", f"{finger.pin_perimeter:.5g}",
                     f"{finger.rail_area:.5g}", f"{finger.rail_perimeter:.5g}",
                     f"{finger.spread:.4g}"))
    lines += stage_legs.align(rows)

    lines += ["", f"Gate charge of the table against a ramp from its own operating point "
                  f"(limit {CHARGE_LIMIT:g}%)"]
    rows = [("Finger", "Step", "Table dQ (fC)", "Ramp dQ (fC)", "Difference (%)", "")]
    for finger, _, where, by_table, by_ramp, difference in result.rows["charge"]:
        rows.append((finger.name, where, f"{by_table * 1e15:.5f}", f"{by_ramp * 1e15:.5f}",
                     f"{difference:.3f}", verdict(difference, CHARGE_LIMIT)))
    lines += stage_legs.align(rows)

    error, pin_v = result.rows["base"]
    analysis, elapsed = result.rows["forced_time"]
    lines += ["", f"Gate-forced sweeps of the cut pad (one run, analysis {analysis:.1f} s, "
                  f"elapsed {elapsed:.1f} s)",
              f"All gates off against vi_off: {error:.3f}% at {pin_v:g} V",
              ""]
    rows = [("Leg", "Fingers", "Series (ohm)", "On level (V)", "Worst (%)", "At pin (V)",
             f"V-I limit {VI_LIMIT:g}%")]
    for leg, level, (error, pin_v) in result.rows["forced"]:
        rows.append((leg.label, str(leg.fingers), f"{leg.series:.1f}", f"{level:.4g}",
                     f"{error:.3f}", f"{pin_v:g}", verdict(error, VI_LIMIT)))
    lines += stage_legs.align(rows)

    lines += ["", "Final states: vi_off plus the legs' scaled currents against the build's sweeps"]
    rows = [("State", "Points", "Worst (%)", "At pin (V)", f"V-I limit {VI_LIMIT:g}%")]
    for state, count, (error, pin_v) in result.rows["final"]:
        rows.append((state, str(count), f"{error:.3f}", f"{pin_v:g}", verdict(error, VI_LIMIT)))
    lines += stage_legs.align(rows)
    return "\n".join(lines)


def misses(result):
    count = sum(row[-1] > CHARGE_LIMIT for row in result.rows["charge"])
    count += sum(row[2][0] > VI_LIMIT for row in result.rows["forced"])
    count += sum(row[2][0] > VI_LIMIT for row in result.rows["final"])
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m handoffaudit.stage.fingers",
                                     description="Finger tables of the driven legs")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--column", default="typ")
    parser.add_argument("--folder", type=Path, default=Path("build") / "stage")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        result = study(options.netlist, options.column, options.folder / options.column,
                       jobs=options.jobs)
    except (LegError, runner.RunError, kit_corners.CornerError, TableError, OSError) as error:
        raise SystemExit(f"fingers: {error}")
    print(format_result(result, options.column))
    count = misses(result)
    if count:
        raise SystemExit(f"fingers: {count} figures miss their limit")


if __name__ == "__main__":
    main()
