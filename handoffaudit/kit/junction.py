# =============================================================================
# junction.py   PAD junction zeroing and the hand calculation
# =============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from handoffaudit.kit import corners as kit_corners
from handoffaudit.kit.netlist import CELL, logical_lines

PAD_NET = "PAD"
GEOMETRY = ("ad", "as", "pd", "ps")

# Held nets of the pad state and their corner field (None for ground)
HELD_NETS = {
    "VCCD": "vccd", "VCCHIB": "vcchib", "VDDIO": "vddio", "VDDIO_Q": "vddio_q",
    "VDDA": "vdda", "VSWITCH": "vswitch",
    "VSSD": None, "VSSA": None, "VSSIO": None, "VSSIO_Q": None,
}

# Junction rules read from the BSIM4 code for level 54 with tempMod 0
LEVEL = 54
TEMP_MODES = (0,)
BIN_TOLERANCE = 1e-9


class JunctionError(Exception):
    pass


# -----------------------------------------------------------------------------
# Netlist devices
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict
    line: int

    @property
    def multiplier(self):
        return self.parameters.get("m", 1.0)

    def terminals(self, net):
        """Drain and source sides of the device on the net."""
        found = []
        if self.drain.upper() == net.upper():
            found.append("drain")
        if self.source.upper() == net.upper():
            found.append("source")
        return found


def instance_parameters(words, where):
    values = {}
    for word in words:
        if "=" not in word:
            continue
        key, text = word.split("=", 1)
        try:
            values[key.lower()] = float(text)
        except ValueError:
            raise JunctionError(f"{where}: {key} = {text!r} is not a number") from None
    return values


def mos_devices(text, cell=CELL):
    """MOS instances of the cell, with their nets and numeric parameters."""
    devices = []
    inside = False
    found_cell = False
    for first, _, line in logical_lines(text.splitlines()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found_cell = found_cell or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1] if nodes else ""
        if "fet" not in model:
            continue
        where = f"line {first + 1} ({words[0]})"
        if len(nodes) != 5:
            raise JunctionError(f"{where}: a MOS instance needs four nets and a model")
        drain, gate, source, bulk = nodes[:4]
        devices.append(Device(words[0], drain, gate, source, bulk, model,
                              instance_parameters(words[1:], where), first + 1))
    if not found_cell:
        raise JunctionError(f"no .subckt {cell} in the netlist")
    return devices


def pad_devices(devices, net=PAD_NET):
    found = [device for device in devices if device.terminals(net)]
    if not found:
        raise JunctionError(f"no MOS drain or source on {net}")
    return found


def scale_junctions(text, factor, net=PAD_NET, cell=CELL):
    """Copy of the netlist with ad, as, pd and ps of every device on the net scaled.

    A factor of zero gives the zeroed copy. The other lines keep their bytes.
    """
    lines = text.splitlines()
    devices = {device.line: device for device in pad_devices(mos_devices(text, cell), net)}
    out = []
    for first, last, line in logical_lines(lines):
        device = devices.get(first + 1)
        if device is None:
            out.extend(lines[first:last + 1])
            continue
        missing = [key for key in GEOMETRY if key not in device.parameters]
        if missing:
            raise JunctionError(f"line {first + 1} ({device.name}): no {', '.join(missing)} "
                                f"on a device on {net}")
        words = []
        for word in line.split():
            key = word.split("=", 1)[0].lower() if "=" in word else None
            if key in GEOMETRY:
                value = device.parameters[key] * factor
                word = f"{word.split('=', 1)[0]}={0 if value == 0 else f'{value:.6g}'}"
            words.append(word)
        out.append(" ".join(words))
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


# -----------------------------------------------------------------------------
# Kit model library
# -----------------------------------------------------------------------------

@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict                                   # name to expression
    elements: list = field(default_factory=list)     # (text, where)
    models: dict = field(default_factory=dict)       # name to ModelCard


@dataclass(frozen=True)
class ModelCard:
    name: str
    kind: str
    values: dict                                     # name to expression
    where: str


@dataclass
class Library:
    path: Path
    section: str
    scale: float
    params: dict            # name to [(expression, where)]
    subckts: dict           # name to Subckt
    models: dict            # name to ModelCard, outside every subckt

    def parameter(self, name):
        definitions = self.params.get(name.lower())
        if not definitions:
            raise JunctionError(f"{self.path} [{self.section}]: no .param {name}")
        texts = {" ".join(expression.split()) for expression, _ in definitions}
        if len(texts) > 1:
            places = ", ".join(where for _, where in definitions)
            raise JunctionError(f"{self.path} [{self.section}]: .param {name} is defined "
                                f"{len(definitions)} times, differently ({places})")
        return definitions[-1]


