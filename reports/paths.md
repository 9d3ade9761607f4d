# Whole timed paths

Written by `ensub check paths`. Run: `ensub --config configs/ci.toml --workers 2 check paths` at commit 5061011 in a fresh clone, on the libraries that the cold `make check WORKERS=2` run of that clone wrote at commit f025fe0 (reports/ci-budget.md), 2026-12-19.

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
