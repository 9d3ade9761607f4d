# Whole timed paths

Written by `ensub check paths`. Run: make run at 8959259, 2026-12-20.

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
| tt_025C_0v70 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v60 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v50 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v45 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v40 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |
| tt_025C_0v35 | synth/tristate_bus.v | 2 ebufn_2, 1 ebufn_8, 1 einvn_1, 1 einvn_4, 2 einvp_2, 1 einvp_8 |

Paths of synth/tristate_bus.v:
- data: d0 through ebufn_2, einvn_1, einvp_2 and einvn_4 to q, data arcs only
- enable: oe0_n falling, through the three_state_enable arc of ebufn_2, then einvn_1, einvp_2 and einvn_4 to q
- largest: d2 through einvp_2, einvp_8 and ebufn_8 to y
- smallest: d1 through ebufn_2 and einvn_1 to m

Settings of synth/tristate_bus.v: light: input slew 100 ps, loads m 5 fF, q 10 fF, y 20 fF; heavy: input slew 500 ps, loads m 20 fF, q 50 fF, y 100 fF.

## Paths

| corner | setting | path | start | end | STA (ps) | ngspice (ps) | error | STA on the kit's library (ps) | its error |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | light | data | d0 rise | q fall | 632.3 | 677.8 | -6.7 % | 621.5 | -8.3 % |
| tt_025C_1v80 | light | data | d0 fall | q rise | 682.7 | 696.0 | -1.9 % | 641.0 | -7.9 % |
| tt_025C_1v80 | light | enable | oe0_n fall | q fall | 598.3 | 641.1 | -6.7 % | 594.4 | -7.3 % |
| tt_025C_1v80 | light | enable | oe0_n fall | q rise | 647.2 | 657.1 | -1.5 % | 612.5 | -6.8 % |
| tt_025C_1v80 | light | largest | d2 rise | y rise | 346.2 | 338.8 | +2.2 % | 389.5 | +15.0 % |
| tt_025C_1v80 | light | largest | d2 fall | y fall | 509.1 | 533.5 | -4.6 % | 511.6 | -4.1 % |
| tt_025C_1v80 | light | smallest | d1 rise | m fall | 254.3 | 277.7 | -8.4 % | 260.1 | -6.4 % |
| tt_025C_1v80 | light | smallest | d1 fall | m rise | 386.5 | 386.6 | -0.0 % | 351.0 | -9.2 % |
| tt_025C_1v80 | heavy | data | d0 rise | q fall | 956.1 | 1025.3 | -6.8 % | 937.4 | -8.6 % |
| tt_025C_1v80 | heavy | data | d0 fall | q rise | 1333.0 | 1350.1 | -1.3 % | 1266.7 | -6.2 % |
| tt_025C_1v80 | heavy | enable | oe0_n fall | q fall | 962.4 | 1046.9 | -8.1 % | 941.6 | -10.1 % |
| tt_025C_1v80 | heavy | enable | oe0_n fall | q rise | 1273.8 | 1285.6 | -0.9 % | 1211.6 | -5.8 % |
| tt_025C_1v80 | heavy | largest | d2 rise | y rise | 638.3 | 621.6 | +2.7 % | 744.8 | +19.8 % |
| tt_025C_1v80 | heavy | largest | d2 fall | y fall | 744.4 | 762.4 | -2.4 % | 763.1 | +0.1 % |
| tt_025C_1v80 | heavy | smallest | d1 rise | m fall | 428.9 | 444.9 | -3.6 % | 434.3 | -2.4 % |
| tt_025C_1v80 | heavy | smallest | d1 fall | m rise | 780.0 | 786.6 | -0.8 % | 714.9 | -9.1 % |
| tt_025C_1v28 | light | data | d0 rise | q fall | 1739.8 | 1832.8 | -5.1 % | not run | |
| tt_025C_1v28 | light | data | d0 fall | q rise | 1799.4 | 1837.1 | -2.0 % | not run | |
| tt_025C_1v28 | light | enable | oe0_n fall | q fall | 1665.4 | 1750.4 | -4.9 % | not run | |
| tt_025C_1v28 | light | enable | oe0_n fall | q rise | 1717.9 | 1743.3 | -1.5 % | not run | |
| tt_025C_1v28 | light | largest | d2 rise | y rise | 782.7 | 804.5 | -2.7 % | not run | |
| tt_025C_1v28 | light | largest | d2 fall | y fall | 1467.5 | 1506.3 | -2.6 % | not run | |
| tt_025C_1v28 | light | smallest | d1 rise | m fall | 587.4 | 653.1 | -10.1 % | not run | |
| tt_025C_1v28 | light | smallest | d1 fall | m rise | 984.6 | 984.4 | +0.0 % | not run | |
| tt_025C_1v28 | heavy | data | d0 rise | q fall | 2420.7 | 2612.1 | -7.3 % | not run | |
| tt_025C_1v28 | heavy | data | d0 fall | q rise | 3581.7 | 3612.7 | -0.9 % | not run | |
| tt_025C_1v28 | heavy | enable | oe0_n fall | q fall | 2387.6 | 2560.9 | -6.8 % | not run | |
| tt_025C_1v28 | heavy | enable | oe0_n fall | q rise | 3501.6 | 3519.2 | -0.5 % | not run | |
| tt_025C_1v28 | heavy | largest | d2 rise | y rise | 1463.7 | 1471.6 | -0.5 % | not run | |
| tt_025C_1v28 | heavy | largest | d2 fall | y fall | 1805.5 | 1833.5 | -1.5 % | not run | |
| tt_025C_1v28 | heavy | smallest | d1 rise | m fall | 941.3 | 1020.3 | -7.7 % | not run | |
| tt_025C_1v28 | heavy | smallest | d1 fall | m rise | 1894.1 | 1897.1 | -0.2 % | not run | |
| tt_025C_1v10 | light | data | d0 rise | q fall | 3811.5 | 3964.1 | -3.9 % | not run | |
| tt_025C_1v10 | light | data | d0 fall | q rise | 3875.4 | 3929.8 | -1.4 % | not run | |
| tt_025C_1v10 | light | enable | oe0_n fall | q fall | 3674.9 | 3810.3 | -3.6 % | not run | |
| tt_025C_1v10 | light | enable | oe0_n fall | q rise | 3721.2 | 3748.8 | -0.7 % | not run | |
| tt_025C_1v10 | light | largest | d2 rise | y rise | 1509.5 | 1571.2 | -3.9 % | not run | |
| tt_025C_1v10 | light | largest | d2 fall | y fall | 3318.8 | 3380.2 | -1.8 % | not run | |
| tt_025C_1v10 | light | smallest | d1 rise | m fall | 1164.1 | 1303.8 | -10.7 % | not run | |
| tt_025C_1v10 | light | smallest | d1 fall | m rise | 2085.6 | 2068.2 | +0.8 % | not run | |
| tt_025C_1v10 | heavy | data | d0 rise | q fall | 4905.0 | 5269.3 | -6.9 % | not run | |
| tt_025C_1v10 | heavy | data | d0 fall | q rise | 7850.4 | 7891.5 | -0.5 % | not run | |
| tt_025C_1v10 | heavy | enable | oe0_n fall | q fall | 4805.7 | 5140.8 | -6.5 % | not run | |
| tt_025C_1v10 | heavy | enable | oe0_n fall | q rise | 7696.4 | 7705.5 | -0.1 % | not run | |
| tt_025C_1v10 | heavy | largest | d2 rise | y rise | 2824.2 | 2880.7 | -2.0 % | not run | |
| tt_025C_1v10 | heavy | largest | d2 fall | y fall | 3760.7 | 3793.5 | -0.9 % | not run | |
| tt_025C_1v10 | heavy | smallest | d1 rise | m fall | 1670.0 | 1829.1 | -8.7 % | not run | |
| tt_025C_1v10 | heavy | smallest | d1 fall | m rise | 3910.2 | 3900.4 | +0.3 % | not run | |
| tt_025C_0v95 | light | data | d0 rise | q fall | 11887.2 | 12247.4 | -2.9 % | not run | |
| tt_025C_0v95 | light | data | d0 fall | q rise | 11945.7 | 12041.3 | -0.8 % | not run | |
| tt_025C_0v95 | light | enable | oe0_n fall | q fall | 11579.6 | 11889.9 | -2.6 % | not run | |
| tt_025C_0v95 | light | enable | oe0_n fall | q rise | 11545.2 | 11562.2 | -0.1 % | not run | |
| tt_025C_0v95 | light | largest | d2 rise | y rise | 4110.9 | 4270.6 | -3.7 % | not run | |
| tt_025C_0v95 | light | largest | d2 fall | y fall | 10783.9 | 10972.7 | -1.7 % | not run | |
| tt_025C_0v95 | light | smallest | d1 rise | m fall | 3317.9 | 3742.3 | -11.3 % | not run | |
| tt_025C_0v95 | light | smallest | d1 fall | m rise | 6353.5 | 6212.8 | +2.3 % | not run | |
| tt_025C_0v95 | heavy | data | d0 rise | q fall | 14208.4 | 15194.7 | -6.5 % | not run | |
| tt_025C_0v95 | heavy | data | d0 fall | q rise | 25030.8 | 25113.8 | -0.3 % | not run | |
| tt_025C_0v95 | heavy | enable | oe0_n fall | q fall | 13933.1 | 14817.5 | -6.0 % | not run | |
| tt_025C_0v95 | heavy | enable | oe0_n fall | q rise | 24626.0 | 24612.1 | +0.1 % | not run | |
| tt_025C_0v95 | heavy | largest | d2 rise | y rise | 7969.4 | 8127.5 | -1.9 % | not run | |
| tt_025C_0v95 | heavy | largest | d2 fall | y fall | 11504.9 | 11578.6 | -0.6 % | not run | |
| tt_025C_0v95 | heavy | smallest | d1 rise | m fall | 4171.3 | 4649.7 | -10.3 % | not run | |
| tt_025C_0v95 | heavy | smallest | d1 fall | m rise | 11917.3 | 11798.9 | +1.0 % | not run | |
| tt_025C_0v80 | light | data | d0 rise | q fall | 74833.1 | 76671.9 | -2.4 % | not run | |
| tt_025C_0v80 | light | data | d0 fall | q rise | 76125.2 | 76273.4 | -0.2 % | not run | |
| tt_025C_0v80 | light | enable | oe0_n fall | q fall | 73682.5 | 75239.6 | -2.1 % | not run | |
| tt_025C_0v80 | light | enable | oe0_n fall | q rise | 73908.9 | 73487.2 | +0.6 % | not run | |
| tt_025C_0v80 | light | largest | d2 rise | y rise | 23345.1 | 23918.3 | -2.4 % | not run | |
| tt_025C_0v80 | light | largest | d2 fall | y fall | 70942.4 | 72007.1 | -1.5 % | not run | |
| tt_025C_0v80 | light | smallest | d1 rise | m fall | 19736.6 | 22389.7 | -11.8 % | not run | |
| tt_025C_0v80 | light | smallest | d1 fall | m rise | 40380.7 | 38981.6 | +3.6 % | not run | |
| tt_025C_0v80 | heavy | data | d0 rise | q fall | 85107.5 | 90889.6 | -6.4 % | not run | |
| tt_025C_0v80 | heavy | data | d0 fall | q rise | 164060.9 | 164423.0 | -0.2 % | not run | |
| tt_025C_0v80 | heavy | enable | oe0_n fall | q fall | 83950.7 | 89031.9 | -5.7 % | not run | |
| tt_025C_0v80 | heavy | enable | oe0_n fall | q rise | 161826.7 | 161550.0 | +0.2 % | not run | |
| tt_025C_0v80 | heavy | largest | d2 rise | y rise | 47719.7 | 48306.6 | -1.2 % | not run | |
| tt_025C_0v80 | heavy | largest | d2 fall | y fall | 73740.3 | 73991.6 | -0.3 % | not run | |
| tt_025C_0v80 | heavy | smallest | d1 rise | m fall | 22629.9 | 25579.1 | -11.5 % | not run | |
| tt_025C_0v80 | heavy | smallest | d1 fall | m rise | 76707.3 | 75407.6 | +1.7 % | not run | |
| tt_025C_0v70 | light | data | d0 rise | q fall | 327822.8 | 336775.0 | -2.7 % | not run | |
| tt_025C_0v70 | light | data | d0 fall | q rise | 338418.1 | 339396.0 | -0.3 % | not run | |
| tt_025C_0v70 | light | enable | oe0_n fall | q fall | 322913.0 | 330680.0 | -2.3 % | not run | |
| tt_025C_0v70 | light | enable | oe0_n fall | q rise | 329028.1 | 327403.0 | +0.5 % | not run | |
| tt_025C_0v70 | light | largest | d2 rise | y rise | 102976.7 | 105189.0 | -2.1 % | not run | |
| tt_025C_0v70 | light | largest | d2 fall | y fall | 313479.5 | 317291.0 | -1.2 % | not run | |
| tt_025C_0v70 | light | smallest | d1 rise | m fall | 87313.1 | 98350.2 | -11.2 % | not run | |
| tt_025C_0v70 | light | smallest | d1 fall | m rise | 179064.3 | 172466.0 | +3.8 % | not run | |
| tt_025C_0v70 | heavy | data | d0 rise | q fall | 372931.3 | 399899.0 | -6.7 % | not run | |
| tt_025C_0v70 | heavy | data | d0 fall | q rise | 734224.6 | 735083.0 | -0.1 % | not run | |
| tt_025C_0v70 | heavy | enable | oe0_n fall | q fall | 367946.5 | 391848.0 | -6.1 % | not run | |
| tt_025C_0v70 | heavy | enable | oe0_n fall | q rise | 724816.8 | 722841.0 | +0.3 % | not run | |
| tt_025C_0v70 | heavy | largest | d2 rise | y rise | 210306.1 | 212594.0 | -1.1 % | not run | |
| tt_025C_0v70 | heavy | largest | d2 fall | y fall | 325718.3 | 326003.0 | -0.1 % | not run | |
| tt_025C_0v70 | heavy | smallest | d1 rise | m fall | 99619.2 | 111755.0 | -10.9 % | not run | |
| tt_025C_0v70 | heavy | smallest | d1 fall | m rise | 340295.8 | 333984.0 | +1.9 % | not run | |
| tt_025C_0v60 | light | data | d0 rise | q fall | 1714796.9 | 1767110.0 | -3.0 % | not run | |
| tt_025C_0v60 | light | data | d0 fall | q rise | 1763269.5 | 1775300.0 | -0.7 % | not run | |
| tt_025C_0v60 | light | enable | oe0_n fall | q fall | 1676474.5 | 1722950.0 | -2.7 % | not run | |
| tt_025C_0v60 | light | enable | oe0_n fall | q rise | 1721575.8 | 1723790.0 | -0.1 % | not run | |
| tt_025C_0v60 | light | largest | d2 rise | y rise | 572459.1 | 587940.0 | -2.6 % | not run | |
| tt_025C_0v60 | light | largest | d2 fall | y fall | 1601949.5 | 1625220.0 | -1.4 % | not run | |
| tt_025C_0v60 | light | smallest | d1 rise | m fall | 475693.9 | 530492.0 | -10.3 % | not run | |
| tt_025C_0v60 | light | smallest | d1 fall | m rise | 905726.7 | 872789.0 | +3.8 % | not run | |
| tt_025C_0v60 | heavy | data | d0 rise | q fall | 2007377.7 | 2158880.0 | -7.0 % | not run | |
| tt_025C_0v60 | heavy | data | d0 fall | q rise | 3830865.0 | 3840070.0 | -0.2 % | not run | |
| tt_025C_0v60 | heavy | enable | oe0_n fall | q fall | 1968975.6 | 2103510.0 | -6.4 % | not run | |
| tt_025C_0v60 | heavy | enable | oe0_n fall | q rise | 3789157.5 | 3787250.0 | +0.1 % | not run | |
| tt_025C_0v60 | heavy | largest | d2 rise | y rise | 1120405.5 | 1135960.0 | -1.4 % | not run | |
| tt_025C_0v60 | heavy | largest | d2 fall | y fall | 1675460.8 | 1680390.0 | -0.3 % | not run | |
| tt_025C_0v60 | heavy | smallest | d1 rise | m fall | 563309.2 | 621299.0 | -9.3 % | not run | |
| tt_025C_0v60 | heavy | smallest | d1 fall | m rise | 1735811.6 | 1704540.0 | +1.8 % | not run | |
| tt_025C_0v50 | light | data | d0 rise | q fall | 13110521.5 | 13485800.0 | -2.8 % | not run | |
| tt_025C_0v50 | light | data | d0 fall | q rise | 13226359.4 | 13348400.0 | -0.9 % | not run | |
| tt_025C_0v50 | light | enable | oe0_n fall | q fall | 12660806.6 | 12996800.0 | -2.6 % | not run | |
| tt_025C_0v50 | light | enable | oe0_n fall | q rise | 13009761.7 | 13088500.0 | -0.6 % | not run | |
| tt_025C_0v50 | light | largest | d2 rise | y rise | 4699740.2 | 4866620.0 | -3.4 % | not run | |
| tt_025C_0v50 | light | largest | d2 fall | y fall | 11790748.0 | 11917700.0 | -1.1 % | not run | |
| tt_025C_0v50 | light | smallest | d1 rise | m fall | 3854023.9 | 4261930.0 | -9.6 % | not run | |
| tt_025C_0v50 | light | smallest | d1 fall | m rise | 6493847.2 | 6277820.0 | +3.4 % | not run | |
| tt_025C_0v50 | heavy | data | d0 rise | q fall | 15902375.0 | 17075700.0 | -6.9 % | not run | |
| tt_025C_0v50 | heavy | data | d0 fall | q rise | 28807459.0 | 28837100.0 | -0.1 % | not run | |
| tt_025C_0v50 | heavy | enable | oe0_n fall | q fall | 15452625.0 | 16499600.0 | -6.3 % | not run | |
| tt_025C_0v50 | heavy | enable | oe0_n fall | q rise | 28590847.7 | 28567200.0 | +0.1 % | not run | |
| tt_025C_0v50 | heavy | largest | d2 rise | y rise | 8781836.9 | 8943660.0 | -1.8 % | not run | |
| tt_025C_0v50 | heavy | largest | d2 fall | y fall | 12471482.4 | 12460600.0 | +0.1 % | not run | |
| tt_025C_0v50 | heavy | smallest | d1 rise | m fall | 4740906.7 | 5167970.0 | -8.3 % | not run | |
| tt_025C_0v50 | heavy | smallest | d1 fall | m rise | 12775486.3 | 12571000.0 | +1.6 % | not run | |
| tt_025C_0v45 | light | data | d0 rise | q fall | 42124929.7 | 43499800.0 | -3.2 % | not run | |
| tt_025C_0v45 | light | data | d0 fall | q rise | 42601093.8 | 42965500.0 | -0.8 % | not run | |
| tt_025C_0v45 | light | enable | oe0_n fall | q fall | 40497363.3 | 41752100.0 | -3.0 % | not run | |
| tt_025C_0v45 | light | enable | oe0_n fall | q rise | 42032828.1 | 42285500.0 | -0.6 % | not run | |
| tt_025C_0v45 | light | largest | d2 rise | y rise | 15491991.2 | 16086500.0 | -3.7 % | not run | |
| tt_025C_0v45 | light | largest | d2 fall | y fall | 37456933.6 | 37922400.0 | -1.2 % | not run | |
| tt_025C_0v45 | light | smallest | d1 rise | m fall | 12751607.4 | 14125000.0 | -9.7 % | not run | |
| tt_025C_0v45 | light | smallest | d1 fall | m rise | 20706546.9 | 20032700.0 | +3.4 % | not run | |
| tt_025C_0v45 | heavy | data | d0 rise | q fall | 51972316.4 | 55674400.0 | -6.6 % | not run | |
| tt_025C_0v45 | heavy | data | d0 fall | q rise | 92876507.8 | 92845500.0 | +0.0 % | not run | |
| tt_025C_0v45 | heavy | enable | oe0_n fall | q fall | 50344714.8 | 53702500.0 | -6.3 % | not run | |
| tt_025C_0v45 | heavy | enable | oe0_n fall | q rise | 92308093.8 | 92135500.0 | +0.2 % | not run | |
| tt_025C_0v45 | heavy | largest | d2 rise | y rise | 28804871.1 | 29378000.0 | -2.0 % | not run | |
| tt_025C_0v45 | heavy | largest | d2 fall | y fall | 39794175.8 | 39833200.0 | -0.1 % | not run | |
| tt_025C_0v45 | heavy | smallest | d1 rise | m fall | 15769578.1 | 17219500.0 | -8.4 % | not run | |
| tt_025C_0v45 | heavy | smallest | d1 fall | m rise | 41334918.0 | 40691300.0 | +1.6 % | not run | |
| tt_025C_0v40 | light | data | d0 rise | q fall | 145110046.9 | 149815000.0 | -3.1 % | not run | |
| tt_025C_0v40 | light | data | d0 fall | q rise | 148209750.0 | 148652000.0 | -0.3 % | not run | |
| tt_025C_0v40 | light | enable | oe0_n fall | q fall | 139222593.8 | 143523000.0 | -3.0 % | not run | |
| tt_025C_0v40 | light | enable | oe0_n fall | q rise | 146551750.0 | 146685000.0 | -0.1 % | not run | |
| tt_025C_0v40 | light | largest | d2 rise | y rise | 54093699.2 | 56190800.0 | -3.7 % | not run | |
| tt_025C_0v40 | light | largest | d2 fall | y fall | 127984578.1 | 129613000.0 | -1.3 % | not run | |
| tt_025C_0v40 | light | smallest | d1 rise | m fall | 44878113.3 | 50011500.0 | -10.3 % | not run | |
| tt_025C_0v40 | light | smallest | d1 fall | m rise | 72128554.7 | 69704700.0 | +3.5 % | not run | |
| tt_025C_0v40 | heavy | data | d0 rise | q fall | 180365531.2 | 193022000.0 | -6.6 % | not run | |
| tt_025C_0v40 | heavy | data | d0 fall | q rise | 323189187.5 | 321136000.0 | +0.6 % | not run | |
| tt_025C_0v40 | heavy | enable | oe0_n fall | q fall | 174478046.9 | 186179000.0 | -6.3 % | not run | |
| tt_025C_0v40 | heavy | enable | oe0_n fall | q rise | 321531906.2 | 319073000.0 | +0.8 % | not run | |
| tt_025C_0v40 | heavy | largest | d2 rise | y rise | 101406234.4 | 103437000.0 | -2.0 % | not run | |
| tt_025C_0v40 | heavy | largest | d2 fall | y fall | 136375156.2 | 136646000.0 | -0.2 % | not run | |
| tt_025C_0v40 | heavy | smallest | d1 rise | m fall | 55325250.0 | 60836300.0 | -9.1 % | not run | |
| tt_025C_0v40 | heavy | smallest | d1 fall | m rise | 145734031.2 | 143402000.0 | +1.6 % | not run | |
| tt_025C_0v35 | light | data | d0 rise | q fall | 512013875.0 | 530820000.0 | -3.5 % | not run | |
| tt_025C_0v35 | light | data | d0 fall | q rise | 534763250.0 | 532762000.0 | +0.4 % | not run | |
| tt_025C_0v35 | light | enable | oe0_n fall | q fall | 491126750.0 | 508454000.0 | -3.4 % | not run | |
| tt_025C_0v35 | light | enable | oe0_n fall | q rise | 529553812.5 | 526664000.0 | +0.5 % | not run | |
| tt_025C_0v35 | light | largest | d2 rise | y rise | 194325234.4 | 201610000.0 | -3.6 % | not run | |
| tt_025C_0v35 | light | largest | d2 fall | y fall | 449408031.2 | 456612000.0 | -1.6 % | not run | |
| tt_025C_0v35 | light | smallest | d1 rise | m fall | 163599250.0 | 182916000.0 | -10.6 % | not run | |
| tt_025C_0v35 | light | smallest | d1 fall | m rise | 264286343.8 | 254702000.0 | +3.8 % | not run | |
| tt_025C_0v35 | heavy | data | d0 rise | q fall | 644823687.5 | 688670000.0 | -6.4 % | not run | |
| tt_025C_0v35 | heavy | data | d0 fall | q rise | 1162262500.0 | 1147770000.0 | +1.3 % | not run | |
| tt_025C_0v35 | heavy | enable | oe0_n fall | q fall | 623935937.5 | 664901000.0 | -6.2 % | not run | |
| tt_025C_0v35 | heavy | enable | oe0_n fall | q rise | 1157052875.0 | 1141330000.0 | +1.4 % | not run | |
| tt_025C_0v35 | heavy | largest | d2 rise | y rise | 370781375.0 | 377870000.0 | -1.9 % | not run | |
| tt_025C_0v35 | heavy | largest | d2 fall | y fall | 480106406.2 | 483470000.0 | -0.7 % | not run | |
| tt_025C_0v35 | heavy | smallest | d1 rise | m fall | 199691515.6 | 221396000.0 | -9.8 % | not run | |
| tt_025C_0v35 | heavy | smallest | d1 fall | m rise | 539321312.5 | 529820000.0 | +1.8 % | not run | |

