# =============================================================================
# test_kit_liberty.py   Kit Liberty reader, arc selection and interpolation
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from handoffaudit.kit import liberty
from handoffaudit.kit.corners import CornerError
from handoffaudit.kit.liberty import LibertyError, Table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return CASES / f"liberty_{name}.lib"


# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------

# column, PAD capacitance as printed in the kit file (pF)
KIT_CAPACITANCE = [("typ", 1.117215), ("min", 1.163007), ("max", 1.047768)]


@pytest.mark.parametrize("column, capacitance", KIT_CAPACITANCE)
def test_kit_pad_capacitance(column, capacitance):
    assert liberty.read(column).capacitance == capacitance


@pytest.mark.parametrize("column", ["typ", "min", "max"])
def test_kit_thresholds_and_units(column):
    kit = liberty.read(column)
    thresholds = kit.thresholds
    assert (thresholds.input_rise, thresholds.input_fall) == (50.0, 50.0)
    assert (thresholds.output_rise, thresholds.output_fall) == (50.0, 50.0)
    assert thresholds.slew("rise") == thresholds.slew("fall") == (20.0, 80.0)
    assert thresholds.derate == 1.0
    assert kit.time_unit == "1ns"
    assert kit.capacitance_unit == "1.000000 pf"


@pytest.mark.parametrize("column", ["typ", "min", "max"])
def test_kit_arc_axes(column):
    kit = liberty.read(column)
    for table in kit.tables.values():
        assert table.transition.tolist() == [0.01, 0.26, 0.51, 0.76, 1, 1.25, 1.5]
        assert len(table.load) == 7
        # the load index includes the pin's own capacitance
        assert table.load[0] == pytest.approx(kit.capacitance + 0.01, abs=1e-5)
        assert table.load[-1] == pytest.approx(kit.capacitance + 550, abs=1e-3)


def test_kit_hand_reading():
    # read by hand from the tt file: the OUT to PAD arc for DM = 110 and
    # SLOW = 0, its first row and the fifth load (15.5797 pF)
    kit = liberty.read("typ")
    assert kit.tables["cell_fall"].at(0.01, 15.5797) == pytest.approx(5.2617501, abs=1e-9)
    assert kit.tables["rise_transition"].at(0.26, 1.17888) == pytest.approx(1.2102841,
                                                                          abs=1e-9)
    # the OE_N enable arc gives 1.2354038 at the lightest load
    assert kit.tables["rise_transition"].at(0.01, 1.12721) == pytest.approx(1.2040302,
                                                                          abs=1e-9)


def test_kit_hand_interpolation():
    # mid-cell of cell_rise between 0.01 and 0.26 ns and 3.46242 and 15.5797 pF:
    # the mean of 3.7187524, 4.8931601, 3.8206229 and 4.9946909
    kit = liberty.read("typ")
    value = kit.tables["cell_rise"].at((0.01 + 0.26) / 2, (3.46242 + 15.5797) / 2)
    assert value == pytest.approx(4.356806575, abs=1e-9)


def test_kit_arc_line():
    assert liberty.read("typ").arc_line == 3742


def test_unknown_corner():
    with pytest.raises(CornerError, match="nokit"):
        liberty.read("nokit")


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        liberty.read_file(tmp_path / "liberty_missing.lib")


# -----------------------------------------------------------------------------
# Arc selection
# -----------------------------------------------------------------------------

def test_one_arc_among_decoys():
    kit = liberty.read_file(case("one_arc"))
    assert kit.capacitance == 1.2
    # the matching arc's tables start at 1.026, 2.026, 3.026 and 4.026 ns;
    # every decoy's start 10 ns or more higher
    assert kit.tables["cell_rise"].values[0, 0] == 1.026
    assert kit.tables["rise_transition"].values[0, 0] == 2.026
    assert kit.tables["cell_fall"].values[0, 0] == 3.026
    assert kit.tables["fall_transition"].values[0, 0] == 4.026
    assert kit.thresholds.derate == 1.0


def test_no_arc():
    with pytest.raises(LibertyError, match=r": 0 OUT to PAD combinational arcs"):
        liberty.read_file(case("no_arc"))


def test_two_arcs():
    with pytest.raises(LibertyError, match=r": 2 OUT to PAD combinational arcs"):
        liberty.read_file(case("two_arcs"))


@pytest.mark.parametrize("text, state", [
    ("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )",
     {"OE_N": False, "DM[2]": True, "DM[1]": True, "DM[0]": False, "SLOW": False}),
    ("((DM[1]&!SLOW))", {"DM[1]": True, "SLOW": False}),
    ("ENABLE_H", {"ENABLE_H": True}),
])
def test_when(text, state):
    assert liberty.parse_when(text) == state


@pytest.mark.parametrize("text", [
    "", "( )", "!OE_N | SLOW", "!OE_N & ", "(!OE_N & SLOW", "!OE_N & !OE_N",
    "!OE_N & OE_N", "!!OE_N", "OE_N'", "(A) & (B)",
])
def test_when_garbled(text):
    with pytest.raises(LibertyError):
        liberty.parse_when(text)


# -----------------------------------------------------------------------------
# Garbled and incomplete files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("bad_values", "values rows"),
    ("unclosed", "is not closed"),
    ("bad_when", "not a conjunction"),
    ("no_capacitance", "has no capacitance"),
    ("no_threshold", "has no slew_upper_threshold_pct_fall"),
    ("bad_template", "has variables"),
])
def test_bad_file(name, message):
    with pytest.raises(LibertyError, match=message):
        liberty.read_file(case(name))


