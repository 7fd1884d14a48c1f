# =============================================================================
# handed_gpiov2.py   Handed-over sample with known faults, from the reference
# =============================================================================

import argparse
import dataclasses
import sys
from pathlib import Path

# Run as a script from the repository root, so the checkout's package is
# put ahead of any installed copy.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from handoffaudit.characterise.build import wrap  # noqa: E402
from handoffaudit.ibis import ViTable, read_file, write_file  # noqa: E402

C_COMP_FACTOR   = 1000.0        # max column
PULLDOWN_SHARE  = 0.85          # typ column
PULLUP_SHARE    = 1.25          # min column
FALLING_DELAY   = 1.0e-9        # every falling table

PLANTED = (
    "C_comp of the max column is 1000 times the reference (an error on C_comp, "
    "and through the playback on both waveform keywords of the max column).",
    "[Pulldown] of the typ column carries 85% of the reference current at "
    "every row (an error, 15% weaker).",
    "[Pullup] of the min column carries 125% of the reference current at every "
    "row (an error, 25% stronger).",
    "Every [Falling Waveform] table starts 1.0 ns later (no finding, because "
    "one offset per column and edge group is removed).",
)


def scaled_column(corners, column, factor):
    return dataclasses.replace(corners, **{column: corners.column(column) * factor})


def plant(ibis, name):
    """The reference with the planted faults, for every model of the file."""
    models = []
    for model in ibis.models:
        pulldown, pullup = model.pulldown, model.pullup
        models.append(dataclasses.replace(
            model,
            c_comp=scaled_column(model.c_comp, "max", C_COMP_FACTOR),
            pulldown=ViTable(list(pulldown.voltage),
                             [scaled_column(point, "typ", PULLDOWN_SHARE)
                              for point in pulldown.current], pulldown.relative),
            pullup=ViTable(list(pullup.voltage),
                           [scaled_column(point, "min", PULLUP_SHARE)
                            for point in pullup.current], pullup.relative),
            falling_waveforms=[dataclasses.replace(wave, time=[time + FALLING_DELAY
                                                               for time in wave.time])
                               for wave in model.falling_waveforms]))
    lines = ["Handed-over sample for the audit."]
    lines += wrap("It is written from the reference by tests/cases/handed_gpiov2.py, "
                  "with these faults planted:")
    for number, text in enumerate(PLANTED, start=1):
        lines += wrap(f"{number}. {text}")
    return dataclasses.replace(ibis, file_name=name, models=models, notes="\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the handed-over audit sample")
    parser.add_argument("reference")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    handed = plant(read_file(arguments.reference), output.name)
    output.parent.mkdir(parents=True, exist_ok=True)
    write_file(handed, output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
