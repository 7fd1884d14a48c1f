# =============================================================================
# test_runner.py   ngspice runs, pool size and run output files
# =============================================================================

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from handoffaudit.characterise import build, decks
from handoffaudit.characterise.build import BuildError
from handoffaudit.spice import runner
from handoffaudit.spice.runner import Run, RunError

DECK = "* vi_low\n.dc VPAD 0 1 0.05\n.end\n"
HEADER = '.lib "sky130.lib.spice" tt'
NETLIST = ".subckt pad PAD\n.ends\n"
SPICEINIT = "set ng_nomodcheck\n"


def make_run(folder=Path("run"), **changes):
    run = Run("typ/vi_low", folder, DECK, ["out.txt", "run.log"],
              [HEADER, NETLIST], {".spiceinit": SPICEINIT})
    return dataclasses.replace(run, **changes)


# -----------------------------------------------------------------------------
# Cache keys
# -----------------------------------------------------------------------------

def test_key_stable():
    key = make_run().key()
    assert make_run().key() == key
    assert make_run(folder=Path("elsewhere"), name="min/vi_low").key() == key
    assert make_run(outputs=["out.txt"]).key() == key


@pytest.mark.parametrize("changes", [
    {"deck": DECK + "* extra\n"},
    {"key_inputs": [HEADER + " ", NETLIST]},
    {"key_inputs": [HEADER, NETLIST + "*\n"]},
    {"key_inputs": [HEADER]},
    {"files": {".spiceinit": SPICEINIT + "set norefvalue\n"}},
    {"files": {".spiceinit": SPICEINIT, "extra.inc": ""}},
    {"files": {}},
])
def test_key_changes(changes):
    assert make_run(**changes).key() != make_run().key()


# Keys of these runs as computed before the run pool moved to handoffaudit.spice.
# A change here voids every entry of build/cache.
FIXED_KEYS = {
    "run":         "f029cd838d2fcd61c5093f19178e8f49c89b2c92d5b65379f1844218a5c7d603",
    "placeholder": "dd34da63a564a743c43438c7d29bc2ee3c7eefc6d2bacc6e99a85b88edec8a30",
    "cache_key":   "32458170309c4148d4bf381abbaa91361e0762b54fc453bf81b55ab8075d13e7",
}


def test_key_is_unchanged():
    deck = '* deck\n.include "/a/build/netlist.spice"\n.end\n'
    placeholder = Run("r", Path("."), deck, [], ["M1 d g s b n"], {},
                      {"/a/build/netlist.spice": "NETLIST"})
    assert make_run().key() == FIXED_KEYS["run"]
    assert placeholder.key() == FIXED_KEYS["placeholder"]
    assert runner.cache_key(DECK, HEADER, NETLIST) == FIXED_KEYS["cache_key"]
    assert make_run(deck=DECK + " ").key() != FIXED_KEYS["run"]


def test_cache_key():
    key = runner.cache_key(DECK, HEADER, NETLIST)
    assert runner.cache_key(DECK, HEADER, NETLIST) == key
    assert runner.cache_key(DECK + " ", HEADER, NETLIST) != key
    assert runner.cache_key(DECK, HEADER + " ", NETLIST) != key
    assert runner.cache_key(DECK, HEADER, NETLIST + " ") != key


# -----------------------------------------------------------------------------
# Log scan
# -----------------------------------------------------------------------------

def test_log_errors():
    flagged = [
        "Error: unknown subckt: x1 pad sky130_fd_io__nokit",
        "Subcircuit x1: could not find a valid modelname",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
        "Warning: measure tdelay failed",
    ]
    quiet = [
        "Warning: Model issue on line 19136 :",
        "unrecognized parameter (tref) - ignored",
        "Note: Starting dynamic gmin stepping",
        "Note: Dynamic gmin stepping completed",
        "Total analysis time (seconds) = 24.874",
        "ngspice-45 done",
    ]
    text = "\n".join(quiet[:3] + flagged[:2] + quiet[3:] + flagged[2:])
    assert runner.log_errors(text) == flagged
    assert runner.log_errors("\n".join(quiet)) == []


# Operating-point sequences as ngspice 45 logs them
GMIN_PASSED = [
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
]
FALLBACK = [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Warning: True gmin stepping failed",
    "Note: Starting source stepping",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
]
SOURCE_FAILED = FALLBACK[:6]
SOURCE_RETRIED = SOURCE_FAILED + ["Note: Starting source stepping",
                                  "Note: Source stepping completed"]


