# =============================================================================
# rules.py   QA rules of the check command
# =============================================================================

import math

from handoffaudit.audit import endpoints
from handoffaudit.audit.findings import Finding
from handoffaudit.characterise import vt
from handoffaudit.ibis import read_file
from handoffaudit.ibis.figures import (RO_WINDOW, FigureError, current_at,
                                       effective_ranges, inductance_capacitance,
                                       large_signal_resistance, output_resistance,
                                       ramp_time, series_resistor)
from handoffaudit.ibis.model import COLUMNS, Corners, ViTable
from handoffaudit.ibis.units import NumberFormatError, format_number, parse_option_corners
from handoffaudit.spice.output import TableError

NAN = float("nan")
DEFAULT_Z0 = 50.0

# Rule names
CORNER_ORDER    = "corner order"
MAGNITUDE_ORDER = "magnitude order"
RO              = "Ro"
LARGE_SIGNAL    = "large-signal R"
RAMP_MATCH      = "ramp match"
LC_RANGE        = "L and C range"
END_POINTS      = endpoints.RULE
EDGE_DIRECTION  = "edge direction"
MONOTONIC       = "monotonic"
WAVEFORM_LENGTH = "waveform length"

# Limits
ORDER_FRACTION  = 0.02          # of the stronger column's current
ORDER_FLOOR     = 1e-4          # A
RAMP_LIMIT_PCT  = 5.0
RANGE_SLACK     = 1e-6          # relative, the 7 digits an IBIS number is written with
AXIS_SLACK      = 1e-9          # V
FIXTURE_SLACK   = 1e-6          # V

KEYWORDS = {"pulldown": "[Pulldown]", "pullup": "[Pullup]"}
EDGES    = {"rising": ("Rising Waveform", "dV/dt_r", "rising_waveforms"),
            "falling": ("Falling Waveform", "dV/dt_f", "falling_waveforms")}

# Model types whose [Ramp] fixture is the same rail for both edges
PULLDOWN_ONLY = ("open_drain", "i/o_open_drain", "open_sink", "i/o_open_sink")
PULLUP_ONLY   = ("open_source", "i/o_open_source")
SERIES_TYPES  = ("series", "series_switch")


class RuleError(ValueError):
    """A rule that cannot run on the input given."""


def finding(severity, rule, owner, keyword, column, measured=NAN, reference=NAN,
            limit="reported", action=""):
    return Finding(severity, rule, owner, keyword, column, float(measured),
                   float(reference), limit, action)


def guarded(rule, owner, keyword, check, *arguments):
    """Findings of one check, or one error finding when it cannot run."""
    try:
        return check(*arguments)
    except (ValueError, TableError) as error:
        return [finding("error", rule, owner, keyword, "all", limit="must run",
                        action=f"the rule could not run: {error}")]


def present_columns(values, where):
    """Columns with data; a column that is NA at some rows only is refused."""
    columns = []
    for column in COLUMNS:
        entries = [value.column(column) for value in values]
        missing = sum(entry is None for entry in entries)
        if missing == len(entries):
            if column == "typ":
                raise RuleError(f"{where} is NA in the typ column")
            continue
        if missing:
            raise RuleError(f"{where} is NA at {missing} of {len(entries)} rows "
                            f"of the {column} column")
        columns.append(column)
    return columns


def span(model, column):
    """Vcc less the pull-down reference: the full swing of one column."""
    swing = model.reference("pullup", column) - model.reference("pulldown", column)
    if not swing > 0:
        raise RuleError(f"the {column} column has no positive swing ({swing:g} V)")
    return swing


# -----------------------------------------------------------------------------
# Corner order
# -----------------------------------------------------------------------------

def tolerance(reference):
    return max(ORDER_FRACTION * abs(reference), ORDER_FLOOR)


def voltage_range_order(model):
    if model.voltage_range is None:
        return []
    return magnitude_findings(CORNER_ORDER, model.name, "[Voltage Range]",
                              model.voltage_range,
                              "the min column must hold the low supply of the weak corner")


def common_range(model, columns):
    """Table-axis voltages between the rails of every column.

    Beyond the rails a driver table holds the on-state current less the
    off-state one, which mixes the driver's reverse conduction with the
    clamps' own corner order, so the weak-to-strong order is judged only
    from 0 V to each column's Vcc.
    """
    spans = [span(model, column) for column in columns]
    return 0.0, min(spans)


