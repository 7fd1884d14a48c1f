# =============================================================================
# wiring.py   PAD wiring capacitance calculated from the layout
# =============================================================================

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from handoffaudit.kit.common import KIT_GDS, ExtractionError, capacitance, kit_file
from handoffaudit.kit.netlist import CELL, logical_lines

KIT_TECH = "libs.tech/magic/sky130A.tech"
COMMAND = "python -m handoffaudit.kit.wiring"

WIRING_RATIO = 1.35
ATTOFARAD    = 1e-18

TERMS = ("overlap", "substrate", "perimeter", "sidewall", "fringe")

# Magic spreads the fringe of an edge over the distance d from it as
# (2/pi) atan(0.02 C d), with C the area coefficient of the two layers in
# aF/um2 and d in um. The factor is Magic's own and is not in the kit.
FRINGE_SPREAD = 0.02


class WiringError(ExtractionError):
    pass


# -----------------------------------------------------------------------------
# Layer classes
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class LayerClass:
    name: str
    plane: str
    types: frozenset
    kind: str


# A rule line applies to a class when its type list holds every Magic type
# given here. Wiring classes have their own area and fringe terms. Device
# classes have none, because the kit leaves their capacitance to the device
# models, and resistor bodies have no rule in the kit but still shield.
CLASSES = (
    LayerClass("nwell",   "well",   frozenset({"nwell"}), "wiring"),
    LayerClass("diff",    "active", frozenset({"ndiff", "pdiff", "mvndiff", "mvpdiff",
                                               "nsd", "psd", "mvnsd", "mvpsd"}), "device"),
    LayerClass("gate",    "active", frozenset({"nfet", "pfet", "mvnfet", "mvpfet"}), "device"),
    LayerClass("poly",    "active", frozenset({"poly"}), "wiring"),
    LayerClass("polyres", "active", frozenset({"mrp1", "xhrpoly", "uhrpoly", "rmp"}), "resistor"),
    LayerClass("diffres", "active", frozenset({"ndiffres", "pdiffres", "mvndiffres",
                                               "mvpdiffres"}), "resistor"),
    LayerClass("li",      "locali", frozenset({"locali"}), "wiring"),
    LayerClass("met1",    "metal1", frozenset({"m1"}), "wiring"),
    LayerClass("met2",    "metal2", frozenset({"m2"}), "wiring"),
    LayerClass("met3",    "metal3", frozenset({"m3"}), "wiring"),
    LayerClass("met4",    "metal4", frozenset({"m4"}), "wiring"),
    LayerClass("met5",    "metal5", frozenset({"m5"}), "wiring"),
)
CLASS = {layer.name: layer for layer in CLASSES}

# GDS layers, by their names in the kit's GDS input rules
CONDUCTOR_LAYERS = ("NWELL", "DIFF", "TAP", "POLY", "CONT", "LI", "MCON", "MET1", "VIA1",
                    "MET2", "VIA2", "MET3", "VIA3", "MET4", "VIA4", "MET5")
MARKER_LAYERS = ("NSDM", "POLYRES", "RPM", "URPM", "POLYSHORT", "DIFFRES",
                 "LIRES", "LISHORT", "MET1RES", "MET1SHORT", "MET2RES", "MET2SHORT",
                 "MET3RES", "MET3SHORT", "MET4RES", "MET4SHORT", "MET5RES", "MET5SHORT")
POLY_MARKERS = ("POLYRES", "RPM", "URPM", "POLYSHORT")

# Routing layers: drawn layer and the resistor markers that cut it
ROUTING = {
    "li":   ("LI",   ("LIRES",   "LISHORT")),
    "met1": ("MET1", ("MET1RES", "MET1SHORT")),
    "met2": ("MET2", ("MET2RES", "MET2SHORT")),
    "met3": ("MET3", ("MET3RES", "MET3SHORT")),
    "met4": ("MET4", ("MET4RES", "MET4SHORT")),
    "met5": ("MET5", ("MET5RES", "MET5SHORT")),
}
VIAS = (("li", "MCON", "met1"), ("met1", "VIA1", "met2"), ("met2", "VIA2", "met3"),
        ("met3", "VIA3", "met4"), ("met4", "VIA4", "met5"))
LABELLED = {"poly": "POLY", **{name: drawn for name, (drawn, _) in ROUTING.items()}}


# -----------------------------------------------------------------------------
# Technology file
# -----------------------------------------------------------------------------

# Keywords of Magic's extract section: least and most words, keyword included
KEYWORDS = {
    "antenna":            (4, 6),
    "areacap":            (3, 3),
    "contact":            (3, 6),
    "cscale":             (2, 2),
    "defaultareacap":     (4, 6),
    "defaultoverlap":     (6, 6),
    "defaultperimeter":   (4, 6),
    "defaultsideoverlap": (6, 6),
    "defaultsidewall":    (4, 5),
    "device":             (4, None),
    "fet":                (8, 9),
    "fetresist":          (4, 4),
    "fringeshieldhalo":   (2, 2),
    "height":             (4, 4),
    "lambda":             (2, 2),
    "model":              (2, 3),
    "noplaneordering":    (1, 1),
    "overlap":            (4, 5),
    "perimc":             (4, 4),
    "planeorder":         (3, 3),
    "resist":             (3, 4),
    "rscale":             (2, 2),
    "sidehalo":           (2, 2),
    "sideoverlap":        (5, 6),
    "sidewall":           (6, 7),
    "step":               (2, 2),
    "style":              (2, 4),
    "substrate":          (3, 5),
    "tiedown":            (2, 2),
    "units":              (2, 2),
    "variants":           (2, 2),
}

