# =============================================================================
# table.py   Linear interpolation of 1-D tables
# =============================================================================

import numpy as np

from handoffaudit.spice.output import TableError


def interpolate(x, y, at):
    """Linear between points and linear past both ends."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    at = np.asarray(at, float)
    if len(x) < 2:
        raise TableError("a table needs at least two points")
    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    slope = (y[index + 1] - y[index]) / (x[index + 1] - x[index])
    return y[index] + slope * (at - x[index])
