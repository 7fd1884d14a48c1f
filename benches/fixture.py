# =============================================================================
# fixture.py   IBIS table model replayed into its own build fixtures
# =============================================================================

import csv
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from benches.solver import wave_error_pct
from benches.timing import (PLAY_STEP, BenchError, failures, pad_model,
                            require_environment)
from handoffaudit.characterise import decks, timing, vt
from handoffaudit.characterise.build import BUILD, IBIS_PATH, BuildError, load_waves
from handoffaudit.kit import corners as kit_corners
from handoffaudit.solver import loads, simulate

# The replay reads the build's own transistor runs from build/raw and never
# the signoff netlist, so SIGNOFF_HEADER and SIGNOFF_NETLIST are not read.
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_DIR")


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    edge: str
    fixture: str
    v_term: float
    swing: float
    error: float                   # % of the run's swing
    at: float                      # table time of the greatest difference, s


# -----------------------------------------------------------------------------
# Window
# -----------------------------------------------------------------------------

def replay_stop(table_end):
    """End of the compared window, which starts at table time 0.

    The longest table ends where the slowest column of the slowest edge has
    settled, and the window runs the timing bench's settling span past that,
    so the replay's tail is held to the run as well.
    """
    stop = table_end + timing.SETTLE_SPAN

    # the solver ends on a whole step, so the stop is rounded up to one
    return math.ceil(stop / PLAY_STEP - 1e-6) * PLAY_STEP


def on_table_time(time, voltage, stop, what):
    """The run moved by the OUT edge's 50% point and cut to 0 to stop."""
    time = np.asarray(time, float) - decks.EDGE_MIDDLE
    voltage = np.asarray(voltage, float)
    if time[0] > 0.0 or time[-1] < stop:
        raise BenchError(f"{what}: the run covers {time[0] * 1e9:.4g} to "
                         f"{time[-1] * 1e9:.4g} ns of table time, short of the window "
                         f"of 0 to {stop * 1e9:.4g} ns")
    inside = (time > 0.0) & (time < stop)
    ends = np.interp([0.0, stop], time, voltage)
    return (np.concatenate([[0.0], time[inside], [stop]]),
            np.concatenate([[ends[0]], voltage[inside], [ends[1]]]))


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def greatest_at(time, voltage, reference_time, reference):
    """Table time of the greatest difference on the union of both grids."""
    grid = np.union1d(time, reference_time)
    grid = grid[(grid >= reference_time[0]) & (grid <= reference_time[-1])]
    difference = np.abs(np.interp(grid, time, voltage)
                        - np.interp(grid, reference_time, reference))
    return float(grid[np.argmax(difference)])


def case_error(played, run, stop, what):
    """Error of one replay against its run (% of the run's swing), its table
    time and the swing.

    The swing is the run's own first and last sample, and the run must have
    settled inside the window.
    """
    run_time, run_voltage = timing.checked(*run, what)
    swing = abs(float(run_voltage[-1] - run_voltage[0]))
    try:
        settled = run_time[vt.settle_end(run_voltage)] - decks.EDGE_MIDDLE
    except vt.WaveError as error:
        raise BenchError(f"{what}: {error}") from None
    if settled > stop:
        raise BenchError(f"{what}: the run settles at {settled * 1e9:.4g} ns, after the "
                         f"window's end at {stop * 1e9:.4g} ns")
    time, voltage = on_table_time(run_time, run_voltage, stop, what)
    error = wave_error_pct(*played, time, voltage, swing, what)
    return error, greatest_at(*played, time, voltage), swing


def replay(model, edge, v_term, stop, what):
    """Pin voltage of one edge into 50 ohm to v_term, from table time 0 to stop."""
    result = simulate.play(model, edge, loads.Resistor(decks.R_FIXTURE, v_term), stop=stop)
    timing.reached(result.time, stop, what)
    return result.time, result.pin


def evaluate(corner, build=BUILD, path=IBIS_PATH):
    """Window end and every case of one column, in the order of decks.EDGES."""
    model, table_end = pad_model(corner.column, path)

    # The tables hold the die without [Package], as the fixtures were placed
    # in the build, so any package of the file is left out of the replay.
    model = dataclasses.replace(model, r_pkg=0.0, l_pkg=0.0, c_pkg=0.0)

    stop = replay_stop(table_end)
    runs = load_waves(corner.column, build)
    cases = []
    for name, edge, fixture in decks.EDGES:
        what = f"{corner.column} {name}"
        v_term = decks.fixture_voltage(corner, fixture)
        played = replay(model, edge, v_term, stop, what)
        error, at, swing = case_error(played, runs[name], stop, what)
        cases.append(Case(name, edge, fixture, v_term, swing, error, at))
    return stop, cases


def worst(cases):
    if not cases:
        raise BenchError("no fixture cases")
    return max(cases, key=lambda case: case.error)


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def write_cases(cases, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("case", "edge", "v_fixture_v", "swing_v", "error_pct", "at_ns"))
        for case in cases:
            writer.writerow((case.name, case.edge, f"{case.v_term:.4f}", f"{case.swing:.6f}",
                             f"{case.error:.5f}", f"{case.at * 1e9:.5f}"))


def table_text(cases, column, stop):
    """Per-case table for the log. No line reads as a printed figure."""
    lines = [f"# fixture replay at {column}, table time 0 to {stop * 1e9:.3f} ns: "
             "greatest difference from the transistor run",
             f"# {'case':<9} {'fixture':<15} {'swing V':>9} {'error %':>9} {'at ns':>10}"]
    for case in cases:
        lines.append(f"# {case.name:<9} {f'50 ohm, {case.v_term:.2f} V':<15} "
                     f"{case.swing:>9.4f} {case.error:>9.4f} {case.at * 1e9:>10.4f}")
    return "\n".join(lines)


def main():
    require_environment(ENVIRONMENT)
    corner = kit_corners.load(os.environ["SIGNOFF_CORNER"])
    work = Path(os.environ["SIGNOFF_DIR"])
    stop, cases = evaluate(corner)
    write_cases(cases, work / "fixture.csv")
    print(table_text(cases, corner.column, stop), file=sys.stderr)
    print(f"fixture_replay_error_pct = {worst(cases).error:.4f}")


def command():
    try:
        main()
    except failures() + (BuildError,) as error:
        print(f"fixture bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(command())