def table_order(model, table):
    """Min the weak and Max the strong column of a driver table."""
    rows = getattr(model, table)
    keyword = KEYWORDS[table]
    columns = present_columns(rows.current, keyword)
    if len(columns) < 2:
        return []
    low, high = common_range(model, columns)
    points = [(volts, {column: corners.column(column) for column in columns})
              for volts, corners in zip(rows.voltage, rows.current)
              if low - AXIS_SLACK <= volts <= high + AXIS_SLACK]
    if not points:
        raise RuleError(f"no row of {keyword} lies between {low:g} and {high:g} V, "
                        "inside every column's range")
    limit = f"{100 * ORDER_FRACTION:g}% or {1e3 * ORDER_FLOOR:g} mA"

    found = []
    for weak, strong in (("min", "max"), ("min", "typ"), ("typ", "max")):
        if weak not in columns or strong not in columns:
            continue
        differences = [(volts, abs(currents[weak]) - abs(currents[strong]), currents)
                       for volts, currents in points]
        decisive = [item for item in differences
                    if abs(item[1]) > tolerance(item[2][strong])]
        reversed_points = [item for item in decisive if item[1] > 0]
        if not reversed_points:
            continue
        volts, _, currents = max(reversed_points, key=lambda item: item[1])
        first, last = reversed_points[0][0], reversed_points[-1][0]
        exchanged = len(decisive) > 1 and len(reversed_points) == len(decisive)
        if exchanged:
            action = (f"the {weak} and {strong} columns of {keyword} look exchanged: "
                      f"{weak} is the stronger at every one of {len(decisive)} points "
                      f"that differ, from {first:g} to {last:g} V; exchange the columns")
        else:
            action = (f"{weak} is stronger than {strong} at {len(reversed_points)} of "
                      f"{len(points)} points from {first:g} to {last:g} V; the min "
                      "column must hold the weak corner and the max column the strong one")
        found.append(finding("error", CORNER_ORDER, model.name,
                             f"{keyword} at {volts:g} V", weak, currents[weak],
                             currents[strong], limit, action))

        # typ lies between exchanged min and max, so its pairs repeat the finding
        if (weak, strong) == ("min", "max") and exchanged:
            break
    return found


# -----------------------------------------------------------------------------
# Magnitude order
# -----------------------------------------------------------------------------

# Columns of C_comp or [Package] this far apart point at a unit suffix slip
UNIT_FACTOR   = 100.0
PACKAGE_UNITS = {"r_pkg": "Ohm", "l_pkg": "H", "c_pkg": "F"}


def magnitude_findings(rule, owner, keyword, corners,
                       advice="write the columns by magnitude", unit=None):
    """Min <= Typ <= Max by value, exact; with a unit, columns far apart too."""
    if corners.typ is None:
        raise RuleError(f"{keyword} is NA in the typ column")
    values = {column: corners.column(column) for column in COLUMNS
              if corners.column(column) is not None}
    found, slipped = [], set()
    if unit is not None:
        found, slipped = unit_slips(rule, owner, keyword, values, unit)
    if ("min" in values and "max" in values and not slipped
            and values["min"] > values["typ"] > values["max"]):
        return [finding("error", rule, owner, keyword, "min", values["min"], values["max"],
                        "exact", f"{keyword} min and max look exchanged; {advice}")]
    for low, high in (("min", "typ"), ("typ", "max")):
        if slipped & {low, high}:
            continue
        if low in values and high in values and values[low] > values[high]:
            found.append(finding("error", rule, owner, keyword, low, values[low],
                                 values[high], "exact",
                                 f"{keyword} {low} is larger than {high}; {advice}"))
    return found


def factor_apart(first, second):
    """Larger over smaller of two values of one sign; None when not comparable."""
    if first == 0 or second == 0 or (first > 0) != (second > 0):
        return None
    first, second = abs(first), abs(second)
    return max(first, second) / min(first, second)


