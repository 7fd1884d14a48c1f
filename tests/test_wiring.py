# =============================================================================
# test_wiring.py   PAD wiring capacitance against the layout calculation
# =============================================================================

import math
import re
from pathlib import Path

import pytest

from handoffaudit.kit import wiring
from handoffaudit.kit.common import capacitance
from handoffaudit.kit.wiring import WIRING_RATIO, WiringError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "tests" / "cases" / "sky130_fd_io__top_gpiov2_extracted.spice"

MET3, MET4, MET5, VIA4 = (70, 20), (71, 20), (72, 20), (71, 44)
MET4_LABEL, MET5_LABEL = (71, 5), (72, 5)

# Coefficients of the hand-worked cases, aF/um2 and aF/um
TECH = """\
tech
  format 35
  handworked
end

aliases
  allm3 *m3,rm3
  allm4 *m4,rm4
  allm5 *m5,rm5
end

cifinput
style handworked
  scalefactor 10 nanometers
  calma NWELL 64 20
  calma DIFF 65 20
  calma TAP 65 44
  calma POLY 66 20
  calma CONT 66 44
  calma LI 67 20
  calma MCON 67 44
  calma MET1 68 20
  calma VIA1 68 44
  calma MET2 69 20
  calma VIA2 69 44
  calma MET3 70 20
  calma VIA3 70 44
  calma MET4 71 20
  calma VIA4 71 44
  calma MET5 72 20
  calma MET4TXT 71 5
  calma MET5TXT 72 5
end

extract
 style handworked
 units microns
 planeorder well    1
 planeorder active  2
 planeorder locali  3
 planeorder metal1  4
 planeorder metal2  5
 planeorder metal3  6
 planeorder metal4  7
 planeorder metal5  8
 defaultareacap   allm3 metal3 30
 defaultperimeter allm3 metal3 35
 defaultareacap   allm4 metal4 20
 defaultperimeter allm4 metal4 30
 defaultareacap   allm5 metal5 10
 defaultperimeter allm5 metal5 40
 defaultoverlap   allm4 metal4 allm3 metal3 50
 defaultoverlap   allm5 metal5 allm4 metal4 70
 defaultoverlap   allm5 metal5 allm3 metal3 25
 sidehalo 8
 defaultsidewall  allm3 metal3 60 0.5
 defaultsidewall  allm4 metal4 70 0.5
 defaultsidewall  allm5 metal5 80 0.5
 defaultsideoverlap allm5 metal5 allm4 metal4 45
 defaultsideoverlap allm4 metal4 allm5 metal5 15
 defaultsideoverlap allm5 metal5 allm3 metal3 20
 defaultsideoverlap allm3 metal3 allm5 metal5 5
 defaultsideoverlap allm4 metal4 allm3 metal3 40
 defaultsideoverlap allm3 metal3 allm4 metal4 12
end
"""

# Fringe spread F(m, d) = (2/pi) atan(m d), m = 0.02 x the pair's area
# coefficient: 1.4/um for metal 5 and 4, 0.5/um for metal 5 and 3, and
# 0.2/um for metal 5 to substrate. Values used below:
#   F(1.4, 2) = 0.781624   F(1.4, 5) = 0.909666   F(1.4, 6) = 0.924567
#   F(1.4, 8) = 0.943309   F(0.5, 8) = 0.844042   F(0.2, 2) = 0.242238
#   F(0.2, 5) = 0.5        F(0.2, 8) = 0.644385


def write_tech(folder, text=TECH):
    path = folder / "handworked.tech"
    path.write_text(text)
    return path


