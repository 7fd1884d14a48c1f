# =============================================================================
# test_bench_fixture.py   Fixture replay bench figures and failures
# =============================================================================

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import fixture as bench
from benches.timing import BenchError
from handoffaudit.characterise import decks
from handoffaudit.characterise.build import BuildError, IBIS_PATH, MODEL_NAME, without_column
from handoffaudit.ibis import write_file
from handoffaudit.ibis.model import (Component, Corners, IbisFile, Model, Package, Pin,
                                     ViTable, Waveform)
from handoffaudit.kit.corners import Corner
from handoffaudit.solver.pad import SolverError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9

# Made-up linear driver, chosen so that every level prints exactly
VCC    = 3.3
R_DOWN = 30.0
R_UP   = 60.0
AXIS   = [-3.3, 0.0, 3.3, 6.6]

# Fixture levels: the driver high into 50 ohm to 0 V, and low into 50 ohm to Vcc
HIGH_GND = VCC * 50.0 / (R_UP + 50.0)            # 1.5 V
LOW_VCC  = VCC * R_DOWN / (R_DOWN + 50.0)        # 1.2375 V
LEVELS = {"gnd": (0.0, HIGH_GND), "vcc": (LOW_VCC, VCC)}

# Step of every table and bump of every made-up run, in table time
STEP  = (1.0 * NS, 1.001 * NS)
TABLE = [0.0, STEP[0], STEP[1], 10 * NS]
BUMP  = (4.5 * NS, 5.0 * NS, 5.5 * NS)

# Bump height of each run, V
HEIGHTS = {"rise_gnd": 0.006, "fall_gnd": 0.012, "rise_vcc": 0.012375, "fall_vcc": 0.0061875}


def corner(column):
    return Corner(column, "nokit", "tt", 25.0, 1.8, 1.8, VCC, VCC, VCC, VCC)


# -----------------------------------------------------------------------------
# Made-up model and runs
# -----------------------------------------------------------------------------

def table(slope, relative=False):
    return ViTable(list(AXIS), [Corners(*(slope * volts,) * 3) for volts in AXIS], relative)


def step_wave(fixture, edge):
    start, end = LEVELS[fixture] if edge == "rising" else LEVELS[fixture][::-1]
    level = 0.0 if fixture == "gnd" else VCC
    voltage = [start, start, end, end]
    return Waveform(50.0, level, time=list(TABLE), voltage=[Corners(v, v, v) for v in voltage],
                    v_fixture_min=level, v_fixture_max=level)


def made_up_model(exchanged=False):
    rising = [step_wave("gnd", "rising"), step_wave("vcc", "rising")]
    falling = [step_wave("gnd", "falling"), step_wave("vcc", "falling")]
    if exchanged:
        rising, falling = falling, rising
    return Model(name=MODEL_NAME, model_type="3-state", polarity="Non-Inverting",
                 enable="Active-Low", c_comp=Corners(0.0, 0.0, 0.0),
                 voltage_range=Corners(VCC, VCC, VCC),
                 pulldown=table(1 / R_DOWN), pullup=table(-1 / R_UP, relative=True),
                 rising_waveforms=rising, falling_waveforms=falling)


def write_model(root, model):
    zero = Corners(0.0, 0.0, 0.0)
    ibis = IbisFile(ibis_ver="5.1", file_name=IBIS_PATH.name, file_rev="0.1",
                    components=[Component("pad", "nokit", Package(zero, zero, zero),
                                          [Pin("PAD", "PAD", MODEL_NAME)])],
                    models=[model])
    path = Path(root) / IBIS_PATH
    path.parent.mkdir(parents=True, exist_ok=True)
    write_file(ibis, path)
    return path


def run_wave(name):
    """The table's step plus a triangular bump, on run time, to 100 ns."""
    edge = "rising" if name.startswith("rise") else "falling"
    start, end = LEVELS[name.split("_")[1]]
    if edge == "falling":
        start, end = end, start
    time = np.union1d(np.linspace(0.0, 100 * NS, 2001), np.array(STEP + BUMP))
    voltage = start + (end - start) * np.clip((time - STEP[0]) / (STEP[1] - STEP[0]), 0, 1)
    voltage += HEIGHTS[name] * np.interp(time, BUMP, [0.0, 1.0, 0.0])
    return time + decks.EDGE_MIDDLE, voltage


