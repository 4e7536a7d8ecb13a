Design review
=============

The plan was reviewed before any design work, and a second set of cases was found later by reading the plan and the specification. Each row below gives the failing case, its severity, what the project does about it, and the test or run that covers it. A row whose part is not built yet names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The CI sample was the whole build, about 142 core-minutes, because ss points cost about three times tt points.
     - high
     - A ``ci`` scope in ``flow.toml`` (clkbuf_8 and a221oi_2 at the two kit corners for now), windows sized from the neighbouring point, blocks of at most three side states so that two workers stay busy.
     - ``make bench`` on ``OXDROOP_JOBS=2``, recorded in ``doc/results.md`` with its run.
   * - 2
     - Flop constraints by bisection need about 3,400 runs a corner.
     - high
     - Not built yet. The Brent search with at most 10 evaluations stays the plan.
     - ``oxdroop:arc:constraints``
   * - 3
     - Refinement of every midpoint in every side state costs 4,872 runs a pass.
     - high
     - The midpoints run only in the side states that were slowest at either neighbouring point, and only on the grids that changed after the first check. The full scope's refinement took 46,874 transients over four checks (run R), and a later full run checks the committed grids once (23,976 transients in run W).
     - ``tests/test_refine.py``, runs R and W in ``doc/results.md``
   * - 4
     - Counting 101 levels rejects every point, because a falling edge never reaches 0% and Miller feedthrough crosses 100% twice.
     - high
     - Levels 1% to 99% of the run's supply, counted from the last sample in the start band before the output passes 5%. An overshoot beyond the start rail and a coupling dip that returns to the band before the edge are allowed (clkbuf_8's X dips 1.4% as A starts to fall at tt). A reversal after that is a glitch and its amplitude is reported.
     - ``tests/test_reduce.py``: Miller bump and asymptotic tail pass, a 60% to 40% glitch and a tail stuck at 98% fail, a 4.9% dip passes and a 5.1% one fails.
   * - 5
     - ebufn_4's TE_B arcs cannot be measured with a floating Z.
     - high
     - Not built yet. The disable bench follows the second review's case 6 below.
     - ``oxdroop:arc:three_state``
   * - 6
     - After ``alterparam`` and ``reset`` a parse error can leave the previous plot in place.
     - high
     - The session fails on any error or warning line since the last command (two kit model notices are passed by exact pattern), on any other stderr line, on a plot name seen before, and on a supply read back more than 0.1 mV from the one asked for.
     - ``tests/test_session.py``: misspelled parameter, invalid expression, plot name repeated, supply 0.2 mV away fails and 0.05 mV passes.
   * - 7
     - The cache key missed changed model includes and a changed reducer.
     - medium
     - The key covers the rendered deck and parameters, the netlist content, the corner, the ngspice version, every model file the section includes, the init commands, the options and the bench, deck and reduction sources. The inputs are stored and compared on read.
     - ``tests/test_cache.py``: one changed byte in a copied include and in a copied reducer each miss.
   * - 8
     - Ramp-dominated sweep points push a class derate to 1.35 per 10 mV.
     - high
     - A sweep point is used only where the slowest delay exceeds the input's time from its threshold to the end of its ramp at every step. The others are written to ``sweep/derates.csv`` as ramp-dominated with both figures (60 of 216 points in the ci run).
     - ``tests/test_sweep.py`` (a ramp-dominated point is excluded and says why); the ci run's ``sweep/derates.csv``.
   * - 9
     - A straight line in the log misses the ratio at 25 mV by 0.006 at ss.
     - medium
     - The log of the delay ratio is fitted as ``a*x + b*x*x`` through the origin over the six steps, the residual must stay under 0.001 at every step, and the fit must match direct runs at 25 and 45 mV within 0.005. Every used point of the ci run passed.
     - ``tests/test_sweep.py``: a hand-computed quadratic, a residual just past and just under 0.001, a direct run just past 0.005.
   * - 10
     - Playback below about 4 fF needs a negative capacitor.
     - high
     - Not built yet.
     - ``oxdroop:stage:playback``
   * - 11
     - A non-unate arc written as one table overstates delays by 1.15 to 2.8 times.
     - medium
     - Side states are grouped by sense and each group becomes its own timing group, as the kit writes them.
     - The full run: mux2i_1's S to Y and fa_1's arcs to SUM are written as split groups, and signoff's ``liberty`` senses and ``arcs`` pass on them in the unreleased libraries (``doc/results.md``).
   * - 12
     - ebufn_4's load index includes Z's own pin capacitance.
     - medium
     - The three-state load index (the review of the three-state load index below) writes the index as OpenSTA looks it up, and the kit-disagreement findings pair a three-state output's points with the kit's at equal external load, each side's index less its own Z capacitance.
     - ``tests/test_findings.py`` (a three-state output paired at equal external load, and refused when paired by index)
   * - 13
     - Minimum pulse width at large slews is the ramp length.
     - medium
     - Not built yet.
     - ``oxdroop:arc:constraints``
   * - 14
     - The slew sensitivity compared 5 ns at ss with 1.5 ns at tt.
     - medium
     - Not built yet.
     - ``oxdroop:stage:sensitivity``

Second review
-------------

The cases were found by reading the plan and the specification. Where a part is built, the shortest run that shows the case was made.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The drift of the shipped tables under supply sag is never reported, because kit disagreement compares only at a matching corner.
     - high
     - The sweep writes ``sweep/drift.csv``: at every step of each family, the extracted delay and transition at the sweep points against the shipped table of the family base, per arc, point and step. The findings stage reads it back, checks each kit value against the kit's table, and writes the points past the bound worst first to ``findings/drift.csv``.
     - ``tests/test_sweep.py`` (worst first in either order); ``tests/test_findings.py`` (drift against the shipped table, garbled and missing rows)
   * - 2
     - Cells that miss the kit median are left out of the Liberty that findings read, so the worst cells drop out of the findings.
     - high
     - Characterise writes every measured cell to ``build/SCOPE/unreleased/CORNER/``, signoff's reference check reads that library, and the released library is filtered from it. The findings stage reads the unreleased library.
     - ``make check`` writes both libraries and the findings of the ci scope, a221oi_2 and sdfrtp_1 among them while both are left out
   * - 3
     - Ten of the twelve dropped supplies get no Liberty file, so a 30 mV sag at tt cannot be timed.
     - high
     - Each of the twelve steps gets a full library, measured for every cell whose family base met its kit median. Run W, the first full run with them, took 7,843 s on five workers (10.9 worker-hours) and 82,346 transients: 23,976 to check the refined grids, 17,700 at the kit corners, 29,816 at the six tt steps for five cells, most of the time in the flops' constraint searches, and 10,854 in the sweep. No cell is measured at an ss step, because every cell misses its kit median at ss_n40C_1v28. The plan's budget of about 8 hours of one core for a full run is exceeded by that figure.
     - run W in ``doc/results.md``
   * - 4
     - Leaving inv_1 out makes Yosys mapping and the timed-path gate impossible.
     - high
     - Not built yet. Proof is to map and time against the unreleased library, keeping the 10% path gate and the filtered release.
     - ``oxdroop:stage:proof``
   * - 5
     - The plan allowed a bound up to twice the stated one for a class of arcs.
     - high
     - No bound is widened. ``flow.toml`` holds 5% or 2 ps, the signoff configuration has no ``wider`` key, and a cell that misses is left out and listed with its measured error.
     - ``tests/test_characterise.py`` (bound just past 2 ps fails), the release gate
   * - 6
     - The disable bench held Z at its driven rail, where the enabled driver carries no current.
     - high
     - Not built yet. Z is to be held at the rail opposite to its driven value and the fall of the source current to 10% timed.
     - ``oxdroop:arc:three_state``

Review of the method as built
-----------------------------

