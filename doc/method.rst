Characterisation method
=======================

1. Pad under test
-----------------

The reference model ``gpio_dm110_fast`` is the kit's ``sky130_fd_io__top_gpiov2`` in drive mode DM[2:0] = 110 with SLOW = 0, a 3-state output whose enable is OE_N. The netlist is the pad extracted from the kit's layout (section 7), which carries the drain and source junctions and the wiring capacitance that the kit's schematic netlist lacks. The schematic netlist, the pad's hierarchy copied out of the kit's sky130_fd_io SPICE file by ``python -m handoffaudit netlist`` with the one ESD substitution that its header states, is kept for LVS and for the comparison study. The pins are held as the table below gives them, which is the state of the kit Liberty's OUT to PAD tables.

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

Every corner is characterised by three ngspice runs, each in its own folder under ``build/runs/COLUMN/`` with one thread. Runs are cached by the hash of their deck and start-up file, with the netlist's path replaced by its text, so a copy of the project reruns only what its change touched. Every run uses the kit's ngspice setting (``ngbehavior=hsa``), which the kit's own start-up file sets for its models.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Run
     - Analyses
     - Gives
   * - dc
     - Pin ramps of 10 mV/us from 0 V down to -8 V and up to 11 V on a 50 mV grid, and from 0 to -1.2 V and from Vcc to Vcc + 1.2 V on a 5 mV grid, with the driver low, high and off. AC at 1 MHz at 11 bias points from 0 V to Vcc, driver off. A pin ramp from 0 V to Vcc in 20 ns, driver off. OUT and then OE_N ramped to VCCD with PAD open.
     - the four V-I tables and C_comp, and the full netlist's figures of the junction and pin checks of section 7.2
   * - vt_rising
     - OUT rises in 10 ps at t = 0, the pin drives 50 ohm to 0 V and then 50 ohm to Vcc, 600 ns each
     - both ``[Rising Waveform]`` tables and the rising ``[Ramp]``
   * - vt_falling
     - the same with OUT falling
     - both ``[Falling Waveform]`` tables and the falling ``[Ramp]``

Under the kit's setting ngspice solves every point of a DC sweep from a cold start, about 3 s a point at the Max corner (run P2, results section 6.1), so the V-I currents come from transient ramps of the pin, which solve one operating point each. A time step covers at most half a grid step, and each grid point's current is interpolated between the two time points around it. A coarse ramp gives no points inside the two knee windows, which the 5 mV ramps cover. At 10 mV/us the driver-on pad's 285 pF at 1 MHz (results section 13.4) draws 2.9 uA, 0.06% of the 5 mA floor of the V-I row. The dc run and the zeroed copy of ``netcheck`` run at an absolute current tolerance of 1e-10 A, as the V-t runs do. At ngspice's default of 1 pA the max column's knee ramps took three times as long, for currents within 0.09% of max(\|I\|, 5 mA) of these (run P4, results section 6.1). The pin source sits behind a 100 uohm resistor in the dc run, which is opened to 1e12 ohm for the OUT and OE_N ramps. ``netcheck`` builds the same dc run as the reference build, so whichever of the two runs first leaves it in the cache for the other, and the full netlist is simulated once per corner.

Every run must start from an operating point that the DC analysis found. A log that shows ngspice's transient-op fallback, or a source stepping that failed with no later success, fails the run with its folder named, as an error line in the log does, and a cached log is judged again. The V-t and timing decks run at reltol = 1e-4, where the typ operating point of the extracted pad fails under KLU, so these decks use Sparse 1.3 at typ and KLU at the other corners. Every other deck uses KLU. No deck uses a shunt option.

4. V-I tables
-------------

Each column is split at its own Vcc. Below Vcc the off-state current is the ``[GND Clamp]`` and the ``[POWER Clamp]`` is zero. Above Vcc the ``[GND Clamp]`` holds its value at Vcc and the ``[POWER Clamp]`` carries the rest. ``[Pulldown]`` and ``[Pullup]`` are the on-state currents less the off-state current, and ``[Pullup]`` and ``[POWER Clamp]`` are written against Vcc - V(pin).

The four tables share one voltage axis from -5.5 to 11 V. Rows are chosen from every grid point of every column's ramps, greedily from the lowest voltage, so that linear interpolation stays within 1% or 50 uA of the ramp's current at every grid point of every column, and a table holds at most 100 rows.

