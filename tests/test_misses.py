# =============================================================================
# test_misses.py   Missed accuracy columns in the reference build
# =============================================================================

from pathlib import Path

import numpy as np
import pytest
from ecdtools import ibis as peer

from handoffaudit.characterise import build, decks, vi
from handoffaudit.ibis import read_file, write_file
from handoffaudit.ibis.model import COLUMNS
from handoffaudit.kit import corners as kit_corners
from handoffaudit.pending import Miss, load_misses

ROOT = Path(__file__).resolve().parents[1]

# Synthetic raw tables whose three columns all differ
DRIVE = {"typ": 0.061, "min": 0.043, "max": 0.094}
LEAK = {"typ": 1.3e-4, "min": 2.1e-4, "max": 0.7e-4}
TAU = {"typ": 1.1e-9, "min": 1.7e-9, "max": 0.8e-9}
SWEEP_STEP = 0.25
WAVE_STOP = 40e-9
WAVE_POINTS = 400

# Min, typ, max order differs from the columns' own: max holds the least
CAPACITANCE = {"typ": 1.25e-12, "min": 1.40e-12, "max": 1.10e-12}

MIN_MISS = Miss("min", "kit_median_error_pct", 12.5,
                "rise_transition median against the kit's table at ss")
MAX_MISS = Miss("max", "kit_median_error_pct", 14.2,
                "rise_transition median against the kit's table at ff")
TYP_MISS = Miss("typ", "t50_error_pct", 6.3, "50% delay into 10 pF at tt")


# -----------------------------------------------------------------------------
# Synthetic raw tables
# -----------------------------------------------------------------------------

def edge(time, start, stop, tau):
    shifted = np.maximum(time - decks.EDGE_MIDDLE, 0.0)
    return start + (stop - start) * np.tanh(shifted / tau)


def write_raw(build_folder, capacitance=CAPACITANCE):
    for column in COLUMNS:
        vcc = kit_corners.load(column).vcc
        folder = build_folder / "raw" / column
        folder.mkdir(parents=True)
        voltage = np.arange(decks.SWEEP_LOW, decks.SWEEP_HIGH + SWEEP_STEP / 2, SWEEP_STEP)
        off = LEAK[column] * voltage
        currents = {"off": off,
                    "low": off + DRIVE[column] * np.tanh(voltage / 1.2),
                    "high": off - DRIVE[column] * np.tanh((vcc - voltage) / 1.2)}
        for state, current in currents.items():
            build.write_csv(folder / f"vi_{state}.csv", ("pin_v", "current_a"),
                            zip(voltage, current))
        biases = decks.ccomp_biases(vcc)
        build.write_csv(folder / "ccomp.csv", ("bias_v", "capacitance_f"),
                        [(bias, capacitance[column]) for bias in biases])
        time = np.linspace(0.0, WAVE_STOP, WAVE_POINTS)
        levels = {"rise_gnd": (0.0, 0.9 * vcc), "fall_gnd": (0.9 * vcc, 0.0),
                  "rise_vcc": (0.1 * vcc, vcc), "fall_vcc": (vcc, 0.1 * vcc)}
        for name, (start, stop) in levels.items():
            build.write_csv(folder / f"vt_{name}.csv", ("time_s", "pad_v"),
                            zip(time, edge(time, start, stop, TAU[column])))


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    write_raw(folder)
    return folder


def written(raw, tmp_path, misses):
    ibis = build.assemble(build=raw, misses=misses)
    path = write_file(ibis, tmp_path / "gpio.ibs")
    return read_file(path), path


def same(values, expected):
    """NA in the same places, and the numbers equal as written."""
    return [value is None for value in values] == [value is None for value in expected] \
        and all(value == pytest.approx(wanted, rel=1e-9, abs=0)
                for value, wanted in zip(values, expected) if wanted is not None)


def every_value(model, column):
    """(place, value) of every value of one column of a model."""
    values = [(name, getattr(model, name).column(column))
              for name in ("c_comp", "voltage_range", "temperature_range")]
    for name in vi.TABLES:
        values += [(f"[{name}] {volts}", current)
                   for volts, current in zip(getattr(model, name).voltage,
                                             getattr(model, name).column(column))]
    for name in ("dv_dt_r", "dv_dt_f"):
        values.append((f"[Ramp] {name}", getattr(model.ramp, name).column(column)))
    for group in ("rising_waveforms", "falling_waveforms"):
        for index, wave in enumerate(getattr(model, group)):
            values.append((f"{group} {index} fixture",
                           {"typ": wave.v_fixture, "min": wave.v_fixture_min,
                            "max": wave.v_fixture_max}[column]))
            values += [(f"{group} {index} {seconds}", volts)
                       for seconds, volts in zip(wave.time, wave.column(column))]
    return values


# -----------------------------------------------------------------------------
# No miss
# -----------------------------------------------------------------------------