A reviewer who had only the requirements, the plan and ``doc/method.md`` worked five given cases and others of its own against the method as built, with small runs of the bench on real cells and synthetic waveforms. Each row is a fault it showed. Cases it believed but could not show are not listed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - clkbuf_8 is released at tt with 98 ECSM groups that were never played back, and no path of it was timed.
     - high
     - No fix in this release. Playback and proof are stages of later work, and their pending rows say that the released ECSM groups are checked by the read-back check and by one second simulation only.
     - ``oxdroop:stage:playback``, ``oxdroop:stage:proof``; ``tests/test_second_simulation.py``
   * - 2
     - A derate miss could be waived by a pending row, and the sweep ran after the release, so a released cell kept its place after a miss.
     - high
     - The sweep runs before the release, every derate miss of a cell is a release reason, and no row waives it.
     - ``oxdroop.release.release``; the ci run (no miss)
   * - 3
     - A corner row covered any left-out cell at that corner, and no row was checked for its figure.
     - medium
     - ``oxdroop gate`` wants a row that names each left-out cell with its median to two decimals, or says "not measured".
     - ``tests/test_gate.py`` (a row without the cell, with another figure, and without "not measured" each fail)
   * - 4
     - When no cell passed at a corner, the library of an earlier run stayed in ``build/SCOPE/lib/CORNER``.
     - medium
     - Every corner folder of both libraries is removed before it is written.
     - ``oxdroop.release``
   * - 5
     - xor2_1's feed-through bump at the fastest slew (6.5% rise, 9.1% fall) is rejected, while the same effect at 0.023 ns (3.1%) is accepted.
     - medium
     - No fix. The 5% limit is the first ECSM fraction. Above it the 5% crossing is not one time, so no ECSM waveform can be written for that point, and xor2_1 stays out with its glitch listed.
     - ``oxdroop_hd-full:liberty:...xor2_1/...`` rows
   * - 6
     - Before 5%, a 0.2% reversal that does not return to the start band is a glitch, while a 4.9% dip that returns to it is accepted.
     - medium
     - Still open. The plan's rule counts every reversal that crosses a level. A rule by amplitude needs a stated bound of its own.
     - ``tests/test_reduce.py`` (listed miss), ``oxdroop:miss:small_reversal_before_edge``
   * - 7
     - A droop after the far rail was reported with its amplitude cut at 99% (0.009 V for 0.027 V).
     - low
     - The amplitude is measured on the waveform. The droop itself stays a glitch by the plan's rule, because it crosses the 99% level again.
     - ``tests/test_reduce.py`` (droop of 1.5% reports 0.027 V)
   * - 8
     - The step bound ``max(ramp, transition)/25`` gives 333 ps against inv_1's 531 ps edge at ss (5 ns, 0.5 fF), so its fall_transition is 1.34 ps from the converged value.
     - medium
     - Still open. The convergence sample catches it, and inv_1 and nor2_1 at ss stand in the pending list with their misses.
     - ``oxdroop:convergence:inv_1/ss_n40C_1v28``, ``oxdroop:convergence:nor2_1/ss_n40C_1v28``
   * - 9
     - A ``.spiceinit`` in a run folder changes options that the cache key does not hold.
     - low
     - A worker refuses to start with a ``.spiceinit`` in its folder. The key keeps the version line that ngspice prints, because the machine has one build of ngspice 45.
     - ``oxdroop.bench.runner``
   * - 10
     - ``runner.py`` was keyed, so a change in the derivation of delay and slew missed every cached run.
     - low
     - The reduction of a run moved to ``reduce.py``. The key holds the session, the reduction, the circuit and the decks, and not the runner.
     - ``tests/test_runner.py``
   * - 11
     - The per-cell median comes from a file rounded to six digits, so a cell just under 10% could be released and then miss signoff's check. The reference check does not apply at dropped corners, where ``kit_medians`` would fail.
     - low
     - A cell is released only below the bound less the 0.01 points within which our median must agree with signoff's. At the dropped corners the kit medians stage is not run and no median is judged, and a step takes its cell from the base's median.
     - ``tests/test_gate.py`` (a base just past and just inside its kit median)

Review of the first library in use
----------------------------------

