# =============================================================================
# test_rules.py   QA rules of the check command
# =============================================================================

import csv
import io
import math
from dataclasses import replace
from pathlib import Path

import pytest

from handoffaudit.__main__ import main
from handoffaudit.audit import findings, rules
from handoffaudit.audit.rules import RuleError
from handoffaudit.characterise.build import IBIS_PATH
from handoffaudit.ibis import (Component, Corners, IbisFile, Model, Package, Pin, Ramp,
                               Slope, ViTable, Waveform, read_file, write_file)
from handoffaudit.ibis.figures import inductance_capacitance
from handoffaudit.ibis.model import COLUMNS

CASES = Path(__file__).parent / "cases"
REFERENCE = Path(__file__).resolve().parents[1] / IBIS_PATH

# Per column: Vcc, pull-down and pull-up resistance
VCC = {"typ": 3.3, "min": 3.0, "max": 5.5}
RD  = {"typ": 40.0, "min": 65.0, "max": 28.0}
RU  = {"typ": 55.0, "min": 90.0, "max": 35.0}

AXIS      = [-5.5, -1.0, 0.0, 0.05, 0.1, 1.1, 2.9, 6.6, 11.0]
R_FIXTURE = 50.0

# Waveform shape: share of the swing at each time, per column
TIME   = [0.0, 0.2e-9, 0.7e-9, 2e-9]
SHARES = {"typ": (0.0, 0.3, 0.8, 1.0),
          "min": (0.0, 0.2, 0.7, 1.0),
          "max": (0.0, 0.4, 0.9, 1.0)}

# 20 to 80% times of those shapes by hand
T2080 = {"typ": 0.7e-9 - 0.2e-9 * 0.2 / 0.3,
         "min": 0.7e-9 + 1.3e-9 / 3 - 0.2e-9,
         "max": 0.6e-9 - 0.1e-9}

GND = {column: 0.0 for column in COLUMNS}

# "IBIS Corners and Parameter Passing", "Adding Param Line Example"
TD = Corners(60e-12, 66e-12, 54e-12)
ZO = Corners(50.0, 55.0, 45.0)


# -----------------------------------------------------------------------------
# Models built in memory
# -----------------------------------------------------------------------------

def table(current, relative=False):
    rows = [Corners(*(current(volts, column) for column in COLUMNS)) for volts in AXIS]
    return ViTable(list(AXIS), rows, relative)


def level(state, column, v_fixture):
    """Pin voltage of the resistor divider of driver and fixture."""
    if state == "low":
        return v_fixture * RD[column] / (RD[column] + R_FIXTURE)
    return (v_fixture * RU[column] + VCC[column] * R_FIXTURE) / (RU[column] + R_FIXTURE)


def wave(start, end, v_fixture, shares=SHARES):
    first = {column: level(start, column, v_fixture[column]) for column in COLUMNS}
    last = {column: level(end, column, v_fixture[column]) for column in COLUMNS}
    rows = [Corners(*(first[column] + shares[column][index] * (last[column] - first[column])
                      for column in COLUMNS)) for index in range(len(TIME))]
    return Waveform(r_fixture=R_FIXTURE, v_fixture=v_fixture["typ"],
                    v_fixture_min=v_fixture["min"], v_fixture_max=v_fixture["max"],
                    time=list(TIME), voltage=rows)


def slopes(start, end, v_fixture, times=T2080):
    swing = {column: abs(level(end, column, v_fixture[column])
                         - level(start, column, v_fixture[column])) for column in COLUMNS}
    return Corners(*(Slope(0.6 * swing[column], times[column]) for column in COLUMNS))


def model(**changes):
    built = Model(
        name="gpio", model_type="3-state", c_comp=Corners(1e-12, 0.9e-12, 1.1e-12),
        voltage_range=Corners(VCC["typ"], VCC["min"], VCC["max"]),
        pulldown=table(lambda volts, column: volts / RD[column]),
        pullup=table(lambda volts, column: -volts / RU[column], relative=True),
        gnd_clamp=table(lambda volts, column: 0.0),
        power_clamp=table(lambda volts, column: 0.0, relative=True),
        ramp=Ramp(dv_dt_r=slopes("low", "high", GND), dv_dt_f=slopes("high", "low", VCC),
                  r_load=R_FIXTURE),
        rising_waveforms=[wave("low", "high", GND), wave("low", "high", VCC)],
        falling_waveforms=[wave("high", "low", GND), wave("high", "low", VCC)])
    return replace(built, **changes)


def package(**changes):
    built = Package(r_pkg=Corners(0.06, 0.05, 0.07), l_pkg=Corners(3e-9, 2.5e-9, 3.5e-9),
                    c_pkg=Corners(1.2e-12, 1.0e-12, 1.4e-12))
    return replace(built, **changes)


