# =============================================================================
# test_ibis_figures.py   IBIS figures against the reference documents
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from handoffaudit.ibis import Corners, Ramp, Slope, ViTable, read_file
from handoffaudit.ibis.figures import (FigureError, current_at,
                                       current_at_pin, effective_ranges,
                                       inductance_capacitance,
                                       large_signal_resistance,
                                       output_resistance, ramp_time,
                                       series_resistor,
                                       series_resistor_no_overshoot)

CASES = Path(__file__).parent / "cases"
COLUMNS = ("typ", "min", "max")

# "IBIS Corners and Parameter Passing", "Adding Param Line Example"
TD = Corners(60e-12, 66e-12, 54e-12)
ZO = Corners(50.0, 55.0, 45.0)
# "Reading a driver's output resistance and rise time from an IBIS file",
# "Choosing the damping resistor Rs = Z0 - Ro"
Z0 = 50.0


def demo():
    return read_file(CASES / "roundtrip_demo_out_33.ibs").model("DEMO_OUT_33")


def na_model():
    return read_file(CASES / "roundtrip_na_columns.ibs").model("typ_out")


def swapped(corners):
    return Corners(corners.typ, corners.max, corners.min)


# -----------------------------------------------------------------------------
# Td and Zo to L and C
# ("IBIS Corners and Parameter Passing", "Equations to Plot L versus C as a
# Function of Td, Zo", "L, C Min/Max Values from Example Td, Zo Corners",
# "Wider "Effective" Td, Zo Based on L, C Corner Analysis")
# -----------------------------------------------------------------------------

def test_l_and_c_by_magnitude():
    inductance, capacitance = inductance_capacitance(TD, ZO)
    # The slide prints the larger value under Min (the slow corner).
    assert [round(value * 1e9, 2) for value in
            (inductance.typ, inductance.max, inductance.min)] == \
        [3.00, 3.63, 2.43]
    assert [round(value * 1e12, 2) for value in
            (capacitance.typ, capacitance.max, capacitance.min)] == \
        [1.20, 1.47, 0.98]
    for corners in (inductance, capacitance):
        assert corners.min < corners.typ < corners.max


@pytest.mark.parametrize("corners", [Corners(2.0, 1.0, 3.0),
                                     Corners(2.0, 3.0, 1.0),
                                     Corners(1.0, 2.0, 3.0),
                                     Corners(3.0, 2.0, 1.0)])
def test_by_magnitude_in_every_order(corners):
    assert corners.by_magnitude() == Corners(2.0, 1.0, 3.0)


def test_by_magnitude_keeps_na_where_it_was():
    assert Corners(2.0, None, 1.0).by_magnitude() == Corners(2.0, None, 1.0)


def test_l_and_c_do_not_depend_on_column_order():
    forward = inductance_capacitance(TD, ZO)
    assert inductance_capacitance(swapped(TD), ZO) == forward
    assert inductance_capacitance(TD, swapped(ZO)) == forward
    assert inductance_capacitance(swapped(TD), swapped(ZO)) == forward


def test_effective_ranges_from_unrounded_l_and_c():
    delay, impedance = effective_ranges(*inductance_capacitance(TD, ZO))
    assert (round(delay.low * 1e12, 1), round(delay.high * 1e12, 1)) == \
        (48.8, 73.0)
    assert (round(impedance.low, 1), round(impedance.high, 1)) == \
        (40.7, 60.8)
    # wider than the Td and Zo corners they came from
    assert delay.low < min(TD.present()) and delay.high > max(TD.present())
    assert impedance.low < min(ZO.present()) \
        and impedance.high > max(ZO.present())


def test_effective_ranges_do_not_depend_on_column_order():
    inductance, capacitance = inductance_capacitance(TD, ZO)
    forward = effective_ranges(inductance, capacitance)
    assert effective_ranges(swapped(inductance), capacitance) == forward
    assert effective_ranges(inductance, swapped(capacitance)) == forward


def test_rounding_c_first_moves_the_zo_range():
    inductance, capacitance = inductance_capacitance(TD, ZO)
    printed = Corners(*(round(value * 1e12, 2) * 1e-12
                        for value in capacitance.values()))
    assert printed.min == pytest.approx(0.98e-12, rel=1e-12, abs=0)
    _, exact = effective_ranges(inductance, capacitance)
    _, rounded = effective_ranges(inductance, printed)
    assert round(exact.high, 1) == 60.8
    assert round(rounded.high, 1) == 60.9