The first library was probed as a user would run it, and the tool was read whole. Each numbered fault below got a test that fails on the code before its repair. The changes to the edge rule and to the gate were then given to a reviewer who had only the requirements, the plan and the proposed change. It ran xor2_1's whole grid at both corners (392 runs a corner) and the gate on planted files. Its findings follow the numbered faults as R1 to R10.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ``oxdroop gate`` passed a hand-written ``release.json`` that claimed inv_1 released at ff_100C_1v95, and also ``[]`` and ``{}``.
     - high
     - The gate wants exactly one verdict for every cell and corner of the scope and no other, judges each again from the stored figures, and checks that the released library holds exactly the released cells and the unreleased library exactly the measured ones.
     - ``tests/test_gate.py`` (a verdict outside the scope, a missing and a doubled verdict, a flipped verdict in both senses, garbled and empty files, a library with a cell too many or too few)
   * - 2
     - A failed ``libs`` run left the earlier ``release.json`` and libraries, and ``gate`` passed on them. A planted ``lib/ss_n40C_1v28`` survived a one-corner run.
     - high
     - ``libs`` removes ``build/SCOPE/`` and signoff's unreleased run folder before its first stage, and writes ``release.json`` last. The gate fails on a corner folder outside the scope.
     - ``tests/test_cli.py`` (a run that fails at extraction leaves an empty folder, and the gate then fails); ``tests/test_gate.py`` (a corner folder outside the scope)
   * - 3
     - Pending rows were matched by substring, so a left-out clkbuf_8 at ss was taken as listed by the ss row's "not measured" for xor2_1, or by another cell's figure.
     - high
     - A row is read in clauses split at semicolons. The clause must name the cell as a whole word and no other cell, and quote each of its failing figures as the gate prints them. A corner row lists a cell only where no cell passed at that corner.
     - ``tests/test_gate.py`` (another cell's "not measured", swapped figures, a corner row at a corner with a library, a row of another scope)
   * - 4
     - ``libs`` exited 0 when every point of a cell failed (a model renamed in its netlist), and the deck was loaded again for every point, about 14 s each.
     - high
     - The first failed load stops its block, and every later point carries the ngspice line. ``libs`` prints the failures by cell, corner, arc and point, writes them to ``validate/errors.csv``, and exits with status 1 when a cell has no table.
     - ``tests/test_runner.py`` (one load for a block with a renamed model); ``tests/test_cli.py`` (failures printed, status 1)
   * - 5
     - SIGTERM to ``libs`` left a worker simulating for minutes.
     - medium
     - While the pool runs, SIGTERM ends the run, the workers are terminated, and each worker asks Linux for SIGTERM when its parent dies.
     - ``tests/test_runner.py`` (SIGTERM, SIGKILL of the parent and a failing block each leave no worker)
   * - 6
     - A cached value with 20 ps added to one crossing was used and released. ``{}`` gave a bare error, and a refused entry blocked every later run.
     - high
     - Each entry stores the SHA-256 of its value. An entry that is cut, malformed or whose digest differs is moved aside with one error that names the file, that point fails, and the next run simulates it again.
     - ``tests/test_cache.py`` (edited crossing, truncated file, ``{}``, ``[]``, the old layout, one digit of the digest changed)
   * - 7
     - ``oxdroop.study`` crashed after its runs, because the reference runner returned nothing.
     - medium
     - The reference runner returns signoff's run folder, and the study removes its own folder before it starts.
     - ``tests/test_study.py`` (the study end to end on clkbuf_8 at tt_025C_1v80 with the kit's schematic netlist)
   * - 8
     - Thresholds were rounded to whole percents, so 50.5% was measured at 50%.
     - low
     - The crossing is interpolated at the exact fraction of the run's own supply.
     - ``tests/test_runner.py`` (50.5% against a hand value, thresholds outside 1% to 99% fail)
   * - 9
     - The fit and the drift rows took a step of 10 mV whatever ``step_mv`` said.
     - medium
     - Steps are keyed by their drop in mV and fitted at x = drop / 10 mV, so the derate stays per 10 mV at any step. A direct drop that is also a step of the fit is refused.
     - ``tests/test_sweep.py`` (5 mV and 10 mV steps); ``tests/test_config.py``
   * - 10
     - ``supply_tolerance_mv`` and ``[sweep] families`` were read by nothing.
     - low
     - The session takes the supply tolerance from the block and has no default. The sweep runs the scope's corners listed as families. The unread ``[seeds] playback`` is removed until playback is built.
     - ``tests/test_config.py`` (every key of ``flow.toml`` is named in the package); ``tests/test_session.py``
   * - 11
     - The window retry was chosen by the error's text, and a zero kit transition at the neighbouring point ended the whole pool.
     - medium
     - The reduction raises ``ShortWindow`` for a window that proves short, and only that is retried. A neighbour whose kit transition is not positive fails that point with its name.
     - ``tests/test_runner.py``
   * - 12
     - xor2_1 was not measured, because its feed-through bump at the fastest slews passed 5% before the output returned to its start band.
     - high
     - The edge begins at the output's last departure from its start band before it passes 99%. A precursor that stays below the lower slew threshold is allowed, and its peak is kept with the run and given in the datasheet. A reversal inside the edge stays a glitch.
     - ``tests/test_reduce.py`` (xor2_1-like bump and dip, a precursor just under and just past 20%, a pulse to the far rail); the full run (xor2_1 at both corners)
   * - 13
     - Found while reading the full run's ``drift.csv``: a sweep point did not carry its sense, so each sense of a split arc was compared with both kit timing groups of its pin (xor2_1's B to X cell_fall with A low at ss, 861 ps against the other sense's 83 ps, 937%), and ``derates.csv`` held two rows that differed only by a sense it did not print.
     - medium
     - Sweep points carry their sense, the drift compares each with the kit's group of the same sense, and the sweep files have a sense column.
     - ``tests/test_sweep.py`` (a split arc against two kit groups, in both orders)
   * - R1
     - Derate misses were read from the status word of ``derates.csv``, so a row marked "used" with a residual of 0.00311 released the cell.
     - high
     - ``derates.csv`` keeps each supply's delay at full precision and the ramp tail. The gate fits every point again with the sweep's own judge, and a point whose runs failed is a miss.
     - ``tests/test_gate.py`` (a residual just under and just over the limit behind the word "used", a failed run, a ramp-dominated point)
   * - R2
     - One clause naming two cells listed either of them, so swapped figures passed.
     - high
     - A clause counts only when it names exactly the cell (a cell row may also quote its figures in clauses that name no cell).
     - ``tests/test_gate.py`` (two cells in one clause, a cell row that names another cell)
   * - R3
     - The gate read the stored error and bound, so a widened bound of 5 ps released a 4.04 ps miss.
     - medium
     - The gate computes the error from the table value and the simulated value, and the bound from ``flow.toml``, for held-out and convergence rows alike.
     - ``tests/test_gate.py`` (a row with a widened bound)
   * - R4
     - A file with one held-out row per cell released every cell, and the reference entries were not counted.
     - medium
     - Each measured cell must have six held-out points with four tables per arc, four convergence points per arc, four reference entries per arc and grid point, and two derate rows per sweep point.
     - ``tests/test_gate.py`` (a held-out row, a convergence point, a reference entry and a sweep row removed)
   * - R5
     - Datasheets were written for released cells only, so xor2_1's precursor would appear nowhere.
     - medium
     - A datasheet is written beside the unreleased library for every measured cell, with its verdict.
     - ``tests/test_release.py`` (datasheet with a precursor and a left-out verdict)
   * - R6
     - The precursor limit judged a run before it was cached, but was not keyed.
     - low
     - The precursor limit and the supply tolerance are keyed.
     - ``tests/test_runner.py`` (both reach the key)
   * - R7
     - The rule jumps at the band edge: a bump back to 0.99% is a precursor, back to 1.01% a glitch. xor2_1's bumps come back at least 0.12% of the swing inside the band, with at least 35 samples there.
     - low
     - No fix. The issue sets the rule at the start band, and the datasheet gives the precursors that are taken.
     - ``tests/test_reduce.py`` (0.99% and 1.01%)
   * - R8
     - For a falling edge the precursor limit should come from the upper slew threshold.
     - low
     - The limit is the smaller of the lower threshold and one less the upper, the same 20% in every hd header.
     - ``oxdroop.planning.point_request``
   * - R9
     - The plan's section on measurements still says that the output leaves its start band once.
     - low
     - No fix in the plan, which the project does not edit. ``doc/method.md`` gives the rule as built.
     - ``doc/method.md``
   * - R10
     - A correct cell row failed when its figures stood in different clauses.
     - low
     - Fixed with R2.
     - ``tests/test_gate.py``

Review of the terminal resistance
---------------------------------

At the start of the change that counts each source and drain resistance once, the proposed treatment was given to a reviewer who had only the requirements, the plan and the change, and its findings were applied before the change was merged. It read the model subcircuits and cards and the technology file's extract section, recomputed both hand calculations from the layouts, ran ngspice operating points on single devices at tt 25 C, ss -40 C and ff 125 C, and extracted copies of inv_1 and nand2_1 with one licon removed, a probe label moved and the ``extresist`` tolerance raised. It did not run ``make lvs``, ``make libs`` or CI. It found the treatment right and every one of the 364 source and drain terminals of the eleven cells inside Magic's network. Its findings are T1 to T5, and T6 was found later.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The change did not list two committed files that hold the old netlist text: the mux2i_1 pull-down fault patch, whose lines would no longer apply, and the sample Liberty, whose clkbuf_8 tables come from the netlists.
     - medium
     - Both are regenerated in the change. The patch lines carry ``nrd=0 nrs=0`` and the sample is the ci scope's released library of the new ``make bench`` run.
     - signoff ``rebuilt`` and the ``mux2i_1_pulldown_length`` fault in ``.ci/run``
   * - T2
     - The inv_1 probe figure was read as 131.75 + 2.81 ohm, taking two resistors that both end in a node named Y as parallel, and it did not tie to the committed netlist.
     - low
     - No change to the figure. The two Y nodes are different points: 3.24 ohm goes to the probe label, and 21.14 ohm goes to the port label, and 131.75 + 21.14 is exactly the committed 152.89 ohm resistor. ``doc/method.md`` now gives both and says that li1 is where the hand figure ends.
     - ``doc/method.md``, run P
   * - T3
     - The eight ``special_nfet_01v8`` devices of dfrtp_1 and sdfrtp_1 default to ``nrd = nrs = 0`` in their own model, so "counted twice" was wrong for them.
     - low
     - The step still gives them zeros, which change nothing, and ``doc/method.md`` says so. Neither flop is characterised yet.
     - ``doc/method.md``
   * - T4
     - A terminal outside the resistor network kept the model's default, which would give 250 ohm where an uncontacted shared diffusion has 50 ohm. The committed-netlist test passed with only one terminal of a device zeroed.
     - low
     - A netlist with a resistor network now stops the extraction when a drain or source is not a ``.tN`` node touched by a resistor. A netlist without resistors (C-only) keeps the models' defaults. The test wants both zeros on every FET.
     - ``tests/test_extract.py`` (a .t node without resistor, a plain node with one, on drain and source; every committed netlist)
   * - T5
     - The model test compared the two currents with twice the terminal resistance at 1%, a gap that comes from the channel and not from the term.
     - low
     - The test now asserts that the default squares equal ``nrd=0 nrs=0`` between two outside resistors of ``nrd`` times ``rsh`` (within 1e-5), and differ from the bare device.
     - ``tests/test_extract.py`` (nfet_01v8 0.65 um, pfet_01v8_hvt 1 um)
   * - T6
     - ``extresist`` output counted each port net's coupling capacitors twice and dropped a replaced net's coupling and substrate capacitance (inv_1 Y 0.682 fF against 0.389 fF).
     - high
     - Capacitors written again from Magic's ``.ext``, each once.
     - ``tests/test_capacitance.py``

Review of the three-state arcs
------------------------------

The three-state design (arc derivation, the switched holding source, the enable, disable and capacitance runs, the second method, the sweep and the Liberty groups) was given to a reviewer who had only the requirements, the plan and a description of the design, after the first ci run of the design. It ran 126 transients of ebufn_4 in ngspice with the committed netlist and the kit's models at tt and ss (default options, not the project's), and OpenSTA was run here on the kit's library to settle its case 1. It did not read the code, run ``make libs`` or CI, or check ECSM, the held-out draws or the sweep. It found the Liberty convention for the disable tables and the senses right. Our tt disable tables lie within 2.35% (cell_rise) and 11.35% (cell_fall) of the kit's at the median, and swapped they would not (run U in ``doc/results.md``). Its findings are E1 to E10.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The kit's load index of a three-state output is the external load plus Z's own capacitance (0.0057039 = 0.0005 + 0.0052040 pF at tt), and OpenSTA adds a three-state driver's pin capacitance to its net (``report_net`` gives 0.0152 pF for ``set_load 0.01`` with the kit's library). Our tables take the index as the external capacitor, so OpenSTA looks them up one Z capacitance above the external load. At the first index and the fastest slew the reviewer measured the enable rise 87.0 ps with 5.70 fF on Z and 61.2 ps with 0.50 fF (kit 61.8 ps).
     - high
     - At first no change: the plan's review had fixed the index as the external load, as signoff's arcs check applies it. The plan has since reversed that row. The simulated load is now the kit's external load (its index less its Z capacitance), and the written index adds our Z capacitance per edge, so no capacitor is negative. ebufn_4 is left out on a 'tool:' row, and a ``report_dcalc`` check against ngspice stands in (see "Review of the three-state load index").
     - ``tests/test_three_state.py``, ``tests/test_dcalc.py``, runs K2 and X
   * - E2
     - Charge over swing of Z with the driver off gives about 9.5 fF at tt against the kit's 5.2 fF, because the input that is on links Z to an inner node of the output stack, and after a 400 ps window the charge had not settled (a 20 ns window moves A high, fall, from 9.43 to 10.02 fF).
     - high
     - The window now runs 20 ns past each ramp. The definition stays charge over swing, which is what signoff's arcs check compares, and the difference from the kit is reported, not tuned.
     - ``oxdroop.planning.CAPACITANCE_SETTLING``, ``doc/results.md``
   * - E3
     - At ss the 1-to-Z current briefly changes sign (down to -7.4% of its driven value) as the inverter of TE_B kicks the nfet stack, so a sign rule on every sample would fail the arc.
     - high if checked per sample
     - No change. The sign is checked on the driven current only, at the start of the TE_B ramp.
     - ``tests/test_three_state.py`` (current of the wrong sign)
   * - E4
     - At ss the 1-to-Z current is only 20 uA, and the inner node draining into the held Z keeps it above 10% at fast inputs: it crosses 10% twice at 0.079 and 0.224 ns, and the delay steps by 362 ps between slews 0.42 and 0.47 ns. The kit's own table steps there too (118 to -92.5 ps). No interpolation follows a step.
     - medium
     - No change to the rule. The held-out gate caught the step on the kit's grid. On the refined grid the held-out points pass and the last midpoint check catches it, and ebufn_4 at ss is left out with that figure (run W).
     - ``oxdroop:midpoint:ebufn_4/ss_n40C_1v28``
   * - E5
     - The second method with a series resistor of 25 to 200 ohm changes the driven current by less than 1%, so it repeats the first measurement within 0.02 ps and shares its 10% rule and its state-to-edge mapping. A pull resistor of 100 to 800 kOhm with Z's 10% departure extrapolates to 106 ps against the table's 122 ps, and -140 or -179 ps against -93 ps, at tt and 1.5 ns.
     - medium
     - The series-resistor check stays as a check of the tables against the runs, which catches a factor of 2 or a swap in the writer or the table assembly. It now reads each state's edge from the sign of its driven current, so a swap in the derivation is caught too. The large resistor turns the driver off from its linear region and measures a different event, so it is not used.
     - ``tests/test_three_state.py`` (states mapped to the wrong edge), ``validate/disable.csv``
   * - E6
     - The description's "times 1/0.6" could be read as the written transition being (t80 - t20)/0.6.
     - high if meant literally
     - No fault in the code: the written transition is t80 - t20 divided by ``slew_derate_from_library`` (1.0), and 1/0.6 only sets the input ramp.
     - ``tests/test_second_simulation.py``
   * - E7
     - A disable window that ends inside the dip takes the first fall for the last one: at ss and 0.079 ns an end between +78 and +117 ps gives 78.6 ps instead of 228.9 ps.
     - low
     - The current must now stay below 10% for as long again as it took to fall there, or the window is doubled.
     - ``tests/test_reduce.py`` (a window that ends in a dip)
   * - E8
     - The TRI derate must be the worst over all of the cell's arcs, and the plan's ci sample has three points per table where nine are run.
     - low
     - The data arc and the enable arc are both swept, and the class table takes the worst of them. With nine points a table CI ran past 45 minutes on two workers, so the ci scope now sweeps the three points on the diagonal, as the plan's sample has it, and the full scope keeps nine.
     - ``sweep/class_worst.csv``, ``tests/test_sweep.py`` (grid and diagonal), run C9 and the CI run in ``doc/results.md``
   * - E9
     - A three_state string that depends on the arc's own input, or is non-unate in its pin, needs its own rule.
     - low
     - A side state of a data arc is kept only when the output is driven at both levels of the arc's input, and a non-unate three_state string stops the derivation.
     - ``tests/test_three_state.py`` (two data inputs, non-unate string)
   * - E10
     - The description did not list the fault patch, the waveform tests, the documents, the split of the characterisation and the CI time, and Z has no internal_power.
     - medium
     - All but power are part of the change. Power is not built for any cell yet.
     - ``oxdroop:arc:power``

