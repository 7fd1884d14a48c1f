# =============================================================================
# kitcap.py   Extracted pad at the kit's PAD capacitance
# =============================================================================

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from handoffaudit.characterise import decks, study
from handoffaudit.ibis.model import COLUMNS
from handoffaudit.kit import corners as kit_corners
from handoffaudit.kit import liberty
from handoffaudit.kit.extract import capacitance, device_nodes, junction_area
from handoffaudit.kit.netlist import CELL, NetlistError, logical_lines, split_subckts
from handoffaudit.spice import runner

BUILD = Path("build")
FOLDER = BUILD / "kitcap"
CACHE = BUILD / "cache"
NET = "PAD"

# Junction parameters by terminal position: drain, source
JUNCTION_KEYS = {0: ("ad", "pd"), 2: ("as", "ps")}

# Factor solve: second point, landing limit on the kit value, refinements
SECOND_FACTOR = 0.5
LANDING = 0.01
REFINEMENTS = 1

# Where the solve asks for a factor of zero or less, one run at this least
# factor measures how near the transform comes to the kit value.
FLOOR_FACTOR = 0.01

# Median sets: the lightest kit loads, and all of them
LIGHT_LOADS = 4
LOAD_SETS = (("1-4", LIGHT_LOADS), ("1-7", None))


class KitcapError(Exception):
    pass


class Unreachable(KitcapError):
    pass


# -----------------------------------------------------------------------------
# Netlist transform
# -----------------------------------------------------------------------------

@dataclass
class Reduction:
    text: str
    capacitors: int         # taken out
    wiring_pf: float        # their sum
    devices: int            # with a scaled junction
    area_um2: float         # PAD junction area after scaling


def scale_junctions(words, positions, factor, line, net=NET):
    keys = {key for position in positions for key in JUNCTION_KEYS[position]}
    out = list(words)
    seen = set()
    for index, word in enumerate(words):
        if "=" not in word:
            continue
        key, value = word.split("=", 1)
        if key.lower() not in keys:
            continue
        try:
            number = float(value)
        except ValueError:
            raise KitcapError(f"unparsed {key} in {line}") from None
        out[index] = f"{key}={number * factor:.6g}"
        seen.add(key.lower())
    missing = sorted(keys - seen)
    if missing:
        raise KitcapError(f"device on {net} without {', '.join(missing)}: {line}")
    return out


def reduce(text, factor, net=NET, cell=CELL):
    """The pad with the net's capacitors out and its junctions scaled."""
    if not (math.isfinite(factor) and factor > 0):
        raise KitcapError(f"junction factor {factor!r} is not positive")
    lines = text.splitlines()
    try:
        blocks = split_subckts(lines)
    except NetlistError as error:
        raise KitcapError(str(error)) from error
    if cell.lower() not in blocks:
        raise KitcapError(f"no subckt {cell}")
    start, end = blocks[cell.lower()]

    body = []
    capacitors = 0
    wiring = 0.0
    devices = 0
    for first, last, line in logical_lines(lines[start:end + 1]):
        original = lines[start + first:start + last + 1]
        words = line.split()
        if not words or words[0][0] in "*.":
            body += original
            continue
        nodes = device_nodes(words)
        kind = words[0][0].upper()

        if kind == "C" and any(node.upper() == net for node in nodes):
            if len(words) < 4:
                raise KitcapError(f"capacitor without a value: {line}")
            try:
                wiring += capacitance(words[3])
            except NetlistError as error:
                raise KitcapError(f"{error} in {line}") from error
            capacitors += 1
            continue

        # Diodes and elements other than C, R and X on the net are refused,
        # because their junctions would keep their full capacitance.
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        if (nodes is None or "diode" in model) and net in (word.upper() for word in words[1:]):
            raise KitcapError(f"element on {net} whose junction is not scaled: {line}")

        if kind == "X" and "fet" in model:
            if len(nodes) != 4:
                raise KitcapError(f"transistor without four terminals: {line}")
            positions = [position for position in JUNCTION_KEYS if nodes[position].upper() == net]
            if positions:
                body.append(" ".join(scale_junctions(words, positions, factor, line, net)))
                devices += 1
                continue
        body += original

    if capacitors == 0:
        raise KitcapError(f"subckt {cell} has no capacitor on {net}")
    if devices == 0:
        raise KitcapError(f"subckt {cell} has no transistor drain or source on {net}")

    note = [f"* kitcap: {capacitors} capacitors on {net} ({wiring * 1e15:.6g} fF) taken out,",
            f"* {net} drain and source junctions of {devices} devices scaled by {factor:.6g}"]
    reduced = "\n".join(note + lines[:start] + body + lines[end + 1:]) + "\n"
    try:
        area = junction_area(reduced, net=net, cell=cell)
    except NetlistError as error:
        raise KitcapError(str(error)) from error
    return Reduction(reduced, capacitors, wiring * 1e12, devices, area)


