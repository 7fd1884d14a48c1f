# =============================================================================
# audit.py   Handed-over IBIS file against the reference
# =============================================================================

import hashlib
import math
import pickle
from pathlib import Path
from typing import NamedTuple

import numpy as np

from handoffaudit.audit.findings import Finding
from handoffaudit.characterise import timing
from handoffaudit.ibis import IbisError, IbisFile, read_file
from handoffaudit.ibis.model import COLUMNS
from handoffaudit.ibis.table import interpolate
from handoffaudit.solver import PadModel, SolverError, play
from handoffaudit.solver.pad import RAMP_SHARE
from handoffaudit.solver.simulate import STEP

# Limits of the comparison
VI_LIMIT_PCT     = 2.0
VI_LIMIT_AMPS    = 0.1e-3
C_COMP_LIMIT_PCT = 5.0
TIME_LIMIT_PCT   = 5.0
VOLTAGE_LIMIT    = 1e-3         # [Voltage Range], V

# A C_comp ratio within C_COMP_LIMIT_PCT of 1000 or 1/1000 is a unit slip
UNIT_FACTOR = 1000.0

TABLES = (("pulldown", "[Pulldown]"), ("pullup", "[Pullup]"),
          ("gnd_clamp", "[GND Clamp]"), ("power_clamp", "[POWER Clamp]"))
DRIVERS = {"pulldown": "pull-down", "pullup": "pull-up"}
EDGE_KEYWORDS = {"rising": "[Rising Waveform]", "falling": "[Falling Waveform]"}

NO_DELAY = "absolute delay is not judged"

# Reference figures by model content, edge, supply, stop and loads
PLAYED = {}
PLAYED_LIMIT = 24


class AuditError(Exception):
    pass


class Supply(NamedTuple):
    vcc: float


# -----------------------------------------------------------------------------
# Files and models
# -----------------------------------------------------------------------------

def load(source, role):
    if isinstance(source, IbisFile):
        return source
    try:
        return read_file(source)
    except (IbisError, OSError) as error:
        raise AuditError(f"{role} file {source}: {error}") from None


def model_pairs(handed, reference, name):
    """(handed, reference) models to compare, and findings on unpaired ones."""
    if not reference.models:
        raise AuditError("the reference file holds no [Model]")
    if name is not None:
        for ibis, role in ((reference, "reference"), (handed, "handed")):
            try:
                ibis.model(name)
            except KeyError:
                raise AuditError(f"the {role} file has no [Model] {name}") from None
        return [(handed.model(name), reference.model(name))], []
    if len(handed.models) == 1 and len(reference.models) == 1:
        return [(handed.models[0], reference.models[0])], []
    pairs, found = [], []
    for model in reference.models:
        try:
            pairs.append((handed.model(model.name), model))
        except KeyError:
            found.append(Finding("error", "model", model.name, "[Model]", "typ",
                                 math.nan, math.nan, "present",
                                 f"the handed file has no [Model] {model.name}; add it"))
    known = {model.name.lower() for model in reference.models}
    for model in handed.models:
        if model.name.lower() not in known:
            found.append(Finding("warning", "model", model.name, "[Model]", "typ",
                                 math.nan, math.nan, "present",
                                 "the reference has no model of this name, so it is "
                                 "not judged"))
    return pairs, found


def audit_files(handed, reference, model=None, columns=COLUMNS, loads=timing.LOADS):
    """Findings of a handed-over IBIS file against the reference file.

    handed and reference are paths or IbisFile objects. model names the
    [Model] in both files; without it, single models are paired whatever
    their names, and otherwise models are paired by name.
    """
    if not columns:
        raise AuditError("no column is given")
    for column in columns:
        if column not in COLUMNS:
            raise AuditError(f"unknown column {column!r}; known: {', '.join(COLUMNS)}")
    if not loads:
        raise AuditError("no timing load is given")
    handed = load(handed, "handed")
    reference = load(reference, "reference")
    pairs, found = model_pairs(handed, reference, model)
    for handed_model, reference_model in pairs:
        model_found = []
        model_found += voltage_range(handed_model, reference_model, columns)
        model_found += c_comp(handed_model, reference_model, columns)
        for table, keyword in TABLES:
            model_found += vi_table(handed_model, reference_model, table, keyword, columns)
        for column in columns:
            flagged = sorted({finding.keyword for finding in model_found
                              if finding.column == column and finding.severity == "error"})
            model_found += waveforms(handed, reference, handed_model, reference_model,
                                     column, loads, flagged)
        found += model_found
    return found


