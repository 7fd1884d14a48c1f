# =============================================================================
# test_vt_tables.py   V-t edges, settling, alignment and waveform points
# =============================================================================

import math
from types import SimpleNamespace

import numpy as np
import pytest

from handoffaudit.characterise import decks, vi, vt
from handoffaudit.characterise.vt import WaveError
from handoffaudit.spice.output import TableError

# Dense test grid, far finer than decks.VT_STEP
STEP = 10e-12

# Delayed exponential edge per column: start, swing, delay, time constant
EDGE = {
    "typ": (0.00, 1.20,  50e-12, 150e-12),
    "min": (0.10, 0.95,  80e-12, 250e-12),
    "max": (0.05, 1.45,  30e-12,  90e-12),
}


def grid(count, step=STEP):
    return np.arange(count) * step


def growing(count, first=2e-12, ratio=1.04, largest=50e-12):
    """Time points whose step grows like a transient run's in the tail."""
    steps = np.minimum(first * ratio ** np.arange(count - 1), largest)
    return np.concatenate([[0.0], np.cumsum(steps)])


def ramp(time, start, stop, low, high):
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def exponential(time, start, swing, delay, tau):
    return start + swing * (1 - np.exp(-np.clip(time - delay, 0.0, None) / tau))


def write(path, rows):
    path.write_text("".join(f" {line}\n" for line in rows))
    return path


# -----------------------------------------------------------------------------
# Crossings and [Ramp]
# -----------------------------------------------------------------------------

RISE = (1e-9, 2e-9, 0.0, 1.32)
FALL = (1e-9, 2e-9, 1.32, 0.0)


@pytest.mark.parametrize("edge", [RISE, FALL])
def test_crossing_ramp_by_hand(edge):
    time = grid(301)
    voltage = ramp(time, *edge)

    # 20% and 80% of the swing from the start: 0.2 ns and 0.8 ns into the edge
    assert vt.crossing(time, voltage, 0.2) == pytest.approx(1.2e-9, rel=1e-9)
    assert vt.crossing(time, voltage, 0.8) == pytest.approx(1.8e-9, rel=1e-9)
    assert vt.crossing(time, voltage, 0.5) == pytest.approx(1.5e-9, rel=1e-9)

    dv, dt = vt.ramp_slope(time, voltage)
    assert dv == pytest.approx(0.6 * 1.32, rel=1e-9)
    assert dt == pytest.approx(0.6e-9, rel=1e-9)


def test_crossing_off_grid():
    # 0.2 ns edge from 1.003 ns: 20% at 1.043 ns and 80% at 1.163 ns, between samples
    time = grid(301)
    voltage = ramp(time, 1.003e-9, 1.203e-9, 0.0, 1.32)
    assert vt.crossing(time, voltage, 0.2) == pytest.approx(1.043e-9, rel=1e-9)
    assert vt.crossing(time, voltage, 0.8) == pytest.approx(1.163e-9, rel=1e-9)
    assert vt.ramp_slope(time, voltage)[1] == pytest.approx(0.12e-9, rel=1e-9)


@pytest.mark.parametrize("edge", [RISE, FALL])
def test_crossing_uneven_points(edge):
    # uneven points, each crossing between two samples on the ramp
    time = np.concatenate([[0.0, 0.5e-9, 1.0e-9, 1.1e-9, 1.35e-9, 1.9e-9],
                           2.0e-9 + grid(vt.SETTLE_SAMPLES + 5, 0.3e-9)])
    voltage = ramp(time, *edge)
    assert vt.crossing(time, voltage, 0.2) == pytest.approx(1.2e-9, rel=1e-9)
    assert vt.crossing(time, voltage, 0.5) == pytest.approx(1.5e-9, rel=1e-9)
    assert vt.crossing(time, voltage, 0.8) == pytest.approx(1.8e-9, rel=1e-9)
    dv, dt = vt.ramp_slope(time, voltage)
    assert dv == pytest.approx(0.6 * 1.32, rel=1e-9)
    assert dt == pytest.approx(0.6e-9, rel=1e-9)


