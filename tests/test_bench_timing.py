# =============================================================================
# test_bench_timing.py   Timing bench figures, deck and playback glue
# =============================================================================

import os
import shutil
import subprocess
import sys
import types
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from benches import timing as bench
from handoffaudit.characterise import decks, timing
from handoffaudit.characterise.timing import Row, TimingError
from handoffaudit.ibis.model import Corners, Model, ViTable, Waveform
from handoffaudit.kit.corners import Corner
from handoffaudit.spice import runner

CORNER = Corner("typ", "nokit", "tt", 25.0, 1.8, 1.8, 3.3, 3.3, 3.3, 3.3)
NS = 1e-9


def ramp(start, end, begin=1 * NS, length=1 * NS, stop=100 * NS, points=2001):
    """Linear edge from begin to begin + length, flat before and after."""
    time = np.linspace(0.0, stop, points)
    time = np.union1d(time, [begin, begin + length])
    share = np.clip((time - begin) / length, 0.0, 1.0)
    return time, start + share * (end - start)


# -----------------------------------------------------------------------------
# Edge times
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("start, end", [(0.0, 3.3), (3.3, 0.0), (0.5, 2.5), (2.5, 0.5)])
def test_edge_times_of_a_ramp(start, end):
    time, voltage = ramp(start, end)
    found = timing.figures(time, voltage)
    assert found["t20"] == pytest.approx(1.2 * NS, abs=1e-15)
    assert found["t50"] == pytest.approx(1.5 * NS, abs=1e-15)
    assert found["t80"] == pytest.approx(1.8 * NS, abs=1e-15)
    assert found["t2080"] == pytest.approx(0.6 * NS, abs=1e-15)


def test_edge_times_interpolate_between_samples():
    # 0 V at 1 ns and 1 V at 3 ns: the 20% level lies at 1.4 ns
    time = np.array([0.0, 1.0, 3.0, 100.0]) * NS
    voltage = np.array([0.0, 0.0, 1.0, 1.0])
    found = timing.edge_times(time, voltage, 0.0, 1.0)
    assert found["t20"] == pytest.approx(1.4 * NS)
    assert found["t50"] == pytest.approx(2.0 * NS)
    assert found["t2080"] == pytest.approx(1.2 * NS)


def test_first_crossing_of_a_ringing_edge():
    # overshoot past 80%, back below it, then settled at 1 V
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 100.0]) * NS
    voltage = np.array([0.0, 0.0, 1.2, 0.7, 1.0, 1.0])
    found = timing.edge_times(time, voltage, 0.0, 1.0)
    assert found["t80"] == pytest.approx((1 + 0.8 / 1.2) * NS)


def test_level_never_crossed():
    time, voltage = ramp(0.0, 1.0)
    with pytest.raises(TimingError, match="never reaches"):
        timing.edge_times(time, voltage, 0.0, 1.3)


def test_level_past_at_start():
    time, voltage = ramp(0.0, 1.0)
    with pytest.raises(TimingError, match="already at"):
        timing.edge_times(time, voltage, -1.0, 1.0)


def test_edge_of_equal_levels():
    time, voltage = ramp(0.0, 1.0)
    with pytest.raises(TimingError, match="make no edge"):
        timing.edge_times(time, voltage, 1.0, 1.0)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def tail_step(size):
    """A 1 V edge whose last sample differs from the rest of its tail by size."""
    time, voltage = ramp(0.0, 1.0)
    voltage = voltage.copy()
    voltage[-1] += size
    return time, voltage


def test_settled_just_inside():
    time, voltage = tail_step(0.999e-3)
    start, final = timing.settled_levels(time, voltage)
    assert (start, final) == (0.0, pytest.approx(1.000999))


def test_settled_just_past():
    time, voltage = tail_step(1.002e-3)
    with pytest.raises(TimingError, match="not settled"):
        timing.settled_levels(time, voltage)


