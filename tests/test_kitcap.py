# =============================================================================
# test_kitcap.py   Kit PAD capacitance transform, factor solve and medians
# =============================================================================

import math
from pathlib import Path

import pytest

from handoffaudit.characterise import kitcap, study
from handoffaudit.characterise.kitcap import KitcapError, Point
from handoffaudit.kit.extract import junction_area
from handoffaudit.kit.netlist import CELL

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "tests" / "cases" / f"{CELL}_extracted.spice"

HEAD = [
    "* made-up pad",
    f".subckt {CELL} IN PAD VDDIO VSSIO",
]
WIRING = [
    "C1 PAD VSSIO 1.5f",
    "C2 VDDIO PAD 0.25p",
]
DEVICES = [
    "X1 PAD G1 VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=6 as=1 ps=3 w=5 l=0.6 m=3",
    "X2 VDDIO G2 PAD VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=4 pd=9 as=1.5",
    "+ ps=5 w=5 l=0.6",
]
SCALED = [
    "X1 PAD G1 VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=0.8 pd=2.4 as=1 ps=3 w=5 l=0.6 m=3",
    "X2 VDDIO G2 PAD VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=4 pd=9 as=0.6 ps=2 w=5 l=0.6",
]
OTHERS = [
    "C3 IN VSSIO 2f",
    "X3 IN PAD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1 l=0.6",
    "X4 G1 IN VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1 l=0.6",
    "R1 PAD IN sky130_fd_pr__res_generic_m3 w=1 l=0.1",
    "X5 PAD IN sky130_fd_pr__res_generic_po w=2 l=3.15",
]
TAIL = [f".ends {CELL}"]


def netlist(*parts):
    return "\n".join(line for part in parts for line in part) + "\n"


# -----------------------------------------------------------------------------
# Netlist transform
# -----------------------------------------------------------------------------

def test_reduce_by_hand():
    text = netlist(HEAD, WIRING, DEVICES, OTHERS, TAIL)
    reduction = kitcap.reduce(text, 0.4)

    # 1.5 fF + 250 fF out; PAD junctions 2 * 3 + 1.5 = 7.5 um2, at 0.4 it is 3.0
    assert reduction.capacitors == 2
    assert reduction.wiring_pf == pytest.approx(0.2515, rel=1e-12, abs=0)
    assert reduction.devices == 2
    assert junction_area(text) == pytest.approx(7.5, abs=1e-12)
    assert reduction.area_um2 == pytest.approx(3.0, abs=1e-12)

    note, lines = reduction.text.splitlines()[:2], reduction.text.splitlines()[2:]
    assert note == ["* kitcap: 2 capacitors on PAD (251.5 fF) taken out,",
                    "* PAD drain and source junctions of 2 devices scaled by 0.4"]
    assert lines == HEAD + SCALED + OTHERS + TAIL


def test_reduce_unit_factor_keeps_devices():
    text = netlist(HEAD, WIRING, DEVICES[:1], OTHERS, TAIL)
    reduction = kitcap.reduce(text, 1.0)
    assert reduction.text.splitlines()[2:] == HEAD + DEVICES[:1] + OTHERS + TAIL


def test_reduce_extracted_pad():
    text = EXTRACTED.read_text()
    reduction = kitcap.reduce(text, 0.5)
    assert reduction.area_um2 == pytest.approx(junction_area(text) / 2, rel=1e-5)
    assert reduction.devices > 0 and reduction.capacitors > 0
    kept = set(reduction.text.splitlines())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C") and "PAD" in words[1:3]:
            assert line not in kept


def test_reduce_keeps_ports(tmp_path):
    path = tmp_path / "reduced.spice"
    path.write_text(kitcap.reduce(EXTRACTED.read_text(), 0.5).text)
    study.check_ports(path)


@pytest.mark.parametrize("parts, message", [
    ((HEAD, DEVICES, OTHERS, TAIL), "no capacitor on PAD"),
    ((HEAD, WIRING, OTHERS, TAIL), "no transistor drain or source on PAD"),
    ((["* no subckt"], WIRING, DEVICES), "no subckt"),
    ((HEAD, WIRING, ["X1 PAD G1 VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 pd=6 as=1 ps=3"],
      TAIL), "without ad"),
    ((HEAD, WIRING, ["X1 PAD G1 VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=x pd=6"], TAIL),
     "unparsed ad"),
    ((HEAD, WIRING, DEVICES, ["D1 PAD VSSIO sky130_fd_pr__diode_pw2nd_05v5 area=1"], TAIL),
     "not scaled"),
    ((HEAD, WIRING, DEVICES, ["X9 VSSIO PAD sky130_fd_pr__diode_pw2nd_05v5 area=1"], TAIL),
     "not scaled"),
    ((HEAD, ["C1 PAD VSSIO 1.5u"], DEVICES, TAIL), "unparsed capacitance"),
])
def test_reduce_bad(parts, message):
    with pytest.raises(KitcapError, match=message):
        kitcap.reduce(netlist(*parts), 0.5)


