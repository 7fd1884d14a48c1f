# handoffaudit

handoffaudit builds reference IBIS data for the sky130 general-purpose pad (`sky130_fd_io__top_gpiov2`) from ngspice runs on the pad extracted from the kit's layout: the four V-I tables, C_comp, the rising and falling waveforms into 50 ohm to ground and to Vcc, and `[Ramp]`, at the Typ, Min and Max corners. The extracted netlist is held by LVS against the kit's schematic netlist, its PAD junction area against the kit LEF, its PAD wiring capacitance against a calculation from the layout, its PAD junction capacitance against a hand calculation from the kit's device models, and its OUT and OE_N pin capacitances against the kit Liberty. The V-I tables are held to fresh transistor-level runs by signoff, and the waveforms' end points to the V-I load lines. `python3 -m handoffaudit play` plays any IBIS model into a resistor, a capacitor or a line with the project's own transient solver (numbers on its command line take an IBIS scale letter and the option's own unit, and any other letter is refused), `check` runs the QA rules on any IBIS file, and `audit HANDED --reference REF` compares a handed-over file with the reference, keyword by keyword and column by column. The design is in `doc/`, and the list of what is not built yet is `signoff/pending`.

## 1. Commands

The project has two commands, run from the repository root.

| Command | Does |
|---|---|
| `make` | copies the schematic netlist of the pad out of the kit, extracts the pad from the kit layout with its LVS, junction area, port and wiring checks, runs the junction and pin capacitance checks (`python3 -m handoffaudit netcheck`), characterises the Typ, Min and Max columns of the extracted pad with ngspice, writes `build/ibis/handoffaudit_gpiov2.ibs`, runs `python3 -m handoffaudit check` on it and audits a handed-over sample with known faults against it |
| `make test` | runs `make`, the unit tests (`python3 -m pytest -q tests`) and then `signoff run signoff/gpio.toml` |

`make JOBS=N` caps the ngspice pool at N workers. The pool never starts more runs than there are cores, or than free memory allows at 1 GB a run. Runs are cached in `build/cache` by the hash of deck, model header and netlist.

## 2. Tools

The project needs the tools below on PATH, with the sky130A kit at `$PDK_ROOT/sky130A`.

| Tool | Use |
|---|---|
| ngspice | every characterisation and reference run (one thread a run) |
| magic, netgen | extraction of the pad from the kit layout, and its LVS against the kit schematic |
| KLayout (Python module `klayout`) | the flat copy of the pad's layout that Magic extracts, and the layout calculation of the PAD wiring capacitance |
| signoff | the project's sign-off: the locked corners, the `[[spec]]` rows that re-simulate the tables, the rebuilt netlist and the planted faults |
| Python 3.11 | numpy, scipy, pandas, matplotlib and klayout, with pytest and ecdtools for the tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`, and it is not a sign-off.

The IBIS parser of the `ecdtools` package is the peer parser that reads every file the writer makes. The `pybis` package on the package index is an unrelated project, so it is not used.

## 3. Continuous integration

`.ci/run` installs what it uses (apt and pip), prints `signoff/pending`, and runs `make test`. It fails when any unit test or signoff fails.
