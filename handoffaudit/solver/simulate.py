# =============================================================================
# simulate.py   Transient playback of one pad edge into a load
# =============================================================================

from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from handoffaudit.solver.loads import Capacitor, Line, Open, Resistor
from handoffaudit.solver.pad import SolverError, switching

STEP           = 1e-12
MAX_ITERATIONS = 50
MAX_STEPS      = 2_000_000

# Settling: die and far end within 0.1% of the swing of their final DC
# values for 20 steps, and for two line delays where there is a line
SETTLE_FRACTION = 1e-3
SETTLE_STEPS    = 20
SETTLE_DELAYS   = 2

# Tail steps: doubled while the nodes move less than QUIET_FRACTION of the
# swing a step, bend less than QUIET_BEND, and the coefficients and line
# waves ahead stay as quiet
QUIET_FRACTION = 1e-4
QUIET_BEND     = 1e-5
QUIET_K        = 1e-4
LONGEST_STEPS  = 1000
LINE_SHARE     = 0.1
RESONANT_SHARE = 0.25

MIN_SWING = 1e-3
LEVELS = (("t20", 0.2), ("t50", 0.5), ("t80", 0.8))


@dataclass
class Result:
    time: np.ndarray
    die: np.ndarray
    pin: np.ndarray
    far: np.ndarray
    steps: int = 0


class Operating(NamedTuple):
    die: float
    pin: float
    far: float
    current: float


# -----------------------------------------------------------------------------
# Buffer currents
# -----------------------------------------------------------------------------

class Device:
    """Every table on one merged pin-voltage axis, as plain lists.

    Each table is linear between the merged points and past both ends with
    its own end slopes, so one segment index serves all four tables.
    """

    def __init__(self, model):
        tables = [table for table in (model.pulldown, model.pullup, model.gnd_clamp,
                                      model.power_clamp) if table is not None]
        axis = np.unique(np.concatenate([table.voltage for table in tables]))
        zero = np.zeros_like(axis)
        pulldown = model.pulldown(axis) if model.pulldown is not None else zero
        pullup = model.pullup(axis) if model.pullup is not None else zero
        clamps = zero.copy()
        for table in (model.gnd_clamp, model.power_clamp):
            if table is not None:
                clamps = clamps + table(axis)
        width = np.diff(axis)
        self.axis = axis
        self.values = (pulldown, pullup, clamps)
        self.slopes = tuple(np.diff(values) / width for values in self.values)
        self.last = len(axis) - 2

    def lists(self):
        return ((self.axis.tolist(),) + tuple(values.tolist() for values in self.values)
                + tuple(slope.tolist() for slope in self.slopes))

    def roots(self, ku, kd, conductance, v_term):
        """Every die voltage where the buffer meets a resistive DC load."""
        pulldown, pullup, clamps = self.values
        down_slope, up_slope, clamp_slope = self.slopes
        axis = self.axis
        value = kd * pulldown + ku * pullup + clamps + conductance * (axis - v_term)
        slope = kd * down_slope + ku * up_slope + clamp_slope + conductance
        found = []
        if slope[0] != 0 and value[0] / slope[0] > 0:
            found.append(axis[0] - value[0] / slope[0])
        for index in range(len(axis) - 1):
            left, right = value[index], value[index + 1]
            if left == 0 and right == 0:
                raise SolverError(f"the DC state is undetermined from {axis[index]:.4g} to "
                                  f"{axis[index + 1]:.4g} V (no current through the load)")
            if left == 0:
                found.append(axis[index])
            elif left * right < 0:
                found.append(axis[index] - left / slope[index])
        if value[-1] == 0:
            found.append(axis[-1])
        if slope[-1] != 0 and value[-1] / slope[-1] < 0:
            found.append(axis[-1] - value[-1] / slope[-1])
        return found


def dc_point(device, model, load, ku, kd, when):
    """Operating point with inductors shorted and capacitors open."""
    far_end = load.far if isinstance(load, Line) else load
    if isinstance(far_end, Resistor):
        conductance = 1.0 / (model.r_pkg + far_end.resistance)
        v_term = far_end.v_term
    else:
        conductance, v_term = 0.0, 0.0
    roots = device.roots(ku, kd, conductance, v_term)
    if len(roots) != 1:
        shown = ", ".join(f"{root:.4g} V" for root in roots) or "none"
        raise SolverError(f"the DC state {when} (Ku {ku:.4g}, Kd {kd:.4g}) has "
                          f"{len(roots)} solutions: {shown}")
    die = float(roots[0])
    current = conductance * (die - v_term)
    pin = die - model.r_pkg * current
    return Operating(die, pin, pin, current)


