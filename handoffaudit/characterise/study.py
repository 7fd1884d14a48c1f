# =============================================================================
# study.py   Transistor pad against the kit Liberty tables
# =============================================================================

import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from handoffaudit.characterise import build, decks
from handoffaudit.kit import corners as kit_corners
from handoffaudit.kit import liberty
from handoffaudit.kit.netlist import CELL, logical_lines
from handoffaudit.spice import runner
from handoffaudit.spice.output import read_numbers

BUILD = Path("build")
LABELS = ("plain", "extracted")

# Median error bound of the kit gate per netlist, percent
GATE_PCT = {"plain": 25.0, "extracted": 10.0}

# OUT edge start and the edge runs' length and step limit
EDGE_START = 100e-12
WINDOW_BASE = 10e-9
WINDOW_PER_PF = 0.3e-9
STEPS_PER_WINDOW = 1000

# Pin source: RPAD open for the edges, closed for the pin runs. Closed, it
# moves the pin by 0.1 mV per ampere, and a current point whose pin is off by
# more than PIN_TOLERANCE is an error.
R_OPEN = 1e12
R_CLOSED = 1e-4
PIN_TOLERANCE = 1e-4

# Pin ramp from 0 to Vcc
RAMP_TIME = 20e-9
RAMP_STEP = 20e-12

# Pin voltages of the current points: fixed, and above Vcc
CURRENT_LOW = (-1.0, -0.8)
CURRENT_ABOVE_VCC = (0.8, 1.0)
CURRENT_STATES = ("off", "low", "high")

INPUT_BUFFER = (("disabled", 1), ("enabled", 0))
EDGES = ("rise", "fall")


class StudyError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit stimulus and loads
# -----------------------------------------------------------------------------

def shared_axes(kit):
    """Transition and load axes, which the four tables must share."""
    first = kit.tables[liberty.TABLES[0]]
    for name in liberty.TABLES[1:]:
        table = kit.tables[name]
        if not (np.array_equal(table.transition, first.transition)
                and np.array_equal(table.load, first.load)):
            raise StudyError(f"{kit.path}: {name} has other axes than {first.name}")
    return first.transition, first.load


def input_ramp(kit, edge):
    """0 to 100% time (s) of the OUT ramp for the kit's least input transition.

    The table's transition is the time between the slew thresholds divided
    by the slew derate, so the ramp is transition * derate / (upper - lower),
    which is 0.01 ns / 0.6 = 16.7 ps for 20 to 80% and a derate of 1.
    """
    transition, _ = shared_axes(kit)
    lower, upper = kit.thresholds.slew(edge)
    return transition[0] * kit.thresholds.derate_factor / ((upper - lower) / 100) * 1e-9


def kit_loads(kit):
    """Table loads (pF) and the capacitors that make them beside the pin's own."""
    _, loads = shared_axes(kit)
    capacitors = loads - kit.capacitance
    if np.any(capacitors <= 0):
        raise StudyError(f"{kit.path}: a table load is not above the PAD capacitance "
                         f"{kit.capacitance:g} pF")
    return loads, capacitors


def window(capacitor_pf):
    return WINDOW_BASE + WINDOW_PER_PF * capacitor_pf


def current_pins(vcc):
    return list(CURRENT_LOW) + [vcc + offset for offset in CURRENT_ABOVE_VCC]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def out_source(corner, kit):
    """OUT edge source of both directions at the kit's input ramp."""
    ramps = {edge: input_ramp(kit, edge) for edge in EDGES}
    if not math.isclose(ramps["rise"], ramps["fall"], rel_tol=1e-9):
        raise StudyError(f"{kit.path}: rising and falling input ramps differ; "
                         "one OUT edge source cannot give both")
    end = EDGE_START + ramps["rise"]
    return decks.out_edge_source(f"0 0 {EDGE_START:.6g} 0 {end:.6g} 1")


def edge_levels(corner, edge):
    """OUT level and gain of the edge source for a rising or falling edge."""
    return decks.out_edge_levels(corner, edge == "rise")


