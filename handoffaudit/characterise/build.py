# =============================================================================
# build.py   Reference IBIS build from ngspice runs
# =============================================================================

import csv
import dataclasses
import os
import re
import textwrap
from pathlib import Path

import numpy as np

from handoffaudit import pending
from handoffaudit.characterise import decks, vi, vt
from handoffaudit.ibis.model import (COLUMNS, Component, Corners, IbisFile,
                                     Model, Package, Pin, Ramp, Slope, ViTable,
                                     Waveform)
from handoffaudit.kit import corners as kit_corners
from handoffaudit.kit.netlist import CELL
from handoffaudit.spice import runner
from handoffaudit.spice.output import read_ramp

BUILD = Path("build")
NETLIST = BUILD / "netlist" / f"{CELL}_extracted.spice"
IBIS_PATH = BUILD / "ibis" / "handoffaudit_gpiov2.ibs"
MISSES = Path("signoff") / "misses.toml"
MODEL_NAME = "gpio_dm110_fast"
PIN_NAME = "PAD"
NOTE_WIDTH = 78


class BuildError(Exception):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_inputs(netlist):
    """Key inputs, start-up file and path placeholders of a run of the netlist."""
    return dict(key_inputs=[Path(netlist).read_text()], files={".spiceinit": decks.SPICEINIT},
                placeholders={os.path.abspath(netlist): "NETLIST"})


def dc_run(corner, netlist, folder, name=None):
    """The DC run of one corner: V-I sweeps, C_comp and the OUT and OE_N ramps.

    netcheck takes its full netlist's figures from this run, so the two
    commands share it through the cache. Its key holds neither the name
    nor the folder.
    """
    header = decks.kit_header(corner, netlist)
    return runner.Run(name or f"{corner.column}/dc", Path(folder),
                      decks.dc_deck(corner, header),
                      decks.dc_outputs(corner) + ["run.log"], **run_inputs(netlist))


def column_runs(corner, netlist, build=BUILD):
    """Three ngspice runs of one corner: the DC run, and each edge.

    Each ngspice process spends about 50 s expanding the pad's devices
    before it solves anything, so a corner's analyses share three processes.
    """
    header = decks.kit_header(corner, netlist)
    folder = build / "runs" / corner.column
    shared = run_inputs(netlist)
    return [dc_run(corner, netlist, folder / "dc")] + [
        runner.Run(f"{corner.column}/vt_{edge}", folder / f"vt_{edge}",
                   decks.vt_deck(corner, edge, header),
                   decks.vt_outputs(edge) + ["run.log"], **shared)
        for edge in ("rising", "falling")
    ]


def characterise(columns, netlist=NETLIST, build=BUILD, jobs=None):
    """Run ngspice for the given columns and write their raw tables."""
    corners = {column: kit_corners.load(column) for column in columns}
    runs = [run for corner in corners.values() for run in column_runs(corner, netlist, build)]
    results = runner.execute_all(longest_first(runs), cache_dir=build / "cache", jobs=jobs)
    for column, corner in corners.items():
        write_raw(corner, {name.split("/")[1]: paths for name, paths in results.items()
                           if name.startswith(column + "/")}, build)


# Relative run time by column and run, from the 2-core CI runs of the
# extracted pad. The pool takes runs in order, so the longest go first and
# no core idles through the last one.
RUN_ORDER = ("max/dc", "min/dc", "typ/dc", "max/vt_rising", "max/vt_falling",
             "typ/vt_falling", "min/vt_rising", "typ/vt_rising", "min/vt_falling")


def longest_first(runs):
    rank = {name: index for index, name in enumerate(RUN_ORDER)}
    return sorted(runs, key=lambda run: rank.get(run.name, len(rank)))


def log_figures(log_path):
    """Analysis seconds and the count of gmin-stepping starts in a run's log."""
    text = Path(log_path).read_text(errors="replace")
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not match:
        raise BuildError(f"{log_path}: no analysis time in the log")
    return float(match.group(1)), text.count("Starting dynamic gmin stepping")