def component(**changes):
    return Component(name="gpio_pad", manufacturer="handoffaudit test bench",
                     package=package(**changes), pins=[Pin("1", "PAD", "gpio")])


def set_current(built, name, volts, column, value):
    rows = getattr(built, name)
    index = rows.voltage.index(volts)
    rows.current[index] = replace(rows.current[index], **{column: value})
    return built


def exchange(rows, first, second):
    return ViTable(list(rows.voltage),
                   [replace(point, **{first: point.column(second),
                                      second: point.column(first)})
                    for point in rows.current], rows.relative)


def of_rule(found, rule):
    return [item for item in found if item.rule == rule]


def demo():
    return read_file(CASES / "roundtrip_demo_out_33.ibs")


# -----------------------------------------------------------------------------
# Clean model
# -----------------------------------------------------------------------------

def test_clean_model_has_no_error():
    found = rules.check_model(model(), component())
    assert findings.errors(found) == []
    assert {item.severity for item in found} == {"note"}
    for rule in (rules.CORNER_ORDER, rules.MAGNITUDE_ORDER, rules.EDGE_DIRECTION,
                 rules.MONOTONIC):
        assert of_rule(found, rule) == []


def test_clean_model_reports_every_figure():
    found = rules.check_model(model(), component())
    assert len(of_rule(found, rules.RO)) == 2 * len(COLUMNS)
    assert len(of_rule(found, rules.LARGE_SIGNAL)) == 2 * len(COLUMNS)
    assert len(of_rule(found, rules.RAMP_MATCH)) == 2 * len(COLUMNS)
    assert len(of_rule(found, rules.END_POINTS)) == 4 * len(COLUMNS) * 2
    assert len(of_rule(found, rules.WAVEFORM_LENGTH)) == 1
    assert len(of_rule(found, rules.LC_RANGE)) == 1


# -----------------------------------------------------------------------------
# Corner order
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("supplies", [Corners(3.3, 3.0, 5.5), Corners(3.3, 5.5, 3.0),
                                      Corners(5.5, 3.3, 3.0)])
def test_common_range_is_between_every_column_rails(supplies):
    built = model(voltage_range=supplies)
    assert rules.common_range(built, COLUMNS) == (0.0, 3.0)
    assert rules.common_range(built, ("typ",)) == (0.0, supplies.typ)


@pytest.mark.parametrize("share, failed", [(1.0201, True), (1.0199, False)])
def test_corner_order_just_past_two_percent(share, failed):
    # 72.5 mA at 2.9 V, where 2% is above the 0.1 mA floor
    built = set_current(model(), "pulldown", 2.9, "min", 2.9 / RD["typ"] * share)
    found = of_rule(rules.check_model(built), rules.CORNER_ORDER)
    assert bool(found) == failed
    if failed:
        assert len(found) == 1
        assert found[0].severity == "error" and found[0].column == "min"
        assert found[0].keyword == "[Pulldown] at 2.9 V"
        assert found[0].reference == pytest.approx(2.9 / RD["typ"])
        assert "min is stronger than typ at 1 of" in found[0].action


@pytest.mark.parametrize("excess, failed", [(0.101e-3, True), (0.099e-3, False)])
def test_corner_order_just_past_the_floor(excess, failed):
    # 1.25 mA at 0.05 V, where 2% is below the 0.1 mA floor
    built = set_current(model(), "pulldown", 0.05, "min", 0.05 / RD["typ"] + excess)
    found = of_rule(rules.check_model(built), rules.CORNER_ORDER)
    assert bool(found) == failed


@pytest.mark.parametrize("volts", [6.6, 11.0, -5.5, -1.0])
def test_corner_order_outside_a_column_range_is_not_judged(volts):
    built = set_current(model(), "pulldown", volts, "min", 10 * volts / RD["max"])
    assert of_rule(rules.check_model(built), rules.CORNER_ORDER) == []


def test_corner_order_negative_currents_by_magnitude():
    built = set_current(model(), "pullup", 1.1, "typ", -1.1 / RU["max"] * 1.03)
    found = of_rule(rules.check_model(built), rules.CORNER_ORDER)
    assert [(item.column, item.keyword) for item in found] == \
        [("typ", "[Pullup] at 1.1 V")]


@pytest.mark.parametrize("name", ["pulldown", "pullup"])
def test_min_and_max_exchanged(name):
    built = model()
    setattr(built, name, exchange(getattr(built, name), "min", "max"))
    found = rules.check_model(built)
    order = of_rule(found, rules.CORNER_ORDER)
    keyword = rules.KEYWORDS[name]
    assert len(order) == 1
    assert order[0].severity == "error"
    assert order[0].action.startswith(f"the min and max columns of {keyword} look exchanged")