# -----------------------------------------------------------------------------
# Factor solve
# -----------------------------------------------------------------------------

@dataclass
class Point:
    tag: str
    factor: float
    c_comp: float           # pF
    netlist: Path
    reduction: Reduction


def solve_factor(first, second, target):
    """Junction factor at which the line through two (factor, C_comp) points meets target."""
    (factor_a, c_a), (factor_b, c_b) = first, second
    if not all(math.isfinite(value) for value in (factor_a, c_a, factor_b, c_b, target)):
        raise KitcapError("factor solve: a value is not finite")
    if factor_a == factor_b:
        raise KitcapError(f"factor solve: both points are at factor {factor_a:g}")
    slope = (c_b - c_a) / (factor_b - factor_a)
    if not slope > 0:
        raise KitcapError(f"factor solve: C_comp does not rise with the factor "
                          f"({c_a:.6g} pF at {factor_a:g}, {c_b:.6g} pF at {factor_b:g})")
    factor = factor_a + (target - c_a) / slope
    if not factor > 0:
        raise Unreachable(f"factor solve: {target:.6g} pF needs factor {factor:.4g}, "
                          "which is not positive")
    return factor


def landed(c_comp, target, limit=LANDING):
    if not (math.isfinite(c_comp) and math.isfinite(target) and target > 0):
        raise KitcapError(f"landing of {c_comp!r} pF on {target!r} pF: a value is not usable")
    return abs(c_comp - target) <= limit * target


def nearest_pair(points, target):
    """The two points of distinct factors whose C_comp lies nearest the target."""
    ranked = sorted(points, key=lambda point: abs(point.c_comp - target))
    first = ranked[0]
    second = next((point for point in ranked[1:] if point.factor != first.factor), None)
    if second is None:
        raise KitcapError("factor solve: fewer than two factors measured")
    return first, second


# -----------------------------------------------------------------------------
# C_comp runs
# -----------------------------------------------------------------------------

def ccomp_run(corner, netlist, tag, folder=FOLDER):
    """Driver-off ramp from 0 V to Vcc with the input buffer disabled."""
    header = decks.kit_header(corner, netlist)
    return runner.Run(f"ccomp/{corner.column}/{tag}", folder / "ccomp" / corner.column / tag,
                      decks.ccomp_ramp_deck(corner, header, 0.0, corner.vcc),
                      ["ramp.txt", "run.log"], key_inputs=[Path(netlist).read_text()],
                      files={".spiceinit": decks.SPICEINIT},
                      placeholders={os.path.abspath(netlist): "NETLIST"})


def read_ccomp(path, vcc):
    """C_comp (pF) from a ramp run's charge over swing."""
    try:
        value = study.ramp_capacitance(path, vcc) * 1e12
    except study.StudyError as error:
        raise KitcapError(str(error)) from error
    if not value > 0:
        raise KitcapError(f"{path}: C_comp {value:.6g} pF is not positive")
    return value


def measure(requests, source, corners, folder, jobs):
    """One pool of C_comp runs; requests are (column, factor, tag)."""
    runs = []
    reductions = []
    for column, factor, tag in requests:
        reduction = reduce(source, factor)
        path = folder / "netlist" / f"{column}_{tag}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(reduction.text)
        runs.append(ccomp_run(corners[column], path, tag, folder))
        reductions.append((path, reduction))
    results = runner.execute_all(runs, cache_dir=CACHE, jobs=jobs)

    points = []
    for (column, factor, tag), run, (path, reduction) in zip(requests, runs, reductions):
        value = read_ccomp(results[run.name]["ramp.txt"], corners[column].vcc)
        points.append((column, Point(tag, factor, value, path, reduction)))
    return points


def floor_point(points):
    return next((point for point in points if point.tag == "floor"), None)


def next_factor(points, target):
    """Factor and tag of the next C_comp run, or None once landed or out of reach."""
    if landed(points[-1].c_comp, target):
        return None
    floor = floor_point(points)
    if floor is not None and floor.c_comp > target:
        return None
    first, second = nearest_pair(points, target)
    try:
        factor = solve_factor((first.factor, first.c_comp), (second.factor, second.c_comp),
                              target)
    except Unreachable:
        return None if floor is not None else (FLOOR_FACTOR, "floor")
    return float(f"{factor:.6g}"), "solved" if len(points) == 2 else f"refined{len(points) - 2}"


