# =============================================================================
# test_faults_timing.py   Planted faults of the timing bench
# =============================================================================

import importlib.util
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from handoffaudit.ibis import read
from handoffaudit.ibis.model import (Component, Corners, IbisFile, Model, Package, Pin,
                                     ViTable, Waveform)

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ("rise_fall_exchanged", "ccomp_1000")
TARGETS = ("handoffaudit/ibis/writer.py", "handoffaudit/characterise/build.py")


def patch_path(name):
    return ROOT / "tests" / "faults" / f"{name}.patch"


def copy_targets(folder):
    for target in TARGETS:
        (folder / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / target, folder / target)


def apply(name, folder, dry_run):
    command = ["patch", "-p1", "--force", "-i", str(patch_path(name))]
    if dry_run:
        command.insert(2, "--dry-run")
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


@pytest.mark.parametrize("name", FAULTS)
def test_patch_says_it_is_deliberate(name):
    first = patch_path(name).read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


@pytest.mark.parametrize("name", FAULTS)
def test_patch_applies(name, tmp_path):
    copy_targets(tmp_path)
    result = apply(name, tmp_path, dry_run=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout and "offset" not in result.stdout


CCOMP_ENTRY_MISS = pytest.mark.xfail(strict=True, reason=(
    "the fault's signoff entry needs spec:t50_error_pct, which is not installed "
    "because the playback misses the timing rows at every corner (design:timing_bench); "
    "tests/test_audit.py catches the fault with the audit"))


@pytest.mark.parametrize("name, row", [
    ("rise_fall_exchanged", "spec:fixture_replay_error_pct"),
    pytest.param("ccomp_1000", "spec:t50_error_pct", marks=CCOMP_ENTRY_MISS),
])
def test_fault_entry(name, row):
    config = tomllib.loads((ROOT / "signoff" / "gpio.toml").read_text())
    entries = [entry for entry in config.get("fault", []) if entry.get("name") == name]
    assert len(entries) == 1
    entry = entries[0]
    assert entry["patch"] == f"tests/faults/{name}.patch"
    assert entry["build"] == "python3 -m handoffaudit build --columns="
    assert entry["fails"] == row


# -----------------------------------------------------------------------------
# What the patched writer writes
# -----------------------------------------------------------------------------

def patched_ibis(name, folder):
    """The IBIS package with one fault applied, imported under a name of its own."""
    shutil.copytree(ROOT / "handoffaudit" / "ibis", folder / "handoffaudit" / "ibis")
    result = apply(name, folder, dry_run=False)
    assert result.returncode == 0, result.stdout + result.stderr
    package = f"faulty_ibis_{name}"
    location = folder / "handoffaudit" / "ibis"
    spec = importlib.util.spec_from_file_location(package, location / "__init__.py",
                                                  submodule_search_locations=[str(location)])
    module = importlib.util.module_from_spec(spec)
    sys.modules[package] = module
    try:
        spec.loader.exec_module(module)
    except Exception:
        del sys.modules[package]
        raise
    return module


def wave(start, end, fixture):
    return Waveform(50.0, fixture, time=[0.0, 1e-9, 2e-9],
                    voltage=[Corners(start, start, start),
                             Corners((start + end) / 2, (start + end) / 2, (start + end) / 2),
                             Corners(end, end, end)],
                    v_fixture_min=fixture, v_fixture_max=fixture)


def small_file():
    table = ViTable([-1.0, 0.0, 1.0], [Corners(-0.05, -0.04, -0.06), Corners(0.0, 0.0, 0.0),
                                       Corners(0.05, 0.04, 0.06)])
    relative = ViTable([-1.0, 0.0, 1.0], [Corners(0.04, 0.03, 0.05), Corners(0.0, 0.0, 0.0),
                                          Corners(-0.04, -0.03, -0.05)], relative=True)
    model = Model(name="gpio", model_type="3-state", polarity="Non-Inverting",
                  enable="Active-Low", c_comp=Corners(1.1e-12, 1.0e-12, 1.2e-12),
                  voltage_range=Corners(3.3, 3.0, 3.6), pulldown=table, pullup=relative,
                  rising_waveforms=[wave(0.4, 2.9, 0.0)],
                  falling_waveforms=[wave(2.9, 0.4, 3.3)])
    zero = Corners(0.0, 0.0, 0.0)
    return IbisFile(ibis_ver="5.1", file_name="small.ibs", file_rev="0.1",
                    components=[Component("pad", "nokit", Package(zero, zero, zero),
                                          [Pin("1", "PAD", "gpio")])],
                    models=[model])


def test_rise_fall_exchanged_writes_falling_as_rising(tmp_path):
    faulty = patched_ibis("rise_fall_exchanged", tmp_path)
    original = small_file().models[0]
    written = read(faulty.write(small_file())).model("gpio")
    assert written.rising_waveforms == original.falling_waveforms
    assert written.falling_waveforms == original.rising_waveforms
    assert written.c_comp == original.c_comp


def test_ccomp_1000_scales_every_column(tmp_path):
    faulty = patched_ibis("ccomp_1000", tmp_path)
    original = small_file().models[0]
    written = read(faulty.write(small_file())).model("gpio")
    for column in ("typ", "min", "max"):
        assert written.c_comp.column(column) == pytest.approx(
            1000 * original.c_comp.column(column), rel=1e-6)
    assert written.rising_waveforms == original.rising_waveforms


def test_clean_writer_keeps_both():
    from handoffaudit.ibis import write
    original = small_file().models[0]
    written = read(write(small_file())).model("gpio")
    assert written.rising_waveforms == original.rising_waveforms
    assert written.c_comp == original.c_comp
