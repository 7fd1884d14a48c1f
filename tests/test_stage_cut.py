# =============================================================================
# test_stage_cut.py   Driven legs' gates cut from their pre-drivers
# =============================================================================

import pytest

from handoffaudit.stage import cut, legs
from handoffaudit.stage.legs import LegError

NETLIST = """\
* made-up pad
.subckt padcell PAD VDDIO VSSIO OUT
X1 PAD gn VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=5 l=0.6 m=2
X2 PAD gp VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=5 l=0.6 m=2
X3 gn OUT VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1 l=0.6
X4 gp OUT VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1 l=0.6
C1 gn PAD 1f
.ends padcell
"""

STATE = """\
XDUT pad vddio vssio out
+ padcell"""


def driven():
    found = legs.find_legs(legs.read_netlist(NETLIST, "padcell"), sheet=48.2)
    return [leg for leg in found if leg.role == "driven"]


def test_cut_gates():
    found = driven()
    text = cut.cut_gates(NETLIST, found, cell="padcell")
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "padcell_cut"]
    assert lines[0][2:6] == ["PAD", "VDDIO", "VSSIO", "OUT"]
    assert lines[0][6:] == cut.cut_ports(found)
    gates = {words[0]: words[2] for words in lines if words[0].startswith("X")}
    labels = {leg.devices[0].name: leg.label.upper() for leg in found}
    assert gates == {"X1": f"LEG_{labels['X1']}", "X2": f"LEG_{labels['X2']}",
                     "X3": "OUT", "X4": "OUT"}
    assert sum(1 for words in lines if words[0].startswith("C")) == 1
    assert lines[-1] == [".ends", "padcell_cut"]

    # the pre-driver's net reaches its port through a 0 V source
    for leg in found:
        assert f"VDRIVER_{leg.label.upper()} {leg.gate} DRIVER_{leg.label.upper()} 0" in text


def test_cut_refuses():
    found = driven()
    with pytest.raises(LegError, match="no leg"):
        cut.cut_gates(NETLIST, [], cell="padcell")
    with pytest.raises(LegError, match="no .subckt nokit"):
        cut.cut_gates(NETLIST, found, cell="nokit")
    with pytest.raises(LegError, match="not in the netlist"):
        cut.cut_gates(NETLIST.replace("X1 PAD", "X9 PAD"), found, cell="padcell")
    with pytest.raises(LegError, match="does not have gate"):
        cut.cut_gates(NETLIST.replace("X2 PAD gp", "X2 PAD gq"), found, cell="padcell")
    static = [leg.__class__(**{**leg.__dict__, "role": "static"}) for leg in found]
    with pytest.raises(LegError, match="only driven legs"):
        cut.cut_gates(NETLIST, static, cell="padcell")


def test_cut_instance():
    found = driven()
    text = cut.cut_instance(STATE, found, cell="padcell")
    ports = " ".join(port.lower() for port in cut.cut_ports(found))
    assert text == f"XDUT pad vddio vssio out\n+ {ports}\n+ padcell_cut"
    shared = {port: "tie" for port in cut.cut_ports(found)}
    assert cut.cut_instance(STATE, found, shared, cell="padcell").count(" tie") == 4
    with pytest.raises(LegError, match="no node"):
        cut.cut_instance(STATE, found, {"DRIVER_X": "n"}, cell="padcell")
    with pytest.raises(LegError, match="holds 0 instances"):
        cut.cut_instance("XDUT pad\n+ nokit", found, cell="padcell")