def write_raw(corner, outputs, build=BUILD):
    folder = build / "raw" / corner.column
    folder.mkdir(parents=True, exist_ok=True)
    paths = outputs["dc"]
    points = 0
    for state in decks.STATES:
        segments = []
        for name, start, stop, step in decks.sweep_segments(corner.vcc):
            path = paths[f"vi_{state}_{name}.txt"]
            voltage, current = read_ramp(path)
            grid = decks.segment_grid(name, start, stop, step, corner.vcc)
            try:
                segments.append((np.array(grid), vi.resample_ramp(voltage, current, grid,
                                                                    decks.ramp_spacing(step))))
            except vi.TableError as error:
                raise BuildError(f"{path}: {error}") from error
            points += len(voltage)
        sweep = vi.merge(segments)
        write_csv(folder / f"vi_{state}.csv", ("pin_v", "current_a"),
                  zip(sweep.voltage, sweep.current))
    capacitance = read_ccomp(paths["ccomp.txt"], corner.vcc)
    write_csv(folder / "ccomp.csv", ("bias_v", "capacitance_f"),
              zip(decks.ccomp_biases(corner.vcc), capacitance))
    timing = [("dc", points + decks.CCOMP_POINTS, *log_figures(paths["run.log"]))]

    for edge in ("rising", "falling"):
        paths = outputs[f"vt_{edge}"]
        points = 0
        for name, kind, _ in decks.EDGES:
            if kind != edge:
                continue
            time, voltage = vt.read_wave(paths[f"vt_{name}.txt"])
            write_csv(folder / f"vt_{name}.csv", ("time_s", "pad_v"), zip(time, voltage))
            points += len(time)
        timing.append((f"vt_{edge}", points, *log_figures(paths["run.log"])))
    write_csv(folder / "timing.csv", ("run", "points", "analysis_s", "gmin_steppings"), timing)


