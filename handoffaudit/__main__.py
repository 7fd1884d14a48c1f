# =============================================================================
# __main__.py   Command line of handoffaudit
# =============================================================================

import argparse
import sys
from pathlib import Path

from handoffaudit.ibis.model import COLUMNS
from handoffaudit.ibis.units import OPTION_NUMBERS


def column_list(text, empty=True):
    """IBIS columns from a comma list; empty only where the command allows it."""
    columns = [column for column in text.split(",") if column]
    for column in columns:
        if column not in COLUMNS:
            raise SystemExit(f"unknown column {column!r}; known: {', '.join(COLUMNS)}")
    if not columns and not empty:
        raise SystemExit("no columns given")
    return columns


def command_netlist(arguments):
    from handoffaudit.kit import extract, netlist
    if not arguments.extracted:
        path = netlist.write(arguments.output or "build/netlist/sky130_fd_io__top_gpiov2.spice")
        print(f"wrote {path}")
        return
    output = arguments.output or str(extract.EXTRACTED)
    try:
        path, edits, (area, reference), (verdict, summary, _), wiring = extract.build(
            arguments.plain, output=output, rerun_magic=arguments.rerun_magic)
    except extract.ExtractionError as error:
        raise SystemExit(f"netlist: {error}")
    print(f"wrote {path}")
    print(f"LVS against {arguments.plain}: {verdict}")
    for line in summary:
        print(f"  {' '.join(line.split())}")
    print(f"PAD junction area {area:.2f} um2, kit LEF {reference:.2f} um2")
    print(f"PAD wiring capacitance {wiring[0] * 1e15:.2f} fF, layout calculation "
          f"{wiring[1] * 1e15:.2f} fF, ratio {wiring[2]:.3f}")


def command_build(arguments):
    from handoffaudit.characterise import build
    from handoffaudit.ibis import writer
    from handoffaudit.spice import runner
    columns = column_list(arguments.columns)
    try:
        if columns:
            build.characterise(columns, netlist=Path(arguments.netlist), jobs=arguments.jobs)
        package = build.load_package(arguments.package) if arguments.package else None
        ibis = build.assemble(package=package)
    except (runner.RunError, build.BuildError) as error:
        raise SystemExit(f"build: {error}")
    build.IBIS_PATH.parent.mkdir(parents=True, exist_ok=True)
    writer.write_file(ibis, build.IBIS_PATH)
    print(f"wrote {build.IBIS_PATH}")


def command_check(arguments):
    from handoffaudit.audit import findings, rules
    from handoffaudit.ibis import IbisError, NumberFormatError
    from handoffaudit.ibis.units import parse_option_number
    try:
        z0 = parse_option_number(arguments.z0, "ohm", "--z0")
        rates = [parse_option_number(rate, "Hz", "--toggle-rate")
                 for rate in arguments.toggle_rate]
        line = rules.parse_line(arguments.line) if arguments.line else None
        found = rules.check_file(arguments.file, z0=z0, toggle_rate=rates, td_zo=line)
    except (IbisError, NumberFormatError, rules.RuleError, OSError) as error:
        raise SystemExit(f"check: {error}")
    if arguments.csv:
        Path(arguments.csv).write_text(findings.as_csv(found))
    if found:
        print(findings.as_text(found))
    failed = findings.errors(found)
    print(f"{arguments.file}: {len(found)} findings, {len(failed)} errors")
    if failed:
        raise SystemExit(1)


def command_study(arguments):
    from handoffaudit.characterise import study
    from handoffaudit.kit import liberty
    from handoffaudit.spice import runner
    columns = column_list(arguments.columns, empty=False)
    try:
        study.run_study(Path(arguments.netlist), arguments.label, columns, jobs=arguments.jobs)
    except (study.StudyError, liberty.LibertyError, runner.RunError) as error:
        raise SystemExit(f"study: {error}")