def test_typ_and_max_exchanged():
    built = model()
    built.pullup = exchange(built.pullup, "typ", "max")
    order = of_rule(rules.check_model(built), rules.CORNER_ORDER)
    assert [item.column for item in order] == ["typ"]
    assert order[0].action.startswith("the typ and max columns of [Pullup] look exchanged")


@pytest.mark.parametrize("order", [1, -1])
def test_corner_order_names_the_worst_point(order):
    # two reversed points, 5% and 20% past typ, placed in both orders
    factors = [1.05, 1.20][::order]
    built = model()
    for volts, factor in zip((1.1, 2.9), factors):
        set_current(built, "pulldown", volts, "min", volts / RD["typ"] * factor)
    found = of_rule(rules.check_model(built), rules.CORNER_ORDER)
    worst = 1.1 if order == -1 else 2.9
    assert [item.keyword for item in found] == [f"[Pulldown] at {worst:g} V"]
    assert "at 2 of" in found[0].action


def test_voltage_range_reversed():
    built = model(voltage_range=Corners(3.3, 3.6, 5.5))
    found = of_rule(rules.check_model(built), rules.CORNER_ORDER)
    assert [(item.keyword, item.column) for item in found] == [("[Voltage Range]", "min")]
    assert "low supply of the weak corner" in found[0].action


def test_na_column_is_left_out_of_the_order():
    built = model()
    built.pulldown = ViTable(list(AXIS), [replace(point, min=None)
                                          for point in built.pulldown.current])
    built.pulldown = exchange(built.pulldown, "typ", "max")
    found = of_rule(rules.check_model(built), rules.CORNER_ORDER)
    assert [item.column for item in found] == ["typ"]


def test_partial_na_fails():
    built = set_current(model(), "pulldown", 1.1, "min", None)
    found = of_rule(rules.check_model(built), rules.CORNER_ORDER)
    assert [item.severity for item in found] == ["error"]
    assert "NA at 1 of 9 rows of the min column" in found[0].action


def test_no_row_in_the_common_range_fails():
    built = model()
    built.pulldown = ViTable([7.0, 8.0], [Corners(0.2, 0.1, 0.3), Corners(0.3, 0.2, 0.4)])
    found = of_rule(rules.check_model(built), rules.CORNER_ORDER)
    assert [item.severity for item in found] == ["error"]
    assert "no row of [Pulldown]" in found[0].action


def test_clamps_are_not_judged_by_column_order():
    # the Min clamp conducts more than the Max clamp, as a hot junction does
    built = model(gnd_clamp=table(lambda volts, column:
                                  min(volts, 0.0) / {"typ": 20, "min": 10, "max": 40}[column]))
    assert of_rule(rules.check_model(built), rules.CORNER_ORDER) == []


# -----------------------------------------------------------------------------
# Magnitude order
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("column, value, failed", [
    ("min", math.nextafter(1e-12, 1.0), True),
    ("min", 1e-12, False),
    ("max", math.nextafter(1e-12, 0.0), True),
    ("max", 1e-12, False),
])
def test_c_comp_just_past_exact(column, value, failed):
    built = model(c_comp=replace(model().c_comp, **{column: value}))
    found = of_rule(rules.check_model(built), rules.MAGNITUDE_ORDER)
    assert bool(found) == failed
    if failed:
        assert found[0].keyword == "C_comp" and found[0].severity == "error"
        low = "min" if column == "min" else "typ"
        high = "typ" if column == "min" else "max"
        assert found[0].action == \
            f"C_comp {low} is larger than {high}; write the columns by magnitude"


@pytest.mark.parametrize("corners", [Corners(1.0, 1.2, 0.8), Corners(1.0, 1.1, 0.9)])
def test_c_comp_exchanged(corners):
    found = of_rule(rules.check_model(model(c_comp=corners)), rules.MAGNITUDE_ORDER)
    assert len(found) == 1
    assert found[0].action.startswith("C_comp min and max look exchanged")


def test_c_comp_na_columns_are_skipped():
    assert of_rule(rules.check_model(model(c_comp=Corners(1.0, None, 0.9))),
                   rules.MAGNITUDE_ORDER)[0].column == "typ"
    assert of_rule(rules.check_model(model(c_comp=Corners(1.0, None, None))),
                   rules.MAGNITUDE_ORDER) == []


def test_missing_c_comp_fails():
    found = of_rule(rules.check_model(model(c_comp=None)), rules.MAGNITUDE_ORDER)
    assert [item.severity for item in found] == ["error"]