ASSIGNMENT = re.compile(r"(?:(?<=\s)|^)([A-Za-z_][\w]*)\s*=(?!=)\s*")
INLINE_COMMENT = re.compile(r"\s[;$].*$")


def assignments(text):
    """Name to expression text of 'a = 1 b = {x * 2}'."""
    matches = list(ASSIGNMENT.finditer(text))
    values = {}
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        values[match.group(1).lower()] = text[match.end():end].strip()
    return values, (text[:matches[0].start()] if matches else text)


def kit_statements(path):
    """Statements of a kit file: continuations joined, comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"kit file not found: {path}")
    statements = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise JunctionError(f"{path}: line {number}: continuation without a statement")
            text, where = statements[-1]
            statements[-1] = (f"{text} {line[1:].strip()}", where)
            continue
        statements.append((line, f"{path.name}:{number}"))
    return statements


def section_statements(path, section):
    statements = []
    inside = False
    for text, where in kit_statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
            continue
        if keyword == ".endl":
            if inside:
                return statements
            continue
        if inside:
            statements.append((text, where))
    raise JunctionError(f"{path}: no .lib section {section}")


def read_library(path, section):
    """Parameters, subckts and model cards that a .lib section of the kit pulls in."""
    path = Path(path)
    library = Library(path, section, 0.0, {}, {}, {})
    scales = set()
    open_subckt = None

    def visit(statements, folder, level):
        nonlocal open_subckt
        if level > 20:
            raise JunctionError(f"{path}: includes nest more than 20 deep")
        for text, where in statements:
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".include":
                target = folder / words[1].strip("\"'")
                visit(kit_statements(target), target.parent, level + 1)
            elif keyword == ".lib" and len(words) == 3:
                target = folder / words[1].strip("\"'")
                visit(section_statements(target, words[2]), target.parent, level + 1)
            elif keyword == ".subckt":
                if open_subckt is not None:
                    raise JunctionError(f"{where}: .subckt inside {open_subckt.name}")
                values, head = assignments(text)
                names = head.split()
                open_subckt = Subckt(names[1].lower(), [word.lower() for word in names[2:]],
                                     values)
            elif keyword == ".ends":
                if open_subckt is None:
                    raise JunctionError(f"{where}: .ends without .subckt")
                library.subckts[open_subckt.name] = open_subckt
                open_subckt = None
            elif keyword == ".param":
                values, _ = assignments(text[len(words[0]):])
                if not values:
                    raise JunctionError(f"{where}: unparsed .param: {text[:60]}")
                for name, expression in values.items():
                    if open_subckt is not None:
                        open_subckt.defaults[name] = expression
                    else:
                        library.params.setdefault(name, []).append((expression, where))
            elif keyword == ".model":
                body = text.split(None, 3)
                if len(body) < 3:
                    raise JunctionError(f"{where}: unparsed .model: {text[:60]}")
                rest = body[3] if len(body) > 3 else ""
                rest = rest.strip()
                if rest.startswith("(") and rest.endswith(")"):
                    rest = rest[1:-1]
                values, _ = assignments(rest)
                card = ModelCard(body[1].lower(), body[2].lower(), values, where)
                owner = open_subckt.models if open_subckt is not None else library.models
                owner[card.name] = card
            elif keyword.startswith(".option"):
                for key, value in assignments(text)[0].items():
                    if key == "scale":
                        scales.add(number(value, where))
            elif open_subckt is not None and not keyword.startswith("."):
                open_subckt.elements.append((text, where))

    visit(section_statements(path, section), path.parent, 0)
    if open_subckt is not None:
        raise JunctionError(f"{path}: subckt {open_subckt.name} has no .ends")
    if len(scales) > 1:
        raise JunctionError(f"{path} [{section}]: scale is set to {sorted(scales)}")
    library.scale = scales.pop() if scales else 1.0
    return library


def corner_library(corner, kit=None):
    path, section = kit_corners.model_library(corner, kit)
    return read_library(path, section)


# -----------------------------------------------------------------------------
# Expressions
# -----------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}

TOKEN = re.compile(r"""\s*(?:
    (?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?P<suffix>[A-Za-z]*)
  | (?P<name>[A-Za-z_]\w*)
  | (?P<operator>\*\*|[-+*/^(),])
)""", re.X)


def mean(average, *_):
    return average


# gauss and agauss give their mean: the kit multiplies every one by a
# Monte Carlo switch that the corner sections set to zero.
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
             "abs": abs, "pow": math.pow, "pwr": math.pow, "min": min, "max": max,
             "gauss": mean, "agauss": mean}


def number(text, where=""):
    def unknown(name):
        raise JunctionError(f"{where}: {text!r} names {name} where a number belongs")
    return evaluate(text, unknown)


def tokenize(text):
    text = re.sub(r"'([^']*)'", r"(\1)", text).replace("{", "(").replace("}", ")")
    tokens = []
    position = 0
    while position < len(text):
        if not text[position:].strip():
            break
        match = TOKEN.match(text, position)
        if not match:
            raise JunctionError(f"cannot read {text[position:position + 20]!r} in {text!r}")
        if match.group("number") is not None:
            value = float(match.group("number"))
            suffix = match.group("suffix").lower()
            if suffix.startswith("meg"):
                value *= 1e6
            elif suffix.startswith("mil"):
                value *= 25.4e-6
            elif suffix:
                value *= SUFFIXES.get(suffix[0], 1.0)
            tokens.append(("number", value))
        elif match.group("name") is not None:
            tokens.append(("name", match.group("name").lower()))
        else:
            tokens.append(("operator", match.group("operator")))
        position = match.end()
    return tokens


def evaluate(text, lookup):
    """Value of a SPICE expression; names come from lookup(name)."""
    tokens = tokenize(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take(expected=None):
        nonlocal position
        token = peek()
        if token[0] is None or (expected is not None and token != ("operator", expected)):
            raise JunctionError(f"expression {text!r}: expected {expected or 'more'}")
        position += 1
        return token

    def addition():
        value = product()
        while peek() in (("operator", "+"), ("operator", "-")):
            sign = take()[1]
            value = value + product() if sign == "+" else value - product()
        return value

    def product():
        value = unary()
        while peek() in (("operator", "*"), ("operator", "/")):
            operator = take()[1]
            right = unary()
            if operator == "/" and right == 0:
                raise JunctionError(f"expression {text!r}: division by zero")
            value = value * right if operator == "*" else value / right
        return value

    def unary():
        if peek() in (("operator", "-"), ("operator", "+")):
            sign = take()[1]
            return -unary() if sign == "-" else unary()
        return power()

    def power():
        value = primary()
        if peek() in (("operator", "**"), ("operator", "^")):
            take()
            return value ** unary()
        return value

    def primary():
        kind, value = take()
        if kind == "number":
            return value
        if kind == "name":
            if peek() == ("operator", "("):
                if value not in FUNCTIONS:
                    raise JunctionError(f"expression {text!r}: unknown function {value}")
                take("(")
                arguments = [addition()]
                while peek() == ("operator", ","):
                    take()
                    arguments.append(addition())
                take(")")
                return float(FUNCTIONS[value](*arguments))
            return float(lookup(value))
        if (kind, value) == ("operator", "("):
            inner = addition()
            take(")")
            return inner
        raise JunctionError(f"expression {text!r}: unexpected {value!r}")

    if not tokens:
        raise JunctionError("empty expression")
    result = addition()
    if position != len(tokens):
        raise JunctionError(f"expression {text!r}: unread {tokens[position][1]!r}")
    return result


class Scope:
    """Names of one device: instance values, subckt defaults, then the kit's .param."""

    def __init__(self, library, defaults=None, overrides=None):
        self.library = library
        self.defaults = defaults or {}
        self.overrides = overrides or {}
        self.cache = {}
        self.busy = set()

    def value(self, name):
        name = name.lower()
        if name in self.overrides:
            return self.overrides[name]
        if name in self.cache:
            return self.cache[name]
        if name in self.busy:
            raise JunctionError(f"parameter {name} depends on itself")
        self.busy.add(name)
        try:
            if name in self.defaults:
                result = evaluate(self.defaults[name], self.value)
            else:
                expression, where = self.library.parameter(name)
                try:
                    result = evaluate(expression, self.global_value)
                except JunctionError as error:
                    raise JunctionError(f"{where}: {name}: {error}") from None
        finally:
            self.busy.discard(name)
        self.cache[name] = result
        return result

    def global_value(self, name):
        if name.lower() in self.defaults or name.lower() in self.overrides:
            return Scope(self.library).value(name)
        return self.value(name)


