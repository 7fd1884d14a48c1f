# =============================================================================
# test_table_2d.py   Bilinear interpolation of 2-D tables
# =============================================================================

import numpy as np
import pytest

from handoffaudit.ibis.table import interpolate_2d
from handoffaudit.spice.output import TableError

# Unequal spacing on both axes, and no two corners of a cell alike
X = [0.0, 1.0, 3.0]
Y = [10.0, 20.0, 25.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 5.0],
          [6.0, 11.0, 13.0]]


@pytest.mark.parametrize("at_x, at_y, want", [
    (0.5, 15.0, 3.25),          # first cell, middle
    (0.25, 12.0, 1.85),         # first cell, off centre
    (2.0, 22.5, 9.0),           # last interval of both axes
    (2.5, 21.0, 10.2),          # last interval of both axes, off centre
    (4.0, 30.0, 21.0),          # past the high end of both axes
    (-0.5, 5.0, 0.25),          # past the low end of both axes
    (4.0, 15.0, 10.25),         # past the high end of x only
    (0.5, 30.0, 4.5),           # past the high end of y only
])
def test_hand_values(at_x, at_y, want):
    assert interpolate_2d(X, Y, VALUES, at_x, at_y) == pytest.approx(want, abs=1e-12)


def test_axes_are_not_swapped():
    values = np.array(VALUES)
    for at_x, at_y in ((2.5, 21.0), (0.25, 12.0), (4.0, 15.0)):
        assert interpolate_2d(Y, X, values.T, at_y, at_x) == pytest.approx(
            interpolate_2d(X, Y, values, at_x, at_y), abs=1e-12)
    assert interpolate_2d(X, Y, values, 2.5, 21.0) != pytest.approx(
        interpolate_2d(X, Y, values.T, 2.5, 21.0))


def test_on_grid_points():
    at_x, at_y = np.meshgrid(X, Y, indexing="ij")
    assert np.array_equal(interpolate_2d(X, Y, VALUES, at_x, at_y), np.array(VALUES))


def test_arrays_of_points():
    found = interpolate_2d(X, Y, VALUES, [0.5, 2.0, 4.0], [15.0, 22.5, 30.0])
    assert found == pytest.approx([3.25, 9.0, 21.0], abs=1e-12)
    row = interpolate_2d(X, Y, VALUES, 2.0, [10.0, 22.5])
    assert row == pytest.approx([4.5, 9.0], abs=1e-12)


@pytest.mark.parametrize("x, y, values, message", [
    ([0.0, 1.0, 1.0], Y, VALUES, "first axis does not rise"),
    ([3.0, 1.0, 0.0], Y, VALUES, "first axis does not rise"),
    (X, [25.0, 20.0, 10.0], VALUES, "second axis does not rise"),
    ([0.0], [10.0], [[1.0]], "needs at least two points"),
    (X, [10.0, np.inf, 30.0], VALUES, "not finite"),
    (X, Y, [row[:2] for row in VALUES], "does not match"),
    (X, Y, VALUES[:2], "does not match"),
    (X, Y, [VALUES[0], VALUES[1], VALUES[2][:2]], "unreadable"),
    (X, Y, [[1.0, 2.0, 4.0], [3.0, np.nan, 5.0], [6.0, 11.0, 13.0]], "not finite"),
    (X, Y, [["1", "2", "x"], ["3", "7", "5"], ["6", "11", "13"]], "unreadable"),
])
def test_garbled_grid_fails(x, y, values, message):
    with pytest.raises(TableError, match=message):
        interpolate_2d(x, y, values, 0.5, 15.0)


def test_point_not_finite_fails():
    with pytest.raises(TableError, match="not finite"):
        interpolate_2d(X, Y, VALUES, np.nan, 15.0)