@pytest.mark.parametrize("name", ["r_pkg", "l_pkg", "c_pkg"])
def test_package_order(name):
    values = getattr(package(), name)
    changed = component(**{name: Corners(values.typ, values.max, values.min)})
    found = of_rule(rules.check_model(model(), changed), rules.MAGNITUDE_ORDER)
    assert [(item.model, item.keyword) for item in found] == \
        [("gpio_pad", f"[Package] {name.capitalize()}")]


# -----------------------------------------------------------------------------
# Ro and the series resistor
# ("Reading a driver's output resistance and rise time from an IBIS file",
# "Reading Ro from the V-I tables", "Choosing the damping resistor Rs = Z0 - Ro")
# -----------------------------------------------------------------------------

def test_ro_and_rs_of_the_worked_example():
    found = rules.check_model(demo().model("DEMO_OUT_33"))
    ro = {item.column: item for item in of_rule(found, rules.RO)
          if item.keyword == "[Pulldown]"}
    assert [round(ro[column].measured, 1) for column in COLUMNS] == [11.0, 13.7, 9.0]
    assert "Rs = Z0 - Ro = 39.0 ohm" in ro["typ"].action
    large = [item for item in of_rule(found, rules.LARGE_SIGNAL)
             if item.keyword == "[Pulldown] at 3.3 V"]
    assert round(large[0].measured, 1) == 26.8
    assert {item.severity for item in of_rule(found, rules.RO)} == {"note"}


def test_rs_follows_z0():
    found = rules.check_model(demo().model("DEMO_OUT_33"), z0=75.0)
    typ = [item for item in of_rule(found, rules.RO)
           if item.keyword == "[Pulldown]" and item.column == "typ"][0]
    assert "Rs = Z0 - Ro = 64.0 ohm" in typ.action


def test_ro_above_z0_is_a_note():
    found = rules.check_model(model(), z0=30.0)
    notes = {item.column: item for item in of_rule(found, rules.RO)
             if item.keyword == "[Pulldown]"}
    assert "no series resistor" in notes["typ"].action
    assert "Rs = Z0 - Ro = 2.0 ohm" in notes["max"].action
    assert findings.errors(found) == []


def test_ro_between_sparse_rows():
    built = model(pulldown=ViTable([-5.5, 0.0, 0.5, 11.0],
                                   [Corners(*(volts / RD[column] for column in COLUMNS))
                                    for volts in (-5.5, 0.0, 0.5, 11.0)]))
    ro = {item.column: item.measured for item in of_rule(rules.check_model(built), rules.RO)
          if item.keyword == "[Pulldown]"}
    assert ro == pytest.approx(RD, rel=1e-9)


def fitted_ro(points, relative):
    """Ro by hand: inverse least-squares slope, sign turned for [Pullup]."""
    count = len(points)
    mean_volts = sum(volts for volts, _ in points) / count
    mean_amps = sum(amps for _, amps in points) / count
    slope = (sum((volts - mean_volts) * (amps - mean_amps) for volts, amps in points)
             / sum((volts - mean_volts) ** 2 for volts, _ in points))
    return -1 / slope if relative else 1 / slope


def between(left, right, volts):
    return left[1] + (right[1] - left[1]) * (volts - left[0]) / (right[0] - left[0])


@pytest.mark.parametrize("relative", [False, True])
@pytest.mark.parametrize("axis", [[-0.5, 0.03, 0.3],           # window in the last interval
                                  [-0.5, 0.03, 0.3, 2.0]])     # window inside
def test_ro_window_ends_off_the_grid(axis, relative):
    sign = -1 if relative else 1
    currents = {"typ": [-0.021, 0.0011, 0.0093, 0.04],
                "min": [-0.013, 0.0007, 0.0061, 0.03],
                "max": [-0.034, 0.0016, 0.0142, 0.05]}
    rows = ViTable(list(axis), [Corners(*(sign * currents[column][index] for column in COLUMNS))
                                for index in range(len(axis))], relative)
    name = "pullup" if relative else "pulldown"
    found = {item.column: item.measured
             for item in of_rule(rules.check_model(model(**{name: rows})), rules.RO)
             if item.keyword == rules.KEYWORDS[name]}
    for column in COLUMNS:
        points = [(volts, sign * currents[column][index]) for index, volts in enumerate(axis)]
        window = [(0.0, between(points[0], points[1], 0.0)), points[1],
                  (0.1, between(points[1], points[2], 0.1))]
        assert found[column] == pytest.approx(fitted_ro(window, relative), rel=1e-12)
    assert len(set(found.values())) == 3


