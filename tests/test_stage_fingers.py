# =============================================================================
# test_stage_fingers.py   Finger tables, scaling and series solve
# =============================================================================

import re
import shutil

import numpy as np
import pytest

from handoffaudit.kit import corners
from handoffaudit.spice import runner
from handoffaudit.stage import fingers, legs
from handoffaudit.stage.fingers import Finger, FingerError, Grid, Table
from handoffaudit.stage.operating import GateLevels

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# One NMOS leg with its fingers in both orientations, a PMOS leg on PAD and
# a PMOS leg behind poly
NETLIST = f"""\
* made-up pad
.subckt padcell PAD VDDIO VSSIO OUT
X1 PAD gn VSSIO VSSIO {NFET} ad=1 pd=2 as=3 ps=5 w=5 l=0.6 m=2
X2 VSSIO gn PAD VSSIO {NFET} ad=6 pd=7 as=4 ps=8 w=5 l=0.6 m=1
X3 PAD gp VDDIO VDDIO {PFET} ad=1 pd=2 as=3 ps=5 w=5 l=0.6 m=4
X4 VDDIO gq np VDDIO {PFET} ad=2 pd=4 as=1 ps=3 w=7 l=0.5 m=8
R1 PAD np sky130_fd_pr__res_generic_po w=1 l=10
X5 gn OUT VSSIO VSSIO {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=0.6
X6 gp OUT VDDIO VDDIO {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=0.6
X7 gq OUT VDDIO VDDIO {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=0.6
.ends padcell
"""

SHEET = 48.2


@pytest.fixture(scope="module")
def typ():
    return corners.load("typ")


def types(text=NETLIST):
    netlist = legs.read_netlist(text, "padcell")
    found = legs.find_legs(netlist, sheet=SHEET)
    return fingers.finger_types(netlist, text, found, cell="padcell")


# -----------------------------------------------------------------------------
# Finger types and decks
# -----------------------------------------------------------------------------

def test_finger_types():
    found = {(finger.model, finger.w, finger.l): finger for finger in types()}
    assert sorted(found) == [(NFET, 5.0, 0.6), (PFET, 5.0, 0.6), (PFET, 7.0, 0.5)]

    # pin side is the terminal on the branch net, averaged by multiplicity
    nfet = found[(NFET, 5.0, 0.6)]
    assert nfet.rail == "VSSIO" and nfet.kind == "NMOS"
    assert nfet.pin_area == pytest.approx((2 * 1 + 1 * 4) / 3)
    assert nfet.pin_perimeter == pytest.approx((2 * 2 + 1 * 8) / 3)
    assert nfet.rail_area == pytest.approx((2 * 3 + 1 * 6) / 3)
    assert nfet.rail_perimeter == pytest.approx((2 * 5 + 1 * 7) / 3)
    assert nfet.largest == 3

    behind = found[(PFET, 7.0, 0.5)]
    assert behind.rail == "VDDIO"
    assert (behind.pin_area, behind.pin_perimeter, behind.rail_area) == (1.0, 3.0, 2.0)


def test_rails_must_agree():
    text = NETLIST.replace(f"X2 VSSIO gn PAD VSSIO {NFET}", f"X2 OUT gn PAD OUT {NFET}")
    with pytest.raises(FingerError, match="sits on rails OUT, VSSIO"):
        types(text)
    text = NETLIST.replace(f"X2 VSSIO gn PAD VSSIO {NFET}", f"X2 VSSIO gn PAD VDDIO {NFET}")
    with pytest.raises(FingerError, match="not on one supply port"):
        types(text)


def test_missing_junction_fails():
    with pytest.raises(FingerError, match="X3 has no pd"):
        types(NETLIST.replace("ad=1 pd=2 as=3 ps=5 w=5 l=0.6 m=4", "ad=1 as=3 ps=5 w=5 l=0.6 m=4"))


def deck_lines(deck):
    return [line for line in deck.splitlines() if line and not line.startswith("*")]


