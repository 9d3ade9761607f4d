Design review
=============

The plan was reviewed before design work by readings that each worked concrete failing cases through it. The table keeps each finding, what was done about it and what covers it now. Findings R8 to R11 came from the first characterisation of einvp_2 and ebufn_2, and C1 to C3 from a second reading of the plan.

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
     - window unit test. einvp_8 is not built yet.
   * - R3. einvp_2 enable fall, last slew interval: refinement probed the flat edges and its cap blocked the range extension.
     - high
     - Probes on all four edges and at every sign change, six added points per axis, three rounds.
     - the off-grid direct runs of ``ensub check arcs``. The range extension belongs to the ladder, not built yet.
   * - R4. CI over 60 minutes on two cores.
     - high
     - The CI sample is two cells at tt_025C_1v80; stages are timed in the CI log.
     - reports/ci-budget.md.
   * - R5. A missed kit corner dropped and listed turns into SIGNOFF OPEN.
     - high
     - Not built yet: the coverage check comes with the other four cells.
     - pending row ``ensub:check:coverage``.
   * - R6. ln(tau2/tau1) undefined for negative delays.
     - medium
     - Not built yet: the model study.
     - pending row ``ensub:study``.
   * - R7. ``**FLOATING`` tags refused by ngspice, and 8.6 s to load models through ``.lib``.
     - medium
     - The writer strips the tag and every deck uses the expanded tt section.
     - netlist writer unit test; every deck.
   * - R8. With the Z capacitance taken over a full 0 to VDD swing (4.68 fF on einvp_2, against the kit pin's 2.44 fF) the load offset moved the small-load entries and the kit median was 13.2 %.
     - high
     - The written Z capacitance is the driver-off Z node at the rails (1.86 fF). The full-swing value is kept in the results, and its absence from the pin is a pending row.
     - ``ensub check outcap``; the kit median in signoff's reference check; pending row ``ensub:outcap:full_swing``.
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
     - The hold switch is 100 ohm. On that deck's first point it finished in seconds, 0.1 % from a run with the default abstol.
     - the RC trial recorded in signoff/pending; every enable deck.
   * - C1. At 0.35 V, default gmin and abstol carry more current than the devices' leakage.
     - high
     - gmin, abstol and chgtol are lowered in every bench, and ``ensub check options`` runs the first table point of every arc edge again with all three ten times smaller and compares it with the written value, to 5 % or 2 ps. It runs on every corner written, so the ladder rungs get it when they are built.
     - ``ensub check options`` in CI, at tt_025C_1v80 only so far; pending row ``ensub:review:gmin``.
   * - C2. Extended slew axes cannot meet 5 % or 2 ps where the delay crosses zero.
     - high
     - Not built yet: the rule (end the added slew points before a sign change, probe beside the rest, list the uncovered range) goes into the ladder's grid.
     - pending row ``ensub:review:zero_crossing``.
   * - C3. The last 10 % crossing of the disable current can measure the coupling spike.
     - high
     - Not built yet: the disable bench will subtract the current of the same edge with Z held at the previous rail.
     - pending row ``ensub:review:disable_spike``.
