# =============================================================================
# pincap.py   Pin capacitance of the pad and the C_comp split
# =============================================================================

import argparse
import csv
import math
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from handoffaudit.characterise import build, decks
from handoffaudit.kit.extract import device_nodes
from handoffaudit.kit.netlist import NetlistError, kit_root, logical_lines
from handoffaudit.spice import runner
from handoffaudit.spice.output import read_numbers
from handoffaudit.stage import legs as stage_legs
from handoffaudit.stage import operating
from handoffaudit.stage.legs import LegError

STATES = tuple(decks.STATES)

# Frequencies of the pad run, Hz. 1 MHz is the build's C_comp frequency.
FREQUENCIES = (decks.CCOMP_FREQUENCY, 10e6, 0.5e9, 1e9)

# Gate-to-pin run of one finger
GATE_FREQUENCY = decks.CCOMP_FREQUENCY
CHARGE_SWING = 0.05
CHARGE_RAMP = 1e-6
CHARGE_STEP = 10e-9
CHARGE_STOP = 1.2e-6
INSTANCE = "xfinger"

# Rail of each finger kind, by the pad's port that holds source and bulk
RAILS = {"NMOS": "VSSIO", "PMOS": "VDDIO"}

# Largest relative difference of a second simulation of one figure
CCOMP_LIMIT = 0.01
CHARGE_LIMIT = 0.02

PAD_OUTPUT = "pin_ac.txt"
GATE_OUTPUT = "gate_ac.txt"
CHARGE_OUTPUT = "gate_charge.txt"


class PincapError(LegError):
    pass


def volts(value):
    return decks.volts(value)


# -----------------------------------------------------------------------------
# Pad deck
# -----------------------------------------------------------------------------

def pad_layout(corner):
    """(state, bias, frequency) of every row of the pad run's output, in order."""
    return [(state, bias, frequency) for state in STATES
            for bias in decks.ccomp_biases(corner.vcc) for frequency in FREQUENCIES]


def pad_deck(corner, header):
    """Pin admittance of the pad in every state, bias and frequency, in one run.

    INP_DIS is held high in all three states, as the build holds it for
    C_comp, so that the states differ only in the driver and no bias point
    lands on a trip point of the input buffer's Schmitt trigger.
    """
    lines = ["set appendwrite"]
    for state in STATES:
        out, oe_n = decks.state_levels(corner, state)
        lines += [f"* {state}", f"alter VOUT dc = {volts(out)}",
                  f"alter VOE_N dc = {volts(oe_n)}"]
        for bias in decks.ccomp_biases(corner.vcc):
            lines.append(f"alter VPAD dc = {volts(bias)}")

            # One frequency per ac command, because ngspice-45 returned a
            # single point for ac lin 2.
            for frequency in FREQUENCIES:
                lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                          f"wrdata {PAD_OUTPUT} real(-i(VPAD)) imag(-i(VPAD))"]
    lines.append("unset appendwrite")
    return "\n".join([
        f"* pincap: pin admittance of the pad at {corner.column}",
        header,
        f".temp {volts(corner.temperature)}",
        decks.pad_state(corner, "off", inp_dis=1),
        "",
        "* pin source",
        "VPAD     pad      0  dc 0 ac 1",
        "",
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *lines,
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        ""])


def pad_run(corner, netlist, folder):
    header = decks.kit_header(corner, netlist)
    return runner.Run(f"{corner.column}/pincap_pad", Path(folder), pad_deck(corner, header),
                      [PAD_OUTPUT, "run.log"], **build.run_inputs(netlist))


# -----------------------------------------------------------------------------
# Pad output
# -----------------------------------------------------------------------------

def same_frequency(found, expected):
    return abs(found - expected) <= 1e-6 * expected


def read_admittance(path, layout):
    """Complex pin admittance of every row of the layout, checked row by row."""
    data = read_numbers(path, 3, error=PincapError, least=1)
    if len(data) != len(layout):
        raise PincapError(f"{path}: {len(data)} points, expected {len(layout)}")
    for number, (row, (state, bias, frequency)) in enumerate(zip(data, layout), start=1):
        if not same_frequency(row[0], frequency):
            raise PincapError(f"{path}:{number}: frequency {row[0]:g} Hz where {state} "
                              f"at {bias:g} V expects {frequency:g} Hz")
    return data[:, 1] + 1j * data[:, 2]


