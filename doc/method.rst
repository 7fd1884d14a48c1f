Characterisation method
=======================

1. Pad under test
-----------------

The reference model ``gpio_dm110_fast`` is the kit's ``sky130_fd_io__top_gpiov2`` in drive mode DM[2:0] = 110 with SLOW = 0, a 3-state output whose enable is OE_N. The netlist is the pad's hierarchy copied out of the kit's sky130_fd_io SPICE file by ``python -m handoffaudit netlist``, with the one ESD substitution that its header states. The pins are held as the table below gives them, which is the state of the kit Liberty's OUT to PAD tables.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Pins
     - Level
   * - ENABLE_H, HLD_H_N, ENABLE_VDDA_H, ENABLE_VSWITCH_H
     - VDDIO
   * - ENABLE_VDDIO
     - VCCHIB
   * - DM[2], DM[1]
     - VCCD
   * - DM[0], SLOW, INP_DIS, HLD_OVR, ENABLE_INP_H, IB_MODE_SEL, VTRIP_SEL, ANALOG_EN, ANALOG_POL, ANALOG_SEL
     - 0 V
   * - OUT, OE_N
     - set by the pad state below

2. Corners
----------

Each IBIS column is one kit Liberty library of the pad. Its ``voltage_map`` gives the supplies and its ``nom_temperature`` the temperature, and the first field of its name selects the MOS section of the kit's combined model library.

.. list-table::
   :header-rows: 1
   :widths: 12 34 10 10 14 20

   * - Column
     - Library
     - Process
     - Temp (C)
     - VCCD (V)
     - VDDIO, VDDA, VSWITCH (V)
   * - Typ
     - tt_tt_025C_1v80_3v30
     - tt
     - 25
     - 1.80
     - 3.30
   * - Min
     - ss_ss_100C_1v60_3v00
     - ss
     - 100
     - 1.60
     - 3.00
   * - Max
     - ff_ff_n40C_1v95_5v50
     - ff
     - -40
     - 1.95
     - 5.50

3. Runs
-------

Every corner is characterised by three ngspice runs, each in its own folder under ``build/runs/COLUMN/`` with one thread. Runs are cached by the hash of their deck, with the netlist's path replaced by its text, so a copy of the project reruns only what its change touched.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Run
     - Analyses
     - Gives
   * - dc
     - DC sweeps of the pin from 0 V down to -8 V and up to 11 V in 50 mV steps, and from 0 to -1.2 V and from Vcc to Vcc + 1.2 V in 5 mV steps, with the driver low, high and off. AC at 1 MHz at 11 bias points from 0 V to Vcc, driver off.
     - the four V-I tables and C_comp
   * - vt_rising
     - OUT rises in 10 ps at t = 0, the pin drives 50 ohm to 0 V and then 50 ohm to Vcc, 600 ns each
     - both ``[Rising Waveform]`` tables and the rising ``[Ramp]``
   * - vt_falling
     - the same with OUT falling
     - both ``[Falling Waveform]`` tables and the falling ``[Ramp]``

4. V-I tables
-------------

Each column is split at its own Vcc. Below Vcc the off-state current is the ``[GND Clamp]`` and the ``[POWER Clamp]`` is zero. Above Vcc the ``[GND Clamp]`` holds its value at Vcc and the ``[POWER Clamp]`` carries the rest. ``[Pulldown]`` and ``[Pullup]`` are the on-state currents less the off-state current, and ``[Pullup]`` and ``[POWER Clamp]`` are written against Vcc - V(pin).

The four tables share one voltage axis from -5.5 to 11 V. Rows are chosen from every swept point of every column, greedily from the lowest voltage, so that linear interpolation stays within 1% or 50 uA of the swept current at every swept point of every column, and a table holds at most 100 rows.

5. Waveforms and [Ramp]
-----------------------

Table time 0 is the 50% point of the OUT edge, 5 ps after the edge starts. A waveform's window ends 20 samples after the pad has entered, for good, the band of 0.1% of its swing around its last value, and a run that does not reach that count is an error. Points are chosen from the union of the three columns' own time points, so that linear interpolation stays within 0.5% of each column's swing, and a table holds at most 1000 points.

