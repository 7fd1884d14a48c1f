# =============================================================================
# vt.py   V-t edges, waveform tables and [Ramp]
# =============================================================================

import numpy as np

from handoffaudit.characterise import decks
from handoffaudit.characterise.vi import TableError, read_numbers, select_rows

# Settling: within 0.1% of the swing for 20 samples
SETTLE_FRACTION = 1e-3
SETTLE_SAMPLES = 20

# Table points: at most 1000, within 0.5% of the swing of the raw waveform
MAX_POINTS = 1000
POINT_FRACTION = 5e-3

# Least swing that counts as an edge
MIN_SWING = 0.05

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


def aligned(time, voltage):
    """Samples from table time 0, the OUT edge's 50% point, to the settled end."""
    time = np.asarray(time, float) - decks.EDGE_MIDDLE
    voltage = np.asarray(voltage, float)
    end = settle_end(voltage)
    keep = (time > 0) & (np.arange(len(time)) <= end)
    start = np.interp(0.0, time, voltage)
    return np.concatenate([[0.0], time[keep]]), np.concatenate([[start], voltage[keep]])


def build_waveform(waves):
    """Shared time axis and one voltage list per column, at most MAX_POINTS.

    waves maps each column to (time, voltage) already aligned. The axis is
    the union of the columns' own time points, rounded to 0.1 ps so that no
    two rows can print alike, and a column that settles early holds its
    last value to the end of the longest.
    """
    axis = np.unique(np.round(np.concatenate([wave[0] for wave in waves.values()]), 13))
    dense = {}
    allowed = []
    for column, (time, voltage) in waves.items():
        dense[column] = np.interp(axis, time, voltage)
        allowed.append(POINT_FRACTION * abs(voltage[-1] - voltage[0]))
    rows = select_rows(axis, list(dense.values()), max_rows=MAX_POINTS, allowed=allowed)
    return axis[rows], {column: values[rows] for column, values in dense.items()}