def test_ro_that_cannot_be_read_fails():
    built = model(pulldown=ViTable([-1.0, 0.05], [Corners(-0.02, -0.01, -0.03),
                                                  Corners(0.001, 0.0008, 0.0012)]))
    found = [item for item in of_rule(rules.check_model(built), rules.RO)
             if item.keyword == "[Pulldown]"]
    assert [item.severity for item in found] == ["error"] * 3
    assert "Ro cannot be read" in found[0].action


@pytest.mark.parametrize("z0", [0.0, -50.0, float("nan"), float("inf")])
def test_bad_z0_fails(z0):
    with pytest.raises(RuleError, match="Z0"):
        rules.check_model(model(), z0=z0)


# -----------------------------------------------------------------------------
# Ramp match
# -----------------------------------------------------------------------------

def test_ramp_against_the_waveform_by_hand():
    found = of_rule(rules.check_model(model()), rules.RAMP_MATCH)
    assert len(found) == 6
    for item in found:
        assert item.reference == pytest.approx(T2080[item.column], rel=1e-12)
        assert item.severity == "note"


@pytest.mark.parametrize("factor, failed", [(1.0501, True), (1.0499, False),
                                            (0.9499, True), (0.9501, False)])
def test_ramp_just_past_five_percent(factor, failed):
    times = dict(T2080, min=T2080["min"] * factor)
    built = model()
    built.ramp = replace(built.ramp, dv_dt_f=slopes("high", "low", VCC, times))
    found = [item for item in of_rule(rules.check_model(built), rules.RAMP_MATCH)
             if item.severity == "error"]
    assert bool(found) == failed
    if failed:
        assert [(item.keyword, item.column) for item in found] == \
            [("[Ramp] dV/dt_f", "min")]


def test_ramp_is_not_judged_by_column_order():
    # Max rises slower than Min, as the ff rising edge of the pad does
    shares = dict(SHARES, min=SHARES["max"], max=SHARES["min"])
    times = dict(T2080, min=T2080["max"], max=T2080["min"])
    built = model()
    built.rising_waveforms[0] = wave("low", "high", GND, shares)
    built.ramp = replace(built.ramp, dv_dt_r=slopes("low", "high", GND, times))
    assert built.ramp.dv_dt_r.max.dt > built.ramp.dv_dt_r.min.dt
    assert findings.errors(rules.check_model(built)) == []


def test_ramp_without_its_fixture_is_a_warning():
    built = model()
    built.rising_waveforms = [wave("low", "high", VCC)]
    found = of_rule(rules.check_model(built), rules.RAMP_MATCH)
    rising = [item for item in found if item.keyword == "[Ramp] dV/dt_r"]
    assert [item.severity for item in rising] == ["warning"] * 3
    assert "not compared" in rising[0].action


def test_ramp_na_column_is_a_note():
    built = model()
    built.ramp = replace(built.ramp, dv_dt_r=replace(built.ramp.dv_dt_r, max=None))
    found = [item for item in of_rule(rules.check_model(built), rules.RAMP_MATCH)
             if item.column == "max" and item.keyword == "[Ramp] dV/dt_r"]
    assert [item.severity for item in found] == ["note"]
    assert "NA" in found[0].action


def test_flat_waveform_under_ramp_fails():
    built = model()
    flat = built.rising_waveforms[0]
    built.rising_waveforms[0] = replace(flat, voltage=[flat.voltage[0]] * len(TIME))
    found = of_rule(rules.check_model(built), rules.RAMP_MATCH)
    assert [item.severity for item in found if item.keyword == "[Ramp]"] == ["error"]


# -----------------------------------------------------------------------------
# End points and edge direction
# -----------------------------------------------------------------------------

def test_end_point_rule_that_cannot_run_fails():
    built = model()
    built.rising_waveforms[0] = replace(built.rising_waveforms[0], r_fixture=None)
    found = of_rule(rules.check_model(built), rules.END_POINTS)
    assert [item.severity for item in found] == ["error"]
    assert "R_fixture" in found[0].action


@pytest.mark.parametrize("step, failed", [(0.0, True), (-1e-6, True), (1e-6, False)])
def test_edge_direction_just_past_exact(step, failed):
    built = model()
    rising = built.rising_waveforms[0]
    first = rising.voltage[0].max
    rows = [replace(point, max=first + step * share)
            for point, share in zip(rising.voltage, SHARES["max"])]
    built.rising_waveforms[0] = replace(rising, voltage=rows)
    found = of_rule(rules.check_model(built), rules.EDGE_DIRECTION)
    assert [(item.keyword, item.column) for item in found] == \
        ([("[Rising Waveform] 1", "max")] if failed else [])


