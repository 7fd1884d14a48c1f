Design review table
===================

1. Findings
-----------

The faults below were found in the plan of handoffaudit before it was built. Each row gives the failing case, its severity, the fix taken into the design, and the test or run that covers it in this repository. A row whose cover comes with a later part of the design says so, and that part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A doubled pull-down length in the netlist writer moved the model and its reference together, so no row could fail.
     - high
     - signoff simulates a committed netlist that the build does not write over, held equal to the built one by ``[[rebuilt]]``: first the schematic fixture ``tests/fixtures/sky130_fd_io__top_gpiov2.spice``, and since the move to the extracted pad ``tests/cases/sky130_fd_io__top_gpiov2_extracted.spice``, with the fault in the extraction's post-processing step.
     - The ``pulldown_length`` fault (fails ``spec:vi_error_pct``, run CI4), the two ``[[rebuilt]]`` checks, and ``tests/test_netlist.py``, which compares the schematic fixture with the kit SPICE device by device.
   * - R2
     - A 50 mV sweep step put the interpolated clamp current 9.2% (ss) and 19.3% (ff) off at the knee.
     - high
     - 5 mV sweeps over -1.2 to 0 V and Vcc to Vcc + 1.2 V, and rows chosen so that every interval stays within 1% or 50 uA of the sweep.
     - The ``vi_error_pct`` row at every interval midpoint of every table at all three corners, and the row selection tests in ``tests/test_vi_tables.py``.
   * - R3
     - ``[Pullup]`` rows at 11 V need the pin at -8.0 V at the Min corner, and the same off current landed in both clamp tables above Vcc.
     - high
     - Every corner sweeps the pin from -8.0 to 11 V, and each column is split at its own Vcc.
     - ``tests/test_reference_build.py`` (the four tables sum to the on and off sweeps of each column). The order rule part comes with the QA rules.
   * - R4
     - The kit reference gate fails on the plain netlist, and the plan had quoted the OE_N arc.
     - high
     - The kit study comes before the gate, and the arc is selected by related_pin, timing_type and ``when`` with exactly one match.
     - Not built yet (``design:kit_reference``).
   * - R5
     - The Max-corner DC sweeps needed gmin stepping at every point.
     - high
     - The cause is the kit's ngspice setting ``ngbehavior=hsa``, under which ngspice solves every DC point from a cold start. The V-I currents come from slow pin ramps, which solve one operating point a segment (method section 3).
     - The gmin-stepping count and analysis time of every run in ``build/raw/COLUMN/timing.csv``, summarised in ``doc/results.rst``.
   * - R6
     - Rerunning the transistor references for every fault doubled the CI time, and a pool per fault could start 40 ngspice runs.
     - medium
     - Reference runs are cached by the hash of deck, model header and netlist, the ``pulldown_length`` build characterises Typ alone, and the pool is capped by cores and by free memory at 1 GB a run.
     - ``tests/test_runner.py`` (the key changes with each input, the cache is used, the pool cap), and the fault stage in CI's log.
   * - R7
     - The open-drain mode gives a singular Ku and Kd solve and a zero ``[Pullup]``.
     - medium
     - Fixtures, tables and the solve follow Model_type.
     - Not built yet (ring 2, ``design:open_drain``).
   * - R8
     - A misspelled ``[Pulldwon]`` was kept as text and the model loaded without a pull-down.
     - medium
     - The reader rejects keywords outside its table and models that lack a required table, and the reference keywords set Vcc.
     - ``tests/test_ibis_keywords.py`` (every keyword against its first version), ``tests/test_ibis_reader_errors.py`` (garbled cases with their line numbers, the reference keywords) and ``tests/test_ibis_mutation.py`` (2000 mutations with a fixed seed end in a model or an ``IbisSyntaxError``). ``tests/test_keyword_versions.py`` holds the first versions read in the IBIS Open Forum's BIRDs and keyword trees. ``tests/test_model_type_versions.py`` does the same for Model_type values. Two keywords and two Model_type values are not checked (``design:keyword_versions``, ``design:model_type_versions``), and ``[C Comp Corner]`` is not known (``design:c_comp_corner``).

2. Second review
----------------