Review of the flops
-------------------

Before the first ci run of the flops, the planned method (arcs from the ``ff`` group, the scheduled deck, the clocked and cleared runs, the 10% pushout criterion, Brent's search from a bracket around the kit's value, the pulse width floor, the second method and the sweep) was given to a reviewer who had only the requirements, the plan and a description of the method. It ran about 25 minutes of ngspice on the committed sdfrtp_1 and dfrtp_1 netlists at tt and ss with the project's options, through an interactive session that alters parameters and resets as the bench does, and its own Brent search with the planned rules. It did not read the code or signoff's source, and did not run dfrtp_1's tables, SCD's constraints, recovery and removal away from the fastest slews, the ss grids or the bisection. Its findings are F1 to F10. The figures of the method as built are those of runs C13 and S6 in ``doc/results.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - With every side state searched, sdfrtp_1 alone needs 384 searches and about 3,800 transients a corner at 0.6 to 1.5 s each at tt and 0.8 to 2.8 s at ss, about 138 core-minutes at both ci corners, which CI on two cores cannot hold beside its 35 minutes.
     - high
     - The clear's constraints and the clock's pulse width race two edges with the data path settled, so they take one state (246 searches a corner). A state that passes at the value another state set at the same point is not searched. Probes run at four times the bench's largest step. The ci scope builds sdfrtp_1 at tt_025C_1v80 only (``limited`` in ``flow.toml``), and the full scope builds both flops at both corners.
     - ``validate/searches.csv`` and the stage times of run C13
   * - F2
     - A failed capture scores far above a pass, so Brent's interpolation through it wastes steps: from the kit's value and 100 ps either side, 7 of 72 D setup and hold searches needed 11 or 12 evaluations, and 2 were not bracketed.
     - high
     - No step is interpolated through a failed capture, so the search bisects until it holds two measured pushouts. It ends early at a passing offset within 0.005 of the criterion. Brackets are centred on another state's result at the same point or on the neighbouring point's, and an unbracketed start is widened within the same ten evaluations.
     - ``tests/test_constraints.py`` (plateau, closeness, widening, the 11th evaluation), run C13 with no search past its limit
   * - F3
     - At ss both flops print ``Nfactor = -0.376688 is negative`` for the bin of their 0.18 um nfets at every load and reset, which the session's rule rejects.
     - high
     - The notice is passed by exact pattern beside the kit's Eta0 notice. Its value is the kit's own.
     - ``tests/test_session.py`` (known notices), the ss flop runs of the full scope
   * - F4
     - An ``alterparam`` with several assignments sets only the first, with no warning.
     - high if assignments were batched
     - The session sends one assignment a command. Each probe also reads back where its shifted move crossed its threshold and fails the search at more than 0.1 ps from its place.
     - ``tests/test_flops.py`` (a move 0.11 ps late is caught)
   * - F5
     - A pulse at the floor has two breakpoints at one time, which ngspice warns about, and the cell still works at 70% and 50% of the floor, so a value on the floor cannot be disturbed 30% short of it.
     - high
     - The floor's two ramps meet 1 fs apart. The floor stays the value where the cell works there, because no shorter pulse of that slew can be built. signoff's check takes the pulse widths at the fastest slew, where no value of sdfrtp_1 is on its floor, and passed them (run S6).
     - ``tests/test_flops.py`` (the floor is built and 2 fs below it is not), signoff's arcs check of run S6
   * - F6
     - "30% short" of a negative hold or recovery is a safer offset at 0.7 times the value, where the cell is not disturbed.
     - high
     - The method's values stand as measured. signoff takes 30% short of a negative value as the value less 30% of its size, and sdfrtp_1's holds and recovery were disturbed there (run S6).
     - signoff's arcs check of run S6
   * - F7
     - Removal sits on a band under 1 ps wide, so the window decides it: a window of 0.39 ns past the clock passes a release at 0.2503 ns where Q ends at 1.
     - medium
     - The removal window runs four times the kit's clock-to-Q past the release (1.1 ns at tt), and Q must stay within 10% throughout. sdfrtp_1's removal at the fastest slews is 0.2514 ns, above the reviewer's 0.2512 ns where Q stops moving.
     - ``validate/constraint_second.csv`` of run C13
   * - F8
     - SCE's two states differ by 87 to 102 ps at tt, and the kit's bracket holds no fail for the faster state.
     - medium
     - A state that passes at the other state's value is not searched, and one that fails there is bracketed from the kit's value or above the other's.
     - ``validate/searches.csv`` (bounded states)
   * - F9
     - A data move 107 ps before the measured phase made a hold reference capture the wrong value, and at ss the kit's setup reaches 4.47 ns at the fastest slews (sdfrtp_1's SCD fall), more than twice its clock-to-Q of 1.82 ns.
     - medium
     - Data moves of the set-up wait 1.5 times the kit's largest setup at the fastest slews, or twice the clock-to-Q and transition where that is longer, and the ample offset lies beyond the bracket around the kit's value. The reviewer's check of each reference delay against the clock-to-Q table is not built.
     - ``tests/test_flops.py`` (preset), ``oxdroop:miss:reference_against_clock_to_q``
   * - F10
     - The cleared state with RESET_B low at time zero.
     - none
     - Unique with CLK low and high at tt and ss, so runs start from it.
     - the bench

