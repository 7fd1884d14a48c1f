# =============================================================================
# liberty.py   Kit Liberty reader for the pad's OUT to PAD arc
# =============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from handoffaudit.kit import corners

PAD_PIN = "PAD"
RELATED_PIN = "OUT"
TIMING_TYPE = "combinational"

# State of the first model: driver on, DM = 110, SLOW = 0
ARC_STATE = {"OE_N": False, "DM[2]": True, "DM[1]": True, "DM[0]": False, "SLOW": False}

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRANSITION_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
DERATE = "slew_derate_from_library"

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}


class LibertyError(Exception):
    pass


# -----------------------------------------------------------------------------
# Syntax tree
# -----------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    arguments: list
    line: int
    attributes: list = field(default_factory=list)     # (name, value, line)
    complex: list = field(default_factory=list)        # (name, arguments, line)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else None

    def attribute(self, name, path="", required=True):
        found = [value for key, value, _ in self.attributes if key == name]
        if len(found) > 1:
            raise LibertyError(f"{path}: line {self.line}: {self.kind} "
                               f"{self.name or ''} gives {name} {len(found)} times")
        if not found:
            if required:
                raise LibertyError(f"{path}: line {self.line}: {self.kind} "
                                   f"{self.name or ''} has no {name}")
            return None
        return found[0]

    def complex_attribute(self, name):
        found = [arguments for key, arguments, _ in self.complex if key == name]
        return found

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


TOKEN = re.compile(r'''
    (?P<space>[ \t\r\n]+|\\[ \t]*\r?\n)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
''', re.X)

COMMENT = re.compile(r"/\*.*?\*/", re.S)


def tokens(text, path):
    """Words, strings and punctuation with their line numbers."""
    text = COMMENT.sub(lambda match: "\n" * match.group().count("\n"), text)
    if "/*" in text:
        line = text[:text.index("/*")].count("\n") + 1
        raise LibertyError(f"{path}: line {line}: unclosed comment")
    found = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}: line {line}: cannot read "
                               f"{text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind != "space":
            if kind == "string":
                value = value[1:-1]
            found.append((kind, value, line))
        line += value.count("\n") if kind != "string" else match.group().count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, path):
        self.path = path
        self.items = tokens(text, path)
        self.index = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.items[self.index][2] if self.index < len(self.items) else "end"
        raise LibertyError(f"{self.path}: line {line}: {message}")

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None, None)

    def take(self):
        item = self.peek()
        if item[0] is None:
            self.fail("unexpected end of file")
        self.index += 1
        return item

    def expect(self, value):
        kind, text, line = self.take()
        if kind != "punct" or text != value:
            self.fail(f"expected {value!r}, found {text!r}", line)

    def arguments(self):
        values = []
        while True:
            kind, text, line = self.take()
            if kind == "punct" and text == ")" and not values:
                return values
            if kind not in ("word", "string"):
                self.fail(f"expected an argument, found {text!r}", line)
            values.append(text)
            kind, text, line = self.take()
            if kind == "punct" and text == ")":
                return values
            if not (kind == "punct" and text == ","):
                self.fail(f"expected ',' or ')', found {text!r}", line)

    def statements(self, group):
        while True:
            kind, text, line = self.peek()
            if kind is None:
                if group.kind != "file":
                    self.fail(f"{group.kind} {group.name or ''} from line {group.line} "
                              "is not closed")
                return
            if kind == "punct" and text == "}":
                if group.kind == "file":
                    self.fail("'}' without a group")
                self.take()
                return
            if kind != "word":
                self.fail(f"expected a name, found {text!r}")
            self.take()
            name = text
            kind, text, _ = self.take()
            if kind == "punct" and text == ":":
                words = []
                while True:
                    kind, text, value_line = self.take()
                    if kind == "punct" and text == ";":
                        break
                    if kind not in ("word", "string") or value_line != line:
                        self.fail(f"attribute {name} is not closed by ';'", line)
                    words.append(text)
                if not words:
                    self.fail(f"attribute {name} has no value", line)
                group.attributes.append((name, " ".join(words), line))
            elif kind == "punct" and text == "(":
                arguments = self.arguments()
                kind, text, _ = self.take()
                if kind == "punct" and text == "{":
                    child = Group(name, arguments, line)
                    self.statements(child)
                    group.groups.append(child)
                elif kind == "punct" and text == ";":
                    group.complex.append((name, arguments, line))
                else:
                    self.fail(f"expected '{{' or ';' after {name}(...), found {text!r}")
            else:
                self.fail(f"expected ':' or '(' after {name}, found {text!r}")