# -----------------------------------------------------------------------------
# Playback
# -----------------------------------------------------------------------------

def play(model, edge, load, stop=None, step=STEP, lengthen=True):
    """Waveforms at the die, pin and far end on a grid of the given step.

    Time 0 is the waveform tables' time 0. The circuit starts from its DC
    state with Ku and Kd at their first values. Without a stop time the
    run ends once settled.
    """
    if not isinstance(load, (Resistor, Capacitor, Open, Line)):
        raise SolverError(f"unknown load {load!r}")
    if not step > 0:
        raise SolverError(f"step must be positive, got {step!r}")
    if stop is not None and not stop >= step:
        raise SolverError(f"stop time {stop!r} is shorter than one step")
    if isinstance(load, Line) and step > load.td:
        raise SolverError(f"step {step:g} s is longer than the line delay {load.td:g} s")

    table_time, table_ku, table_kd = switching(model, edge)
    device = Device(model)
    start = dc_point(device, model, load, table_ku[0], table_kd[0], "before the edge")
    final = dc_point(device, model, load, table_ku[-1], table_kd[-1], "after the edge")
    swing = max(abs(final.die - start.die), abs(final.far - start.far))
    if swing < MIN_SWING:
        raise SolverError(f"the {edge} edge swings {swing:.3g} V at the load, which is no edge")

    times, die, pin, far = integrate(model, load, device, table_time, table_ku, table_kd,
                                     start, final, swing, stop, step, lengthen)
    end = stop if stop is not None else times[-1]
    grid = np.arange(int(round(end / step)) + 1) * step
    recorded = np.asarray(times)
    return Result(grid, np.interp(grid, recorded, die), np.interp(grid, recorded, pin),
                  np.interp(grid, recorded, far), steps=len(times) - 1)