Review of the dropped-supply libraries and refinement
-----------------------------------------------------

The design of the step libraries, the grid refinement, the header check and the nominal-VDD fault was given to a reviewer who had only the requirements, the plan and a description of the design, after it was first built and before its first run. The reviewer worked the cases by hand and did not read the code, run the bench, ``make libs``, CI or signoff. Its findings are D1 to D12. Where the description was read differently from the code, the row says what the code does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - If every ci cell missed its kit median at tt, no cell would be measured at tt_025C_1v77, so the nominal-VDD fault would not be caught and CI would judge no dropped-supply model.
     - high
     - None in the design. clkbuf_8 meets its kit median at tt, so the ci step library holds it, and the fault's entry is judged on every landing. Were that to change, signoff's faults check reports the fault as not caught, which fails CI.
     - signoff's faults check (``ecsm_nominal_vdd``)
   * - D2
     - Committed refined grids add points that every CI run simulates, with no bound on the total.
     - high
     - The pass count bounds each grid to three splits. The refined grids' cost was measured on two workers: run C16 took 48.6 minutes, past the 45 that CI may take, so the ci scope builds a221oi_2 at tt only, and run C17 took 32.2 minutes. ``oxdroop:scope:ci`` states the narrowing.
     - runs C16 and C17 in ``doc/results.md``
   * - D3
     - After the last allowed split the grid would never be checked, so its midpoint rows would not match it.
     - none
     - Not so in the code. A grid is split only while its passes are below the limit, and every split grid is checked again, so the last check is always of the final grid. Passes count the splits.
     - ``tests/test_refine.py``
   * - D4
     - The ci scope runs no refinement, so a cell left out in the full scope for a midpoint miss after its last pass would be released by ci.
     - medium
     - A grid whose last check still misses keeps its worst midpoint (table, point and both values) in ``flow.toml``, and the gate of a scope without refinement judges it again from those two values. Every full run checks every committed grid again.
     - ``tests/test_gate.py`` (a committed miss just past and just inside half the bound), ``tests/test_refine.py``
   * - D5
     - signoff's reference check compares a refined table at our inserted points with the kit's table interpolated there, which adds the kit's own interpolation error to the kit median.
     - medium
     - None. The kit median is signoff's figure, and the kit interpolated between its points is what a timing tool reads from the kit's library. ``doc/method.md`` says how the entries are counted.
     - ``tests/test_gate.py`` (entry count from the refined grid)
   * - D6
     - The sweep took the refined grid's own middle point, which refinement may have inserted, so drift rows had no shipped value there.
     - medium
     - The sweep takes the kit grid's first, middle and last points, found by value in the refined grid. A three-state output's kit points are its external loads, the kit's index less its Z capacitance.
     - ``tests/test_sweep.py`` (kit positions in a refined grid, drift by value)
   * - D7
     - A read-back miss only leaves the cell out, so the build would fail only if its pending row were missing.
     - none
     - Not so in the code. A read-back miss is a table error, and ``oxdroop libs`` exits with status 1 and prints it when any cell of the scope has no table.
     - ``tests/test_characterise.py`` (the planted patch on a copy), signoff's faults check
   * - D8
     - sdfrtp_1 meets its median at tt but is limited to tt_025C_1v80 in ci, so a gate that took every cell would demand it at tt_025C_1v77.
     - none
     - Not so in the code. The step cells are the scope's cells at that corner, which honours ``limited``.
     - ``tests/test_gate.py``
   * - D9
     - The 0.01-point margin could let a cell at 10.006% count as meeting its median.
     - none
     - Not so in the code. The margin makes the rule stricter: a median above 9.99% leaves the cell out at the base and its steps.
     - ``tests/test_gate.py`` (a base just past and just inside)
   * - D10
     - A copied ``voltage_map`` rail at 1.8 V beside VPWR, VGND, VPB and VNB would pass the header check of a 1.77 V library.
     - low
     - The check names any ``voltage_map`` rail that the cells do not have.
     - ``tests/test_writer.py``
   * - D11
     - At a step, ebufn_4's index is the base's (external load plus the Z capacitance) while the step library writes the step's own Z capacitance.
     - low
     - The step runs the family's external loads, and its library adds the step's own Z capacitance to the index, so OpenSTA's lookup at the step finds the run it asks for. ebufn_4 is measured at every step since its kit median is taken at equal external load, and ``report_dcalc`` agrees with ngspice within 0.12 ps at all twelve steps (run X).
     - ``sta/dcalc.csv`` of runs K2 and X
   * - D12
     - If step runs were keyed on the step's name and sweep runs on the family, the cache would not share them.
     - low
     - Both are keyed on the family's deck and corner with the supply as a parameter, but a run's window follows the previous point of its block, and the sweep orders its points by supply, so its runs at a step miss the cache wherever the two windows differ. How many did was not counted. The time is recorded with run W, and sharing the windows is not built.
     - run W's stage times in ``doc/results.md``
   * - D13
     - Transitions of the largest delay's state jump where delays tie (a221oi_2 A1 fall); steps carried no midpoint miss.
     - high
     - Each table takes its largest state, the ECSM the latest crossings; a base's midpoint miss leaves its steps out.
     - ``tests/test_side_state_tables.py``, ``tests/test_gate.py``, ``tests/test_characterise.py``

Review of the three-state load index
------------------------------------

