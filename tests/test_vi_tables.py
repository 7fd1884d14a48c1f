# =============================================================================
# test_vi_tables.py   V-I interpolation, clamp split and row selection
# =============================================================================

import numpy as np
import pytest

from handoffaudit.characterise import decks, vi
from handoffaudit.ibis.table import interpolate
from handoffaudit.spice.output import TableError, read_ramp

VCC = {"typ": 3.3, "min": 3.0, "max": 5.5}

# Exponential knee per column: I0, V0, Vt, leak resistance
KNEE = [
    (1.0e-9,  0.00, 0.060, 2.0e3),
    (2.0e-9,  0.02, 0.065, 3.0e3),
    (0.5e-9, -0.03, 0.055, 1.5e3),
]

# Soft clamp per column: knee, Vt, on resistance, leak resistance
CLAMP = {
    "typ": (-0.70, 0.040, 5.0, 20e3),
    "min": (-0.75, 0.045, 7.0, 30e3),
    "max": (-0.65, 0.035, 4.0, 15e3),
}


def limit(current):
    return np.maximum(0.01 * np.abs(current), 50e-6)


def knee(volts, i0, v0, vt, leak):
    return -i0 * (np.exp(-(volts - v0) / vt) - 1) + volts / leak


def gnd_clamp(volts, column):
    v0, vt, on, leak = CLAMP[column]
    return -(vt / on) * np.logaddexp(0, -(volts - v0) / vt) + volts / leak


def power_clamp(volts, column):
    v0, vt, on, leak = CLAMP[column]
    return (vt / on) * np.logaddexp(0, (volts - VCC[column] + v0) / vt) + volts / leak


def sweep_grid(vcc):
    segments = [np.array(decks.segment_grid(name, start, stop, step, vcc))
                for name, start, stop, step in decks.sweep_segments(vcc)]
    return vi.merge([(points, points) for points in segments]).voltage


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

X = [0.0, 1.0, 3.0, 4.0]
Y = [2.0, -1.0, 5.0, 13.0]


@pytest.mark.parametrize("at, expected", [
    (0.25,  1.25),
    (2.0,   2.0),
    (3.0,   5.0),
    (3.5,   9.0),
    (4.0,  13.0),
    (5.0,  21.0),
    (-1.0,  5.0),
])
def test_interpolate(at, expected):
    assert interpolate(X, Y, at) == pytest.approx(expected, abs=1e-12)


def test_interpolate_array_and_sweep():
    assert interpolate(X, Y, [0.25, 3.5]) == pytest.approx([1.25, 9.0])
    assert vi.Sweep(np.array(X), np.array(Y)).at(2.0) == pytest.approx(2.0)


def test_interpolate_needs_two_points():
    with pytest.raises(TableError):
        interpolate([1.0], [2.0], 1.5)


# -----------------------------------------------------------------------------
# Row selection
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [
    decks.KNEE_STEP,
    pytest.param(0.02, marks=pytest.mark.xfail(strict=True, reason=(
        "select_rows checks the fit at candidate points only, so on a 20 mV "
        "candidate grid the exponential knee is off by up to 1.66 times the "
        "tolerance between candidates"))),
])
def test_select_rows_knee(step):
    axis = np.round(np.arange(-1.2, 1.0 + step / 2, step), 9)
    columns = [knee(axis, *parameters) for parameters in KNEE]
    rows = vi.select_rows(axis, columns)

    assert rows[0] == 0 and rows[-1] == len(axis) - 1
    assert np.all(np.diff(rows) > 0)
    chosen = axis[rows]

    # dense points inside every interval
    for values in columns:
        line = np.interp(axis, chosen, values[rows])
        assert np.all(np.abs(line - values) <= limit(values))

    # interval midpoints and a point in the last interval, off the grid
    middle = (chosen[:-1] + chosen[1:]) / 2
    last = chosen[-2] + 0.3 * (chosen[-1] - chosen[-2])
    for values, parameters in zip(columns, KNEE):
        for points in (middle, np.array([last])):
            exact = knee(points, *parameters)
            line = np.interp(points, chosen, values[rows])
            assert np.all(np.abs(line - exact) <= limit(exact))


