Results
=======

1. Runs
-------

Every figure below comes from one of the runs listed here. The runs were made on the development machine (8 cores), on the kit netlist of ``sky130_fd_io__top_gpiov2`` with the one ESD substitution, at the three kit corners of the model.

.. list-table::
   :header-rows: 1
   :widths: 10 42 48

   * - Run
     - Command
     - Scope
   * - B1
     - ``make``, in two passes, the second of which took the DC runs of the first from ``build/cache``
     - netlist copy, three ngspice runs per corner (DC and AC, rising edges, falling edges), the IBIS file and the end-point check
   * - S1
     - ``signoff run signoff/gpio.toml`` after B1
     - the ``vi`` bench at three corners on the fixture netlist, the rebuilt netlist, the lock and the three planted faults
   * - T1
     - ``python3 -m pytest -q tests`` after B1
     - unit tests, the reference build checks and the C_comp ramp run
   * - E1
     - the tt DC deck cut to one segment from 0 to -2 V in 50 mV steps, run with and without ``set ngbehavior=hsa`` in its start-up file
     - the cause of the gmin stepping in design review item R5
   * - E2
     - the V-t decks run with 10 ps steps over 12 ns, with 100 ps steps over 300 ns, with trtol of 1, 2 and 3 over 300 ns, and with abstol of 1 pA and 100 pA over 600 ns
     - the step control of the V-t runs
   * - X1
     - ``python -m handoffaudit netlist --extracted``
     - Magic extraction of the kit layout, post-processing, LVS, PAD junction area and port order
   * - K1
     - ``python -m handoffaudit study --netlist build/netlist/sky130_fd_io__top_gpiov2.spice --label plain``
     - transistor-level study of the plain netlist against the kit Liberty at three corners
   * - K2
     - ``python -m handoffaudit study --netlist build/netlist/sky130_fd_io__top_gpiov2_extracted.spice --label extracted``
     - the same study of the extracted netlist of run X1
   * - C1
     - ``python3 -m handoffaudit.characterise.convergence --netlist NETLIST --columns typ,min,max`` on the plain and on the extracted netlist, with the V-t options of section 9, and the same check of the options of run B1 on the plain netlist
     - the convergence rule of the V-t runs
   * - E3
     - an AC run at 1 MHz of the OUT and OE_N pins at tt, on both netlists, from a deck written for the purpose and not kept in the repository
     - the low-voltage pin capacitances

2. V-I tables
-------------

The table below gives the size of each V-I table of ``gpio_dm110_fast`` in run B1, and the ``vi_error_pct`` figure of run S1. The figure is 100 |dI| / max(|I|, 5 mA) at the midpoint of every interval of every table, against a fresh DC run of the fixture netlist, and its limit is 2.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Item
     - Typ
     - Min
     - Max
     - Limit
   * - ``[Pulldown]`` rows
     - 36
     - 36
     - 36
     - 100
   * - ``[Pullup]`` rows
     - 37
     - 37
     - 37
     - 100
   * - ``[GND Clamp]`` rows
     - 47
     - 47
     - 47
     - 100
   * - ``[POWER Clamp]`` rows
     - 44
     - 44
     - 44
     - 100
   * - ``vi_error_pct`` (S1)
     - 1.07
     - 1.01
     - 1.05
     - 2

The three columns of a table share one voltage axis from -5.5 to 11 V, so the row counts are equal by construction. Rows are chosen to stay within 1% or 50 uA of the swept current, half the limit, so figures near 1% are expected where the current bends between swept points. The worst points lie in the clamp knees.

3. Clamp order
--------------

The off-state current at a pin voltage of -0.8 V is given below from run B1. It shows that the GND clamp of this pad is set by the drivers' channels, which conduct more at the ff corner than at the ss corner, and not by a junction whose current rises with temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - Typ
     - Min
     - Max
   * - Off current at -0.8 V (mA)
     - -110.7
     - -9.83
     - -286.2
   * - ``[Pulldown]`` at 1.0 V (mA)
     - 61.37
     - 41.89
     - 121.6

4. C_comp
---------

C_comp is the charge over swing from 0 V to Vcc with the driver off, taken from the AC run at 1 MHz at 11 bias points (run B1). The columns are written by magnitude, so the tt corner's value lands in the Max column. The kit Liberty gives the PAD pin 1.117 pF (tt), 1.163 pF (ss) and 1.048 pF (ff). That figure is not compared here, because the way it was taken is not stated in the kit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - tt corner
     - ss corner
     - ff corner
   * - C_comp (pF, B1)
     - 0.6122
     - 0.5748
     - 0.5872
   * - IBIS column
     - Max
     - Min
     - Typ

