# =============================================================================
# test_convergence.py   V-t convergence comparison and tight rerun decks
# =============================================================================

import os
import re
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from handoffaudit.characterise import convergence, decks, timing
from handoffaudit.characterise.convergence import Comparison, ConvergenceError

STOP = 100e-9
SWING = 1.5


def edge(time, delay=1e-9, tau=2e-9, start=0.2, swing=SWING):
    """Delayed exponential edge that settles well before STOP."""
    return start + swing * (1 - np.exp(-np.clip(time - delay, 0.0, None) / tau))


def uniform(count):
    return np.linspace(0.0, STOP, count)


def bump(time, centre, height, width=0.5e-9):
    """Triangle of the given height in volts, centred off every grid point."""
    return height * np.clip(1 - np.abs(time - centre) / width, 0.0, None)


# -----------------------------------------------------------------------------
# Waveform difference
# -----------------------------------------------------------------------------

def test_difference_between_tight_points():
    # the production run alone carries the peak, 4.5 mV at 3.25 ns between
    # the tight run's points at 3 and 4 ns: 0.3% of the swing
    time = np.array([0.0, 3e-9, 3.25e-9, 4e-9, STOP])
    tight_time = np.array([0.0, 3e-9, 4e-9, STOP])
    production = (time, np.array([0.0, 0.0, 0.0045, 0.0, SWING]))
    tight = (tight_time, np.array([0.0, 0.0, 0.0, SWING]))
    assert convergence.wave_difference(production, tight) == pytest.approx(0.3, rel=1e-12)


def test_difference_between_production_points():
    # the tight run alone carries the peak: the production run is linear across it
    time = np.array([0.0, 3e-9, 4e-9, STOP])
    tight_time = np.array([0.0, 3e-9, 3.5e-9, 4e-9, STOP])
    production = (time, np.array([0.0, 0.0, 0.0, SWING]))
    tight = (tight_time, np.array([0.0, 0.0, 0.006, 0.0, SWING]))
    assert convergence.wave_difference(production, tight) == pytest.approx(0.4, rel=1e-12)


def test_difference_in_last_interval():
    # runs of unequal point counts that part only inside their last interval:
    # at 99 ns the production run is 0.75 mV above the tight run, 0.05% of the swing
    time = np.array([0.0, 1e-9, 98e-9, STOP])
    tight_time = np.array([0.0, 1e-9, 50e-9, 98e-9, 99e-9, STOP])
    production = (time, np.array([0.0, SWING, SWING, SWING]))
    tight = (tight_time, np.array([0.0, SWING, SWING, SWING, SWING - 0.00075, SWING]))
    assert convergence.wave_difference(production, tight) == pytest.approx(0.05, rel=1e-9)


def test_difference_picks_largest_in_both_orders():
    # two bumps of 4.5 mV and 6 mV (0.3% and 0.4% of the swing), at 2 ns and 7 ns
    time = uniform(10001)
    base = edge(time)
    early_small = base + bump(time, 2e-9, 4.5e-3) + bump(time, 7e-9, 6e-3)
    early_large = base + bump(time, 2e-9, 6e-3) + bump(time, 7e-9, 4.5e-3)
    for production in (early_small, early_large):
        assert convergence.wave_difference((time, production), (time, base)) == \
            pytest.approx(0.4, rel=1e-9)
        # a dip counts like a bump
        assert convergence.wave_difference((time, 2 * base - production), (time, base)) == \
            pytest.approx(0.4, rel=1e-9)


def test_difference_swing_of_tight_run():
    # a production run that ends 10% high is judged against the tight run's swing
    time = uniform(2001)
    tight = edge(time)
    production = tight + 0.1 * SWING * (time / STOP)
    assert convergence.wave_difference((time, production), (time, tight)) == \
        pytest.approx(10.0, rel=1e-9)


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

def comparison(wave_pct, production, tight):
    return Comparison("typ", "rising", "gnd", wave_pct, production, tight)


@pytest.mark.parametrize("wave_pct, passed", [
    (0.4999, True),
    (0.5, False),
    (0.5001, False),
])
def test_wave_limit(wave_pct, passed):
    assert comparison(wave_pct, 1e-9, 1e-9).passed is passed


@pytest.mark.parametrize("production, passed", [
    (1.0099e-9, True),
    (1.0101e-9, False),
    (0.9901e-9, True),
    (0.9899e-9, False),
])
def test_ramp_limit(production, passed):
    assert comparison(0.0, production, 1e-9).passed is passed