def capacitance(admittance, frequency):
    """C = Im(Y) / (2 pi f)."""
    return np.imag(admittance) / (2 * math.pi * np.asarray(frequency, float))


def pin_capacitance(layout, admittance):
    """Capacitance over the bias points, keyed by state and frequency."""
    table = defaultdict(list)
    biases = defaultdict(list)
    for (state, bias, frequency), value in zip(layout, admittance):
        table[state, frequency].append(float(capacitance(value, frequency)))
        biases[state, frequency].append(bias)
    return ({key: np.array(values) for key, values in table.items()},
            {key: np.array(values) for key, values in biases.items()})


def extremes(values, biases):
    """Least and greatest value, each with its bias point."""
    values = np.asarray(values, float)
    if len(values) == 0 or len(values) != len(biases):
        raise PincapError(f"{len(values)} values over {len(biases)} bias points")
    low = int(np.argmin(values))
    high = int(np.argmax(values))
    return values[low], biases[low], values[high], biases[high]


def bias_mean(values, biases):
    """Mean over the bias points, as the build averages C_comp."""
    if len(values) < 2 or len(values) != len(biases):
        raise PincapError(f"{len(values)} values over {len(biases)} bias points")
    return build.c_comp(values, biases)


# -----------------------------------------------------------------------------
# Build's C_comp
# -----------------------------------------------------------------------------

def compare_ccomp(capacitances, biases, reference_path, limit=CCOMP_LIMIT):
    """Rows of bias, this run, the build, relative difference; and the worst."""
    data = build.read_csv(reference_path, ("bias_v", "capacitance_f"))
    if len(data) != len(biases) or np.max(np.abs(data[:, 0] - biases)) > 1e-9:
        raise PincapError(f"{reference_path}: bias points {list(data[:, 0])} are not "
                          f"this run's {list(biases)}")
    rows = []
    for bias, value, reference in zip(biases, capacitances, data[:, 1]):
        if not reference > 0:
            raise PincapError(f"{reference_path}: capacitance {reference!r} at {bias:g} V")
        rows.append((bias, value, reference, value / reference - 1))
    worst = max(rows, key=lambda row: abs(row[3]))
    return rows, worst, bool(abs(worst[3]) <= limit)


# -----------------------------------------------------------------------------
# Finger types of the driven legs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    kind: str
    model: str
    w: float
    l: float
    pin_area: float
    pin_perimeter: float
    rail_area: float
    rail_perimeter: float
    gate: float            # off level, V
    rail: float            # source and bulk, V
    legs: tuple            # (leg label, fingers)

    @property
    def name(self):
        return f"{stage_legs.short(self.model)}_w{self.w:g}_l{self.l:g}"

    @property
    def count(self):
        return sum(count for _, count in self.legs)

    @property
    def charge_path(self):
        return f"@m.{INSTANCE}.m{self.model}[qg]".lower()


def element_values(text, names, cell):
    """Parameters of the named element lines of the cell."""
    found = {}
    inside = False
    for _, _, line in logical_lines(text.splitlines()):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or words[0] not in names:
            continue
        nodes = device_nodes(words)
        found[words[0]] = stage_legs.parameters(words[2 + len(nodes):], line)
    missing = sorted(set(names) - set(found))
    if missing:
        raise PincapError(f"no element line of {', '.join(missing)} in {cell}")
    return found


def finger_geometry(device, branch, values):
    """Pin-side and rail-side area and perimeter of one finger."""
    for key in ("ad", "as", "pd", "ps"):
        if key not in values:
            raise PincapError(f"{device.name} has no {key}")
    if device.drain in branch.members:
        return values["ad"], values["pd"], values["as"], values["ps"]
    if device.source in branch.members:
        return values["as"], values["ps"], values["ad"], values["pd"]
    raise PincapError(f"{device.name} has neither drain nor source on {branch.net}")


