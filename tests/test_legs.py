# =============================================================================
# test_legs.py   Output-stage legs found by the leg rule
# =============================================================================

from pathlib import Path

import pytest

from handoffaudit.stage import legs
from handoffaudit.stage.legs import LegError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "tests" / "cases" / "sky130_fd_io__top_gpiov2_extracted.spice"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
POLY = "sky130_fd_pr__res_generic_po"
MET1 = "sky130_fd_pr__res_generic_m1"
MET2 = "sky130_fd_pr__res_generic_m2"


@pytest.fixture(scope="module")
def sheet():
    return legs.poly_sheet_resistance()


def cell(*body, ports="PAD VDD VSS"):
    return "\n".join([f".subckt top {ports}", *body, ".ends top", ""])


def find(text, sheet, pad="PAD"):
    return legs.find_legs(legs.read_netlist(text, "top"), sheet, pad)


def by_label(found):
    return {leg.label: leg for leg in found}


# -----------------------------------------------------------------------------
# Kit value
# -----------------------------------------------------------------------------

def test_sheet_read_from_a_parameter_file(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text(".param sw_rl1 = {12.3+corner_factor*0.0}\n"
                    ".param sw_rp1 = {50.5+corner_factor*0.0} + process_mc_factor*"
                    "GAUSS(0,0.025,1)\n")
    assert legs.poly_sheet_resistance(path) == 50.5


def test_sheet_missing_from_the_file_fails(tmp_path):
    path = tmp_path / "parameters.spice"
    path.write_text(".param sw_rl1 = {12.3+corner_factor*0.0}\n")
    with pytest.raises(LegError, match="sw_rp1"):
        legs.poly_sheet_resistance(path)


def test_sheet_file_missing_fails(tmp_path):
    with pytest.raises(LegError, match="poly sheet resistance"):
        legs.poly_sheet_resistance(tmp_path / "none.spice")


def test_kit_sheet_is_positive(sheet):
    assert sheet > 0


# -----------------------------------------------------------------------------
# Leg rule
# -----------------------------------------------------------------------------

BEHIND_POLY = cell(
    f"X1 MID GP VDD VDD {PFET} ad=1 pd=1 as=1 ps=1 w=7 l=0.5 m=8",
    f"X2 MID GN VSS VSS {NFET} ad=1 pd=1 as=1 ps=1 w=5 l=0.6 m=4",
    f"Xr1 PAD N1 {POLY} w=2 l=10",
    f"Xr2 N1 MID {POLY} w=2 l=5",
    f"Xr3 N1 STUB {POLY} w=0.8 l=50",
    f"X3 STUB GS VSS VSS {NFET} w=3 l=1",
    "C1 PAD VSS 1.5f",
)


def test_leg_behind_poly_has_its_resistors_and_series_resistance(sheet):
    found = by_label(find(BEHIND_POLY, sheet))
    series = sheet * (10 / 2 + 5 / 2)
    for label, kind, width in (("pu1", "PMOS", 56), ("pd1", "NMOS", 20)):
        leg = found[label]
        assert (leg.kind, leg.role, leg.width) == (kind, "driven", width)
        assert [resistor.name for resistor in leg.resistors] == ["Xr1", "Xr2"]
        assert leg.series == pytest.approx(series)
    stub = found["pd2"]
    assert [resistor.name for resistor in stub.resistors] == ["Xr1", "Xr3"]
    assert stub.series == pytest.approx(sheet * (10 / 2 + 50 / 0.8))


def test_path_resistors_listed_from_pad_in_both_line_orders(sheet):
    lines = BEHIND_POLY.splitlines()
    first = lines.index(f"Xr1 PAD N1 {POLY} w=2 l=10")
    second = lines.index(f"Xr2 N1 MID {POLY} w=2 l=5")
    lines[first], lines[second] = lines[second], lines[first]
    found = by_label(find("\n".join(lines), sheet))
    assert [resistor.name for resistor in found["pu1"].resistors] == ["Xr1", "Xr2"]


def test_parallel_poly_is_solved_as_a_network(sheet):
    text = cell(
        f"X1 MID G VSS VSS {NFET} w=5 l=0.6",
        f"Xr1 PAD MID {POLY} w=2 l=4",
        f"Xr2 PAD MID {POLY} w=2 l=4",
    )
    (leg,) = find(text, sheet)
    assert leg.series == pytest.approx(sheet * 2 / 2)
    assert {resistor.name for resistor in leg.resistors} == {"Xr1", "Xr2"}


def test_poly_shunted_by_metal_carries_nothing(sheet):
    text = cell(
        f"X1 MID G VSS VSS {NFET} w=5 l=0.6",
        f"Xr1 PAD A {POLY} w=2 l=10",
        f"Xr2 A B {POLY} w=2 l=3",
        f"R1 A B {MET1} w=1.32 l=10m",
        f"Xr3 B MID {POLY} w=2 l=5",
    )
    (leg,) = find(text, sheet)
    assert leg.series == pytest.approx(sheet * (10 / 2 + 5 / 2))
    assert [resistor.name for resistor in leg.resistors] == ["Xr1", "Xr3"]
    netlist = legs.read_netlist(text, "top")
    assert [resistor.name for resistor in legs.shunted_poly(netlist)] == ["Xr2"]


def test_gate_tied_to_a_rail_through_poly_is_static(sheet):
    text = cell(
        f"X1 PAD TIE VSS VSS {NFET} w=5 l=0.6 m=8",
        f"Xr1 TIE VSS {POLY} w=0.5 l=10.2",
        f"X2 PAD GN VSS VSS {NFET} w=5 l=0.6 m=2",
        f"X3 PAD VSS VSS VSS {NFET} w=5.57 l=0.6",
    )
    found = find(text, sheet)
    roles = {(leg.gate, leg.role) for leg in found}
    assert roles == {("TIE", "static"), ("GN", "driven"), ("VSS", "static")}
    tied = next(leg for leg in found if leg.gate == "TIE")
    assert "VSS" in tied.reason and "Xr1" in tied.reason
    grounded = next(leg for leg in found if leg.gate == "VSS")
    assert grounded.reason == "gate on VSS"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tie_reason_names_the_nearest_rail_in_both_orders(sheet, order):
    ties = [f"Xr1 TIE VSS {POLY} w=0.5 l=5", f"Xr2 TIE VDD {POLY} w=0.5 l=10"]
    text = cell(f"X1 PAD TIE VSS VSS {NFET} w=5 l=0.6",
                f"X2 VDD GP OUT VDD {PFET} w=1 l=0.5", *[ties[index] for index in order])
    (leg,) = find(text, sheet)
    assert leg.role == "static"
    assert leg.reason.startswith("gate reaches VSS through poly Xr1")


def test_port_that_is_no_bulk_is_no_rail(sheet):
    text = cell(
        f"X1 PAD G VSS VSS {NFET} w=5 l=0.6",
        f"Xr1 G CTL {POLY} w=0.5 l=10",
        ports="PAD CTL VDD VSS",
    )
    (leg,) = find(text, sheet)
    assert leg.role == "driven"


def test_net_joined_to_pad_by_metal_is_merged(sheet):
    text = cell(
        f"R1 PAD P2 {MET1} w=0.23 l=0.025",
        f"X1 P2 G VSS VSS {NFET} w=5 l=0.6 m=6",
    )
    netlist = legs.read_netlist(text, "top")
    nets = legs.merge_metal(netlist)
    assert nets("P2") == "PAD"
    assert nets.of("P2") == ("P2", "PAD")
    (leg,) = legs.find_legs(netlist, sheet)
    assert (leg.width, leg.series, leg.resistors) == (30, 0.0, ())
    assert leg.branches[0].net == "PAD"


def test_gates_joined_by_metal_form_one_leg(sheet):
    text = cell(
        f"X1 PAD G1 VSS VSS {NFET} w=5 l=0.6 m=12",
        f"X2 VSS G2 PAD VSS {NFET} w=5 l=0.6 m=6",
        f"R1 G1 G2 {MET2} w=0.5 l=40",
    )
    (leg,) = find(text, sheet)
    assert (leg.fingers, leg.width) == (18, 90)
    assert leg.gate_members == ("G1", "G2")
    assert [device.name for device in leg.devices] == ["X1", "X2"]


@pytest.mark.parametrize("order", [("R1 A B", "R2 B C"), ("R2 B C", "R1 A B")])
def test_merged_net_name_is_the_least_member_in_both_orders(order):
    text = cell(*[f"{line} {MET1} w=1 l=1" for line in order],
                f"X1 PAD C VSS VSS {NFET} w=5 l=0.6")
    nets = legs.merge_metal(legs.read_netlist(text, "top"))
    assert {nets("A"), nets("B"), nets("C")} == {"A"}


@pytest.mark.parametrize("order", [("ZZ", "PAD"), ("PAD", "ZZ")])
def test_merged_net_takes_the_port_name_in_both_orders(order):
    text = cell(f"R1 {order[0]} {order[1]} sky130_fd_pr__res_generic_l1 w=1 l=1",
                f"X1 ZZ G VSS VSS {NFET} w=5 l=0.6")
    nets = legs.merge_metal(legs.read_netlist(text, "top"))
    assert nets("ZZ") == "PAD"


@pytest.mark.parametrize("first, second", [(8, 2), (2, 8)])
def test_legs_numbered_by_falling_width_in_both_orders(sheet, first, second):
    text = cell(
        f"X1 PAD GA VSS VSS {NFET} w=5 l=0.6 m={first}",
        f"X2 PAD GB VSS VSS {NFET} w=5 l=0.6 m={second}",
        f"X3 PAD GC VDD VDD {PFET} w=5 l=0.6 m={first}",
        f"X4 PAD GD VDD VDD {PFET} w=5 l=0.6 m={second}",
    )
    found = by_label(find(text, sheet))
    assert [found[label].width for label in ("pd1", "pd2", "pu1", "pu2")] == [40, 10, 40, 10]
    assert found["pd1"].gate == ("GA" if first == 8 else "GB")


def test_finger_types_of_driven_legs(sheet):
    text = cell(
        f"X1 PAD GA VSS VSS {NFET} w=5 l=0.6 m=38",
        f"X2 PAD GB VSS VSS {NFET} w=5 l=0.6 m=8",
        f"X3 PAD GC VDD VDD {PFET} w=7 l=0.5 m=4",
        f"X4 PAD GC VDD VDD {PFET} w=5 l=0.5 m=4",
        f"X5 PAD TIE VSS VSS {NFET} w=5 l=0.6 m=8",
        f"Xr1 TIE VSS {POLY} w=0.5 l=10.2",
    )
    types = legs.finger_types(find(text, sheet))
    rows = [(finger.model, finger.w, finger.l, finger.legs) for finger in types]
    assert rows == [
        (NFET, 5.0, 0.6, (("pd1", 38), ("pd2", 8))),
        (PFET, 5.0, 0.5, (("pu1", 4),)),
        (PFET, 7.0, 0.5, (("pu1", 4),)),
    ]


@pytest.mark.parametrize("far", ["7", "2"])
def test_branches_at_unequal_resistance_have_no_single_series_value(sheet, far):
    text = cell(
        f"X1 A G VSS VSS {NFET} w=5 l=0.6",
        f"X2 B G VSS VSS {NFET} w=5 l=0.6",
        f"Xr1 PAD A {POLY} w=2 l=3",
        f"Xr2 PAD B {POLY} w=2 l={far}",
    )
    (leg,) = find(text, sheet)
    assert [branch.net for branch in leg.branches] == (["A", "B"] if far == "7" else ["B", "A"])
    with pytest.raises(LegError, match="branches at"):
        leg.series


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_no_device_on_pad_fails(sheet):
    text = cell(f"X1 OUT G VSS VSS {NFET} w=5 l=0.6", "C1 PAD VSS 1f")
    with pytest.raises(LegError, match="no MOS drain or source reaches PAD"):
        find(text, sheet)


def test_pad_not_a_port_fails(sheet):
    text = cell(f"X1 PAD G VSS VSS {NFET} w=5 l=0.6", ports="IO VDD VSS")
    with pytest.raises(LegError, match="PAD is not a port"):
        find(text, sheet)


@pytest.mark.parametrize("resistor", [
    "Xr1 PAD MID sky130_fd_pr__res_high_po_0p35 w=0.35 l=2",
    "R1 PAD MID 250",
])
def test_unknown_resistor_on_the_path_fails(sheet, resistor):
    text = cell(resistor, f"X1 MID G VSS VSS {NFET} w=5 l=0.6",
                f"X2 PAD G2 VSS VSS {NFET} w=5 l=0.6")
    with pytest.raises(LegError, match="knows only metal, li and poly"):
        find(text, sheet)


def test_pad_tied_to_a_rail_through_poly_fails(sheet):
    text = cell(f"X1 PAD G VSS VSS {NFET} w=5 l=0.6", f"Xr1 PAD VSS {POLY} w=2 l=100")
    with pytest.raises(LegError, match="supply port VSS"):
        find(text, sheet)


def test_device_across_two_pad_nets_fails(sheet):
    text = cell(f"X1 PAD G MID VSS {NFET} w=5 l=0.6", f"Xr1 PAD MID {POLY} w=2 l=3")
    with pytest.raises(LegError, match="X1 has drain and source"):
        find(text, sheet)


def test_nmos_and_pmos_on_one_gate_fail(sheet):
    text = cell(f"X1 PAD G VSS VSS {NFET} w=5 l=0.6", f"X2 PAD G VDD VDD {PFET} w=5 l=0.6")
    with pytest.raises(LegError, match="drives NMOS and PMOS"):
        find(text, sheet)


@pytest.mark.parametrize("line, message", [
    ("L1 PAD MID 1n", "unparsed element line"),
    ("X1 PAD G VSS VSS w=5 l=0.6", "without a kit model"),
    (f"X1 PAD G VSS VSS {NFET} w=5", "MOS without l"),
    (f"X1 PAD G VSS VSS {NFET} l=0.6", "MOS without w"),
    (f"X1 PAD G VSS {NFET} w=5 l=0.6", "MOS with 3 terminals"),
    (f"X1 PAD G VSS VSS {NFET} w=5 l=0.6 m=1.5", "not a whole number"),
    (f"X1 PAD G VSS VSS {NFET} w=5um l=0.6", "unparsed value"),
    (f"X1 PAD G VSS VSS {NFET} w=5 l=0.6 extra", "unparsed element line"),
    ("X1 PAD VSS sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4", "does not know"),
    ("C1 PAD VSS", "unparsed capacitor line"),
    ("C1 PAD VSS 1x", "unparsed capacitance"),
    (f"X0 PAD G2 VSS VSS {NFET} w=5 l=0.6", "X0 is defined twice"),
    (".param w=5", "control line"),
])
def test_unparsed_line_fails(line, message):
    text = cell(f"X0 PAD G VSS VSS {NFET} w=5 l=0.6", line)
    with pytest.raises(LegError, match=message):
        legs.read_netlist(text, "top")


def test_missing_cell_fails():
    with pytest.raises(LegError, match="no .subckt top"):
        legs.read_netlist(cell(f"X1 PAD G VSS VSS {NFET} w=5 l=0.6").replace("top", "other"), "top")


def test_cell_without_ends_fails():
    with pytest.raises(LegError, match="has no .ends"):
        legs.read_netlist(f".subckt top PAD VSS\nX1 PAD G VSS VSS {NFET} w=5 l=0.6\n", "top")


def test_no_driven_leg_has_no_finger_type(sheet):
    text = cell(f"X1 PAD VSS VSS VSS {NFET} w=5 l=0.6")
    with pytest.raises(LegError, match="no driven leg"):
        legs.finger_types(find(text, sheet))


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_prints_the_table(tmp_path, capsys, monkeypatch, sheet):
    path = tmp_path / "pad.spice"
    path.write_text(BEHIND_POLY)
    monkeypatch.setattr(legs, "poly_sheet_resistance", lambda path=None: sheet)
    legs.main([str(path), "--cell", "top"])
    out = capsys.readouterr().out.splitlines()
    assert out[0].split()[:3] == ["Leg", "Kind", "Role"]
    assert out[1].split()[:5] == ["pd1", "NMOS", "pull-down", "driven", "20"]


def test_command_fails_on_a_bad_netlist(tmp_path):
    path = tmp_path / "pad.spice"
    path.write_text(cell("L1 PAD MID 1n"))
    with pytest.raises(SystemExit, match="legs: line 2: unparsed element line"):
        legs.main([str(path), "--cell", "top"])


# -----------------------------------------------------------------------------
# Committed netlist
# -----------------------------------------------------------------------------

# Kind, role, width (um), fingers and series resistance (ohm) of each leg
COMMITTED_LEGS = {
    "pd1":  ("NMOS", "driven", 190,   38, 0.0),
    "pd2":  ("NMOS", "driven", 105,   15, 151.8),
    "pd3":  ("NMOS", "driven", 105,   15, 151.8),
    "pd4":  ("NMOS", "driven", 70,    14, 75.9),
    "pd5":  ("NMOS", "driven", 40,    8,  0.0),
    "pd6":  ("NMOS", "driven", 30,    6,  4339.7),
    "pd7":  ("NMOS", "driven", 20,    4,  411.4),
    "pd8":  ("NMOS", "driven", 10,    2,  0.0),
    "pd9":  ("NMOS", "driven", 3,     1,  242.7),
    "pd10": ("NMOS", "static", 40,    8,  0.0),
    "pd11": ("NMOS", "static", 11.14, 2,  242.7),
    "pu1":  ("PMOS", "driven", 130,   26, 0.0),
    "pu2":  ("PMOS", "driven", 105,   7,  75.9),
    "pu3":  ("PMOS", "driven", 100,   20, 0.0),
    "pu4":  ("PMOS", "driven", 56,    8,  411.4),
    "pu5":  ("PMOS", "driven", 48,    8,  4339.7),
    "pu6":  ("PMOS", "driven", 42,    6,  75.9),
    "pu7":  ("PMOS", "driven", 42,    6,  75.9),
    "pu8":  ("PMOS", "static", 50,    10, 0.0),
}


@pytest.fixture(scope="module")
def committed(sheet):
    if not COMMITTED.is_file():
        raise AssertionError(f"committed extracted netlist {COMMITTED} is missing")
    netlist = legs.read_netlist(COMMITTED.read_text())
    return netlist, by_label(legs.find_legs(netlist, sheet))


def test_committed_legs(committed):
    _, found = committed
    rows = {label: (leg.kind, leg.role, round(leg.width, 2), leg.fingers, round(leg.series, 1))
            for label, leg in found.items()}
    assert rows == COMMITTED_LEGS


def test_committed_probe_gates(committed):
    _, found = committed
    strong = found["pd1"].gate_members
    assert "a_4132_29838#" in strong
    assert len([net for net in strong if net.startswith("a_")]) == 6
    assert "a_7108_29838#" in found["pd5"].gate_members
    assert "a_287_6082#" in found["pd8"].gate_members
    assert "a_4649_21550#" in found["pu1"].gate_members
    assert "a_1673_21550#" in found["pu3"].gate_members
    assert "TIE_LO_ESD" in found["pd10"].gate_members
    assert "TIE_HI_ESD" in found["pu8"].gate_members
    assert found["pd7"].branches[0].net == found["pu4"].branches[0].net


def test_committed_poly_behind_pad(committed):
    netlist, found = committed
    assert [resistor.name for resistor in found["pu4"].resistors] == ["X913", "X1410", "X1634"]
    assert [resistor.name for resistor in found["pu5"].resistors] == [
        "X913", "X1705", "X1821", "X88"]
    assert sorted(resistor.name for resistor in legs.shunted_poly(netlist)) == [
        "X472", "X499", "X552", "X687", "X874", "X910"]
