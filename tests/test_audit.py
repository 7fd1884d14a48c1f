# =============================================================================
# test_audit.py   Audit of a handed-over file against the reference
# =============================================================================

import csv
import dataclasses
import importlib.util
import io
import os
from pathlib import Path

import numpy as np
import pytest

from handoffaudit.__main__ import main
from handoffaudit.audit import audit
from handoffaudit.audit.audit import AuditError, Edge
from handoffaudit.characterise import timing
from handoffaudit.ibis import read, read_file, write
from handoffaudit.ibis.model import (COLUMNS, Component, Corners, IbisFile, Model, Package,
                                     Pin, ViTable, Waveform)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# -----------------------------------------------------------------------------
# Hand-made model
# -----------------------------------------------------------------------------

# Per column: Vcc, driver gains (A/V), knee (V), C_comp and switching time
VCC       = {"typ": 3.3,     "min": 3.0,     "max": 3.6}
GAIN_DOWN = {"typ": 0.030,   "min": 0.021,   "max": 0.041}
GAIN_UP   = {"typ": 0.025,   "min": 0.017,   "max": 0.036}
KNEE      = {"typ": 1.1,     "min": 1.3,     "max": 0.9}
CLAMP     = {"typ": 0.25,    "min": 0.2,     "max": 0.325}
CCOMP     = {"typ": 1.1e-12, "min": 1.0e-12, "max": 1.25e-12}
SWITCH    = {"typ": 0.8e-9,  "min": 1.2e-9,  "max": 0.55e-9}

# No row at 0 V or at any column's Vcc, where the solver's DC state would
# sit on a table corner
AXIS = [round(value, 6) for value in np.concatenate([
    np.linspace(-3.6, -0.8, 8), np.linspace(-0.73, 4.17, 36), np.linspace(4.4, 7.2, 8)])]
TIME = [round(value, 15) for value in np.concatenate([np.linspace(0, 2.5e-9, 51),
                                                      [4e-9, 6e-9]])]


def driver(volts, gain, knee):
    return gain * volts / (1 + np.abs(volts) / knee)


def pulldown_pin(volts, column):
    return driver(volts, GAIN_DOWN[column], KNEE[column])


def pullup_pin(volts, column):
    return -driver(VCC[column] - volts, GAIN_UP[column], KNEE[column])


def clamp_pin(volts, column):
    return -CLAMP[column] * np.maximum(-0.6 - volts, 0)


def vi_rows(function):
    return [Corners(*(float(function(volts, column)) for column in COLUMNS)) for volts in AXIS]


def fixture_voltage(column, ku, kd, v_fixture, r_fixture=50.0):
    """Pin voltage of the driver into a resistor, by bisection."""
    low, high = np.full_like(ku, -4.0), np.full_like(ku, 8.0)
    for _ in range(80):
        middle = (low + high) / 2
        current = (kd * pulldown_pin(middle, column) + ku * pullup_pin(middle, column)
                   + clamp_pin(middle, column) - (v_fixture - middle) / r_fixture)
        high = np.where(current > 0, middle, high)
        low = np.where(current > 0, low, middle)
    return (low + high) / 2


def waveform(edge, v_fixture):
    rows = {}
    for column in COLUMNS:
        x = np.clip((np.array(TIME) - 0.1e-9) / SWITCH[column], 0, 1)
        on = x * x * (3 - 2 * x)
        ku, kd = (on, 1 - on) if edge == "rising" else (1 - on, on)
        rows[column] = fixture_voltage(column, ku, kd, v_fixture[column])
    return Waveform(50.0, v_fixture["typ"], time=list(TIME),
                    voltage=[Corners(*(float(rows[column][index]) for column in COLUMNS))
                             for index in range(len(TIME))],
                    v_fixture_min=v_fixture["min"], v_fixture_max=v_fixture["max"])


def hand_model():
    ground = {column: 0.0 for column in COLUMNS}
    return Model(name="gpio", model_type="3-state", polarity="Non-Inverting",
                 enable="Active-Low", c_comp=per_column(CCOMP), voltage_range=per_column(VCC),
                 pulldown=ViTable(list(AXIS), vi_rows(pulldown_pin)),
                 pullup=ViTable(list(AXIS), vi_rows(lambda volts, column:
                                                    pullup_pin(VCC[column] - volts, column)),
                                relative=True),
                 gnd_clamp=ViTable(list(AXIS), vi_rows(clamp_pin)),
                 rising_waveforms=[waveform("rising", ground), waveform("rising", VCC)],
                 falling_waveforms=[waveform("falling", ground), waveform("falling", VCC)])


