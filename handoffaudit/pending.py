# =============================================================================
# pending.py   Open-item list checks and the model's accuracy misses
# =============================================================================

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from handoffaudit.ibis.model import COLUMNS

# Accuracy rows that land with later steps, before gpio.toml holds them
FUTURE_ROWS = ("t50_error_pct", "t2080_error_pct", "solver_wave_error_pct",
               "solver_t50_error_ps", "kit_median_error_pct", "fixture_replay_error_pct")
SPEC_CHECK = "spec"
MISS_PREFIX = "design:miss_"
LEAST_REASON_WORDS = 3
MISS_KEYS = ("column", "row", "error", "reason")
ROW_NAME = re.compile(r"[a-z][a-z0-9_]*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str


@dataclass(frozen=True)
class Miss:
    column: str
    row: str
    error: float
    reason: str

    @property
    def key(self):
        return f"{MISS_PREFIX}{self.row}_{self.column}"


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def matches(pattern, name):
    """signoff's rule: only * is special, and the whole name must match."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def read_rows(path):
    """Rows of a pending file. A key without a reason is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: {error}") from error
    rows, seen = [], {}
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key = words[0]
        reason = words[1].strip(" \t\r|#") if len(words) > 1 else ""
        if len(reason.split()) < LEAST_REASON_WORDS:
            raise PendingError(f"{path}:{number}: {key} has no reason of "
                               f"{LEAST_REASON_WORDS} words or more on its line")
        # signoff keeps the last of two equal keys and drops the first unread
        if key in seen:
            raise PendingError(f"{path}:{number}: {key} is listed twice "
                               f"(first on line {seen[key]})")
        seen[key] = number
        rows.append(Row(number, key, reason))
    return rows


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{path}: {error}") from error


def configuration(path, root="."):
    """Name of a signoff configuration and its [[spec]] rows by name, includes too."""
    path = Path(path)
    data = read_toml(path)
    name = data.get("name", path.stem)
    if not isinstance(name, str) or not name:
        raise PendingError(f"{path}: name must be a string")
    variables = data.get("vars", {})
    for variable, value in variables.items():
        name = name.replace(f"${variable}", str(value))
    if "$" in name:
        raise PendingError(f"{path}: name {name!r} holds an unset variable")

    spec = {}
    queue, seen = [(path, data)], set()
    while queue:
        current, data = queue.pop(0)
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        included = data.get("include", [])
        if isinstance(included, str):
            included = [included]
        if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
            raise PendingError(f"{current}: include must be a path or a list of paths")
        queue += [(Path(root) / item, read_toml(Path(root) / item)) for item in included]
        rows = data.get("spec", [])
        if not isinstance(rows, list):
            raise PendingError(f"{current}: spec must be [[spec]] tables")
        for entry in rows:
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise PendingError(f"{current}: a [[spec]] row has no name")
            spec[entry["name"]] = entry
    if not spec:
        raise PendingError(f"{path}: no [[spec]] rows in the configuration or its includes")
    return name, spec


def load_misses(path):
    """Accuracy misses of the written model, one [[miss]] table each."""
    path = Path(path)
    data = read_toml(path)
    unknown = sorted(set(data) - {"miss"})
    if unknown:
        raise PendingError(f"{path}: unknown keys {', '.join(unknown)}")
    if "miss" not in data:
        raise PendingError(f"{path}: no miss list (write miss = [] when there is none)")
    entries = data["miss"]
    if not isinstance(entries, list):
        raise PendingError(f"{path}: miss must be a list of tables")
    misses, seen = [], set()
    for index, entry in enumerate(entries, start=1):
        what = f"{path}: miss {index}"
        if not isinstance(entry, dict):
            raise PendingError(f"{what} is not a table")
        if set(entry) != set(MISS_KEYS):
            raise PendingError(f"{what} needs exactly the keys {', '.join(MISS_KEYS)}")
        column, row, error, reason = (entry[key] for key in MISS_KEYS)
        if column not in COLUMNS:
            raise PendingError(f"{what}: column {column!r} is not one of {', '.join(COLUMNS)}")
        if not isinstance(row, str) or not ROW_NAME.fullmatch(row):
            raise PendingError(f"{what}: row {row!r} is not a row name")
        if isinstance(error, bool) or not isinstance(error, (int, float)) \
                or not math.isfinite(error):
            raise PendingError(f"{what}: error {error!r} is not a number")
        if not isinstance(reason, str) or len(reason.split()) < LEAST_REASON_WORDS:
            raise PendingError(f"{what}: reason needs {LEAST_REASON_WORDS} words or more")
        if (row, column) in seen:
            raise PendingError(f"{what}: {row} at {column} is listed twice")
        seen.add((row, column))
        misses.append(Miss(column, row, float(error), " ".join(reason.split())))
    return misses


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def covers_name(pattern, name, stem):
    """A key's NAME stands for this configuration or one of its variants."""
    pattern = pattern.removeprefix("early/")
    if matches(pattern, name) or pattern == stem:
        return True
    # NAME-VARIANT narrows the file's name, and a variant run renames the job
    heads = [pattern[:index] for index, char in enumerate(pattern) if char == "-"]
    return any(matches(head, candidate) for head in heads for candidate in (name, stem))


def accuracy_rows(spec):
    return sorted(set(spec) | set(FUTURE_ROWS))


def pending_accuracy(rows, name, stem, accuracy):
    """(row, accuracy rows it covers) for each pending row over an accuracy row."""
    found = []
    for row in rows:
        parts = row.key.split(":", 2)
        if len(parts) < 2:
            continue
        key_name, check = parts[0], parts[1]
        item = parts[2] if len(parts) == 3 and parts[2] else "*"
        if not covers_name(key_name, name, stem) or not matches(check, SPEC_CHECK):
            continue
        covered = [spec for spec in accuracy
                   if matches(item, spec) or matches(item, f"{spec}/schematic")]
        if covered:
            found.append((row, covered))
    return found


def stated_error(reason, error):
    return any(float(text) == error for text in NUMBER.findall(reason))


def miss_problems(rows, misses, accuracy, pending_path="pending", misses_path="misses",
                  spec=None):
    """Messages for misses without a row, rows without a miss, unknown rows.

    A missed Min or Max column must also be out of the corners of its
    [[spec]] row, with a reason, where the configuration holds that row.
    """
    problems = []
    listed = {row.key: row for row in rows if row.key.startswith(MISS_PREFIX)}
    expected = {miss.key: miss for miss in misses}
    for miss in misses:
        if miss.row not in accuracy:
            problems.append(f"{misses_path}: the miss of {miss.row} at {miss.column} "
                            f"names no accuracy row ({', '.join(accuracy)})")
        row = listed.get(miss.key)
        if row is None:
            problems.append(f"{misses_path}: the miss of {miss.row} at {miss.column} "
                            f"has no row {miss.key} in {pending_path}")
        elif not stated_error(row.reason, miss.error):
            problems.append(f"{pending_path}:{row.line}: {row.key} does not state "
                            f"the measured error {miss.error:g}")
        entry = (spec or {}).get(miss.row)
        if entry is not None and miss.column != "typ":
            corners = entry.get("corners")
            reason = entry.get("reason")
            if not isinstance(corners, list) or miss.column in corners:
                problems.append(f"{misses_path}: the [[spec]] row {miss.row} still covers "
                                f"the missed {miss.column} corner")
            elif not isinstance(reason, str) or len(reason.split()) < LEAST_REASON_WORDS:
                problems.append(f"{misses_path}: the [[spec]] row {miss.row} leaves out "
                                f"{miss.column} without a reason")
    for key, row in listed.items():
        if key not in expected:
            problems.append(f"{pending_path}:{row.line}: {key} stands for no "
                            f"miss in {misses_path}")
    return problems


def check(pending_path, config_path, misses_path=None, root="."):
    """Every problem found, as messages. An empty list passes."""
    rows = read_rows(pending_path)
    name, spec = configuration(config_path, root)
    accuracy = accuracy_rows(spec)
    problems = [f"{pending_path}:{row.line}: {row.key} covers the accuracy row "
                f"{', '.join(covered)}, which is never pending (a missed column "
                "is written as NA and listed as a design:miss_ row)"
                for row, covered in pending_accuracy(rows, name, Path(config_path).stem,
                                                     accuracy)]
    if misses_path is not None:
        misses = load_misses(misses_path)
        problems += miss_problems(rows, misses, accuracy, pending_path, misses_path, spec)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m handoffaudit.pending",
        description="fail when an accuracy row stands on the pending list")
    parser.add_argument("pending")
    parser.add_argument("config")
    parser.add_argument("--misses", default=None,
                        help="the model's misses, each to stand on the list as design:miss_ROW_COLUMN")
    parser.add_argument("--root", default=".", help="folder that include paths start from")
    arguments = parser.parse_args(argv)
    try:
        problems = check(arguments.pending, arguments.config, arguments.misses, arguments.root)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"pending: {arguments.pending} holds no accuracy row"
          + (f", and every miss of {arguments.misses} is listed" if arguments.misses else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
