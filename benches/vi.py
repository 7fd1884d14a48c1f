# =============================================================================
# vi.py   V-I tables against fresh DC runs at interval midpoints
# =============================================================================

import csv
import os
import sys
from math import gcd
from pathlib import Path

import numpy as np

from handoffaudit import report
from handoffaudit.characterise import decks, vi
from handoffaudit.characterise.build import IBIS_PATH, MODEL_NAME
from handoffaudit.ibis import read_file
from handoffaudit.kit import corners as kit_corners
from handoffaudit.spice import runner
from handoffaudit.spice.output import read_numbers

FLOOR = 5e-3
GRID = 2.5e-3
# Cost of a sweep's start, in swept points. Under the kit's setting ngspice
# solves every point of a dc sweep from scratch, so a start costs nothing
# beyond its own point.
OP_POINTS = 0
CACHE = Path("build") / "cache" / "bench"


class BenchError(Exception):
    pass


def error_pct(table_current, reference_current):
    """100 |dI| / max(|I|, 5 mA), with I the fresh run's current."""
    table_current = np.asarray(table_current, float)
    reference_current = np.asarray(reference_current, float)
    if table_current.shape != reference_current.shape or table_current.size == 0:
        raise BenchError("table and reference points do not pair up")
    if not (np.all(np.isfinite(table_current)) and np.all(np.isfinite(reference_current))):
        raise BenchError("a current is not finite")
    return 100 * np.abs(table_current - reference_current) / np.maximum(
        np.abs(reference_current), FLOOR)


def table_pins(model, table_name, axis, column):
    """Pin voltages of table-axis points, by the model's own Vcc."""
    if vi.RELATIVE[table_name]:
        return model.vcc(table_name, column) - np.asarray(axis, float)
    return np.asarray(axis, float)


def midpoints(table, column):
    """Interval midpoints on the table axis and the table's value there."""
    if any(value is None for value in table.column(column)):
        raise BenchError(f"column {column} holds NA")
    axis = np.asarray(table.voltage, float)
    values = np.asarray(table.column(column), float)
    middle = (axis[:-1] + axis[1:]) / 2
    return middle, (values[:-1] + values[1:]) / 2


# -----------------------------------------------------------------------------
# Reference runs
# -----------------------------------------------------------------------------

def segments(pins, unit=GRID, op_cost=OP_POINTS):
    """DC segments (start, stop, step) that pass through every pin.

    A segment's start costs op_cost swept points beyond its own, so
    neighbouring pins share a sweep on their common grid where that is
    cheaper. A pin off the unit grid gets a one-point sweep of its own.
    """
    pins = np.unique(np.asarray(pins, float))
    scaled = pins / unit
    on_grid = np.abs(scaled - np.round(scaled)) < 1e-6
    found = [(volts, volts, unit) for volts in pins[~on_grid]]
    steps = [int(value) for value in np.round(scaled[on_grid])]
    count = len(steps)
    best = [0.0] * (count + 1)
    choice = [0] * (count + 1)
    for last in range(count):
        best[last + 1] = float("inf")
        common = 0
        for first in range(last, -1, -1):
            if first < last:
                common = gcd(common, steps[first + 1] - steps[first])
            points = (steps[last] - steps[first]) // common + 1 if common else 1
            cost = best[first] + op_cost + points
            if cost < best[last + 1]:
                best[last + 1], choice[last + 1] = cost, first
    end = count
    while end > 0:
        first = choice[end]
        common = 0
        for index in range(first, end - 1):
            common = gcd(common, steps[index + 1] - steps[index])
        step = (common or 1) * unit
        found.append((steps[first] * unit, steps[end - 1] * unit, step))
        end = first
    return sorted(found)


def point_deck(corner, header, pins_by_state):
    """One deck that sweeps the pin through every listed voltage of each state."""
    lines = ["set appendwrite"]
    for state, pins in pins_by_state.items():
        out, oe_n = decks.state_levels(corner, state)
        lines += [f"alter VOUT dc = {decks.volts(out)}", f"alter VOE_N dc = {decks.volts(oe_n)}"]
        for start, stop, step in segments(pins):
            lines.append(f"dc VPAD {start:.7g} {stop:.7g} {step:.7g}")
            lines.append(f"wrdata points_{state}.txt -i(VPAD)")
    return (f"* vi_points: pin at listed voltages at {corner.column}\n"
            f"{header}\n.temp {decks.volts(corner.temperature)}\n"
            f"{decks.pad_state(corner, 'low')}\n\n"
            "* pin source\nVPAD pad 0 0\n\n"
            "* Every point starts cold, where the first Newton run of an\n"
            "* operating point always fails, so noopiter goes straight to gmin\n"
            "* stepping.\n"
            ".options klu noopiter\n.control\nset num_threads=1\nset wr_singlescale\n"
            + "\n".join(lines) + "\nrusage all\nquit 0\n.endc\n.end\n")