@pytest.mark.parametrize("base", [0.0, 0.1])
@pytest.mark.parametrize("factor, rows", [(1.01, [0, 5, 10]), (0.99, [0, 10])])
def test_select_rows_kink_at_tolerance(base, factor, rows):
    # Kink size d solves d = factor * max(1 % of (base + d), 50 uA).
    if base == 0.0:
        kink = factor * 50e-6
    else:
        kink = factor * 0.01 * base / (1 - factor * 0.01)
    axis = np.linspace(0.0, 1.0, 11)
    bent = np.full(11, base)
    bent[5] += kink
    columns = [bent, 2e-3 + 3e-3 * axis, -1e-3 - 7e-3 * axis]

    assert vi.select_rows(axis, columns) == rows


def test_select_rows_max_rows():
    axis = np.round(np.arange(-1.2, 1.0 + decks.KNEE_STEP / 2, decks.KNEE_STEP), 9)
    columns = [knee(axis, *parameters) for parameters in KNEE]
    needed = len(vi.select_rows(axis, columns))

    assert len(vi.select_rows(axis, columns, max_rows=needed)) == needed
    with pytest.raises(TableError, match="rows are needed"):
        vi.select_rows(axis, columns, max_rows=needed - 1)


@pytest.mark.parametrize("axis", [[0.0, 1.0, 1.0, 2.0], [0.0, 2.0, 1.0, 3.0], [0.0]])
def test_select_rows_axis_must_rise(axis):
    with pytest.raises(TableError):
        vi.select_rows(axis, [np.arange(len(axis), dtype=float)])


@pytest.mark.parametrize("table", vi.TABLES)
def test_build_table_knee(table):
    current = gnd_clamp if table in ("pulldown", "gnd_clamp") else power_clamp
    voltage = {column: sweep_grid(VCC[column]) for column in VCC}
    measured = {column: current(voltage[column], column) for column in VCC}
    axis, values = vi.build_table(table, voltage, measured, VCC)

    assert axis[0] == vi.TABLE_LOW and axis[-1] == vi.TABLE_HIGH
    assert len(axis) <= vi.MAX_ROWS
    assert set(values) == set(VCC)

    middle = (axis[:-1] + axis[1:]) / 2
    for column in VCC:
        own = vi.table_to_pin(table, voltage[column], VCC[column])
        own = own[(own >= vi.TABLE_LOW) & (own <= vi.TABLE_HIGH)]
        for points in (middle, own):
            exact = current(vi.table_to_pin(table, points, VCC[column]), column)
            line = interpolate(axis, values[column], points)
            assert np.all(np.abs(line - exact) <= limit(exact))


# -----------------------------------------------------------------------------
# Clamp split
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("vcc", [3.3, 3.0, 5.5])
def test_split(vcc):
    grid = np.arange(-40, 221) * 0.05
    off_current = -2e-3 * np.logaddexp(0, -(grid + 0.7) / 0.04) \
        + 3e-3 * np.logaddexp(0, (grid - vcc - 0.7) / 0.04) + grid / 20e3
    low_current = off_current + grid / 90.0
    high_current = off_current + (grid - vcc) / 110.0
    low, high, off = (vi.Sweep(grid, current)
                      for current in (low_current, high_current, off_current))

    voltage, tables = vi.split(low, high, off, vcc)
    off_at_vcc = np.interp(vcc, grid, off_current)
    above = grid > vcc

    assert np.array_equal(voltage, grid)
    assert tables["pulldown"] == pytest.approx(grid / 90.0, abs=1e-15)
    assert tables["pullup"] == pytest.approx((grid - vcc) / 110.0, abs=1e-15)
    assert np.array_equal(tables["gnd_clamp"][~above], off_current[~above])
    assert tables["gnd_clamp"][above] == pytest.approx(off_at_vcc, abs=1e-15)
    assert np.all(tables["power_clamp"][~above] == 0.0)
    assert tables["power_clamp"][above] == pytest.approx(
        off_current[above] - off_at_vcc, abs=1e-15)

    clamps = tables["gnd_clamp"] + tables["power_clamp"]
    assert clamps == pytest.approx(off_current, abs=1e-15)
    assert tables["pulldown"] + clamps == pytest.approx(low_current, abs=1e-15)
    assert tables["pullup"] + clamps == pytest.approx(high_current, abs=1e-15)


