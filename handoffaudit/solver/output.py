# =============================================================================
# output.py   Playback waveforms as CSV and PNG
# =============================================================================

from pathlib import Path

import numpy as np


def write_csv(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([result.time, result.die, result.pin, result.far])
    np.savetxt(path, data, delimiter=",", fmt="%.9g", header="time_s,die_v,pin_v,far_v",
               comments="")
    return path


def write_png(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    nanoseconds = result.time * 1e9
    axes.plot(nanoseconds, result.die, label="die", linewidth=0.8)
    axes.plot(nanoseconds, result.pin, label="pin", linewidth=0.8)
    if not np.array_equal(result.far, result.pin):
        axes.plot(nanoseconds, result.far, label="far end", linewidth=1.2)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path