def test_exchanged_edges():
    built = model()
    built.rising_waveforms, built.falling_waveforms = \
        built.falling_waveforms, built.rising_waveforms
    found = of_rule(rules.check_model(built), rules.EDGE_DIRECTION)
    assert len(found) == 4 * len(COLUMNS)
    assert all(item.severity == "error" and "exchanged" in item.action for item in found)


# -----------------------------------------------------------------------------
# Monotonic
# -----------------------------------------------------------------------------

def test_pullup_on_its_own_axis_gives_no_note():
    assert of_rule(rules.check_model(demo().model("DEMO_OUT_33")), rules.MONOTONIC) == []


def test_pullup_written_against_pin_voltage_gives_notes():
    built = demo().model("DEMO_OUT_33")
    rows = built.pullup
    pins = rows.at_pin(built.vcc("pullup"))
    built.pullup = ViTable(pins[::-1], rows.current[::-1], relative=True)
    found = of_rule(rules.check_model(built), rules.MONOTONIC)
    assert {item.column for item in found} == set(COLUMNS)
    assert all(item.severity == "note" and item.keyword.startswith("[Pullup]")
               for item in found)


def test_reversal_with_voltage_and_size():
    built = set_current(model(), "pulldown", 1.1, "typ", 0.080)
    found = of_rule(rules.check_model(built), rules.MONOTONIC)
    assert [(item.keyword, item.column) for item in found] == \
        [("[Pulldown] at 1.1 to 2.9 V", "typ")]
    assert found[0].measured == pytest.approx(2.9 / RD["typ"])
    assert found[0].reference == pytest.approx(0.080)
    assert "falls by 7.5 mA from 1.1 to 2.9 V" in found[0].action


def test_reversal_over_rows_is_one_note():
    built = model()
    for volts, amps in ((0.05, 0.06), (0.1, 0.05)):
        set_current(built, "pulldown", volts, "max", amps)
    found = of_rule(rules.check_model(built), rules.MONOTONIC)
    assert [item.keyword for item in found] == ["[Pulldown] at 0.05 to 1.1 V"]
    assert found[0].measured == pytest.approx(1.1 / RD["max"])
    assert found[0].reference == 0.06


RAIL_AXIS = [-1.0, -0.05, 0.0, 0.05, 3.25, 3.3, 3.35, 6.6]


@pytest.mark.parametrize("volts, between", [(-0.05, False), (0.0, True), (3.25, True),
                                            (3.3, False)])
def test_reversal_between_the_rails_edges(volts, between):
    # one reversal from volts to the next row, Vcc 3.3 V at typ
    rows = [Corners(*(amps / RD[column] for column in COLUMNS)) for amps in RAIL_AXIS]
    index = RAIL_AXIS.index(volts)
    rows[index + 1] = replace(rows[index + 1], typ=rows[index].typ - 1e-4)
    built = model(pulldown=ViTable(list(RAIL_AXIS), rows, False))
    spans = rules.reversals(built, "pulldown")
    assert [(span[0], span[1], span[2]) for span in spans] == \
        [("typ", volts, RAIL_AXIS[index + 1])]
    assert (rules.reversals_between_rails(built, "pulldown") != []) == between


def test_pullup_reversal_at_pin_voltage():
    # the pull-up row at 0.1 V on its axis lies at 3.2 V on the pin
    built = set_current(model(), "pullup", 0.1, "typ", 0.01)
    found = of_rule(rules.check_model(built), rules.MONOTONIC)
    assert [item.keyword for item in found] == ["[Pullup] at 3.2 to 3.25 V"]


# -----------------------------------------------------------------------------
# Waveform length
# -----------------------------------------------------------------------------

def test_waveform_length_without_toggle_rate():
    found = of_rule(rules.check_model(model()), rules.WAVEFORM_LENGTH)
    assert [item.keyword for item in found] == ["waveforms"]
    assert "not judged" in found[0].action


@pytest.mark.parametrize("rates", [[50e6, 1e9], [1e9, 50e6]])
def test_fastest_toggle_rate_sets_the_period(rates):
    found = of_rule(rules.check_model(model(), toggle_rate=rates), rules.WAVEFORM_LENGTH)
    assert len(found) == 4
    assert all(item.reference == pytest.approx(1e-9) and item.measured == 2e-9
               for item in found)
    assert all("lasts 2 periods" in item.action for item in found)


@pytest.mark.parametrize("rate, longer", [(0.5e9 * 1.0001, True), (0.5e9, False)])
def test_waveform_length_just_past_one_period(rate, longer):
    found = of_rule(rules.check_model(model(), toggle_rate=rate), rules.WAVEFORM_LENGTH)
    assert {item.severity for item in found} == {"note"}
    assert all(("lasts" in item.action) == longer for item in found)


