# =============================================================================
# test_play_window.py   Edge window of the playback plot
# =============================================================================

import math

import numpy as np
import pytest

from handoffaudit.__main__ import main
from handoffaudit.ibis import write_file
from handoffaudit.ibis.model import (Component, Corners, IbisFile, Model, Package, Pin, Ramp,
                                     Slope, ViTable)
from handoffaudit.solver import Capacitor, Line, PadModel, Result, SolverError, play
from handoffaudit.solver.output import figure_of, plot_window, settling_time

VCC  = 3.3
AXIS = [-3.3, 0.0, 3.3, 6.6]

# Pull-up and pull-down resistance, C_comp and load of the made-up model
R_UP   = 40.0
R_DOWN = 75.0
C_COMP = 1e-12
C_LOAD = 10e-12

# A 0.6 ps 20 to 80% time is a 1 ps ramp, which shifts the edge by 0.5 ps
RAMP = Slope(0.6 * VCC, 0.6e-12)
RAMP_SHIFT = 0.5e-12


def table(slope, relative=False):
    return ViTable(list(AXIS), [Corners(*(slope * volts,) * 3) for volts in AXIS], relative)


def made_up_model():
    return Model(name="linear", model_type="3-state", c_comp=Corners(C_COMP, C_COMP, C_COMP),
                 voltage_range=Corners(VCC, VCC, VCC),
                 pulldown=table(1 / R_DOWN), pullup=table(-1 / R_UP, relative=True),
                 ramp=Ramp(Corners(RAMP, RAMP, RAMP), Corners(RAMP, RAMP, RAMP)))


def axis_end(figure):
    return figure.axes[0].get_xlim()[1] * 1e-9


# -----------------------------------------------------------------------------
# Settling time
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_exponential_by_hand(sense):
    """1 - exp(-t / tau) stays within 1% of its end from tau ln 100."""
    tau = 100e-12
    time = np.arange(1501) * 1e-12
    voltage = sense * (1 - np.exp(-time / tau)) + 0.7
    expected = tau * math.log(100 / (1 + 99 * math.exp(-15)))
    assert settling_time(time, voltage) == pytest.approx(expected, rel=1e-4)


def test_last_exit_from_the_band_is_taken():
    """Ringing enters the band at 2, leaves it at 3 and is back by 4."""
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    voltage = [0.0, 1.2, 0.995, 1.02, 1.0, 1.0]
    assert settling_time(time, voltage) == pytest.approx(3.5)
    assert settling_time(time, [2 - value for value in voltage]) == pytest.approx(3.5)


@pytest.mark.parametrize("excursion, expected", [
    (0.0101, 2.0 + 0.0001 / 0.0101),
    (0.0099, 0.99),
])
def test_just_past_the_band(excursion, expected):
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    voltage = [0.0, 1.0, 1.0 + excursion, 1.0, 1.0]
    assert settling_time(time, voltage) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("time, voltage, message", [
    ([0.0], [0.0], "two or more samples"),
    ([0.0, 1.0], [0.0], "two or more samples"),
    ([0.0, 0.0, 1.0], [0.0, 1.0, 1.0], "rising time axis"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], "finite voltages"),
    ([0.0, 1.0, 2.0], [1.0, 0.0, 1.0], "no swing"),
])
def test_garbled_waveform_fails(time, voltage, message):
    with pytest.raises(SolverError, match=message):
        settling_time(time, voltage)


# -----------------------------------------------------------------------------
# Plot window on the made-up model
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("edge, resistance", [("rising", R_UP), ("falling", R_DOWN)])
def test_axis_ends_within_20_percent_of_settling(edge, resistance):
    """RC decay to the run's last sample, which the solver ends within 0.1% of DC."""
    result = play(PadModel.from_model(made_up_model()), edge, Capacitor(C_LOAD))
    final = VCC if edge == "rising" else 0.0
    left = abs(final - result.far[-1]) / VCC
    assert 0 < left <= 1e-3
    settled = (resistance * (C_COMP + C_LOAD) * math.log(1 / (0.01 + 0.99 * left))
               + RAMP_SHIFT)
    start, end, measured = plot_window(result)
    assert measured == pytest.approx(settled, rel=2e-3)
    assert start == 0.0

    figure = figure_of(result, "made-up model")
    assert figure.axes[0].get_xlim()[0] == 0.0
    assert measured <= axis_end(figure) <= 1.2 * measured * (1 + 1e-9)
    assert axis_end(figure) == pytest.approx(1.2 * measured, rel=1e-9)
    assert figure.axes[1].get_xlim()[1] * 1e-9 == pytest.approx(result.time[-1])
    assert result.time[-1] > 1.2 * measured


def test_line_into_capacitor_of_the_issue():
    """50 ohm line of Td 0.7 ns into 4.7 pF: the edge fills the upper panel."""
    result = play(PadModel.from_model(made_up_model()), "rising",
                  Line(0.7e-9, 50.0, Capacitor(4.7e-12)))
    _, end, settled = plot_window(result)
    figure = figure_of(result, "made-up model")
    assert settled <= axis_end(figure) <= 1.2 * settled * (1 + 1e-9)
    assert end == pytest.approx(1.2 * settled)
    assert settled > 0.7e-9


def test_window_is_held_to_the_run():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    result = Result(time, time, time, np.array([0.0, 0.5, 0.9, 1.0]))
    assert plot_window(result) == (0.0, 3.0, pytest.approx(2.9))


def test_far_end_that_does_not_move_shows_the_whole_run():
    result = play(PadModel.from_model(made_up_model()), "rising",
                  Line(1e-9, 50.0, Capacitor(4.7e-12)), stop=0.5e-9)
    assert result.far[-1] == result.far[0]
    figure = figure_of(result, "made-up model")
    assert axis_end(figure) == pytest.approx(0.5e-9)
    assert "does not move" in figure.axes[0].get_title()
    with pytest.raises(SolverError, match="no swing"):
        plot_window(result)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_csv_keeps_the_whole_run(tmp_path, capsys):
    package = Package(Corners(0.0, 0.0, 0.0), Corners(0.0, 0.0, 0.0), Corners(0.0, 0.0, 0.0))
    ibis = IbisFile("5.1", "window_case.ibs", "1.0", models=[made_up_model()],
                    components=[Component("pad", "test", package,
                                          [Pin("1", "PAD", "linear")])])
    path = tmp_path / "window_case.ibs"
    write_file(ibis, path)
    stem = tmp_path / "out" / "edge"
    main(["play", str(path), "--model", "linear", "--load", "c=10pF", "--output", str(stem)])
    assert "far end t50" in capsys.readouterr().out

    result = play(PadModel.from_ibis(path, "linear", "typ"), "rising", Capacitor(C_LOAD))
    data = np.loadtxt(stem.with_suffix(".csv"), delimiter=",", skiprows=1)
    assert data.shape == (len(result.time), 4)
    assert data[-1, 0] == pytest.approx(result.time[-1])
    assert data[-1, 0] > 1.2 * plot_window(result)[2]
    assert stem.with_suffix(".png").stat().st_size > 0