def test_creeping_edge_is_not_settled():
    # exponential creep of 3% of the swing with a 50 ns time constant
    time = np.linspace(0.0, 150 * NS, 1501)
    voltage = np.clip((time - 1 * NS) / NS, 0.0, 1.0) * 0.97 + 0.03 * (1 - np.exp(-time / 50e-9))
    with pytest.raises(TimingError, match="not settled"):
        timing.settled_levels(time, voltage)


def test_window_shorter_than_span():
    time, voltage = ramp(0.0, 1.0, begin=0.0, stop=timing.SETTLE_SPAN * 0.999)
    with pytest.raises(TimingError, match="shorter than the settling span"):
        timing.settled_levels(time, voltage)
    time, voltage = ramp(0.0, 1.0, begin=0.0, stop=timing.SETTLE_SPAN + 1 * NS)
    assert timing.settled_levels(time, voltage)[1] == 1.0


def test_least_swing():
    time, voltage = ramp(0.0, timing.MIN_SWING * 1.001)
    timing.settled_levels(time, voltage)
    time, voltage = ramp(0.0, timing.MIN_SWING * 0.999)
    with pytest.raises(TimingError, match="no edge"):
        timing.settled_levels(time, voltage)


@pytest.mark.parametrize("time, voltage, match", [
    ([0.0, 1.0], [0.0], "equal lists"),
    ([0.0], [0.0], "equal lists"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 1.0], "does not rise"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], "not finite"),
])
def test_garbled_samples(time, voltage, match):
    with pytest.raises(TimingError, match=match):
        timing.settled_levels(np.array(time) * 1e-7, voltage)


def test_reference_must_reach_its_window(tmp_path):
    load = timing.LOADS[1]
    time, voltage = ramp(0.0, 3.3, stop=load.window * 0.9)
    paths = write_outputs(tmp_path, {(item.name, edge): (time, voltage)
                                     for item in timing.LOADS for edge in timing.EDGES})
    with pytest.raises(TimingError, match="ends at"):
        timing.reference_figures(paths)


# -----------------------------------------------------------------------------
# Errors and the worst of them
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value, reference, expected", [
    (1.05, 1.0, 5.0),
    (0.95, 1.0, 5.0),
    (1.0501, 1.0, 5.01),
    (2e-9, 1e-9, 100.0),
])
def test_error_pct(value, reference, expected):
    assert timing.error_pct(value, reference) == pytest.approx(expected)