def parse(text, path="<text>"):
    """The library group of a Liberty text."""
    top = Group("file", [], 1)
    Parser(text, path).statements(top)
    libraries = top.children("library")
    if len(libraries) != 1 or top.attributes or top.complex or len(top.groups) != 1:
        raise LibertyError(f"{path}: expected exactly one library group and nothing else")
    return libraries[0]


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------

def number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{path}: {what} {text!r} is not a number") from None
    if not np.isfinite(value):
        raise LibertyError(f"{path}: {what} is not finite")
    return value


def number_list(arguments, what, path):
    values = []
    for argument in arguments:
        for word in argument.split(","):
            if not word.strip():
                raise LibertyError(f"{path}: {what} has an empty entry")
            values.append(number(word.strip(), what, path))
    return values


def time_scale(library, path):
    """Factor from the library's time unit to ns."""
    text = library.attribute("time_unit", path)
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-z]+)\s*", text.lower())
    if not match or match.group(2) not in TIME_UNITS:
        raise LibertyError(f"{path}: cannot read time_unit {text!r}")
    return float(match.group(1)) * TIME_UNITS[match.group(2)]


def capacitance_scale(library, path):
    """Factor from the library's capacitance unit to pF."""
    found = library.complex_attribute("capacitive_load_unit")
    if len(found) != 1 or len(found[0]) != 2:
        raise LibertyError(f"{path}: expected one capacitive_load_unit(value, unit)")
    value, unit = found[0]
    if unit.lower() not in CAPACITANCE_UNITS:
        raise LibertyError(f"{path}: unknown capacitive_load_unit {unit!r}")
    return number(value, "capacitive_load_unit", path) * CAPACITANCE_UNITS[unit.lower()]