# Explicit capacitance forms, which the default rules here do not cover
UNREAD = ("areacap", "overlap", "perimc", "sidewall", "sideoverlap")

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


@dataclass
class Rules:
    path: str
    style: str
    plane_order: dict
    area: dict
    perimeter: dict
    overlap: dict
    gds: dict
    sidewall: dict = field(default_factory=dict)
    sideoverlap: dict = field(default_factory=dict)
    halo: float = None


def tech_sections(text, where):
    """Words of each line of every section, with continuations joined."""
    sections = {}
    current = None
    pending = ""
    start = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.endswith("\\"):
            if not pending:
                start = number
            pending += line[:-1] + " "
            continue
        if pending:
            line, number, pending = pending + line, start, ""
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        if current is None:
            current = stripped.split()[0]
            if current in sections:
                raise WiringError(f"{where} line {number}: section {current} appears twice")
            sections[current] = []
        elif stripped == "end":
            current = None
        else:
            sections[current].append((number, stripped.split()))
    if current is not None:
        raise WiringError(f"{where}: section {current} has no end")
    return sections


def type_set(token, aliases, where, number, depth=0):
    """Magic types named by a comma list, through the aliases."""
    if depth > len(aliases):
        raise WiringError(f"{where} line {number}: the aliases in {token} loop")
    names = set()
    for word in token.split(","):
        word = word.split("/")[0].lstrip("*")
        if not re.fullmatch(r"[A-Za-z_]\w*", word):
            raise WiringError(f"{where} line {number}: unparsed type {word!r}")
        if word in aliases:
            names |= type_set(aliases[word], aliases, where, number, depth + 1)
        else:
            names.add(word)
    return names


def covered(token, plane, aliases, where, number):
    """Classes on the plane whose types the list holds in full."""
    names = type_set(token, aliases, where, number)
    found = []
    for layer in CLASSES:
        if layer.plane != plane:
            continue
        common = layer.types & names
        if common == layer.types:
            found.append(layer.name)
        elif common:
            raise WiringError(
                f"{where} line {number}: {token} holds only {', '.join(sorted(common))} of "
                f"the {layer.name} types, which are one layer here")
    return found


def gds_layers(sections, where):
    """GDS layer and datatype of each name in the first cifinput style."""
    if "cifinput" not in sections:
        raise WiringError(f"{where}: no cifinput section")
    layers = {}
    styles = 0
    for number, words in sections["cifinput"]:
        if words[0] == "style":
            styles += 1
        elif words[0] == "calma" and styles == 1:
            if len(words) != 4 or not (words[2].isdigit() and words[3].isdigit()):
                raise WiringError(f"{where} line {number}: unparsed calma line {' '.join(words)}")
            layers.setdefault(words[1], (int(words[2]), int(words[3])))
    missing = [name for name in CONDUCTOR_LAYERS if name not in layers]
    if missing:
        raise WiringError(f"{where}: no GDS layer for {', '.join(missing)} in the cifinput style")
    return layers


def number_of(word, where, number):
    if not NUMBER.match(word):
        raise WiringError(f"{where} line {number}: capacitance {word!r} is not a number")
    return float(word)