# -----------------------------------------------------------------------------
# Junction parameters of a device
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Side:
    """Zero-bias capacitance per area and per length, at the corner temperature."""
    area_capacitance: float          # F/m2
    area_potential: float            # V
    area_grading: float
    sidewall_capacitance: float      # F/m
    sidewall_potential: float        # V
    sidewall_grading: float


@dataclass(frozen=True)
class DeviceJunctions:
    kind: str                        # nmos or pmos
    bins: tuple
    drain: Side
    source: Side
    weff_cj: float                   # m
    fingers: float
    perimeter_mode: int
    scale: float
    length: float                    # m
    width: float                     # m
    geometry: dict                   # ad, as, pd, ps in netlist units
    multiplier: float


REQUIRED = ("level", "lmin", "lmax", "wmin", "wmax", "cjs", "mjs", "pbs", "cjsws", "mjsws",
            "pbsws", "tcj", "tcjsw", "tpb", "tpbsw", "tnom", "permod", "tempmod", "xw", "xl",
            "wlc", "wwc", "wwlc", "wln", "wwn")

# drain parameter to the source parameter it defaults to
DRAIN_DEFAULTS = {"cjd": "cjs", "mjd": "mjs", "pbd": "pbs", "cjswd": "cjsws",
                  "mjswd": "mjsws", "pbswd": "pbsws"}


