# =============================================================================
# test_bench_solver.py   Solver bench figures and glue
# =============================================================================

import sys
import types
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from benches import solver as bench
from benches.timing import BenchError
from handoffaudit.characterise import timing
from handoffaudit.characterise.timing import TimingError
from handoffaudit.kit.corners import Corner
from handoffaudit.spice import runner

NS = 1e-9
PS = 1e-12
CORNER = Corner("typ", "nokit", "tt", 25.0, 1.8, 1.8, 3.3, 3.3, 3.3, 3.3)


def ramp(start, end, begin=1 * NS, length=1 * NS, stop=100 * NS, points=2001):
    time = np.union1d(np.linspace(0.0, stop, points), [begin, begin + length])
    share = np.clip((time - begin) / length, 0.0, 1.0)
    return time, start + share * (end - start)


@dataclass
class Solved:
    time: np.ndarray
    die: np.ndarray
    pin: np.ndarray
    far: np.ndarray


# -----------------------------------------------------------------------------
# Wave error
# -----------------------------------------------------------------------------

def test_wave_error_of_equal_waves():
    time, voltage = ramp(0.0, 3.3)
    assert bench.wave_error_pct(time, voltage, time, voltage, 3.3) == 0.0


@pytest.mark.parametrize("offset", [0.033, -0.033])
def test_wave_error_of_an_offset_sample(offset):
    time, voltage = ramp(0.0, 3.3)
    other = voltage.copy()
    other[1500] += offset
    assert bench.wave_error_pct(time, other, time, voltage, 3.3) == pytest.approx(1.0)
    assert bench.wave_error_pct(time, voltage, time, other, 3.3) == pytest.approx(1.0)


def test_wave_error_sees_a_sample_of_either_grid():
    # the reference holds a spike at a time that the other grid lacks
    time = np.linspace(0.0, 100 * NS, 101)
    voltage = np.clip(time / NS - 1, 0.0, 1.0)
    fine_time = np.union1d(time, [50.5 * NS])
    fine = np.clip(fine_time / NS - 1, 0.0, 1.0)
    fine[np.searchsorted(fine_time, 50.5 * NS)] += 0.02
    assert bench.wave_error_pct(time, voltage, fine_time, fine, 1.0) == pytest.approx(2.0)
    assert bench.wave_error_pct(fine_time, fine, time, voltage, 1.0) == pytest.approx(2.0)


def test_wave_error_of_a_shift():
    # 1 V in 1 ns, shifted by 2 ps: 2 mV at every sample of the edge
    time, voltage = ramp(0.0, 1.0)
    late_time, late = ramp(0.0, 1.0, begin=1 * NS + 2 * PS)
    error = bench.wave_error_pct(late_time, late, time, voltage, 1.0)
    assert error == pytest.approx(0.2, rel=1e-6)


def test_wave_error_windows_must_agree():
    time, voltage = ramp(0.0, 1.0)
    short_time, short = ramp(0.0, 1.0, stop=90 * NS)
    with pytest.raises(BenchError, match="windows differ"):
        bench.wave_error_pct(short_time, short, time, voltage, 1.0)
    with pytest.raises(BenchError, match="windows differ"):
        bench.wave_error_pct(time, voltage, short_time, short, 1.0)


def test_wave_error_needs_a_swing():
    time, voltage = ramp(0.0, 1.0)
    with pytest.raises(BenchError, match="swing"):
        bench.wave_error_pct(time, voltage, time, voltage, 0.0)


def test_wave_error_garbled():
    time, voltage = ramp(0.0, 1.0)
    broken = voltage.copy()
    broken[3] = np.nan
    with pytest.raises(TimingError, match="not finite"):
        bench.wave_error_pct(time, broken, time, voltage, 1.0)


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("start, end", [(0.0, 3.3), (3.3, 0.0)])
@pytest.mark.parametrize("shift", [1.5 * PS, -1.5 * PS])
def test_compare_run(start, end, shift):
    time, voltage = ramp(start, end, begin=2 * NS, stop=80 * NS)
    late_time, late = ramp(start, end, begin=2 * NS + shift, stop=80 * NS)
    solved = Solved(late_time, late, late, late)
    wave, t50 = bench.compare_run(solved, (time, voltage, voltage), "test")
    assert t50 == pytest.approx(1.5, rel=1e-6)
    assert wave == pytest.approx(100 * 1.5 * PS / NS, rel=1e-6)


