# =============================================================================
# test_solver_playback.py   Playback figures, failures and the ngspice deck
# =============================================================================

import math
import shutil
from dataclasses import replace

import numpy as np
import pytest

from handoffaudit.__main__ import main
from handoffaudit.ibis import write_file
from handoffaudit.ibis.model import (COLUMNS, Component, Corners, IbisFile, Model, Package,
                                     Pin, Ramp, Slope, ViTable, Waveform)
from handoffaudit.solver import (Capacitor, Line, Open, PadModel, Resistor, SolverError,
                                 crossing_times, play)
from handoffaudit.solver.deck import behavioural_deck, read_play, run_deck

VCC = 3.3
AXIS = [-3.3, 0.0, 3.3, 6.6]

# A 0.6 ps 20 to 80% time is a 1 ps full ramp, so the drivers switch at once
STEP_RAMP = Slope(0.6 * VCC, 0.6e-12)


def table(slope, relative=False):
    """Constant-slope table; the same in every column."""
    rows = [Corners(*(slope * volts,) * 3) for volts in AXIS]
    return ViTable(list(AXIS), rows, relative)


def linear_driver(r_down, r_up, c_comp=0.0, **changes):
    built = Model(name="linear", model_type="3-state", c_comp=Corners(c_comp, c_comp, c_comp),
                  voltage_range=Corners(VCC, VCC, VCC),
                  pulldown=table(1 / r_down), pullup=table(-1 / r_up, relative=True),
                  ramp=Ramp(Corners(STEP_RAMP, STEP_RAMP, STEP_RAMP),
                            Corners(STEP_RAMP, STEP_RAMP, STEP_RAMP)))
    return PadModel.from_model(replace(built, **changes))


# -----------------------------------------------------------------------------
# Hand figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("edge, resistance", [("rising", 40.0), ("falling", 75.0)])
def test_linear_driver_into_capacitor(edge, resistance):
    """t50 = R C ln 2, with C_comp in parallel with the load; the ramp adds 0.5 ps."""
    model = linear_driver(75.0, 40.0, c_comp=1e-12)
    result = play(model, edge, Capacitor(10e-12))
    expected = resistance * 11e-12 * math.log(2) + 0.5e-12
    assert crossing_times(result.time, result.far)["t50"] == pytest.approx(expected, rel=2e-3)


def test_step_into_mismatched_line():
    """Lattice diagram: 25 ohm source, 50 ohm line of 1 ns, 150 ohm at the far end."""
    model = linear_driver(75.0, 25.0)
    result = play(model, "rising", Line(1e-9, 50.0, Resistor(150.0)), stop=6e-9)
    incident = VCC * 50.0 / (25.0 + 50.0)
    far_reflection = (150.0 - 50.0) / (150.0 + 50.0)
    source_reflection = (25.0 - 50.0) / (25.0 + 50.0)
    first = incident * (1 + far_reflection)
    second = first + incident * far_reflection * source_reflection * (1 + far_reflection)
    far = dict(zip(np.round(result.time * 1e12).astype(int), result.far))
    assert far[500] == pytest.approx(0.0, abs=1e-9)
    assert far[2000] == pytest.approx(first, rel=1e-4)
    assert far[4000] == pytest.approx(second, rel=1e-4)
    near = dict(zip(np.round(result.time * 1e12).astype(int), result.pin))
    assert near[1000] == pytest.approx(incident, rel=1e-4)


def test_package_resistor_divides_at_dc():
    model = replace(linear_driver(75.0, 40.0), r_pkg=10.0, l_pkg=1e-9, c_pkg=1e-12)
    result = play(model, "rising", Resistor(50.0, 0.0))
    assert result.pin[-1] == pytest.approx(VCC * 50.0 / 100.0, rel=1e-3)
    assert result.die[-1] == pytest.approx(VCC * 60.0 / 100.0, rel=1e-3)


# Times off the table grid, in the middle and the last interval, per column
TIMES = [0.0, 0.2e-9, 0.5e-9, 1.1e-9]
KU = {"typ": [0.0, 0.3, 0.8, 1.0], "min": [0.0, 0.2, 0.6, 1.0], "max": [0.0, 0.4, 0.9, 1.0]}
KD = {"typ": [1.0, 0.6, 0.1, 0.0], "min": [1.0, 0.7, 0.3, 0.0], "max": [1.0, 0.5, 0.05, 0.0]}
SUPPLY = {"typ": 3.3, "min": 3.0, "max": 3.6}
RD = {"typ": 60.0, "min": 90.0, "max": 45.0}
RU = {"typ": 40.0, "min": 70.0, "max": 30.0}


