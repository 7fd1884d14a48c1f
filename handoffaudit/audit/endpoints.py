# =============================================================================
# endpoints.py   Waveform end points against the V-I load lines
# =============================================================================

import numpy as np

from handoffaudit.audit.findings import Finding
from handoffaudit.ibis.model import COLUMNS
from handoffaudit.ibis.table import interpolate

RULE = "end points"
LIMIT_PCT = 2.0
DRIVERS = {"low": (1.0, 0.0), "high": (0.0, 1.0)}


class EndPointError(ValueError):
    pass


def table_current(model, table, column, pin):
    rows = getattr(model, table)
    if rows is None:
        return 0.0
    values = rows.column(column)
    if any(value is None for value in values):
        raise EndPointError(f"[{table}] holds NA in the {column} column")
    reference = model.reference(table, column)
    axis_value = reference - pin if rows.relative else pin - reference
    return float(interpolate(rows.voltage, values, axis_value))


def buffer_current(model, column, pin, state):
    """Current into the pin with the driver held low or high."""
    pulldown, pullup = DRIVERS[state]
    return (pulldown * table_current(model, "pulldown", column, pin)
            + pullup * table_current(model, "pullup", column, pin)
            + table_current(model, "gnd_clamp", column, pin)
            + table_current(model, "power_clamp", column, pin))


def load_line_voltage(model, column, state, r_fixture, v_fixture):
    """Pin voltage where the buffer's current meets the fixture's."""
    if not r_fixture or r_fixture <= 0:
        raise EndPointError("the waveform has no positive R_fixture")

    def balance(pin):
        return buffer_current(model, column, pin, state) - (v_fixture - pin) / r_fixture

    vcc = model.vcc("pullup", column)
    low, high = min(-abs(vcc), v_fixture) - 1.0, max(2 * abs(vcc), v_fixture) + 1.0
    if np.sign(balance(low)) == np.sign(balance(high)):
        raise EndPointError(f"no load-line crossing between {low:g} and {high:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        if np.sign(balance(middle)) == np.sign(balance(low)):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def check_end_points(model, limit_pct=LIMIT_PCT):
    """One finding per waveform, column and end; error past the limit."""
    found = []
    waves = [("Rising Waveform", number, wave, ("low", "high"))
             for number, wave in enumerate(model.rising_waveforms, start=1)]
    waves += [("Falling Waveform", number, wave, ("high", "low"))
              for number, wave in enumerate(model.falling_waveforms, start=1)]
    if not waves:
        raise EndPointError(f"model {model.name} has no waveform")
    for keyword, number, wave, states in waves:
        if any(value not in (None, 0) for value in (wave.r_dut, wave.l_dut, wave.c_dut)):
            raise EndPointError(f"[{keyword}] with R_dut, L_dut or C_dut is not handled")
        for column in COLUMNS:
            voltages = wave.column(column)
            if any(value is None for value in voltages):
                if column == "typ":
                    raise EndPointError(f"[{keyword}] {number} holds NA in the typ column")
                found.append(Finding("note", RULE, model.name, f"[{keyword}] {number}",
                                     column, float("nan"), float("nan"), "NA",
                                     "the column is NA and is not judged"))
                continue
            expected = {end: load_line_voltage(model, column, state, wave.r_fixture,
                                               wave.fixture(column))
                        for end, state in zip(("first", "last"), states)}
            swing = abs(expected["last"] - expected["first"])
            if swing == 0:
                raise EndPointError(f"[{keyword}] {number} {column}: the load lines give no swing")
            for end, measured in (("first", voltages[0]), ("last", voltages[-1])):
                error_pct = 100 * abs(measured - expected[end]) / swing
                severity = "error" if error_pct > limit_pct else "note"
                action = (f"{end} point is {error_pct:.2f}% of the swing from the V-I load line"
                          + ("; regenerate the waveform or the V-I tables"
                             if severity == "error" else ""))
                found.append(Finding(severity, RULE, model.name,
                                     f"[{keyword}] {number} (V_fixture {wave.fixture(column):g} V)",
                                     column, measured, expected[end],
                                     f"{limit_pct:g}% of swing", action))
    return found