5. Waveforms and [Ramp]
-----------------------

Table time 0 is the 50% point of the OUT edge, 5 ps after the edge starts. A waveform's window ends 20 samples after the pad has entered, for good, the band of 0.1% of its swing around its last value, and a run that does not reach that count is an error. Points are chosen from the union of the three columns' own time points, so that linear interpolation stays within 0.1% of each column's swing, and a table holds at most 1000 points. Candidate times closer than 1 ps to the one before are dropped, because ngspice stalls on a behavioural deck whose breakpoints lie 0.2 ps apart. The two candidate points on each side of every column's 20, 50 and 80% crossing are always kept, with the levels taken from the first and last values of the column's whole 600 ns run. The build then holds each column's crossings in the table to those of its run within 0.2% of the run's 20 to 80% time, and fails otherwise. Levels taken from the table's own end would move the 80% crossing by up to 0.67% of that time, because each column is cut once it lies within 0.1% of its final value.

``[Ramp]`` is the 20 to 80% swing and its time of the 50 ohm waveform, taken with the fixture at 0 V for the rising edge and at Vcc for the falling edge, and R_load is 50 ohm.

6. Checks
---------

``python -m handoffaudit check`` holds the first and last point of every waveform column to the DC intersection of the V-I tables with the fixture's load line, within 2% of that swing. signoff's ``vi`` bench holds every V-I table, at the midpoint of every interval, to a fresh DC run of the committed extracted netlist (``tests/cases/sky130_fd_io__top_gpiov2_extracted.spice``) at each corner, within 100 \|dI\| / max(\|I\|, 5 mA) of 2. signoff's ``fixture`` bench plays the table model of each column with the project's solver into its own two 50 ohm fixtures, both edges, and holds it to the transistor runs in ``build/raw`` within 1% of each run's swing, at every sample from table time 0 to 50 ns past the last table point. It holds the written waveforms, V-I tables and C_comp to each other, and a model whose rising and falling tables are exchanged fails it by about the whole swing.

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

LVS judges the joined, substituted and merged devices, before the capacitors are sorted and the floating nets tied, so the step that the ``pulldown_length`` fault patches comes after it. The design places LVS before the ESD substitution, where the kit's setup allows the drawn ESD device 7% in width. With the kit's setup, netgen reports "Property errors were found" for the unsubstituted ESD device even when both sides carry the same w and l, and it names no property, so that order cannot give a clean verdict. LVS therefore judges the substituted netlist against the plain one, and exactly the two ESD devices' drawn width (5.57 against 5.4 um) may differ.

The checks below, each independent of the post-processing code, hold the extracted netlist. The first four stop ``python -m handoffaudit netlist --extracted``, and the last two stop ``python -m handoffaudit netcheck``, which ``make`` runs before the reference build.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Check
     - Against
     - Limit
   * - LVS
     - netgen with the kit's setup, the netlist's devices and resistors against a flat copy of the plain netlist. Resistors whose ends meet only through the level above are dropped from that copy, by the same rule as the shorted edit.
     - a unique match, and no property error other than the two ESD devices' drawn width
   * - PAD junction area
     - the sum of ad of the drains and as of the sources on PAD, times m, against the kit LEF's ANTENNADIFFAREA of PAD
     - 1%
   * - port order
     - the plain netlist's subcircuit ports
     - equal, in order
   * - PAD wiring capacitance
     - the sum of the netlist's capacitors on PAD against a second calculation from the kit layout read with KLayout (section 7.1)
     - 1.35 times either way
   * - PAD junction capacitance
     - the driver-off C_comp of the netlist less that of a copy with ad, as, pd and ps of the devices on PAD set to zero, against a hand calculation from those values and the kit model's junction parameters (section 7.2)
     - 10% at each corner
   * - OUT and OE_N pin capacitance
     - the charge over a swing of the pin from 0 V to VCCD in the state of the kit's OUT to PAD tables (OUT with OE_N low, OE_N with OUT low), against the kit Liberty's ``capacitance`` of the pin
     - 1.35 times either way, at each corner

The kit Liberty's PAD capacitance is not a check. The kit does not say how it measured it, and the extracted pad's driver-off C_comp is 1.71 to 1.81 times that figure while its junction area equals the kit LEF's. The disagreement and a run of the pad with its PAD capacitance brought down to the kit's figure are given in the results.