def unit_slips(rule, owner, keyword, values, unit):
    """Columns UNIT_FACTOR or more apart, named as unit suffix slips.

    With three columns a column that far from the middle one is named
    alone. Any other pair that far apart is named together, because either
    column can hold the wrong suffix.
    """
    pairs = []
    if len(values) == 3:
        middle = sorted(values, key=values.get)[1]
        outer = [column for column in COLUMNS if column in values and column != middle]
        pairs = [(column, middle, True) for column in outer]
        pairs.append((outer[1], outer[0], False))
    elif len(values) == 2:
        pairs = [(column, "typ", False) for column in values if column != "typ"]

    found, named = [], set()
    for column, reference, alone in pairs:
        factor = factor_apart(values[column], values[reference])
        if factor is None or factor < UNIT_FACTOR or named & {column, reference}:
            continue
        named |= {column} if alone else {column, reference}
        relation = (f"{factor:.4g} times" if abs(values[column]) > abs(values[reference])
                    else f"1/{factor:.4g} of")
        check = (f"the scale letter of {column}" if alone
                 else f"the scale letters of {reference} and {column}")
        found.append(finding(
            "error", rule, owner, keyword, column, values[column], values[reference],
            f"factor below {UNIT_FACTOR:g}",
            f"{keyword} {column} is {relation} {reference} "
            f"({format_number(values[column], unit)} against "
            f"{format_number(values[reference], unit)}), so a unit suffix is the likely "
            f"cause; check {check}"))
    return found, named


def c_comp_order(model):
    if model.c_comp is None:
        if model.model_type.lower() in SERIES_TYPES:
            return []
        raise RuleError("the model has no C_comp")
    return magnitude_findings(MAGNITUDE_ORDER, model.name, "C_comp", model.c_comp, unit="F")


def package_order(component):
    package = component.package
    if package is None:
        raise RuleError(f"[Component] {component.name} has no [Package]")
    found = []
    for name, unit in PACKAGE_UNITS.items():
        found += magnitude_findings(MAGNITUDE_ORDER, component.name,
                                    f"[Package] {name.capitalize()}",
                                    getattr(package, name), unit=unit)
    return found


# -----------------------------------------------------------------------------
# Ro and the large-signal resistance
# -----------------------------------------------------------------------------

def window_table(rows, column):
    """One column's rows in the Ro window, with the window's ends added.

    A table whose rows are sparse near 0 V is read as a simulator reads it,
    so the ends of the window are interpolated where no row lies on them.
    """
    points = [(volts, corners.column(column))
              for volts, corners in zip(rows.voltage, rows.current)
              if 0.0 <= volts <= RO_WINDOW]
    for edge in (0.0, RO_WINDOW):
        if edge not in rows.voltage:
            points.append((edge, current_at(rows, edge, column)))
    points.sort()
    return ViTable([volts for volts, _ in points],
                   [Corners(**{name: current if name == column else None
                               for name in COLUMNS}) for _, current in points],
                   rows.relative)


def resistance(model, table, z0):
    rows = getattr(model, table)
    keyword = KEYWORDS[table]
    found = []
    columns = present_columns(rows.current, keyword)
    for column in COLUMNS:
        if column not in columns:
            found.append(finding("note", RO, model.name, keyword, column,
                                 action="the column is NA and is not judged"))
            continue
        try:
            ro = output_resistance(window_table(rows, column), column)
        except FigureError as error:
            found.append(finding("error", RO, model.name, keyword, column,
                                 limit="must run", action=f"Ro cannot be read: {error}"))
            continue
        if ro <= z0:
            termination = (f"series resistor Rs = Z0 - Ro = {series_resistor(z0, ro):.1f} "
                           f"ohm for Z0 = {z0:g} ohm")
        else:
            termination = f"Ro is above Z0 = {z0:g} ohm, so no series resistor matches"
        found.append(finding("note", RO, model.name, keyword, column, ro, z0, "reported",
                             f"Ro from the slope between 0 and {RO_WINDOW:g} V of the "
                             f"table axis; {termination}"))

        swing = span(model, column)
        try:
            large = large_signal_resistance(rows, swing, column)
        except FigureError as error:
            found.append(finding("error", LARGE_SIGNAL, model.name, keyword, column,
                                 limit="must run",
                                 action=f"V / I at full swing cannot be read: {error}"))
            continue
        found.append(finding("note", LARGE_SIGNAL, model.name,
                             f"{keyword} at {swing:g} V", column, large, ro, "reported",
                             f"V / I at the full swing of {swing:g} V, set beside Ro; "
                             "it is not the output resistance"))
    return found


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def waveform_list(model):
    waves = []
    for edge, (name, _, attribute) in EDGES.items():
        for number, wave in enumerate(getattr(model, attribute), start=1):
            waves.append((edge, f"[{name}] {number}", wave))
    return waves


