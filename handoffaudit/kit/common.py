# =============================================================================
# common.py   Kit files, tools and values shared by the extraction
# =============================================================================

import re
import shutil

from handoffaudit.kit.netlist import NetlistError, kit_root

KIT_GDS = "libs.ref/sky130_fd_io/gds/sky130_fd_io.gds"

CAPACITANCE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpa]?)$")
CAPACITANCE_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "": 1.0}


class ExtractionError(NetlistError):
    pass


# -----------------------------------------------------------------------------
# Lookups
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ExtractionError(f"{name} is not on PATH")
    return path


def kit_file(relative):
    path = kit_root() / relative
    if not path.is_file():
        raise ExtractionError(f"kit file not found: {path}")
    return path


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------

def capacitance(word):
    match = CAPACITANCE.match(word)
    if not match:
        raise ExtractionError(f"unparsed capacitance {word!r}")
    return float(match.group(1)) * CAPACITANCE_SCALE[match.group(2)]