@pytest.mark.parametrize("factor", [0.0, -1e-9, math.nan, math.inf])
def test_reduce_factor_limit(factor):
    text = netlist(HEAD, WIRING, DEVICES, TAIL)
    with pytest.raises(KitcapError, match="not positive"):
        kitcap.reduce(text, factor)


def test_reduce_least_factor():
    reduction = kitcap.reduce(netlist(HEAD, WIRING, DEVICES, TAIL), 1e-9)
    assert reduction.area_um2 == pytest.approx(7.5e-9, rel=1e-6)


# -----------------------------------------------------------------------------
# Factor solve
# -----------------------------------------------------------------------------

def test_solve_by_hand():
    # 0.8 pF per unit factor: 1.12 pF is 0.15 above the point at 0.5
    first, second = (1.0, 1.40), (0.5, 1.00)
    assert kitcap.solve_factor(first, second, 1.12) == pytest.approx(0.65, rel=1e-12)
    assert kitcap.solve_factor(second, first, 1.12) == pytest.approx(0.65, rel=1e-12)


def test_solve_least_factor():
    first, second = (1.0, 1.40), (0.5, 1.00)
    assert kitcap.solve_factor(first, second, 0.601) == pytest.approx(0.00125, rel=1e-9)
    with pytest.raises(KitcapError, match="not positive"):
        kitcap.solve_factor(first, second, 0.599)
    with pytest.raises(KitcapError, match="not positive"):
        kitcap.solve_factor(second, first, 0.599)


@pytest.mark.parametrize("first, second, message", [
    ((0.5, 1.0), (0.5, 1.4), "both points"),
    ((1.0, 1.2), (0.5, 1.2), "does not rise"),
    ((1.0, 1.0), (0.5, 1.4), "does not rise"),
    ((0.5, 1.4), (1.0, 1.0), "does not rise"),
    ((1.0, math.nan), (0.5, 1.0), "not finite"),
])
def test_solve_bad(first, second, message):
    with pytest.raises(KitcapError, match=message):
        kitcap.solve_factor(first, second, 1.12)


