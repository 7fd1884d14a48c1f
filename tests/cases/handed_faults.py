# =============================================================================
# handed_faults.py   Faulted IBIS files from the fault patches
# =============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from handoffaudit.characterise.build import wrap  # noqa: E402
from handoffaudit.ibis import read_file, write_file  # noqa: E402

IBIS = Path("build") / "ibis" / "handoffaudit_gpiov2.ibs"

# Faults that the writer or builder plants, rewritten from build/raw alone
REWRITTEN = ("pullup_vs_pin", "pulldown_min_max", "rise_fall_exchanged", "ccomp_1000")

# The netlist fault needs a typ characterisation, so its file is committed
SAMPLE = ROOT / "tests" / "cases" / "handed_pulldown_length.ibs"
GENERATOR = ("python3 tests/cases/handed_faults.py pulldown_length \\",
             "  --build BUILD --work EMPTY_FOLDER \\",
             "  --output tests/cases/handed_pulldown_length.ibs")


class FaultError(Exception):
    pass


def run(command, folder):
    environment = dict(os.environ, PYTHONPATH=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=environment)
    if result.returncode != 0:
        raise FaultError(f"{' '.join(command)} in {folder} failed:\n"
                         f"{result.stdout}\n{result.stderr}")
    return result.stdout


def patched_copy(name, folder):
    """The package and signoff misses file in a folder, with one patch applied."""
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    if not patch.is_file():
        raise FaultError(f"no patch {patch}")
    shutil.copytree(ROOT / "handoffaudit", folder / "handoffaudit",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "signoff").mkdir()
    shutil.copyfile(ROOT / "signoff" / "misses.toml", folder / "signoff" / "misses.toml")
    run(["patch", "-p1", "--force", "-i", str(patch)], folder)


def rewritten(name, build, folder):
    """The IBIS file the patched writer or builder makes from build/raw."""
    if name not in REWRITTEN:
        raise FaultError(f"{name} is not rewritten from build/raw alone")
    raw = Path(build).resolve() / "raw"
    if not raw.is_dir():
        raise FaultError(f"no raw tables in {raw}; run make first")
    folder = Path(folder)
    patched_copy(name, folder)
    (folder / "build").mkdir()
    (folder / "build" / "raw").symlink_to(raw, target_is_directory=True)
    run([sys.executable, "-m", "handoffaudit", "build", "--columns="], folder)
    return folder / IBIS


def pulldown_length(build, folder, output, jobs=1):
    """The pulldown_length file: patched extraction from the kept Magic
    output, typ characterised with ngspice, min and max from the raw tables
    of a clean build."""
    raw = Path(build).resolve() / "raw"
    if not raw.is_dir():
        raise FaultError(f"no raw tables in {raw}; run make first")
    folder = Path(folder)
    patched_copy("pulldown_length", folder)
    shutil.copytree(raw, folder / "build" / "raw")
    shutil.copytree(Path(build).resolve() / "netlist" / "magic",
                    folder / "build" / "netlist" / "magic")
    run([sys.executable, "-m", "handoffaudit", "netlist"], folder)
    run([sys.executable, "-m", "handoffaudit", "netlist", "--extracted"], folder)
    run([sys.executable, "-m", "handoffaudit", "build", "--columns=typ", "--jobs", str(jobs)],
        folder)
    ibis = read_file(folder / IBIS)
    lines = wrap("Generated sample with the pulldown_length fault planted: the "
                 "extraction's post-processing step doubles l of the pull-down devices "
                 "on PAD, the typ column is "
                 "characterised again with ngspice and the min and max columns are "
                 "those of the clean build. Written by:")
    lines += list(GENERATOR)
    ibis.notes = "\n".join([ibis.notes or ""] + lines).strip()
    ibis.file_name = Path(output).name
    write_file(ibis, output)
    return Path(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a faulted IBIS file")
    parser.add_argument("fault", choices=REWRITTEN + ("pulldown_length",))
    parser.add_argument("--build", default="build",
                        help="build folder of a clean reference build")
    parser.add_argument("--output", required=True)
    parser.add_argument("--work", required=True, help="empty folder for the patched copy")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    if work.exists() and any(work.iterdir()):
        raise SystemExit(f"{work} is not empty")
    work.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.fault == "pulldown_length":
            path = pulldown_length(arguments.build, work, arguments.output, arguments.jobs)
        else:
            path = Path(arguments.output)
            shutil.copyfile(rewritten(arguments.fault, arguments.build, work), path)
    except FaultError as error:
        raise SystemExit(str(error))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
