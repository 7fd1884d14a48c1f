# =============================================================================
# test_stage_predriver.py   Pre-driver decks, tables and checks
# =============================================================================

import re
from types import SimpleNamespace

import numpy as np
import pytest

from handoffaudit.stage import predriver
from handoffaudit.stage.legs import Leg, Mos
from handoffaudit.stage.operating import GateLevels
from handoffaudit.stage.predriver import PredriverError, Table

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

CORNER = SimpleNamespace(column="typ", process="tt", temperature=25.0, vccd=1.8, vcchib=1.8,
                         vddio=3.3, vddio_q=3.3, vdda=3.3, vswitch=3.3, vcc=3.3)


def made_up_legs():
    down = Leg("pd1", "NMOS", "driven", "made up", "gn", ("gn",),
               (Mos("X1", "PAD", "gn", "VSSIO", "VSSIO", NMOS, 5.0, 0.6, 2),), ())
    up = Leg("pu1", "PMOS", "driven", "made up", "gp", ("gp",),
             (Mos("X2", "PAD", "gp", "VDDIO", "VDDIO", PMOS, 5.0, 0.6, 2),), ())
    return [down, up]


GATE_LEVELS = [GateLevels("pd1", 3.3, 0.0, 0.0), GateLevels("pu1", 3.3, 0.0, 3.3)]


@pytest.fixture
def kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def control(text):
    return text.split(".control", 1)[1].split(".endc", 1)[0].splitlines()


def test_deck_holds_each_edge_and_level_once(kit):
    legs = made_up_legs()
    levels = predriver.grid_levels(CORNER.vddio)
    for group, label, other in (("pd", "PD1", "PU1"), ("pu", "PU1", "PD1")):
        text = predriver.deck(CORNER, legs, GATE_LEVELS, group)
        lines = control(text)

        # one transient and one output per edge and level
        written = [line.split()[1] for line in lines if line.startswith("wrdata current_")]
        expected = [predriver.current_name(edge, group, index)
                    for edge in predriver.EDGES for index in range(len(levels))]
        assert written == expected
        assert sum(1 for line in lines if line.startswith("tran ")) == len(expected)

        # the forced level in force at each transient
        forced = {}
        seen = []
        for line in lines:
            match = re.match(r"alter VFORCE_(\w+) dc = (\S+)", line)
            if match:
                forced[match.group(1)] = float(match.group(2))
            if line.startswith("tran "):
                assert set(forced) == {label}
                seen.append(forced[label])
        assert seen == pytest.approx(levels * 2, abs=1e-6)

        # the other kind stays joined to its pre-driver
        elements = [line.split() for line in text.split(".control")[0].splitlines()]
        assert [f"VLINK_{other}", f"driver_{other.lower()}", f"leg_{other.lower()}", "0"] \
            in elements
        assert not any(words and words[0] in (f"VFORCE_{other}", f"VLEG_{other}")
                       for words in elements)


def test_deck_alters_no_pwl_source_and_has_no_shunt(kit):
    for deck in (predriver.deck(CORNER, made_up_legs(), GATE_LEVELS, "pd"),
                 predriver.deck(CORNER, made_up_legs(), GATE_LEVELS, "pu"),
                 predriver.joined_deck(CORNER, made_up_legs())):
        pwl = {line.split()[0].upper() for line in deck.splitlines()
               if "pwl(" in line.lower() and not line.startswith("*")}
        assert pwl == {"VOUT_EDGE"}
        altered = {line.split()[1].upper() for line in control(deck)
                   if line.startswith("alter ")}
        assert not altered & pwl
        assert not any("shunt" in line.lower() for line in deck.splitlines()
                       if line.lower().startswith(".options"))


def test_deck_options(kit):
    for deck in (predriver.deck(CORNER, made_up_legs(), GATE_LEVELS, "pd"),
                 predriver.joined_deck(CORNER, made_up_legs())):
        found = [line for line in deck.splitlines() if line.startswith(".options")]
        assert found == [f".options {predriver.decks.vt_options(CORNER)} method=gear"]


def test_deck_edge_levels(kit):
    lines = control(predriver.deck(CORNER, made_up_legs(), GATE_LEVELS, "pu",
                                   edges=("falling",)))
    transient = lines.index(next(line for line in lines if line.startswith("tran ")))
    state = {}
    for line in lines[:transient]:
        match = re.match(r"alter (\w+) (?:dc|gain) = (\S+)", line)
        if match:
            state[match.group(1)] = float(match.group(2))
    assert state["VOUT_LEVEL"] == 1.8 and state["EOUT"] == -1.8
    assert state["VPAD"] == 3.3
    assert state["VLEG_PU1"] == 0.0 and "VLEG_PD1" not in state