def test_compare_run_takes_the_worse_node():
    time, voltage = ramp(0.0, 1.0, stop=80 * NS)
    pin = voltage.copy()
    pin[10] += 0.004
    far = voltage.copy()
    far[20] += 0.007
    wave, _ = bench.compare_run(Solved(time, voltage, pin, voltage), (time, voltage, far), "t")
    assert wave == pytest.approx(0.7)
    wave, _ = bench.compare_run(Solved(time, voltage, voltage, far), (time, pin, voltage), "t")
    assert wave == pytest.approx(0.7)


def test_compare_run_unsettled_reference():
    time, voltage = ramp(0.0, 1.0, begin=60 * NS, length=30 * NS, stop=80 * NS)
    solved = Solved(time, voltage, voltage, voltage)
    with pytest.raises(TimingError, match="not settled"):
        bench.compare_run(solved, (time, voltage, voltage), "test")


@pytest.mark.parametrize("rows, expected", [
    ([("c10", "rising", 0.2, 1.5), ("t50", "falling", 0.6, 0.4)], (0.6, 1.5)),
    ([("t50", "falling", 0.6, 0.4), ("c10", "rising", 0.2, 1.5)], (0.6, 1.5)),
])
def test_worst_of_rows(rows, expected):
    assert bench.worst(rows) == expected


def test_worst_of_no_rows():
    with pytest.raises(BenchError, match="no solver rows"):
        bench.worst([])


# -----------------------------------------------------------------------------
# Bench with a stand-in solver
# -----------------------------------------------------------------------------

def stand_in(monkeypatch, shift):
    """Solver modules whose playback is a ramp and whose deck names its edge."""
    package = types.ModuleType("handoffaudit.solver")
    loads = types.ModuleType("handoffaudit.solver.loads")
    simulate = types.ModuleType("handoffaudit.solver.simulate")
    deck = types.ModuleType("handoffaudit.solver.deck")
    for name in ("Resistor", "Capacitor", "Line"):
        setattr(loads, name, lambda *args, _name=name, **kwargs: (_name, args, kwargs))

    def levels(edge):
        return (0.0, 3.3) if edge == "rising" else (3.3, 0.0)

    def play(model, edge, load, stop=None, step=1e-12):
        time, voltage = ramp(*levels(edge), begin=1 * NS + shift, stop=stop)
        return Solved(time, voltage, voltage, voltage)

    def behavioural_deck(model, edge, load, stop, step=1e-12):
        return f"* {edge} {stop!r}\n"

    def read_play(path):
        data = np.loadtxt(path)
        return data[:, 0], data[:, 1], data[:, 2]

    simulate.play = play
    deck.behavioural_deck, deck.read_play = behavioural_deck, read_play
    package.loads, package.simulate, package.deck = loads, simulate, deck
    for name, module in (("handoffaudit.solver", package), ("handoffaudit.solver.loads", loads),
                         ("handoffaudit.solver.simulate", simulate),
                         ("handoffaudit.solver.deck", deck)):
        monkeypatch.setitem(sys.modules, name, module)

    def execute_all(runs, **kwargs):
        found = {}
        for run in runs:
            edge, stop = run.deck.split()[1:3]
            time, voltage = ramp(*levels(edge), stop=float(stop))
            Path(run.folder).mkdir(parents=True, exist_ok=True)
            path = Path(run.folder) / bench.PLAY_FILE
            np.savetxt(path, np.column_stack([time, voltage, voltage]))
            found[run.name] = {bench.PLAY_FILE: path}
        return found

    monkeypatch.setattr(runner, "execute_all", execute_all)


@pytest.mark.parametrize("shift, wave, t50", [(0.0, 0.0, 0.0), (2 * PS, 0.2, 2.0)])
def test_bench_prints_worst(monkeypatch, tmp_path, capsys, shift, wave, t50):
    stand_in(monkeypatch, shift)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "pad_model", lambda column: ("model", 0.0))
    bench.main()
    printed = capsys.readouterr()
    assert f"solver_wave_error_pct = {wave:.5f}" in printed.out
    assert f"solver_t50_error_ps = {t50:.4f}" in printed.out
    rows = (tmp_path / "solver.csv").read_text().splitlines()
    assert len(rows) == 1 + 2 * len(timing.LOADS)
    assert not [line for line in printed.err.splitlines() if "=" in line]


def test_behavioural_runs_use_the_playback_window(monkeypatch, tmp_path):
    stand_in(monkeypatch, 0.0)
    runs = bench.behavioural_runs("model", 500 * NS, CORNER, tmp_path)
    assert len(runs) == 2 * len(timing.LOADS)
    for (name, edge), run in runs.items():
        assert run.deck == f"* {edge} {500 * NS + timing.SETTLE_SPAN!r}\n"
        assert run.outputs == [bench.PLAY_FILE]


def test_bench_needs_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        bench.main()