def command_netcheck(arguments):
    from handoffaudit.characterise import netcheck, study
    from handoffaudit.kit import corners, junction, liberty, netlist
    from handoffaudit.spice import runner
    columns = column_list(arguments.columns, empty=False)
    try:
        _, failures = netcheck.run_netcheck(Path(arguments.netlist), columns,
                                            jobs=arguments.jobs)
    except (netcheck.NetcheckError, junction.JunctionError, liberty.LibertyError,
            study.StudyError, runner.RunError, corners.CornerError,
            netlist.NetlistError) as error:
        raise SystemExit(f"netcheck: {error}")
    for failure in failures:
        print(f"netcheck: {failure}")
    if failures:
        raise SystemExit(1)


def command_play(arguments):
    from handoffaudit.ibis import IbisError
    from handoffaudit.ibis.units import NumberFormatError, parse_option_number
    from handoffaudit.solver import (PadModel, SolverError, crossing_times, describe,
                                     parse_load, play)
    from handoffaudit.solver.output import write_csv, write_png
    try:
        load = parse_load(arguments.load)
        stop = (parse_option_number(arguments.stop, "s", "--stop")
                if arguments.stop is not None else None)
        model = PadModel.from_ibis(arguments.file, arguments.model, arguments.corner,
                                   pin=arguments.pin)
        result = play(model, arguments.edge, load, stop=stop)
        crossings = crossing_times(result.time, result.far)
    except (SolverError, IbisError, NumberFormatError, OSError) as error:
        raise SystemExit(f"play: {error}")
    stem = Path(arguments.output or
                f"build/play/{model.name}_{arguments.corner}_{arguments.edge}")
    title = f"{model.name} {arguments.corner}, {arguments.edge} edge, {describe(load)}"
    csv = write_csv(result, stem.with_suffix(".csv"))
    png = write_png(result, stem.with_suffix(".png"), title)
    print(f"wrote {csv} and {png}")
    print(f"{title}: far end t50 {crossings['t50'] * 1e12:.1f} ps, "
          f"20 to 80% {crossings['t2080'] * 1e12:.1f} ps, {result.steps} steps")