def resistive_level(column, ku, kd, resistance, v_term):
    conductance = kd / RD[column] + ku / RU[column] + 1 / resistance
    return (ku * SUPPLY[column] / RU[column] + v_term / resistance) / conductance


def column_model():
    """Two-fixture waveforms from known K, different in every column."""
    waves = []
    for fixture in ({column: 0.0 for column in COLUMNS}, SUPPLY):
        rows = [Corners(*(resistive_level(column, KU[column][index], KD[column][index], 50.0,
                                          fixture[column]) for column in COLUMNS))
                for index in range(len(TIMES))]
        waves.append(Waveform(50.0, fixture["typ"], v_fixture_min=fixture["min"],
                              v_fixture_max=fixture["max"], time=list(TIMES), voltage=rows))
    down = ViTable(list(AXIS), [Corners(*(volts / RD[c] for c in COLUMNS)) for volts in AXIS])
    up = ViTable(list(AXIS), [Corners(*(-volts / RU[c] for c in COLUMNS)) for volts in AXIS],
                 relative=True)
    return Model(name="columns", model_type="I/O", c_comp=Corners(0.0, 0.0, 0.0),
                 voltage_range=Corners(SUPPLY["typ"], SUPPLY["min"], SUPPLY["max"]),
                 pulldown=down, pullup=up, rising_waveforms=waves,
                 falling_waveforms=[replace(wave, voltage=wave.voltage[::-1]) for wave in waves])


@pytest.mark.parametrize("column", COLUMNS)
@pytest.mark.parametrize("at", [0.37e-9, 0.9e-9])
def test_k_interpolated_in_time(column, at):
    model = PadModel.from_model(column_model(), column)
    result = play(model, "rising", Resistor(33.0, 1.2), stop=2e-9)
    index = int(round(at / 1e-12))
    segment = np.searchsorted(TIMES, at) - 1
    share = (at - TIMES[segment]) / (TIMES[segment + 1] - TIMES[segment])
    ku = KU[column][segment] + share * (KU[column][segment + 1] - KU[column][segment])
    kd = KD[column][segment] + share * (KD[column][segment + 1] - KD[column][segment])
    assert result.far[index] == pytest.approx(resistive_level(column, ku, kd, 33.0, 1.2),
                                              rel=1e-9)


def test_held_after_the_tables():
    model = PadModel.from_model(column_model(), "max")
    result = play(model, "rising", Resistor(33.0, 1.2), stop=3e-9)
    assert result.far[-1] == pytest.approx(resistive_level("max", 1.0, 0.0, 33.0, 1.2),
                                           rel=1e-9)


def test_settled_run_ends_near_its_final_value():
    """RC settles within 0.1% at RC ln 1000; the run then holds 20 steps of
    at most 1 ns each."""
    model = linear_driver(75.0, 40.0, c_comp=1e-12)
    result = play(model, "rising", Capacitor(10e-12))
    settled = 40.0 * 11e-12 * math.log(1000)
    assert settled <= result.time[-1] <= settled + 20e-9
    assert abs(result.far[-1] - VCC) <= 1e-3 * VCC
    assert np.allclose(np.diff(result.time), 1e-12)


def test_longer_tail_steps_agree_with_fixed_steps():
    model = PadModel.from_model(column_model(), "typ")
    model = replace(model, c_comp=1.2e-12, r_pkg=0.3, l_pkg=2e-9, c_pkg=0.5e-12)
    load = Line(0.4e-9, 50.0, Capacitor(2e-12))
    fixed = play(model, "rising", load, stop=8e-9, lengthen=False)
    longer = play(model, "rising", load, stop=8e-9)
    assert longer.steps < fixed.steps
    assert np.max(np.abs(longer.far - fixed.far)) <= 1e-4 * VCC


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_non_converging_step():
    """A buffer flat outside +-0.1 V of its rail throws Newton between two far
    points (about +-100 V), so the first step after the switch never settles."""
    flat = 1e-3
    knee = [-10.0, -0.1, 0.1, 10.0]
    current = [-0.1 - flat * 9.9, -0.1, 0.1, 0.1 + flat * 9.9]
    down = ViTable(knee, [Corners(value, value, value) for value in current])
    up = ViTable(knee, [Corners(-value, -value, -value) for value in current[::-1]],
                 relative=True)
    model = linear_driver(75.0, 40.0, pulldown=down, pullup=up)
    with pytest.raises(SolverError, match="did not converge in 50 Newton iterations"):
        play(model, "rising", Resistor(1e6), stop=10e-12)


