# =============================================================================
# test_end_points.py   Waveform end points against V-I load lines
# =============================================================================

import csv
import io
from dataclasses import replace

import pytest

from handoffaudit.audit import endpoints, findings
from handoffaudit.audit.endpoints import EndPointError
from handoffaudit.audit.findings import Finding
from handoffaudit.ibis.model import COLUMNS, Corners, Model, ViTable, Waveform
from handoffaudit.ibis.table import interpolate

R_FIXTURE = 50.0

# Per column: Vcc, pulldown and pullup resistance
VCC = {"typ": 3.3, "min": 3.0, "max": 5.5}
RD  = {"typ": 40.0, "min": 65.0, "max": 28.0}
RU  = {"typ": 55.0, "min": 90.0, "max": 35.0}

# Linear clamps for the buffer current test: GND and POWER resistance
RG  = {"typ": 800.0, "min": 1200.0, "max": 500.0}
RP  = {"typ": 900.0, "min": 1500.0, "max": 600.0}

AXIS = [-3.3, -0.7, 1.1, 2.9, 6.6]


def table(current, relative=False):
    rows = [Corners(*(current(volts, column) for column in COLUMNS)) for volts in AXIS]
    return ViTable(list(AXIS), rows, relative)


def level(state, column, v_fixture):
    """Pin voltage by hand: resistor divider of the driver and the fixture."""
    if state == "low":
        return v_fixture * RD[column] / (RD[column] + R_FIXTURE)
    return (v_fixture * RU[column] + VCC[column] * R_FIXTURE) / (RU[column] + R_FIXTURE)


def wave(first, last, v_fixture):
    """Four points from the end values, per column."""
    rows = []
    for share in (0.0, 0.3, 0.8, 1.0):
        rows.append(Corners(*(first[column] + share * (last[column] - first[column])
                              for column in COLUMNS)))
    return Waveform(r_fixture=R_FIXTURE, v_fixture=v_fixture["typ"],
                    v_fixture_min=v_fixture["min"], v_fixture_max=v_fixture["max"],
                    time=[0.0, 0.2e-9, 0.7e-9, 2e-9], voltage=rows)


def ends(state, v_fixture):
    return {column: level(state, column, v_fixture[column]) for column in COLUMNS}


GND = {column: 0.0 for column in COLUMNS}


def waves():
    rising = wave(ends("low", GND), ends("high", GND), GND)
    falling = wave(ends("high", GND), ends("low", GND), GND)
    rising_vcc = wave(ends("low", VCC), ends("high", VCC), VCC)
    return [rising, rising_vcc], [falling]


def model(**changes):
    rising, falling = waves()
    built = Model(
        name="gpio", model_type="3-state", c_comp=Corners(1e-12, 0.9e-12, 1.1e-12),
        voltage_range=Corners(VCC["typ"], VCC["min"], VCC["max"]),
        pulldown=table(lambda volts, column: volts / RD[column]),
        pullup=table(lambda volts, column: -volts / RU[column], relative=True),
        gnd_clamp=table(lambda volts, column: 0.0),
        power_clamp=table(lambda volts, column: 0.0, relative=True),
        rising_waveforms=rising, falling_waveforms=falling)
    return replace(built, **changes)


# -----------------------------------------------------------------------------
# Table currents and load lines
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("at, expected", [
    (-5.3, -0.2 + (-2.0) * 0.2 / 2.6),    # below the first row
    (-1.6, -0.2 + 1.7 * 0.2 / 2.6),       # first interval
    (2.0,   0.04 + 0.9 * 0.02 / 1.8),     # inner interval
    (5.0,   0.06 - 2.1 * 0.03 / 3.7),     # last interval
    (8.0,   0.06 - 5.1 * 0.03 / 3.7),     # past the last row
])
def test_table_current_past_both_ends(at, expected):
    assert interpolate(AXIS, [-0.2, 0.0, 0.04, 0.06, 0.03], at) == \
        pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("column", COLUMNS)
@pytest.mark.parametrize("pin", [-4.1, 0.35, 2.2, 4.75])
def test_buffer_current(column, pin):
    clamped = model(gnd_clamp=table(lambda volts, name: volts / RG[name]),
                    power_clamp=table(lambda volts, name: -volts / RP[name], relative=True))
    vcc = VCC[column]
    clamps = pin / RG[column] - (vcc - pin) / RP[column]
    assert endpoints.buffer_current(clamped, column, pin, "low") == \
        pytest.approx(pin / RD[column] + clamps, rel=1e-12)
    assert endpoints.buffer_current(clamped, column, pin, "high") == \
        pytest.approx(-(vcc - pin) / RU[column] + clamps, rel=1e-12)


@pytest.mark.parametrize("column", COLUMNS)
@pytest.mark.parametrize("state", ["low", "high"])
@pytest.mark.parametrize("fixture", ["gnd", "vcc", "below", "above"])
def test_load_line_voltage(column, state, fixture):
    v_fixture = {"gnd": 0.0, "vcc": VCC[column], "below": -10.0, "above": 20.0}[fixture]
    found = endpoints.load_line_voltage(model(), column, state, R_FIXTURE, v_fixture)
    assert found == pytest.approx(level(state, column, v_fixture), abs=1e-9)