def edge_lines(corner, kit):
    lines = []
    _, capacitors = kit_loads(kit)
    for index, capacitor in enumerate(capacitors, start=1):
        stop = window(capacitor)
        step = stop / STEPS_PER_WINDOW
        lines += [f"* load {index}", f"alter CLOAD = {capacitor * 1e-12:.7g}"]
        for edge in EDGES:
            level, gain = edge_levels(corner, edge)
            lines += [f"alter VOUT_LEVEL dc = {decks.volts(level)}",
                      f"alter EOUT gain = {decks.volts(gain)}",
                      f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                      f"wrdata {edge}_{index}.txt v(out) v(pad)"]
    return lines


def pin_lines(corner):
    vccd = corner.vccd
    lines = ["* pin capacitance, driver off",
             "alter CLOAD = 0", f"alter RPAD = {R_CLOSED:g}",
             "alter VOUT_LEVEL dc = 0", "alter EOUT gain = 0",
             f"alter VOE_N dc = {decks.volts(vccd)}"]
    for name, level in INPUT_BUFFER:
        lines += [f"alter VINP_DIS dc = {decks.volts(level * vccd)}",
                  "alter VPAD dc = 0",
                  f"tran {RAMP_STEP:g} {RAMP_TIME:g}",
                  "let charge = integ(-i(VPAD))",
                  f"wrdata ramp_{name}.txt v(pad) charge",
                  "set appendwrite"]
        for bias in decks.ccomp_biases(corner.vcc):
            lines += [f"alter VPAD dc = {decks.volts(bias)}",
                      f"ac lin 1 {decks.CCOMP_FREQUENCY:g} {decks.CCOMP_FREQUENCY:g}",
                      f"wrdata ac_{name}.txt imag(-i(VPAD))"]
        lines.append("unset appendwrite")

    # two points a sweep, below ground and above Vcc
    pins = current_pins(corner.vcc)
    lines += ["* pin currents", "alter VINP_DIS dc = 0", "set appendwrite"]
    for state in CURRENT_STATES:
        out, oe_n = decks.state_levels(corner, state)
        lines += [f"alter VOUT_LEVEL dc = {decks.volts(out)}",
                  f"alter VOE_N dc = {decks.volts(oe_n)}"]
        for first, second in (pins[:2], pins[2:]):
            lines += [f"dc VPAD {decks.volts(first)} {decks.volts(second)} "
                      f"{decks.volts(second - first)}",
                      f"wrdata currents_{state}.txt -i(VPAD) v(pad)"]
    lines.append("unset appendwrite")
    return lines


def deck(corner, kit, header):
    """One run of a corner: both edges at every kit load, then the pin runs."""
    _, capacitors = kit_loads(kit)
    return decks.template("pad_load.sp").substitute(
        column=corner.column or corner.library, header=header,
        temp=decks.volts(corner.temperature),
        state=decks.pad_state(corner, "low", out_source=out_source(corner, kit)),
        load=f"{capacitors[0] * 1e-12:.7g}", r_open=f"{R_OPEN:g}",
        ramp_time=f"{RAMP_TIME:g}", vcc=decks.volts(corner.vcc),
        analyses="\n".join(edge_lines(corner, kit) + pin_lines(corner)))


def outputs(kit):
    _, capacitors = kit_loads(kit)
    names = [f"{edge}_{index}.txt" for index in range(1, len(capacitors) + 1)
             for edge in EDGES]
    names += [f"{kind}_{name}.txt" for name, _ in INPUT_BUFFER for kind in ("ramp", "ac")]
    names += [f"currents_{state}.txt" for state in CURRENT_STATES]
    return names + ["run.log"]


def pad_ports():
    """Port order of the pad instance in every deck."""
    text = decks.template("pad_state.spi").template
    lines = [text for _, _, text in logical_lines(text.splitlines())]
    instance = next(line for line in lines if line.upper().startswith("XDUT "))
    return instance.split()[1:-1]


def netlist_ports(path, cell=CELL):
    lines = Path(path).read_text(errors="replace").splitlines()
    for _, _, text in logical_lines(lines):
        words = text.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word for word in words[2:] if "=" not in word]
    raise StudyError(f"{path}: no subckt {cell}")