def per_column(values):
    return Corners(values["typ"], values["min"], values["max"])


def in_file(model, name="hand.ibs"):
    zero = Corners(0.0, 0.0, 0.0)
    ibis = IbisFile("5.1", name, "0.1",
                    components=[Component("pad", "nokit", Package(zero, zero, zero),
                                          [Pin("1", "PAD", model.name)])], models=[model])
    return read(write(ibis))


REFERENCE = in_file(hand_model(), "reference.ibs")


def reference_model():
    return REFERENCE.models[0]


def changed(**changes):
    return dataclasses.replace(reference_model(), **changes)


def table_scaled(table, factors):
    return ViTable(list(table.voltage),
                   [Corners(*(point.column(column) * factors.get(column, 1.0)
                              for column in COLUMNS)) for point in table.current],
                   table.relative)


def shifted(wave, delay):
    return dataclasses.replace(wave, time=[time + delay for time in wave.time])


def stood(found):
    return {(finding.keyword, finding.column) for finding in audit.errors(found)}


# -----------------------------------------------------------------------------
# Whole audit on the hand-made model
# -----------------------------------------------------------------------------

def test_reference_against_itself_gives_only_zero_offsets():
    found = audit.audit_files(in_file(reference_model()), REFERENCE)
    assert audit.errors(found) == []
    offsets = [finding for finding in found if finding.rule == "time offset"]
    assert len(offsets) == 6
    assert all(abs(finding.measured) < 1e-15 for finding in offsets)
    assert all(audit.NO_DELAY in finding.action for finding in offsets)


def test_falling_tables_one_ns_later_give_no_finding():
    model = reference_model()
    found = audit.audit_files(
        in_file(changed(falling_waveforms=[shifted(wave, 1e-9)
                                           for wave in model.falling_waveforms])), REFERENCE)
    assert audit.errors(found) == []
    for finding in found:
        assert finding.severity == "note"
        expected = 1e-9 if finding.keyword == "[Falling Waveform]" else 0.0
        assert finding.measured == pytest.approx(expected, abs=1e-14)


def test_one_rising_table_shifted_names_rising_waveform():
    model = reference_model()
    found = audit.audit_files(
        in_file(changed(rising_waveforms=[shifted(model.rising_waveforms[0], 1e-9),
                                          model.rising_waveforms[1]])), REFERENCE)
    assert stood(found) == {("[Rising Waveform]", column) for column in COLUMNS}


def test_c_comp_1000_times_names_the_unit_and_the_column():
    model = reference_model()
    found = audit.audit_files(in_file(changed(c_comp=dataclasses.replace(
        model.c_comp, typ=1000 * model.c_comp.typ))), REFERENCE)
    assert stood(found) == {("C_comp", "typ"), ("[Rising Waveform]", "typ"),
                            ("[Falling Waveform]", "typ")}
    c_comp = [finding for finding in found if finding.keyword == "C_comp"]
    assert "1000 times" in c_comp[0].action and "unit suffix" in c_comp[0].action
    for finding in audit.errors(found):
        if finding.keyword != "C_comp":
            assert "C_comp of the column is flagged" in finding.action


def test_rising_and_falling_exchanged():
    model = reference_model()
    found = audit.audit_files(in_file(changed(rising_waveforms=model.falling_waveforms,
                                              falling_waveforms=model.rising_waveforms)),
                              REFERENCE)
    assert stood(found) == {(keyword, column) for column in COLUMNS
                            for keyword in ("[Rising Waveform]", "[Falling Waveform]")}
    assert all("exchanged" in finding.action for finding in audit.errors(found))


# -----------------------------------------------------------------------------
# V-I tables
# -----------------------------------------------------------------------------

def vi_findings(handed, table="pulldown", keyword="[Pulldown]", columns=COLUMNS):
    return audit.vi_table(handed, reference_model(), table, keyword, columns)


def test_pulldown_min_and_max_exchanged():
    table = reference_model().pulldown
    exchanged = ViTable(list(table.voltage), [Corners(point.typ, point.max, point.min)
                                              for point in table.current])
    found = vi_findings(changed(pulldown=exchanged))
    assert [(finding.column, finding.severity) for finding in found] == [
        ("min", "error"), ("max", "error")]
    assert all("min and max columns of [Pulldown] are exchanged" in finding.action
               for finding in found)