def test_deck_names_no_net(kit):
    text = predriver.deck(CORNER, made_up_legs(), GATE_LEVELS, "pd")
    words = set(re.findall(r"\w+", text))
    assert not {"gn", "gp", "X1", "X2"} & words


def test_deck_needs_every_level(kit):
    with pytest.raises(PredriverError, match="no gate levels of leg pu1"):
        predriver.deck(CORNER, made_up_legs(), GATE_LEVELS[:1], "pu")
    with pytest.raises(PredriverError, match="unknown group 'nokit'"):
        predriver.deck(CORNER, made_up_legs(), GATE_LEVELS, "nokit")
    with pytest.raises(PredriverError, match="no leg in group pu"):
        predriver.deck(CORNER, made_up_legs()[:1], GATE_LEVELS, "pu")


# -----------------------------------------------------------------------------
# Table reader
# -----------------------------------------------------------------------------

def small_table():
    time = np.array([0.0, 1e-9, 2e-9])
    gate = np.array([0.0, 1.65, 3.3])
    current = np.arange(9, dtype=float).reshape(3, 3) * 1e-4 - 3e-4
    return Table(time, gate, current)


def test_table_round_trip(tmp_path):
    path = tmp_path / "pd1_rising.csv"
    predriver.write_table(path, small_table())
    found = predriver.read_table(path)
    assert found.time == pytest.approx(small_table().time)
    assert found.gate == pytest.approx(small_table().gate)
    assert found.current == pytest.approx(small_table().current)


def test_table_missing(tmp_path):
    with pytest.raises(PredriverError, match="missing table"):
        predriver.read_table(tmp_path / "nokit.csv")


def edit(tmp_path, change):
    path = tmp_path / "table.csv"
    predriver.write_table(path, small_table())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:4] + ["1e-9,abc,0"] + lines[5:], "unparsed line"),
    (lambda lines: lines[:4] + ["1e-9,1.65"] + lines[5:], "expected 3 fields"),
    (lambda lines: lines[:4] + ["1e-9,1.65,nan"] + lines[5:], "not finite"),
    (lambda lines: ["time,gate,current"] + lines[1:], "header"),
    (lambda lines: lines[:-1], "do not fill a grid"),
    (lambda lines: lines[:5] + [lines[5].replace("1.65", "1.7")] + lines[6:],
     "not rectilinear"),
    (lambda lines: lines[:4] + [lines[4].replace("1.000000000e-09", "1.500000000e-09")]
     + lines[5:], "mixes times"),
    (lambda lines: [lines[0]] + lines[4:7] + lines[1:4] + lines[7:], "times do not rise"),
    (lambda lines: [lines[0]] + [line for index in range(3)
                                 for line in lines[1 + 3 * index:4 + 3 * index][::-1]],
     "gate levels do not rise"),
    (lambda lines: lines[:1], "no data rows"),
])
def test_table_refused(tmp_path, change, message):
    with pytest.raises(PredriverError, match=message):
        predriver.read_table(edit(tmp_path, change))


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def tail(moved):
    """A current of peak 1 mA that steps by moved A at 160 ns in a 200 ns window."""
    time = np.linspace(0.0, 200e-9, 2001)
    current = np.where(time < 1e-9, 1e-3, 2e-4)
    current = np.where(time < 160e-9, current + moved, current)
    return time, current


def test_settling_just_inside():
    time, current = tail(0.99e-6)
    assert predriver.settling(time, current) == pytest.approx(1e-9, abs=0.15e-9)


def test_settling_just_past():
    time, current = tail(1.01e-6)
    with pytest.raises(PredriverError, match="not settled"):
        predriver.settling(time, current)


def test_settling_window_too_short():
    time = np.linspace(0.0, 40e-9, 11)
    with pytest.raises(PredriverError, match="shorter than the settling span"):
        predriver.settling(time, np.ones(11))


@pytest.mark.parametrize("values, index", [
    ([1e-3, -2e-3, 0.5e-3], 1),
    ([-2e-3, 1e-3, 0.5e-3], 0),
    ([1e-3, 2e-3], 1),
    ([2e-3, 1e-3], 0),
    ([-1e-3, -3e-3], 1),
    ([-3e-3, -1e-3], 0),
])
def test_peak_by_magnitude(values, index):
    assert predriver.peak(values) == index


@pytest.mark.parametrize("value, passes", [(9.9e-9, True), (-9.9e-9, True),
                                           (10.1e-9, False), (-10.1e-9, False)])
def test_rest_current(value, passes):
    table = small_table()
    current = table.current.copy()
    current[0, 2] = value
    table = Table(table.time, table.gate, current)
    if passes:
        assert predriver.rest_check(table, 2, "pd1 rising") == value
    else:
        with pytest.raises(PredriverError, match="before the edge"):
            predriver.rest_check(table, 2, "pd1 rising")