def command_audit(arguments):
    from handoffaudit.audit import audit, findings
    columns = [column for column in arguments.columns.split(",") if column]
    try:
        found = audit.audit_files(arguments.file, arguments.reference, model=arguments.model,
                                  columns=columns)
        expected = audit.read_expected(arguments.expect) if arguments.expect else None
    except audit.AuditError as error:
        raise SystemExit(f"audit: {error}")
    if arguments.csv:
        Path(arguments.csv).write_text(findings.as_csv(found))
    if found:
        print(audit.as_text(found))
    failed = audit.errors(found)
    print(f"{arguments.file} against {arguments.reference}: {len(found)} findings, "
          f"{len(failed)} errors; {audit.NO_DELAY}")
    if expected is None:
        if failed:
            raise SystemExit(1)
        return
    missing, extra = audit.unexpected(found, expected)
    for keyword, column in missing:
        print(f"expected error not found: {keyword} {column}")
    for keyword, column in extra:
        print(f"error not expected: {keyword} {column}")
    if missing or extra:
        raise SystemExit(1)
    print(f"the errors are exactly the {len(expected)} expected in {arguments.expect}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m handoffaudit")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="copy the pad netlist out of the kit")
    netlist.add_argument("--output", default=None,
                         help="default build/netlist/sky130_fd_io__top_gpiov2.spice, or "
                              "..._extracted.spice with --extracted")
    netlist.add_argument("--extracted", action="store_true",
                         help="extract the pad from the kit layout, run LVS and the "
                              "junction area, port and wiring checks")
    netlist.add_argument("--plain", default="build/netlist/sky130_fd_io__top_gpiov2.spice",
                         help="schematic netlist for the ports and LVS, with --extracted")
    netlist.add_argument("--rerun-magic", action="store_true",
                         help="extract again although build/netlist/magic holds an extraction")
    netlist.set_defaults(handler=command_netlist)

    build = commands.add_parser("build", help="characterise and write the reference IBIS")
    build.add_argument("--columns", default="typ,min,max",
                       help="columns to characterise; others are read from build/raw "
                            "(an empty list rewrites from build/raw alone)")
    build.add_argument("--netlist", default="build/netlist/sky130_fd_io__top_gpiov2_extracted.spice")
    build.add_argument("--jobs", type=int, default=None)
    build.add_argument("--package", default=None,
                       help="TOML file with r_pkg, l_pkg and c_pkg as [typ, min, max] "
                            "in ohm, H and F; without it [Package] is zero")
    build.set_defaults(handler=command_build)

    check = commands.add_parser("check", help="QA rules on an IBIS file",
                                epilog=OPTION_NUMBERS)
    check.add_argument("file")
    check.add_argument("--csv", default=None, help="also write the findings as CSV")
    check.add_argument("--z0", default="50",
                       help="line impedance for the series resistor Rs = Z0 - Ro, in ohm")
    check.add_argument("--toggle-rate", action="append", default=[],
                       help="toggle rate such as 100M, in Hz; may be given more than "
                            "once, and the fastest sets the period")
    check.add_argument("--line", default=None,
                       help="Td,Zo of the package line, each one value or typ/min/max "
                            "(60p/66p/54p,50/55/45), for the L and C range rule")
    check.set_defaults(handler=command_check)

    study = commands.add_parser("study", help="transistor pad against the kit Liberty tables")
    study.add_argument("--netlist", required=True,
                       help="pad netlist whose subckt has the plain netlist's port order")
    study.add_argument("--label", required=True, choices=("plain", "extracted"))
    study.add_argument("--columns", default="typ,min,max")
    study.add_argument("--jobs", type=int, default=None)
    study.set_defaults(handler=command_study)

    netcheck = commands.add_parser("netcheck", help="PAD junction and OUT / OE_N pin "
                                   "capacitance checks of a pad netlist")
    netcheck.add_argument("--netlist", required=True,
                          help="pad netlist whose subckt has the plain netlist's port order")
    netcheck.add_argument("--columns", default="typ,min,max")
    netcheck.add_argument("--jobs", type=int, default=None)
    netcheck.set_defaults(handler=command_netcheck)

    play = commands.add_parser("play", help="play one edge of an IBIS model into a load",
                               epilog=OPTION_NUMBERS)
    play.add_argument("file")
    play.add_argument("--model", required=True)
    play.add_argument("--corner", default="typ", choices=COLUMNS)
    play.add_argument("--edge", default="rising", choices=("rising", "falling"))
    play.add_argument("--load", required=True,
                      help="r=50,v=0 or c=10p or open or line=50,0.4n[,c=2p|,r=50,v=0|,open], "
                           "in ohm, V, F and s")
    play.add_argument("--stop", default=None,
                      help="stop time such as 20n; without it the run ends once settled")
    play.add_argument("--pin", default=None,
                      help="pin whose R_pin, L_pin and C_pin replace [Package]")
    play.add_argument("--output", default=None,
                      help="path without suffix for the .csv and .png, default "
                           "build/play/MODEL_CORNER_EDGE")
    play.set_defaults(handler=command_play)

    audit = commands.add_parser("audit", help="a handed-over IBIS file against the reference")
    audit.add_argument("file")
    audit.add_argument("--reference", required=True, help="reference IBIS file")
    audit.add_argument("--model", default=None,
                       help="model name in both files; by default single models are "
                            "paired, and others by name")
    audit.add_argument("--columns", default="typ,min,max")
    audit.add_argument("--csv", default=None, help="also write the findings as CSV")
    audit.add_argument("--expect", default=None,
                       help="file of the error findings expected, one 'KEYWORD COLUMN' a "
                            "line; the exit status is zero only when exactly these stand")
    audit.set_defaults(handler=command_audit)

    arguments = parser.parse_args(argv)
    arguments.handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