def errors(found):
    return [finding for finding in found if finding.severity == "error"]


# -----------------------------------------------------------------------------
# Exchanged min and max columns
# -----------------------------------------------------------------------------

def exchanged(matches):
    """Whether min and max fail in place and pass once exchanged.

    matches(handed_column, reference_column) tells whether a handed column
    meets the reference column.
    """
    return (not matches("min", "min") and not matches("max", "max")
            and matches("min", "max") and matches("max", "min"))


def exchange_action(keyword):
    return f"the min and max columns of {keyword} are exchanged; exchange them back"


# -----------------------------------------------------------------------------
# [Voltage Range] and C_comp
# -----------------------------------------------------------------------------

def voltage_range(handed, reference, columns):
    found = []
    if reference.voltage_range is None:
        raise AuditError(f"reference model {reference.name} has no [Voltage Range]")

    def matches(got_column, want_column):
        got = handed.voltage_range.column(got_column)
        want = reference.voltage_range.column(want_column)
        return got is not None and want is not None and abs(got - want) <= VOLTAGE_LIMIT

    swapped = (handed.voltage_range is not None and "min" in columns and "max" in columns
               and exchanged(matches))
    for column in columns:
        want = reference.voltage_range.column(column)
        got = None if handed.voltage_range is None else handed.voltage_range.column(column)
        if want is None:
            found.append(not_judged(reference.name, "[Voltage Range]", column))
            continue
        if got is None:
            found.append(Finding("error", "voltage", handed.name, "[Voltage Range]", column,
                                 math.nan, want, f"{VOLTAGE_LIMIT * 1e3:g} mV",
                                 f"the column is missing or NA; write {want:g} V"))
            continue
        if abs(got - want) <= VOLTAGE_LIMIT:
            continue
        action = (exchange_action("[Voltage Range]") if swapped and column in ("min", "max")
                  else f"set the {column} column to {want:g} V")
        found.append(Finding("error", "voltage", handed.name, "[Voltage Range]", column,
                             got, want, f"{VOLTAGE_LIMIT * 1e3:g} mV", action))
    return found


def c_comp_error_pct(got, want):
    if not want > 0:
        raise AuditError(f"the reference C_comp {want!r} is not positive")
    return 100.0 * abs(got - want) / want


def c_comp(handed, reference, columns):
    found = []
    if reference.c_comp is None:
        raise AuditError(f"reference model {reference.name} has no C_comp")

    def matches(got_column, want_column):
        got = None if handed.c_comp is None else handed.c_comp.column(got_column)
        want = reference.c_comp.column(want_column)
        return (got is not None and want is not None
                and c_comp_error_pct(got, want) <= C_COMP_LIMIT_PCT)

    swapped = "min" in columns and "max" in columns and exchanged(matches)
    limit = f"{C_COMP_LIMIT_PCT:g}%"
    for column in columns:
        want = reference.c_comp.column(column)
        got = None if handed.c_comp is None else handed.c_comp.column(column)
        if want is None:
            found.append(not_judged(reference.name, "C_comp", column))
            continue
        if got is None:
            found.append(Finding("error", "c_comp", handed.name, "C_comp", column, math.nan,
                                 want, limit, f"the column is missing or NA; write {want:.4g} F"))
            continue
        error = c_comp_error_pct(got, want)
        if error <= C_COMP_LIMIT_PCT:
            continue
        ratio = got / want
        if swapped and column in ("min", "max"):
            action = exchange_action("C_comp")
        elif abs(ratio / UNIT_FACTOR - 1) <= C_COMP_LIMIT_PCT / 100:
            action = (f"C_comp is {UNIT_FACTOR:g} times the reference, so the unit suffix "
                      f"is wrong; write {want:.4g} F")
        elif abs(ratio * UNIT_FACTOR - 1) <= C_COMP_LIMIT_PCT / 100:
            action = (f"C_comp is 1/{UNIT_FACTOR:g} of the reference, so the unit suffix "
                      f"is wrong; write {want:.4g} F")
        else:
            action = f"C_comp is {100 * (ratio - 1):+.1f}% off; write {want:.4g} F"
        found.append(Finding("error", "c_comp", handed.name, "C_comp", column, got, want,
                             limit, action))
    return found