@pytest.mark.parametrize("rate", [0.0, -1e6, float("nan")])
def test_bad_toggle_rate_fails(rate):
    with pytest.raises(RuleError, match="toggle rate"):
        rules.check_model(model(), toggle_rate=[1e6, rate])


# -----------------------------------------------------------------------------
# L and C range
# ("IBIS Corners and Parameter Passing", "Wider "Effective" Td, Zo Based on L,
# C Corner Analysis")
# -----------------------------------------------------------------------------

def line_package(inductance, capacitance):
    return component(l_pkg=inductance, c_pkg=capacitance)


def test_l_and_c_by_magnitude_widen_the_line():
    changed = line_package(*inductance_capacitance(TD, ZO))
    found = of_rule(rules.check_model(model(), changed, td_zo=(TD, ZO)), rules.LC_RANGE)
    wide = {(item.keyword, item.column): item for item in findings.errors(found)}
    assert set(wide) == {("[Package] effective Td", "min"), ("[Package] effective Td", "max"),
                         ("[Package] effective Zo", "min"), ("[Package] effective Zo", "max")}
    assert round(wide["[Package] effective Td", "min"].measured * 1e12, 1) == 48.8
    assert round(wide["[Package] effective Td", "max"].measured * 1e12, 1) == 73.0
    assert round(wide["[Package] effective Zo", "min"].measured, 1) == 40.7
    assert round(wide["[Package] effective Zo", "max"].measured, 1) == 60.8
    assert wide["[Package] effective Td", "min"].reference == 54e-12
    notes = [item for item in found if item.keyword == "[Package] L_pkg"]
    assert all(item.measured == pytest.approx(item.reference) for item in notes)


def column_package(scale=1.0):
    """L and C of each column from that column's own Td and Zo."""
    return line_package(Corners(TD.typ * ZO.typ, TD.min * ZO.min * scale, TD.max * ZO.max),
                        Corners(TD.typ / ZO.typ, TD.min / ZO.min, TD.max / ZO.max))


@pytest.mark.parametrize("scale, failed", [(1 + 3e-6, True), (1 + 1e-7, False)])
def test_l_and_c_range_just_past_the_line(scale, failed):
    # L and C taken column by column keep the line's own Td and Zo, and the
    # greatest L sets the greatest Td and Zo
    found = of_rule(rules.check_model(model(), column_package(scale), td_zo=(TD, ZO)),
                    rules.LC_RANGE)
    errors = findings.errors(found)
    assert bool(errors) == failed
    if failed:
        assert {item.keyword for item in errors} == \
            {"[Package] effective Td", "[Package] effective Zo"}


def swapped(corners):
    return Corners(corners.typ, corners.max, corners.min)


@pytest.mark.parametrize("delay, impedance", [(swapped(TD), ZO), (TD, swapped(ZO)),
                                              (swapped(TD), swapped(ZO))])
def test_l_and_c_range_in_either_column_order(delay, impedance):
    forward = rules.check_model(model(), line_package(*inductance_capacitance(TD, ZO)),
                                td_zo=(TD, ZO))
    changed = line_package(*inductance_capacitance(delay, impedance))
    again = rules.check_model(model(), changed, td_zo=(delay, impedance))
    assert [(item.keyword, item.column, item.measured, item.reference)
            for item in findings.errors(again)] == \
        [(item.keyword, item.column, item.measured, item.reference)
         for item in findings.errors(forward)]


def test_l_and_c_range_without_line_is_a_note():
    found = of_rule(rules.check_model(model(), component()), rules.LC_RANGE)
    assert [item.severity for item in found] == ["note"]
    assert "not judged" in found[0].action


def test_l_and_c_range_of_a_zero_package_fails():
    zero = Corners(0.0, 0.0, 0.0)
    found = of_rule(rules.check_model(model(), line_package(zero, zero), td_zo=(TD, ZO)),
                    rules.LC_RANGE)
    assert [item.severity for item in found] == ["error"]


def test_line_without_component_fails():
    found = of_rule(rules.check_model(model(), td_zo=(TD, ZO)), rules.LC_RANGE)
    assert [item.severity for item in found] == ["error"]


@pytest.mark.parametrize("text, expected", [
    ("60p/66p/54p,50/55/45", (TD, ZO)),
    ("60p,50", (Corners(60e-12), Corners(50.0))),
    (" 60ps / NA / 54ps , 50 ", (Corners(60e-12, None, 54e-12), Corners(50.0))),
])
def test_parse_line(text, expected):
    assert rules.parse_line(text) == expected


