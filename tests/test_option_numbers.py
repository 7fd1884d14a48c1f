# =============================================================================
# test_option_numbers.py   Command-line numbers of play and check
# =============================================================================

import pytest

from handoffaudit.__main__ import main
from handoffaudit.audit import rules
from handoffaudit.ibis import Corners, NumberFormatError, parse_number
from handoffaudit.ibis.units import parse_option_corners, parse_option_number
from handoffaudit.solver import Capacitor, Line, Resistor, SolverError, parse_load

MISSING = "nokit.ibs"


# -----------------------------------------------------------------------------
# Scale letters and units
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, unit, value", [
    ("1T", "ohm", 1e12), ("1G", "Hz", 1e9), ("1M", "Hz", 1e6), ("1k", "ohm", 1e3),
    ("1m", "V", 1e-3), ("1u", "s", 1e-6), ("1n", "s", 1e-9), ("1p", "F", 1e-12),
    ("1f", "F", 1e-15), ("1F", "F", 1.0), ("1fF", "F", 1e-15),
    ("10pF", "F", 10e-12), ("20ns", "s", 20e-9),
    ("50ohm", "ohm", 50.0), ("2MOhm", "ohm", 2e6), ("2mOhm", "ohm", 2e-3),
    ("1.2V", "V", 1.2), ("-0.5V", "V", -0.5), ("100MHz", "Hz", 1e8), ("1e-12F", "F", 1e-12),
    (" 3.3 ", "V", 3.3), ("+5", "V", 5.0), (".5n", "s", 0.5e-9),
])
def test_accepted(text, unit, value):
    assert parse_option_number(text, unit, "--value") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, unit", [
    ("10q", "F"), ("10pq", "F"), ("10ps", "F"), ("20nF", "s"), ("50V", "ohm"),
    ("100Ms", "Hz"), ("10P", "F"), ("1K", "ohm"), ("1meg", "ohm"), ("10p!", "F"),
    ("1.2Volt", "V"), ("50ohms", "ohm"), ("100mhz", "Hz"), ("100MHZ", "Hz"), ("10pf", "F"),
    ("20nS", "s"), ("-0.5v", "V"), ("1ff", "F"),
])
def test_refused_with_the_syntax(text, unit):
    with pytest.raises(NumberFormatError, match=f"--value '{text}': expected a number") as caught:
        parse_option_number(text, unit, "--value")
    assert f"optional {unit}," in str(caught.value)


@pytest.mark.parametrize("text", ["", " ", "NA", "na", "1e", "1.5e+", "--5", "p", "1/2"])
def test_missing_or_garbled(text):
    with pytest.raises(NumberFormatError, match="expected a number"):
        parse_option_number(text, "V", "--value")


def test_out_of_range():
    with pytest.raises(NumberFormatError, match="--stop: '1e400' is out of the float range"):
        parse_option_number("1e400", "s", "--stop")


def test_ibis_files_keep_their_rule():
    """Letters after the scale letter are ignored in an IBIS file, as before."""
    assert parse_number("10q") == 10.0
    assert parse_number("572.6162qF") == pytest.approx(572.6162)
    assert parse_number("10pq") == pytest.approx(10e-12)


# -----------------------------------------------------------------------------
# Corners of --line
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, values", [
    ("60p", [60e-12]),
    ("60p/66ps/54p", [60e-12, 66e-12, 54e-12]),
    ("60p/NA/54p", [60e-12, None, 54e-12]),
])
def test_corners(text, values):
    assert parse_option_corners(text, "s", "--line Td") == pytest.approx(values)


@pytest.mark.parametrize("text, message", [
    ("NA/60p/54p", "expected a number"),
    ("60p/66q/54p", "expected a number"),
    ("60p/66p", "one value or typ/min/max"),
    ("60p/66p/54p/1p", "one value or typ/min/max"),
])
def test_corners_refused(text, message):
    with pytest.raises(NumberFormatError, match=message):
        parse_option_corners(text, "s", "--line Td")


# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text, load", [
    ("c=10p", Capacitor(10e-12)),
    ("c=10pF", Capacitor(10e-12)),
    ("r=50ohm,v=1.2V", Resistor(50.0, 1.2)),
    ("line=50ohm,0.7ns,c=4.7pF", Line(0.7e-9, 50.0, Capacitor(4.7e-12))),
])
def test_load_units_that_fit(text, load):
    assert parse_load(text) == load


@pytest.mark.parametrize("text, field", [
    ("c=10q", "c '10q'"),
    ("r=50F", "r '50F'"),
    ("r=50,v=1.2s", "v '1.2s'"),
    ("line=50,0.7nF", "line Td '0.7nF'"),
    ("line=50V,0.7n", "line Zo '50V'"),
    ("line=50,0.7n,c=4.7q", "c '4.7q'"),
])
def test_load_units_that_do_not_fit(text, field):
    with pytest.raises(SolverError, match="syntax: r=OHM") as caught:
        parse_load(text)
    assert field in str(caught.value)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("options, message", [
    (["--load", "c=10q"], "play: load 'c=10q': c '10q': expected a number"),
    (["--load", "c=10p", "--stop", "2q"], "play: --stop '2q': expected a number"),
    (["--load", "c=10p", "--stop", ""], "play: --stop '': expected a number"),
])
def test_play_refuses_before_reading_the_file(options, message):
    with pytest.raises(SystemExit, match=message):
        main(["play", MISSING, "--model", "nokit"] + options)


@pytest.mark.parametrize("options", [["--load", "c=10p"], ["--load", "c=10pF", "--stop", "2ns"]])
def test_play_accepts_and_reaches_the_file(options):
    with pytest.raises(SystemExit, match=MISSING):
        main(["play", MISSING, "--model", "nokit"] + options)


@pytest.mark.parametrize("options, message", [
    (["--z0", "50q"], "check: --z0 '50q': expected a number"),
    (["--toggle-rate", "100Mq"], "check: --toggle-rate '100Mq': expected a number"),
    (["--toggle-rate", "100M", "--toggle-rate", "1Gs"], "check: --toggle-rate '1Gs'"),
    (["--line", "60q,50"], "check: --line Td '60q': expected a number"),
    (["--line", "60p,50F"], "check: --line Zo '50F': expected a number"),
    (["--line", "60p,50,1"], "check: --line '60p,50,1' must be TD,ZO"),
    (["--line", "NA/60p/54p,50"], "check: --line Td 'NA': expected a number"),
])
def test_check_refuses(options, message):
    with pytest.raises(SystemExit, match=message):
        main(["check", MISSING] + options)


def test_check_passes_the_values_on(monkeypatch, capsys):
    seen = {}

    def check_file(path, z0, toggle_rate, td_zo):
        seen.update(z0=z0, rates=toggle_rate, line=td_zo)
        return []

    monkeypatch.setattr(rules, "check_file", check_file)
    main(["check", MISSING, "--z0", "45ohm", "--toggle-rate", "1GHz", "--toggle-rate", "100M",
          "--line", "60ps/66p/54p,50/NA/45ohm"])
    assert seen["z0"] == 45.0
    assert seen["rates"] == pytest.approx([1e9, 1e8])
    assert seen["line"] == (Corners(60e-12, 66e-12, 54e-12), Corners(50.0, None, 45.0))
    assert seen["line"] == rules.parse_line("60p/66p/54p,50/NA/45")
    assert "0 findings" in capsys.readouterr().out
