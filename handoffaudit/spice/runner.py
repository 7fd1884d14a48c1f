# =============================================================================
# runner.py   ngspice run folders, result cache and worker pool
# =============================================================================

import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List

RUN_MEMORY_BYTES = 1 << 30

# Lines that void a run. Model warnings about ignored parameters are not here.
ERROR_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bmeasure\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"\bno convergence\b", re.IGNORECASE),
    re.compile(r"\bsingular matrix\b", re.IGNORECASE),
    re.compile(r"\bunknown subckt\b", re.IGNORECASE),
    re.compile(r"\bunknown model\b", re.IGNORECASE),
]


class RunError(Exception):
    pass


@dataclass
class Run:
    """One ngspice run: its deck and the output files it must leave."""
    name: str
    folder: Path
    deck: str
    outputs: List[str]
    key_inputs: List[str] = field(default_factory=list)
    files: Dict[str, str] = field(default_factory=dict)
    # paths in the deck that the key replaces by these names, because a
    # copy of the project names the same files by other paths
    placeholders: Dict[str, str] = field(default_factory=dict)

    def key(self):
        digest = hashlib.sha256()
        deck = self.deck
        for path, name in sorted(self.placeholders.items(), key=lambda item: -len(item[0])):
            deck = deck.replace(path, name)
        extra = [f"{name}\n{text}" for name, text in sorted(self.files.items())]
        for part in [deck] + extra + list(self.key_inputs):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()


# Operating point not found by the DC analysis. ngspice then starts a
# transient from the initial state and takes its last point as the operating
# point, which leaves weakly held nodes and line ends where they started.
FALLBACK = re.compile(r"\btransient op started\b", re.IGNORECASE)
STEPPING = re.compile(r"\b(source|gmin) stepping (completed|failed)\b", re.IGNORECASE)


def log_errors(text):
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in ERROR_PATTERNS)]


def operating_point_faults(text):
    """Operating points that the DC analysis did not find.

    A failed source stepping counts unless a later stepping in the log
    completes, and the transient-op fallback always counts.
    """
    faults = []
    unanswered = None
    for line in text.splitlines():
        if FALLBACK.search(line):
            faults.append("operating point from ngspice's transient-op fallback: " + line.strip())
        match = STEPPING.search(line)
        if match is None:
            continue
        if match.group(2).lower() == "completed":
            unanswered = None
        elif match.group(1).lower() == "source":
            unanswered = line.strip()
    if unanswered is not None:
        faults.append("source stepping failed with no later success: " + unanswered)
    return faults


INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def included_text(path, depth=2):
    """A file's text with its .include lines replaced by the files they name.

    signoff hands a bench a netlist that only includes the project's file by
    its absolute path, which differs in every copy of the project, so a key
    of the bare text would never match in a fault's copy.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    if depth == 0:
        return text
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            lines.append(included_text(included, depth - 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def cache_key(deck, header, netlist):
    """Key of a run: the deck text, the model header and the netlist."""
    return Run("key", Path("."), deck, [], [header, netlist]).key()


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------

def execute(run, cache_dir=None, ngspice="ngspice"):
    """Run ngspice once, or take its outputs from the cache; return paths."""
    folder = Path(run.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(run.deck)
    for name, text in run.files.items():
        (folder / name).write_text(text)

    cached = Path(cache_dir) / run.key() if cache_dir else None
    if cached is not None and all((cached / name).is_file() for name in run.outputs):
        for name in run.outputs:
            shutil.copyfile(cached / name, folder / name)
        # a cache entry from before the fallback check is judged again
        if "run.log" in run.outputs:
            faults = operating_point_faults((folder / "run.log").read_text(errors="replace"))
            if faults:
                raise RunError(f"run {run.name} failed in {folder} (cached): "
                               + "; ".join(faults[:5]))
        return {name: folder / name for name in run.outputs}, True

    for name in run.outputs:
        (folder / name).unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp", "-o", "run.log"],
                                cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError as error:
        raise RunError(f"{folder}: {ngspice} not found") from error
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    log += result.stdout.decode(errors="replace")
    errors = log_errors(log) + operating_point_faults(log)
    if result.returncode != 0:
        errors.insert(0, f"ngspice exit status {result.returncode}")
    missing = [name for name in run.outputs if not (folder / name).is_file()]
    if missing:
        errors.append("missing output " + ", ".join(missing))
    if errors:
        raise RunError(f"run {run.name} failed in {folder}: " + "; ".join(errors[:5]))

    if cached is not None:
        staging = cached.with_name(cached.name + f".tmp{os.getpid()}")
        staging.mkdir(parents=True, exist_ok=True)
        for name in run.outputs:
            shutil.copyfile(folder / name, staging / name)
        if cached.exists():
            shutil.rmtree(staging)
        else:
            staging.rename(cached)
    return {name: folder / name for name in run.outputs}, False


# -----------------------------------------------------------------------------
# Pool
# -----------------------------------------------------------------------------

def available_memory():
    try:
        for line in Path("/proc/meminfo").read_text().splitlines():
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) * 1024
    except OSError:
        pass
    return RUN_MEMORY_BYTES


def worker_count(jobs=None):
    cores = len(os.sched_getaffinity(0))
    wanted = jobs if jobs else cores
    by_memory = max(1, available_memory() // RUN_MEMORY_BYTES)
    return max(1, min(wanted, cores, by_memory))


def execute_all(runs, cache_dir=None, jobs=None, stream=sys.stderr):
    """Run every run in a pool; one progress line per finished run."""
    results: Dict[str, Dict[str, Path]] = {}
    failures = []
    workers = worker_count(jobs)
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(execute, run, cache_dir): run for run in runs}
        for done, future in enumerate(as_completed(futures), start=1):
            run = futures[future]
            try:
                outputs, hit = future.result()
            except RunError as error:
                failures.append(str(error))
                print(f"[{done}/{len(runs)}] {run.name}: FAILED", file=stream)
                continue
            results[run.name] = outputs
            state = "cached" if hit else f"{time.monotonic() - started:.0f} s"
            print(f"[{done}/{len(runs)}] {run.name}: {state}", file=stream)
    if failures:
        raise RunError("\n".join(failures))
    return results