@pytest.mark.parametrize("value, reference", [
    (1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf")),
])
def test_error_pct_refuses(value, reference):
    with pytest.raises(TimingError):
        timing.error_pct(value, reference)


def rows_of(errors, quantity="t50"):
    return [Row(f"load{index}", "rising", quantity, 1.0, 1.0, error)
            for index, error in enumerate(errors)]


@pytest.mark.parametrize("errors, index", [([1.0, 4.0], 1), ([4.0, 1.0], 0),
                                           ([2.0, 7.0, 3.0], 1)])
def test_worst_picks_the_greatest(errors, index):
    rows = rows_of(errors) + rows_of([99.0], "t2080")
    assert timing.worst(rows, "t50") == rows[index]
    assert timing.worst(rows, "t2080").error == 99.0


def test_worst_of_nothing():
    with pytest.raises(TimingError):
        timing.worst(rows_of([1.0]), "t2080")


def figures_of(t50, t2080):
    return {"t50": t50, "t2080": t2080, "t20": 0.0, "t80": t2080}


def every_key(value):
    return {(load.name, edge): value for load in timing.LOADS for edge in timing.EDGES}


def test_compare_rows():
    reference = every_key(figures_of(2e-9, 1e-9))
    played = every_key(figures_of(2e-9, 1e-9))
    played[("t65", "falling")] = figures_of(2.1e-9, 0.9e-9)
    rows = timing.compare(reference, played)
    assert len(rows) == len(timing.LOADS) * 2 * 2
    assert timing.worst(rows, "t50").error == pytest.approx(5.0)
    assert timing.worst(rows, "t2080").error == pytest.approx(10.0)
    assert timing.worst(rows, "t2080").load == "t65"


def test_compare_missing_run():
    reference = every_key(figures_of(2e-9, 1e-9))
    played = dict(reference)
    del played[("c10", "rising")]
    with pytest.raises(TimingError, match="no playback figures for c10 rising"):
        timing.compare(reference, played)


def test_compare_missing_quantity():
    reference = every_key(figures_of(2e-9, 1e-9))
    played = every_key({"t50": 2e-9})
    with pytest.raises(TimingError, match="t2080 is missing"):
        timing.compare(reference, played)


# -----------------------------------------------------------------------------
# Reference outputs
# -----------------------------------------------------------------------------

def write_outputs(folder, waves):
    paths = {}
    for (load, edge), (time, voltage) in waves.items():
        path = Path(folder) / f"timing_{load}_{edge}.txt"
        rows = np.column_stack([np.asarray(time) + decks.EDGE_MIDDLE, voltage, voltage])
        np.savetxt(path, rows)
        paths[path.name] = path
    return paths


def reference_waves(delay=0.0):
    waves = {}
    for load in timing.LOADS:
        for edge in timing.EDGES:
            start, end = (0.0, 3.3) if edge == "rising" else (3.3, 0.0)
            waves[(load.name, edge)] = ramp(start, end, begin=1 * NS + delay,
                                            stop=load.window, points=801)
    return waves


def test_reference_figures_from_outputs(tmp_path):
    paths = write_outputs(tmp_path, reference_waves())
    found = timing.reference_figures(paths)
    assert set(found) == {(load.name, edge) for load in timing.LOADS for edge in timing.EDGES}
    for figures in found.values():
        assert figures["t50"] == pytest.approx(1.5 * NS, abs=1e-14)


def test_reference_output_missing(tmp_path):
    paths = write_outputs(tmp_path, reference_waves())
    del paths["timing_t50_falling.txt"]
    with pytest.raises(TimingError, match="no output timing_t50_falling.txt"):
        timing.reference_figures(paths)


def test_reference_output_garbled(tmp_path):
    paths = write_outputs(tmp_path, reference_waves())
    path = paths["timing_c10_rising.txt"]
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(TimingError, match="unparsed line"):
        timing.reference_figures(paths)


def test_repeated_time_is_dropped():
    data = [[0.0, 1.0, 1.0], [1e-9, 2.0, 2.0], [1e-9, 2.0, 2.0], [2e-9, 3.0, 3.0]]
    assert timing.distinct(data, "test").tolist() == [[0.0, 1.0, 1.0], [1e-9, 2.0, 2.0],
                                                      [2e-9, 3.0, 3.0]]


@pytest.mark.parametrize("second, match", [
    ([1e-9, 2.0 + 2 * timing.REPEAT_TOLERANCE, 2.0], "two values at one time"),
    ([1e-9, 2.0, 2.0 - 2 * timing.REPEAT_TOLERANCE], "two values at one time"),
    ([0.5e-9, 2.0, 2.0], "does not rise"),
])
def test_repeated_time_must_repeat_its_values(second, match):
    data = [[0.0, 1.0, 1.0], [1e-9, 2.0, 2.0], second, [2e-9, 3.0, 3.0]]
    with pytest.raises(TimingError, match=match):
        timing.distinct(data, "test")


def test_repeated_time_within_tolerance():
    data = [[0.0, 1.0, 1.0], [1e-9, 2.0, 2.0], [1e-9, 2.0 + 0.5 * timing.REPEAT_TOLERANCE, 2.0]]
    assert len(timing.distinct(data, "test")) == 2


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("limit, expected", [(1e-9, 0.4e-9), (0.1e-9, 0.1e-9)])
def test_step_limit_stays_below_the_shortest_delay(limit, expected):
    loads = (replace(timing.LOADS[0], limit=limit),) + timing.LOADS[1:]
    assert timing.step_limit(loads[0], loads) == pytest.approx(expected)
    reordered = (loads[3], loads[2], loads[1], loads[0])
    assert timing.step_limit(loads[0], reordered) == pytest.approx(expected)


def test_deck_steps_and_windows():
    text = timing.deck(CORNER, "* header")
    trans = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(trans) == 2 * len(timing.LOADS)
    for words, load in zip(trans[::2], timing.LOADS):
        assert float(words[2]) == pytest.approx(load.window)
        assert float(words[4]) <= 0.4e-9 * (1 + 1e-12)
    tight = timing.deck(CORNER, "* header", divisor=4)
    assert float(tight.split("\ntran ")[1].split()[3]) == pytest.approx(0.1e-9)

def test_deck_closes_one_switch_per_transient():
    text = timing.deck(CORNER, "* header")
    control = text.split(".control")[1]
    switches = {}
    closed = []
    for line in control.splitlines():
        words = line.split()
        if line.startswith("alter RSW_"):
            switches[words[1]] = float(words[3])
        if line.startswith("tran"):
            closed.append([name for name, value in switches.items() if value == timing.R_CLOSED])
    assert len(closed) == 2 * len(timing.LOADS)
    assert all(len(names) == 1 for names in closed)
    assert [names[0] for names in closed[::2]] == [f"RSW_{load.name.upper()}"
                                                  for load in timing.LOADS]


def test_deck_states_the_leak():
    # three open switches, and the shunt and far-end resistor of a line in use
    assert timing.open_count(timing.LOADS) == 5
    leak = timing.LEAK_VOLTS / timing.R_OPEN * timing.open_count(timing.LOADS)
    assert leak <= 1e-9
    text = timing.deck(CORNER, "* header")
    assert f"less than {timing.amperes(leak)}" in text


def test_deck_uses_the_pad_state_and_edge():
    text = timing.deck(CORNER, "* header")
    assert "VOUT_LEVEL out" in text and "XDUT" in text
    assert f"pwl(0 0 {decks.EDGE_TIME:g} 1)" in text
    assert "alter EOUT gain = -1.8" in text and "alter EOUT gain = 1.8" in text


DRIVER = """\
* timing loads behind an ideal driver of 20 ohm
VOUT_EDGE  out_edge  0         pwl(0 0 10p 1)
EOUT       out_step  0         out_edge 0 0
VOUT_LEVEL out       out_step  0
EDRIVE     drive     0         out 0 1
RDRIVE     drive     pad       20
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_loads_and_switches_in_ngspice(tmp_path):
    """Every load of the deck behind an ideal 20 ohm driver, 1 V swing.

    The pin of the 33 ohm load settles at 0.5 -+ 0.5 * 33 / 53 V, with the
    closed switch added to the 33 ohm. The 10 pF
    load moves with RC = 200 ps, so its 20 to 80% time is RC ln 4 and its
    50% time RC ln 2. The far end of each line starts one line delay after
    the pin and then charges its capacitor through Z0 from twice the
    incident step.
    """
    corner = Corner("typ", "nokit", "tt", 25.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0)
    loads = tuple(replace(load, window=100 * NS, limit=0.05 * NS) for load in timing.LOADS)
    lines = [DRIVER]
    for load in loads:
        lines += load.netlist(corner)
    deck = ("\n".join(lines) + "\n.options klu reltol=1e-5\n.control\nset wr_singlescale\n"
            + "\n".join(timing.analyses(corner, loads)) + "\nquit 0\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    paths = {path.name: path for path in tmp_path.glob("timing_*.txt")}
    found = timing.reference_figures(paths, loads)

    _, pin, _ = timing.read_edge(paths["timing_r33_rising.txt"])
    share = (33 + timing.R_CLOSED) / (53 + timing.R_CLOSED)
    assert pin[0] == pytest.approx(0.5 - 0.5 * share, abs=1e-7)
    assert pin[-1] == pytest.approx(0.5 + 0.5 * share, abs=1e-7)
    rc = 20 * 10e-12
    for edge in timing.EDGES:
        assert found[("c10", edge)]["t2080"] == pytest.approx(rc * np.log(4), rel=0.01)
        assert found[("c10", edge)]["t50"] == pytest.approx(rc * np.log(2), rel=0.03)
    for load in loads[2:]:
        incident = load.zo / (load.zo + 20)
        tau = load.zo * load.capacitance
        expected = load.td + tau * np.log(2 * incident / (2 * incident - 0.5))
        assert found[(load.name, "rising")]["t50"] == pytest.approx(expected, rel=0.02)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def test_check_column_refuses_na():
    wave = Waveform(50.0, 0.0, time=[0.0, 1e-9], voltage=[Corners(0.0, None, 0.0),
                                                          Corners(1.0, None, 1.0)])
    table = ViTable([0.0, 1.0], [Corners(0.0, 0.0, 0.0), Corners(1e-3, 1e-3, 1e-3)])
    model = Model(name="gpio", model_type="3-state", c_comp=Corners(1e-12, 1e-12, 1e-12),
                  voltage_range=Corners(3.3, 3.0, 5.5), pulldown=table, pullup=table,
                  rising_waveforms=[wave], falling_waveforms=[wave])
    bench.check_column(model, "typ")
    bench.check_column(model, "max")
    with pytest.raises(bench.BenchError, match="rising waveform 1"):
        bench.check_column(model, "min")
    model.c_comp = Corners(1e-12, 1e-12, None)
    with pytest.raises(bench.BenchError, match="c_comp"):
        bench.check_column(model, "max")


def test_check_column_refuses_missing_waveforms():
    model = Model(name="gpio", model_type="3-state", c_comp=Corners(1e-12),
                  voltage_range=Corners(3.3))
    with pytest.raises(bench.BenchError, match="rising waveforms, falling waveforms"):
        bench.check_column(model, "typ")


@dataclass
class Played:
    time: np.ndarray
    die: np.ndarray
    pin: np.ndarray
    far: np.ndarray


def stand_in_solver(monkeypatch, delay):
    """A solver package whose playback is the reference ramp, late by delay."""
    package = types.ModuleType("handoffaudit.solver")
    loads = types.ModuleType("handoffaudit.solver.loads")
    simulate = types.ModuleType("handoffaudit.solver.simulate")
    for name in ("Resistor", "Capacitor", "Line"):
        setattr(loads, name, lambda *args, _name=name, **kwargs: (_name, args, kwargs))

    def play(model, edge, load, stop=None, step=1e-12):
        start, end = (0.0, 3.3) if edge == "rising" else (3.3, 0.0)
        time, voltage = ramp(start, end, begin=1 * NS + delay, stop=stop, points=801)
        return Played(time, voltage, voltage, voltage)

    simulate.play = play
    package.loads, package.simulate = loads, simulate
    for name, module in (("handoffaudit.solver", package), ("handoffaudit.solver.loads", loads),
                         ("handoffaudit.solver.simulate", simulate)):
        monkeypatch.setitem(sys.modules, name, module)


@pytest.mark.parametrize("delay, t50_error", [(0.0, 0.0), (0.075 * NS, 5.0)])
def test_bench_prints_worst(monkeypatch, tmp_path, capsys, delay, t50_error):
    stand_in_solver(monkeypatch, delay)
    outputs = write_outputs(tmp_path, reference_waves())
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(bench, "pad_model", lambda column: ("model", 0.0))
    monkeypatch.setattr(timing, "reference_departures", lambda paths, model, corner: [])
    monkeypatch.setattr(runner, "execute_all",
                        lambda runs, **kwargs: {runs[0].name: outputs})
    monkeypatch.setattr(bench.report, "REPORT", tmp_path / "report")
    bench.main()
    printed = capsys.readouterr()
    assert f"t50_error_pct = {t50_error:.4f}" in printed.out
    assert "t2080_error_pct = 0.0000" in printed.out
    assert (tmp_path / "timing.csv").read_text().count("\n") == 1 + len(timing.LOADS) * 4
    assert (tmp_path / "report" / "timing_typ.png").is_file()
    assert not [line for line in printed.err.splitlines() if "=" in line]


def test_bench_needs_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER|SIGNOFF_NETLIST|SIGNOFF_DIR"):
        bench.main()


def test_bench_exits_non_zero_without_model(tmp_path):
    root = Path(__file__).resolve().parents[1]
    environment = dict(os.environ, SIGNOFF_CORNER="typ", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "h"), SIGNOFF_NETLIST=str(tmp_path / "n"))
    result = subprocess.run([sys.executable, "-m", "benches.timing"], cwd=tmp_path,
                            env=dict(environment, PYTHONPATH=str(root)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stderr
    assert "timing bench:" in result.stderr and "handoffaudit_gpiov2.ibs" in result.stderr
    assert "_error_pct =" not in result.stdout


def test_bench_exits_non_zero_on_unknown_corner(tmp_path):
    root = Path(__file__).resolve().parents[1]
    environment = dict(os.environ, SIGNOFF_CORNER="nokit", SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_HEADER=str(tmp_path / "h"), SIGNOFF_NETLIST=str(tmp_path / "n"),
                       PYTHONPATH=str(root))
    result = subprocess.run([sys.executable, "-m", "benches.timing"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "nokit" in result.stderr


# -----------------------------------------------------------------------------
# Histograms
# -----------------------------------------------------------------------------

PNG = b"\x89PNG\r\n\x1a\n"


def test_timing_histogram(tmp_path):
    from handoffaudit import report
    rows = [Row(load.name, edge, quantity, 1.0, 1.0, error)
            for load, error in zip(timing.LOADS, (0.5, 1.5, 4.0, 6.0))
            for edge in timing.EDGES for quantity in timing.QUANTITIES]
    path = report.timing_histogram(rows, "typ", folder=tmp_path)
    assert path == tmp_path / "timing_typ.png"
    assert path.read_bytes().startswith(PNG)


def test_vi_histogram(tmp_path):
    from handoffaudit import report
    rows = [(table, 0.0, 0.0, 1e-3, 1e-3, error)
            for table in ("pulldown", "pullup") for error in (0.1, 0.7, 2.5)]
    path = report.vi_histogram(rows, "min", folder=tmp_path)
    assert path == tmp_path / "vi_min.png"
    assert path.read_bytes().startswith(PNG)


@pytest.mark.parametrize("rows, match", [
    ([], "no rows"),
    ([("pulldown", 0.0, 0.0, 1e-3, 1e-3, float("nan"))], "not finite"),
    ([("pulldown", 0.0, 0.0, 1e-3, 1e-3, "garbled")], "pulldown"),
    ([("pulldown", 0.0)], "no table and error"),
])
def test_vi_histogram_refuses(tmp_path, rows, match):
    from handoffaudit import report
    with pytest.raises(report.ReportError, match=match):
        report.vi_histogram(rows, "typ", folder=tmp_path)
    assert not list(tmp_path.iterdir())


def test_find_load():
    assert timing.find_load("t65") is timing.LOADS[3]
    with pytest.raises(TimingError, match="unknown load 'nokit'"):
        timing.find_load("nokit")


@pytest.mark.parametrize("table_end", [335.9e-9, 335.90004e-9, 100e-9])
def test_playback_stop_is_a_whole_step(table_end):
    load = timing.find_load("r33")
    stop = bench.playback_stop(load, table_end)
    assert stop >= max(load.window, table_end + timing.SETTLE_SPAN) - 1e-18
    assert abs(stop / bench.PLAY_STEP - round(stop / bench.PLAY_STEP)) < 1e-6
    assert stop - max(load.window, table_end + timing.SETTLE_SPAN) < bench.PLAY_STEP