def test_no_derate():
    kit = liberty.read_file(case("no_derate"))
    assert kit.thresholds.derate is None
    assert kit.thresholds.derate_factor == 1.0


def test_units_and_swapped_axes():
    # the same tables as the one-arc case, in ps and fF with the load first
    ours = liberty.read_file(case("units"))
    theirs = liberty.read_file(case("one_arc"))
    assert ours.capacitance == pytest.approx(1.2, abs=1e-12)
    assert ours.thresholds.slew("rise") == (30.0, 70.0)
    assert ours.thresholds.derate == 0.5
    for name in liberty.TABLES:
        np.testing.assert_allclose(ours.tables[name].transition,
                                   theirs.tables[name].transition, rtol=1e-12)
        np.testing.assert_allclose(ours.tables[name].load, theirs.tables[name].load,
                                   rtol=1e-12)
        np.testing.assert_allclose(ours.tables[name].values, theirs.tables[name].values,
                                   rtol=1e-12)


LIBRARY = """library (x) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  %s
}
"""


@pytest.mark.parametrize("body, message", [
    ("delay_model : table_lookup", "not closed by ';'"),
    ("delay_model table_lookup;", "expected ':' or '('"),
    ("cell (a) { pin (b) { }", "is not closed"),
    ("cell (a) { } }", "without a group"),
    ('date : "a;', "cannot read"),
    ("/* open comment", "unclosed comment"),
    ("define (a, b c);", "expected ',' or ')'"),
    ("delay_model : ;", "has no value"),
    ("cell (a) ;; ", "expected a name"),
    ("\\ x", "cannot read"),
])
def test_garbled_syntax(body, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.parse(LIBRARY % body)


def test_two_libraries():
    with pytest.raises(LibertyError, match="exactly one library"):
        liberty.parse(LIBRARY % "" + LIBRARY % "")


def test_comments_keep_line_numbers():
    text = "/* one\n two\n */\nlibrary (x) {\n  a : b\n}\n"
    with pytest.raises(LibertyError, match="line 5"):
        liberty.parse(text)


# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

# Made-up table: no two corners of any cell are equal, and the values are
# not bilinear over the whole grid.
TRANSITION = np.array([0.1, 0.3, 0.7])
LOAD = np.array([1.0, 2.0, 5.0, 10.0])
VALUES = np.array([
    [1.0, 1.5, 2.9, 6.1],
    [1.2, 1.8, 3.4, 6.6],
    [1.7, 2.2, 4.1, 7.9],
])
TABLE = Table("cell_rise", TRANSITION, LOAD, VALUES)


def bilinear(x0, x1, y0, y1, v00, v10, v01, v11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return (1 - u) * (1 - v) * v00 + u * (1 - v) * v10 + (1 - u) * v * v01 + u * v * v11


def test_grid_points():
    for row, transition in enumerate(TRANSITION):
        for column, load in enumerate(LOAD):
            assert TABLE.at(transition, load) == pytest.approx(VALUES[row, column],
                                                               abs=1e-12)


@pytest.mark.parametrize("transition, load, cell", [
    (0.2, 1.4, (0, 0)),         # first cell, off the grid in both axes
    (0.25, 7.5, (0, 2)),        # last load interval
    (0.6, 1.9, (1, 0)),         # last transition interval
    (0.65, 9.0, (1, 2)),        # last interval of both axes
    (0.3, 3.5, (1, 1)),         # on a transition grid line, between loads
    (0.5, 2.0, (1, 1)),         # on a load grid line, between transitions
])
def test_off_grid(transition, load, cell):
    row, column = cell
    expected = bilinear(TRANSITION[row], TRANSITION[row + 1], LOAD[column],
                        LOAD[column + 1], VALUES[row, column], VALUES[row + 1, column],
                        VALUES[row, column + 1], VALUES[row + 1, column + 1],
                        transition, load)
    assert TABLE.at(transition, load) == pytest.approx(expected, abs=1e-12)


def test_off_grid_by_hand():
    # transition 0.6 is three quarters of 0.3 to 0.7, load 7.5 half of 5 to 10:
    # 0.125 * 3.4 + 0.375 * 4.1 + 0.125 * 6.6 + 0.375 * 7.9
    assert TABLE.at(0.6, 7.5) == pytest.approx(5.75, abs=1e-12)


def test_edges_inclusive():
    assert TABLE.at(0.7, 10.0) == pytest.approx(7.9, abs=1e-12)
    assert TABLE.at(0.1, 1.0) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("transition, load", [
    (0.7 + 1e-9, 5.0), (0.1 - 1e-9, 5.0), (0.3, 10.0 + 1e-9), (0.3, 1.0 - 1e-9),
])
def test_outside_raises(transition, load):
    with pytest.raises(LibertyError, match="outside the table"):
        TABLE.at(transition, load)


# -----------------------------------------------------------------------------
# Use
# -----------------------------------------------------------------------------

def test_not_used_by_the_model():
    """The kit values are a reference only; no model code may read them."""
    for path in (ROOT / "handoffaudit").rglob("*.py"):
        if path.parent.name in ("ibis",) or path.name == "build.py":
            assert "liberty" not in path.read_text(), path