@pytest.mark.parametrize("c_comp, expected", [
    (1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
])
def test_landing_limit(c_comp, expected):
    assert kitcap.landed(c_comp, 1.0) is expected


def test_landing_bad():
    with pytest.raises(KitcapError):
        kitcap.landed(math.nan, 1.0)
    with pytest.raises(KitcapError):
        kitcap.landed(1.0, 0.0)


def tagged(tag, factor, c_comp):
    return Point(tag, factor, c_comp, Path("."), None)


def test_nearest_pair_both_orders():
    points = [tagged("unit", 1.0, 1.40), tagged("second", 0.5, 1.00),
              tagged("solved", 0.65, 1.13)]
    for ordered in (points, points[::-1]):
        first, second = kitcap.nearest_pair(ordered, 1.117)
        assert (first.factor, second.factor) == (0.65, 0.5)


def test_nearest_pair_one_factor():
    with pytest.raises(KitcapError, match="fewer than two"):
        kitcap.nearest_pair([tagged("unit", 0.5, 1.0), tagged("second", 0.5, 1.01)], 1.0)


def test_next_factor_solved():
    points = [tagged("unit", 1.0, 1.40), tagged("second", 0.5, 1.00)]
    factor, tag = kitcap.next_factor(points, 1.12)
    assert (factor, tag) == (pytest.approx(0.65, rel=1e-9), "solved")


def test_next_factor_floor():
    # 0.133 pF per half: the line meets 1.117 pF at a factor of -0.085
    points = [tagged("unit", 1.0, 1.405), tagged("second", 0.5, 1.272)]
    assert kitcap.next_factor(points, 1.117) == (kitcap.FLOOR_FACTOR, "floor")
    assert kitcap.outcome(points, 1.117) == "missed"


def test_next_factor_floor_above():
    points = [tagged("unit", 1.0, 1.405), tagged("second", 0.5, 1.272),
              tagged("floor", 0.01, 1.15)]
    assert kitcap.next_factor(points, 1.117) is None
    assert kitcap.outcome(points, 1.117) == "unreachable"


def test_next_factor_floor_below():
    # the floor at 1.10 pF and 0.5 at 1.272 pF bracket 1.117 pF
    points = [tagged("unit", 1.0, 1.405), tagged("second", 0.5, 1.272),
              tagged("floor", 0.01, 1.10)]
    factor, tag = kitcap.next_factor(points, 1.117)
    assert tag == "refined1"
    assert factor == pytest.approx(0.01 + 0.017 / (0.172 / 0.49), rel=1e-5)


def test_next_factor_landed():
    points = [tagged("unit", 1.0, 1.40), tagged("second", 0.5, 1.00),
              tagged("solved", 0.65, 1.1311)]
    assert kitcap.next_factor(points, 1.12) is None
    assert kitcap.outcome(points, 1.12) == "landed"
    points[-1] = tagged("solved", 0.65, 1.1313)
    assert kitcap.next_factor(points, 1.12)[1] == "refined1"
    assert kitcap.outcome(points, 1.12) == "missed"


# -----------------------------------------------------------------------------
# C_comp output
# -----------------------------------------------------------------------------

def test_read_ccomp_by_hand(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 0 0\n1e-8 1.65 1.6e-12\n2e-8 3.3 3.63e-12\n")
    assert kitcap.read_ccomp(path, 3.3) == pytest.approx(1.1, rel=1e-12)


@pytest.mark.parametrize("content, message", [
    (None, "missing"),
    ("", "fewer than"),
    ("0 0 0\n1e-8 1.65 x\n2e-8 3.3 3.63e-12\n", "unparsed"),
    ("0 0 0\n2e-8 3.3\n", "columns"),
    ("0 0 0\n1e-8 1.65 nan\n2e-8 3.3 3.63e-12\n", "not finite"),
    ("0 0 0\n2e-8 3.2 3.63e-12\n", "not 0 to 3.3 V"),
    ("0 0 0\n2e-8 3.3 -1e-12\n", "not positive"),
])
def test_read_ccomp_bad(tmp_path, content, message):
    path = tmp_path / "ramp.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(KitcapError, match=message):
        kitcap.read_ccomp(path, 3.3)


# -----------------------------------------------------------------------------
# Medians
# -----------------------------------------------------------------------------

LOADS = [1.1, 1.2, 1.5, 3.5, 15.6, 90.3, 551.1]
ERRORS = [10.0, -2.0, 4.0, 6.0, -30.0, -40.0, -50.0]


def rows(loads, errors):
    return [(name, load, 0.0, 1.0, 1.0, error)
            for name in study.liberty.TABLES for load, error in zip(loads, errors)]


def test_load_medians_by_hand():
    # lightest four: 10, -2, 4, 6 give 5 and, by size, 2, 4, 6, 10 give 5;
    # all seven: the median is -2 and of the sizes 10
    for loads, errors in ((LOADS, ERRORS), (LOADS[::-1], ERRORS[::-1])):
        light = kitcap.load_medians(rows(loads, errors), 4)
        every = kitcap.load_medians(rows(loads, errors))
        for name in study.liberty.TABLES:
            assert light[name] == (pytest.approx(5.0), pytest.approx(5.0))
            assert every[name] == (pytest.approx(-2.0), pytest.approx(10.0))


@pytest.mark.parametrize("count", [0, 8])
def test_load_medians_count_limit(count):
    with pytest.raises(KitcapError, match="lightest loads"):
        kitcap.load_medians(rows(LOADS, ERRORS), count)


def test_load_medians_limits_pass():
    table = rows(LOADS, ERRORS)
    assert kitcap.load_medians(table, 1)["cell_rise"][0] == pytest.approx(10.0)
    assert kitcap.load_medians(table, 7)["cell_rise"][0] == pytest.approx(-2.0)


def test_load_medians_missing_row():
    table = rows(LOADS, ERRORS)
    del table[0]
    with pytest.raises(KitcapError, match="cell_rise"):
        kitcap.load_medians(table, 4)


def test_load_medians_not_finite():
    with pytest.raises(KitcapError, match="not finite"):
        kitcap.load_medians(rows(LOADS, [math.nan] + ERRORS[1:]), 4)
