# =============================================================================
# test_stage_pincap.py   Pin capacitance decks, readers and the C_comp split
# =============================================================================

import math
import re
from collections import Counter
from types import SimpleNamespace

import numpy as np
import pytest

from handoffaudit.characterise import decks
from handoffaudit.stage import legs as stage_legs
from handoffaudit.stage import pincap
from handoffaudit.stage.operating import GateLevels
from handoffaudit.stage.pincap import Finger, PincapError

CORNER = SimpleNamespace(column="nokit", process="nokit", temperature=25.0, vccd=1.8,
                         vcchib=1.8, vddio=3.3, vddio_q=3.3, vdda=3.3, vswitch=3.3, vcc=3.3)
HEADER = '.lib "nokit.lib" nokit'
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
BIASES = decks.ccomp_biases(CORNER.vcc)


@pytest.fixture(autouse=True)
def kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))


def finger(name_width=5.0, legs=(("pd1", 38), ("pd5", 8))):
    return Finger("NMOS", NMOS, name_width, 0.6, 3.875, 6.55, 3.775, 11.51,
                  gate=0.0, rail=0.0, legs=legs)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def control_lines(deck):
    return deck.split(".control", 1)[1].splitlines()


def pwl_sources(deck):
    return {line.split()[0].lower() for line in deck.split(".control")[0].splitlines()
            if line.strip() and "pwl(" in line.lower()}


def test_pad_deck_holds_each_state_frequency_and_bias_once():
    deck = pincap.pad_deck(CORNER, HEADER)
    states = {tuple(decks.volts(level) for level in decks.state_levels(CORNER, state)): state
              for state in decks.STATES}
    levels = {}
    bias = None
    found = []
    written = 0
    for line in control_lines(deck):
        match = re.match(r"alter (VOUT|VOE_N) dc = (\S+)$", line)
        if match:
            levels[match.group(1)] = match.group(2)
            continue
        match = re.match(r"alter VPAD dc = (\S+)$", line)
        if match:
            bias = float(match.group(1))
            continue
        match = re.match(r"ac lin 1 (\S+) (\S+)$", line)
        if match:
            assert match.group(1) == match.group(2)
            state = states[levels["VOUT"], levels["VOE_N"]]
            found.append((state, bias, float(match.group(1))))
            continue
        if line.startswith("wrdata"):
            written += 1
    assert not [line for line in control_lines(deck) if line.startswith("ac ")
                and not line.startswith("ac lin 1 ")]
    expected = [(state, bias, frequency) for state in decks.STATES for bias in BIASES
                for frequency in pincap.FREQUENCIES]
    found = [(state, round(bias, 6), frequency) for state, bias, frequency in found]
    expected = [(state, round(bias, 6), frequency) for state, bias, frequency in expected]
    layout = [(state, round(bias, 6), frequency)
              for state, bias, frequency in pincap.pad_layout(CORNER)]
    assert set(Counter(found).values()) == {1}
    assert sorted(found) == sorted(expected)
    assert written == len(found)
    assert found == layout


def test_pad_deck_holds_input_buffer_disabled():
    deck = pincap.pad_deck(CORNER, HEADER)
    assert re.search(r"^VINP_DIS\s+inp_dis\s+0\s+1\.8$", deck, re.M)
    assert "alter VINP_DIS" not in deck


def test_finger_deck_holds_each_bias_once():
    deck = pincap.finger_deck(CORNER, finger())
    biases = [float(line.split()[-1]) for line in control_lines(deck)
              if line.startswith("alter VPIN dc")]
    analyses = [line for line in control_lines(deck) if line.startswith("ac ")]
    assert len(analyses) == len(BIASES)
    assert set(analyses) == {f"ac lin 1 {pincap.GATE_FREQUENCY:g} {pincap.GATE_FREQUENCY:g}"}
    assert biases[:-1] == pytest.approx(BIASES)
    assert biases[-1] == pytest.approx(pincap.charge_bias(CORNER) - pincap.CHARGE_SWING / 2)
    assert "@m.xfinger.msky130_fd_pr__nfet_g5v0d10v5[qg]" in deck


@pytest.mark.parametrize("make", [lambda: pincap.pad_deck(CORNER, HEADER),
                                  lambda: pincap.finger_deck(CORNER, finger())])
def test_decks_never_alter_a_pwl_source_and_use_no_shunt(make):
    deck = make()
    altered = {line.split()[1].lower() for line in control_lines(deck)
               if line.startswith("alter ")}
    assert altered
    assert not altered & pwl_sources(deck)
    assert "shunt" not in deck.lower()


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def pad_text(layout, capacitance=2e-12, conductance=1e-6):
    return "".join(f" {frequency:.8e}  {conductance:.8e}  "
                   f"{2 * math.pi * frequency * capacitance:.8e} \n"
                   for _, _, frequency in layout)


