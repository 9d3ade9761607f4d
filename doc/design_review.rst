Design review
=============

The plan was reviewed before design work by readings that each worked concrete failing cases through it. The table keeps each finding, what was done about it and what covers it now. Findings R8 to R11 came from the first characterisation of einvp_2 and ebufn_2, C1 to C3 from a second reading of the plan, D1 and D2 from the first disable runs on all six cells, P1 to P3 from the first mapping and timed paths, B1 from a probe of a shared bus (design review L6), B2 from the handover and light-state bus stages, L1 to L5 from the review of the ladder, study and CharLib plan, S1 to S3 from the first runs of the subthreshold rungs, V1 to V4 from the review of main at 53cd31e, X1 to X4 from the review of the resistance change, T1 to T3 from the review of main at 11fdb21 and the work on it, and K1 to K7 from the review of the deck-cost change at 2e0eb39 (K5 belongs to the enable history and is not yet built).

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1. einvp_2 A to Z fall at 10 ps and 2.94 fF: loading Z with the whole index counts the cell's own Z capacitance twice.
     - high
     - The bench places index_2 minus our C_Z. signoff's arcs items that differ by this offset are 'tool:' rows, and ``ensub check arcs`` stands in.
     - tests of ``external_loads``; the stand-in check in CI; the two-stage path in reports/two-stage.md.
   * - R2. einvp_8 enable fall at 1.5 ns: a window of slew plus 20 delays goes negative on a negative delay.
     - high
     - The window uses the delay magnitude and the intrinsic delay, plus the full ramp and three output slews.
     - window unit test; einvp_8's enable fall at 1.5 ns is simulated in every CI run.
   * - R3. einvp_2 enable fall, last slew interval: refinement probed the flat edges and its cap blocked the range extension.
     - high
     - Probes on all four edges and at every sign change, six added points per axis, three rounds at the kit corner; twelve and five on a rung, whose axis has about 25 points (doc/method.md, Grids on a rung).
     - the off-grid direct runs of ``ensub check arcs``. On the ladder the slew axis is extended before refinement (L1).
   * - R4. CI over 60 minutes on two cores.
     - high
     - The CI sample is two cells at tt_025C_1v80; stages are timed in the CI log.
     - reports/ci-budget.md.
   * - R5. A missed kit corner dropped and listed turns into SIGNOFF OPEN.
     - high
     - ``ensub check coverage`` fails on any absent cell, arc, table or corner without a row that gives its figure, on anything absent at tt_025C_1v80, and on a reference check that is not "pass".
     - tests/test_coverage.py (absent arc with and without a row, a row without a figure, the kit corner, N/A, a garbled and a missing report.json); the coverage stage in CI.
   * - R6. ln(tau2/tau1) undefined for negative delays.
     - medium
     - ``ensub study`` fits and predicts only where both delays are positive, and counts and prints the points it leaves out per arc, corner and column.
     - tests/test_study.py (a negative point on a fit rung and on a target rung); the Fits and error tables of reports/study.md.
   * - R7. ``**FLOATING`` tags refused by ngspice, and 8.6 s to load models through ``.lib``.
     - medium
     - The writer strips the tag and every deck uses the expanded tt section.
     - netlist writer unit test; every deck.
   * - R8. With the Z capacitance taken over a full 0 to VDD swing (4.68 fF on einvp_2, against the kit pin's 2.44 fF) the load offset moved the small-load entries and the kit median was 13.2 %.
     - high
     - The written Z capacitance is the driver-off Z node at the rails (1.86 fF). The full-swing and rail-to-50 % charges of every state and edge are kept in the results, and the definition was chosen among three on the kit median, the two-stage path and the bus paths (B1).
     - ``ensub check outcap``; the kit median in signoff's reference check; the definition table in doc/method.md.
   * - R9. ebufn_2 enable rise at 23 ps: holding Z from the DC operating point left the inner stack node charged further, 5.6 % slower than signoff's run after the C_Z offset.
     - medium
     - The enable bench first drives Z to its final level, disables, and holds Z at the other rail for 30 intrinsic delays before the edge.
     - the stand-in check on signoff's enable items.
   * - R10. einvp_2 A to Z fall at 1.075 ns: the kit's last slew interval missed bilinear interpolation by 9 ps of 5 allowed.
     - high
     - Grid refinement adds the midpoint.
     - the off-grid direct runs of ``ensub check arcs``.
   * - R11. ebufn_2 enable rise at 10 ps on the RC netlist: a 1 ohm hold switch with abstol 1e-15 kept ngspice stepping for over seven minutes on one deck.
     - medium
     - The hold is 100 ohm. On that deck's first point it finished in seconds, 0.1 % from a run with the default abstol. The hold is now a conductance that follows its control voltage without a jump, since an ngspice switch stalled the transient at 0.35 V (doc/method.md, Enable arcs).
     - the RC trial recorded in signoff/pending; every enable deck.
   * - C1. At 0.35 V, default gmin and abstol carry more current than the devices' leakage.
     - high
     - gmin, abstol and chgtol are lowered in every bench, and ``ensub check options`` runs the first table point of every arc edge again with all three ten times smaller and compares it with the written value, to 5 % or 2 ps. It runs on every corner written, so the ladder rungs get it when they are built.
     - ``ensub check options`` in CI at tt_025C_1v80, tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40, and in the full run at every rung down to 0.35 V, also with a step ten times smaller (1156 comparisons, worst 25 % of the bound, 16 % at 0.35 V, full run of 2026-12-20); the device bench's off currents at 0.35 V beside gmin × VDD and abstol in doc/method.md (Simulation).
   * - C2. Extended slew axes cannot meet 5 % or 2 ps where the delay crosses zero.
     - high
     - Every interval where a delay changes sign is probed at its interpolated zero with the 2 ps floor. A data or enable arc that misses ends its pin's axis below the interval, with an ``ensub:cut:`` row; a disable arc that misses is left out with an ``ensub:absent:`` row (L1).
     - tests/test_rung_grids.py (crossing probes, cuts); ``ensub check coverage`` on the rows; the crossings table of reports/ladder.md.
   * - C3. The last 10 % crossing of the disable current can measure the coupling spike.
     - high
     - The disable bench subtracts the current of a second copy of the cell that sees the same edge with no channel current (D1).
     - the spike test and the subtraction test in tests/test_disable.py; ``ensub check disable`` measures the case at 0.40 V and 0.1 us on every run with and without the subtraction (218.6 ns against 590.9 ns on einvp_2's 0 to Z edge, doc/method.md, Disable arcs).
   * - D1. ebufn_8 1 to Z with the reference copy's Z held exactly at the previous rail: the delay steps from 13.3 ps to 5.1 ps between 10.8 and 11.0 ps of input slew, because a bump of the subtracted current peaks at 10.0 % of the on current. einvn_4 and ebufn_2 step the same way and refinement cannot remove it.
     - high
     - The reference copy holds Z at the same level as the measured copy and moves only its output stack's rail to that level, so the coupled charge leaves both copies alike and the internal inverters keep the true supply.
     - all twelve disable tables pass refinement; ``ensub check disable`` in CI; tests/test_disable.py for the stack copy.
   * - D2. Output capacitance measured with the driver on (the planted fault on ebufn_8) gives 5.6 pF and -0.12 pF over the two ramps in one driver-on state at the 0 V rail, and -11.2 pF and 11.3 pF in the other, so no library is written and ``ensub check outcap`` has nothing to compare.
     - medium
     - None needed: the sign check of the capacitance bench stops characterisation with the cell and pin named. The fault names that command as its catcher.
     - the ebufn_8_outcap_driver_on fault in signoff/kit.toml.
   * - P1. Yosys 0.69 reads notif0 as notif1: an einvn stage written as notif0 maps with its enable active high, where Icarus Verilog gives the standard reading.
     - high
     - synth/tristate_bus.v writes active-low inverting stages as notif1 with the enable inverted; assigns of ``1'bz`` are not used either, since Yosys warns on them.
     - ``test_design_avoids_notif0``; the mapping check fails on any Yosys warning.
   * - P2. Yosys's check reports every shared bus as conflicting drivers, since a blackbox cell's output counts as a driver.
     - high
     - ensub.synth writes the library's cells as blackboxes with three-state outputs inout, read from the written library.
     - ``test_bus_driver_without_three_state_fails_the_check``; the mapping stage in CI.
   * - P3. OpenSTA 3.1.0 writes three-state arcs to SDF as IOPATHs with two values, which its read_sdf does not annotate: 16 of 24 cell arcs of the design unannotated.
     - medium
     - None in the project: the SDF is OpenSTA's. The check counts the three-state arcs left unannotated and fails on any other.
     - ``ensub check paths``; pending row ``ensub:sdf:three_state``.
   * - B1. einvp_2 at tt_025C_1v80 drives 5 fF plus one disabled einvp_2 with A at 1: Z rises in 127.0 ps, where OpenSTA with the rail Z capacitance gives 99.7 ps, 21 % fast. A single Z capacitance is either too small for the state whose inner node follows Z or too large for the other.
     - high
     - Bus paths with one and three disabled copies of every cell, in both states, in the path check. The mean and the largest full-swing charge as Z capacitance failed the kit median (12.1 % and 16.9 %) and left arcs out, so the rail value stays. The 22 bus cases that miss stand in the pending list with their errors.
     - ``ensub check paths`` (bus section of reports/paths.md); ``ensub check busload``; pending rows ``ensub:bus:*``.
   * - B2. Handover and light-state bus paths into the next stage, tt_025C_1v80: 10.3 to 17.7 % fast.
     - high
     - Not mended: a net load has no edge in OpenSTA. Listed with the attempts.
     - ``ensub check paths`` bus stages; ``ensub:bus:`` rows.
   * - L1. A per-cell cut of the slew axis at the first sign change leaves the subthreshold rungs with the kit's 1.5 ns range, because the einvp_2 0 to Z delay turns negative near 0.8 ns at 0.40 V.
     - high
     - The slew axis is set per input pin: the kit's seven points plus points at the kit's ratio until the cell's largest A to Z output slew at the largest load is covered. Every crossing gets a probe at its interpolated zero, and the axis ends below a crossing only where a data or enable probe misses. A disable arc that misses is left out at that rung without a cut.
     - tests/test_rung_grids.py (extension, a crossing probe that passes, one that misses, a disable miss, a disable miss above a cut); the crossing survey in doc/method.md; the crossings of every rung in reports/ladder.md.
   * - L2. Different cells at different CI rungs break signoff, mapping and paths: signoff judges every listed cell at every corner, and a library of einvn_1 alone cannot map the bus of ebufn and einvp drivers.
     - high
     - Every rung of a scope holds the same cells: signoff/ladder-ci.toml and signoff/ladder-full.toml are written by ``ensub signoff-scope`` from configs/ci_ladder.toml and configs/ensub.toml, and CI compares the committed file with a fresh one. A library of einvp_2 and einvn_1 maps synth/tristate_bus_inverting.v.
     - the CI ladder scope itself (einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40); tests/test_mapping.py (design selection); tests/test_ladder.py (scope text).
   * - L3. CharLib and the plain variant were left out of the CI budget.
     - high
     - Not built yet: CharLib and the plain variant come with their own issue.
     - pending row ``ensub:charlib``.
   * - L4. The study's load fit divides by zero on disable arcs, whose row is one run written across the load index.
     - medium
     - ``ensub study`` fits I0/K and C_int on A to Z and enable arcs only, and reports the slope of a data or enable row that does not rise with load instead of dividing by it.
     - tests/test_study.py (a constant disable row and the same row on a data arc).
   * - L5. einvp_2 enable fall at 1.302 ns and 5.229 fF is 35.2 ps in the table (Z held 30 intrinsic delays) and 46.3 ps when Z is held at the other rail from the DC operating point.
     - medium
     - The bench keeps the short hold, which agrees with the kit and with signoff's own run. ``ensub check history`` measures every enable arc with the long hold at the four corners of its table, on every corner written, and fails on a point slower by more than 5 % or 2 ps that has no ``ensub:history:`` row.
     - tests/test_history.py; the history stages in CI; the spread table in doc/method.md.
   * - S1. einvp_2 enable fall at 0.35 V, 1.59 fF and a 2.2 ms slew: the ngspice switch that holds Z before the edge stalled the transient ("timestep too small") although it closed over 10 ps.
     - high
     - The hold is a conductance that follows its control voltage without a jump (ensub/decks/hold.sp); on that deck the six other points moved by 0.03 % at most. The kit characterisation in CI took 383 s, against 798 s at 22faa5d for the same 738 decks, whose only change is the hold.
     - every enable deck; the 0.35 V rung of the full run; reports/ci-budget.md.
   * - S2. einvp_2's enable fall at 0.40 V missed its refinement probes at 548 and 818 us by 5.4 and 7.7 % after six added points in three rounds, so the arc was left out and the CI path through it could not be timed.
     - high
     - On a rung refinement adds up to twelve points per axis in up to five rounds; a refinement miss above a cut goes with the cut range.
     - tests/test_grids.py and tests/test_rung_grids.py; the CI rungs tt_025C_0v50 and tt_025C_0v40.
   * - S3. The largest path of synth/tristate_bus.v at 0.35 V was 22.2 % slow: OpenSTA gave einvp_8's A a slew of 181 us from the data arc of the disabled einvp_2 on bus_b, against 39 us at the driving einvp_2's Z.
     - high
     - The path check disables the A to Z arc of every driver that a case's held enable turns off; the largest path is within 4.6 % at every corner.
     - tests/test_paths.py (disabled_arcs, the case list handed to OpenSTA); ``ensub check paths``.
   * - V1. einvn_4 TE_B to Z enable rise at 0.1015 ns and 6.918 fF is 87.96 ps in the table and 92.75 ps with Z held from the DC operating point (+5.2 %), the one miss of 144 off-grid points drawn at random at review.
     - medium
     - The point is a second fixed off-grid point of ``ensub check history`` at the kit corner, beside L5's, and both stand in signoff/pending with their figures (93.6 ps here, +6.5 %).
     - tests/test_history.py (each fixed point on its own cell and edge); the history stage in CI.
   * - V2. ensub/synth.py and ensub/kitreport.py read Liberty through ensub/checks, and ensub/paths.py took the runner from ensub/characterise.py.
     - low
     - ensub/libread.py holds the reader, ensub/runner.py the jobs, renders, runner and units, ensub/pending.py the pending list reader, and kit_corner_name is in ensub/kit.py. Only the command line imports the check modules, to run them.
     - a cached rebuild of configs/ci.toml after the move: 0 decks simulated and the library's sha256 unchanged.
   * - V3. ``make run`` on a fresh clone rewrote the committed reports/paths.md with "Run: not named.", so the checkout was left modified.
     - medium
     - Every report goes under build/reports/ by default, and a report outside the build folder is refused unless ``--run`` names its run. ``make run REPORTS=reports`` writes the committed reports.
     - tests/test_outputs.py; ``git status`` after ``make run`` on a fresh clone.
   * - V4. libs/ensub__tt_025C_1v80.lib held two cells from an earlier run, and nothing compared it with what CI builds.
     - medium
     - ``ensub liberty`` cuts the cells of ``[liberty.sample]`` from each library into build/lib/sample/, and signoff's rebuilt item compares each committed sample with it (signoff/kit.toml, and the full ladder scope for tt_025C_0v60).
     - signoff's rebuilt item in CI and in ``make run``; tests/test_liberty.py (the sample cut); tests/test_ladder.py (the scope's rebuilt entry).
   * - X1. A resistance extraction renames device terminals (einvp_2: ``X1 a_204_47.t3 A.t0 Z.t1 VNB.t4``), so the disable bench's reference copy raised "no transistor of the Z stack reaches VPWR" and the busload estimate found no terminal on a_204_47#.
     - high
     - ensub/nets.py joins the nodes of each resistor network into a net named after its port or its stem. The reference copy, the busload estimate and the output-stack walk of the resistance check resolve every terminal to its net, and the reference copy moves only the device terminal and keeps the resistors.
     - tests/test_nets.py on tests/cases/einvp_2_rc.spice (nets of renamed terminals and of plain names, an unknown name, a resistor on an unknown node and a garbled value, the reference copy of both stacks, the busload estimate on both extractions); the six cells characterised on each resistance candidate.
   * - X2. The einvn_1 pull-down fault patch doubled L where a drain or source was literally Z, which matched no device line of a resistance extraction, so the faulted copy equalled the real build.
     - high
     - The patch looks the terminal's net up with ensub.nets.
     - tests/test_nets.py (the patch applied to a copy changes exactly X1 and X3 of the resistance-extracted einvp_2 case); signoff's fault item in CI.
   * - X3. A plain sum of the 112 resistors between VPWR and Z of ebufn_8 (13.2 kohm) predicts 18 times the measured slowdown, and nodal resistances with a hand formula pass only by cancellation between nets.
     - medium
     - ``ensub check resistance`` checks each nodal resistance against an ngspice DC run of its net and puts the three as lumped resistors into a C-only extraction; the lumped slew increase must agree with the configured netlist's within 25 %.
     - tests/test_resistance.py (nodal resistance on small networks, the lumped copy, the 25 % bound just inside and just past on both sides); the resistance stage in CI.
   * - X4. A rule that rejected any netlist leaving a cell above 10 % would keep the C-only netlists, worse on both counts than a variant that lowers the median and leaves one cell at 11 %.
     - medium
     - Every candidate is held to the same rule: among those that leave no cell's data median above 10 % the lower kit median is taken, and where none does, the lower kit median is taken and the report names the cells above 10 %. Of five candidates none kept every cell within 10 %, and rc_wires (6.26 %) was taken over C-only (8.67 %).
     - tests/test_resistance.py (the choice with unequal medians in both orders, a candidate with a cell just above 10 %, every candidate above); reports/netlists.md.
   * - T1. signoff's own decks ran at ngspice's default gmin of 1e-12 S, since no signoff configuration set ``[spice] options``: at 0.40 V the floating Z drifted 14 to 33 mV before the TE ramp and einvp_2's enable rise came out 8 % fast (374.24 against 404.86 us with gmin 1e-15 S, where a hundredfold tighter reltol, abstol and chgtol moved it by under 0.3 %). The 'tool:' rows that put the drift down to signoff's reltol and abstol named the wrong cause.
     - high
     - Every signoff configuration that names corners sets ``[spice] options`` to our option string: ``ensub signoff-scope`` writes it into the ladder scope files and signoff/kit.toml carries a copy. Every signoff item was judged afresh at these options and the rows re-written (doc/method.md, Sign-off options).
     - ``ensub check signoff-options``, the first CI stage (fails on a missing, extra or different option); tests/test_signoffoptions.py; tests/test_ladder.py (the scope file's options); signoff in CI on both configurations. Run: ``.ci/run`` at cfa8469 (2026-12-21) gave SIGNOFF OPEN on both at our options, arcs 41 of 126 items passed on signoff/kit.toml and 43 of 126 on the ladder-ci scope, against 45 of 132 and 53 of 126 at the default gmin (``.ci/run`` at d5b684d). The full scope is not yet rerun.
   * - T2. Refinement probed the edges of a table and the centre of its last cell only; the review found ebufn_8's A to Z fall_transition at 0.35 V 7.5 % high inside its grid, and ``ensub report centres`` on the CI ladder libraries found 126 of 7172 cell centres beyond half the bound and 16 beyond the bound, all transition tables overstated by 5.0 to 6.0 %.
     - high
     - Refinement probes the centre of every cell of every table on every corner; a centre miss adds the midpoints of its own slew and load interval.
     - tests/test_grids.py (every centre probed, a centre miss refining its own intervals, a table that bends inside its grid); tests/test_centres.py; the own direct runs' fixed case at 0.35 V (``ensub:offgrid:``).
   * - T3. The SDF round trip listed three arrivals at tt_025C_0v40 that moved by one 32-bit float spacing (3.91 and 7.81 ps), but which arrivals move depends on the last bits of the library's values, so the list held on one machine only.
     - medium
     - Where one float spacing of an arrival exceeds the 0.5 ps bound, a move of up to one spacing is below OpenSTA's resolution and stands under the corner's row ``ensub:sdf-arrival:CORNER/resolution``, required wherever an arrival lies above 8192 ns; a larger move is a miss.
     - tests/test_paths.py (the spacing just below and at 8192 ns, one and two spacings in both directions, the corner row missing, without a figure and where every arrival is resolved).
   * - K1. einvp_2's A to Z fall crossing probe at tt_025C_0v40 (835 us, 2.937 fF, 43.5 ps) lies on a step of at least 0.7 us, where no setting resolves 0.2 ps, so a rule of a tenth of the bound at every point could never adopt a setting.
     - high
     - Away from a crossing a setting is held to a tenth of the bound; a crossing probe must keep today's verdict. The study also found today's setting past the tenth on 37 decks (slow edges at the rungs, up to 4.2 %), so there a setting may be no further from the reference than today's, and those decks stand under ``ensub:steps:`` rows.
     - tests/test_steps.py (a turned verdict, a deck just inside and just past the tenth, a deck past the tenth today); reports/steps.md (``ensub report steps``, 2026-12-21), whose crossing probes kept their verdicts at every setting.
   * - K2. The options check reran only each arc's first point, a 10 ps edge, where a longer step does least harm, and a trtol per bench kind cannot be one option string; signoff writes its own reltol, chgtol, trtol and abstol after ours.
     - medium
     - ``ensub check options`` also reruns each arc's largest slew at its first load at a tenth of the configured step of its bench kind; trtol is one value in ``[simulation] options``; doc/method.md (Time step) says that only our gmin reaches signoff's decks.
     - tests/test_options.py (the tenth step of every bench kind, the largest-slew rerun at the first load, a table short of its axis); the options stages of CI on the kit corner and the three CI rungs.
   * - K3. A selection of centres by the mean of the corner estimates passes by einvp_2's A to Z rise_transition at tt_025C_1v80 (0.1225 to 0.2823 ns, 3.709 to 5.673 fF): corners +0.78, +3.21, -1.06 and -0.86 ps, mean 0.52 ps under a quarter of the bound, centre 2.21 ps off (81.18 against 78.97 ps).
     - medium
     - A cell's estimate is the largest magnitude at its four corners, and every cell across which a second difference changes sign is probed (ensub/selection.py). The selection is on for a class of corners only where it ran beside full probing on the same tables and passed by no centre past half the bound; it passed by none at the kit corner or on the rungs above or below the threshold, so it is on for all three. Without the turn rule it would have passed by einvn_4's TE_B to Z fall_transition at tt_025C_0v80 (+3.3 percent, estimate 26.4 ps against a quarter bound of 29.4 ps).
     - tests/test_selection.py (the review's cell from our library of 2e0eb39, a known quadratic-by-linear table in the first and last interval, the quarter bound just inside and past, a turn, a two-point axis, damaged tables); reports/probes.md (``ensub report probes`` at 1568173, 2026-12-21: the kit configuration at tt_025C_1v80, the CI rungs, and the six cells at tt_025C_0v80 and tt_025C_0v35).
   * - K4. The CI budget did not follow from its own figures, and the temperature corners had two scopes.
     - medium
     - Every stage of a cold ``.ci/run`` is measured and recorded at eight and at two workers, with the ngspice CPU a table point before and after.
     - reports/ci-budget.md.
   * - K4a. CI may run on a two-core machine, where today's 190 worker-minutes of ngspice take about 100 minutes.
     - high
     - The cold two-worker total is the binding figure and is recorded beside the eight-worker one; ``ensub:ci:budget`` stands while either is past its mark.
     - reports/ci-budget.md; signoff/pending (``ensub:ci:budget``).
   * - K6. The disable crossing follows the step: einvn_1's 1 to Z delay at tt_025C_0v50 and 445 ns moved from -0.339 to -0.696 ns at five times the step, and the own disable check runs the same bench and step.
     - high
     - The study judges the disable bench against a converged reference. The disable benches run at reltol 1e-5, which took einvp_2's 0 to Z delay at 0.40 V and 10 ps from 2.4 % to within 0.1 % of the reference, and the crossing is searched on the logarithm of the current between samples. Next to a disable delay's zero along the slew axis the value still follows the step (einvn_1 at 0.50 V and 445.2 ns: -0.767 ns at 2000 points, -0.320 ns from 32 000 up); those points miss their crossing probe at any count studied, the arc is left out at that rung, and they stand under ``ensub:steps:below/disable``.
     - tests/test_disable.py (an exponential decay between coarse samples, a fall onto zero); tests/test_simulation.py (the disable reltol, missing or garbled); reports/steps.md (the disable table of every slew of einvn_1 and einvp_2 at tt_025C_0v50 and tt_025C_0v40).
   * - K7. trtol=1 stalled: the kit corner's twelve disable decks took 32 minutes and ebufn_2's enable fall at tt_025C_1v28 did not finish in 18 minutes.
     - high
     - trtol=1 is not among the study's candidates, and the chosen setting ran a whole characterisation of the CI scope before it was taken. ngspice has no limit by count that ends a stalled deck (it ignores ``itl5``), so the runner waits and sets no limit in seconds (doc/method.md, Time step).
     - the CI scope characterised at the chosen setting (reports/ci-budget.md).
