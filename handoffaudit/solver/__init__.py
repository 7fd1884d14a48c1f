# =============================================================================
# __init__.py   Pad model, loads, playback and behavioural deck
# =============================================================================

from .loads import Capacitor, Line, Open, Resistor, describe, parse_load
from .pad import Fixture, PadModel, RampColumn, SolverError, Table, switching
from .simulate import Result, crossing_times, play

__all__ = [
    "Capacitor", "Line", "Open", "Resistor", "describe", "parse_load",
    "Fixture", "PadModel", "RampColumn", "SolverError", "Table", "switching",
    "Result", "crossing_times", "play",
]