def write_runs(root, column="typ"):
    folder = Path(root) / "build" / "raw" / column
    folder.mkdir(parents=True, exist_ok=True)
    for name, *_ in decks.EDGES:
        time, voltage = run_wave(name)
        rows = zip(time.tolist(), voltage.tolist())
        lines = ["time_s,pad_v"] + [f"{t!r},{v!r}" for t, v in rows]
        (folder / f"vt_{name}.csv").write_text("\n".join(lines) + "\n")
    return folder


def errors_of(cases):
    return {case.name: case.error for case in cases}


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

def test_step_model_against_hand_values(tmp_path):
    """The replay is the table's step, so each case differs from its run by
    the bump alone: 100 h / swing, with the swing from the divider levels."""
    path = write_model(tmp_path, made_up_model())
    write_runs(tmp_path)
    stop, cases = bench.evaluate(corner("typ"), tmp_path / "build", path)
    assert stop == pytest.approx(10 * NS + 50 * NS, abs=1e-15)
    hand = {"rise_gnd": 100 * 0.006 / 1.5, "fall_gnd": 100 * 0.012 / 1.5,
            "rise_vcc": 100 * 0.012375 / (3.3 - 1.2375),
            "fall_vcc": 100 * 0.0061875 / (3.3 - 1.2375)}
    assert hand == pytest.approx({"rise_gnd": 0.4, "fall_gnd": 0.8, "rise_vcc": 0.6,
                                  "fall_vcc": 0.3})
    assert errors_of(cases) == pytest.approx(hand, rel=1e-6)
    assert all(case.at == pytest.approx(BUMP[1], abs=1e-15) for case in cases)
    assert [case.swing for case in cases] == pytest.approx([1.5, 1.5, 2.0625, 2.0625])
    assert bench.worst(cases).name == "fall_gnd"


