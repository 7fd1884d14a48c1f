# =============================================================================
# legs.py   Output-stage legs of the extracted pad
# =============================================================================

import argparse
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from handoffaudit.kit.common import capacitance, kit_file
from handoffaudit.kit.extract import device_nodes
from handoffaudit.kit.netlist import CELL, NetlistError, logical_lines

PAD = "PAD"
KIT_PREFIX = "sky130_fd_pr__"

# Kit resistor models by the rule's layer
METAL_MODELS = frozenset({
    "sky130_fd_pr__res_generic_l1",
    "sky130_fd_pr__res_generic_m1",
    "sky130_fd_pr__res_generic_m2",
    "sky130_fd_pr__res_generic_m3",
    "sky130_fd_pr__res_generic_m4",
    "sky130_fd_pr__res_generic_m5",
})
POLY_MODEL = "sky130_fd_pr__res_generic_po"

# Poly sheet resistance in the combined library, which every corner section
# includes, because resistor corners stay typical
POLY_PARAMETERS = "libs.tech/combined/continuous/parameters_res_nom.spice"
POLY_SHEET = "sw_rp1"

# Current left in a resistor of the PAD network, per ampere into a leg's
# net, below which the resistor is off that leg's path
PATH_CURRENT = 1e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^({NUMBER})(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

KINDS = {"NMOS": "NMOS pull-down", "PMOS": "PMOS pull-up"}
LABELS = {"NMOS": "pd", "PMOS": "pu"}


class LegError(Exception):
    pass


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    m: int

    @property
    def kind(self):
        return "PMOS" if "pfet" in self.model else "NMOS"

    @property
    def finger(self):
        return (self.model, self.w, self.l)


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    model: str | None      # None for a bare value
    w: float | None
    l: float | None
    m: int
    value: float | None

    @property
    def layer(self):
        if self.model in METAL_MODELS:
            return "metal"
        if self.model == POLY_MODEL:
            return "poly"
        return None

    def resistance(self, sheet):
        return sheet * self.l / self.w / self.m


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple
    mos: tuple
    resistors: tuple
    capacitors: int


def number(word, line):
    match = VALUE.match(word)
    if not match:
        raise LegError(f"unparsed value {word!r} in: {line}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def parameters(words, line):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise LegError(f"unparsed element line: {line}")
        values[key.lower()] = number(value, line)
    return values


def multiplier(values, line):
    count = values.get("m", 1.0)
    if count < 1 or count != int(count):
        raise LegError(f"multiplier m={count:g} is not a whole number: {line}")
    return int(count)


def read_element(words, line):
    kind = words[0][0].upper()
    nodes = device_nodes(words)
    if nodes is None:
        raise LegError(f"unparsed element line: {line}")

    # resistor with a bare value
    if kind == "R" and len(words) == 4 and not words[3].startswith(KIT_PREFIX):
        return Resistor(words[0], nodes[0], nodes[1], None, None, None, 1, number(words[3], line))

    rest = words[1 + len(nodes):]
    if not rest or not rest[0].startswith(KIT_PREFIX):
        raise LegError(f"element without a kit model: {line}")
    model = rest[0]
    values = parameters(rest[1:], line)

    # MOS
    if kind == "X" and "fet" in model:
        if len(nodes) != 4:
            raise LegError(f"MOS with {len(nodes)} terminals: {line}")
        for key in ("w", "l"):
            if key not in values:
                raise LegError(f"MOS without {key}: {line}")
        return Mos(words[0], *nodes, model, values["w"], values["l"], multiplier(values, line))

    # kit resistor
    if kind in "RX" and "__res_" in model:
        if len(nodes) != 2:
            raise LegError(f"resistor with {len(nodes)} terminals: {line}")
        return Resistor(words[0], nodes[0], nodes[1], model, values.get("w"), values.get("l"),
                        multiplier(values, line), None)

    raise LegError(f"element of a kind the leg rule does not know ({model}): {line}")


def read_netlist(text, cell=CELL):
    """Devices and resistors of one flat subckt; anything unparsed is refused."""
    ports = None
    closed = False
    mos = []
    resistors = []
    capacitors = 0
    names = set()
    for first, _, line in logical_lines(text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # cell block
        if ports is None or closed:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                if ports is not None:
                    raise LegError(f"subckt {cell} is defined twice")
                ports = tuple(words[2:])
            continue
        if keyword == ".ends":
            closed = True
            continue
        if keyword.startswith("."):
            raise LegError(f"line {first + 1}: control line inside {cell}: {line}")

        # elements
        if keyword[0] == "c":
            if len(words) != 4:
                raise LegError(f"line {first + 1}: unparsed capacitor line: {line}")
            try:
                capacitance(words[3])
            except NetlistError as error:
                raise LegError(f"line {first + 1}: {error}") from None
            capacitors += 1
            continue
        if keyword[0] not in "rx":
            raise LegError(f"line {first + 1}: unparsed element line: {line}")
        try:
            element = read_element(words, line)
        except LegError as error:
            raise LegError(f"line {first + 1}: {error}") from None
        if element.name in names:
            raise LegError(f"line {first + 1}: element {element.name} is defined twice")
        names.add(element.name)
        (mos if isinstance(element, Mos) else resistors).append(element)

    if ports is None:
        raise LegError(f"no .subckt {cell} in the netlist")
    if not closed:
        raise LegError(f"subckt {cell} has no .ends")
    return Netlist(cell, ports, tuple(mos), tuple(resistors), capacitors)


# -----------------------------------------------------------------------------
# Metal merge
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Nets:
    """Nets joined by metal or local interconnect, each under one name."""
    names: dict            # net to merged name
    members: dict          # merged name to its sorted member nets

    def __call__(self, net):
        return self.names.get(net, net)

    def of(self, net):
        return self.members.get(self(net), (net,))


def merge_metal(netlist):
    """Join every pair of nets that a metal or li resistor connects.

    A merged net takes the name of its first member in the subckt's port
    order, or else its least name, so the name does not depend on the order
    of the resistor lines.
    """
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for resistor in netlist.resistors:
        if resistor.layer == "metal":
            parent[root(resistor.first)] = root(resistor.second)

    groups = defaultdict(list)
    for net in parent:
        groups[root(net)].append(net)
    rank = {port: index for index, port in enumerate(netlist.ports)}
    names = {}
    members = {}
    for group in groups.values():
        name = min(group, key=lambda net: (net not in rank, rank.get(net, 0), net))
        members[name] = tuple(sorted(group))
        for net in group:
            names[net] = name
    return Nets(names, members)


def supply_ports(netlist, nets):
    """Merged net to its port names, for every port that is a MOS bulk.

    Wells and substrate taps sit on the rails, so the ports that carry a
    bulk are exactly the supply and ground pins of the cell.
    """
    bulks = {nets(device.bulk) for device in netlist.mos}
    supplies = defaultdict(list)
    for port in netlist.ports:
        if nets(port) in bulks:
            supplies[nets(port)].append(port)
    return {net: tuple(ports) for net, ports in supplies.items()}


# -----------------------------------------------------------------------------
# Kit value
# -----------------------------------------------------------------------------

def poly_sheet_resistance(path=None):
    """Sheet resistance of the kit's generic poly resistor, ohm per square."""
    try:
        path = Path(path) if path else kit_file(POLY_PARAMETERS)
        text = path.read_text()
    except (NetlistError, OSError) as error:
        raise LegError(f"poly sheet resistance: {error}") from None
    pattern = re.compile(rf"^\.param\s+{POLY_SHEET}\s*=\s*\{{?\s*({NUMBER})", re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise LegError(f"no .param {POLY_SHEET} in {path}")
    sheet = float(match.group(1))
    if sheet <= 0:
        raise LegError(f"{POLY_SHEET} = {sheet:g} in {path} is not positive")
    return sheet


# -----------------------------------------------------------------------------
# Legs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Branch:
    net: str               # merged net that holds the devices
    members: tuple
    resistance: float      # ohm from PAD through poly, 0 on PAD itself
    resistors: tuple       # poly resistors from PAD outward
    devices: tuple


@dataclass(frozen=True)
class Leg:
    label: str
    kind: str              # NMOS or PMOS
    role: str              # driven or static
    reason: str
    gate: str
    gate_members: tuple
    devices: tuple
    branches: tuple

    @property
    def description(self):
        return KINDS[self.kind]

    @property
    def fingers(self):
        return sum(device.m for device in self.devices)

    @property
    def width(self):
        return sum(device.w * device.m for device in self.devices)

    @property
    def resistors(self):
        return tuple(dict.fromkeys(resistor for branch in self.branches
                                   for resistor in branch.resistors))

    @property
    def series(self):
        """Series resistance of the leg; its branches must agree on it."""
        values = [branch.resistance for branch in self.branches]
        if max(values) - min(values) > 1e-9 * max(1.0, max(values)):
            raise LegError(f"leg {self.label} has branches at "
                           f"{', '.join(f'{value:.1f}' for value in values)} ohm")
        return values[0]

    def finger_counts(self):
        counts = defaultdict(int)
        for device in self.devices:
            counts[device.finger] += device.m
        return dict(counts)


@dataclass(frozen=True)
class FingerType:
    model: str
    w: float
    l: float
    legs: tuple            # (leg label, fingers) per driven leg


def poly_edges(netlist, nets, sheet):
    """Poly resistors between distinct merged nets, and those metal shorts."""
    edges = []
    shorted = []
    for resistor in netlist.resistors:
        if resistor.layer != "poly":
            continue
        if resistor.w is None or resistor.l is None:
            raise LegError(f"poly resistor {resistor.name} without w or l")
        if resistor.w <= 0 or resistor.l <= 0:
            raise LegError(f"poly resistor {resistor.name} of w={resistor.w:g} l={resistor.l:g}")
        first, second = nets(resistor.first), nets(resistor.second)
        if first == second:
            shorted.append(resistor)
        else:
            edges.append((first, second, resistor, resistor.resistance(sheet)))
    return edges, shorted


def reach(start, edges):
    """Merged nets reached from start through poly, with the path to each."""
    adjacent = defaultdict(list)
    for first, second, resistor, value in edges:
        adjacent[first].append((second, resistor, value))
        adjacent[second].append((first, resistor, value))
    paths = {start: ((), 0.0)}
    pending = [start]
    while pending:
        net = pending.pop(0)
        names, total = paths[net]
        for other, resistor, value in adjacent[net]:
            if other not in paths:
                paths[other] = (names + (resistor.name,), total + value)
                pending.append(other)
    return paths


def pad_network(pad, reached, edges):
    """Resistance from pad to every reached net, and the resistors on its path.

    The poly around PAD is solved as a network rather than summed along one
    path, so parallel resistors and side branches count as the layout wires
    them.
    """
    others = sorted(net for net in reached if net != pad)
    index = {net: position for position, net in enumerate(others)}
    inside = [edge for edge in edges if edge[0] in reached and edge[1] in reached]
    conductance = np.zeros((len(others), len(others)))
    for first, second, _, value in inside:
        for net, other in ((first, second), (second, first)):
            if net in index:
                conductance[index[net], index[net]] += 1 / value
                if other in index:
                    conductance[index[net], index[other]] -= 1 / value

    result = {pad: (0.0, ())}
    for net in others:
        current = np.zeros(len(others))
        current[index[net]] = 1.0
        voltage = np.linalg.solve(conductance, current)

        def at(node):
            return 0.0 if node == pad else voltage[index[node]]

        path = [(min(at(first), at(second)), resistor.name, resistor)
                for first, second, resistor, value in inside
                if abs(at(first) - at(second)) / value > PATH_CURRENT]
        result[net] = (float(voltage[index[net]]), tuple(row[2] for row in sorted(path)))
    return result


def gate_role(gate, devices, supplies, edges):
    """Static when the gate reaches a supply or ground port, else driven."""
    if gate in supplies:
        ports = supplies[gate]
        if all(device.gate in ports for device in devices):
            return "static", f"gate on {ports[0]}"
        return "static", f"gate joined to {ports[0]} by metal"
    paths = reach(gate, edges)
    tied = sorted((paths[net][1], net) for net in paths if net in supplies)
    if tied:
        total, net = tied[0]
        names = paths[net][0]
        return "static", (f"gate reaches {supplies[net][0]} through poly "
                          f"{' '.join(names)} ({total:.0f} ohm)")
    return "driven", "gate reaches no supply or ground port through metal or poly"


def find_legs(netlist, sheet=None, pad=PAD):
    """Every MOS that reaches pad through metal or poly, grouped by gate net."""
    if pad not in netlist.ports:
        raise LegError(f"{pad} is not a port of {netlist.cell}")
    if not netlist.mos:
        raise LegError(f"{netlist.cell} has no MOS")
    sheet = poly_sheet_resistance() if sheet is None else sheet
    nets = merge_metal(netlist)
    supplies = supply_ports(netlist, nets)
    edges, _ = poly_edges(netlist, nets, sheet)
    start = nets(pad)
    reached = reach(start, edges)

    # paths the rule does not know
    tied = sorted(port for net in reached for port in supplies.get(net, ()))
    if tied:
        raise LegError(f"{pad} reaches the supply port {', '.join(tied)} through metal or "
                       "poly, so every device on that rail would be a leg")
    for resistor in netlist.resistors:
        if resistor.layer is None and (nets(resistor.first) in reached
                                       or nets(resistor.second) in reached):
            what = resistor.model or f"a bare {resistor.value:g} ohm"
            raise LegError(f"resistor {resistor.name} ({what}) touches a net that reaches "
                           f"{pad}, and the leg rule knows only metal, li and poly")

    # devices on the PAD network
    network = pad_network(start, reached, edges)
    position = {device.name: index for index, device in enumerate(netlist.mos)}
    placed = defaultdict(list)
    for device in netlist.mos:
        ends = {nets(device.drain), nets(device.source)} & set(reached)
        if len(ends) > 1:
            raise LegError(f"{device.name} has drain and source on two nets that reach {pad} "
                           "through poly, so the rule cannot tell its leg")
        if ends:
            placed[ends.pop()].append(device)
    if not placed:
        raise LegError(f"no MOS drain or source reaches {pad} through metal or poly")

    # groups by gate
    groups = defaultdict(lambda: defaultdict(list))
    for net, devices in placed.items():
        for device in devices:
            groups[nets(device.gate)][net].append(device)

    legs = []
    for gate, by_net in groups.items():
        devices = tuple(sorted((device for net in by_net for device in by_net[net]),
                               key=lambda device: position[device.name]))
        kinds = {device.kind for device in devices}
        if len(kinds) > 1:
            raise LegError(f"gate net {gate} drives NMOS and PMOS on {pad} "
                           f"({', '.join(device.name for device in devices)})")
        branches = tuple(sorted(
            (Branch(net, nets.of(net), network[net][0], network[net][1], tuple(members))
             for net, members in by_net.items()),
            key=lambda branch: (branch.resistance, branch.net)))
        role, reason = gate_role(gate, devices, supplies, edges)
        legs.append(Leg("", kinds.pop(), role, reason, gate, nets.of(gate), devices, branches))
    return label(legs)


def shunted_poly(netlist, pad=PAD):
    """Poly resistors around pad whose two ends metal joins, so no current flows."""
    nets = merge_metal(netlist)
    edges, shorted = poly_edges(netlist, nets, 1.0)
    reached = reach(nets(pad), edges)
    return tuple(resistor for resistor in shorted if nets(resistor.first) in reached)


def label(legs):
    """Legs in table order, numbered per kind by falling width."""
    ordered = sorted(legs, key=lambda leg: (leg.kind, leg.role, -leg.width, leg.gate))
    counts = defaultdict(int)
    named = []
    for leg in ordered:
        counts[leg.kind] += 1
        named.append(Leg(f"{LABELS[leg.kind]}{counts[leg.kind]}", leg.kind, leg.role,
                         leg.reason, leg.gate, leg.gate_members, leg.devices, leg.branches))
    return named


def finger_types(legs):
    """Distinct fingers (model, w, l) of the driven legs, with each leg's count."""
    types = defaultdict(list)
    for leg in legs:
        if leg.role != "driven":
            continue
        for finger, count in sorted(leg.finger_counts().items()):
            types[finger].append((leg.label, count))
    if not types:
        raise LegError("no driven leg, so no finger type")
    return [FingerType(model, w, l, tuple(rows)) for (model, w, l), rows in sorted(types.items())]


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def short(model):
    return model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else model


def align(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
            for row in rows]


def ohms(leg):
    values = [f"{branch.resistance:.1f}" for branch in leg.branches]
    return values[0] if len(set(values)) == 1 else " / ".join(values)


def format_table(legs, shunted=()):
    rows = [("Leg", "Kind", "Role", "Width (um)", "Fingers", "Finger (w x l um)",
             "Series (ohm)", "Branches", "Gate net")]
    for leg in legs:
        fingers = ", ".join(f"{short(model)} {w:g} x {l:g} m={count}"
                            for (model, w, l), count in sorted(leg.finger_counts().items()))
        gate = leg.gate + (f" (+{len(leg.gate_members) - 1})" if len(leg.gate_members) > 1 else "")
        rows.append((leg.label, leg.description, leg.role, f"{leg.width:g}", str(leg.fingers),
                     fingers, ohms(leg), str(len(leg.branches)), gate))
    lines = align(rows)

    lines += ["", "Finger types of the driven legs"]
    rows = [("Model", "w (um)", "l (um)", "Legs (fingers)")]
    for finger in finger_types(legs):
        rows.append((short(finger.model), f"{finger.w:g}", f"{finger.l:g}",
                     ", ".join(f"{name} {count}" for name, count in finger.legs)))
    lines += align(rows)

    lines += ["", "Legs in detail"]
    for leg in legs:
        lines.append(f"{leg.label}  {leg.role}: {leg.reason}")
        lines.append(f"    gate net  {' '.join(leg.gate_members)}")
        for branch in leg.branches:
            place = (f"through {' '.join(resistor.name for resistor in branch.resistors)}"
                     if branch.resistors
                     else "on the PAD net")
            lines.append(f"    branch {branch.net} {place} ({branch.resistance:.1f} ohm)")
            for device in branch.devices:
                lines.append(f"        {device.name} {short(device.model)} w={device.w:g} "
                             f"l={device.l:g} m={device.m}")
    if shunted:
        lines += ["", "Poly around PAD shunted by metal, left out of every path"]
        lines += [f"    {resistor.name} w={resistor.w:g} l={resistor.l:g}" for resistor in shunted]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m handoffaudit.stage.legs",
                                     description="Output-stage legs of an extracted pad")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--pad", default=PAD)
    options = parser.parse_args(argv)
    try:
        netlist = read_netlist(options.netlist.read_text(), options.cell)
        legs = find_legs(netlist, pad=options.pad)
        print(format_table(legs, shunted_poly(netlist, options.pad)))
    except (LegError, OSError) as error:
        raise SystemExit(f"legs: {error}")


if __name__ == "__main__":
    main()
