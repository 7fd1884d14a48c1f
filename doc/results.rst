Results
=======

1. Runs
-------

Every figure below comes from one of the runs listed here. The runs were made on the development machine (8 cores) at the three kit corners of the model. The reference moved to the netlist extracted from the kit's layout with run B3. Runs B2, E1, K1, C1, T1 to T3, CI1 and CI2 used the kit's schematic netlist of ``sky130_fd_io__top_gpiov2`` with the one ESD substitution unless their row says otherwise, and the runs from B3 on use the extracted netlist. Run B7 and every run above it in this list left the kit's ngspice setting (``ngbehavior=hsa``) out of their start-up file, except where their row names it. Run H1 used it in its reference runs and run P2 where its row says, and every deck of the runs from B8 on uses it (method section 3).

.. list-table::
   :header-rows: 1
   :widths: 10 42 48

   * - Run
     - Command
     - Scope
   * - B2
     - ``taskset -c 2-7 make test JOBS=6``, whose V-t runs came from ``build/cache`` of run C1
     - netlist copy and extraction, three ngspice runs per corner (DC and AC, rising edges, falling edges), the IBIS file, ``check``, the audit of the handed-over sample, the unit tests and ``signoff run``
   * - E1
     - the tt DC deck cut to one segment from 0 to -2 V in 50 mV steps, run with and without ``set ngbehavior=hsa`` in its start-up file
     - the cause of the gmin stepping in design review item R5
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
     - ``python3 -m handoffaudit.characterise.convergence --netlist NETLIST --columns typ,min,max`` on the plain and on the extracted netlist, with the V-t options of section 9, and the same check of the earlier options (``tran 1n 600n``, trtol = 3) on the plain netlist
     - the convergence rule of the V-t runs
   * - E3
     - an AC run at 1 MHz of the OUT and OE_N pins at tt, on both netlists, from a deck written for the purpose and not kept in the repository
     - the low-voltage pin capacitances
   * - T1
     - ``python3 -m benches.timing`` at each corner, run by hand in the working tree of ``make`` with ``SIGNOFF_HEADER`` holding the kit's ``.lib`` line of the corner and ``SIGNOFF_NETLIST`` the plain netlist
     - the timing bench and the pad's own switching coefficients of section 11
   * - T2
     - V-t runs of both edges into 50 ohm with a fixture capacitor of 2, 5 and 20 pF at tt and of 5 pF at ss and ff, played into the timing loads by a script written for the purpose and not kept in the repository
     - the capacitive-fixture trial of section 11
   * - T3
     - V-t runs of both edges at tt into fixtures of 33 ohm, and of 500, 1000 and 2000 ohm with a fixture capacitor of 5, 10 or 20 pF, played into the timing loads with pairs mixed from these and the reference's 50 ohm waveforms, by a script written for the purpose and not kept in the repository
     - the mixed-pair trial of section 11
   * - CI2
     - ``.ci/run`` on a clean clone of commit 0d8a444 with an empty HOME, held to cores 0 and 1 by ``taskset``, while another clone's CI ran on cores 2 to 7
     - the budget of section 10
   * - CI1
     - ``.ci/run`` on a clean clone of commit 7938da4 with an empty HOME, held to cores 0 and 1 by ``taskset``, while other ngspice runs used the machine
     - the budget of section 10
   * - B3
     - ``make check JOBS=4`` in the working tree, with the extracted netlist as the reference
     - netlist copy, extraction with LVS, junction area, port order and wiring checks, three ngspice runs per corner on the extracted netlist, the IBIS file, ``check`` and the audit of the handed-over sample
   * - X2
     - ``python -m handoffaudit netlist --extracted`` on the kept Magic output of run X1
     - the post-processing, LVS and checks of this step, and the bytes of the committed netlist
   * - L1
     - netgen with the kit's setup on scratch copies of the LVS inputs, with the drawn ESD device on both sides and its parameters cut down step by step
     - the order of LVS and the ESD substitution
   * - W1
     - ``python -m handoffaudit.kit.wiring tests/cases/sky130_fd_io__top_gpiov2_extracted.spice``, and Magic runs of the flat layout with copies of the technology file that leave out one kind of rule each
     - the PAD wiring capacitance check
   * - N1
     - ``python -m handoffaudit netcheck --netlist build/netlist/sky130_fd_io__top_gpiov2_extracted.spice --columns typ,min,max --jobs 2``
     - the PAD junction and the OUT and OE_N pin capacitance checks
   * - K3
     - ``python -m handoffaudit.characterise.kitcap --netlist tests/cases/sky130_fd_io__top_gpiov2_extracted.spice --columns typ,min,max --jobs 2``
     - the extracted netlist with its PAD wiring out and its PAD junctions scaled toward the kit's PAD capacitance, and the study of section 8 on it and on the full extracted netlist
   * - SG1
     - ``taskset -c 0-3 signoff run signoff/gpio.toml`` in the working tree of run B3, beside the runs of K3 and N1
     - the ``vi`` rows and the three planted faults on the extracted reference
   * - S1
     - ``python3 -m benches.solver`` at each corner, by hand in the working tree of run B3, after the behavioural deck's T line returned to ngspice's default breakpoint control
     - the ``solver`` rows on the extracted reference
   * - CI3
     - ``.ci/run`` on a clean clone of commit 55b7a8b with an empty HOME, held to cores 0 and 1 by ``taskset``, stopped by hand in its faults stage after 49 minutes
     - the budget of section 10, before the bench keys were changed
   * - CI4
     - ``.ci/run`` on a clean clone of commit 2c74df3 with an empty HOME, held to cores 2 and 3 by ``taskset``, beside run CI3 and other ngspice runs on cores 0, 1 and 4 during its first 12 minutes
     - the budget of section 10
   * - T4
     - ``python3 -m benches.timing`` at each corner, by hand in the working tree of run B3, with ``SIGNOFF_HEADER`` holding signoff's model header of the corner and ``SIGNOFF_NETLIST`` the committed extracted netlist
     - the timing bench and the switching coefficients of section 11 on the extracted reference
   * - B3R
     - ``make check JOBS=6`` in the working tree of commit 5ec3897, whose build step stopped on the typ V-t runs because the fallback check of run B4 had entered the tree while it ran. Its typ V-t outputs were read from their run folders.
     - the decks of run B3 again, for the comparison of section 6.1
   * - P1
     - operating points of the pad at reltol = 1e-4 in its three states at three corners, untied under Sparse 1.3 and KLU and with each tie of section 6.1 under KLU, from a deck written for the purpose and not kept in the repository
     - the tie trial of section 6.1
   * - B4
     - ``make check JOBS=4`` in a copy of the working tree with Sparse 1.3 in the typ transient decks, whose other runs came from ``build/cache`` of run B3R
     - the typ V-t runs of section 6.1 and the reference of runs C2 and T5
   * - B5
     - ``make check JOBS=5`` in the working tree with the dc run that holds netcheck's full-netlist analyses, whose V-t runs came from ``build/cache`` of run B4
     - C_comp of section 4, ``[Ramp]`` of section 5, the junction and pin checks of section 7
   * - B6
     - ``python3 -m handoffaudit build --columns=`` on the raw tables of run B5, with the row rule that keeps each table's crossings and thins to 0.1% of the swing
     - the waveform tables of section 5
   * - T6
     - ``python3 -m benches.timing`` at each corner in the working tree of run B6, with the headers of run T5, whose transistor references came from ``build/cache``
     - the playback of the tables that keep their crossings, section 11
   * - F1
     - ``python3 -m benches.fixture`` at each corner in the working tree of run B6, and on a copy of the tree with ``tests/faults/rise_fall_exchanged.patch`` applied and the IBIS file written again from the same raw tables
     - the fixture replay row of section 5.1
   * - CI7
     - ``.ci/run`` on a clean clone of commit e2634bc with an empty HOME, held to cores 0 and 1 by ``taskset``, while other runs used cores 2 to 7
     - the budget of section 10
   * - CI8
     - ``.ci/run`` on a clean clone of commit fc46f20 with an empty HOME, held to cores 0 and 1 by ``taskset``, while the stage runs of section 13 used cores 2 to 7
     - stopped by signoff's ``spec`` stage, whose solver bench ran past 20 minutes on the min column's rising edge into the 50 ohm line (section 5)
   * - S2
     - ``python3 -m benches.solver`` at each corner in the working tree, with the headers of run T5, on the tables of run B6 with the 1 ps row spacing
     - the solver rows of section 11 on those tables
   * - CI9
     - ``.ci/run`` on a clean clone of commit 390f056 with an empty HOME, held to cores 0 and 1 by ``taskset``, while a study of section 13.3 used cores 2 to 7
     - the budget of section 10
   * - G1
     - ``python3 -m handoffaudit.stage.operating tests/cases/sky130_fd_io__top_gpiov2_extracted.spice --column typ``
     - the legs of section 13.1 and their roles at tt
   * - G2
     - operating points of the cut netlist of ``handoffaudit.stage.cut`` at tt with each leg's two ports tied together, from a deck written for the purpose and not kept in the repository, against run G1
     - the cut netlist of section 13.1
   * - G3
     - ``python3 -m handoffaudit.stage.fingers tests/cases/sky130_fd_io__top_gpiov2_extracted.spice --column typ``
     - the finger tables, gate charge, gate-forced sweeps and final-state check of section 13.2
   * - G4
     - ``python3 -m handoffaudit.stage.predriver tests/cases/sky130_fd_io__top_gpiov2_extracted.spice --column typ``
     - the pre-driver tables and their charge check of section 13.3
   * - G6
     - transients and AC points of the cut netlist at tt with the pd1 DRIVER port forced alone, driven by triangle ramps, and a joined run with a 0.2 ns step limit, from scripts written for the purpose and not kept in the repository
     - the cause of the pre-driver charge miss of section 13.3
   * - G5
     - ``python3 -m handoffaudit.stage.pincap tests/cases/sky130_fd_io__top_gpiov2_extracted.spice --column typ``
     - the pin capacitance and the C_comp split of section 13.4
   * - C2
     - ``python3 -m handoffaudit.characterise.convergence --columns typ`` on the committed extracted netlist in the tree of run B4
     - the convergence rule of section 9 on the typ V-t runs under Sparse 1.3
   * - T5
     - ``python3 -m benches.timing`` at each corner in the tree of run B4, with ``SIGNOFF_HEADER`` holding the kit's ``.lib`` line of the corner and ``SIGNOFF_NETLIST`` the committed extracted netlist
     - the timing bench and the switching coefficients of section 11 with the typ column
   * - B7
     - ``taskset -c 2-7 make check JOBS=6`` on a clean clone of commit 5327a6d, whose start-up file leaves the kit's setting out
     - the tables that run H1 judges
   * - H1
     - ``python3 -m benches.vi`` at each corner in the tree of run B7, with the bench of commit 8d6589d, whose reference runs use the kit's setting, ``SIGNOFF_HEADER`` holding the kit's ``.lib`` line of the corner and ``SIGNOFF_NETLIST`` the committed extracted netlist. Its first max run was stopped by the kernel for lack of memory while other runs used the machine, and the max column was run again with the bench of commit 8005bf7 and the start-up file of commit 8d6589d, whose points are solved alike, one at a time from a cold start
     - the ``vi`` row of section 2 on tables built without the kit's setting
   * - P2
     - the max dc deck cut to one state and one segment, as a DC sweep of the high state from 0 to -5.5 V in 0.25 V steps with and without the kit's setting, and pin ramps of the same state under it at 10, 1 and 0.1 V/us with 50 mV time steps, and of the low state from 0 to 11 V and the high state from 0 to -8 V at 0.01 V/us with 50 and 12.5 mV time steps, from decks written for the purpose and not kept in the repository
     - the cost of the DC sweeps under the kit's setting and the pin ramps of method section 3
   * - B8
     - ``taskset -c 0-7 make check JOBS=6`` in a copy of the working tree with the kit's setting in every deck and the V-I ramps of method section 3. A first attempt with ``JOBS=4`` stopped in the build, whose spacing check did not yet allow for ngspice's printed digits, and its runs came from ``build/cache``
     - the tables that run P4 started from
   * - V1
     - ``python3 -m benches.vi``, ``benches.fixture`` and ``benches.solver`` at each corner in the tree of run B8, with the headers of run H1
     - the ``vi``, ``fixture`` and ``solver`` figures of run B8
   * - T7
     - ``python3 -m benches.timing`` at each corner in the tree of run B8, with the headers of run H1, whose transistor references ran again under the kit's setting
     - the transistor references of section 11
   * - P4
     - the max dc deck of run B8 with ``abstol=1e-10`` and without it, one ngspice run each on its own core, at the same time
     - the absolute current tolerance of the dc run, method section 3
   * - B9
     - ``taskset -c 0-7 make check JOBS=6`` in a copy of the working tree with the dc run's absolute current tolerance at 1e-10 A, whose V-t runs came from ``build/cache`` of run B8
     - the reference of sections 2, 4 and 5, and the sample ``tests/cases/handed_pulldown_length.ibs``, written again by its generator
   * - V2
     - ``python3 -m benches.vi``, ``benches.fixture`` and ``benches.solver`` at each corner in the tree of run B9, with the headers of run H1
     - the ``vi``, ``fixture`` and ``solver`` rows of sections 2, 5.1 and 11
   * - T8
     - ``python3 -m benches.timing`` at each corner in the tree of run B9, whose transistor references came from ``build/cache`` of run T7
     - the playback of section 11
   * - CI12
     - ``.ci/run`` on a clean clone of commit f8af358 with an empty HOME, held to cores 0 and 1 by ``taskset``, while the max column of run H1 and other ngspice runs used cores 2 to 7
     - the budget of section 10
   * - CI13
     - ``.ci/run`` on a clean clone of commit 025c9f2 with an empty HOME, held to cores 0 and 1 by ``taskset``, while a ``signoff run`` in the tree of run B9 used cores 2 to 7 during its first 15 minutes
     - the budget of section 10 and the run times of section 6