def read_points(path, pins):
    """Currents at the pins, in their order, from an appended sweep file."""
    data = read_numbers(path, 2, error=BenchError, least=1)
    voltage = data[:, 0]
    currents = []
    for volts in np.asarray(pins, float):
        nearest = int(np.argmin(np.abs(voltage - volts)))
        if abs(voltage[nearest] - volts) > 1e-6:
            raise BenchError(f"{path}: no point at {volts} V")
        currents.append(data[nearest, 1])
    return np.array(currents)


POINT_DIGITS = 9

# Points of one ngspice run. Each run first spends about 35 s reading the
# kit models, and signoff runs as many bench commands at once as it has
# cores, so a corner's points are split by count: the 210 points of a
# whole corner into two runs, the few that a fault adds into one.
POINT_RUN_SIZE = 120

# Start-up file of the reference runs, with the kit's model setting
SPICEINIT = decks.SPICEINIT


def point_key(corner, header_text, netlist_text):
    """Key of the point store: start-up file, deck without sweeps, header and netlist."""
    empty = point_deck(corner, "HEADER", {})
    return runner.cache_key(SPICEINIT + empty, header_text, netlist_text)


def read_store(path):
    """Currents of earlier fresh runs, by state and rounded pin voltage."""
    store = {}
    if not path.is_file():
        return store
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split(",")
        try:
            state, volts, amps = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError) as error:
            raise BenchError(f"{path}:{number}: unparsed point {line!r}") from error
        if len(words) != 3 or state not in decks.STATES or not np.isfinite(amps):
            raise BenchError(f"{path}:{number}: unparsed point {line!r}")
        store[(state, round(volts, POINT_DIGITS))] = amps
    return store


def write_store(path, store):
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_name(path.name + f".tmp{os.getpid()}")
    staging.write_text("".join(f"{state},{volts!r},{amps!r}\n"
                               for (state, volts), amps in sorted(store.items())))
    staging.replace(path)


