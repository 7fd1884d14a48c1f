# =============================================================================
# test_stage_operating.py   Driven and static legs from operating points
# =============================================================================

import dataclasses
from types import SimpleNamespace

import pytest

from handoffaudit.stage import operating
from handoffaudit.stage.legs import Leg, Mos
from handoffaudit.stage.operating import GateLevels, OperatingError

MODEL = "sky130_fd_pr__nfet_g5v0d10v5"


def device(name, gate):
    return Mos(name, "PAD", gate, "VSSIO", "VSSIO", MODEL, 5.0, 0.6, 2)


def leg(label, gates, role="driven"):
    devices = tuple(device(f"X{label}{index}", gate) for index, gate in enumerate(gates))
    return Leg(label, "NMOS", role, "by structure", gates[0], tuple(gates), devices, ())


def points(**voltages):
    return {f"xdut.{name}".lower(): value for name, value in voltages.items()}


# -----------------------------------------------------------------------------
# Classification
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("swing, role", [(1.6501, "driven"), (1.6499, "static")])
@pytest.mark.parametrize("sense", [1, -1])
def test_share_just_past_the_limit(swing, role, sense):
    low, high = (0.0, swing) if sense > 0 else (swing, 0.0)
    found = operating.classify([leg("pd1", ["g1"])], [GateLevels("pd1", low, high, 0.0)], 3.3)
    assert [item.role for item in found] == [role]
    assert ("moves" in found[0].reason) == (role == "driven")


def test_static_by_structure_stays_static():
    static = [leg("pd1", ["g1"], role="static")]
    for gate_levels in ([GateLevels("pd1", 0.0, 3.3, 0.0)], []):
        found = operating.classify(static, gate_levels, 3.3)
        assert found[0].role == "static" and found[0].reason == "by structure"
    assert operating.levels(static, {state: {} for state in operating.STATES}) == []


def test_order_of_legs_is_kept():
    legs = [leg("pd1", ["g1"]), leg("pd2", ["g2"])]
    levels = [GateLevels("pd2", 0.0, 0.0, 0.0), GateLevels("pd1", 3.3, 0.0, 0.0)]
    for ordered in (legs, legs[::-1]):
        found = {item.label: item.role for item in operating.classify(ordered, levels, 3.3)}
        assert found == {"pd1": "driven", "pd2": "static"}


@pytest.mark.parametrize("vddio", [0.0, -3.3, float("nan")])
def test_bad_vddio_fails(vddio):
    with pytest.raises(OperatingError, match="not positive"):
        operating.classify([leg("pd1", ["g1"])], [GateLevels("pd1", 0.0, 3.3, 0.0)], vddio)


def test_leg_without_levels_fails():
    with pytest.raises(OperatingError, match="no gate levels of leg pd2"):
        operating.classify([leg("pd2", ["g2"])], [GateLevels("pd1", 0.0, 3.3, 0.0)], 3.3)


# -----------------------------------------------------------------------------
# Gate levels
# -----------------------------------------------------------------------------

def test_levels_by_state():
    legs = [leg("pd1", ["g1", "g1b"])]
    by_state = {"low": points(g1=3.3, g1b=3.295), "high": points(g1=0.0, g1b=0.001),
                "off": points(g1=0.0, g1b=0.0)}
    assert operating.levels(legs, by_state) == [GateLevels("pd1", 3.3, 0.0, 0.0)]


def test_spread_gate_nodes_fail():
    legs = [leg("pd1", ["g1", "g1b"])]
    by_state = {state: points(g1=3.3, g1b=3.2) for state in ("low", "high", "off")}
    with pytest.raises(OperatingError, match="spread"):
        operating.levels(legs, by_state)


def test_missing_state_and_node_fail():
    legs = [leg("pd1", ["g1"])]
    with pytest.raises(OperatingError, match="state off"):
        operating.levels(legs, {"low": points(g1=1.0), "high": points(g1=0.0)})
    with pytest.raises(OperatingError, match="no voltage of g1"):
        operating.levels(legs, {state: points(g2=1.0) for state in ("low", "high", "off")})


# -----------------------------------------------------------------------------
# Reader and deck
# -----------------------------------------------------------------------------

def test_read_points(tmp_path):
    path = tmp_path / "op_low.txt"
    path.write_text("xdut.a_1_2# = 3.300000e+00\n\npad = 0.000000e+00\n")
    assert operating.read_points(path) == {"xdut.a_1_2#": 3.3, "pad": 0.0}


@pytest.mark.parametrize("text, message", [
    ("xdut.g1 = 3.3\nsomething else\n", "unparsed line"),
    ("xdut.g1 = three\n", "unparsed line"),
    ("\n\n", "no operating point"),
])
def test_read_points_garbled(tmp_path, text, message):
    path = tmp_path / "op_low.txt"
    path.write_text(text)
    with pytest.raises(OperatingError, match=message):
        operating.read_points(path)


def test_read_points_missing(tmp_path):
    with pytest.raises(OperatingError, match="cannot read"):
        operating.read_points(tmp_path / "nokit.txt")


def test_deck_holds_each_state_once():
    corner = SimpleNamespace(column="typ", temperature=25, vccd=1.8, vcchib=1.8, vddio=3.3,
                             vddio_q=3.3, vdda=3.3, vswitch=3.3, vcc=3.3)
    text = operating.deck(corner, "* header")
    for state in operating.STATES:
        assert text.count(f"print all > op_{state}.txt") == 1
    assert text.count("\nop\n") == 3
    assert "shunt" not in text.lower()
