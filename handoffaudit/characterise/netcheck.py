# =============================================================================
# netcheck.py   PAD junction and OUT / OE_N pin checks of a netlist
# =============================================================================

import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from handoffaudit.characterise import decks, runner, study
from handoffaudit.kit import corners as kit_corners
from handoffaudit.kit import junction, liberty

BUILD = Path("build")

# Limits
JUNCTION_LIMIT_PCT = 10.0
PIN_RATIO          = 1.35

# OUT and OE_N swing to VCCD over the C_comp ramp time, then hold while the
# pad settles
PINS        = ("OUT", "OE_N")
SETTLE_TIME = 10e-9

# The pin runs let the step grow to 0.1 ns away from the edges. Against the
# 20 ps limit of the C_comp ramp this moved both figures by 0.03% at tt and
# took a quarter of the time.
PIN_STEP_LIMIT = 100e-12

OUTPUTS_CCOMP = ("ccomp_ramp.txt", "ccomp_ac.txt")
OUTPUTS_PINS  = ("out_ramp.txt", "oe_n_ramp.txt")

CSV_FIELDS = ("corner", "item", "value_pf", "reference_pf", "deviation", "limit", "result")


class NetcheckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

DECK = Template("""\
* netcheck: driver-off C_comp${pins_title} at ${column}
${header}
.temp ${temp}
${state}

* unit ramp, scaled per pin by the gain of its VCVS
VUNIT    unit     0         pwl(0 0 ${ramp_time} 1)

* PAD source, through RPAD
RPAD     pad      pin       ${r_open}
VPAD     pin      pad_step  dc 0 ac 1
EPAD     pad_step 0         unit 0 0

.options klu
.control
set num_threads=1
set wr_singlescale
${analyses}
rusage all
quit 0
.endc
.end
""")

VOE_N_LINE = re.compile(r"^VOE_N\s+oe_n\s+0\s+\S+[ \t]*$", re.M)


def state(corner):
    """Pad state of the kit's OUT to PAD arc, with OUT and OE_N on ramp sources.

    Each of the two pins is a level source in series with a VCVS of the
    unit ramp, so that an alter of the gain starts the pin's swing.
    """
    out_source = ("EOUT       out_step  0         unit 0 0\n"
                  "VOUT_LEVEL out       out_step  0")
    text = decks.pad_state(corner, "low", out_source=out_source)
    text, count = VOE_N_LINE.subn("VOE_N    oe_n     oe_step  0\n"
                                  "EOE_N    oe_step  0        unit 0 0", text)
    if count != 1:
        raise NetcheckError(f"the pad state holds {count} VOE_N lines to replace, not one")
    return text


def ccomp_lines(corner):
    vccd = decks.volts(corner.vccd)
    lines = ["* C_comp, driver off and input buffer disabled",
             f"alter VOE_N dc = {vccd}", f"alter VINP_DIS dc = {vccd}",
             f"alter RPAD = {study.R_CLOSED:g}",
             f"alter EPAD gain = {decks.volts(corner.vcc)}",
             f"tran {study.RAMP_STEP:g} {study.RAMP_TIME:g}",
             "let charge = integ(-i(VPAD))",
             "wrdata ccomp_ramp.txt v(pad) charge",
             "alter EPAD gain = 0", "set appendwrite"]
    for bias in decks.ccomp_biases(corner.vcc):
        lines += [f"alter VPAD dc = {decks.volts(bias)}",
                  f"ac lin 1 {decks.CCOMP_FREQUENCY:g} {decks.CCOMP_FREQUENCY:g}",
                  "wrdata ccomp_ac.txt imag(-i(VPAD))"]
    return lines + ["unset appendwrite", "alter VPAD dc = 0"]


def pin_lines(corner):
    """OUT and OE_N swings in the arc's state, with PAD open.

    OUT swings with OE_N low, as the arc holds it. OE_N swings with OUT low,
    so the driver goes from pulling PAD low to off and PAD stays at 0 V.
    """
    vccd = decks.volts(corner.vccd)
    stop = study.RAMP_TIME + SETTLE_TIME
    lines = ["* OUT and OE_N in the arc's state, PAD open",
             f"alter RPAD = {study.R_OPEN:g}", "alter VOE_N dc = 0", "alter VINP_DIS dc = 0"]
    for pin, source, gain in (("out", "VOUT_LEVEL", "EOUT"), ("oe_n", "VOE_N", "EOE_N")):
        lines += [f"* {pin}", f"alter {gain} gain = {vccd}",
                  f"tran {study.RAMP_STEP:g} {stop:g} 0 {PIN_STEP_LIMIT:g}",
                  f"let charge = integ(-i({source}))",
                  f"wrdata {pin}_ramp.txt v({pin}) charge",
                  f"alter {gain} gain = 0"]
    return lines


def deck(corner, header, pins=True):
    analyses = ccomp_lines(corner) + (pin_lines(corner) if pins else [])
    return DECK.substitute(
        pins_title=", OUT and OE_N" if pins else "", column=corner.column or corner.library,
        header=header, temp=decks.volts(corner.temperature), state=state(corner),
        ramp_time=f"{study.RAMP_TIME:g}", r_open=f"{study.R_OPEN:g}",
        analyses="\n".join(analyses))


def outputs(pins=True):
    return list(OUTPUTS_CCOMP) + (list(OUTPUTS_PINS) if pins else []) + ["run.log"]


def check_run(name, corner, netlist, folder, header=None, pins=True):
    """One ngspice run of a netlist at a corner, keyed without its paths."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NetcheckError(f"{netlist}: netlist not found")
    if header is None:
        header = decks.kit_header(corner, netlist)
    return runner.Run(name, Path(folder), deck(corner, header, pins), outputs(pins),
                      key_inputs=[netlist.read_text()],
                      files={".spiceinit": decks.SPICEINIT},
                      placeholders={os.path.abspath(netlist): "NETLIST"})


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


def capacitances(paths, corner):
    """Ramp and AC C_comp (pF) of one run."""
    try:
        ramp = study.ramp_capacitance(paths["ccomp_ramp.txt"], corner.vcc) * 1e12
        ac = study.ac_capacitance(paths["ccomp_ac.txt"], corner.vcc) * 1e12
    except (study.StudyError, KeyError) as error:
        raise NetcheckError(f"{corner.column}: {error}") from None
    return ramp, ac


def pin_capacitance(paths, name, corner):
    try:
        return study.ramp_capacitance(paths[name], corner.vccd) * 1e12
    except (study.StudyError, KeyError) as error:
        raise NetcheckError(f"{corner.column}: {error}") from None


def evaluate(corner, full, zeroed, estimate, kit_pins):
    """Rows and failures of one corner from the two runs' outputs."""
    result = CornerResult(corner.column)
    try:
        full_ramp, full_ac = capacitances(full, corner)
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

    runs = []
    for column, corner in corners.items():
        runs.append(check_run(f"{column}/full", corner, netlist, folder / column / "full"))
        runs.append(check_run(f"{column}/zeroed", corner, zeroed, folder / column / "zeroed",
                              pins=False))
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