def read_rules(tech=None, style=None):
    """Default capacitance rules of one extract style, by layer class.

    Without a style name the first style and its first variant are read,
    which is the style Magic extracts with unless told otherwise.
    """
    path = Path(tech) if tech else kit_file(KIT_TECH)
    if not path.is_file():
        raise WiringError(f"technology file not found: {path}")
    where = path.name
    sections = tech_sections(path.read_text(), where)
    if "extract" not in sections:
        raise WiringError(f"{where}: no extract section")
    aliases = {}
    for number, words in sections.get("aliases", []):
        if len(words) != 2:
            raise WiringError(f"{where} line {number}: unparsed alias {' '.join(words)}")
        aliases[words[0]] = words[1]
    rules = Rules(str(path), None, {}, {}, {}, {}, gds_layers(sections, where))

    variant = None
    active = False
    units = None
    for number, words in sections["extract"]:
        keyword = words[0]
        if keyword not in KEYWORDS:
            raise WiringError(f"{where} line {number}: unknown extract keyword {keyword!r}")
        least, most = KEYWORDS[keyword]
        if len(words) < least or (most is not None and len(words) > most):
            raise WiringError(f"{where} line {number}: unparsed line {' '.join(words)}")

        # style and variant
        if keyword == "style":
            if variant is not None:
                break
            if len(words) == 2:
                names = [words[1]]
            elif len(words) == 4 and words[2].startswith("variant"):
                names = [words[1] + token for token in words[3].split(",")]
            else:
                raise WiringError(f"{where} line {number}: unparsed line {' '.join(words)}")
            if style is None:
                chosen = names[0]
            else:
                chosen = next((name for name in names
                               if style in (name, name.removesuffix("()"))), None)
            if chosen is not None:
                rules.style = chosen
                variant = chosen[len(words[1]):]
                active = True
            continue
        if variant is None:
            continue
        if keyword == "variants":
            tokens = [token.strip() for token in words[1].split(",")]
            active = "*" in tokens or variant in tokens
            continue
        if not active:
            continue

        # rules of the chosen style
        if keyword in UNREAD:
            raise WiringError(f"{where} line {number}: {keyword} lines are not read here, "
                              "only the default rules")
        if keyword == "units":
            units = words[1]
        elif keyword == "planeorder":
            if not words[2].isdigit():
                raise WiringError(f"{where} line {number}: unparsed line {' '.join(words)}")
            rules.plane_order[words[1]] = int(words[2])
        elif keyword in ("defaultareacap", "defaultperimeter"):
            plane = words[2]
            if plane not in rules.plane_order:
                raise WiringError(f"{where} line {number}: plane {plane} has no planeorder")
            value = number_of(words[-1], where, number)
            table = rules.area if keyword == "defaultareacap" else rules.perimeter
            for name in covered(words[1], plane, aliases, where, number):
                table[name] = value
        elif keyword == "sidehalo":
            # Magic reads fringeshieldhalo but no longer uses it, so the
            # sidehalo alone sets the reach of the sidewall and fringe rules
            rules.halo = number_of(words[1], where, number)
        elif keyword == "defaultsidewall":
            if words[2] not in rules.plane_order:
                raise WiringError(f"{where} line {number}: plane {words[2]} has no planeorder")
            value = number_of(words[3], where, number)
            offset = number_of(words[4], where, number) if len(words) == 5 else 0.0
            for name in covered(words[1], words[2], aliases, where, number):
                rules.sidewall[name] = (value, offset)
        elif keyword == "defaultsideoverlap":
            for plane in (words[2], words[4]):
                if plane not in rules.plane_order:
                    raise WiringError(f"{where} line {number}: plane {plane} has no planeorder")
            value = number_of(words[5], where, number)
            for edge in covered(words[1], words[2], aliases, where, number):
                for target in covered(words[3], words[4], aliases, where, number):
                    # every rule that names a pair adds, as in Magic
                    pair = (edge, target)
                    rules.sideoverlap[pair] = rules.sideoverlap.get(pair, 0.0) + value
        elif keyword == "defaultoverlap":
            for plane in (words[2], words[4]):
                if plane not in rules.plane_order:
                    raise WiringError(f"{where} line {number}: plane {plane} has no planeorder")
            value = number_of(words[5], where, number)
            for upper in covered(words[1], words[2], aliases, where, number):
                for lower in covered(words[3], words[4], aliases, where, number):
                    # first positive value of a pair holds, as in Magic
                    if rules.overlap.get((upper, lower), 0) <= 0:
                        rules.overlap[(upper, lower)] = value

    if variant is None:
        raise WiringError(f"{where}: extract style {style or '(first)'} not found")
    if units != "microns":
        raise WiringError(f"{where}: extract style {rules.style} has no 'units microns', "
                          "so its values are not in aF/um2 and aF/um")
    missing = sorted({layer.plane for layer in CLASSES} - set(rules.plane_order))
    if missing:
        raise WiringError(f"{where}: style {rules.style} has no planeorder for "
                          f"{', '.join(missing)}")
    return rules


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

@dataclass
class Geometry:
    regions: dict
    net: dict
    dbu: float


def load_cell(gds, cell):
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise WiringError(f"layout not found: {path}")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise WiringError(f"cell {cell} is not in {path}")
    return layout, top


def labels(layout, top, rules, net):
    """The cell's own labels named net, as (conductor, position)."""
    import klayout.db as db

    found = []
    for conductor, name in LABELLED.items():
        for suffix in ("", "TXT", "PIN"):
            spec = rules.gds.get(name + suffix)
            index = layout.find_layer(*spec) if spec else None
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == net:
                    found.append((conductor, shape.text_pos))
    return found


