# =============================================================================
# test_reference_build.py   Checks on the reference build of make
# =============================================================================

import csv
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from ecdtools import ibis as peer

from handoffaudit.characterise import build, decks, study, vi, vt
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


def test_source_names_the_extracted_netlist():
    source = " ".join(read_file(IBIS).source.split())
    assert "extracted with Magic from the sky130 kit layout" in source
    assert "kit netlist" not in source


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


@pytest.mark.parametrize("column", COLUMNS)
def test_waveform_tables_keep_their_runs_crossings(column):
    model = built_model()
    raw = build.load_waves(column, ROOT / "build")
    tables = model.rising_waveforms + model.falling_waveforms
    assert len(tables) == len(decks.EDGES)
    for wave, (name, edge, fixture) in zip(tables, sorted(
            decks.EDGES, key=lambda entry: entry[1] != "rising")):
        assert wave.v_fixture == pytest.approx(0.0 if fixture == "gnd" else
                                               corners.load("typ").vcc)
        voltage = [value for value in wave.column(column)]
        errors = vt.check_crossings(wave.time, voltage, *vt.aligned_run(*raw[name]),
                                    what=f"{column} {name}")
        assert max(abs(error) for error in errors) <= vt.CROSSING_BOUND


# -----------------------------------------------------------------------------
# C_comp against a second simulation
# -----------------------------------------------------------------------------

def test_ccomp_against_ramp():
    # the ramp of the same DC run, as netcheck reports it in make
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
# DC deck
# -----------------------------------------------------------------------------

ALTER = re.compile(r"^alter (?:(E\w+) gain|(V\w+) dc|(R\w+)) = (\S+)$")
ANALYSIS = re.compile(r"^(dc|ac|tran) ")


def analyses(text):
    """Each analysis of a deck's control block with its output and the alters before it."""
    control = text.split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0].splitlines()
    values, found = {}, []
    for line in control:
        if line.startswith("alter "):
            match = ALTER.match(line)
            assert match, f"alter of other than a VCVS gain, dc value or resistor: {line}"
            values[next(name for name in match.groups()[:3] if name)] = float(match.group(4))
        elif ANALYSIS.match(line):
            found.append([line.split()[0], None, dict(values)])
        elif line.startswith("wrdata "):
            assert found and found[-1][1] is None, f"{line} follows no analysis"
            found[-1][1] = line.split()[1]
    return found


@pytest.mark.parametrize("column", COLUMNS)
def test_dc_deck_order(column):
    corner = corners.load(column)
    found = analyses(decks.dc_deck(corner, "* header"))
    sweeps = [f"vi_{state}_{segment}.txt" for state in ("low", "high", "off")
              for segment in ("coarse_down", "coarse_up", "knee_gnd", "knee_power")]
    assert [(kind, name) for kind, name, _ in found] == (
        [("tran", name) for name in sweeps] + [("ac", "ccomp.txt")] * decks.CCOMP_POINTS
        + [("tran", "ccomp_ramp.txt"), ("tran", "out_ramp.txt"), ("tran", "oe_n_ramp.txt")])
    assert decks.dc_outputs(corner) == sweeps + ["ccomp.txt", "ccomp_ramp.txt", "out_ramp.txt",
                                                 "oe_n_ramp.txt"]

    # RPAD closed up to the pin ramps, and each ramp's own gain alone
    ramps = {"ccomp_ramp.txt": ("EPAD", corner.vcc), "out_ramp.txt": ("EOUT", corner.vccd),
             "oe_n_ramp.txt": ("EOE_N", corner.vccd)}
    for kind, name, values in found:
        closed = name not in ("out_ramp.txt", "oe_n_ramp.txt")
        assert values.get("RPAD") == (study.R_CLOSED if closed else study.R_OPEN), name
        gains = {key: value for key, value in values.items() if key.startswith("E")}
        wanted = {key: 0.0 for key in ("EPAD", "EOUT", "EOE_N", "ESWEEP") if key in gains}
        if name in ramps:
            wanted[ramps[name][0]] = pytest.approx(ramps[name][1])
        if name in sweeps:
            wanted["ESWEEP"] = pytest.approx(decks.RAMP_RATE if "_up" in name or "power" in name
                                             else -decks.RAMP_RATE)
        assert gains == wanted, name

    # each V-I ramp starts at its segment's first voltage
    starts = {f"vi_{state}_{segment}.txt": start for state in ("low", "high", "off")
              for segment, start, *_ in decks.sweep_segments(corner.vcc)}
    for kind, name, values in found:
        if name in starts:
            assert values["VPAD"] == pytest.approx(starts[name]), name

    # C_comp points and ramp with the driver off and the input buffer disabled
    for kind, name, values in found:
        if name in ("ccomp.txt", "ccomp_ramp.txt"):
            assert values["VOUT_LEVEL"] == 0 and values["VOE_N"] == pytest.approx(corner.vccd)
            assert values["VINP_DIS"] == pytest.approx(corner.vccd)
    assert found[-3][2]["VPAD"] == 0
    assert [values["VPAD"] for _, name, values in found if name == "ccomp.txt"] == \
        pytest.approx(decks.ccomp_biases(corner.vcc))


def test_dc_deck_alters_no_pwl_source():
    text = decks.dc_deck(corners.load("typ"), "* header")
    pwl = {line.split()[0] for line in text.splitlines()
           if "pwl(" in line.lower() and not line.startswith("*")}
    assert pwl == {"VUNIT", "VSWEEP"}
    altered = {line.split()[1] for line in text.splitlines() if line.startswith("alter ")}
    assert altered and not altered & pwl
    assert altered == {"RPAD", "VOUT_LEVEL", "VOE_N", "VINP_DIS", "VPAD", "EPAD", "EOUT",
                       "EOE_N", "ESWEEP"}


def test_dc_deck_order_check_sees_a_pwl_alter():
    planted = decks.dc_deck(corners.load("typ"), "* header").replace(
        "alter EPAD gain = 3.3", "alter VUNIT pwl = [ 0 0 2e-08 3.3 ]")
    with pytest.raises(AssertionError, match="alter of other than"):
        analyses(planted)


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
