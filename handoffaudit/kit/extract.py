# =============================================================================
# extract.py   Pad netlist extracted from the kit layout
# =============================================================================

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from handoffaudit.kit import wiring
from handoffaudit.kit.common import KIT_GDS, ExtractionError, capacitance, kit_file, tool
from handoffaudit.kit.netlist import CELL, ESD_MODEL, ESD_SIZE, ESD_STANDIN, logical_lines

KIT_LEF = "libs.ref/sky130_fd_io/lef/sky130_fd_io.lef"
MAGIC_RC = "libs.tech/magic/sky130A.magicrc"
NETGEN_SETUP = "libs.tech/netgen/sky130A_setup.tcl"
COMMAND = "python -m handoffaudit netlist --extracted"

MAGIC_FOLDER = Path("build/netlist/magic")
EXTRACTED = Path("build/netlist") / f"{CELL}_extracted.spice"

# ESD device as drawn
ESD_LAYOUT_SIZE = (5.57, 0.6)

# Limit of the junction area check
JUNCTION_TOLERANCE = 0.01

PIECE = re.compile(r"^(?P<port>.+)_uq\d+$")

# Tie of a net with no device: node and resistance
FLOATING_TIE = ("VSSD", "1e12")

# Least drawn width of each metal resistor layer, um
LEAST_WIDTH = {
    "sky130_fd_pr__res_generic_l1": 0.17,
    "sky130_fd_pr__res_generic_m1": 0.14,
    "sky130_fd_pr__res_generic_m2": 0.14,
    "sky130_fd_pr__res_generic_m3": 0.30,
    "sky130_fd_pr__res_generic_m4": 0.30,
    "sky130_fd_pr__res_generic_m5": 1.60,
}


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def flatten_layout(gds, cell, output):
    """Flat copy of one cell that keeps only the cell's own labels.

    Magic's own flatten keeps the labels of every subcell, and the pad's
    bus overlay carries VDDIO and VSSD labels that it then attaches to the
    substrate, which shorts VDDIO to VSSD. The top cell's labels are all
    on metal and name every port, so the subcells' labels are dropped.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"cell {cell} is not in {gds}")
    for index in top.called_cells():
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            shapes = child.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)
    top.flatten(-1, True)

    flat = db.Layout()
    flat.dbu = layout.dbu
    target = flat.create_cell(cell)
    for layer in layout.layer_indexes():
        target.shapes(flat.layer(layout.get_info(layer))).insert(top.shapes(layer))
    flat.write(str(output))
    return output


MAGIC_SCRIPT = """\
gds readonly true
gds read {gds}
load {cell}
extract unique
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {netlist}
quit -noprompt
"""


@dataclass
class MagicOutput:
    folder: Path
    netlist: Path
    ext: Path
    log: Path


def magic_output(folder=MAGIC_FOLDER, cell=CELL):
    folder = Path(folder)
    return MagicOutput(folder, folder / f"{cell}.spice", folder / f"{cell}.ext",
                       folder / "magic.log")


def run_magic(folder=MAGIC_FOLDER, cell=CELL, gds=None):
    """Flatten the kit cell and extract it with capacitance to every net."""
    magic = tool("magic")
    rc = kit_file(MAGIC_RC)
    gds = Path(gds) if gds else kit_file(KIT_GDS)
    output = magic_output(folder, cell)
    output.folder.mkdir(parents=True, exist_ok=True)
    for path in (output.netlist, output.ext):
        path.unlink(missing_ok=True)

    flat = output.folder / f"{cell}_flat.gds"
    flatten_layout(gds, cell, flat)
    script = output.folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=flat.name, cell=cell,
                                          netlist=output.netlist.name))
    with open(output.log, "w") as log:
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc),
                                 script.name], cwd=output.folder, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractionError(f"magic exit status {result.returncode}, see {output.log}")
    for path in (output.netlist, output.ext):
        if not path.is_file():
            raise ExtractionError(f"magic left no {path.name}, see {output.log}")
    return output


# -----------------------------------------------------------------------------
# Post-processing
# -----------------------------------------------------------------------------

def subckt_ports(text, cell=CELL):
    for _, _, line in logical_lines(text.splitlines()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractionError(f"no .subckt {cell} in the netlist")


def edge_ports(ext_text):
    """Port names of the .ext whose label lies on the cell's left or right edge."""
    rows = []
    for line in ext_text.splitlines():
        if line.startswith("port "):
            match = re.match(r'port "([^"]+)" \d+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)', line)
            if not match:
                raise ExtractionError(f"unparsed port line in the .ext: {line}")
            name = match.group(1)
            left, _, right, _ = (int(match.group(index)) for index in range(2, 6))
            rows.append((name, left, right))
    if not rows:
        raise ExtractionError("the .ext has no port lines")
    low = min(row[1] for row in rows)
    high = max(row[2] for row in rows)
    edges = {}
    for name, left, right in rows:
        sides = edges.setdefault(name, set())
        if left == low:
            sides.add("left")
        if right == high:
            sides.add("right")
    return edges