def trace(gds, cell, rules, net):
    """Layer class regions of the flattened cell, and their parts on the net.

    Only the cell's own labels are read, as in the extraction flow, because
    the subcells' labels name buses that the pad's overlay merges.
    """
    import klayout.db as db

    layout, top = load_cell(gds, cell)
    points = labels(layout, top, rules, net)
    if not points:
        raise WiringError(f"cell {cell} has no {net} label on a traced layer")
    top.flatten(-1, True)

    def flat(name):
        spec = rules.gds.get(name)
        index = layout.find_layer(*spec) if spec else None
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def deep(name):
        spec = rules.gds.get(name)
        index = layout.find_layer(*spec) if spec else None
        if index is None:
            return l2n.make_layer(f"{name}_absent")
        return l2n.make_layer(index, name)

    source = {name: deep(name) for name in CONDUCTOR_LAYERS + MARKER_LAYERS}

    # conductors, cut where Magic cuts them
    diffusion = source["DIFF"] + source["TAP"]
    poly_markers = source[POLY_MARKERS[0]]
    for name in POLY_MARKERS[1:]:
        poly_markers += source[name]
    active = diffusion - source["POLY"] - source["DIFFRES"]
    conductors = {
        "ndiff": active & source["NSDM"],
        "pdiff": active - source["NSDM"],
        "ntap": (source["TAP"] & source["NSDM"]) - source["POLY"],
        "poly": source["POLY"] - poly_markers,
    }
    for name, (drawn, markers) in ROUTING.items():
        conductors[name] = source[drawn] - source[markers[0]] - source[markers[1]]
    for name, region in conductors.items():
        l2n.register(region, name)
        l2n.connect(region)
    conductors["nwell"] = source["NWELL"]
    l2n.connect(source["NWELL"])

    # contacts and vias
    l2n.connect(source["CONT"])
    for lower in ("ndiff", "pdiff", "poly", "li"):
        l2n.connect(conductors[lower], source["CONT"])
    for lower, via, upper in VIAS:
        l2n.connect(source[via])
        l2n.connect(conductors[lower], source[via])
        l2n.connect(source[via], conductors[upper])
    l2n.connect(conductors["ntap"], conductors["ndiff"])
    l2n.connect(conductors["ntap"], source["NWELL"])
    l2n.extract_netlist()

    # the labelled net
    nets = {}
    for conductor, point in points:
        found = l2n.probe_net(conductors[conductor], point)
        if found is None:
            raise WiringError(f"{net} label at {point} touches no {conductor} shape of {cell}")
        nets[found.cluster_id] = found
    if len(nets) != 1:
        raise WiringError(f"the {net} labels of {cell} fall on {len(nets)} separate nets")
    found = next(iter(nets.values()))

    def on_net(name):
        shapes = l2n.shapes_of_net(found, conductors[name], True)
        return db.Region(list(shapes.each())).merged()

    # layer class regions
    poly_drawn = flat("POLY")
    diffusion_drawn = flat("DIFF") + flat("TAP")
    markers_drawn = db.Region()
    for name in POLY_MARKERS:
        markers_drawn += flat(name)
    regions = {
        "nwell":   flat("NWELL"),
        "diff":    diffusion_drawn - poly_drawn - flat("DIFFRES"),
        "gate":    (poly_drawn & diffusion_drawn) - markers_drawn,
        "poly":    poly_drawn - diffusion_drawn - markers_drawn,
        "polyres": poly_drawn & markers_drawn,
        "diffres": (diffusion_drawn & flat("DIFFRES")) - poly_drawn,
    }
    for name, (drawn, _) in ROUTING.items():
        regions[name] = flat(drawn)

    traced_poly = on_net("poly")
    parts = {
        "nwell": on_net("nwell"),
        "diff":  on_net("ndiff") + on_net("pdiff"),
        "gate":  traced_poly & regions["gate"],
        "poly":  traced_poly & regions["poly"],
    }
    for name in ROUTING:
        parts[name] = on_net(name)
    parts = {name: region.merged() for name, region in parts.items()}
    return Geometry(regions, parts, layout.dbu)


# -----------------------------------------------------------------------------
# Calculation
# -----------------------------------------------------------------------------

@dataclass
class Part:
    layer: str
    term: str
    partner: str
    amount: float
    unit: str
    coefficient: float
    value: float


@dataclass
class Result:
    cell: str
    net: str
    style: str
    parts: list
    skipped: float = 0.0

    @property
    def total(self):
        return sum(part.value for part in self.parts)

    def layer_terms(self):
        """Farads by layer and term, every term present for each layer."""
        table = {}
        for part in self.parts:
            row = table.setdefault(part.layer, dict.fromkeys(TERMS, 0.0))
            row[part.term] += part.value
        return table


def needs_overlap(upper, lower):
    return CLASS[upper].kind == "wiring" and CLASS[lower].kind in ("wiring", "device")


def combine(geometry, rules):
    """Overlap, substrate and perimeter parts of each layer of the net.

    Each point of a net shape couples to the nearest material below it and
    to the nearest above it, because Magic counts everything on the planes
    in between as a shield. Overlap with the net itself, or with material
    that has no rule, couples to nothing. Where nothing below shields it,
    or the shield has no rule, the area goes to substrate.
    """
    import klayout.db as db

    where = Path(rules.path).name
    area_scale = geometry.dbu ** 2
    planes = {}
    for layer in CLASSES:
        planes.setdefault(rules.plane_order[layer.plane], []).append(layer.name)

    def material(level):
        region = db.Region()
        for name in planes[level]:
            region += geometry.regions[name]
        return region

    def overlap(layer, partner, foreign, coefficient):
        area = foreign.area() * area_scale
        return Part(layer, "overlap", partner, area, "um2", coefficient,
                    area * coefficient * ATTOFARAD)

    parts = []
    for name, own in geometry.net.items():
        if own.is_empty():
            continue
        wiring = CLASS[name].kind == "wiring"
        level = rules.plane_order[CLASS[name].plane]
        if wiring:
            for table, label in ((rules.area, "area"), (rules.perimeter, "perimeter")):
                if name not in table:
                    raise WiringError(f"{where}: no default {label} capacitance for {name} "
                                      f"in style {rules.style}")

        # downwards
        remaining = own.dup()
        unshielded = 0
        for below in sorted((order for order in planes if order < level), reverse=True):
            for other in planes[below]:
                hit = remaining & geometry.regions[other]
                if hit.is_empty():
                    continue
                foreign = hit - geometry.net.get(other, db.Region())
                coefficient = rules.overlap.get((name, other))
                if coefficient is None:
                    if needs_overlap(name, other) and not foreign.is_empty():
                        raise WiringError(f"{where}: no overlap capacitance for {name} over "
                                          f"{other} in style {rules.style}")
                    unshielded += hit.area()
                elif wiring and not foreign.is_empty():
                    parts.append(overlap(name, f"{other} below", foreign, coefficient))
            remaining -= material(below)
        if wiring:
            area = (unshielded + remaining.area()) * area_scale
            parts.append(Part(name, "substrate", "substrate", area, "um2", rules.area[name],
                              area * rules.area[name] * ATTOFARAD))

        # upwards
        remaining = own.dup()
        for above in sorted(order for order in planes if order > level):
            for other in planes[above]:
                hit = remaining & geometry.regions[other]
                foreign = hit - geometry.net.get(other, db.Region())
                if foreign.is_empty():
                    continue
                coefficient = rules.overlap.get((other, name))
                if coefficient is None:
                    if needs_overlap(other, name):
                        raise WiringError(f"{where}: no overlap capacitance for {other} over "
                                          f"{name} in style {rules.style}")
                    continue
                parts.append(overlap(name, f"{other} above", foreign, coefficient))
            remaining -= material(above)

        # Edges against other material of the same layer (a resistor body)
        # are inside Magic's layer and carry no fringe, so they are left out.
        if wiring:
            edges = own.edges() - (geometry.regions[name] - own).edges()
            length = edges.length() * geometry.dbu
            parts.append(Part(name, "perimeter", "substrate", length, "um",
                              rules.perimeter[name],
                              length * rules.perimeter[name] * ATTOFARAD))
    if not parts:
        raise WiringError("the net has no shapes on a layer with capacitance rules")
    return parts


