# CI budget

## Bus stages (issue 50)

`ensub check paths` at tt_025C_1v80 runs six more decks, the bus stages of ensub/busstage.py, in CI (configs/ci.toml) and in the full run. Each gives one path point. Run one by one under GNU time on this machine (the decks of a configs/ci.toml run of 2026-12-23 on the code of 13b4199), they took 5.0 s of ngspice CPU together (0.68 to 0.97 s each), 0.84 s a point, and OpenSTA times each stage twice (our library and the kit's).

Two cold runs of `.ci/run`, each in a fresh clone with CI=true, an empty HOME, no .venv and no build/, and nothing else running on the machine, 2026-12-23. The two-worker run is 13b4199 held to cores 0 and 1 with taskset, so nproc gave it two workers, and it exited 0 after 53 min 17 s (GNU time; 5952 s user and 277 s system CPU). The eight-worker run is 5e1099e, which differs from 13b4199 in reports/ci-budget.md only, on all eight cores, and it exited 0 after 14 min 53 s (5496 s user, 268 s system). In both, every stage passed, with SIGNOFF OPEN on signoff/kit.toml (arcs open) and on signoff/ladder.toml (scope ci, arcs open), and 774 tests passed. These are benchmarks, not timed tests.

| stage | 2 workers (s) | 8 workers (s) |
|---|---|---|
| signoff-options | 1 | 1 |
| extract | 4 | 2 |
| characterise (six cells at tt_025C_1v80) | 1224 | 290 |
| liberty, outcap, busload | 4 | 3 |
| check options | 78 | 22 |
| disable | 12 | 5 |
| mapping | 1 | 1 |
| paths (bus stages included) | 46 | 27 |
| signoff run signoff/kit.toml (four faults included) | 200 | 62 |
| stand-in, coverage, kit-corner | 23 | 9 |
| history | 14 | 5 |
| resistance | 3 | 1 |
| ladder: scope and devices | 3 | 2 |
| ladder: characterise (einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40) | 1448 | 378 |
| ladder: liberty, options, disable, history, mapping, paths | 70 | 35 |
| ladder: signoff, stand-in, coverage, study | 23 | 13 |
| tests | 11 | 13 |
| sum of stages | 3165 | 869 |
| whole run, install included | 3197 | 893 |

- **Runner count, two workers:** tt_025C_1v80 1135 decks (18 from the cache), 7098 table points, 2418 s of ngspice CPU (0.341 s a table point); the rungs 2789 decks (32 from the cache), 2870 s (tt_025C_1v28 384 decks and 0.160 s a table point, tt_025C_0v50 973 and 0.164 s, tt_025C_0v40 1432 and 0.159 s).
- **Runner count, eight workers:** the same decks, 2014 s at tt_025C_1v80 (0.284 s a table point) and 2802 s on the rungs (0.151, 0.161 and 0.156 s).
- The two-worker run of 467c013 below, 73.6 minutes, had a six-worker run beside it on the other cores. Quiet, the same decks and six more took 53.3 minutes, inside the 60 minutes that CI allows, and the eight-worker run took 14.9 minutes, inside the 30 at which the plan asks for faster decks, so `ensub:ci:budget` left signoff/pending.

## The full run on the rc_wires netlists (issue 34)

A cold `make run WORKERS=8 REPORTS=reports` in a fresh clone of 5129408 on this machine (8 cores, nothing else simulating beside it), 2026-12-22, started at 14:23:44 UTC and ended with exit status 1 after 3 h 7 min 53 s (GNU time; 84 987 s user and 2 459 s system CPU). This is the project's main job, not CI, so it is a benchmark and not a timed test. The characterisation counts are the runner's, from build/checks/ensub/characterise.json of that run: a deck's table points are the loads of a transition deck or the slews of a disable deck, and the CPU includes the pin decks.

| corner | decks | table points | ngspice CPU (s) | CPU a table point (s) |
|---|---|---|---|---|
| tt_025C_1v80 | 1135 | 7095 | 2073 | 0.292 |
| tt_025C_1v28 | 1033 | 6459 | 2569 | 0.398 |
| tt_025C_1v10 | 1208 | 7557 | 3084 | 0.408 |
| tt_025C_0v95 | 1750 | 10550 | 5078 | 0.481 |
| tt_025C_0v80 | 2421 | 14330 | 6805 | 0.475 |
| tt_025C_0v70 | 2692 | 16005 | 8084 | 0.505 |
| tt_025C_0v60 | 2951 | 17356 | 8138 | 0.469 |
| tt_025C_0v50 | 3323 | 20710 | 9750 | 0.471 |
| tt_025C_0v45 | 3711 | 22771 | 11676 | 0.513 |
| tt_025C_0v40 | 4205 | 25317 | 11313 | 0.447 |
| tt_025C_0v35 | 4739 | 29958 | 14134 | 0.472 |
| all eleven corners | 29168 | 178108 | 82704 | 0.464 |

250 more decks came from the cache (repeats within the run). The kit corner's 1135 decks are as many as the two-worker CI run of 467c013 below simulated there.

| stage | wall time |
|---|---|
| install (pip, into an empty .venv) | 24 s |
| `ensub run`: extraction, device bench and characterisation | 173.8 min |
| `ensub run`: the eleven libraries and every own check (outcap 132 decks and 41 s of ngspice CPU; options 960 and 2145 s; arcs 501 and 510 s; disable 164 and 160 s; history, mapping, paths and resistance) | 10.3 min |
| signoff run signoff/kit.toml | 146 s |
| signoff run signoff/ladder.toml -D scope=full | 28 s |
| stand-in on each report, coverage, ladder report | 15 s |
| ensub study | 14 s |
| whole run | 3 h 7 min 53 s |

The C-only full run of 2026-12-20 (configs/ensub.toml at 0779425, six workers) simulated 14 699 decks and characterised in 54 minutes. On the rc_wires netlists, with the point counts of the step study, eight-load probe decks and refinement's centre selection, the same corners took 29 168 decks.

## Refinement's centre selection (issue 33)

The kit configuration and the CI rungs were characterised with every cell centre probed and with the selected centres by `ensub report probes` (reports/probes.md: the report at 1568173 on 2026-12-21 with eight workers, rendered again at 467c013). Its counts are the runner's, for each way's whole characterisation of a corner: pins, tables, probes, disable and crossing decks. A deck that both ways need ran once, and each way is charged its recorded CPU. Full probing is the setting before this issue: the code of 467c013 with `[refinement] selection` empty.

| corner | decks before (every centre) | decks after (selected centres) | ngspice CPU before / after (s) |
|---|---|---|---|
| tt_025C_1v80 (six cells) | 1215 | 1153 | 3917 / 3533 |
| tt_025C_1v28 (einvp_2, einvn_1) | 418 | 394 | 729 / 639 |
| tt_025C_0v50 | 1016 | 983 | 1744 / 1624 |
| tt_025C_0v40 | 1493 | 1444 | 2409 / 2248 |
| CI scope | 4142 | 3974 | 8799 / 8044 |

Both CI runs simulated the selected way's decks: 1135 at tt_025C_1v80 and 18 from the cache, and 2789 on the rungs and 32 from the cache.

Stage times of two cold runs in fresh clones of 467c013 (selection on for every class) on this machine (8 cores), 2026-12-22. Each had no .venv, no build/ and an empty HOME.
- **Two workers:** `.ci/run` held to cores 0 and 1 with taskset, so nproc gave it two workers.
- **Eight workers:** `make check WORKERS=8` held to cores 2 to 7, so it had six processors. This is what `.ci/run` runs on an eight-core machine. It ran beside the two-worker run.

The two-worker run also had beside it, on cores 2 to 7, the report's second rendering (55 s) and a characterisation of configs/sample_0v60.toml (about 4 minutes). These are benchmarks, not timed tests. Both runs passed, with SIGNOFF OPEN on kit (faults 4 of 4) and on ladder-ci (arcs 43 of 126 in each), and 748 tests passed.

| stage | 2 workers (s) | 8 workers on six cores (s) |
|---|---|---|
| signoff-options | 1 | 1 |
| extract | 3 | 4 |
| characterise (six cells at tt_025C_1v80) | 1648 | 648 |
| liberty | 2 | 1 |
| outcap | 3 | 3 |
| busload | 1 | 0 |
| check options (with the largest-slew rerun) | 113 | 43 |
| disable | 16 | 8 |
| mapping | 1 | 1 |
| paths | 83 | 41 |
| signoff run signoff/kit.toml (four faults included) | 272 | 99 |
| stand-in | 34 | 12 |
| coverage | 2 | 2 |
| kit-corner | 2 | 1 |
| history | 24 | 8 |
| resistance | 5 | 3 |
| ladder: scope | 1 | 0 |
| ladder: devices | 2 | 2 |
| ladder: characterise (einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40) | 2008 | 784 |
| ladder: liberty | 3 | 1 |
| ladder: options | 56 | 23 |
| ladder: disable | 6 | 7 |
| ladder: history | 10 | 6 |
| ladder: mapping | 2 | 1 |
| ladder: paths | 31 | 16 |
| ladder: signoff | 11 | 5 |
| ladder: stand-in | 21 | 9 |
| ladder: coverage | 1 | 1 |
| ladder: study | 7 | 7 |
| tests | 16 | 13 |
| sum of stages | 4385 | 1750 |
| whole run, install included | 4417 | 1782 |

- **Runner count, two-worker run:**
  - tt_025C_1v80: 1135 decks, 7098 table points, 3234 s of ngspice CPU (0.456 s a table point);
  - the rungs: 2789 decks, 3969 s (tt_025C_1v28 0.221, tt_025C_0v50 0.233, tt_025C_0v40 0.217 s a table point).
- **Runner count, eight-worker run:** 3605 s at the kit corner (0.508 s a table point) and 4516 s on the rungs.

**Against the runs before this issue:**
- **Two workers:** 73.6 minutes against 125.6 at a18d42f. Two changes came between a18d42f and 467c013: eight loads a probe deck (5cec4d9) and the selection. The report puts the selection's share at 4 % of the decks and 9 % of the CPU. The rest comes from the eight-load probe decks (1766 kit decks at a18d42f against 1215 with every centre probed) and from the spread of ngspice CPU between runs, up to 1.8 times for the same decks (issue 32).
- **Eight workers:** 29.7 minutes against 21.4 at a0ceb71 (eight processors, alone) and 43.5 at 28511a8 (about six, beside a two-worker run).

The two-worker total is still past the 60 minutes that CI allows, so `ensub:ci:budget` stands with these figures.

## Point counts from the step study (issue 32)

The CI scope was characterised cold at today's setting (2000 points a window for every bench, commit 6227c17, whose decks are those of 2e0eb39) and at the counts of the step study (doc/method.md, Time step; configs/ensub.toml at e93500c), each in a fresh clone on this machine (8 cores), 2026-12-21, with `ensub characterise` on configs/ci.toml and then configs/ci_ladder.toml. The figures are the runner's own count of simulated decks, table points and ngspice CPU. A table point is a load of a transition deck or a slew of a disable deck, and the CPU includes the pin decks. This is a benchmark, not a timed test. Beside the run at 6227c17 (six workers) the study's first decks ran on two further workers. The run at e93500c had eight workers to itself for the kit corner and six from the ladder's third minute on, when the two-worker `.ci/run` below took the other two cores.

| corner | decks before | decks after | table points before / after | ngspice CPU before / after (s) | CPU a table point before / after (s) |
|---|---|---|---|---|---|
| tt_025C_1v80 (six cells) | 1785 | 1766 | 7870 / 7820 | 9247 / 6741 | 1.175 / 0.862 (0.73) |
| tt_025C_1v28 (einvp_2, einvn_1) | 622 | 622 | 2821 / 2821 | 1110 / 1077 | 0.393 / 0.382 (0.97) |
| tt_025C_0v50 | 1461 | 1457 | 6800 / 6740 | 2771 / 2676 | 0.407 / 0.397 (0.98) |
| tt_025C_0v40 | 2126 | 2122 | 9680 / 9602 | 3805 / 3754 | 0.393 / 0.391 (0.99) |
| wall time of the kit corner; of the three rungs | | | | | 28.4 min (six workers); 23.2 min (six) / 20.4 min (eight); 20.3 min (eight, then six) |

The kit corner's CPU a table point fell to 0.73 of today's, not to half: its A to Z decks run at 200 points and its disable decks at 100, but its enable decks keep 2000, because at fewer points einvn_1's enable fall_transition at 1.5 ns was further from the converged reference than today's setting, which is already past a tenth of the bound there. The rungs keep 2000 points on their data, enable and disable decks, since below the threshold today's setting is past the tenth on slow edges and no count or trtol of the study came closer at no more CPU (reports/steps.md), so their CPU a point is today's within the noise of two runs. Every table of the kit corner moved by at most 17.7 % of the bound (einvn_1's A to Z rise_transition at 0.4665 ns and 2.493 fF, 122.2 against 121.1 ps), and no arc was left out at either setting. On the rungs the data and enable tables are the same, and the disable tables moved with the disable benches' reltol and measurement, most beside a delay's zero (einvn_1's 1 to Z delay at tt_025C_0v50 and 445.2 ns, -523.1 against -338.9 ps; that arc is left out there for its crossing probe, as before). The CI ladder scope leaves out the same four disable arcs as before.

Probe decks then went from four loads to eight. einvp_2 and einvp_8 at tt_025C_1v80 were characterised with each, side by side with four workers each on six cores, in fresh clones of a18d42f: four loads took 861 decks, 3423 s of ngspice CPU (0.886 s a table point) and 1237 s of wall time, eight loads 571 decks, 3243 s (0.854 s a table point) and 1206 s. The rungs were not measured.

Stage times of `.ci/run` in fresh clones with no .venv, no build/ and an empty HOME on this machine (8 cores), 2026-12-21. The two-worker run is `.ci/run` at a18d42f (four loads to a probe deck) held to cores 0 and 1 with taskset, so that nproc gave it two workers and nothing else ran on those cores; the session's other work ran on the other six. The eight-worker run is `.ci/run` at 28511a8 (eight loads to a probe deck, and the study's guard on missing results) with nothing pinned, beside the two-worker run, so it had about six cores. The six-worker run is `.ci/run` at f58dc5a, which differs from 28511a8 in comments and the README only, held to the other six cores (nproc gave six workers) beside the last hour of the two-worker run. All three exited 0 with every stage passed, SIGNOFF OPEN on signoff/kit.toml (arcs 43 of 126 items passed, faults 4 of 4, rebuilt passed) and on signoff/ladder.toml (scope ci, arcs 43 of 126). This is a benchmark, not a timed test.