def write_layout(folder, boxes, texts, cell="top"):
    """Boxes and labels in um, as ((layer, datatype), x1, y1, x2, y2)."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for spec, *corners in boxes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(*corners))
    for spec, name, x, y in texts:
        top.shapes(layout.layer(*spec)).insert(db.DText(name, x, y))
    path = folder / "handworked.gds"
    layout.write(str(path))
    return path


def calculate(folder, boxes, texts, tech=TECH, cell="top"):
    gds = write_layout(folder, boxes, texts)
    return wiring.calculate(gds, cell, "PAD", write_tech(folder, tech))


PAD_ON_MET5 = [(MET5_LABEL, "PAD", 2.5, 5.0)]


# -----------------------------------------------------------------------------
# Hand-worked layouts
# -----------------------------------------------------------------------------

def by_partner(result, term):
    found = {}
    for part in result.parts:
        if part.term == term:
            found[part.partner] = found.get(part.partner, 0.0) + part.value
    return found


def test_half_over_another_net(tmp_path):
    # PAD is a 10 x 10 um square on metal 5, half over another net's metal 4
    #   overlap    50 um2 x 70 aF/um2                =  3500 aF
    #   substrate  50 um2 x 10 aF/um2                =   500 aF
    #   perimeter  40 um  x 40 aF/um                 =  1600 aF
    #     less the fringe that ends on metal 4 beside the right edge,
    #     10 um x 40 aF/um x F(0.2, 5)               =  -200 aF
    #   fringe     PAD's right edge onto metal 4 over 0-5 um,
    #     10 um x 45 aF/um x F(1.4, 5)               = 409.349 aF
    #              metal 4's left edge onto PAD over 0-5 um,
    #     10 um x 15 aF/um x F(1.4, 5)               = 136.450 aF
    #   total                                          5945.799 aF
    result = calculate(tmp_path, [(MET5, 0, 0, 10, 10), (MET4, 5, 0, 15, 10)], PAD_ON_MET5)
    terms = result.layer_terms()
    assert list(terms) == ["met5"]
    assert terms["met5"]["overlap"] == pytest.approx(3500e-18, rel=1e-9)
    assert terms["met5"]["substrate"] == pytest.approx(500e-18, rel=1e-9)
    assert terms["met5"]["perimeter"] == pytest.approx(1400e-18, rel=1e-6)
    assert terms["met5"]["sidewall"] == 0
    assert by_partner(result, "fringe") == pytest.approx(
        {"met4 below": 409.349e-18, "met4 edges below": 136.450e-18}, rel=1e-5)
    assert result.total == pytest.approx(5945.799e-18, rel=1e-6)


def test_another_net_above_half(tmp_path):
    # PAD on metal 4 with another net's metal 5 over half of it
    #   overlap    50 um2 x 70 aF/um2 = 3500 aF (metal 5 over metal 4)
    #   substrate 100 um2 x 20 aF/um2 = 2000 aF (nothing below)
    #   perimeter  40 um  x 30 aF/um  = 1200 aF (the fringe goes up, none taken off)
    #   fringe     PAD's right edge up onto metal 5,
    #     10 um x 15 aF/um x F(1.4, 5) = 136.450 aF
    #              metal 5's left edge down onto PAD,
    #     10 um x 45 aF/um x F(1.4, 5) = 409.349 aF
    #   total                            7245.799 aF
    result = calculate(tmp_path, [(MET4, 0, 0, 10, 10), (MET5, 5, 0, 15, 10)],
                       [(MET4_LABEL, "PAD", 2.5, 5.0)])
    terms = result.layer_terms()["met4"]
    assert terms["overlap"] == pytest.approx(3500e-18, rel=1e-9)
    assert terms["substrate"] == pytest.approx(2000e-18, rel=1e-9)
    assert terms["perimeter"] == pytest.approx(1200e-18, rel=1e-9)
    assert by_partner(result, "fringe") == pytest.approx(
        {"met5 above": 136.450e-18, "met5 edges above": 409.349e-18}, rel=1e-5)
    assert result.total == pytest.approx(7245.799e-18, rel=1e-6)


def test_metal_between_shields(tmp_path):
    # PAD on metal 5 over a metal 3 square of one net, with a 4 x 10 um strip
    # of a second net on metal 4 in between
    #   metal 5 over metal 4   40 um2 x 70 aF/um2 = 2800 aF
    #   metal 5 over metal 3   60 um2 x 25 aF/um2 = 1500 aF (rest is shielded)
    #   substrate               0 um2             =    0 aF
    #   perimeter              40 um  x 40 aF/um  = 1600 aF
    #   fringe                 the strip's right edge up onto PAD over 0-6 um,
    #     10 um x 15 aF/um x F(1.4, 6)            = 138.685 aF
    #   total                                       6038.685 aF
    result = calculate(tmp_path, [(MET5, 0, 0, 10, 10), (MET4, 0, 0, 4, 10),
                                  (MET3, 0, 0, 10, 10)], PAD_ON_MET5)
    assert by_partner(result, "overlap") == pytest.approx(
        {"met4 below": 2800e-18, "met3 below": 1500e-18}, rel=1e-9)
    assert by_partner(result, "fringe") == pytest.approx({"met4 edges below": 138.685e-18},
                                                         rel=1e-5)
    assert result.layer_terms()["met5"]["substrate"] == 0
    assert result.total == pytest.approx(6038.685e-18, rel=1e-6)


def test_own_metal_below_shields_without_coupling(tmp_path):
    # PAD on metal 5, joined by a via to its own metal 4 under half of it
    #   metal 5  substrate  50 um2 x 10 aF/um2 =  500 aF (over its own metal 4, none)
    #            perimeter  40 um  x 40 aF/um  = 1600 aF
    #   metal 4  substrate  50 um2 x 20 aF/um2 = 1000 aF
    #            perimeter  30 um  x 30 aF/um  =  900 aF
    #   the metal 4 top edge fringes onto PAD's own metal 5, which is no capacitor
    #   total                                    4000 aF
    result = calculate(tmp_path, [(MET5, 0, 0, 10, 10), (VIA4, 1, 1, 2, 2),
                                  (MET4, 0, 0, 10, 5)], PAD_ON_MET5)
    terms = result.layer_terms()
    assert terms["met5"] == pytest.approx({"overlap": 0, "substrate": 500e-18,
                                           "perimeter": 1600e-18, "sidewall": 0, "fringe": 0},
                                          rel=1e-9)
    assert terms["met4"] == pytest.approx({"overlap": 0, "substrate": 1000e-18,
                                           "perimeter": 900e-18, "sidewall": 0, "fringe": 0},
                                          rel=1e-9)
    assert result.total == pytest.approx(4000e-18, rel=1e-9)


# -----------------------------------------------------------------------------
# Sidewall and fringe
# -----------------------------------------------------------------------------

def parallel(separation):
    """PAD and another net as 100 x 2 um strips on metal 5."""
    return ([(MET5, 0, 0, 100, 2), (MET5, 0, 2 + separation, 100, 4 + separation)],
            [(MET5_LABEL, "PAD", 50.0, 1.0), (MET5_LABEL, "B", 50.0, 3 + separation)])


def test_sidewall_by_hand(tmp_path):
    # Two 100 um strips on metal 5, 2 um apart
    #   sidewall   100 um x 80 aF / (2 + 0.5) um     = 3200 aF
    #   perimeter taken off beyond the neighbour,
    #     100 um x 40 aF/um x (1 - F(0.2, 2))        = -3031.048 aF
    #   substrate 200 um2 x 10 aF/um2                = 2000 aF
    #   perimeter 204 um  x 40 aF/um                 = 8160 aF
    #   total                                          10328.952 aF
    result = calculate(tmp_path, *parallel(2.0))
    assert by_partner(result, "sidewall") == pytest.approx({"met5 beside": 3200e-18}, rel=1e-9)
    assert by_partner(result, "perimeter")["met5 beside"] == pytest.approx(-3031.048e-18,
                                                                          rel=1e-6)
    assert by_partner(result, "fringe") == {}
    assert result.total == pytest.approx(10328.952e-18, rel=1e-6)


@pytest.mark.parametrize("separation, expected", [
    (7.99, 100 * 80 / (7.99 + 0.5) * 1e-18),   # just inside the 8 um sidehalo
    (8.0, 0.0),
    (8.01, 0.0),
])
def test_sidewall_reach(tmp_path, separation, expected):
    result = calculate(tmp_path, *parallel(separation))
    assert result.layer_terms()["met5"]["sidewall"] == pytest.approx(expected, rel=1e-9)


def test_fringe_by_hand(tmp_path):
    # PAD is 100 x 10 um on metal 5, with another net's 2 um wide metal 4
    # strip along the outside of its top edge
    #   fringe     PAD's top edge onto metal 4 over 0-2 um,
    #     100 um x 45 aF/um x F(1.4, 2)              = 3517.309 aF
    #              metal 4's lower edge onto PAD over 0-8 um,
    #     100 um x 15 aF/um x F(1.4, 8)              = 1414.964 aF
    #   perimeter taken off where metal 4 holds the fringe,
    #     100 um x 40 aF/um x F(0.2, 2)              = -968.952 aF
    #   substrate 1000 um2 x 10 aF/um2               = 10000 aF
    #   perimeter  220 um  x 40 aF/um                = 8800 aF
    #   total                                          22763.321 aF
    boxes = [(MET5, 0, 0, 100, 10), (MET4, 0, 10, 100, 12)]
    result = calculate(tmp_path, boxes, [(MET5_LABEL, "PAD", 50.0, 5.0)])
    assert by_partner(result, "fringe") == pytest.approx(
        {"met4 below": 3517.309e-18, "met4 edges below": 1414.964e-18}, rel=1e-6)
    assert by_partner(result, "perimeter") == pytest.approx(
        {"substrate": 8800e-18, "met4 below": -968.952e-18}, rel=1e-6)
    assert result.total == pytest.approx(22763.321e-18, rel=1e-6)


@pytest.mark.parametrize("gap, reached", [(7.99, True), (8.0, False), (8.01, False)])
def test_fringe_reach(tmp_path, gap, reached):
    # metal 4 of another net starts the gap away from PAD's top edge
    boxes = [(MET5, 0, 0, 100, 10), (MET4, 0, 10 + gap, 100, 20 + gap)]
    result = calculate(tmp_path, boxes, [(MET5_LABEL, "PAD", 50.0, 5.0)])
    fringe = by_partner(result, "fringe")
    if reached:
        # 100 um x 45 aF/um x (F(1.4, 8) - F(1.4, 7.99)) and the same from metal 4
        assert set(fringe) == {"met4 below", "met4 edges below"}
        assert fringe["met4 below"] == pytest.approx(
            100 * 45 * 2 / math.pi * (math.atan(1.4 * 8) - math.atan(1.4 * 7.99)) * 1e-18,
            rel=1e-6)
    else:
        assert fringe == {}


def test_fringe_shielded_by_metal_between(tmp_path):
    # PAD is 100 x 10 um on metal 5. Outside its top edge another net's
    # metal 3 runs the whole length 8 um deep, and a third net's metal 4
    # covers the left half of it.
    #   PAD's top edge onto metal 4,  50 um x 45 aF/um x F(1.4, 8) = 2122.446 aF
    #                  onto metal 3,  50 um x 20 aF/um x F(0.5, 8) =  844.042 aF
    #     (the left half of metal 3 is shielded)
    #   metal 4's lower edge onto PAD, 50 um x 15 aF/um x F(1.4, 8) = 707.482 aF
    #   metal 3's lower edge onto PAD, 100 um x 5 aF/um x F(0.5, 8) = 422.021 aF
    #     (metal 4 is not between them there)
    #   perimeter taken off, 100 um x 40 aF/um x F(0.2, 8)         = -2577.539 aF
    boxes = [(MET5, 0, 0, 100, 10), (MET3, 0, 10, 100, 18), (MET4, 0, 10, 50, 18)]
    result = calculate(tmp_path, boxes, [(MET5_LABEL, "PAD", 50.0, 5.0)])
    assert by_partner(result, "fringe") == pytest.approx(
        {"met4 below": 2122.446e-18, "met3 below": 844.042e-18,
         "met4 edges below": 707.482e-18, "met3 edges below": 422.021e-18}, rel=1e-6)
    removed = by_partner(result, "perimeter")
    assert removed["met4 below"] + removed["met3 below"] == pytest.approx(-2577.539e-18,
                                                                         rel=1e-6)


@pytest.mark.parametrize("blockers, runs", [
    # one blocker hides the other, in both orders
    ([(0, 100, 30, 0), (0, 100, 20, 1)], [[0, 100, 20, True]]),
    ([(0, 100, 20, 1), (0, 100, 30, 0)], [[0, 100, 20, True]]),
    # overlapping blockers, the nearer wins where both stand
    ([(0, 60, 30, 0), (40, 100, 20, 1)], [[0, 40, 30, False], [40, 100, 20, True]]),
    ([(40, 100, 20, 1), (0, 60, 30, 0)], [[0, 40, 30, False], [40, 100, 20, True]]),
    # nothing in front of the rest of the edge
    ([(10, 20, 5, 0)], [[0, 10, 80, None], [10, 20, 5, False], [20, 100, 80, None]]),
])
def test_nearest_blocker(blockers, runs):
    assert wiring.nearest(blockers, 100, 80) == runs


def test_nearest_blocker_many(monkeypatch):
    # the numpy path for many blockers agrees with the plain one
    blockers = [(7 * index % 90, 7 * index % 90 + 11, 13 * index % 70, index % 2)
                for index in range(wiring.SMALL + 8)]
    many = wiring.nearest(blockers, 100, 80)
    monkeypatch.setattr(wiring, "SMALL", len(blockers))
    assert wiring.nearest(blockers, 100, 80) == many


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

HALF = [(MET5, 0, 0, 10, 10), (MET4, 5, 0, 15, 10)]


def test_missing_cell_fails(tmp_path):
    with pytest.raises(WiringError, match="cell nokit is not in"):
        calculate(tmp_path, HALF, PAD_ON_MET5, cell="nokit")


def test_missing_pad_label_fails(tmp_path):
    with pytest.raises(WiringError, match="no PAD label"):
        calculate(tmp_path, HALF, [(MET5_LABEL, "VSS", 2.5, 5.0)])


def test_pad_label_off_the_metal_fails(tmp_path):
    with pytest.raises(WiringError, match="touches no met5 shape"):
        calculate(tmp_path, HALF, [(MET5_LABEL, "PAD", 50.0, 50.0)])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(WiringError, match="layout not found"):
        wiring.calculate(tmp_path / "nokit.gds", "top", "PAD", write_tech(tmp_path))


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(WiringError, match="technology file not found"):
        wiring.read_rules(tmp_path / "nokit.tech")


def test_missing_extract_section_fails(tmp_path):
    text = TECH[:TECH.index("extract\n")]
    with pytest.raises(WiringError, match="no extract section"):
        wiring.read_rules(write_tech(tmp_path, text))


def test_missing_style_fails(tmp_path):
    with pytest.raises(WiringError, match="style nokit not found"):
        wiring.read_rules(write_tech(tmp_path), style="nokit")
    with pytest.raises(WiringError, match="not found"):
        wiring.read_rules(write_tech(tmp_path, TECH.replace(" style handworked\n", "")))


@pytest.mark.parametrize("line, message", [
    (" defaultareacap   allm5 metal5 10\n", "no default area capacitance for met5"),
    (" defaultperimeter allm5 metal5 40\n", "no default perimeter capacitance for met5"),
    (" defaultoverlap   allm5 metal5 allm4 metal4 70\n", "no overlap capacitance for met5 over met4"),
    (" defaultsidewall  allm5 metal5 80 0.5\n", "no default sidewall capacitance for met5"),
    (" defaultsideoverlap allm5 metal5 allm4 metal4 45\n",
     "no sideoverlap capacitance for met5 edges to met4"),
    (" sidehalo 8\n", "no sidehalo"),
])
def test_missing_coefficient_fails(tmp_path, line, message):
    assert line in TECH
    with pytest.raises(WiringError, match=message):
        calculate(tmp_path, HALF, PAD_ON_MET5, tech=TECH.replace(line, ""))


@pytest.mark.parametrize("old, new, message", [
    ("allm5 metal5 10", "allm5 metal5 1O", "'1O' is not a number"),
    ("allm5 metal5 allm4 metal4 70", "allm5 metal5 allm4 70", "unparsed line"),
    ("defaultareacap   allm5", "defaultarea allm5", "unknown extract keyword"),
    ("units microns", "units lambda", "units microns"),
    ("planeorder metal4  7", "planeorder metal4  seven", "unparsed line"),
    ("allm5 metal5 80 0.5", "allm5 metal5 8O 0.5", "'8O' is not a number"),
    ("allm5 metal5 80 0.5", "allm5 metal5 80 0.5 1", "unparsed line"),
    ("sidehalo 8", "sidehalo eight", "'eight' is not a number"),
])
def test_garbled_line_fails(tmp_path, old, new, message):
    assert old in TECH
    with pytest.raises(WiringError, match=message):
        wiring.read_rules(write_tech(tmp_path, TECH.replace(old, new)))


# -----------------------------------------------------------------------------
# Extracted sum and the limit
# -----------------------------------------------------------------------------

SMALL = """\
.subckt top PAD VSS A
C0 PAD VSS 1f
C1 A PAD 2.5f
C2 A VSS 7f
.ends top
"""


def test_extracted_sum_by_hand():
    # 1 fF + 2.5 fF on PAD, the 7 fF between A and VSS is not PAD's
    assert wiring.extracted_total(SMALL, cell="top") == pytest.approx(3.5e-15, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (SMALL.replace("2.5f", "2.5q"), "unparsed capacitance"),
    (SMALL.replace("C1 A PAD 2.5f", "C1 A PAD"), "unparsed capacitor line"),
    (SMALL.replace("PAD VSS 1f", "B VSS 1f").replace("A PAD", "A B"), "wiring is lost"),
    (SMALL.replace("top", "nokit"), "no .subckt top"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(WiringError, match=message):
        wiring.extracted_total(text, cell="top")


@pytest.mark.parametrize("ratio", [WIRING_RATIO * 0.9999, 1 / (WIRING_RATIO * 0.9999)])
def test_just_inside_the_limit_passes(ratio):
    assert wiring.check(ratio * 4e-13, 4e-13) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [WIRING_RATIO * 1.0001, 1 / (WIRING_RATIO * 1.0001)])
def test_just_past_the_limit_fails(ratio):
    with pytest.raises(WiringError, match="times the layout calculation"):
        wiring.check(ratio * 4e-13, 4e-13)


@pytest.mark.parametrize("extracted, calculated", [(0.0, 4e-13), (4e-13, 0.0), (-1e-13, 4e-13)])
def test_non_positive_capacitance_fails(extracted, calculated):
    with pytest.raises(WiringError, match="not positive"):
        wiring.check(extracted, calculated)


# -----------------------------------------------------------------------------
# Kit layout
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_wiring():
    return wiring.calculate()


def committed_text():
    if not COMMITTED.is_file():
        raise AssertionError(f"committed extracted netlist {COMMITTED} is missing")
    return COMMITTED.read_text()


def planted(text, scale):
    """Copy with every capacitor on PAD scaled, or dropped for a scale of 0."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "C" and "PAD" in words[1:3]:
            if scale == 0:
                continue
            line = " ".join(words[:3] + [f"{capacitance(words[3]) * scale:.6e}"])
        out.append(line)
    return "\n".join(out) + "\n"