def port_key(name):
    return re.sub(r"[^a-z0-9_]", "", name.lower())


def check_ports(path):
    """The netlist's pad ports must follow the order the decks instantiate."""
    ours = pad_ports()
    theirs = netlist_ports(path)
    if [port_key(name) for name in theirs] != [port_key(name) for name in ours]:
        position = next((index for index, pair in enumerate(zip(ours, theirs))
                         if port_key(pair[0]) != port_key(pair[1])),
                        min(len(ours), len(theirs)))
        raise StudyError(f"{path}: subckt {CELL} ports differ from the decks' order at "
                         f"position {position + 1} ({len(theirs)} ports, "
                         f"{len(ours)} expected)")


def study_run(corner, kit, netlist, label, build=BUILD, header=None):
    if header is None:
        header = decks.kit_header(corner, netlist)
    return runner.Run(f"{label}/{corner.column}", build / "study" / label / corner.column,
                      deck(corner, kit, header), outputs(kit),
                      key_inputs=[Path(netlist).read_text()],
                      files={".spiceinit": decks.SPICEINIT},
                      placeholders={os.path.abspath(netlist): "NETLIST"})


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def crossing(time, values, level, rising, what):
    """First time the values pass the level in the edge's direction."""
    sense = 1.0 if rising else -1.0
    values = np.asarray(values, float)
    if not sense * (values[0] - level) < 0:
        raise StudyError(f"{what} starts at {values[0]:.4g} V, already past {level:.4g} V")
    past = np.flatnonzero(sense * (values - level) >= 0)
    if past.size == 0:
        raise StudyError(f"{what} does not reach {level:.4g} V by the end of the run at "
                         f"{time[-1] * 1e9:.4g} ns")
    index = past[0]
    before, after = values[index - 1], values[index]
    return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])


def read_edge(path):
    data = read_numbers(path, 3, error=StudyError)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise StudyError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def measure_edge(time, out, pad, edge, corner, thresholds, what="edge"):
    """PAD delay and transition (ns) of one edge, by the Liberty thresholds."""
    rising = edge == "rise"
    if rising:
        input_pct, output_pct = thresholds.input_rise, thresholds.output_rise
    else:
        input_pct, output_pct = thresholds.input_fall, thresholds.output_fall
    lower, upper = thresholds.slew(edge)
    start = crossing(time, out, input_pct / 100 * corner.vccd, rising, f"{what} OUT")
    middle = crossing(time, pad, output_pct / 100 * corner.vcc, rising, f"{what} PAD")
    first, last = (lower, upper) if rising else (upper, lower)
    early = crossing(time, pad, first / 100 * corner.vcc, rising, f"{what} PAD")
    late = crossing(time, pad, last / 100 * corner.vcc, rising, f"{what} PAD")
    return (middle - start) * 1e9, (late - early) / thresholds.derate_factor * 1e9


def charge_over_swing(voltage, charge):
    """Capacitance from the charge delivered over a pin swing."""
    voltage = np.asarray(voltage, float)
    charge = np.asarray(charge, float)
    if len(voltage) < 2 or len(voltage) != len(charge):
        raise StudyError("charge over swing needs two or more equal-length samples")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(charge))):
        raise StudyError("charge over swing: a sample is not finite")
    swing = voltage[-1] - voltage[0]
    if swing == 0:
        raise StudyError("charge over swing: the pin does not move")
    return float((charge[-1] - charge[0]) / swing)


def ramp_capacitance(path, vcc):
    data = read_numbers(path, 3, error=StudyError)
    voltage, charge = data[:, 1], data[:, 2]
    if abs(voltage[0]) > 1e-3 * vcc or abs(voltage[-1] - vcc) > 1e-3 * vcc:
        raise StudyError(f"{path}: ramp runs from {voltage[0]:.4g} to {voltage[-1]:.4g} V, "
                         f"not 0 to {vcc:g} V")
    return charge_over_swing(voltage, charge)