Largest error: -11.8 % (tt_025C_0v80 light smallest:d1-rise:m-fall).

## Sum of arcs

The data path's arrival against the sum of its arcs, each read from the library's own tables by
ensub.interp at the slew and net capacitance that OpenSTA reports at its pins, the edge carried from arc to
arc by each arc's timing_sense (bound 1 %).

| corner | setting | case | sum (ps) | STA (ps) | difference |
|---|---|---|---|---|---|
| tt_025C_1v80 | light | data:d0-rise:q-fall | 632.32 | 632.25 | +0.010 % |
| tt_025C_1v80 | light | data:d0-fall:q-rise | 682.75 | 682.72 | +0.004 % |
| tt_025C_1v80 | heavy | data:d0-rise:q-fall | 956.20 | 956.13 | +0.007 % |
| tt_025C_1v80 | heavy | data:d0-fall:q-rise | 1333.01 | 1332.98 | +0.002 % |
| tt_025C_1v28 | light | data:d0-rise:q-fall | 1739.76 | 1739.75 | +0.001 % |
| tt_025C_1v28 | light | data:d0-fall:q-rise | 1799.46 | 1799.44 | +0.001 % |
| tt_025C_1v28 | heavy | data:d0-rise:q-fall | 2420.66 | 2420.65 | +0.000 % |
| tt_025C_1v28 | heavy | data:d0-fall:q-rise | 3581.68 | 3581.66 | +0.001 % |
| tt_025C_1v10 | light | data:d0-rise:q-fall | 3811.53 | 3811.50 | +0.001 % |
| tt_025C_1v10 | light | data:d0-fall:q-rise | 3875.47 | 3875.44 | +0.001 % |
| tt_025C_1v10 | heavy | data:d0-rise:q-fall | 4905.02 | 4904.99 | +0.001 % |
| tt_025C_1v10 | heavy | data:d0-fall:q-rise | 7850.49 | 7850.45 | +0.001 % |
| tt_025C_0v95 | light | data:d0-rise:q-fall | 11887.23 | 11887.19 | +0.000 % |
| tt_025C_0v95 | light | data:d0-fall:q-rise | 11945.83 | 11945.69 | +0.001 % |
| tt_025C_0v95 | heavy | data:d0-rise:q-fall | 14208.40 | 14208.36 | +0.000 % |
| tt_025C_0v95 | heavy | data:d0-fall:q-rise | 25031.07 | 25030.83 | +0.001 % |
| tt_025C_0v80 | light | data:d0-rise:q-fall | 74833.27 | 74833.14 | +0.000 % |
| tt_025C_0v80 | light | data:d0-fall:q-rise | 76126.52 | 76125.15 | +0.002 % |
| tt_025C_0v80 | heavy | data:d0-rise:q-fall | 85107.60 | 85107.47 | +0.000 % |
| tt_025C_0v80 | heavy | data:d0-fall:q-rise | 164063.54 | 164060.93 | +0.002 % |
| tt_025C_0v70 | light | data:d0-rise:q-fall | 327823.78 | 327822.78 | +0.000 % |
| tt_025C_0v70 | light | data:d0-fall:q-rise | 338422.44 | 338418.09 | +0.001 % |
| tt_025C_0v70 | heavy | data:d0-rise:q-fall | 372932.18 | 372931.27 | +0.000 % |
| tt_025C_0v70 | heavy | data:d0-fall:q-rise | 734232.84 | 734224.61 | +0.001 % |
| tt_025C_0v60 | light | data:d0-rise:q-fall | 1714807.82 | 1714796.88 | +0.001 % |
| tt_025C_0v60 | light | data:d0-fall:q-rise | 1763292.07 | 1763269.53 | +0.001 % |
| tt_025C_0v60 | heavy | data:d0-rise:q-fall | 2007388.61 | 2007377.69 | +0.001 % |
| tt_025C_0v60 | heavy | data:d0-fall:q-rise | 3830903.79 | 3830864.99 | +0.001 % |
| tt_025C_0v50 | light | data:d0-rise:q-fall | 13110655.05 | 13110521.48 | +0.001 % |
| tt_025C_0v50 | light | data:d0-fall:q-rise | 13226662.62 | 13226359.38 | +0.002 % |
| tt_025C_0v50 | heavy | data:d0-rise:q-fall | 15902509.08 | 15902375.00 | +0.001 % |
| tt_025C_0v50 | heavy | data:d0-fall:q-rise | 28808021.09 | 28807458.98 | +0.002 % |
| tt_025C_0v45 | light | data:d0-rise:q-fall | 42125032.63 | 42124929.69 | +0.000 % |
| tt_025C_0v45 | light | data:d0-fall:q-rise | 42601504.30 | 42601093.75 | +0.001 % |
| tt_025C_0v45 | heavy | data:d0-rise:q-fall | 51972416.72 | 51972316.41 | +0.000 % |
| tt_025C_0v45 | heavy | data:d0-fall:q-rise | 92877284.10 | 92876507.81 | +0.001 % |
| tt_025C_0v40 | light | data:d0-rise:q-fall | 145110980.88 | 145110046.88 | +0.001 % |
| tt_025C_0v40 | light | data:d0-fall:q-rise | 148210644.70 | 148209750.00 | +0.001 % |
| tt_025C_0v40 | heavy | data:d0-rise:q-fall | 180366427.80 | 180365531.25 | +0.000 % |
| tt_025C_0v40 | heavy | data:d0-fall:q-rise | 323190889.78 | 323189187.50 | +0.001 % |
| tt_025C_0v35 | light | data:d0-rise:q-fall | 512016426.19 | 512013875.00 | +0.000 % |
| tt_025C_0v35 | light | data:d0-fall:q-rise | 534774770.84 | 534763250.00 | +0.002 % |
| tt_025C_0v35 | heavy | data:d0-rise:q-fall | 644826213.81 | 644823687.50 | +0.000 % |
| tt_025C_0v35 | heavy | data:d0-fall:q-rise | 1162286362.52 | 1162262500.00 | +0.002 % |