def outcome(points, target):
    if landed(points[-1].c_comp, target):
        return "landed"
    floor = floor_point(points)
    if floor is not None and floor.c_comp > target:
        return "unreachable"
    return "missed"


def find_factors(source, columns, corners, kits, folder, jobs):
    """Per column, every C_comp point in run order."""
    points = {column: [] for column in columns}
    targets = {column: kits[column].capacitance for column in columns}

    requests = [(column, factor, tag) for column in columns
                for factor, tag in ((1.0, "unit"), (SECOND_FACTOR, "second"))]
    for column, point in measure(requests, source, corners, folder, jobs):
        points[column].append(point)

    # one solve, then the refinements
    for _ in range(1 + REFINEMENTS):
        requests = []
        for column in columns:
            step = next_factor(points[column], targets[column])
            if step is not None:
                requests.append((column, *step))
        if not requests:
            break
        for column, point in measure(requests, source, corners, folder, jobs):
            points[column].append(point)
    return points


# -----------------------------------------------------------------------------
# Medians
# -----------------------------------------------------------------------------

def load_medians(rows, count=None):
    """Signed and size medians per table over the lightest count loads (None: all)."""
    loads = sorted({row[1] for row in rows})
    if count is not None:
        if not 0 < count <= len(loads):
            raise KitcapError(f"{count} lightest loads asked of {len(loads)}")
        loads = loads[:count]
    chosen = set(loads)
    medians = {}
    for name in liberty.TABLES:
        errors = [row[5] for row in rows if row[0] == name and row[1] in chosen]
        if len(errors) != len(loads):
            raise KitcapError(f"{name}: {len(errors)} errors for {len(loads)} loads")
        try:
            medians[name] = (study.median(errors), study.median([abs(error) for error in errors]))
        except study.StudyError as error:
            raise KitcapError(f"{name}: {error}") from error
    return medians


# Study label of the reduced netlist by the outcome of the factor solve
STUDY_LABELS = {"landed": "kitcap", "unreachable": "floor"}


@dataclass
class Column:
    corner: object
    kit: object
    points: list
    status: str
    full: study.Result
    reduced: object         # study.Result, or None where the solve missed
    times: dict             # study label to ngspice elapsed seconds

    @property
    def label(self):
        return STUDY_LABELS.get(self.status)


def run_studies(source_path, columns, corners, kits, points, folder, jobs):
    statuses = {column: outcome(points[column], kits[column].capacitance)
                for column in columns}
    runs = []
    for column in columns:
        runs.append(study.study_run(corners[column], kits[column], source_path, "extracted",
                                    build=folder))
        label = STUDY_LABELS.get(statuses[column])
        if label is not None:
            runs.append(study.study_run(corners[column], kits[column],
                                        points[column][-1].netlist, label, build=folder))
    results = runner.execute_all(runs, cache_dir=CACHE, jobs=jobs)

    found = {}
    for column in columns:
        evaluated = {}
        times = {}
        for label in ("extracted", STUDY_LABELS.get(statuses[column])):
            if label is None:
                continue
            paths = results[f"{label}/{column}"]
            evaluated[label] = study.evaluate(corners[column], kits[column], paths)
            study.write_results(evaluated[label], corners[column], folder / "study" / label)
            times[label] = study.run_times(paths["run.log"])[0]
        found[column] = Column(corners[column], kits[column], points[column], statuses[column],
                               evaluated["extracted"],
                               evaluated.get(STUDY_LABELS.get(statuses[column])), times)
    return found


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def studies(entry):
    pairs = [("extracted", 1.0, entry.full)]
    if entry.reduced is not None:
        pairs.append((entry.label, entry.points[-1].factor, entry.reduced))
    return pairs


def csv_rows(found):
    rows = []
    for column, entry in found.items():
        kit_pf = entry.kit.capacitance
        rows.append((column, "kit", "", "pad_capacitance", "", f"{kit_pf:.7g}", "pF"))
        rows.append((column, "wiring_out", f"{entry.points[-1].factor:.6g}", "outcome", "",
                     entry.status, ""))
        for point in entry.points:
            rows.append((column, f"wiring_out_{point.tag}", f"{point.factor:.6g}", "c_comp",
                         "", f"{point.c_comp:.6g}", "pF"))
            rows.append((column, f"wiring_out_{point.tag}", f"{point.factor:.6g}",
                         "c_comp_over_kit", "", f"{100 * (point.c_comp / kit_pf - 1):.4f}", "%"))
        for label, factor, result in studies(entry):
            rows.append((column, label, f"{factor:.6g}", "pin_ramp_disabled", "",
                         f"{result.capacitance['ramp_disabled']:.6g}", "pF"))
            for loads, count in LOAD_SETS:
                for name, (signed, size) in load_medians(result.rows, count).items():
                    rows.append((column, label, f"{factor:.6g}", f"median_{name}", loads,
                                 f"{signed:.4f}", "%"))
                    rows.append((column, label, f"{factor:.6g}", f"median_abs_{name}", loads,
                                 f"{size:.4f}", "%"))
    return rows