| stage | 2 workers at a18d42f (s) | 8 workers at 28511a8 (s) | 6 workers at f58dc5a (s) |
|---|---|---|---|
| signoff options | 4 | 2 | 0 |
| extract | 10 | 6 | 4 |
| characterise (six cells at tt_025C_1v80) | 3345 | 970 | 563 |
| liberty | 5 | 2 | 1 |
| outcap | 10 | 3 | 2 |
| busload | 2 | 1 | 1 |
| check options (with the largest-slew rerun) | 281 | 65 | 38 |
| disable | 56 | 13 | 7 |
| mapping | 2 | 1 | 1 |
| paths | 160 | 67 | 33 |
| signoff run signoff/kit.toml (four faults included) | 481 | 170 | 92 |
| stand in | 68 | 20 | 11 |
| coverage | 3 | 2 | 1 |
| kit corner | 4 | 3 | 2 |
| history | 44 | 14 | 8 |
| resistance | 5 | 5 | 2 |
| ladder: scope | 2 | 1 | 1 |
| ladder: devices | 3 | 3 | 2 |
| ladder: characterise (einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40) | 2827 | 1083 | 727 |
| ladder: liberty | 2 | 2 | 1 |
| ladder: options | 50 | 38 | 21 |
| ladder: disable | 5 | 9 | 5 |
| ladder: history | 10 | 8 | 4 |
| ladder: mapping | 1 | 2 | 1 |
| ladder: paths | 26 | 20 | 12 |
| ladder: signoff | 8 | 6 | 3 |
| ladder: stand in | 16 | 10 | 8 |
| ladder: coverage | 1 | 2 | 1 |
| ladder: study | 6 | 9 | 6 |
| tests | 12 | 21 | 13 |
| whole run | 7536 | 2610 | 1600 |

