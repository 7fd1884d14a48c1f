# =============================================================================
# report.py   Error histograms of the V-I and timing benches
# =============================================================================

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

REPORT = Path("build") / "report"

# Limits drawn on the histograms, percent
VI_LIMIT     = 2.0
TIMING_LIMIT = 5.0

BINS = 40
SIZE = (7.0, 4.0)
DPI  = 100


class ReportError(Exception):
    pass


def finite(values, what):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ReportError(f"{what}: {error}") from None
    if not values:
        raise ReportError(f"{what}: no values")
    if not all(math.isfinite(value) for value in values):
        raise ReportError(f"{what}: a value is not finite")
    return values


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return path


def draw(axis, groups, limit, xlabel, title):
    """Stacked histogram of the groups, with the limit as a dashed line."""
    values = [values for values in groups.values()]
    top = max(max(max(group) for group in values), limit) * 1.05
    axis.hist(values, bins=BINS, range=(0.0, top), stacked=True, label=list(groups))
    axis.axvline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g}%")
    axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set_xlabel(xlabel)
    axis.set_ylabel("count")
    axis.set_title(title)
    axis.legend(loc="upper right", fontsize="small")


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def vi_histogram(rows, column, folder=None):
    """V-I bench: rows of (table, table_v, pin_v, table_a, reference_a, error_pct)."""
    groups = {}
    for row in rows:
        try:
            table, error = row[0], row[5]
        except (TypeError, IndexError):
            raise ReportError(f"V-I row {row!r} has no table and error") from None
        groups.setdefault(str(table), []).append(error)
    if not groups:
        raise ReportError("V-I histogram: no rows")
    groups = {table: finite(values, f"V-I errors of [{table}]")
              for table, values in groups.items()}
    count = sum(len(values) for values in groups.values())
    figure, axis = plt.subplots(figsize=SIZE)
    draw(axis, groups, VI_LIMIT, "100 |dI| / max(|I|, 5 mA) (%)",
         f"V-I table error at interval midpoints, {column} ({count} points)")
    figure.tight_layout()
    return save(figure, Path(folder or REPORT) / f"vi_{column}.png")


def timing_histogram(rows, column, folder=None, name="timing"):
    """Timing bench: rows with load, edge, quantity and error (percent)."""
    quantities = {}
    for row in rows:
        quantities.setdefault(row.quantity, {}).setdefault(row.edge, []).append(row.error)
    if not quantities:
        raise ReportError("timing histogram: no rows")
    figure, axes = plt.subplots(1, len(quantities), figsize=(SIZE[0] * len(quantities) / 1.5,
                                                             SIZE[1]), squeeze=False)
    for axis, (quantity, groups) in zip(axes[0], quantities.items()):
        groups = {edge: finite(values, f"{quantity} errors, {edge}")
                  for edge, values in groups.items()}
        draw(axis, groups, TIMING_LIMIT, f"{quantity} error (%)",
             f"{quantity}, {column}")
    figure.tight_layout()
    return save(figure, Path(folder or REPORT) / f"{name}_{column}.png")