def write_csv(found, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("column", "netlist", "factor", "figure", "loads", "value", "unit"))
        writer.writerows(csv_rows(found))


OUTCOMES = {
    "landed": "C_comp within {limit:g}% of the kit value at factor {factor:.4g}",
    "unreachable": "kit value out of reach, C_comp {over:+.2f}% at the least factor {factor:g}",
    "missed": "C_comp {over:+.2f}% from the kit value after the refinement, no study",
}


def summary(column, entry):
    kit_pf = entry.kit.capacitance
    last = entry.points[-1]
    over = 100 * (last.c_comp / kit_pf - 1)
    lines = [f"{column} ({entry.corner.library}), kit PAD capacitance {kit_pf:.6g} pF",
             "  " + OUTCOMES[entry.status].format(limit=100 * LANDING, factor=last.factor,
                                                  over=over),
             f"  wiring out: {last.reduction.capacitors} capacitors, "
             f"{last.reduction.wiring_pf * 1e3:.1f} fF",
             f"  {'run':<10} {'factor':>8} {'area (um2)':>10} {'C_comp (pF)':>12} "
             f"{'over kit':>9}"]
    for point in entry.points:
        lines.append(f"  {point.tag:<10} {point.factor:>8.4g} {point.reduction.area_um2:>10.2f} "
                     f"{point.c_comp:>12.5g} {100 * (point.c_comp / kit_pf - 1):>8.2f}%")

    pairs = studies(entry)
    lines.append("  study pin ramp, input disabled (pF): " + ", ".join(
        f"{label} {result.capacitance['ramp_disabled']:.5g}" for label, _, result in pairs))
    lines.append("  ngspice elapsed (s): " + ", ".join(
        f"{label} {entry.times[label]:.0f}" for label, _, _ in pairs))
    medians = {(label, loads): load_medians(result.rows, count)
               for label, _, result in pairs for loads, count in LOAD_SETS}
    for position, title in ((1, "median |e| (%)"), (0, "median e (%)")):
        lines.append(f"  {title:<16} " + " ".join(
            f"{label + ' ' + loads:>15}" for loads, _ in LOAD_SETS for label, _, _ in pairs))
        for name in liberty.TABLES:
            lines.append(f"  {name:<16} " + " ".join(
                f"{medians[(label, loads)][name][position]:>15.1f}" for loads, _ in LOAD_SETS
                for label, _, _ in pairs))
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run(netlist, columns, jobs=2, folder=FOLDER, stream=sys.stdout):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise KitcapError(f"{netlist}: netlist not found")
    study.check_ports(netlist)
    source = netlist.read_text()
    corners = {column: kit_corners.load(column) for column in columns}
    kits = {column: liberty.read(column) for column in columns}

    points = find_factors(source, columns, corners, kits, folder, jobs)
    for column in columns:
        study.check_ports(points[column][-1].netlist)
    found = run_studies(netlist, columns, corners, kits, points, folder, jobs)

    write_csv(found, folder / "kitcap.csv")
    text = "\n\n".join(summary(column, entry) for column, entry in found.items())
    (folder / "kitcap.txt").write_text(text + "\n")
    print(text, file=stream)
    print(f"wrote {folder / 'kitcap.csv'} and {folder / 'kitcap.txt'}", file=stream)

    # The reported figure exists only where every column landed
    short = [f"{column} ({entry.status})" for column, entry in found.items()
             if entry.status != "landed"]
    if short:
        raise KitcapError("kit PAD capacitance not reached at " + ", ".join(short))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m handoffaudit.characterise.kitcap")
    parser.add_argument("--netlist", required=True, help="extracted pad netlist")
    parser.add_argument("--columns", default="typ,min,max")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    columns = [column for column in arguments.columns.split(",") if column]
    unknown = [column for column in columns if column not in COLUMNS]
    if unknown or not columns:
        raise SystemExit(f"kitcap: columns {columns}; known: {', '.join(COLUMNS)}")
    try:
        run(arguments.netlist, columns, jobs=arguments.jobs)
    except (KitcapError, study.StudyError, runner.RunError, liberty.LibertyError,
            kit_corners.CornerError, NetlistError) as error:
        raise SystemExit(f"kitcap: {error}")


if __name__ == "__main__":
    sys.exit(main())