def test_negative_line_delay_fails():
    with pytest.raises(SolverError, match="Td must be positive"):
        play(linear_driver(75.0, 40.0), "rising", Line(-1e-9, 50.0, Open()))


def test_step_longer_than_line_delay_fails():
    with pytest.raises(SolverError, match="longer than the line delay"):
        play(linear_driver(75.0, 40.0), "rising", Line(0.5e-12, 50.0, Open()))


def test_missing_waveform_pair_fails():
    model = PadModel.from_model(replace(column_model(), falling_waveforms=[]))
    with pytest.raises(SolverError, match="no falling waveform"):
        play(model, "falling", Capacitor(10e-12))


def test_floating_load_has_no_dc_state():
    """Open-drain rising edge into a capacitor: nothing sets the final level."""
    model = linear_driver(75.0, 40.0, model_type="Open_drain", pullup=None)
    with pytest.raises(SolverError, match="DC state"):
        play(model, "rising", Capacitor(10e-12))


def test_open_drain_into_pull_up():
    model = linear_driver(75.0, 40.0, model_type="Open_drain", pullup=None)
    result = play(model, "rising", Resistor(50.0, VCC), stop=1e-9)
    assert result.far[0] == pytest.approx(VCC * 75.0 / 125.0, rel=1e-9)
    assert result.far[-1] == pytest.approx(VCC, rel=1e-9)


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_crossings_by_hand():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rising = crossing_times(time, np.array([0.0, 0.5, 2.5, 3.0]))
    assert rising["t20"] == pytest.approx(1.05)
    assert rising["t50"] == pytest.approx(1.5)
    assert rising["t80"] == pytest.approx(1.95)
    assert rising["t2080"] == pytest.approx(0.9)
    falling = crossing_times(time, np.array([3.0, 2.5, 0.5, 0.0]))
    assert falling["t50"] == pytest.approx(1.5)
    assert falling["t20"] == pytest.approx(1.05)


def test_crossings_with_given_levels():
    time = np.array([0.0, 1.0, 2.0])
    found = crossing_times(time, np.array([0.0, 1.0, 2.0]), start=0.0, end=2.5)
    assert found["t50"] == pytest.approx(1.25)
    assert found["t80"] == pytest.approx(2.0)
    with pytest.raises(SolverError, match="never crosses its 80% level"):
        crossing_times(time, np.array([0.0, 1.0, 2.0]), start=0.0, end=3.0)


def test_crossings_refused():
    with pytest.raises(SolverError, match="no swing"):
        crossing_times([0.0, 1.0], [1.0, 1.0])
    with pytest.raises(SolverError, match="starts past its 20% level"):
        crossing_times([0.0, 1.0, 2.0], [0.5, 0.6, 1.0], start=0.0)
    with pytest.raises(SolverError, match="two or more samples"):
        crossing_times([0.0], [1.0])


# -----------------------------------------------------------------------------
# Behavioural deck
# -----------------------------------------------------------------------------

def hand_model():
    """Saturating drivers, clamps, C_comp and a package, K from two fixtures."""
    axis = [-3.3, -0.6, 0.0, 0.5, 1.5, 3.3, 6.6]

    def rows(function):
        return [Corners(*(function(volts),) * 3) for volts in axis]

    def clamp(volts):
        return min(0.0, (volts + 0.6) / 8.0)

    base = Model(name="hand", model_type="3-state", c_comp=Corners(1.2e-12, 1.2e-12, 1.2e-12),
                 voltage_range=Corners(VCC, VCC, VCC),
                 pulldown=ViTable(axis, rows(lambda volts: 0.06 * math.tanh(volts / 2.4))),
                 pullup=ViTable(axis, rows(lambda volts: -0.05 * math.tanh(volts / 2.75)), True),
                 gnd_clamp=ViTable(axis, rows(clamp)),
                 power_clamp=ViTable(axis, rows(lambda volts: -clamp(volts)), True),
                 ramp=Ramp(Corners(Slope(1.98, 0.3e-9)), Corners(Slope(1.98, 0.25e-9))))
    ramp_model = PadModel.from_model(base)
    waves = {"rising": [], "falling": []}
    for edge in waves:
        for v_fixture in (0.0, VCC):
            played = play(ramp_model, edge, Resistor(50.0, v_fixture), stop=3e-9)
            keep = slice(0, None, 25)
            waves[edge].append(Waveform(50.0, v_fixture, time=list(played.time[keep]),
                                        voltage=[Corners(value, value, value)
                                                 for value in played.die[keep]]))
    model = replace(base, ramp=None, rising_waveforms=waves["rising"],
                    falling_waveforms=waves["falling"])
    return PadModel.from_model(model, package=(0.3, 2e-9, 0.5e-12))


