# =============================================================================
# test_study.py   Kit study decks, measurements, errors and medians
# =============================================================================

import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from handoffaudit.characterise import decks, study
from handoffaudit.characterise.study import StudyError
from handoffaudit.kit import corners, liberty
from handoffaudit.spice import runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_io__top_gpiov2.spice"


@pytest.fixture(scope="module")
def typ():
    return corners.load("typ")


@pytest.fixture(scope="module")
def kit_typ():
    return liberty.read("typ")


# -----------------------------------------------------------------------------
# Stimulus and loads
# -----------------------------------------------------------------------------

def test_input_ramp_kit(kit_typ):
    # 0.01 ns between 20 and 80%, derate 1: a 0 to 100% ramp of 0.01 / 0.6 ns
    for edge in study.EDGES:
        assert study.input_ramp(kit_typ, edge) == pytest.approx(0.01e-9 / 0.6, rel=1e-12, abs=0)


def test_input_ramp_thresholds():
    # 0.01 ns with 30 to 70% thresholds and derate 0.5: 0.01 * 0.5 / 0.4 ns
    kit = liberty.read_file(CASES / "liberty_units.lib")
    assert study.input_ramp(kit, "rise") == pytest.approx(12.5e-12, rel=1e-12, abs=0)


def test_kit_loads(kit_typ):
    loads, capacitors = study.kit_loads(kit_typ)
    assert loads[0] == 1.12721
    assert capacitors[0] == pytest.approx(1.12721 - 1.117215, abs=1e-12)
    assert capacitors[-1] == pytest.approx(551.117 - 1.117215, abs=1e-9)


def test_kit_loads_limit(kit_typ):
    first = kit_typ.tables["cell_rise"].load[0]
    study.kit_loads(dataclasses.replace(kit_typ, capacitance=first - 1e-9))
    with pytest.raises(StudyError, match="not above the PAD capacitance"):
        study.kit_loads(dataclasses.replace(kit_typ, capacitance=first))


def test_shared_axes(kit_typ):
    tables = dict(kit_typ.tables)
    table = tables["fall_transition"]
    tables["fall_transition"] = dataclasses.replace(table, load=table.load * 1.001)
    with pytest.raises(StudyError, match="fall_transition has other axes"):
        study.shared_axes(dataclasses.replace(kit_typ, tables=tables))


def test_deck(typ, kit_typ):
    text = study.deck(typ, kit_typ, '.include "pad.spice"')
    assert text.count("\ntran ") == 2 * 7 + 2
    assert "alter CLOAD = 9.995e-15\n" in text
    assert "alter CLOAD = 5.499998e-10\n" in text
    assert "pwl(0 0 1e-10 0 1.16667e-10 1)" in text
    assert "alter EOUT gain = -1.8\n" in text
    assert "dc VPAD 4.1 4.3 0.2\n" in text
    assert len(study.outputs(kit_typ)) == 2 * 7 + 4 + 3 + 1


def test_windows_cover_the_kit():
    # each run reaches past the kit's own 80% point: delay plus half the
    # 20 to 80% time, for a pad no slower than the ss kit tables
    kit = liberty.read("min")
    loads, capacitors = study.kit_loads(kit)
    for load, capacitor in zip(loads, capacitors):
        for delay, transition in (("cell_rise", "rise_transition"),
                                  ("cell_fall", "fall_transition")):
            late = (kit.tables[delay].at(0.01, load)
                    + kit.tables[transition].at(0.01, load) / 2) * 1e-9
            assert study.window(capacitor) > late + study.EDGE_START


# -----------------------------------------------------------------------------
# Pad state and ports
# -----------------------------------------------------------------------------

def test_pad_state_default(typ):
    for state in decks.STATES:
        text = decks.pad_state(typ, state)
        assert text == decks.pad_state(typ, state, inp_dis=0)
        assert "VINP_DIS          inp_dis          0  0\n" in text
    assert "VINP_DIS          inp_dis          0  1.8\n" in decks.pad_state(typ, "off",
                                                                          inp_dis=1)


