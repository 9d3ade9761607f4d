# ENSUB

ENSUB characterises the three-state drivers of sky130_fd_sc_hd from the kit's own layouts. Each cell is extracted with Magic, its benches run in ngspice, and the results are written as Liberty that OpenSTA and Yosys read. The kit's typical corner, tt_025C_1v80, and a ladder of ten supplies at tt and 25 C from the kit's lowest shipped supply (1.28 V) down to 0.35 V, five of them below the nfet_01v8 threshold, are built for all six cells (ebufn_2, ebufn_8, einvn_1, einvn_4, einvp_2, einvp_8) with A to Z, three_state_enable and three_state_disable arcs. `ensub study` fits the supply ratios of "Analytical Delay and Variations Modeling in the Subthreshold Region" (section 3.2.1, Eq. 10, 11 and 13) on the 0.50 and 0.40 V tables and predicts every other corner from them (doc/study.md, reports/study.md). Every part not built yet, and every arc, cut and figure that misses, has a row in signoff/pending.

## Setting up

The project's main job is the full run:

```
make run      # installs into .venv and runs ci/full_run.sh: every corner, library and own check, then both sign-offs
```

It extracts the six cells, runs the device bench, characterises them at tt_025C_1v80 and at the ten rungs from 1.28 to 0.35 V, writes every library, runs every own check, then `signoff run signoff/kit.toml` and `signoff run signoff/ladder.toml -D scope=full`, the stand-in on both reports, `ensub check coverage`, `ensub report ladder` and `ensub study`. Every stage runs, and the exit status is 1 when any failed. On this machine (8 cores) a cold `make run WORKERS=8 REPORTS=reports` on a fresh clone at 5129408 (2026-12-22, the rc_wires netlists) took 3 h 8 min: `ensub run` took 184 minutes, 174 of them in extraction, the device bench and characterisation, which simulated 29 168 decks (250 more from the cache, repeats within the run) in 82 704 s of ngspice CPU; the sign-off stages, the stand-ins, coverage, the ladder report and the study after it took 3.4 minutes (reports/ci-budget.md; reports/ladder.md, paths.md and study.md are that run's reports). It ends with exit status 1 today. Stages that failed in that run: `ensub check paths` (the smallest path of the six-cell design 10.2 to 12.2 percent fast at eight of the ten rungs, and OpenSTA finds no path through the bus cells whose A to Z arc is left out, ebufn_8 at 0.70 V and einvn_4 and einvp_8 at 0.35 V), the stand-in on the ladder's sign-off report (39 enable items where our table misses signoff's value at load plus C_Z), `ensub check history`, `ensub check arcs` and `ensub check coverage` on the pending rows of the earlier C-only run, since judged again, `ensub report ladder` (it stopped with a KeyError on a history record of a pending row without a point; it now names such rows beside the rung's points, and ensub check history fails on them) and `signoff run signoff/ladder.toml -D scope=full` (SIGNOFF FAIL on einvp_8's logic at 0.35 V, where every timing arc of the cell is left out). With signoff/pending judged on that run, history, arcs, coverage and the ladder report pass on the same build and the ladder sign-off is OPEN; the path check and the ladder stand-in still fail (doc/method.md, Ladder).

Every report of `make run` goes under build/reports/, so the checkout stays as it was cloned. `make run REPORTS=reports` writes the committed reports (reports/paths.md, ladder.md, study.md and study/) in place, each naming the run (`RUN=TEXT` names it, by default the commit and the date). A report written outside the build folder without a run named is refused.

```
make check    # installs, runs the CI samples, sign-off, the own checks and the tests
```

.ci/run calls `make check`. `make check WORKERS=2` and `make run WORKERS=2` limit the number of ngspice processes.

## Tools

| tool | used for |
|---|---|
| Magic | extraction of each cell from libs.ref/sky130_fd_sc_hd/mag with the kit's magicrc, with resistance but without the diffusion contacts (doc/method.md, Netlists) |
| ngspice | every bench, with libs.tech/combined/sky130.lib.spice |
| OpenSTA, Yosys | reading the libraries (through `signoff`); Yosys maps synth/tristate_bus.v (synth/tristate_bus_inverting.v on a library of einvp_2 and einvn_1 alone) onto each library (synth/map.tcl), OpenSTA times its paths and writes and reads its SDF (sta/paths.tcl) |
| `signoff` | the project's sign-off; its last line decides, and only SIGNOFF PASS is signed off |

The tools come with the machine image, and `PDK_ROOT` (default /opt/pdk) must hold sky130A. The Python packages (numpy, liberty-parser, tqdm, pytest) are installed from PyPI by `make`.

## Commands

| command | does | writes |
|---|---|---|
| `ensub extract` | Magic extraction with the `[extract] parasitics` setting, device check against the kit's SPICE view | build/netlists/CELL.spice |
| `ensub devices` | nfet_01v8 and pfet_01v8_hvt: Vth by constant current and by maximum gm, S, m, DIBL, m and DIBL in the study window, on and off current at every supply of the ladder, with the hand check of one decade and the off current read again from a drain sweep; prints the off currents at the lowest rung beside gmin × VDD and abstol; fails when a check misses or fewer than three rungs lie below the nfet_01v8 Vth | build/devices/devices.json |
| `ensub characterise [--cell CELL]` | pin capacitance, leakage, A to Z, three_state_enable and three_state_disable tables | build/results/CORNER/CELL.json |
| `ensub liberty` | Liberty for each corner, and the cells of its committed sample (`[liberty.sample]` of the configuration) cut from it with the header | build/lib/ensub__CORNER.lib, build/lib/sample/ensub__CORNER.lib |
| `ensub check signoff-options` | every signoff configuration that names corners sets `[spice] options` to the configuration's `[simulation] options`, value for value | build/checks/CONFIG/signoff-options.json |
| `ensub check outcap` | Z capacitance against AC analysis | build/checks/CONFIG/outcap.json |
| `ensub check busload` | the inner stack node that a disabled einvp_2 joins to Z, estimated from its extracted netlist and the nfet_01v8 parameters, against the rail-step bench | build/checks/CONFIG/busload.json |
| `ensub check options` | first table point of every arc edge again with gmin, abstol and chgtol ten times smaller, and again with the step ten times smaller, and its largest slew at the first load again with the step ten times smaller, against the library | build/checks/CONFIG/options.json |
| `ensub check history [--run TEXT] [--output F]` | every enable arc with Z held at the other rail from the DC operating point, at the four corners of its table and at fixed off-grid points of the kit corner and of the rungs (ensub.checks.history.FIXED), delay and slew against the table; a delay slower, or a slew either way, by more than 5 % or 2 ps must stand in signoff/pending | build/checks/CONFIG/history.json, build/reports/history.md |
| `ensub check arcs [--report R]` | stand-in for signoff's arcs items, and direct off-grid runs, with fixed data cases (ensub.checks.arcs.FIXED) whose misses must stand in signoff/pending | build/checks/CONFIG/arcs.json |
| `ensub check disable` | disable tables against direct off-grid runs, one point against the release bench at the kit corner, and einvp_2's disable edges at 0.1 us and at the largest slew measured with and without the subtraction of the coupled current | build/checks/CONFIG/disable.json, build/checks/CONFIG/disable-subtraction.json |
| `ensub check mapping` | Yosys maps synth/tristate_bus.v (synth/tristate_bus_inverting.v on a library of einvp_2 and einvn_1 alone) onto every library of the configuration: tribuf, extract and techmap onto the library's cells, check -assert, stat -liberty; fails on a warning, an unmapped instance or a missing cell | build/mapping/CORNER/, build/checks/CONFIG/mapping.json |
| `ensub check paths [--run TEXT] [--output F]` | four named paths of the mapped design in OpenSTA (with the A to Z arc of every driver that a case holds off disabled) against ngspice on the whole design, 10 % per path; the SDF round trip; the data path against the sum of its arcs from the library; bus paths of every cell with one and three disabled copies, and at tt_025C_1v80 six bus stages (handovers between einvp_2 or ebufn_2 twins, and einvp_2's light bus state, each into the other cell), whose misses must stand in signoff/pending | build/paths/CORNER/, build/checks/CONFIG/paths.json, build/reports/paths.md |
| `ensub check resistance` | ebufn_8's pull-up nodal resistances against ngspice DC runs of their nets, and the slew increase at A rise, 0.05313 ns and 0.3906 pF, of a C-only extraction with the three as lumped resistors against the configured netlist's, 25 % | build/checks/CONFIG/resistance.json |
| `ensub check coverage [--report R]` | every cell, arc and corner of the configuration written or listed with its figure, and signoff's reference check passed | build/checks/CONFIG/coverage.json |
| `ensub report kit-corner --run TEXT` | median and worst error of each arc against the kit's tables | build/reports/kit-corner.md |
| `ensub report resistance --run TEXT` | nodal resistance of each net of both output stacks of ebufn_8 and einvp_2, in full and for each resistance class of the technology file alone | build/reports/resistance.md |
| `ensub report netlists --run TEXT --candidate NAME=CONFIG ...` | kit median overall and per cell, worst stand-in, off-grid, path and bus figures and CPU time a deck of each candidate netlist, and the one chosen | build/reports/netlists.md |
| `ensub report centres --run TEXT` | the centre of every cell of every A to Z and enable table simulated once and read from the table by bilinear interpolation, against half the bound and the bound | build/reports/centres.md, build/checks/CONFIG/centres.json |
| `ensub report probes --run TEXT` | refinement's selected centres beside full probing on the same tables: the kit corner with the configuration's cells, the rungs of configs/ci_ladder.toml with its cells, and the configuration's cells at tt_025C_0v80 and tt_025C_0v35, each characterised with every centre probed and then with the selected centres; per corner the centres, the centres selected, those past half the bound, those the selection passed by, and the decks and ngspice CPU of each way, with a verdict for each class of corners (doc/method.md, Grids); it needs the netlists and the device bench's figures | build/reports/probes.md, build/probes/probes.json |
| `ensub report steps --run TEXT` | the convergence study of the simulation setting: one deck of every bench kind for each cell at tt_025C_1v80, tt_025C_0v80, tt_025C_0v40 and tt_025C_0v35 (with slow edges, the crossing probes of the results at hand, and every disable slew of einvn_1 and einvp_2 at tt_025C_0v50 and tt_025C_0v40) at a list of point counts and trtol values against a converged reference, CPU and worst deviation of each, and the cheapest setting within a tenth of the bound (doc/method.md, Time step); it needs the kit corner's library and the results of einvn_1 and einvp_2 at tt_025C_0v50 and tt_025C_0v40 in the build folder, and fails without them | build/reports/steps.md, build/steps/steps.json |
| `ensub report ladder --run TEXT` | per rung: axes, max_transition, max_capacitance, crossings, cuts, arcs left out and the worst figure of each own check | build/reports/ladder.md |
| `ensub study --run TEXT [--output F] [--plots D]` | lambda/m of Eq. 11 and Eq. 13 fitted per cell, arc and edge on the [study] fit rungs (and of Eq. 13 on the table scaled in time), I0/K and C_int of Eq. 6, and every other corner predicted from VDD1 (point by point and with the slew axis scaled) and from the rung above with Eq. 10, 11, 13 and the zero-fit ratio of the device bench; text histograms, PNG plots; study figures, never compared with a bound | build/reports/study.md, build/reports/study/, build/study/study.json |
| `ensub survey` | where the delays of einvp_2 and einvn_1 change sign at 0.50, 0.40 and 0.35 V, from the kit's first slew to the largest output slew | build/survey/ |
| `ensub signoff-scope NAME` | the corners and cells of a ladder scope for signoff/ladder.toml, from the configuration, a rebuilt entry for each of its corners with a committed sample, and the configuration's simulator options as `[spice] options` | signoff/ladder-NAME.toml |
| `ensub run [--run TEXT] [--output F]` | extraction, the device bench, characterisation, Liberty and the checks that need no signoff report (mapping and paths among them); `--output` names the paths report | |
| `ensub twostage [--run TEXT] [--output F]` | einvp_2 driving ebufn_2 in OpenSTA, under both load conventions, against ngspice | build/reports/two-stage.md |

Every report goes under build/reports/ unless `--output` names a file, and a file outside the build folder needs `--run`, because a report there is one that gets committed and must name the run that made it.

`--config` selects the configuration: configs/ensub.toml (the full run), configs/ci.toml (the kit corner sample of CI) or configs/ci_ladder.toml (the ladder sample of CI: einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40) and `--workers` the number of ngspice processes. configs/variant_*.toml build the kit corner under build/variants/ with each netlist candidate (`bash ci/candidate.sh CONFIG [WORKERS]` runs one through its checks and signoff's reference and arcs items). configs/zcap_mean.toml and configs/zcap_max.toml build the CI sample under build/zcap/ with the other two Z capacitance definitions of doc/method.md, and `signoff run signoff/kit.toml -D build=build/zcap/mean` judges such a build (its rebuilt item compares the committed sample of the rail definition, so it fails there). Results are cached in build/cache, keyed by the deck text. Check files go under build/checks/CONFIG/, CONFIG the configuration's file name without .toml, so configurations that share a build folder (configs/ci.toml and configs/ci_ladder.toml in CI) keep their own.

## Sign-off

Every signoff configuration runs signoff's own decks at our simulator options (`[spice] options`, checked by `ensub check signoff-options`); without them signoff's runs took ngspice's default gmin of 1e-12 S. `signoff run signoff/kit.toml` judges the library against fresh ngspice runs of the same extracted netlists and against the kit's tables, and plants the four faults of tests/faults/ in copies of the project. Its arcs items for delay and slew stand open as 'tool:' rows in signoff/pending, because signoff places the whole load index on Z while our index includes the cell's own Z capacitance (doc/method.md). `ensub check arcs --report build/signoff/kit/report.json` stands in for those items. signoff does not simulate three_state_disable tables, and `ensub check disable` covers them. Its rebuilt item compares libs/ensub__tt_025C_1v80.lib with the sample that `ensub liberty` has just cut from the library (Liberty figures within 1 %), so a stale sample fails sign-off.

`signoff run signoff/ladder.toml -D scope=ci` and `-D scope=full` judge the ladder. signoff/ladder.toml includes signoff/ladder-ci.toml or signoff/ladder-full.toml, which `ensub signoff-scope` writes from configs/ci_ladder.toml and configs/ensub.toml, so every rung of a scope holds the same cells. The kit ships no tt table at these supplies, so the reference check is N/A there. The same load offset makes signoff's arcs items fail at every rung, and `ensub check arcs --report build/signoff/ladder-SCOPE/report.json` stands in for them. A scope that builds a corner with a committed sample (tt_025C_0v60 in the full scope) names the pair in a rebuilt entry too.

`signoff`'s last line decides: only SIGNOFF PASS is signed off. A release needs SIGNOFF PASS and an empty signoff/pending.

## Documents

- doc/method.md: benches, definitions, options and the measured figures.
- doc/study.md: the model study, its equations as implemented and their assumptions.
- doc/design_review.rst: the review findings and what covers each.
- doc/references/: the reference papers, cited by title and section.
- libs/: a small sample of the written Liberty, reports/: short reports, each naming the run that made it.