@dataclass(frozen=True)
class Thresholds:
    """Threshold percentages and the slew derate (None where not given)."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    derate: float | None

    def slew(self, edge):
        """Lower and upper slew percentages of a rising or falling edge."""
        if edge == "rise":
            return self.slew_lower_rise, self.slew_upper_rise
        if edge == "fall":
            return self.slew_lower_fall, self.slew_upper_fall
        raise LibertyError(f"unknown edge {edge!r}")

    @property
    def derate_factor(self):
        return 1.0 if self.derate is None else self.derate


def read_thresholds(library, path):
    values = []
    for name in THRESHOLDS:
        value = number(library.attribute(name, path), name, path)
        if not 0.0 <= value <= 100.0:
            raise LibertyError(f"{path}: {name} {value:g} is outside 0 to 100%")
        values.append(value)
    text = library.attribute(DERATE, path, required=False)
    derate = None if text is None else number(text, DERATE, path)
    if derate is not None and not derate > 0:
        raise LibertyError(f"{path}: {DERATE} {derate:g} is not positive")
    thresholds = Thresholds(*values, derate)
    for edge in ("rise", "fall"):
        lower, upper = thresholds.slew(edge)
        if not lower < upper:
            raise LibertyError(f"{path}: slew thresholds of the {edge} edge do not rise")
    return thresholds


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """Values in ns against input transition (ns) by total load (pF)."""
    name: str
    transition: np.ndarray
    load: np.ndarray
    values: np.ndarray

    def at(self, transition, load):
        return interpolate(self, transition, load)


def index_of(group, name, what, path):
    found = group.complex_attribute(name)
    if len(found) > 1:
        raise LibertyError(f"{path}: line {group.line}: {what} gives {name} twice")
    return number_list(found[0], f"{what} {name}", path) if found else None


def read_table(group, templates, time, capacitance, path):
    what = f"{group.kind} at line {group.line}"
    if len(group.arguments) != 1 or group.name not in templates:
        raise LibertyError(f"{path}: {what}: unknown template {group.arguments}")
    template = templates[group.name]
    variables = [template.attribute(f"variable_{axis}", path, required=False)
                 for axis in (1, 2)]
    indices = []
    for axis in (1, 2):
        own = index_of(group, f"index_{axis}", what, path)
        indices.append(own if own is not None else
                       index_of(template, f"index_{axis}", f"template {group.name}", path))
    if variables == [TRANSITION_VARIABLE, LOAD_VARIABLE]:
        transposed = False
    elif variables == [LOAD_VARIABLE, TRANSITION_VARIABLE]:
        transposed = True
    else:
        raise LibertyError(f"{path}: {what}: template {group.name} has variables "
                           f"{variables}, not {TRANSITION_VARIABLE} and {LOAD_VARIABLE}")
    if any(index is None or len(index) < 2 for index in indices):
        raise LibertyError(f"{path}: {what}: each axis needs an index of two or more values")
    for index in indices:
        if np.any(np.diff(index) <= 0):
            raise LibertyError(f"{path}: {what}: index does not rise strictly")

    found = group.complex_attribute("values")
    if len(found) != 1:
        raise LibertyError(f"{path}: {what}: expected one values attribute")
    rows = [number_list([row], f"{what} values", path) for row in found[0]]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        counts = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{path}: {what}: values rows ({counts}) do not match the "
                           f"axes of {len(indices[0])} by {len(indices[1])}")
    values = np.array(rows) * time
    first, second = np.array(indices[0]), np.array(indices[1])
    if transposed:
        return Table(group.kind, second * time, first * capacitance, values.T)
    return Table(group.kind, first * time, second * capacitance, values)


def interpolate(table, transition, load):
    """Bilinear inside the grid and on its edges; a point outside raises."""
    x, y, values = table.transition, table.load, table.values
    if not (x[0] <= transition <= x[-1] and y[0] <= load <= y[-1]):
        raise LibertyError(f"{table.name}: ({transition:g} ns, {load:g} pF) is outside the "
                           f"table ({x[0]:g} to {x[-1]:g} ns, {y[0]:g} to {y[-1]:g} pF)")
    column = min(int(np.searchsorted(x, transition, side="right")) - 1, len(x) - 2)
    row = min(int(np.searchsorted(y, load, side="right")) - 1, len(y) - 2)
    u = (transition - x[column]) / (x[column + 1] - x[column])
    v = (load - y[row]) / (y[row + 1] - y[row])
    return float((1 - u) * (1 - v) * values[column, row]
                 + u * (1 - v) * values[column + 1, row]
                 + (1 - u) * v * values[column, row + 1]
                 + u * v * values[column + 1, row + 1])


# -----------------------------------------------------------------------------
# Arc selection
# -----------------------------------------------------------------------------

LITERAL = re.compile(r"(!?)\s*([A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)")


def parse_when(text, path=""):
    """A when expression read as a conjunction of literals: pin to level."""
    expression = text.strip()
    while expression.startswith("(") and expression.endswith(")") and \
            balanced(expression[1:-1]):
        expression = expression[1:-1].strip()
    state = {}
    for part in expression.split("&"):
        match = LITERAL.fullmatch(part.strip())
        if not match:
            raise LibertyError(f"{path}: when {text!r} is not a conjunction of "
                               f"literals ({part.strip()!r})")
        pin = match.group(2)
        if pin in state:
            raise LibertyError(f"{path}: when {text!r} names {pin} twice")
        state[pin] = not match.group(1)
    return state


def balanced(text):
    depth = 0
    for character in text:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            return False
    return depth == 0


def select_arc(pin, state, path, related=RELATED_PIN, timing_type=TIMING_TYPE):
    """The one timing group of the pin for the related pin, type and state."""
    matches = []
    for timing in pin.children("timing"):
        if unquote(timing.attribute("related_pin", path, required=False)) != related:
            continue
        if unquote(timing.attribute("timing_type", path, required=False)) != timing_type:
            continue
        when = timing.attribute("when", path, required=False)
        if when is not None and parse_when(when, f"{path}: line {timing.line}") == state:
            matches.append(timing)
    if len(matches) != 1:
        lines = ", ".join(str(timing.line) for timing in matches)
        raise LibertyError(f"{path}: {len(matches)} {related} to {pin.name} "
                           f"{timing_type} arcs match the state"
                           + (f" (lines {lines})" if lines else "")
                           + "; exactly one must")
    return matches[0]


def unquote(text):
    return None if text is None else text.strip().strip('"').strip()


# -----------------------------------------------------------------------------
# Pad data
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class KitPad:
    path: Path
    library: str
    capacitance: float              # PAD pin, pF
    tables: dict                    # name to Table
    thresholds: Thresholds
    time_unit: str
    capacitance_unit: str
    arc_line: int


def read_file(path, cell=corners.CELL):
    """PAD capacitance, the OUT to PAD arc of the first model and thresholds."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    library = parse(path.read_text(encoding="utf-8", errors="replace"), path)

    time = time_scale(library, path)
    capacitance = capacitance_scale(library, path)
    thresholds = read_thresholds(library, path)
    templates = {}
    for template in library.children("lu_table_template"):
        if template.name in templates:
            raise LibertyError(f"{path}: template {template.name} defined twice")
        templates[template.name] = template

    cells = [group for group in library.children("cell") if unquote(group.name) == cell]
    if len(cells) != 1:
        raise LibertyError(f"{path}: {len(cells)} cell groups named {cell}")
    pins = [group for group in cells[0].children("pin") if unquote(group.name) == PAD_PIN]
    if len(pins) != 1:
        raise LibertyError(f"{path}: {len(pins)} pin groups named {PAD_PIN}")
    pad = pins[0]

    pin_capacitance = number(pad.attribute("capacitance", path), "PAD capacitance", path)
    arc = select_arc(pad, ARC_STATE, path)
    tables = {}
    for name in TABLES:
        groups = arc.children(name)
        if len(groups) != 1:
            raise LibertyError(f"{path}: arc at line {arc.line} has {len(groups)} {name} "
                               "tables")
        tables[name] = read_table(groups[0], templates, time, capacitance, path)

    units = library.complex_attribute("capacitive_load_unit")[0]
    return KitPad(path=path, library=unquote(library.name), capacitance=pin_capacitance *
                  capacitance, tables=tables, thresholds=thresholds,
                  time_unit=unquote(library.attribute("time_unit", path)),
                  capacitance_unit=f"{units[0]} {units[1]}", arc_line=arc.line)


