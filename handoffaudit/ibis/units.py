# =============================================================================
# units.py   IBIS and command-line numbers: suffixes, units, NA
# =============================================================================

# IBIS suffixes differ from SPICE's: M is mega, m is milli, and there is no
# meg. Numbers are parsed through Decimal and written with 7 significant
# digits, so a value read and written back keeps its text.

import re
from decimal import Decimal, InvalidOperation

SUFFIXES = {
    "T": 12, "G": 9, "M": 6, "k": 3,
    "m": -3, "u": -6, "n": -9, "p": -12, "f": -15,
}
EXPONENT_SUFFIX = {exponent: suffix for suffix, exponent in SUFFIXES.items()}
EXPONENT_SUFFIX[0] = ""

DIGITS = 7
NA = "NA"

_NUMBER = re.compile(
    r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)"
    r"(?P<tail>.*)\Z",
    re.DOTALL,
)
_UNIT = re.compile(r"[A-Za-z]*\Z")


class NumberFormatError(ValueError):
    """A token that is not an IBIS number."""


def split_number(token):
    """Split a token into (number text, suffix, unit); raise if garbled.

    >>> split_number("-61.96mA")
    ('-61.96', 'm', 'A')
    >>> split_number("3.3V")
    ('3.3', '', 'V')
    """
    match = _NUMBER.match(token)
    if match is None:
        raise NumberFormatError(f"{token!r} is not a number")
    number, tail = match.group("number"), match.group("tail")
    suffix = ""
    if tail[:1] in SUFFIXES:
        suffix, tail = tail[:1], tail[1:]
    elif tail[:1] in ("e", "E"):
        # "1e", "1.5e+" or "2E3.5": an exponent that did not parse
        raise NumberFormatError(f"{token!r} has a garbled exponent")
    if not _UNIT.match(tail):
        raise NumberFormatError(
            f"{token!r} is not a number (unexpected {tail!r} after the value)")
    return number, suffix, tail


def parse_decimal(token):
    """Exact Decimal value of an IBIS number (NA is an error here)."""
    number, suffix, _ = split_number(token)
    try:
        value = Decimal(number)
    except InvalidOperation as error:  # pragma: no cover - regex guards it
        raise NumberFormatError(f"{token!r} is not a number") from error
    if suffix:
        value = value.scaleb(SUFFIXES[suffix])
    return value


def parse_number(token):
    """Float value of an IBIS number; NA is an error here."""
    if is_na(token):
        raise NumberFormatError("NA where a number is required")
    return _float(token)


def parse_value(token):
    """Float value of an IBIS number, or None for NA."""
    if is_na(token):
        return None
    return _float(token)


def _float(token):
    value = float(parse_decimal(token))
    if value in (float("inf"), float("-inf")):
        raise NumberFormatError(f"{token!r} is out of the float range")
    return value


def is_na(token):
    return token.upper() == NA


def format_number(value, unit="", digits=DIGITS):
    """Engineering notation with an IBIS suffix; None is written as NA.

    >>> format_number(-0.06196, "A")
    '-61.96mA'
    >>> format_number(3.3, "V")
    '3.3V'
    >>> format_number(25.0)
    '25.0'
    """
    if value is None:
        return NA
    value = float(value)
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"cannot write {value!r} as an IBIS number")
    if value == 0.0:
        return "0.0" + unit
    text = f"{value:.{digits - 1}e}"
    mantissa, exponent = text.split("e")
    exponent = int(exponent)
    sign = ""
    if mantissa.startswith("-"):
        sign, mantissa = "-", mantissa[1:]
    figures = mantissa.replace(".", "")
    engineering = 3 * (exponent // 3)
    whole_count = 1 + exponent - engineering
    whole, fraction = figures[:whole_count], figures[whole_count:]
    fraction = fraction.rstrip("0") or "0"
    suffix = EXPONENT_SUFFIX.get(engineering)
    if suffix is None:
        suffix = f"e{engineering}"
    return f"{sign}{whole}.{fraction}{suffix}{unit}"


# -----------------------------------------------------------------------------
# Command-line values
# -----------------------------------------------------------------------------

# Command-line values are stricter than IBIS numbers. Only the option's own
# unit may follow the scale letter, so a slip such as 10q for 10p is refused
# instead of being read as 10 F.
OPTION_EXAMPLES = {"F": "10p or 10pF", "s": "20n or 20ns", "ohm": "50 or 50ohm",
                   "V": "1.2 or 1.2V", "Hz": "100M or 100MHz"}

# Units are matched as written, because 100mhz for 100 MHz would read as
# 0.1 Hz if case were ignored.
UNIT_SPELLINGS = {"F": ("F",), "s": ("s",), "ohm": ("ohm", "Ohm"), "V": ("V",),
                  "Hz": ("Hz",)}
SCALE_LETTERS = " ".join(SUFFIXES)

OPTION_NUMBERS = (f"Numbers on the command line take an IBIS scale letter ({SCALE_LETTERS}, "
                  "case-sensitive, so M is mega and m is milli) and may end with the "
                  "option's unit as written here (F, s, ohm or Ohm, V, Hz). Any other "
                  "letter is refused.")


def option_syntax(unit):
    example = OPTION_EXAMPLES.get(unit, f"1{unit}")
    return (f"expected a number, an optional scale letter ({SCALE_LETTERS}) and an "
            f"optional {unit}, such as {example}")


def parse_option_number(text, unit, what):
    """Float value of a command-line number in the given unit.

    >>> parse_option_number("10pF", "F", "c")
    1e-11
    >>> parse_option_number("20ns", "s", "--stop")
    2e-08
    """
    token = text.strip()
    try:
        _, _, tail = split_number(token)
    except NumberFormatError:
        tail = None
    if tail is None or (tail and tail not in UNIT_SPELLINGS.get(unit, (unit,))):
        raise NumberFormatError(f"{what} {text!r}: {option_syntax(unit)}")
    try:
        return _float(token)
    except NumberFormatError as error:
        raise NumberFormatError(f"{what}: {error}") from None


def parse_option_corners(text, unit, what):
    """One value, or typ/min/max with NA allowed in min and max."""
    fields = [field.strip() for field in text.split("/")]
    if len(fields) not in (1, 3):
        raise NumberFormatError(f"{what} {text!r} must be one value or typ/min/max")
    values = [parse_option_number(fields[0], unit, what)]
    for field in fields[1:]:
        values.append(None if is_na(field) else parse_option_number(field, unit, what))
    return values