``[Ramp]`` is the 20 to 80% swing and its time of the 50 ohm waveform, taken with the fixture at 0 V for the rising edge and at Vcc for the falling edge, and R_load is 50 ohm.

6. Checks
---------

``python -m handoffaudit check`` holds the first and last point of every waveform column to the DC intersection of the V-I tables with the fixture's load line, within 2% of that swing. signoff's ``vi`` bench holds every V-I table, at the midpoint of every interval, to a fresh DC run of the committed fixture netlist at each corner, within 100 |dI| / max(|I|, 5 mA) of 2.

7. Extracted netlist
--------------------

``python -m handoffaudit netlist --extracted`` builds a second netlist of the pad from the kit's layout. KLayout first writes a flat copy of ``sky130_fd_io__top_gpiov2`` that keeps only the top cell's own labels, because Magic's own flatten keeps the labels of the bus overlay's subcells and attaches a VDDIO label there to the substrate, which shorts VDDIO to VSSD. Magic then extracts the flat cell with its default options (capacitance to every net, coupling, no resistance) and ``extract unique``, so that a label that names two unconnected pieces gives them separate names. The Magic output in ``build/netlist/magic/`` is kept, and a later run reuses it unless ``--rerun-magic`` is given.

A post-processing step writes ``build/netlist/sky130_fd_io__top_gpiov2_extracted.spice`` from Magic's netlist and lists every edit in the file's header. The edits are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Edit
     - Rule
   * - join
     - A piece named ``NAME_uqN`` is joined to port NAME. The piece must carry that port's label and must reach both side edges of the cell on metal, where the abutting ring cells carry the same bus, or the step stops.
   * - substitution
     - The layout's ESD device (``sky130_fd_pr__esd_nfet_g5v0d10v5``, w = 5.57 um, l = 0.6 um) becomes ``sky130_fd_pr__nfet_g5v0d10v5`` of the same size, as in the plain netlist.
   * - shorted
     - A resistor or capacitor whose two ends are one net is dropped.
   * - sliver
     - A metal resistor narrower than its layer's least drawn width (0.14 um on metal 1) is a sliver of the resistor marker and is dropped.
   * - fingers
     - MOS fingers of one model, w and l on the same nets, with drain and source either way round, become one device with m. Its ad, as, pd and ps are the finger average, so every junction total is kept. This halves the time that ngspice spends expanding the kit's device subcircuits.
   * - capacitors
     - A capacitor that Magic writes as 0 is dropped, and the rest are sorted by their nets, because Magic's own order changes from run to run.
   * - floating
     - A net that touches only capacitors is tied to VSSD through 1 Tohm, because ngspice finds no DC solution for it. With a few fF on each such net the tie's time constant is near 1 ms.
   * - ports
     - The ports are put in the order of the plain netlist's subcircuit, because every deck instantiates the pad by position.

Four checks, each independent of the post-processing code, hold the extracted netlist. The first three stop the command, and the pin capacitance is measured by the study of section 8.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Check
     - Against
     - Limit
   * - LVS
     - netgen with the kit's setup, the extracted netlist without capacitors and ties against a flat copy of the plain netlist. Resistors whose ends meet only through the level above are dropped from that copy, by the same rule as the shorted edit.
     - a unique match, and no property error other than the two ESD devices' drawn width (5.57 against 5.4 um)
   * - PAD junction area
     - the sum of ad of the drains and as of the sources on PAD, times m, against the kit LEF's ANTENNADIFFAREA of PAD
     - 1%
   * - port order
     - the plain netlist's subcircuit ports
     - equal, in order
   * - pin capacitance
     - the driver-off C_comp against the kit Liberty's PAD capacitance at each corner
     - 1.35 times either way

The committed copy ``tests/cases/sky130_fd_io__top_gpiov2_extracted.spice`` is held equal to the built one by a ``[[rebuilt]]`` entry of the signoff configuration.
