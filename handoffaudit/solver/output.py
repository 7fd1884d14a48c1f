# =============================================================================
# output.py   Playback waveforms as CSV and PNG
# =============================================================================

from pathlib import Path

import numpy as np

from handoffaudit.solver.pad import SolverError

# Edge panel: to the far end's 1% settling time, and 20% of that time beyond
PLOT_SETTLE_FRACTION = 0.01
PLOT_MARGIN          = 0.2


def write_csv(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([result.time, result.die, result.pin, result.far])
    np.savetxt(path, data, delimiter=",", fmt="%.9g", header="time_s,die_v,pin_v,far_v",
               comments="")
    return path


# -----------------------------------------------------------------------------
# Plot window
# -----------------------------------------------------------------------------

def settling_time(time, voltage, fraction=PLOT_SETTLE_FRACTION):
    """Time from which the waveform stays within fraction of its swing of its end.

    The swing runs from the first to the last sample, and the crossing of
    the band is interpolated between the samples either side of it. A run
    that ends at the solver's own 0.1% settling moves the band by at most a
    tenth of its width.
    """
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if len(time) < 2 or len(time) != len(voltage):
        raise SolverError("settling needs two or more samples of time and voltage")
    if not np.all(np.diff(time) > 0):
        raise SolverError("settling needs a rising time axis")
    if not (np.all(np.isfinite(voltage)) and fraction > 0):
        raise SolverError("settling needs finite voltages and a positive band")
    swing = voltage[-1] - voltage[0]
    if swing == 0:
        raise SolverError("the waveform has no swing, so it has no settling time")

    band = fraction * abs(swing)
    distance = np.abs(voltage - voltage[-1])
    outside = np.flatnonzero(distance > band)
    last = outside[-1]
    before, after = distance[last], distance[last + 1]
    share = (before - band) / (before - after)
    return float(time[last] + share * (time[last + 1] - time[last]))


def plot_window(result, fraction=PLOT_SETTLE_FRACTION, margin=PLOT_MARGIN):
    """Start and end of the edge panel, and the far end's settling time."""
    settled = settling_time(result.time, result.far, fraction)
    start = float(result.time[0])
    end = min(start + (1 + margin) * (settled - start), float(result.time[-1]))
    return start, end, settled


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def draw(axes, result, nanoseconds):
    axes.plot(nanoseconds, result.die, label="die", linewidth=0.8)
    axes.plot(nanoseconds, result.pin, label="pin", linewidth=0.8)
    if not np.array_equal(result.far, result.pin):
        axes.plot(nanoseconds, result.far, label="far end", linewidth=1.2)
    axes.set_ylabel("voltage (V)")
    axes.grid(True, linewidth=0.3)


def figure_of(result, title):
    """Edge panel above, whole run below; the caller closes the figure."""
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 7))
    edge, whole = figure.subplots(2, 1, gridspec_kw={"height_ratios": (2, 1)})
    nanoseconds = result.time * 1e9

    # Edge
    draw(edge, result, nanoseconds)
    if result.far[-1] == result.far[0]:
        # A stop time before the edge reaches the far end leaves nothing to settle
        start, end = float(result.time[0]), float(result.time[-1])
        label = "the far end does not move in the run, so the whole run is shown"
    else:
        start, end, settled = plot_window(result)
        label = (f"far end within {100 * PLOT_SETTLE_FRACTION:g}% of its swing "
                 f"from {settled * 1e9:.4g} ns")
    edge.set_xlim(start * 1e9, end * 1e9)
    edge.set_title(f"{title}\n{label}", fontsize=10)
    edge.set_xlabel("time (ns)")
    edge.legend()

    # Whole run
    draw(whole, result, nanoseconds)
    whole.set_xlim(nanoseconds[0], nanoseconds[-1])
    whole.axvspan(start * 1e9, end * 1e9, color="0.9", zorder=0)
    whole.set_title("whole run, with the edge panel shaded", fontsize=9)
    whole.set_xlabel("time (ns)")

    figure.tight_layout()
    return figure


def write_png(result, path, title):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_of(result, title).savefig(path, dpi=120)
    return path