The eight-worker run's runner count: tt_025C_1v80 1197 decks, 7744 table points, 5688 s of ngspice CPU (0.735 s a table point); tt_025C_1v28 0.347, tt_025C_0v50 0.362 and tt_025C_0v40 0.342 s a table point (1481 decks, 9530 points, 3263 s). The six-worker run simulated the same decks in 3095 s at the kit corner (0.400 s a table point) and 2078 s at tt_025C_0v40 (0.218 s). The two-worker run's kit corner took 1766 decks and 5696 s (0.728 s a table point), and its tt_025C_0v40 2533 s (0.264 s). The ngspice CPU of the same decks thus varied by a factor of 1.8 between runs of the same hour on this machine (it is a virtual machine whose eight processors show no shared cores), so CPU figures of different runs are only indicative, and the before and after columns of the table above come from runs of the same kind (eight processes on eight processors) taken one hour apart. The ratios within reports/steps.md, whose settings ran interleaved in one run, are the firmer figure: the kit corner's A to Z decks took 0.39 of today's CPU at 200 points and its disable decks 0.32 at 100.

The two-worker total, 125.6 minutes, is past the 60 minutes that CI allows, and the eight-worker total, 43.5 minutes with about six processors free, is past the 30 minutes at which the plan asks for faster decks; the six-worker run took 26.7 minutes in a faster hour. `ensub:ci:budget` stands with these figures.