def integrate(model, load, device, table_time, table_ku, table_kd, start, final, swing,
              stop, step, lengthen):
    """Trapezoidal steps with Newton on the die node; the rest is linear.

    The network outside the die is reduced to a conductance and a current
    each step: the package inductor, C_comp, the pin capacitance and a far
    capacitor by their trapezoidal companions, and the line by its two
    characteristic sources, read from the other end's history one delay ago.
    """
    axis, down, up, clamp, down_slope, up_slope, clamp_slope = device.lists()
    last_segment = device.last
    k_time = table_time.tolist()
    k_up = table_ku.tolist()
    k_down = table_kd.tolist()
    k_last = len(k_time) - 1
    k_end = k_time[-1]

    c_comp = model.c_comp
    r_pkg, l_pkg = model.r_pkg, model.l_pkg
    short = r_pkg == 0 and l_pkg == 0
    c_pin = model.c_pkg

    line = load if isinstance(load, Line) else None
    pin_load = None if line else load
    if isinstance(pin_load, Capacitor):
        c_pin += pin_load.capacitance
    load_conductance = load_source = 0.0
    if isinstance(pin_load, Resistor):
        load_conductance = 1.0 / pin_load.resistance
        load_source = pin_load.v_term / pin_load.resistance
    if line:
        zo, td = line.zo, line.td
        far_load = line.far
        c_far = far_load.capacitance if isinstance(far_load, Capacitor) else 0.0
        far_r = far_load.resistance if isinstance(far_load, Resistor) else None
        far_term = far_load.v_term if isinstance(far_load, Resistor) else 0.0

    # state at the DC point
    t = 0.0
    v_die, i_comp = start.die, 0.0
    v_pin, i_cpin = start.pin, 0.0
    i_pkg = start.current
    v_far, i_cfar = start.far, 0.0
    history_time = [t]
    near_wave = [start.pin + (zo * start.current if line else 0.0)]
    far_wave = [start.far - (zo * start.current if line else 0.0)]
    pointer = 0
    k_index = 0

    times, dies, pins, fars = [t], [v_die], [v_pin], [v_far]
    longest = LONGEST_STEPS * step
    if line:
        longest = max(step, min(longest, LINE_SHARE * td))
    # The package inductor rings with C_comp and the pin capacitance, and
    # trapezoidal steps longer than that period keep the ringing alive, so
    # the tail step stays below a quarter of sqrt(L C) of the smaller
    # capacitance.
    resonant = [c for c in (c_comp, c_pin) if c > 0]
    if l_pkg > 0 and resonant:
        longest = max(step, min(longest, RESONANT_SHARE * (l_pkg * min(resonant)) ** 0.5))
    quiet = QUIET_FRACTION * swing
    bent = QUIET_BEND * swing
    last_moves, h_last = (0.0, 0.0, 0.0), step
    settle_band = SETTLE_FRACTION * swing
    settled_steps, settled_from = 0, None
    settle_time = SETTLE_DELAYS * td if line else 0.0
    h, landing = step, None

    for _ in range(MAX_STEPS):
        # A step far shorter than the base step loses the trapezoidal
        # companion currents to rounding, so a remainder under half a step
        # is joined to the last step.
        if stop is not None and t + h > stop - 0.5 * step:
            landing = stop
        t_new = t + h if landing is None else landing
        h = t_new - t

        # switching coefficients at the new time
        while k_index < k_last and k_time[k_index + 1] <= t_new:
            k_index += 1
        if k_index >= k_last or t_new < k_time[0]:
            at = 0 if t_new < k_time[0] else k_last
            ku, kd = k_up[at], k_down[at]
        else:
            share = (t_new - k_time[k_index]) / (k_time[k_index + 1] - k_time[k_index])
            ku = k_up[k_index] + share * (k_up[k_index + 1] - k_up[k_index])
            kd = k_down[k_index] + share * (k_down[k_index + 1] - k_down[k_index])

        # line: waves arriving now, far end solved on its own
        c_pin_conductance = 2.0 * c_pin / h
        pin_conductance = load_conductance + c_pin_conductance
        pin_source = load_source + c_pin_conductance * v_pin + i_cpin
        if line:
            back = t_new - td
            while pointer + 1 < len(history_time) and history_time[pointer + 1] <= back:
                pointer += 1
            if back <= history_time[pointer] or pointer + 1 == len(history_time):
                near_in, far_in = far_wave[pointer], near_wave[pointer]
            else:
                share = (back - history_time[pointer]) / (history_time[pointer + 1]
                                                          - history_time[pointer])
                near_in = far_wave[pointer] + share * (far_wave[pointer + 1] - far_wave[pointer])
                far_in = near_wave[pointer] + share * (near_wave[pointer + 1] - near_wave[pointer])
            if far_r is not None:
                v_far_new = (far_in * far_r + zo * far_term) / (far_r + zo)
            elif c_far > 0:
                c_far_conductance = 2.0 * c_far / h
                v_far_new = ((far_in + zo * (c_far_conductance * v_far + i_cfar))
                             / (1.0 + zo * c_far_conductance))
                i_cfar = c_far_conductance * (v_far_new - v_far) - i_cfar
            else:
                v_far_new = far_in
            i_far = (v_far_new - far_in) / zo
            pin_conductance += 1.0 / zo
            pin_source += near_in / zo

        # package and pin reduced to a Norton source at the die
        if short:
            conductance, source = pin_conductance, pin_source
        else:
            if l_pkg > 0:
                l_term = 2.0 * l_pkg / h
                series = 1.0 / (r_pkg + l_term)
                carry = series * ((v_die - v_pin) + (l_term - r_pkg) * i_pkg)
            else:
                series, carry = 1.0 / r_pkg, 0.0
            total = series + pin_conductance
            conductance = series * pin_conductance / total
            source = (series * pin_source - carry * pin_conductance) / total

        # Newton on the die node; a piecewise-linear buffer converges once
        # an iterate stays in its segment
        c_comp_conductance = 2.0 * c_comp / h
        g_total = c_comp_conductance + conductance
        i_total = c_comp_conductance * v_die + i_comp + source
        v = v_die
        for _ in range(MAX_ITERATIONS):
            segment = bisect_right(axis, v) - 1
            segment = 0 if segment < 0 else (last_segment if segment > last_segment else segment)
            offset = v - axis[segment]
            slope = (kd * down_slope[segment] + ku * up_slope[segment]
                     + clamp_slope[segment] + g_total)
            value = (kd * (down[segment] + down_slope[segment] * offset)
                     + ku * (up[segment] + up_slope[segment] * offset)
                     + clamp[segment] + clamp_slope[segment] * offset
                     + g_total * v - i_total)
            if slope == 0:
                raise SolverError(f"step to t = {t_new * 1e9:.6f} ns: the die node has "
                                  f"no conductance at {v:.4g} V")
            v_next = v - value / slope
            landed = bisect_right(axis, v_next) - 1
            landed = 0 if landed < 0 else (last_segment if landed > last_segment else landed)
            v = v_next
            if landed == segment or abs(value) <= 1e-15:
                break
        else:
            raise SolverError(f"step to t = {t_new * 1e9:.6f} ns did not converge in "
                              f"{MAX_ITERATIONS} Newton iterations (die near {v:.4g} V)")
        if v != v:
            raise SolverError(f"step to t = {t_new * 1e9:.6f} ns gave no number")

        # currents and the other nodes
        i_comp = c_comp_conductance * (v - v_die) - i_comp
        if short:
            v_pin_new = v
            i_pkg = pin_conductance * v - pin_source
        else:
            v_pin_new = (series * v + carry + pin_source) / (series + pin_conductance)
            i_pkg = series * (v - v_pin_new) + carry
        i_cpin = c_pin_conductance * (v_pin_new - v_pin) - i_cpin
        if line:
            i_near = (v_pin_new - near_in) / zo
            history_time.append(t_new)
            near_wave.append(v_pin_new + zo * i_near)
            far_wave.append(v_far_new + zo * i_far)
        else:
            v_far_new = v_pin_new

        # first and second differences of the nodes over the last step
        moves = (v - v_die, v_pin_new - v_pin, v_far_new - v_far)
        ratio = h / h_last
        change = max(abs(moves[0]), abs(moves[1]), abs(moves[2]))
        bend = max(abs(moves[0] - ratio * last_moves[0]), abs(moves[1] - ratio * last_moves[1]),
                   abs(moves[2] - ratio * last_moves[2]))
        last_moves, h_last = moves, h
        v_die, v_pin, v_far, t = v, v_pin_new, v_far_new, t_new
        times.append(t)
        dies.append(v_die)
        pins.append(v_pin)
        fars.append(v_far)

        if stop is not None:
            if t >= stop - 1e-6 * step:
                break
        elif t >= k_end and abs(v_die - final.die) <= settle_band \
                and abs(v_far - final.far) <= settle_band:
            settled_steps += 1
            if settled_from is None:
                settled_from = t
            if settled_steps >= SETTLE_STEPS and t - settled_from >= settle_time:
                break
        else:
            settled_steps, settled_from = 0, None

        # next step: the base step, or a longer one in a quiet tail that
        # lands exactly on the next table point
        h, landing = step, None
        if lengthen and change < quiet and bend < bent:
            trial = min(2.0 * (t - times[-2]), longest)
            if k_index < k_last:
                if t < k_time[0]:
                    point = k_time[0]
                else:
                    point = k_time[k_index + 1]
                    rate = max(abs(k_up[k_index + 1] - k_up[k_index]),
                               abs(k_down[k_index + 1] - k_down[k_index]))
                    if rate * trial >= QUIET_K * (point - k_time[k_index]):
                        trial = 0.0
                if point - t < step:
                    trial = 0.0
                elif point - t <= trial:
                    trial, landing = point - t, point
            if line and trial > step and wave_span(history_time, near_wave, far_wave,
                                                   t - td, t + trial - td) >= quiet:
                trial, landing = 0.0, None
            if trial > step:
                h = trial
    else:
        goal = "reaching the stop time" if stop is not None else "settling"
        raise SolverError(f"the run took {MAX_STEPS} steps without {goal}")
    return times, dies, pins, fars


