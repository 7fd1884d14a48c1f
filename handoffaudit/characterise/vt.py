# =============================================================================
# vt.py   V-t edges, waveform tables and [Ramp]
# =============================================================================

import numpy as np

from handoffaudit.characterise import decks
from handoffaudit.characterise.vi import select_rows
from handoffaudit.spice.output import TableError, read_numbers

# Settling: within 0.1% of the swing for 20 samples
SETTLE_FRACTION = 1e-3
SETTLE_SAMPLES = 20

# Table points: at most 1000, within 0.1% of the swing of the raw waveform.
# The model played into its own fixtures departed from its runs by 1.02 to
# 1.45% of the swing with tables at 0.5%, because the switching coefficients
# are linear in time between rows while the V-I tables are not, and by 0.27
# to 0.41% at 0.1%.
MAX_POINTS = 1000
POINT_FRACTION = 1e-3

# Least swing that counts as an edge
MIN_SWING = 0.05

# Least spacing of table rows, s. ngspice stalled on the behavioural deck of a
# table whose rows of two columns fell 0.2 ps apart, and the solver steps at
# 1 ps, so candidate times closer than that to the one before are dropped.
ROW_SPACING = 1e-12

# Crossings that each table keeps: levels as fractions of its raw run's
# swing, and the bound as a fraction of the raw run's 20 to 80% time
CROSSING_FRACTIONS = (0.2, 0.5, 0.8)
CROSSING_BOUND = 2e-3

class WaveError(TableError):
    pass


def read_wave(path):
    """ngspice output at its own time points: time and pad voltage."""
    data = read_numbers(path, 2, error=WaveError)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1]


def settle_end(voltage, fraction=SETTLE_FRACTION, samples=SETTLE_SAMPLES):
    """Index of the last sample of the window: settled for the given count.

    The final value is the last sample. The waveform is settled from the
    first sample after which every sample lies within the fraction of the
    swing of it, and the run must hold that for the given count of samples.
    """
    voltage = np.asarray(voltage, float)
    swing = abs(voltage[-1] - voltage[0])
    if swing < MIN_SWING:
        raise WaveError(f"swing of {swing:.3g} V is no edge")
    outside = np.flatnonzero(np.abs(voltage - voltage[-1]) > fraction * swing)
    first = outside[-1] + 1 if outside.size else 0
    if len(voltage) - first < samples:
        raise WaveError(f"not settled: {len(voltage) - first} settled samples, "
                        f"{samples} needed")
    return first + samples - 1


def crossing(time, voltage, fraction):
    """First time the edge passes the given fraction of its swing."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    start, final = voltage[0], voltage[-1]
    level = start + fraction * (final - start)
    sense = np.sign(final - start)
    if sense == 0:
        raise WaveError("flat waveform has no crossing")
    past = np.flatnonzero(sense * (voltage - level) >= 0)
    if past.size == 0 or past[0] == 0:
        raise WaveError(f"no crossing of {fraction:.0%} after the start")
    index = past[0]
    before, after = voltage[index - 1], voltage[index]
    return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])


def ramp_slope(time, voltage):
    """[Ramp] entry of one edge: the 20 to 80% swing and its time."""
    voltage = np.asarray(voltage, float)
    settle_end(voltage)
    swing = abs(voltage[-1] - voltage[0])
    dt = crossing(time, voltage, 0.8) - crossing(time, voltage, 0.2)
    if not dt > 0:
        raise WaveError("20 to 80% time is not positive")
    return 0.6 * swing, dt


def aligned_run(time, voltage):
    """The whole run on table time, which starts at the OUT edge's 50% point."""
    time = np.asarray(time, float) - decks.EDGE_MIDDLE
    voltage = np.asarray(voltage, float)
    after = time > 0
    start = np.interp(0.0, time, voltage)
    return np.concatenate([[0.0], time[after]]), np.concatenate([[start], voltage[after]])


def aligned(time, voltage):
    """Samples from table time 0, the OUT edge's 50% point, to the settled end."""
    end = settle_end(np.asarray(voltage, float))
    time = np.asarray(time, float)
    run_time, run_voltage = aligned_run(time[:end + 1], np.asarray(voltage, float)[:end + 1])
    return run_time, run_voltage


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def run_crossings(time, voltage):
    """Levels and first crossing times of a raw run at CROSSING_FRACTIONS.

    The levels come from the run's own first and last values, never from a
    table cut before the run ends.
    """
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if len(time) < 2 or time.shape != voltage.shape or not np.all(np.isfinite(voltage)):
        raise WaveError("raw run must hold two or more finite samples")
    swing = abs(voltage[-1] - voltage[0])
    if swing < MIN_SWING:
        raise WaveError(f"swing of {swing:.3g} V is no edge")
    levels = [voltage[0] + fraction * (voltage[-1] - voltage[0])
              for fraction in CROSSING_FRACTIONS]
    sense = np.sign(voltage[-1] - voltage[0])
    return levels, [level_crossing(time, voltage, level, sense) for level in levels]