# -----------------------------------------------------------------------------
# Sidewall and fringe
# -----------------------------------------------------------------------------

# Rotation that turns an edge of a clockwise outline, by its direction,
# so that the outside of the edge faces +y
TURNS = {(1, 0): 0, (0, -1): 1, (-1, 0): 2, (0, 1): 3}


def spread(slope, distance):
    """Part of an edge's fringe that ends within the distance of the edge."""
    return 2 / math.pi * math.atan(slope * distance)


def spread_integral(slope, distance):
    if slope == 0:
        return 0.0
    reach = slope * distance
    return 2 / math.pi * (distance * math.atan(reach) - math.log1p(reach * reach) / (2 * slope))


def weighted_length(region, slope, dbu):
    """Edge length times the part of its fringe that ends in the region, um.

    The region is in edge coordinates, x along the edge and y away from it,
    and the area integral is taken round the outline (Green's theorem).
    """
    total = 0.0
    for edge in region.edges().each():
        x0, y0 = edge.p1.x * dbu, edge.p1.y * dbu
        x1, y1 = edge.p2.x * dbu, edge.p2.y * dbu
        if y0 == y1:
            total += spread(slope, y0) * (x1 - x0)
        elif x0 != x1:
            total += (x1 - x0) / (y1 - y0) * (spread_integral(slope, y1)
                                              - spread_integral(slope, y0))
    return total


class Lookup:
    """Polygons of labelled regions, found by the boxes they reach into."""

    def __init__(self, regions):
        import numpy

        self.polygons = []
        self.labels = []
        for label, region in regions.items():
            for polygon in region.each():
                self.polygons.append(polygon)
                self.labels.append(label)
        corners = [(box.left, box.bottom, box.right, box.top)
                   for box in (polygon.bbox() for polygon in self.polygons)]
        self.corners = numpy.array(corners, dtype=numpy.int64).reshape(-1, 4)

    def hits(self, box):
        corners = self.corners
        return ((corners[:, 0] < box.right) & (corners[:, 2] > box.left)
                & (corners[:, 1] < box.top) & (corners[:, 3] > box.bottom))

    def touches(self, box):
        return bool(self.hits(box).any())

    def within(self, box):
        import klayout.db as db
        import numpy

        if not self.polygons:
            return db.Region()
        return db.Region([self.polygons[index] for index in numpy.flatnonzero(self.hits(box))])

    def within_by_label(self, box):
        import klayout.db as db
        import numpy

        found = {}
        for index in numpy.flatnonzero(self.hits(box)) if self.polygons else ():
            found.setdefault(self.labels[index], []).append(self.polygons[index])
        return {label: db.Region(polygons) for label, polygons in found.items()}


@dataclass
class Surroundings:
    rules: Rules
    dbu: float
    halo: int
    levels: dict
    planes: dict
    own: dict
    foreign: dict
    targets: dict
    slopes: dict = field(default_factory=dict)

    def slope(self, name, other):
        if (name, other) not in self.slopes:
            self.slopes[(name, other)] = fringe_slope(self.rules, name, other)
        return self.slopes[(name, other)]


def surroundings(geometry, rules):
    """Shapes near the net by layer class and owner, and by plane."""
    import klayout.db as db

    where = Path(rules.path).name
    if rules.halo is None or rules.halo <= 0:
        raise WiringError(f"{where}: style {rules.style} has no sidehalo, which sets the reach "
                          "of the sidewall and fringe rules")
    halo = round(rules.halo / geometry.dbu)
    net = db.Region()
    for region in geometry.net.values():
        net += region
    zone = net.merged().sized(2 * halo + 1)
    levels = {}
    for layer in CLASSES:
        levels.setdefault(rules.plane_order[layer.plane], []).append(layer.name)
    own = {}
    foreign = {}
    planes = {}
    for level, names in levels.items():
        material = db.Region()
        for name in names:
            mine = geometry.net.get(name, db.Region()) & zone
            theirs = (geometry.regions[name] & zone) - mine
            own[name] = Lookup({name: mine})
            foreign[name] = Lookup({name: theirs})
            material += mine + theirs
        planes[level] = Lookup({level: material.merged()})

    # the net's material that each layer's edges have a fringe rule onto
    targets = {}
    for layer in CLASSES:
        level = rules.plane_order[layer.plane]
        targets[layer.name] = Lookup({other: region for other, region in geometry.net.items()
                                   if (layer.name, other) in rules.sideoverlap
                                   and rules.plane_order[CLASS[other].plane] != level})
    return Surroundings(rules, geometry.dbu, halo, levels, planes, own, foreign, targets)


