# =============================================================================
# operating.py   Gate levels of the legs in each drive state
# =============================================================================

import dataclasses
import os
import re
from pathlib import Path

from handoffaudit.characterise import decks
from handoffaudit.spice import runner
from handoffaudit.stage.legs import LegError

# A leg is driven when its gate moves by at least this share of VDDIO between
# the driver-low and driver-high operating points of the drive mode
DRIVEN_SHARE = 0.5

# Pin bias of the operating points, V
PIN_BIAS = 0.0

STATES = tuple(decks.STATES)
INSTANCE = "xdut"

LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class OperatingError(LegError):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(corner, header):
    """Operating points of the pad in its three drive states, pin held at PIN_BIAS."""
    lines = []
    for state in STATES:
        out, oe_n = decks.state_levels(corner, state)
        lines += [f"* {state}", f"alter VOUT dc = {decks.volts(out)}",
                  f"alter VOE_N dc = {decks.volts(oe_n)}", "op",
                  f"print all > op_{state}.txt"]
    return "\n".join([
        f"* stage operating points at {corner.column}",
        header,
        f".temp {decks.volts(corner.temperature)}",
        decks.pad_state(corner, "low"),
        "",
        "* pin source",
        f"VPAD pad 0 dc {decks.volts(PIN_BIAS)}",
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set width=256",
        *lines,
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        ""])


def outputs():
    return [f"op_{state}.txt" for state in STATES] + ["run.log"]


def operating_run(corner, netlist, folder):
    header = decks.kit_header(corner, netlist)
    return runner.Run(f"{corner.column}/stage_op", Path(folder), deck(corner, header),
                      outputs(), key_inputs=[Path(netlist).read_text()],
                      files={".spiceinit": decks.SPICEINIT},
                      placeholders={os.path.abspath(netlist): "NETLIST"})


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_points(path):
    """Node voltages printed by ngspice's print all, keyed by lower-case name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise OperatingError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise OperatingError(f"{path}:{number}: unparsed line {line.strip()!r}")
        values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise OperatingError(f"{path}: no operating point")
    return values


# Largest spread of one leg's gate nodes, which metal joins, V
GATE_SPREAD = 0.01


def gate_voltage(points, leg, state):
    """Voltage of the leg's gate at one state, from its devices' own gate nodes."""
    found = []
    for device in leg.devices:
        name = f"{INSTANCE}.{device.gate}".lower()
        if name not in points:
            raise OperatingError(f"{state}: no voltage of {device.gate}, the gate of "
                                 f"{device.name} in leg {leg.label}")
        found.append(points[name])
    if max(found) - min(found) > GATE_SPREAD:
        raise OperatingError(f"{state}: the gate nodes of leg {leg.label} spread over "
                             f"{min(found):.4g} to {max(found):.4g} V")
    return found[0]


# -----------------------------------------------------------------------------
# Classification
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class GateLevels:
    label: str
    low: float
    high: float
    off: float


def levels(legs, points_by_state):
    """Gate voltage in the low, high and off states of every leg that its
    structure leaves driven. A leg static by structure has its gate on a rail."""
    missing = [state for state in STATES if state not in points_by_state]
    if missing:
        raise OperatingError(f"no operating point of state {', '.join(missing)}")
    return [GateLevels(leg.label, *(gate_voltage(points_by_state[state], leg, state)
                                    for state in ("low", "high", "off")))
            for leg in legs if leg.role == "driven"]


def classify(legs, gate_levels, vddio, share=DRIVEN_SHARE):
    """Legs whose gate the drive mode moves are driven; the others are static.

    A leg already static by structure (gate tied to a rail) stays static.
    """
    if not vddio > 0:
        raise OperatingError(f"VDDIO of {vddio!r} V is not positive")
    by_label = {item.label: item for item in gate_levels}
    result = []
    for leg in legs:
        if leg.role == "static":
            result.append(leg)
            continue
        if leg.label not in by_label:
            raise OperatingError(f"no gate levels of leg {leg.label}")
        item = by_label[leg.label]
        swing = abs(item.high - item.low)
        if swing >= share * vddio:
            result.append(dataclasses.replace(
                leg, reason=f"gate moves {swing:.3f} V between driver low and high"))
        else:
            result.append(dataclasses.replace(
                leg, role="static",
                reason=(f"gate held at {item.low:.3g} V (low) and {item.high:.3g} V (high) "
                        f"by the drive mode, a move under {share:g} of VDDIO")))
    return result


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def classified_legs(netlist, column, folder, cache=Path("build") / "cache"):
    """Legs of the netlist with their roles at one column, from one ngspice run."""
    from handoffaudit.kit import corners as kit_corners
    from handoffaudit.stage import legs as stage_legs
    corner = kit_corners.load(column)
    found = stage_legs.find_legs(stage_legs.read_netlist(Path(netlist).read_text()))
    run = operating_run(corner, netlist, folder)
    paths = runner.execute_all([run], cache_dir=cache, jobs=1)[run.name]
    points = {state: read_points(paths[f"op_{state}.txt"]) for state in STATES}
    gate_levels = levels(found, points)
    return classify(found, gate_levels, corner.vddio), gate_levels


def main(argv=None):
    import argparse
    from handoffaudit.kit.corners import CornerError
    from handoffaudit.stage import legs as stage_legs
    parser = argparse.ArgumentParser(prog="python -m handoffaudit.stage.operating",
                                     description="Driven and static legs of the pad")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--column", default="typ")
    parser.add_argument("--folder", type=Path, default=Path("build") / "stage")
    options = parser.parse_args(argv)
    try:
        found, gate_levels = classified_legs(options.netlist, options.column,
                                             options.folder / options.column / "operating")
    except (LegError, runner.RunError, CornerError, OSError) as error:
        raise SystemExit(f"operating: {error}")
    print(stage_legs.format_table(found))
    print()
    print(f"{'leg':<6}{'low V':>10}{'high V':>10}{'off V':>10}")
    for item in gate_levels:
        print(f"{item.label:<6}{item.low:>10.4f}{item.high:>10.4f}{item.off:>10.4f}")


if __name__ == "__main__":
    main()