The third review reversed the plan's row 12: a three-state output's tables are now indexed as OpenSTA looks them up. The change was built and run (runs R3 and K2) before it was given to a reviewer, not before, as the rule asks. The reviewer had only the requirements, the plan and the figures measured here. It did not read the code. It ran OpenSTA 3.1.0, Yosys 0.69 and ngspice on the kit's library and on small libraries of its own. Its findings are G1 to G11, and G12 is the fault entry that this change drops. Where the reviewer's case was already built another way, the row says what the code does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The fault ``ebufn_4_enable_swapped`` (``fails = "arcs"``) can no longer be caught by signoff's arcs check, which neither sees ebufn_4 nor passes its correct tables. The enable rise and fall differ by 32% at the kit's first point, so a check that compares edges at one point would see the swap.
     - high
     - The report_dcalc check compares each edge with its own run, so the build refuses the swap. The entry ``ebufn_4_enable_swapped_dcalc`` (command ``make libs-ci``, says ``misses the transistor-level run``) was added beside the arcs entry, whose pending row starts with 'tool:'. The reviewer's case also showed that the patch no longer applied to the new writer. The patch was rewritten, and a test now dry-runs every planted patch against the tree.
     - ``tests/test_faults.py``, signoff's faults check
   * - G2
     - signoff's reference check pairs our point with the kit's at equal written index, 4.5 fF more external load on the kit's side at tt. A model equal to the kit at equal external load would score 11.8% at tt and 11.6% at ss, and the last column lies past the kit's index.
     - high
     - Built that way before the review. ebufn_4's kit median comes from the project's own rows, which read the kit's table at the external load plus the kit's Z capacitance at every point of our grid, and the gate checks each row's pairing. signoff's pairing of run X gives 11.56% at tt over 504 entries, ours 4.40% over 588.
     - ``tests/test_release.py`` (tables equal to the kit at equal external load give zero error), ``tests/test_gate.py``
   * - G3
     - A held-out point, a convergence rerun or a derate run that took the index as the capacitor would put Z's capacitance on Z twice, 48 to 57 ps at the first tt column.
     - medium
     - None needed. Every run of the project takes external loads (``arc.index_2``), and only the writer adds Z's capacitance.
     - ``tests/test_three_state.py`` (the deck's capacitor of a run equals the external load)
   * - G4
     - ngspice runs a negative capacitor without a message, so a subtraction gone wrong would pass silently.
     - medium
     - The kit reader fails on a kit index below the kit's Z capacitance, and a request with a negative load now fails.
     - ``tests/test_three_state.py``
   * - G5
     - internal_power on Z would need the timing index, and an energy from the supply charge would have to leave out Z's own capacitance, which OpenSTA counts as switching power (15.7 fJ a toggle at tt).
     - medium
     - Power is not built. The rule is written into its pending row.
     - ``oxdroop:arc:power``
   * - G6
     - A report_dcalc check at a heavy load cannot see an index error of a few femtofarads, and no check at any load sees a factor of 2 in both the written capacitance and the index.
     - medium
     - The check's point is in the first load interval (0.94 fF at tt), where the delay moves 5.9 ps/fF for A to Z rise, and it compares slews too. The written capacitance itself is checked by the constant-current second simulation of Z (9.71 fF at tt), and the written index is tested per edge against the kit's external loads plus that capacitance.
     - ``tests/test_three_state.py``, ``tests/test_second_simulation.py``, ``tests/test_dcalc.py``
   * - G7
     - OpenSTA checks ``max_capacitance`` against the external load plus the pin's capacitance, so the kit's 0.219736 allows 214.5 fF outside the cell, and the same value written with our 9.7 fF would allow 210 fF against our table's end of 219.7 fF.
     - low
     - Fixed. A three-state output's ``max_capacitance`` is the last external load plus the larger of our two Z capacitances, so OpenSTA passes an external load up to the table's end and flags one past it.
     - ``tests/test_dcalc.py`` (report_check_types just inside and just past the end)
   * - G8
     - One Z capacitance for both edges would shift one edge's index by 0.25 fF at tt.
     - low
     - Built per edge. Rise tables add the rise capacitance and fall tables the fall one.
     - ``tests/test_three_state.py``
   * - G9
     - Sweep and drift points paired at equal index would take up Z's change with supply.
     - low
     - None needed. The sweep runs external loads, and the drift reads the kit at the kit's external loads.
     - ``tests/test_sweep.py`` (the drift of a three-state output reads the kit at its external loads, for two kit capacitances)
   * - G10
     - Refined indices committed as index values would shift with a new measurement of Z's capacitance.
     - low
     - None needed. The committed grids of a three-state output hold external loads.
     - ``doc/method.md``
   * - G11
     - A kit Z pin with unequal rise and fall capacitances would give the rise and fall tables different external loads.
     - low
     - The kit reader fails on such a pin. None of the shipped hd corners has one.
     - ``tests/test_three_state.py``
   * - G12
     - The entry ``a221oi_2_positive_unate`` with ``fails = "liberty"`` could never be caught, because ``make libs-ci`` refuses the wrong sense before signoff reads any Liberty, and signoff counts a failed build as no catch.
     - medium
     - The entry and its pending row were dropped. The same patch is still run on every design by ``a221oi_2_positive_unate_libs`` (the build refuses it) and ``a221oi_2_positive_unate_own_test``, as signoff's own message on the entry asked.
     - signoff's faults check

Review of the playback
----------------------

Before the playback stage was coded, its design (the receiver and its input capacitance, the PWL playback at a fixed origin, the ramp-error points, the off-grid draw on the clipped load axis, the chain, the bound and the ns-as-ps fault) was given to a reviewer who had only the requirements, the plan and a description of the design. It did not read the code. It ran ngspice 45 on the committed inv_1 and clkbuf_8 netlists at tt 25 C 1.80 V with the project's options, one thread a run: inv_1 and clkbuf_8 drivers at a 0.05 ns input and 10 fF and 5.35 fF loads, and inv_1 at 1.5 ns and 67.9 fF, each replayed into the receiver and run as the chain. It did not run ss, the steps, ebufn_4, a221oi_2, a flop, any run with more than one side state, or the ramp-error points. Its findings are P1 to P8.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The receiver's input capacitance as the charge over the whole swing over the supply is 4.278 fF for both edges at 0.01, 0.05 and 0.15 ns, because a full swing moves the same charge either way. The charge until the input's threshold crossing over half the supply is 3.55 to 4.22 fF rising and 3.10 to 3.42 fF falling. At 1.25 times the capacitance, inv_1's chain rise is 225.35 ps with 4.278 fF taken off the load and 236.66 ps with 3.33 fF, 11.3 ps against a bound of 11.3 to 11.8 ps.
     - medium
     - The capacitance is the charge until the threshold crossing over the voltage there, per edge. The least load follows from a ramp at the receiver's smallest slew, and the chain's capacitor is the point's load less the capacitance of the prediction's own run at that point. Both measures of the receiver are printed and written to ``playback/receiver.csv``.
     - ``tests/test_playback_runs.py`` (the playback path against a direct ramp run and against plain ngspice decks); the receiver's figures of the ci run in ``doc/results.md``
   * - P2
     - The 5% bound is taken of the chain's whole arrival, which holds the receiver's own delay (about 150 ps at tt). At inv_1 and 5.35 fF the driver's delays are 46.6 ps and 82.3 ps against bounds of 9.4 ps and 11.3 ps, so an error of 20% of the driver's delay would pass.
     - medium
     - None in the gate. The bound and the arrival from the driver input's crossing to the receiver output's are the specification's. The looseness is written in ``doc/method.md``.
     - ``doc/method.md`` (Playback gate)
   * - P3
     - A cell that misses passes CI once a pending row lists it, while the requirements say the gate fails CI when missed and never stands on the list.
     - medium
     - None. The gate works as the project's other accuracy gates do: a cell that misses is left out of the released library, and only its presence at that corner may stand on the list, on a row that quotes its measured figure, as signoff's models help asks of a missed delay or median. No row waives the gate itself, and the gate fails on a left-out cell that no row lists, which is how the ns-as-ps fault is caught.
     - ``tests/test_gate.py`` (playback rows), the entry ``playback_ns_as_ps``
   * - P4
     - On inv_1's tt grid with a least load of 5.35 fF, two of the six load intervals lie below it and a third in part, so "one in the first interval" cannot be met as written, and a clamp would pile the draws on the least load.
     - low
     - The load axis is the least load followed by the grid's loads above it, and the draw rule of the held-out points runs on it, so the first interval starts at the least load and the last is the grid's own.
     - ``tests/test_playback.py`` (six distinct draws at or above the least load, one in the last interval of both axes)
   * - P5
     - A transposed table order is caught by the six random draws only with a probability of 0.997 to 0.999 on inv_1's kit tables.
     - low
     - At every grid point, the waveform's threshold crossing must equal the written delay and its span between the slew thresholds the written transition, within 1 fs. A transposed, scaled or swapped waveform fails there whatever points were drawn.
     - ``tests/test_playback.py`` (a transposed, a scaled and a one-point-off waveform fail the grid check)
   * - P6
     - The design gave the ramp's full swing as the slew times the derate over the slew thresholds' span, the plan as the slew over the derate.
     - low
     - None needed. The bench's own ``full_ramp`` is used, which multiplies by ``slew_derate_from_library`` as Liberty defines it (the table's value times the derate is the span between the thresholds). Every hd corner ships a derate of 1.
     - ``tests/test_playback_runs.py`` (a PWL copy of a ramp against the bench's ramp run of the same slew)
   * - P7
     - The design said nothing of a missing or garbled ECSM group, and the ci scope's ramp points were three a table in the design and nine in the plan's Findings section.
     - low
     - The ECSM reader fails on a missing, repeated, out-of-range or garbled group and names its cell and arc. The ci scope finds the ramp error at the sweep's points, three a table, as the requirements say.
     - ``tests/test_playback.py`` (six garbled libraries)
   * - P8
     - By reading only: the chain takes the state of the latest arrival at the receiver's output, while each grid point's waveform comes from the state of the largest driver delay, so a state with a slower edge but a smaller delay could be compared with another state's waveform. Our first ci playback (run P1) showed it. At a221oi_2's A1 to Y fall, slew 1.365 ns and 6.01 fF, the state slowest at the neighbouring grid points (A2=1, B1=0, B2=0, C1=0) arrives at 446.07 ps against the waveform's 438.99 ps, and the state B1=1, slowest at none of them, at 458.81 ps, 19.82 ps late against a bound of 22.94 ps.
     - medium
     - The chain runs the states that were slowest at the four grid points around the point, for its edge, as the held-out constraint points do. Characterisation writes each table point's slowest state to ``validate/states.csv``, and the playback reads it. The gate then judges the waveform of the state that the table holds. A later arrival in another state is a property of an arc with no ``when``, which the state-dependent arcs of ``oxdroop:arc:when`` are to carry. This also cut the ci scope's chain runs from 372 to 150.
     - ``tests/test_playback.py`` (the states of the four points around, and a missing or garbled states file); runs P1 and P2 in ``doc/results.md``

Review of the checks before a run, the build lock and the bench's overhead
--------------------------------------------------------------------------

Before the fourth review's repairs were coded, their design (the checks of ``flow.toml``, the committed grids, the kit, the netlists and the signoff scope files before a run, an flock on ``build/SCOPE.lock``, the session's clock of its transients and loads, the pool records, and the module that breaks the import circle) was given to a reviewer with the requirements and the plan. It read the code at 970b8d8 and ran small Python checks: the 43 committed grids against the kit's index with and without a three-state output's own capacitance, the proposed scope-file rules on the committed files, a flow file with ``step_mv = 250``, the reduction's ``fraction_time`` at 0.005 and 0.995, a second flock from one process, and a scan of the imports for circles. It ran no simulation and no ``libs``. Its findings are L1 to L11.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - ECSM fractions of 0.995 pass a check of "between 0 and 1", while the reduction's ``fraction_time`` refuses anything outside 0.01 to 0.99, so every table would fail after its transients.
     - high
     - The fractions must lie within the reduction's own band, read from its constants, before any run.
     - ``tests/test_preflight.py`` (0.995 and 0.005 fail, 0.99 and 0.01 pass)
   * - L2
     - ``step_mv = 250`` with six steps, or a direct drop of 2000 mV, passes the ranges and gives ss steps down to -0.22 V, simulated after characterisation.
     - medium
     - The lowest step and the largest direct drop of every family must leave a positive supply, and the sweep needs two steps for its two-term fit.
     - ``tests/test_config.py`` (128 against 127 steps of 10 mV at ss, 1280 against 1270 mV, one step against two)
   * - L3
     - ``bench`` removed the one shared ``build/bench/cache`` before ``libs`` took any lock, so a second bench would empty a running bench's cache, and a full-scope bench was served from the ci scope's entries.
     - medium
     - The lock is taken in ``main`` before any command runs, and each scope's bench has its own cache under ``build/bench/SCOPE/``.
     - ``tests/test_preflight.py`` (a second ``libs``, ``bench``, ``gate``, ``findings`` or ``playback`` of a held scope is refused and a planted output survives)
   * - L4
     - ``bench`` calls ``libs`` in its own process, and a second flock on a new descriptor is refused even there, so a lock in both would refuse the bench itself.
     - medium
     - One lock a process, taken in ``main``.
     - ``tests/test_preflight.py`` (a second lock in one process is refused)
   * - L5
     - The side study had neither the checks nor a lock, ran every cell of the ci scope at both corners whatever ``limited`` said, and its signoff scope files listed two of the ci scope's four cells.
     - medium
     - The study's ``main`` runs the same checks with its own scope file and holds ``build/study/KIND.lock``, it builds ``flow.pairs``, and ``flow.toml`` gains a ``study`` scope of the two cells its results were made with.
     - ``tests/test_preflight.py`` (the committed scopes pass, a missing or mismatched study scope file fails)
   * - L6
     - The ratio of worker time to transient time is undefined for a stage that starts no pool or is served from the cache.
     - low
     - The ratio is left blank where no transient ran, and each stage's cache hits are printed beside it.
     - ``tests/test_runner.py`` (a stage of no pool and a pool of cache hits have no ratio)
   * - L7
     - Worker time that stops at each worker's last block leaves out the idle tails, so a pool whose workers end at 20 s and 120 s of 120 s counts 140 s against 240 s lived.
     - low
     - Each worker counts from the pool's start to its shutdown, and the idle tail is a column of its own.
     - ``tests/test_runner.py`` (two workers from 0 to 129 s with 71 s in tran and 89 s in loads)
   * - L8
     - The committed scope files list cells in sorted order and ``flow.toml`` does not, so an ordered comparison would fail every one.
     - low
     - The names are compared as sets, and a missing, extra or doubled name is named.
     - ``tests/test_preflight.py`` (another order passes, a missing cell, an extra cell, a missing step, a doubled corner and a wrong library path fail)
   * - L9
     - A process that finds the lock held may read the holder's record while it is being written or emptied, and name nothing or a process that has ended.
     - low
     - The record is read up to ten times, 50 ms apart, and then the holder is named as another process.
     - ``tests/test_preflight.py`` (an emptied record under a live holder)
   * - L10
     - ``arcs/__init__.py`` imported its three arc modules inside a function, and they imported it back, a second circle.
     - low
     - The shared types moved to ``arcs/base.py``, and ``thresholds``, ``full_ramp`` and ``kit_guess`` to ``guesses.py``, which ``planning.py`` and ``sequences.py`` both import.
     - ``farm-studio look`` (no circle)
   * - L11
     - The design left out the README's section on adding a kit cell, its note that a new scope needs its signoff files, and the ``make bench`` run in the results.
     - low
     - The README's "Adding a kit cell or a scope" gives both, and the results give the overhead of a ``make bench`` run with its run.
     - ``README.md``; ``doc/results.md`` (Bench overhead)