def finger_types(netlist_text, legs, gate_levels, corner, cell=stage_legs.CELL):
    """Fingers of the driven legs, with the off gate level and the rail.

    Junction area and perimeter are the finger-weighted mean of the legs'
    devices. They set no part of the gate charge.
    """
    netlist = stage_legs.read_netlist(netlist_text, cell)
    nets = stage_legs.merge_metal(netlist)
    supplies = stage_legs.supply_ports(netlist, nets)
    levels = {item.label: item.off for item in gate_levels}
    driven = [leg for leg in legs if leg.role == "driven"]
    if not driven:
        raise PincapError("no driven leg")
    values = element_values(netlist_text, {device.name for leg in driven
                                           for device in leg.devices}, cell)
    rail_volts = {"VSSIO": 0.0, "VDDIO": corner.vddio}

    # devices by finger
    grouped = defaultdict(lambda: {"kind": None, "legs": defaultdict(int), "weights": [],
                                   "gates": [], "rails": set()})
    for leg in driven:
        if leg.label not in levels:
            raise PincapError(f"no off gate level of leg {leg.label}")
        rail = RAILS[leg.kind]
        for branch in leg.branches:
            for device in branch.devices:
                bulk = supplies.get(nets(device.bulk), ())
                if rail not in bulk:
                    raise PincapError(f"{device.name} of leg {leg.label} has its bulk on "
                                      f"{device.bulk}, not {rail}")
                other = device.source if device.drain in branch.members else device.drain
                if nets(other) != nets(device.bulk):
                    raise PincapError(f"{device.name} of leg {leg.label} has its rail side "
                                      f"on {other}, off its bulk {device.bulk}")
                entry = grouped[device.finger]
                entry["kind"] = leg.kind
                entry["legs"][leg.label] += device.m
                entry["weights"].append((device.m, finger_geometry(device, branch,
                                                                   values[device.name])))
                entry["gates"].append(levels[leg.label])
                entry["rails"].add(rail)

    fingers = []
    for (model, w, l), entry in sorted(grouped.items()):
        gates = entry["gates"]
        if max(gates) - min(gates) > operating.GATE_SPREAD:
            raise PincapError(f"the off gate levels of {stage_legs.short(model)} w={w:g} "
                              f"l={l:g} spread over {min(gates):.4g} to {max(gates):.4g} V")
        counts = np.array([count for count, _ in entry["weights"]], float)
        geometry = np.array([row for _, row in entry["weights"]], float)
        mean = counts @ geometry / counts.sum()
        (rail,) = entry["rails"]
        fingers.append(Finger(entry["kind"], model, w, l, *map(float, mean),
                              gate=float(np.mean(gates)), rail=rail_volts[rail],
                              legs=tuple(sorted(entry["legs"].items()))))
    return fingers


# -----------------------------------------------------------------------------
# Finger deck
# -----------------------------------------------------------------------------

def library_line(corner):
    library = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    return f'.lib "{library}" {corner.process}'


