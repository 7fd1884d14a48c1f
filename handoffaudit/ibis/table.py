# =============================================================================
# table.py   Linear interpolation of 1-D and 2-D tables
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


def interpolate_2d(x, y, values, at_x, at_y):
    """Bilinear on a rectilinear grid, linear past the ends of both axes.

    values[i, j] belongs to x[i] and y[j]. Each axis must rise strictly and
    hold at least two points, and every value must be finite.
    """
    try:
        x = np.asarray(x, float)
        y = np.asarray(y, float)
        values = np.asarray(values, float)
        at_x, at_y = np.broadcast_arrays(np.asarray(at_x, float), np.asarray(at_y, float))
    except (TypeError, ValueError) as error:
        raise TableError(f"unreadable table or points: {error}") from None
    for name, axis in (("first", x), ("second", y)):
        if axis.ndim != 1 or len(axis) < 2:
            raise TableError(f"the {name} axis needs at least two points")
        if not np.all(np.isfinite(axis)):
            raise TableError(f"the {name} axis holds a value that is not finite")
        if np.any(np.diff(axis) <= 0):
            raise TableError(f"the {name} axis does not rise")
    if values.shape != (len(x), len(y)):
        raise TableError(f"a grid of shape {values.shape} does not match axes of "
                         f"{len(x)} and {len(y)} points")
    if not np.all(np.isfinite(values)):
        raise TableError("the grid holds a value that is not finite")
    if not (np.all(np.isfinite(at_x)) and np.all(np.isfinite(at_y))):
        raise TableError("a point to interpolate at is not finite")

    row = np.clip(np.searchsorted(x, at_x, side="right") - 1, 0, len(x) - 2)
    column = np.clip(np.searchsorted(y, at_y, side="right") - 1, 0, len(y) - 2)
    u = (at_x - x[row]) / (x[row + 1] - x[row])
    v = (at_y - y[column]) / (y[column + 1] - y[column])
    return ((1 - u) * (1 - v) * values[row, column]
            + u * (1 - v) * values[row + 1, column]
            + (1 - u) * v * values[row, column + 1]
            + u * v * values[row + 1, column + 1])