def chunks(pins_by_state, count):
    """The pins split into at most count parts of near-equal size, in order.

    Under the kit's setting every point is solved from a cold start, so
    the parts run side by side without changing a current.
    """
    pairs = [(state, volts) for state, pins in pins_by_state.items() for volts in pins]
    count = max(1, min(int(count), len(pairs)))
    parts = []
    for index in range(count):
        part = {}
        for state, volts in pairs[index * len(pairs) // count:(index + 1) * len(pairs) // count]:
            part.setdefault(state, []).append(volts)
        parts.append({state: np.array(pins) for state, pins in part.items()})
    return [part for part in parts if part]


def reference_currents(corner, header_text, netlist_text, pins_by_state, work):
    """Fresh DC currents at every listed pin.

    A planted fault changes a few tables, so the pins of the clean run are
    kept in a store by header, netlist and pad state, and only the pins it
    lacks are run again.
    """
    store_path = CACHE / "points" / point_key(corner, header_text, netlist_text)
    store = read_store(store_path)
    missing = {state: np.array([volts for volts in pins
                                if (state, round(float(volts), POINT_DIGITS)) not in store])
               for state, pins in pins_by_state.items()}
    missing = {state: pins for state, pins in missing.items() if len(pins)}

    if missing:
        header = f".include \"{os.environ['SIGNOFF_HEADER']}\"\n" \
                 f".include \"{os.environ['SIGNOFF_NETLIST']}\""
        count = sum(len(pins) for pins in missing.values())
        parts = chunks(missing, -(-count // POINT_RUN_SIZE))
        runs = [runner.Run(f"{corner.column}/points_{index}", work / f"points_{index}",
                           point_deck(corner, header, part),
                           [f"points_{state}.txt" for state in part],
                           [header_text, netlist_text], {".spiceinit": SPICEINIT},
                           {os.environ["SIGNOFF_HEADER"]: "HEADER",
                            os.environ["SIGNOFF_NETLIST"]: "NETLIST"})
                for index, part in enumerate(parts, start=1)]
        results = runner.execute_all(runs, cache_dir=CACHE, jobs=len(runs))
        for run, part in zip(runs, parts):
            for state, pins in part.items():
                currents = read_points(results[run.name][f"points_{state}.txt"], pins)
                for volts, amps in zip(pins, currents):
                    store[(state, round(float(volts), POINT_DIGITS))] = float(amps)
        write_store(store_path, store)
    print(f"# vi points: {sum(len(pins) for pins in pins_by_state.values())} needed, "
          f"{sum(len(pins) for pins in missing.values())} run", file=sys.stderr)

    return {state: np.array([store[(state, round(float(volts), POINT_DIGITS))]
                             for volts in pins])
            for state, pins in pins_by_state.items()}


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def off_used(table_name, pins, vcc):
    """Pins whose off-state current a table's reference takes.

    Above Vcc the [GND Clamp] holds its value at Vcc, and up to Vcc the
    [POWER Clamp] is zero, so neither takes the off current there.
    """
    pins = np.round(np.asarray(pins, float), 9)
    if table_name == "gnd_clamp":
        return pins <= round(vcc, 9)
    if table_name == "power_clamp":
        return pins > round(vcc, 9)
    return np.ones(pins.shape, bool)


def compare(model, corner, currents_at):
    """Error of every midpoint of every table; rows for the report."""
    vcc = corner.vcc
    rows = []
    for table_name in vi.TABLES:
        table = getattr(model, table_name)
        if table is None:
            raise BenchError(f"[{table_name}] is missing")
        axis, values = midpoints(table, corner.column)
        pins = table_pins(model, table_name, axis, corner.column)
        used = off_used(table_name, pins, vcc)
        off = np.full(pins.shape, np.nan)
        off[used] = currents_at("off", pins[used])
        off_vcc = currents_at("off", np.array([vcc]))[0]
        if table_name == "pulldown":
            reference = currents_at("low", pins) - off
        elif table_name == "pullup":
            reference = currents_at("high", pins) - off
        elif table_name == "gnd_clamp":
            reference = np.where(used, off, off_vcc)
        else:
            reference = np.where(used, off - off_vcc, 0.0)
        errors = error_pct(values, reference)
        rows.extend(zip([table_name] * len(axis), axis, pins, values, reference, errors))
    return rows


def pins_needed(model, corner):
    needed = {"low": set(), "high": set(), "off": {round(corner.vcc, 9)}}
    for table_name in vi.TABLES:
        axis, _ = midpoints(getattr(model, table_name), corner.column)
        pins = np.round(table_pins(model, table_name, axis, corner.column), 9)
        needed["off"].update(pins[off_used(table_name, pins, corner.vcc)])
        if table_name == "pulldown":
            needed["low"].update(pins)
        if table_name == "pullup":
            needed["high"].update(pins)
    return {state: np.array(sorted(points)) for state, points in needed.items()}


def main():
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    corner = kit_corners.load(os.environ["SIGNOFF_CORNER"])
    work = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist_text = runner.included_text(os.environ["SIGNOFF_NETLIST"])
    model = read_file(IBIS_PATH).model(MODEL_NAME)

    needed = pins_needed(model, corner)
    fresh = reference_currents(corner, header_text, netlist_text, needed, work)

    def currents_at(state, pins):
        index = np.searchsorted(needed[state], np.round(pins, 9))
        if np.any(index >= len(needed[state])) or np.any(
                np.abs(needed[state][np.minimum(index, len(needed[state]) - 1)]
                       - np.round(pins, 9)) > 1e-9):
            raise BenchError(f"a point of state {state} was not simulated")
        return fresh[state][index]

    rows = compare(model, corner, currents_at)
    with open(work / "vi_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["table", "table_v", "pin_v", "table_a", "reference_a", "error_pct"])
        writer.writerows(rows)
    report.vi_histogram(rows, corner.column)
    worst = max(rows, key=lambda row: row[5])
    print(f"# worst point: [{worst[0]}] at table voltage {worst[1]:.4g} V, "
          f"{worst[3]:.6g} A against {worst[4]:.6g} A", file=sys.stderr)
    print(f"vi_error_pct = {worst[5]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, runner.RunError, kit_corners.CornerError, report.ReportError,
            OSError) as error:
        print(f"vi bench: {error}", file=sys.stderr)
        sys.exit(1)
