# Model study

Written by `ensub study`. Run: ensub study at commit f14e6a6 on the build of the cold full run of 2026-12-20 (reports/ladder.md names it), with build/devices/devices.json rewritten by ensub devices at 43369a2 for the study window (on currents unchanged).

Every cell, arc and edge is fitted on VDD1 = 0.5 V and VDD2 = 0.4 V at VT = 25.693 mV. The signed error is predicted over simulated delay less one, so a negative error is a model faster than ngspice. A point enters only where both delays are positive, and a predicted point must lie inside the table it is predicted from. The method is in doc/study.md. These are study figures and no bound of CI is set on them.

## Devices

| device | m, study window | DIBL, study window | m, decade below Vth | DIBL at Vth | 2 (1 + DIBL, window) |
|---|---|---|---|---|---|
| nfet_01v8 | 1.513 | 0.0576 | 1.827 | 0.0541 | 2.115 |
| pfet_01v8_hvt | 1.512 | 0.0563 | 2.635 | 0.0729 | 2.113 |

## Fits

lambda/m by least squares of ln(tau2/tau1) over the grid points common to 0.5 and 0.4 V, lambda with the window m of the edge's device, I0/K and C_int from a line of delay against load at the smallest slew of VDD1 (A to Z and enable arcs only). The Eq. 11 slope is also given from the one point at the smallest slew and load, the step input and light load of the paper's own simulations. The Eq. 13 residual is the median and worst in-sample error of Eq. 13 at VDD2, and the line residual the worst of the load line at VDD1. Left out names the fit rungs at which the arc is left out of the library.

| cell | arc | edge | device | lambda/m Eq. 11 | lambda Eq. 11 | lambda/m Eq. 13 | lambda Eq. 13 | lambda/m Eq. 11, smallest slew and load | I0/K (A) | C_int (fF) | line residual | points | excluded | Eq. 13 residual (%) | left out |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ebufn_2 | A-Z combinational | cell_rise | pfet_01v8_hvt | 1.13 | 1.708 | 1.245 | 1.882 | 1.285 | 1.352e-14 | 3.356 | 1.9 % | 140 | 0 | -22.4, +399.1 | no |
| ebufn_2 | A-Z combinational | cell_fall | nfet_01v8 | 0.9725 | 1.472 | 1.087 | 1.645 | 1.149 | 4.296e-13 | 47.15 | 1.6 % | 147 | 0 | -29.1, +312.1 | no |
| ebufn_2 | TE_B-Z three_state_enable | cell_rise | pfet_01v8_hvt | 1.069 | 1.616 | 1.184 | 1.79 | 1.262 | 2.451e-14 | 1.172 | 0.5 % | 147 | 0 | -30.6, +380.1 | no |
| ebufn_2 | TE_B-Z three_state_enable | cell_fall | nfet_01v8 | 1.013 | 1.533 | 1.128 | 1.707 | 1.166 | 2.87e-13 | 39.69 | 1.6 % | 140 | 0 | -25.8, +332.8 | no |
| ebufn_2 | TE_B-Z three_state_disable | cell_rise | nfet_01v8 | 1.004 | 1.519 | 1.119 | 1.693 | 1.399 | disable, not fitted |  |  | 140 | 0 | -44.8, +315.3 | tt_025C_0v50, tt_025C_0v40 |
| ebufn_2 | TE_B-Z three_state_disable | cell_fall | pfet_01v8_hvt | 1.293 | 1.954 | 1.408 | 2.128 | 1.267 | disable, not fitted |  |  | 91 | 49 | +4.8, -27.2 | tt_025C_0v50, tt_025C_0v40 |
| ebufn_8 | A-Z combinational | cell_rise | pfet_01v8_hvt | 1.135 | 1.715 | 1.249 | 1.888 | 1.258 | 5.174e-14 | 10.9 | 2.2 % | 133 | 0 | -21.1, +375.8 | no |
| ebufn_8 | A-Z combinational | cell_fall | nfet_01v8 | 1.121 | 1.697 | 1.236 | 1.87 | 1.222 | 3.793e-13 | 327.9 | 4.1 % | 152 | 0 | -18.0, +341.9 | no |
| ebufn_8 | TE_B-Z three_state_enable | cell_rise | pfet_01v8_hvt | 1.123 | 1.698 | 1.238 | 1.871 | 1.26 | 5.813e-14 | 4.501 | 1.2 % | 152 | 0 | -23.0, +426.9 | no |
| ebufn_8 | TE_B-Z three_state_enable | cell_fall | nfet_01v8 | 1.139 | 1.724 | 1.254 | 1.897 | 1.235 | 2.908e-13 | 402.3 | 4.2 % | 133 | 0 | -17.0, +303.1 | no |
| ebufn_8 | TE_B-Z three_state_disable | cell_rise | nfet_01v8 | 1.006 | 1.522 | 1.121 | 1.696 | 1.353 | disable, not fitted |  |  | 133 | 0 | -43.5, +325.0 | tt_025C_0v50, tt_025C_0v40 |
| ebufn_8 | TE_B-Z three_state_disable | cell_fall | pfet_01v8_hvt | 1.295 | 1.957 | 1.409 | 2.131 | 1.257 | disable, not fitted |  |  | 91 | 42 | +7.4, -43.9 | tt_025C_0v50, tt_025C_0v40 |
| einvn_1 | A-Z combinational | cell_rise | pfet_01v8_hvt | 1.11 | 1.678 | 1.225 | 1.851 | 1.259 | 7.993e-15 | 0.7801 | 0.2 % | 168 | 0 | -25.2, +403.8 | no |
| einvn_1 | A-Z combinational | cell_fall | nfet_01v8 | 1.004 | 1.519 | 1.118 | 1.692 | 1.264 | 1.589e-13 | 0.9304 | 1.5 % | 168 | 0 | -38.5, +304.0 | no |
| einvn_1 | TE_B-Z three_state_enable | cell_rise | pfet_01v8_hvt | 1.129 | 1.706 | 1.243 | 1.879 | 1.268 | 6.673e-15 | 0.3421 | 0.2 % | 160 | 0 | -23.1, +443.1 | no |
| einvn_1 | TE_B-Z three_state_enable | cell_fall | nfet_01v8 | 1.022 | 1.547 | 1.137 | 1.72 | 1.175 | 1.325e-13 | 14.74 | 0.3 % | 140 | 0 | -26.2, +339.0 | no |
| einvn_1 | TE_B-Z three_state_disable | cell_rise | nfet_01v8 | 0.9902 | 1.498 | 1.105 | 1.672 | 1.392 | disable, not fitted |  |  | 140 | 0 | -44.0, +303.6 | tt_025C_0v50, tt_025C_0v40 |
| einvn_1 | TE_B-Z three_state_disable | cell_fall | pfet_01v8_hvt | 1.295 | 1.957 | 1.41 | 2.131 | 1.261 | disable, not fitted |  |  | 91 | 49 | +6.4, -36.2 | tt_025C_0v50, tt_025C_0v40 |
| einvn_4 | A-Z combinational | cell_rise | pfet_01v8_hvt | 1.135 | 1.715 | 1.249 | 1.888 | 1.249 | 2.597e-14 | 2.412 | 0.4 % | 152 | 0 | -20.3, +428.3 | no |
| einvn_4 | A-Z combinational | cell_fall | nfet_01v8 | 1.01 | 1.528 | 1.125 | 1.702 | 1.268 | 5.993e-13 | 1.57 | 3.8 % | 160 | 0 | -38.4, +309.8 | no |
| einvn_4 | TE_B-Z three_state_enable | cell_rise | pfet_01v8_hvt | 1.132 | 1.712 | 1.247 | 1.885 | 1.26 | 2.651e-14 | 2.217 | 1.2 % | 152 | 0 | -21.6, +438.8 | no |
| einvn_4 | TE_B-Z three_state_enable | cell_fall | nfet_01v8 | 1.124 | 1.701 | 1.239 | 1.875 | 1.241 | 1.894e-13 | 140.6 | 3.3 % | 133 | 0 | -20.4, +361.4 | no |
| einvn_4 | TE_B-Z three_state_disable | cell_rise | nfet_01v8 | 0.9778 | 1.48 | 1.092 | 1.653 | 1.337 | disable, not fitted |  |  | 133 | 0 | -43.5, +290.3 | tt_025C_0v50, tt_025C_0v40 |
| einvn_4 | TE_B-Z three_state_disable | cell_fall | pfet_01v8_hvt | 1.289 | 1.949 | 1.404 | 2.122 | 1.253 | disable, not fitted |  |  | 91 | 42 | +7.0, -37.5 | tt_025C_0v50, tt_025C_0v40 |
| einvp_2 | A-Z combinational | cell_rise | pfet_01v8_hvt | 1.084 | 1.638 | 1.198 | 1.811 | 1.249 | 2.13e-14 | 1.235 | 0.3 % | 168 | 0 | -27.7, +382.9 | no |
| einvp_2 | A-Z combinational | cell_fall | nfet_01v8 | 0.99 | 1.498 | 1.105 | 1.672 | 1.256 | 3.629e-13 | 1.498 | 0.4 % | 210 | 0 | -40.0, +294.4 | no |
| einvp_2 | TE-Z three_state_enable | cell_rise | pfet_01v8_hvt | 1.134 | 1.714 | 1.248 | 1.887 | 1.288 | 1.307e-14 | 3.328 | 0.1 % | 140 | 0 | -21.8, +375.9 | no |
| einvp_2 | TE-Z three_state_enable | cell_fall | nfet_01v8 | 0.9826 | 1.487 | 1.097 | 1.66 | 1.282 | 3.904e-13 | 1.412 | 1.5 % | 168 | 0 | -40.6, +313.0 | no |
| einvp_2 | TE-Z three_state_disable | cell_rise | nfet_01v8 | 1.352 | 2.045 | 1.466 | 2.219 | 1.322 | disable, not fitted |  |  | 77 | 63 | +6.1, -47.3 | tt_025C_0v50, tt_025C_0v40 |
| einvp_2 | TE-Z three_state_disable | cell_fall | pfet_01v8_hvt | 0.9734 | 1.471 | 1.088 | 1.645 | 1.233 | disable, not fitted |  |  | 140 | 0 | -37.5, +267.5 | tt_025C_0v50, tt_025C_0v40 |
| einvp_8 | A-Z combinational | cell_rise | pfet_01v8_hvt | 1.136 | 1.717 | 1.25 | 1.89 | 1.249 | 5.13e-14 | 5.194 | 0.4 % | 171 | 0 | -20.1, +428.7 | no |
| einvp_8 | A-Z combinational | cell_fall | nfet_01v8 | 1.005 | 1.52 | 1.119 | 1.694 | 1.256 | 1.253e-12 | 5.978 | 0.2 % | 180 | 0 | -38.6, +305.8 | no |
| einvp_8 | TE-Z three_state_enable | cell_rise | pfet_01v8_hvt | 1.143 | 1.727 | 1.257 | 1.901 | 1.269 | 4.8e-14 | 13.7 | 0.0 % | 133 | 0 | -20.3, +373.6 | no |
| einvp_8 | TE-Z three_state_enable | cell_fall | nfet_01v8 | 1.03 | 1.559 | 1.145 | 1.733 | 1.279 | 9.783e-13 | 5.108 | 1.4 % | 152 | 0 | -35.7, +348.4 | no |
| einvp_8 | TE-Z three_state_disable | cell_rise | nfet_01v8 | 1.375 | 2.081 | 1.49 | 2.254 | 1.323 | disable, not fitted |  |  | 77 | 56 | +10.6, -68.0 | tt_025C_0v50, tt_025C_0v40 |
| einvp_8 | TE-Z three_state_disable | cell_fall | pfet_01v8_hvt | 1.112 | 1.68 | 1.226 | 1.854 | 1.314 | disable, not fitted |  |  | 133 | 0 | -31.8, +412.6 | tt_025C_0v50, tt_025C_0v40 |