def test_rest_index():
    levels = predriver.grid_levels(3.3)
    assert predriver.rest_index(levels, 3.2995, "pd1") == levels.index(3.3)
    assert predriver.rest_index(levels, 0.0009, "pd1") == levels.index(0.0)
    with pytest.raises(PredriverError, match="no grid level"):
        predriver.rest_index(levels, 3.2985, "pd1")


def test_interpolation_off_grid():
    table = small_table()
    # corners all differ, so a swapped axis gives another value
    assert predriver.at(table, 0.5e-9, 0.825)[0] == pytest.approx(
        np.mean([-3e-4, -2e-4, 0.0, 1e-4]) * 0.5 + np.mean([-3e-4, -2e-4, 0.0, 1e-4]) * 0.5)
    assert predriver.at(table, 1.5e-9, 2.475)[0] == pytest.approx(
        np.mean([1e-4, 2e-4, 4e-4, 5e-4]))
    with pytest.raises(PredriverError, match="outside"):
        predriver.at(table, 3e-9, 1.0)


def check_inputs(scale):
    """A gate of 1 pF driven by 1 mA from 0 to 3.3 V, and its table."""
    gate_levels = np.linspace(0.0, 3.3, 12)
    time = np.linspace(0.0, 10e-9, 1001)
    gate = np.minimum(time * 1e-3 / 1e-12, 3.3)
    link = np.where(gate < 3.3, 1e-3 * 0.8, 0.0)
    table = Table(time - predriver.decks.EDGE_MIDDLE, gate_levels,
                  np.full((time.size, gate_levels.size), 1e-3 * scale))
    capacitance = np.full(gate_levels.size, 0.2e-12)
    return table, capacitance, time, gate, link


@pytest.mark.parametrize("scale, miss", [(1.0, 0.0), (2.0, 1.0), (-1.0, -2.0)])
def test_charge_check_catches_factor_and_sign(scale, miss):
    table, capacitance, time, gate, link = check_inputs(scale)
    found = predriver.charge_check(table, capacitance, time, gate, link, 0.0, 3.3,
                                   "pd1", "falling")
    assert found.miss == pytest.approx(miss, abs=0.02)
    assert found.leg == pytest.approx(0.8e-12 * 2.97, rel=0.02)
    assert found.driver == pytest.approx(0.2e-12 * 2.97, rel=1e-6)


def test_charge_check_refuses_a_gate_that_never_moves():
    table, capacitance, time, gate, link = check_inputs(1.0)
    with pytest.raises(PredriverError, match="never crosses"):
        predriver.charge_check(table, capacitance, time, np.zeros_like(gate), link, 0.0, 3.3,
                               "pd1", "falling")


def test_capacitance_rows_must_match_levels(tmp_path):
    path = tmp_path / "capacitance_rising.txt"
    path.write_text(" 1e7 -6.28e-5 -1.2e-4\n")
    legs = made_up_legs()
    found = predriver.read_capacitance(path, legs, 1)
    assert found["pd1"][0] == pytest.approx(1e-12, rel=1e-3)
    assert found["pu1"][0] == pytest.approx(1.91e-12, rel=1e-2)
    with pytest.raises(PredriverError, match="1 AC points for 2"):
        predriver.read_capacitance(path, legs, 2)
    path.write_text(" 1e7 -6.28e-5 garbled\n")
    with pytest.raises(PredriverError, match="unparsed"):
        predriver.read_capacitance(path, legs, 1)


def test_log_times(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Total elapsed time (seconds) = 152.789 \nTotal analysis time (seconds) = "
                    "113.484\n")
    assert predriver.log_times(path) == (152.789, 113.484)
    path.write_text("ngspice-45 done\n")
    with pytest.raises(PredriverError, match="no elapsed"):
        predriver.log_times(path)


@pytest.mark.parametrize("order", [1, -1])
def test_table_settling_takes_the_latest_level(order):
    time = np.linspace(0.0, 200e-9, 2001)
    early = np.where(time < 5e-9, 1e-3, 0.0)
    late = np.where(time < 40e-9, 1e-3, 0.0)
    columns = [early, late][::order]
    table = Table(time, np.array([0.0, 1.0]), np.column_stack(columns))
    assert predriver.table_settling(table, "pd1") == pytest.approx(40e-9, abs=0.15e-9)


@pytest.mark.parametrize("levels, index", [([0.0, 0.0006], 1), ([0.0006, 0.0], 0)])
def test_rest_index_nearest_in_both_orders(levels, index):
    assert predriver.rest_index(levels, 0.0004, "pd1") == index
