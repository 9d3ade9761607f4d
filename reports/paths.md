# Whole timed paths

Written by `ensub check paths`. Run: make run at 5129408 on the rc_wires netlists, 2026-12-22, eight workers.

Yosys (synth/map.tcl) maps onto each library the design whose cells are exactly the library's:
- synth/tristate_bus.v: ebufn_2, ebufn_8, einvn_1, einvn_4, einvp_2, einvp_8
- synth/tristate_bus_inverting.v: einvn_1, einvp_2

OpenSTA (sta/paths.tcl) times each case with set_case_analysis on the held inputs, set_input_transition on
every input and set_load on the outputs. ngspice simulates the whole mapped design, every cell from its
Magic netlist, with the same held inputs, loads and input slew (the kit's driver waveform). Arrival runs
from 50 % of the start port to 50 % of the end port; error is STA minus ngspice over ngspice; the bound is
10 % per path. The last two columns time the same netlist with the kit's own Liberty at the kit
corner, for comparison only: no bound is set on them.

## Designs

| corner | design | mapped cells |
|---|---|---|
| tt_025C_1v80 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_1v28 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_1v10 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v95 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v80 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v60 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v50 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v45 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v40 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |

Paths of synth/tristate_bus.v:
- data: d0 through ebufn_2, einvn_1, einvp_2 and einvn_4 to q, data arcs only
- enable: oe0_n falling, through the three_state_enable arc of ebufn_2, then einvn_1, einvp_2 and einvn_4 to q
- largest: d2 through einvp_2, einvp_8 and ebufn_8 to y
- smallest: d1 through ebufn_2 and einvn_1 to m

Settings of synth/tristate_bus.v: light: input slew 100 ps, loads m 5 fF, q 10 fF, y 20 fF; heavy: input slew 500 ps, loads m 20 fF, q 50 fF, y 100 fF.

## Paths

| corner | setting | path | start | end | STA (ps) | ngspice (ps) | error | STA on the kit's library (ps) | its error |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | light | data | d0 rise | q fall | 676.2 | 721.9 | -6.3 % | 621.5 | -13.9 % |
| tt_025C_1v80 | light | data | d0 fall | q rise | 733.1 | 747.8 | -2.0 % | 641.0 | -14.3 % |
| tt_025C_1v80 | light | enable | oe0_n fall | q fall | 651.2 | 694.7 | -6.3 % | 594.4 | -14.4 % |
| tt_025C_1v80 | light | enable | oe0_n fall | q rise | 699.2 | 710.9 | -1.6 % | 612.5 | -13.8 % |
| tt_025C_1v80 | light | largest | d2 rise | y rise | 375.3 | 367.5 | +2.1 % | 389.5 | +6.0 % |
| tt_025C_1v80 | light | largest | d2 fall | y fall | 554.5 | 580.3 | -4.5 % | 511.6 | -11.8 % |
| tt_025C_1v80 | light | smallest | d1 rise | m fall | 264.7 | 289.7 | -8.6 % | 260.1 | -10.2 % |
| tt_025C_1v80 | light | smallest | d1 fall | m rise | 400.9 | 402.3 | -0.4 % | 351.0 | -12.8 % |
| tt_025C_1v80 | heavy | data | d0 rise | q fall | 1010.5 | 1083.9 | -6.8 % | 937.4 | -13.5 % |
| tt_025C_1v80 | heavy | data | d0 fall | q rise | 1400.4 | 1422.3 | -1.5 % | 1266.7 | -10.9 % |
| tt_025C_1v80 | heavy | enable | oe0_n fall | q fall | 1033.0 | 1118.6 | -7.7 % | 941.6 | -15.8 % |
| tt_025C_1v80 | heavy | enable | oe0_n fall | q rise | 1341.3 | 1358.0 | -1.2 % | 1211.6 | -10.8 % |
| tt_025C_1v80 | heavy | largest | d2 rise | y rise | 690.2 | 669.7 | +3.1 % | 744.8 | +11.2 % |
| tt_025C_1v80 | heavy | largest | d2 fall | y fall | 798.5 | 819.0 | -2.5 % | 763.1 | -6.8 % |
| tt_025C_1v80 | heavy | smallest | d1 rise | m fall | 438.9 | 457.7 | -4.1 % | 434.3 | -5.1 % |
| tt_025C_1v80 | heavy | smallest | d1 fall | m rise | 797.4 | 805.1 | -1.0 % | 714.9 | -11.2 % |
| tt_025C_1v28 | light | data | d0 rise | q fall | 1855.1 | 1943.3 | -4.5 % | not run | |
| tt_025C_1v28 | light | data | d0 fall | q rise | 1898.3 | 1946.2 | -2.5 % | not run | |
| tt_025C_1v28 | light | enable | oe0_n fall | q fall | 1802.7 | 1885.0 | -4.4 % | not run | |
| tt_025C_1v28 | light | enable | oe0_n fall | q rise | 1819.9 | 1856.8 | -2.0 % | not run | |
| tt_025C_1v28 | light | largest | d2 rise | y rise | 833.0 | 862.7 | -3.4 % | not run | |
| tt_025C_1v28 | light | largest | d2 fall | y fall | 1573.2 | 1616.2 | -2.7 % | not run | |
| tt_025C_1v28 | light | smallest | d1 rise | m fall | 610.1 | 681.5 | -10.5 % | not run | |
| tt_025C_1v28 | light | smallest | d1 fall | m rise | 1013.4 | 1015.7 | -0.2 % | not run | |
| tt_025C_1v28 | heavy | data | d0 rise | q fall | 2555.5 | 2750.8 | -7.1 % | not run | |
| tt_025C_1v28 | heavy | data | d0 fall | q rise | 3722.7 | 3757.0 | -0.9 % | not run | |
| tt_025C_1v28 | heavy | enable | oe0_n fall | q fall | 2545.6 | 2722.8 | -6.5 % | not run | |
| tt_025C_1v28 | heavy | enable | oe0_n fall | q rise | 3645.5 | 3668.5 | -0.6 % | not run | |
| tt_025C_1v28 | heavy | largest | d2 rise | y rise | 1535.1 | 1552.5 | -1.1 % | not run | |
| tt_025C_1v28 | heavy | largest | d2 fall | y fall | 1925.7 | 1956.7 | -1.6 % | not run | |
| tt_025C_1v28 | heavy | smallest | d1 rise | m fall | 966.3 | 1052.1 | -8.2 % | not run | |
| tt_025C_1v28 | heavy | smallest | d1 fall | m rise | 1931.0 | 1935.8 | -0.2 % | not run | |
| tt_025C_1v10 | light | data | d0 rise | q fall | 4049.7 | 4191.9 | -3.4 % | not run | |
| tt_025C_1v10 | light | data | d0 fall | q rise | 4059.0 | 4127.6 | -1.7 % | not run | |
| tt_025C_1v10 | light | enable | oe0_n fall | q fall | 3960.2 | 4090.0 | -3.2 % | not run | |
| tt_025C_1v10 | light | enable | oe0_n fall | q rise | 3907.8 | 3952.1 | -1.1 % | not run | |
| tt_025C_1v10 | light | largest | d2 rise | y rise | 1591.1 | 1671.7 | -4.8 % | not run | |
| tt_025C_1v10 | light | largest | d2 fall | y fall | 3527.2 | 3594.8 | -1.9 % | not run | |
| tt_025C_1v10 | light | smallest | d1 rise | m fall | 1209.6 | 1361.2 | -11.1 % | not run | |
| tt_025C_1v10 | light | smallest | d1 fall | m rise | 2137.8 | 2123.7 | +0.7 % | not run | |
| tt_025C_1v10 | heavy | data | d0 rise | q fall | 5191.2 | 5546.6 | -6.4 % | not run | |
| tt_025C_1v10 | heavy | data | d0 fall | q rise | 8094.6 | 8138.2 | -0.5 % | not run | |
| tt_025C_1v10 | heavy | enable | oe0_n fall | q fall | 5138.4 | 5464.8 | -6.0 % | not run | |
| tt_025C_1v10 | heavy | enable | oe0_n fall | q rise | 7944.1 | 7959.6 | -0.2 % | not run | |
| tt_025C_1v10 | heavy | largest | d2 rise | y rise | 2933.1 | 3010.0 | -2.6 % | not run | |
| tt_025C_1v10 | heavy | largest | d2 fall | y fall | 3992.2 | 4025.1 | -0.8 % | not run | |
| tt_025C_1v10 | heavy | smallest | d1 rise | m fall | 1718.7 | 1893.4 | -9.2 % | not run | |
| tt_025C_1v10 | heavy | smallest | d1 fall | m rise | 3973.5 | 3965.2 | +0.2 % | not run | |
| tt_025C_0v95 | light | data | d0 rise | q fall | 12612.2 | 12936.2 | -2.5 % | not run | |
| tt_025C_0v95 | light | data | d0 fall | q rise | 12490.7 | 12555.1 | -0.5 % | not run | |
| tt_025C_0v95 | light | enable | oe0_n fall | q fall | 12455.7 | 12740.5 | -2.2 % | not run | |
| tt_025C_0v95 | light | enable | oe0_n fall | q rise | 12086.4 | 12085.2 | +0.0 % | not run | |
| tt_025C_0v95 | light | largest | d2 rise | y rise | 4292.7 | 4485.2 | -4.3 % | not run | |
| tt_025C_0v95 | light | largest | d2 fall | y fall | 11358.0 | 11538.3 | -1.6 % | not run | |
| tt_025C_0v95 | light | smallest | d1 rise | m fall | 3452.2 | 3913.2 | -11.8 % | not run | |
| tt_025C_0v95 | light | smallest | d1 fall | m rise | 6496.7 | 6358.0 | +2.2 % | not run | |
| tt_025C_0v95 | heavy | data | d0 rise | q fall | 15033.3 | 16000.3 | -6.0 % | not run | |
| tt_025C_0v95 | heavy | data | d0 fall | q rise | 25632.5 | 25704.0 | -0.3 % | not run | |
| tt_025C_0v95 | heavy | enable | oe0_n fall | q fall | 14908.9 | 15769.8 | -5.5 % | not run | |
| tt_025C_0v95 | heavy | enable | oe0_n fall | q rise | 25226.4 | 25217.1 | +0.0 % | not run | |
| tt_025C_0v95 | heavy | largest | d2 rise | y rise | 8185.3 | 8372.5 | -2.2 % | not run | |
| tt_025C_0v95 | heavy | largest | d2 fall | y fall | 12107.5 | 12162.6 | -0.5 % | not run | |
| tt_025C_0v95 | heavy | smallest | d1 rise | m fall | 4304.7 | 4829.9 | -10.9 % | not run | |
| tt_025C_0v95 | heavy | smallest | d1 fall | m rise | 12071.8 | 11953.2 | +1.0 % | not run | |
| tt_025C_0v80 | light | data | d0 rise | q fall | 79284.5 | 81102.0 | -2.2 % | not run | |
| tt_025C_0v80 | light | data | d0 fall | q rise | 79208.7 | 79193.8 | +0.0 % | not run | |
| tt_025C_0v80 | light | enable | oe0_n fall | q fall | 79132.6 | 80717.3 | -2.0 % | not run | |
| tt_025C_0v80 | light | enable | oe0_n fall | q rise | 76946.2 | 76462.8 | +0.6 % | not run | |
| tt_025C_0v80 | light | largest | d2 rise | y rise | 24162.4 | 24845.9 | -2.8 % | not run | |
| tt_025C_0v80 | light | largest | d2 fall | y fall | 73909.7 | 75073.9 | -1.6 % | not run | |
| tt_025C_0v80 | light | smallest | d1 rise | m fall | 20644.1 | 23483.1 | -12.1 % | not run | |
| tt_025C_0v80 | light | smallest | d1 fall | m rise | 41201.8 | 39776.0 | +3.6 % | not run | |
| tt_025C_0v80 | heavy | data | d0 rise | q fall | 90027.9 | 95933.1 | -6.2 % | not run | |
| tt_025C_0v80 | heavy | data | d0 fall | q rise | 167189.9 | 167548.0 | -0.2 % | not run | |
| tt_025C_0v80 | heavy | enable | oe0_n fall | q fall | 89873.3 | 95041.5 | -5.4 % | not run | |
| tt_025C_0v80 | heavy | enable | oe0_n fall | q rise | 164918.7 | 164736.0 | +0.1 % | not run | |
| tt_025C_0v80 | heavy | largest | d2 rise | y rise | 48528.7 | 49211.5 | -1.4 % | not run | |
| tt_025C_0v80 | heavy | largest | d2 fall | y fall | 76769.5 | 77024.5 | -0.3 % | not run | |
| tt_025C_0v80 | heavy | smallest | d1 rise | m fall | 23439.0 | 26700.3 | -12.2 % | not run | |
| tt_025C_0v80 | heavy | smallest | d1 fall | m rise | 77535.1 | 76193.8 | +1.8 % | not run | |
| tt_025C_0v60 | light | data | d0 rise | q fall | 1823591.6 | 1871130.0 | -2.5 % | not run | |
| tt_025C_0v60 | light | data | d0 fall | q rise | 1838067.9 | 1846620.0 | -0.5 % | not run | |
| tt_025C_0v60 | light | enable | oe0_n fall | q fall | 1808865.2 | 1851340.0 | -2.3 % | not run | |
| tt_025C_0v60 | light | enable | oe0_n fall | q rise | 1794354.4 | 1795310.0 | -0.1 % | not run | |
| tt_025C_0v60 | light | largest | d2 rise | y rise | 593061.6 | 610944.0 | -2.9 % | not run | |
| tt_025C_0v60 | light | largest | d2 fall | y fall | 1674323.4 | 1693510.0 | -1.1 % | not run | |
| tt_025C_0v60 | light | smallest | d1 rise | m fall | 494126.5 | 555919.0 | -11.1 % | not run | |
| tt_025C_0v60 | light | smallest | d1 fall | m rise | 924386.6 | 891494.0 | +3.7 % | not run | |
| tt_025C_0v60 | heavy | data | d0 rise | q fall | 2129323.2 | 2277150.0 | -6.5 % | not run | |
| tt_025C_0v60 | heavy | data | d0 fall | q rise | 3906871.8 | 3914970.0 | -0.2 % | not run | |
| tt_025C_0v60 | heavy | enable | oe0_n fall | q fall | 2114532.5 | 2244760.0 | -5.8 % | not run | |
| tt_025C_0v60 | heavy | enable | oe0_n fall | q rise | 3863161.6 | 3862410.0 | +0.0 % | not run | |
| tt_025C_0v60 | heavy | largest | d2 rise | y rise | 1139747.7 | 1157790.0 | -1.6 % | not run | |
| tt_025C_0v60 | heavy | largest | d2 fall | y fall | 1747601.6 | 1746700.0 | +0.1 % | not run | |
| tt_025C_0v60 | heavy | smallest | d1 rise | m fall | 580682.1 | 646579.0 | -10.2 % | not run | |
| tt_025C_0v60 | heavy | smallest | d1 fall | m rise | 1753984.1 | 1722580.0 | +1.8 % | not run | |
| tt_025C_0v50 | light | data | d0 rise | q fall | 13844871.1 | 14253400.0 | -2.9 % | not run | |
| tt_025C_0v50 | light | data | d0 fall | q rise | 13805955.1 | 13956100.0 | -1.1 % | not run | |
| tt_025C_0v50 | light | enable | oe0_n fall | q fall | 13577569.3 | 13952200.0 | -2.7 % | not run | |
| tt_025C_0v50 | light | enable | oe0_n fall | q rise | 13576511.7 | 13689000.0 | -0.8 % | not run | |
| tt_025C_0v50 | light | largest | d2 rise | y rise | 4867765.6 | 5059560.0 | -3.8 % | not run | |
| tt_025C_0v50 | light | largest | d2 fall | y fall | 12284529.3 | 12428900.0 | -1.2 % | not run | |
| tt_025C_0v50 | light | smallest | d1 rise | m fall | 3979430.4 | 4445080.0 | -10.5 % | not run | |
| tt_025C_0v50 | light | smallest | d1 fall | m rise | 6673546.9 | 6467780.0 | +3.2 % | not run | |
| tt_025C_0v50 | heavy | data | d0 rise | q fall | 16771402.3 | 17955200.0 | -6.6 % | not run | |
| tt_025C_0v50 | heavy | data | d0 fall | q rise | 29395627.0 | 29471800.0 | -0.3 % | not run | |
| tt_025C_0v50 | heavy | enable | oe0_n fall | q fall | 16504062.5 | 17557400.0 | -6.0 % | not run | |
| tt_025C_0v50 | heavy | enable | oe0_n fall | q rise | 29166179.7 | 29197300.0 | -0.1 % | not run | |
| tt_025C_0v50 | heavy | largest | d2 rise | y rise | 8940156.2 | 9126840.0 | -2.0 % | not run | |
| tt_025C_0v50 | heavy | largest | d2 fall | y fall | 12958202.1 | 12960900.0 | -0.0 % | not run | |
| tt_025C_0v50 | heavy | smallest | d1 rise | m fall | 4862877.9 | 5349520.0 | -9.1 % | not run | |
| tt_025C_0v50 | heavy | smallest | d1 fall | m rise | 12951840.8 | 12755900.0 | +1.5 % | not run | |
| tt_025C_0v45 | light | data | d0 rise | q fall | 44513777.3 | 45917200.0 | -3.1 % | not run | |
| tt_025C_0v45 | light | data | d0 fall | q rise | 44591043.0 | 44997500.0 | -0.9 % | not run | |
| tt_025C_0v45 | light | enable | oe0_n fall | q fall | 43490824.2 | 44787500.0 | -2.9 % | not run | |
| tt_025C_0v45 | light | enable | oe0_n fall | q rise | 43983492.2 | 44282200.0 | -0.7 % | not run | |
| tt_025C_0v45 | light | largest | d2 rise | y rise | 16042775.4 | 16714700.0 | -4.0 % | not run | |
| tt_025C_0v45 | light | largest | d2 fall | y fall | 39097179.7 | 39545200.0 | -1.1 % | not run | |
| tt_025C_0v45 | light | smallest | d1 rise | m fall | 13144979.5 | 14705500.0 | -10.6 % | not run | |
| tt_025C_0v45 | light | smallest | d1 fall | m rise | 21354871.1 | 20720200.0 | +3.1 % | not run | |
| tt_025C_0v45 | heavy | data | d0 rise | q fall | 54546574.2 | 58466400.0 | -6.7 % | not run | |
| tt_025C_0v45 | heavy | data | d0 fall | q rise | 95077867.2 | 94982800.0 | +0.1 % | not run | |
| tt_025C_0v45 | heavy | enable | oe0_n fall | q fall | 53523597.7 | 57093500.0 | -6.3 % | not run | |
| tt_025C_0v45 | heavy | enable | oe0_n fall | q rise | 94470265.6 | 94236500.0 | +0.2 % | not run | |
| tt_025C_0v45 | heavy | largest | d2 rise | y rise | 29321753.9 | 29973600.0 | -2.2 % | not run | |
| tt_025C_0v45 | heavy | largest | d2 fall | y fall | 41401640.6 | 41415900.0 | -0.0 % | not run | |
| tt_025C_0v45 | heavy | smallest | d1 rise | m fall | 16151923.8 | 17794100.0 | -9.2 % | not run | |
| tt_025C_0v45 | heavy | smallest | d1 fall | m rise | 41973070.3 | 41363300.0 | +1.5 % | not run | |
| tt_025C_0v40 | light | data | d0 rise | q fall | 152768343.8 | 157833000.0 | -3.2 % | not run | |
| tt_025C_0v40 | light | data | d0 fall | q rise | 155095562.5 | 155752000.0 | -0.4 % | not run | |
| tt_025C_0v40 | light | enable | oe0_n fall | q fall | 149061531.2 | 153746000.0 | -3.0 % | not run | |
| tt_025C_0v40 | light | enable | oe0_n fall | q rise | 153292843.8 | 153601000.0 | -0.2 % | not run | |
| tt_025C_0v40 | light | largest | d2 rise | y rise | 55967808.6 | 58340800.0 | -4.1 % | not run | |
| tt_025C_0v40 | light | largest | d2 fall | y fall | 133415531.2 | 135042000.0 | -1.2 % | not run | |
| tt_025C_0v40 | light | smallest | d1 rise | m fall | 46230293.0 | 52008600.0 | -11.1 % | not run | |
| tt_025C_0v40 | light | smallest | d1 fall | m rise | 74585664.1 | 72292600.0 | +3.2 % | not run | |
| tt_025C_0v40 | heavy | data | d0 rise | q fall | 189369781.2 | 202366000.0 | -6.4 % | not run | |
| tt_025C_0v40 | heavy | data | d0 fall | q rise | 330259906.2 | 328731000.0 | +0.5 % | not run | |
| tt_025C_0v40 | heavy | enable | oe0_n fall | q fall | 185663125.0 | 197744000.0 | -6.1 % | not run | |
| tt_025C_0v40 | heavy | enable | oe0_n fall | q rise | 328457218.8 | 326477000.0 | +0.6 % | not run | |
| tt_025C_0v40 | heavy | largest | d2 rise | y rise | 103156203.1 | 105456000.0 | -2.2 % | not run | |
| tt_025C_0v40 | heavy | largest | d2 fall | y fall | 141680218.8 | 141922000.0 | -0.2 % | not run | |
| tt_025C_0v40 | heavy | smallest | d1 rise | m fall | 56617421.9 | 62830800.0 | -9.9 % | not run | |
| tt_025C_0v40 | heavy | smallest | d1 fall | m rise | 148171671.9 | 145943000.0 | +1.5 % | not run | |

Largest error: -12.2 % (tt_025C_0v80 heavy smallest:d1-rise:m-fall).

## Sum of arcs

The data path's arrival against the sum of its arcs, each read from the library's own tables by
ensub.interp at the slew and net capacitance that OpenSTA reports at its pins, the edge carried from arc to
arc by each arc's timing_sense (bound 1 %).

| corner | setting | case | sum (ps) | STA (ps) | difference |
|---|---|---|---|---|---|
| tt_025C_1v80 | light | data:d0-rise:q-fall | 676.32 | 676.23 | +0.014 % |
| tt_025C_1v80 | light | data:d0-fall:q-rise | 733.14 | 733.12 | +0.003 % |
| tt_025C_1v80 | heavy | data:d0-rise:q-fall | 1010.62 | 1010.53 | +0.009 % |
| tt_025C_1v80 | heavy | data:d0-fall:q-rise | 1400.47 | 1400.45 | +0.001 % |
| tt_025C_1v28 | light | data:d0-rise:q-fall | 1855.12 | 1855.08 | +0.002 % |
| tt_025C_1v28 | light | data:d0-fall:q-rise | 1898.35 | 1898.33 | +0.001 % |
| tt_025C_1v28 | heavy | data:d0-rise:q-fall | 2555.56 | 2555.52 | +0.001 % |
| tt_025C_1v28 | heavy | data:d0-fall:q-rise | 3722.78 | 3722.75 | +0.001 % |
| tt_025C_1v10 | light | data:d0-rise:q-fall | 4049.77 | 4049.69 | +0.002 % |
| tt_025C_1v10 | light | data:d0-fall:q-rise | 4059.06 | 4059.04 | +0.000 % |
| tt_025C_1v10 | heavy | data:d0-rise:q-fall | 5191.30 | 5191.22 | +0.002 % |
| tt_025C_1v10 | heavy | data:d0-fall:q-rise | 8094.60 | 8094.57 | +0.000 % |
| tt_025C_0v95 | light | data:d0-rise:q-fall | 12612.36 | 12612.24 | +0.001 % |
| tt_025C_0v95 | light | data:d0-fall:q-rise | 12490.91 | 12490.72 | +0.002 % |
| tt_025C_0v95 | heavy | data:d0-rise:q-fall | 15033.42 | 15033.31 | +0.001 % |
| tt_025C_0v95 | heavy | data:d0-fall:q-rise | 25632.89 | 25632.54 | +0.001 % |
| tt_025C_0v80 | light | data:d0-rise:q-fall | 79285.07 | 79284.50 | +0.001 % |
| tt_025C_0v80 | light | data:d0-fall:q-rise | 79209.77 | 79208.71 | +0.001 % |
| tt_025C_0v80 | heavy | data:d0-rise:q-fall | 90028.42 | 90027.88 | +0.001 % |
| tt_025C_0v80 | heavy | data:d0-fall:q-rise | 167191.94 | 167189.90 | +0.001 % |
| tt_025C_0v60 | light | data:d0-rise:q-fall | 1823602.53 | 1823591.55 | +0.001 % |
| tt_025C_0v60 | light | data:d0-fall:q-rise | 1838087.55 | 1838067.87 | +0.001 % |
| tt_025C_0v60 | heavy | data:d0-rise:q-fall | 2129334.26 | 2129323.24 | +0.001 % |
| tt_025C_0v60 | heavy | data:d0-fall:q-rise | 3906910.73 | 3906871.83 | +0.001 % |
| tt_025C_0v50 | light | data:d0-rise:q-fall | 13844976.14 | 13844871.09 | +0.001 % |
| tt_025C_0v50 | light | data:d0-fall:q-rise | 13806228.27 | 13805955.08 | +0.002 % |
| tt_025C_0v50 | heavy | data:d0-rise:q-fall | 16771509.68 | 16771402.34 | +0.001 % |
| tt_025C_0v50 | heavy | data:d0-fall:q-rise | 29396135.19 | 29395626.95 | +0.002 % |
| tt_025C_0v45 | light | data:d0-rise:q-fall | 44514016.92 | 44513777.34 | +0.001 % |
| tt_025C_0v45 | light | data:d0-fall:q-rise | 44591499.19 | 44591042.97 | +0.001 % |
| tt_025C_0v45 | heavy | data:d0-rise:q-fall | 54546811.15 | 54546574.22 | +0.000 % |
| tt_025C_0v45 | heavy | data:d0-fall:q-rise | 95078776.93 | 95077867.19 | +0.001 % |
| tt_025C_0v40 | light | data:d0-rise:q-fall | 152769727.41 | 152768343.75 | +0.001 % |
| tt_025C_0v40 | light | data:d0-fall:q-rise | 155098412.78 | 155095562.50 | +0.002 % |
| tt_025C_0v40 | heavy | data:d0-rise:q-fall | 189371199.91 | 189369781.25 | +0.001 % |
| tt_025C_0v40 | heavy | data:d0-fall:q-rise | 330265565.91 | 330259906.25 | +0.002 % |

## SDF

OpenSTA writes the SDF (write_sdf) and a second OpenSTA run reads it back (read_sdf); every arrival must
stay within 0.5 ps, and an arrival that moves further stands in signoff/pending under
ensub:sdf-arrival:CORNER/SETTING/CASE with its figure. OpenSTA holds delays and arrivals as 32-bit floats, whose
spacing exceeds 0.5 ps from 8192 ns up; there a move of up to one spacing is below the tool's
resolution, and the corner's row ensub:sdf-arrival:CORNER/resolution lists it, while a larger move is a miss.
OpenSTA 3.1.0 writes each three-state arc as an IOPATH with two values,
which read_sdf does not annotate onto the three_state_enable and three_state_disable arcs; those arcs are
counted here and listed in signoff/pending.

| corner | setting | cell arcs | annotated | three-state, not annotated | other, not annotated |
|---|---|---|---|---|---|
| tt_025C_1v80 | light | 24 | 8 | 16 | 0 |
| tt_025C_1v80 | heavy | 24 | 8 | 16 | 0 |
| tt_025C_1v28 | light | 24 | 8 | 16 | 0 |
| tt_025C_1v28 | heavy | 24 | 8 | 16 | 0 |
| tt_025C_1v10 | light | 24 | 8 | 16 | 0 |
| tt_025C_1v10 | heavy | 24 | 8 | 16 | 0 |
| tt_025C_0v95 | light | 24 | 8 | 16 | 0 |
| tt_025C_0v95 | heavy | 24 | 8 | 16 | 0 |
| tt_025C_0v80 | light | 21 | 8 | 13 | 0 |
| tt_025C_0v80 | heavy | 21 | 8 | 13 | 0 |
| tt_025C_0v60 | light | 22 | 8 | 14 | 0 |
| tt_025C_0v60 | heavy | 22 | 8 | 14 | 0 |
| tt_025C_0v50 | light | 16 | 8 | 8 | 0 |
| tt_025C_0v50 | heavy | 16 | 8 | 8 | 0 |
| tt_025C_0v45 | light | 16 | 8 | 8 | 0 |
| tt_025C_0v45 | heavy | 16 | 8 | 8 | 0 |
| tt_025C_0v40 | light | 15 | 8 | 7 | 0 |
| tt_025C_0v40 | heavy | 15 | 8 | 7 | 0 |

Arrivals that moved further than the bound:

- ensub:sdf-arrival:tt_025C_0v45/light/smallest:d1-rise:m-fall: below resolution, moved 0.98 ps (13144979.49 ps before read_sdf, 13144980.47 ps after, bound 0.5 ps, one 32-bit float spacing 0.977 ps)

## Bus paths

Each cell drives a bus net z from A with its enable on, beside 1 or 3 disabled copies of the
same cell whose A is held at 0 or at 1. The input slew is 50 ps and z carries
5 fF. OpenSTA sums every driver's Z pin capacitance on z; ngspice runs the extracted
netlist of every driver. The bound is 10 % per case. A miss stands in signoff/pending under
ensub:bus:CORNER/CELL/Noff/Astate/EDGE.

| corner | cell | disabled drivers | their A | bus edge | net in STA (fF) | STA (ps) | ngspice (ps) | error | STA on the kit's library (ps) | its error | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | ebufn_2 | 1 | 0 | rise | 9.68 | 156.8 | 183.8 | -14.7 % | 170.7 | -7.1 % | listed miss |
| tt_025C_1v80 | ebufn_2 | 1 | 0 | fall | 9.68 | 160.4 | 160.4 | +0.0 % | 152.2 | -5.1 % | pass |
| tt_025C_1v80 | ebufn_2 | 1 | 1 | rise | 9.68 | 156.8 | 156.5 | +0.1 % | 170.7 | +9.0 % | pass |
| tt_025C_1v80 | ebufn_2 | 1 | 1 | fall | 9.68 | 160.4 | 173.5 | -7.6 % | 152.2 | -12.3 % | pass |
| tt_025C_1v80 | ebufn_2 | 3 | 0 | rise | 14.37 | 195.9 | 281.0 | -30.3 % | 219.4 | -21.9 % | listed miss |
| tt_025C_1v80 | ebufn_2 | 3 | 0 | fall | 14.37 | 176.3 | 176.5 | -0.1 % | 170.1 | -3.6 % | pass |
| tt_025C_1v80 | ebufn_2 | 3 | 1 | rise | 14.37 | 195.9 | 195.8 | +0.1 % | 219.4 | +12.0 % | pass |
| tt_025C_1v80 | ebufn_2 | 3 | 1 | fall | 14.37 | 176.3 | 214.2 | -17.7 % | 170.1 | -20.6 % | listed miss |
| tt_025C_1v80 | ebufn_8 | 1 | 0 | rise | 22.38 | 126.2 | 143.1 | -11.8 % | 152.6 | +6.6 % | listed miss |
| tt_025C_1v80 | ebufn_8 | 1 | 0 | fall | 22.38 | 157.2 | 155.8 | +0.9 % | 163.2 | +4.7 % | pass |
| tt_025C_1v80 | ebufn_8 | 1 | 1 | rise | 22.38 | 126.2 | 124.2 | +1.6 % | 152.6 | +22.8 % | pass |
| tt_025C_1v80 | ebufn_8 | 1 | 1 | fall | 22.38 | 157.2 | 169.6 | -7.3 % | 163.2 | -3.8 % | pass |
| tt_025C_1v80 | ebufn_8 | 3 | 0 | rise | 39.77 | 165.2 | 230.6 | -28.3 % | 211.3 | -8.4 % | listed miss |
| tt_025C_1v80 | ebufn_8 | 3 | 0 | fall | 39.77 | 176.5 | 174.3 | +1.3 % | 188.5 | +8.1 % | pass |
| tt_025C_1v80 | ebufn_8 | 3 | 1 | rise | 39.77 | 165.2 | 161.3 | +2.4 % | 211.3 | +31.0 % | pass |
| tt_025C_1v80 | ebufn_8 | 3 | 1 | fall | 39.77 | 176.5 | 212.1 | -16.8 % | 188.5 | -11.1 % | listed miss |
| tt_025C_1v80 | einvn_1 | 1 | 0 | rise | 9.44 | 183.3 | 182.9 | +0.2 % | 154.0 | -15.8 % | pass |
| tt_025C_1v80 | einvn_1 | 1 | 0 | fall | 9.44 | 77.8 | 87.7 | -11.3 % | 68.2 | -22.3 % | listed miss |
| tt_025C_1v80 | einvn_1 | 1 | 1 | rise | 9.44 | 183.3 | 205.5 | -10.8 % | 154.0 | -25.0 % | listed miss |
| tt_025C_1v80 | einvn_1 | 1 | 1 | fall | 9.44 | 77.8 | 77.8 | -0.0 % | 68.2 | -12.3 % | pass |
| tt_025C_1v80 | einvn_1 | 3 | 0 | rise | 13.88 | 253.5 | 252.6 | +0.4 % | 211.2 | -16.4 % | pass |
| tt_025C_1v80 | einvn_1 | 3 | 0 | fall | 13.88 | 102.4 | 134.3 | -23.7 % | 87.8 | -34.6 % | listed miss |
| tt_025C_1v80 | einvn_1 | 3 | 1 | rise | 13.88 | 253.5 | 320.2 | -20.8 % | 211.2 | -34.1 % | listed miss |
| tt_025C_1v80 | einvn_1 | 3 | 1 | fall | 13.88 | 102.4 | 102.6 | -0.2 % | 87.8 | -14.4 % | pass |
| tt_025C_1v80 | einvn_4 | 1 | 0 | rise | 12.88 | 85.8 | 85.1 | +0.8 % | 90.6 | +6.5 % | pass |
| tt_025C_1v80 | einvn_4 | 1 | 0 | fall | 12.88 | 44.3 | 52.2 | -15.2 % | 46.6 | -10.7 % | listed miss |
| tt_025C_1v80 | einvn_4 | 1 | 1 | rise | 12.88 | 85.8 | 110.9 | -22.7 % | 90.6 | -18.3 % | listed miss |
| tt_025C_1v80 | einvn_4 | 1 | 1 | fall | 12.88 | 44.3 | 44.0 | +0.7 % | 46.6 | +6.0 % | pass |
| tt_025C_1v80 | einvn_4 | 3 | 0 | rise | 20.77 | 120.8 | 119.9 | +0.8 % | 132.7 | +10.7 % | pass |
| tt_025C_1v80 | einvn_4 | 3 | 0 | fall | 20.77 | 56.0 | 85.6 | -34.6 % | 61.5 | -28.2 % | listed miss |
| tt_025C_1v80 | einvn_4 | 3 | 1 | rise | 20.77 | 120.8 | 202.1 | -40.2 % | 132.7 | -34.3 % | listed miss |
| tt_025C_1v80 | einvn_4 | 3 | 1 | fall | 20.77 | 56.0 | 55.3 | +1.2 % | 61.5 | +11.1 % | pass |
| tt_025C_1v80 | einvp_2 | 1 | 0 | rise | 9.03 | 104.4 | 104.3 | +0.1 % | 103.6 | -0.6 % | pass |
| tt_025C_1v80 | einvp_2 | 1 | 0 | fall | 9.03 | 50.7 | 60.2 | -15.7 % | 53.9 | -10.4 % | listed miss |
| tt_025C_1v80 | einvp_2 | 1 | 1 | rise | 9.03 | 104.4 | 131.9 | -20.8 % | 103.6 | -21.4 % | listed miss |
| tt_025C_1v80 | einvp_2 | 1 | 1 | fall | 9.03 | 50.7 | 50.7 | +0.1 % | 53.9 | +6.4 % | pass |
| tt_025C_1v80 | einvp_2 | 3 | 0 | rise | 13.05 | 138.1 | 138.2 | -0.0 % | 142.9 | +3.4 % | pass |
| tt_025C_1v80 | einvp_2 | 3 | 0 | fall | 13.05 | 62.6 | 95.0 | -34.1 % | 68.8 | -27.6 % | listed miss |
| tt_025C_1v80 | einvp_2 | 3 | 1 | rise | 13.05 | 138.1 | 222.1 | -37.8 % | 142.9 | -35.6 % | listed miss |
| tt_025C_1v80 | einvp_2 | 3 | 1 | fall | 13.05 | 62.6 | 62.7 | -0.2 % | 68.8 | +9.8 % | pass |
| tt_025C_1v80 | einvp_8 | 1 | 0 | rise | 21.82 | 77.6 | 76.0 | +2.1 % | 92.4 | +21.6 % | pass |
| tt_025C_1v80 | einvp_8 | 1 | 0 | fall | 21.82 | 44.3 | 52.5 | -15.7 % | 48.7 | -7.3 % | listed miss |
| tt_025C_1v80 | einvp_8 | 1 | 1 | rise | 21.82 | 77.6 | 98.7 | -21.4 % | 92.4 | -6.4 % | listed miss |
| tt_025C_1v80 | einvp_8 | 1 | 1 | fall | 21.82 | 44.3 | 43.6 | +1.6 % | 48.7 | +11.7 % | pass |
| tt_025C_1v80 | einvp_8 | 3 | 0 | rise | 38.64 | 116.9 | 113.8 | +2.7 % | 144.9 | +27.3 % | pass |
| tt_025C_1v80 | einvp_8 | 3 | 0 | fall | 38.64 | 59.6 | 91.4 | -34.8 % | 68.2 | -25.4 % | listed miss |
| tt_025C_1v80 | einvp_8 | 3 | 1 | rise | 38.64 | 116.9 | 190.5 | -38.6 % | 144.9 | -23.9 % | listed miss |
| tt_025C_1v80 | einvp_8 | 3 | 1 | fall | 38.64 | 59.6 | 57.9 | +2.9 % | 68.2 | +17.7 % | pass |
| tt_025C_1v28 | ebufn_2 | 1 | 0 | rise | 9.78 | 380.7 | 452.4 | -15.8 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_2 | 1 | 0 | fall | 9.78 | 367.6 | 367.2 | +0.1 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 1 | 1 | rise | 9.78 | 380.7 | 379.9 | +0.2 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 1 | 1 | fall | 9.78 | 367.6 | 386.1 | -4.8 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 3 | 0 | rise | 14.55 | 495.3 | 713.8 | -30.6 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_2 | 3 | 0 | fall | 14.55 | 398.9 | 399.1 | -0.1 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 3 | 1 | rise | 14.55 | 495.3 | 493.1 | +0.4 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 3 | 1 | fall | 14.55 | 398.9 | 452.3 | -11.8 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_8 | 1 | 0 | rise | 22.74 | 285.3 | 341.4 | -16.4 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_8 | 1 | 0 | fall | 22.74 | 369.4 | 367.3 | +0.6 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 1 | 1 | rise | 22.74 | 285.3 | 281.2 | +1.5 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 1 | 1 | fall | 22.74 | 369.4 | 387.6 | -4.7 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 3 | 0 | rise | 40.47 | 398.5 | 588.2 | -32.3 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_8 | 3 | 0 | fall | 40.47 | 406.4 | 403.4 | +0.8 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 3 | 1 | rise | 40.47 | 398.5 | 390.9 | +1.9 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 3 | 1 | fall | 40.47 | 406.4 | 456.6 | -11.0 % | not run | | listed miss |
| tt_025C_1v28 | einvn_1 | 1 | 0 | rise | 9.50 | 506.1 | 504.5 | +0.3 % | not run | | pass |
| tt_025C_1v28 | einvn_1 | 1 | 0 | fall | 9.50 | 142.9 | 157.0 | -8.9 % | not run | | pass |
| tt_025C_1v28 | einvn_1 | 1 | 1 | rise | 9.50 | 506.1 | 562.0 | -9.9 % | not run | | pass |
| tt_025C_1v28 | einvn_1 | 1 | 1 | fall | 9.50 | 142.9 | 142.7 | +0.2 % | not run | | pass |
| tt_025C_1v28 | einvn_1 | 3 | 0 | rise | 14.00 | 711.3 | 706.4 | +0.7 % | not run | | pass |
| tt_025C_1v28 | einvn_1 | 3 | 0 | fall | 14.00 | 192.7 | 237.9 | -19.0 % | not run | | listed miss |
| tt_025C_1v28 | einvn_1 | 3 | 1 | rise | 14.00 | 711.3 | 881.0 | -19.3 % | not run | | listed miss |
| tt_025C_1v28 | einvn_1 | 3 | 1 | fall | 14.00 | 192.7 | 191.9 | +0.4 % | not run | | pass |
| tt_025C_1v28 | einvn_4 | 1 | 0 | rise | 13.06 | 219.6 | 218.0 | +0.7 % | not run | | pass |
| tt_025C_1v28 | einvn_4 | 1 | 0 | fall | 13.06 | 72.7 | 83.3 | -12.8 % | not run | | listed miss |
| tt_025C_1v28 | einvn_4 | 1 | 1 | rise | 13.06 | 219.6 | 284.9 | -22.9 % | not run | | listed miss |
| tt_025C_1v28 | einvn_4 | 1 | 1 | fall | 13.06 | 72.7 | 72.0 | +1.0 % | not run | | pass |
| tt_025C_1v28 | einvn_4 | 3 | 0 | rise | 21.12 | 320.2 | 316.9 | +1.1 % | not run | | pass |
| tt_025C_1v28 | einvn_4 | 3 | 0 | fall | 21.12 | 96.0 | 136.4 | -29.6 % | not run | | listed miss |
| tt_025C_1v28 | einvn_4 | 3 | 1 | rise | 21.12 | 320.2 | 522.5 | -38.7 % | not run | | listed miss |
| tt_025C_1v28 | einvn_4 | 3 | 1 | fall | 21.12 | 96.0 | 94.4 | +1.6 % | not run | | pass |
| tt_025C_1v28 | einvp_2 | 1 | 0 | rise | 9.11 | 278.3 | 277.4 | +0.3 % | not run | | pass |
| tt_025C_1v28 | einvp_2 | 1 | 0 | fall | 9.11 | 88.2 | 101.2 | -12.9 % | not run | | listed miss |
| tt_025C_1v28 | einvp_2 | 1 | 1 | rise | 9.11 | 278.3 | 346.8 | -19.7 % | not run | | listed miss |
| tt_025C_1v28 | einvp_2 | 1 | 1 | fall | 9.11 | 88.2 | 87.9 | +0.3 % | not run | | pass |
| tt_025C_1v28 | einvp_2 | 3 | 0 | rise | 13.23 | 377.0 | 374.8 | +0.6 % | not run | | pass |
| tt_025C_1v28 | einvp_2 | 3 | 0 | fall | 13.23 | 112.0 | 156.1 | -28.3 % | not run | | listed miss |
| tt_025C_1v28 | einvp_2 | 3 | 1 | rise | 13.23 | 377.0 | 585.7 | -35.6 % | not run | | listed miss |
| tt_025C_1v28 | einvp_2 | 3 | 1 | fall | 13.23 | 112.0 | 111.4 | +0.5 % | not run | | pass |
| tt_025C_1v28 | einvp_8 | 1 | 0 | rise | 22.18 | 194.0 | 190.2 | +2.0 % | not run | | pass |
| tt_025C_1v28 | einvp_8 | 1 | 0 | fall | 22.18 | 71.6 | 81.3 | -12.0 % | not run | | listed miss |
| tt_025C_1v28 | einvp_8 | 1 | 1 | rise | 22.18 | 194.0 | 252.9 | -23.3 % | not run | | listed miss |
| tt_025C_1v28 | einvp_8 | 1 | 1 | fall | 22.18 | 71.6 | 70.0 | +2.3 % | not run | | pass |
| tt_025C_1v28 | einvp_8 | 3 | 0 | rise | 39.36 | 307.4 | 300.0 | +2.5 % | not run | | pass |
| tt_025C_1v28 | einvp_8 | 3 | 0 | fall | 39.36 | 100.1 | 140.9 | -28.9 % | not run | | listed miss |
| tt_025C_1v28 | einvp_8 | 3 | 1 | rise | 39.36 | 307.4 | 499.9 | -38.5 % | not run | | listed miss |
| tt_025C_1v28 | einvp_8 | 3 | 1 | fall | 39.36 | 100.1 | 96.6 | +3.7 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 1 | 0 | rise | 9.81 | 784.1 | 931.7 | -15.8 % | not run | | listed miss |
| tt_025C_1v10 | ebufn_2 | 1 | 0 | fall | 9.81 | 708.3 | 708.1 | +0.0 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 1 | 1 | rise | 9.81 | 784.1 | 782.2 | +0.3 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 1 | 1 | fall | 9.81 | 708.3 | 732.5 | -3.3 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 3 | 0 | rise | 14.63 | 1048.4 | 1500.1 | -30.1 % | not run | | listed miss |
| tt_025C_1v10 | ebufn_2 | 3 | 0 | fall | 14.63 | 761.7 | 762.3 | -0.1 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 3 | 1 | rise | 14.63 | 1048.4 | 1043.8 | +0.4 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 3 | 1 | fall | 14.63 | 761.7 | 831.7 | -8.4 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 1 | 0 | rise | 22.90 | 562.2 | 687.7 | -18.2 % | not run | | listed miss |
| tt_025C_1v10 | ebufn_8 | 1 | 0 | fall | 22.90 | 759.9 | 757.5 | +0.3 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 1 | 1 | rise | 22.90 | 562.2 | 556.2 | +1.1 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 1 | 1 | fall | 22.90 | 759.9 | 784.5 | -3.1 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 3 | 0 | rise | 40.81 | 819.1 | 1222.8 | -33.0 % | not run | | listed miss |
| tt_025C_1v10 | ebufn_8 | 3 | 0 | fall | 40.81 | 823.5 | 820.5 | +0.4 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 3 | 1 | rise | 40.81 | 819.1 | 808.4 | +1.3 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 3 | 1 | fall | 40.81 | 823.5 | 890.3 | -7.5 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 1 | 0 | rise | 9.53 | 1144.1 | 1140.6 | +0.3 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 1 | 0 | fall | 9.53 | 226.9 | 245.1 | -7.4 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 1 | 1 | rise | 9.53 | 1144.1 | 1259.6 | -9.2 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 1 | 1 | fall | 9.53 | 226.9 | 226.4 | +0.2 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 3 | 0 | rise | 14.05 | 1621.4 | 1610.5 | +0.7 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 3 | 0 | fall | 14.05 | 311.7 | 371.2 | -16.0 % | not run | | listed miss |
| tt_025C_1v10 | einvn_1 | 3 | 1 | rise | 14.05 | 1621.4 | 1974.6 | -17.9 % | not run | | listed miss |
| tt_025C_1v10 | einvn_1 | 3 | 1 | fall | 14.05 | 311.7 | 310.3 | +0.5 % | not run | | pass |
| tt_025C_1v10 | einvn_4 | 1 | 0 | rise | 13.14 | 477.1 | 474.4 | +0.6 % | not run | | pass |
| tt_025C_1v10 | einvn_4 | 1 | 0 | fall | 13.14 | 105.8 | 119.4 | -11.4 % | not run | | listed miss |
| tt_025C_1v10 | einvn_4 | 1 | 1 | rise | 13.14 | 477.1 | 611.0 | -21.9 % | not run | | listed miss |
| tt_025C_1v10 | einvn_4 | 1 | 1 | fall | 13.14 | 105.8 | 105.0 | +0.8 % | not run | | pass |
| tt_025C_1v10 | einvn_4 | 3 | 0 | rise | 21.27 | 705.9 | 699.6 | +0.9 % | not run | | pass |
| tt_025C_1v10 | einvn_4 | 3 | 0 | fall | 21.27 | 145.4 | 196.5 | -26.0 % | not run | | listed miss |
| tt_025C_1v10 | einvn_4 | 3 | 1 | rise | 21.27 | 705.9 | 1119.5 | -36.9 % | not run | | listed miss |
| tt_025C_1v10 | einvn_4 | 3 | 1 | fall | 21.27 | 145.4 | 143.4 | +1.4 % | not run | | pass |
| tt_025C_1v10 | einvp_2 | 1 | 0 | rise | 9.15 | 616.0 | 614.2 | +0.3 % | not run | | pass |
| tt_025C_1v10 | einvp_2 | 1 | 0 | fall | 9.15 | 133.7 | 150.1 | -10.9 % | not run | | listed miss |
| tt_025C_1v10 | einvp_2 | 1 | 1 | rise | 9.15 | 616.0 | 756.1 | -18.5 % | not run | | listed miss |
| tt_025C_1v10 | einvp_2 | 1 | 1 | fall | 9.15 | 133.7 | 133.3 | +0.3 % | not run | | pass |
| tt_025C_1v10 | einvp_2 | 3 | 0 | rise | 13.31 | 843.8 | 838.7 | +0.6 % | not run | | pass |
| tt_025C_1v10 | einvp_2 | 3 | 0 | fall | 13.31 | 173.9 | 229.9 | -24.4 % | not run | | listed miss |
| tt_025C_1v10 | einvp_2 | 3 | 1 | rise | 13.31 | 843.8 | 1273.7 | -33.7 % | not run | | listed miss |
| tt_025C_1v10 | einvp_2 | 3 | 1 | fall | 13.31 | 173.9 | 172.9 | +0.6 % | not run | | pass |
| tt_025C_1v10 | einvp_8 | 1 | 0 | rise | 22.34 | 421.4 | 416.0 | +1.3 % | not run | | pass |
| tt_025C_1v10 | einvp_8 | 1 | 0 | fall | 22.34 | 101.7 | 113.3 | -10.2 % | not run | | listed miss |
| tt_025C_1v10 | einvp_8 | 1 | 1 | rise | 22.34 | 421.4 | 547.2 | -23.0 % | not run | | listed miss |
| tt_025C_1v10 | einvp_8 | 1 | 1 | fall | 22.34 | 101.7 | 99.5 | +2.2 % | not run | | pass |
| tt_025C_1v10 | einvp_8 | 3 | 0 | rise | 39.67 | 674.2 | 663.5 | +1.6 % | not run | | pass |
| tt_025C_1v10 | einvp_8 | 3 | 0 | fall | 39.67 | 148.1 | 198.8 | -25.5 % | not run | | listed miss |
| tt_025C_1v10 | einvp_8 | 3 | 1 | rise | 39.67 | 674.2 | 1072.3 | -37.1 % | not run | | listed miss |
| tt_025C_1v10 | einvp_8 | 3 | 1 | fall | 39.67 | 148.1 | 143.4 | +3.3 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 1 | 0 | rise | 9.85 | 2330.6 | 2766.0 | -15.7 % | not run | | listed miss |
| tt_025C_0v95 | ebufn_2 | 1 | 0 | fall | 9.85 | 1898.0 | 1897.5 | +0.0 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 1 | 1 | rise | 9.85 | 2330.6 | 2326.4 | +0.2 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 1 | 1 | fall | 9.85 | 1898.0 | 1935.6 | -1.9 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 3 | 0 | rise | 14.70 | 3208.3 | 4545.7 | -29.4 % | not run | | listed miss |
| tt_025C_0v95 | ebufn_2 | 3 | 0 | fall | 14.70 | 2020.0 | 2017.8 | +0.1 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 3 | 1 | rise | 14.70 | 3208.3 | 3195.6 | +0.4 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 3 | 1 | fall | 14.70 | 2020.0 | 2126.6 | -5.0 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 1 | 0 | rise | 23.05 | 1591.0 | 1976.1 | -19.5 % | not run | | listed miss |
| tt_025C_0v95 | ebufn_8 | 1 | 0 | fall | 23.05 | 2329.6 | 2325.2 | +0.2 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 1 | 1 | rise | 23.05 | 1591.0 | 1580.2 | +0.7 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 1 | 1 | fall | 23.05 | 2329.6 | 2375.6 | -1.9 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 3 | 0 | rise | 41.09 | 2427.1 | 3627.9 | -33.1 % | not run | | listed miss |
| tt_025C_0v95 | ebufn_8 | 3 | 0 | fall | 41.09 | 2490.8 | 2483.0 | +0.3 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 3 | 1 | rise | 41.09 | 2427.1 | 2407.2 | +0.8 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 3 | 1 | fall | 41.09 | 2490.8 | 2601.0 | -4.2 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 1 | 0 | rise | 9.55 | 3773.6 | 3763.8 | +0.3 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 1 | 0 | fall | 9.55 | 455.1 | 483.2 | -5.8 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 1 | 1 | rise | 9.55 | 3773.6 | 4119.0 | -8.4 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 1 | 1 | fall | 9.55 | 455.1 | 454.1 | +0.2 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 3 | 0 | rise | 14.09 | 5380.4 | 5349.8 | +0.6 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 3 | 0 | fall | 14.09 | 638.7 | 733.1 | -12.9 % | not run | | listed miss |
| tt_025C_0v95 | einvn_1 | 3 | 1 | rise | 14.09 | 5380.4 | 6441.5 | -16.5 % | not run | | listed miss |
| tt_025C_0v95 | einvn_1 | 3 | 1 | fall | 14.09 | 638.7 | 636.2 | +0.4 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 1 | 0 | rise | 13.21 | 1515.3 | 1509.4 | +0.4 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 1 | 0 | fall | 13.21 | 192.2 | 211.9 | -9.3 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 1 | 1 | rise | 13.21 | 1515.3 | 1904.5 | -20.4 % | not run | | listed miss |
| tt_025C_0v95 | einvn_4 | 1 | 1 | fall | 13.21 | 192.2 | 191.1 | +0.6 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 3 | 0 | rise | 21.41 | 2264.7 | 2247.8 | +0.7 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 3 | 0 | fall | 21.41 | 276.4 | 351.7 | -21.4 % | not run | | listed miss |
| tt_025C_0v95 | einvn_4 | 3 | 1 | rise | 21.41 | 2264.7 | 3474.2 | -34.8 % | not run | | listed miss |
| tt_025C_0v95 | einvn_4 | 3 | 1 | fall | 21.41 | 276.4 | 273.7 | +1.0 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 1 | 0 | rise | 9.19 | 1982.9 | 1978.1 | +0.2 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 1 | 0 | fall | 9.19 | 253.8 | 277.6 | -8.6 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 1 | 1 | rise | 9.19 | 1982.9 | 2394.1 | -17.2 % | not run | | listed miss |
| tt_025C_0v95 | einvp_2 | 1 | 1 | fall | 9.19 | 253.8 | 253.1 | +0.3 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 3 | 0 | rise | 13.38 | 2738.0 | 2723.5 | +0.5 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 3 | 0 | fall | 13.38 | 339.9 | 423.8 | -19.8 % | not run | | listed miss |
| tt_025C_0v95 | einvp_2 | 3 | 1 | rise | 13.38 | 2738.0 | 4009.3 | -31.7 % | not run | | listed miss |
| tt_025C_0v95 | einvp_2 | 3 | 1 | fall | 13.38 | 339.9 | 338.2 | +0.5 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 1 | 0 | rise | 22.47 | 1341.6 | 1332.5 | +0.7 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 1 | 0 | fall | 22.47 | 178.2 | 195.1 | -8.6 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 1 | 1 | rise | 22.47 | 1341.6 | 1713.8 | -21.7 % | not run | | listed miss |
| tt_025C_0v95 | einvp_8 | 1 | 1 | fall | 22.47 | 178.2 | 175.2 | +1.7 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 3 | 0 | rise | 39.94 | 2151.3 | 2130.8 | +1.0 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 3 | 0 | fall | 39.94 | 275.2 | 350.4 | -21.5 % | not run | | listed miss |
| tt_025C_0v95 | einvp_8 | 3 | 1 | rise | 39.94 | 2151.3 | 3315.0 | -35.1 % | not run | | listed miss |
| tt_025C_0v95 | einvp_8 | 3 | 1 | fall | 39.94 | 275.2 | 269.1 | +2.3 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 1 | 0 | rise | 9.90 | 14384.5 | 16960.0 | -15.2 % | not run | | listed miss |
| tt_025C_0v80 | ebufn_2 | 1 | 0 | fall | 9.90 | 11050.6 | 11052.2 | -0.0 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 1 | 1 | rise | 9.90 | 14384.5 | 14358.7 | +0.2 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 1 | 1 | fall | 9.90 | 11050.6 | 11180.4 | -1.2 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 3 | 0 | rise | 14.79 | 20272.1 | 28243.5 | -28.2 % | not run | | listed miss |
| tt_025C_0v80 | ebufn_2 | 3 | 0 | fall | 14.79 | 11603.8 | 11597.9 | +0.1 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 3 | 1 | rise | 14.79 | 20272.1 | 20191.3 | +0.4 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 3 | 1 | fall | 14.79 | 11603.8 | 11937.7 | -2.8 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 1 | 0 | rise | 23.22 | 9412.5 | 11689.5 | -19.5 % | not run | | listed miss |
| tt_025C_0v80 | ebufn_8 | 1 | 0 | fall | 23.22 | 15502.3 | 15491.5 | +0.1 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 1 | 1 | rise | 23.22 | 9412.5 | 9373.2 | +0.4 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 1 | 1 | fall | 23.22 | 15502.3 | 15727.1 | -1.4 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 3 | 0 | rise | 41.43 | 14947.6 | 22041.9 | -32.2 % | not run | | listed miss |
| tt_025C_0v80 | ebufn_8 | 3 | 0 | fall | 41.43 | 16445.5 | 16419.6 | +0.2 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 3 | 1 | rise | 41.43 | 14947.6 | 14860.1 | +0.6 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 3 | 1 | fall | 41.43 | 16445.5 | 16913.4 | -2.8 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 1 | 0 | rise | 9.58 | 25353.0 | 25291.1 | +0.2 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 1 | 0 | fall | 9.58 | 1776.4 | 1857.6 | -4.4 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 1 | 1 | rise | 9.58 | 25353.0 | 27421.0 | -7.5 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 1 | 1 | fall | 9.58 | 1776.4 | 1772.7 | +0.2 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 3 | 0 | rise | 14.16 | 36333.0 | 36143.4 | +0.5 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 3 | 0 | fall | 14.16 | 2543.6 | 2829.1 | -10.1 % | not run | | listed miss |
| tt_025C_0v80 | einvn_1 | 3 | 1 | rise | 14.16 | 36333.0 | 42720.2 | -15.0 % | not run | | listed miss |
| tt_025C_0v80 | einvn_1 | 3 | 1 | fall | 14.16 | 2543.6 | 2533.1 | +0.4 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 1 | 0 | rise | 13.30 | 9843.0 | 9813.2 | +0.3 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 1 | 0 | fall | 13.30 | 671.6 | 719.8 | -6.7 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 1 | 1 | rise | 13.30 | 9843.0 | 12114.6 | -18.8 % | not run | | listed miss |
| tt_025C_0v80 | einvn_4 | 1 | 1 | fall | 13.30 | 671.6 | 668.8 | +0.4 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 3 | 0 | rise | 21.59 | 14822.1 | 14733.4 | +0.6 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 3 | 0 | fall | 21.59 | 1009.4 | 1208.0 | -16.4 % | not run | | listed miss |
| tt_025C_0v80 | einvn_4 | 3 | 1 | rise | 21.59 | 14822.1 | 21959.8 | -32.5 % | not run | | listed miss |
| tt_025C_0v80 | einvn_4 | 3 | 1 | fall | 21.59 | 1009.4 | 1001.8 | +0.8 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 1 | 0 | rise | 9.23 | 12965.8 | 12937.0 | +0.2 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 1 | 0 | fall | 9.23 | 941.5 | 1004.1 | -6.2 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 1 | 1 | rise | 9.23 | 12965.8 | 15394.3 | -15.8 % | not run | | listed miss |
| tt_025C_0v80 | einvp_2 | 1 | 1 | fall | 9.23 | 941.5 | 939.1 | +0.3 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 3 | 0 | rise | 13.47 | 18034.0 | 17945.5 | +0.5 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 3 | 0 | fall | 13.47 | 1298.5 | 1531.7 | -15.2 % | not run | | listed miss |
| tt_025C_0v80 | einvp_2 | 3 | 1 | rise | 13.47 | 18034.0 | 25598.3 | -29.5 % | not run | | listed miss |
| tt_025C_0v80 | einvp_2 | 3 | 1 | fall | 13.47 | 1298.5 | 1292.0 | +0.5 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 1 | 0 | rise | 22.65 | 8765.2 | 8731.5 | +0.4 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 1 | 0 | fall | 22.65 | 631.2 | 676.9 | -6.7 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 1 | 1 | rise | 22.65 | 8765.2 | 10923.7 | -19.8 % | not run | | listed miss |
| tt_025C_0v80 | einvp_8 | 1 | 1 | fall | 22.65 | 631.2 | 626.1 | +0.8 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 3 | 0 | rise | 40.31 | 14083.0 | 13987.2 | +0.7 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 3 | 0 | fall | 40.31 | 1017.6 | 1220.0 | -16.6 % | not run | | listed miss |
| tt_025C_0v80 | einvp_8 | 3 | 1 | rise | 40.31 | 14083.0 | 20901.6 | -32.6 % | not run | | listed miss |
| tt_025C_0v80 | einvp_8 | 3 | 1 | fall | 40.31 | 1017.6 | 1006.3 | +1.1 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 1 | 0 | rise | 9.93 | 63288.8 | 73847.3 | -14.3 % | not run | | listed miss |
| tt_025C_0v70 | ebufn_2 | 1 | 0 | fall | 9.93 | 49803.9 | 49795.1 | +0.0 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 1 | 1 | rise | 9.93 | 63288.8 | 63193.8 | +0.2 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 1 | 1 | fall | 9.93 | 49803.9 | 50327.8 | -1.0 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 3 | 0 | rise | 14.85 | 89583.7 | 122492.0 | -26.9 % | not run | | listed miss |
| tt_025C_0v70 | ebufn_2 | 3 | 0 | fall | 14.85 | 52203.5 | 52230.4 | -0.1 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 3 | 1 | rise | 14.85 | 89583.7 | 89284.0 | +0.3 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 3 | 1 | fall | 14.85 | 52203.5 | 53617.8 | -2.6 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 1 | 0 | rise | 9.60 | 112433.9 | 112188.0 | +0.2 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 1 | 0 | fall | 9.60 | 8197.4 | 8548.9 | -4.1 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 1 | 1 | rise | 9.60 | 112433.9 | 120879.0 | -7.0 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 1 | 1 | fall | 9.60 | 8197.4 | 8183.8 | +0.2 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 3 | 0 | rise | 14.20 | 161640.1 | 160893.0 | +0.5 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 3 | 0 | fall | 14.20 | 11798.6 | 13034.9 | -9.5 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 3 | 1 | rise | 14.20 | 161640.1 | 187853.0 | -14.0 % | not run | | listed miss |
| tt_025C_0v70 | einvn_1 | 3 | 1 | fall | 14.20 | 11798.6 | 11760.2 | +0.3 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 1 | 0 | rise | 13.36 | 43086.3 | 42974.0 | +0.3 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 1 | 0 | fall | 13.36 | 2970.1 | 3167.8 | -6.2 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 1 | 1 | rise | 13.36 | 43086.3 | 52307.7 | -17.6 % | not run | | listed miss |
| tt_025C_0v70 | einvn_4 | 1 | 1 | fall | 13.36 | 2970.1 | 2960.5 | +0.3 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 3 | 0 | rise | 21.72 | 65336.7 | 64989.8 | +0.5 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 3 | 0 | fall | 21.72 | 4537.8 | 5366.0 | -15.4 % | not run | | listed miss |
| tt_025C_0v70 | einvn_4 | 3 | 1 | rise | 21.72 | 65336.7 | 94545.5 | -30.9 % | not run | | listed miss |
| tt_025C_0v70 | einvn_4 | 3 | 1 | fall | 21.72 | 4537.8 | 4508.4 | +0.7 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 1 | 0 | rise | 9.27 | 56952.3 | 56839.6 | +0.2 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 1 | 0 | fall | 9.27 | 4291.0 | 4556.9 | -5.8 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 1 | 1 | rise | 9.27 | 56952.3 | 66885.8 | -14.9 % | not run | | listed miss |
| tt_025C_0v70 | einvp_2 | 1 | 1 | fall | 9.27 | 4291.0 | 4281.8 | +0.2 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 3 | 0 | rise | 13.53 | 79628.5 | 79287.8 | +0.4 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 3 | 0 | fall | 13.53 | 5963.2 | 6959.4 | -14.3 % | not run | | listed miss |
| tt_025C_0v70 | einvp_2 | 3 | 1 | rise | 13.53 | 79628.5 | 110761.0 | -28.1 % | not run | | listed miss |
| tt_025C_0v70 | einvp_2 | 3 | 1 | fall | 13.53 | 5963.2 | 5938.1 | +0.4 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 1 | 0 | rise | 22.78 | 38450.1 | 38333.6 | +0.3 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 1 | 0 | fall | 22.78 | 2904.7 | 3098.9 | -6.3 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 1 | 1 | rise | 22.78 | 38450.1 | 47167.2 | -18.5 % | not run | | listed miss |
| tt_025C_0v70 | einvp_8 | 1 | 1 | fall | 22.78 | 2904.7 | 2893.6 | +0.4 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 3 | 0 | rise | 40.56 | 62136.3 | 61787.9 | +0.6 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 3 | 0 | fall | 40.56 | 4663.0 | 5505.9 | -15.3 % | not run | | listed miss |
| tt_025C_0v70 | einvp_8 | 3 | 1 | rise | 40.56 | 62136.3 | 89944.6 | -30.9 % | not run | | listed miss |
| tt_025C_0v70 | einvp_8 | 3 | 1 | fall | 40.56 | 4663.0 | 4632.8 | +0.7 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 1 | 0 | rise | 9.96 | 334190.2 | 384443.0 | -13.1 % | not run | | listed miss |
| tt_025C_0v60 | ebufn_2 | 1 | 0 | fall | 9.96 | 246604.1 | 246679.0 | -0.0 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 1 | 1 | rise | 9.96 | 334190.2 | 333896.0 | +0.1 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 1 | 1 | fall | 9.96 | 246604.1 | 249671.0 | -1.2 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 3 | 0 | rise | 14.91 | 469527.8 | 627423.0 | -25.2 % | not run | | listed miss |
| tt_025C_0v60 | ebufn_2 | 3 | 0 | fall | 14.91 | 261674.1 | 261775.0 | -0.0 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 3 | 1 | rise | 14.91 | 469527.8 | 468434.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 3 | 1 | fall | 14.91 | 261674.1 | 270719.0 | -3.3 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 1 | 0 | rise | 23.46 | 217124.6 | 260507.0 | -16.7 % | not run | | listed miss |
| tt_025C_0v60 | ebufn_8 | 1 | 0 | fall | 23.46 | 363490.3 | 363231.0 | +0.1 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 1 | 1 | rise | 23.46 | 217124.6 | 216729.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 1 | 1 | fall | 23.46 | 363490.3 | 368341.0 | -1.3 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 3 | 0 | rise | 41.92 | 343994.4 | 481461.0 | -28.6 % | not run | | listed miss |
| tt_025C_0v60 | ebufn_8 | 3 | 0 | fall | 41.92 | 387764.0 | 387579.0 | +0.0 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 3 | 1 | rise | 41.92 | 343994.4 | 342714.0 | +0.4 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 3 | 1 | fall | 41.92 | 387764.0 | 398388.0 | -2.7 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 1 | 0 | rise | 9.62 | 577459.7 | 576514.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 1 | 0 | fall | 9.62 | 60734.7 | 63443.7 | -4.3 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 1 | 1 | rise | 9.62 | 577459.7 | 617858.0 | -6.5 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 1 | 1 | fall | 9.62 | 60734.7 | 60685.7 | +0.1 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 3 | 0 | rise | 14.24 | 832309.0 | 829422.0 | +0.3 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 3 | 0 | fall | 14.24 | 87455.8 | 96696.3 | -9.6 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 3 | 1 | rise | 14.24 | 832309.0 | 958398.0 | -13.2 % | not run | | listed miss |
| tt_025C_0v60 | einvn_1 | 3 | 1 | fall | 14.24 | 87455.8 | 87327.6 | +0.1 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 1 | 0 | rise | 13.42 | 217844.3 | 217445.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 1 | 0 | fall | 13.42 | 22029.7 | 23667.2 | -6.9 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 1 | 1 | rise | 13.42 | 217844.3 | 261267.0 | -16.6 % | not run | | listed miss |
| tt_025C_0v60 | einvn_4 | 1 | 1 | fall | 13.42 | 22029.7 | 21976.7 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 3 | 0 | rise | 21.84 | 332491.7 | 331226.0 | +0.4 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 3 | 0 | fall | 21.84 | 33876.8 | 40416.6 | -16.2 % | not run | | listed miss |
| tt_025C_0v60 | einvn_4 | 3 | 1 | rise | 21.84 | 332491.7 | 471438.0 | -29.5 % | not run | | listed miss |
| tt_025C_0v60 | einvn_4 | 3 | 1 | fall | 21.84 | 33876.8 | 33708.3 | +0.5 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 1 | 0 | rise | 9.30 | 288807.7 | 288400.0 | +0.1 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 1 | 0 | fall | 9.30 | 31442.0 | 33554.5 | -6.3 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 1 | 1 | rise | 9.30 | 288807.7 | 335977.0 | -14.0 % | not run | | listed miss |
| tt_025C_0v60 | einvp_2 | 1 | 1 | fall | 9.30 | 31442.0 | 31393.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 3 | 0 | rise | 13.59 | 405678.4 | 404418.0 | +0.3 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 3 | 0 | fall | 13.59 | 43883.8 | 51555.0 | -14.9 % | not run | | listed miss |
| tt_025C_0v60 | einvp_2 | 3 | 1 | rise | 13.59 | 405678.4 | 554605.0 | -26.9 % | not run | | listed miss |
| tt_025C_0v60 | einvp_2 | 3 | 1 | fall | 13.59 | 43883.8 | 43728.2 | +0.4 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 1 | 0 | rise | 22.90 | 194260.3 | 193886.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 1 | 0 | fall | 22.90 | 21345.2 | 22926.4 | -6.9 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 1 | 1 | rise | 22.90 | 194260.3 | 235089.0 | -17.4 % | not run | | listed miss |
| tt_025C_0v60 | einvp_8 | 1 | 1 | fall | 22.90 | 21345.2 | 21293.1 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 3 | 0 | rise | 40.81 | 316205.0 | 314932.0 | +0.4 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 3 | 0 | fall | 40.81 | 34327.2 | 40730.8 | -15.7 % | not run | | listed miss |
| tt_025C_0v60 | einvp_8 | 3 | 1 | rise | 40.81 | 316205.0 | 447980.0 | -29.4 % | not run | | listed miss |
| tt_025C_0v60 | einvp_8 | 3 | 1 | fall | 40.81 | 34327.2 | 34179.7 | +0.4 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 1 | 0 | rise | 10.00 | 2641930.2 | 3010890.0 | -12.3 % | not run | | listed miss |
| tt_025C_0v50 | ebufn_2 | 1 | 0 | fall | 10.00 | 1581850.1 | 1582320.0 | -0.0 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 1 | 1 | rise | 10.00 | 2641930.2 | 2639630.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 1 | 1 | fall | 10.00 | 1581850.1 | 1610270.0 | -1.8 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 3 | 0 | rise | 14.99 | 3659419.2 | 4828290.0 | -24.2 % | not run | | listed miss |
| tt_025C_0v50 | ebufn_2 | 3 | 0 | fall | 14.99 | 1728743.2 | 1727360.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 3 | 1 | rise | 14.99 | 3659419.2 | 3651970.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 3 | 1 | fall | 14.99 | 1728743.2 | 1819860.0 | -5.0 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 1 | 0 | rise | 23.62 | 1703253.5 | 2017550.0 | -15.6 % | not run | | listed miss |
| tt_025C_0v50 | ebufn_8 | 1 | 0 | fall | 23.62 | 2657075.0 | 2654960.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 1 | 1 | rise | 23.62 | 1703253.5 | 1700500.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 1 | 1 | fall | 23.62 | 2657075.0 | 2697900.0 | -1.5 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 3 | 0 | rise | 42.25 | 2654897.5 | 3664760.0 | -27.6 % | not run | | listed miss |
| tt_025C_0v50 | ebufn_8 | 3 | 0 | fall | 42.25 | 2866517.1 | 2865480.0 | +0.0 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 3 | 1 | rise | 42.25 | 2654897.5 | 2648600.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 3 | 1 | fall | 42.25 | 2866517.1 | 2959670.0 | -3.1 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 1 | 0 | rise | 9.64 | 4364753.9 | 4359170.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 1 | 0 | fall | 9.64 | 622346.9 | 650511.0 | -4.3 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 1 | 1 | rise | 9.64 | 4364753.9 | 4664990.0 | -6.4 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 1 | 1 | fall | 9.64 | 622346.9 | 622734.0 | -0.1 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 3 | 0 | rise | 14.29 | 6305568.4 | 6288550.0 | +0.3 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 3 | 0 | fall | 14.29 | 897094.1 | 992818.0 | -9.6 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 3 | 1 | rise | 14.29 | 6305568.4 | 7246760.0 | -13.0 % | not run | | listed miss |
| tt_025C_0v50 | einvn_1 | 3 | 1 | fall | 14.29 | 897094.1 | 896133.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 1 | 0 | rise | 13.50 | 1612792.4 | 1610630.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 1 | 0 | fall | 13.50 | 228236.6 | 246635.0 | -7.5 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 1 | 1 | rise | 13.50 | 1612792.4 | 1928940.0 | -16.4 % | not run | | listed miss |
| tt_025C_0v50 | einvn_4 | 1 | 1 | fall | 13.50 | 228236.6 | 227794.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 3 | 0 | rise | 22.00 | 2474952.9 | 2467790.0 | +0.3 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 3 | 0 | fall | 22.00 | 352185.4 | 422547.0 | -16.7 % | not run | | listed miss |
| tt_025C_0v50 | einvn_4 | 3 | 1 | rise | 22.00 | 2474952.9 | 3496480.0 | -29.2 % | not run | | listed miss |
| tt_025C_0v50 | einvn_4 | 3 | 1 | fall | 22.00 | 352185.4 | 350909.0 | +0.4 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 1 | 0 | rise | 9.34 | 2141797.1 | 2139620.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 1 | 0 | fall | 9.34 | 319315.7 | 342063.0 | -6.7 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 1 | 1 | rise | 9.34 | 2141797.1 | 2487380.0 | -13.9 % | not run | | listed miss |
| tt_025C_0v50 | einvp_2 | 1 | 1 | fall | 9.34 | 319315.7 | 318877.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 3 | 0 | rise | 13.67 | 3021009.0 | 3013600.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 3 | 0 | fall | 13.67 | 447581.8 | 528551.0 | -15.3 % | not run | | listed miss |
| tt_025C_0v50 | einvp_2 | 3 | 1 | rise | 13.67 | 3021009.0 | 4120650.0 | -26.7 % | not run | | listed miss |
| tt_025C_0v50 | einvp_2 | 3 | 1 | fall | 13.67 | 447581.8 | 446494.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 1 | 0 | rise | 23.06 | 1436568.2 | 1434500.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 1 | 0 | fall | 23.06 | 216325.6 | 233640.0 | -7.4 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 1 | 1 | rise | 23.06 | 1436568.2 | 1732390.0 | -17.1 % | not run | | listed miss |
| tt_025C_0v50 | einvp_8 | 1 | 1 | fall | 23.06 | 216325.6 | 215924.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 3 | 0 | rise | 41.12 | 2353151.1 | 2345910.0 | +0.3 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 3 | 0 | fall | 41.12 | 350142.8 | 417126.0 | -16.1 % | not run | | listed miss |
| tt_025C_0v50 | einvp_8 | 3 | 1 | rise | 41.12 | 2353151.1 | 3318480.0 | -29.1 % | not run | | listed miss |
| tt_025C_0v50 | einvp_8 | 3 | 1 | fall | 41.12 | 350142.8 | 348918.0 | +0.4 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 1 | 0 | rise | 10.02 | 8790247.1 | 10027900.0 | -12.3 % | not run | | listed miss |
| tt_025C_0v45 | ebufn_2 | 1 | 0 | fall | 10.02 | 4698118.2 | 4699570.0 | -0.0 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 1 | 1 | rise | 10.02 | 8790247.1 | 8781430.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 1 | 1 | fall | 10.02 | 4698118.2 | 4795280.0 | -2.0 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 3 | 0 | rise | 15.05 | 12124118.2 | 16058700.0 | -24.5 % | not run | | listed miss |
| tt_025C_0v45 | ebufn_2 | 3 | 0 | fall | 15.05 | 5202243.2 | 5196090.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 3 | 1 | rise | 15.05 | 12124118.2 | 12103400.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 3 | 1 | fall | 15.05 | 5202243.2 | 5516530.0 | -5.7 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 1 | 0 | rise | 23.73 | 5610879.9 | 6661570.0 | -15.8 % | not run | | listed miss |
| tt_025C_0v45 | ebufn_8 | 1 | 0 | fall | 23.73 | 8475558.6 | 8469470.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 1 | 1 | rise | 23.73 | 5610879.9 | 5602470.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 1 | 1 | fall | 23.73 | 8475558.6 | 8618530.0 | -1.7 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 3 | 0 | rise | 42.46 | 8737724.6 | 12117800.0 | -27.9 % | not run | | listed miss |
| tt_025C_0v45 | ebufn_8 | 3 | 0 | fall | 42.46 | 9197720.7 | 9194960.0 | +0.0 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 3 | 1 | rise | 42.46 | 8737724.6 | 8711130.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 3 | 1 | fall | 42.46 | 9197720.7 | 9521900.0 | -3.4 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 1 | 0 | rise | 9.66 | 14332492.2 | 14313700.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 1 | 0 | fall | 9.66 | 2122426.8 | 2220650.0 | -4.4 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 1 | 1 | rise | 9.66 | 14332492.2 | 15339500.0 | -6.6 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 1 | 1 | fall | 9.66 | 2122426.8 | 2124000.0 | -0.1 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 3 | 0 | rise | 14.33 | 20732533.2 | 20677100.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 3 | 0 | fall | 14.33 | 3062793.0 | 3392610.0 | -9.7 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 3 | 1 | rise | 14.33 | 20732533.2 | 23889900.0 | -13.2 % | not run | | listed miss |
| tt_025C_0v45 | einvn_1 | 3 | 1 | fall | 14.33 | 3062793.0 | 3059370.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 1 | 0 | rise | 13.56 | 5251874.0 | 5244060.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 1 | 0 | fall | 13.56 | 781105.6 | 843964.0 | -7.4 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 1 | 1 | rise | 13.56 | 5251874.0 | 6310130.0 | -16.8 % | not run | | listed miss |
| tt_025C_0v45 | einvn_4 | 1 | 1 | fall | 13.56 | 781105.6 | 779318.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 3 | 0 | rise | 22.11 | 8082031.2 | 8056490.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 3 | 0 | fall | 22.11 | 1207832.6 | 1448350.0 | -16.6 % | not run | | listed miss |
| tt_025C_0v45 | einvn_4 | 3 | 1 | rise | 22.11 | 8082031.2 | 11508400.0 | -29.8 % | not run | | listed miss |
| tt_025C_0v45 | einvn_4 | 3 | 1 | fall | 22.11 | 1207832.6 | 1202610.0 | +0.4 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 1 | 0 | rise | 9.36 | 6977146.5 | 6968540.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 1 | 0 | fall | 9.36 | 1085990.1 | 1164200.0 | -6.7 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 1 | 1 | rise | 9.36 | 6977146.5 | 8135570.0 | -14.2 % | not run | | listed miss |
| tt_025C_0v45 | einvp_2 | 1 | 1 | fall | 9.36 | 1085990.1 | 1084690.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 3 | 0 | rise | 13.73 | 9862500.0 | 9837190.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 3 | 0 | fall | 13.73 | 1526254.4 | 1804440.0 | -15.4 % | not run | | listed miss |
| tt_025C_0v45 | einvp_2 | 3 | 1 | rise | 13.73 | 9862500.0 | 13556200.0 | -27.2 % | not run | | listed miss |
| tt_025C_0v45 | einvp_2 | 3 | 1 | fall | 13.73 | 1526254.4 | 1522000.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 1 | 0 | rise | 23.17 | 4677381.3 | 4669520.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 1 | 0 | fall | 23.17 | 735078.5 | 793939.0 | -7.4 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 1 | 1 | rise | 23.17 | 4677381.3 | 5666190.0 | -17.5 % | not run | | listed miss |
| tt_025C_0v45 | einvp_8 | 1 | 1 | fall | 23.17 | 735078.5 | 733395.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 3 | 0 | rise | 41.34 | 7684169.9 | 7659600.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 3 | 0 | fall | 41.34 | 1194226.8 | 1422570.0 | -16.1 % | not run | | listed miss |
| tt_025C_0v45 | einvp_8 | 3 | 1 | rise | 41.34 | 7684169.9 | 10918100.0 | -29.6 % | not run | | listed miss |
| tt_025C_0v45 | einvp_8 | 3 | 1 | fall | 41.34 | 1194226.8 | 1190020.0 | +0.4 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 1 | 0 | rise | 10.06 | 31481906.2 | 36094300.0 | -12.8 % | not run | | listed miss |
| tt_025C_0v40 | ebufn_2 | 1 | 0 | fall | 10.06 | 15345440.4 | 15343800.0 | +0.0 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 1 | 1 | rise | 10.06 | 31481906.2 | 31433700.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 1 | 1 | fall | 10.06 | 15345440.4 | 15678600.0 | -2.1 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 3 | 0 | rise | 15.11 | 43414761.7 | 58099700.0 | -25.3 % | not run | | listed miss |
| tt_025C_0v40 | ebufn_2 | 3 | 0 | fall | 15.11 | 17109447.3 | 17075700.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 3 | 1 | rise | 15.11 | 43414761.7 | 43323700.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 3 | 1 | fall | 15.11 | 17109447.3 | 18203900.0 | -6.0 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 1 | 0 | rise | 23.87 | 19862070.3 | 23771800.0 | -16.4 % | not run | | listed miss |
| tt_025C_0v40 | ebufn_8 | 1 | 0 | fall | 23.87 | 29237457.0 | 29196100.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 1 | 1 | rise | 23.87 | 19862070.3 | 19821000.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 1 | 1 | fall | 23.87 | 29237457.0 | 29778900.0 | -1.8 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 3 | 0 | rise | 42.74 | 31063017.6 | 43653600.0 | -28.8 % | not run | | listed miss |
| tt_025C_0v40 | ebufn_8 | 3 | 0 | fall | 42.74 | 31919453.1 | 31887900.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 3 | 1 | rise | 42.74 | 31063017.6 | 30956200.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 3 | 1 | fall | 42.74 | 31919453.1 | 33129100.0 | -3.7 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 1 | 0 | rise | 9.69 | 51167015.6 | 51100300.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 1 | 0 | fall | 9.69 | 7346186.0 | 7689310.0 | -4.5 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 1 | 1 | rise | 9.69 | 51167015.6 | 54900600.0 | -6.8 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 1 | 1 | fall | 9.69 | 7346186.0 | 7340190.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 3 | 0 | rise | 14.37 | 74118781.2 | 73936300.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 3 | 0 | fall | 14.37 | 10615435.5 | 11774000.0 | -9.8 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 3 | 1 | rise | 14.37 | 74118781.2 | 85810000.0 | -13.6 % | not run | | listed miss |
| tt_025C_0v40 | einvn_1 | 3 | 1 | fall | 14.37 | 10615435.5 | 10600900.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 1 | 0 | rise | 13.65 | 18666867.2 | 18618500.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 1 | 0 | fall | 13.65 | 2710677.7 | 2924480.0 | -7.3 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 1 | 1 | rise | 13.65 | 18666867.2 | 22597300.0 | -17.4 % | not run | | listed miss |
| tt_025C_0v40 | einvn_4 | 1 | 1 | fall | 13.65 | 2710677.7 | 2701470.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 3 | 0 | rise | 22.29 | 28827615.2 | 28689100.0 | +0.5 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 3 | 0 | fall | 22.29 | 4199405.3 | 5031300.0 | -16.5 % | not run | | listed miss |
| tt_025C_0v40 | einvn_4 | 3 | 1 | rise | 22.29 | 28827615.2 | 41571500.0 | -30.7 % | not run | | listed miss |
| tt_025C_0v40 | einvn_4 | 3 | 1 | fall | 22.29 | 4199405.3 | 4172610.0 | +0.6 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 1 | 0 | rise | 9.40 | 24785955.1 | 24752000.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 1 | 0 | fall | 9.40 | 3752371.8 | 4022100.0 | -6.7 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 1 | 1 | rise | 9.40 | 24785955.1 | 29104700.0 | -14.8 % | not run | | listed miss |
| tt_025C_0v40 | einvp_2 | 1 | 1 | fall | 9.40 | 3752371.8 | 3746200.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 3 | 0 | rise | 13.80 | 35120253.9 | 35019000.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 3 | 0 | fall | 13.80 | 5286747.6 | 6258000.0 | -15.5 % | not run | | listed miss |
| tt_025C_0v40 | einvp_2 | 3 | 1 | rise | 13.80 | 35120253.9 | 48901500.0 | -28.2 % | not run | | listed miss |
| tt_025C_0v40 | einvp_2 | 3 | 1 | fall | 13.80 | 5286747.6 | 5280020.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 1 | 0 | rise | 23.31 | 16617796.9 | 16582200.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 1 | 0 | fall | 23.31 | 2539066.7 | 2739640.0 | -7.3 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 1 | 1 | rise | 23.31 | 16617796.9 | 20298200.0 | -18.1 % | not run | | listed miss |
| tt_025C_0v40 | einvp_8 | 1 | 1 | fall | 23.31 | 2539066.7 | 2531770.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 3 | 0 | rise | 41.61 | 27382332.0 | 27280600.0 | +0.4 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 3 | 0 | fall | 41.61 | 4140542.5 | 4930030.0 | -16.0 % | not run | | listed miss |
| tt_025C_0v40 | einvp_8 | 3 | 1 | rise | 41.61 | 27382332.0 | 39429300.0 | -30.6 % | not run | | listed miss |
| tt_025C_0v40 | einvp_8 | 3 | 1 | fall | 41.61 | 4140542.5 | 4124560.0 | +0.4 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 1 | 0 | rise | 10.23 | 117795437.5 | 135555000.0 | -13.1 % | not run | | listed miss |
| tt_025C_0v35 | ebufn_2 | 1 | 0 | fall | 10.23 | 53341605.5 | 53196000.0 | +0.3 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 1 | 1 | rise | 10.23 | 117795437.5 | 117022000.0 | +0.7 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 1 | 1 | fall | 10.23 | 53341605.5 | 54374000.0 | -1.9 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 3 | 0 | rise | 15.45 | 163758687.5 | 220366000.0 | -25.7 % | not run | | listed miss |
| tt_025C_0v35 | ebufn_2 | 3 | 0 | fall | 15.45 | 59710273.4 | 59356800.0 | +0.6 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 3 | 1 | rise | 15.45 | 163758687.5 | 161869000.0 | +1.2 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 3 | 1 | fall | 15.45 | 59710273.4 | 63305100.0 | -5.7 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 1 | 0 | rise | 24.60 | 73658093.8 | 88540000.0 | -16.8 % | not run | | listed miss |
| tt_025C_0v35 | ebufn_8 | 1 | 0 | fall | 24.60 | 104843945.3 | 104439000.0 | +0.4 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 1 | 1 | rise | 24.60 | 73658093.8 | 72867500.0 | +1.1 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 1 | 1 | fall | 24.60 | 104843945.3 | 106944000.0 | -2.0 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 3 | 0 | rise | 44.20 | 117099015.6 | 165103000.0 | -29.1 % | not run | | listed miss |
| tt_025C_0v35 | ebufn_8 | 3 | 0 | fall | 44.20 | 115584789.1 | 115004000.0 | +0.5 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 3 | 1 | rise | 44.20 | 117099015.6 | 114851000.0 | +2.0 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 3 | 1 | fall | 44.20 | 115584789.1 | 120101000.0 | -3.8 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 1 | 0 | rise | 9.78 | 191813734.4 | 191039000.0 | +0.4 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 1 | 0 | fall | 9.78 | 25531078.1 | 26650200.0 | -4.2 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 1 | 1 | rise | 9.78 | 191813734.4 | 205890000.0 | -6.8 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 1 | 1 | fall | 9.78 | 25531078.1 | 25474800.0 | +0.2 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 3 | 0 | rise | 14.56 | 279200812.5 | 277142000.0 | +0.7 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 3 | 0 | fall | 14.56 | 37073062.5 | 40919200.0 | -9.4 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 3 | 1 | rise | 14.56 | 279200812.5 | 323332000.0 | -13.6 % | not run | | listed miss |
| tt_025C_0v35 | einvn_1 | 3 | 1 | fall | 14.56 | 37073062.5 | 36771900.0 | +0.8 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 1 | 0 | rise | 9.57 | 92970140.6 | 92288000.0 | +0.7 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 1 | 0 | fall | 9.57 | 13059366.2 | 13918600.0 | -6.2 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 1 | 1 | rise | 9.57 | 92970140.6 | 109563000.0 | -15.1 % | not run | | listed miss |
| tt_025C_0v35 | einvp_2 | 1 | 1 | fall | 9.57 | 13059366.2 | 12970100.0 | +0.7 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 3 | 0 | rise | 14.13 | 132958656.2 | 131010000.0 | +1.5 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 3 | 0 | fall | 14.13 | 18577062.5 | 21749300.0 | -14.6 % | not run | | listed miss |
| tt_025C_0v35 | einvp_2 | 3 | 1 | rise | 14.13 | 132958656.2 | 185979000.0 | -28.5 % | not run | | listed miss |
| tt_025C_0v35 | einvp_2 | 3 | 1 | fall | 14.13 | 18577062.5 | 18338000.0 | +1.3 % | not run | | pass |

Largest error: -40.2 % (tt_025C_1v80 einvn_4/3off/A1:a-fall:z-rise); 166 of 504 cases miss the bound.