## Errors from VDD1

Every corner predicted from the 0.5 V table point by point, at the same slew and load, pooled over the arcs of each kind. Outside counts target points beyond the VDD1 table, excluded those with a delay of zero or below. Eq. 10 is undefined where its bracket is zero or negative.

| corner | from | kind | points | outside | excluded | Eq. 10 median, worst (%) | Eq. 11 median, worst (%) | Eq. 13 median, worst (%) | zero-fit median, worst (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt_025C_0v50 | data | 845 | 0 | 9 | +797755.1, +31634833.4 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v80 | tt_025C_0v50 | enable | 809 | 0 | 11 | +875393.6, +3151359.9 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v80 | tt_025C_0v50 | disable | 602 | 0 | 77 | +207937.5, +40028009.9 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v28 | tt_025C_0v50 | data | 963 | 0 | 0 | +382205.3, +904147.9 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v28 | tt_025C_0v50 | enable | 818 | 0 | 0 | +420429.3, +956984.9 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v28 | tt_025C_0v50 | disable | 504 | 0 | 273 | +146613.1, +5317800.6 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v10 | tt_025C_0v50 | data | 1041 | 0 | 0 | +207481.1, +389095.3 | -99.4, -100.0 | -99.7, -100.0 | -100.0, -100.0 |
| tt_025C_1v10 | tt_025C_0v50 | enable | 920 | 0 | 0 | +226728.0, +421252.1 | -99.4, -100.0 | -99.7, -100.0 | -100.0, -100.0 |
| tt_025C_1v10 | tt_025C_0v50 | disable | 546 | 0 | 266 | +112270.3, +832066.1 | -99.8, -100.0 | -99.9, -100.0 | -100.0, -100.0 |
| tt_025C_0v95 | tt_025C_0v50 | data | 1216 | 0 | 0 | +79568.7, +143683.8 | -94.9, -99.8 | -96.4, -99.9 | -99.3, -100.0 |
| tt_025C_0v95 | tt_025C_0v50 | enable | 1098 | 0 | 0 | +83631.2, +143968.7 | -94.9, -99.9 | -96.5, -99.9 | -99.2, -100.0 |
| tt_025C_0v95 | tt_025C_0v50 | disable | 672 | 0 | 294 | +68667.5, +861005.2 | -98.3, -99.8 | -98.8, -99.9 | -99.4, -100.0 |
| tt_025C_0v80 | tt_025C_0v50 | data | 1475 | 0 | 0 | +14803.9, +34960.8 | -77.8, -99.0 | -81.8, -99.2 | -93.1, -99.8 |
| tt_025C_0v80 | tt_025C_0v50 | enable | 1391 | 0 | 0 | +14777.7, +34670.8 | -77.6, -99.2 | -81.7, -99.3 | -93.1, -99.8 |
| tt_025C_0v80 | tt_025C_0v50 | disable | 980 | 0 | 308 | +14574.4, +194851.3 | -89.5, -99.0 | -91.4, -99.2 | -93.2, -99.8 |
| tt_025C_0v70 | tt_025C_0v50 | data | 1615 | 0 | 0 | +3490.2, +7556.4 | -54.1, -96.8 | -58.9, -97.2 | -77.9, -98.5 |
| tt_025C_0v70 | tt_025C_0v50 | enable | 1534 | 0 | 0 | +3396.9, +7370.9 | -54.1, -96.9 | -58.9, -97.2 | -78.5, -98.6 |
| tt_025C_0v70 | tt_025C_0v50 | disable | 1113 | 0 | 336 | +3235.9, +153757.7 | -69.5, +907.5 | -72.6, +802.7 | -79.5, +845.6 |
| tt_025C_0v60 | tt_025C_0v50 | data | 1822 | 0 | 0 | +622.3, +930.4 | -18.4, -82.9 | -21.6, -83.6 | -42.5, -88.4 |
| tt_025C_0v60 | tt_025C_0v50 | enable | 1669 | 0 | 0 | +616.4, +916.3 | -18.2, -83.5 | -21.5, -84.1 | -42.9, -88.2 |
| tt_025C_0v60 | tt_025C_0v50 | disable | 1253 | 0 | 343 | +613.9, +20991.8 | -29.9, +1608.1 | -32.7, +1539.8 | -43.2, +1578.5 |
| tt_025C_0v45 | tt_025C_0v50 | data | 2111 | 272 | 0 | -68.8, -70.6 | -7.4, +138.1 | -6.8, +139.6 | +8.8, +181.3 |
| tt_025C_0v45 | tt_025C_0v50 | enable | 1964 | 224 | 0 | -68.6, -70.8 | -7.4, +139.3 | -6.8, +140.8 | +9.8, +181.0 |
| tt_025C_0v45 | tt_025C_0v50 | disable | 1358 | 168 | 511 | -69.2, -92.1 | +6.1, +133.7 | +6.8, +135.2 | +7.5, +178.1 |
| tt_025C_0v40 (fit) | tt_025C_0v50 | data | 2290 | 573 | 0 | -91.0, -91.7 | -21.3, +428.7 | -21.3, +428.7 | +8.0, +654.5 |
| tt_025C_0v40 (fit) | tt_025C_0v50 | enable | 2041 | 515 | 0 | -90.9, -91.8 | -21.5, +443.1 | -21.5, +443.1 | +9.0, +641.4 |
| tt_025C_0v40 (fit) | tt_025C_0v50 | disable | 1337 | 315 | 455 | -91.4, -97.8 | +4.5, +412.6 | +4.5, +412.6 | +2.9, +628.7 |
| tt_025C_0v35 | tt_025C_0v50 | data | 2717 | 1083 | 0 | -97.4, -97.7 | -36.2, +871.6 | -37.6, +850.5 | +5.9, +1626.8 |
| tt_025C_0v35 | tt_025C_0v50 | enable | 2338 | 988 | 0 | -97.5, -97.8 | -36.4, +927.1 | -37.8, +904.8 | +3.7, +1687.6 |
| tt_025C_0v35 | tt_025C_0v50 | disable | 1337 | 483 | 483 | -97.8, -99.4 | -7.3, +679.7 | -9.3, +662.8 | -9.1, +1612.8 |

## Errors from VDD1 with the slew axis scaled

The same predictions with the 0.5 V table read at the target slew divided by the column's ratio, so that slews and delays scale together, as in a library scaled in time. A target point whose scaled slew lies outside the VDD1 table is counted as outside.

| corner | from | kind | points | outside | excluded | Eq. 10 median, worst (%) | Eq. 11 median, worst (%) | Eq. 13 median, worst (%) | zero-fit median, worst (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt_025C_0v50 | data | 0 | 854 | 0 | +797745.9, +31633356.5 (845 points) | none, none | none, none | none, none |
| tt_025C_1v80 | tt_025C_0v50 | enable | 0 | 820 | 0 | +875432.8, +3152071.0 (809 points) | none, none | none, none | none, none |
| tt_025C_1v80 | tt_025C_0v50 | disable | 0 | 679 | 0 | +207935.0, +40027215.6 (602 points) | none, none | none, none | none, none |
| tt_025C_1v28 | tt_025C_0v50 | data | 15 | 948 | 0 | +382205.6, +904147.9 (963 points) | -96.8, -99.2 (38 points) | -98.3, -99.4 | none, none (0 points) |
| tt_025C_1v28 | tt_025C_0v50 | enable | 8 | 810 | 0 | +420430.1, +956985.0 (818 points) | -97.6, -99.4 (30 points) | -95.9, -99.1 | none, none (0 points) |
| tt_025C_1v28 | tt_025C_0v50 | disable | 14 | 763 | 0 | +146631.0, +5317761.8 (504 points) | -93.4, -96.7 (42 points) | -95.9, -97.5 | none, none (0 points) |
| tt_025C_1v10 | tt_025C_0v50 | data | 340 | 701 | 0 | +207481.4, +389095.3 (1041 points) | -93.7, -99.2 (400 points) | -94.8, -99.5 | -99.1, -99.9 (46 points) |
| tt_025C_1v10 | tt_025C_0v50 | enable | 280 | 640 | 0 | +226728.5, +421252.1 (920 points) | -95.1, -99.3 (354 points) | -96.7, -99.5 | -99.0, -99.9 (44 points) |
| tt_025C_1v10 | tt_025C_0v50 | disable | 175 | 623 | 14 | +112272.0, +832050.0 (546 points) | -74.2, -97.6 (203 points) | -79.9, -97.9 | -95.3, -98.5 (21 points) |
| tt_025C_0v95 | tt_025C_0v50 | data | 735 | 481 | 0 | +79568.8, +143683.8 (1216 points) | -75.9, -94.8 (805 points) | -82.3, -96.2 | -96.1, -98.9 (532 points) |
| tt_025C_0v95 | tt_025C_0v50 | enable | 653 | 445 | 0 | +83631.7, +143961.4 (1098 points) | -82.2, -94.9 (735 points) | -87.8, -96.4 | -96.7, -98.9 (502 points) |
| tt_025C_0v95 | tt_025C_0v50 | disable | 343 | 378 | 245 | +68667.3, +860986.9 (672 points) | -50.6, -94.0 (350 points) | -53.6, -95.6 | -84.1, -98.5 (231 points) |
| tt_025C_0v80 | tt_025C_0v50 | data | 1207 | 268 | 0 | +14803.9, +34960.8 (1475 points) | -37.3, -79.6 (1262 points) | -45.0, -83.3 | -83.8, -93.7 (975 points) |
| tt_025C_0v80 | tt_025C_0v50 | enable | 1114 | 277 | 0 | +14777.8, +34670.8 (1391 points) | -57.1, -78.7 (1185 points) | -65.1, -82.5 | -88.2, -93.3 (926 points) |
| tt_025C_0v80 | tt_025C_0v50 | disable | 602 | 231 | 455 | +14574.4, +194831.9 (980 points) | -18.5, -96.3 (630 points) | -24.7, -98.0 | -79.1, -97.4 (532 points) |
| tt_025C_0v70 | tt_025C_0v50 | data | 1458 | 157 | 0 | +3490.2, +7556.4 (1615 points) | -22.2, +60.0 (1472 points) | -27.6, -61.2 | -62.6, -81.7 (1285 points) |
| tt_025C_0v70 | tt_025C_0v50 | enable | 1379 | 155 | 0 | +3397.0, +7370.9 (1534 points) | -35.0, +64.8 (1387 points) | -40.9, -60.5 | -70.1, -80.8 (1226 points) |
| tt_025C_0v70 | tt_025C_0v50 | disable | 861 | 133 | 455 | +3235.9, +153719.8 (1113 points) | -15.5, -96.0 (868 points) | -17.8, -97.3 | -56.8, -94.2 (805 points) |
| tt_025C_0v60 | tt_025C_0v50 | data | 1749 | 73 | 0 | +622.4, +930.4 (1822 points) | -5.9, +48.8 (1757 points) | -8.1, +42.9 | -29.3, -51.2 (1645 points) |
| tt_025C_0v60 | tt_025C_0v50 | enable | 1591 | 78 | 0 | +616.4, +916.3 (1669 points) | -8.1, +51.3 (1599 points) | -11.1, +45.3 | -35.6, -49.8 (1493 points) |
| tt_025C_0v60 | tt_025C_0v50 | disable | 1183 | 84 | 329 | +613.9, +20976.4 (1253 points) | -6.3, -99.1 (1190 points) | -7.7, -93.9 | -21.9, -92.3 (1141 points) |
| tt_025C_0v45 | tt_025C_0v50 | data | 2079 | 304 | 0 | -68.6, -70.6 (2010 points) | -8.5, +32.7 | -8.0, +33.3 | +5.7, +63.7 |
| tt_025C_0v45 | tt_025C_0v50 | enable | 1925 | 263 | 0 | -68.4, -70.8 (1870 points) | -7.9, -24.4 | -7.4, -24.0 | +6.5, +42.3 |
| tt_025C_0v45 | tt_025C_0v50 | disable | 1428 | 224 | 385 | -69.1, -91.9 (1274 points) | -1.9, +316.1 | -1.8, +354.7 | +3.8, +65.1 |
| tt_025C_0v40 (fit) | tt_025C_0v50 | data | 2353 | 510 | 0 | -90.9, -91.7 (2180 points) | -21.5, +97.3 | -21.5, +97.3 | +5.0, +51901.0 (2461 points) |
| tt_025C_0v40 (fit) | tt_025C_0v50 | enable | 2102 | 454 | 0 | -90.9, -91.8 (1941 points) | -21.8, +51.4 | -21.8, +51.4 | +4.5, +968.3 (2171 points) |
| tt_025C_0v40 (fit) | tt_025C_0v50 | disable | 1393 | 357 | 357 | -91.4, -97.7 (1253 points) | -6.4, +96.5 | -6.4, +96.5 | +1.0, -79.1 (1449 points) |
| tt_025C_0v35 | tt_025C_0v50 | data | 2989 | 811 | 0 | -97.4, -97.7 (2585 points) | -36.0, +2098.0 | -37.4, +2061.4 | +4.7, +8758.4 (3110 points) |
| tt_025C_0v35 | tt_025C_0v50 | enable | 2537 | 789 | 0 | -97.4, -97.8 (2220 points) | -36.2, +289.2 | -37.5, +284.0 | +1.4, +204143.2 (2649 points) |
| tt_025C_0v35 | tt_025C_0v50 | disable | 1407 | 511 | 385 | -97.8, -100.0 (1260 points) | -13.8, -88.3 (1414 points) | -14.6, -71.3 | -8.9, +212.8 (1442 points) |

## Errors from the rung above

Every corner below the nfet_01v8 Vth (0.694 V) predicted point by point from the corner just above it, with the same fitted lambda/m. (fit) marks a target that is a fit rung.

| corner | from | kind | points | outside | excluded | Eq. 10 median, worst (%) | Eq. 11 median, worst (%) | Eq. 13 median, worst (%) | zero-fit median, worst (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_0v60 | tt_025C_0v70 | data | 1497 | 325 | 0 | -79.8, -86.5 | +78.4, +528.0 | +91.2, +572.9 | +160.9, +845.9 |
| tt_025C_0v60 | tt_025C_0v70 | enable | 1404 | 265 | 0 | -79.8, -86.4 | +78.2, +550.2 | +90.9, +596.6 | +161.3, +833.8 |
| tt_025C_0v60 | tt_025C_0v70 | disable | 966 | 182 | 448 | -78.8, -98.9 | +133.8, +529.9 | +150.5, +574.9 | +174.1, +842.1 |
| tt_025C_0v50 (fit) | tt_025C_0v60 | data | 1779 | 392 | 0 | -86.2, -90.3 | +22.1, +485.0 | +27.2, +509.4 | +72.8, +759.7 |
| tt_025C_0v50 (fit) | tt_025C_0v60 | enable | 1578 | 300 | 0 | -86.2, -90.2 | +21.8, +504.3 | +26.9, +529.5 | +73.5, +749.0 |
| tt_025C_0v50 (fit) | tt_025C_0v60 | disable | 1134 | 252 | 455 | -85.9, -96.8 | +45.9, +484.9 | +52.0, +509.3 | +77.6, +750.4 |
| tt_025C_0v45 | tt_025C_0v50 | data | 2111 | 272 | 0 | -68.8, -70.6 | -7.4, +138.1 | -6.8, +139.6 | +8.8, +181.3 |
| tt_025C_0v45 | tt_025C_0v50 | enable | 1964 | 224 | 0 | -68.6, -70.8 | -7.4, +139.3 | -6.8, +140.8 | +9.8, +181.0 |
| tt_025C_0v45 | tt_025C_0v50 | disable | 1358 | 168 | 511 | -69.2, -92.1 | +6.1, +133.7 | +6.8, +135.2 | +7.5, +178.1 |
| tt_025C_0v40 (fit) | tt_025C_0v45 | data | 2544 | 319 | 0 | -70.6, -72.0 | -14.6, +134.5 | -15.1, +133.1 | +1.3, +172.9 |
| tt_025C_0v40 (fit) | tt_025C_0v45 | enable | 2277 | 279 | 0 | -70.7, -72.3 | -14.4, +137.1 | -14.9, +135.6 | +1.0, +171.1 |
| tt_025C_0v40 (fit) | tt_025C_0v45 | disable | 1505 | 154 | 448 | -72.2, -97.0 | -2.7, +127.0 | -3.3, +125.6 | -4.2, +166.5 |
| tt_025C_0v35 | tt_025C_0v40 | data | 3356 | 444 | 0 | -70.4, -75.7 | -17.8, +128.8 | -19.5, +123.8 | +0.2, +162.0 |
| tt_025C_0v35 | tt_025C_0v40 | enable | 2854 | 472 | 0 | -70.9, -94.0 | -17.9, +127.6 | -19.7, +122.6 | -1.6, +159.9 |
| tt_025C_0v35 | tt_025C_0v40 | disable | 1645 | 189 | 469 | -73.8, -98.6 | -9.3, +118.9 | -11.3, +114.1 | -11.2, +153.8 |

## At the smallest slew and load

The one point of each arc closest to the paper's own simulations (a step input and a light load), at the target's smallest slew and load, predicted from 0.5 V.

| corner | kind | arcs | Eq. 10 median, worst (%) | Eq. 11 median, worst (%) | Eq. 13 median, worst (%) | zero-fit median, worst (%) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | data | 12 | +1328479.9, +2327477.2 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v80 | enable | 12 | +1547207.4, +2722152.7 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v80 | disable | 12 | +433317.5, +1060032.6 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v28 | data | 12 | +582873.9, +805095.9 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v28 | enable | 12 | +642360.8, +956984.9 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v28 | disable | 12 | +286941.5, +545215.5 | -100.0, -100.0 | -100.0, -100.0 | -100.0, -100.0 |
| tt_025C_1v10 | data | 12 | +298670.0, +364109.9 | -99.0, -99.5 | -99.5, -99.7 | -99.9, -100.0 |
| tt_025C_1v10 | enable | 12 | +312127.0, +421252.1 | -99.2, -99.5 | -99.5, -99.7 | -99.9, -100.0 |
| tt_025C_1v10 | disable | 12 | +179524.5, +290851.1 | -99.7, -100.0 | -99.8, -100.0 | -100.0, -100.0 |
| tt_025C_0v95 | data | 12 | +110258.4, +134113.8 | -92.9, -95.2 | -95.1, -96.6 | -99.0, -99.2 |
| tt_025C_0v95 | enable | 12 | +106850.8, +129289.7 | -93.6, -95.2 | -95.5, -96.7 | -99.0, -99.2 |
| tt_025C_0v95 | disable | 12 | +94425.5, +106852.0 | -96.7, -99.5 | -97.7, -99.6 | -99.1, -99.3 |
| tt_025C_0v80 | data | 12 | +17465.3, +34313.1 | -72.2, -79.5 | -77.2, -83.2 | -91.8, -93.8 |
| tt_025C_0v80 | enable | 12 | +16890.9, +33108.4 | -74.4, -78.8 | -79.0, -82.7 | -92.1, -93.4 |
| tt_025C_0v80 | disable | 12 | +20482.0, +34702.1 | -83.4, -92.3 | -86.4, -93.7 | -90.5, -94.1 |
| tt_025C_0v70 | data | 12 | +3927.6, +7444.4 | -44.6, -56.7 | -50.4, -61.2 | -75.2, -81.7 |
| tt_025C_0v70 | enable | 12 | +3675.4, +7213.0 | -47.3, +61.9 | -52.8, -60.5 | -76.8, -80.8 |
| tt_025C_0v70 | disable | 12 | +4928.4, +8350.1 | -58.7, -79.0 | -63.0, -81.2 | -69.1, -81.4 |
| tt_025C_0v60 | data | 12 | +672.8, +920.5 | -9.0, +45.9 | -12.6, +40.1 | -38.4, -51.2 |
| tt_025C_0v60 | enable | 12 | +632.1, +914.6 | -11.5, +51.1 | -15.1, +45.1 | -41.7, -49.8 |
| tt_025C_0v60 | disable | 12 | +758.0, +1058.4 | -21.5, +69.1 | -24.6, +62.3 | -31.7, -48.0 |
| tt_025C_0v45 | data | 12 | -69.4, -70.5 | -11.3, -22.2 | -10.7, -21.7 | +6.8, +20.6 |
| tt_025C_0v45 | enable | 12 | -69.2, -70.8 | -9.0, -24.5 | -8.5, -24.0 | +7.6, +18.6 |
| tt_025C_0v45 | disable | 12 | -70.9, -73.6 | -3.7, -31.0 | -3.1, -30.6 | +1.5, +12.0 |
| tt_025C_0v40 (fit) | data | 12 | -91.2, -91.7 | -26.8, -40.4 | -26.8, -40.4 | +5.4, +29.9 |
| tt_025C_0v40 (fit) | enable | 12 | -91.3, -91.8 | -24.7, -44.1 | -24.7, -44.1 | +4.3, +25.6 |
| tt_025C_0v40 (fit) | disable | 12 | -92.2, -93.4 | -13.7, -54.3 | -13.7, -54.3 | -6.6, -20.2 |
| tt_025C_0v35 | data | 12 | -97.5, -97.7 | -41.4, -53.8 | -42.7, -54.8 | +2.0, +29.4 |
| tt_025C_0v35 | enable | 12 | -97.6, -97.8 | -39.4, -58.3 | -40.7, -59.2 | -2.7, +23.0 |
| tt_025C_0v35 | disable | 12 | -98.0, -98.4 | -28.0, -70.5 | -29.6, -71.1 | -16.6, -33.7 |

## Verdicts

Each entry is the worst Eq. 11 and Eq. 13 error (%) at that corner, predicted point by point from 0.5 V. The columns in brackets (10, 11, 13, zero-fit) have every point within 10 percent, so the model can stand in there. L marks an arc left out of that corner's library (its table is still ngspice's).

Outside the fit rungs the paper's model (Eq. 10, 11 or 13) can stand in at 0 of 324 arc and corner pairs: Eq. 10 at 0, Eq. 11 at 0, Eq. 13 at 0, and the zero-fit ratio at 0. With the slew axis scaled: Eq. 10 at 0, Eq. 11 at 11, Eq. 13 at 12, zero-fit at 19.

| cell | arc | edge | tt_025C_1v80 | tt_025C_1v28 | tt_025C_1v10 | tt_025C_0v95 | tt_025C_0v80 | tt_025C_0v70 | tt_025C_0v60 | tt_025C_0v45 | tt_025C_0v40 | tt_025C_0v35 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ebufn_2 | A-Z combinational | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.7 / -99.8 | -98.3 / -98.6 | -95.8 / -96.2 | -81.9 / -82.6 | +128.5 / +129.9 | +399.1 / +399.1 | +814.4 / +794.5 |
| ebufn_2 | A-Z combinational | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -98.9 / -99.3 | -96.4 / -97.1 | -93.2 / -93.9 | -77.8 / -78.7 | +106.6 / +107.9 | +312.1 / +312.1 | +612.6 / +597.1 |
| ebufn_2 | TE_B-Z three_state_enable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.7 / -99.8 | -98.4 / -98.7 | -95.9 / -96.3 | -81.2 / -81.9 | +124.6 / +126.0 | +380.1 / +380.1 | +801.9 / +782.3 |
| ebufn_2 | TE_B-Z three_state_enable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -99.9 | -99.3 / -99.5 | -97.4 / -97.9 | -94.5 / -95.0 | -79.2 / -80.1 | +112.6 / +113.9 | +332.8 / +332.8 | +699.4 / +682.0 |
| ebufn_2 | TE_B-Z three_state_disable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -99.0 / -99.2 L | -95.4 / -95.9 L | -78.2 / -79.1 L | +108.4 / +109.7 L | +315.3 / +315.3 L | +650.8 / +634.5 L |
| ebufn_2 | TE_B-Z three_state_disable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -100.0 | -98.7 / -99.1 | -92.1 / -93.5 L | +284.7 / +244.7 L | -42.3 / -44.7 L | -18.8 / -18.3 L | -27.2 / -27.2 L | -35.2 / -36.6 L |
| ebufn_8 | A-Z combinational | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -100.0 | -99.7 / -99.8 | -98.6 / -98.8 | -96.1 / -96.6 | -82.1 / -82.8 | +128.4 / +129.8 | +375.8 / +375.8 | +657.5 / +641.1 |
| ebufn_8 | A-Z combinational | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -99.9 | -99.5 / -99.7 | -97.6 / -98.1 | -94.9 / -95.4 | -82.3 / -83.0 | +138.1 / +139.6 | +341.9 / +341.9 | +458.1 / +446.0 |
| ebufn_8 | TE_B-Z three_state_enable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -99.0 / -99.2 | -96.8 / -97.1 | -83.1 / -83.7 | +136.8 / +138.3 | +426.9 / +426.9 | +804.7 / +785.0 |
| ebufn_8 | TE_B-Z three_state_enable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -99.9 | -99.5 / -99.6 | -97.3 / -97.8 | -94.3 / -94.9 | -81.8 / -82.5 | +134.7 / +136.2 | +303.1 / +303.1 | +372.5 / +362.2 |
| ebufn_8 | TE_B-Z three_state_disable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -99.0 / -99.2 L | -95.6 / -96.1 L | -78.7 / -79.6 L | +111.0 / +112.3 L | +325.0 / +325.0 L | +679.7 / +662.8 L |
| ebufn_8 | TE_B-Z three_state_disable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -100.0 | -98.9 / -99.2 | -92.2 / -93.6 L | +907.5 / +802.7 L | +1076.3 / +1029.3 L | -37.4 / -37.0 L | -43.9 / -43.9 L | -50.0 / -51.1 L |
| einvn_1 | A-Z combinational | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.6 / -99.7 | -98.9 / -99.1 | -95.7 / -96.2 | -81.9 / -82.6 | +129.1 / +130.5 | +403.8 / +403.8 | +831.8 / +811.5 |
| einvn_1 | A-Z combinational | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.7 / -99.8 | -98.8 / -99.0 | -95.1 / -95.6 | -77.7 / -78.6 | +105.2 / +106.5 | +304.0 / +304.0 | +637.9 / +621.9 |
| einvn_1 | TE_B-Z three_state_enable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.8 | -99.2 / -99.3 | -96.4 / -96.8 | -83.3 / -84.0 | +139.3 / +140.8 | +443.1 / +443.1 | +927.1 / +904.8 |
| einvn_1 | TE_B-Z three_state_enable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -100.0 | -99.5 / -99.6 | -98.7 / -98.9 | -95.0 / -95.5 | -79.4 / -80.2 | +114.5 / +115.8 | +339.0 / +339.0 | +735.3 / +717.1 |
| einvn_1 | TE_B-Z three_state_disable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -98.9 / -99.1 L | -95.0 / -95.6 L | -77.6 / -78.5 L | +105.0 / +106.3 L | +303.6 / +303.6 L | +628.5 / +612.6 L |
| einvn_1 | TE_B-Z three_state_disable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -100.0 | -98.7 / -99.1 | -92.3 / -93.7 L | -78.7 / -80.9 L | +1608.1 / +1539.8 L | -27.9 / -27.4 L | -36.2 / -36.2 L | -43.4 / -44.6 L |
| einvn_4 | A-Z combinational | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -99.0 / -99.2 | -96.8 / -97.2 | -82.9 / -83.6 | +134.7 / +136.1 | +428.3 / +428.3 | +857.3 / +836.5 |
| einvn_4 | A-Z combinational | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -98.9 / -99.1 | -95.2 / -95.7 | -78.3 / -79.2 | +106.5 / +107.8 | +309.8 / +309.8 | +659.5 / +643.0 |
| einvn_4 | TE_B-Z three_state_enable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -99.0 / -99.2 | -96.9 / -97.2 | -83.5 / -84.1 | +139.2 / +140.7 | +438.8 / +438.8 | +832.6 / +812.4 |
| einvn_4 | TE_B-Z three_state_enable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.6 / -99.7 | -97.9 / -98.3 | -95.3 / -95.8 | -82.7 / -83.4 | +139.2 / +140.7 | +361.4 / +361.4 | +495.2 / +482.3 |
| einvn_4 | TE_B-Z three_state_disable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -98.9 / -99.1 L | -94.8 / -95.4 L | -77.1 / -78.0 L | +101.7 / +103.0 L | +290.3 / +290.3 L | +601.2 / +586.0 L |
| einvn_4 | TE_B-Z three_state_disable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -100.0 | -98.7 / -99.1 | -96.0 / -96.7 L | -88.9 / -90.1 L | +90.2 / +82.6 L | -28.4 / -27.9 L | -37.5 / -37.5 L | -45.6 / -46.7 L |
| einvp_2 | A-Z combinational | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.7 / -99.8 | -98.5 / -98.8 | -96.0 / -96.4 | -81.1 / -81.9 | +124.0 / +125.4 | +382.9 / +382.9 | +871.6 / +850.5 |
| einvp_2 | A-Z combinational | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.7 / -99.8 | -98.7 / -98.9 | -94.8 / -95.4 | -77.4 / -78.3 | +102.7 / +103.9 | +294.4 / +294.4 | +617.4 / +601.9 |
| einvp_2 | TE-Z three_state_enable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.7 / -99.8 | -98.3 / -98.6 | -95.7 / -96.1 | -81.3 / -82.1 | +123.7 / +125.1 | +375.9 / +375.9 | +755.9 / +737.3 |
| einvp_2 | TE-Z three_state_enable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.8 | -98.8 / -99.0 | -95.0 / -95.6 | -78.0 / -78.9 | +107.6 / +108.9 | +313.0 / +313.0 | +659.8 / +643.3 |
| einvp_2 | TE-Z three_state_disable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.3 / -99.5 | -89.3 / -91.3 | -64.3 / -68.0 L | -29.1 / -31.9 L | -47.5 / -47.2 L | -47.3 / -47.3 L | -48.0 / -49.2 L |
| einvp_2 | TE-Z three_state_disable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -100.0 | -99.5 / -99.7 | -98.1 / -98.4 | -94.5 / -95.1 L | -76.3 / -77.2 L | +96.8 / +98.0 L | +267.5 / +267.5 L | +537.4 / +523.6 L |
| einvp_8 | A-Z combinational | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.9 | -99.0 / -99.2 | -96.8 / -97.2 | -82.9 / -83.6 | +135.0 / +136.5 | +428.7 / +428.7 | +861.3 / +840.4 |
| einvp_8 | A-Z combinational | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -100.0 | -99.8 / -99.9 | -98.8 / -99.0 | -95.1 / -95.6 | -78.0 / -78.9 | +105.9 / +107.2 | +305.8 / +305.8 | +639.3 / +623.2 |
| einvp_8 | TE-Z three_state_enable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -100.0 | -99.7 / -99.8 | -98.5 / -98.8 | -96.1 / -96.5 | -82.2 / -82.9 | +128.6 / +130.1 | +373.6 / +373.6 | +622.8 / +607.1 L |
| einvp_8 | TE-Z three_state_enable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.9 / -99.9 | -99.1 / -99.3 | -95.9 / -96.3 | -79.9 / -80.7 | +117.4 / +118.8 | +348.4 / +348.4 | +767.6 / +748.8 L |
| einvp_8 | TE-Z three_state_disable | cell_rise | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.5 / -99.6 | -91.3 / -92.9 | +329.1 / +284.5 | -36.8 / -39.3 L | -70.0 / -69.8 L | -68.0 / -68.0 L | -67.9 / -68.6 L |
| einvp_8 | TE-Z three_state_disable | cell_fall | -100.0 / -100.0 | -100.0 / -100.0 | -100.0 / -100.0 | -99.8 / -99.8 | -98.8 / -99.0 | -96.7 / -97.0 | -82.9 / -83.6 L | +133.7 / +135.2 L | +412.6 / +412.6 L | +651.5 / +635.2 L |

## Histograms

Counts of the signed error predicted from 0.5 V, without (Eq. 11) and with (Eq. 13) the compensation factor. Each bin holds its lower edge. `ensub study` prints the same histograms as bars.

| corner | kind | equation | < -50 % | -50 to -25 % | -25 to -10 % | -10 to -5 % | -5 to 0 % | 0 to 5 % | 5 to 10 % | 10 to 25 % | 25 to 50 % | 50 to 100 % | >= 100 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | data | Eq. 11 | 845 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v80 | data | Eq. 13 | 845 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v80 | enable | Eq. 11 | 809 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v80 | enable | Eq. 13 | 809 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v80 | disable | Eq. 11 | 602 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v80 | disable | Eq. 13 | 602 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v28 | data | Eq. 11 | 963 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v28 | data | Eq. 13 | 963 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v28 | enable | Eq. 11 | 818 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v28 | enable | Eq. 13 | 818 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v28 | disable | Eq. 11 | 504 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v28 | disable | Eq. 13 | 504 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v10 | data | Eq. 11 | 1041 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v10 | data | Eq. 13 | 1041 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v10 | enable | Eq. 11 | 920 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v10 | enable | Eq. 13 | 920 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v10 | disable | Eq. 11 | 546 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v10 | disable | Eq. 13 | 546 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v95 | data | Eq. 11 | 1216 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v95 | data | Eq. 13 | 1216 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v95 | enable | Eq. 11 | 1098 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v95 | enable | Eq. 13 | 1098 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v95 | disable | Eq. 11 | 672 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v95 | disable | Eq. 13 | 672 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v80 | data | Eq. 11 | 1194 | 71 | 59 | 39 | 57 | 32 | 23 | 0 | 0 | 0 | 0 |
| tt_025C_0v80 | data | Eq. 13 | 1223 | 111 | 141 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v80 | enable | Eq. 11 | 1227 | 76 | 41 | 7 | 2 | 7 | 11 | 20 | 0 | 0 | 0 |
| tt_025C_0v80 | enable | Eq. 13 | 1262 | 83 | 26 | 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v80 | disable | Eq. 11 | 833 | 49 | 35 | 21 | 14 | 21 | 7 | 0 | 0 | 0 | 0 |
| tt_025C_0v80 | disable | Eq. 13 | 847 | 84 | 49 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_0v70 | data | Eq. 11 | 964 | 311 | 28 | 19 | 5 | 4 | 16 | 34 | 126 | 108 | 0 |
| tt_025C_0v70 | data | Eq. 13 | 1157 | 138 | 32 | 8 | 15 | 16 | 11 | 41 | 197 | 0 | 0 |
| tt_025C_0v70 | enable | Eq. 11 | 1056 | 284 | 29 | 6 | 10 | 11 | 10 | 19 | 62 | 47 | 0 |
| tt_025C_0v70 | enable | Eq. 13 | 1149 | 208 | 28 | 15 | 7 | 12 | 5 | 54 | 56 | 0 | 0 |
| tt_025C_0v70 | disable | Eq. 11 | 770 | 119 | 21 | 7 | 0 | 0 | 0 | 28 | 63 | 84 | 21 |
| tt_025C_0v70 | disable | Eq. 13 | 805 | 91 | 21 | 0 | 0 | 14 | 7 | 35 | 77 | 42 | 21 |
| tt_025C_0v60 | data | Eq. 11 | 501 | 177 | 613 | 106 | 28 | 18 | 8 | 57 | 314 | 0 | 0 |
| tt_025C_0v60 | data | Eq. 13 | 517 | 201 | 665 | 39 | 21 | 7 | 22 | 59 | 291 | 0 | 0 |
| tt_025C_0v60 | enable | Eq. 11 | 434 | 186 | 670 | 114 | 38 | 7 | 21 | 45 | 108 | 46 | 0 |
| tt_025C_0v60 | enable | Eq. 13 | 453 | 210 | 739 | 38 | 8 | 22 | 12 | 49 | 138 | 0 | 0 |
| tt_025C_0v60 | disable | Eq. 11 | 280 | 448 | 133 | 14 | 77 | 21 | 7 | 7 | 84 | 161 | 21 |
| tt_025C_0v60 | disable | Eq. 13 | 280 | 490 | 105 | 77 | 21 | 7 | 0 | 28 | 105 | 119 | 21 |
| tt_025C_0v45 | data | Eq. 11 | 0 | 0 | 784 | 537 | 79 | 46 | 38 | 80 | 92 | 240 | 215 |
| tt_025C_0v45 | data | Eq. 13 | 0 | 0 | 700 | 602 | 92 | 44 | 42 | 77 | 95 | 226 | 233 |
| tt_025C_0v45 | enable | Eq. 11 | 0 | 0 | 477 | 719 | 98 | 42 | 51 | 71 | 91 | 182 | 233 |
| tt_025C_0v45 | enable | Eq. 13 | 0 | 0 | 435 | 710 | 139 | 47 | 50 | 72 | 93 | 178 | 240 |
| tt_025C_0v45 | disable | Eq. 11 | 7 | 266 | 238 | 14 | 42 | 49 | 413 | 21 | 42 | 154 | 112 |
| tt_025C_0v45 | disable | Eq. 13 | 7 | 266 | 231 | 21 | 42 | 42 | 343 | 98 | 42 | 154 | 112 |
| tt_025C_0v40 | data | Eq. 11 | 0 | 918 | 624 | 30 | 21 | 32 | 18 | 46 | 62 | 83 | 456 |
| tt_025C_0v40 | data | Eq. 13 | 0 | 918 | 624 | 30 | 21 | 32 | 18 | 46 | 62 | 83 | 456 |
| tt_025C_0v40 | enable | Eq. 11 | 0 | 580 | 819 | 37 | 25 | 17 | 22 | 51 | 46 | 79 | 365 |
| tt_025C_0v40 | enable | Eq. 13 | 0 | 580 | 819 | 37 | 25 | 17 | 22 | 51 | 46 | 79 | 365 |
| tt_025C_0v40 | disable | Eq. 11 | 175 | 350 | 49 | 21 | 35 | 56 | 301 | 91 | 14 | 28 | 217 |
| tt_025C_0v40 | disable | Eq. 13 | 175 | 350 | 49 | 21 | 35 | 56 | 301 | 91 | 14 | 28 | 217 |
| tt_025C_0v35 | data | Eq. 11 | 821 | 1005 | 90 | 26 | 16 | 17 | 9 | 46 | 50 | 73 | 564 |
| tt_025C_0v35 | data | Eq. 13 | 848 | 992 | 89 | 21 | 17 | 12 | 13 | 42 | 50 | 71 | 562 |
| tt_025C_0v35 | enable | Eq. 11 | 405 | 1234 | 96 | 23 | 16 | 20 | 13 | 29 | 52 | 64 | 386 |
| tt_025C_0v35 | enable | Eq. 13 | 441 | 1216 | 88 | 18 | 18 | 18 | 11 | 34 | 52 | 60 | 382 |
| tt_025C_0v35 | disable | Eq. 11 | 483 | 98 | 63 | 42 | 259 | 35 | 42 | 70 | 28 | 14 | 203 |
| tt_025C_0v35 | disable | Eq. 13 | 490 | 91 | 77 | 126 | 161 | 70 | 63 | 14 | 28 | 14 | 203 |

## Beside the paper

The paper's figures are for a PTM 16 nm inverter with a 1 aF load and a step input, from 0.15 to 0.4 V with supply steps up to 50 mV (Table 1 over 0.2 to 0.4 V). They are set beside ours for comparison only. Its Table 2 heads the supply models Eq. (5) and Eq. (6) with compensation factor, which the text of its section 4 gives as Eq. 11 and Eq. 13. Ours are magnitudes over every point of the rungs below the nfet_01v8 Vth other than the fit rungs, and from the rung above only where it lies at most 50 mV higher. Eq. 6 is taken at the smallest slew with the load fit of 0.5 V.

| figure | paper (PTM 16 nm inverter) | ours from VDD1 | ours from VDD1, smallest slew and load | ours from the rung above, 50 mV steps |
|---|---|---|---|---|
| Table 1, Eq. 6 average | 16.5 % | 29.1 % (630 points at the smallest slew) | not made | not made |
| Table 1, Eq. 6 worst | 33.4 % | 59.8 % (630 points at the smallest slew) | not made | not made |
| Table 2, Eq. 11 average | 27.4 % | 64.9 % (16569 points) | 27.0 % (108 points) | 32.2 % (13288 points) |
| Table 2, Eq. 11 best | 0.4 % | 0.0 % (16569 points) | 1.0 % (108 points) | 0.0 % (13288 points) |
| Table 2, Eq. 11 worst | 131.7 % | 1608.1 % (16569 points) | 70.5 % (108 points) | 139.3 % (13288 points) |
| Table 2, Eq. 13 average | 14.6 % | 64.7 % (16569 points) | 27.4 % (108 points) | 32.4 % (13288 points) |
| Table 2, Eq. 13 best | 0.1 % | 0.0 % (16569 points) | 2.5 % (108 points) | 0.0 % (13288 points) |
| Table 2, Eq. 13 worst | 79.1 % | 1539.8 % (16569 points) | 71.1 % (108 points) | 140.8 % (13288 points) |

## The fitted lambda

Eq. 13 has the form of the zero-fit ratio with lambda/(2m) in place of (1 + eta)/m. A cell whose delay follows the current of its device at VGS = VDS = VDD therefore gives lambda = 2 (1 + eta) from the Eq. 13 fit, in which the 1 is the gate drive and eta the DIBL coefficient. The last column sets the Eq. 11 median beside the paper's PTM value of 0.1.

| device | arcs | lambda, Eq. 11 | lambda, Eq. 13 | eta, window | 2 (1 + eta) | Eq. 13 median over 2 (1 + eta) | Eq. 13 median at the smallest slew and load (over 2 (1 + eta)) | Eq. 11 median over the paper's lambda |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 18 | 1.47 to 2.08 (median 1.53) | 1.65 to 2.25 (median 1.7) | 0.0576 | 2.12 | 0.803 | 2.09 (0.987) | 15.3 |
| pfet_01v8_hvt | 18 | 1.47 to 1.96 (median 1.71) | 1.64 to 2.13 (median 1.89) | 0.0563 | 2.11 | 0.893 | 2.08 (0.984) | 17.1 |

## Plots

Delay at the smallest slew and load of each corner, simulated and predicted from VDD1, for every arc of a cell; and the error histograms of each kind by corner.

- study/ladder-ebufn_2.png
- study/ladder-ebufn_8.png
- study/ladder-einvn_1.png
- study/ladder-einvn_4.png
- study/ladder-einvp_2.png
- study/ladder-einvp_8.png
- study/errors-data.png
- study/errors-enable.png
- study/errors-disable.png
