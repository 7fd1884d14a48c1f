# =============================================================================
# convergence.py   V-t step convergence against a tighter rerun
# =============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from handoffaudit.characterise import build, decks, vt
from handoffaudit.ibis.model import COLUMNS
from handoffaudit.kit import corners as kit_corners
from handoffaudit.spice import runner

# Limits of the rule, percent
WAVE_LIMIT_PCT = 0.5
RAMP_LIMIT_PCT = 1.0

# Both runs must stop at the same time, within this fraction of the span
STOP_TOLERANCE = 1e-6

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")

EDGE_NAMES = ("rising", "falling")
KINDS = ("production", "tight")


class ConvergenceError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    column: str
    edge: str
    fixture: str
    wave_pct: float
    ramp_production: float
    ramp_tight: float

    @property
    def ramp_pct(self):
        return 100.0 * (self.ramp_production - self.ramp_tight) / self.ramp_tight

    @property
    def passed(self):
        return self.wave_pct < WAVE_LIMIT_PCT and abs(self.ramp_pct) < RAMP_LIMIT_PCT


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def checked_wave(wave, label):
    try:
        time, voltage = (np.asarray(values, float) for values in wave)
    except (TypeError, ValueError) as error:
        raise ConvergenceError(f"{label}: not a time and voltage pair") from error
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise ConvergenceError(f"{label}: time and voltage must be equal lists "
                               "of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ConvergenceError(f"{label}: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise ConvergenceError(f"{label}: time does not rise")
    return time, voltage


def wave_difference(production, tight):
    """Largest |production - tight| over the run, in percent of the tight swing.

    Both waveforms are linear between their own time points, so their
    difference is linear between the points of the union of both axes, and
    its largest magnitude lies on one of them. Each run is interpolated
    linearly onto that union.
    """
    time, voltage = checked_wave(production, "production run")
    tight_time, tight_voltage = checked_wave(tight, "tight run")
    span = tight_time[-1] - tight_time[0]
    tolerance = STOP_TOLERANCE * span
    if abs(time[0] - tight_time[0]) > tolerance or abs(time[-1] - tight_time[-1]) > tolerance:
        raise ConvergenceError(
            f"runs cover {time[0]:.6g} to {time[-1]:.6g} s and "
            f"{tight_time[0]:.6g} to {tight_time[-1]:.6g} s")
    swing = abs(tight_voltage[-1] - tight_voltage[0])
    if swing < vt.MIN_SWING:
        raise ConvergenceError(f"tight run swings {swing:.3g} V, which is no edge")

    axis = np.union1d(time, tight_time)
    axis = axis[(axis >= max(time[0], tight_time[0])) & (axis <= min(time[-1], tight_time[-1]))]
    difference = np.interp(axis, time, voltage) - np.interp(axis, tight_time, tight_voltage)
    return 100.0 * float(np.max(np.abs(difference))) / swing


def ramp_time(wave, label):
    time, voltage = checked_wave(wave, label)
    try:
        return vt.ramp_slope(time, voltage)[1]
    except vt.WaveError as error:
        raise ConvergenceError(f"{label}: {error}") from error


def compare(column, edge, fixture, production, tight):
    """One waveform of a run against the same waveform of its tight rerun."""
    return Comparison(column, edge, fixture, wave_difference(production, tight),
                      ramp_time(production, "production run"),
                      ramp_time(tight, "tight run"))


def all_passed(comparisons):
    """The rule holds: at least one comparison, and every one within both limits."""
    comparisons = list(comparisons)
    return bool(comparisons) and all(comparison.passed for comparison in comparisons)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def vt_runs(corner, netlist, folder):
    """Production and tight runs of both edges of one corner."""
    header = decks.kit_header(corner, netlist)
    shared = dict(key_inputs=[Path(netlist).read_text()],
                  files={".spiceinit": decks.SPICEINIT},
                  placeholders={os.path.abspath(netlist): "NETLIST"})
    runs = []
    for edge in EDGE_NAMES:
        for kind in KINDS:
            name = f"vt_{edge}_{kind}"
            runs.append(runner.Run(
                f"{corner.column}/{name}", Path(folder) / corner.column / name,
                decks.vt_deck(corner, edge, header, tight=kind == "tight"),
                decks.vt_outputs(edge) + ["run.log"], **shared))
    return runs


def compare_outputs(corner, outputs):
    """Comparisons of one corner from its run outputs, keyed as in vt_runs."""
    comparisons = []
    for name, edge, fixture in decks.EDGES:
        waves = {}
        for kind in KINDS:
            path = outputs[f"vt_{edge}_{kind}"][f"vt_{name}.txt"]
            try:
                waves[kind] = vt.read_wave(path)
            except vt.WaveError as error:
                raise ConvergenceError(str(error)) from error
        comparisons.append(compare(corner.column, edge, fixture,
                                   waves["production"], waves["tight"]))
    return comparisons


def run_times(outputs):
    """Elapsed and analysis seconds of each run, from its log."""
    times = {}
    for name, paths in outputs.items():
        log = Path(paths["run.log"])
        match = ELAPSED.search(log.read_text(errors="replace"))
        if not match:
            raise ConvergenceError(f"{log}: no elapsed time in the log")
        times[name] = (float(match.group(1)), build.log_figures(log)[0])
    return times


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def table(comparisons):
    lines = [f"{'corner':<7}{'edge':<9}{'fixture':<9}{'wave %':>8}"
             f"{'t2080 prod ns':>15}{'t2080 tight ns':>16}{'change %':>10}  result"]
    for item in comparisons:
        lines.append(f"{item.column:<7}{item.edge:<9}{item.fixture:<9}{item.wave_pct:>8.3f}"
                     f"{item.ramp_production * 1e9:>15.4f}{item.ramp_tight * 1e9:>16.4f}"
                     f"{item.ramp_pct:>+10.3f}  {'pass' if item.passed else 'FAIL'}")
    return "\n".join(lines)


def settings_lines(corners):
    lines = []
    for kind in KINDS:
        limit, _ = decks.vt_settings(tight=kind == "tight")
        options = sorted({decks.vt_options(corner, kind == "tight") for corner in corners})
        lines.append(f"{kind:<11}step limit {limit:g} s, .options {' or '.join(options)}")
    lines.append(f"{'limits':<11}{WAVE_LIMIT_PCT:g}% of the swing, "
                 f"{RAMP_LIMIT_PCT:g}% of the 20 to 80% time")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m handoffaudit.characterise.convergence")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--columns", default="typ,min,max")
    parser.add_argument("--folder", required=True, help="run folders go here")
    parser.add_argument("--cache", default="build/cache")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)

    columns = [column for column in arguments.columns.split(",") if column]
    if not columns:
        parser.error("no columns given")
    for column in columns:
        if column not in COLUMNS:
            parser.error(f"unknown column {column!r}; known: {', '.join(COLUMNS)}")
    if not Path(arguments.netlist).is_file():
        parser.error(f"netlist {arguments.netlist} not found")

    corners = {column: kit_corners.load(column) for column in columns}
    runs = [run for corner in corners.values()
            for run in vt_runs(corner, arguments.netlist, arguments.folder)]
    try:
        results = runner.execute_all(runs, cache_dir=Path(arguments.cache), jobs=arguments.jobs)
    except runner.RunError as error:
        print(f"convergence check not run: {error}", file=sys.stderr)
        return 1

    comparisons = []
    failed = False
    for column, corner in corners.items():
        outputs = {name.split("/", 1)[1]: paths for name, paths in results.items()
                   if name.startswith(column + "/")}
        try:
            comparisons += compare_outputs(corner, outputs)
        except ConvergenceError as error:
            print(f"{column}: comparison failed: {error}", file=sys.stderr)
            failed = True

    print("\n".join(settings_lines(corners.values())))
    print(table(comparisons))
    print()
    try:
        times = run_times(results)
    except (ConvergenceError, build.BuildError) as error:
        print(f"run times not read: {error}", file=sys.stderr)
        failed = True
    else:
        print(f"{'run':<28}{'elapsed s':>10}{'analysis s':>12}")
        for name, (elapsed, analysis) in sorted(times.items()):
            print(f"{name:<28}{elapsed:>10.1f}{analysis:>12.1f}")
    passed = all_passed(comparisons) and not failed
    print(f"convergence rule {'met' if passed else 'NOT met'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
