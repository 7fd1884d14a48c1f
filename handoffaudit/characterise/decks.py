# =============================================================================
# decks.py   SPICE deck rendering from the templates
# =============================================================================

import os
import re
from importlib import resources
from string import Template

from handoffaudit.kit.netlist import kit_root


class DeckError(Exception):
    pass


# Sweep grid, volts
SWEEP_LOW = -8.0
SWEEP_HIGH = 11.0
COARSE_STEP = 0.05
KNEE_SPAN = 1.2
KNEE_STEP = 0.005

# Pin ramp of the V-I sweeps, volts per second, and its least count of time
# steps a grid step. Under the kit's setting ngspice solves every point of a dc
# sweep from scratch, about 3 s a point at max, so the pin is ramped in a
# transient instead. The driver-on pad's 285 pF at 1 MHz draws 2.9 uA at
# this rate.
RAMP_RATE = 1e4
RAMP_SUBSTEPS = 2

# Absolute current tolerance of the dc run and its zeroed copy. At
# ngspice's 1 pA the max column's knee ramps took three times as long, for
# currents within 0.09% of max(|I|, 5 mA) of these.
DC_ABSTOL = 1e-10

# Bias points of the C_comp run
CCOMP_POINTS = 11
CCOMP_FREQUENCY = 1e6

# OUT and OE_N ramps of the DC run: pin, level source, VCVS of the unit ramp.
# Each pin swings to VCCD over the C_comp ramp time, then holds while the
# pad settles.
PIN_RAMPS   = (("out", "VOUT_LEVEL", "EOUT"), ("oe_n", "VOE_N", "EOE_N"))
SETTLE_TIME = 10e-9

# The pin runs let the step grow to 0.1 ns away from the edges. Against the
# 20 ps limit of the C_comp ramp this moved both figures by 0.03% at tt and
# took a quarter of the time.
PIN_STEP_LIMIT = 100e-12

VOE_N_LINE = re.compile(r"^VOE_N\s+oe_n\s+0\s+\S+[ \t]*$", re.M)

# ngspice start-up file of every run. ngbehavior=hsa is the kit's own
# setting, from the kit's start-up file, under which its model cards are
# evaluated as they were written.
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""

# Drive mode of the first model (DM = 110, SLOW = 0)
DRIVE_MODE = (1, 1, 0)

STATES = {
    "low": {"out": 0, "oe_n": 0},
    "high": {"out": 1, "oe_n": 0},
    "off": {"out": 0, "oe_n": 1},
}


def template(name):
    return Template(resources.files("handoffaudit.decks").joinpath(name).read_text())


def kit_header(corner, netlist_path):
    """Model and netlist lines for a characterisation run."""
    library = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    return (f'.lib "{library}" {corner.process}\n'
            f'.include "{os.path.abspath(netlist_path)}"')


def volts(value):
    return f"{value:.6g}"


def pad_state(corner, state, out_source=None, inp_dis=0):
    """Supplies, drive mode, data and held pins for one pad state.

    inp_dis is the logic level of INP_DIS, low in the held state of the
    kit's OUT to PAD tables.
    """
    levels = STATES[state]
    vccd = corner.vccd
    if out_source is None:
        out_source = f"VOUT     out      0  {volts(levels['out'] * vccd)}"
    return template("pad_state.spi").substitute(
        vccd=volts(corner.vccd), vcchib=volts(corner.vcchib),
        vddio=volts(corner.vddio), vddio_q=volts(corner.vddio_q),
        vdda=volts(corner.vdda), vswitch=volts(corner.vswitch),
        dm2=volts(DRIVE_MODE[0] * vccd), dm1=volts(DRIVE_MODE[1] * vccd),
        dm0=volts(DRIVE_MODE[2] * vccd), slow="0",
        oe_n=volts(levels["oe_n"] * vccd), inp_dis=volts(inp_dis * vccd),
        out_source=out_source)


# -----------------------------------------------------------------------------
# Sweeps
# -----------------------------------------------------------------------------