## Corners side by side on one pool (issue 23)

Stage times of `.ci/run` (eight workers) in a fresh clone at commit cfa8469 on this machine (8 cores), 2026-12-21, with no .venv, no build/ and an empty HOME. A full run of configs/ensub.toml ran beside it at nice 19, so it took the cores only when CI left them idle. This is a benchmark, not a timed test. Every stage passed and the run exited 0 after 46.6 minutes, with SIGNOFF OPEN on signoff/kit.toml (arcs 41 of 126 items passed, faults 4 of 4) and on signoff/ladder.toml (scope ci, arcs 43 of 126).

| stage | 8 workers at cfa8469 (s) | 8 workers at cbb5112 (s) |
|---|---|---|
| characterise (six cells at tt_025C_1v80) | 1199 (1785 decks, 8245 s of ngspice CPU) | 1314 (1785 decks, 8860 s) |
| check options | 88 | 110 |
| check paths | 105 | 120 |
| signoff run signoff/kit.toml (four faults included) | 177 | 418 |
| ladder: characterise (einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40) | 975 (4209 decks, 6535 s) | 1574 (4792 decks, 8469 s) |
| every other stage | 209 | 315 |
| whole run | 2798 | 3851 |

The three rungs of the ladder now refine side by side on one pool of eight ngspice processes (doc/method.md, Simulation), so the long decks that end one rung's round run beside the other rungs' decks: the ladder's ngspice CPU was 6.7 times its wall time, against 5.4 times at cbb5112. The rungs also went back to twelve points in five rounds (8534f4b), which ran 583 fewer decks. The kit corner is one corner and gained nothing from the change. The fault builds use eight workers since 8534f4b. The whole run is inside the 60 minutes that CI allows and still past the 30 minutes at which the plan asks for faster decks, so `ensub:ci:budget` stands. No cold two-worker run was made for this change.