@pytest.mark.parametrize("index, rail", [(0, 0.0), (1, None), (2, None)])
def test_table_deck(typ, index, rail):
    finger = types()[index]
    rail = typ.vddio if rail is None else rail
    grid = fingers.table_grid(typ)
    lines = deck_lines(fingers.table_deck(typ, finger, grid))

    # terminals: drain on the pin source, source and bulk on the rail source
    device = [line.split() for line in lines if line.startswith(fingers.INSTANCE)]
    assert len(device) == 1
    assert device[0][1:6] == ["pin", "gate", "rail", "rail", finger.model]
    assert f"ad={finger.pin_area:.6g}" in device[0] and f"ps={finger.rail_perimeter:.6g}" in device[0]
    assert "m=1" in device[0]
    sources = {line.split()[0]: line.split() for line in lines if line.startswith("V")}
    assert sources["VRAIL"][1:] == ["rail", "0", "dc", f"{rail:g}"]
    assert sources["VPIN"][1:3] == ["pin", "0"] and sources["VGATE"][1:3] == ["gate", "0"]

    # one nested sweep over the grid, then the gate-off pin sweep
    nested = [line for line in lines if re.match(r"dc VPIN .* VGATE ", line)]
    assert nested == [f"dc VPIN {-fingers.PIN_SPAN:g} {typ.vddio + fingers.PIN_SPAN:g} 0.05 "
                      f"VGATE 0 {typ.vddio:g} 0.05"]
    assert lines.count(f"alter VGATE dc = {rail:g}") == 1
    assert sum(line.startswith("dc ") for line in lines) == 2
    assert not any(re.search(r"gshunt|rshunt|cshunt", line, re.I) for line in lines)
    assert grid.points == 67 * 115


def test_grid_must_be_whole_steps():
    with pytest.raises(FingerError, match="whole number"):
        fingers.axis(0.0, 3.33)
    assert list(fingers.axis(-0.1, 0.1)) == [-0.1, -0.05, 0.0, 0.05, 0.1]


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

GRID = Grid(np.array([0.0, 0.05]), np.array([-0.05, 0.0, 0.05]))


def write_sweep(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def sweep_rows():
    return [(pin_v, gate_v, pin_v, 1e-3 * (10 * row + column))
            for row, gate_v in enumerate(GRID.gate) for column, pin_v in enumerate(GRID.pin)]


def test_read_table(tmp_path):
    path = write_sweep(tmp_path / "table.txt", sweep_rows())
    assert np.allclose(fingers.read_table(path, GRID), [[0, 1e-3, 2e-3], [1e-2, 1.1e-2, 1.2e-2]])


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(FingerError, match="missing output file"):
        fingers.read_table(tmp_path / "table.txt", GRID)
    with pytest.raises(FingerError, match="missing output file"):
        fingers.read_off(tmp_path / "off.txt", GRID)


def test_read_table_garbled_fails(tmp_path):
    path = write_sweep(tmp_path / "table.txt", sweep_rows())
    lines = path.read_text().splitlines()
    lines[3] = "x" + lines[3][1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FingerError, match="unparsed line"):
        fingers.read_table(path, GRID)


@pytest.mark.parametrize("change", ["drop", "repeat", "off_grid"])
def test_read_table_incomplete_fails(tmp_path, change):
    rows = sweep_rows()
    if change == "drop":
        rows = rows[:-1]
    elif change == "repeat":
        rows[-1] = rows[0]
    else:
        rows[2] = (rows[2][0], rows[2][1], 0.03, rows[2][3])
    path = write_sweep(tmp_path / "table.txt", rows)
    with pytest.raises(FingerError, match="grid"):
        fingers.read_table(path, GRID)


def made_up_table():
    current = np.array([[0.0, 1.0, 1.0], [3.0, 5.0, 6.0]]) * 1e-3
    return Table(np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0]), current,
                 np.arange(6.0).reshape(2, 3) * 1e-15, np.array([-2.0, 0.0, 1.0]) * 1e-3)


def test_csv_round_trip(tmp_path):
    table = made_up_table()
    fingers.write_table(tmp_path / "finger.csv", table)
    back = fingers.read_csv_table(tmp_path / "finger.csv")
    for name in ("gate", "pin", "current", "charge", "off"):
        assert np.array_equal(getattr(back, name), getattr(table, name))


def test_csv_reader_fails(tmp_path):
    with pytest.raises(FingerError, match="cannot read"):
        fingers.read_csv_table(tmp_path / "finger.csv")
    fingers.write_table(tmp_path / "finger.csv", made_up_table())
    lines = (tmp_path / "finger.csv").read_text().splitlines()
    for garbled, message in ((lines[:3] + ["1,0,x,0"] + lines[4:], "unparsed line"),
                             (lines[:3] + ["1,0,0"] + lines[4:], "expected 4 columns"),
                             (lines[:-1], "do not fill"),
                             (["gate,pin,current,charge"] + lines[1:], "first line")):
        (tmp_path / "finger.csv").write_text("\n".join(garbled) + "\n")
        with pytest.raises(FingerError, match=message):
            fingers.read_csv_table(tmp_path / "finger.csv")
    (tmp_path / "finger.csv").write_text("\n".join(lines) + "\n")
    fingers.off_path(tmp_path / "finger.csv").unlink()
    with pytest.raises(FingerError, match="cannot read"):
        fingers.read_csv_table(tmp_path / "finger.csv")