Review of the proof
-------------------

Before the proof was coded, one reviewer had the specification and the plan's section "Proof" and worked concrete paths through it. It wrote its own 4-bit accumulator, mapped it with Yosys 0.69 onto libraries cut from the kit's tt and ss Liberty (the ci scope's cells, the full scope's, a tt step's and smaller sets), timed it with OpenSTA 3.1.0, wrote and read its SDF, and rebuilt the worst ci path (dfrtp_1 through inverters, NANDs and a221oi_2 into dfrtp_1) in ngspice 45 from the committed extracted netlists with the cells beside it, the port load and a flop at D. It ran no ``.ci/run`` and no characterisation, and every OpenSTA figure it gave came from the kit's tables, where the chain was 12.4% slower than OpenSTA (1.2008 ns against 1.0688 ns), 3.2% of it from chaining the stages. Its findings are T1 to T13.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The unreleased libraries of the ci scope's ss corner and steps hold only clkbuf_8 (and a221oi_2 at tt_025C_1v77), so ``dfflibmap`` stops on them, and the full scope's tt steps make abc fail. "Every kit corner and step" cannot all be mapped.
     - high
     - Every unreleased library of the scope is mapped where it holds an inverter, a buffer, a NAND or NOR and dfrtp_1, and every other one is listed in ``proof/mapping.csv`` with what it lacks. Paths are timed on each library that maps.
     - ``tests/test_proof.py`` (a library lacking each of the four is listed with it); ``proof/mapping.csv`` of the ci runs
   * - T2
     - No released cell of the ci scope lies on a path, so a path miss could never fail CI through a release, and a side input held the other way leaves no edge at D, so the chain fails outright rather than missing by 10%.
     - high
     - A chain that cannot be measured fails ``libs`` with its readings, as any failed check does. A path that misses leaves its cells out and needs pending rows that quote it. The fault entry expects the chain's failure.
     - the entry ``path_side_input_swapped``; ``tests/test_proof.py`` (no edge at D fails)
   * - T3
     - ``report_checks -format json`` gives no edge per pin and keeps four significant digits whatever ``-digits`` says, so a chain builder cannot tell xor2_1's B fall to X fall from its rise.
     - high
     - The text report with ``-digits 6`` and the edge marks is parsed, and a line it does not know fails the parse.
     - ``tests/test_proof.py`` (the two-stage path summed by hand, and garbled reports)
   * - T4
     - The launching Q net is an output port with ``set_load`` 5 fF, and leaving it out moves the first path by -36.4 ps (3.0%).
     - medium
     - Every path net that is a port gets a capacitor of the output load.
     - the chains of the ci run
   * - T5
     - abc needs a buffer: inv_1, nand2_1 and dfrtp_1 alone give "Current library is not available", and the ci tt set maps only because clkbuf_8 is in it.
     - medium
     - A buffer is one of the classes a library must hold to be mapped, and its absence is listed as ``BUF``.
     - ``tests/test_proof.py`` (without clkbuf_8 the library lacks BUF)
   * - T6
     - ``write_sdf`` writes dfrtp_1's RESET_B to Q IOPATH as zero, while ``report_dcalc`` gives 0.2366 ns, and the arrival check cannot see it because no clear arc lies on a setup path.
     - medium
     - None in the stage. The SDF is compared where it is used, on the timed paths. The clear arc stands in ``signoff/pending`` as ``oxdroop:proof:sdf_clear_arc`` with what was seen.
     - the pending row
   * - T7
     - At OpenSTA's default three digits the SDF moves an arrival by up to 0.797 ps, more than one step of its rounding.
     - medium
     - The SDF is written with six digits, and each arrival must agree within half a unit of the last digit for every pin on the path.
     - ``tests/test_proof.py`` (the two-stage SDF read back, and a difference just past the bound)
   * - T8
     - With the SDC period of 2 ns at ss, the launching flop misses setup on the measured edge and the chain never sees it.
     - medium
     - The chain's clock edges are twice OpenSTA's arrival apart and at least 1 ns, whatever the period, and the period is 20 ns so that every path meets setup at ss.
     - the chains of the runs; ``[proof]`` in ``flow.toml``
   * - T9
     - "The three worst setup paths" also returned rst_n recovery checks, and one path launched and captured at the same flop.
     - medium
     - Paths run from a flop's clock pin to a flop's data pin in the clock's path group, one to an endpoint, and a flop that both launches and captures is given a capturing copy of its own.
     - the ci run's paths (``proof/paths.csv``)
   * - T10
     - Holding a221oi_2's B1 and B2 at (1,0) instead of (0,1) moves the first path by 37.7 ps (3.1%).
     - low
     - Each cell takes the state slowest at most of the four table points around OpenSTA's slew and load, as characterisation recorded them, and the state of the nearest point on a tie. The states are written with each path.
     - ``tests/test_proof.py`` (unequal counts in both orders, a tie near each end)
   * - T11
     - OpenSTA loads a net with each pin's capacitance for the edge, 8.600 fF against 8.923 fF from ``capacitance`` on one fall.
     - low
     - The net check sums ``rise_capacitance`` or ``fall_capacitance`` for the net's edge.
     - ``tests/test_proof.py`` (the two-stage nets, and one load off by 2 aF)
   * - T12
     - A clock ramp of 0.05 ns from rail to rail instead of a 20% to 80% slew of 0.05 ns moves the first path by -7.5 ps.
     - low
     - The clock and data ramps are the bench's full ramps of their slews.
     - the chain builder
   * - T13
     - No run covered the CI budget row of the fourth plan review: inv_1 and nand2_1 add about 352 transients at tt, and dfrtp_1's 66 searches replace sdfrtp_1's 246.
     - medium
     - ``.ci/run`` on two cores after the change, named in ``doc/results.md``.
     - the ci run named in ``doc/results.md`` (Stage times)

Review of the flops' refined constraint grids
---------------------------------------------

Before the flops' refinement was coded, one reviewer had its requirements and the plan's section "Constraints", read the constraint search, the sequences, the refinement and the findings as built, and the ci build's outputs. It ran about three minutes of ngspice through the project's own ``search_for``, ``run_search``, ``probe`` and ``margin`` on dfrtp_1 and sdfrtp_1 at tt, one thread a run, with a cache of its own. It ran no refinement pass, no ``libs``, no sweep and nothing at ss, and its CI and full-scope times are estimates at about 10 s a search. Its findings are K1 to K10. The fixes below are decided. Where the column "Covered by" says "not built", no code of this work had landed when the table was written.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - The reference of a RESET_B pulse search is the clear delay (147.1 ps for dfrtp_1 at 0.01 ns), not clock-to-Q (277.2 ps rise, 315.2 ps fall), and a hold rise moves Q on the falling edge (315.2 ps, which matches cell_fall, 38 ps from cell_rise). Removal has no reference. A check against "the clock-to-Q table" would fail every RESET_B pulse search.
     - high
     - Each reference is checked against the table of the edge Q takes: clock-to-Q cell_rise for setup rise, hold fall, recovery and both clock pulses, cell_fall for setup fall and hold rise, and the clear's cell_fall for the RESET_B pulse. Removal has no Q edge and no check. The check runs when the tables are assembled, where the worker cannot see them, at the table bound that the requirements give.
     - ``tests/test_flops.py`` (just inside and past the bound on both sides, a rise read as a fall, the clear's table, a removal)
   * - K2
     - The ample offset is not ample where the constrained ramp is long. dfrtp_1's recovery at related slew 0.01 ns and constrained slew 1.5 ns reads a reference of 284.51 ps at the ample offset of 612 ps and 276.32 ps 1 ns or 3 ns later, 2.96% high, which moves the recovery from 282.69 ps to 215.94 ps, 66.8 ps against its bound of 14.1 ps. The ci build's whole 1.5 ns column is high in the same way (284.1, 411.0 and 495.0 ps against 277.3, 402.0 and 484.4 ps). A check within the 5% table bound passes it. This is a fault of the search as built.
     - high
     - The ample offset is placed beyond the probe's longest full ramp, a second reference is taken 1 ns later, and the two must agree within 0.2%, or the search fails with both. The check against the table (K1) is made at the table bound, which the requirements give. With the fix, dfrtp_1's recovery references in the 1.5 ns column read 276.3, 401.1 and 483.9 ps (run C34).
     - ``tests/test_flops.py`` (a reference 0.2% off just past and just inside, both signs; the ample offset clears the ramp)
   * - K3
     - Drift against the kit's base table mixes our distance from the kit with the sag. dfrtp_1's D hold fall at (0.01, 0.01) is -29.67, -29.89 and -30.80 ps at 1v80, 1v79 and 1v74 against the kit's -39.5 ps, so the finding at 1v74 would read -8.7 ps with the need growing, while it shrank by 1.13 ps.
     - high
     - The constraint drift is our value at the step less our value at the base, with the kit's value beside it, and its sign says whether the need grows, for setup, hold, recovery and removal alike. The test of swapped setup and hold checks which tables are paired.
     - ``tests/test_findings.py`` (the change and its sign, the bound on both sides, the order both ways, a step off its base's grid, one point by hand from two libraries and the same with setup for hold)
   * - K4
     - Refined dfrtp_1 grids in the ci scope need about 200 searches against 66 today, and the capped tolerance about 30% more evaluations, about 16 more minutes on two workers, which takes CI to about 50 to 58 minutes. The constraint derate needs dfrtp_1 at a step, which the ci scope does not build.
     - high
     - A ``.ci/run`` on two workers is timed before the refined grid goes into the ci scope. If it is past 45 minutes, dfrtp_1 stays on its kit grid in the ci scope and the flops are released from the full scope. The derate is taken in the full scope from the step tables at the kit's points.
     - not built
   * - K5
     - The capped tolerance, the larger of 0.625% of the value and 0.25 ps, is finer than today's at all 58 searched dfrtp_1 entries: 33 need one more halving, 15 two and 10 three, and eleven would pass the limit of ten evaluations. The early stop within 0.005 of zero ends Brent up to 1.47 ps above the root at setup rise (0.01, 0.01), where the slope is 0.0034 a ps, about three times the 0.51 ps cap.
     - medium
     - The evaluation limit is raised by three, and the early stop scales down with the cap.
     - ``tests/test_flops.py`` (the cap just past and just inside its time, a negative hold, the scaled early stop)
   * - K6
     - A step's kink cannot be committed: ``[refined]`` takes family keys only, ``grid_of`` reads grids by family, and every committed grid must have an ``index_2``, which a pulse width's table lacks. sdfrtp_1's RESET_B kink (CLK=1) lies at 0.2596 ns at tt and at 0.2877 ns at 1v74, 28 ps apart against a tolerance of about 6 ps (the fourth plan review's 0.20 and 0.215 ns were estimates).
     - medium
     - The steps' kinks are found in the steps stage of every full run, and a committed grid may be one-dimensional.
     - not built
   * - K7
     - A kink trial needs its own reference, which changes with the slew (185.2 ps at 0.1 ns, 232.7 ps at 0.2 ns), and the state matters: sdfrtp_1 at 0.2 ns passes at the floor with CLK=0 and needs 392.2 ps against the floor's 333.3 ps with CLK=1. Floor points record state 0 when the states tie, so a trial in that state alone would put the kink too low and the table up to 59 ps optimistic.
     - medium
     - A trial is the floor probe and a reference in every state of the table, and a tie on the floor records the state slowest at the nearest point off it.
     - not built
   * - K8
     - A ratio derate of a constraint misleads: a hold from -29.67 to -30.80 ps gives 1.038, a slowdown where the need shrank, and a value that changes sign stops the log fit.
     - medium
     - The constraint derate is fitted in ps per 10 mV, setup and hold apart, through zero over the steps at each point, with the median and the largest per flop and family.
     - ``tests/test_findings.py`` (two points in both orders, a derate that shrinks)
   * - K9
     - Run W's 1,872 step searches become about 5,600 on refined grids, about 3.1 hours on five workers, and refinement at ss refines flops that their kit medians (22.99% and 22.67%) leave out there.
     - low
     - The flops are refined at tt only, and the issue's note gives the expected full-scope time.
     - not built
   * - K10
     - The drift rows' variables would call a constrained slew ``total_output_net_capacitance``.
     - low
     - Constraint rows carry ``related_pin_transition`` and ``constrained_pin_transition``.
     - ``tests/test_findings.py`` (the variables of a constraint drift point)