## With every cell centre probed (issue 23)

Stage times of `.ci/run` (eight workers) in a fresh clone at commit cbb5112 on this machine (8 cores), 2026-12-21, with no .venv, no build/ and an empty HOME, and nothing else running, beside the `.ci/run` at d1de4c0 of the section below. This is a benchmark, not a timed test. Every stage passed and the run exited 0 after 64.1 minutes, with SIGNOFF OPEN on signoff/kit.toml (arcs 41 of 126 items passed, faults 4 of 4) and on signoff/ladder.toml (scope ci, arcs 47 of 126), both at our simulator options.

| stage | 8 workers at cbb5112 (s) | 8 workers at d1de4c0 (s) |
|---|---|---|
| characterise (six cells at tt_025C_1v80) | 1314 (1785 decks, 8860 s of ngspice CPU) | 708 (606 decks, 3509 s) |
| check options | 110 | 118 |
| check paths | 120 | 154 |
| signoff run signoff/kit.toml (four faults included) | 418 | 288 |
| ladder: characterise (einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40) | 1574 (4792 decks, 8469 s) | 720 (1555 decks, 2911 s) |
| every other stage | 315 | 310 |
| whole run | 3851 | 2298 |

The centre of every cell is probed in every refinement round (doc/method.md, Grids), so the kit characterisation simulated three times the decks and two and a half times the ngspice CPU. The kit grids met every probe after three rounds with up to 24 points per axis. In this run the rungs also refined up to 24 points in six rounds, and their decks held at most four probe loads each, so the ladder characterisation ran 4792 shorter decks; its CPU was only 5.4 times its wall time on eight workers, because the slowest rung's long decks ended each round. The signoff stage took longer because the einvn_1 fault rebuilt its cell with two workers.

