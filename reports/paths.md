# Whole timed paths

Written by `ensub check paths`. Run: `ensub --config configs/ci.toml --workers 3 check paths` at commit 00bf70b on the libraries of configs/ci.toml built at 66d2682 (the same library file, sha256 b8117e5388d6, and the same bus arrivals as the .ci/run of bb8be70 on a fresh clone), 2026-12-19 23:44 UTC.

synth/tristate_bus.v is mapped by Yosys (synth/map.tcl) onto the library; OpenSTA (sta/paths.tcl) times
each case with set_case_analysis on the held inputs, set_input_transition on every input and set_load on
the outputs. ngspice simulates the whole mapped design, every cell from its Magic netlist, with the same
held inputs, loads and input slew (the kit's driver waveform). Arrival runs from 50 % of the start port to
50 % of the end port; error is STA minus ngspice over ngspice; the bound is 10 % per path. The
last two columns time the same netlist with the kit's own Liberty at the kit corner, for comparison only: no
bound is set on them.
Settings: light: input slew 100 ps, loads m 5 fF, q 10 fF, y 20 fF; heavy: input slew 500 ps, loads m 20 fF, q 50 fF, y 100 fF.

Paths:
- data: d0 through ebufn_2, einvn_1, einvp_2 and einvn_4 to q, data arcs only
- enable: oe0_n falling, through the three_state_enable arc of ebufn_2, then einvn_1, einvp_2 and einvn_4 to q
- largest: d2 through einvp_2, einvp_8 and ebufn_8 to y
- smallest: d1 through ebufn_2 and einvn_1 to m

| corner | setting | path | start | end | STA (ps) | ngspice (ps) | error | STA on the kit's library (ps) | its error |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | light | data | d0 rise | q fall | 632.3 | 677.8 | -6.7 % | 621.5 | -8.3 % |
| tt_025C_1v80 | light | data | d0 fall | q rise | 682.7 | 696.0 | -1.9 % | 641.0 | -7.9 % |
| tt_025C_1v80 | light | enable | oe0_n fall | q fall | 598.3 | 641.1 | -6.7 % | 594.4 | -7.3 % |
| tt_025C_1v80 | light | enable | oe0_n fall | q rise | 647.2 | 657.1 | -1.5 % | 612.5 | -6.8 % |
| tt_025C_1v80 | light | largest | d2 rise | y rise | 353.6 | 338.9 | +4.4 % | 396.6 | +17.0 % |
| tt_025C_1v80 | light | largest | d2 fall | y fall | 509.1 | 533.5 | -4.6 % | 511.6 | -4.1 % |
| tt_025C_1v80 | light | smallest | d1 rise | m fall | 254.3 | 277.7 | -8.4 % | 260.1 | -6.4 % |
| tt_025C_1v80 | light | smallest | d1 fall | m rise | 386.5 | 386.6 | -0.0 % | 351.0 | -9.2 % |
| tt_025C_1v80 | heavy | data | d0 rise | q fall | 961.4 | 1025.3 | -6.2 % | 942.9 | -8.0 % |
| tt_025C_1v80 | heavy | data | d0 fall | q rise | 1333.0 | 1350.1 | -1.3 % | 1266.7 | -6.2 % |
| tt_025C_1v80 | heavy | enable | oe0_n fall | q fall | 967.7 | 1046.9 | -7.6 % | 947.1 | -9.5 % |
| tt_025C_1v80 | heavy | enable | oe0_n fall | q rise | 1273.9 | 1285.6 | -0.9 % | 1211.6 | -5.8 % |
| tt_025C_1v80 | heavy | largest | d2 rise | y rise | 642.4 | 621.6 | +3.4 % | 745.9 | +20.0 % |
| tt_025C_1v80 | heavy | largest | d2 fall | y fall | 744.4 | 762.4 | -2.4 % | 763.1 | +0.1 % |
| tt_025C_1v80 | heavy | smallest | d1 rise | m fall | 428.9 | 444.9 | -3.6 % | 434.3 | -2.4 % |
| tt_025C_1v80 | heavy | smallest | d1 fall | m rise | 780.0 | 786.6 | -0.8 % | 714.9 | -9.1 % |

Largest error: -8.4 % (tt_025C_1v80 light smallest:d1-rise:m-fall).

## Sum of arcs

The data path's arrival against the sum of its arcs, each read from the library's own tables by
ensub.interp at the slew and net capacitance that OpenSTA reports at its pins, the edge carried from arc to
arc by each arc's timing_sense (bound 1 %).

| setting | case | sum (ps) | STA (ps) | difference |
|---|---|---|---|---|
| light | data:d0-rise:q-fall | 632.32 | 632.25 | +0.010 % |
| light | data:d0-fall:q-rise | 682.75 | 682.72 | +0.004 % |
| heavy | data:d0-rise:q-fall | 961.47 | 961.41 | +0.007 % |
| heavy | data:d0-fall:q-rise | 1333.01 | 1332.98 | +0.002 % |

## SDF

OpenSTA writes the SDF (write_sdf) and a second OpenSTA run reads it back (read_sdf); every arrival must
stay within 0.5 ps. OpenSTA 3.1.0 writes each three-state arc as an IOPATH with two values,
which read_sdf does not annotate onto the three_state_enable and three_state_disable arcs; those arcs are
counted here and listed in signoff/pending.

| setting | cell arcs | annotated | three-state, not annotated | other, not annotated |
|---|---|---|---|---|
| light | 24 | 8 | 16 | 0 |
| heavy | 24 | 8 | 16 | 0 |

## Bus paths

Each cell drives a bus net z from A with its enable on, beside 1 or 3 disabled copies of the
same cell whose A is held at 0 or at 1. The input slew is 50 ps and z carries
5 fF. OpenSTA sums every driver's Z pin capacitance on z; ngspice runs the extracted
netlist of every driver. The bound is 10 % per case. A miss stands in signoff/pending under
ensub:bus:CORNER/CELL/Noff/Astate/EDGE.

| corner | cell | disabled drivers | their A | bus edge | net in STA (fF) | STA (ps) | ngspice (ps) | error | STA on the kit's library (ps) | its error | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | ebufn_2 | 1 | 0 | rise | 9.50 | 156.9 | 183.3 | -14.4 % | 170.7 | -6.9 % | listed miss |
| tt_025C_1v80 | ebufn_2 | 1 | 0 | fall | 9.50 | 163.7 | 163.8 | -0.1 % | 152.2 | -7.1 % | pass |
| tt_025C_1v80 | ebufn_2 | 1 | 1 | rise | 9.50 | 156.9 | 156.8 | +0.1 % | 170.7 | +8.9 % | pass |
| tt_025C_1v80 | ebufn_2 | 1 | 1 | fall | 9.50 | 163.7 | 176.3 | -7.1 % | 152.2 | -13.7 % | pass |
| tt_025C_1v80 | ebufn_2 | 3 | 0 | rise | 14.00 | 193.7 | 274.5 | -29.4 % | 219.4 | -20.1 % | listed miss |
| tt_025C_1v80 | ebufn_2 | 3 | 0 | fall | 14.00 | 178.9 | 179.2 | -0.1 % | 170.1 | -5.1 % | pass |
| tt_025C_1v80 | ebufn_2 | 3 | 1 | rise | 14.00 | 193.7 | 193.7 | -0.0 % | 219.4 | +13.2 % | pass |
| tt_025C_1v80 | ebufn_2 | 3 | 1 | fall | 14.00 | 178.9 | 213.7 | -16.3 % | 170.1 | -20.4 % | listed miss |
| tt_025C_1v80 | ebufn_8 | 1 | 0 | rise | 21.78 | 124.3 | 147.4 | -15.7 % | 152.6 | +3.5 % | listed miss |
| tt_025C_1v80 | ebufn_8 | 1 | 0 | fall | 21.78 | 153.8 | 153.5 | +0.2 % | 163.2 | +6.3 % | pass |
| tt_025C_1v80 | ebufn_8 | 1 | 1 | rise | 21.78 | 124.3 | 123.9 | +0.3 % | 152.6 | +23.1 % | pass |
| tt_025C_1v80 | ebufn_8 | 1 | 1 | fall | 21.78 | 153.8 | 166.9 | -7.9 % | 163.2 | -2.2 % | pass |
| tt_025C_1v80 | ebufn_8 | 3 | 0 | rise | 38.55 | 159.6 | 232.4 | -31.3 % | 211.3 | -9.1 % | listed miss |
| tt_025C_1v80 | ebufn_8 | 3 | 0 | fall | 38.55 | 170.5 | 170.4 | +0.0 % | 188.5 | +10.6 % | pass |
| tt_025C_1v80 | ebufn_8 | 3 | 1 | rise | 38.55 | 159.6 | 159.2 | +0.3 % | 211.3 | +32.7 % | pass |
| tt_025C_1v80 | ebufn_8 | 3 | 1 | fall | 38.55 | 170.5 | 203.6 | -16.3 % | 188.5 | -7.4 % | listed miss |
| tt_025C_1v80 | einvn_1 | 1 | 0 | rise | 8.53 | 165.0 | 164.7 | +0.2 % | 154.0 | -6.5 % | pass |
| tt_025C_1v80 | einvn_1 | 1 | 0 | fall | 8.53 | 71.4 | 80.8 | -11.7 % | 68.2 | -15.7 % | listed miss |
| tt_025C_1v80 | einvn_1 | 1 | 1 | rise | 8.53 | 165.0 | 186.8 | -11.7 % | 154.0 | -17.5 % | listed miss |
| tt_025C_1v80 | einvn_1 | 1 | 1 | fall | 8.53 | 71.4 | 71.5 | -0.1 % | 68.2 | -4.6 % | pass |
| tt_025C_1v80 | einvn_1 | 3 | 0 | rise | 12.06 | 219.6 | 219.0 | +0.3 % | 211.2 | -3.6 % | pass |
| tt_025C_1v80 | einvn_1 | 3 | 0 | fall | 12.06 | 90.5 | 120.7 | -25.0 % | 87.8 | -27.2 % | listed miss |
| tt_025C_1v80 | einvn_1 | 3 | 1 | rise | 12.06 | 219.6 | 285.0 | -22.9 % | 211.2 | -25.9 % | listed miss |
| tt_025C_1v80 | einvn_1 | 3 | 1 | fall | 12.06 | 90.5 | 90.9 | -0.4 % | 87.8 | -3.4 % | pass |
| tt_025C_1v80 | einvn_4 | 1 | 0 | rise | 12.34 | 78.8 | 78.9 | -0.1 % | 90.6 | +14.9 % | pass |
| tt_025C_1v80 | einvn_4 | 1 | 0 | fall | 12.34 | 40.0 | 48.2 | -17.1 % | 46.6 | -3.4 % | listed miss |
| tt_025C_1v80 | einvn_4 | 1 | 1 | rise | 12.34 | 78.8 | 104.7 | -24.7 % | 90.6 | -13.5 % | listed miss |
| tt_025C_1v80 | einvn_4 | 1 | 1 | fall | 12.34 | 40.0 | 40.3 | -0.6 % | 46.6 | +15.8 % | pass |
| tt_025C_1v80 | einvn_4 | 3 | 0 | rise | 19.67 | 109.1 | 109.6 | -0.4 % | 132.7 | +21.1 % | pass |
| tt_025C_1v80 | einvn_4 | 3 | 0 | fall | 19.67 | 50.4 | 77.6 | -35.0 % | 61.5 | -20.7 % | listed miss |
| tt_025C_1v80 | einvn_4 | 3 | 1 | rise | 19.67 | 109.1 | 187.3 | -41.8 % | 132.7 | -29.1 % | listed miss |
| tt_025C_1v80 | einvn_4 | 3 | 1 | fall | 19.67 | 50.4 | 50.8 | -0.8 % | 61.5 | +21.1 % | pass |
| tt_025C_1v80 | einvp_2 | 1 | 0 | rise | 8.72 | 99.7 | 99.8 | -0.1 % | 103.6 | +3.8 % | pass |
| tt_025C_1v80 | einvp_2 | 1 | 0 | fall | 8.72 | 47.6 | 56.4 | -15.6 % | 53.9 | -4.4 % | listed miss |
| tt_025C_1v80 | einvp_2 | 1 | 1 | rise | 8.72 | 99.7 | 127.0 | -21.5 % | 103.6 | -18.4 % | listed miss |
| tt_025C_1v80 | einvp_2 | 1 | 1 | fall | 8.72 | 47.6 | 47.7 | -0.2 % | 53.9 | +13.0 % | pass |
| tt_025C_1v80 | einvp_2 | 3 | 0 | rise | 12.44 | 130.2 | 130.6 | -0.4 % | 142.9 | +9.4 % | pass |
| tt_025C_1v80 | einvp_2 | 3 | 0 | fall | 12.44 | 57.9 | 87.1 | -33.6 % | 68.8 | -21.0 % | listed miss |
| tt_025C_1v80 | einvp_2 | 3 | 1 | rise | 12.44 | 130.2 | 212.2 | -38.7 % | 142.9 | -32.6 % | listed miss |
| tt_025C_1v80 | einvp_2 | 3 | 1 | fall | 12.44 | 57.9 | 58.3 | -0.8 % | 68.8 | +17.9 % | pass |
| tt_025C_1v80 | einvp_8 | 1 | 0 | rise | 20.23 | 69.8 | 69.8 | +0.0 % | 92.4 | +32.4 % | pass |
| tt_025C_1v80 | einvp_8 | 1 | 0 | fall | 20.23 | 36.7 | 45.3 | -18.9 % | 48.7 | +7.6 % | listed miss |
| tt_025C_1v80 | einvp_8 | 1 | 1 | rise | 20.23 | 69.8 | 94.3 | -26.0 % | 92.4 | -2.0 % | listed miss |
| tt_025C_1v80 | einvp_8 | 1 | 1 | fall | 20.23 | 36.7 | 37.1 | -0.9 % | 48.7 | +31.4 % | pass |
| tt_025C_1v80 | einvp_8 | 3 | 0 | rise | 35.47 | 101.3 | 101.7 | -0.4 % | 144.9 | +42.5 % | pass |
| tt_025C_1v80 | einvp_8 | 3 | 0 | fall | 35.47 | 48.3 | 74.6 | -35.3 % | 68.2 | -8.6 % | listed miss |
| tt_025C_1v80 | einvp_8 | 3 | 1 | rise | 35.47 | 101.3 | 175.9 | -42.4 % | 144.9 | -17.6 % | listed miss |
| tt_025C_1v80 | einvp_8 | 3 | 1 | fall | 35.47 | 48.3 | 48.6 | -0.7 % | 68.2 | +40.2 % | pass |

Largest error: -42.4 % (tt_025C_1v80 einvp_8/3off/A1:a-fall:z-rise); 22 of 48 cases miss the bound.