# -----------------------------------------------------------------------------
# Gate-off subtraction and scaling
# -----------------------------------------------------------------------------

def test_subtract_off():
    raw = np.array([[1.0, 2.0, 3.0], [4.0, 6.0, 8.0]])
    assert np.array_equal(fingers.subtract_off(raw, [1.0, 1.0, 2.0]),
                          [[0.0, 1.0, 1.0], [3.0, 5.0, 6.0]])
    with pytest.raises(FingerError, match="gate-off sweep"):
        fingers.subtract_off(raw, [1.0, 1.0])


def test_scaled_current_hand_value():
    table = made_up_table()
    # gate 0.5, pin 1.5: rows give 1.0 and 5.5 mA per finger, so 3.25 mA, times 3
    assert fingers.scaled_current(table, 3, 0.5, 1.5) == pytest.approx(9.75e-3)
    assert fingers.scaled_current(table, 1, 1.0, 2.0) == pytest.approx(6e-3)
    for count in (0, 2.5, -1):
        with pytest.raises(FingerError, match="finger count"):
            fingers.scaled_current(table, count, 0.5, 1.5)


def linear_table(conductance, off_conductance=0.0):
    """Current that is conductance * pin voltage with the gate at 1 V, zero at 0 V."""
    pin = np.linspace(-2.0, 4.0, 13)
    current = np.outer([0.0, 1.0], conductance * pin)
    return Table(np.array([0.0, 1.0]), pin, current, np.zeros_like(current),
                 off_conductance * pin)


def test_series_solve_hand_cases():
    table = linear_table(1e-3)

    # 4 fingers of 1 kohm behind 250 ohm at 1 V: 1 V / 500 ohm
    assert fingers.node_current([(table, 4, 1.0)], 1.0, 250.0) == pytest.approx(2e-3, rel=1e-9)
    assert fingers.node_current([(table, 1, 1.0)], -1.0, 1000.0) == pytest.approx(-0.5e-3,
                                                                                   rel=1e-9)
    assert fingers.node_current([(table, 4, 1.0)], 1.0, 0.0) == pytest.approx(4e-3)

    # i = 1e-3 (2 - 1000 i)^2 has its root at 1 mA
    found = fingers.solve_series(lambda volts: 1e-3 * np.maximum(volts, 0.0) ** 2, 2.0, 1000.0)
    assert found == pytest.approx(1e-3, rel=1e-9)


def test_series_solve_refuses_a_falling_current():
    with pytest.raises(FingerError, match="no bracket"):
        fingers.solve_series(lambda volts: -1e-3 * volts, 1.0, 100.0)
    with pytest.raises(FingerError, match="series resistance"):
        fingers.solve_series(lambda volts: 1e-3 * volts, 1.0, -1.0)


def node_leg(label, gate):
    device = legs.Mos(f"X{label}", "node", gate, "VSSIO", "VSSIO", NFET, 5.0, 0.6, 1)
    branch = legs.Branch("node", ("node",), 500.0, (), (device,))
    return legs.Leg(label, "NMOS", "driven", "", gate, (gate,), (device,), (branch,))