As a second simulation, a driver-off ramp of the pin from 0 V to 3.3 V in 20 ns at the tt corner gives 0.614 pF as charge over swing (run T1), 0.3% from the AC figure. The unit test holds the two within 5%.

5. Waveforms and [Ramp]
-----------------------

Each waveform is the pad voltage after a 10 ps OUT edge, into 50 ohm to ground or to the column's Vcc, with time 0 at the edge's 50% point. The pad's drive keeps growing for about 150 ns after the edge, so every run covers 600 ns, and each table ends once the pad has stayed within 0.1% of its swing for 20 samples. The table below gives the points kept in each table (within 0.5% of the swing of the run) and its last time, from run B1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Table
     - Points
     - Last time (ns)
   * - ``[Rising Waveform]``, 50 ohm to 0 V
     - 44
     - 202.2
   * - ``[Rising Waveform]``, 50 ohm to Vcc
     - 30
     - 20.5
   * - ``[Falling Waveform]``, 50 ohm to 0 V
     - 30
     - 23.7
   * - ``[Falling Waveform]``, 50 ohm to Vcc
     - 38
     - 276.8

The ``[Ramp]`` entries of run B1 are given below as the 20 to 80% time of the swing into 50 ohm, the rising edge with the fixture at 0 V and the falling edge with the fixture at Vcc.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - Typ
     - Min
     - Max
   * - dV/dt_r (V/ns)
     - 0.908/1.728
     - 0.664/2.238
     - 2.172/8.616
   * - dV/dt_f (V/ns)
     - 1.544/5.600
     - 1.229/11.12
     - 2.863/6.190

The rising edge at the ff corner reaches half of its swing 2 ns after the OUT edge and then rises slowly, to 80% at 10 ns and 95% at 20 ns. Its 80% point therefore lies in the slow part, and the Max column's rising ``[Ramp]`` time is longer than the Min column's. The waveform tables carry the whole edge, and the cause of the slow part within the pad was not looked for.

Every waveform's first and last points lie within 0.26% of the swing of the DC load-line intersection of the V-I tables and the fixture (run B1, ``python -m handoffaudit check``), against a limit of 2%.

In run E2 the 50% time of the typ rising edge into 50 ohm to ground was 2.716 ns with 10 ps steps and 2.738 ns with trtol = 3, and the two waveforms differed by at most 1.3% of the swing. The 80% level of that edge lies where the voltage moves by about 30 mV per ns, so its 20 to 80% time moved from 1.94 ns to 1.73 ns between the two runs.

6. Run time
-----------

The ngspice analysis time of each run of B1 is given below, from the ``rusage`` report in its log, with the count of gmin-stepping starts. Each ngspice process also spends about 50 s reading the kit models and expanding the pad's 1258 devices before it solves anything.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Run
     - Points
     - Typ (s)
     - Min (s)
     - Max (s)
     - gmin starts (typ, min, max)
   * - dc (three V-I states and C_comp)
     - 2603
     - 149.0
     - 129.3
     - 251.8
     - 26, 27, 50
   * - vt_rising
     - 1339 to 1382
     - 37.1
     - 39.4
     - 43.9
     - 2, 2, 2
   * - vt_falling
     - 1336 to 1399
     - 36.4
     - 38.3
     - 40.8
     - 2, 2, 2

The time per DC point is about 0.05 s at the tt and ss corners and 0.09 s at the ff corner. Each DC sweep segment starts from a cold operating point, and there are 12 of them and 11 C_comp points in the dc run. The gmin stepping at every point that design review item R5 reported comes from the ``ngbehavior=hsa`` setting of signoff's own ngspice start-up file. In run E1 the tt sweep with that setting stepped gmin 41 times in 41 points and took 77 s of analysis, against one start and 4.6 s without it. The currents of the two differed by at most 9.4 uA, which is 0.043% of max(|I|, 5 mA). The project's runs leave that setting out.

The CPU time of one CI run is estimated from these figures as about 62 minutes: 20 for the build, 11 for each of the three ``vi`` bench passes that run ngspice (the clean run and the ``pullup_vs_pin`` and ``pulldown_length`` faults), 6 for the Typ rebuild of ``pulldown_length``, and 3 for the unit tests and installs. The ``pulldown_min_max`` fault changes no table axis, so its bench runs come from the cache. On 2 cores that is about 31 minutes, against the limit of 60.

