# =============================================================================
# netcheck.py   PAD junction and OUT / OE_N pin checks of a netlist
# =============================================================================

import csv
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from handoffaudit.characterise import build, decks, study
from handoffaudit.kit import corners as kit_corners
from handoffaudit.kit import junction, liberty
from handoffaudit.spice import runner

BUILD = Path("build")

# Limits
JUNCTION_LIMIT_PCT = 10.0
PIN_RATIO          = 1.35

PINS = ("OUT", "OE_N")

# Outputs of the zeroed run, and the AC C_comp file of the full netlist's
# run, which is the reference build's DC run
OUTPUTS = ("ccomp_ramp.txt", "ccomp_ac.txt")
FULL_AC = "ccomp.txt"

CSV_FIELDS = ("corner", "item", "value_pf", "reference_pf", "deviation", "limit", "result")


class NetcheckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

DECK = Template("""\
* netcheck: driver-off C_comp at ${column}
${header}
.temp ${temp}
${state}

* unit ramp, scaled per pin by the gain of its VCVS
VUNIT    unit     0         pwl(0 0 ${ramp_time} 1)

* PAD source, through RPAD
RPAD     pad      pin       ${r_open}
VPAD     pin      pad_step  dc 0 ac 1
EPAD     pad_step 0         unit 0 0

.options klu abstol=${abstol}
.control
set num_threads=1
set wr_singlescale
${analyses}
rusage all
quit 0
.endc
.end
""")

def state(corner):
    """Pad state of the kit's OUT to PAD arc, with OUT and OE_N on ramp sources."""
    try:
        return decks.ramp_state(corner)
    except decks.DeckError as error:
        raise NetcheckError(str(error)) from None


def ccomp_lines(corner):
    vccd = decks.volts(corner.vccd)
    lines = ["* C_comp, driver off and input buffer disabled",
             f"alter VOE_N dc = {vccd}", f"alter VINP_DIS dc = {vccd}",
             f"alter RPAD = {study.R_CLOSED:g}"]
    lines += decks.ccomp_ramp_lines(corner) + ["set appendwrite"]
    for bias in decks.ccomp_biases(corner.vcc):
        lines += [f"alter VPAD dc = {decks.volts(bias)}",
                  f"ac lin 1 {decks.CCOMP_FREQUENCY:g} {decks.CCOMP_FREQUENCY:g}",
                  "wrdata ccomp_ac.txt imag(-i(VPAD))"]
    return lines + ["unset appendwrite", "alter VPAD dc = 0"]


def deck(corner, header):
    return DECK.substitute(
        column=corner.column or corner.library, header=header,
        temp=decks.volts(corner.temperature), state=state(corner),
        ramp_time=f"{study.RAMP_TIME:g}", r_open=f"{study.R_OPEN:g}",
        abstol=f"{decks.DC_ABSTOL:g}", analyses="\n".join(ccomp_lines(corner)))


def outputs():
    return list(OUTPUTS) + ["run.log"]


def check_run(name, corner, netlist, folder, header=None):
    """One ngspice run of a netlist at a corner, keyed without its paths."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NetcheckError(f"{netlist}: netlist not found")
    if header is None:
        header = decks.kit_header(corner, netlist)
    return runner.Run(name, Path(folder), deck(corner, header), outputs(),
                      key_inputs=[netlist.read_text()],
                      files={".spiceinit": decks.SPICEINIT},
                      placeholders={os.path.abspath(netlist): "NETLIST"})


def full_run(name, corner, netlist, folder):
    """The reference build's DC run of the netlist, which holds the full figures.

    Its key is the build's, so whichever of the build and netcheck runs
    first leaves it in the cache for the other.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NetcheckError(f"{netlist}: netlist not found")
    return build.dc_run(corner, netlist, folder, name)


def netcheck_runs(corners, netlist, zeroed, folder):
    """The full runs, then the zeroed runs, each in the build's order of its dc runs.

    The pool takes runs in order, and the full runs are the longest, so the
    longest of them goes first and no core idles through the last one.
    """
    rank = {name: index for index, name in enumerate(build.RUN_ORDER)}
    order = sorted(corners, key=lambda column: rank.get(f"{column}/dc", len(rank)))
    runs = [full_run(f"{column}/full", corners[column], netlist, folder / column / "full")
            for column in order]
    return runs + [check_run(f"{column}/zeroed", corners[column], zeroed,
                             folder / column / "zeroed") for column in order]


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NetcheckError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise NetcheckError(f"{what} is not finite")
    return value