def fringe_slope(rules, name, other):
    """Spread slope of the fringe between two layers, 1/um."""
    where = Path(rules.path).name
    upper, lower = sorted((name, other), key=lambda layer: rules.plane_order[CLASS[layer].plane],
                          reverse=True)
    coefficient = rules.overlap.get((upper, lower))
    if coefficient is None:
        raise WiringError(f"{where}: no overlap capacitance for {upper} over {lower} in style "
                          f"{rules.style}, which sets the spread of their fringe")
    return FRINGE_SPREAD * coefficient


def needs_fringe(edge, target):
    return CLASS[edge].kind == "wiring" and CLASS[target].kind in ("wiring", "device")


# Blocker count up to which plain Python beats numpy
SMALL = 12


def nearest(blockers, length, halo):
    """Runs of an edge by the nearest blocker in front of them.

    Each blocker is (start, end, distance, owner) in edge coordinates. A run
    is [start, end, distance, owner], with the halo and no owner where no
    blocker stands in front.
    """
    import numpy

    if len(blockers) <= SMALL:
        cuts = sorted({0, length} | {x for blocker in blockers for x in blocker[:2]
                                     if 0 < x < length})
        runs = []
        for start, end in zip(cuts, cuts[1:]):
            middle = start + end
            gap, owner = min(((blocker[2], blocker[3]) for blocker in blockers
                              if 2 * blocker[0] < middle < 2 * blocker[1]), default=(halo, 0))
            owner = None if gap >= halo else bool(owner)
            if runs and runs[-1][1] == start and runs[-1][2] == gap and runs[-1][3] is owner:
                runs[-1][1] = end
            else:
                runs.append([start, end, gap, owner])
        return runs
    table = numpy.array(blockers, dtype=numpy.int64)
    cuts = numpy.unique(numpy.clip(numpy.concatenate(([0, length], table[:, 0], table[:, 1])),
                                   0, length))
    middles = (cuts[:-1] + cuts[1:])[:, None]
    ahead = (2 * table[None, :, 0] < middles) & (middles < 2 * table[None, :, 1])
    distance = numpy.where(ahead, table[None, :, 2], halo)
    # another net's shape wins a tie with the net's own
    choice = numpy.argmin(2 * distance + table[None, :, 3], axis=1)
    rows = numpy.arange(len(choice))
    runs = []
    for start, end, gap, owner in zip(cuts[:-1].tolist(), cuts[1:].tolist(),
                                      distance[rows, choice].tolist(),
                                      table[choice, 3].tolist()):
        owner = None if gap >= halo else bool(owner)
        if runs and runs[-1][1] == start and runs[-1][2] == gap and runs[-1][3] is owner:
            runs[-1][1] = end
        else:
            runs.append([start, end, gap, owner])
    return runs


def outside_box(edge, halo):
    """Halo strip on the outside of an edge, in layout coordinates."""
    import klayout.db as db

    (x1, y1), (x2, y2) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
    if y1 == y2:
        return db.Box(x1, y1, x2, y1 + halo) if x2 > x1 else db.Box(x2, y1 - halo, x1, y1)
    return db.Box(x1 - halo, y1, x1, y2) if y2 > y1 else db.Box(x1, y2, x1 + halo, y1)


def edge_frame(edge, halo):
    """Transformation into edge coordinates, and the halo strip there."""
    import klayout.db as db

    direction = edge.d()
    turn = db.Trans(TURNS[((direction.x > 0) - (direction.x < 0),
                           (direction.y > 0) - (direction.y < 0))], False, 0, 0)
    start, end = turn * edge.p1, turn * edge.p2
    to_local = db.Trans(-min(start.x, end.x), -start.y) * turn
    return to_local, db.Box(0, 0, abs(end.x - start.x), halo)


class Frame:
    """One edge in its own coordinates, x along it and y away from its outside."""

    def __init__(self, edge, context):
        self.to_local, strip = edge_frame(edge, context.halo)
        self.length = strip.width()
        self.to_layout = self.to_local.inverted()
        self.narrow(strip)

    def narrow(self, strip):
        import klayout.db as db

        self.clip = db.Region(strip)
        self.outside = self.to_layout * strip

    def nearby(self, lookup, box=None):
        """Shapes of a lookup in edge coordinates, near the strip or a box in it."""
        around = self.outside if box is None else self.to_layout * box
        return lookup.within(around).transformed(self.to_local)

    def open_area(self, name, context):
        """Runs of the edge by their nearest same-layer shape, and the area before them.

        A run is [start, end, distance, owner] in database units, owner True
        for the net, False for another net and None where nothing of the
        layer is within the halo.
        """
        import klayout.db as db

        blockers = []
        for owner, lookup in ((1, context.own[name]), (0, context.foreign[name])):
            for polygon in (self.nearby(lookup) & self.clip).each():
                for piece in polygon.decompose_trapezoids(0):
                    box = piece.bbox()
                    if box.width() > 0 and box.bottom < context.halo:
                        blockers.append((box.left, box.right, box.bottom, owner))
        runs = nearest(blockers, self.length, context.halo)
        area = db.Region()
        for left, right, distance, _ in runs:
            if distance > 0:
                area.insert(db.Box(left, 0, right, distance))
        return runs, area.merged()