@pytest.mark.parametrize("delay, impedance", [
    (Corners(None, 66e-12, 54e-12), ZO),
    (TD, Corners(50.0, -55.0, 45.0)),
    (TD, Corners(0.0)),
])
def test_l_and_c_need_positive_values(delay, impedance):
    with pytest.raises(FigureError):
        inductance_capacitance(delay, impedance)


# -----------------------------------------------------------------------------
# Ro and the large-signal resistance
# ("Reading a driver's output resistance and rise time from an IBIS file",
# "Reading Ro from the V-I tables")
# -----------------------------------------------------------------------------

def test_pulldown_ro_near_the_origin():
    model = demo()
    assert round(output_resistance(model.pulldown, "typ"), 1) == 11.0
    assert round(output_resistance(model.pulldown, "min"), 1) == 13.7
    assert round(output_resistance(model.pulldown, "max"), 1) == 9.0


def test_large_signal_resistance_is_not_ro():
    model = demo()
    ro = output_resistance(model.pulldown, "typ")
    large = large_signal_resistance(model.pulldown, 3.3, "typ")
    assert round(large, 1) == 26.8
    assert round(large / ro, 1) == 2.4


def test_ro_spread_across_corners():
    model = demo()
    weak = output_resistance(model.pulldown, "min")
    strong = output_resistance(model.pulldown, "max")
    assert round(weak / strong, 1) == 1.5


def test_pullup_ro_on_the_vcc_relative_axis():
    model = demo()
    pullup = output_resistance(model.pullup, "typ")
    assert round(pullup, 1) == 14.0
    assert pullup > output_resistance(model.pulldown, "typ")


def test_pullup_row_is_read_against_vcc():
    model = demo()
    row = model.pullup.voltage.index(1.0)
    vcc = model.vcc("pullup")
    assert vcc == 3.3
    pin = model.pullup.at_pin(vcc)[row]
    assert round(pin, 6) == 2.3
    assert model.pin_voltages("pullup")[row] == pin
    sourced = -model.pullup.current[row].typ
    assert round(sourced * 1e3, 2) == 61.96


def test_ro_is_a_least_squares_slope_not_one_point():
    voltage = [-0.5, 0.0, 0.04, 0.1, 0.5]
    current = [-0.05, 0.0, 0.0040, 0.0098, 0.04]
    table = ViTable(voltage, [Corners(value, 0.8 * value, 1.2 * value)
                              for value in current])
    window = [(volts, amps) for volts, amps in zip(voltage, current)
              if 0 <= volts <= 0.1]
    slope = np.polyfit([volts for volts, _ in window],
                       [amps for _, amps in window], 1)[0]
    ro = output_resistance(table, "typ")
    assert ro == pytest.approx(1 / slope, rel=1e-12)
    assert ro != pytest.approx(0.1 / 0.0098, rel=1e-3)


@pytest.mark.parametrize("rows", [
    ([0.0, 0.5], [0.0, 0.04]),          # one row in the window
    ([-0.5, 0.5], [-0.04, 0.04]),       # none
])
def test_ro_needs_two_rows_in_the_window(rows):
    table = ViTable(rows[0], [Corners(value) for value in rows[1]])
    with pytest.raises(FigureError, match="the fit needs 2"):
        output_resistance(table)


def test_ro_refuses_na_in_the_window():
    with pytest.raises(FigureError, match="NA in the min column"):
        output_resistance(na_model().pulldown, "min")


def test_ro_refuses_current_flowing_the_wrong_way():
    table = demo().pulldown
    flipped = ViTable(table.voltage, [Corners(-c.typ, -c.min, -c.max)
                                      for c in table.current])
    with pytest.raises(FigureError, match="does not grow"):
        output_resistance(flipped)
    with pytest.raises(FigureError, match="wrong way"):
        large_signal_resistance(flipped, 3.3)


def test_large_signal_resistance_is_undefined_at_0_v():
    with pytest.raises(FigureError, match="undefined"):
        large_signal_resistance(demo().pulldown, 0.0)


# -----------------------------------------------------------------------------
# Interpolation between rows
# -----------------------------------------------------------------------------

def between(table, volts, column):
    """Expected current from the two rows around volts."""
    index = max(i for i, value in enumerate(table.voltage) if value <= volts)
    left, right = table.voltage[index], table.voltage[index + 1]
    low = table.current[index].column(column)
    high = table.current[index + 1].column(column)
    return low + (high - low) * (volts - left) / (right - left)