2. V-I tables
-------------

The table below gives the size of each V-I table of ``gpio_dm110_fast`` in run B9, and the ``vi_error_pct`` figure of run V2. The figure is 100 \|dI\| / max(\|I\|, 5 mA) at the midpoint of every interval of every table, against a fresh DC run of the committed extracted netlist, and its limit is 2.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Item
     - Typ
     - Min
     - Max
     - Limit
   * - ``[Pulldown]`` rows
     - 35
     - 35
     - 35
     - 100
   * - ``[Pullup]`` rows
     - 36
     - 36
     - 36
     - 100
   * - ``[GND Clamp]`` rows
     - 41
     - 41
     - 41
     - 100
   * - ``[POWER Clamp]`` rows
     - 37
     - 37
     - 37
     - 100
   * - ``vi_error_pct``
     - 1.05
     - 1.06
     - 1.32
     - 2

The three columns of a table share one voltage axis from -5.5 to 11 V, so the row counts are equal by construction. Rows are chosen to stay within 1% or 50 uA of the ramps' current, half the limit, so figures near 1% are expected where the current bends between grid points. The worst points lie in the clamp knees: ``[GND Clamp]`` at -0.67 V (typ) and -0.55 V (min), and ``[Pullup]`` at a table voltage of -1.22 V (max).

Run H1 held the tables of run B7, which were built without the kit's setting, to reference runs under it. They gave 1.02 at typ, 22.28 at min and 22.13 at max. The worst points of min and max were both ``[Pullup]`` at a table voltage of 10.93 V, -75.0 mA against -96.5 mA at min and -322.1 mA against -263.8 mA at max. In run P2 the max high-state current, the pull-up's and the clamps' together, was -96.43 mA at 0 V and -6367.8 mA at -5.5 V without the setting, and -95.63 and -6306.7 mA with it.

3. Clamp order
--------------

The off-state current at a pin voltage of -0.8 V (run K1) is -110.7 mA at tt, -9.83 mA at ss and -286.2 mA at ff. On the plain netlist the GND clamp is set by the drivers' channels, which conduct more at the ff corner than at the ss corner. The extracted netlist, whose drain junctions conduct too, gives the reverse order (section 8), so no rule judges clamps by column order.

4. C_comp
---------

C_comp is the charge over swing from 0 V to Vcc with the driver off and the input buffer disabled (INP_DIS high), from the AC run at 1 MHz at 11 bias points (run B9, which gives the figures of run B5 to the four digits below). Run B3 gave 1.9465, 1.9922 and 1.8764 pF before the pin source of the dc run moved behind 100 uohm (method section 3), which moved the AC point at 0 V by 0.5% at tt. The typ column holds the tt corner's own value, the min column the least and the max column the greatest of the three corners. The kit Liberty gives the PAD pin 1.117 pF (tt), 1.163 pF (ss) and 1.048 pF (ff), and section 7 compares it with the extracted netlist's figure.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - tt corner
     - ss corner
     - ff corner
   * - C_comp (pF, B9)
     - 1.9471
     - 1.9948
     - 1.8765
   * - IBIS column
     - Typ
     - Max
     - Min

As a second simulation, the driver-off ramp of the pin from 0 V to Vcc gives 1.9624, 1.9880 and 1.8974 pF as charge over swing in run B9 (1.9624, 1.9881 and 1.8975 pF in runs N1 and B5), within 1.2% of the AC figures, and the unit test holds the two within 5% at tt. Run B2 on the schematic netlist gave 0.5726, 0.5690 and 0.5754 pF. With the input buffer enabled, one AC bias point at 1.32 V gave 0.911 and 0.562 pF in two otherwise equal runs of the study deck on the schematic netlist while run K1 was prepared, because the Schmitt trigger draws a charge spike near its trip point, which is why the buffer is disabled.

5. Waveforms and [Ramp]
-----------------------

Each waveform is the pad voltage after a 10 ps OUT edge, into 50 ohm to ground or to the column's Vcc, with time 0 at the edge's 50% point. The pad's drive keeps growing for about 150 ns after the edge, so every run covers 600 ns, and each table ends once the pad has stayed within 0.1% of its swing for 20 samples. Each table keeps the points on each side of every column's 20, 50 and 80% crossing and is otherwise thinned to 0.1% of the swing (method section 5). The table below gives the points of each table and the worst crossing of its three columns, in % of the raw run's 20 to 80% time, from run B9, beside the tables of run B5, which were thinned to 0.5% of the swing by the voltage bound alone. The bound is 0.2%.

.. list-table::
   :header-rows: 1
   :widths: 32 12 18 12 18 12

   * - Table
     - Points, B5
     - Worst crossing, B5 (typ, min, max)
     - Points, B9
     - Worst crossing, B9
     - Last time (ns)
   * - ``[Rising Waveform]``, 50 ohm to 0 V
     - 38
     - 2.29, 1.48, 1.96
     - 105
     - 0.000
     - 338.1
   * - ``[Rising Waveform]``, 50 ohm to Vcc
     - 26
     - 0.81, 0.83, 1.17
     - 74
     - 0.005
     - 10.7
   * - ``[Falling Waveform]``, 50 ohm to 0 V
     - 26
     - 0.73, 0.79, 1.26
     - 81
     - 0.001
     - 22.7
   * - ``[Falling Waveform]``, 50 ohm to Vcc
     - 26
     - 0.81, 0.97, 0.75
     - 75
     - 0.000
     - 264.5