def test_operating_point_found():
    assert runner.operating_point_faults("\n".join(GMIN_PASSED * 3)) == []
    assert runner.operating_point_faults("\n".join(SOURCE_RETRIED)) == []
    assert runner.operating_point_faults("") == []


@pytest.mark.parametrize("lines, message", [
    (FALLBACK, "transient-op fallback"),
    (GMIN_PASSED + FALLBACK + GMIN_PASSED, "transient-op fallback"),
    (SOURCE_FAILED, "source stepping failed with no later success"),
    (GMIN_PASSED + SOURCE_FAILED, "source stepping failed with no later success"),
])
def test_operating_point_not_found(lines, message):
    faults = runner.operating_point_faults("\n".join(lines))
    assert faults and message in faults[0]


# -----------------------------------------------------------------------------
# Fake ngspice
# -----------------------------------------------------------------------------

GOOD = "printf '0 1e-3\\n1 2e-3\\n' > out.txt\nprintf 'Total analysis time (seconds) = 0.5\\n' > \"$4\"\n"
FAKES = {
    "good":    GOOD,
    "log":     GOOD + "echo 'Error: unknown subckt x1' >> \"$4\"\n",
    "stdout":  GOOD + "echo 'Error: unknown subckt x1'\n",
    "status":  GOOD + "exit 1\n",
    "missing": "printf 'Total analysis time (seconds) = 0.5\\n' > \"$4\"\n",
    "fallback": GOOD + "echo 'Note: Transient op started' >> \"$4\"\n",
    "source":  GOOD + "echo 'Warning: source stepping failed' >> \"$4\"\n",
    "stepped": GOOD + "echo 'Note: Dynamic gmin stepping completed' >> \"$4\"\n",
}


def fake_ngspice(tmp_path, variant):
    counter = tmp_path / "calls.txt"
    script = tmp_path / f"ngspice_{variant}"
    script.write_text(f"#!/bin/sh\necho \"$*\" >> '{counter}'\n{FAKES[variant]}")
    script.chmod(0o755)
    return str(script), counter


def calls(counter):
    return counter.read_text().splitlines() if counter.exists() else []


def test_execute_and_cache(tmp_path):
    ngspice, counter = fake_ngspice(tmp_path, "good")
    cache = tmp_path / "cache"

    outputs, hit = runner.execute(make_run(tmp_path / "first"), cache, ngspice)
    assert not hit
    assert calls(counter) == ["-b deck.sp -o run.log"]
    assert outputs["out.txt"].read_text() == "0 1e-3\n1 2e-3\n"
    assert (tmp_path / "first" / "deck.sp").read_text() == DECK
    assert (tmp_path / "first" / ".spiceinit").read_text() == SPICEINIT

    outputs, hit = runner.execute(make_run(tmp_path / "second"), cache, ngspice)
    assert hit
    assert len(calls(counter)) == 1
    assert outputs["out.txt"] == tmp_path / "second" / "out.txt"
    assert outputs["out.txt"].read_text() == "0 1e-3\n1 2e-3\n"
    assert "Total analysis time" in outputs["run.log"].read_text()

    changed = make_run(tmp_path / "third", files={".spiceinit": "set norefvalue\n"})
    _, hit = runner.execute(changed, cache, ngspice)
    assert not hit
    assert len(calls(counter)) == 2


@pytest.mark.parametrize("variant, message", [
    ("log",     "Error: unknown subckt"),
    ("stdout",  "Error: unknown subckt"),
    ("status",  "exit status 1"),
    ("missing", "missing output out.txt"),
    ("fallback", "transient-op fallback"),
    ("source",  "source stepping failed"),
])
def test_execute_fails(tmp_path, variant, message):
    ngspice, counter = fake_ngspice(tmp_path, variant)
    folder = tmp_path / "run"
    cache = tmp_path / "cache"
    with pytest.raises(RunError, match=message) as caught:
        runner.execute(make_run(folder), cache, ngspice)
    assert str(folder) in str(caught.value)
    assert len(calls(counter)) == 1
    assert not cache.exists() or not any(cache.iterdir())


def test_execute_passes_gmin_stepping(tmp_path):
    ngspice, _ = fake_ngspice(tmp_path, "stepped")
    outputs, hit = runner.execute(make_run(tmp_path / "run"), tmp_path / "cache", ngspice)
    assert not hit
    assert "gmin stepping completed" in outputs["run.log"].read_text()