def test_deck_text():
    model = hand_model()
    deck = behavioural_deck(model, "rising", Line(0.4e-9, 50.0, Open()), stop=5e-9)
    assert deck.startswith("* playback of hand (typ), rising edge, 50 ohm line")
    for text in ("VKU ku 0 pwl(", "VKD kd 0 pwl(", "BDEV1 die 0 I = v(kd) * pwl(v(die),",
                 "CCOMP die 0 1.2e-12", "RPKG die mid 0.3", "LPKG mid pin 2e-09",
                 "CPKG pin 0 5e-13", "TLINE pin 0 far 0 Z0=50 TD=4e-10",
                 "tran 1e-12 5e-09 0 1e-12", "wrdata play.txt v(pin) v(far)",
                 "set num_threads=1"):
        assert text in deck
    assert "RFAR" not in deck and "CFAR" not in deck


def test_read_play_refuses_garbled_output(tmp_path):
    path = tmp_path / "play.txt"
    with pytest.raises(SolverError, match="missing output"):
        read_play(path)
    path.write_text("0 0 0\n1e-12 0.1 nan-ish\n")
    with pytest.raises(SolverError, match="unparsed line"):
        read_play(path)
    path.write_text("0 0 0\n1e-12 0.1\n")
    with pytest.raises(SolverError, match="expected 3 columns"):
        read_play(path)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("load", [Line(0.4e-9, 50.0, Capacitor(2e-12)), Resistor(33.0, 1.65)])
def test_solver_against_ngspice(load, tmp_path):
    model = hand_model()
    result = play(model, "falling", load, stop=5e-9)
    time, pin, far = run_deck(model, "falling", load, 5e-9, tmp_path)
    swing = abs(result.far[-1] - result.far[0])
    solver_far = np.interp(time, result.time, result.far)
    solver_pin = np.interp(time, result.time, result.pin)
    assert np.max(np.abs(solver_far - far)) <= 0.01 * swing
    assert np.max(np.abs(solver_pin - pin)) <= 0.01 * swing
    difference = crossing_times(result.time, result.far)["t50"] - crossing_times(time, far)["t50"]
    assert abs(difference) <= 2e-12


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_play_command(tmp_path, capsys):
    model = column_model()
    package = Package(Corners(0.0, 0.0, 0.0), Corners(0.0, 0.0, 0.0), Corners(0.0, 0.0, 0.0))
    ibis = IbisFile("5.1", "solver_case.ibs", "1.0", models=[model],
                    components=[Component("pad", "test", package,
                                          [Pin("1", "PAD", "columns")])])
    path = tmp_path / "solver_case.ibs"
    write_file(ibis, path)
    stem = tmp_path / "out" / "edge"
    main(["play", str(path), "--model", "columns", "--corner", "min", "--load", "r=33,v=1.2",
          "--stop", "2n", "--output", str(stem)])
    assert "far end t50" in capsys.readouterr().out
    data = np.loadtxt(stem.with_suffix(".csv"), delimiter=",", skiprows=1)
    assert data.shape == (2001, 4)
    assert data[-1, 3] == pytest.approx(resistive_level("min", 1.0, 0.0, 33.0, 1.2), rel=1e-6)
    assert stem.with_suffix(".png").stat().st_size > 0
    with pytest.raises(SystemExit, match="play: load 'r=33,q=2'"):
        main(["play", str(path), "--model", "columns", "--load", "r=33,q=2"])


@pytest.mark.parametrize("factor, passes", [(1.01, True), (0.99, False)])
def test_least_swing(factor, passes):
    """A load resistor that leaves the edge just past 1 mV of swing."""
    resistance = factor * 1e-3 * 40.0 / (VCC - 1e-3)
    model = linear_driver(75.0, 40.0)
    if passes:
        play(model, "rising", Resistor(resistance), stop=5e-12)
    else:
        with pytest.raises(SolverError, match="which is no edge"):
            play(model, "rising", Resistor(resistance), stop=5e-12)