def planes_out(rules, context, name):
    """Plane orders below the layer's plane, nearest first, and those above."""
    level = rules.plane_order[CLASS[name].plane]
    return (sorted((order for order in context.levels if order < level), reverse=True),
            sorted(order for order in context.levels if order > level))


def view(edge, name, context):
    """What one edge of the net sees on its outside within the halo.

    Returns the runs of the edge by their nearest shape of the same layer
    in um, and for each class and owner on other planes the length that its
    unshielded part holds, weighted at the pair's spread and at the edge's
    substrate spread. Material on the planes in between shields, nearest
    plane first, and the nearest shape of the same layer cuts the view off
    behind it.
    """
    import klayout.db as db

    rules = context.rules
    frame = Frame(edge, context)
    runs, area = frame.open_area(name, context)
    dbu = context.dbu
    level = rules.plane_order[CLASS[name].plane]
    substrate_slope = FRINGE_SPREAD * rules.area.get(name, 0.0)
    seen = {}
    for stack in planes_out(rules, context, name):
        covered = db.Region()
        for order in stack:
            open_area = area - covered
            if open_area.is_empty():
                break
            material = frame.nearby(context.planes[order]) & open_area
            if material.is_empty():
                continue
            for other in context.levels[order]:
                coefficient = rules.sideoverlap.get((name, other))
                if coefficient is None and not needs_fringe(name, other):
                    continue
                for owner, lookup in ((True, context.own[other]), (False, context.foreign[other])):
                    visible = frame.nearby(lookup) & material
                    if visible.is_empty():
                        continue
                    if coefficient is None:
                        raise WiringError(f"{Path(rules.path).name}: no sideoverlap capacitance "
                                          f"for {name} edges to {other} in style {rules.style}")
                    pair = weighted_length(visible, context.slope(name, other), dbu)
                    substrate = (weighted_length(visible, substrate_slope, dbu)
                                 if order < level else 0.0)
                    total = seen.setdefault((other, owner), [0.0, 0.0])
                    total[0] += pair
                    total[1] += substrate
            covered += material
    runs = [(left * dbu, right * dbu, None if owner is None else distance * dbu, owner)
            for left, right, distance, owner in runs]
    return runs, seen


def view_of_net(edge, name, context):
    """Weighted length of the net's material that one edge of another net sees.

    The same view as for the net's own edges, kept to the part of the strip
    where the net's material lies, because most such edges see little or
    none of it.
    """
    import klayout.db as db

    rules = context.rules
    frame = Frame(edge, context)
    targets = {}
    for other, region in context.targets[name].within_by_label(frame.outside).items():
        part = region.transformed(frame.to_local) & frame.clip
        if not part.is_empty():
            targets[other] = part
    if not targets:
        return {}
    span = db.Region()
    for part in targets.values():
        span += part
    bounds = span.bbox()
    frame.narrow(db.Box(bounds.left, 0, bounds.right, context.halo))
    _, area = frame.open_area(name, context)
    targets = {other: part & area for other, part in targets.items()}
    targets = {other: part for other, part in targets.items() if not part.is_empty()}

    seen = {}
    for stack in planes_out(rules, context, name):
        pending = {other: part for other, part in targets.items()
                   if rules.plane_order[CLASS[other].plane] in stack}
        covered = db.Region()
        for order in stack:
            for other in context.levels[order]:
                if other in pending:
                    visible = pending.pop(other) - covered
                    if not visible.is_empty():
                        seen[other] = weighted_length(visible, context.slope(name, other),
                                                      context.dbu)
            if not pending:
                break
            focus = db.Region()
            for part in pending.values():
                focus += part
            focus -= covered
            if focus.is_empty():
                break
            covered += frame.nearby(context.planes[order], focus.bbox()) & focus
    return seen


def side(rules, name, other):
    below = rules.plane_order[CLASS[other].plane] < rules.plane_order[CLASS[name].plane]
    return "below" if below else "above"


def manhattan(edge):
    return edge.dx() == 0 or edge.dy() == 0