## SDF

OpenSTA writes the SDF (write_sdf) and a second OpenSTA run reads it back (read_sdf); every arrival must
stay within 0.5 ps. OpenSTA 3.1.0 writes each three-state arc as an IOPATH with two values,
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
| tt_025C_0v80 | light | 19 | 8 | 11 | 0 |
| tt_025C_0v80 | heavy | 19 | 8 | 11 | 0 |
| tt_025C_0v70 | light | 17 | 8 | 9 | 0 |
| tt_025C_0v70 | heavy | 17 | 8 | 9 | 0 |
| tt_025C_0v60 | light | 16 | 8 | 8 | 0 |
| tt_025C_0v60 | heavy | 16 | 8 | 8 | 0 |
| tt_025C_0v50 | light | 16 | 8 | 8 | 0 |
| tt_025C_0v50 | heavy | 16 | 8 | 8 | 0 |
| tt_025C_0v45 | light | 16 | 8 | 8 | 0 |
| tt_025C_0v45 | heavy | 16 | 8 | 8 | 0 |
| tt_025C_0v40 | light | 16 | 8 | 8 | 0 |
| tt_025C_0v40 | heavy | 16 | 8 | 8 | 0 |
| tt_025C_0v35 | light | 15 | 8 | 7 | 0 |
| tt_025C_0v35 | heavy | 15 | 8 | 7 | 0 |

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
| tt_025C_1v28 | ebufn_2 | 1 | 0 | rise | 9.59 | 382.9 | 451.7 | -15.2 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_2 | 1 | 0 | fall | 9.59 | 381.9 | 382.1 | -0.1 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 1 | 1 | rise | 9.59 | 382.9 | 382.3 | +0.2 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 1 | 1 | fall | 9.59 | 381.9 | 399.8 | -4.5 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 3 | 0 | rise | 14.18 | 492.0 | 699.1 | -29.6 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_2 | 3 | 0 | fall | 14.18 | 412.3 | 412.5 | -0.0 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 3 | 1 | rise | 14.18 | 492.0 | 490.1 | +0.4 % | not run | | pass |
| tt_025C_1v28 | ebufn_2 | 3 | 1 | fall | 14.18 | 412.3 | 461.1 | -10.6 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_8 | 1 | 0 | rise | 22.13 | 287.4 | 350.2 | -17.9 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_8 | 1 | 0 | fall | 22.13 | 371.9 | 371.3 | +0.2 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 1 | 1 | rise | 22.13 | 287.4 | 286.2 | +0.4 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 1 | 1 | fall | 22.13 | 371.9 | 390.8 | -4.8 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 3 | 0 | rise | 39.26 | 391.7 | 580.7 | -32.5 % | not run | | listed miss |
| tt_025C_1v28 | ebufn_8 | 3 | 0 | fall | 39.26 | 405.4 | 405.1 | +0.1 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 3 | 1 | rise | 39.26 | 391.7 | 389.3 | +0.6 % | not run | | pass |
| tt_025C_1v28 | ebufn_8 | 3 | 1 | fall | 39.26 | 405.4 | 452.1 | -10.3 % | not run | | listed miss |
| tt_025C_1v28 | einvn_1 | 1 | 0 | rise | 8.59 | 458.5 | 457.1 | +0.3 % | not run | | pass |
| tt_025C_1v28 | einvn_1 | 1 | 0 | fall | 8.59 | 131.2 | 144.4 | -9.2 % | not run | | pass |
| tt_025C_1v28 | einvn_1 | 1 | 1 | rise | 8.59 | 458.5 | 513.2 | -10.6 % | not run | | listed miss |
| tt_025C_1v28 | einvn_1 | 1 | 1 | fall | 8.59 | 131.2 | 131.0 | +0.1 % | not run | | pass |
| tt_025C_1v28 | einvn_1 | 3 | 0 | rise | 12.18 | 620.4 | 616.2 | +0.7 % | not run | | pass |
| tt_025C_1v28 | einvn_1 | 3 | 0 | fall | 12.18 | 170.2 | 212.7 | -20.0 % | not run | | listed miss |
| tt_025C_1v28 | einvn_1 | 3 | 1 | rise | 12.18 | 620.4 | 786.0 | -21.1 % | not run | | listed miss |
| tt_025C_1v28 | einvn_1 | 3 | 1 | fall | 12.18 | 170.2 | 169.6 | +0.4 % | not run | | pass |
| tt_025C_1v28 | einvn_4 | 1 | 0 | rise | 12.51 | 205.9 | 205.5 | +0.2 % | not run | | pass |
| tt_025C_1v28 | einvn_4 | 1 | 0 | fall | 12.51 | 68.2 | 78.7 | -13.4 % | not run | | listed miss |
| tt_025C_1v28 | einvn_4 | 1 | 1 | rise | 12.51 | 205.9 | 269.9 | -23.7 % | not run | | listed miss |
| tt_025C_1v28 | einvn_4 | 1 | 1 | fall | 12.51 | 68.2 | 68.2 | -0.1 % | not run | | pass |
| tt_025C_1v28 | einvn_4 | 3 | 0 | rise | 20.03 | 296.2 | 294.8 | +0.5 % | not run | | pass |
| tt_025C_1v28 | einvn_4 | 3 | 0 | fall | 20.03 | 88.7 | 125.2 | -29.2 % | not run | | listed miss |
| tt_025C_1v28 | einvn_4 | 3 | 1 | rise | 20.03 | 296.2 | 488.6 | -39.4 % | not run | | listed miss |
| tt_025C_1v28 | einvn_4 | 3 | 1 | fall | 20.03 | 88.7 | 88.5 | +0.2 % | not run | | pass |
| tt_025C_1v28 | einvp_2 | 1 | 0 | rise | 8.81 | 267.3 | 267.0 | +0.1 % | not run | | pass |
| tt_025C_1v28 | einvp_2 | 1 | 0 | fall | 8.81 | 83.5 | 95.4 | -12.5 % | not run | | listed miss |
| tt_025C_1v28 | einvp_2 | 1 | 1 | rise | 8.81 | 267.3 | 334.6 | -20.1 % | not run | | listed miss |
| tt_025C_1v28 | einvp_2 | 1 | 1 | fall | 8.81 | 83.5 | 83.5 | -0.0 % | not run | | pass |
| tt_025C_1v28 | einvp_2 | 3 | 0 | rise | 12.61 | 357.9 | 356.3 | +0.4 % | not run | | pass |
| tt_025C_1v28 | einvp_2 | 3 | 0 | fall | 12.61 | 104.4 | 144.3 | -27.6 % | not run | | listed miss |
| tt_025C_1v28 | einvp_2 | 3 | 1 | rise | 12.61 | 357.9 | 560.6 | -36.2 % | not run | | listed miss |
| tt_025C_1v28 | einvp_2 | 3 | 1 | fall | 12.61 | 104.4 | 104.2 | +0.2 % | not run | | pass |
| tt_025C_1v28 | einvp_8 | 1 | 0 | rise | 20.59 | 179.1 | 178.4 | +0.4 % | not run | | pass |
| tt_025C_1v28 | einvp_8 | 1 | 0 | fall | 20.59 | 63.5 | 73.7 | -13.9 % | not run | | listed miss |
| tt_025C_1v28 | einvp_8 | 1 | 1 | rise | 20.59 | 179.1 | 240.3 | -25.5 % | not run | | listed miss |
| tt_025C_1v28 | einvp_8 | 1 | 1 | fall | 20.59 | 63.5 | 63.4 | +0.0 % | not run | | pass |
| tt_025C_1v28 | einvp_8 | 3 | 0 | rise | 36.19 | 273.5 | 272.2 | +0.5 % | not run | | pass |
| tt_025C_1v28 | einvp_8 | 3 | 0 | fall | 36.19 | 85.2 | 120.8 | -29.4 % | not run | | listed miss |
| tt_025C_1v28 | einvp_8 | 3 | 1 | rise | 36.19 | 273.5 | 457.1 | -40.2 % | not run | | listed miss |
| tt_025C_1v28 | einvp_8 | 3 | 1 | fall | 36.19 | 85.2 | 85.1 | +0.2 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 1 | 0 | rise | 9.63 | 789.9 | 931.4 | -15.2 % | not run | | listed miss |
| tt_025C_1v10 | ebufn_2 | 1 | 0 | fall | 9.63 | 745.0 | 745.4 | -0.1 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 1 | 1 | rise | 9.63 | 789.9 | 788.3 | +0.2 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 1 | 1 | fall | 9.63 | 745.0 | 768.3 | -3.0 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 3 | 0 | rise | 14.26 | 1043.5 | 1471.4 | -29.1 % | not run | | listed miss |
| tt_025C_1v10 | ebufn_2 | 3 | 0 | fall | 14.26 | 797.3 | 797.7 | -0.1 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 3 | 1 | rise | 14.26 | 1043.5 | 1038.9 | +0.4 % | not run | | pass |
| tt_025C_1v10 | ebufn_2 | 3 | 1 | fall | 14.26 | 797.3 | 860.8 | -7.4 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 1 | 0 | rise | 22.29 | 567.8 | 697.2 | -18.6 % | not run | | listed miss |
| tt_025C_1v10 | ebufn_8 | 1 | 0 | fall | 22.29 | 773.1 | 772.2 | +0.1 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 1 | 1 | rise | 22.29 | 567.8 | 565.5 | +0.4 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 1 | 1 | fall | 22.29 | 773.1 | 797.9 | -3.1 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 3 | 0 | rise | 39.58 | 809.3 | 1198.7 | -32.5 % | not run | | listed miss |
| tt_025C_1v10 | ebufn_8 | 3 | 0 | fall | 39.58 | 832.3 | 832.2 | +0.0 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 3 | 1 | rise | 39.58 | 809.3 | 804.4 | +0.6 % | not run | | pass |
| tt_025C_1v10 | ebufn_8 | 3 | 1 | fall | 39.58 | 832.3 | 893.9 | -6.9 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 1 | 0 | rise | 8.62 | 1039.5 | 1036.2 | +0.3 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 1 | 0 | fall | 8.62 | 207.9 | 225.1 | -7.6 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 1 | 1 | rise | 8.62 | 1039.5 | 1152.5 | -9.8 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 1 | 1 | fall | 8.62 | 207.9 | 207.6 | +0.2 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 3 | 0 | rise | 12.24 | 1418.4 | 1408.4 | +0.7 % | not run | | pass |
| tt_025C_1v10 | einvn_1 | 3 | 0 | fall | 12.24 | 275.1 | 330.7 | -16.8 % | not run | | listed miss |
| tt_025C_1v10 | einvn_1 | 3 | 1 | rise | 12.24 | 1418.4 | 1763.2 | -19.6 % | not run | | listed miss |
| tt_025C_1v10 | einvn_1 | 3 | 1 | fall | 12.24 | 275.1 | 273.9 | +0.4 % | not run | | pass |
| tt_025C_1v10 | einvn_4 | 1 | 0 | rise | 12.59 | 452.5 | 451.7 | +0.2 % | not run | | pass |
| tt_025C_1v10 | einvn_4 | 1 | 0 | fall | 12.59 | 100.2 | 113.0 | -11.3 % | not run | | listed miss |
| tt_025C_1v10 | einvn_4 | 1 | 1 | rise | 12.59 | 452.5 | 582.4 | -22.3 % | not run | | listed miss |
| tt_025C_1v10 | einvn_4 | 1 | 1 | fall | 12.59 | 100.2 | 100.1 | +0.1 % | not run | | pass |
| tt_025C_1v10 | einvn_4 | 3 | 0 | rise | 20.19 | 661.8 | 657.9 | +0.6 % | not run | | pass |
| tt_025C_1v10 | einvn_4 | 3 | 0 | fall | 20.19 | 135.0 | 180.7 | -25.3 % | not run | | listed miss |
| tt_025C_1v10 | einvn_4 | 3 | 1 | rise | 20.19 | 661.8 | 1055.8 | -37.3 % | not run | | listed miss |
| tt_025C_1v10 | einvn_4 | 3 | 1 | fall | 20.19 | 135.0 | 134.4 | +0.5 % | not run | | pass |
| tt_025C_1v10 | einvp_2 | 1 | 0 | rise | 8.85 | 594.1 | 593.4 | +0.1 % | not run | | pass |
| tt_025C_1v10 | einvp_2 | 1 | 0 | fall | 8.85 | 126.8 | 141.8 | -10.6 % | not run | | listed miss |
| tt_025C_1v10 | einvp_2 | 1 | 1 | rise | 8.85 | 594.1 | 731.4 | -18.8 % | not run | | listed miss |
| tt_025C_1v10 | einvp_2 | 1 | 1 | fall | 8.85 | 126.8 | 126.7 | +0.1 % | not run | | pass |
| tt_025C_1v10 | einvp_2 | 3 | 0 | rise | 12.69 | 804.3 | 800.1 | +0.5 % | not run | | pass |
| tt_025C_1v10 | einvp_2 | 3 | 0 | fall | 12.69 | 162.6 | 213.3 | -23.8 % | not run | | listed miss |
| tt_025C_1v10 | einvp_2 | 3 | 1 | rise | 12.69 | 804.3 | 1221.4 | -34.1 % | not run | | listed miss |
| tt_025C_1v10 | einvp_2 | 3 | 1 | fall | 12.69 | 162.6 | 162.1 | +0.4 % | not run | | pass |
| tt_025C_1v10 | einvp_8 | 1 | 0 | rise | 20.75 | 392.6 | 391.3 | +0.3 % | not run | | pass |
| tt_025C_1v10 | einvp_8 | 1 | 0 | fall | 20.75 | 93.2 | 105.6 | -11.8 % | not run | | listed miss |
| tt_025C_1v10 | einvp_8 | 1 | 1 | rise | 20.75 | 392.6 | 516.4 | -24.0 % | not run | | listed miss |
| tt_025C_1v10 | einvp_8 | 1 | 1 | fall | 20.75 | 93.2 | 93.1 | +0.1 % | not run | | pass |
| tt_025C_1v10 | einvp_8 | 3 | 0 | rise | 36.50 | 611.1 | 607.6 | +0.6 % | not run | | pass |
| tt_025C_1v10 | einvp_8 | 3 | 0 | fall | 36.50 | 130.2 | 174.8 | -25.5 % | not run | | listed miss |
| tt_025C_1v10 | einvp_8 | 3 | 1 | rise | 36.50 | 611.1 | 985.6 | -38.0 % | not run | | listed miss |
| tt_025C_1v10 | einvp_8 | 3 | 1 | fall | 36.50 | 130.2 | 129.7 | +0.4 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 1 | 0 | rise | 9.66 | 2350.4 | 2765.8 | -15.0 % | not run | | listed miss |
| tt_025C_0v95 | ebufn_2 | 1 | 0 | fall | 9.66 | 2022.3 | 2023.1 | -0.0 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 1 | 1 | rise | 9.66 | 2350.4 | 2346.5 | +0.2 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 1 | 1 | fall | 9.66 | 2022.3 | 2058.5 | -1.8 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 3 | 0 | rise | 14.33 | 3195.8 | 4461.3 | -28.4 % | not run | | listed miss |
| tt_025C_0v95 | ebufn_2 | 3 | 0 | fall | 14.33 | 2137.7 | 2139.1 | -0.1 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 3 | 1 | rise | 14.33 | 3195.8 | 3182.7 | +0.4 % | not run | | pass |
| tt_025C_0v95 | ebufn_2 | 3 | 1 | fall | 14.33 | 2137.7 | 2237.5 | -4.5 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 1 | 0 | rise | 22.43 | 1609.0 | 1986.1 | -19.0 % | not run | | listed miss |
| tt_025C_0v95 | ebufn_8 | 1 | 0 | fall | 22.43 | 2405.0 | 2402.7 | +0.1 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 1 | 1 | rise | 22.43 | 1609.0 | 1603.1 | +0.4 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 1 | 1 | fall | 22.43 | 2405.0 | 2448.2 | -1.8 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 3 | 0 | rise | 39.85 | 2411.0 | 3554.5 | -32.2 % | not run | | listed miss |
| tt_025C_0v95 | ebufn_8 | 3 | 0 | fall | 39.85 | 2553.2 | 2556.4 | -0.1 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 3 | 1 | rise | 39.85 | 2411.0 | 2398.1 | +0.5 % | not run | | pass |
| tt_025C_0v95 | ebufn_8 | 3 | 1 | fall | 39.85 | 2553.2 | 2660.8 | -4.0 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 1 | 0 | rise | 8.64 | 3437.4 | 3427.5 | +0.3 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 1 | 0 | fall | 8.64 | 417.5 | 443.7 | -5.9 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 1 | 1 | rise | 8.64 | 3437.4 | 3774.8 | -8.9 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 1 | 1 | fall | 8.64 | 417.5 | 416.7 | +0.2 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 3 | 0 | rise | 12.28 | 4720.1 | 4690.2 | +0.6 % | not run | | pass |
| tt_025C_0v95 | einvn_1 | 3 | 0 | fall | 12.28 | 564.0 | 651.5 | -13.4 % | not run | | listed miss |
| tt_025C_0v95 | einvn_1 | 3 | 1 | rise | 12.28 | 4720.1 | 5755.5 | -18.0 % | not run | | listed miss |
| tt_025C_0v95 | einvn_1 | 3 | 1 | fall | 12.28 | 564.0 | 561.6 | +0.4 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 1 | 0 | rise | 12.66 | 1454.1 | 1451.5 | +0.2 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 1 | 0 | fall | 12.66 | 182.0 | 199.6 | -8.8 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 1 | 1 | rise | 12.66 | 1454.1 | 1828.9 | -20.5 % | not run | | listed miss |
| tt_025C_0v95 | einvn_4 | 1 | 1 | fall | 12.66 | 182.0 | 181.5 | +0.3 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 3 | 0 | rise | 20.32 | 2147.8 | 2135.0 | +0.6 % | not run | | pass |
| tt_025C_0v95 | einvn_4 | 3 | 0 | fall | 20.32 | 257.0 | 323.1 | -20.5 % | not run | | listed miss |
| tt_025C_0v95 | einvn_4 | 3 | 1 | rise | 20.32 | 2147.8 | 3304.0 | -35.0 % | not run | | listed miss |
| tt_025C_0v95 | einvn_4 | 3 | 1 | fall | 20.32 | 257.0 | 255.4 | +0.6 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 1 | 0 | rise | 8.88 | 1921.0 | 1917.9 | +0.2 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 1 | 0 | fall | 8.88 | 242.2 | 263.8 | -8.2 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 1 | 1 | rise | 8.88 | 1921.0 | 2321.3 | -17.2 % | not run | | listed miss |
| tt_025C_0v95 | einvp_2 | 1 | 1 | fall | 8.88 | 242.2 | 241.7 | +0.2 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 3 | 0 | rise | 12.76 | 2620.0 | 2606.6 | +0.5 % | not run | | pass |
| tt_025C_0v95 | einvp_2 | 3 | 0 | fall | 12.76 | 320.2 | 395.8 | -19.1 % | not run | | listed miss |
| tt_025C_0v95 | einvp_2 | 3 | 1 | rise | 12.76 | 2620.0 | 3851.8 | -32.0 % | not run | | listed miss |
| tt_025C_0v95 | einvp_2 | 3 | 1 | fall | 12.76 | 320.2 | 318.7 | +0.5 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 1 | 0 | rise | 20.88 | 1262.5 | 1259.2 | +0.3 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 1 | 0 | fall | 20.88 | 169.8 | 186.8 | -9.1 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 1 | 1 | rise | 20.88 | 1262.5 | 1616.8 | -21.9 % | not run | | listed miss |
| tt_025C_0v95 | einvp_8 | 1 | 1 | fall | 20.88 | 169.8 | 169.3 | +0.3 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 3 | 0 | rise | 36.77 | 1984.6 | 1973.0 | +0.6 % | not run | | pass |
| tt_025C_0v95 | einvp_8 | 3 | 0 | fall | 36.77 | 249.9 | 315.3 | -20.7 % | not run | | listed miss |
| tt_025C_0v95 | einvp_8 | 3 | 1 | rise | 36.77 | 1984.6 | 3078.0 | -35.5 % | not run | | listed miss |
| tt_025C_0v95 | einvp_8 | 3 | 1 | fall | 36.77 | 249.9 | 248.5 | +0.6 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 1 | 0 | rise | 9.71 | 14496.8 | 16940.8 | -14.4 % | not run | | listed miss |
| tt_025C_0v80 | ebufn_2 | 1 | 0 | fall | 9.71 | 11917.8 | 11927.5 | -0.1 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 1 | 1 | rise | 9.71 | 14496.8 | 14475.5 | +0.1 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 1 | 1 | fall | 9.71 | 11917.8 | 12044.6 | -1.1 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 3 | 0 | rise | 14.42 | 20176.2 | 27693.1 | -27.1 % | not run | | listed miss |
| tt_025C_0v80 | ebufn_2 | 3 | 0 | fall | 14.42 | 12437.7 | 12461.1 | -0.2 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 3 | 1 | rise | 14.42 | 20176.2 | 20098.8 | +0.4 % | not run | | pass |
| tt_025C_0v80 | ebufn_2 | 3 | 1 | fall | 14.42 | 12437.7 | 12766.6 | -2.6 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 1 | 0 | rise | 22.61 | 9538.7 | 11718.8 | -18.6 % | not run | | listed miss |
| tt_025C_0v80 | ebufn_8 | 1 | 0 | fall | 22.61 | 16321.9 | 16311.4 | +0.1 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 1 | 1 | rise | 22.61 | 9538.7 | 9505.6 | +0.3 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 1 | 1 | fall | 22.61 | 16321.9 | 16515.3 | -1.2 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 3 | 0 | rise | 40.22 | 14908.1 | 21610.0 | -31.0 % | not run | | listed miss |
| tt_025C_0v80 | ebufn_8 | 3 | 0 | fall | 40.22 | 17193.3 | 17231.8 | -0.2 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 3 | 1 | rise | 40.22 | 14908.1 | 14829.9 | +0.5 % | not run | | pass |
| tt_025C_0v80 | ebufn_8 | 3 | 1 | fall | 40.22 | 17193.3 | 17669.2 | -2.7 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 1 | 0 | rise | 8.67 | 23116.2 | 23054.8 | +0.3 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 1 | 0 | fall | 8.67 | 1639.1 | 1714.6 | -4.4 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 1 | 1 | rise | 8.67 | 23116.2 | 25134.7 | -8.0 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 1 | 1 | fall | 8.67 | 1639.1 | 1635.6 | +0.2 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 3 | 0 | rise | 12.34 | 31912.8 | 31727.4 | +0.6 % | not run | | pass |
| tt_025C_0v80 | einvn_1 | 3 | 0 | fall | 12.34 | 2258.9 | 2521.3 | -10.4 % | not run | | listed miss |
| tt_025C_0v80 | einvn_1 | 3 | 1 | rise | 12.34 | 31912.8 | 38138.9 | -16.3 % | not run | | listed miss |
| tt_025C_0v80 | einvn_1 | 3 | 1 | fall | 12.34 | 2258.9 | 2249.5 | +0.4 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 1 | 0 | rise | 12.75 | 9506.1 | 9480.7 | +0.3 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 1 | 0 | fall | 12.75 | 632.3 | 672.7 | -6.0 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 1 | 1 | rise | 12.75 | 9506.1 | 11675.3 | -18.6 % | not run | | listed miss |
| tt_025C_0v80 | einvn_4 | 1 | 1 | fall | 12.75 | 632.3 | 629.9 | +0.4 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 3 | 0 | rise | 20.50 | 14153.4 | 14067.6 | +0.6 % | not run | | pass |
| tt_025C_0v80 | einvn_4 | 3 | 0 | fall | 20.50 | 940.9 | 1109.3 | -15.2 % | not run | | listed miss |
| tt_025C_0v80 | einvn_4 | 3 | 1 | rise | 20.50 | 14153.4 | 20960.9 | -32.5 % | not run | | listed miss |
| tt_025C_0v80 | einvn_4 | 3 | 1 | fall | 20.50 | 940.9 | 932.8 | +0.9 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 1 | 0 | rise | 8.93 | 12602.9 | 12577.0 | +0.2 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 1 | 0 | fall | 8.93 | 911.1 | 966.9 | -5.8 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 1 | 1 | rise | 8.93 | 12602.9 | 14953.5 | -15.7 % | not run | | listed miss |
| tt_025C_0v80 | einvp_2 | 1 | 1 | fall | 8.93 | 911.1 | 909.0 | +0.2 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 3 | 0 | rise | 12.85 | 17302.0 | 17215.0 | +0.5 % | not run | | pass |
| tt_025C_0v80 | einvp_2 | 3 | 0 | fall | 12.85 | 1239.6 | 1448.7 | -14.4 % | not run | | listed miss |
| tt_025C_0v80 | einvp_2 | 3 | 1 | rise | 12.85 | 17302.0 | 24614.5 | -29.7 % | not run | | listed miss |
| tt_025C_0v80 | einvp_2 | 3 | 1 | fall | 12.85 | 1239.6 | 1233.4 | +0.5 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 1 | 0 | rise | 21.07 | 8275.9 | 8249.4 | +0.3 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 1 | 0 | fall | 21.07 | 608.2 | 648.2 | -6.2 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 1 | 1 | rise | 21.07 | 8275.9 | 10299.6 | -19.6 % | not run | | listed miss |
| tt_025C_0v80 | einvp_8 | 1 | 1 | fall | 21.07 | 608.2 | 606.0 | +0.3 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 3 | 0 | rise | 37.14 | 13101.0 | 13016.4 | +0.6 % | not run | | pass |
| tt_025C_0v80 | einvp_8 | 3 | 0 | fall | 37.14 | 945.2 | 1118.2 | -15.5 % | not run | | listed miss |
| tt_025C_0v80 | einvp_8 | 3 | 1 | rise | 37.14 | 13101.0 | 19485.7 | -32.8 % | not run | | listed miss |
| tt_025C_0v80 | einvp_8 | 3 | 1 | fall | 37.14 | 945.2 | 939.1 | +0.6 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 1 | 0 | rise | 9.74 | 63821.4 | 73780.3 | -13.5 % | not run | | listed miss |
| tt_025C_0v70 | ebufn_2 | 1 | 0 | fall | 9.74 | 53866.5 | 53915.0 | -0.1 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 1 | 1 | rise | 9.74 | 63821.4 | 63740.9 | +0.1 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 1 | 1 | fall | 9.74 | 53866.5 | 54387.0 | -1.0 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 3 | 0 | rise | 14.48 | 89212.7 | 120075.0 | -25.7 % | not run | | listed miss |
| tt_025C_0v70 | ebufn_2 | 3 | 0 | fall | 14.48 | 56186.4 | 56299.5 | -0.2 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 3 | 1 | rise | 14.48 | 89212.7 | 88902.0 | +0.3 % | not run | | pass |
| tt_025C_0v70 | ebufn_2 | 3 | 1 | fall | 14.48 | 56186.4 | 57522.8 | -2.3 % | not run | | pass |
| tt_025C_0v70 | ebufn_8 | 1 | 0 | rise | 22.74 | 41646.3 | 50400.4 | -17.4 % | not run | | listed miss |
| tt_025C_0v70 | ebufn_8 | 1 | 0 | fall | 22.74 | 74136.6 | 74092.2 | +0.1 % | not run | | pass |
| tt_025C_0v70 | ebufn_8 | 1 | 1 | rise | 22.74 | 41646.3 | 41525.0 | +0.3 % | not run | | pass |
| tt_025C_0v70 | ebufn_8 | 1 | 1 | fall | 22.74 | 74136.6 | 74950.9 | -1.1 % | not run | | pass |
| tt_025C_0v70 | ebufn_8 | 3 | 0 | rise | 40.48 | 65601.2 | 92812.6 | -29.3 % | not run | | listed miss |
| tt_025C_0v70 | ebufn_8 | 3 | 0 | fall | 40.48 | 78141.7 | 78342.3 | -0.3 % | not run | | pass |
| tt_025C_0v70 | ebufn_8 | 3 | 1 | rise | 40.48 | 65601.2 | 65297.7 | +0.5 % | not run | | pass |
| tt_025C_0v70 | ebufn_8 | 3 | 1 | fall | 40.48 | 78141.7 | 80129.7 | -2.5 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 1 | 0 | rise | 8.69 | 102486.8 | 102237.0 | +0.2 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 1 | 0 | fall | 8.69 | 7590.6 | 7916.9 | -4.1 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 1 | 1 | rise | 8.69 | 102486.8 | 110707.0 | -7.4 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 1 | 1 | fall | 8.69 | 7590.6 | 7577.6 | +0.2 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 3 | 0 | rise | 12.38 | 141975.4 | 141226.0 | +0.5 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 3 | 0 | fall | 12.38 | 10511.5 | 11643.9 | -9.7 % | not run | | pass |
| tt_025C_0v70 | einvn_1 | 3 | 1 | rise | 12.38 | 141975.4 | 167447.0 | -15.2 % | not run | | listed miss |
| tt_025C_0v70 | einvn_1 | 3 | 1 | fall | 12.38 | 10511.5 | 10475.4 | +0.3 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 1 | 0 | rise | 12.82 | 41630.6 | 41520.3 | +0.3 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 1 | 0 | fall | 12.82 | 2774.3 | 2934.4 | -5.5 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 1 | 1 | rise | 12.82 | 41630.6 | 50386.4 | -17.4 % | not run | | listed miss |
| tt_025C_0v70 | einvn_4 | 1 | 1 | fall | 12.82 | 2774.3 | 2763.9 | +0.4 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 3 | 0 | rise | 20.63 | 62421.4 | 62074.1 | +0.6 % | not run | | pass |
| tt_025C_0v70 | einvn_4 | 3 | 0 | fall | 20.63 | 4214.6 | 4901.7 | -14.0 % | not run | | listed miss |
| tt_025C_0v70 | einvn_4 | 3 | 1 | rise | 20.63 | 62421.4 | 90174.4 | -30.8 % | not run | | listed miss |
| tt_025C_0v70 | einvn_4 | 3 | 1 | fall | 20.63 | 4214.6 | 4176.3 | +0.9 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 1 | 0 | rise | 8.96 | 55391.3 | 55281.3 | +0.2 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 1 | 0 | fall | 8.96 | 4181.8 | 4417.0 | -5.3 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 1 | 1 | rise | 8.96 | 55391.3 | 64969.1 | -14.7 % | not run | | listed miss |
| tt_025C_0v70 | einvp_2 | 1 | 1 | fall | 8.96 | 4181.8 | 4173.2 | +0.2 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 3 | 0 | rise | 12.91 | 76432.1 | 76085.0 | +0.5 % | not run | | pass |
| tt_025C_0v70 | einvp_2 | 3 | 0 | fall | 12.91 | 5731.3 | 6619.1 | -13.4 % | not run | | listed miss |
| tt_025C_0v70 | einvp_2 | 3 | 1 | rise | 12.91 | 76432.1 | 106440.0 | -28.2 % | not run | | listed miss |
| tt_025C_0v70 | einvp_2 | 3 | 1 | fall | 12.91 | 5731.3 | 5705.2 | +0.5 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 1 | 0 | rise | 21.20 | 36261.3 | 36147.9 | +0.3 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 1 | 0 | fall | 21.20 | 2761.1 | 2920.6 | -5.5 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 1 | 1 | rise | 21.20 | 36261.3 | 44361.6 | -18.3 % | not run | | listed miss |
| tt_025C_0v70 | einvp_8 | 1 | 1 | fall | 21.20 | 2761.1 | 2752.7 | +0.3 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 3 | 0 | rise | 37.39 | 57819.3 | 57476.5 | +0.6 % | not run | | pass |
| tt_025C_0v70 | einvp_8 | 3 | 0 | fall | 37.39 | 4348.3 | 5062.1 | -14.1 % | not run | | listed miss |
| tt_025C_0v70 | einvp_8 | 3 | 1 | rise | 37.39 | 57819.3 | 83697.4 | -30.9 % | not run | | listed miss |
| tt_025C_0v70 | einvp_8 | 3 | 1 | fall | 37.39 | 4348.3 | 4323.2 | +0.6 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 1 | 0 | rise | 9.77 | 337990.1 | 385143.0 | -12.2 % | not run | | listed miss |
| tt_025C_0v60 | ebufn_2 | 1 | 0 | fall | 9.77 | 266493.6 | 266677.0 | -0.1 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 1 | 1 | rise | 9.77 | 337990.1 | 337739.0 | +0.1 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 1 | 1 | fall | 9.77 | 266493.6 | 269315.0 | -1.0 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 3 | 0 | rise | 14.55 | 468705.1 | 616106.0 | -23.9 % | not run | | listed miss |
| tt_025C_0v60 | ebufn_2 | 3 | 0 | fall | 14.55 | 281168.0 | 281249.0 | -0.0 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 3 | 1 | rise | 14.55 | 468705.1 | 467573.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | ebufn_2 | 3 | 1 | fall | 14.55 | 281168.0 | 288917.0 | -2.7 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 1 | 0 | rise | 22.86 | 220331.7 | 261073.0 | -15.6 % | not run | | listed miss |
| tt_025C_0v60 | ebufn_8 | 1 | 0 | fall | 22.86 | 384827.3 | 384587.0 | +0.1 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 1 | 1 | rise | 22.86 | 220331.7 | 219871.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 1 | 1 | fall | 22.86 | 384827.3 | 389152.0 | -1.1 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 3 | 0 | rise | 40.72 | 343555.7 | 471906.0 | -27.2 % | not run | | listed miss |
| tt_025C_0v60 | ebufn_8 | 3 | 0 | fall | 40.72 | 407861.8 | 408998.0 | -0.3 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 3 | 1 | rise | 40.72 | 343555.7 | 342421.0 | +0.3 % | not run | | pass |
| tt_025C_0v60 | ebufn_8 | 3 | 1 | fall | 40.72 | 407861.8 | 418650.0 | -2.6 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 1 | 0 | rise | 8.71 | 526259.8 | 525259.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 1 | 0 | fall | 8.71 | 56219.1 | 58681.2 | -4.2 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 1 | 1 | rise | 8.71 | 526259.8 | 565418.0 | -6.9 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 1 | 1 | fall | 8.71 | 56219.1 | 56151.7 | +0.1 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 3 | 0 | rise | 12.42 | 731049.0 | 728050.0 | +0.4 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 3 | 0 | fall | 12.42 | 77818.9 | 86157.7 | -9.7 % | not run | | pass |
| tt_025C_0v60 | einvn_1 | 3 | 1 | rise | 12.42 | 731049.0 | 853098.0 | -14.3 % | not run | | listed miss |
| tt_025C_0v60 | einvn_1 | 3 | 1 | fall | 12.42 | 77818.9 | 77611.1 | +0.3 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 1 | 0 | rise | 12.88 | 210447.2 | 210015.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 1 | 0 | fall | 12.88 | 20505.5 | 21818.8 | -6.0 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 1 | 1 | rise | 12.88 | 210447.2 | 251421.0 | -16.3 % | not run | | listed miss |
| tt_025C_0v60 | einvn_4 | 1 | 1 | fall | 12.88 | 20505.5 | 20429.4 | +0.4 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 3 | 0 | rise | 20.76 | 317662.2 | 316314.0 | +0.4 % | not run | | pass |
| tt_025C_0v60 | einvn_4 | 3 | 0 | fall | 20.76 | 31458.9 | 36884.8 | -14.7 % | not run | | listed miss |
| tt_025C_0v60 | einvn_4 | 3 | 1 | rise | 20.76 | 317662.2 | 449015.0 | -29.3 % | not run | | listed miss |
| tt_025C_0v60 | einvn_4 | 3 | 1 | fall | 20.76 | 31458.9 | 31206.7 | +0.8 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 1 | 0 | rise | 8.99 | 280804.9 | 280376.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 1 | 0 | fall | 8.99 | 30665.4 | 32521.1 | -5.7 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 1 | 1 | rise | 8.99 | 280804.9 | 326067.0 | -13.9 % | not run | | listed miss |
| tt_025C_0v60 | einvp_2 | 1 | 1 | fall | 8.99 | 30665.4 | 30610.5 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 3 | 0 | rise | 12.98 | 389323.7 | 387983.0 | +0.3 % | not run | | pass |
| tt_025C_0v60 | einvp_2 | 3 | 0 | fall | 12.98 | 42212.7 | 49010.8 | -13.9 % | not run | | listed miss |
| tt_025C_0v60 | einvp_2 | 3 | 1 | rise | 12.98 | 389323.7 | 532361.0 | -26.9 % | not run | | listed miss |
| tt_025C_0v60 | einvp_2 | 3 | 1 | fall | 12.98 | 42212.7 | 42050.6 | +0.4 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 1 | 0 | rise | 21.32 | 182999.6 | 182557.0 | +0.2 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 1 | 0 | fall | 21.32 | 20163.3 | 21451.1 | -6.0 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 1 | 1 | rise | 21.32 | 182999.6 | 220606.0 | -17.0 % | not run | | listed miss |
| tt_025C_0v60 | einvp_8 | 1 | 1 | fall | 21.32 | 20163.3 | 20112.0 | +0.3 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 3 | 0 | rise | 37.64 | 294118.2 | 292789.0 | +0.5 % | not run | | pass |
| tt_025C_0v60 | einvp_8 | 3 | 0 | fall | 37.64 | 31986.1 | 37366.1 | -14.4 % | not run | | listed miss |
| tt_025C_0v60 | einvp_8 | 3 | 1 | rise | 37.64 | 294118.2 | 415862.0 | -29.3 % | not run | | listed miss |
| tt_025C_0v60 | einvp_8 | 3 | 1 | fall | 37.64 | 31986.1 | 31832.3 | +0.5 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 1 | 0 | rise | 9.81 | 2684702.1 | 3030100.0 | -11.4 % | not run | | listed miss |
| tt_025C_0v50 | ebufn_2 | 1 | 0 | fall | 9.81 | 1702077.1 | 1701990.0 | +0.0 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 1 | 1 | rise | 9.81 | 2684702.1 | 2683230.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 1 | 1 | fall | 9.81 | 1702077.1 | 1725870.0 | -1.4 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 3 | 0 | rise | 14.62 | 3667206.5 | 4756180.0 | -22.9 % | not run | | listed miss |
| tt_025C_0v50 | ebufn_2 | 3 | 0 | fall | 14.62 | 1845006.2 | 1841840.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 3 | 1 | rise | 14.62 | 3667206.5 | 3660750.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | ebufn_2 | 3 | 1 | fall | 14.62 | 1845006.2 | 1919500.0 | -3.9 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 1 | 0 | rise | 23.02 | 1732768.6 | 2026790.0 | -14.5 % | not run | | listed miss |
| tt_025C_0v50 | ebufn_8 | 1 | 0 | fall | 23.02 | 2810404.3 | 2808140.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 1 | 1 | rise | 23.02 | 1732768.6 | 1730140.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 1 | 1 | fall | 23.02 | 2810404.3 | 2846500.0 | -1.3 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 3 | 0 | rise | 41.04 | 2659027.1 | 3596880.0 | -26.1 % | not run | | listed miss |
| tt_025C_0v50 | ebufn_8 | 3 | 0 | fall | 41.04 | 3010057.1 | 3017870.0 | -0.3 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 3 | 1 | rise | 41.04 | 2659027.1 | 2652530.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | ebufn_8 | 3 | 1 | fall | 41.04 | 3010057.1 | 3101650.0 | -3.0 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 1 | 0 | rise | 8.74 | 3977601.1 | 3971530.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 1 | 0 | fall | 8.74 | 574146.9 | 599575.0 | -4.2 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 1 | 1 | rise | 8.74 | 3977601.1 | 4268060.0 | -6.8 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 1 | 1 | fall | 8.74 | 574146.9 | 573504.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 3 | 0 | rise | 12.48 | 5539314.5 | 5521310.0 | +0.3 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 3 | 0 | fall | 12.48 | 795716.0 | 881446.0 | -9.7 % | not run | | pass |
| tt_025C_0v50 | einvn_1 | 3 | 1 | rise | 12.48 | 5539314.5 | 6448700.0 | -14.1 % | not run | | listed miss |
| tt_025C_0v50 | einvn_1 | 3 | 1 | fall | 12.48 | 795716.0 | 793890.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 1 | 0 | rise | 12.96 | 1557620.1 | 1555100.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 1 | 0 | fall | 12.96 | 213734.7 | 228624.0 | -6.5 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 1 | 1 | rise | 12.96 | 1557620.1 | 1854940.0 | -16.0 % | not run | | listed miss |
| tt_025C_0v50 | einvn_4 | 1 | 1 | fall | 12.96 | 213734.7 | 213027.0 | +0.3 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 3 | 0 | rise | 20.91 | 2364648.9 | 2356810.0 | +0.3 % | not run | | pass |
| tt_025C_0v50 | einvn_4 | 3 | 0 | fall | 20.91 | 328996.7 | 387971.0 | -15.2 % | not run | | listed miss |
| tt_025C_0v50 | einvn_4 | 3 | 1 | rise | 20.91 | 2364648.9 | 3327590.0 | -28.9 % | not run | | listed miss |
| tt_025C_0v50 | einvn_4 | 3 | 1 | fall | 20.91 | 328996.7 | 326989.0 | +0.6 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 1 | 0 | rise | 9.03 | 2080777.6 | 2078290.0 | +0.1 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 1 | 0 | fall | 9.03 | 311360.6 | 331354.0 | -6.0 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 1 | 1 | rise | 9.03 | 2080777.6 | 2411950.0 | -13.7 % | not run | | listed miss |
| tt_025C_0v50 | einvp_2 | 1 | 1 | fall | 9.03 | 311360.6 | 310877.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 3 | 0 | rise | 13.06 | 2897569.8 | 2889820.0 | +0.3 % | not run | | pass |
| tt_025C_0v50 | einvp_2 | 3 | 0 | fall | 13.06 | 430576.9 | 502293.0 | -14.3 % | not run | | listed miss |
| tt_025C_0v50 | einvp_2 | 3 | 1 | rise | 13.06 | 2897569.8 | 3952290.0 | -26.7 % | not run | | listed miss |
| tt_025C_0v50 | einvp_2 | 3 | 1 | fall | 13.06 | 430576.9 | 429210.0 | +0.3 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 1 | 0 | rise | 21.48 | 1352056.6 | 1349460.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 1 | 0 | fall | 21.48 | 204050.7 | 218089.0 | -6.4 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 1 | 1 | rise | 21.48 | 1352056.6 | 1623130.0 | -16.7 % | not run | | listed miss |
| tt_025C_0v50 | einvp_8 | 1 | 1 | fall | 21.48 | 204050.7 | 203608.0 | +0.2 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 3 | 0 | rise | 37.96 | 2188263.9 | 2180500.0 | +0.4 % | not run | | pass |
| tt_025C_0v50 | einvp_8 | 3 | 0 | fall | 37.96 | 326107.9 | 382040.0 | -14.6 % | not run | | listed miss |
| tt_025C_0v50 | einvp_8 | 3 | 1 | rise | 37.96 | 2188263.9 | 3076160.0 | -28.9 % | not run | | listed miss |
| tt_025C_0v50 | einvp_8 | 3 | 1 | fall | 37.96 | 326107.9 | 324795.0 | +0.4 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 1 | 0 | rise | 9.84 | 8947734.4 | 10106000.0 | -11.5 % | not run | | listed miss |
| tt_025C_0v45 | ebufn_2 | 1 | 0 | fall | 9.84 | 5045646.0 | 5044090.0 | +0.0 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 1 | 1 | rise | 9.84 | 8947734.4 | 8941600.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 1 | 1 | fall | 9.84 | 5045646.0 | 5125790.0 | -1.6 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 3 | 0 | rise | 14.68 | 12171093.8 | 15832500.0 | -23.1 % | not run | | listed miss |
| tt_025C_0v45 | ebufn_2 | 3 | 0 | fall | 14.68 | 5534989.7 | 5523570.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 3 | 1 | rise | 14.68 | 12171093.8 | 12148800.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | ebufn_2 | 3 | 1 | fall | 14.68 | 5534989.7 | 5792550.0 | -4.4 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 1 | 0 | rise | 23.13 | 5712837.4 | 6692880.0 | -14.6 % | not run | | listed miss |
| tt_025C_0v45 | ebufn_8 | 1 | 0 | fall | 23.13 | 8958787.1 | 8950030.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 1 | 1 | rise | 23.13 | 5712837.4 | 5703300.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 1 | 1 | fall | 23.13 | 8958787.1 | 9086230.0 | -1.4 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 3 | 0 | rise | 41.25 | 8752371.1 | 11892300.0 | -26.4 % | not run | | listed miss |
| tt_025C_0v45 | ebufn_8 | 3 | 0 | fall | 41.25 | 9647440.4 | 9673650.0 | -0.3 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 3 | 1 | rise | 41.25 | 8752371.1 | 8729900.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | ebufn_8 | 3 | 1 | fall | 41.25 | 9647440.4 | 9968560.0 | -3.2 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 1 | 0 | rise | 8.76 | 13061452.1 | 13041700.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 1 | 0 | fall | 8.76 | 1955616.0 | 2042670.0 | -4.3 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 1 | 1 | rise | 8.76 | 13061452.1 | 14036200.0 | -6.9 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 1 | 1 | fall | 8.76 | 1955616.0 | 1953320.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 3 | 0 | rise | 12.51 | 18215334.0 | 18157700.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 3 | 0 | fall | 12.51 | 2714256.6 | 3008700.0 | -9.8 % | not run | | pass |
| tt_025C_0v45 | einvn_1 | 3 | 1 | rise | 12.51 | 18215334.0 | 21267900.0 | -14.4 % | not run | | listed miss |
| tt_025C_0v45 | einvn_1 | 3 | 1 | fall | 12.51 | 2714256.6 | 2707640.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 1 | 0 | rise | 13.01 | 5071536.1 | 5063020.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 1 | 0 | fall | 13.01 | 733097.7 | 784194.0 | -6.5 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 1 | 1 | rise | 13.01 | 5071536.1 | 6066390.0 | -16.4 % | not run | | listed miss |
| tt_025C_0v45 | einvn_4 | 1 | 1 | fall | 13.01 | 733097.7 | 730698.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 3 | 0 | rise | 21.02 | 7720568.8 | 7694720.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvn_4 | 3 | 0 | fall | 21.02 | 1128619.0 | 1332200.0 | -15.3 % | not run | | listed miss |
| tt_025C_0v45 | einvn_4 | 3 | 1 | rise | 21.02 | 7720568.8 | 10951600.0 | -29.5 % | not run | | listed miss |
| tt_025C_0v45 | einvn_4 | 3 | 1 | fall | 21.02 | 1128619.0 | 1122790.0 | +0.5 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 1 | 0 | rise | 9.05 | 6775991.7 | 6767700.0 | +0.1 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 1 | 0 | fall | 9.05 | 1058762.8 | 1127250.0 | -6.1 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 1 | 1 | rise | 9.05 | 6775991.7 | 7886600.0 | -14.1 % | not run | | listed miss |
| tt_025C_0v45 | einvp_2 | 1 | 1 | fall | 9.05 | 1058762.8 | 1057070.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 3 | 0 | rise | 13.11 | 9456905.3 | 9431610.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvp_2 | 3 | 0 | fall | 13.11 | 1467836.2 | 1714140.0 | -14.4 % | not run | | listed miss |
| tt_025C_0v45 | einvp_2 | 3 | 1 | rise | 13.11 | 9456905.3 | 13001400.0 | -27.3 % | not run | | listed miss |
| tt_025C_0v45 | einvp_2 | 3 | 1 | fall | 13.11 | 1467836.2 | 1463000.0 | +0.3 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 1 | 0 | rise | 21.58 | 4401104.5 | 4392360.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 1 | 0 | fall | 21.58 | 693260.8 | 740872.0 | -6.4 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 1 | 1 | rise | 21.58 | 4401104.5 | 5306220.0 | -17.1 % | not run | | listed miss |
| tt_025C_0v45 | einvp_8 | 1 | 1 | fall | 21.58 | 693260.8 | 691659.0 | +0.2 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 3 | 0 | rise | 38.17 | 7145389.6 | 7119670.0 | +0.4 % | not run | | pass |
| tt_025C_0v45 | einvp_8 | 3 | 0 | fall | 38.17 | 1112343.8 | 1302450.0 | -14.6 % | not run | | listed miss |
| tt_025C_0v45 | einvp_8 | 3 | 1 | rise | 38.17 | 7145389.6 | 10119100.0 | -29.4 % | not run | | listed miss |
| tt_025C_0v45 | einvp_8 | 3 | 1 | fall | 38.17 | 1112343.8 | 1107260.0 | +0.5 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 1 | 0 | rise | 9.87 | 32071033.2 | 36403200.0 | -11.9 % | not run | | listed miss |
| tt_025C_0v40 | ebufn_2 | 1 | 0 | fall | 9.87 | 16463869.1 | 16457800.0 | +0.0 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 1 | 1 | rise | 9.87 | 32071033.2 | 32048100.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 1 | 1 | fall | 9.87 | 16463869.1 | 16748000.0 | -1.7 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 3 | 0 | rise | 14.74 | 43598507.8 | 57300600.0 | -23.9 % | not run | | listed miss |
| tt_025C_0v40 | ebufn_2 | 3 | 0 | fall | 14.74 | 18172621.1 | 18135800.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 3 | 1 | rise | 14.74 | 43598507.8 | 43529400.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | ebufn_2 | 3 | 1 | fall | 14.74 | 18172621.1 | 19087800.0 | -4.8 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 1 | 0 | rise | 23.25 | 20225752.0 | 23869800.0 | -15.3 % | not run | | listed miss |
| tt_025C_0v40 | ebufn_8 | 1 | 0 | fall | 23.25 | 30884123.0 | 30845600.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 1 | 1 | rise | 23.25 | 20225752.0 | 20184600.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 1 | 1 | fall | 23.25 | 30884123.0 | 31381800.0 | -1.6 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 3 | 0 | rise | 41.50 | 31105505.9 | 42809400.0 | -27.3 % | not run | | listed miss |
| tt_025C_0v40 | ebufn_8 | 3 | 0 | fall | 41.50 | 33430828.1 | 33541600.0 | -0.3 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 3 | 1 | rise | 41.50 | 31105505.9 | 31021200.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | ebufn_8 | 3 | 1 | fall | 41.50 | 33430828.1 | 34671500.0 | -3.6 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 1 | 0 | rise | 8.78 | 46631273.4 | 46562400.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 1 | 0 | fall | 8.78 | 6764368.2 | 7066820.0 | -4.3 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 1 | 1 | rise | 8.78 | 46631273.4 | 50251900.0 | -7.2 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 1 | 1 | fall | 8.78 | 6764368.2 | 6754880.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 3 | 0 | rise | 12.55 | 65128488.3 | 64939600.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 3 | 0 | fall | 12.55 | 9404700.2 | 10435500.0 | -9.9 % | not run | | pass |
| tt_025C_0v40 | einvn_1 | 3 | 1 | rise | 12.55 | 65128488.3 | 76451900.0 | -14.8 % | not run | | listed miss |
| tt_025C_0v40 | einvn_1 | 3 | 1 | fall | 12.55 | 9404700.2 | 9377710.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 1 | 0 | rise | 13.07 | 18011585.9 | 17977500.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 1 | 0 | fall | 13.07 | 2543961.7 | 2720000.0 | -6.5 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 1 | 1 | rise | 13.07 | 18011585.9 | 21725800.0 | -17.1 % | not run | | listed miss |
| tt_025C_0v40 | einvn_4 | 1 | 1 | fall | 13.07 | 2543961.7 | 2536540.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 3 | 0 | rise | 21.14 | 27497820.3 | 27400200.0 | +0.4 % | not run | | pass |
| tt_025C_0v40 | einvn_4 | 3 | 0 | fall | 21.14 | 3924219.2 | 4627900.0 | -15.2 % | not run | | listed miss |
| tt_025C_0v40 | einvn_4 | 3 | 1 | rise | 21.14 | 27497820.3 | 39565400.0 | -30.5 % | not run | | listed miss |
| tt_025C_0v40 | einvn_4 | 3 | 1 | fall | 21.14 | 3924219.2 | 3900950.0 | +0.6 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 1 | 0 | rise | 9.09 | 24065720.7 | 24033500.0 | +0.1 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 1 | 0 | fall | 9.09 | 3657434.1 | 3892970.0 | -6.1 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 1 | 1 | rise | 9.09 | 24065720.7 | 28214300.0 | -14.7 % | not run | | listed miss |
| tt_025C_0v40 | einvp_2 | 1 | 1 | fall | 9.09 | 3657434.1 | 3650380.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 3 | 0 | rise | 13.17 | 33665480.5 | 33573200.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | einvp_2 | 3 | 0 | fall | 13.17 | 5082858.9 | 5941040.0 | -14.4 % | not run | | listed miss |
| tt_025C_0v40 | einvp_2 | 3 | 1 | rise | 13.17 | 33665480.5 | 46910100.0 | -28.2 % | not run | | listed miss |
| tt_025C_0v40 | einvp_2 | 3 | 1 | fall | 13.17 | 5082858.9 | 5064330.0 | +0.4 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 1 | 0 | rise | 21.71 | 15635898.4 | 15599400.0 | +0.2 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 1 | 0 | fall | 21.71 | 2394021.7 | 2554820.0 | -6.3 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 1 | 1 | rise | 21.71 | 15635898.4 | 19010100.0 | -17.7 % | not run | | listed miss |
| tt_025C_0v40 | einvp_8 | 1 | 1 | fall | 21.71 | 2394021.7 | 2387120.0 | +0.3 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 3 | 0 | rise | 38.42 | 25461220.7 | 25360800.0 | +0.4 % | not run | | pass |
| tt_025C_0v40 | einvp_8 | 3 | 0 | fall | 38.42 | 3853818.8 | 4510620.0 | -14.6 % | not run | | listed miss |
| tt_025C_0v40 | einvp_8 | 3 | 1 | rise | 38.42 | 25461220.7 | 36552400.0 | -30.3 % | not run | | listed miss |
| tt_025C_0v40 | einvp_8 | 3 | 1 | fall | 38.42 | 3853818.8 | 3834270.0 | +0.5 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 1 | 0 | rise | 10.01 | 119865296.9 | 136623000.0 | -12.3 % | not run | | listed miss |
| tt_025C_0v35 | ebufn_2 | 1 | 0 | fall | 10.01 | 57203976.6 | 57105800.0 | +0.2 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 1 | 1 | rise | 10.01 | 119865296.9 | 119288000.0 | +0.5 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 1 | 1 | fall | 10.01 | 57203976.6 | 58167800.0 | -1.7 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 3 | 0 | rise | 15.02 | 164119765.6 | 217227000.0 | -24.4 % | not run | | listed miss |
| tt_025C_0v35 | ebufn_2 | 3 | 0 | fall | 15.02 | 63359929.7 | 63022300.0 | +0.5 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 3 | 1 | rise | 15.02 | 164119765.6 | 162547000.0 | +1.0 % | not run | | pass |
| tt_025C_0v35 | ebufn_2 | 3 | 1 | fall | 15.02 | 63359929.7 | 66436800.0 | -4.6 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 1 | 0 | rise | 23.87 | 74865687.5 | 88830500.0 | -15.7 % | not run | | listed miss |
| tt_025C_0v35 | ebufn_8 | 1 | 0 | fall | 23.87 | 110681570.3 | 110353000.0 | +0.3 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 1 | 1 | rise | 23.87 | 74865687.5 | 74199000.0 | +0.9 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 1 | 1 | fall | 23.87 | 110681570.3 | 112617000.0 | -1.7 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 3 | 0 | rise | 42.75 | 116870414.1 | 161735000.0 | -27.7 % | not run | | listed miss |
| tt_025C_0v35 | ebufn_8 | 3 | 0 | fall | 42.75 | 120860218.8 | 120907000.0 | -0.0 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 3 | 1 | rise | 42.75 | 116870414.1 | 115034000.0 | +1.6 % | not run | | pass |
| tt_025C_0v35 | ebufn_8 | 3 | 1 | fall | 42.75 | 120860218.8 | 125518000.0 | -3.7 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 1 | 0 | rise | 8.87 | 174860421.9 | 174085000.0 | +0.4 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 1 | 0 | fall | 8.87 | 23502578.1 | 24480900.0 | -4.0 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 1 | 1 | rise | 8.87 | 174860421.9 | 188536000.0 | -7.3 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 1 | 1 | fall | 8.87 | 23502578.1 | 23386800.0 | +0.5 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 3 | 0 | rise | 12.73 | 245552453.1 | 243446000.0 | +0.9 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 3 | 0 | fall | 12.73 | 32861628.9 | 36257900.0 | -9.4 % | not run | | pass |
| tt_025C_0v35 | einvn_1 | 3 | 1 | rise | 12.73 | 245552453.1 | 288369000.0 | -14.8 % | not run | | listed miss |
| tt_025C_0v35 | einvn_1 | 3 | 1 | fall | 12.73 | 32861628.9 | 32518100.0 | +1.1 % | not run | | pass |
| tt_025C_0v35 | einvn_4 | 1 | 0 | rise | 13.40 | 67704617.2 | 67019800.0 | +1.0 % | not run | | pass |
| tt_025C_0v35 | einvn_4 | 1 | 0 | fall | 13.40 | 8909631.8 | 9427490.0 | -5.5 % | not run | | pass |
| tt_025C_0v35 | einvn_4 | 1 | 1 | rise | 13.40 | 67704617.2 | 81949300.0 | -17.4 % | not run | | listed miss |
| tt_025C_0v35 | einvn_4 | 1 | 1 | fall | 13.40 | 8909631.8 | 8803960.0 | +1.2 % | not run | | pass |
| tt_025C_0v35 | einvn_4 | 3 | 0 | rise | 21.79 | 104478343.8 | 102524000.0 | +1.9 % | not run | | pass |
| tt_025C_0v35 | einvn_4 | 3 | 0 | fall | 21.79 | 13860904.3 | 16069100.0 | -13.7 % | not run | | listed miss |
| tt_025C_0v35 | einvn_4 | 3 | 1 | rise | 21.79 | 104478343.8 | 150834000.0 | -30.7 % | not run | | listed miss |
| tt_025C_0v35 | einvn_4 | 3 | 1 | fall | 21.79 | 13860904.3 | 13547500.0 | +2.3 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 1 | 0 | rise | 9.24 | 90260242.2 | 89609600.0 | +0.7 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 1 | 0 | fall | 9.24 | 12726607.4 | 13459500.0 | -5.4 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 1 | 1 | rise | 9.24 | 90260242.2 | 106233000.0 | -15.0 % | not run | | listed miss |
| tt_025C_0v35 | einvp_2 | 1 | 1 | fall | 9.24 | 12726607.4 | 12623000.0 | +0.8 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 3 | 0 | rise | 13.49 | 127435460.9 | 125579000.0 | +1.5 % | not run | | pass |
| tt_025C_0v35 | einvp_2 | 3 | 0 | fall | 13.49 | 17856179.7 | 20620400.0 | -13.4 % | not run | | listed miss |
| tt_025C_0v35 | einvp_2 | 3 | 1 | rise | 13.49 | 127435460.9 | 178497000.0 | -28.6 % | not run | | listed miss |
| tt_025C_0v35 | einvp_2 | 3 | 1 | fall | 13.49 | 17856179.7 | 17552700.0 | +1.7 % | not run | | pass |
| tt_025C_0v35 | einvp_8 | 1 | 0 | rise | 22.35 | 58876296.9 | 58178200.0 | +1.2 % | not run | | pass |
| tt_025C_0v35 | einvp_8 | 1 | 0 | fall | 22.35 | 8357686.5 | 8820230.0 | -5.2 % | not run | | pass |
| tt_025C_0v35 | einvp_8 | 1 | 1 | rise | 22.35 | 58876296.9 | 71768400.0 | -18.0 % | not run | | listed miss |
| tt_025C_0v35 | einvp_8 | 1 | 1 | fall | 22.35 | 8357686.5 | 8252660.0 | +1.3 % | not run | | pass |
| tt_025C_0v35 | einvp_8 | 3 | 0 | rise | 39.70 | 96895882.8 | 94931400.0 | +2.1 % | not run | | pass |
| tt_025C_0v35 | einvp_8 | 3 | 0 | fall | 39.70 | 13618284.2 | 15646900.0 | -13.0 % | not run | | listed miss |
| tt_025C_0v35 | einvp_8 | 3 | 1 | rise | 39.70 | 96895882.8 | 139355000.0 | -30.5 % | not run | | listed miss |
| tt_025C_0v35 | einvp_8 | 3 | 1 | fall | 39.70 | 13618284.2 | 13296600.0 | +2.4 % | not run | | pass |

Largest error: -42.4 % (tt_025C_1v80 einvp_8/3off/A1:a-fall:z-rise); 175 of 528 cases miss the bound.
