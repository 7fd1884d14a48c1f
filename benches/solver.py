# =============================================================================
# solver.py   Transient solver against ngspice on the behavioural deck
# =============================================================================

import argparse
import csv
import os
import resource
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from benches.timing import (BenchError, failures, pad_model, playback_stop,
                            require_environment)
from handoffaudit.characterise import decks, timing
from handoffaudit.kit import corners as kit_corners
from handoffaudit.spice import runner

REPORT = Path("build") / "report"
PLAY_FILE = "play.txt"


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def wave_error_pct(time, voltage, reference_time, reference, swing, what="wave"):
    """Greatest |dV| in % of the swing, on the union of both time grids.

    Both waveforms must cover the same window, so that no sample of either
    falls outside the other.
    """
    time, voltage = timing.checked(time, voltage, what)
    reference_time, reference = timing.checked(reference_time, reference, what)
    if not swing > 0:
        raise BenchError(f"{what}: swing {swing!r} is not positive")
    tolerance = 1e-6 * (reference_time[-1] - reference_time[0])
    if (abs(time[0] - reference_time[0]) > tolerance
            or abs(time[-1] - reference_time[-1]) > tolerance):
        raise BenchError(f"{what}: windows differ, {time[0]:.4g} to {time[-1]:.4g} s "
                         f"against {reference_time[0]:.4g} to {reference_time[-1]:.4g} s")
    start = max(time[0], reference_time[0])
    end = min(time[-1], reference_time[-1])
    grid = np.union1d(time, reference_time)
    grid = grid[(grid >= start) & (grid <= end)]
    difference = np.abs(np.interp(grid, time, voltage)
                        - np.interp(grid, reference_time, reference))
    return 100.0 * float(np.max(difference)) / swing


def compare_run(solved, played, what):
    """Wave error (%) at the pin and the far end, and the far end's t50 error (ps)."""
    reference_time, reference_pin, reference_far = played
    errors = []
    for node, voltage, reference in (("pin", solved.pin, reference_pin),
                                     ("far", solved.far, reference_far)):
        start, final = timing.settled_levels(reference_time, reference, what=f"{what} {node}")
        errors.append(wave_error_pct(solved.time, voltage, reference_time, reference,
                                     abs(final - start), f"{what} {node}"))
    t50 = timing.figures(solved.time, solved.far, what=f"{what} solver")["t50"]
    t50_reference = timing.figures(reference_time, reference_far, what=f"{what} ngspice")["t50"]
    return max(errors), abs(t50 - t50_reference) * 1e12


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def behavioural_runs(model, table_end, corner, work, loads=timing.LOADS):
    from handoffaudit.solver import deck
    runs = {}
    for load in loads:
        for edge in timing.EDGES:
            name = f"{load.name}_{edge}"
            text = deck.behavioural_deck(model, edge, load.solver_load(corner),
                                         playback_stop(load, table_end))
            runs[(load.name, edge)] = runner.Run(
                f"{corner.column}/solver_{name}", Path(work) / "solver" / name, text,
                [PLAY_FILE], files={".spiceinit": decks.SPICEINIT})
    return runs


def solve_all(model, table_end, corner, loads=timing.LOADS):
    from handoffaudit.solver import simulate
    return {(load.name, edge): simulate.play(model, edge, load.solver_load(corner),
                                             stop=playback_stop(load, table_end))
            for load in loads for edge in timing.EDGES}


def evaluate(model, table_end, corner, work, loads=timing.LOADS, cache=timing.CACHE):
    from handoffaudit.solver import deck
    runs = behavioural_runs(model, table_end, corner, work, loads)
    results = runner.execute_all(list(runs.values()), cache_dir=cache, jobs=1)
    solved = solve_all(model, table_end, corner, loads)
    rows = []
    for key, run in runs.items():
        path = results[run.name][PLAY_FILE]
        played = timing.distinct(np.column_stack(deck.read_play(path)), path).T
        wave, t50 = compare_run(solved[key], played, f"{key[0]} {key[1]}")
        rows.append((*key, wave, t50))
    return rows


def write_rows(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("load", "edge", "wave_error_pct", "t50_error_ps"))
        for load, edge, wave, t50 in rows:
            writer.writerow((load, edge, f"{wave:.5f}", f"{t50:.4f}"))


def worst(rows):
    """Greatest wave error and greatest t50 error, each over every row."""
    if not rows:
        raise BenchError("no solver rows")
    return max(row[2] for row in rows), max(row[3] for row in rows)


def main():
    require_environment(("SIGNOFF_CORNER", "SIGNOFF_DIR"))
    corner = kit_corners.load(os.environ["SIGNOFF_CORNER"])
    work = Path(os.environ["SIGNOFF_DIR"])
    rows = evaluate(*pad_model(corner.column), corner, work)
    write_rows(rows, work / "solver.csv")
    print(f"# solver against ngspice at {corner.column}: load, edge, wave error (% of "
          "swing), t50 difference (ps)", file=sys.stderr)
    for load, edge, wave, t50 in rows:
        print(f"# {load:<5} {edge:<8} {wave:>9.4f} {t50:>9.3f}", file=sys.stderr)
    wave, t50 = worst(rows)
    print(f"solver_wave_error_pct = {wave:.5f}")
    print(f"solver_t50_error_ps = {t50:.4f}")


# -----------------------------------------------------------------------------
# Run time against ngspice
# -----------------------------------------------------------------------------

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def time_ratio(column, folder=REPORT):
    """CPU seconds of the solver and of ngspice on the same decks, in one run.

    ngspice runs uncached here, each in its own process with one thread.
    """
    from handoffaudit.solver import simulate
    corner = kit_corners.load(column)
    model, table_end = pad_model(column)
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        runs = behavioural_runs(model, table_end, corner, scratch)
        for load in timing.LOADS:
            for edge in timing.EDGES:
                began = time.process_time()
                simulate.play(model, edge, load.solver_load(corner),
                              stop=playback_stop(load, table_end))
                solver = time.process_time() - began
                began = child_seconds()
                runner.execute(runs[(load.name, edge)])
                rows.append((load.name, edge, solver, child_seconds() - began))
    solver = sum(row[2] for row in rows)
    spice = sum(row[3] for row in rows)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"solver_time_{column}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("load", "edge", "solver_cpu_s", "ngspice_cpu_s"))
        writer.writerows((load, edge, f"{one:.4f}", f"{two:.4f}")
                         for load, edge, one, two in rows)
        writer.writerow(("all", "", f"{solver:.4f}", f"{spice:.4f}"))
    print(f"{column}: solver {solver:.2f} s, ngspice {spice:.2f} s (CPU), "
          f"ratio {solver / spice:.3g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m benches.solver")
    parser.add_argument("--time-ratio", metavar="COLUMN", default=None,
                        help="time the solver against ngspice at one column, outside signoff")
    arguments = parser.parse_args()
    try:
        if arguments.time_ratio:
            time_ratio(arguments.time_ratio)
        else:
            main()
    except failures() as error:
        print(f"solver bench: {error}", file=sys.stderr)
        sys.exit(1)