def wave_span(history_time, near_wave, far_wave, begin, end):
    """Largest spread of either line wave between two past times."""
    first = bisect_left(history_time, begin)
    last = bisect_right(history_time, end)
    spread = 0.0
    for wave in (near_wave, far_wave):
        values = wave[first:last] + [wave_at(history_time, wave, begin),
                                     wave_at(history_time, wave, end)]
        spread = max(spread, max(values) - min(values))
    return spread


def wave_at(history_time, wave, at):
    index = bisect_right(history_time, at) - 1
    if index < 0:
        return wave[0]
    if index + 1 >= len(history_time):
        return wave[-1]
    share = (at - history_time[index]) / (history_time[index + 1] - history_time[index])
    return wave[index] + share * (wave[index + 1] - wave[index])


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def crossing_times(time, voltage, start=None, end=None):
    """First 20, 50 and 80% crossings of the edge, and the 20 to 80% time."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if len(time) < 2 or len(time) != len(voltage):
        raise SolverError("a crossing needs two or more samples of time and voltage")
    first = voltage[0] if start is None else float(start)
    last = voltage[-1] if end is None else float(end)
    swing = last - first
    if swing == 0:
        raise SolverError("the waveform has no swing, so it has no crossings")
    sense = np.sign(swing)
    found = {}
    for name, fraction in LEVELS:
        level = first + fraction * swing
        past = np.flatnonzero(sense * (voltage - level) >= 0)
        if past.size == 0:
            raise SolverError(f"the waveform never crosses its {fraction:.0%} level "
                              f"({level:.4g} V)")
        index = past[0]
        if index == 0:
            raise SolverError(f"the waveform starts past its {fraction:.0%} level "
                              f"({level:.4g} V)")
        before, after = voltage[index - 1], voltage[index]
        found[name] = float(time[index - 1] + (level - before) / (after - before)
                            * (time[index] - time[index - 1]))
    found["t2080"] = found["t80"] - found["t20"]
    return found