def junction_error(difference, hand, column):
    """Error (%) of the simulated PAD junction capacitance against the hand one."""
    difference = finite(difference, f"{column}: PAD junction capacitance")
    hand = finite(hand, f"{column}: hand calculation")
    if not hand > 0:
        raise NetcheckError(f"{column}: hand calculation {hand:g} pF is not positive")
    return 100.0 * (difference - hand) / hand


def check_junction(difference, hand, column):
    error = junction_error(difference, hand, column)
    if abs(error) > JUNCTION_LIMIT_PCT:
        raise NetcheckError(
            f"{column}: PAD junction capacitance {difference:.4f} pF (C_comp less the zeroed "
            f"copy's) is {error:+.1f}% from the hand calculation {hand:.4f} pF "
            f"(limit {JUNCTION_LIMIT_PCT:g}%)")
    return error


def pin_ratio(measured, kit, pin, column):
    """The larger of measured / kit and kit / measured."""
    measured = finite(measured, f"{column}: {pin} capacitance")
    kit = finite(kit, f"{column}: kit {pin} capacitance")
    if not (measured > 0 and kit > 0):
        raise NetcheckError(f"{column}: {pin} capacitance {measured:g} pF or kit value "
                            f"{kit:g} pF is not positive")
    return max(measured / kit, kit / measured)


def check_pin(measured, kit, pin, column):
    ratio = pin_ratio(measured, kit, pin, column)
    if ratio > PIN_RATIO:
        raise NetcheckError(
            f"{column}: {pin} capacitance {measured * 1e3:.2f} fF is {ratio:.3f} times from "
            f"the kit Liberty's {kit * 1e3:.2f} fF (limit {PIN_RATIO:g})")
    return ratio


# -----------------------------------------------------------------------------
# Measurements and rows
# -----------------------------------------------------------------------------

@dataclass
class CornerResult:
    column: str
    rows: list = field(default_factory=list)      # dicts keyed by CSV_FIELDS
    failures: list = field(default_factory=list)

    def add(self, item, value=None, reference=None, deviation="", limit="", result=""):
        self.rows.append({"corner": self.column, "item": item,
                          "value_pf": "" if value is None else f"{value:.5g}",
                          "reference_pf": "" if reference is None else f"{reference:.5g}",
                          "deviation": deviation, "limit": limit, "result": result})

    def fail(self, item, message):
        self.failures.append(message)
        self.add(item, result="cannot run")


def capacitances(paths, corner, ac="ccomp_ac.txt"):
    """Ramp and AC C_comp (pF) of one run."""
    try:
        ramp = study.ramp_capacitance(paths["ccomp_ramp.txt"], corner.vcc) * 1e12
        ac = study.ac_capacitance(paths[ac], corner.vcc) * 1e12
    except (study.StudyError, KeyError) as error:
        raise NetcheckError(f"{corner.column}: {error}") from None
    return ramp, ac


def pin_capacitance(paths, name, corner):
    try:
        return study.ramp_capacitance(paths[name], corner.vccd) * 1e12
    except (study.StudyError, KeyError) as error:
        raise NetcheckError(f"{corner.column}: {error}") from None