def test_pullup_min_and_max_exchanged_with_their_own_vcc():
    table = reference_model().pullup
    exchanged = ViTable(list(table.voltage), [Corners(point.typ, point.max, point.min)
                                              for point in table.current], relative=True)
    found = vi_findings(changed(pullup=exchanged), "pullup", "[Pullup]")
    assert [finding.column for finding in found] == ["min", "max"]
    assert all("exchanged" in finding.action for finding in found)


def test_pullup_written_against_pin_voltage():
    table = reference_model().pullup
    vcc = VCC["typ"]
    # the pullup_vs_pin fault: the typ column's pin voltage on the axis
    against_pin = ViTable([vcc - volts for volts in reversed(table.voltage)],
                          list(reversed(table.current)), relative=True)
    found = vi_findings(changed(pullup=against_pin), "pullup", "[Pullup]")
    assert [finding.column for finding in found] == list(COLUMNS)
    assert "[Pullup] is written against pin voltage; write it" in found[0].action
    for finding in found[1:]:
        assert "against pin voltage at the typ column's Vcc" in finding.action


@pytest.mark.parametrize("factor, words", [(0.7, "30% weaker"), (1.25, "25% stronger")])
def test_pulldown_strength_is_stated(factor, words):
    table = table_scaled(reference_model().pulldown, {"typ": factor})
    found = vi_findings(changed(pulldown=table))
    assert [finding.column for finding in found] == ["typ"]
    assert f"the pull-down is {words} than the reference" in found[0].action


def test_mixed_difference_names_no_strength():
    model = reference_model()
    rows = list(model.pulldown.current)
    for index, factor in ((20, 0.8), (30, 1.2)):
        rows[index] = dataclasses.replace(rows[index], typ=rows[index].typ * factor)
    found = vi_findings(changed(pulldown=ViTable(list(model.pulldown.voltage), rows)))
    assert [finding.column for finding in found] == ["typ"]
    assert "regenerate [Pulldown] for the column" in found[0].action
    assert "weaker" not in found[0].action and "stronger" not in found[0].action


def linear_table(volts, offset, slope):
    """Per column a straight line, so that any grid interpolates it exactly."""
    return ViTable(list(volts), [Corners(*(offset[column] + slope[column] * value
                                           for column in COLUMNS)) for value in volts])


OFFSET = {"typ": 0.004, "min": 0.003, "max": 0.006}
SLOPE  = {"typ": 0.02,  "min": 0.013, "max": 0.031}
REFERENCE_AXIS = [-4.0, -2.0, 0.5, 2.5, 5.0, 7.5, 9.0]


def linear_reference():
    return changed(gnd_clamp=linear_table(REFERENCE_AXIS, OFFSET, SLOPE))


def gnd_clamp_findings(handed_table, columns=COLUMNS):
    return audit.vi_table(changed(gnd_clamp=handed_table), linear_reference(), "gnd_clamp",
                          "[GND Clamp]", columns)


def test_off_grid_handed_table_interpolates_and_extrapolates_exactly():
    # handed rows fall between the reference's rows and midpoints, and stop
    # short of both ends of the judged range
    handed = linear_table([-1.1, 0.2, 1.7, 3.3, 4.4, 6.1], OFFSET, SLOPE)
    assert gnd_clamp_findings(handed) == []


def test_difference_in_the_last_interval_is_found():
    volts = [-1.1, 0.2, 1.7, 3.3, 4.4, 6.1, 6.9]
    handed = linear_table(volts, OFFSET, SLOPE)
    # the handed table's last interval, 6.1 to 6.9 V, carries the change to
    # the reference's last judged point, the midpoint at 6.25 V
    last = handed.current[-1]
    handed.current[-1] = dataclasses.replace(last, max=last.max * 1.5)
    found = gnd_clamp_findings(handed)
    assert [finding.column for finding in found] == ["max"]
    assert "worst at 6.25 V" in found[0].action