def edge_parts(geometry, rules):
    """Sidewall, fringe and perimeter shadow parts of each layer of the net.

    The net's own edges couple sideways to the nearest shape of another net
    on the same layer and fringe onto other nets' material on other planes.
    Other nets' edges fringe onto the net's material in the same way. Where
    a same-layer shape or material below takes the fringe of one of the
    net's edges, that part of its perimeter capacitance to substrate is
    taken off again.
    """
    import klayout.db as db

    where = Path(rules.path).name
    context = surroundings(geometry, rules)
    totals = {}
    skipped = 0.0

    def add(layer, term, partner, amount, unit, coefficient):
        key = (layer, term, partner, unit, coefficient)
        totals[key] = totals.get(key, 0.0) + amount

    # the net's own edges
    for name, own in geometry.net.items():
        if own.is_empty() or CLASS[name].kind != "wiring":
            continue
        if name not in rules.sidewall:
            raise WiringError(f"{where}: no default sidewall capacitance for {name} in style "
                              f"{rules.style}")
        coupling, offset = rules.sidewall[name]
        perimeter = rules.perimeter[name]
        substrate_slope = FRINGE_SPREAD * rules.area[name]
        edges = own.edges() - (geometry.regions[name] - own).edges()
        for edge in edges.each():
            if not manhattan(edge):
                skipped += edge.length() * geometry.dbu
                continue
            runs, seen = view(edge, name, context)
            for left, right, distance, owner in runs:
                if owner is None:
                    continue
                span = right - left
                if owner is False:
                    add(name, "sidewall", f"{name} beside", span / (distance + offset), "um/um",
                        coupling)
                add(name, "perimeter", f"{name} beside",
                    -span * (1 - spread(substrate_slope, distance)), "um", perimeter)
            for (other, owned), (pair, substrate) in seen.items():
                if not owned:
                    add(name, "fringe", f"{other} {side(rules, name, other)}", pair, "um",
                        rules.sideoverlap[(name, other)])
                if substrate:
                    add(name, "perimeter", f"{other} {side(rules, name, other)}", -substrate,
                        "um", perimeter)

    # other nets' edges onto the net
    for layer in CLASSES:
        name = layer.name
        targets = [other for other, region in geometry.net.items()
                   if not region.is_empty() and (name, other) in rules.sideoverlap]
        if layer.kind != "wiring" or not targets:
            continue
        reach = db.Region()
        for other in targets:
            reach += geometry.net[other]
        reach.merge()
        own = geometry.net.get(name, db.Region())
        edges = (geometry.regions[name].edges() - own.edges()).interacting(
            reach.sized(context.halo))

        # only edges whose halo strip reaches into the net's material
        pieces = Lookup({name: reach.decompose_trapezoids_to_region(0)})
        reached = []
        for edge in edges.each():
            if manhattan(edge) and pieces.touches(outside_box(edge, context.halo)):
                reached.append(edge)
        for edge in reached:
            for other, pair in view_of_net(edge, name, context).items():
                add(other, "fringe", f"{name} edges {side(rules, other, name)}", pair, "um",
                    rules.sideoverlap[(name, other)])

    parts = []
    for (layer, term, partner, unit, coefficient), amount in totals.items():
        parts.append(Part(layer, term, partner, amount, unit, coefficient,
                          amount * coefficient * ATTOFARAD))
    return parts, skipped


def calculate(gds=None, cell=CELL, net="PAD", tech=None, style=None):
    """Wiring capacitance of the net from the layout and the kit's rules."""
    rules = read_rules(tech, style)
    geometry = trace(gds or kit_file(KIT_GDS), cell, rules, net)
    parts = combine(geometry, rules)
    edges, skipped = edge_parts(geometry, rules)
    return Result(cell, net, rules.style, parts + edges, skipped)


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------

def extracted_total(netlist_text, net="PAD", cell=CELL):
    """Sum of the cell's capacitors with the net on one side, F."""
    total = 0.0
    count = 0
    inside = False
    seen = False
    for _, _, line in logical_lines(netlist_text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = seen = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            raise WiringError(f"unparsed capacitor line: {line}")
        if net not in words[1:3] or words[1] == words[2]:
            continue
        try:
            total += capacitance(words[3])
        except ExtractionError as error:
            raise WiringError(f"{error} in: {line}") from None
        count += 1
    if not seen:
        raise WiringError(f"no .subckt {cell} in the netlist")
    if count == 0:
        raise WiringError(f"no capacitor of {cell} has {net} on one side, so its wiring is lost")
    return total


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def check(extracted, calculated):
    """Extracted over calculated wiring capacitance, within WIRING_RATIO either way."""
    if not (extracted > 0 and calculated > 0):
        raise WiringError(f"PAD wiring capacitance extracted {extracted} F or calculated "
                          f"{calculated} F is not positive")
    ratio = extracted / calculated
    if max(ratio, 1 / ratio) > WIRING_RATIO:
        raise WiringError(
            f"PAD wiring capacitance extracted {extracted * 1e12:.4f} pF is {ratio:.3f} times "
            f"the layout calculation {calculated * 1e12:.4f} pF (limit {WIRING_RATIO} either way)")
    return ratio


def report(result, extracted=None):
    femto = 1e15
    rows = result.layer_terms()
    rows["total"] = {term: sum(row[term] for row in rows.values()) for term in TERMS}
    lines = [f"{result.net} wiring of {result.cell}, extract style {result.style} (fF)",
             f"{'layer':8}" + "".join(f" {term:>10}" for term in TERMS) + f" {'total':>10}"]
    for layer, row in rows.items():
        lines.append(f"{layer:8}" + "".join(f" {row[term] * femto:10.2f}" for term in TERMS)
                     + f" {sum(row.values()) * femto:10.2f}")
    shadow = sum(part.value for part in result.parts if part.term == "perimeter" and part.value < 0)
    lines.append(f"perimeter column net of {-shadow * femto:.2f} fF taken off where the fringe "
                 "ends on other shapes")
    lines.append(f"non-Manhattan edges left out of the sidewall and fringe terms: "
                 f"{result.skipped:.1f} um")
    if extracted is not None:
        lines.append(f"extracted {extracted * femto:.2f} fF, "
                     f"ratio {extracted / result.total:.3f} (limit {WIRING_RATIO} either way)")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        result = calculate()
        extracted = extracted_total(Path(argv[0]).read_text()) if argv else None
        print(report(result, extracted))
        if extracted is not None:
            check(extracted, result.total)
    except (ExtractionError, OSError) as error:
        raise SystemExit(f"wiring: {error}")


if __name__ == "__main__":
    main()