def ac_capacitance(path, vcc):
    try:
        values = build.read_ccomp(path, vcc)
    except build.BuildError as error:
        raise StudyError(str(error)) from error
    return build.c_comp(values, decks.ccomp_biases(vcc))


def read_currents(path, pins):
    """Currents into the pad at the pins; the pad must sit on each pin."""
    data = read_numbers(path, 3, error=StudyError)
    if len(data) != len(pins) or np.any(np.abs(data[:, 0] - pins) > 1e-6):
        raise StudyError(f"{path}: points at {list(data[:, 0])} V, expected {list(pins)} V")
    offset = np.abs(data[:, 2] - data[:, 0])
    if np.any(offset > PIN_TOLERANCE):
        raise StudyError(f"{path}: the pad is {offset.max() * 1e3:.3g} mV off its source")
    return data[:, 1]


# -----------------------------------------------------------------------------
# Errors and medians
# -----------------------------------------------------------------------------

def error_pct(kit, value):
    if not (math.isfinite(kit) and math.isfinite(value)):
        raise StudyError(f"error of {value!r} against {kit!r}: a value is not finite")
    if not kit > 0:
        raise StudyError(f"error against a kit value of {kit!r}, which is not positive")
    return 100.0 * (value - kit) / kit


def median(values):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise StudyError(f"median: {error}") from None
    if not values:
        raise StudyError("median of no values")
    if not all(math.isfinite(value) for value in values):
        raise StudyError("median: a value is not finite")
    return float(np.median(values))


def within_gate(median_pct, label):
    """The kit gate's reading of a median error: its size against the bound."""
    if label not in GATE_PCT:
        raise StudyError(f"unknown netlist label {label!r}; known: {', '.join(GATE_PCT)}")
    if not math.isfinite(median_pct):
        raise StudyError("gate: the median is not finite")
    return abs(median_pct) <= GATE_PCT[label]


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

@dataclass
class Result:
    rows: list              # table, load_pf, capacitor_pf, kit_ns, ngspice_ns, error_pct
    medians: dict           # table to median error, percent
    capacitance: dict       # figure to pF
    currents: dict          # state to currents (A) at current_pins(vcc)


TABLE_OF = {("rise", 0): "cell_rise", ("fall", 0): "cell_fall",
            ("rise", 1): "rise_transition", ("fall", 1): "fall_transition"}


def evaluate(corner, kit, paths):
    loads, capacitors = kit_loads(kit)
    transition, _ = shared_axes(kit)
    measured = {name: [] for name in liberty.TABLES}
    for index in range(len(loads)):
        for edge in EDGES:
            name = f"{edge}_{index + 1}.txt"
            time, out, pad = read_edge(paths[name])
            figures = measure_edge(time, out, pad, edge, corner, kit.thresholds,
                                   what=f"{paths[name]}:")
            for position, value in enumerate(figures):
                measured[TABLE_OF[(edge, position)]].append(value)

    rows = []
    medians = {}
    for name in liberty.TABLES:
        errors = []
        for index, load in enumerate(loads):
            kit_value = kit.tables[name].at(transition[0], load)
            value = measured[name][index]
            error = error_pct(kit_value, value)
            errors.append(error)
            rows.append((name, load, capacitors[index], kit_value, value, error))
        medians[name] = median(errors)

    capacitance = {"kit": kit.capacitance}
    for name, _ in INPUT_BUFFER:
        capacitance[f"ramp_{name}"] = ramp_capacitance(paths[f"ramp_{name}.txt"],
                                                       corner.vcc) * 1e12
        capacitance[f"ac_{name}"] = ac_capacitance(paths[f"ac_{name}.txt"], corner.vcc) * 1e12
    pins = current_pins(corner.vcc)
    currents = {state: read_currents(paths[f"currents_{state}.txt"], pins)
                for state in CURRENT_STATES}
    return Result(rows, medians, capacitance, currents)