def test_each_column_is_judged_inside_its_own_range():
    # judged up to 2 Vcc: 6.6 V (typ), 6.0 V (min), 7.2 V (max), so the
    # midpoint at 6.25 V counts for typ and max, and 8.25 V for none
    volts = [-4.0, -2.0, 0.5, 2.5, 5.0, 6.25, 7.5, 8.25, 9.0]
    handed = linear_table(volts, OFFSET, SLOPE)
    point = handed.current[7]
    handed.current[7] = Corners(point.typ * 3, point.min * 3, point.max * 3)
    assert gnd_clamp_findings(handed) == []
    point = handed.current[5]
    handed.current[5] = Corners(point.typ * 1.1, point.min * 1.1, point.max * 1.1)
    found = gnd_clamp_findings(handed)
    assert [finding.column for finding in found] == ["typ", "max"]
    assert all("worst at 6.25 V" in finding.action for finding in found)


def single_row_change(table, index, column, change):
    rows = list(table.current)
    rows[index] = dataclasses.replace(rows[index], **{column: rows[index].column(column)
                                                      + change})
    return ViTable(list(table.voltage), rows, table.relative)


def row_near(table, column, current):
    values = [abs(abs(point.column(column)) - current) for point in table.current]
    return int(np.argmin(values))


@pytest.mark.parametrize("share, fails", [(0.0201, True), (-0.0201, True), (0.0199, False),
                                          (-0.0199, False)])
def test_vi_percent_limit(share, fails):
    table = reference_model().pulldown
    index = row_near(table, "typ", 0.02)
    value = table.current[index].typ
    assert abs(value) > 0.005
    found = vi_findings(changed(pulldown=single_row_change(table, index, "typ",
                                                           share * value)))
    assert [finding.column for finding in found] == (["typ"] if fails else [])


@pytest.mark.parametrize("change, fails", [(0.101e-3, True), (-0.101e-3, True),
                                           (0.099e-3, False), (-0.099e-3, False)])
def test_vi_current_floor(change, fails):
    table = reference_model().pulldown
    index = row_near(table, "min", 0.002)
    assert abs(table.current[index].min) < 0.005
    found = vi_findings(changed(pulldown=single_row_change(table, index, "min", change)))
    assert [finding.column for finding in found] == (["min"] if fails else [])


@pytest.mark.parametrize("order", [(0.03, 0.06), (0.06, 0.03)])
def test_vi_worst_point_in_both_orders(order):
    table = reference_model().pulldown
    first, second = 30, 40
    assert min(abs(table.current[index].typ) for index in (first, second)) > 0.005
    handed = single_row_change(table, first, "typ", order[0] * table.current[first].typ)
    handed = single_row_change(handed, second, "typ", order[1] * table.current[second].typ)
    found = vi_findings(changed(pulldown=handed), columns=("typ",))
    worst = first if order[0] > order[1] else second
    value = table.current[worst].typ
    assert found[0].reference == pytest.approx(value)
    assert found[0].measured == pytest.approx(value * (1 + max(order)))
    assert f"worst at {AXIS[worst]:.4g} V" in found[0].action


def test_missing_and_na_tables_are_errors():
    found = vi_findings(changed(pulldown=None))
    assert [(finding.severity, finding.column) for finding in found] == [
        ("error", column) for column in COLUMNS]
    table = reference_model().pulldown
    na = ViTable(list(table.voltage), [dataclasses.replace(point, min=None)
                                       for point in table.current])
    found = vi_findings(changed(pulldown=na))
    assert [(finding.severity, finding.column) for finding in found] == [("error", "min")]
    assert "NA" in found[0].action


def test_table_absent_from_the_reference_is_an_error():
    found = audit.vi_table(reference_model(), changed(gnd_clamp=None), "gnd_clamp",
                           "[GND Clamp]", COLUMNS)
    assert {finding.severity for finding in found} == {"error"}


# -----------------------------------------------------------------------------
# C_comp and [Voltage Range]
# -----------------------------------------------------------------------------

def c_comp_findings(values):
    return audit.c_comp(changed(c_comp=Corners(*values)), reference_model(), COLUMNS)


@pytest.mark.parametrize("share, fails", [(1.0501, True), (0.9499, True), (1.0499, False),
                                          (0.9501, False)])
def test_c_comp_limit(share, fails):
    found = c_comp_findings((CCOMP["typ"], CCOMP["min"] * share, CCOMP["max"]))
    assert [finding.column for finding in found] == (["min"] if fails else [])


def test_c_comp_one_thousandth_and_other_errors():
    found = c_comp_findings((CCOMP["typ"] / 1000, CCOMP["min"] * 1.5, CCOMP["max"]))
    assert "1/1000 of the reference" in found[0].action
    assert "+50.0% off" in found[1].action