def test_ramp_change_against_tight_run():
    # 1.73 ns against 1.93 ns is -10.36% of the tight run, the other way +11.56%
    assert comparison(0.0, 1.73e-9, 1.93e-9).ramp_pct == pytest.approx(-10.3627, rel=1e-4)
    assert comparison(0.0, 1.93e-9, 1.73e-9).ramp_pct == pytest.approx(11.5607, rel=1e-4)


def test_all_passed_needs_every_row():
    good = comparison(0.1, 1e-9, 1e-9)
    bad_wave = comparison(0.6, 1e-9, 1e-9)
    bad_ramp = comparison(0.1, 1.02e-9, 1e-9)
    assert convergence.all_passed([good, good])
    for rows in ([good, bad_wave], [bad_wave, good], [bad_ramp, good], [good, bad_ramp]):
        assert not convergence.all_passed(rows)
    assert not convergence.all_passed([])


def test_compare_ramp_times():
    # exponential edges of time constant 2 ns and 2.03 ns: 20 to 80% is tau ln 4
    time = uniform(20001)
    production = (time, edge(time, tau=2e-9))
    tight = (time, edge(time, tau=2.03e-9))
    result = convergence.compare("typ", "rising", "gnd", production, tight)
    assert result.ramp_production == pytest.approx(2e-9 * np.log(4), rel=1e-3)
    assert result.ramp_tight == pytest.approx(2.03e-9 * np.log(4), rel=1e-3)
    assert result.ramp_pct == pytest.approx(100 * (2 / 2.03 - 1), abs=0.02)
    assert not result.passed


def test_compare_falling_edge_passes():
    time = uniform(20001)
    production = (time, edge(time, start=3.3, swing=-3.3, tau=1e-9))
    tight = (time, edge(time, start=3.3, swing=-3.3, tau=1.005e-9))
    result = convergence.compare("min", "falling", "vcc", production, tight)
    assert result.ramp_pct == pytest.approx(100 * (1 / 1.005 - 1), abs=0.02)
    assert result.wave_pct < convergence.WAVE_LIMIT_PCT
    assert result.passed


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def good_wave():
    time = uniform(2001)
    return time, edge(time)


@pytest.mark.parametrize("wave", [
    None,
    (np.array([0.0, 1e-9]),),
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.0])),
    (np.array([0.0, 1e-9, 1e-9]), np.array([0.0, 1.0, 1.0])),
    (np.array([0.0, 2e-9, 1e-9]), np.array([0.0, 1.0, 1.0])),
    (np.array([0.0, 1e-9, STOP]), np.array([0.0, np.nan, 1.0])),
    (np.array(["0", "x"]), np.array([0.0, 1.0])),
])
def test_garbled_wave_fails(wave):
    for production, tight in ((wave, good_wave()), (good_wave(), wave)):
        with pytest.raises(ConvergenceError):
            convergence.compare("typ", "rising", "gnd", production, tight)


def test_run_stopped_early_fails():
    time, voltage = good_wave()
    short = (time[:-100], voltage[:-100])
    for production, tight in ((short, (time, voltage)), ((time, voltage), short)):
        with pytest.raises(ConvergenceError, match="cover"):
            convergence.wave_difference(production, tight)


def test_no_edge_fails():
    time = uniform(2001)
    flat = (time, np.full_like(time, 0.3))
    with pytest.raises(ConvergenceError, match="no edge"):
        convergence.wave_difference(good_wave(), flat)


def test_unsettled_wave_fails():
    # still rising at the stop time, so it has no 20 to 80% time
    time = uniform(2001)
    slow = (time, edge(time, tau=STOP))
    with pytest.raises(ConvergenceError, match="settled"):
        convergence.compare("typ", "rising", "gnd", slow, slow)


def test_missing_output_fails(tmp_path):
    corner = SimpleNamespace(column="typ")
    outputs = {f"vt_{edge}_{kind}": {} for edge in convergence.EDGE_NAMES
               for kind in convergence.KINDS}
    for paths in outputs.values():
        for name in ("vt_rise_gnd.txt", "vt_rise_vcc.txt", "vt_fall_gnd.txt", "vt_fall_vcc.txt"):
            paths[name] = tmp_path / name
    with pytest.raises(ConvergenceError, match="missing"):
        convergence.compare_outputs(corner, outputs)


