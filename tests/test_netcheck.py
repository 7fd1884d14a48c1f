# =============================================================================
# test_netcheck.py   PAD junction and OUT / OE_N pin checks
# =============================================================================

import csv
import math
import re
from pathlib import Path

import numpy as np
import pytest

from handoffaudit.characterise import build, decks, netcheck, study
from handoffaudit.characterise.netcheck import NetcheckError
from handoffaudit.kit import corners, extract, junction, liberty
from handoffaudit.kit.liberty import LibertyError
from handoffaudit.spice import runner

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "tests" / "cases" / "sky130_fd_io__top_gpiov2_extracted.spice"
RUNS = ROOT / "build" / "netcheck" / "tests"
CACHE = ROOT / "build" / "cache"


@pytest.fixture(scope="module")
def typ():
    return corners.load("typ")


def committed():
    if not COMMITTED.is_file():
        raise AssertionError(f"committed extracted netlist {COMMITTED} is missing")
    return COMMITTED.read_text()


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("difference, passes", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_junction_limit_both_sides(difference, passes):
    if passes:
        assert abs(netcheck.check_junction(difference, 1.0, "typ")) <= 10.0
        return
    with pytest.raises(NetcheckError) as error:
        netcheck.check_junction(difference, 1.0, "typ")
    message = str(error.value)
    for part in ("typ:", "PAD junction capacitance", "hand calculation 1.0000 pF",
                 "limit 10%"):
        assert part in message


def test_junction_error_by_hand():
    # 0.3 pF against 0.25 pF is 20% high; 0.2 pF against 0.25 pF is 20% low
    assert netcheck.junction_error(0.3, 0.25, "typ") == pytest.approx(20.0, rel=1e-12)
    assert netcheck.junction_error(0.2, 0.25, "typ") == pytest.approx(-20.0, rel=1e-12)


@pytest.mark.parametrize("difference, hand, message", [
    (float("nan"), 0.25, "not finite"), (0.25, 0.0, "not positive"),
    ("garbled", 0.25, "not a number"), (0.25, None, "not a number")])
def test_junction_garbled_inputs_fail(difference, hand, message):
    with pytest.raises(NetcheckError, match=message):
        netcheck.check_junction(difference, hand, "typ")


@pytest.mark.parametrize("measured, passes", [
    (0.0368 * 1.3499, True), (0.0368 * 1.3501, False),
    (0.0368 / 1.3499, True), (0.0368 / 1.3501, False)])
def test_pin_limit_both_sides(measured, passes):
    if passes:
        assert netcheck.check_pin(measured, 0.0368, "OUT", "min") <= 1.35
        return
    with pytest.raises(NetcheckError) as error:
        netcheck.check_pin(measured, 0.0368, "OUT", "min")
    message = str(error.value)
    for part in ("min:", "OUT capacitance", "kit Liberty's 36.80 fF", "limit 1.35"):
        assert part in message


def test_pin_ratio_either_order():
    # 45 fF against 36 fF and 36 fF against 45 fF are both 1.25 times apart
    assert netcheck.pin_ratio(0.045, 0.036, "OUT", "typ") == pytest.approx(1.25, rel=1e-12)
    assert netcheck.pin_ratio(0.036, 0.045, "OUT", "typ") == pytest.approx(1.25, rel=1e-12)


@pytest.mark.parametrize("measured, kit", [(0.0, 0.0368), (0.04, -0.0368),
                                           (float("inf"), 0.0368)])
def test_pin_garbled_inputs_fail(measured, kit):
    with pytest.raises(NetcheckError):
        netcheck.check_pin(measured, kit, "OE_N", "typ")


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_deck(typ):
    text = netcheck.deck(typ, '.include "pad.spice"')
    assert text.startswith("* netcheck: driver-off C_comp at typ\n")
    assert "VOE_N    oe_n     oe_step  0\nEOE_N    oe_step  0        unit 0 0\n" in text
    assert "VOE_N    oe_n     0" not in text
    assert text.count("\ntran ") == 1
    assert text.count("\nac lin 1 1e+06 1e+06\n") == decks.CCOMP_POINTS
    assert "alter EPAD gain = 3.3\n" in text
    assert "out_ramp" not in text and "alter EOUT" not in text
    assert netcheck.outputs() == ["ccomp_ramp.txt", "ccomp_ac.txt", "run.log"]


def test_zeroed_deck_ramp_is_the_dc_run_ramp(typ):
    # the junction figure is the difference of the two ramps, so both runs
    # must take the same ramp under the same options
    ramp = "\n".join(decks.ccomp_ramp_lines(typ)) + "\n"
    assert ramp in netcheck.deck(typ, "* header")
    assert ramp in decks.dc_deck(typ, "* header")
    options = [line for line in decks.dc_deck(typ, "* header").splitlines()
               if line.startswith(".options")]
    assert options == [".options klu abstol=1e-10"]
    assert options[0] + "\n" in netcheck.deck(typ, "* header")
    assert netcheck.state(typ) == decks.ramp_state(typ)


def test_full_run_is_the_build_dc_run(typ, tmp_path):
    # equal keys from other names, folders and netlist paths
    copy = tmp_path / "copy" / COMMITTED.name
    copy.parent.mkdir()
    copy.write_text(committed())
    full = netcheck.full_run("typ/full", typ, copy, tmp_path / "netcheck" / "typ" / "full")
    dc = build.column_runs(typ, COMMITTED, tmp_path / "build")[0]
    assert dc.name == "typ/dc" and full.name == "typ/full"
    assert full.key() == dc.key()
    assert full.deck != dc.deck and full.outputs == dc.outputs
    for name in ("ccomp_ramp.txt", "ccomp.txt", "out_ramp.txt", "oe_n_ramp.txt"):
        assert name in full.outputs


def test_runs_start_with_the_longest_full_run(tmp_path):
    loaded = {column: corners.load(column) for column in ("typ", "min", "max")}
    runs = netcheck.netcheck_runs(loaded, COMMITTED, COMMITTED, tmp_path)
    assert [run.name for run in runs] == ["max/full", "min/full", "typ/full",
                                          "max/zeroed", "min/zeroed", "typ/zeroed"]
    alone = netcheck.netcheck_runs({"typ": loaded["typ"]}, COMMITTED, COMMITTED, tmp_path)
    assert [run.name for run in alone] == ["typ/full", "typ/zeroed"]


def test_full_run_of_another_netlist_has_another_key(typ, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(committed() + "* nokit\n")
    assert netcheck.full_run("typ/full", typ, other, tmp_path).key() != \
        build.column_runs(typ, COMMITTED, tmp_path)[0].key()


def test_state_without_the_oe_n_source_fails(typ, monkeypatch):
    monkeypatch.setattr(decks, "pad_state", lambda *args, **kwargs: "VCCD vccd 0 1.8\n")
    with pytest.raises(NetcheckError, match="0 VOE_N lines"):
        netcheck.state(typ)


def test_missing_netlist_fails(typ, tmp_path):
    with pytest.raises(NetcheckError, match="netlist not found"):
        netcheck.check_run("typ/zeroed", typ, tmp_path / "nokit.spice", tmp_path)
    with pytest.raises(NetcheckError, match="netlist not found"):
        netcheck.full_run("typ/full", typ, tmp_path / "nokit.spice", tmp_path)


# -----------------------------------------------------------------------------
# Measurements from written outputs
# -----------------------------------------------------------------------------

def write_ramp(path, swing, capacitance):
    # pin and charge along a ramp, with the time column of wr_singlescale
    time = np.linspace(0, 20e-9, 101)
    voltage = swing * time / time[-1]
    np.savetxt(path, np.column_stack([time, voltage, capacitance * voltage]))
    return path


def write_ac(path, vcc, capacitance):
    # imag(-i) = 2 pi f C at every bias
    rows = [(decks.CCOMP_FREQUENCY, 2 * math.pi * decks.CCOMP_FREQUENCY * capacitance)
            for _ in decks.ccomp_biases(vcc)]
    np.savetxt(path, rows)
    return path


def outputs(folder, corner, full, zeroed, out=40e-15, oe_n=26e-15):
    """Outputs of the DC run (full) and of the zeroed run."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"full": {}, "zeroed": {}}
    for label, value, ac in (("full", full, "ccomp.txt"), ("zeroed", zeroed, "ccomp_ac.txt")):
        paths[label]["ccomp_ramp.txt"] = write_ramp(folder / f"{label}_ramp.txt",
                                                    corner.vcc, value)
        paths[label][ac] = write_ac(folder / f"{label}_ac.txt", corner.vcc, value)
    paths["full"]["out_ramp.txt"] = write_ramp(folder / "out.txt", corner.vccd, out)
    paths["full"]["oe_n_ramp.txt"] = write_ramp(folder / "oe_n.txt", corner.vccd, oe_n)
    return paths


class Hand:
    """Stand-in for a hand calculation of the given total (F)."""

    def __init__(self, total):
        self.total = total
        self.area = total * 0.9
        self.sidewall = total * 0.1


KIT_PINS = {"OUT": 0.0368, "OE_N": 0.0249}


def test_evaluate_by_hand(typ, tmp_path):
    # 1.96 pF less 1.71 pF is 0.25 pF, 4.2% above a 0.24 pF hand figure;
    # OUT 40 fF against 36.8 fF is 1.087 times, OE_N 26 fF against 24.9 fF 1.044
    paths = outputs(tmp_path, typ, 1.96e-12, 1.71e-12)
    result = netcheck.evaluate(typ, paths["full"], paths["zeroed"], Hand(0.24e-12), KIT_PINS)
    assert result.failures == []
    rows = {row["item"]: row for row in result.rows}
    junction_row = rows["PAD junction, ramp difference"]
    assert float(junction_row["value_pf"]) == pytest.approx(0.25, rel=1e-4)
    assert junction_row["deviation"] == "+4.17%" and junction_row["result"] == "pass"
    assert float(rows["C_comp full, AC 1 MHz"]["value_pf"]) == pytest.approx(1.96, rel=1e-4)
    assert rows["OUT pin"]["deviation"] == "1.087x" and rows["OUT pin"]["result"] == "pass"
    assert rows["OE_N pin"]["deviation"] == "1.044x"


def test_evaluate_misses(typ, tmp_path):
    # 0.25 pF against 0.2 pF is 25% high; OUT 50 fF is 1.359 times the kit's
    paths = outputs(tmp_path, typ, 1.96e-12, 1.71e-12, out=50e-15)
    result = netcheck.evaluate(typ, paths["full"], paths["zeroed"], Hand(0.2e-12), KIT_PINS)
    rows = {row["item"]: row for row in result.rows}
    assert rows["PAD junction, ramp difference"]["result"] == "MISS"
    assert rows["OUT pin"]["result"] == "MISS" and rows["OE_N pin"]["result"] == "pass"
    assert len(result.failures) == 2
    assert "+25.0% from the hand calculation" in result.failures[0]
    assert "1.359 times" in result.failures[1]


def test_garbled_output_cannot_run(typ, tmp_path):
    paths = outputs(tmp_path, typ, 1.96e-12, 1.71e-12)
    paths["zeroed"]["ccomp_ramp.txt"].write_text("0 0 0\n1e-9 garbled 1\n")
    result = netcheck.evaluate(typ, paths["full"], paths["zeroed"], Hand(0.25e-12), KIT_PINS)
    assert result.rows[-1]["result"] == "cannot run"
    assert "unparsed line" in result.failures[0]


def test_missing_pin_output_cannot_run(typ, tmp_path):
    paths = outputs(tmp_path, typ, 1.96e-12, 1.71e-12)
    paths["full"]["oe_n_ramp.txt"].unlink()
    result = netcheck.evaluate(typ, paths["full"], paths["zeroed"], Hand(0.25e-12), KIT_PINS)
    assert result.rows[-1]["item"] == "OE_N pin" and result.rows[-1]["result"] == "cannot run"
    assert "missing output file" in result.failures[0]


@pytest.mark.parametrize("name, item", [("ccomp_ramp.txt", "C_comp"),
                                        ("out_ramp.txt", "OUT pin")])
@pytest.mark.parametrize("how", ["file", "entry"])
def test_dc_run_without_an_output_cannot_run(typ, tmp_path, name, item, how):
    paths = outputs(tmp_path, typ, 1.96e-12, 1.71e-12)
    if how == "file":
        paths["full"][name].unlink()
    else:
        del paths["full"][name]
    result = netcheck.evaluate(typ, paths["full"], paths["zeroed"], Hand(0.25e-12), KIT_PINS)
    assert result.failures
    assert {row["item"]: row["result"] for row in result.rows}[item] == "cannot run"


def test_full_ac_is_read_from_the_dc_run(typ, tmp_path):
    # The zeroed run's ccomp_ac.txt is not a stand-in for the DC run's ccomp.txt.
    paths = outputs(tmp_path, typ, 1.96e-12, 1.71e-12)
    paths["full"]["ccomp_ac.txt"] = paths["full"].pop("ccomp.txt")
    result = netcheck.evaluate(typ, paths["full"], paths["zeroed"], Hand(0.25e-12), KIT_PINS)
    assert result.rows[-1]["result"] == "cannot run" and "ccomp.txt" in result.failures[0]


# ngspice's wrdata of the DC run's C_comp points: appendwrite gives one line
# of frequency and imag(-i(VPAD)) per bias point, as in the zeroed run's file
DC_CCOMP = """\
 1.00000000e+06  1.21171751e-05 
 1.00000000e+06  1.17387491e-05 
 1.00000000e+06  1.21487933e-05 
 1.00000000e+06  1.21706012e-05 
 1.00000000e+06  1.21613736e-05 
 1.00000000e+06  1.21744646e-05 
 1.00000000e+06  1.22221708e-05 
 1.00000000e+06  1.23183628e-05 
 1.00000000e+06  1.23997656e-05 
 1.00000000e+06  1.25218418e-05 
 1.00000000e+06  1.27767954e-05 
"""


def test_dc_run_ccomp_file_by_hand(typ, tmp_path):
    # trapezoid of the 11 points over 0 to 3.3 V, each imag(-i) / (2 pi 1 MHz)
    path = tmp_path / "ccomp.txt"
    path.write_text(DC_CCOMP)
    currents = np.array([float(line.split()[1]) for line in DC_CCOMP.splitlines()])
    each = currents / (2 * math.pi * 1e6)
    expected = (each[1:-1].sum() + (each[0] + each[-1]) / 2) / 10
    assert study.ac_capacitance(path, typ.vcc) == pytest.approx(expected, rel=1e-12, abs=0)
    assert expected == pytest.approx(1.947e-12, rel=1e-3)


@pytest.mark.parametrize("change", ["short", "appended", "garbled"])
def test_dc_run_ccomp_file_garbled_cannot_run(typ, tmp_path, change):
    lines = DC_CCOMP.splitlines()
    text = {"short": "\n".join(lines[:-1]), "appended": DC_CCOMP + DC_CCOMP,
            "garbled": DC_CCOMP.replace("1.22221708e-05", "1.22221708e-0x")}[change]
    paths = outputs(tmp_path, typ, 1.96e-12, 1.71e-12)
    paths["full"]["ccomp.txt"].write_text(text)
    result = netcheck.evaluate(typ, paths["full"], paths["zeroed"], Hand(0.25e-12), KIT_PINS)
    assert result.rows[-1]["result"] == "cannot run" and len(result.failures) == 1


def test_short_ramp_cannot_run(typ, tmp_path):
    # a ramp that stops short of Vcc is not a C_comp measurement
    paths = outputs(tmp_path, typ, 1.96e-12, 1.71e-12)
    write_ramp(paths["full"]["ccomp_ramp.txt"], 3.0, 1.96e-12)
    result = netcheck.evaluate(typ, paths["full"], paths["zeroed"], Hand(0.25e-12), KIT_PINS)
    assert "not 0 to 3.3 V" in result.failures[0]


def test_table_and_csv(typ, tmp_path):
    paths = outputs(tmp_path, typ, 1.96e-12, 1.71e-12)
    result = netcheck.evaluate(typ, paths["full"], paths["zeroed"], Hand(0.24e-12), KIT_PINS)
    path = netcheck.write_csv(result.rows, tmp_path / "netcheck.csv")
    with open(path, newline="") as handle:
        read = list(csv.DictReader(handle))
    assert read == result.rows
    lines = netcheck.table(result.rows).splitlines()
    assert lines[0].split()[:3] == ["corner", "figure", "value"]
    assert len(lines) == len(result.rows) + 1


# -----------------------------------------------------------------------------
# Zeroed and doubled copies
# -----------------------------------------------------------------------------

def test_zeroed_copy_touches_only_pad_junctions():
    text = committed()
    zeroed = junction.scale_junctions(text, 0.0)
    before, after = text.splitlines(), zeroed.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == 17
    for old, new in changed:
        assert " PAD " in f" {old} "
        for key in junction.GEOMETRY:
            assert f" {key}=0 " in f" {new} "
        keep = [word for word in old.split() if word.split("=")[0] not in junction.GEOMETRY]
        assert [word for word in new.split()
                if word.split("=")[0] not in junction.GEOMETRY] == keep
    assert extract.junction_area(zeroed) == 0.0


def test_doubled_copy_fails_the_junction_area_check():
    # planted: the PAD devices' ad, as, pd and ps doubled
    lef = extract.kit_file(extract.KIT_LEF).read_text()
    doubled = junction.scale_junctions(committed(), 2.0)
    assert extract.junction_area(doubled) == pytest.approx(
        2 * extract.junction_area(committed()), rel=1e-5)
    with pytest.raises(extract.ExtractionError, match="from the LEF's ANTENNADIFFAREA"):
        extract.check_junction_area(doubled, lef)


def test_doubled_copy_and_the_hand_calculation(typ):
    # The hand calculation follows the copy's geometry: twice the area term,
    # and a sidewall term that grows by more, because the gate edge (w = 5 um
    # a finger) is taken off the doubled perimeter.
    library = junction.corner_library(typ)
    single = junction.hand_capacitance(junction.mos_devices(committed()), library, typ)
    doubled = junction.hand_capacitance(
        junction.mos_devices(junction.scale_junctions(committed(), 2.0)), library, typ)
    assert doubled.area == pytest.approx(2 * single.area, rel=1e-5)
    assert doubled.sidewall > 3 * single.sidewall


def test_netlist_without_pad_devices_fails():
    text = committed().replace(" PAD ", " NOKIT_PAD ")
    with pytest.raises(junction.JunctionError, match="no MOS drain or source on PAD"):
        junction.scale_junctions(text, 0.0)


def test_pad_device_without_geometry_fails():
    text = committed().replace("X3 PAD a_4649_21550# VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 "
                               "ad=3.875 pd=6.55 ",
                               "X3 PAD a_4649_21550# VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 "
                               "pd=6.55 ")
    with pytest.raises(junction.JunctionError, match="X3\\): no ad on a device on PAD"):
        junction.scale_junctions(text, 0.0)


def test_netlist_without_the_cell_fails():
    with pytest.raises(junction.JunctionError, match="no .subckt sky130_fd_io__top_gpiov2"):
        junction.mos_devices("X1 PAD g 0 0 sky130_fd_pr__nfet_g5v0d10v5 ad=1\n")


# -----------------------------------------------------------------------------
# Kit pin capacitance
# -----------------------------------------------------------------------------

# column, OUT and OE_N capacitance as printed in the kit files (pF)
KIT_PIN_CAPACITANCE = [("typ", 0.036793, 0.024898), ("min", 0.036538, 0.024641),
                       ("max", 0.0369, 0.025004)]


@pytest.mark.parametrize("column, out, oe_n", KIT_PIN_CAPACITANCE)
def test_kit_pin_capacitance(column, out, oe_n):
    assert liberty.pin_capacitance(column, "OUT") == out
    assert liberty.pin_capacitance(column, "OE_N") == oe_n


def small_library(tmp_path, pins):
    path = tmp_path / "pins.lib"
    path.write_text('library ("pins") {\n'
                    '  capacitive_load_unit (1, "ff");\n'
                    '  cell ("sky130_fd_io__top_gpiov2") {\n' + pins + "  }\n}\n")
    return path


def test_pin_capacitance_unit(tmp_path):
    # 36.8 in a library whose unit is 1 fF is 0.0368 pF
    path = small_library(tmp_path, '    pin (OUT) { capacitance : 36.8; }\n'
                                   '    pin ("OE_N") { capacitance : 24.9; }\n')
    assert liberty.pin_capacitance_file(path, "OUT") == pytest.approx(0.0368, rel=1e-12)
    assert liberty.pin_capacitance_file(path, "OE_N") == pytest.approx(0.0249, rel=1e-12)


@pytest.mark.parametrize("pins, message", [
    ('    pin (OE_N) { capacitance : 24.9; }\n', "0 pin groups named OUT"),
    ('    pin (OUT) { capacitance : 36.8; }\n    pin (OUT) { capacitance : 36.8; }\n',
     "2 pin groups named OUT"),
    ('    pin (OUT) { direction : "input"; }\n', "has no capacitance"),
    ('    pin (OUT) { capacitance : 36.8fF; }\n', "is not a number"),
    ('    pin (OUT) { capacitance : 0; }\n', "is not positive"),
    ('    pin (OUT) { capacitance : 36.8; ', "is not closed")])
def test_pin_capacitance_garbled(tmp_path, pins, message):
    with pytest.raises(LibertyError, match=message):
        liberty.pin_capacitance_file(small_library(tmp_path, pins), "OUT")


def test_pin_capacitance_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.pin_capacitance_file(tmp_path / "nokit.lib", "OUT")


# -----------------------------------------------------------------------------
# ngspice at tt: the committed netlist and the planted junction multiplier
# -----------------------------------------------------------------------------

# The corner parameters under every junction capacitance of the 5 V cards:
# the NMOS cjs, cjsws and cjswgs are multiples of sw_nsd_pw_cj / 1.35E-03,
# the PMOS cjs is sw_psd_nw_cj and its sidewalls multiples of sw_psd_nw_cj /
# 7.3802e-4. A .param after the .lib line does not reach the PMOS cjs, so
# the plant copies the .lib section with its own copy of the parameter file.
PLANTED = re.compile(r"^(\.param\s+(?:sw_nsd_pw_cj|sw_psd_nw_cj)\s*=\s*)\{([^}]*)\}", re.M)
PLANTED_FILE = "planted_parameters.spice"


def planted_setup(corner, netlist):
    """Kit header and parameter file with the corner's MOS junction capacitances doubled.

    The netlist is left as it is. The corner files' __ajunction_mult
    parameters are not read by these cards, so doubling them changes nothing.
    """
    path, section = corners.model_library(corner)
    lines, planted = [], None
    for text, _ in junction.section_statements(path, section):
        words = text.split()
        if words[0].lower() != ".include":
            lines.append(text)
            continue
        target = (path.parent / words[1].strip("\"'")).resolve()
        copy, count = PLANTED.subn(r"\1{2 * (\2)}", target.read_text())
        if count:
            assert count == 2 and planted is None
            planted = copy
            lines.append(f'.include "{PLANTED_FILE}"')
        else:
            lines.append(f'.include "{target}"')
    assert planted is not None
    lines.append(decks.kit_header(corner, netlist).splitlines()[1])
    return "\n".join(lines), planted


def planted_run(name, corner, netlist, folder):
    header, parameters = planted_setup(corner, netlist)
    run = netcheck.check_run(name, corner, netlist, folder, header=header)
    run.files[PLANTED_FILE] = parameters
    return run


@pytest.fixture(scope="module")
def tt_runs(typ):
    """The committed netlist and its planted copy at tt, full and zeroed.

    The full run is the reference build's DC run at typ, which make leaves
    in the cache.
    """
    folder = RUNS / "typ"
    zeroed = netcheck.zeroed_copy(COMMITTED, folder)
    runs = [netcheck.full_run("full", typ, COMMITTED, folder / "full"),
            netcheck.check_run("zeroed", typ, zeroed, folder / "zeroed"),
            planted_run("planted full", typ, COMMITTED, folder / "planted_full"),
            planted_run("planted zeroed", typ, zeroed, folder / "planted_zeroed")]
    results = runner.execute_all(runs, cache_dir=CACHE, jobs=2)
    estimate = junction.hand_capacitance(junction.mos_devices(committed()),
                                         junction.corner_library(typ), typ)
    kit_pins = {pin: liberty.pin_capacitance("typ", pin) for pin in netcheck.PINS}
    return results, estimate, kit_pins


def test_committed_netlist_passes_at_tt(typ, tt_runs):
    results, estimate, kit_pins = tt_runs
    result = netcheck.evaluate(typ, results["full"], results["zeroed"], estimate, kit_pins)
    assert result.failures == []
    rows = {row["item"]: row for row in result.rows}
    assert rows["PAD junction, ramp difference"]["result"] == "pass"
    assert rows["OUT pin"]["result"] == rows["OE_N pin"]["result"] == "pass"


def test_planted_junction_multiplier_fails_at_tt(typ, tt_runs):
    results, estimate, _ = tt_runs
    full, _ = netcheck.capacitances(results["planted full"], typ)
    zeroed, _ = netcheck.capacitances(results["planted zeroed"], typ)
    # the plant took: the simulated junction is twice the hand figure
    assert (full - zeroed) / (estimate.total * 1e12) == pytest.approx(2.0, rel=0.05)
    with pytest.raises(NetcheckError, match="typ: PAD junction capacitance .* is \\+"):
        netcheck.check_junction(full - zeroed, estimate.total * 1e12, "typ")


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_exits_non_zero_on_a_miss(monkeypatch, capsys):
    from handoffaudit import __main__ as command
    monkeypatch.setattr(netcheck, "run_netcheck",
                        lambda *args, **kwargs: ([], ["typ: OUT capacitance ... (limit 1.35)"]))
    with pytest.raises(SystemExit) as exit_:
        command.main(["netcheck", "--netlist", str(COMMITTED), "--columns", "typ"])
    assert exit_.value.code == 1
    assert "netcheck: typ: OUT capacitance" in capsys.readouterr().out


def test_command_exits_non_zero_when_it_cannot_run(monkeypatch):
    from handoffaudit import __main__ as command

    def fail(*args, **kwargs):
        raise runner.RunError("run typ/full failed in build/netcheck/typ/full: no convergence")

    monkeypatch.setattr(netcheck, "run_netcheck", fail)
    with pytest.raises(SystemExit, match="netcheck: run typ/full failed"):
        command.main(["netcheck", "--netlist", str(COMMITTED), "--columns", "typ"])


def test_command_unknown_column():
    from handoffaudit import __main__ as command
    with pytest.raises(SystemExit, match="unknown column 'nokit'"):
        command.main(["netcheck", "--netlist", str(COMMITTED), "--columns", "nokit"])