def not_judged(name, keyword, column):
    return Finding("note", "audit", name, keyword, column, math.nan, math.nan, "NA",
                   "the reference column is NA, so the column is not judged")


# -----------------------------------------------------------------------------
# V-I tables
# -----------------------------------------------------------------------------

class Points(NamedTuple):
    """A V-I table column on the pin axis, sorted by voltage."""
    voltage: np.ndarray
    current: np.ndarray


def pin_points(model, table, column, shift=None):
    """One column of a table against pin voltage, or None where it is NA.

    shift reads a Vcc-relative table as if its axis were pin voltage plus
    shift, which is how a table written against pin voltage lands.
    """
    rows = getattr(model, table)
    current = rows.column(column)
    if any(value is None for value in current):
        return None
    if shift is None:
        try:
            volts = model.pin_voltages(table, column)
        except ValueError as error:
            raise AuditError(str(error)) from None
    else:
        volts = [value + shift for value in rows.voltage]
    volts = np.asarray(volts, float)
    order = np.argsort(volts)
    volts, current = volts[order], np.asarray(current, float)[order]
    if len(volts) < 2 or np.any(np.diff(volts) <= 0):
        raise AuditError(f"model {model.name}: [{table}] {column} needs two or more "
                         "distinct voltages")
    return Points(volts, current)


def judged_voltages(reference, vcc):
    """Rows and interval midpoints of the reference inside -Vcc to 2 Vcc."""
    volts = reference.voltage
    every = np.sort(np.concatenate([volts, (volts[:-1] + volts[1:]) / 2]))
    low, high = -abs(vcc), 2 * abs(vcc)
    return every[(every >= low) & (every <= high)]


class Comparison(NamedTuple):
    voltage: np.ndarray
    got: np.ndarray
    want: np.ndarray
    excess: np.ndarray              # |difference| over the limit, above 1 fails

    @property
    def failed(self):
        return bool(np.any(self.excess > 1.0))

    @property
    def worst(self):
        """Index of the greatest excess; the lowest voltage of equals."""
        return int(np.argmax(self.excess))


def compare_points(got, want, vcc):
    volts = judged_voltages(want, vcc)
    if volts.size == 0:
        raise AuditError(f"no reference row lies inside {-abs(vcc):g} to {2 * abs(vcc):g} V")
    reference = interpolate(want.voltage, want.current, volts)
    handed = interpolate(got.voltage, got.current, volts)
    limit = np.maximum(VI_LIMIT_PCT / 100 * np.abs(reference), VI_LIMIT_AMPS)
    return Comparison(volts, handed, reference, np.abs(handed - reference) / limit)


def driver_strength(comparison, vcc):
    """Shortfall of a driver in percent where every failing point is weaker
    (negative where every one is stronger), else None.

    The figure is the median of 1 - I / I_ref over the points from 0 to Vcc
    that carry more than the current floor.
    """
    failing = comparison.excess > 1.0
    got, want = comparison.got[failing], comparison.want[failing]
    same_sign = np.sign(got) == np.sign(want)
    if not np.all(same_sign):
        return None
    if np.all(np.abs(got) < np.abs(want)):
        sense = 1
    elif np.all(np.abs(got) > np.abs(want)):
        sense = -1
    else:
        return None
    inside = ((comparison.voltage >= 0) & (comparison.voltage <= vcc)
              & (np.abs(comparison.want) > VI_LIMIT_AMPS))
    if not np.any(inside):
        inside = failing
    share = 100 * np.median(1 - comparison.got[inside] / comparison.want[inside])
    if sense * share <= 0:
        return None
    return float(share)