def card_values(card, scope):
    missing = [key for key in REQUIRED if key not in card.values]
    if missing:
        raise JunctionError(f"{card.where}: model {card.name} gives no {', '.join(missing)}")
    keys = set(REQUIRED) | set(DRAIN_DEFAULTS) | {"dwc", "dwj", "wint"}
    values = {}
    for key in keys:
        if key in card.values:
            try:
                values[key] = evaluate(card.values[key], scope.value)
            except JunctionError as error:
                raise JunctionError(f"{card.where}: {card.name} {key}: {error}") from None
    for drain, source in DRAIN_DEFAULTS.items():
        values.setdefault(drain, values[source])
    if "dwj" not in values:
        if "dwc" not in values and "wint" not in values:
            raise JunctionError(f"{card.where}: model {card.name} gives no dwj, dwc or wint")
        values["dwj"] = values.get("dwc", values.get("wint"))
    return values


def temperature_side(values, prefix, temperature):
    """One side's junction parameters at the temperature, by the BSIM4 rules.

    The given potentials are raised to 0.1 V, the capacitances scale by
    1 + tc * dT (zero below -1), and the potentials drop by tp * dT to no
    less than 0.01 V.
    """
    delta = temperature - values["tnom"]
    area_key, sidewall_key = ("cjs", "cjsws") if prefix == "s" else ("cjd", "cjswd")
    area_potential_key, sidewall_potential_key = ("pbs", "pbsws") if prefix == "s" \
        else ("pbd", "pbswd")
    grading_keys = ("mjs", "mjsws") if prefix == "s" else ("mjd", "mjswd")

    def capacitance(base, coefficient):
        factor = coefficient * delta
        return base * (1.0 + factor) if factor >= -1.0 else 0.0

    def potential(base, coefficient):
        return max(max(base, 0.1) - coefficient * delta, 0.01)

    return Side(
        area_capacitance=capacitance(values[area_key], values["tcj"]),
        area_potential=potential(values[area_potential_key], values["tpb"]),
        area_grading=values[grading_keys[0]],
        sidewall_capacitance=capacitance(max(values[sidewall_key], 0.0), values["tcjsw"]),
        sidewall_potential=potential(values[sidewall_potential_key], values["tpbsw"]),
        sidewall_grading=values[grading_keys[1]])


def wrapper_instance(subckt):
    elements = [(text, where) for text, where in subckt.elements if text[:1].lower() == "m"]
    if len(elements) != 1:
        raise JunctionError(f"subckt {subckt.name} holds {len(elements)} MOS elements, "
                            "expected one")
    text, where = elements[0]
    values, head = assignments(text)
    words = head.split()
    if len(words) != 6:
        raise JunctionError(f"{where}: unparsed MOS element {text[:60]}")
    nodes = [word.lower() for word in words[1:5]]
    for node in nodes:
        if node not in subckt.ports:
            raise JunctionError(f"{where}: terminal {node} is not a port of {subckt.name}")
    return nodes, words[5].lower(), values, where