After this run (8534f4b) the rungs went back to twelve points in five rounds, which on the CI rungs left no arc out while 24 added points only in ranges that the crossing cuts removed, and every fault build in signoff/kit.toml uses eight workers. The whole run stays past the 30 minutes at which the plan asks for faster decks, so `ensub:ci:budget` stands in signoff/pending; at 64.1 minutes this run was also past the 60 minutes that the brief allows CI, and the time of the run at 8534f4b is in the closing note of issue 23.

## With the rc_wires netlists (issue 18)

Stage times of `make check WORKERS=2` in a fresh clone at commit 0321d8c on this machine (8 cores, two ngspice workers), 2026-12-20, with no .venv, no build/ and an empty HOME, beside the same `.ci/run` at eight workers on the tree of d1de4c0 in another fresh clone. Beside the two-worker run the session also characterised two netlist candidates from an empty cache with six workers in its first 11 minutes, ran CI's ladder scope with five workers from minute 19 to 33, and ran the eight-worker `.ci/run` from minute 46 to the end, so both columns include contention. This is a benchmark, not a timed test. The two-worker run at 0321d8c failed five stages, each fixed before d1de4c0: signoff's fault item and the stand-in (signoff's items at a table bend, read since cb67474), the kit history (three new misses, listed since c5dcef9), and the ladder history and paths (two rows that rc_wires meets, removed in 4e151db, and three arrivals of 52 to 81 us that moved by one float spacing over the SDF round trip). d1de4c0 let those arrivals pass on a bound of two float spacings; that bound was taken back afterwards, and the three moves stand in signoff/pending against the 0.5 ps bound. The eight-worker run at d1de4c0 passed every stage and exited 0, with SIGNOFF OPEN on signoff/kit.toml (faults 4 of 4, rebuilt passed) and on signoff/ladder.toml (scope ci).

| stage | 2 workers at 0321d8c (s) | 8 workers at d1de4c0 (s) |
|---|---|---|
| extract | 5 | 8 |
| characterise (six cells at tt_025C_1v80, 606 decks) | 1554 | 708 |
| liberty | 2 | 3 |
| check outcap | 6 | 4 |
| check busload | 1 | 1 |
| check options | 215 | 118 |
| check disable | 52 | 31 |
| check mapping | 2 | 2 |
| check paths | 272 | 154 |
| signoff run signoff/kit.toml (four faults included) | 151 (fault item failed) | 288 |
| check arcs (stand-in) | 2 (failed) | 23 |
| check coverage | 2 | 3 |
| report kit-corner | 3 | 3 |
| check history | 30 (failed) | 14 |
| check resistance | 6 | 6 |
| ladder: signoff-scope ci against the committed file | 1 | 2 |
| ladder: devices | 3 | 3 |
| ladder: characterise (einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40, 1555 decks) | 1772 | 720 |
| ladder: liberty | 2 | 2 |
| ladder: check options | 69 | 25 |
| ladder: check disable | 15 | 10 |
| ladder: check history | 19 (failed) | 7 |
| ladder: check mapping | 2 | 2 |
| ladder: check paths | 132 (failed) | 41 |
| ladder: signoff run signoff/ladder.toml -D scope=ci | 15 | 9 |
| ladder: check arcs (stand-in) | 46 | 13 |
| ladder: check coverage | 3 | 2 |
| ladder: study | 16 | 12 |
| pytest (597 and 603 tests) | 34 | 23 |
| whole run | 4476 | 2298 |

The kit characterisation took 1554 s at two workers, against 383 s for the C-only netlists at 7370006, and the ladder characterisation 1772 s against 520 s. The resistance netlists cost about twice the ngspice time a deck at the kit corner (reports/netlists.md: 4.62 s against 2.39 s with every core busy), and the rest of the difference is the contention above. The eight-worker total, 38.3 minutes, is inside the 60 minutes that CI allows but past the 30 minutes at which the plan asks for faster decks, so it stands in signoff/pending as `ensub:ci:budget`.

## With the ladder CI scope at 1v28, 0v50 and 0v40

Stage times of `make check WORKERS=2` in a fresh clone at commit 0779425 on this machine (8 cores, two ngspice workers), 2026-12-20, with no .venv and no build/. Beside it the full run of configs/ensub.toml characterised with six workers, so the machine had all eight cores busy and these times include that contention. This is a benchmark, not a timed test. Every stage passed and `make check` exited 0, with SIGNOFF OPEN on signoff/kit.toml (faults 4 of 4) and on signoff/ladder.toml (scope ci), arcs open on 'tool:' rows only.

| stage | time (s) |
|---|---|
| install (.venv, pip), the total less the stages | about 17 |
| extract | 3 |
| characterise (six cells at tt_025C_1v80, 616 decks simulated, 122 from the cache) | 383 |
| liberty | 1 |
| check outcap | 3 |
| check busload | 0 |
| check options | 57 |
| check disable | 13 |
| check mapping | 1 |
| check paths | 51 |
| signoff run signoff/kit.toml (four faults included, 109 s) | 118 |
| check arcs (stand-in) | 17 |
| check coverage | 2 |
| report kit-corner | 1 |
| check history | 10 |
| ladder: signoff-scope ci against the committed file | 1 |
| ladder: devices | 2 |
| ladder: characterise (einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40, 1564 decks simulated, 485 from the cache) | 520 |
| ladder: liberty | 1 |
| ladder: check options | 27 |
| ladder: check disable (with the subtraction record) | 8 |
| ladder: check history | 7 |
| ladder: check mapping | 1 |
| ladder: check paths (12 cases of synth/tristate_bus_inverting.v and 16 bus cases per rung) | 39 |
| ladder: signoff run signoff/ladder.toml -D scope=ci | 5 |
| ladder: check arcs (stand-in) | 15 |
| ladder: check coverage | 1 |
| pytest (465 tests) | 8 |
| whole `make check` | 1312 |

The CI total is 21.9 minutes on two workers, inside the 40 minutes that the plan allows. The kit characterisation took 383 s, against 798 s at 22faa5d for the same 738 decks, whose only change is the hold of the enable bench: a conductance that follows its control voltage (doc/method.md, Enable arcs) instead of an ngspice switch. The ladder stages take 10.5 minutes for three rungs, against 9.5 minutes for two at 22faa5d.

The ladder study stage (`ensub study` on the CI scope, issue 11) came after these figures. It took 3 s in the `.ci/run` of commit 7397004 on a fresh clone with eight workers, and the device bench's two extra window sweeps per device kept the ladder devices stage at 1 s there.

## With the ladder CI scope at 1v28 and 0v80 (issue 9)


Stage times of `make check WORKERS=2` in a fresh clone at commit 22faa5d on this machine (8 cores, two ngspice workers), 2026-12-20, with no .venv and no build/. Beside it the session ran two short signoff runs of the ladder and edited files. This is a benchmark, not a timed test. Every stage passed, with SIGNOFF OPEN on signoff/kit.toml and on signoff/ladder.toml (scope ci).

| stage | time (s) |
|---|---|
| install (.venv, pip), the total less the stages | about 42 |
| extract | 6 |
| characterise (six cells at tt_025C_1v80, 616 decks simulated, 122 from the cache) | 798 |
| liberty | 2 |
| check outcap | 4 |
| check busload | 1 |
| check options (now also with the step ten times smaller) | 109 |
| check disable | 23 |
| check mapping | 1 |
| check paths | 82 |
| signoff run signoff/kit.toml (four faults included) | 155 |
| check arcs (stand-in) | 28 |
| check coverage | 2 |
| report kit-corner | 2 |
| check history (25 decks) | 15 |
| ladder: signoff-scope ci against the committed file | 1 |
| ladder: devices | 2 |
| ladder: characterise (einvp_2 and einvn_1 at tt_025C_1v28 and tt_025C_0v80, 678 decks simulated, 100 from the cache) | 454 |
| ladder: liberty | 2 |
| ladder: check options | 39 |
| ladder: check disable | 8 |
| ladder: check history | 7 |
| ladder: check mapping | 1 |
| ladder: check paths (12 cases of synth/tristate_bus_inverting.v and 16 bus cases per rung) | 37 |
| ladder: signoff run signoff/ladder.toml -D scope=ci | 5 |
| ladder: check arcs (stand-in) | 12 |
| ladder: check coverage | 2 |
| pytest (428 tests) | 8 |
| whole `make check` | 1849 |

The CI total is 30.8 minutes on two workers, inside the 40 minutes that the plan allows. The ladder stages add 9.5 minutes. The kit characterisation took 798 s, against 534 s at 00bf70b for the same 738 decks. In that time the charge benches gained three current measures per state, every PWL time point went to twelve digits, and the hold switch started closing over 10 ps. The difference was not traced further.

## Kit corner only (issue 8 and before)

Stage times of `make check WORKERS=2` in a fresh clone on this machine (8 cores, two ngspice workers), 2026-12-19, at three commits. Each run started with no .venv and no build/, and covers all six cells at tt_025C_1v80. Beside the run at 3e43808 a second characterisation ran on two further cores (the per-cell runs below), so its times include some contention; beside the run at f025fe0 the session ran OpenSTA and Yosys trials, and beside the run at 00bf70b one `ensub check paths` with three workers and a signoff reference run. This is a benchmark, not a timed test.

| stage | 3e43808 (s) | f025fe0 (s) | 00bf70b (s) |
|---|---|---|---|
| install (.venv, pip), the total less the stages | about 26 | about 24 | about 22 |
| extract | 3 | 4 | 4 |
| characterise (six cells, 738 decks) | 551 | 548 | 534 |
| liberty | 1 | 1 | 1 |
| check outcap | 3 | 3 | 3 |
| check busload | | | 1 |
| check options | 17 | 15 | 18 |
| check disable | 21 | 19 | 22 |
| check mapping | | 1 | 2 |
| check paths (16 decks, four OpenSTA runs and one Yosys run; at 00bf70b also 48 bus decks and 24 OpenSTA runs) | | 30 | 81 |
| signoff run signoff/kit.toml (four faults included, 101 s, 94 s and 116 s) | 109 | 102 | 124 |
| check arcs (stand-in) | 19 | 20 | 22 |
| check coverage | 2 | 1 | 1 |
| report kit-corner | 1 | 1 | 2 |
| pytest (113, 177 and 213 tests) | 4 | 5 | 6 |
| whole `make check` | 757 | 774 | 843 |

The CI total is 12.9 minutes on two workers at f025fe0 and 14.1 minutes at 00bf70b, which added the bus paths and the busload check, inside the 40 minutes that the plan allows a CI stage set. CI itself runs with one worker per core.

## Per cell

Characterisation of one cell alone at tt_025C_1v80 with `ensub --config configs/ci.toml --workers 2 characterise --cell CELL`, cold cache, in a second fresh clone at the same commit and on the same day. Decks from the cache are repeats within the run (a probe that falls on a point already simulated).

| cell | devices | decks simulated | from the cache | time (s) |
|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_2 | 12 | 78 | 14 | 48 |
| sky130_fd_sc_hd__ebufn_8 | 38 | 80 | 14 | 128 |
| sky130_fd_sc_hd__einvn_1 | 6 | 92 | 18 | 41 |
| sky130_fd_sc_hd__einvn_4 | 18 | 96 | 10 | 84 |
| sky130_fd_sc_hd__einvp_2 | 10 | 119 | 29 | 70 |
| sky130_fd_sc_hd__einvp_8 | 34 | 151 | 37 | 199 |

The sum, 570 s, matches the six-cell characterise stage above. einvp_8 costs most, because refinement added slew and load points to its fall tables and every deck carries 34 devices.