def test_c_comp_min_and_max_exchanged():
    found = c_comp_findings((CCOMP["typ"], CCOMP["max"], CCOMP["min"]))
    assert [finding.column for finding in found] == ["min", "max"]
    assert all("min and max columns of C_comp are exchanged" in finding.action
               for finding in found)


def test_voltage_range():
    found = audit.voltage_range(changed(voltage_range=Corners(3.3, 3.0011, 3.6009)),
                                reference_model(), COLUMNS)
    assert [finding.column for finding in found] == ["min"]
    found = audit.voltage_range(changed(voltage_range=Corners(3.3, 3.6, 3.0)),
                                reference_model(), COLUMNS)
    assert all("exchanged" in finding.action for finding in found) and len(found) == 2


# -----------------------------------------------------------------------------
# Edge figures
# -----------------------------------------------------------------------------

LOADS = timing.LOADS
T50   = {"r33": 0.5e-9, "c10": 0.9e-9, "t50": 1.3e-9, "t65": 2.1e-9}
T2080 = {"r33": 0.4e-9, "c10": 1.1e-9, "t50": 0.6e-9, "t65": 1.5e-9}


def figures(offset=0.0, t50=None, t2080=None, exchanged=False):
    """Edge figures per load and edge, with relative changes by load."""
    t50, t2080 = t50 or {}, t2080 or {}
    found = {}
    for load in LOADS:
        for edge, direction in (("rising", 1), ("falling", -1)):
            extra = {"rising": 0.0, "falling": 0.1e-9}[edge]
            found[(load.name, edge)] = Edge(
                -direction if exchanged else direction,
                T50[load.name] + extra + offset + t50.get((load.name, edge), 0.0),
                T2080[load.name] * (1 + t2080.get((load.name, edge), 0.0)))
    return found


def judge(got):
    return audit.judge_edges(got, figures(), "gpio", "typ", LOADS)


def test_edges_equal_but_offset_give_notes():
    found = judge(figures(offset=0.7e-9))
    assert [finding.severity for finding in found] == ["note", "note"]
    assert all(finding.measured == pytest.approx(0.7e-9) for finding in found)


@pytest.mark.parametrize("share, fails", [(0.0501, True), (-0.0501, True), (0.0499, False),
                                          (-0.0499, False)])
def test_t2080_limit(share, fails):
    found = judge(figures(t2080={("c10", "falling"): share}))
    assert stood(found) == ({("[Falling Waveform]", "typ")} if fails else set())


@pytest.mark.parametrize("share, fails", [(0.0501, True), (-0.0501, True), (0.0499, False),
                                          (-0.0499, False)])
def test_t50_limit_after_the_offset(share, fails):
    # the offset is the mean of the four loads, so a change d at one load
    # leaves 3 d / 4 there
    reference = T50["t50"] + 0.1e-9
    change = share * reference * 4 / 3
    found = judge(figures(offset=0.3e-9, t50={("t50", "falling"): change}))
    assert stood(found) == ({("[Falling Waveform]", "typ")} if fails else set())
    offsets = [finding for finding in found if finding.rule == "time offset"]
    assert offsets[1].measured == pytest.approx(0.3e-9 + change / 4)


@pytest.mark.parametrize("first, second", [(0.08, 0.12), (0.12, 0.08)])
def test_worst_load_in_both_orders(first, second):
    found = judge(figures(t2080={("r33", "rising"): first, ("t65", "rising"): second}))
    error = audit.errors(found)[0]
    worst = "r33" if first > second else "t65"
    assert error.reference == pytest.approx(T2080[worst])
    assert timing.find_load(worst).text in error.action


def test_exchanged_edges_in_figures():
    got = figures()
    swapped = {(load, "rising" if edge == "falling" else "falling"): value
               for (load, edge), value in got.items()}
    found = judge(swapped)
    assert stood(found) == {("[Rising Waveform]", "typ"), ("[Falling Waveform]", "typ")}
    assert all("exchanged" in finding.action for finding in found)


def test_one_edge_the_wrong_way():
    got = figures()
    got[("c10", "rising")] = got[("c10", "rising")]._replace(direction=-1)
    found = judge(got)
    assert stood(found) == {("[Rising Waveform]", "typ")}
    assert "rising edge falls" in audit.errors(found)[0].action