def sweep_segments(vcc):
    """Named DC segments: start, stop, step. Each starts near the bias point."""
    return [
        ("coarse_down", 0.0, SWEEP_LOW, -COARSE_STEP),
        ("coarse_up", 0.0, SWEEP_HIGH, COARSE_STEP),
        ("knee_gnd", 0.0, -KNEE_SPAN, -KNEE_STEP),
        ("knee_power", vcc, vcc + KNEE_SPAN, KNEE_STEP),
    ]


def segment_points(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + index * step for index in range(count + 1)]


def knee_windows(vcc):
    return [(min(start, stop), max(start, stop)) for name, start, stop, _ in sweep_segments(vcc)
            if name.startswith("knee")]


def segment_grid(name, start, stop, step, vcc):
    """Grid voltages that a segment gives the sweep.

    A coarse segment crosses the knee windows, where its time points lie up
    to 50 mV apart on a current that grows 2.2 times every 50 mV, so the
    knee segments alone give the points inside them.
    """
    points = segment_points(start, stop, step)
    if name.startswith("knee"):
        return points
    windows = knee_windows(vcc)
    return [volts for volts in points
            if not any(low - 1e-9 <= volts <= high + 1e-9 for low, high in windows)]


def ramp_spacing(step):
    """Greatest pin step between two time points of a V-I ramp."""
    return abs(step) / RAMP_SUBSTEPS


def ramp_lines(start, stop, step, output):
    """One V-I segment as a pin ramp from start to stop."""
    rate = RAMP_RATE if stop > start else -RAMP_RATE
    limit = ramp_spacing(step) / RAMP_RATE
    return [f"alter VPAD dc = {volts(start)}", f"alter ESWEEP gain = {rate:g}",
            f"tran {limit:.6g} {abs(stop - start) / RAMP_RATE:.6g} 0 {limit:.6g}",
            "let current = -i(VPAD)", f"wrdata {output} v(pin) current"]


def ccomp_biases(vcc):
    return [vcc * index / (CCOMP_POINTS - 1) for index in range(CCOMP_POINTS)]


def state_levels(corner, state):
    """OUT and OE_N levels of a pad state."""
    levels = STATES[state]
    return levels["out"] * corner.vccd, levels["oe_n"] * corner.vccd


def dc_outputs(corner):
    names = [f"vi_{state}_{segment}.txt" for state in STATES
             for segment, *_ in sweep_segments(corner.vcc)]
    names += ["ccomp.txt", "ccomp_ramp.txt"]
    return names + [f"{pin}_ramp.txt" for pin, *_ in PIN_RAMPS]


def ramp_state(corner):
    """Pad state of the kit's OUT to PAD arc, with OUT and OE_N on ramp sources.

    Each of the two pins is a level source in series with a VCVS of the
    unit ramp, so that an alter of the gain starts the pin's swing.
    """
    out_source = ("EOUT       out_step  0         unit 0 0\n"
                  "VOUT_LEVEL out       out_step  0")
    text = pad_state(corner, "low", out_source=out_source)
    text, count = VOE_N_LINE.subn("VOE_N    oe_n     oe_step  0\n"
                                  "EOE_N    oe_step  0        unit 0 0", text)
    if count != 1:
        raise DeckError(f"the pad state holds {count} VOE_N lines to replace, not one")
    return text


def ccomp_ramp_lines(corner):
    """Driver-off pin ramp from 0 V to Vcc, whose charge over swing is C_comp."""
    # imported late, because study imports build, which imports this module
    from handoffaudit.characterise import study
    return [f"alter EPAD gain = {volts(corner.vcc)}",
            f"tran {study.RAMP_STEP:g} {study.RAMP_TIME:g}",
            "let charge = integ(-i(VPAD))",
            "wrdata ccomp_ramp.txt v(pad) charge",
            "alter EPAD gain = 0"]