def device_junctions(device, library, temperature):
    """Model bin, geometry and junction parameters of one netlist device."""
    subckt = library.subckts.get(device.model.lower())
    if subckt is None:
        raise JunctionError(f"{device.name}: the kit has no subckt {device.model}")
    if "m" in subckt.ports or "m" in subckt.defaults:
        raise JunctionError(f"{device.name}: subckt {device.model} declares m")
    nodes, base, element, where = wrapper_instance(subckt)
    if nodes != subckt.ports:
        raise JunctionError(f"{where}: {subckt.name} does not pass its ports to the MOS "
                            "element in order")

    overrides = {key: value for key, value in device.parameters.items() if key != "m"}
    unknown = [key for key in overrides if key not in subckt.defaults]
    if unknown:
        raise JunctionError(f"{device.name}: {', '.join(unknown)} not parameters of "
                            f"{device.model}")
    scope = Scope(library, subckt.defaults, overrides)

    def element_value(key, default=None):
        if key not in element:
            if default is None:
                raise JunctionError(f"{where}: the MOS element gives no {key}")
            return default
        return evaluate(element[key], scope.value)

    length = element_value("l") * library.scale
    width = element_value("w") * library.scale
    fingers = element_value("nf", 1.0)
    geometry = {key: element_value(key) for key in GEOMETRY}
    multiplier = device.multiplier * element_value("m", 1.0)
    if fingers != 1.0:
        raise JunctionError(f"{device.name}: nf = {fingers:g}; binning with fingers is not "
                            "handled")

    models = subckt.models if any(name == base or name.startswith(base + ".")
                                  for name in subckt.models) else library.models
    cards = [card for name, card in models.items()
             if name == base or name.startswith(base + ".")]
    if not cards:
        raise JunctionError(f"{device.name}: no model {base} in subckt {subckt.name}")
    chosen = []
    for card in cards:
        bounds = [evaluate(card.values[key], scope.value) if key in card.values else None
                  for key in ("lmin", "lmax", "wmin", "wmax")]
        if None in bounds:
            if len(cards) == 1:
                chosen.append(card)
            continue
        lmin, lmax, wmin, wmax = bounds
        inside = (lmin * (1 - BIN_TOLERANCE) <= length <= lmax * (1 + BIN_TOLERANCE)
                  and wmin * (1 - BIN_TOLERANCE) <= width <= wmax * (1 + BIN_TOLERANCE))
        if inside:
            chosen.append(card)
    if not chosen:
        raise JunctionError(f"{device.name}: no bin of {base} holds l = {length:g} m, "
                            f"w = {width:g} m")

    # A device on a bin edge matches two to four bins. The junction
    # parameters are not binned in this kit, and every match must agree.
    sets = []
    for card in chosen:
        values = card_values(card, scope)
        if card.kind not in ("nmos", "pmos"):
            raise JunctionError(f"{card.where}: model {card.name} is {card.kind}")
        if int(values["level"]) != LEVEL or int(values["tempmod"]) not in TEMP_MODES:
            raise JunctionError(f"{card.where}: {card.name} has level {values['level']:g} and "
                                f"tempMod {values['tempmod']:g}; the rules here are for "
                                f"level {LEVEL} with tempMod {TEMP_MODES[0]}")
        junction_keys = sorted(set(values) - {"lmin", "lmax", "wmin", "wmax"})
        sets.append((card.kind, tuple(values[key] for key in junction_keys), values))
    if len({entry[:2] for entry in sets}) != 1:
        names = ", ".join(card.name for card in chosen)
        raise JunctionError(f"{device.name}: bins {names} all hold the device and differ "
                            "in their junction parameters")
    kind, _, values = sets[0]

    lnew = length + values["xl"]
    wnew = width / fingers + values["xw"]
    low = lnew ** values["wln"]
    wide = wnew ** values["wwn"]
    dwj = values["dwj"] + values["wlc"] / low + values["wwc"] / wide \
        + values["wwlc"] / (low * wide)
    weff_cj = wnew - 2.0 * dwj
    if weff_cj <= 0:
        raise JunctionError(f"{device.name}: junction width {weff_cj:g} m is not positive")

    return DeviceJunctions(
        kind=kind, bins=tuple(card.name for card in chosen),
        drain=temperature_side(values, "d", temperature),
        source=temperature_side(values, "s", temperature),
        weff_cj=weff_cj, fingers=fingers, perimeter_mode=int(values["permod"]),
        scale=library.scale, length=length, width=width, geometry=geometry,
        multiplier=multiplier)


# -----------------------------------------------------------------------------
# Hand calculation
# -----------------------------------------------------------------------------