def vi_table(handed, reference, table, keyword, columns):
    found = []
    if getattr(reference, table) is None:
        if getattr(handed, table) is not None:
            for column in columns:
                found.append(Finding("error", "vi", handed.name, keyword, column, math.nan,
                                     math.nan, "present", "the reference has no such table; "
                                     "remove it or audit against a reference that has one"))
        return found
    limit = f"{VI_LIMIT_PCT:g}% or {VI_LIMIT_AMPS * 1e3:g} mA"
    if getattr(handed, table) is None:
        for column in columns:
            found.append(Finding("error", "vi", handed.name, keyword, column, math.nan,
                                 math.nan, limit, "the table is missing; add it"))
        return found

    vcc = {column: reference.voltage_range.column(column) for column in COLUMNS}
    wanted = {column: pin_points(reference, table, column) for column in COLUMNS}
    handed_vcc = {}
    for column in COLUMNS:
        try:
            handed_vcc[column] = handed.reference(table, column)
        except ValueError:
            handed_vcc[column] = None

    def moved(got_column, want_column):
        """The handed column's numbers placed in another column, whose own
        reference voltage then sets their pin voltages."""
        if handed_vcc[got_column] is None or handed_vcc[want_column] is None:
            return None
        points = pin_points(handed, table, got_column)
        if points is None:
            return None
        shift = handed_vcc[want_column] - handed_vcc[got_column]
        return Points(points.voltage + shift, points.current)

    def matches(got_column, want_column):
        got = moved(got_column, want_column)
        want = wanted[want_column]
        if got is None or want is None or vcc[want_column] is None:
            return False
        return not compare_points(got, want, vcc[want_column]).failed

    swapped = "min" in columns and "max" in columns and exchanged(matches)
    for column in columns:
        want = wanted[column]
        if want is None or vcc[column] is None:
            found.append(not_judged(reference.name, keyword, column))
            continue
        if handed_vcc[column] is None:
            found.append(Finding("error", "vi", handed.name, keyword, column, math.nan,
                                 math.nan, limit, "the column has no reference voltage; "
                                 "write [Voltage Range] or the table's reference keyword"))
            continue
        got = pin_points(handed, table, column)
        if got is None:
            found.append(Finding("error", "vi", handed.name, keyword, column, math.nan,
                                 math.nan, limit, "the column is NA; write it"))
            continue
        comparison = compare_points(got, want, vcc[column])
        if not comparison.failed:
            continue
        worst = comparison.worst
        count = int(np.sum(comparison.excess > 1.0))
        at = (f"{count} of {len(comparison.voltage)} points off, worst at "
              f"{comparison.voltage[worst]:.4g} V on the pin")
        action = vi_action(handed, table, keyword, column, comparison, swapped, handed_vcc,
                           wanted, vcc)
        found.append(Finding("error", "vi", handed.name, keyword, column,
                             float(comparison.got[worst]), float(comparison.want[worst]),
                             limit, f"{at}; {action}"))
    return found


def vi_action(handed, table, keyword, column, comparison, swapped, handed_vcc, wanted, vcc):
    if swapped and column in ("min", "max"):
        return exchange_action(keyword)
    rows = getattr(handed, table)
    if rows.relative:
        # Written against pin voltage at the Vcc of column k, the axis holds
        # Vcc(k) - u where u is the proper Vcc - V(pin), so the pin voltage
        # of this column is the axis value plus Vcc(column) - Vcc(k).
        for source in dict.fromkeys((column, "typ", "min", "max")):
            if handed_vcc[source] is None:
                continue
            shift = handed_vcc[column] - handed_vcc[source]
            got = shifted_points(handed, table, column, shift)
            if got is not None and not compare_points(got, wanted[column], vcc[column]).failed:
                where = "" if source == column else f" at the {source} column's Vcc"
                return (f"{keyword} is written against pin voltage{where}; write it "
                        "against Vcc - V(pin)")
    if table in DRIVERS:
        share = driver_strength(comparison, vcc[column])
        if share is not None:
            sense = "weaker" if share > 0 else "stronger"
            return (f"the {DRIVERS[table]} is {abs(share):.0f}% {sense} than the reference "
                    f"(median from 0 to Vcc); recharacterise {keyword} for the column")
    return f"regenerate {keyword} for the column"


def shifted_points(model, table, column, shift):
    try:
        return pin_points(model, table, column, shift)
    except AuditError:
        return None


# -----------------------------------------------------------------------------
# Waveforms by playback
# -----------------------------------------------------------------------------

class Edge(NamedTuple):
    """Far-end figures of one playback."""
    direction: int                  # +1 rising, -1 falling
    t50: float
    t2080: float


def table_end(model):
    """Last time the model's switching moves in one column's playback."""
    ends = [wave.time[-1] for wave in model.rising + model.falling]
    if model.ramp is not None:
        ends += [slope.dt / RAMP_SHARE for slope in (model.ramp.rising, model.ramp.falling)
                 if slope is not None]
    return max(ends) if ends else 0.0