def test_garbled_output_fails(tmp_path):
    corner = SimpleNamespace(column="typ")
    (tmp_path / "good.txt").write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(*good_wave())))
    (tmp_path / "bad.txt").write_text(" 0.0 0.2\n 1e-9 0.3 9\n")
    outputs = {}
    for edge in convergence.EDGE_NAMES:
        for kind in convergence.KINDS:
            name = "bad.txt" if (edge, kind) == ("rising", "tight") else "good.txt"
            outputs[f"vt_{edge}_{kind}"] = {f"vt_{wave}.txt": tmp_path / name for wave in
                                            ("rise_gnd", "rise_vcc", "fall_gnd", "fall_vcc")}
    with pytest.raises(ConvergenceError, match="columns"):
        convergence.compare_outputs(corner, outputs)


def test_run_times(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 84.044 \n"
                   "Total analysis time (seconds) = 36.7371\n")
    assert convergence.run_times({"typ/vt_rising_tight": {"run.log": log}}) == {
        "typ/vt_rising_tight": (84.044, 36.7371)}


def test_run_times_without_elapsed_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 36.7371\n")
    with pytest.raises(ConvergenceError, match="elapsed"):
        convergence.run_times({"typ/vt_rising_tight": {"run.log": log}})


def test_table_rows():
    rows = [comparison(0.25, 1.02e-9, 1e-9), Comparison("max", "falling", "vcc", 0.1, 1e-9, 1e-9)]
    lines = convergence.table(rows).splitlines()
    assert len(lines) == 3
    assert lines[1].split() == ["typ", "rising", "gnd", "0.250", "1.0200", "1.0000",
                                "+2.000", "FAIL"]
    assert lines[2].split()[-1] == "pass"


def test_unknown_column_fails(tmp_path, capsys):
    netlist = tmp_path / "pad.spice"
    netlist.write_text("* pad\n")
    with pytest.raises(SystemExit) as raised:
        convergence.main(["--netlist", str(netlist), "--columns", "nokit",
                          "--folder", str(tmp_path)])
    assert raised.value.code != 0
    assert "nokit" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit) as raised:
        convergence.main(["--netlist", str(tmp_path / "none.spice"), "--columns", "typ",
                          "--folder", str(tmp_path)])
    assert raised.value.code != 0


# -----------------------------------------------------------------------------
# Command, with a stand-in for ngspice
# -----------------------------------------------------------------------------