def test_ports_plain():
    study.check_ports(FIXTURE)


def test_ports_swapped(tmp_path):
    text = FIXTURE.read_text()
    swapped = text.replace("+ ANALOG_SEL DM[2] DM[1] DM[0]", "+ ANALOG_SEL DM[1] DM[2] DM[0]")
    assert swapped != text
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    with pytest.raises(StudyError, match="position 6"):
        study.check_ports(path)


def test_ports_no_subckt(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(StudyError, match="no subckt"):
        study.check_ports(path)


# -----------------------------------------------------------------------------
# Edge measurement
# -----------------------------------------------------------------------------

THRESHOLDS = liberty.Thresholds(50, 50, 50, 50, 20, 20, 80, 80, 0.5)


def edge_wave(corner, edge, end_fraction=1.0):
    """OUT ramp at 1 ns, PAD linear from 2 to 4 ns, held at end_fraction."""
    time = np.linspace(0, 10e-9, 10001)
    out = np.clip((time - 1e-9) / (0.01e-9 / 0.6), 0, 1) * corner.vccd
    pad = np.clip((time - 2e-9) / 2e-9, 0, end_fraction) * corner.vcc
    if edge == "fall":
        out, pad = corner.vccd - out, corner.vcc - pad
    return time, out, pad


@pytest.mark.parametrize("edge", study.EDGES)
def test_measure_edge(typ, edge):
    delay, transition = study.measure_edge(*edge_wave(typ, edge), edge, typ, THRESHOLDS)
    assert delay == pytest.approx(3.0 - (1.0 + 0.01 / 0.6 / 2), abs=1e-6)
    # 20 to 80% over 1.2 ns, divided by the derate of 0.5
    assert transition == pytest.approx(2.4, abs=1e-6)


@pytest.mark.parametrize("edge", study.EDGES)
def test_edge_just_reaches(typ, edge):
    study.measure_edge(*edge_wave(typ, edge, 0.8), edge, typ, THRESHOLDS)
    with pytest.raises(StudyError, match="does not reach"):
        study.measure_edge(*edge_wave(typ, edge, 0.8 - 1e-6), edge, typ, THRESHOLDS)


@pytest.mark.parametrize("edge", study.EDGES)
def test_edge_start_past_threshold(typ, edge):
    time, out, pad = edge_wave(typ, edge)
    sense = 1 if edge == "rise" else -1
    inside = pad.copy()
    inside[0] = pad[0] + sense * (0.2 * typ.vcc - 1e-6)
    study.measure_edge(time, out, inside, edge, typ, THRESHOLDS)
    past = pad.copy()
    past[0] = pad[0] + sense * (0.2 * typ.vcc + 1e-6)
    with pytest.raises(StudyError, match="already past"):
        study.measure_edge(time, out, past, edge, typ, THRESHOLDS)


# -----------------------------------------------------------------------------
# Charge over swing
# -----------------------------------------------------------------------------

def test_charge_over_swing():
    voltage = np.linspace(0.1, 3.4, 50)
    charge = 1.3e-12 * voltage + 7e-13
    assert study.charge_over_swing(voltage, charge) == pytest.approx(1.3e-12, rel=1e-12, abs=0)
    assert study.charge_over_swing(voltage[::-1], charge[::-1]) == pytest.approx(
        1.3e-12, rel=1e-12)


@pytest.mark.parametrize("voltage, charge", [
    ([1.0, 1.0], [0.0, 1e-12]),
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0]),
    ([0.0, math.nan], [0.0, 1e-12]),
    ([0.0, 1.0], [0.0, math.inf]),
])
def test_charge_over_swing_bad(voltage, charge):
    with pytest.raises(StudyError):
        study.charge_over_swing(voltage, charge)