def level_crossing(time, voltage, level, sense):
    """First time the waveform reaches the level in the given sense."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    past = np.flatnonzero(sense * (voltage - level) >= 0)
    if past.size == 0:
        raise WaveError(f"the waveform never reaches {level:.6g} V")
    index = past[0]
    if index == 0:
        raise WaveError(f"the waveform starts past {level:.6g} V")
    before, after = voltage[index - 1], voltage[index]
    return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])


def crossing_errors(table_time, table_voltage, run_time, run_voltage):
    """Each crossing of a table less its raw run's, over the run's 20 to 80% time."""
    levels, times = run_crossings(run_time, run_voltage)
    span = times[-1] - times[0]
    if not span > 0:
        raise WaveError("raw run's 20 to 80% time is not positive")
    sense = np.sign(run_voltage[-1] - run_voltage[0])
    return [(level_crossing(table_time, table_voltage, level, sense) - raw) / span
            for level, raw in zip(levels, times)]


def check_crossings(table_time, table_voltage, run_time, run_voltage, what="table"):
    errors = crossing_errors(table_time, table_voltage, run_time, run_voltage)
    for fraction, error in zip(CROSSING_FRACTIONS, errors):
        if abs(error) > CROSSING_BOUND:
            raise WaveError(
                f"{what}: the {fraction:.0%} crossing lies {100 * error:+.3f}% of the raw "
                f"run's 20 to 80% time from the run's (limit {100 * CROSSING_BOUND:g}%)")
    return errors


def crossing_rows(axis, voltage, run_time, run_voltage):
    """Candidate rows on each side of every crossing of a dense column."""
    levels, _ = run_crossings(run_time, run_voltage)
    sense = np.sign(run_voltage[-1] - run_voltage[0])
    rows = []
    for level in levels:
        past = np.flatnonzero(sense * (np.asarray(voltage) - level) >= 0)
        if past.size == 0 or past[0] == 0:
            raise WaveError(f"table column never crosses {level:.6g} V after its start")
        rows += [int(past[0]) - 1, int(past[0])]
    return rows


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def spaced(axis, spacing=ROW_SPACING):
    """Candidate times at least spacing apart, keeping the first and the last."""
    axis = np.asarray(axis, float)
    if len(axis) < 2:
        raise WaveError("a waveform needs two or more time points")
    kept = [0]
    for index in range(1, len(axis) - 1):
        if axis[index] - axis[kept[-1]] >= spacing:
            kept.append(index)
    if axis[-1] - axis[kept[-1]] < spacing and len(kept) > 1:
        kept.pop()
    kept.append(len(axis) - 1)
    return axis[kept]


def build_waveform(waves, runs):
    """Shared time axis and one voltage list per column, at most MAX_POINTS.

    waves maps each column to (time, voltage) already aligned and cut where
    it settles, and runs to the whole aligned run. The axis is the union of
    the columns' own time points, rounded to 0.1 ps and kept at least
    ROW_SPACING apart, and a column that settles early holds its last value
    to the end of the longest. The rows on each side of every crossing are kept, so
    each column's 20, 50 and 80% times follow its run's.
    """
    if set(runs) != set(waves):
        raise WaveError(f"runs of {sorted(runs)} for waveforms of {sorted(waves)}")
    axis = spaced(np.unique(np.round(np.concatenate([wave[0] for wave in waves.values()]), 13)))
    dense = {}
    allowed = []
    keep = []
    for column, (time, voltage) in waves.items():
        dense[column] = np.interp(axis, time, voltage)
        allowed.append(POINT_FRACTION * abs(voltage[-1] - voltage[0]))
        keep += crossing_rows(axis, dense[column], *runs[column])
    rows = select_rows(axis, list(dense.values()), max_rows=MAX_POINTS, allowed=allowed,
                       keep=keep)
    table = {column: values[rows] for column, values in dense.items()}
    for column, values in table.items():
        check_crossings(axis[rows], values, *runs[column], what=f"{column} column")
    return axis[rows], table