The crossings of run B9 differ from the runs' only by the rounding of the table's time axis to 0.1 ps and by the least row spacing of 1 ps. Rows of two columns that fell 0.2 ps apart made ngspice stall on the behavioural deck of the min column's rising edge into the 50 ohm line, which ran past the solver bench's 20 minutes in run CI8, so candidate times closer than 1 ps to the one before are dropped. With that spacing every behavioural deck of the solver bench ended, in 79 to 88 s a corner (run V2). The tables were thinned to 0.1% and not 0.5% of the swing because of the fixture replay row of section 5.1.

5.1 Fixture replay
^^^^^^^^^^^^^^^^^^

The row ``fixture_replay_error_pct`` plays the table model of each column with the project's solver into its own two 50 ohm fixtures, both edges, and compares it with the transistor run of the same fixture in ``build/raw``, from table time 0 to 50 ns past the last table point, as the greatest difference in % of the run's swing. Its limit is 1%. Run F1 gives the figures below for the tables of run B6, beside the same bench on tables thinned to 0.5% and 0.2% of the swing with the crossings kept, and on the model with the ``rise_fall_exchanged`` fault applied to a copy of the tree.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Tables (run F1)
     - Typ (%)
     - Min (%)
     - Max (%)
   * - thinned to 0.5% of the swing, 39 to 52 points
     - 1.06
     - 1.02
     - 1.45
   * - thinned to 0.2%, 54 to 77 points
     - 0.54
     - 0.61
     - 0.71
   * - thinned to 0.1%, 75 to 107 points (the reference)
     - 0.26
     - 0.36
     - 0.42
   * - the reference with ``rise_fall_exchanged``
     - 102.6
     - 102.9
     - 100.9

At 0.5% the worst differences lay on the fast part of the edges (typ falling into 50 ohm to 0 V at 1.40 ns, max rising into 50 ohm to Vcc at 1.10 ns). Between two rows the solver's switching coefficients are linear in time while the V-I tables are not, so the replay bows away from the table's straight segments. The K solve also takes the C_comp current from the slope of the thinned table, and with C_comp set to 0 the replay met the table's own points within 0.03% in a trial of the bench on the 0.5% tables. The worst case of the reference was the max rising edge into 50 ohm to Vcc (0.42% at 1.03 ns). Run V2 gives 0.31, 0.36 and 0.39% for the tables of run B9, thinned to 0.1%, with the same worst case (0.39% at 1.03 ns). The exchanged tables fail on their values, by about the whole swing, in every case. The bench takes about 3 s of CPU per corner.

The ``[Ramp]`` entries of run B9 are given below as the 20 to 80% swing over its time into 50 ohm, the rising edge with the fixture at 0 V and the falling edge with the fixture at Vcc.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item
     - Typ
     - Min
     - Max
   * - dV/dt_r (V/ns)
     - 0.860/2.201
     - 0.628/2.969
     - 2.128/13.317
   * - dV/dt_f (V/ns)
     - 1.552/8.102
     - 1.243/13.262
     - 2.868/4.400

The rising edge at the ff corner into 50 ohm to ground reaches half of its swing 3.1 ns after the OUT edge and then rises slowly, to 80% at 15.5 ns and 95% at 33.5 ns (run B3). Its 80% point therefore lies in the slow part, and the Max column's rising ``[Ramp]`` time is longer than the Min column's. Every ``[Ramp]`` lies within 0.10% of the 20 to 80% time of its waveform table in run B9, against 2.7% in run B5, and every waveform's first and last points lie within 0.30% of the swing of the DC load-line intersection of the V-I tables and the fixture (run B9, ``python -m handoffaudit check``), against limits of 5% and 2%. The check takes the table's own first and last values as its levels, so a small difference remains.

6. Run time
-----------

The ngspice analysis time of each run of CI13 is given below, from the ``rusage`` report in its log, with the count of gmin-stepping starts. CI13 ran on 2 cores, two runs at a time. Each ngspice process of the extracted netlist also spends about 35 s reading the kit models and expanding the pad's devices before it solves anything (elapsed less analysis time of the ``vi`` bench runs of SG1). The dc run's points are the time points of its V-I ramps. Under the kit's setting each of its 26 operating points, 12 at the starts of the ramps, 11 at the C_comp points and 3 at the C_comp, OUT and OE_N ramps, is solved from a cold start, and all of them but one at min stepped gmin. Run B3, with DC sweeps of 2603 points at typ and without the kit's setting, took 135.9, 121.6 and 292.3 s for the dc runs on the 8-core machine, and run CI12, with the V-I ramps at ngspice's default absolute tolerance, 387.4, 381.3 and 676.4 s.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Run
     - Points (typ)
     - Typ (s)
     - Min (s)
     - Max (s)
     - gmin starts (typ, min, max)
   * - dc (three V-I states and C_comp)
     - 5390
     - 371.0
     - 371.1
     - 515.4
     - 26, 25, 26
   * - vt_rising (both fixtures)
     - 920
     - 141.5
     - 53.9
     - 89.0
     - 1, 2, 2
   * - vt_falling (both fixtures)
     - 1088
     - 165.7
     - 53.3
     - 80.9
     - 0, 1, 2

The operating point of each typ V-t run of B3 failed dynamic gmin, true gmin and source stepping and was found by ngspice's transient-op fallback. Since run B4 a run whose log shows that fallback, or a source stepping that failed with no later success, is a failed run, and the typ transient decks use Sparse 1.3 (section 6.1). The DC runs and the min and max V-t runs converged without the fallback in every run of this page.

