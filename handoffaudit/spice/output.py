# =============================================================================
# output.py   Readers of ngspice wrdata output
# =============================================================================

import re
from pathlib import Path

import numpy as np

# rusage lines of an ngspice log
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
ELAPSED_TIME  = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")


class TableError(Exception):
    pass


def read_numbers(path, columns, error=TableError, header=False, least=2):
    """Rows of a numeric text file such as ngspice's wrdata output.

    Every line must hold the given count of finite numbers, except a first
    line of names where header is set.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"missing output file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if header and number == 1:
                continue
            raise error(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(values) != columns:
            raise error(f"{path}:{number}: expected {columns} columns, found {len(values)}")
        rows.append(values)
    if len(rows) < least:
        raise error(f"{path}: fewer than {least} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: a value is not finite")
    return data


def read_ramp(path):
    """Three-column wrdata file of a pin ramp (time, pin voltage, current)."""
    data = read_numbers(path, 3, header=True)
    return data[:, 1], data[:, 2]


def run_times(path):
    """Elapsed and analysis seconds from the last rusage report of a log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    found = {}
    for name, pattern in (("analysis", ANALYSIS_TIME), ("elapsed", ELAPSED_TIME)):
        matches = pattern.findall(text)
        if not matches:
            raise TableError(f"{path}: no total {name} time in the log")
        found[name] = float(matches[-1])
    return found["elapsed"], found["analysis"]