def test_shared_node_hand_case():
    """Two legs behind one 500 ohm, each finger leaking 1/2000 S when off.

    Off: 2 fingers of 2 kohm behind 500 ohm take 1 V / 1500 ohm.
    Leg a on adds 1/1000 S: 1/(1/(1/1000 + 1/1000) + 500) = 1 mA.
    """
    table = linear_table(1e-3, 0.5e-3)
    leg_a, leg_b = node_leg("pd1", "ga"), node_leg("pd2", "gb")
    tables = {(NFET, 5.0, 0.6): table}
    gates = {"pd1": (1.0, 0.0), "pd2": (0.0, 0.0)}
    moved = fingers.moved_current([leg_a, leg_b], tables, gates, 1.0)
    assert moved == pytest.approx(1e-3 - 1 / 1500, rel=1e-9)

    # each leg on its own node would move by 1/(1/(1/1000 + 1/2000) + 500) - 1/2500
    alone = fingers.moved_current([leg_a], tables, {"pd1": (1.0, 0.0)}, 1.0)
    assert alone == pytest.approx(1 / (1 / 1.5e-3 + 500) - 1 / 2500, rel=1e-9)
    assert abs(moved - alone) > 1e-5


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_error_pct_just_past_the_limit():
    # 10 mA: 2% is 0.2 mA; 1 mA: the 5 mA floor makes 0.1 mA 2%
    for reference, step in ((10e-3, 0.2e-3), (1e-3, 0.1e-3), (-10e-3, -0.2e-3)):
        below, above = fingers.error_pct([reference + step * 0.999, reference + step * 1.001],
                                         [reference, reference])
        assert fingers.verdict(below, fingers.VI_LIMIT) == "meets"
        assert fingers.verdict(above, fingers.VI_LIMIT) == "MISS"
    assert fingers.error_pct(1.3e-4, 1e-4, floor=5e-3 / 38) == pytest.approx(
        100 * 0.3e-4 / (5e-3 / 38))


def test_error_pct_refuses():
    with pytest.raises(FingerError, match="pair up"):
        fingers.error_pct([1.0, 2.0], [1.0])
    with pytest.raises(FingerError, match="not finite"):
        fingers.error_pct([np.nan], [1.0])


def test_worst_in_both_orders():
    assert fingers.worst([1.0, 3.0], [0.1, 0.2]) == (3.0, 0.2)
    assert fingers.worst([3.0, 1.0], [0.1, 0.2]) == (3.0, 0.1)
    errors = np.array([[0.5, 2.5], [1.5, 0.1]])
    gate_v, pin_v = np.meshgrid([0.0, 1.0], [5.0, 6.0], indexing="ij")
    assert fingers.worst(errors, gate_v, pin_v) == (2.5, 0.0, 6.0)
    assert fingers.worst(errors.T, gate_v, pin_v) == (2.5, 1.0, 5.0)
    with pytest.raises(FingerError, match="no points"):
        fingers.worst([])


def test_log_times(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 9.801 \nTotal analysis time (seconds) = 0.2\n")
    assert fingers.log_times(log) == (0.2, 9.801)
    log.write_text("Total elapsed time (seconds) = 9.801 \n")
    with pytest.raises(FingerError, match="no total analysis time"):
        fingers.log_times(log)


def test_gate_levels_inside_the_axis():
    leg = legs.Leg("pd1", "NMOS", "driven", "", "g", ("g",), (), ())
    fingers.check_levels([leg], [GateLevels("pd1", 3.3005, 0.0, 0.0)], np.array([0.0, 3.3]))
    for level in (3.302, -0.002):
        with pytest.raises(FingerError, match="outside"):
            fingers.check_levels([leg], [GateLevels("pd1", level, 0.0, 0.0)],
                                 np.array([0.0, 3.3]))


# -----------------------------------------------------------------------------
# Scaling against ngspice
# -----------------------------------------------------------------------------

def test_two_fingers_carry_twice_the_table(typ, tmp_path):
    """m=2 on one instance against twice the one-finger table, at one point.

    This runs ngspice twice on the kit's models (about ten seconds).
    """
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is required")
    finger = Finger(NFET, 5.0, 0.6, "NMOS", "VSSIO", 3.875, 6.55, 3.775, 11.51, 0.0,
                    (("pd1", 2),))
    grid = Grid(np.array([typ.vddio - 0.05, typ.vddio]), np.array([1.6, 1.65]))
    runs = [fingers.finger_run(f"scale_{count}", tmp_path / f"m{count}",
                               fingers.table_deck(typ, finger, grid, count),
                               ["table.txt", "off.txt"]) for count in (1, 2)]
    paths = runner.execute_all(runs, jobs=2)
    one, two = (fingers.subtract_off(fingers.read_table(paths[f"scale_{count}"]["table.txt"], grid),
                                     fingers.read_off(paths[f"scale_{count}"]["off.txt"], grid))
                for count in (1, 2))
    table = Table(grid.gate, grid.pin, one, np.zeros_like(one), np.zeros(2))
    scaled = fingers.scaled_current(table, 2, typ.vddio, 1.65)
    assert two[1, 1] > 1e-3
    assert fingers.error_pct(scaled, two[1, 1]) < 0.1