def ramp_target(model, edge, column):
    """Rail that [Ramp]'s R_load returns to for one edge."""
    kind = model.model_type.lower()
    if kind in PULLDOWN_ONLY:
        rail = "pullup"
    elif kind in PULLUP_ONLY:
        rail = "pulldown"
    else:
        rail = "pulldown" if edge == "rising" else "pullup"
    return model.reference(rail, column)


def plain_fixture(wave):
    return all(value in (None, 0) for value in
               (wave.c_fixture, wave.l_fixture, wave.r_dut, wave.l_dut, wave.c_dut))


def transition_time(wave, column):
    return (vt.crossing(wave.time, wave.column(column), 0.8)
            - vt.crossing(wave.time, wave.column(column), 0.2))


def ramp_match(model):
    """[Ramp] dt against the 20 to 80% time of the waveform into R_load."""
    waves = waveform_list(model)
    if model.ramp is None:
        if model.pulldown is None and model.pullup is None:
            return []
        return [finding("warning", RAMP_MATCH, model.name, "[Ramp]", "all",
                        action="the driver has no [Ramp], which IBIS requires")]
    if not waves:
        return [finding("note", RAMP_MATCH, model.name, "[Ramp]", "all",
                        action="the model has no waveform tables, so [Ramp] is not compared")]

    found = []
    load = model.ramp.load()
    for edge, (name, label, attribute) in EDGES.items():
        if getattr(model.ramp, "dv_dt_r" if edge == "rising" else "dv_dt_f") is None:
            if getattr(model, attribute):
                found.append(finding("warning", RAMP_MATCH, model.name, f"[Ramp] {label}",
                                     "all", action=f"[Ramp] has no {edge} edge"))
            continue
        for column in COLUMNS:
            keyword = f"[Ramp] {label}"
            try:
                ramp_dt = ramp_time(model.ramp, edge, column)
            except FigureError:
                found.append(finding("note", RAMP_MATCH, model.name, keyword, column,
                                     action="the column is NA and is not judged"))
                continue
            target = ramp_target(model, edge, column)
            matches = [(number, wave) for number, wave in
                       enumerate(getattr(model, attribute), start=1)
                       if wave.r_fixture and math.isclose(wave.r_fixture, load, rel_tol=1e-9)
                       and abs(wave.fixture(column) - target) <= FIXTURE_SLACK
                       and plain_fixture(wave)]
            if not matches:
                found.append(finding(
                    "warning", RAMP_MATCH, model.name, keyword, column, ramp_dt,
                    action=f"no [{name}] into R_load = {load:g} ohm to {target:g} V, "
                           "so [Ramp] is not compared"))
                continue
            number, wave = matches[0]
            values = wave.column(column)
            if any(value is None for value in values):
                raise RuleError(f"[{name}] {number} is NA in the {column} column "
                                "where [Ramp] is not")
            wave_dt = transition_time(wave, column)
            error_pct = 100 * (ramp_dt - wave_dt) / wave_dt
            failed = abs(error_pct) > RAMP_LIMIT_PCT
            action = (f"[Ramp] dt is {error_pct:+.2f}% from the 20 to 80% time of "
                      f"[{name}] {number}")
            if failed:
                action += "; write [Ramp] from the waveform"
            found.append(finding("error" if failed else "note", RAMP_MATCH, model.name,
                                 keyword, column, ramp_dt, wave_dt,
                                 f"{RAMP_LIMIT_PCT:g}%", action))
    return found


def end_points(model):
    if not waveform_list(model):
        return []
    return endpoints.check_end_points(model)


def edge_direction(model):
    found = []
    for edge, keyword, wave in waveform_list(model):
        for column in present_columns(wave.voltage, keyword):
            first, last = wave.column(column)[0], wave.column(column)[-1]
            if (last > first) if edge == "rising" else (last < first):
                continue
            sense = "above" if edge == "rising" else "below"
            found.append(finding(
                "error", EDGE_DIRECTION, model.name, keyword, column, last, first, "exact",
                f"a {edge} waveform must end {sense} its first point; check whether "
                "the rising and falling tables are exchanged"))
    return found


def waveform_length(model, rates):
    waves = waveform_list(model)
    if not waves:
        return []
    if not rates:
        return [finding("note", WAVEFORM_LENGTH, model.name, "waveforms", "all",
                        action="no toggle rate was given, so the lengths are not judged")]
    fastest = max(rates)
    period = 1.0 / fastest
    found = []
    for _, keyword, wave in waves:
        last = wave.time[-1]
        if last > period:
            action = (f"the table lasts {last / period:.3g} periods of the fastest toggle "
                      f"rate ({fastest:g} Hz), so the next edge starts before it ends")
        else:
            action = f"the table ends within one period at {fastest:g} Hz"
        found.append(finding("note", WAVEFORM_LENGTH, model.name, keyword, "all",
                             last, period, "reported", action))
    return found