def test_ramp_short_of_vcc(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 0 0\n1e-8 1.6 1e-12\n2e-8 3.29 2e-12\n")
    with pytest.raises(StudyError, match="not 0 to 3.3 V"):
        study.ramp_capacitance(path, 3.3)
    path.write_text("0 0 0\n1e-8 1.6 1e-12\n2e-8 3.3 2e-12\n")
    assert study.ramp_capacitance(path, 3.3) == pytest.approx(2e-12 / 3.3, abs=0)


def test_ramp_garbled(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 0 0\n1e-8 1.6 x\n2e-8 3.3 2e-12\n")
    with pytest.raises(StudyError, match="unparsed"):
        study.ramp_capacitance(path, 3.3)


PINS = [-1.0, -0.8, 4.1, 4.3]


def test_currents_read(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("-1 -0.1 -1\n-0.8 -0.01 -0.8\n4.1 0.01 4.1\n4.3 0.1 4.3\n")
    assert list(study.read_currents(path, PINS)) == [-0.1, -0.01, 0.01, 0.1]
    with pytest.raises(StudyError, match="expected"):
        study.read_currents(path, [-1.0, -0.8, 4.1, 4.4])


@pytest.mark.parametrize("text, message", [
    ("-1 -0.1 -1\n-0.8 -0.01 -0.8\n4.1 0.01 4.1\n", "expected"),
    ("-1 -0.1 -1\n-0.8 -0.01 -0.8\n4.1 0.01 4.1 3\n4.3 0.1 4.3\n", "columns"),
    ("-1 -0.1 -1\n-0.8 -0.01 -0.8\n4.1 0.01 4.1\n4.3 0.1 x\n", "unparsed"),
    ("-1 -0.1 -1.0001001\n-0.8 -0.01 -0.8\n4.1 0.01 4.1\n4.3 0.1 4.3\n", "off its source"),
    ("-1 -0.1 -1\n-0.8 -0.01 -0.8\n4.1 0.01 4.1\n4.3 0.1 4.3001001\n", "off its source"),
])
def test_currents_bad(tmp_path, text, message):
    path = tmp_path / "currents.txt"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        study.read_currents(path, PINS)


def test_currents_pin_limit(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("-1 -0.1 -1.0000999\n-0.8 -0.01 -0.8\n4.1 0.01 4.1\n4.3 0.1 4.3000999\n")
    assert len(study.read_currents(path, PINS)) == 4


# -----------------------------------------------------------------------------
# Errors, medians and the gate
# -----------------------------------------------------------------------------

def test_error_pct():
    assert study.error_pct(2.0, 2.5) == pytest.approx(25.0)
    assert study.error_pct(2.5, 2.0) == pytest.approx(-20.0)


@pytest.mark.parametrize("kit, value", [
    (0.0, 1.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.nan), (1.0, math.inf),
])
def test_error_pct_bad(kit, value):
    with pytest.raises(StudyError):
        study.error_pct(kit, value)


@pytest.mark.parametrize("values, expected", [
    ([3.0, 1.0, 2.0], 2.0), ([1.0, 2.0, 3.0], 2.0), ([2.0, 3.0, 1.0], 2.0),
    ([1.0, 4.0], 2.5), ([4.0, 1.0], 2.5),
    ([-30.0, 5.0, -2.0, 40.0, 1.0], 1.0), ([40.0, 1.0, -2.0, 5.0, -30.0], 1.0),
])
def test_median(values, expected):
    assert study.median(values) == expected


@pytest.mark.parametrize("values", [[], [math.nan], [1.0, math.inf], ["x"], [None]])
def test_median_bad(values):
    with pytest.raises(StudyError):
        study.median(values)


@pytest.mark.parametrize("value, label, inside", [
    (25.0, "plain", True), (-25.0, "plain", True),
    (25.000001, "plain", False), (-25.000001, "plain", False),
    (10.0, "extracted", True), (10.000001, "extracted", False),
    (-10.000001, "extracted", False),
])
def test_gate(value, label, inside):
    assert study.within_gate(value, label) is inside


@pytest.mark.parametrize("value, label", [(1.0, "nokit"), (math.nan, "plain")])
def test_gate_bad(value, label):
    with pytest.raises(StudyError):
        study.within_gate(value, label)


# -----------------------------------------------------------------------------
# One run on a linear pad
# -----------------------------------------------------------------------------

# Stand-in pad: a 100 ohm driver to VDDIO * OUT / VCCD while OE_N is low,
# 1.5 pF and 100 Mohm on PAD, with the real pad's ports in order.
R_DRIVER = 100.0
C_PIN = 1.5e-12
R_LEAK = 1e8


def linear_pad(path):
    ports = [f"DM[{name[2]}]" if name.startswith("dm") else name.upper()
             for name in study.pad_ports()]
    path.write_text(
        f".subckt {study.CELL} " + " ".join(ports) + "\n"
        f"BDRIVE PAD VSSIO i = (v(PAD) - v(VDDIO) * v(OUT) / v(VCCD))"
        f" * (1 - v(OE_N) / v(VCCD)) / {R_DRIVER:g}\n"
        f"CPIN PAD VSSIO {C_PIN:g}\nRLEAK PAD VSSIO {R_LEAK:g}\n.ends\n")


def crossing_time(tau, ramp, fraction):
    """Time from the start of a linear input ramp to an RC output fraction."""
    return tau * math.log(tau / ramp * math.expm1(ramp / tau) / (1 - fraction))


@pytest.fixture(scope="module")
def linear_run(tmp_path_factory, typ):
    folder = tmp_path_factory.mktemp("study")
    netlist = folder / "pad.spice"
    linear_pad(netlist)
    study.check_ports(netlist)
    kit = liberty.read_file(CASES / "liberty_study.lib")
    run = study.study_run(typ, kit, netlist, "plain", folder, header=f'.include "{netlist}"')
    paths, _ = runner.execute(run)
    return kit, paths


def test_linear_pad_edges(typ, linear_run):
    kit, paths = linear_run
    result = study.evaluate(typ, kit, paths)
    ramp = study.input_ramp(kit, "rise")
    _, capacitors = study.kit_loads(kit)
    for row in result.rows:
        name, load, capacitor, kit_value, value, error = row
        tau = R_DRIVER * load * 1e-12
        if name.startswith("cell_"):
            expected = crossing_time(tau, ramp, 0.5) - ramp / 2
        else:
            expected = tau * math.log(4)
        assert value * 1e-9 == pytest.approx(expected, rel=0.005), row
        assert error == pytest.approx(100 * (value - kit_value) / kit_value)
    assert [row[2] for row in result.rows[:2]] == pytest.approx(list(capacitors), abs=0)


def test_linear_pad_capacitance(typ, linear_run):
    kit, paths = linear_run
    result = study.evaluate(typ, kit, paths)
    for name, value in result.capacitance.items():
        assert value == pytest.approx(C_PIN * 1e12, rel=1e-3), name


def test_linear_pad_currents(typ, linear_run):
    kit, paths = linear_run
    currents = study.evaluate(typ, kit, paths).currents
    pins = np.array(study.current_pins(typ.vcc))
    np.testing.assert_allclose(currents["off"], pins / R_LEAK, rtol=1e-3)
    np.testing.assert_allclose(currents["low"], pins / R_DRIVER + pins / R_LEAK, rtol=1e-4)
    np.testing.assert_allclose(currents["high"],
                               (pins - typ.vcc) / R_DRIVER + pins / R_LEAK, rtol=1e-4)


def test_linear_pad_garbled(typ, linear_run, tmp_path):
    kit, paths = linear_run
    copies = {}
    for name, path in paths.items():
        copies[name] = tmp_path / name
        shutil.copyfile(path, copies[name])
    text = copies["fall_2.txt"].read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    copies["fall_2.txt"].write_text("\n".join(text) + "\n")
    with pytest.raises(StudyError, match="fall_2.txt:6: unparsed"):
        study.evaluate(typ, kit, copies)
    copies["fall_2.txt"].unlink()
    with pytest.raises(StudyError, match="missing output"):
        study.evaluate(typ, kit, copies)