@dataclass
class Edits:
    joins: list = field(default_factory=list)
    esd: int = 0
    shorted: dict = field(default_factory=dict)
    slivers: list = field(default_factory=list)
    floating: int = 0
    zero: int = 0
    fingers: tuple = (0, 0)


def device_nodes(words):
    """Terminal nets of an element line: R and C two, X up to its master."""
    kind = words[0][0].upper()
    if kind in "RC":
        return words[1:3]
    if kind == "X":
        nets = []
        for word in words[1:]:
            if "=" in word or word.startswith("sky130_fd_pr__"):
                break
            nets.append(word)
        return nets
    return None


def join_pieces(magic_text, ext_text, plain_ports, cell=CELL):
    """Magic's cell body with its power pieces joined and its dead elements out."""
    ports = subckt_ports(magic_text, cell)
    edges = edge_ports(ext_text)
    edits = Edits()

    # labelled pieces
    rename = {}
    for port in ports:
        match = PIECE.match(port)
        if not match:
            continue
        base = match.group("port")
        if base not in plain_ports:
            raise ExtractionError(f"piece {port} carries no port label of the plain netlist")
        sides = edges.get(port, set())
        if sides != {"left", "right"}:
            raise ExtractionError(
                f"piece {port} does not reach both cell edges ({', '.join(sorted(sides)) or 'none'}), "
                "so no abutting ring cell joins it")
        rename[port] = base
        edits.joins.append((port, base))

    unknown = [port for port in ports if port not in rename and port not in plain_ports]
    if unknown:
        raise ExtractionError(f"ports of the layout that the plain netlist lacks: {', '.join(unknown)}")
    missing = [port for port in plain_ports if port not in ports]
    if missing:
        raise ExtractionError(f"ports of the plain netlist that the layout lacks: {', '.join(missing)}")

    body = []
    in_cell = False
    for _, _, line in logical_lines(magic_text.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            in_cell = True
            continue
        if keyword == ".ends" and in_cell:
            in_cell = False
            continue
        if not in_cell or words[0].startswith("*"):
            continue
        if keyword.startswith("."):
            raise ExtractionError(f"unexpected control line in the cell: {line}")
        words = [rename.get(word, word) for word in words]

        nodes = device_nodes(words)
        if nodes is None:
            raise ExtractionError(f"unparsed element line: {line}")
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if len(nodes) == 2 and nodes[0] == nodes[1]:
            key = model or words[0][0].upper()
            edits.shorted[key] = edits.shorted.get(key, 0) + 1
            continue

        width = metal_width(words, model)
        if width is not None and width < LEAST_WIDTH[model]:
            edits.slivers.append((words[0], model, width))
            continue
        body.append(" ".join(words))
    return body, edits


def substitute(body, edits):
    """The ESD device as drawn replaced by its binned stand-in."""
    out = []
    for line in body:
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model == ESD_MODEL:
            sizes = {word.split("=")[0]: float(word.split("=")[1])
                     for word in words if word.split("=")[0] in ("w", "l")}
            if (sizes.get("w"), sizes.get("l")) != ESD_LAYOUT_SIZE:
                raise ExtractionError(f"ESD device of an unexpected size: {line}")
            words = [ESD_STANDIN if word == ESD_MODEL else word for word in words]
            edits.esd += 1
        out.append(" ".join(words))
    if edits.esd == 0:
        raise ExtractionError("the ESD device to substitute was not found in the layout")
    return out


def devices(magic_text, ext_text, plain_ports, cell=CELL):
    """The body that LVS judges: joined, substituted and merged."""
    body, edits = join_pieces(magic_text, ext_text, plain_ports, cell)
    body = merge_fingers(substitute(body, edits), edits)
    return body, edits


def finish(body, plain_ports, edits, cell=CELL):
    """Simulated netlist from the body that passed LVS."""
    body = order_capacitors(body, edits)
    body += tie_floating(body, plain_ports, edits)
    return render(cell, plain_ports, body, edits)


def postprocess(magic_text, ext_text, plain_ports, cell=CELL):
    """Simulated netlist from magic's: joins, substitution, plain port order."""
    body, edits = devices(magic_text, ext_text, plain_ports, cell)
    return finish(body, plain_ports, edits, cell), edits


def lvs_netlist(body, ports, cell=CELL):
    """The body without capacitors, for LVS."""
    kept = [line for line in body if line[:1] not in "Cc"]
    return "\n".join(wrap([".subckt", cell] + list(ports)) + kept + [f".ends {cell}", ""])


def order_capacitors(body, edits):
    """Capacitors without the zero ones, in a fixed order.

    Magic writes its coupling capacitors in the order of its hash tables,
    which changes from run to run, so they are sorted by their nets to make
    the netlist the same bytes for the same layout.
    """
    others = []
    capacitors = []
    for line in body:
        words = line.split()
        if words[0][0].upper() != "C":
            others.append(line)
            continue
        value = capacitance(words[3])
        if value == 0:
            edits.zero += 1
            continue
        if value < 0:
            raise ExtractionError(f"negative capacitance: {line}")
        capacitors.append((tuple(sorted(words[1:3])), words[3]))
    capacitors.sort()
    return others + [f"C{index} {first} {second} {value}"
                     for index, ((first, second), value) in enumerate(capacitors)]


def merge_fingers(body, edits):
    """Parallel MOS fingers of one size as one device with m.

    Each finger of a wide device is extracted as its own instance, and
    ngspice spends most of a pad run's start expanding the kit's device
    subckts. Fingers with the same nets (drain and source either way round),
    model, w and l become one instance with m, and ad, as, pd and ps take the
    finger average, so every junction total is kept.
    """
    groups = {}
    order = []
    kept = []
    for line in body:
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        if words[0][0].upper() != "X" or "fet" not in model:
            kept.append((None, line))
            continue
        drain, gate, source, bulk = device_nodes(words)
        values = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key.lower()] = value
        if set(values) != {"ad", "as", "pd", "ps", "w", "l"}:
            raise ExtractionError(f"unexpected parameters on a MOS line: {line}")
        key = (model, gate, bulk, values["w"], values["l"])
        flipped = key + (source, drain)
        if flipped in groups and (drain, source) != (source, drain):
            group = groups[flipped]
            group["ad"] += float(values["as"]); group["as"] += float(values["ad"])
            group["pd"] += float(values["ps"]); group["ps"] += float(values["pd"])
            group["count"] += 1
            continue
        key = key + (drain, source)
        if key not in groups:
            groups[key] = {"name": words[0], "count": 0, "ad": 0.0, "as": 0.0,
                           "pd": 0.0, "ps": 0.0}
            kept.append((key, None))
        group = groups[key]
        for name in ("ad", "as", "pd", "ps"):
            group[name] += float(values[name])
        group["count"] += 1

    out = []
    for key, line in kept:
        if key is None:
            out.append(line)
            continue
        model, gate, bulk, width, length, drain, source = key
        group = groups[key]
        count = group["count"]
        average = {name: f"{group[name] / count:.6g}" for name in ("ad", "as", "pd", "ps")}
        out.append(" ".join([group["name"], drain, gate, source, bulk, model]
                            + [f"{name}={average[name]}" for name in ("ad", "pd", "as", "ps")]
                            + [f"w={width}", f"l={length}"] + ([f"m={count}"] if count > 1 else [])))
    edits.fingers = (sum(1 for line in body if line.split()[0][0].upper() == "X"
                         and "fet" in line), len(groups))
    return out