def write_results(result, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{corner.column}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("table", "load_pf", "capacitor_pf", "kit_ns", "ngspice_ns",
                         "error_pct"))
        for name, load, capacitor, kit_value, value, error in result.rows:
            writer.writerow((name, f"{load:.7g}", f"{capacitor:.7g}", f"{kit_value:.7g}",
                             f"{value:.7g}", f"{error:.4f}"))
    with open(folder / f"{corner.column}_pin.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("figure", "pin_v", "value", "unit"))
        for name, value in result.capacitance.items():
            writer.writerow((f"capacitance_{name}", "", f"{value:.6g}", "pF"))
        for state, values in result.currents.items():
            for pin, value in zip(current_pins(corner.vcc), values):
                writer.writerow((f"current_{state}", f"{pin:.4g}", f"{value:.6g}", "A"))


def run_times(log_path):
    text = Path(log_path).read_text(errors="replace")
    elapsed = re.search(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", text)
    if not elapsed:
        raise StudyError(f"{log_path}: no elapsed time in the log")
    analysis, gmin = build.log_figures(log_path)
    return float(elapsed.group(1)), analysis, gmin


def summary(result, corner, kit, label, times=None):
    lines = [f"{corner.column} ({corner.library}), {label} netlist"]
    if times is not None:
        lines.append(f"  ngspice: {times[0]:.0f} s elapsed, {times[1]:.0f} s analysis, "
                     f"{times[2]} gmin steppings")
    lines.append(f"  {'table':<16} {'median (%)':>10} {'median |e| (%)':>14}  "
                 f"within {GATE_PCT[label]:g}%")
    for name in liberty.TABLES:
        errors = [row[5] for row in result.rows if row[0] == name]
        size = median([abs(error) for error in errors])
        lines.append(f"  {name:<16} {result.medians[name]:>10.1f} {size:>14.1f}  "
                     f"{'yes' if within_gate(size, label) else 'no'}")
    lines.append(f"  {'load (pF)':>10} " + " ".join(f"{row[1]:>8.4g}" for row in result.rows
                                                   if row[0] == liberty.TABLES[0]))
    for name in liberty.TABLES:
        rows = [row for row in result.rows if row[0] == name]
        lines.append(f"  {name:<16} kit " + " ".join(f"{row[3]:>8.4g}" for row in rows))
        lines.append(f"  {'':<16} run " + " ".join(f"{row[4]:>8.4g}" for row in rows))
        lines.append(f"  {'':<16} err " + " ".join(f"{row[5]:>7.1f}%" for row in rows))
    figures = result.capacitance
    lines.append(f"  PAD capacitance (pF): kit {figures['kit']:.4g}, input disabled "
                 f"ramp {figures['ramp_disabled']:.4g} and AC {figures['ac_disabled']:.4g}, "
                 f"input enabled ramp {figures['ramp_enabled']:.4g} and AC "
                 f"{figures['ac_enabled']:.4g}")
    pins = current_pins(corner.vcc)
    lines.append("  PAD current (mA) at " + ", ".join(f"{pin:.4g} V" for pin in pins))
    for state, values in result.currents.items():
        lines.append(f"    {state:<5} " + " ".join(f"{value * 1e3:>10.4g}" for value in values))
    return "\n".join(lines)


def run_study(netlist, label, columns, jobs=None, build_dir=BUILD, stream=sys.stdout):
    """Runs of the given columns, one ngspice process each, and their results."""
    if label not in LABELS:
        raise StudyError(f"unknown netlist label {label!r}; known: {', '.join(LABELS)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"{netlist}: netlist not found")
    check_ports(netlist)
    corners = {column: kit_corners.load(column) for column in columns}
    kits = {column: liberty.read(column) for column in columns}
    runs = [study_run(corners[column], kits[column], netlist, label, build_dir)
            for column in columns]
    results = runner.execute_all(runs, cache_dir=build_dir / "cache", jobs=jobs)

    folder = build_dir / "study" / label
    found = {}
    for column in columns:
        paths = results[f"{label}/{column}"]
        result = evaluate(corners[column], kits[column], paths)
        write_results(result, corners[column], folder)
        text = summary(result, corners[column], kits[column], label,
                       run_times(paths["run.log"]))
        (folder / f"{column}_summary.txt").write_text(text + "\n")
        print(text, file=stream)
        found[column] = result
    return found