def charge_bias(corner):
    """Middle bias point, where the charge check is taken."""
    biases = decks.ccomp_biases(corner.vcc)
    return biases[len(biases) // 2]


def finger_deck(corner, finger):
    """Gate current of one finger with the pin on an AC source, and its charge
    over a slow 50 mV pin ramp at the middle bias point."""
    lines = ["set appendwrite"]
    for bias in decks.ccomp_biases(corner.vcc):
        lines += [f"alter VPIN dc = {volts(bias)}",
                  f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}",
                  f"wrdata {GATE_OUTPUT} imag(i(VGATE))"]
    # The device's qg leaves out the overlap charge in ngspice-45, so the
    # check integrates the gate source's current over the ramp. qg is
    # written beside it to show the intrinsic part alone.
    start = charge_bias(corner) - CHARGE_SWING / 2
    lines += ["unset appendwrite",
              "* gate charge over the pin ramp",
              f"alter VPIN dc = {volts(start)}",
              f"alter EPIN gain = {volts(CHARGE_SWING)}",
              f"tran {CHARGE_STEP:g} {CHARGE_STOP:g}",
              "let charge = integ(i(VGATE))",
              f"wrdata {CHARGE_OUTPUT} v(pin) charge {finger.charge_path}"]
    device = (f"XFINGER  pin      gate     rail  rail  {finger.model}\n"
              f"+ w={finger.w:g} l={finger.l:g} ad={finger.pin_area:.6g} "
              f"pd={finger.pin_perimeter:.6g} as={finger.rail_area:.6g} "
              f"ps={finger.rail_perimeter:.6g}")
    return "\n".join([
        f"* pincap: gate-to-pin charge of one {finger.name} finger at {corner.column}",
        library_line(corner),
        f".temp {volts(corner.temperature)}",
        "",
        "* pin: bias, AC and the charge ramp",
        f"VUNIT    unit     0     pwl(0 0 {CHARGE_RAMP:g} 1)",
        "VPIN     pin      step  dc 0 ac 1",
        "EPIN     step     0     unit 0 0",
        "",
        "* gate at its off level, source and bulk on the rail",
        f"VGATE    gate     0     dc {volts(finger.gate)}",
        f"VRAIL    rail     0     dc {volts(finger.rail)}",
        device,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save all {finger.charge_path}",
        *lines,
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        ""])


def finger_run(corner, finger, folder):
    return runner.Run(f"{corner.column}/pincap_{finger.name}", Path(folder),
                      finger_deck(corner, finger), [GATE_OUTPUT, CHARGE_OUTPUT, "run.log"],
                      files={".spiceinit": decks.SPICEINIT})


# -----------------------------------------------------------------------------
# Finger output
# -----------------------------------------------------------------------------

def read_gate_to_pin(path, biases, frequency=GATE_FREQUENCY):
    """Cgp = -dQg/dVpin at each bias point from the gate source's AC current.

    ngspice's i(VGATE) flows from the gate node into the source, the
    opposite sense of the gate terminal current, so Cgp = Im(i(VGATE)) / w.
    """
    data = read_numbers(path, 2, error=PincapError, least=1)
    if len(data) != len(biases):
        raise PincapError(f"{path}: {len(data)} points, expected {len(biases)}")
    for number, row in enumerate(data, start=1):
        if not same_frequency(row[0], frequency):
            raise PincapError(f"{path}:{number}: frequency {row[0]:g} Hz, "
                              f"expected {frequency:g} Hz")
    return data[:, 1] / (2 * math.pi * frequency)


@dataclass(frozen=True)
class Charge:
    swing: float           # pin, V
    moved: float           # charge the pin pushed onto the gate, C
    intrinsic: float       # change of the device's qg, C

    @property
    def capacitance(self):
        return self.moved / self.swing

    @property
    def intrinsic_capacitance(self):
        return -self.intrinsic / self.swing


def read_charge(path, swing=CHARGE_SWING):
    """Charge over the pin ramp, from the first and last rows of the run."""
    data = read_numbers(path, 4, error=PincapError)
    pin = data[-1, 1] - data[0, 1]
    if abs(pin / swing - 1) > 1e-3:
        raise PincapError(f"{path}: the pin moved {pin:.6g} V, not {swing:g} V")
    return Charge(pin, data[-1, 2] - data[0, 2], data[-1, 3] - data[0, 3])


def charge_check(alternating, charge, limit=CHARGE_LIMIT):
    """Relative difference of the charge figure from the AC one, and whether
    it is within the limit."""
    if not alternating > 0:
        raise PincapError(f"gate-to-pin capacitance of {alternating!r} F from AC")
    difference = charge / alternating - 1
    return difference, bool(abs(difference) <= limit)


# -----------------------------------------------------------------------------
# Legs and split
# -----------------------------------------------------------------------------

def legs_total(fingers, per_finger):
    """Rows of leg, finger, count and Cgp, and their sum over the driven legs."""
    rows = []
    for finger in fingers:
        if finger.name not in per_finger:
            raise PincapError(f"no gate-to-pin capacitance of {finger.name}")
        for label, count in finger.legs:
            rows.append((label, finger.name, count, count * per_finger[finger.name]))
    rows.sort()
    return rows, sum(row[3] for row in rows)