Two runs of ``.ci/run`` on clean clones of the same commit, with an empty HOME, were held to cores of the development machine by ``taskset``. Both ended with SIGNOFF PASS, and their figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cores
     - Wall (min)
     - CPU (min)
     - signoff spec (s)
     - signoff faults (s)
   * - 6
     - 23.4
     - 67.7
     - 317
     - 634
   * - 2
     - 43.4
     - 66.3
     - 462
     - 1409

The 2-core run took longer than CPU time over two because the three faults and the three corners of each bench pass run side by side as single-threaded processes, and the last of them, the ff corner of the ``pulldown_length`` bench, ran for about 5 minutes alone.

7. Extracted netlist
--------------------

Run X1 extracted the pad in about 30 s (6 s for the flat copy and 25 s in Magic) and wrote the netlist below. The post-processing edits of that run are given in the table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Edit
     - Count
   * - joined pieces
     - 3 (``VSSA_uq0``, ``VSSIO_uq0`` and ``VDDIO_uq0``, each reaching both side edges on metal 4)
   * - ESD devices substituted
     - 2
   * - shorted elements dropped
     - 10 poly resistors, 8 local interconnect resistors, 4 metal 1 resistors and 1 capacitor
   * - metal resistor slivers dropped
     - 4, each 0.02 um wide on metal 1
   * - MOS fingers merged
     - 1799 fingers into 961 devices
   * - capacitors written as 0 by Magic and dropped
     - 7,681
   * - floating nets tied
     - 150
   * - capacitors kept, sorted by their nets
     - 11,237

Magic writes its coupling capacitors in a different order in each run, so they are sorted, and two extractions then give the same bytes. Run K2 used the netlist from before the zero-valued capacitors were dropped and the order was fixed, which holds the same circuit. The netlist holds its checks as the table below gives them. The pin capacitance is the driver-off charge over a ramp from 0 V to Vcc with INP_DIS high, from run K2.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Check
     - Measured
     - Reference
     - Outcome
   * - LVS (netgen, kit setup)
     - 1096 devices, 626 nets
     - 1096 devices, 626 nets
     - unique match, property errors only on the two ESD devices' w (5.57 against 5.4 um)
   * - PAD junction area
     - 426.80 um2
     - 426.80 um2 (LEF)
     - within 1%
   * - port order
     - 39 ports
     - 39 ports
     - equal
   * - pin capacitance, typ
     - 1.962 pF
     - 1.117 pF
     - 1.76 times, limit 1.35, missed
   * - pin capacitance, min
     - 1.988 pF
     - 1.163 pF
     - 1.71 times, limit 1.35, missed
   * - pin capacitance, max
     - 1.898 pF
     - 1.048 pF
     - 1.81 times, limit 1.35, missed