# -----------------------------------------------------------------------------
# Monotonic
# -----------------------------------------------------------------------------

def reversals(model, table):
    """Spans where the current into the pin falls with rising pin voltage.

    Each is (column, low volts, high volts, current at low, current at high).
    """
    rows = getattr(model, table)
    found = []
    for column in present_columns(rows.current, KEYWORDS[table]):
        pins = model.pin_voltages(table, column)
        points = sorted(zip(pins, rows.column(column)))
        index = 0
        while index < len(points) - 1:
            if points[index + 1][1] >= points[index][1]:
                index += 1
                continue
            start = index
            while index < len(points) - 1 and points[index + 1][1] < points[index][1]:
                index += 1
            (low, low_current), (high, high_current) = points[start], points[index]
            found.append((column, low, high, low_current, high_current))
    return found


def reversals_between_rails(model, table):
    """Reversals that reach into the open span between the column's rails."""
    found = []
    for reversal in reversals(model, table):
        column, low, high = reversal[:3]
        ground = model.reference("pulldown", column)
        supply = model.reference("pullup", column)
        if low < supply and high > ground:
            found.append(reversal)
    return found


def monotonic(model, table):
    """Reversals of the current into the pin along rising pin voltage."""
    keyword = KEYWORDS[table]
    found = []
    for column, low, high, low_current, high_current in reversals(model, table):
        found.append(finding(
            "note", MONOTONIC, model.name, f"{keyword} at {low:g} to {high:g} V",
            column, high_current, low_current, "reported",
            f"the current into the pin falls by {1e3 * (low_current - high_current):.4g}"
            f" mA from {low:g} to {high:g} V at the pin"))
    return found


# -----------------------------------------------------------------------------
# L and C range
# -----------------------------------------------------------------------------

def lc_range(component, td_zo):
    """Effective Td and Zo of [Package] L and C against the line's corners."""
    delay, impedance = td_zo
    package = component.package
    if package is None:
        raise RuleError(f"[Component] {component.name} has no [Package]")
    owner = component.name
    found = []

    inductance, capacitance = inductance_capacitance(delay, impedance)
    for name, expected, written, unit, scale in (
            ("L_pkg", inductance, package.l_pkg, "nH", 1e9),
            ("C_pkg", capacitance, package.c_pkg, "pF", 1e12)):
        for column in COLUMNS:
            value, reference = written.column(column), expected.column(column)
            if value is None or reference is None:
                continue
            found.append(finding(
                "note", LC_RANGE, owner, f"[Package] {name}", column, value, reference,
                "reported", f"{name} {value * scale:.4g} {unit} against "
                            f"{reference * scale:.4g} {unit} from Td and Zo by magnitude"))

    delays, impedances = effective_ranges(package.l_pkg, package.c_pkg)
    for label, effective, original, unit, scale in (
            ("Td", delays, delay, "ps", 1e12), ("Zo", impedances, impedance, "ohm", 1)):
        low, high = min(original.present()), max(original.present())
        wide_low = effective.low < low * (1 - RANGE_SLACK)
        wide_high = effective.high > high * (1 + RANGE_SLACK)
        action = (f"L_pkg and C_pkg combine to an effective {label} of "
                  f"{effective.low * scale:.4g} to {effective.high * scale:.4g} {unit} "
                  f"against the line's {low * scale:.4g} to {high * scale:.4g} {unit}")
        if wide_low or wide_high:
            action += "; give the line as Td and Zo rather than L and C corners"
        for column, measured, reference, wide in (("min", effective.low, low, wide_low),
                                                  ("max", effective.high, high, wide_high)):
            found.append(finding("error" if wide else "note", LC_RANGE, owner,
                                 f"[Package] effective {label}", column, measured,
                                 reference, "no wider than the line", action))
    return found


def parse_line(text):
    """TD,ZO with each one value or typ/min/max, NA allowed in min and max.

    The values come from the command line, so only the scale letters and
    the units s and ohm may follow the numbers.
    """
    parts = text.split(",")
    if len(parts) != 2:
        raise RuleError(f"--line {text!r} must be TD,ZO")
    corners = []
    for label, part, unit in zip(("--line Td", "--line Zo"), parts, ("s", "ohm")):
        try:
            corners.append(Corners(*parse_option_corners(part.strip(), unit, label)))
        except NumberFormatError as error:
            raise RuleError(str(error)) from error
    return tuple(corners)