def test_ramp_slope_exponential():
    tau = 200e-12
    time = grid(1200)
    voltage = exponential(time, 0.0, 1.65, 0.0, tau)

    # Linear interpolation on a concave edge puts each crossing late by at
    # most h^2 / (8 tau) times exp(h / tau); two crossings give twice that.
    bound = 2 * STEP ** 2 / (8 * tau) * math.exp(STEP / tau)
    dv, dt = vt.ramp_slope(time, voltage)
    assert dv == pytest.approx(0.6 * 1.65, rel=1e-9)
    assert abs(dt - tau * math.log(4)) <= bound


def test_flat_wave_fails():
    time = grid(300)
    with pytest.raises(WaveError):
        vt.crossing(time, np.full(300, 0.7), 0.2)
    with pytest.raises(WaveError):
        vt.ramp_slope(time, np.full(300, 0.7))


def test_ramp_slope_unfinished_edge_fails():
    # cut at 1.5 ns, so the wave never reaches 80% of its 1.32 V swing
    time = grid(151)
    with pytest.raises(WaveError):
        vt.ramp_slope(time, ramp(time, *RISE))


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("settled, ok", [(vt.SETTLE_SAMPLES - 1, False),
                                         (vt.SETTLE_SAMPLES, True)])
def test_settle_count(settled, ok):
    voltage = np.concatenate([np.zeros(10), np.ones(settled)])
    if ok:
        assert vt.settle_end(voltage) == 10 + vt.SETTLE_SAMPLES - 1
    else:
        with pytest.raises(WaveError, match="not settled"):
            vt.settle_end(voltage)