def read_ccomp(path, vcc):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            frequency, current = (float(word) for word in words)
        except ValueError as error:
            raise BuildError(f"{path}:{number}: unparsed line {line.strip()!r}") from error
        if abs(frequency - decks.CCOMP_FREQUENCY) > 1e-6 * decks.CCOMP_FREQUENCY:
            raise BuildError(f"{path}:{number}: frequency {frequency} is not the analysis's")
        rows.append(current / (2 * np.pi * frequency))
    if len(rows) != decks.CCOMP_POINTS:
        raise BuildError(f"{path}: {len(rows)} bias points, expected {decks.CCOMP_POINTS}")
    return rows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([value if isinstance(value, (str, int)) else repr(float(value))
                             for value in row])


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"missing raw table {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != list(columns):
            raise BuildError(f"{path}: header {header} is not {list(columns)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append([float(value) for value in row])
            except ValueError as error:
                raise BuildError(f"{path}:{number}: unparsed row {row}") from error
            if len(row) != len(columns):
                raise BuildError(f"{path}:{number}: {len(row)} columns")
    if len(rows) < 2:
        raise BuildError(f"{path}: fewer than two rows")
    return np.array(rows)


# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------

def c_comp(capacitance, biases):
    """Charge over swing from 0 to Vcc, by the trapezoidal rule."""
    biases = np.asarray(biases, float)
    return float(np.trapezoid(capacitance, biases) / (biases[-1] - biases[0]))


def load_column(column, build=BUILD):
    folder = build / "raw" / column
    sweeps = {}
    for state in decks.STATES:
        data = read_csv(folder / f"vi_{state}.csv", ("pin_v", "current_a"))
        sweeps[state] = vi.Sweep(data[:, 0], data[:, 1])
    data = read_csv(folder / "ccomp.csv", ("bias_v", "capacitance_f"))
    return sweeps, c_comp(data[:, 1], data[:, 0])


def load_waves(column, build=BUILD):
    folder = build / "raw" / column
    waves = {}
    for name, *_ in decks.EDGES:
        data = read_csv(folder / f"vt_{name}.csv", ("time_s", "pad_v"))
        waves[name] = (data[:, 0], data[:, 1])
    return waves


def waveforms(corners, raw):
    """Rising and falling waveform tables, one per fixture."""
    rising, falling = [], []
    for name, edge, fixture in decks.EDGES:
        try:
            axis, columns = vt.build_waveform(
                {column: vt.aligned(*raw[column][name]) for column in COLUMNS},
                {column: vt.aligned_run(*raw[column][name]) for column in COLUMNS})
        except vt.WaveError as error:
            raise BuildError(f"{name}: {error}") from error
        levels = {column: decks.fixture_voltage(corners[column], fixture)
                  for column in COLUMNS}
        wave = Waveform(
            r_fixture=decks.R_FIXTURE, v_fixture=levels["typ"],
            v_fixture_min=levels["min"], v_fixture_max=levels["max"],
            time=[float(value) for value in axis],
            voltage=[Corners(float(columns["typ"][row]), float(columns["min"][row]),
                             float(columns["max"][row])) for row in range(len(axis))])
        (rising if edge == "rising" else falling).append(wave)
    return rising, falling


def ramp(raw):
    """[Ramp] from the 50 ohm waveforms: rising to ground, falling to Vcc."""
    slopes = {}
    for key, name in (("rising", "rise_gnd"), ("falling", "fall_vcc")):
        slopes[key] = Corners(*(Slope(*vt.ramp_slope(*raw[column][name]))
                                for column in COLUMNS))
    return Ramp(dv_dt_r=slopes["rising"], dv_dt_f=slopes["falling"], r_load=decks.R_FIXTURE)


def assemble(build=BUILD, package=None, misses=MISSES):
    """Reference IBIS file from the raw tables of all three columns.

    misses is the misses file or a list of pending.Miss. A missed Min or
    Max column is written as NA, and a Typ miss leaves the model out.
    """
    if isinstance(misses, (str, Path)):
        try:
            misses = pending.load_misses(misses)
        except pending.PendingError as error:
            raise BuildError(str(error)) from error
    missed = {miss.column for miss in misses}
    corners = {column: kit_corners.load(column) for column in COLUMNS}
    vcc = {column: corners[column].vcc for column in COLUMNS}
    split_voltage = {}
    split_current = {table: {} for table in vi.TABLES}
    capacitance = {}
    for column in COLUMNS:
        sweeps, capacitance[column] = load_column(column, build)
        voltage, tables = vi.split(sweeps["low"], sweeps["high"], sweeps["off"], vcc[column])
        split_voltage[column] = voltage
        for table in vi.TABLES:
            split_current[table][column] = tables[table]

    raw = {column: load_waves(column, build) for column in COLUMNS}
    rising, falling = waveforms(corners, raw)

    built = {}
    for table in vi.TABLES:
        axis, currents = vi.build_table(table, split_voltage, split_current[table], vcc)
        built[table] = ViTable(
            voltage=[float(value) for value in axis],
            current=[Corners(float(currents["typ"][row]), float(currents["min"][row]),
                             float(currents["max"][row])) for row in range(len(axis))],
            relative=vi.RELATIVE[table])

    model = Model(
        name=MODEL_NAME, model_type="3-state", polarity="Non-Inverting",
        enable="Active-Low",
        c_comp=Corners(*(None if column in missed and column != "typ" else capacitance[column]
                         for column in COLUMNS)).extremes(),
        voltage_range=Corners(vcc["typ"], vcc["min"], vcc["max"]),
        temperature_range=Corners(corners["typ"].temperature, corners["min"].temperature,
                                  corners["max"].temperature),
        pulldown=built["pulldown"], pullup=built["pullup"],
        gnd_clamp=built["gnd_clamp"], power_clamp=built["power_clamp"],
        ramp=ramp(raw), rising_waveforms=rising, falling_waveforms=falling)
    for column in ("min", "max"):
        if column in missed:
            model = without_column(model, column)

    # IBIS requires typ data, so a Typ miss cannot be written as NA
    models = [] if "typ" in missed else [model]
    return IbisFile(
        ibis_ver="5.1", file_name=IBIS_PATH.name, file_rev="0.1",
        source=f"ngspice runs of {CELL}\nas extracted with Magic from the sky130 kit layout",
        notes=notes(package, corners, misses),
        components=[Component(name=CELL, manufacturer="SkyWater sky130 kit",
                              package=package or zero_package(),
                              pins=[Pin(PIN_NAME, PIN_NAME,
                                        MODEL_NAME if models else "NC")])],
        models=models)


def blank(corners, column):
    if corners is None:
        return None
    return dataclasses.replace(corners, **{column: None})


def without_column(model, column):
    """The model with one of its min and max columns written as NA."""
    if column not in ("min", "max"):
        raise BuildError(f"only the min and max columns can be NA, not {column!r}")
    if model.extra or model.extra_parameters:
        raise BuildError(f"model {model.name} holds kept text, whose {column} "
                         "column cannot be set to NA")

    def table(rows):
        if rows is None:
            return None
        return ViTable(list(rows.voltage), [blank(point, column) for point in rows.current],
                       rows.relative)

    def wave(waveform):
        return dataclasses.replace(
            waveform, voltage=[blank(point, column) for point in waveform.voltage],
            **{f"v_fixture_{column}": None})

    ranges = ("c_comp", "voltage_range", "temperature_range", "pullup_reference",
              "pulldown_reference", "power_clamp_reference", "gnd_clamp_reference")
    changes = {name: blank(getattr(model, name), column) for name in ranges}
    changes.update({name: table(getattr(model, name)) for name in vi.TABLES})
    if model.ramp is not None:
        changes["ramp"] = Ramp(blank(model.ramp.dv_dt_r, column),
                               blank(model.ramp.dv_dt_f, column), model.ramp.r_load)
    changes["rising_waveforms"] = [wave(item) for item in model.rising_waveforms]
    changes["falling_waveforms"] = [wave(item) for item in model.falling_waveforms]
    return dataclasses.replace(model, **changes)


def load_package(path):
    """[Package] from a TOML description: r_pkg, l_pkg, c_pkg as typ, min, max."""
    import tomllib
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(f"package description {path}: {error}") from error
    values = {}
    for key in ("r_pkg", "l_pkg", "c_pkg"):
        triple = data.get(key)
        if (not isinstance(triple, list) or len(triple) != 3
                or not all(isinstance(value, (int, float)) for value in triple)):
            raise BuildError(f"package description {path}: {key} must be "
                             "three numbers (typ, min, max)")
        if any(value < 0 for value in triple):
            raise BuildError(f"package description {path}: {key} is negative")
        values[key] = Corners(*(float(value) for value in triple)).extremes()
    unknown = sorted(set(data) - set(values))
    if unknown:
        raise BuildError(f"package description {path}: unknown keys {', '.join(unknown)}")
    return Package(values["r_pkg"], values["l_pkg"], values["c_pkg"])


def zero_package():
    zero = Corners(0.0, 0.0, 0.0)
    return Package(zero, zero, zero)


def notes(package, corners, misses=()):
    lines = [f"Model {MODEL_NAME}: DM[2:0] = 110, SLOW = 0."]
    for column in COLUMNS:
        corner = corners[column]
        lines.append(f"{column}: {corner.library} (VCCD {corner.vccd:.2f} V, "
                     f"VDDIO {corner.vddio:.2f} V)")
    lines += wrap("C_comp and [Package] hold the typ corner's own value as typ, "
                  "and the least and greatest of the corners written as min and max.")
    if package is None:
        lines += ["No package description was given, so [Package] is",
                  "zero and the die pad alone is modelled."]
    for miss in sorted(misses, key=lambda item: (COLUMNS.index(item.column), item.row)):
        measured = f"{miss.row} with an error of {miss.error:g} ({miss.reason})"
        if miss.column == "typ":
            lines += wrap(f"Model {MODEL_NAME} is left out and pin {PIN_NAME} is NC, "
                          f"because its typ column missed {measured}.")
        else:
            lines += wrap(f"The {miss.column} column of model {MODEL_NAME} is NA "
                          f"in every table and value, because it missed {measured}.")
    return "\n".join(lines)


def wrap(text):
    """Lines of at most NOTE_WIDTH characters, none opening with a keyword.

    A [Notes] line that starts with '[' would read as a keyword, so a word
    that starts with '[' is kept on the line of the word before it.
    """
    glued = re.sub(r" (?=\[)", "\0", text)
    return [line.replace("\0", " ") for line in
            textwrap.wrap(glued, NOTE_WIDTH, break_long_words=False, break_on_hyphens=False)]