7.1 PAD wiring capacitance
^^^^^^^^^^^^^^^^^^^^^^^^^^

``handoffaudit.kit.wiring`` reads the kit layout with KLayout, traces PAD from the cell's own label through the conducting layers and their contacts and vias (Magic's resistor and short markers cut the net), and reads every coefficient from the kit's Magic technology file, extract style ``ngspice()``, at run time. Five terms make up the figure, and each follows the rule kind of the kit's extraction rules named below.

.. list-table::
   :header-rows: 1
   :widths: 18 24 58

   * - Term
     - Rule
     - Calculation
   * - overlap
     - ``defaultoverlap``
     - each point of a PAD shape couples to the nearest other net's material below and above it, and the layers in between shield
   * - substrate
     - ``defaultareacap``
     - the PAD area with nothing below it
   * - perimeter
     - ``defaultperimeter``
     - the outline of PAD's shapes, less the part that Magic takes off where a same-layer shape lies beside the edge or the fringe lands on material below
   * - sidewall
     - ``defaultsidewall``
     - coefficient times facing length over separation, to other nets' edges on the same layer within the side halo (8 um)
   * - fringe
     - ``defaultsideoverlap``
     - from PAD's edges to other nets' material on other layers, and from other nets' edges to PAD's material, within the side halo, cut off by the nearest same-layer shape and shielded by the planes in between

The fringe is spread over the distance d from the edge as (2/pi) atan(0.02 C d), with C the layer pair's area coefficient in aF/um2. The factor 0.02 is Magic's own and is not in the kit, and without it the perimeter part that Magic takes off cannot be computed. Because the calculation follows Magic's rule kinds this closely, it catches a lost or scaled capacitance on PAD but not a misreading of the rules that Magic shares. The non-Manhattan edges of PAD are left out of the sidewall and fringe terms, as Magic leaves them out.

7.2 PAD junction capacitance
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The junction part of C_comp is the difference of two ramps of PAD from 0 V to Vcc with the driver off and INP_DIS high, one on the netlist and one on a copy whose devices on PAD carry ad, as, pd and ps of zero. The difference leaves out the overlap and gate-edge capacitance, which both runs hold. The hand calculation takes each device on PAD with its bulk net, so an NMOS junction sees V(PAD) and a PMOS junction sees Vcc - V(PAD), and averages the charge of the area and sidewall terms over the ramp. The 5 V device cards set perMod = 1, so BSIM4 reads pd and ps with the gate edge included, and the sidewall term takes pd - Weff times nf (the gate edge stays with cjswgs in both runs). The junction parameters are read from the kit's library section of the corner and evaluated from the kit's expressions, and temperature enters as cj (1 + tcj dT) and pb - tpb dT from tnom. The AC figure at 1 MHz is given beside the ramp. A planted copy whose kit junction parameters are doubled fails the check. A copy whose ad, as, pd and ps are doubled moves the hand calculation with it, and the junction area check catches it.

The committed copy ``tests/cases/sky130_fd_io__top_gpiov2_extracted.spice`` is held equal to the built one by a ``[[rebuilt]]`` entry of the signoff configuration.

8. Transient solver
-------------------

``handoffaudit.solver`` plays one column of an IBIS ``[Model]`` into a load. The die node carries the four V-I tables, scaled by Ku and Kd, and C_comp, and R_pkg and L_pkg lie in series to the pin, where C_pkg is placed. Tables are linear between their points and past their ends. Ku and Kd come from the two waveforms of each edge by a 2 by 2 solve at each time of the tables, with the current of C_comp and of the waveform's C_fixture taken out. A model with one waveform per edge uses Ku + Kd = 1, a model with only ``[Ramp]`` uses a linear ramp, and an Open_drain model solves Kd alone. The solve refuses a waveform with L_fixture, R_dut, L_dut or C_dut, and a pair of fixtures whose two equations are nearly the same.