@pytest.mark.parametrize("shifted", ["high", "off"])
@pytest.mark.parametrize("grid", [np.linspace(0.0, 4.0, 41) + 1e-3, np.linspace(0.0, 4.0, 40)])
def test_split_other_grid(shifted, grid):
    base = np.linspace(0.0, 4.0, 41)
    sweeps = {name: vi.Sweep(base, base * scale)
              for name, scale in (("low", 1.0), ("high", 2.0), ("off", 3.0))}
    sweeps[shifted] = vi.Sweep(grid, grid * 5.0)
    with pytest.raises(TableError, match=shifted):
        vi.split(sweeps["low"], sweeps["high"], sweeps["off"], 3.3)


# -----------------------------------------------------------------------------
# Table axis and sweep coverage
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("table, expected", [
    ("pulldown",    [-1.0, 0.5, 4.0]),
    ("gnd_clamp",   [-1.0, 0.5, 4.0]),
    ("pullup",      [4.3, 2.8, -0.7]),
    ("power_clamp", [4.3, 2.8, -0.7]),
])
def test_table_to_pin(table, expected):
    assert vi.table_to_pin(table, [-1.0, 0.5, 4.0], 3.3) == pytest.approx(expected)


@pytest.mark.parametrize("table, column, low, high, fails", [
    ("pulldown",    "typ", -5.5,  11.0,  False),
    ("gnd_clamp",   "typ", -5.49, 11.0,  True),
    ("pulldown",    "min", -5.5,  10.99, True),
    ("pullup",      "typ", -7.7,  11.0,  False),
    ("pullup",      "typ", -7.69, 11.0,  True),
    ("power_clamp", "max", -8.0,  11.0,  False),
    ("power_clamp", "max", -8.0,  10.99, True),
])
def test_build_table_coverage(table, column, low, high, fails):
    grid = {name: np.linspace(-8.0, 11.0, 381) for name in VCC}
    grid[column] = np.linspace(low, high, 381)
    current = {name: 1e-3 * points for name, points in grid.items()}
    if not fails:
        axis, _ = vi.build_table(table, grid, current, VCC)
        assert axis[0] == vi.TABLE_LOW and axis[-1] == vi.TABLE_HIGH
        return
    with pytest.raises(TableError, match=rf"\[{table}\] {column}:"):
        vi.build_table(table, grid, current, VCC)


# -----------------------------------------------------------------------------
# ngspice wrdata files and segment merge
# -----------------------------------------------------------------------------

def test_read_ramp(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time v(pin) current\n 0.0e+00 0.0e+00  1.5e-03 \n\n"
                    " 5.0e-06 5.0e-02  2.5e-03 \n")
    voltage, current = read_ramp(path)
    assert list(voltage) == [0.0, 0.05]
    assert list(current) == [1.5e-3, 2.5e-3]


@pytest.mark.parametrize("text", [
    None,
    "t v i\n0 0 1e-3\n5e-6 0.05 x2e-3\n",
    "0 0 1e-3\n5e-6 0.05 2e-3 7\n",
    "0 0 1e-3\n5e-6 2e-3\n",
    "t v i\n0 0 1e-3\n",
    "0 0 1e-3\n5e-6 0.05 nan\n",
    "0 0 1e-3\n5e-6 inf 2e-3\n",
])
def test_read_ramp_bad(tmp_path, text):
    path = tmp_path / "ramp.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(TableError):
        read_ramp(path)


# -----------------------------------------------------------------------------
# Pin ramps on the sweep grid
# -----------------------------------------------------------------------------

def test_resample_ramp_on_and_between_points():
    # falling ramp with uneven steps, current 2 V^2 + 1 mA
    voltage = np.array([0.0, -0.01, -0.05, -0.09, -0.1])
    current = 2 * voltage ** 2 + 1e-3
    found = vi.resample_ramp(voltage, current, [0.0, -0.05, -0.1], 0.05)
    assert found == pytest.approx([1e-3, 2 * 0.05 ** 2 + 1e-3, 2 * 0.1 ** 2 + 1e-3], rel=1e-12)
    between = vi.resample_ramp(voltage, current, [-0.07], 0.05)
    assert between == pytest.approx([(current[2] + current[3]) / 2], rel=1e-12)
    last = vi.resample_ramp(voltage, current, [-0.0975], 0.05)
    assert last == pytest.approx([0.25 * current[3] + 0.75 * current[4]], rel=1e-12)


def test_resample_ramp_rising_and_falling_agree():
    voltage = np.linspace(0.0, 1.0, 21)
    current = np.exp(voltage)
    grid = [0.0, 0.5, 0.525, 1.0]
    rising = vi.resample_ramp(voltage, current, grid, 0.05)
    falling = vi.resample_ramp(voltage[::-1], current[::-1], grid, 0.05)
    assert rising == pytest.approx(falling, rel=1e-15)