def test_kit_calculation_has_every_term(kit_wiring):
    terms = kit_wiring.layer_terms()
    for layer in ("li", "met1", "met2", "met3", "met4", "met5"):
        assert all(terms[layer][term] > 0 for term in ("overlap", "substrate", "perimeter",
                                                       "fringe")), layer
    for layer in ("li", "met1", "met2", "met3", "met4"):
        assert terms[layer]["sidewall"] > 0, layer
    assert sum(sum(row.values()) for row in terms.values()) == pytest.approx(kit_wiring.total)


def test_clean_netlist_passes(kit_wiring):
    wiring.check(wiring.extracted_total(committed_text()), kit_wiring.total)


def test_pad_wiring_removed_fails(kit_wiring):
    removed = planted(committed_text(), 0)
    assert not re.search(r"^C\S* (PAD \S+|\S+ PAD) ", removed, re.MULTILINE)
    with pytest.raises(WiringError, match="wiring is lost"):
        wiring.check(wiring.extracted_total(removed), kit_wiring.total)


def test_pad_wiring_doubled_fails(kit_wiring):
    clean = wiring.extracted_total(committed_text())
    doubled = wiring.extracted_total(planted(committed_text(), 2))
    assert doubled == pytest.approx(2 * clean, rel=1e-6)
    with pytest.raises(WiringError, match="times the layout calculation"):
        wiring.check(doubled, kit_wiring.total)