def evaluate(corner, full, zeroed, estimate, kit_pins):
    """Rows and failures of one corner from the outputs of the DC and zeroed runs."""
    result = CornerResult(corner.column)
    try:
        full_ramp, full_ac = capacitances(full, corner, FULL_AC)
        zeroed_ramp, zeroed_ac = capacitances(zeroed, corner)
    except NetcheckError as error:
        result.fail("C_comp", str(error))
        return result
    hand = estimate.total * 1e12
    result.add("C_comp full, ramp", full_ramp)
    result.add("C_comp zeroed, ramp", zeroed_ramp)
    result.add("C_comp full, AC 1 MHz", full_ac)
    result.add("C_comp zeroed, AC 1 MHz", zeroed_ac)
    result.add("hand calculation, area", estimate.area * 1e12)
    result.add("hand calculation, sidewall", estimate.sidewall * 1e12)

    # The AC difference is shown beside the ramp's, which the check takes.
    error = junction_error(full_ac - zeroed_ac, hand, corner.column)
    result.add("PAD junction, AC difference", full_ac - zeroed_ac, hand, f"{error:+.2f}%")
    difference = full_ramp - zeroed_ramp
    error = junction_error(difference, hand, corner.column)
    try:
        check_junction(difference, hand, corner.column)
        verdict = "pass"
    except NetcheckError as miss:
        result.failures.append(str(miss))
        verdict = "MISS"
    result.add("PAD junction, ramp difference", difference, hand, f"{error:+.2f}%",
               f"{JUNCTION_LIMIT_PCT:g}%", verdict)

    for pin in PINS:
        try:
            measured = pin_capacitance(full, f"{pin.lower()}_ramp.txt", corner)
        except NetcheckError as error:
            result.fail(f"{pin} pin", str(error))
            continue
        kit = kit_pins[pin]
        ratio = pin_ratio(measured, kit, pin, corner.column)
        try:
            check_pin(measured, kit, pin, corner.column)
            verdict = "pass"
        except NetcheckError as miss:
            result.failures.append(str(miss))
            verdict = "MISS"
        result.add(f"{pin} pin", measured, kit, f"{ratio:.3f}x", f"{PIN_RATIO:g}x", verdict)
    return result


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

HEADINGS = {"corner": "corner", "item": "figure", "value_pf": "value (pF)",
            "reference_pf": "reference (pF)", "deviation": "deviation", "limit": "limit",
            "result": "result"}


def table(rows):
    widths = {key: max([len(HEADINGS[key])] + [len(row[key]) for row in rows])
              for key in CSV_FIELDS}
    lines = ["  ".join(HEADINGS[key].ljust(widths[key]) if key in ("corner", "item")
                       else HEADINGS[key].rjust(widths[key]) for key in CSV_FIELDS)]
    for row in rows:
        lines.append("  ".join(row[key].ljust(widths[key]) if key in ("corner", "item")
                               else row[key].rjust(widths[key]) for key in CSV_FIELDS))
    return "\n".join(line.rstrip() for line in lines)


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CSV_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

def zeroed_copy(netlist, folder):
    """The netlist with the PAD junction geometry zeroed, written beside the runs."""
    text = Path(netlist).read_text()
    try:
        zeroed = junction.scale_junctions(text, 0.0)
    except junction.JunctionError as error:
        raise NetcheckError(f"{netlist}: {error}") from None
    path = Path(folder) / f"{Path(netlist).stem}_zeroed.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(zeroed)
    return path


def run_netcheck(netlist, columns, jobs=None, build_dir=BUILD, stream=sys.stdout):
    """Both checks at the columns; returns the rows and the failures."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NetcheckError(f"{netlist}: netlist not found")
    study.check_ports(netlist)
    folder = build_dir / "netcheck"
    devices = junction.mos_devices(netlist.read_text())
    zeroed = zeroed_copy(netlist, folder)

    # hand calculations and kit figures first, as they cost no ngspice time
    corners = {column: kit_corners.load(column) for column in columns}
    estimates, kit_pins = {}, {}
    for column, corner in corners.items():
        try:
            estimates[column] = junction.hand_capacitance(
                devices, junction.corner_library(corner), corner)
        except junction.JunctionError as error:
            raise NetcheckError(f"{column}: hand calculation: {error}") from None
        kit_pins[column] = {pin: liberty.pin_capacitance(column, pin) for pin in PINS}

    runs = netcheck_runs(corners, netlist, zeroed, folder)
    results = runner.execute_all(runs, cache_dir=build_dir / "cache", jobs=jobs)

    rows, failures = [], []
    for column, corner in corners.items():
        result = evaluate(corner, results[f"{column}/full"], results[f"{column}/zeroed"],
                          estimates[column], kit_pins[column])
        rows += result.rows
        failures += result.failures

    path = write_csv(rows, folder / "netcheck.csv")
    print(table(rows), file=stream)
    print(f"wrote {path}", file=stream)
    return rows, failures