def test_admittance_reader_reads_every_point(tmp_path):
    layout = pincap.pad_layout(CORNER)
    path = tmp_path / "pin_ac.txt"
    path.write_text(pad_text(layout))
    admittance = pincap.read_admittance(path, layout)
    frequencies = [frequency for _, _, frequency in layout]
    assert pincap.capacitance(admittance, frequencies) == pytest.approx(2e-12, rel=1e-7)
    assert np.real(admittance) == pytest.approx(1e-6)


def test_admittance_reader_missing_file_fails(tmp_path):
    with pytest.raises(PincapError, match="missing"):
        pincap.read_admittance(tmp_path / "pin_ac.txt", pincap.pad_layout(CORNER))


def test_admittance_reader_garbled_line_fails(tmp_path):
    layout = pincap.pad_layout(CORNER)
    lines = pad_text(layout).splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path = tmp_path / "pin_ac.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(PincapError, match=":8: unparsed"):
        pincap.read_admittance(path, layout)


@pytest.mark.parametrize("change", [-1, 1])
def test_admittance_reader_wrong_count_fails(tmp_path, change):
    layout = pincap.pad_layout(CORNER)
    written = layout[:change] if change < 0 else layout + layout[:change]
    path = tmp_path / "pin_ac.txt"
    path.write_text(pad_text(written))
    with pytest.raises(PincapError, match="points, expected"):
        pincap.read_admittance(path, layout)


def test_admittance_reader_wrong_frequency_fails(tmp_path):
    layout = pincap.pad_layout(CORNER)
    path = tmp_path / "pin_ac.txt"
    path.write_text(pad_text(layout[1:2] + layout[1:]))
    with pytest.raises(PincapError, match=":1: frequency"):
        pincap.read_admittance(path, layout)


def test_gate_reader_gives_positive_cgp(tmp_path):
    path = tmp_path / "gate_ac.txt"
    current = 2 * math.pi * pincap.GATE_FREQUENCY * 1.4e-15
    path.write_text("".join(f" 1e6  {current:.8e}\n" for _ in BIASES))
    assert pincap.read_gate_to_pin(path, BIASES) == pytest.approx(1.4e-15)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("1e6 1e-9\n" * 5 + "1e6 nan?\n" + "1e6 1e-9\n" * 5, "unparsed"),
    ("1e6 1e-9\n" * 10, "points, expected"),
    ("1e6 1e-9\n" * 12, "points, expected"),
    ("1e7 1e-9\n" * 11, "frequency"),
])
def test_gate_reader_fails(tmp_path, text, message):
    path = tmp_path / "gate_ac.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PincapError, match=message):
        pincap.read_gate_to_pin(path, BIASES)


def test_charge_reader(tmp_path):
    path = tmp_path / "gate_charge.txt"
    path.write_text("0 1.625 0 3.0e-15\n5e-7 1.65 3.6e-17 3.0e-15\n1.2e-6 1.675 7.2e-17 2.9e-15\n")
    charge = pincap.read_charge(path)
    assert charge.capacitance == pytest.approx(1.44e-15)
    assert charge.intrinsic_capacitance == pytest.approx(2e-15)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("0 1.625 0 3e-15\n1e-6 1.675 7e-17\n", "columns"),
    ("0 1.625 0 3e-15\n1e-6 1.625 7e-17 3e-15\n", "moved"),
])
def test_charge_reader_fails(tmp_path, text, message):
    path = tmp_path / "gate_charge.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PincapError, match=message):
        pincap.read_charge(path)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [1e6, 1e9])
def test_capacitance_of_a_capacitor(frequency):
    omega = 2 * math.pi * frequency
    assert pincap.capacitance(1j * omega * 1.9e-12, frequency) == pytest.approx(1.9e-12)
    # 1 kohm in parallel
    assert pincap.capacitance(1e-3 + 1j * omega * 1.9e-12, frequency) == pytest.approx(1.9e-12)


def test_bias_mean_is_the_trapezoid():
    assert pincap.bias_mean([1.0, 2.0, 4.0], [0.0, 1.0, 2.0]) == pytest.approx(2.25)
    assert pincap.bias_mean([1.0, 3.0, 3.0], [0.0, 1.0, 3.0]) == pytest.approx(8 / 3)
    with pytest.raises(PincapError):
        pincap.bias_mean([1.0], [0.0])
    with pytest.raises(PincapError):
        pincap.bias_mean([1.0, 2.0], [0.0, 1.0, 2.0])


@pytest.mark.parametrize("values, biases, expected", [
    ([1.0, 3.0, 2.0], [0.0, 1.0, 2.0], (1.0, 0.0, 3.0, 1.0)),
    ([3.0, 1.0, 2.0], [0.0, 1.0, 2.0], (1.0, 1.0, 3.0, 0.0)),
])
def test_extremes_in_both_orders(values, biases, expected):
    assert pincap.extremes(values, biases) == expected


def test_split_against_a_hand_case():
    assert pincap.split(1.9471e-12, 0.1366e-12) == pytest.approx(1.8105e-12)


@pytest.mark.parametrize("gate_to_pin, fails", [(1.0e-12 * (1 - 1e-6), False), (1.0e-12, True)])
def test_split_just_past_its_limit(gate_to_pin, fails):
    if fails:
        with pytest.raises(PincapError, match="not below"):
            pincap.split(1.0e-12, gate_to_pin)
    else:
        assert pincap.split(1.0e-12, gate_to_pin) > 0