def split(driver_off, gate_to_pin):
    """C_comp less the legs' explicit gate-to-pin part."""
    if not driver_off > 0 or not gate_to_pin >= 0:
        raise PincapError(f"C_comp {driver_off!r} F and gate-to-pin {gate_to_pin!r} F")
    if gate_to_pin >= driver_off:
        raise PincapError(f"the legs' gate-to-pin {gate_to_pin:.4g} F is not below "
                          f"the driver-off C_comp {driver_off:.4g} F")
    return driver_off - gate_to_pin


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def pico(value):
    return f"{value * 1e12:.4f}"


def femto(value):
    return f"{value * 1e15:.4f}"


def hertz(frequency):
    return f"{frequency / 1e9:g} GHz" if frequency >= 1e8 else f"{frequency / 1e6:g} MHz"


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else repr(float(value))
                             for value in row])


def main(argv=None):
    from handoffaudit.kit.corners import CornerError
    parser = argparse.ArgumentParser(prog="python -m handoffaudit.stage.pincap",
                                     description="Pin capacitance and the C_comp split")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--column", default="typ")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        misses = report(options.netlist, options.column, options.build, options.jobs)
    except (LegError, NetlistError, runner.RunError, CornerError, build.BuildError,
            OSError) as error:
        raise SystemExit(f"pincap: {error}")
    if misses:
        raise SystemExit("pincap: " + "; ".join(misses))


