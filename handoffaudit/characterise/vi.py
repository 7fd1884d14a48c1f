# =============================================================================
# vi.py   V-I sweeps, clamp split and table row selection
# =============================================================================

from dataclasses import dataclass

import numpy as np

from handoffaudit.ibis.table import interpolate
from handoffaudit.spice.output import TableError

# Shared table axis: -Vcc to 2 Vcc of the Max column
TABLE_LOW = -5.5
TABLE_HIGH = 11.0
MAX_ROWS = 100

# Row selection tolerance: half the V-I gate
SELECT_FRACTION = 0.01
SELECT_FLOOR = 50e-6

TABLES = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
RELATIVE = {"pulldown": False, "pullup": True, "gnd_clamp": False, "power_clamp": True}


@dataclass
class Sweep:
    """Current into the pad against pin voltage, sorted and unique."""
    voltage: np.ndarray
    current: np.ndarray

    def at(self, volts):
        return interpolate(self.voltage, self.current, volts)


def merge(segments, resolution=1e-7):
    """One sweep from several segments; equal voltages must agree.

    Two segments reach a shared voltage from different starting points, so
    their currents may differ by the solver's tolerance, and a tenth of the
    row selection tolerance is allowed.
    """
    voltage = np.concatenate([segment[0] for segment in segments])
    current = np.concatenate([segment[1] for segment in segments])
    order = np.argsort(voltage, kind="stable")
    voltage, current = voltage[order], current[order]
    repeat = np.diff(voltage) <= resolution
    spread = np.abs(np.diff(current))[repeat]
    allowed = tolerance(current[1:][repeat]) / 10
    if np.any(spread > allowed):
        worst = voltage[1:][repeat][np.argmax(spread - allowed)]
        raise TableError(f"segments disagree at {worst:.4g} V")
    keep = np.concatenate([[True], ~repeat])
    return Sweep(voltage[keep], current[keep])


RAMP_SLACK = 1e-3


def resample_ramp(voltage, current, grid, spacing):
    """Currents of one pin ramp at its grid voltages.

    Each grid voltage is interpolated between the two ramp points around
    it, which must lie at most spacing apart. ngspice's steps and printed
    digits overrun the step limit by about 1e-6 of it, so 0.1% is allowed.
    """
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    grid = np.asarray(grid, float)
    if voltage.shape != current.shape or len(voltage) < 2 or len(grid) == 0:
        raise TableError("a ramp needs two or more points and a grid")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise TableError("a ramp value is not finite")
    if voltage[-1] < voltage[0]:
        voltage, current = voltage[::-1], current[::-1]
    steps = np.diff(voltage)
    if np.any(steps <= 0):
        raise TableError(f"the ramp turns back at {voltage[1:][np.argmin(steps)]:.6g} V")
    if steps.max() > spacing * (1 + RAMP_SLACK):
        raise TableError(f"ramp points {steps.max():.4g} V apart at "
                         f"{voltage[np.argmax(steps)]:.6g} V, more than {spacing:g} V")
    if grid.min() < voltage[0] - 1e-9 or grid.max() > voltage[-1] + 1e-9:
        raise TableError(f"the ramp from {voltage[0]:.6g} to {voltage[-1]:.6g} V does not "
                         f"cover the grid from {grid.min():.6g} to {grid.max():.6g} V")
    return np.interp(grid, voltage, current)


# -----------------------------------------------------------------------------
# Clamp subtraction and split
# -----------------------------------------------------------------------------

def split(low, high, off, vcc):
    """Four tables on the pin axis from the on and off sweeps of one column.

    Below Vcc the off current is the GND clamp and the POWER clamp is zero.
    Above it the GND clamp holds its value at Vcc and the POWER clamp
    carries the rest.
    """
    for name, sweep in (("high", high), ("off", off)):
        if sweep.voltage.shape != low.voltage.shape or np.any(
                np.abs(sweep.voltage - low.voltage) > 1e-7):
            raise TableError(f"sweep {name} is not on the grid of sweep low")
    voltage = low.voltage
    off_at_vcc = float(off.at(vcc))
    above = voltage > vcc
    gnd = np.where(above, off_at_vcc, off.current)
    power = np.where(above, off.current - off_at_vcc, 0.0)
    return voltage, {
        "pulldown": low.current - off.current,
        "pullup": high.current - off.current,
        "gnd_clamp": gnd,
        "power_clamp": power,
    }


