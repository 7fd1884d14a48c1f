# =============================================================================
# test_unit_factor.py   Unit suffix slips in C_comp and [Package]
# =============================================================================

import csv
import io
from pathlib import Path

import pytest

from handoffaudit.__main__ import main
from handoffaudit.audit import rules
from handoffaudit.audit.rules import RuleError
from handoffaudit.ibis import Component, Corners, Model, Package, Pin

CASES = Path(__file__).parent / "cases"
PICO  = 1e-12
SLIP  = "so a unit suffix is the likely cause"


def c_comp(typ, low=None, high=None):
    built = Model(name="gpio", model_type="3-state", c_comp=Corners(typ, low, high))
    return rules.c_comp_order(built)


def package(**changes):
    values = dict(r_pkg=Corners(0.06, 0.05, 0.07), l_pkg=Corners(3e-9, 2.5e-9, 3.5e-9),
                  c_pkg=Corners(1.2e-12, 1.0e-12, 1.4e-12))
    values.update(changes)
    pad = Component(name="gpio_pad", manufacturer="handoffaudit test bench",
                    package=Package(**values), pins=[Pin("1", "PAD", "gpio")])
    return rules.package_order(pad)


def slips(found):
    return [item for item in found if SLIP in item.action]


# -----------------------------------------------------------------------------
# Factor limit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["min", "max"])
@pytest.mark.parametrize("factor, named", [(99.0, False), (101.0, True)])
@pytest.mark.parametrize("direction", ["times", "of"])
def test_factor_just_past_100(column, factor, named, direction):
    """Two columns, the second one far above or far below typ."""
    value = PICO * factor if direction == "times" else PICO / factor
    found = c_comp(PICO, **{"low" if column == "min" else "high": value})
    assert bool(slips(found)) == named
    if named:
        [item] = found
        assert (item.severity, item.column, item.limit) == ("error", column, "factor below 100")
        relation = "101 times" if direction == "times" else "1/101 of"
        assert item.action.startswith(f"C_comp {column} is {relation} typ")
        assert item.action.endswith(f"check the scale letters of typ and {column}")


def test_order_keeps_its_own_action_below_the_factor():
    found = c_comp(PICO, 0.5 * PICO, PICO / 99)
    assert [item.action for item in found] == \
        ["C_comp typ is larger than max; write the columns by magnitude"]


def test_factor_of_exactly_100_is_named():
    assert slips(c_comp(PICO, 0.5 * PICO, 100 * PICO))


# -----------------------------------------------------------------------------
# Column named
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corners, column, reference, relation", [
    ((572.6162, 0.5 * PICO, 0.65 * PICO), "typ", "max", "8.809e+14 times"),
    ((PICO, 0.9 * PICO, 1.1e-9), "max", "typ", "1100 times"),
    ((PICO, 0.9e-15, 1.1 * PICO), "min", "typ", "1/1111 of"),
    ((PICO, 0.9 * PICO, 0.9e-15), "max", "min", "1/1000 of"),
    ((0.9e-15, PICO, 1.1 * PICO), "typ", "min", "1/1111 of"),
])
def test_one_column_off_is_named_alone(corners, column, reference, relation):
    found = c_comp(*corners)
    [item] = found
    assert item.column == column
    assert item.action.startswith(f"C_comp {column} is {relation} {reference} (")
    assert item.action.endswith(f"check the scale letter of {column}")


def test_issue_case_by_hand():
    """572.6162qF is read as 572.6162 F; max is 650 fF, 8.809e14 times less."""
    [item] = c_comp(572.6162, 0.5 * PICO, 0.65 * PICO)
    assert item.measured == pytest.approx(572.6162)
    assert item.reference == pytest.approx(0.65e-12)
    assert item.action == ("C_comp typ is 8.809e+14 times max (572.6162F against 650.0fF), "
                           "so a unit suffix is the likely cause; check the scale letter of typ")


@pytest.mark.parametrize("corners", [(10 * PICO, PICO, 100 * PICO), (10 * PICO, 100 * PICO, PICO)])
def test_outer_columns_far_apart_are_named_together(corners):
    """Each outer column is 10 times from typ, and 100 times from the other."""
    [item] = c_comp(*corners)
    assert item.column == "max"
    assert item.action.endswith("check the scale letters of min and max")


def test_every_column_apart():
    found = c_comp(PICO, 1e-15, 1e-9)
    assert [(item.column, item.action.split(" (")[0]) for item in found] == [
        ("min", "C_comp min is 1/1000 of typ"), ("max", "C_comp max is 1000 times typ")]


@pytest.mark.parametrize("corners", [(PICO, 0.0, 2 * PICO), (PICO, -PICO, 2 * PICO),
                                     (0.0, 0.0, 0.0)])
def test_zero_or_sign_change_is_no_unit_slip(corners):
    assert slips(c_comp(*corners)) == []


# -----------------------------------------------------------------------------
# [Package]
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, corners, unit", [
    ("r_pkg", Corners(0.06, 0.05, 70.0), "70.0Ohm"),
    ("l_pkg", Corners(3e-9, 2.5e-6, 3.5e-9), "2.5uH"),
    ("c_pkg", Corners(1.2e-9, 1.0e-12, 1.4e-12), "1.2nF"),
])
def test_package_slip(name, corners, unit):
    [item] = package(**{name: corners})
    assert item.keyword == f"[Package] {name.capitalize()}"
    assert SLIP in item.action and f"({unit} against" in item.action


@pytest.mark.parametrize("factor, named", [(99.0, False), (101.0, True)])
def test_package_factor_just_past_100(factor, named):
    found = package(c_pkg=Corners(1.2e-12, 1.2e-12 / factor, 1.2e-12))
    assert bool(slips(found)) == named


def test_zero_package_has_no_finding():
    zero = Corners(0.0, 0.0, 0.0)
    assert package(r_pkg=zero, l_pkg=zero, c_pkg=zero) == []


def test_voltage_range_is_not_judged_for_units():
    built = Model(name="gpio", model_type="3-state", c_comp=Corners(PICO, PICO, PICO),
                  voltage_range=Corners(3.3, 3.0, 3600.0))
    assert rules.voltage_range_order(built) == []


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def test_na_typ_fails():
    with pytest.raises(RuleError, match="NA in the typ column"):
        c_comp(None, PICO, 2 * PICO)


def test_missing_c_comp_fails():
    with pytest.raises(RuleError, match="no C_comp"):
        rules.c_comp_order(Model(name="gpio", model_type="3-state", c_comp=None))


def test_check_names_the_unit_from_a_file(tmp_path, capsys):
    text = (CASES / "roundtrip_demo_out_33.ibs").read_text()
    line = "C_comp          3.00pF       2.80pF       3.20pF"
    assert line in text
    path = tmp_path / "slip.ibs"
    path.write_text(text.replace(line, "C_comp          572.6162qF   2.80pF       3.20pF"))
    report = tmp_path / "slip.csv"
    with pytest.raises(SystemExit) as caught:
        main(["check", str(path), "--csv", str(report)])
    assert caught.value.code == 1
    rows = [row for row in csv.DictReader(io.StringIO(report.read_text()))
            if row["keyword"] == "C_comp"]
    assert len(rows) == 1
    assert rows[0]["column"] == "typ"
    assert "C_comp typ is 1.789e+14 times max (572.6162F against 3.2pF)" in rows[0]["action"]
    assert "1 errors" in capsys.readouterr().out
