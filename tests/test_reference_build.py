# =============================================================================
# test_reference_build.py   Checks on the reference build of make
# =============================================================================

import csv
import subprocess
from pathlib import Path

import numpy as np
import pytest
from ecdtools import ibis as peer

from handoffaudit.characterise import build, decks, vi
from handoffaudit.ibis import read, read_file, write
from handoffaudit.ibis.model import COLUMNS
from handoffaudit.kit import corners
from handoffaudit.pending import load_misses

ROOT = Path(__file__).resolve().parents[1]
RAW = ROOT / "build" / "raw"
IBIS = ROOT / build.IBIS_PATH
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def built_model():
    if not IBIS.is_file():
        pytest.fail(f"{IBIS} is missing; run make first")
    return read_file(IBIS).model(build.MODEL_NAME)


# -----------------------------------------------------------------------------
# Raw tables
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("column", COLUMNS)
def test_tables_sum_to_sweeps(column):
    sweeps, _ = build.load_column(column, ROOT / "build")
    vcc = corners.load(column).vcc
    voltage, tables = vi.split(sweeps["low"], sweeps["high"], sweeps["off"], vcc)
    clamps = tables["gnd_clamp"] + tables["power_clamp"]
    assert np.allclose(clamps, sweeps["off"].current, rtol=0, atol=1e-15)
    assert np.allclose(tables["pulldown"] + clamps, sweeps["low"].current, rtol=0, atol=1e-15)
    assert np.allclose(tables["pullup"] + clamps, sweeps["high"].current, rtol=0, atol=1e-15)


@pytest.mark.parametrize("column", COLUMNS)
def test_sweep_covers_axis(column):
    sweeps, _ = build.load_column(column, ROOT / "build")
    for state in decks.STATES:
        assert sweeps[state].voltage[0] == pytest.approx(decks.SWEEP_LOW)
        assert sweeps[state].voltage[-1] == pytest.approx(decks.SWEEP_HIGH)


# -----------------------------------------------------------------------------
# Written file
# -----------------------------------------------------------------------------

def test_round_trip():
    text = IBIS.read_text()
    first = read(text, name=str(IBIS))
    again = write(first)
    assert read(again) == first
    assert write(read(again)) == again


def test_rows_and_magnitude_order():
    model = built_model()
    for name in vi.TABLES:
        table = getattr(model, name)
        assert 2 <= len(table.voltage) <= vi.MAX_ROWS
        assert table.voltage[0] == pytest.approx(vi.TABLE_LOW)
        assert table.voltage[-1] == pytest.approx(vi.TABLE_HIGH)
    assert model.c_comp.min <= model.c_comp.typ <= model.c_comp.max


def test_ccomp_columns_follow_the_corners():
    model = built_model()
    missed = {miss.column for miss in load_misses(ROOT / build.MISSES)}
    own = {column: build.load_column(column, ROOT / "build")[1] for column in COLUMNS
           if column == "typ" or column not in missed}
    expected = (own["typ"], None if "min" in missed else min(own.values()),
                None if "max" in missed else max(own.values()))
    assert [value is None for value in model.c_comp.values()] == \
        [value is None for value in expected]
    for value, wanted in zip(model.c_comp.values(), expected):
        if wanted is not None:
            assert value == pytest.approx(wanted, rel=1e-6, abs=0)


def test_peer_parser_reads_same_numbers():
    model = built_model()
    other = {entry.name: entry for entry in peer.load_file(str(IBIS), transform=True).models}
    theirs = other[build.MODEL_NAME]
    for name in vi.TABLES:
        ours = getattr(model, name)
        rows = getattr(theirs, name)
        assert len(rows) == len(ours.voltage), name
        for row, volts, currents in zip(rows, ours.voltage, ours.current):
            assert float(row[0]) == volts
            assert [float(value) for value in row[1:]] == list(currents.values())
    c_comp = theirs.c_comp
    assert [float(c_comp.typical), float(c_comp.minimum), float(c_comp.maximum)] == \
        list(model.c_comp.values())


# -----------------------------------------------------------------------------
# C_comp against a second simulation
# -----------------------------------------------------------------------------

def test_ccomp_against_ramp():
    # the ramp of the same extracted netlist, which netcheck runs in make
    path = ROOT / "build" / "netcheck" / "netcheck.csv"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle)
                if row["corner"] == "typ" and row["item"] == "C_comp full, ramp"]
    assert len(rows) == 1, f"{path} holds {len(rows)} typ ramp rows"
    ramp = float(rows[0]["value_pf"]) * 1e-12

    _, small_signal = build.load_column("typ", ROOT / "build")
    assert small_signal == pytest.approx(ramp, rel=0.05, abs=0)


# -----------------------------------------------------------------------------
# Planted faults
# -----------------------------------------------------------------------------

def test_faults_present():
    assert {path.stem for path in FAULTS} >= {"pullup_vs_pin", "pulldown_min_max",
                                              "pulldown_length"}


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_patch_applies(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# -----------------------------------------------------------------------------
# Run order
# -----------------------------------------------------------------------------

def test_longest_runs_go_first():
    from types import SimpleNamespace
    names = ["typ/dc", "typ/vt_rising", "max/vt_falling", "nokit/dc", "max/dc", "min/dc"]
    ordered = [run.name for run in build.longest_first(
        [SimpleNamespace(name=name) for name in names])]
    assert ordered == ["max/dc", "min/dc", "typ/dc", "max/vt_falling", "typ/vt_rising",
                       "nokit/dc"]
    assert [run.name for run in build.longest_first(
        [SimpleNamespace(name=name) for name in reversed(names)])][:3] == \
        ["max/dc", "min/dc", "typ/dc"]