def test_exchanged_edges_against_hand_values(tmp_path):
    """A rising replay of the falling tables starts one swing away from the
    rising run and ends one swing away on the other side, so a rising case
    gives 100% plus its bump and a falling case, whose bump points back
    toward the replay, exactly 100%."""
    path = write_model(tmp_path, made_up_model(exchanged=True))
    write_runs(tmp_path)
    _, cases = bench.evaluate(corner("typ"), tmp_path / "build", path)
    hand = {"rise_gnd": 100 + 100 * 0.006 / 1.5, "fall_gnd": 100.0,
            "rise_vcc": 100 + 100 * 0.012375 / 2.0625, "fall_vcc": 100.0}
    assert errors_of(cases) == pytest.approx(hand, rel=1e-6)
    assert bench.worst(cases).error == pytest.approx(100.6, rel=1e-6)


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def spec_limit():
    config = tomllib.loads((ROOT / "signoff" / "gpio.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "fixture_replay_error_pct"]
    assert len(rows) == 1
    return rows[0]["max"]


def ramp_run(stop):
    """A 2 V rising run on run time, settled long before stop."""
    time = np.linspace(0.0, stop + 20 * NS, 4001)
    voltage = 0.5 + 2.0 * np.clip((time - 1 * NS) / (2 * NS), 0.0, 1.0)
    return time, voltage


@pytest.mark.parametrize("share, past", [(1.001, True), (0.999, False)])
def test_case_error_at_the_limit(share, past):
    stop = 60 * NS
    run = ramp_run(stop)
    time = np.arange(60001) * 1e-12
    played = np.interp(time + decks.EDGE_MIDDLE, *run)
    played[2300] += share * 0.02
    error, at, swing = bench.case_error((time, played), run, stop, "test")
    assert swing == pytest.approx(2.0)
    assert error == pytest.approx(share, rel=1e-6)
    assert at == pytest.approx(2.3 * NS, abs=1e-15)
    assert (error > spec_limit()) is past


def test_case_error_sees_the_run_shifted():
    # A replay that leaves the 5 ps shift out differs by 5 ps of a 1 V/ns edge
    stop = 60 * NS
    run = ramp_run(stop)
    time = np.arange(60001) * 1e-12
    played = np.interp(time, *run)
    error, _, _ = bench.case_error((time, played), run, stop, "test")
    assert error == pytest.approx(100 * 5e-12 * 1e9 / 2.0, rel=1e-6)


def test_run_short_of_the_window():
    stop = 60 * NS
    time, voltage = ramp_run(stop)
    keep = time < 50 * NS
    grid = np.arange(60001) * 1e-12
    with pytest.raises(BenchError, match="short of the window"):
        bench.case_error((grid, np.interp(grid, time, voltage)),
                         (time[keep], voltage[keep]), stop, "test")


def test_run_settling_after_the_window():
    stop = 60 * NS
    time = np.linspace(0.0, 200 * NS, 2001)
    voltage = np.clip(time / (100 * NS), 0.0, 1.0)
    grid = np.arange(60001) * 1e-12
    with pytest.raises(BenchError, match="settles at"):
        bench.case_error((grid, np.interp(grid, time, voltage)), (time, voltage), stop, "test")


def case(name, error):
    return bench.Case(name, "rising", "gnd", 0.0, 1.0, error, 0.0)


@pytest.mark.parametrize("errors, name", [((0.4, 0.9), "second"), ((0.9, 0.4), "first")])
def test_worst_in_either_order(errors, name):
    cases = [case("first", errors[0]), case("second", errors[1])]
    assert bench.worst(cases).name == name
    assert bench.worst(cases).error == 0.9


def test_worst_of_nothing():
    with pytest.raises(BenchError, match="no fixture cases"):
        bench.worst([])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A made-up build in tmp_path, which is the working folder."""
    write_model(tmp_path, made_up_model())
    write_runs(tmp_path)
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setattr(bench.kit_corners, "load", corner)
    return tmp_path


def failed(capsys):
    assert bench.command() == 1
    printed = capsys.readouterr()
    assert "fixture_replay_error_pct" not in printed.out
    assert "fixture bench:" in printed.err
    return printed.err


def test_bench_prints_the_worst(project, capsys):
    assert bench.command() == 0
    printed = capsys.readouterr()
    assert printed.out.splitlines() == ["fixture_replay_error_pct = 0.8000"]
    assert not [line for line in printed.err.splitlines() if "=" in line]
    assert len((project / "work" / "fixture.csv").read_text().splitlines()) == 5


def test_missing_raw_file(project, capsys):
    (project / "build" / "raw" / "typ" / "vt_fall_vcc.csv").unlink()
    assert "missing raw table" in failed(capsys)


def test_garbled_raw_line(project, capsys):
    path = project / "build" / "raw" / "typ" / "vt_rise_vcc.csv"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(",", ",1.2x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "unparsed row" in failed(capsys)


def test_raw_sample_not_finite(project, capsys):
    path = project / "build" / "raw" / "typ" / "vt_rise_gnd.csv"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split(",")[0] + ",nan"
    path.write_text("\n".join(lines) + "\n")
    assert "not finite" in failed(capsys)


def test_na_column(project, monkeypatch, capsys):
    write_model(project, without_column(made_up_model(), "min"))
    write_runs(project, "min")
    monkeypatch.setenv("SIGNOFF_CORNER", "min")
    assert "the min column is NA" in failed(capsys)


def test_play_that_raises(project, monkeypatch, capsys):
    def play(*args, **kwargs):
        raise SolverError("step to 1 ns did not converge")

    monkeypatch.setattr(bench.simulate, "play", play)
    assert "did not converge" in failed(capsys)


def test_bench_needs_its_environment(project, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert "SIGNOFF_DIR is not set" in failed(capsys)


def test_bench_exits_non_zero_without_model(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="typ", SIGNOFF_DIR=str(tmp_path),
                       PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "benches.fixture"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stderr
    assert "fixture bench:" in result.stderr and IBIS_PATH.name in result.stderr
    assert "fixture_replay_error_pct" not in result.stdout


def test_missing_raw_file_is_a_build_error(tmp_path):
    path = write_model(tmp_path, made_up_model())
    with pytest.raises(BuildError, match="missing raw table"):
        bench.evaluate(corner("typ"), tmp_path / "build", path)


# -----------------------------------------------------------------------------
# Signoff configuration
# -----------------------------------------------------------------------------

def test_signoff_entries():
    config = tomllib.loads((ROOT / "signoff" / "gpio.toml").read_text())
    benches = {entry["name"]: entry for entry in config["bench"]}
    assert benches["fixture"]["command"] == "python3 -m benches.fixture"
    assert "cell" not in benches["fixture"]
    rows = {row["name"]: row for row in config["spec"]}
    row = rows["fixture_replay_error_pct"]
    assert (row["figure"], row["max"], row["unit"]) == ("fixture.fixture_replay_error_pct", 1, "%")
    faults = {entry["name"]: entry for entry in config["fault"]}
    assert faults["rise_fall_exchanged"] == {
        "name": "rise_fall_exchanged", "patch": "tests/faults/rise_fall_exchanged.patch",
        "build": "python3 -m handoffaudit build --columns=",
        "fails": "spec:fixture_replay_error_pct"}