def depletion_charge(zero_bias, potential, grading, reverse):
    """Charge (C) a junction takes from zero to the reverse bias (V)."""
    if reverse < 0:
        raise JunctionError(f"forward bias of {-reverse:g} V; the hand calculation "
                            "covers reverse bias only")
    if zero_bias <= 0:
        return 0.0
    return zero_bias * potential / (1.0 - grading) * \
        ((1.0 + reverse / potential) ** (1.0 - grading) - 1.0)


@dataclass(frozen=True)
class Term:
    device: str
    terminal: str
    kind: str
    bins: tuple
    side: Side
    bulk: str
    area: float                     # m2, times m
    perimeter: float                # m, sidewall away from the gate, times m
    area_charge: float              # C over the ramp
    sidewall_charge: float          # C over the ramp


@dataclass(frozen=True)
class Estimate:
    terms: tuple
    swing: float

    @property
    def area(self):
        return sum(term.area_charge for term in self.terms) / self.swing

    @property
    def sidewall(self):
        return sum(term.sidewall_charge for term in self.terms) / self.swing

    @property
    def total(self):
        return self.area + self.sidewall

    def of_kind(self, kind):
        return sum(term.area_charge + term.sidewall_charge for term in self.terms
                   if term.kind == kind) / self.swing


def held_voltages(corner):
    return {net: 0.0 if name is None else getattr(corner, name)
            for net, name in HELD_NETS.items()}


def reverse_bias(kind, pin, bulk):
    return pin - bulk if kind == "nmos" else bulk - pin


def junction_charge(side, area, perimeter, start, stop):
    """Area and sidewall charge over a reverse bias going from start to stop."""
    area_charge = abs(
        depletion_charge(side.area_capacitance * area, side.area_potential,
                         side.area_grading, stop)
        - depletion_charge(side.area_capacitance * area, side.area_potential,
                           side.area_grading, start))
    sidewall = side.sidewall_capacitance * perimeter
    sidewall_charge = abs(
        depletion_charge(sidewall, side.sidewall_potential, side.sidewall_grading, stop)
        - depletion_charge(sidewall, side.sidewall_potential, side.sidewall_grading, start))
    return area_charge, sidewall_charge


def sidewall_perimeter(junctions, perimeter):
    """Sidewall length (m) of one finger set, by perMod.

    With perMod 1 the given perimeter includes the gate edge, so BSIM4
    subtracts Weff_cj * nf. The gate-edge part is in both runs and is left
    out here.
    """
    length = perimeter * junctions.scale
    if junctions.perimeter_mode == 0:
        return length
    if junctions.perimeter_mode == 1:
        return length - junctions.weff_cj * junctions.fingers
    raise JunctionError(f"perMod {junctions.perimeter_mode} is not handled")


def hand_capacitance(devices, library, corner, net=PAD_NET):
    """Junction capacitance on the net, averaged over its ramp from 0 to Vcc."""
    voltages = held_voltages(corner)
    swing = corner.vcc
    terms = []
    for device in pad_devices(devices, net):
        junctions = device_junctions(device, library, corner.temperature)
        if device.bulk.upper() not in voltages:
            raise JunctionError(f"{device.name}: bulk {device.bulk} is not a held net")
        bulk = voltages[device.bulk.upper()]
        for terminal, node in (("drain", device.drain), ("source", device.source)):
            if node.upper() != net.upper():
                # The zeroed copy changes this side too, so it must sit still.
                if node.upper() not in voltages:
                    raise JunctionError(f"{device.name}: its {terminal} is on {node}, "
                                        "which is not a held net, so zeroing the device "
                                        f"changes more than {net}")
                continue
            side = junctions.drain if terminal == "drain" else junctions.source
            area_key, perimeter_key = ("ad", "pd") if terminal == "drain" else ("as", "ps")
            area = junctions.geometry[area_key] * junctions.scale ** 2 * junctions.multiplier
            perimeter = sidewall_perimeter(junctions, junctions.geometry[perimeter_key]) \
                * junctions.multiplier
            start = reverse_bias(junctions.kind, 0.0, bulk)
            stop = reverse_bias(junctions.kind, swing, bulk)
            try:
                area_charge, sidewall_charge = junction_charge(side, area, perimeter,
                                                               start, stop)
            except JunctionError as error:
                raise JunctionError(f"{device.name} {terminal}: {error}") from None
            terms.append(Term(device.name, terminal, junctions.kind, junctions.bins, side,
                              device.bulk, area, perimeter, area_charge, sidewall_charge))
    return Estimate(tuple(terms), swing)