def report(netlist, column, build_folder, jobs):
    from handoffaudit.kit import corners as kit_corners
    corner = kit_corners.load(column)
    folder = build_folder / "stage" / column / "pincap"
    folder.mkdir(parents=True, exist_ok=True)
    cache = build_folder / "cache"
    text = Path(netlist).read_text()

    # legs and runs
    legs, gate_levels = operating.classified_legs(netlist, column, folder / "operating", cache)
    fingers = finger_types(text, legs, gate_levels, corner)
    runs = [pad_run(corner, netlist, folder / "runs" / "pad")]
    runs += [finger_run(corner, finger, folder / "runs" / finger.name) for finger in fingers]
    results = runner.execute_all(runs, cache_dir=cache, jobs=jobs)
    misses = []

    # pad
    layout = pad_layout(corner)
    admittance = read_admittance(results[runs[0].name][PAD_OUTPUT], layout)
    table, biases = pin_capacitance(layout, admittance)
    write_csv(folder / "pin_capacitance.csv",
              ("state", "frequency_hz", "bias_v", "conductance_s", "capacitance_f"),
              [(state, frequency, bias, value.real, capacitance(value, frequency))
               for (state, bias, frequency), value in zip(layout, admittance)])
    means = {}
    print(f"Pin capacitance of the pad at {column} (INP_DIS high), pF")
    print(f"{'State':<6}{'Frequency':>11}{'Least':>9}{'at V':>7}{'Greatest':>10}"
          f"{'at V':>7}{'Mean':>9}")
    for state in STATES:
        for frequency in FREQUENCIES:
            values = table[state, frequency]
            points = biases[state, frequency]
            low, low_at, high, high_at = extremes(values, points)
            means[state, frequency] = bias_mean(values, points)
            print(f"{state:<6}{hertz(frequency):>11}{pico(low):>9}{low_at:>7.2f}"
                  f"{pico(high):>10}{high_at:>7.2f}{pico(means[state, frequency]):>9}")

    # build's C_comp
    off = table["off", decks.CCOMP_FREQUENCY]
    off_biases = biases["off", decks.CCOMP_FREQUENCY]
    reference = build_folder / "raw" / column / "ccomp.csv"
    rows, worst, passed = compare_ccomp(off, off_biases, reference)
    write_csv(folder / "ccomp_check.csv",
              ("bias_v", "pincap_f", "build_f", "relative_difference"), rows)
    reference_mean = bias_mean([row[2] for row in rows], off_biases)
    print()
    print(f"Driver-off C at 1 MHz against {reference}, pF")
    print(f"{'Bias V':>7}{'This run':>10}{'Build':>10}{'Difference':>12}")
    for bias, value, built, difference in rows:
        print(f"{bias:>7.2f}{pico(value):>10}{pico(built):>10}{difference:>12.2e}")
    print(f"{'mean':>7}{pico(means['off', decks.CCOMP_FREQUENCY]):>10}"
          f"{pico(reference_mean):>10}"
          f"{means['off', decks.CCOMP_FREQUENCY] / reference_mean - 1:>12.2e}")
    print(f"worst {worst[3]:.2e} at {worst[0]:.2f} V, limit {CCOMP_LIMIT:g}: "
          f"{'pass' if passed else 'MISS'}")
    if not passed:
        misses.append(f"driver-off C differs from the build's C_comp by {worst[3]:.3g} "
                      f"at {worst[0]:.2f} V")

    # fingers
    gate_biases = np.array(decks.ccomp_biases(corner.vcc))
    per_finger = {}
    finger_rows = []
    print()
    print("Gate-to-pin capacitance of one finger, gate at its off level, fF")
    print(f"{'Finger':<28}{'Gate V':>8}{'Rail V':>8}{'Least':>9}{'Greatest':>10}"
          f"{'Mean':>9}{'AC mid':>9}{'Charge':>9}{'Diff':>10}{'qg only':>10}")
    for run, finger in zip(runs[1:], fingers):
        paths = results[run.name]
        values = read_gate_to_pin(paths[GATE_OUTPUT], gate_biases)
        low, _, high, _ = extremes(values, gate_biases)
        per_finger[finger.name] = bias_mean(values, gate_biases)
        charge = read_charge(paths[CHARGE_OUTPUT])
        middle = values[len(values) // 2]
        difference, agrees = charge_check(middle, charge.capacitance)
        print(f"{finger.name:<28}{finger.gate:>8.3f}{finger.rail:>8.2f}{femto(low):>9}"
              f"{femto(high):>10}{femto(per_finger[finger.name]):>9}{femto(middle):>9}"
              f"{femto(charge.capacitance):>9}{difference:>10.2e}"
              f"{femto(charge.intrinsic_capacitance):>10}")
        finger_rows += [(finger.name, bias, value) for bias, value in zip(gate_biases, values)]
        if not agrees:
            misses.append(f"{finger.name}: charge over the pin ramp gives {charge.capacitance:.4g} "
                          f"F against {middle:.4g} F from AC, {difference:.3g}")
    write_csv(folder / "gate_to_pin.csv", ("finger", "bias_v", "cgp_f"), finger_rows)
    print(f"Charge: over a {CHARGE_SWING * 1e3:g} mV pin ramp at {charge_bias(corner):g} V, "
          f"limit {CHARGE_LIMIT:g}. qg only: the change of {fingers[0].charge_path} "
          "over the same ramp.")

    # legs
    rows, total = legs_total(fingers, per_finger)
    write_csv(folder / "legs.csv", ("leg", "finger", "fingers", "cgp_f"), rows)
    print()
    print("Gate-to-pin capacitance of the driven legs at the off bias, pF")
    print(f"{'Leg':<6}{'Finger':<28}{'Fingers':>8}{'Cgp':>9}")
    for label, name, count, value in rows:
        print(f"{label:<6}{name:<28}{count:>8}{pico(value):>9}")
    print(f"{'total':<42}{pico(total):>9}")

    # split
    split_rows = []
    print()
    print("C_comp split (driver-off mean less the legs' gate-to-pin), pF")
    print(f"{'Frequency':>11}{'Driver off':>12}{'Legs Cgp':>10}{'Split':>9}")
    for frequency in FREQUENCIES:
        driver_off = means["off", frequency]
        value = split(driver_off, total)
        split_rows.append((frequency, driver_off, total, value))
        print(f"{hertz(frequency):>11}{pico(driver_off):>12}{pico(total):>10}{pico(value):>9}")
    write_csv(folder / "split.csv", ("frequency_hz", "driver_off_f", "legs_cgp_f", "split_f"),
              split_rows)
    return misses


if __name__ == "__main__":
    main()