def tie_floating(body, ports, edits):
    """One large resistor to VSSD for each net that touches only capacitors."""
    devices = set()
    capacitors = []
    for line in body:
        words = line.split()
        if words[0][0].upper() == "C":
            capacitors += words[1:3]
        else:
            devices.update(device_nodes(words))
    floating = sorted(set(capacitors) - devices - set(ports))
    edits.floating = len(floating)
    return [f"Rfloat{index} {net} {FLOATING_TIE[0]} {FLOATING_TIE[1]}"
            for index, net in enumerate(floating)]


def metal_width(words, model):
    if model not in LEAST_WIDTH:
        return None
    for word in words:
        if word.lower().startswith("w="):
            return float(word.split("=", 1)[1])
    raise ExtractionError(f"metal resistor without w: {' '.join(words)}")


def wrap(words, width=78, first="", rest="+ "):
    lines = []
    line = first
    for word in words:
        if len(line) + len(word) + 1 > width and line.strip() not in ("", "+"):
            lines.append(line.rstrip())
            line = rest
        line += word + " "
    lines.append(line.rstrip())
    return lines


def render(cell, ports, body, edits):
    header = [
        f"* {cell} extracted from the kit layout",
        f"* Generated by '{COMMAND}'; do not edit.",
        "*",
        "* Magic extracted the flattened cell with capacitance to every net and no",
        "* resistance. The edits below were made to its netlist.",
        "*",
    ]
    for piece, port in edits.joins:
        header += [f"* joined: {piece} to {port}. The piece carries the {port} label,",
                   "*   and its metal reaches both side edges of the cell, where the",
                   "*   abutting ring cells carry the same bus."]
    header += [
        "* LVS: the joined, substituted and merged devices against the plain",
        "*   netlist with the kit's netgen setup, before the capacitors were",
        "*   sorted and the floating nets tied.",
        f"* substituted: {edits.esd} {ESD_MODEL} (w = {ESD_LAYOUT_SIZE[0]} um,",
        f"*   l = {ESD_LAYOUT_SIZE[1]} um) by {ESD_STANDIN} of the same size. The",
        "*   kit's only model bin of the ESD device starts at w = 17.495 um, so",
        "*   ngspice stops with \"could not find a valid modelname\".",
    ]
    for model, count in sorted(edits.shorted.items()):
        header.append(f"* dropped: {count} {model} with both ends on one net")
    for name, model, width in edits.slivers:
        header.append(f"* dropped: {name} {model} of w = {width:g} um, a sliver of the")
        header.append("*   resistor marker below the layer's least width")
    if edits.zero:
        header.append(f"* dropped: {edits.zero} capacitors that Magic wrote as 0")
    header.append("* sorted: capacitors by their nets, because Magic's order changes per run")
    if edits.fingers[0] != edits.fingers[1]:
        header += [
            f"* merged: {edits.fingers[0]} MOS fingers into {edits.fingers[1]} devices with m.",
            "*   Fingers of one model, w and l on the same nets (drain and source",
            "*   either way round) are one device, and ad, as, pd and ps are the",
            "*   finger average, so every junction total is kept.",
        ]
    if edits.floating:
        header += [
            f"* tied: {edits.floating} nets that touch only capacitors (unconnected metal)",
            f"*   go to {FLOATING_TIE[0]} through {FLOATING_TIE[1]} ohm each, because ngspice finds",
            "*   no DC solution for a node with no conductance. With a few fF on each",
            "*   the tie's time constant is near 1 ms, so the metal stays floating",
            "*   over every transient here, and no tie touches a net that conducts.",
        ]
    header += ["* ports: put in the order of the kit schematic's subckt.", ""]
    return "\n".join(header + wrap([".subckt", cell] + list(ports)) + body
                     + [f".ends {cell}", ""])


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def lef_diffusion_area(lef_text, cell=CELL, pin="PAD"):
    in_macro = False
    in_pin = False
    for line in lef_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[:2] == ["MACRO", cell]:
            in_macro = True
        elif in_macro and words[:2] == ["END", cell]:
            break
        elif in_macro and words[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and words[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and words[0] == "ANTENNADIFFAREA":
            return float(words[1])
    raise ExtractionError(f"no ANTENNADIFFAREA for {cell} pin {pin} in the LEF")


def junction_area(text, net="PAD", cell=CELL):
    """Sum of ad of drains and as of sources on the net, um2."""
    total = 0.0
    count = 0
    for _, _, line in logical_lines(text.splitlines()):
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        if "fet" not in model:
            continue
        nodes = device_nodes(words)
        values = {}
        for word in words:
            if "=" in word:
                key, value = word.split("=", 1)
                values[key.lower()] = value
        for node, key in ((nodes[0], "ad"), (nodes[2], "as")):
            if node != net:
                continue
            if key not in values:
                raise ExtractionError(f"device on {net} without {key}: {line}")
            total += float(values[key]) * float(values.get("m", 1))
            count += 1
    if count == 0:
        raise ExtractionError(f"no device terminal on {net}")
    return total


def check_junction_area(text, lef_text):
    area = junction_area(text)
    reference = lef_diffusion_area(lef_text)
    error = abs(area - reference) / reference
    if error > JUNCTION_TOLERANCE:
        raise ExtractionError(
            f"PAD junction area {area:.2f} um2 is {100 * error:.2f}% from the LEF's "
            f"ANTENNADIFFAREA {reference:.2f} um2 (limit {100 * JUNCTION_TOLERANCE:g}%)")
    return area, reference


def check_port_order(text, plain_ports, cell=CELL):
    ports = subckt_ports(text, cell)
    if ports != list(plain_ports):
        for index, (mine, theirs) in enumerate(zip(ports, plain_ports)):
            if mine != theirs:
                raise ExtractionError(f"port {index + 1} is {mine}, the plain netlist's is {theirs}")
        raise ExtractionError(f"{len(ports)} ports against the plain netlist's {len(plain_ports)}")
    return ports


LVS_MATCH = "Circuits match uniquely."



def flatten_schematic(text, top=CELL):
    """Flat copy of a hierarchical netlist, for LVS, with its shorted resistors out.

    Resistors whose ends meet only through the level above are shorted in
    the flattened circuit, and netgen cannot pair them, so the same rule
    drops them from both sides.
    """
    cells = {}
    current = None
    for _, _, line in logical_lines(text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    if top not in cells:
        raise ExtractionError(f"no .subckt {top} in the schematic")

    flat = []
    shorted = 0

    def walk(name, path, nets):
        nonlocal shorted
        ports, body = cells[name]

        def resolve(node):
            return nets.get(node, f"{path}{node}")

        for words in body:
            kind = words[0][0].upper()
            if kind == "X":
                nodes = [word for word in words[1:] if "=" not in word]
                master = nodes.pop()
                if master in cells:
                    inner = cells[master][0]
                    if len(inner) != len(nodes):
                        raise ExtractionError(f"{path}{words[0]}: {len(nodes)} nets for "
                                              f"{len(inner)} ports of {master}")
                    walk(master, f"{path}{words[0]}/", dict(zip(inner, map(resolve, nodes))))
                    continue
                terminals = [resolve(node) for node in nodes]
                rest = [master] + [word for word in words[1:] if "=" in word]
            elif kind == "R":
                terminals = [resolve(node) for node in words[1:3]]
                rest = words[3:]
            else:
                raise ExtractionError(f"{path}{words[0]}: element kind {kind} is not read")
            if len(terminals) == 2 and terminals[0] == terminals[1] and "res" in rest[0]:
                shorted += 1
                continue
            flat.append(" ".join([f"{kind}{len(flat)}"] + terminals + rest))

    walk(top, "", {port: port for port in cells[top][0]})
    ports = cells[top][0]
    return "\n".join(wrap([".subckt", top] + ports) + flat + [f".ends {top}", ""]), shorted


def run_lvs(layout_text, schematic_text, folder, cell=CELL, substitutions=2):
    """netgen with the kit's setup; the report's last verdict must be a unique match."""
    netgen = tool("netgen")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = folder / "layout.spice"
    layout.write_text(layout_text)
    schematic = folder / "schematic.spice"
    schematic.write_text(flatten_schematic(schematic_text, cell)[0])
    setup = kit_file(NETGEN_SETUP)
    report = folder / "lvs.report"
    log = folder / "lvs.log"
    report.unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(
            [netgen, "-batch", "lvs", f"{layout.name} {cell}",
             f"{schematic.name} {cell}", str(setup), report.name],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractionError(f"netgen exit status {result.returncode}, see {log}")
    if not report.is_file():
        raise ExtractionError(f"netgen wrote no report, see {log}")
    return lvs_verdict(report.read_text(), report, substitutions)


PROPERTY_PAIR = re.compile(r"^(\S+):\S+ vs\. (\S+):\S+:$")
PROPERTY_VALUE = re.compile(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)")


def property_errors(text):
    """(model, property, layout value, schematic value) of each property error."""
    errors = []
    model = None
    for line in text.splitlines():
        pair = PROPERTY_PAIR.match(line.strip())
        if pair:
            model = pair.group(1)
            continue
        value = PROPERTY_VALUE.match(line)
        if value and model is not None:
            errors.append((model, value.group(1), float(value.group(2)), float(value.group(3))))
    return errors


def lvs_verdict(text, where="the LVS report", substitutions=2):
    """A unique match whose only property errors are the ESD device's drawn width."""
    finals = [line.strip() for line in text.splitlines() if line.startswith("Final result")]
    if not finals:
        raise ExtractionError(f"no final result in {where}")
    summary = [line.rstrip() for line in text.splitlines()
               if line.startswith(("Number of devices", "Number of nets"))]
    if LVS_MATCH not in finals[-1]:
        raise ExtractionError(f"LVS mismatch ({finals[-1]}), see {where}")
    expected = (ESD_STANDIN, "w", ESD_LAYOUT_SIZE[0], ESD_SIZE[0])
    errors = property_errors(text)
    if "Property errors were found" in text:
        others = [error for error in errors if error != expected]
        if others or len(errors) != substitutions:
            shown = others or errors
            raise ExtractionError(
                f"LVS property errors other than the ESD substitution: {shown[:5]}, see {where}")
    elif errors:
        raise ExtractionError(f"unreported property errors in {where}")
    return finals[-1], summary, errors


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

def build(plain, output=EXTRACTED, folder=MAGIC_FOLDER, rerun_magic=False):
    """Extracted netlist with its LVS, junction, port and wiring checks.

    LVS judges the merged devices before the capacitors are sorted and the
    floating nets tied, so every later edit of the netlist is one that LVS
    has not seen and the value checks must catch.
    """
    plain_text = Path(plain).read_text()
    plain_ports = subckt_ports(plain_text)
    magic = magic_output(folder)
    if rerun_magic or not (magic.netlist.is_file() and magic.ext.is_file()):
        magic = run_magic(folder)

    body, edits = devices(magic.netlist.read_text(), magic.ext.read_text(), plain_ports)
    lvs = run_lvs(lvs_netlist(body, plain_ports), plain_text, Path(folder) / "lvs",
                  substitutions=edits.esd)

    text = finish(body, plain_ports, edits)
    check_port_order(text, plain_ports)
    area, reference = check_junction_area(text, kit_file(KIT_LEF).read_text())

    # written before the wiring check, so that a miss can be looked into
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    calculated = wiring.calculate(kit_file(KIT_GDS), CELL)
    extracted = wiring.extracted_total(text)
    ratio = wiring.check(extracted, calculated.total)
    return output, edits, (area, reference), lvs, (extracted, calculated.total, ratio)