def test_cached_fallback_fails(tmp_path):
    ngspice, counter = fake_ngspice(tmp_path, "good")
    cache = tmp_path / "cache"
    run = make_run(tmp_path / "first")
    runner.execute(run, cache, ngspice)
    with open(cache / run.key() / "run.log", "a") as log:
        log.write("Note: Transient op started\n")
    folder = tmp_path / "second"
    with pytest.raises(RunError, match="cached.*transient-op fallback") as caught:
        runner.execute(make_run(folder), cache, ngspice)
    assert str(folder) in str(caught.value)
    assert len(calls(counter)) == 1


def test_execute_without_ngspice(tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(RunError, match="not found") as caught:
        runner.execute(make_run(folder), None, str(tmp_path / "nokit_ngspice"))
    assert str(folder) in str(caught.value)


# -----------------------------------------------------------------------------
# Pool size
# -----------------------------------------------------------------------------

GIB = 1 << 30


@pytest.mark.parametrize("jobs, memory, expected", [
    (None, 100 * GIB,    8),
    (None, 3 * GIB,      3),
    (None, 2 * GIB - 1,  1),
    (None, GIB // 2,     1),
    (None, 0,            1),
    (2,    100 * GIB,    2),
    (20,   100 * GIB,    8),
    (20,   5 * GIB,      5),
])
def test_worker_count(monkeypatch, jobs, memory, expected):
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setattr(runner, "available_memory", lambda: memory)
    assert runner.worker_count(jobs) == expected


# -----------------------------------------------------------------------------
# C_comp
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("vcc", [3.3, 5.5])
def test_c_comp(vcc):
    biases = decks.ccomp_biases(vcc)
    assert len(biases) == 11 and biases[0] == 0.0 and biases[-1] == pytest.approx(vcc)
    volts = np.array(biases)

    assert build.c_comp(np.full(11, 2.1e-12), biases) == pytest.approx(2.1e-12, rel=1e-12, abs=0)
    linear = 1.4e-12 + 0.2e-12 * volts
    assert build.c_comp(linear, biases) == pytest.approx(1.4e-12 + 0.1e-12 * vcc, rel=1e-12, abs=0)

    # Trapezoid on k V^2 with ten steps: k (Vcc^2 / 3 + Vcc^2 / 600)
    square = 0.1e-12 * volts ** 2
    expected = 0.1e-12 * vcc ** 2 * (1 / 3 + 1 / 600)
    assert build.c_comp(square, biases) == pytest.approx(expected, rel=1e-12, abs=0)


def ccomp_text(rows, frequency=decks.CCOMP_FREQUENCY):
    return "".join(f" {frequency:.8e}  {current:.8e} \n" for current in rows)


CCOMP_CURRENTS = [3.24842463e-06 + 2e-8 * index for index in range(11)]


def test_read_ccomp(tmp_path):
    path = tmp_path / "ccomp.txt"
    path.write_text(ccomp_text(CCOMP_CURRENTS))
    expected = [current / (2 * math.pi * 1e6) for current in CCOMP_CURRENTS]
    assert build.read_ccomp(path, 3.3) == pytest.approx(expected, rel=1e-8, abs=0)
    assert build.read_ccomp(path, 3.3)[0] == pytest.approx(0.517e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("text", [
    ccomp_text(CCOMP_CURRENTS[:10]),
    ccomp_text(CCOMP_CURRENTS + [1e-6]),
    ccomp_text(CCOMP_CURRENTS, frequency=1e6 * (1 + 2e-6)),
    ccomp_text(CCOMP_CURRENTS[:10]) + ccomp_text([1e-6], frequency=1e5),
    ccomp_text(CCOMP_CURRENTS[:10]) + " 1.0e+06 3.2e-06 0.0\n",
    ccomp_text(CCOMP_CURRENTS[:10]) + " 1.0e+06 nokit\n",
])
def test_read_ccomp_bad(tmp_path, text):
    path = tmp_path / "ccomp.txt"
    path.write_text(text)
    with pytest.raises(BuildError):
        build.read_ccomp(path, 3.3)


# -----------------------------------------------------------------------------
# Raw tables and logs
# -----------------------------------------------------------------------------

def test_csv_round_trip(tmp_path):
    path = tmp_path / "vi_low.csv"
    rows = [(-0.05, -1.25e-3), (0.0, 1e-12), (0.05, 2.5e-3)]
    build.write_csv(path, ("pin_v", "current_a"), rows)
    assert build.read_csv(path, ("pin_v", "current_a")).tolist() == [list(row) for row in rows]


@pytest.mark.parametrize("text", [
    None,
    "bias_v,capacitance_f\n0,1e-12\n1,2e-12\n",
    "pin_v,current_a\n0,1e-3\n0.05,x\n",
    "pin_v,current_a\n0,1e-3\n0.05\n",
    "pin_v,current_a\n0,1e-3\n",
    "",
])
def test_read_csv_bad(tmp_path, text):
    path = tmp_path / "vi_low.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BuildError):
        build.read_csv(path, ("pin_v", "current_a"))


def test_log_figures(tmp_path):
    path = tmp_path / "run.log"
    gmin = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    path.write_text(gmin * 3 + "Total analysis time (seconds) = 24.874\nngspice-45 done\n")
    assert build.log_figures(path) == (24.874, 3)

    path.write_text(gmin + "Transient analysis time = 0\nngspice-45 done\n")
    with pytest.raises(BuildError):
        build.log_figures(path)


def test_key_ignores_the_copy_path():
    def run(path, netlist):
        deck = f'* deck\n.include "{path}"\n.end\n'
        return runner.Run("r", Path("."), deck, [], [netlist], {},
                          {path: "NETLIST"})

    first = run("/a/build/netlist.spice", "M1 d g s b n")
    assert first.key() == run("/copy/of/a/build/netlist.spice", "M1 d g s b n").key()
    assert first.key() != run("/a/build/netlist.spice", "M1 d g s b p").key()


# -----------------------------------------------------------------------------
# Keys of netlists that include the project's file
# -----------------------------------------------------------------------------

def wrapper(folder, body="X1 a b cell\n"):
    folder.mkdir(parents=True)
    (folder / "pad.spice").write_text(body)
    (folder / "cells.spice").write_text(f'* cells\n.include "{folder / "pad.spice"}"')
    return folder / "cells.spice"


def test_included_text_is_the_same_in_every_copy(tmp_path):
    first = wrapper(tmp_path / "one")
    second = wrapper(tmp_path / "copy" / "two")
    assert first.read_text() != second.read_text()
    assert runner.included_text(first) == runner.included_text(second) == "* cells\nX1 a b cell"
    assert runner.cache_key("deck", "h", runner.included_text(first)) == \
        runner.cache_key("deck", "h", runner.included_text(second))


def test_included_text_follows_the_included_file(tmp_path):
    first = wrapper(tmp_path / "one")
    other = wrapper(tmp_path / "two", body="X1 a b other\n")
    assert runner.included_text(first) != runner.included_text(other)


def test_included_text_relative_and_unquoted(tmp_path):
    (tmp_path / "pad.spice").write_text("R1 a b 1k")
    (tmp_path / "cells.spice").write_text(".INCLUDE pad.spice\n")
    assert runner.included_text(tmp_path / "cells.spice") == "R1 a b 1k"


def test_missing_included_file_fails(tmp_path):
    (tmp_path / "cells.spice").write_text('.include "/nokit/pad.spice"\n')
    with pytest.raises(runner.RunError, match="cannot read /nokit/pad.spice"):
        runner.included_text(tmp_path / "cells.spice")
    with pytest.raises(runner.RunError, match="cannot read"):
        runner.included_text(tmp_path / "nokit.spice")


# -----------------------------------------------------------------------------
# Run times from the log
# -----------------------------------------------------------------------------

def test_run_times_takes_the_last_report(tmp_path):
    from handoffaudit.spice import output
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.5\nTotal elapsed time (seconds) = 3.25\n"
                   "Total analysis time (seconds) = 2.5\nTotal elapsed time (seconds) = 4.75\n")
    assert output.run_times(log) == (4.75, 2.5)


@pytest.mark.parametrize("text, missing", [
    ("Total elapsed time (seconds) = 3.25\n", "analysis"),
    ("Total analysis time (seconds) = 1.5\n", "elapsed"),
    ("Total analysis time (seconds) = garbled\n", "analysis"),
])
def test_run_times_missing_fails(tmp_path, text, missing):
    from handoffaudit.spice import output
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(output.TableError, match=f"no total {missing} time"):
        output.run_times(log)
    with pytest.raises(output.TableError, match="cannot read"):
        output.run_times(tmp_path / "nokit.log")
