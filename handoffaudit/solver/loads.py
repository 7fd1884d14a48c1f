# =============================================================================
# loads.py   Playback loads and their command-line form
# =============================================================================

from dataclasses import dataclass
from typing import Union

from handoffaudit.ibis.units import NumberFormatError, parse_option_number
from handoffaudit.solver.pad import SolverError


@dataclass
class Resistor:
    resistance: float
    v_term: float = 0.0

    def __post_init__(self):
        if not self.resistance > 0:
            raise SolverError(f"load resistance must be positive, got {self.resistance!r}")


@dataclass
class Capacitor:
    capacitance: float

    def __post_init__(self):
        if not self.capacitance > 0:
            raise SolverError(f"load capacitance must be positive, got {self.capacitance!r}")


@dataclass
class Open:
    pass


@dataclass
class Line:
    td: float
    zo: float
    far: Union[Resistor, Capacitor, Open]

    def __post_init__(self):
        if not self.td > 0:
            raise SolverError(f"line delay Td must be positive, got {self.td!r}")
        if not self.zo > 0:
            raise SolverError(f"line impedance Zo must be positive, got {self.zo!r}")
        if not isinstance(self.far, (Resistor, Capacitor, Open)):
            raise SolverError("the far end of a line is a resistor, a capacitor or open")



def describe(load):
    if isinstance(load, Resistor):
        return f"{load.resistance:g} ohm to {load.v_term:g} V"
    if isinstance(load, Capacitor):
        return f"{load.capacitance * 1e12:g} pF"
    if isinstance(load, Open):
        return "open"
    if isinstance(load, Line):
        return f"{load.zo:g} ohm line, Td {load.td * 1e9:g} ns, {describe(load.far)}"
    raise SolverError(f"unknown load {load!r}")


# -----------------------------------------------------------------------------
# Command-line form
# -----------------------------------------------------------------------------

LOAD_SYNTAX = ("r=OHM[,v=VOLT] | c=FARAD | open | "
               "line=OHM,SECOND[,r=OHM[,v=VOLT] | ,c=FARAD | ,open]")

# Units of the load fields
FIELD_UNITS = {"r": "ohm", "v": "V", "c": "F"}


def parse_load(text):
    """A load from text such as r=50,v=0, c=10p or line=50,0.4n,c=2p."""
    parts = [part.strip() for part in text.split(",")]
    try:
        if parts[0].lower().startswith("line="):
            if len(parts) < 2:
                raise SolverError("a line needs Zo and Td")
            zo = number(parts[0][5:], "ohm", "line Zo")
            td = number(parts[1], "s", "line Td")
            far = end(parts[2:]) if len(parts) > 2 else Open()
            return Line(td=td, zo=zo, far=far)
        return end(parts)
    except SolverError as error:
        raise SolverError(f"load {text!r}: {error} (syntax: {LOAD_SYNTAX})") from None


def end(parts):
    fields = {}
    for part in parts:
        if part.lower() == "open":
            fields["open"] = None
            continue
        key, equals, value = part.partition("=")
        key = key.strip().lower()
        if not equals or key not in FIELD_UNITS or key in fields:
            raise SolverError(f"cannot read {part!r}")
        fields[key] = number(value, FIELD_UNITS[key], key)
    keys = set(fields)
    if keys == {"open"}:
        return Open()
    if keys in ({"r"}, {"r", "v"}):
        return Resistor(fields["r"], fields.get("v", 0.0))
    if keys == {"c"}:
        return Capacitor(fields["c"])
    raise SolverError(f"cannot read {','.join(parts)!r}")


def number(text, unit, what):
    try:
        return parse_option_number(text, unit, what)
    except NumberFormatError as error:
        raise SolverError(str(error)) from None