def test_resample_ramp_step_limit():
    voltage = np.array([0.0, 0.05, 0.10004])
    assert len(vi.resample_ramp(voltage, voltage, [0.1], 0.05)) == 1
    wide = np.array([0.0, 0.05, 0.10006])
    with pytest.raises(TableError, match="more than"):
        vi.resample_ramp(wide, wide, [0.1], 0.05)


@pytest.mark.parametrize("voltage, current, grid", [
    ([0.0, 0.05, 0.04, 0.09], [1, 2, 3, 4], [0.05]),
    ([0.0, 0.05, 0.05], [1, 2, 3], [0.05]),
    ([0.0, 0.05], [1, 2, 3], [0.05]),
    ([0.0], [1], [0.0]),
    ([0.0, 0.05], [1, np.nan], [0.05]),
    ([0.0, 0.05], [1, 2], [0.0500001]),
    ([0.0, 0.05], [1, 2], [-0.0000001]),
    ([0.0, 0.05], [1, 2], []),
])
def test_resample_ramp_bad(voltage, current, grid):
    with pytest.raises(TableError):
        vi.resample_ramp(voltage, current, grid, 0.05)


def test_segment_grid_leaves_the_knees_to_the_knee_segments():
    vcc = 3.3
    grids = {name: decks.segment_grid(name, start, stop, step, vcc)
             for name, start, stop, step in decks.sweep_segments(vcc)}
    coarse = np.array(grids["coarse_down"] + grids["coarse_up"])
    assert not np.any((coarse >= -1.2 - 1e-9) & (coarse <= 1e-9))
    assert not np.any((coarse >= vcc - 1e-9) & (coarse <= vcc + 1.2 + 1e-9))
    assert grids["coarse_down"][0] == pytest.approx(-1.25)
    assert min(grids["coarse_down"]) == pytest.approx(decks.SWEEP_LOW)
    assert grids["coarse_up"][0] == pytest.approx(0.05)
    assert max(grids["coarse_up"]) == pytest.approx(decks.SWEEP_HIGH)
    assert len(grids["knee_gnd"]) == len(grids["knee_power"]) == 241
    merged = vi.merge([(np.array(grid), np.array(grid)) for grid in grids.values()])
    assert np.all(np.diff(merged.voltage) > 0)
    assert len(merged.voltage) == sum(len(grid) for grid in grids.values())


def test_ramp_lines_limit_each_step_to_the_grid():
    lines = decks.ramp_lines(0.0, -8.0, -0.05, "out.txt")
    assert lines[0] == "alter VPAD dc = 0"
    assert lines[1] == f"alter ESWEEP gain = {-decks.RAMP_RATE:g}"
    words = lines[2].split()
    step, stop, start, limit = (float(word) for word in words[1:])
    assert stop * decks.RAMP_RATE == pytest.approx(8.0)
    assert limit * decks.RAMP_RATE == pytest.approx(0.05 / decks.RAMP_SUBSTEPS)
    assert step == limit and start == 0
    assert lines[-1] == "wrdata out.txt v(pin) current"
    rising = decks.ramp_lines(3.3, 4.5, 0.005, "out.txt")
    assert rising[0] == "alter VPAD dc = 3.3"
    assert float(rising[2].split()[-1]) * decks.RAMP_RATE == pytest.approx(
        0.005 / decks.RAMP_SUBSTEPS)
    assert float(rising[1].split()[-1]) == decks.RAMP_RATE


def test_merge_sorts_and_drops_equal_voltage():
    first = (np.array([0.0, -0.05, -0.1]), np.array([1.0, 2.0, 3.0]))
    second = (np.array([0.0, 0.05]), np.array([1.0, 4.0]))
    third = (np.array([0.05 + 3e-8]), np.array([4.0]))

    sweep = vi.merge([first, second, third])
    assert list(sweep.voltage) == [-0.1, -0.05, 0.0, 0.05]
    assert list(sweep.current) == [3.0, 2.0, 1.0, 4.0]


def test_merge_equal_voltage_must_agree():
    first = (np.array([0.0, 0.05]), np.array([1e-3, 2e-3]))
    second = (np.array([0.0, -0.05]), np.array([5e-3, 0.0]))
    with pytest.raises(TableError):
        vi.merge([first, second])
