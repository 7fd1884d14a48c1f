# =============================================================================
# timing.py   IBIS playback against the transistor pad at four loads
# =============================================================================

import csv
import math
import os
import sys
from pathlib import Path

from handoffaudit import report
from handoffaudit.characterise import timing
from handoffaudit.characterise.build import IBIS_PATH, MODEL_NAME
from handoffaudit.ibis import IbisError, read_file
from handoffaudit.kit import corners as kit_corners
from handoffaudit.spice import runner

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(Exception):
    pass


def require_environment(names=ENVIRONMENT):
    for name in names:
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")


def check_column(model, column):
    """Every value the playback reads must be present in the column."""
    missing = []
    for name in ("c_comp", "voltage_range"):
        corners = getattr(model, name)
        if corners is None or corners.column(column) is None:
            missing.append(name)
    for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        table = getattr(model, name)
        if table is not None and any(value is None for value in table.column(column)):
            missing.append(f"[{name}]")
    for edge in ("rising", "falling"):
        waves = getattr(model, f"{edge}_waveforms")
        if not waves:
            missing.append(f"{edge} waveforms")
        for index, wave in enumerate(waves, start=1):
            if any(value is None for value in wave.column(column)):
                missing.append(f"{edge} waveform {index}")
    if missing:
        raise BenchError(f"model {model.name}: the {column} column is NA or missing in "
                         + ", ".join(missing))


def pad_model(column, path=IBIS_PATH):
    """The solver's model of one column, and the end of its waveform tables."""
    from handoffaudit.solver.pad import PadModel
    ibis = read_file(path)
    try:
        model = ibis.model(MODEL_NAME)
    except KeyError as error:
        raise BenchError(f"{path}: {error.args[0]}") from None
    check_column(model, column)
    end = max(wave.time[-1] for wave in model.rising_waveforms + model.falling_waveforms)
    return PadModel.from_ibis(ibis, MODEL_NAME, column=column), end


PLAY_STEP = 1e-12


def playback_stop(load, table_end):
    """Stop time of a playback: its load's window, and at least the
    settling span past the last table point, where the model stops moving."""
    stop = max(load.window, table_end + timing.SETTLE_SPAN)

    # the solver ends on a whole step, so the stop is rounded up to one
    return math.ceil(stop / PLAY_STEP - 1e-6) * PLAY_STEP


def playback(model, table_end, corner, loads=timing.LOADS):
    """Edge figures of the IBIS model at every load, by the solver."""
    from handoffaudit.solver import simulate
    found = {}
    for load in loads:
        for edge in timing.EDGES:
            stop = playback_stop(load, table_end)
            result = simulate.play(model, edge, load.solver_load(corner), stop=stop)
            what = f"playback {load.name} {edge}"
            timing.reached(result.time, stop, what)
            found[(load.name, edge)] = timing.figures(result.time, result.far, what=what)
    return found


def write_rows(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("load", "edge", "quantity", "pad_ns", "ibis_ns", "error_pct"))
        for row in rows:
            writer.writerow((row.load, row.edge, row.quantity, f"{row.reference * 1e9:.6g}",
                             f"{row.value * 1e9:.6g}", f"{row.error:.4f}"))


def table_text(rows, column):
    """Per-load table for the log. No line reads as a printed figure."""
    texts = {load.name: load.text for load in timing.LOADS}
    lines = [f"# timing at {column}: pad and IBIS times (ns) from the OUT edge's 50% point",
             f"# {'load':<30} {'edge':<8} {'quantity':<6} {'pad':>9} {'ibis':>9} "
             f"{'error %':>8}"]
    for row in rows:
        lines.append(f"# {texts.get(row.load, row.load):<30} {row.edge:<8} {row.quantity:<6} "
                     f"{row.reference * 1e9:>9.4f} {row.value * 1e9:>9.4f} {row.error:>8.3f}")
    return "\n".join(lines)


def main():
    require_environment()
    corner = kit_corners.load(os.environ["SIGNOFF_CORNER"])
    work = Path(os.environ["SIGNOFF_DIR"])

    # the playback first, so that a bad model fails before the long run
    model, table_end = pad_model(corner.column)
    played = playback(model, table_end, corner)

    run = timing.signoff_run(corner, work)
    paths = runner.execute_all([run], cache_dir=timing.CACHE, jobs=1)[run.name]
    reference = timing.reference_figures(paths)

    rows = timing.compare(reference, played)
    write_rows(rows, work / "timing.csv")
    report.timing_histogram(rows, corner.column)
    print(table_text(rows, corner.column), file=sys.stderr)
    found = timing.reference_departures(paths, model, corner)
    print(timing.departure_text(found, corner.column), file=sys.stderr)
    for quantity in timing.QUANTITIES:
        print(f"{quantity}_error_pct = {timing.worst(rows, quantity).error:.4f}")


def failures():
    found = (BenchError, timing.TimingError, runner.RunError, kit_corners.CornerError,
             IbisError, report.ReportError, OSError)
    try:
        from handoffaudit.solver.pad import SolverError
    except ImportError:
        return found
    return found + (SolverError,)


if __name__ == "__main__":
    try:
        main()
    except failures() as error:
        print(f"timing bench: {error}", file=sys.stderr)
        sys.exit(1)