@pytest.mark.parametrize("column", COLUMNS)
@pytest.mark.parametrize("volts", [0.25, 5.0])      # inside, last interval
def test_current_off_the_grid_on_the_table_axis(volts, column):
    table = demo().pulldown
    assert volts not in table.voltage
    assert all(len(set(corners.values())) == 3 for volts_row, corners
               in zip(table.voltage, table.current) if volts_row != 0.0)
    assert current_at(table, volts, column) == \
        pytest.approx(between(table, volts, column), rel=1e-12)


@pytest.mark.parametrize("column", COLUMNS)
@pytest.mark.parametrize("pin", [3.05, 3.3 - 5.0])
def test_current_off_the_grid_on_the_pin_axis(pin, column):
    model = demo()
    axis = model.vcc("pullup", column) - pin
    assert axis not in model.pullup.voltage
    assert current_at_pin(model, "pullup", pin, column) == \
        pytest.approx(between(model.pullup, axis, column), rel=1e-9)


def test_current_on_a_row_is_the_row():
    table = demo().pulldown
    assert current_at(table, 6.6, "max") == table.current[-1].max
    assert current_at(table, -1.0, "min") == table.current[0].min


@pytest.mark.parametrize("volts", [-1.0001, 6.6001])
def test_current_outside_the_table_fails(volts):
    with pytest.raises(FigureError, match="outside the table"):
        current_at(demo().pulldown, volts)


def test_current_next_to_na_fails():
    with pytest.raises(FigureError, match="NA in the max column"):
        current_at(na_model().pulldown, 0.5, "max")


# -----------------------------------------------------------------------------
# [Ramp] and the damping resistor
# ("Reading rise time from [Ramp]", "Choosing the damping resistor Rs = Z0 -
# Ro", "What Ro and timing alone do not tell you")
# -----------------------------------------------------------------------------

def test_ramp_dt_is_the_20_to_80_time():
    ramp = demo().ramp
    assert [round(ramp_time(ramp, "rising", column) * 1e9, 2)
            for column in COLUMNS] == [1.05, 1.85, 0.72]


def test_strong_corner_has_the_fast_edge():
    model = demo()
    times = {column: ramp_time(model.ramp, "rising", column)
             for column in COLUMNS}
    resistances = {column: output_resistance(model.pulldown, column)
                   for column in COLUMNS}
    assert min(times, key=times.get) == min(resistances, key=resistances.get)
    assert max(times, key=times.get) == max(resistances, key=resistances.get)


def test_damping_resistor_for_typ():
    ro = output_resistance(demo().pulldown, "typ")
    rs = series_resistor(Z0, ro)
    assert round(rs, 1) == 39.0
    model = demo()
    strong = output_resistance(model.pulldown, "max")
    weak = output_resistance(model.pulldown, "min")
    assert round(rs + strong, 1) == 48.0
    assert round(rs + weak, 1) == 52.7


def test_damping_resistor_without_overshoot():
    model = demo()
    ro = Corners(*(output_resistance(model.pulldown, column)
                   for column in COLUMNS))
    rs = series_resistor_no_overshoot(Z0, ro)
    assert round(rs) == 41
    assert rs == series_resistor_no_overshoot(Z0, swapped(ro))
    assert all(rs + value >= Z0 for value in ro.values())


def test_damping_resistor_needs_ro_below_z0():
    with pytest.raises(FigureError, match="exceeds Z0"):
        series_resistor(Z0, Z0 + 0.1)
    assert series_resistor(Z0, Z0) == 0.0
    with pytest.raises(FigureError, match="no Ro"):
        series_resistor_no_overshoot(Z0, Corners(None))


def test_package_inductance_drop_at_the_typ_edge():
    ibis = read_file(CASES / "roundtrip_demo_out_33.ibs")
    model = ibis.model("DEMO_OUT_33")
    inductance = ibis.components[0].package.l_pkg.typ
    current = current_at(model.pulldown, 3.3, "typ")
    drop = inductance * current / ramp_time(model.ramp, "rising", "typ")
    assert round(drop, 2) == 0.29
    assert round(100 * drop / model.vcc("pullup")) == 9


def test_ramp_time_of_missing_edge_or_column_fails():
    rising_only = Ramp(dv_dt_r=Corners(Slope(1.0, 1e-9)))
    with pytest.raises(FigureError, match="no falling edge"):
        ramp_time(rising_only, "falling")
    with pytest.raises(FigureError, match="NA in the min column"):
        ramp_time(na_model().ramp, "rising", "min")
    with pytest.raises(KeyError):
        ramp_time(rising_only, "sideways")
    with pytest.raises(KeyError):
        ramp_time(rising_only, "rising", "nokit")