def table_to_pin(table, axis, vcc):
    axis = np.asarray(axis, float)
    return vcc - axis if RELATIVE[table] else axis


# -----------------------------------------------------------------------------
# Row selection
# -----------------------------------------------------------------------------

def tolerance(current):
    return np.maximum(SELECT_FRACTION * np.abs(current), SELECT_FLOOR)


def interval_fits(axis, columns, first, last, allowed=None):
    """Interpolation from first to last row holds every column inside."""
    x0, x1 = axis[first], axis[last]
    inside = slice(first, last + 1)
    for index, values in enumerate(columns):
        y0, y1 = values[first], values[last]
        line = y0 + (y1 - y0) * (axis[inside] - x0) / (x1 - x0)
        limit = tolerance(values[inside]) if allowed is None else allowed[index]
        if np.any(np.abs(line - values[inside]) > limit):
            return False
    return True


def select_rows(axis, columns, max_rows=MAX_ROWS, allowed=None, keep=()):
    """Indices of the fewest rows, taken greedily, that keep every column fit.

    axis is the dense candidate axis and columns the dense values of each
    column on it. allowed gives each column's absolute limit, and without it
    the V-I tolerance applies. The first and last candidates and every index
    in keep are always kept, and no interval reaches past a kept index.
    """
    axis = np.asarray(axis, float)
    columns = [np.asarray(values, float) for values in columns]
    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise TableError("candidate axis must rise strictly with two or more points")
    kept = sorted(set(int(index) for index in keep))
    if kept and (kept[0] < 0 or kept[-1] >= len(axis)):
        raise TableError(f"kept rows {kept[0]} to {kept[-1]} lie outside the "
                         f"{len(axis)} candidates")
    kept = np.array(kept + [len(axis) - 1])
    chosen = [0]
    while chosen[-1] < len(axis) - 1:
        start = chosen[-1]
        limit = int(kept[np.searchsorted(kept, start, side="right")])
        reach = start + 1
        while reach + 1 <= limit and interval_fits(axis, columns, start, reach + 1, allowed):
            reach += 1
        chosen.append(reach)
    if len(chosen) > max_rows:
        raise TableError(f"{len(chosen)} rows are needed, more than {max_rows}")
    return chosen


def candidate_axis(table, sweeps_by_column, vcc_by_column):
    """Union of every column's swept points on the table axis, in range."""
    points = [np.array([TABLE_LOW, TABLE_HIGH])]
    for column, sweep in sweeps_by_column.items():
        on_axis = table_to_pin(table, sweep.voltage, vcc_by_column[column])
        points.append(on_axis[(on_axis >= TABLE_LOW) & (on_axis <= TABLE_HIGH)])
    axis = np.unique(np.round(np.concatenate(points), 7))
    return axis


def build_table(table, voltage_by_column, current_by_column, vcc_by_column):
    """Table axis and one current list per column for one V-I keyword."""
    sweeps = {column: Sweep(voltage_by_column[column], current_by_column[column])
              for column in current_by_column}
    for column, sweep in sweeps.items():
        pins = table_to_pin(table, np.array([TABLE_LOW, TABLE_HIGH]), vcc_by_column[column])
        if pins.min() < sweep.voltage[0] - 1e-9 or pins.max() > sweep.voltage[-1] + 1e-9:
            raise TableError(f"[{table}] {column}: sweep does not cover the table axis")
    axis = candidate_axis(table, sweeps, vcc_by_column)
    dense = {column: sweep.at(table_to_pin(table, axis, vcc_by_column[column]))
             for column, sweep in sweeps.items()}
    rows = select_rows(axis, list(dense.values()))
    return axis[rows], {column: values[rows] for column, values in dense.items()}