Four further cases were raised against the plan. Cases 3 and 4 were checked with runs of the built parts, and cases 1 and 2 concern parts that are not built yet. The outcome of each is given below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Outcome
     - Where it stands
   * - 1
     - A kit gate widened to 50% would pass a pad model whose edges are about twice too fast.
     - The gate is fixed at 25% (plain netlist) or 10% (extracted) and is never widened. An arc or corner that misses is left out of the model and listed with its error.
     - Not built yet. The rule stands in the ``design:kit_reference`` row.
   * - 2
     - The audit compared absolute 50% times, so a file with a trimmed common lead-in would be flagged.
     - One common time offset per column, shared by its rising and falling waveforms, is removed before the comparison and reported as a note. Design review R12 later split it per column and edge group.
     - Built. ``tests/test_audit.py`` (falling tables 1 ns later give no finding, one shifted rising table names ``[Rising Waveform]``).
   * - 3
     - The corner-order rule would expect the Min clamp to be the weak one, while a junction clamp at 100 C conducts more than at -40 C.
     - On this pad the GND clamp is set by the drivers' channels, and the reference build gives the Min column the smaller current (section 3 of ``doc/results.rst``). A diode-clamped handed-over file can still show the case, so column order is judged on ``[Pulldown]`` and ``[Pullup]`` alone and clamp columns only against the reference file.
     - Built. ``tests/test_rules.py`` (the clamp columns are judged against the reference file's own order).
   * - 4
     - The fixture was a copy of the writer's output, so a fault of the first writer would pass every SPICE gate.
     - A test reads the kit SPICE and the fixture with its own reader, flattens both to devices with nets and parameters, and allows only the named ESD substitution.
     - Fixed, in ``tests/test_netlist.py``.

3. Findings of the build
------------------------

The faults below were found while the design was built, and each was fixed as the table states.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - B1
     - Every ngspice process spends about 50 s reading the kit models and expanding the pad's 1258 devices. Eight processes a corner, as planned, spent more time loading than solving.
     - The analyses of a corner share three runs: the DC and AC run, the rising edges and the falling edges. The ``vi`` bench makes one run a corner.
     - The run times in section 6 of ``doc/results.rst`` and CI's duration.
   * - B2
     - The pad's drive keeps growing for about 150 ns after an OUT edge, so a 12 ns window never met the settling rule.
     - The V-t runs cover 600 ns with a free step, and a run that does not settle is an error. The planted pulldown_length fault, whose weaker pull-down settles later, did not settle within 300 ns.
     - ``tests/test_vt_tables.py`` (the settling rule) and the end-point check of ``make``.
   * - B3
     - The ``vi`` bench keyed its cache by a deck that named the signoff run's folder, so every planted fault ran the reference again at all three corners.
     - The key replaces those paths by fixed names and hashes the header and netlist text instead.
     - ``tests/test_runner.py`` (the key ignores the copy's path and follows the netlist's text).
   * - B4
     - Magic's own flatten of the pad kept the labels of the bus overlay's subcells and attached a VDDIO label to the substrate, which shorted VDDIO to VSSD in the extracted netlist. With ``extract no all`` and only capacitance, coupling and adjust turned on, Magic wrote capacitances about 100 times too large (176 pF of wiring on PAD), while its default options give 0.58 pF.
     - KLayout writes a flat copy that keeps only the top cell's labels, and Magic extracts it with its default options.
     - The LVS of ``python -m handoffaudit netlist --extracted`` (each port matched by name) and the low-voltage pin capacitances of ``doc/results.rst`` section 7, which agree with the kit Liberty within 14%.
   * - B5
     - Magic writes its coupling capacitors in the order of its hash tables, so two extractions of one layout differed in 18,000 lines and the ``[[rebuilt]]`` check of the extracted netlist failed on a clean clone.
     - Capacitors that Magic writes as 0 are dropped and the rest are sorted by their nets.
     - ``tests/test_extract.py`` (the kept Magic output rebuilds the committed netlist line for line) and the ``[[rebuilt]]`` entry.
   * - B6
     - The corner-order rule flagged the reference's own ``[Pullup]`` at table voltages of -1.25 to -0.78 V (pin above Vcc), where each column's on-state current less its off-state current has a hump at that column's own clamp knee, so Min was stronger than Typ and Max by up to 30%.
     - The weak-to-strong order of ``[Pulldown]`` and ``[Pullup]`` is judged between the rails of every column (table axis 0 V to the least Vcc), where the tables describe the drivers. Beyond the rails the tables mix the drivers' reverse conduction with the clamps, whose corner order follows the junctions.
     - ``tests/test_rules.py`` (the reference gives no error, a reversal just inside the rails is found and one outside is not).

4. Review of the move to the extracted pad
------------------------------------------

The faults below were raised against the plan when the reference was to move to a netlist extracted from the kit's layout. Each row gives the failing case, the fix taken into the design, and the test or run that covers it, or the reason why nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The later steps would take CI past 60 minutes on 2 cores.
     - high
     - Magic's output is kept, the extracted netlist merges parallel fingers so that ngspice expands half as many devices, and each step measures CI on 2 cores.
     - The 2-core CI figure in ``doc/results.rst`` section 10, with the projection for the timing bench beside it.
   * - R10
     - A missed accuracy row could stand on the pending list, so that signoff ends OPEN and CI passes, and the missed column would still be written.
     - high
     - ``.ci/run`` fails when ``signoff/pending`` holds a row keyed on an accuracy row. A missed Min or Max column is written as NA and a Typ miss leaves the ``[Model]`` out. Each miss stands in ``signoff/misses.toml`` and as a ``design:miss_ROW_COLUMN`` row, and the two lists are compared.
     - ``tests/test_pending.py`` (planted rows in copies, exact and wildcard keys), ``tests/test_misses.py`` (one test per path, each read back), and the check's line in ``.ci/run``.
   * - R11
     - Nothing independent of the extraction checked what it adds, and the port order could break without an LVS error.
     - high
     - LVS against the plain netlist, the PAD junction area against the kit LEF and the port order against the plain netlist. The pin capacitance check against the kit Liberty was replaced by the checks of R15. signoff's own extraction stops ngspice at the ESD device and stands as a ``tool:`` row.
     - ``tests/test_extract.py`` (a changed width, exchanged nets and a dropped device fail LVS, junctions scaled by 2 fail the area check, exchanged ports fail the order check).
   * - R12
     - One time offset per column gave false delay findings when the falling waveforms share another time reference.
     - medium
     - One offset per column and edge group, reported as a note.
     - ``tests/test_audit.py`` (falling tables 1 ns later give no finding, one shifted rising table names ``[Rising Waveform]``).
   * - R13
     - The monotonic rule judged ``[Pullup]`` on its Vcc-relative axis, with the wrong sense.
     - medium
     - Every table is judged after conversion to pin voltage. Reversals beyond the rails, which the clamp subtraction can leave, are reported as notes with their voltage and size (architecture section 7).
     - ``tests/test_rules.py`` (a table written against pin voltage gives notes, reversals just inside and just outside each rail, and no reversal between the rails on the reference build).

5. Review of the reference after the first measurements
-------------------------------------------------------

The faults below were raised against the plan once the solver, the extraction and the timing bench had been measured. Each row gives the failing case, the fix taken into the design, and the test or run that covers it, or the reason why nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The table model missed the 5% timing rows at Typ, and the path for a Typ miss would have left the file with no model for the vi row to judge.
     - high
     - Parts left out are declared in ``signoff/misses.toml``, never decided by the build. A row lands with a model that meets it at Typ, and until then its pending row says that the gate is not built and gives the measured error.
     - ``tests/test_misses.py`` (one test per path: Min miss, Max miss, Typ miss). The timing rows are not installed, and ``design:timing_bench`` states why with the table model's errors on the extracted pad (run T4).
   * - R15
     - The pin capacitance check judged the extraction by the kit's PAD figure, whose method the kit does not give, and passed a copy with the PAD wiring removed.
     - high
     - The kit's PAD figure is reported as a disagreement. PAD wiring is held to a layout calculation within 1.35 times, the PAD junctions to a hand calculation within 10%, and OUT and OE_N to the kit Liberty within 1.35 times.
     - ``tests/test_wiring.py`` (PAD wiring removed and doubled fail), ``tests/test_junction.py`` and ``tests/test_netcheck.py`` (junction parameters doubled fail, limits on both sides), ``tests/test_extract.py`` (junctions scaled by 2 fail the area check, a dropped device on PAD fails LVS), and runs W1 and N1 of ``doc/results.rst`` section 7 on the clean netlist.
   * - R16
     - Two fixed waveforms cannot follow the pad's slew control, so the table model misses the timing rows on every corner.
     - high
     - The timing rows judge a gate-node model of the output stage, written as an ``[External Model]``, after a study at tt.
     - Not built yet (``design:gate_node_model``, ``design:timing_bench``).
   * - R17
     - ``rise_fall_exchanged`` could not fail a row that reads no waveform table.
     - high
     - The row ``fixture_replay_error_pct`` plays the table model into its own build fixtures, and the fault is aimed at it.
     - Not built yet (``design:fixture_replay``, ``design:fault_rise_fall``). The audit names the fault (``tests/test_audit.py``).
   * - R18
     - The junction check would have compared a figure holding overlap capacitance with junctions alone.
     - high
     - The junction part is C_comp less that of a copy with the PAD junction geometry set to zero, against area and sidewall terms by hand.
     - ``tests/test_junction.py`` (the formula against one device by hand) and ``tests/test_netcheck.py`` (the kit's junction parameters doubled in a copied header fail at tt). A copy with the geometry doubled moves the hand figure with it, and the junction area check catches it instead.
   * - R19
     - A substrate-only calculation of the PAD wiring ignored shielding.
     - high
     - Overlap to the nearest other net per layer pair, the rest to substrate, and the perimeter. The three terms gave 1.451 times the extracted figure, so the calculation also takes the kit's sidewall and fringe rules, each held to a Magic run (``doc/results.rst`` section 7).
     - ``tests/test_wiring.py`` (hand-worked overlap, shielding, sidewall and fringe cases, each reach just inside and outside its limit, PAD wiring removed and doubled).
   * - R20
     - LVS after the substitution failed the clean build on the ESD width and would stop the ``pulldown_length`` build.
     - medium
     - LVS runs before the edits that the fault patches. Before the substitution itself, netgen reports property errors on the drawn ESD device that it does not name, so LVS judges the substituted netlist with exactly the two ESD widths allowed (``design:lvs_order``).
     - ``tests/test_extract.py`` (clean LVS, a changed width, exchanged nets and a dropped device), and the ``pulldown_length`` fault entry, which reaches ``vi_error_pct``.
   * - R21
     - The 2-core budget had no row for the gate-node characterisation.
     - medium
     - The study sizes the grid and the sharing of processes before the model is built at three corners.
     - Not built yet (``design:gate_node_model``). The 2-core CI figure of this step is in ``doc/results.rst`` section 10.
   * - R22
     - A tie rule as broad as a net with only MOS channels for DC paths would pull the nodes that gshunt moved, a thousand times harder.
     - high
     - A tie is kept only if, at three corners and in every pad state, no node other than a tied net moves by more than 1 mV against the untied operating point solved by Sparse 1.3. No tie rule passed, so the typ transient decks use Sparse 1.3 and the netlist carries no tie.
     - Run P1 of ``doc/results.rst`` section 6 (a broad rule moved a node by 273 mV at tt, and the narrowest rule moved one by 2.1 mV at tt with a 1e9 ohm tie and by 5.3 mV at ff with 1e10 ohm). ``tests/test_convergence.py`` holds the solver of each column's transient decks, and ``tests/test_runner.py`` refuses a run whose log shows the transient-op fallback or a failed source stepping.
   * - R23
     - The budget row for the convergence fix fitted neither remedy.
     - medium
     - The budget carries the measured cost of each, and Sparse 1.3 is confined to the typ transient decks.
     - Run B4 of ``doc/results.rst`` section 6 (analysis time of the typ V-t runs under Sparse against the fallback of run B3R) and the 2-core CI figure of section 10.
   * - R24
     - An older paragraph of the plan allowed a shunt on every node below 1 nA at 11 V.
     - medium
     - No deck uses a shunt option, and any other convergence aid is held to the operating-point comparison of R22.
     - ``tests/test_convergence.py`` (no ``gshunt`` or ``rshunt`` option in any deck that the project renders) and run P1.
   * - R25
     - No step of the order of work built the row that ``rise_fall_exchanged`` is aimed at, so the fault would fail signoff's faults check or stay without an entry.
     - medium
     - The row ``fixture_replay_error_pct`` and the fault's entry land with the rule that keeps the waveform tables true to their runs.
     - The ``rise_fall_exchanged`` ``[[fault]]`` entry of ``signoff/gpio.toml`` on ``spec:fixture_replay_error_pct``, and ``tests/test_bench_fixture.py``.
   * - R26
     - The row rule judged the table's crossings at levels taken from where the column is cut, which moves the 80% level by up to 0.67% of the 20 to 80% time.
     - low
     - Each table's 20, 50 and 80% crossings are taken at the levels of its raw run's own first and last values.
     - ``tests/test_vt_tables.py`` (a shift just inside and just past the bound in both senses, a run that creeps after the cut, a table with no crossing), and ``tests/test_reference_build.py``, which holds every table of the reference build to its raw run.
   * - R27
     - A rule of drain or source on PAD dropped a driven leg behind poly and took in the tied ESD devices, which have no pre-driver.
     - high
     - A leg is every MOS whose drain or source reaches PAD through metal or poly after the metal-joined nets are merged, grouped by gate net, with its series poly. A group whose gate reaches a rail is static, and so is a group whose gate the drive mode holds (it moves by less than half of VDDIO between driver low and high).
     - ``tests/test_legs.py`` (a leg behind poly with its resistance by hand, a tied gate, a metal-joined net, refused netlists, and the legs of the committed netlist), ``tests/test_stage_operating.py`` (the held-gate limit just inside and past in both senses), run G1 of ``doc/results.rst`` section 13.1, and the final-state check of section 13.2.
   * - R28
     - One 2-D grid per leg on the full pad did not fit the 2-core budget.
     - high
     - One table per distinct finger (model, w, l) on a one-finger deck, with the gate-off sweep subtracted, scaled by each leg's finger count and held to one gate-forced sweep of the full pad.
     - ``tests/test_stage_fingers.py`` (the scaling against a two-finger deck), ``tests/test_table_2d.py``, and ``doc/results.rst`` section 13.2 (grid, interpolation error, CPU time and the gate-forced comparison per leg).
   * - R29
     - The two fixtures could not give the pre-driver's resistance, which a least-squares fit returned negative.
     - high
     - Each pre-driver's output current is measured against forced gate voltage over each OUT edge on the netlist with the leg's gate cut, and the fixtures and timing loads are checks only.
     - ``handoffaudit.stage.cut`` (``tests/test_stage_cut.py`` and run G2), ``tests/test_stage_predriver.py``, and ``doc/results.rst`` section 13.3. The playback at the four timing loads comes with the model.
   * - R30
     - C_comp already holds the legs' gate-to-pin overlap, which an explicit gate-to-pin charge would count again.
     - medium
     - The model's C_comp is the driver-off value less the driven legs' gate-to-pin part at the off bias, and its small-signal pin capacitance is held to the pad's in the off, low and high states at 10 MHz, 0.5 GHz and 1 GHz.
     - ``tests/test_stage_pincap.py`` and ``doc/results.rst`` section 13.4 (the pad's figures and the split). The model's own figures come with the model.
   * - R31
     - A SPICE fallback deck would claim Berkeley SPICE 3f5 while using ngspice's extensions.
     - medium
     - The model is an ``[External Model]`` only in Verilog-A compiled by OpenVAF, and an ngspice deck stays the project's own playback model.
     - Not built yet (``design:gate_node_model``): the model and its compile in CI come with the gate-node model step.
   * - R32
     - The runs left the kit's ngspice setting out, and ``[Pullup]`` missed the V-I row far below ground by 22% at min and max (run H1).
     - high
     - Every run uses ``ngbehavior=hsa``.
     - The ``vi`` bench's reference runs under the setting (``tests/test_bench_vi.py``).