def play_edge(model, edge, vcc, stop_after, loads):
    """Figures of one edge into every load; raises on any failure."""
    found = {}
    for load in loads:
        # The playback's grid ends on a whole step, so the stop is rounded
        # up to one; a stop between steps would end the run short of it.
        stop = max(load.window, stop_after + timing.SETTLE_SPAN)
        stop = math.ceil(round(stop / STEP, 6)) * STEP
        result = play(model, edge, load.solver_load(Supply(vcc)), stop=stop)
        what = f"{edge} edge into {load.text}"
        timing.reached(result.time, stop, what)
        times = timing.figures(result.time, result.far, what=what)
        direction = 1 if result.far[-1] > result.far[0] else -1
        found[(load.name, edge)] = Edge(direction, times["t50"], times["t2080"])
    return found


def reference_edge(model, edge, vcc, stop_after, loads):
    """play_edge, kept for later audits against the same reference column."""
    key = (hashlib.sha256(pickle.dumps(model)).hexdigest(), edge, vcc, stop_after,
           tuple(loads))
    if key not in PLAYED:
        if len(PLAYED) >= PLAYED_LIMIT:
            PLAYED.pop(next(iter(PLAYED)))
        PLAYED[key] = play_edge(model, edge, vcc, stop_after, loads)
    return PLAYED[key]


def waveforms(handed_file, reference_file, handed, reference, column, loads, flagged):
    waves = reference.rising_waveforms + reference.falling_waveforms
    vcc = reference.voltage_range.column(column)
    if vcc is None or any(value is None for wave in waves for value in wave.column(column)):
        return [not_judged(reference.name, keyword, column)
                for keyword in EDGE_KEYWORDS.values()]
    try:
        reference_model = PadModel.from_ibis(reference_file, reference.name, column)
    except SolverError as error:
        raise AuditError(f"reference model {reference.name} {column}: {error}") from None
    try:
        handed_model = PadModel.from_ibis(handed_file, handed.name, column)
    except SolverError as error:
        return [unplayable(handed.name, edge, column, str(error)) for edge in timing.EDGES]

    stop_after = max(table_end(reference_model), table_end(handed_model))
    want, got, failed = {}, {}, {}
    for edge in timing.EDGES:
        try:
            want.update(reference_edge(reference_model, edge, vcc, stop_after, loads))
        except (SolverError, timing.TimingError) as error:
            raise AuditError(f"reference model {reference.name} {column}: {error}") from None
        try:
            got.update(play_edge(handed_model, edge, vcc, stop_after, loads))
        except (SolverError, timing.TimingError) as error:
            failed[edge] = str(error)
    return judge_edges(got, want, handed.name, column, loads, flagged, failed)


def unplayable(name, edge, column, reason):
    return Finding("error", "playback", name, EDGE_KEYWORDS[edge], column, math.nan, math.nan,
                   "played", f"the {edge} edge cannot be played: {reason}")


def time_error_pct(value, reference, what):
    if not reference > 0:
        raise AuditError(f"{what}: the reference time {reference!r} is not positive")
    return 100.0 * abs(value - reference) / reference


class Judged(NamedTuple):
    load: timing.Load
    handed: Edge
    reference: Edge
    t50_pct: float                  # after the offset is removed
    t2080_pct: float


def edge_group(got, want, loads, got_edge, want_edge):
    """Offset and per-load errors of one handed edge against a reference edge.

    The offset is the mean 50% difference over the loads. Returns None
    where a handed playback runs the other way.
    """
    rows = []
    for load in loads:
        handed, reference = got[(load.name, got_edge)], want[(load.name, want_edge)]
        if handed.direction != reference.direction:
            return None
        rows.append((load, handed, reference))
    offset = float(np.mean([handed.t50 - reference.t50 for _, handed, reference in rows]))
    judged = []
    for load, handed, reference in rows:
        what = f"{load.text} {want_edge}"
        judged.append(Judged(load, handed, reference,
                             time_error_pct(handed.t50 - offset, reference.t50, what + " 50%"),
                             time_error_pct(handed.t2080, reference.t2080,
                                            what + " 20 to 80%")))
    return offset, judged


def group_passes(group):
    return group is not None and all(row.t50_pct <= TIME_LIMIT_PCT
                                     and row.t2080_pct <= TIME_LIMIT_PCT for row in group[1])