6.1 Operating point of the typ transient decks
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The V-t and timing decks run at reltol = 1e-4 (section 9). At that tolerance the typ operating point of the extracted pad fails under KLU. One net (``a_3837_6404#``, ``a_5128_6454#`` and two metal 1 pieces, joined by metal resistors) touches only three PMOS that are off with about 0 V across them, one of them diode-connected to VDDIO, and sits about 13 mV below VDDIO. Run P1 solved the operating point of the pad in its three states (low, high and off, PAD held at 0 V) at reltol = 1e-4 and abstol = 100 pA. The untied netlist under KLU needed the transient-op fallback at typ, and under Sparse 1.3 it converged at every corner. Each tie below was then solved under KLU and compared with the untied Sparse solution, node by node, leaving out the tied nets themselves. A tie is kept only if no other node moves by more than 1 mV at any corner and state, as architecture section 4 requires.

.. list-table::
   :header-rows: 1
   :widths: 40 10 12 38

   * - Tie rule (run P1)
     - Nets tied
     - Largest other move
     - Where
   * - every net whose DC paths are PMOS channels with VDDIO as bulk, touching no gate except a diode connection on the net, 1e9 ohm to VDDIO
     - 29
     - 273 mV
     - ``a_2917_6378#`` at tt in every state
   * - the same, and one PMOS on the net is diode-connected to its own bulk rail, 1e9 ohm
     - 1
     - 2.13 mV
     - ``a_8224_5678#`` at tt, driver low
   * - the same net, 1e10 ohm
     - 1
     - 5.34 mV
     - ``a_8224_5678#`` at ff, driver low (tt 0.76 mV, ss 0.58 mV)

No tie passed, so the netlist carries none, and the typ V-t and timing decks use Sparse 1.3 while every other deck keeps KLU. The node ``a_8224_5678#`` is itself weakly held. Under the 1e9 ohm tie it lay 1.35 mV apart between KLU and Sparse, so part of each move above is the solvers' own difference on that node. The table below gives the typ V-t runs of run B3R, which used the decks of run B3 with the fallback, against those of run B4 under Sparse 1.3.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - B3R (KLU, fallback)
     - B4 (Sparse 1.3)
   * - vt_rising analysis time, of it transient (s)
     - 149.5, 34.9
     - 102.1, 80.5
   * - vt_falling analysis time, of it transient (s)
     - 278.4, 41.1
     - 113.5, 103.7
   * - operating points found by the DC analysis
     - none of 4
     - 4 of 4

Sparse 1.3 took 2.3 and 2.5 times KLU's transient time, and with the fallback gone each typ V-t run took less time in all, 212 s less for the two together. The largest change of a typ waveform between the two runs, in % of its swing, and of its 20 to 80% time is given below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Waveform (typ)
     - Largest change (% of swing)
     - 20 to 80% time, B3R and B4 (ns)
     - Change of the 20 to 80% time
   * - rising, 50 ohm to 0 V
     - 0.61 (4.06 ns)
     - 2.2007, 2.2006
     - -0.003%
   * - falling, 50 ohm to 0 V
     - 0.64 (1.85 ns)
     - 0.2793, 0.2806
     - +0.47%
   * - rising, 50 ohm to Vcc
     - 0.05 (1.38 ns)
     - 0.3004, 0.3004
     - -0.002%
   * - falling, 50 ohm to Vcc
     - 0.09 (3.96 ns)
     - 8.1045, 8.1019
     - -0.03%

Every change is within the convergence rule of section 9 (0.5% of the swing and 1% of the 20 to 80% time) except the two largest waveform changes of 0.61 and 0.64%, which lie on the fast part of the edges into the ground fixture. The rising edge into 50 ohm to ground reaches 50% at 4.345 ns in B4 against 4.331 ns in B3R, so the fallback's start moved that edge by 14 ps.

The gmin stepping at every point that design review item R5 reported comes from the kit's ngspice setting ``ngbehavior=hsa``, under which ngspice solves every point of a DC sweep from a cold start. In run E1 the tt sweep with that setting stepped gmin 41 times in 41 points and took 77 s of analysis, against one start and 4.6 s without it. In run P2 the max high-state sweep under it took 70.6 s of analysis for 23 points, 3.07 s a point. The pin ramp of the same state at 0.1 V/us with 50 mV time steps took 8.1 s for 119 points and met the 23 DC points within 0.16% of max(\|I\|, 5 mA), at 1 V/us within 0.17% and at 10 V/us within 0.46%. At 1 V/us the ramp drew 37 uA more than the DC point at -0.25 V, the current of 37 pF, and the worst points of all three lay in the knee at -0.75 and -1.0 V, where the ramp's points were interpolated across 50 mV. At 0.01 V/us, 50 mV time steps left the grid points of the low state from 0 to 11 V within 0.17% of those of 12.5 mV time steps, the worst at 0.05 V, and the high state from -1.25 to -7.85 V within 0.011%. The V-I ramps of method section 3 therefore run at 0.01 V/us with time steps of half a grid step. Run P4 ran the max dc deck of run B8 again with the absolute current tolerance at 1e-10 A in place of ngspice's 1 pA. Its analysis took 423 s against 654 s in the same conditions, with 34646 Newton iterations against 51803, and the knee ramp above Vcc of the low state took 30 s against 95 s. Its currents on the V-I grid met those of the 1 pA run within 0.088% of max(\|I\|, 5 mA), the worst in the low state at 0.2 V, its C_comp points within 0.0003% and the charges of its C_comp, OUT and OE_N ramps within 0.005%.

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

Magic writes its coupling capacitors in a different order in each run, so they are sorted, and two extractions then give the same bytes. Run K2 used the netlist from before the zero-valued capacitors were dropped and the order was fixed, which holds the same circuit. Run X2 (``python -m handoffaudit netlist --extracted`` with the flow of this step, on the kept Magic output of run X1) writes the same bytes as the committed copy. The netlist holds its checks as the table below gives them, from runs X2 and N1.

.. list-table::
   :header-rows: 1
   :widths: 30 24 24 22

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
   * - PAD wiring capacitance
     - 576.33 fF
     - 574.82 fF (layout)
     - 1.003 times, limit 1.35
   * - PAD junction capacitance, typ
     - 0.2515 pF
     - 0.2515 pF (hand)
     - -0.002%, limit 10%
   * - PAD junction capacitance, min
     - 0.2906 pF
     - 0.2906 pF (hand)
     - -0.002%, limit 10%
   * - PAD junction capacitance, max
     - 0.1950 pF
     - 0.1950 pF (hand)
     - -0.002%, limit 10%
   * - OUT pin capacitance, typ, min, max
     - 45.55, 45.28, 47.08 fF
     - 36.79, 36.54, 36.90 fF (kit)
     - 1.238, 1.239, 1.276 times, limit 1.35
   * - OE_N pin capacitance, typ, min, max
     - 27.56, 27.26, 27.57 fF
     - 24.90, 24.64, 25.00 fF (kit)
     - 1.107, 1.106, 1.103 times, limit 1.35

LVS judges the substituted netlist and not the joined netlist before the substitution that architecture section 3 places it on. In run L1, netgen with the kit's setup reported "Property errors were found" for the netlist with the drawn ESD device on both sides, and named no property. The flag stayed when both sides carried w = 5.57 um and l = 0.6 um and no other parameter, and when the schematic's m and mult were removed. Run L1 used scratch copies of the LVS inputs, which are not kept. This stands in ``signoff/pending`` as ``design:lvs_order``. The step that the ``pulldown_length`` fault patches lies after LVS, as designed.

Run W1 gives the layout calculation of the PAD wiring by layer and term in the table below, in fF. It took 26 s. The perimeter column is net of 119.10 fF that Magic's rules take off beside and below other shapes, and the fringe column holds 93.39 fF from PAD's edges and 108.11 fF from other nets' edges onto PAD.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Layer
     - Overlap
     - Substrate
     - Perimeter
     - Sidewall
     - Fringe
     - Total
   * - diff
     - 1.69
     - 0.00
     - 0.00
     - 0.00
     - 8.30
     - 9.99
   * - poly
     - 0.06
     - 1.20
     - 1.89
     - 0.57
     - 0.53
     - 4.26
   * - li
     - 2.50
     - 2.23
     - 1.97
     - 40.45
     - 6.32
     - 53.46
   * - met1
     - 21.24
     - 0.17
     - 1.44
     - 20.78
     - 36.94
     - 80.56
   * - met2
     - 128.89
     - 5.04
     - 2.90
     - 9.62
     - 77.43
     - 223.88
   * - met3
     - 21.73
     - 0.15
     - 2.69
     - 20.67
     - 28.39
     - 73.64
   * - met4
     - 26.33
     - 0.29
     - 8.25
     - 3.06
     - 24.63
     - 62.57
   * - met5
     - 40.25
     - 0.99
     - 6.27
     - 0.00
     - 18.95
     - 66.46
   * - total
     - 242.68
     - 10.07
     - 25.42
     - 95.15
     - 201.50
     - 574.82

With the overlap, substrate and perimeter terms alone, which architecture section 3 names, the calculation gave 397.28 fF and the ratio 1.451, outside the 1.35 limit. Magic run with the kit's rules less the sidewall and fringe rules gave 397.97 fF, so those three terms agreed with Magic, and the miss was the sidewall coupling and the fringe that they leave out. The calculation therefore takes those two kinds of the kit's rules as well, held to Magic runs with copies of the technology file: sidewall coupling 95.15 fF against Magic's 93.55 fF, and the fringe net of the perimeter take-off 158.35 fF against 160.60 fF. A copy of the netlist with the PAD capacitors doubled gives 2.006 times, and one with them removed has no PAD wiring, and both fail (``tests/test_wiring.py``).

Run N1 measured the junction part of C_comp as the ramp of the netlist less that of a copy with ad, as, pd and ps of the PAD devices set to zero, in pF below. The AC difference at 1 MHz is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Netlist
     - Zeroed
     - Difference
     - Hand
     - Error
     - AC difference
   * - typ
     - 1.9624
     - 1.7110
     - 0.2515
     - 0.2515
     - -0.002%
     - 0.2518
   * - min
     - 1.9881
     - 1.6975
     - 0.2906
     - 0.2906
     - -0.002%
     - 0.2911
   * - max
     - 1.8975
     - 1.7025
     - 0.1950
     - 0.1950
     - -0.002%
     - 0.1955

A copy whose kit junction parameters (``sw_nsd_pw_cj`` and ``sw_psd_nw_cj``, which the 5 V cards read) are doubled gives 0.5029 pF at tt against the same hand figure, +100%, and fails. The corner files' ``ajunction_mult`` and ``pjunction_mult`` of the 5 V devices are not read by their cards. A copy whose PAD ad, as, pd and ps are doubled moves the hand figure with it (0.5481 against 0.5481 pF) and fails the junction area check instead. The OUT figure is the charge over swing and holds the Miller charge of the switching driver, which is why it is above the 41.9 fF of the AC run E3.

The kit Liberty's PAD capacitance is not a check. The driver-off C_comp of the extracted netlist against it is given below, from run N1, as a reported disagreement.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Extracted (pF)
     - Kit Liberty (pF)
     - Ratio
   * - typ
     - 1.962
     - 1.117
     - 1.76
   * - min
     - 1.988
     - 1.163
     - 1.71
   * - max
     - 1.898
     - 1.048
     - 1.81

Of the 1.96 pF at tt, 0.58 pF is the wiring on PAD and 0.25 pF the averaged drain junctions on PAD. The rest, which this step did not split further, includes the overlap and gate edge of the 560 um of transistor width on PAD, and the nets that the metal resistor to PAD_A_NOESD_H and the ten poly resistors tie to the pin, which hold 269 fF of wiring and 53.55 um2 of junction in the netlist. Section 8.1 gives the pad with its PAD capacitance brought down toward the kit's figure.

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

8.1 Extracted netlist at the kit's PAD capacitance
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Run K3 took the 202 capacitors on PAD (576 fF) out of the extracted netlist and scaled ad and pd of every drain on PAD, and as and ps of every source on PAD, by one factor per corner. The factor is solved by a straight line through two driver-off C_comp runs at factors 1 and 0.5, each measured as the charge over swing of a ramp from 0 V to Vcc with INP_DIS high. A third run at the solved factor must land within 1% of the kit value. Where the line asks for a factor of zero or less, the third run is made at a factor of 0.01 instead, and the kit value counts as out of reach. The C_comp of every run is given below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 16 24 18

   * - Corner
     - Kit (pF)
     - Factor 1 (pF)
     - Factor 0.5 (pF)
     - Third run (pF)
     - Over the kit
   * - typ
     - 1.117
     - 1.405
     - 1.272
     - 1.156 at 0.01
     - 3.46%
   * - min
     - 1.163
     - 1.431
     - 1.278
     - 1.175 at 0.123775
     - 1.00%
   * - max
     - 1.048
     - 1.340
     - 1.237
     - 1.147 at 0.01
     - 9.45%

Only the ss corner reaches the kit value, at 0.999% above it. At tt and ff the line through the first two runs meets the kit value at factors of -0.085 and -0.415, and with 4.27 um2 of PAD junction left the pin still holds 1.156 and 1.147 pF, so the kit's figure cannot be met by this transform. The charge that stays on the pin is outside the transform: the overlap and gate edge of the 560 um of transistor width on PAD, and the nets that the metal resistors to PAD_A_NOESD_H and the ten poly resistors tie to the pin, which carry 269 fF of wiring and 53.55 um2 of junction in the netlist. Note that C_comp is not linear in the factor. At ss it falls by 0.306 pF per unit of factor between 1 and 0.5 and by 0.275 pF below 0.5.

The study of section 8 was run on the reduced netlist of each corner, which at tt and ff is the one at a factor of 0.01 and so 3.5% and 9.5% above the kit value, and on the full extracted netlist, whose figures repeat run K2. The median of the absolute error is given below at the four lightest loads (1.06 to 3.51 pF) and at all seven.

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 12 12 12 12 12

   * - Table (%)
     - Loads
     - Extracted typ
     - Reduced typ
     - Extracted min
     - Reduced min
     - Extracted max
     - Reduced max
   * - cell_rise
     - 1 to 4
     - 2.6
     - 9.0
     - 5.3
     - 14.3
     - 5.6
     - 8.9
   * - cell_rise
     - 1 to 7
     - 2.8
     - 6.9
     - 5.6
     - 11.1
     - 4.9
     - 5.4
   * - cell_fall
     - 1 to 4
     - 8.8
     - 3.4
     - 2.4
     - 11.6
     - 15.4
     - 5.2
   * - cell_fall
     - 1 to 7
     - 8.3
     - 3.1
     - 2.8
     - 6.8
     - 14.6
     - 6.0
   * - rise_transition
     - 1 to 4
     - 3.8
     - 15.0
     - 9.6
     - 31.4
     - 26.0
     - 4.6
   * - rise_transition
     - 1 to 7
     - 4.2
     - 12.0
     - 8.6
     - 16.8
     - 23.8
     - 2.9
   * - fall_transition
     - 1 to 4
     - 18.5
     - 2.6
     - 5.6
     - 12.2
     - 34.4
     - 11.0
   * - fall_transition
     - 1 to 7
     - 17.1
     - 2.8
     - 5.2
     - 10.5
     - 19.3
     - 5.5

The lower pin capacitance brings the falling edge at tt and both edges at ff close to the kit. The reduced pad is faster than the kit in every table at ss, with signed medians of -6.8 to -31.4%, and on the rising edge at tt, with -9.0 and -15.0% at the four lightest loads, so no single pin capacitance matches the kit's four tables at every corner. This figure is reported and no gate applies to it. Each study process took 10.5 to 14 minutes, one thread each, while other runs used the machine.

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

10. Budget
----------

Run CI13, ``.ci/run`` on a clean clone of commit 025c9f2 (every deck under the kit's setting, the V-I ramps and the dc run's absolute tolerance of 1e-10 A) with an empty HOME, held to cores 0 and 1 by ``taskset``, ended with SIGNOFF PASS in 55.0 minutes of wall time, against the limit of 60 minutes on 2 cores. Its stages are given below beside run CI12 (commit f8af358, the setting and the V-I ramps at ngspice's default tolerance) and run CI9 of the step before, without the setting. signoff starts its ``faults`` stage while its ``spec`` stage ends, so the two overlap by a few minutes in CI13, and the first row is the rest of the run less the stages below.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Stage
     - CI9 (min)
     - CI12 (min)
     - CI13 (min)
     - CI13 source
   * - installs, netlists, Magic extraction, LVS, junction area, port order, PAD wiring check, ``check`` and the audit of the handed-over sample
     - 1.9
     - 2.2
     - 2.3
     - the rest of the run less the stages below
   * - ``netcheck`` (the three dc runs of the build and the three zeroed runs)
     - 8.2
     - 18.1
     - 13.8
     - 825 s
   * - characterisation of three corners (the six V-t runs, the dc runs coming from the cache)
     - 4.3
     - 6.2
     - 5.8
     - 351 s
   * - unit tests
     - 4.4
     - 5.6
     - 5.0
     - 301 s, 2450 passed and 18 listed misses
   * - signoff ``spec`` (the ``vi``, ``solver`` and ``fixture`` benches)
     - 8.8
     - 14.9
     - 13.4
     - 806 s
   * - signoff ``faults`` (four planted faults)
     - 13.1
     - 13.9
     - 14.7
     - 881 s
   * - all
     - 40.8
     - 61.1
     - 55.0
     - 3302 s

Under the kit's setting the dc runs take about twice their earlier time (section 6), and every point of the ``vi`` bench is an operating point solved from a cold start, 1.5 to 3.5 s each. Run CI12 therefore ran past the limit. Its netcheck took the max full run, the longest, after the typ and min ones, and since CI13 the longest goes first. The ``vi`` bench splits a whole corner's points into two runs, since signoff starts two bench commands at a time on 2 cores, and asks for no off-state point that no reference takes. The dc run's tolerance of section 6.1 took 161 s off the max dc run. The ``fixture`` bench takes about 3 s of CPU per corner, and the ``rise_fall_exchanged`` fault writes the IBIS file again from ``build/raw`` and runs no transistor deck. The output-stage study of section 13 runs by hand and not in CI, and its unit tests run ngspice only on one- and two-finger decks.

The signoff stage keys and the vi bench's point store of the earlier steps are kept. signoff hands each bench a netlist file that includes the project's netlist by its absolute path, which differs in every copy, so the bench keys hash the included text, and the ``vi`` bench runs only the pins that a fault's tables add.

11. Solver and timing bench
---------------------------

The ``solver`` bench of run V2 plays the extracted reference model's column of each corner into the four timing loads, rising and falling, with the project's solver and with ngspice on the behavioural deck. The largest figures are given below against their limits. Run S2 on the tables of run B6 gave 0.0019, 0.0012 and 0.0024% and 0.0007, 0.0002 and 0.0006 ps, run S1 on the tables of run B3 0.0024, 0.0025 and 0.0024% and 0.0015, 0.0002 and 0.0027 ps, and run B2 on the schematic netlist 0.0029, 0.0024 and 0.0026% and 0.0010, 0.0021 and 0.0016 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Typ
     - Min
     - Max
     - Limit
   * - ``solver_wave_error_pct`` (% of swing)
     - 0.0023
     - 0.0015
     - 0.0023
     - 1
   * - ``solver_t50_error_ps``
     - 0.0031
     - 0.0002
     - 0.0008
     - 2

The behavioural decks use reltol = 1e-5, because at 1e-6 one deck of run B2 ran for 19 minutes without ending. Their T lines had taken abs = 1e6, and in run SG1 the max deck of the 50 ohm line with the extracted model, whose tables end at 340 ns, stalled between 250 and 270 ns and never ended (cut to 250 ns it took 3.6 s). With ngspice's default breakpoint control the same deck took 10 s, and every deck of run S1 ended within 71 s. On a made-up model at typ the solver took 1.44 s of CPU against ngspice's 24.4 s on the same behavioural decks, a ratio of 0.059 (``python3 -m benches.solver --time-ratio typ``, run B2).

The ``timing`` bench holds the playback to the transistor pad. Run T5 gives the errors below on the extracted reference (100 \|IBIS - pad\| / pad), the worst edge per load, beside run T1 on the schematic netlist. Run T4 had no typ column, because at typ every operating point of the bench's reference deck came from ngspice's transient-op fallback and its falling edge into the 50 ohm line, which then started from no DC state (pad at 1.43 V, the line's far end at 1.4 mV), ran past 10 minutes under four sets of line and integration options. Since run B4 the typ deck uses Sparse 1.3 (section 6.1), and in run T5 every operating point of the typ deck was found by the DC analysis, and its eight edges ended in 711 s. Run T4 gave the min and max figures within 0.4 points of run T5's, with signoff's own model header in place of the kit's ``.lib`` line. On the extracted pad the playback misses the 5% bound at every corner, on the 20 to 80% time of the falling edge at every load but the 65 ohm line at max, and on the 50% time into 33 ohm at max. Its rows are therefore not installed in the signoff configuration, and the miss stands in ``signoff/pending`` as ``design:timing_bench``.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Load, worst edge (%)
     - T1 typ t50, t2080
     - T1 min t50, t2080
     - T1 max t50, t2080
     - T5 typ t50, t2080
     - T5 min t50, t2080
     - T5 max t50, t2080
   * - 33 ohm to VDDIO / 2
     - 3.9, 6.9
     - 3.4, 7.5
     - 9.3, 9.2
     - 3.9, 8.1
     - 3.6, 8.0
     - 9.2, 9.6
   * - 10 pF
     - 0.6, 9.5
     - 1.0, 9.6
     - 0.2, 7.9
     - 0.7, 8.0
     - 1.3, 8.7
     - 0.6, 9.0
   * - 50 ohm line, Td 0.4 ns, 2 pF
     - 0.7, 7.4
     - 0.6, 7.3
     - 0.8, 14.1
     - 1.2, 10.3
     - 1.3, 9.5
     - 0.7, 6.0
   * - 65 ohm line, Td 1 ns, 10 pF
     - 1.5, 5.3
     - 1.9, 10.0
     - 0.7, 5.3
     - 0.3, 9.1
     - 1.1, 12.2
     - 0.6, 3.1

Run T6 played the tables of run B6, which keep each run's crossings and are thinned to 0.1% of the swing (section 5), against the transistor references of run T5, and the truer tables did not bring the playback closer to the pad. Its worst 20 to 80% error moved from 10.3 to 12.2% at typ, from 12.2 to 12.7% at min and from 9.6 to 9.9% at max. Run T8 plays the tables of run B9 against the transistor references of run T7, which ran again under the kit's setting. Its worst edge per load is given below. The worst 20 to 80% error is 12.4% at typ (falling into the 50 ohm line), 12.8% at min (falling into the 65 ohm line) and 9.5% at max (falling into 33 ohm), and the worst 50% error, falling into 33 ohm at every corner, is 4.6, 4.6 and 8.6%. The model's error stays above 5% on the falling edge's 20 to 80% time at every load but the 65 ohm line at max. The reference decks of run T7 took 1007, 393 and 533 s of CPU for typ, min and max.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Load, worst edge (%)
     - T8 typ t50, t2080
     - T8 min t50, t2080
     - T8 max t50, t2080
   * - 33 ohm to VDDIO / 2
     - 4.6, 7.9
     - 4.6, 8.0
     - 8.6, 9.5
   * - 10 pF
     - 1.0, 8.4
     - 1.4, 9.2
     - 0.4, 9.1
   * - 50 ohm line, Td 0.4 ns, 2 pF
     - 1.6, 12.4
     - 1.4, 9.1
     - 0.7, 7.0
   * - 65 ohm line, Td 1 ns, 10 pF
     - 0.3, 8.8
     - 1.4, 12.8
     - 0.7, 3.0

The cause was measured in runs T1, T4 and T5. At a load placed at the pin, the pad's own switching coefficient follows from the pin current less C_comp, the clamps and the other driver, divided by the driver's V-I table (Kd for a falling edge, Ku for a rising one). The bench prints its ratio to the coefficient that the two 50 ohm fixtures give, from the later of the 20% time and the time that coefficient reaches 0.05 up to the 80% time. The least and greatest ratios are given below, from run T1 on the schematic netlist and run T5 on the extracted one. Run T4 gave the min and max ratios within 0.04 of run T5's.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Load and edge
     - T1 typ
     - T1 min
     - T1 max
     - T5 typ
     - T5 min
     - T5 max
   * - 33 ohm, rising
     - 0.632 to 1.119
     - 0.673 to 1.116
     - 0.591 to 1.304
     - 0.619 to 1.065
     - 0.675 to 1.210
     - 0.542 to 1.265
   * - 33 ohm, falling
     - 0.561 to 1.099
     - 0.628 to 1.088
     - 0.569 to 1.085
     - 0.615 to 1.102
     - 0.663 to 1.092
     - 0.570 to 1.089
   * - 10 pF, rising
     - 0.960 to 1.009
     - 0.955 to 0.977
     - 0.891 to 1.042
     - 0.948 to 0.980
     - 0.921 to 0.966
     - 0.909 to 1.010
   * - 10 pF, falling
     - 0.743 to 0.999
     - 0.779 to 0.983
     - 0.754 to 1.012
     - 0.810 to 1.001
     - 0.820 to 0.986
     - 0.751 to 1.019

A model of the form K(t) I(V) would give a ratio of 1 throughout. The extracted pad shows the same departure as the schematic one. Into 10 pF the falling pad holds its pull-down at about 0.75 to 0.82 (run T5) of the fixtures' coefficient while the pin swings fastest, so the playback discharges the load too fast. This fits the gate overlap of the output devices holding back their gate drive while the pin moves (architecture section 6), although the gate voltage itself was not probed. Into 33 ohm the ratio runs from about 0.54 to 0.68 early in the edge to 1.07 to 1.27 on the slow tail (run T5), where the partly driven device carries more current at the load's pin voltage than the fixtures' voltages imply. Two fixed fixtures cannot follow either effect.

The capacitive fixture, the first remedy of architecture section 6, was tried in run T2 on the schematic netlist. The solver takes C_fixture into the K solve since this step (``tests/test_solver_model.py``). With both waveforms of each edge taken into 50 ohm with a fixture capacitor, the worst 20 to 80% error got no better at any corner, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Waveform pair of each edge
     - Typ t2080 (%)
     - Min t2080 (%)
     - Max t2080 (%)
   * - 50 ohm, no fixture capacitor (the reference)
     - 9.5
     - 10.0
     - 14.1
   * - 50 ohm with 2 pF
     - 11.1
     - not run
     - not run
   * - 50 ohm with 5 pF
     - 10.6
     - 11.0
     - 16.0
   * - 50 ohm with 20 pF
     - 10.6
     - not run
     - not run

The 10 pF falling edge stays 10 to 11% fast with every pair, so the miss is not a matter of the fixture's capacitance alone.

Run T3 tried pairs in which one fixture of each edge is a capacitor with a bleed resistor to the rail that the edge moves toward, and the other is the reference's 50 ohm waveform. At tt the falling edge's worst 20 to 80% error is given below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Ground fixture of the falling edge (the Vcc fixture stays 50 ohm)
     - Worst falling t2080 (%)
     - Load of the worst
   * - 1000 ohm with 10 pF
     - 5.3
     - 65 ohm line
   * - 1000 ohm with 5 pF
     - 7.6
     - 10 pF
   * - 500 ohm with 10 pF
     - 7.9
     - 10 pF
   * - 1000 ohm with 20 pF
     - 74.0
     - 33 ohm
   * - 2000 ohm with 10 pF
     - no playback
     - none, the K solve is ill-conditioned at 1.65 ns
   * - 33 ohm, no capacitor
     - 9.5
     - 10 pF

Only the fixture that is nearly the 10 pF bench load itself comes near the bound, and it still misses at tt, so no fixture of this kind was taken into the build. The 20 pF fixture gives a K solve whose playback into 33 ohm is far off, and it was not looked into further. C_comp split by rail, the other remedy that architecture section 6 names, cannot change a playback whose rails are ideal, because every part of the split then draws the same current as C_comp to ground, so it was not run. The transistor references of run T1 came from ``build/cache``, where the script of run T2 had left them. There they took 215 to 374 s a corner, with seven ngspice runs side by side.

12. QA rules and audit
----------------------

``python -m handoffaudit check`` on the reference file of run B3 gives 52 findings and no error. Its notes are the end points (within 0.30% of the swing), the ``[Ramp]`` match, Ro, Rs and the large-signal resistance of each column, and the monotonic reversals that the clamp subtraction leaves beyond the rails. Every reversal lies beyond the rails, as the table below gives them, and none reaches between 0 V and the column's Vcc (``tests/test_rules.py``), which architecture section 7 allows as reported notes.

.. list-table::
   :header-rows: 1
   :widths: 22 12 36 30

   * - Table
     - Column
     - Pin voltage (V)
     - Current into the pin (mA)
   * - ``[Pullup]``
     - typ
     - -3.30 to -1.13
     - -35.72 to -35.88
   * - ``[Pullup]``
     - typ
     - 4.26 to 4.70
     - 32.73 to 22.13
   * - ``[Pullup]``
     - min
     - -3.60 to -0.65
     - -23.56 to -25.03
   * - ``[Pullup]``
     - min
     - 3.89 to 4.30
     - 21.44 to 16.04
   * - ``[Pullup]``
     - max
     - 6.57 to 7.15
     - 56.38 to 34.36
   * - ``[Pulldown]``
     - typ
     - -0.915 to -0.70
     - -58.40 to -63.23
   * - ``[Pulldown]``
     - min
     - -0.76 to -0.61
     - -38.68 to -38.98
   * - ``[Pulldown]``
     - max
     - -1.00 to -0.825
     - -101.47 to -113.51

The audit of each planted fault's IBIS file against the reference (``tests/test_audit.py``, on the build of a clean clone of commit 4e4ae26, schematic netlist) named the keywords and columns below. On the extracted reference of run B3 the ``pulldown_length`` sample, characterised again at typ, also gave an error in the max column, which the fault leaves alone. The typ data re-select the V-I rows and waveform times that all columns share, and with waveform tables thinned to 0.5% of the swing the max rising 20 to 80% time into the 50 ohm line then moved 5.2% against the 5% limit. With the tables of run B6, thinned to 0.1%, the sample written again by ``tests/cases/handed_faults.py`` on the build of run B6 gives errors in the typ column alone, so that case is no longer a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Fault
     - Error findings
   * - pullup_vs_pin
     - ``[Pullup]`` in every column, written against pin voltage, and both waveform keywords, which cannot be played
   * - pulldown_min_max
     - ``[Pulldown]`` min and max, exchanged, and the min falling 20 to 80% time that follows (7.3%)
   * - pulldown_length
     - ``[Pulldown]`` typ 44% weaker, and the typ timing that follows, nothing in min or max
   * - rise_fall_exchanged
     - both waveform keywords in every column, exchanged
   * - ccomp_1000
     - C_comp in every column, 1000 times the reference

The reference against itself gives no error finding. In ``make``, the audit of a handed-over sample that ``tests/cases/handed_gpiov2.py`` writes from the reference (C_comp of the max column times 1000, ``[Pulldown]`` typ at 0.85, ``[Pullup]`` min at 1.25, and every falling table 1.0 ns later) gives exactly the five expected errors, and the shifted falling tables give none.

13. Output stage at tt
----------------------

The gate-node model of architecture section 6 is built from the pad's output stage, measured part by part at tt before it is taken to three corners. This section gives the parts measured so far.

13.1 Legs
^^^^^^^^^

A leg is every MOS whose drain or source reaches PAD through metal or poly, after the nets that metal joins to PAD are merged, grouped by the merged gate net (``handoffaudit.stage.legs``). A group whose gate reaches a supply or ground port through metal or poly is static. Run G1 (``python3 -m handoffaudit.stage.operating tests/cases/sky130_fd_io__top_gpiov2_extracted.spice --column typ``) solved the pad's operating points in the driver-low, driver-high and driver-off states with PAD at 0 V, and a leg whose gate moves by less than half of VDDIO between driver low and high is static too, because the drive mode holds it. The rule finds nineteen groups, and seven of them are driven, as the table below gives them. Every driven gate moves 3.300 V.

.. list-table::
   :header-rows: 1
   :widths: 8 14 12 30 12 24

   * - Leg
     - Kind
     - Width (um)
     - Devices (fingers of w x l um)
     - Series (ohm)
     - Gate net (merged)
   * - pd1
     - NMOS pull-down
     - 190
     - X30, X41, X115, X133, X256, X631 (38 of 5 x 0.6)
     - 0
     - ``a_10646_29838#`` and 22 pieces joined by metal, ``a_4132_29838#`` among them
   * - pd5
     - NMOS pull-down
     - 40
     - X326, X842 (8 of 5 x 0.6)
     - 0
     - ``a_3140_29838#`` and 10 pieces, ``a_7108_29838#`` among them
   * - pd7
     - NMOS pull-down
     - 20
     - X56 (4 of 5 x 0.6)
     - 411.4
     - ``a_1671_34342#``
   * - pd8
     - NMOS pull-down
     - 10
     - X507 (2 of 5 x 0.6)
     - 0
     - ``a_287_6082#`` and 4 pieces
   * - pu1
     - PMOS pull-up
     - 130
     - X3, X123, X195 (26 of 5 x 0.6)
     - 0
     - ``a_10601_21550#`` and 13 pieces, ``a_4649_21550#`` among them
   * - pu3
     - PMOS pull-up
     - 100
     - X27, X70 (20 of 5 x 0.6)
     - 0
     - ``a_1673_21550#`` and 14 pieces
   * - pu4
     - PMOS pull-up
     - 56
     - X175 (8 of 7 x 0.5)
     - 411.4
     - ``a_4537_19538#``

The static groups are the TIE_LO_ESD and TIE_HI_ESD devices (40 and 50 um, gates tied to VSSIO and VDDIO through 983 ohm of poly), the two gate-grounded ESD NMOS stand-ins (gate on VSSD), the weak 5 kohm drivers behind 4339.7 ohm (30 um NMOS, 48 um PMOS), the analog mux pass and pull devices behind 75.9 and 151.8 ohm (pd2, pd3, pd4, pu2, pu6, pu7) and the VTRIP_SEL pass device behind the 242.7 ohm input resistor. All are held off in DM = 110 at tt.

The driven legs use three finger types: nfet_g5v0d10v5 of 5 x 0.6 um (pd1, pd5, pd7, pd8), pfet_g5v0d10v5 of 5 x 0.6 um (pu1, pu3) and pfet_g5v0d10v5 of 7 x 0.5 um (pu4). The probe of architecture section 6 took every output finger as 5 x 0.6 um and the leg behind poly as one 56 um PMOS and 20 um NMOS pair behind about 484 ohm. The rule finds two legs there, on two gate nets, whose PMOS fingers are 7 x 0.5 um, and 411.4 ohm of poly from the kit's sheet resistance of 48.2 ohm per square and the drawn l / w. The probe's 484 ohm also counted a 72.3 ohm poly segment (X687) that metal shunts. The poly resistor X913 on that path is shared with the two weak legs, so a model must keep the node behind it in common. The kit's poly model takes 0.056 um off the drawn width, which would raise the 411.4 ohm to about 423 ohm, and the rule does not apply it.

The pad netlist with the driven legs' gates cut from their pre-drivers (``handoffaudit.stage.cut``) gives each leg's devices their gate from a port of their own, and connects each leg's own gate net, with its pre-driver and wiring, to a second port through a 0 V source. With both ports of every leg tied together at the top level, its operating points at tt lay within 3.2 mV of the uncut pad's at every node in all three states (run G2, a deck written for the purpose and not kept in the repository). The largest differences lay on the two weakly held nets of section 6.1, where KLU and Sparse 1.3 differ by as much.

13.2 Finger tables and gate charge
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Run G3 (``python3 -m handoffaudit.stage.fingers tests/cases/sky130_fd_io__top_gpiov2_extracted.spice --column typ``) took one table per finger type of the driven legs on a one-finger deck: the finger's drain on a pin source, its gate on a gate source, its source and bulk on the rail its devices have in the pad (VSSIO for the NMOS, VDDIO for the PMOS), and ad, as, pd and ps averaged per finger over the type's devices. One nested DC sweep gives I(Vg, Vpin) on a 50 mV grid, gate from 0 V to VDDIO and pin from -1.2 V to Vcc + 1.2 V, the knee span of the V-I sweeps, which also covers the fixture edges (-0.04 to 3.34 V at tt). The gate-off sweep is taken from every gate row, so the table holds the channel current alone, and a leg's current is its table times its finger count. The interpolation error below is bilinear interpolation of the table against a second sweep on the grid shifted by 25 mV in both axes, in % of max(\|I\|, 5 mA over the finger count of the type's largest leg).

.. list-table::
   :header-rows: 1
   :widths: 26 24 12 16 22

   * - Finger (w x l um)
     - Legs (fingers)
     - Points
     - Midpoint error (%)
     - Analysis s (current, charge table)
   * - nfet_g5v0d10v5 5 x 0.6
     - pd1 38, pd5 8, pd7 4, pd8 2
     - 7705
     - 1.12 (0.425 V, -0.725 V)
     - 0.16, 0.73
   * - pfet_g5v0d10v5 5 x 0.6
     - pu1 26, pu3 20
     - 7705
     - 0.88 (2.325 V, 4.275 V)
     - 0.11, 0.77
   * - pfet_g5v0d10v5 7 x 0.5
     - pu4 8
     - 7705
     - 0.84 (1.475 V, 4.375 V)
     - 0.16, 0.82

Each finger type took five ngspice processes of about 10 s each, nearly all of it reading the kit's models, so the three types cost under 3 CPU minutes against the 120 that one 2-D grid per leg on the full pad would take (design review R28). A deck of two fingers gave twice the one-finger table's current at 3.3 V gate and 1.65 V pin to the printed digits (2.8807059 mA), and ``tests/test_stage_fingers.py`` holds that within 0.1%.

The gate charge Qg(Vg, Vpin) is the integral of the gate source's current over slow gate ramps at every pin value of the grid, and over a pin ramp at 0 V gate, set to zero at 0 V gate and -1.2 V pin. The ``qg`` that ngspice's BSIM4 reports leaves out the overlap charge and takes the NMOS sign for a PMOS (0.267 fC against 0.426 fC for a 50 mV gate step of the NMOS finger), so it is not used. As a second calculation, a 50 mV step of gate or pin in a transient of the one-finger deck, from its own operating point, moved the gate by the charge given below, against the table's difference over the same step.

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 14 16

   * - Finger
     - Step
     - Table (fC)
     - Transient (fC)
     - Difference (%)
   * - nfet 5 x 0.6
     - gate 1.65 to 1.7 V at 1.65 V pin
     - 0.42631
     - 0.42647
     - 0.038
   * - nfet 5 x 0.6
     - pin 0.5 to 0.55 V at 3.3 V gate
     - -0.22523
     - -0.22445
     - 0.344
   * - pfet 5 x 0.6
     - gate 1.65 to 1.7 V at 1.65 V pin
     - 0.38057
     - 0.38049
     - 0.020
   * - pfet 5 x 0.6
     - pin 2.8 to 2.75 V at 0 V gate
     - 0.20285
     - 0.20301
     - 0.076
   * - pfet 7 x 0.5
     - gate 1.65 to 1.7 V at 1.65 V pin
     - 0.46178
     - 0.46159
     - 0.040
   * - pfet 7 x 0.5
     - pin 2.8 to 2.75 V at 0 V gate
     - 0.23747
     - 0.23760
     - 0.055

Each scaled leg was held to one gate-forced sweep of the full pad. On the cut netlist of section 13.1 in the driver-off state, with every leg's gate port at its off level, one leg's gate port was forced to its on level and the pin swept over the table's pin range, less the same sweep with that port off. With every gate off the cut pad gave the ``vi_off`` sweep of the build within 0.073%. The worst difference of each leg from its scaled table, in % of max(\|I\|, 5 mA), is given below against the V-I limit of 2.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Leg
     - Series (ohm)
     - Worst (%)
     - At pin (V)
     - Limit
   * - pd1
     - 0
     - 0.174
     - -0.85
     - 2
   * - pd5
     - 0
     - 0.255
     - -0.75
     - 2
   * - pd7
     - 411.4
     - 1.410
     - 2.65
     - 2
   * - pd8
     - 0
     - 0.131
     - -0.75
     - 2
   * - pu1
     - 0
     - 0.097
     - 2.45
     - 2
   * - pu3
     - 0
     - 0.097
     - 2.45
     - 2
   * - pu4
     - 411.4
     - 1.785
     - 0.40
     - 2

The legs pd7 and pu4 share a drain node behind the 411.4 ohm of poly, so when one turns on, the node moves and both legs' junction currents move with it. Solved per leg from the gate-off-subtracted table they missed by 22.3% and 19.1% at -1.2 V, and the node is therefore solved whole: every finger on it with its gate-off current behind the shared resistance, less the same solve with every gate off. Their remaining 1.4 and 1.8% fell to 0.36 and 0.48% in a trial with the resistance 2% higher, which suggests the metal along that path, which the leg rule merges to 0 ohm. That reading was not checked further. The static legs pd6 and pu5, which share the poly resistor X913 with that node, are not in the solve.

The final-state leg currents plus the clamps reproduce the build's V-I sweeps at tt. The ``vi_off`` sweep (clamps, static legs and driven legs off) plus the driven NMOS legs at their on level gives ``vi_low`` within 0.505% (at -0.725 V), and plus the driven PMOS legs gives ``vi_high`` within 0.468% (at 4.275 V), over the 547 swept points from -1.2 to 4.5 V, against the V-I limit of 2.

13.3 Pre-drivers
^^^^^^^^^^^^^^^^

Run G4 (``python3 -m handoffaudit.stage.predriver tests/cases/sky130_fd_io__top_gpiov2_extracted.spice --column typ``) measured each driven leg's pre-driver on the cut netlist of section 13.1. Each leg's own gate net, with its pre-driver and wiring, is forced through its DRIVER port by a DC source at one of 15 levels (-0.1, 0, 0.05, 0.1 to 0.9 in steps of 0.1, 0.95, 1.0 and 1.1 of VDDIO, the outer ones because the uncut gates overshoot the rails by up to 0.18 V), and the current of that source over each OUT edge is the pre-driver's output current, positive into the gate. The leg's devices hold their gate ports at the level before the edge, and PAD sits on a DC source at the level the open pin holds before the edge (0 V before the rising edge, VDDIO before the falling edge), so the output stage does not move and the wiring coupled to PAD carries no current. The legs of one kind are forced together while the other kind's legs stay joined. The transients run 200 ns with the V-t step settings and Gear integration, because under trapezoidal integration the forced currents alternated from step to step and did not settle (pu1 by 4%). Every current settled to within 0.1% of its peak by 99 ns (pu3 rising) and most within 3 to 9 ns, and before the edge, at the level that the uncut pad holds, every current was below 0.03 nA. The table per leg and edge, I(t, Vg), is written under ``build/stage/typ/predriver/``.

The table below gives, in mA, the current at 10, 50 and 90% of VDDIO forced on the gate, 5 ns after the edge's 50% point, for the edge that turns each leg on.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Leg
     - Edge
     - 10%
     - 50%
     - 90%
     - Settled (ns)
   * - pd1
     - falling
     - 0.155
     - 0.132
     - 0.0041
     - 5.2
   * - pd5
     - falling
     - 0.376
     - 0.323
     - 0.0006
     - 6.3
   * - pd7
     - falling
     - 0.467
     - 0.421
     - 0.129
     - 3.6
   * - pd8
     - falling
     - 0.023
     - 0.019
     - 0.0010
     - 5.1
   * - pu1
     - rising
     - -0.0037
     - -0.345
     - -0.363
     - 8.3
   * - pu3
     - rising
     - -0.0031
     - -0.678
     - -0.714
     - 99.0
   * - pu4
     - rising
     - -0.353
     - -1.036
     - -1.099
     - 3.3

As a second calculation, the table was played along the gate voltage of a joined run (each DRIVER port tied to its LEG port by a 0 V source, which is the uncut pad less the metal between the leg's gate pieces), from the edge to 90% of the gate's swing, and its charge compared with the charge that the joined run moved into the leg's gates plus the driver side's own capacitance, taken from an AC point at 10 MHz at each level. For the legs that an edge turns off the two agree within 9% (pd1 rising -0.7%, pd5 +8.4%, pd7 -4.7%, pd8 -0.3%, pu1 falling -0.2%, pu3 -0.1%, pu4 -0.7%). For the legs that it turns on they mostly do not: pd1 falling, the checked point with a limit of 20%, misses by -39.0% (0.884 pC from the table against 0.900 pC into the leg's gates and 0.548 pC for the driver side), and pd5 falling misses by -76.8%, pd7 by +19.7%, pd8 by -18.6%, pu1 rising by -32.7%, pu3 by -55.3% and pu4 by -0.9%. The table's charge for pd1 roughly equals the leg side's alone, so the driver side's capacitance from the AC point is one suspect, and a pre-driver whose current depends on how its gate got to a level, which a table over time and forced level cannot hold, is another. The gate nets of pd8 and pu3 also drive other devices (six and three), which forcing the net holds at the forced level. Forcing one kind of leg while the other stays joined changed every figure by less than 3 points against forcing all legs together. Run G6, a study with scripts written for the purpose and not kept in the repository, found the cause for pd1. In DM = 110 the pre-driver of pd1 has a weak pull-up (about 0.012 mA) and a strong boost path, and the boost is released when the gate of pd8 rises past about 2 V, through a long-channel stack gated by pd8's gate net. The same node gates the boost of pd5 and pd8. Forcing the pull-down legs together held pd8 at pd1's level, so above about 1.8 V the table holds only the weak path. With pd1 forced alone and every other leg joined, the table followed the joined run's current within -1.7 to +0.5% from 3.3 to 15.9 ns, and the charge check came to +0.5%, with the driver side's charge taken from slow triangle ramps (0.620 to 0.624 pC from 0 to 2.97 V at 0.033 to 1.1 V/ns). The AC figure of run G4 (0.548 pC) is about 12% low because its AC source excites every pull-down DRIVER port in phase, which leaves out about 0.075 pC of coupling between the pull-down gate buses, and with it the pd1-alone check comes to +5.1%. In the joined run the boost releases at about 18 ns, after pd1 has passed 90% of its swing at 15.8 ns, so the joined falling edge holds no sign of a history effect for pd1 within about 2%. pd5, pd7, pd8 and the pull-up legs were not run alone. The pre-driver tables of run G4 are therefore not held to the pad, and the command exits with an error on the miss. Forcing one leg at a time with the others joined takes 7 legs, 2 edges and 15 levels, about 2.6 CPU hours at tt, or about 80 CPU minutes if the turn-off edges keep the grouped forcing, which already agrees within 9%. Whether pd8 releases pd1's boost inside pd1's swing at the timing loads, which would make the boost enable a state of the model, was not run.

The four forced runs took 2675 s of CPU (673, 593, 506 and 750 s of analysis), about 22 wall minutes on 2 cores, and the joined run 96 s of analysis. This study runs by hand and not in CI.

13.4 Pin capacitance and the C_comp split
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Run G5 (``python3 -m handoffaudit.stage.pincap tests/cases/sky130_fd_io__top_gpiov2_extracted.spice --column typ``) measured the pad's small-signal pin capacitance, Im(Y) / (2 pi f) of the pin admittance, at the 11 bias points of C_comp from 0 V to Vcc in each drive state, with INP_DIS high in every state as the build takes C_comp, so that no bias point lands on a trip point of the input buffer. The least and greatest values over the bias points and their mean over the span (trapezoid, as the build averages C_comp) are given below in pF.

.. list-table::
   :header-rows: 1
   :widths: 14 16 24 24 22

   * - State
     - Frequency
     - Least (at V)
     - Greatest (at V)
     - Mean
   * - off
     - 1 MHz
     - 1.8683 (0.33)
     - 2.0335 (3.30)
     - 1.9465
   * - off
     - 10 MHz
     - 1.8680 (0.33)
     - 2.0334 (3.30)
     - 1.9424
   * - off
     - 0.5 GHz
     - 1.7678 (0.66)
     - 1.9213 (3.30)
     - 1.8299
   * - off
     - 1 GHz
     - 1.7070 (0.66)
     - 1.8294 (3.30)
     - 1.7460
   * - low
     - 10 MHz
     - 1.8092 (0.00)
     - 37.0638 (1.32)
     - 27.8289
   * - low
     - 0.5 GHz
     - 1.7566 (0.00)
     - 1.8878 (3.30)
     - 1.7934
   * - low
     - 1 GHz
     - 1.6757 (1.98)
     - 1.7771 (3.30)
     - 1.7065
   * - high
     - 10 MHz
     - 1.9619 (3.30)
     - 17.1807 (0.00)
     - 14.0772
   * - high
     - 0.5 GHz
     - 1.6744 (0.66)
     - 1.8890 (3.30)
     - 1.7579
   * - high
     - 1 GHz
     - 1.6238 (0.99)
     - 1.8206 (3.30)
     - 1.6882

With the driver on, the pin capacitance at 1 and 10 MHz grows to 285 and 37 pF (low state at 1.32 V), because the slow pre-drivers let the gates follow the pin, while at 0.5 and 1 GHz it stays within 1.62 to 1.92 pF in every state. The off state at 1 MHz is the build's C_comp run again, as a second simulation. Its nine inner points agree with ``build/raw/typ/ccomp.csv`` within 1.4e-6, its points at 0 V and 3.3 V within 0.53% and 0.08% (the build's pin source sits behind 100 uohm), and its mean of 1.9465 pF within 0.03% of the build's 1.9471 pF. The cause of the 0.53% at 0 V was not found.

Each driven finger's gate-to-pin capacitance with the gate at its off level, Cgp = Im(I_gate) / (2 pi f) of the gate source with the AC on the pin at 1 MHz, was taken on a one-finger deck at the same bias points. As a second calculation, the charge that a slow 50 mV pin ramp at 1.65 V pushes onto the gate, over the 50 mV, agreed with the AC figure at that point within 0.05% for every finger type. The gate charge that ngspice's BSIM4 reports as ``qg`` leaves out the overlap charge (0.0006 fF against 1.443 fF for the NMOS finger), so it serves no check here. The means over the bias points are given below in fF per finger.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Finger
     - Least
     - Greatest
     - Mean
     - Legs (fingers)
   * - nfet_g5v0d10v5 5 x 0.6 um, gate at 0 V
     - 1.4246
     - 1.7838
     - 1.4680
     - pd1 38, pd5 8, pd7 4, pd8 2
   * - pfet_g5v0d10v5 5 x 0.6 um, gate at 3.3 V
     - 1.0412
     - 1.1711
     - 1.0533
     - pu1 26, pu3 20
   * - pfet_g5v0d10v5 7 x 0.5 um, gate at 3.3 V
     - 1.4575
     - 1.6161
     - 1.4732
     - pu4 8

Scaled by the finger counts, the driven legs hold 0.1366 pF of gate-to-pin capacitance at the off bias (0.1346 to 0.1523 pF over the bias points). The model's C_comp is the driver-off value less that part, so that the overlap is not counted twice, as the table below gives it in pF. The rows at 0.5 and 1 GHz take the same 1 MHz legs' part and are given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Frequency
     - Driver off (mean)
     - Legs' Cgp
     - Split C_comp
   * - 1 MHz
     - 1.9465
     - 0.1366
     - 1.8099
   * - 10 MHz
     - 1.9424
     - 0.1366
     - 1.8059
   * - 0.5 GHz
     - 1.8299
     - 0.1366
     - 1.6933
   * - 1 GHz
     - 1.7460
     - 0.1366
     - 1.6095

The finger decks leave out the 411.4 ohm in series with pd7 and pu4, which changes nothing at 1 MHz. Design review R30 put the overlap at 0.11 to 0.13 pF with the driver off, and the legs found by the rule carry 0.137 pF. Run G5 took 302 s of CPU, 288 s of it in the pad's run, where 100 of 132 operating points needed gmin stepping and all completed.