def test_load_line_by_hand():
    # typ into 50 ohm: high to ground 3.3 * 50 / 105, low to Vcc 3.3 * 40 / 90
    assert endpoints.load_line_voltage(model(), "typ", "high", R_FIXTURE, 0.0) == \
        pytest.approx(1.5714285714, abs=1e-9)
    assert endpoints.load_line_voltage(model(), "typ", "low", R_FIXTURE, 3.3) == \
        pytest.approx(1.4666666667, abs=1e-9)
    assert endpoints.load_line_voltage(model(), "max", "low", R_FIXTURE, 0.0) == \
        pytest.approx(0.0, abs=1e-9)


# -----------------------------------------------------------------------------
# End point check
# -----------------------------------------------------------------------------

def test_exact_end_points_are_notes():
    found = endpoints.check_end_points(model())
    assert len(found) == 3 * len(COLUMNS) * 2
    assert {finding.severity for finding in found} == {"note"}
    assert findings.errors(found) == []
    for finding in found:
        assert finding.measured == pytest.approx(finding.reference, abs=1e-9)
    assert [finding.column for finding in found[:6]] == ["typ", "typ", "min", "min",
                                                         "max", "max"]


@pytest.mark.parametrize("direction, percent, severity", [
    (1, 2.01, "error"),
    (1, 1.99, "note"),
    (-1, 2.01, "error"),
    (-1, 1.99, "note"),
])
def test_last_point_limit(direction, percent, severity):
    built = model()
    rising = built.rising_waveforms[0]
    swing = level("high", "min", 0.0) - level("low", "min", 0.0)
    last = rising.voltage[-1]
    moved = replace(last, min=last.min + direction * percent / 100 * swing)
    built.rising_waveforms[0] = replace(rising, voltage=rising.voltage[:-1] + [moved])

    found = endpoints.check_end_points(built)
    assert found[3].column == "min" and found[3].action.startswith("last")
    assert found[3].severity == severity
    assert all(finding.severity == "note" for index, finding in enumerate(found)
               if index != 3)


def test_swapped_edges_are_errors():
    rising, falling = waves()
    found = endpoints.check_end_points(model(rising_waveforms=falling,
                                             falling_waveforms=rising[:1]))
    assert len(found) == 12
    assert findings.errors(found) == found


@pytest.mark.parametrize("r_fixture", [None, 0, 0.0, -50.0])
def test_missing_fixture_fails(r_fixture):
    built = model()
    built.rising_waveforms[0] = replace(built.rising_waveforms[0], r_fixture=r_fixture)
    with pytest.raises(EndPointError, match="R_fixture"):
        endpoints.check_end_points(built)
    with pytest.raises(EndPointError, match="R_fixture"):
        endpoints.load_line_voltage(built, "typ", "low", r_fixture, 0.0)


def test_no_waveform_fails():
    with pytest.raises(EndPointError, match="no waveform"):
        endpoints.check_end_points(model(rising_waveforms=[], falling_waveforms=[]))


@pytest.mark.parametrize("name, column", [("pulldown", "typ"), ("pullup", "typ"),
                                          ("gnd_clamp", "typ"), ("pullup", "max")])
def test_na_in_vi_table_fails(name, column):
    built = model()
    rows = getattr(built, name)
    rows.current[2] = replace(rows.current[2], **{column: None})
    with pytest.raises(EndPointError, match="NA"):
        endpoints.check_end_points(built)


def test_na_typ_waveform_fails():
    built = model()
    rising = built.rising_waveforms[0]
    rows = [replace(point, typ=None) for point in rising.voltage]
    built.rising_waveforms[0] = replace(rising, voltage=rows)
    with pytest.raises(EndPointError):
        endpoints.check_end_points(built)


@pytest.mark.parametrize("parameter", ["r_dut", "l_dut", "c_dut"])
def test_dut_parameters_fail(parameter):
    built = model()
    built.falling_waveforms[0] = replace(built.falling_waveforms[0], **{parameter: 1.0})
    with pytest.raises(EndPointError, match="not handled"):
        endpoints.check_end_points(built)


# -----------------------------------------------------------------------------
# Findings
# -----------------------------------------------------------------------------

def finding(severity, column="typ"):
    return Finding(severity, "end points", "gpio", "[Rising Waveform] 1", column,
                   1.25, 1.5, "2% of swing", "first point")


def test_unknown_severity_fails():
    with pytest.raises(ValueError, match="severity"):
        finding("fatal")


def test_as_csv():
    found = [finding("note"), finding("error", "min"), finding("warning", "max")]
    rows = list(csv.reader(io.StringIO(findings.as_csv(found))))
    assert rows[0] == ["severity", "rule", "model", "keyword", "column", "measured",
                       "reference", "limit", "action"]
    assert len(rows) == 1 + len(found)
    assert [row[0] for row in rows[1:]] == ["note", "error", "warning"]
    assert [row[4] for row in rows[1:]] == ["typ", "min", "max"]
    assert float(rows[2][5]) == 1.25 and float(rows[2][6]) == 1.5


def test_as_csv_empty():
    assert list(csv.reader(io.StringIO(findings.as_csv([]))))[1:] == []


@pytest.mark.parametrize("order", [1, -1])
def test_errors(order):
    error, note, warning = finding("error", "min"), finding("note"), finding("warning")
    assert findings.errors([note, error, warning][::order]) == [error]
    assert findings.errors([error, note, finding("error", "max")][::order]) == \
        [error, finding("error", "max")][::order]