The extracted netlist misses the pin capacitance check at every corner, so the reference build stays on the plain netlist and the miss stands in ``signoff/pending`` as ``design:extracted``. Of the 1.96 pF at tt, the wiring capacitance on PAD is 0.58 pF (the sum of the netlist's capacitors on PAD), and the plain netlist, which has no drain or source junctions, gives 0.59 pF. The drain and source junctions of the 426.8 um2 on PAD make up the rest. The other pins agree with the kit Liberty far better, as run E3 shows below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pin at tt, 0 V bias
     - Plain (fF)
     - Extracted (fF)
     - Kit Liberty (fF)
   * - OUT
     - 10.8
     - 41.9
     - 36.8
   * - OE_N
     - 8.6
     - 27.1
     - 24.9

8. Kit study
------------

Runs K1 and K2 drove OUT with the kit's smallest input transition (0.01 ns from 20 to 80%, so a 16.7 ps ramp from 0 to 100%) into each of the kit's seven loads, less the kit's PAD capacitance, and measured the PAD delay from OUT at 50% to PAD at 50% and the PAD transition from 20 to 80%. The arc is the kit's OUT to PAD combinational arc for DM = 110 and SLOW = 0, selected by related_pin, timing_type and ``when`` with exactly one match. The median of the absolute error per table and corner is given below, against the specification's bound of 25% on the plain netlist and 10% on the extracted one.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Table
     - Plain typ
     - Plain min
     - Plain max
     - Extracted typ
     - Extracted min
     - Extracted max
   * - cell_rise (%)
     - 32.4
     - 40.0
     - 26.4
     - 2.8
     - 5.6
     - 4.9
   * - cell_fall (%)
     - 32.1
     - 39.7
     - 23.2
     - 8.3
     - 2.8
     - 14.6
   * - rise_transition (%)
     - 34.6
     - 44.7
     - 14.8
     - 4.2
     - 8.6
     - 23.8
   * - fall_transition (%)
     - 23.1
     - 28.4
     - 10.7
     - 17.1
     - 5.2
     - 19.3

The plain netlist is fast at every light load, by 40 to 65% at the lightest. The extracted netlist, which adds the junctions and the wiring, closes most of that gap and meets the 10% bound in 8 of its 12 medians. It misses on the typ fall transition (17.1%, 17 to 19% at the four lightest loads) and on three tables at the max corner, where its transitions at light loads are 24 to 43% slower than the kit's. These are the transistor pad's own figures, and no IBIS model is involved. The kit gate of the IBIS playback is not built yet and stands in ``design:kit_reference``.

The extracted netlist at tt, with the errors of each load, is given below from run K2.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 12

   * - Load (pF)
     - 1.127
     - 1.179
     - 1.498
     - 3.462
     - 15.58
     - 90.30
     - 551.1
   * - cell_rise (%)
     - 2.8
     - 2.5
     - 2.2
     - 5.3
     - 4.3
     - -1.5
     - -3.9
   * - cell_fall (%)
     - 8.3
     - 8.5
     - 9.1
     - 9.6
     - 6.2
     - 6.2
     - 2.9
   * - rise_transition (%)
     - 3.3
     - 3.5
     - 4.2
     - 10.1
     - -2.3
     - -6.1
     - -4.2
   * - fall_transition (%)
     - 18.7
     - 18.3
     - 19.4
     - 17.1
     - 1.8
     - 7.5
     - -1.1

The pad currents of the two netlists at the study's four voltages are given below (mA, into PAD, run K1 and K2). The junction diodes of the extracted pad change the clamps' corner order. The off-state current at -0.8 V is largest at the hot ss corner and smallest at the cold ff corner, as for a junction clamp, where the plain netlist has the reverse.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Off state, at -1.0, -0.8 V
     - typ
     - min
     - max
   * - plain
     - -332.8, -110.7
     - -131.6, -9.83
     - -532.1, -286.2
   * - extracted
     - -249.5, -48.47
     - -364.0, -144.5
     - -154.8, -8.163

Each study process took 8 to 11 minutes on the plain netlist and 13 to 16 minutes on the extracted one, one thread each.

9. Convergence of the V-t runs
------------------------------

A V-t run is converged when a rerun with a four times smaller step limit and trtol = 1 moves every waveform by less than 0.5% of its swing and each 20 to 80% time by less than 1%. The options of run B1 (``tran 1n 600n``, trtol = 3, default reltol) missed that rule in 11 of the 12 waveforms of the plain netlist, by up to 3.0% of the swing and 9.9% of a 20 to 80% time (the tt rising edge into 50 ohm to ground, 1.728 against 1.918 ns). The V-t runs now use the options below, and run C1 gives the largest changes that follow.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Production run
     - Rerun
   * - step limit (tmax)
     - 4 ns
     - 1 ns
   * - trtol
     - 1
     - 1
   * - reltol, abstol
     - 1e-4, 100 pA
     - 1e-4, 100 pA
   * - largest waveform change, plain (% of swing)
     - 0.081
     -
   * - largest 20 to 80% change, plain (%)
     - 0.003
     -
   * - largest waveform change, extracted (% of swing)
     - 0.083
     -
   * - largest 20 to 80% change, extracted (%)
     - 0.061
     -

The cause of the miss was reltol and not the step limit. The 80% point of the rising edge into 50 ohm to ground lies on a knee that climbs about 2% of the swing per ns, where a shift of 0.1% of the swing moves the 20 to 80% time by about 3%. With reltol = 1e-4 the tt rising 20 to 80% time on the plain netlist stays between 1.9280 and 1.9292 ns for step limits from 8 ns down to 62.5 ps. Note that a rerun at a four times smaller step limit refines nothing where the error control already keeps the steps below it: with the default reltol and a 1 ns limit the rule passed by 0.01%, while a 62.5 ps rerun moved the same time by 2%. The chosen options were therefore also held to reruns 16 and 64 times finer on the plain netlist, within 0.09%.

The study decks of section 8 use the default reltol, and their convergence was checked at loads 1, 5 and 7 with a four times smaller step and trtol = 1 at tt and ff on the plain netlist, within 0.57% on every time. That check does not refine reltol, so it carries the blind spot above.
