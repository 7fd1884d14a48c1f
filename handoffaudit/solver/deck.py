# =============================================================================
# deck.py   The pad model as an ngspice behavioural deck
# =============================================================================

from pathlib import Path

from handoffaudit.solver.loads import Capacitor, Line, Open, Resistor, describe
from handoffaudit.solver.pad import SolverError, switching
from handoffaudit.solver.simulate import STEP
from handoffaudit.spice import runner
from handoffaudit.spice.output import TableError, read_numbers

OUTPUT = "play.txt"
PER_LINE = 4


def number(value):
    return f"{float(value):.12g}"


def pairs(xs, ys):
    """Continuation lines of x, y pairs for a pwl list."""
    items = [f"{number(x)} {number(y)}" for x, y in zip(xs, ys)]
    return "\n".join("+ " + "  ".join(items[index:index + PER_LINE])
                     for index in range(0, len(items), PER_LINE))


def table_pwl(table):
    """B-source pwl of a table on the die voltage; ngspice's pwl function
    is linear past both ends, as the tables are."""
    items = [f"{number(x)},{number(y)}" for x, y in zip(table.voltage, table.current)]
    rows = [", ".join(items[index:index + PER_LINE])
            for index in range(0, len(items), PER_LINE)]
    return "pwl(v(die),\n+ " + ",\n+ ".join(rows) + ")"


def behavioural_deck(model, edge, load, stop, step=STEP):
    """ngspice deck of one edge into a load; writes time, v(pin), v(far)."""
    if not stop > 0 or not step > 0:
        raise SolverError("the deck needs a positive stop time and step")
    time, ku, kd = switching(model, edge)
    lines = [f"* playback of {model.name} ({model.column}), {edge} edge, {describe(load)}",
             "",
             "* switching coefficients",
             "VKU ku 0 pwl(",
             pairs(time, ku) + ")",
             "VKD kd 0 pwl(",
             pairs(time, kd) + ")",
             "* first guess only, so that the B sources have a slope in the",
             "* first DC iteration",
             f".nodeset v(ku)={number(ku[0])} v(kd)={number(kd[0])}",
             "",
             "* buffer"]
    terms = []
    if model.pulldown is not None:
        terms.append("v(kd) * " + table_pwl(model.pulldown))
    if model.pullup is not None:
        terms.append("v(ku) * " + table_pwl(model.pullup))
    for table in (model.gnd_clamp, model.power_clamp):
        if table is not None:
            terms.append(table_pwl(table))
    for index, term in enumerate(terms, start=1):
        lines.append(f"BDEV{index} die 0 I = {term}")
    if model.c_comp > 0:
        lines.append(f"CCOMP die 0 {number(model.c_comp)}")

    lines += ["", "* package"]
    if model.r_pkg > 0 and model.l_pkg > 0:
        lines += [f"RPKG die mid {number(model.r_pkg)}", f"LPKG mid pin {number(model.l_pkg)}"]
    elif model.r_pkg > 0:
        lines.append(f"RPKG die pin {number(model.r_pkg)}")
    elif model.l_pkg > 0:
        lines.append(f"LPKG die pin {number(model.l_pkg)}")
    else:
        lines.append("VPKG die pin 0")
    if model.c_pkg > 0:
        lines.append(f"CPKG pin 0 {number(model.c_pkg)}")

    lines += ["", "* load"]
    if isinstance(load, Line):
        # The line keeps ngspice's default breakpoint control. With abs = 1e6
        # the max corner's 50 ohm line deck of the extracted pad stalled
        # between 250 and 270 ns and never ended.
        lines.append(f"TLINE pin 0 far 0 Z0={number(load.zo)} TD={number(load.td)}")
        lines += element(load.far, "far", "FAR")
        far = "far"
    else:
        lines += element(load, "pin", "LOAD")
        far = "pin"

    lines += ["",
              ".options method=trap reltol=1e-5 abstol=1e-12 vntol=1e-9",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"tran {number(step)} {number(stop)} 0 {number(step)}",
              f"wrdata {OUTPUT} v(pin) v({far})",
              "quit 0",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def element(load, node, name):
    if isinstance(load, Resistor):
        return [f"R{name} {node} term_{node} {number(load.resistance)}",
                f"V{name} term_{node} 0 {number(load.v_term)}"]
    if isinstance(load, Capacitor):
        return [f"C{name} {node} 0 {number(load.capacitance)}"]
    if isinstance(load, Open):
        return []
    raise SolverError(f"unknown load {load!r}")


def read_play(path):
    """Time, pin and far-end voltage from the deck's output."""
    try:
        data = read_numbers(path, 3, error=SolverError)
    except TableError as error:
        raise SolverError(str(error)) from None
    return data[:, 0], data[:, 1], data[:, 2]


def run_deck(model, edge, load, stop, folder, step=STEP, name="play"):
    """Run the deck in ngspice in its own folder; time, pin and far end."""
    run = runner.Run(name, Path(folder), behavioural_deck(model, edge, load, stop, step),
                     [OUTPUT])
    try:
        outputs, _ = runner.execute(run)
    except runner.RunError as error:
        raise SolverError(str(error)) from None
    return read_play(outputs[OUTPUT])