def judge_edges(got, want, name, column, loads, flagged=(), failed=None):
    """Findings of one column from the playback figures of both files.

    got and want map (load name, edge) to Edge, and failed maps an edge
    whose handed playback failed to the reason. The worst load is the one
    of greatest error; the first in load order of equals.
    """
    failed = failed or {}
    cause = ""
    if flagged:
        cause = f"; {', '.join(flagged)} of the column is flagged, so correct that first"
    found = [unplayable(name, edge, column, failed[edge] + cause)
             for edge in timing.EDGES if edge in failed]
    groups = {edge: edge_group(got, want, loads, edge, edge)
              for edge in timing.EDGES if edge not in failed}
    limit = f"{TIME_LIMIT_PCT:g}%"
    if not failed and all(group is None for group in groups.values()):
        crossed = [edge_group(got, want, loads, edge, other)
                   for edge, other in zip(timing.EDGES, reversed(timing.EDGES))]
        if all(group_passes(group) for group in crossed):
            for edge in timing.EDGES:
                first = loads[0].name
                found.append(Finding("error", "playback", name, EDGE_KEYWORDS[edge], column,
                                     got[(first, edge)].direction,
                                     want[(first, edge)].direction, "edge sense",
                                     "the rising and falling waveforms are exchanged; "
                                     "exchange them back"))
            return found

    for edge in groups:
        keyword = EDGE_KEYWORDS[edge]
        group = groups[edge]
        if group is None:
            sense = "falls" if edge == "rising" else "rises"
            wrong = next(load.name for load in loads
                         if got[(load.name, edge)].direction != want[(load.name, edge)].direction)
            found.append(Finding("error", "playback", name, keyword, column,
                                 got[(wrong, edge)].direction,
                                 want[(wrong, edge)].direction, "edge sense",
                                 f"the {edge} edge {sense} in playback; regenerate {keyword}"))
            continue
        offset, judged = group
        found.append(Finding("note", "time offset", name, keyword, column, offset, 0.0,
                             "not judged", f"one offset for every {edge} table of the column "
                             f"is removed before the 50% times are compared; {NO_DELAY}"))
        row = max(judged, key=lambda item: item.t50_pct)
        if row.t50_pct > TIME_LIMIT_PCT:
            found.append(Finding(
                "error", "t50", name, keyword, column, row.handed.t50 - offset,
                row.reference.t50, limit,
                f"50% time into {row.load.text} is {row.t50_pct:.1f}% off once the {edge} "
                f"offset of {offset * 1e9:.4g} ns is removed"
                + (cause or f"; put every {keyword} table of the column on one time "
                            "reference, or regenerate them")))
        row = max(judged, key=lambda item: item.t2080_pct)
        if row.t2080_pct > TIME_LIMIT_PCT:
            found.append(Finding(
                "error", "t2080", name, keyword, column, row.handed.t2080,
                row.reference.t2080, limit,
                f"20 to 80% time into {row.load.text} is {row.t2080_pct:.1f}% off"
                + (cause or f"; regenerate {keyword} for the column")))
    return found


# -----------------------------------------------------------------------------
# Output and expectations
# -----------------------------------------------------------------------------

def number(value):
    return "NA" if value is None or (isinstance(value, float) and math.isnan(value)) \
        else f"{value:.6g}"


def as_text(found):
    """One line a finding, every field in its own aligned column."""
    rows = [(finding.severity, finding.rule, finding.model, finding.keyword, finding.column,
             number(finding.measured), number(finding.reference), finding.limit,
             finding.action) for finding in found]
    if not rows:
        return ""
    widths = [max(len(row[index]) for row in rows) for index in range(8)]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) if index not in (5, 6) else cell.rjust(width)
                 for index, (cell, width) in enumerate(zip(row[:8], widths))]
        lines.append("  ".join(cells + [row[8]]))
    return "\n".join(lines)


def read_expected(path):
    """Expected error findings as (keyword, column), one a line.

    A line holds the keyword and then the column; '#' starts a comment.
    """
    expected = set()
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AuditError(f"expected findings {path}: {error}") from None
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        keyword, _, column = line.rpartition(" ")
        keyword = keyword.strip()
        if not keyword or column not in COLUMNS:
            raise AuditError(f"{path}:{line_number}: expected 'KEYWORD COLUMN', got {line!r}")
        expected.add((keyword, column))
    if not expected:
        raise AuditError(f"{path}: no expected finding")
    return expected


def unexpected(found, expected):
    """Expected errors that did not stand, and errors that were not expected."""
    stood = {(finding.keyword, finding.column) for finding in errors(found)}
    return sorted(expected - stood), sorted(stood - expected)