@pytest.mark.parametrize("factor, end", [(1.01, 61 + vt.SETTLE_SAMPLES - 1),
                                         (0.99, 10 + vt.SETTLE_SAMPLES - 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_band(factor, end, sign):
    # swing 1 V, band 1 mV; excursion at sample 60, then 150 settled samples
    voltage = np.concatenate([np.zeros(10), np.ones(50),
                              [1 + sign * factor * vt.SETTLE_FRACTION], np.ones(150)])
    assert vt.settle_end(voltage) == end


@pytest.mark.parametrize("swing, ok", [(0.99 * vt.MIN_SWING, False),
                                       (1.01 * vt.MIN_SWING, True)])
def test_settle_least_swing(swing, ok):
    voltage = np.concatenate([[0.0], np.full(200, swing)])
    if ok:
        assert vt.settle_end(voltage) == 1 + vt.SETTLE_SAMPLES - 1
    else:
        with pytest.raises(WaveError, match="no edge"):
            vt.settle_end(voltage)


# -----------------------------------------------------------------------------
# Reading ngspice output
# -----------------------------------------------------------------------------

def test_read_wave(tmp_path):
    # ngspice's own time points, so the steps are uneven
    path = write(tmp_path / "wave.txt", ["0 0.0", "1e-11 0.25", "", "3.5e-11 1.5"])
    time, voltage = vt.read_wave(path)
    assert time == pytest.approx([0.0, 1e-11, 3.5e-11], abs=1e-20)
    assert voltage == pytest.approx([0.0, 0.25, 1.5])


LATER = repr(float(np.nextafter(1e-11, 1.0)))
EARLIER = repr(float(np.nextafter(1e-11, 0.0)))


@pytest.mark.parametrize("rows, message", [
    (["0 0", "1e-11 0.2", "2e-11 x0.4"], "unparsed"),
    (["0 0", "1e-11 0.2 7", "2e-11 0.4"], "2 columns"),
    (["0 0", "1e-11", "2e-11 0.4"], "2 columns"),
    (["0 0", "1e-11 0.2", "1e-11 0.4"], "does not rise"),
    (["0 0", "2e-11 0.2", "1e-11 0.4"], "does not rise"),
    (["0 0", "1e-11 0.2", f"{EARLIER} 0.4"], "does not rise"),
    (["0 0", "1e-11 nan", "2e-11 0.4"], "finite"),
    (["0 0", "1e-11 inf", "2e-11 0.4"], "finite"),
    (["0 0"], "fewer than 2"),
])
def test_read_wave_rejects(tmp_path, rows, message):
    with pytest.raises(WaveError, match=message):
        vt.read_wave(write(tmp_path / "wave.txt", rows))


def test_read_wave_least_rise(tmp_path):
    # one ulp after the previous point still rises
    time, _ = vt.read_wave(write(tmp_path / "wave.txt", ["0 0", "1e-11 0.2", f"{LATER} 0.4"]))
    assert len(time) == 3
    assert time[2] > time[1]


def test_read_wave_missing(tmp_path):
    with pytest.raises(WaveError, match="missing"):
        vt.read_wave(tmp_path / "nowave.txt")


# -----------------------------------------------------------------------------
# Alignment
# -----------------------------------------------------------------------------

def test_out_edge_middle():
    corner = SimpleNamespace(column="typ", temperature=25, vccd=1.8, vcchib=1.8,
                             vddio=3.3, vddio_q=3.3, vdda=3.3, vswitch=3.3, vcc=3.3)
    rising = decks.vt_deck(corner, "rising", "* header")
    falling = decks.vt_deck(corner, "falling", "* header")
    assert "pwl(0 0 1e-11 1.8)" in rising and "pwl(0 1.8 1e-11 0)" in falling
    for deck in (rising, falling):
        assert "alter VFIXTURE dc = 0\ntran 1e-09 6e-07 0 4e-09\n" in deck
        assert "alter VFIXTURE dc = 3.3\ntran 1e-09 6e-07 0 4e-09\n" in deck
    assert decks.EDGE_MIDDLE == pytest.approx(0.5 * 1e-11, abs=1e-24)


def test_aligned():
    tau = 100e-12
    time = grid(400)
    voltage = exponential(time, 0.2, 1.5, 0.0, tau)
    table_time, table_voltage = vt.aligned(time, voltage)

    # settled from the first sample within 0.1% of the swing, then SETTLE_SAMPLES
    first = math.ceil(tau / STEP * math.log(1000))
    end = first + vt.SETTLE_SAMPLES - 1
    assert len(table_time) == end + 1

    # time 0 (5 ps) is halfway between the first two samples on the 10 ps grid
    assert table_time[0] == 0.0
    assert table_voltage[0] == pytest.approx((voltage[0] + voltage[1]) / 2, rel=1e-12)
    assert table_time[1:] == pytest.approx(time[1:end + 1] - decks.EDGE_MIDDLE, abs=1e-20)
    assert table_voltage[1:] == pytest.approx(voltage[1:end + 1], rel=1e-12)


def test_aligned_uneven_points():
    # 1.2 V ramp over 0 to 30 ps, then flat; points 0, 2, 4, 7, 12, 20, 30 ps and
    # a 10 ps tail. Time 0 (5 ps) lies a third of the way from 4 to 7 ps.
    time = np.concatenate([[0.0, 2e-12, 4e-12, 7e-12, 12e-12, 20e-12],
                           30e-12 + grid(vt.SETTLE_SAMPLES + 20)])
    voltage = ramp(time, 0.0, 30e-12, 0.0, 1.2)
    table_time, table_voltage = vt.aligned(time, voltage)

    # settled from index 6 (30 ps), so the window ends at index 6 + SETTLE_SAMPLES - 1
    end = 6 + vt.SETTLE_SAMPLES - 1
    assert len(table_time) == 1 + end - 3 + 1
    assert table_time[0] == 0.0
    assert table_voltage[0] == pytest.approx(0.2, rel=1e-12)
    assert table_time[1:5] == pytest.approx([2e-12, 7e-12, 15e-12, 25e-12], abs=1e-20)
    assert table_time[1:] == pytest.approx(time[3:end + 1] - decks.EDGE_MIDDLE, abs=1e-20)
    assert table_voltage[1:] == pytest.approx(voltage[3:end + 1], rel=1e-12)


def test_aligned_unsettled_fails():
    time = grid(151)
    with pytest.raises(WaveError):
        vt.aligned(time, ramp(time, *RISE))


# -----------------------------------------------------------------------------
# Waveform points
# -----------------------------------------------------------------------------

# Each column on its own time points, as ngspice writes them
POINTS = {
    "typ": grid(400, 7e-12),
    "min": grid(400, 13e-12),
    "max": growing(250),
}


def waves(order):
    return {column: vt.aligned(POINTS[column], exponential(POINTS[column], *EDGE[column]))
            for column in order}


def runs(order):
    return {column: vt.aligned_run(POINTS[column], exponential(POINTS[column], *EDGE[column]))
            for column in order}


@pytest.mark.parametrize("order", [("typ", "min", "max"), ("max", "min", "typ")])
def test_build_waveform(order):
    columns = waves(order)
    axis, table = vt.build_waveform(columns, runs(order))
    ends = {column: time[-1] for column, (time, _) in columns.items()}
    longest = max(ends.values())
    union = np.unique(np.concatenate([time for time, _ in columns.values()]))

    # the columns share no grid and end at different times
    assert len(set(ends.values())) == 3
    assert len(union) > max(len(time) for time, _ in columns.values())
    assert 3 <= len(axis) <= vt.MAX_POINTS
    assert axis[0] == 0.0 and axis[-1] == pytest.approx(longest, rel=0, abs=1e-13)
    assert np.all(np.diff(axis) > 0)
    assert np.all(np.isin(axis, np.round(union, 13)))

    # off the grid: chosen-point midpoints, every sample of every column, the
    # last interval of the table and the last interval of each column
    middle = (axis[:-1] + axis[1:]) / 2
    last = axis[-2] + np.array([0.1, 0.5, 0.9]) * (axis[-1] - axis[-2])
    own_last = [time[-2] + np.array([0.1, 0.5, 0.9]) * (time[-1] - time[-2])
                for time, _ in columns.values()]
    points = np.concatenate([middle, union, last, *own_last])

    # the raw wave is linear between its own time points, and a shorter
    # column is held at its last value
    for column, (time, voltage) in columns.items():
        assert table[column][0] == pytest.approx(voltage[0], rel=1e-12)
        assert table[column][-1] == pytest.approx(voltage[-1], rel=1e-12)
        swing = abs(voltage[-1] - voltage[0])
        error = np.interp(points, axis, table[column]) - np.interp(points, time, voltage)
        assert np.max(np.abs(error)) <= vt.POINT_FRACTION * swing + 1e-12


@pytest.mark.parametrize("factor, rows", [(1.01, [0, 1, 2]), (0.99, [0, 2])])
@pytest.mark.parametrize("bent", [0, 1])
def test_select_rows_allowed_kink(factor, rows, bent):
    # the kinked column has the smaller limit, in either position
    allowed = [0.002, 0.05] if bent == 0 else [0.05, 0.002]
    columns = [np.array([0.3, 0.3, 0.3]), np.array([-0.1, -0.05, 0.0])]
    columns[bent] = np.array([0.3, 0.3 + factor * allowed[bent], 0.3])
    assert vi.select_rows([0.0, 1.0, 2.0], columns, allowed=allowed) == rows


def zigzag(count):
    time = grid(count)
    return time, np.linspace(0.0, 1.0, count) + 0.02 * (-1.0) ** np.arange(count)


def test_select_rows_max_rows():
    time, voltage = zigzag(6)
    assert len(vi.select_rows(time, [voltage], max_rows=6, allowed=[0.005])) == 6
    with pytest.raises(TableError, match="rows are needed"):
        vi.select_rows(time, [voltage], max_rows=5, allowed=[0.005])


@pytest.mark.parametrize("count, ok", [(vt.MAX_POINTS, True), (vt.MAX_POINTS + 1, False)])
def test_build_waveform_point_limit(count, ok):
    # every sample is a 4% kink, so every sample is kept
    wave = {"typ": zigzag(count)}
    if ok:
        assert len(vt.build_waveform(wave, wave)[0]) == count
    else:
        with pytest.raises(TableError, match="rows are needed"):
            vt.build_waveform(wave, wave)


# -----------------------------------------------------------------------------
# Crossings kept by the table
# -----------------------------------------------------------------------------

# Raw run: 0 to 1 V linear over 1 ns, flat to 2 ns; 20 to 80% time 0.6 ns
RUN = (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.0, 1.0]))
SPAN = 0.6e-9


def shifted_middle(shift):
    """The raw run with its 50% point moved by shift and straight lines between."""
    return (np.array([0.0, 0.5e-9 + shift, 1e-9, 2e-9]), np.array([0.0, 0.5, 1.0, 1.0]))


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("factor, passes", [(0.9999, True), (1.0001, False)])
def test_crossing_bound_just_past(sense, factor, passes):
    shift = sense * factor * vt.CROSSING_BOUND * SPAN
    table = shifted_middle(shift)
    errors = vt.crossing_errors(*table, *RUN)
    assert errors[1] == pytest.approx(shift / SPAN, rel=1e-9)
    assert abs(errors[0]) < abs(errors[1]) and abs(errors[2]) < abs(errors[1])
    if passes:
        vt.check_crossings(*table, *RUN)
    else:
        with pytest.raises(WaveError, match="50% crossing"):
            vt.check_crossings(*table, *RUN)


def test_crossing_errors_by_hand():
    # a falling run: 2 V to 0.5 V over 3 ns; the table's 20% point is 30 ps late
    run = (np.array([0.0, 3e-9, 4e-9]), np.array([2.0, 0.5, 0.5]))
    table = (np.array([0.0, 0.63e-9, 3e-9, 4e-9]), np.array([2.0, 1.7, 0.5, 0.5]))
    errors = vt.crossing_errors(*table, *run)
    assert errors[0] == pytest.approx(0.03e-9 / 1.8e-9, rel=1e-9)

    # 80% level 0.8 V: run at 2.4 ns, table 0.63 + 0.9 / 1.2 * 2.37 = 2.4075 ns
    assert errors[2] == pytest.approx(0.0075e-9 / 1.8e-9, rel=1e-9)


def test_levels_come_from_the_run():
    # the run creeps 1% of its swing after the table's cut, which moves the
    # table's own 80% level by about 1% of the swing
    time = np.linspace(0.0, 20e-9, 2001)
    voltage = 1.0 - np.exp(-time / 1e-9) + 0.01 * time / 20e-9
    cut = time <= 8e-9
    errors = vt.crossing_errors(time[cut], voltage[cut], time, voltage)
    assert np.max(np.abs(errors)) < 1e-12
    own = vt.run_crossings(time[cut], voltage[cut])[1]
    raw = vt.run_crossings(time, voltage)[1]
    assert abs(own[2] - raw[2]) / (raw[2] - raw[0]) > vt.CROSSING_BOUND


@pytest.mark.parametrize("order", [("typ", "min", "max"), ("max", "min", "typ")])
def test_build_waveform_keeps_crossings(order):
    columns = waves(order)
    full = runs(order)

    # the 0.5% voltage bound alone misses the crossing bound on these edges
    axis = np.unique(np.round(np.concatenate([time for time, _ in columns.values()]), 13))
    dense = {column: np.interp(axis, *columns[column]) for column in order}
    allowed = [vt.POINT_FRACTION * abs(voltage[-1] - voltage[0])
               for _, voltage in columns.values()]
    loose = vi.select_rows(axis, list(dense.values()), vt.MAX_POINTS, allowed)
    worst = max(max(abs(error) for error in vt.crossing_errors(axis[loose], dense[column][loose],
                                                               *full[column]))
                for column in order)
    assert worst > vt.CROSSING_BOUND

    table_axis, table = vt.build_waveform(columns, full)
    for column in order:
        errors = vt.check_crossings(table_axis, table[column], *full[column])
        assert max(abs(error) for error in errors) <= vt.CROSSING_BOUND
    assert len(loose) < len(table_axis) <= len(loose) + 6 * len(order)


@pytest.mark.parametrize("bad, message", [
    ({"runs": {"typ": None}}, "runs of"),
    ({"flat": True}, "no edge"),
])
def test_build_waveform_bad_runs_fail(bad, message):
    columns = waves(("typ", "min", "max"))
    full = runs(("typ", "min", "max"))
    if "runs" in bad:
        full = {"typ": full["typ"]}
    if "flat" in bad:
        time, _ = full["min"]
        full["min"] = (time, np.full(len(time), 0.3))
    with pytest.raises(WaveError, match=message):
        vt.build_waveform(columns, full)


@pytest.mark.parametrize("run, message", [
    ((np.array([0.0]), np.array([0.0])), "two or more"),
    ((np.array([0.0, 1e-9]), np.array([0.0, np.nan])), "finite"),
    ((np.array([0.0, 1e-9]), np.array([0.0, 1e-3])), "no edge"),
])
def test_run_crossings_garbled(run, message):
    with pytest.raises(WaveError, match=message):
        vt.run_crossings(*run)


@pytest.mark.parametrize("table, message", [
    ((np.array([0.0, 2e-9]), np.array([0.9, 1.0])), "starts past"),
    ((np.array([0.0, 2e-9]), np.array([0.0, 0.7])), "never reaches"),
])
def test_table_without_a_crossing_fails(table, message):
    with pytest.raises(WaveError, match=message):
        vt.crossing_errors(*table, *RUN)


def test_select_rows_keeps_rows():
    axis = np.arange(10.0)
    line = [2.0 * axis]
    assert vi.select_rows(axis, line, allowed=[0.1]) == [0, 9]
    assert vi.select_rows(axis, line, allowed=[0.1], keep=[4, 5, 4]) == [0, 4, 5, 9]
    with pytest.raises(TableError, match="outside"):
        vi.select_rows(axis, line, allowed=[0.1], keep=[10])


# -----------------------------------------------------------------------------
# Row spacing
# -----------------------------------------------------------------------------

def test_spaced_keeps_first_and_last():
    axis = np.array([0.0, 0.2e-12, 0.9e-12, 1.0e-12, 1.5e-12, 2.6e-12, 3.0e-12])
    assert vt.spaced(axis).tolist() == [0.0, 1.0e-12, 3.0e-12]
    assert vt.spaced(axis[:2]).tolist() == [0.0, 0.2e-12]
    assert vt.spaced(np.array([0.0, 1e-12, 1.5e-12])).tolist() == [0.0, 1.5e-12]
    with pytest.raises(WaveError, match="two or more"):
        vt.spaced(np.array([0.0]))


def test_build_waveform_rows_are_spaced():
    # two columns on grids 0.2 ps apart, the case that stalled ngspice
    time = grid(400, 7e-12)
    columns = {"typ": (time, exponential(time, *EDGE["typ"])),
               "min": (time + 0.2e-12, exponential(time + 0.2e-12, *EDGE["min"]))}
    columns = {column: vt.aligned(*wave) for column, wave in columns.items()}
    full = {column: vt.aligned_run(*wave) for column, wave in
            {"typ": (time, exponential(time, *EDGE["typ"])),
             "min": (time + 0.2e-12, exponential(time + 0.2e-12, *EDGE["min"]))}.items()}
    axis, table = vt.build_waveform(columns, full)
    assert np.min(np.diff(axis)) >= vt.ROW_SPACING * (1 - 1e-9)
    for column in table:
        vt.check_crossings(axis, table[column], *full[column])
