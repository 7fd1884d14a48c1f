# =============================================================================
# cut.py   Pad netlist with the driven legs' gates cut
# =============================================================================

import re

from handoffaudit.kit.netlist import CELL, logical_lines
from handoffaudit.stage.legs import LegError

SUFFIX = "_cut"



def driver_port(leg):
    return f"DRIVER_{leg.label.upper()}"


def leg_port(leg):
    return f"LEG_{leg.label.upper()}"


def cut_ports(legs):
    """Extra ports of the cut cell, in leg order: driver side, then leg side."""
    return [port for leg in legs for port in (driver_port(leg), leg_port(leg))]


def cut_gates(text, legs, cell=CELL):
    """The cell with each leg's gate terminals on a port of their own.

    The leg's own gate net stays with its pre-driver and wiring, and reaches
    the driver port through a 0 V source, whose current is the pre-driver's.
    """
    if not legs:
        raise LegError("no leg to cut")
    renamed = {}
    for leg in legs:
        if leg.role != "driven":
            raise LegError(f"leg {leg.label} is {leg.role}, and only driven legs are cut")
        for device in leg.devices:
            renamed[device.name] = (device.gate, leg_port(leg))

    lines = []
    inside = False
    found = set()
    header = None
    for _, _, line in logical_lines(text.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            header = words[2:]
            continue
        if inside and keyword == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("*"):
            continue
        if words[0] in renamed:
            gate, port = renamed[words[0]]
            if len(words) < 5 or words[2] != gate:
                raise LegError(f"device {words[0]} does not have gate {gate}: {line}")
            words[2] = port
            found.add(words[0])
        lines.append(" ".join(words))

    if header is None:
        raise LegError(f"no .subckt {cell} in the netlist")
    missing = sorted(set(renamed) - found)
    if missing:
        raise LegError(f"leg devices not in the netlist: {', '.join(missing)}")
    clash = sorted(set(cut_ports(legs)) & set(header))
    if clash:
        raise LegError(f"the cell already has ports {', '.join(clash)}")

    sources = [f"V{driver_port(leg)} {leg.gate} {driver_port(leg)} 0" for leg in legs]
    labels = ", ".join(f"{leg.label} ({len(leg.devices)} devices)" for leg in legs)
    return "\n".join(
        [f"* {cell}{SUFFIX}: {cell} with the gates of legs {labels} cut",
         "* from their pre-drivers. Each leg's devices take their gate from LEG_<leg>,",
         "* and the leg's own gate net reaches DRIVER_<leg> through a 0 V source.",
         f".subckt {cell}{SUFFIX} {' '.join(header + cut_ports(legs))}"]
        + lines + sources + [f".ends {cell}{SUFFIX}", ""])


def cut_instance(state_text, legs, nodes=None, cell=CELL):
    """The pad state with its instance on the cut cell and the extra ports on nodes.

    nodes maps each extra port to a top-level node; by default each port gets
    a node of its own lower-case name.
    """
    ports = cut_ports(legs)
    nodes = nodes or {port: port.lower() for port in ports}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise LegError(f"no node for ports {', '.join(missing)}")
    extra = " ".join(nodes[port] for port in ports)
    end = re.compile(rf"\n\+ {re.escape(cell)}[ \t]*$", re.M)
    text, count = end.subn(f"\n+ {extra}\n+ {cell}{SUFFIX}", state_text)
    if count != 1:
        raise LegError(f"the pad state holds {count} instances of {cell}, not one")
    return text