# Writes a 2 ns exponential edge per wrdata line. FAKE_TIGHT_TAU sets the
# time constant of the run whose step limit is FAKE_TIGHT_LIMIT, and
# FAKE_LOG adds a line to the log.
FAKE_NGSPICE = """\
import math, os, re, sys
deck = open("deck.sp").read()
limit = re.search(r"^tran \\S+ \\S+ 0 (\\S+)$", deck, re.M).group(1)
tight = limit == os.environ["FAKE_TIGHT_LIMIT"]
tau = float(os.environ["FAKE_TIGHT_TAU"]) if tight else 2e-9
falling = "OUT falling" in deck
for name in re.findall(r"^wrdata (\\S+) v\\(pad\\)$", deck, re.M):
    with open(name, "w") as handle:
        for index in range(3001):
            time = 600e-9 * index / 3000
            level = 1.5 * (1 - math.exp(-time / tau))
            handle.write(f" {time:.12e} {1.5 - level if falling else level:.12e}\\n")
with open("run.log", "w") as handle:
    handle.write(os.environ.get("FAKE_LOG", "") + "\\n")
    handle.write("Total elapsed time (seconds) = 1.5\\nTotal analysis time (seconds) = 0.5\\n")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!{sys.executable}\n" + FAKE_NGSPICE)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_TIGHT_LIMIT", f"{decks.vt_settings(tight=True)[0]:g}")
    netlist = tmp_path / "pad.spice"
    netlist.write_text("* pad\n")
    return ["--netlist", str(netlist), "--columns", "typ", "--folder", str(tmp_path / "runs"),
            "--cache", str(tmp_path / "cache"), "--jobs", "2"]


@pytest.mark.parametrize("tight_tau, code", [
    (2.0e-9, 0),
    (2.019e-9, 0),
    (2.021e-9, 1),
])
def test_command_exit_status(fake_ngspice, monkeypatch, capsys, tight_tau, code):
    # a 20 to 80% time 0.94% or 1.04% shorter than the tight run's
    monkeypatch.setenv("FAKE_TIGHT_TAU", repr(tight_tau))
    assert convergence.main(fake_ngspice) == code
    output = capsys.readouterr().out
    assert len([line for line in output.splitlines() if line.startswith("typ ")]) == 4
    assert ("convergence rule met" in output) == (code == 0)


def test_command_failed_run(fake_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_TIGHT_TAU", "2e-9")
    monkeypatch.setenv("FAKE_LOG", "doAnalyses: TRAN:  Timestep too small")
    assert convergence.main(fake_ngspice) == 1
    assert "not run" in capsys.readouterr().err


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

CORNER = SimpleNamespace(column="typ", temperature=25, vccd=1.8, vcchib=1.8,
                         vddio=3.3, vddio_q=3.3, vdda=3.3, vswitch=3.3, vcc=3.3)


def test_tight_deck_settings():
    limit, trtol = decks.vt_settings()
    tight_limit, tight_trtol = decks.vt_settings(tight=True)
    assert tight_limit == pytest.approx(limit / 4, rel=1e-12)
    assert tight_trtol == 1
    for edge_name in convergence.EDGE_NAMES:
        production = decks.vt_deck(CORNER, edge_name, "* header")
        tight = decks.vt_deck(CORNER, edge_name, "* header", tight=True)
        assert production.count(f"tran {decks.VT_STEP:g} {decks.VT_STOP:g} 0 {limit:g}\n") == 2
        assert tight.count(f"tran {decks.VT_STEP:g} {decks.VT_STOP:g} 0 {tight_limit:g}\n") == 2
        assert f".options {decks.vt_options(CORNER)}\n" in production
        assert f".options {decks.vt_options(CORNER, tight=True)}\n" in tight
        assert f" trtol={trtol:g} " in production
        assert " trtol=1 " in tight
        # nothing else differs
        assert production.replace(f"0 {limit:g}\n", f"0 {tight_limit:g}\n").replace(
            f" trtol={trtol:g} ", " trtol=1 ") == tight


def test_deck_has_no_unfilled_field():
    for tight in (False, True):
        assert "${" not in decks.vt_deck(CORNER, "rising", "* header", tight=tight)


@pytest.mark.parametrize("column, solver", [("typ", "sparse"), ("min", "klu"), ("max", "klu"),
                                            (None, "klu")])
def test_transient_solver_by_column(column, solver):
    corner = SimpleNamespace(**{**vars(CORNER), "column": column})
    for edge_name in convergence.EDGE_NAMES:
        for tight in (False, True):
            deck = decks.vt_deck(corner, edge_name, "* header", tight=tight)
            options = [line for line in deck.splitlines() if line.startswith(".options")]
            assert options == [f".options {solver} trtol=1 reltol=0.0001 abstol=1e-10"]
    timing_deck = timing.deck(corner, "* header")
    assert f"\n.options {solver} trtol=1 " in timing_deck
    assert ("sparse" in timing_deck) == (solver == "sparse")


# -----------------------------------------------------------------------------
# No shunt option
# -----------------------------------------------------------------------------

SHUNT = re.compile(r"\b[gcr]shunt\b", re.IGNORECASE)
OPTION_WORDS = (".options", ".option", ".opt", "option", "options", "set")


def option_lines(text):
    return [line for line in text.splitlines()
            if line.split() and line.split()[0].lower() in OPTION_WORDS]


def rendered_decks(corner):
    from benches import vi as vi_bench
    from handoffaudit.characterise import netcheck, study
    from handoffaudit.kit import liberty
    header = "* header"
    yield "spiceinit", decks.SPICEINIT
    yield "dc", decks.dc_deck(corner, header)
    yield "ccomp_ramp", decks.ccomp_ramp_deck(corner, header, 0.0, corner.vcc)
    for edge_name in convergence.EDGE_NAMES:
        yield f"vt {edge_name}", decks.vt_deck(corner, edge_name, header)
        yield f"vt {edge_name} tight", decks.vt_deck(corner, edge_name, header, tight=True)
    yield "timing", timing.deck(corner, header)
    yield "netcheck", netcheck.deck(corner, header)
    yield "study", study.deck(corner, liberty.read(corner.column), header)
    yield "vi points", vi_bench.point_deck(corner, header, {"low": [(0.0, 1.0, 0.5)]})


@pytest.mark.parametrize("column", ["typ", "min", "max"])
def test_no_deck_uses_a_shunt_option(column):
    from handoffaudit.kit import corners as kit_corners
    corner = kit_corners.load(column)
    names = []
    for name, text in rendered_decks(corner):
        names.append(name)
        assert option_lines(text), name
        assert not [line for line in option_lines(text) if SHUNT.search(line)], name
    assert len(names) == 11


def test_shunt_option_is_seen():
    planted = decks.vt_deck(CORNER, convergence.EDGE_NAMES[0], "* header").replace(
        ".options sparse", ".options sparse gshunt=1e-12")
    assert [line for line in option_lines(planted) if SHUNT.search(line)]
    assert not [line for line in option_lines("RSHUNT_T50 t50_in 0 1e12") if SHUNT.search(line)]