The loads are a resistor to a termination voltage, a capacitor, and an ideal line (Td, Zo) with a resistor, a capacitor or nothing at its far end. The solver steps at 1 ps with the trapezoidal rule and Newton iteration, at most 50 iterations a step, and a step that does not converge stops the run. The line is solved by the method of characteristics with linear interpolation in its delay history. Past the tables' last point the step may grow, up to a tenth of the line delay. The same model and load are written as an ngspice deck of B sources with ``pwl`` tables, Ku and Kd as PWL sources, and a T line, which is the second simulation of the ``solver`` bench. ``python -m handoffaudit play`` writes one playback as CSV and PNG. The CSV holds the whole run, and the plot shows the edge up to 20% past the time the far end settles within 1% of its swing, above a second panel with the whole run. Numbers given to ``play`` and ``check`` on the command line take an IBIS scale letter and may end with the option's unit as written (F, s, ohm or Ohm, V, Hz), and any other letter is refused, where an IBIS file ignores letters after the scale letter.

9. Timing bench
---------------

The ``timing`` bench holds the IBIS playback to the transistor pad of the signoff netlist at each corner. One ngspice process drives OUT with the 10 ps edge of the V-t runs, rising and then falling, into the four loads below. Each load sits behind a switch of 1 mohm closed and 1 Tohm open, so that one load is in use at a time, and the open switches add less than 55 pA at 11 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Load
     - Window (ns)
     - Measured at
   * - 33 ohm to VDDIO / 2
     - 300
     - pin
   * - 10 pF
     - 100
     - pin
   * - 50 ohm line, Td 0.4 ns, open with 2 pF
     - 150
     - far end
   * - 65 ohm line, Td 1 ns, 10 pF
     - 150
     - far end

The step limit is 0.4 ns, the shortest line delay. ngspice's T lines take ``abs = 1e6``, because with the default a line in use stopped the run with "timestep too small" 8 to 100 ns after the edge. A run must stay within 0.1% of its swing of its final value over the last 50 ns of its window, or it is an error. t50 is the time of the 50% level after the OUT edge's 50% point, which is also table time 0 of the waveforms, and t2080 is the 20 to 80% time, both on the levels of the start and the settled end. The figures are 100 \|IBIS - pad\| / pad, the worst over the loads and edges.

10. QA rules and audit
----------------------

``python -m handoffaudit check FILE`` runs the rules of the table below on every model. A rule that cannot run gives an error finding, and the command exits 1 on any error.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Rule
     - Check
     - Limit and severity
   * - corner order
     - ``[Pulldown]`` and ``[Pullup]`` with Min the weak and Max the strong column, between the rails of every column (table axis 0 V to the least Vcc). Clamps and ``[Ramp]`` are never judged by column order.
     - larger of 2% and 0.1 mA, error
   * - magnitude order
     - C_comp, ``[Package]`` R, L and C, ``[Voltage Range]``
     - Min <= Typ <= Max, error. C_comp and ``[Package]`` columns 100 or more times apart are named as a slip of the unit suffix, with the factor, error
   * - Ro and Rs
     - least-squares slope from 0 to 0.1 V on the table axis, and Rs = Z0 - Ro for the Z0 given (default 50 ohm). V / I at full swing is reported apart.
     - note
   * - ramp match
     - ``[Ramp]`` dt against the 20 to 80% time of the waveform into the same fixture
     - 5%, error
   * - L and C range
     - L = Td Zo and C = Td / Zo by magnitude, then the effective Td and Zo over every combination, against the corners given with ``--line``
     - no wider, error
   * - end points
     - first and last waveform points against the DC load line of the V-I tables
     - 2% of the swing, error
   * - edge direction
     - a rising waveform ends above its start, a falling one below
     - error
   * - monotonic
     - current into the pin rising with pin voltage, after ``[Pullup]`` is converted to pin voltage
     - note
   * - waveform length
     - the last time of each table against the period of the fastest ``--toggle-rate``
     - note

``python -m handoffaudit audit HANDED --reference REF`` compares a handed-over file with the reference, keyword by keyword and column by column. V-I tables are compared in pin voltage at the reference's rows and interval midpoints inside each column's -Vcc to 2 Vcc, to 2% or 0.1 mA, and C_comp to 5%. Waveforms are played by the solver into the four loads of the timing bench, one 50% offset per column and edge group is removed and reported as a note, and the 50% and 20 to 80% times are then held to 5%. The audit does not judge absolute delay. Where the pattern is clear the action names it: exchanged min and max columns, C_comp 1000 times off, ``[Pullup]`` written against pin voltage, exchanged rising and falling waveforms, or a driver weaker than the reference by a stated percentage.