def pin_ramp_lines(corner):
    """OUT and OE_N swings in the arc's state, with PAD open.

    OUT swings with OE_N low, as the arc holds it. OE_N swings with OUT low,
    so the driver goes from pulling PAD low to off and PAD stays at 0 V.
    """
    from handoffaudit.characterise import study
    vccd = volts(corner.vccd)
    stop = study.RAMP_TIME + SETTLE_TIME
    lines = ["* OUT and OE_N in the arc's state, PAD open",
             f"alter RPAD = {study.R_OPEN:g}", "alter VOUT_LEVEL dc = 0",
             "alter VOE_N dc = 0", "alter VINP_DIS dc = 0"]
    for pin, source, gain in PIN_RAMPS:
        lines += [f"* {pin}", f"alter {gain} gain = {vccd}",
                  f"tran {study.RAMP_STEP:g} {stop:g} 0 {PIN_STEP_LIMIT:g}",
                  f"let charge = integ(-i({source}))",
                  f"wrdata {pin}_ramp.txt v({pin}) charge",
                  f"alter {gain} gain = 0"]
    return lines


def dc_deck(corner, header):
    """The V-I ramps, C_comp and the OUT and OE_N ramps of one corner in one run.

    Only VCVS gains, dc values and RPAD are altered between analyses,
    because an operating point after altering a pwl source failed on this
    pad.
    """
    from handoffaudit.characterise import study
    lines = ["* pin source closed", f"alter RPAD = {study.R_CLOSED:g}"]

    # V-I ramps
    for state in STATES:
        out, oe_n = state_levels(corner, state)
        lines += [f"* {state}", f"alter VOUT_LEVEL dc = {volts(out)}",
                  f"alter VOE_N dc = {volts(oe_n)}"]
        for name, start, stop, step in sweep_segments(corner.vcc):
            lines += ramp_lines(start, stop, step, f"vi_{state}_{name}.txt")
    lines += ["alter ESWEEP gain = 0", "alter VPAD dc = 0"]

    # The input buffer's Schmitt trigger draws a charge spike near its trip
    # points, which an AC bias point can land on, so C_comp is taken with
    # the buffer disabled.
    out, oe_n = state_levels(corner, "off")
    lines += ["* C_comp", f"alter VOUT_LEVEL dc = {volts(out)}",
              f"alter VOE_N dc = {volts(oe_n)}",
              f"alter VINP_DIS dc = {volts(corner.vccd)}", "set appendwrite"]
    for bias in ccomp_biases(corner.vcc):
        lines.append(f"alter VPAD dc = {volts(bias)}")
        lines.append(f"ac lin 1 {CCOMP_FREQUENCY:g} {CCOMP_FREQUENCY:g}")
        lines.append("wrdata ccomp.txt imag(-i(VPAD))")
    lines += ["unset appendwrite", "alter VPAD dc = 0"]

    # C_comp ramp, then OUT and OE_N
    lines += ["* C_comp ramp"] + ccomp_ramp_lines(corner) + pin_ramp_lines(corner)
    return template("pad_dc.sp").substitute(
        column=corner.column, header=header, temp=volts(corner.temperature),
        state=ramp_state(corner), ramp_time=f"{study.RAMP_TIME:g}",
        r_open=f"{study.R_OPEN:g}", abstol=f"{DC_ABSTOL:g}", analyses="\n".join(lines))


def ccomp_ramp_deck(corner, header, start, stop, rise=20e-9, step=20e-12):
    """Driver-off pin ramp whose charge over swing is a second C_comp figure."""
    return template("ccomp_ramp.sp").substitute(
        column=corner.column, header=header, temp=volts(corner.temperature),
        state=pad_state(corner, "off", inp_dis=1), start=volts(start), stop=volts(stop),
        rise=f"{rise:g}", step=f"{step:g}")


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

# OUT edge of the V-t runs: 10 ps from 0 to 100%, starting at t = 0.
# Table time 0 is the edge's 50% point.
EDGE_TIME = 10e-12
EDGE_MIDDLE = EDGE_TIME / 2
R_FIXTURE = 50.0