@pytest.mark.parametrize("text", ["60p", "60p,50,3", "60p/66p,50", "6o0p,50", "NA,50",
                                  "60p,-50", "60p,0"])
def test_garbled_line_fails(text):
    with pytest.raises(RuleError):
        rules.check_model(model(), component(), td_zo=rules.parse_line(text))


# -----------------------------------------------------------------------------
# Files and the command line
# -----------------------------------------------------------------------------

def written(path, built):
    ibis = IbisFile(ibis_ver="5.1", file_name=path.name, file_rev="1",
                    components=[component()], models=[built])
    write_file(ibis, path)
    return path


def test_file_of_the_clean_model(tmp_path):
    path = written(tmp_path / "gpio.ibs", model())
    assert findings.errors(rules.check_file(path)) == []


def test_file_without_model_fails():
    found = rules.check_file(CASES / "rules_no_model.ibs")
    assert [item.keyword for item in findings.errors(found)] == ["[Model]"]


def test_file_with_partial_na_fails():
    found = findings.errors(rules.check_file(CASES / "rules_partial_na.ibs"))
    assert {item.rule for item in found} == {rules.CORNER_ORDER, rules.RO, rules.MONOTONIC}
    assert all("NA at 1 of 8 rows of the min column" in item.action for item in found)


def test_command_passes_a_clean_file(tmp_path, capsys):
    path = written(tmp_path / "gpio.ibs", model())
    main(["check", str(path), "--toggle-rate", "100M", "--z0", "45"])
    output = capsys.readouterr().out
    assert output.splitlines()[-1].endswith(", 0 errors")
    assert "Rs = Z0 - Ro = 5.0 ohm for Z0 = 45 ohm" in output
    assert "1e+08 Hz" in output


def test_command_fails_on_exchanged_columns(tmp_path, capsys):
    built = model()
    built.pulldown = exchange(built.pulldown, "min", "max")
    path = written(tmp_path / "gpio.ibs", built)
    table = tmp_path / "found.csv"
    with pytest.raises(SystemExit) as stopped:
        main(["check", str(path), "--csv", str(table)])
    assert stopped.value.code == 1
    rows = list(csv.DictReader(io.StringIO(table.read_text())))
    order = [row for row in rows if row["rule"] == rules.CORNER_ORDER]
    assert [row["severity"] for row in order] == ["error"]
    assert "look exchanged" in order[0]["action"]
    assert capsys.readouterr().out.splitlines()[-1].endswith(
        f"{len(rows)} findings, {sum(row['severity'] == 'error' for row in rows)} errors")


def test_command_with_line(tmp_path, capsys):
    path = written(tmp_path / "gpio.ibs", model())
    with pytest.raises(SystemExit) as stopped:
        main(["check", str(path), "--line", "60p/66p/54p,50/55/45"])
    assert stopped.value.code == 1
    assert "effective Td" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [
    [str(CASES / "err_bad_number.ibs")],
    [str(CASES / "rules_missing.ibs")],
    [str(CASES / "roundtrip_demo_out_33.ibs"), "--z0", "fifty"],
    [str(CASES / "roundtrip_demo_out_33.ibs"), "--z0", "-50"],
    [str(CASES / "roundtrip_demo_out_33.ibs"), "--toggle-rate", "0"],
    [str(CASES / "roundtrip_demo_out_33.ibs"), "--line", "60p"],
])
def test_command_refuses_garbled_input(arguments):
    with pytest.raises(SystemExit) as stopped:
        main(["check"] + arguments)
    assert str(stopped.value.code).startswith("check: ")


# -----------------------------------------------------------------------------
# Reference build of make
# -----------------------------------------------------------------------------

def reference_findings():
    if not REFERENCE.is_file():
        pytest.fail(f"{REFERENCE} is missing; run make first")
    return rules.check_file(REFERENCE)


def test_reference_has_no_error():
    assert findings.errors(reference_findings()) == []


def test_reference_pullup_has_no_reversal_between_the_rails():
    # reversals beyond the rails stand as notes with their voltage and size
    built = read_file(REFERENCE).model("gpio_dm110_fast")
    assert rules.reversals_between_rails(built, "pullup") == []
    assert rules.reversals_between_rails(built, "pulldown") == []


def test_reference_ramp_and_end_points_hold():
    found = reference_findings()
    for rule in (rules.RAMP_MATCH, rules.END_POINTS, rules.EDGE_DIRECTION,
                 rules.MAGNITUDE_ORDER):
        assert findings.errors(of_rule(found, rule)) == []
    assert len(of_rule(found, rules.RAMP_MATCH)) == 2 * len(COLUMNS)
    assert {item.severity for item in of_rule(found, rules.RAMP_MATCH)} == {"note"}
