# =============================================================================
# __main__.py   Command line of handoffaudit
# =============================================================================

import argparse
import sys
from pathlib import Path

from handoffaudit.ibis.model import COLUMNS


def command_netlist(arguments):
    from handoffaudit.kit import extract, netlist
    if not arguments.extracted:
        path = netlist.write(arguments.output or "build/netlist/sky130_fd_io__top_gpiov2.spice")
        print(f"wrote {path}")
        return
    output = arguments.output or str(extract.EXTRACTED)
    try:
        path, edits, (area, reference), (verdict, summary, _) = extract.build(
            arguments.plain, output=output, rerun_magic=arguments.rerun_magic)
    except extract.ExtractionError as error:
        raise SystemExit(f"netlist: {error}")
    print(f"wrote {path}")
    print(f"LVS against {arguments.plain}: {verdict}")
    for line in summary:
        print(f"  {' '.join(line.split())}")
    print(f"PAD junction area {area:.2f} um2, kit LEF {reference:.2f} um2")


def command_build(arguments):
    from handoffaudit.characterise import build
    from handoffaudit.ibis import writer
    columns = [column for column in arguments.columns.split(",") if column]
    for column in columns:
        if column not in COLUMNS:
            raise SystemExit(f"unknown column {column!r}; known: {', '.join(COLUMNS)}")
    if columns:
        build.characterise(columns, netlist=Path(arguments.netlist), jobs=arguments.jobs)
    package = build.load_package(arguments.package) if arguments.package else None
    ibis = build.assemble(package=package)
    build.IBIS_PATH.parent.mkdir(parents=True, exist_ok=True)
    writer.write_file(ibis, build.IBIS_PATH)
    print(f"wrote {build.IBIS_PATH}")


def command_check(arguments):
    from handoffaudit.audit import endpoints, findings
    from handoffaudit.ibis import read_file
    ibis = read_file(arguments.file)
    found = []
    for model in ibis.models:
        if model.rising_waveforms or model.falling_waveforms:
            found += endpoints.check_end_points(model)
    if arguments.csv:
        Path(arguments.csv).write_text(findings.as_csv(found))
    if found:
        print(findings.as_text(found))
    failed = findings.errors(found)
    print(f"{arguments.file}: {len(found)} findings, {len(failed)} errors")
    if failed:
        raise SystemExit(1)


def command_study(arguments):
    from handoffaudit.characterise import runner, study
    from handoffaudit.kit import liberty
    columns = [column for column in arguments.columns.split(",") if column]
    for column in columns:
        if column not in COLUMNS:
            raise SystemExit(f"unknown column {column!r}; known: {', '.join(COLUMNS)}")
    if not columns:
        raise SystemExit("no columns given")
    try:
        study.run_study(Path(arguments.netlist), arguments.label, columns, jobs=arguments.jobs)
    except (study.StudyError, liberty.LibertyError, runner.RunError) as error:
        raise SystemExit(f"study: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m handoffaudit")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="copy the pad netlist out of the kit")
    netlist.add_argument("--output", default=None,
                         help="default build/netlist/sky130_fd_io__top_gpiov2.spice, or "
                              "..._extracted.spice with --extracted")
    netlist.add_argument("--extracted", action="store_true",
                         help="extract the pad from the kit layout, run LVS and the "
                              "junction and port checks")
    netlist.add_argument("--plain", default="build/netlist/sky130_fd_io__top_gpiov2.spice",
                         help="schematic netlist for the ports and LVS, with --extracted")
    netlist.add_argument("--rerun-magic", action="store_true",
                         help="extract again although build/netlist/magic holds an extraction")
    netlist.set_defaults(handler=command_netlist)

    build = commands.add_parser("build", help="characterise and write the reference IBIS")
    build.add_argument("--columns", default="typ,min,max",
                       help="columns to characterise; others are read from build/raw "
                            "(an empty list rewrites from build/raw alone)")
    build.add_argument("--netlist", default="build/netlist/sky130_fd_io__top_gpiov2.spice")
    build.add_argument("--jobs", type=int, default=None)
    build.add_argument("--package", default=None,
                       help="TOML file with r_pkg, l_pkg and c_pkg as [typ, min, max] "
                            "in ohm, H and F; without it [Package] is zero")
    build.set_defaults(handler=command_build)

    check = commands.add_parser("check", help="QA rules on an IBIS file")
    check.add_argument("file")
    check.add_argument("--csv", default=None, help="also write the findings as CSV")
    check.set_defaults(handler=command_check)

    study = commands.add_parser("study", help="transistor pad against the kit Liberty tables")
    study.add_argument("--netlist", required=True,
                       help="pad netlist whose subckt has the plain netlist's port order")
    study.add_argument("--label", required=True, choices=("plain", "extracted"))
    study.add_argument("--columns", default="typ,min,max")
    study.add_argument("--jobs", type=int, default=None)
    study.set_defaults(handler=command_study)

    arguments = parser.parse_args(argv)
    arguments.handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