def checked_line(td_zo):
    if td_zo is None:
        return None
    if len(td_zo) != 2:
        raise RuleError("the line needs Td and Zo")
    for label, corners in zip(("Td", "Zo"), td_zo):
        if corners.typ is None or not all(value > 0 for value in corners.present()):
            raise RuleError(f"{label} needs a typ value and positive values, "
                            f"got {corners.values()}")
    return tuple(td_zo)


# -----------------------------------------------------------------------------
# Model, component and file
# -----------------------------------------------------------------------------

def checked_arguments(z0, toggle_rate, td_zo):
    if not (isinstance(z0, (int, float)) and z0 > 0 and math.isfinite(z0)):
        raise RuleError(f"Z0 must be a positive number of ohms, got {z0!r}")
    if toggle_rate is None:
        rates = []
    elif isinstance(toggle_rate, (int, float)):
        rates = [toggle_rate]
    else:
        rates = list(toggle_rate)
    for rate in rates:
        if not (isinstance(rate, (int, float)) and rate > 0 and math.isfinite(rate)):
            raise RuleError(f"a toggle rate must be a positive number of Hz, got {rate!r}")
    return float(z0), rates, checked_line(td_zo)


def model_rules(model, z0, rates):
    name = model.name
    found = guarded(CORNER_ORDER, name, "[Voltage Range]", voltage_range_order, model)
    for table, keyword in KEYWORDS.items():
        if getattr(model, table) is not None:
            found += guarded(CORNER_ORDER, name, keyword, table_order, model, table)
    found += guarded(MAGNITUDE_ORDER, name, "C_comp", c_comp_order, model)
    for table, keyword in KEYWORDS.items():
        if getattr(model, table) is not None:
            found += guarded(RO, name, keyword, resistance, model, table, z0)
    found += guarded(RAMP_MATCH, name, "[Ramp]", ramp_match, model)
    found += guarded(END_POINTS, name, "waveforms", end_points, model)
    found += guarded(EDGE_DIRECTION, name, "waveforms", edge_direction, model)
    for table, keyword in KEYWORDS.items():
        if getattr(model, table) is not None:
            found += guarded(MONOTONIC, name, keyword, monotonic, model, table)
    found += guarded(WAVEFORM_LENGTH, name, "waveforms", waveform_length, model, rates)
    return found


def package_rules(component, td_zo):
    name = component.name
    found = guarded(MAGNITUDE_ORDER, name, "[Package]", package_order, component)
    if td_zo is None:
        found.append(finding("note", LC_RANGE, name, "[Package]", "all",
                             action="no line Td and Zo was given, so the L and C "
                                    "range is not judged"))
    else:
        found += guarded(LC_RANGE, name, "[Package]", lc_range, component, td_zo)
    return found


def check_model(model, component=None, z0=DEFAULT_Z0, toggle_rate=None, td_zo=None):
    """Every rule on one model, and on the component's [Package] if given."""
    z0, rates, td_zo = checked_arguments(z0, toggle_rate, td_zo)
    found = model_rules(model, z0, rates)
    if component is not None:
        found += package_rules(component, td_zo)
    elif td_zo is not None:
        found.append(finding("error", LC_RANGE, model.name, "[Package]", "all",
                             limit="must run",
                             action="a line Td and Zo was given without a component"))
    return found


def check_file(ibis_file, z0=DEFAULT_Z0, toggle_rate=None, td_zo=None):
    """Every rule on every component and model of an IBIS file."""
    z0, rates, td_zo = checked_arguments(z0, toggle_rate, td_zo)
    ibis = read_file(ibis_file)
    found = []
    for component in ibis.components:
        found += package_rules(component, td_zo)
    if td_zo is not None and not ibis.components:
        found.append(finding("error", LC_RANGE, str(ibis_file), "[Package]", "all",
                             limit="must run",
                             action="a line Td and Zo was given but the file has no "
                                    "[Component]"))
    if not ibis.models:
        found.append(finding("error", "model", str(ibis_file), "[Model]", "all",
                             limit="must run", action="the file holds no [Model] to check"))
    for model in ibis.models:
        found += model_rules(model, z0, rates)
    return found