def test_failed_playback_names_its_edge():
    found = audit.judge_edges(figures(), figures(), "gpio", "min", LOADS,
                              failed={"falling": "did not settle"})
    assert stood(found) == {("[Falling Waveform]", "min")}
    assert "did not settle" in audit.errors(found)[0].action


def test_reference_time_not_positive_fails():
    want = figures()
    want[("c10", "rising")] = want[("c10", "rising")]._replace(t2080=0.0)
    with pytest.raises(AuditError, match="not positive"):
        audit.judge_edges(figures(), want, "gpio", "typ", LOADS)


# -----------------------------------------------------------------------------
# Garbled and missing inputs
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(AuditError, match="handed file"):
        audit.audit_files(tmp_path / "none.ibs", REFERENCE)
    with pytest.raises(AuditError, match="reference file"):
        audit.audit_files(REFERENCE, tmp_path / "none.ibs")


def test_garbled_file_fails():
    with pytest.raises(AuditError, match="err_misspelled_keyword.ibs"):
        audit.audit_files(CASES / "err_misspelled_keyword.ibs", REFERENCE)


def test_wrong_names_fail():
    with pytest.raises(AuditError, match="unknown column 'nokit'"):
        audit.audit_files(REFERENCE, REFERENCE, columns=("nokit",))
    with pytest.raises(AuditError, match="no column"):
        audit.audit_files(REFERENCE, REFERENCE, columns=())
    with pytest.raises(AuditError, match="no \\[Model\\] nokit"):
        audit.audit_files(REFERENCE, REFERENCE, model="nokit")
    empty = dataclasses.replace(REFERENCE, models=[])
    with pytest.raises(AuditError, match="holds no \\[Model\\]"):
        audit.audit_files(REFERENCE, empty)


def test_no_load_fails():
    with pytest.raises(AuditError, match="no timing load"):
        audit.audit_files(REFERENCE, REFERENCE, loads=())


def test_model_missing_from_the_handed_file():
    other = dataclasses.replace(reference_model(), name="other")
    reference = dataclasses.replace(REFERENCE, models=[reference_model(), other])
    handed = dataclasses.replace(REFERENCE, models=[reference_model(),
                                                    dataclasses.replace(other, name="third")])
    _, found = audit.model_pairs(handed, reference, None)
    assert [(finding.severity, finding.model) for finding in found] == [
        ("error", "other"), ("warning", "third")]


def test_unplayable_handed_column_is_an_error():
    model = reference_model()
    waves = [dataclasses.replace(wave, r_fixture=-50.0) for wave in model.rising_waveforms]
    found = audit.audit_files(in_file(changed(rising_waveforms=waves)), REFERENCE,
                              columns=("typ",))
    assert stood(found) == {("[Rising Waveform]", "typ"), ("[Falling Waveform]", "typ")}


def test_expected_file(tmp_path):
    path = tmp_path / "expect"
    path.write_text("# comment\n[Rising Waveform] typ\nC_comp max  # trailing\n")
    assert audit.read_expected(path) == {("[Rising Waveform]", "typ"), ("C_comp", "max")}
    for text in ("[Pulldown] nokit\n", "typ\n", "# nothing\n"):
        path.write_text(text)
        with pytest.raises(AuditError):
            audit.read_expected(path)
    with pytest.raises(AuditError):
        audit.read_expected(tmp_path / "none")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def written(tmp_path, name, model):
    path = tmp_path / name
    path.write_text(write(in_file(model, name)))
    return path


def test_command_exit_status_csv_and_expectations(tmp_path, capsys):
    reference = written(tmp_path, "reference.ibs", reference_model())
    model = reference_model()
    faulty = written(tmp_path, "faulty.ibs", changed(c_comp=dataclasses.replace(
        model.c_comp, typ=1.2 * model.c_comp.typ)))
    arguments = ["audit", str(faulty), "--reference", str(reference), "--columns", "typ"]

    main(["audit", str(reference), "--reference", str(reference), "--columns", "typ"])
    assert "0 errors; absolute delay is not judged" in capsys.readouterr().out

    with pytest.raises(SystemExit) as stop:
        main(arguments + ["--csv", str(tmp_path / "found.csv")])
    assert stop.value.code == 1
    text = capsys.readouterr().out
    assert "C_comp" in text and "1 errors" in text
    rows = list(csv.DictReader(io.StringIO((tmp_path / "found.csv").read_text())))
    assert [(row["keyword"], row["column"]) for row in rows if row["severity"] == "error"] == [
        ("C_comp", "typ")]

    expect = tmp_path / "expect"
    expect.write_text("C_comp typ\n")
    main(arguments + ["--expect", str(expect)])
    expect.write_text("C_comp typ\n[Pulldown] typ\n")
    with pytest.raises(SystemExit) as stop:
        main(arguments + ["--expect", str(expect)])
    assert stop.value.code == 1
    assert "expected error not found: [Pulldown] typ" in capsys.readouterr().out