def read(column, lib_dir=None):
    """Kit data of one IBIS column or kit library name."""
    corner = corners.load(column, lib_dir)
    directory = Path(lib_dir) if lib_dir is not None else corners.kit_lib_dir()
    return read_file(corners.library_path(corner.library, directory))


# -----------------------------------------------------------------------------
# Pin capacitance
# -----------------------------------------------------------------------------

def pin_capacitance_file(path, pin, cell=corners.CELL):
    """The capacitance attribute (pF) of one named pin of the cell."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    library = parse(path.read_text(encoding="utf-8", errors="replace"), path)
    scale = capacitance_scale(library, path)
    cells = [group for group in library.children("cell") if unquote(group.name) == cell]
    if len(cells) != 1:
        raise LibertyError(f"{path}: {len(cells)} cell groups named {cell}")
    pins = [group for group in cells[0].children("pin")
            if pin in (unquote(argument) for argument in group.arguments)]
    if len(pins) != 1:
        lines = ", ".join(str(group.line) for group in pins)
        raise LibertyError(f"{path}: {len(pins)} pin groups named {pin}"
                           + (f" (lines {lines})" if lines else "") + "; exactly one must")
    value = number(pins[0].attribute("capacitance", path), f"{pin} capacitance", path)
    if not value > 0:
        raise LibertyError(f"{path}: line {pins[0].line}: {pin} capacitance {value:g} is "
                           "not positive")
    return value * scale


def pin_capacitance(column, pin, lib_dir=None):
    """Kit capacitance (pF) of a pin at one IBIS column or kit library."""
    corner = corners.load(column, lib_dir)
    directory = Path(lib_dir) if lib_dir is not None else corners.kit_lib_dir()
    return pin_capacitance_file(corners.library_path(corner.library, directory), pin)