def test_no_miss_writes_every_column(raw, tmp_path):
    ibis, _ = written(raw, tmp_path, [])
    model = ibis.model(build.MODEL_NAME)
    assert ibis.components[0].pins[0].model == build.MODEL_NAME
    for column in COLUMNS:
        assert all(value is not None for _, value in every_value(model, column)), column
    assert "NA" not in (ibis.notes or "")


def test_committed_misses_file_reads():
    assert load_misses(ROOT / build.MISSES) == []


def test_ccomp_columns_from_raw(raw, tmp_path):
    ibis, _ = written(raw, tmp_path, [])
    assert same(ibis.model(build.MODEL_NAME).c_comp.values(),
                (CAPACITANCE["typ"], CAPACITANCE["max"], CAPACITANCE["min"]))


# -----------------------------------------------------------------------------
# One path each: Min miss, Max miss, Typ miss
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("miss", [MIN_MISS, MAX_MISS], ids=["min", "max"])
def test_min_or_max_miss_is_na_everywhere(raw, tmp_path, miss):
    whole, _ = written(raw, tmp_path, [])
    ibis, path = written(raw, tmp_path, [miss])
    model = ibis.model(build.MODEL_NAME)
    kept = [column for column in COLUMNS if column != miss.column]

    assert ibis.components[0].pins[0].model == build.MODEL_NAME
    present = [place for place, value in every_value(model, miss.column) if value is not None]
    assert present == []
    # C_comp of a kept column may change, because its least and greatest
    # are now taken over two corners
    reference = whole.model(build.MODEL_NAME)
    for column in kept:
        assert every_value(model, column)[1:] == every_value(reference, column)[1:], column

    notes = " ".join(ibis.notes.split())
    assert f"The {miss.column} column of model {build.MODEL_NAME} is NA" in notes
    assert f"{miss.row} with an error of {miss.error:g} ({miss.reason})" in notes
    assert peer.load_file(str(path), transform=True).get_model_by_name(build.MODEL_NAME)


def test_typ_miss_leaves_model_out(raw, tmp_path):
    ibis, _ = written(raw, tmp_path, [TYP_MISS])
    assert ibis.models == []
    assert [(pin.name, pin.model) for pin in ibis.components[0].pins] == \
        [(build.PIN_NAME, "NC")]
    notes = " ".join(ibis.notes.split())
    assert f"Model {build.MODEL_NAME} is left out and pin {build.PIN_NAME} is NC" in notes
    assert f"{TYP_MISS.row} with an error of {TYP_MISS.error:g}" in notes


def test_typ_and_max_miss_leave_model_out(raw, tmp_path):
    ibis, _ = written(raw, tmp_path, [MAX_MISS, TYP_MISS])
    assert ibis.models == []
    notes = " ".join(ibis.notes.split())
    assert "left out" in notes and "The max column" in notes


# -----------------------------------------------------------------------------
# C_comp with a missed column
# -----------------------------------------------------------------------------

def test_max_miss_takes_ccomp_from_the_other_corners(raw, tmp_path):
    # The max corner holds the least capacitance. With it missed, min is the
    # least of typ and min, and max is NA.
    ibis, _ = written(raw, tmp_path, [MAX_MISS])
    assert same(ibis.model(build.MODEL_NAME).c_comp.values(),
                (CAPACITANCE["typ"], CAPACITANCE["typ"], None))


def test_min_miss_takes_ccomp_from_the_other_corners(raw, tmp_path):
    ibis, _ = written(raw, tmp_path, [MIN_MISS])
    assert same(ibis.model(build.MODEL_NAME).c_comp.values(),
                (CAPACITANCE["typ"], None, CAPACITANCE["typ"]))


# -----------------------------------------------------------------------------
# Notes and garbled input
# -----------------------------------------------------------------------------

def test_keyword_in_reason_never_opens_a_notes_line(raw, tmp_path):
    reasons = [" ".join(["word"] * count + ["[Ramp]", "dt", "is", "long"])
               for count in range(1, 30)]
    misses = [Miss("max", f"row_{index}", 1.0, reason) for index, reason in enumerate(reasons)]
    ibis, _ = written(raw, tmp_path, misses)
    lines = ibis.notes.split("\n")
    assert all(not line.lstrip().startswith("[") for line in lines)
    assert max(len(line) for line in lines) <= build.NOTE_WIDTH


def test_garbled_misses_file_fails(raw, tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text('[[miss]]\ncolumn = "nokit"\nrow = "vi_error_pct"\nerror = 3.1\n'
                    'reason = "three words here"\n')
    with pytest.raises(build.BuildError, match="nokit"):
        build.assemble(build=raw, misses=path)


def test_missing_misses_file_fails(raw, tmp_path):
    with pytest.raises(build.BuildError, match="misses.toml"):
        build.assemble(build=raw, misses=tmp_path / "misses.toml")


def test_typ_column_cannot_be_na(raw):
    model = build.assemble(build=raw, misses=[]).models[0]
    with pytest.raises(build.BuildError, match="typ"):
        build.without_column(model, "typ")