def test_command_refuses_garbled_input(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["audit", str(CASES / "err_bad_number.ibs"), "--reference",
              str(CASES / "err_bad_number.ibs")])
    assert "audit:" in str(stop.value.code)


def test_text_is_aligned():
    found = c_comp_findings((CCOMP["typ"] * 2, CCOMP["min"] * 1000, CCOMP["max"]))
    lines = audit.as_text(found).splitlines()
    assert len(lines) == 2
    assert lines[0].index("C_comp") == lines[1].index("C_comp")
    assert lines[0].index(" 5% ") == lines[1].index(" 5% ")


# -----------------------------------------------------------------------------
# Handed-over sample of make
# -----------------------------------------------------------------------------

def load_script(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_sample_recipe_gives_exactly_the_expected_errors():
    recipe = load_script("handed_gpiov2")
    handed = read(write(recipe.plant(REFERENCE, "handed.ibs")))
    assert "1000 times" in handed.notes
    found = audit.audit_files(handed, REFERENCE)
    assert stood(found) == audit.read_expected(CASES / "handed_gpiov2.expect")
    falling = [finding for finding in found if finding.keyword == "[Falling Waveform]"
               and finding.rule == "time offset"]
    assert [finding.measured for finding in falling] == pytest.approx([1e-9, 1e-9])


# -----------------------------------------------------------------------------
# The five faults on the reference build
# -----------------------------------------------------------------------------

# The build folder of a clean reference build; make writes it before the
# unit tests run
BUILD = Path(os.environ.get("HANDOFFAUDIT_BUILD", ROOT / "build"))

FAULTS = {
    # fault: (keyword, columns that must stand, text of the action, columns left alone)
    "pullup_vs_pin":       ("[Pullup]", COLUMNS, "written against pin voltage", ()),
    "pulldown_min_max":    ("[Pulldown]", ("min", "max"), "are exchanged", ("typ",)),
    "rise_fall_exchanged": ("[Rising Waveform]", COLUMNS, "are exchanged", ()),
    "ccomp_1000":          ("C_comp", COLUMNS, "1000 times", ()),
    "pulldown_length":     ("[Pulldown]", ("typ",), "weaker", ("min", "max")),
}


@pytest.fixture(scope="module")
def reference_build():
    path = BUILD / "ibis" / "handoffaudit_gpiov2.ibs"
    if not path.is_file() or not (BUILD / "raw").is_dir():
        pytest.fail(f"no reference build in {BUILD}; run make first")
    return read_file(path)


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    helper = load_script("handed_faults")
    files = {}

    def get(name):
        if name not in files:
            if name == "pulldown_length":
                files[name] = helper.SAMPLE
            else:
                files[name] = helper.rewritten(name, BUILD, tmp_path_factory.mktemp(name))
        return files[name]
    return get


def test_reference_build_gives_no_error(reference_build):
    found = audit.audit_files(reference_build, reference_build)
    assert audit.errors(found) == []


# The pulldown_length sample is characterised again at typ, which moves the
# shared V-I rows and waveform times of every column. With waveform tables
# thinned to 0.5% of the swing that moved the max rising t2080 into the 50
# ohm line by 5.2%, and at 0.1% the untouched columns stay within the limits.
@pytest.mark.parametrize("name", list(FAULTS))
def test_fault_names_its_keyword_and_column(name, reference_build, faulted):
    keyword, columns, words, alone = FAULTS[name]
    found = audit.audit_files(faulted(name), reference_build)
    errors = audit.errors(found)
    named = {finding.column for finding in errors if finding.keyword == keyword}
    assert named == set(columns), audit.as_text(errors)
    assert all(words in finding.action for finding in errors if finding.keyword == keyword)
    touched = {finding.column for finding in errors}
    stale = touched & set(alone)
    assert not stale, (f"errors in columns the fault leaves alone: {sorted(stale)}; a "
                       "committed sample may be out of date with the reference\n"
                       + audit.as_text(errors))