# V-t transient: tstep, stop time, step limit (tmax) and tolerances
VT_STEP   = 1e-9
VT_STOP   = 600e-9
VT_LIMIT  = 4e-9
VT_TRTOL  = 1
VT_RELTOL = 1e-4
VT_ABSTOL = 1e-10

# Convergence rerun
TIGHT_DIVISOR = 4
TIGHT_TRTOL   = 1


# name, edge, fixture
EDGES = (
    ("rise_gnd", "rising", "gnd"),
    ("fall_gnd", "falling", "gnd"),
    ("rise_vcc", "rising", "vcc"),
    ("fall_vcc", "falling", "vcc"),
)


def out_edge_source(points):
    """OUT as level + gain * edge, so that one run holds both edge directions.

    The edge is a unit pwl ramp given by its points, and the level and gain
    are changed by alter between analyses, because an operating point after
    altering a pwl source failed in the V-t runs. The gain stays in a linear
    VCVS because with a B source for the product every operating point of
    the pad failed.
    """
    return (f"VOUT_EDGE  out_edge  0         pwl({points})\n"
            f"EOUT       out_step  0         out_edge 0 0\n"
            f"VOUT_LEVEL out       out_step  0")


def out_edge_levels(corner, rising):
    """OUT level and gain of the edge source."""
    return (0.0, corner.vccd) if rising else (corner.vccd, -corner.vccd)


def fixture_voltage(corner, fixture):
    return 0.0 if fixture == "gnd" else corner.vcc


def vt_outputs(edge):
    return [f"vt_{name}.txt" for name, kind, _ in EDGES if kind == edge]


def vt_settings(tight=False):
    """Step limit and trtol of the V-t runs, or of their convergence rerun."""
    if tight:
        return VT_LIMIT / TIGHT_DIVISOR, TIGHT_TRTOL
    return VT_LIMIT, VT_TRTOL


# Linear solver of the transient decks, by column. At tt one net of the
# extracted pad is held only by off PMOS (about 3e-13 S each), and under KLU
# at reltol = 1e-4 the last Newton pass of the operating point fails there,
# so ngspice falls back to a transient op. Sparse 1.3 finds the operating
# point. No tie of that net kept every other node within 1 mV at all three
# corners, and Sparse costs 2.1 to 2.6 times KLU's analysis time, so it is
# used at typ only.
SOLVERS = {"typ": "sparse"}
DEFAULT_SOLVER = "klu"


def solver(corner):
    return SOLVERS.get(corner.column, DEFAULT_SOLVER)


def vt_options(corner, tight=False):
    _, trtol = vt_settings(tight)
    return f"{solver(corner)} trtol={trtol:g} reltol={VT_RELTOL:g} abstol={VT_ABSTOL:g}"


def vt_deck(corner, edge, header, tight=False):
    """The OUT edge of one direction into both fixtures, in one run.

    The fixture changes between the two analyses and the OUT source does
    not, because an operating point after altering a pwl source failed.
    """
    limit, _ = vt_settings(tight)
    start, end = (0.0, corner.vccd) if edge == "rising" else (corner.vccd, 0.0)
    lines = []
    for name, kind, fixture in EDGES:
        if kind != edge:
            continue
        lines += [f"* {name}",
                  f"alter VFIXTURE dc = {volts(fixture_voltage(corner, fixture))}",
                  f"tran {VT_STEP:g} {VT_STOP:g} 0 {limit:g}",
                  f"wrdata vt_{name}.txt v(pad)"]
    out_source = (f"VOUT     out      0  pwl(0 {volts(start)} {EDGE_TIME:g} "
                  f"{volts(end)})")
    return template("pad_vt.sp").substitute(
        edge=edge, r_fixture=f"{R_FIXTURE:g}", column=corner.column, header=header,
        temp=volts(corner.temperature),
        state=pad_state(corner, "low", out_source=out_source),
        options=vt_options(corner, tight),
        analyses="\n".join(lines))