def test_legs_total_against_a_hand_case():
    fingers = [finger(5.0, (("pd1", 38), ("pd5", 8))), finger(7.0, (("pd2", 3),))]
    per_finger = {fingers[0].name: 1.5e-15, fingers[1].name: 2.0e-15}
    rows, total = pincap.legs_total(fingers, per_finger)
    assert total == pytest.approx(46 * 1.5e-15 + 3 * 2.0e-15)
    assert [row[0] for row in rows] == ["pd1", "pd2", "pd5"]
    with pytest.raises(PincapError, match="no gate-to-pin"):
        pincap.legs_total(fingers, {fingers[0].name: 1.5e-15})


@pytest.mark.parametrize("difference, agrees", [(0.0199, True), (0.0201, False),
                                                (-0.0199, True), (-0.0201, False)])
def test_charge_check_just_past_its_limit(difference, agrees):
    found, passed = pincap.charge_check(1.0e-15, 1.0e-15 * (1 + difference))
    assert found == pytest.approx(difference)
    assert passed is agrees


def write_reference(path, values, biases=BIASES):
    path.write_text("bias_v,capacitance_f\n"
                    + "".join(f"{float(bias)!r},{float(value)!r}\n" for bias, value in zip(biases, values)))


@pytest.mark.parametrize("difference, passed", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("where", [0, -1])
def test_ccomp_comparison_picks_the_worst_in_both_orders(tmp_path, difference, passed, where):
    reference = [1.9e-12] * len(BIASES)
    ours = [value * 1.001 for value in reference]
    ours[where] = reference[where] * (1 - difference)
    write_reference(tmp_path / "ccomp.csv", reference)
    rows, worst, agrees = pincap.compare_ccomp(np.array(ours), np.array(BIASES),
                                               tmp_path / "ccomp.csv")
    assert len(rows) == len(BIASES)
    assert worst[0] == BIASES[where]
    assert worst[3] == pytest.approx(-difference)
    assert agrees is passed


def test_ccomp_comparison_fails_on_a_missing_or_other_reference(tmp_path):
    values = np.full(len(BIASES), 1.9e-12)
    with pytest.raises(Exception, match="missing"):
        pincap.compare_ccomp(values, np.array(BIASES), tmp_path / "ccomp.csv")
    write_reference(tmp_path / "ccomp.csv", values, [bias + 0.01 for bias in BIASES])
    with pytest.raises(PincapError, match="bias points"):
        pincap.compare_ccomp(values, np.array(BIASES), tmp_path / "ccomp.csv")


# -----------------------------------------------------------------------------
# Finger types
# -----------------------------------------------------------------------------

NETLIST = f"""\
.subckt {stage_legs.CELL} PAD VSSIO VDDIO GA GB
X1 PAD GA VSSIO VSSIO {NMOS} ad=1 pd=2 as=3 ps=4 w=5 l=0.6 m=3
X2 VSSIO GB PAD VSSIO {NMOS} ad=5 pd=6 as=2 ps=3 w=5 l=0.6 m=1
X3 VDDIO VDDIO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1 l=0.5
.ends
"""


def netlist_legs():
    netlist = stage_legs.read_netlist(NETLIST)
    return stage_legs.find_legs(netlist, sheet=1.0)


@pytest.mark.parametrize("spread, fails", [(0.0099, False), (0.0101, True)])
def test_finger_types_weigh_geometry_and_check_the_off_gates(spread, fails):
    found = netlist_legs()
    assert [leg.role for leg in found] == ["driven", "driven"]
    labels = {leg.devices[0].name: leg.label for leg in found}
    levels = [GateLevels(labels["X1"], 3.3, 0.0, 0.0),
              GateLevels(labels["X2"], 3.3, 0.0, spread)]
    if fails:
        with pytest.raises(PincapError, match="spread"):
            pincap.finger_types(NETLIST, found, levels, CORNER)
        return
    (only,) = pincap.finger_types(NETLIST, found, levels, CORNER)
    assert (only.pin_area, only.pin_perimeter) == pytest.approx(((3 * 1 + 2) / 4, (3 * 2 + 3) / 4))
    assert (only.rail_area, only.rail_perimeter) == pytest.approx(((3 * 3 + 5) / 4,
                                                                   (3 * 4 + 6) / 4))
    assert only.rail == 0.0 and only.count == 4
    assert only.gate == pytest.approx(spread / 2)


def test_finger_types_refuse_a_bulk_off_its_rail():
    text = NETLIST.replace("X2 VSSIO GB PAD VSSIO", "X2 VSSIO GB PAD VDDIO")
    found = stage_legs.find_legs(stage_legs.read_netlist(text), sheet=1.0)
    levels = [GateLevels(leg.label, 3.3, 0.0, 0.0) for leg in found]
    with pytest.raises(PincapError, match="bulk"):
        pincap.finger_types(text, found, levels, CORNER)
