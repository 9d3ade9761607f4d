# Supply ladder

Written by `ensub report ladder`. Run: the full run of 2026-12-20: ensub devices, characterise (7 workers), liberty and every own check on configs/ensub.toml with the code of commit 9fe11f0, then signoff run signoff/ladder.toml -D scope=full and the stand-in on its report.

Every rung is tt at 25 C. The slew axis of each input pin is the kit's seven points plus points at the kit's ratio until the largest A to Z output slew at the largest load is covered. Every interval where a delay changes sign is probed at its interpolated zero, with a 2 ps bound. A data or enable arc that misses there ends its pin's axis below the interval, and a disable arc that misses is left out. Figures are shares of each check's bound (5 % or 2 ps). The stand-in reads signoff's ladder report, so it has no items at tt_025C_1v80, and a rung whose disable arcs are all left out has no disable comparison.

## Rungs

| rung | VDD (V) | time scale | weaker device | intrinsic estimate (ns) | arcs left out | cuts | crossings (missed) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 1 | kit corner | 0.05 | 0 | 0 | 0 (0) |
| tt_025C_1v28 | 1.28 | 2.554 | pfet_01v8_hvt | 0.1277 | 0 | 0 | 6 (0) |
| tt_025C_1v10 | 1.1 | 5.526 | pfet_01v8_hvt | 0.2763 | 0 | 0 | 6 (0) |
| tt_025C_0v95 | 0.95 | 17.48 | pfet_01v8_hvt | 0.8741 | 0 | 0 | 6 (0) |
| tt_025C_0v80 | 0.8 | 116.7 | pfet_01v8_hvt | 5.837 | 4 | 0 | 6 (3) |
| tt_025C_0v70 | 0.7 | 527.2 | pfet_01v8_hvt | 26.36 | 5 | 0 | 6 (5) |
| tt_025C_0v60 | 0.6 | 2732 | pfet_01v8_hvt | 136.6 | 6 | 0 | 6 (6) |

## Axes and limits

| rung | cell | input slew axes | max_transition (ns) | max_capacitance of Z | table sizes (slews x loads) |
|---|---|---|---|---|---|
| tt_025C_1v80 | ebufn_2 | A 0.01 to 1.5 ns, 8 points; TE_B 0.01 to 1.5 ns, 9 points | A 1.5, TE_B 1.5 | kit value | 7x7, 8x7, 9x7 |
| tt_025C_1v80 | ebufn_8 | A 0.01 to 1.5 ns, 8 points; TE_B 0.01 to 1.5 ns, 10 points | A 1.5, TE_B 1.5 | kit value | 7x7, 8x7, 9x7 |
| tt_025C_1v80 | einvn_1 | A 0.01 to 1.5 ns, 11 points; TE_B 0.01 to 1.5 ns, 11 points | A 1.5, TE_B 1.5 | kit value | 7x7, 8x7, 9x7, 10x7 |
| tt_025C_1v80 | einvn_4 | A 0.01 to 1.5 ns, 10 points; TE_B 0.01 to 1.5 ns, 11 points | A 1.5, TE_B 1.5 | kit value | 7x7, 8x7, 10x7, 10x11 |
| tt_025C_1v80 | einvp_2 | A 0.01 to 1.5 ns, 11 points; TE 0.01 to 1.5 ns, 12 points | A 1.5, TE 1.5 | kit value | 7x7, 8x7, 10x12, 12x12 |
| tt_025C_1v80 | einvp_8 | A 0.01 to 1.5 ns, 10 points; TE 0.01 to 1.5 ns, 12 points | A 1.5, TE 1.5 | kit value | 7x7, 7x8, 8x7, 10x12, 12x12 |
| tt_025C_1v28 | ebufn_2 | A 0.01 to 7.9699 ns, 10 points; TE_B 0.01 to 7.9699 ns, 12 points | A 7.9699, TE_B 7.9699 | 90.45 fF | 9x7, 10x7, 11x8 |
| tt_025C_1v28 | ebufn_8 | A 0.01 to 3.4576 ns, 9 points; TE_B 0.01 to 3.4576 ns, 10 points | A 3.4576, TE_B 3.4576 | 380.9 fF | 8x7, 9x7 |
| tt_025C_1v28 | einvn_1 | A 0.01 to 7.9699 ns, 13 points; TE_B 0.01 to 7.9699 ns, 11 points | A 7.9699, TE_B 7.9699 | 34.23 fF | 9x7, 10x7, 11x8, 12x8 |
| tt_025C_1v28 | einvn_4 | A 0.01 to 7.9699 ns, 12 points; TE_B 0.01 to 7.9699 ns, 11 points | A 7.9699, TE_B 7.9699 | 170.5 fF | 9x7, 10x7, 10x8, 11x8, 11x10 |
| tt_025C_1v28 | einvp_2 | A 0.01 to 7.9699 ns, 12 points; TE 0.01 to 7.9699 ns, 11 points | A 7.9699, TE 7.9699 | 96.83 fF | 9x7, 11x8 |
| tt_025C_1v28 | einvp_8 | A 0.01 to 3.4576 ns, 10 points; TE 0.01 to 3.4576 ns, 9 points | A 3.4576, TE 3.4576 | 403.8 fF | 8x7, 9x8, 9x9 |
| tt_025C_1v10 | ebufn_2 | A 0.01 to 18.371 ns, 11 points; TE_B 0.01 to 18.371 ns, 13 points | A 18.371, TE_B 18.371 | 90.45 fF | 10x7, 11x7, 12x8 |
| tt_025C_1v10 | ebufn_8 | A 0.01 to 7.9699 ns, 9 points; TE_B 0.01 to 7.9699 ns, 10 points | A 7.9699, TE_B 7.9699 | 380.9 fF | 9x7, 10x7 |
| tt_025C_1v10 | einvn_1 | A 0.01 to 18.371 ns, 14 points; TE_B 0.01 to 18.371 ns, 10 points | A 18.371, TE_B 18.371 | 55.2 fF | 10x7, 12x8, 13x8 |
| tt_025C_1v10 | einvn_4 | A 0.01 to 18.371 ns, 14 points; TE_B 0.01 to 18.371 ns, 13 points | A 18.371, TE_B 18.371 | 170.5 fF | 10x7, 11x7, 12x8, 13x8 |
| tt_025C_1v10 | einvp_2 | A 0.01 to 18.371 ns, 14 points; TE 0.01 to 18.371 ns, 11 points | A 18.371, TE 18.371 | 96.83 fF | 10x7, 11x8, 12x8, 13x8 |
| tt_025C_1v10 | einvp_8 | A 0.01 to 7.9699 ns, 12 points; TE 0.01 to 7.9699 ns, 10 points | A 7.9699, TE 7.9699 | 403.8 fF | 9x7, 10x8, 11x8 |
| tt_025C_0v95 | ebufn_2 | A 0.01 to 42.347 ns, 14 points; TE_B 0.01 to 42.347 ns, 14 points | A 42.347, TE_B 42.347 | 125.4 fF | 11x7, 12x7, 12x8, 13x7 |
| tt_025C_0v95 | ebufn_8 | A 0.01 to 42.347 ns, 14 points; TE_B 0.01 to 42.347 ns, 14 points | A 42.347, TE_B 42.347 | 380.9 fF | 11x7, 12x8, 13x8, 14x8 |
| tt_025C_0v95 | einvn_1 | A 0.01 to 42.347 ns, 15 points; TE_B 0.01 to 42.347 ns, 14 points | A 42.347, TE_B 42.347 | 74.17 fF | 11x7, 12x7, 12x8, 13x7, 14x8 |
| tt_025C_0v95 | einvn_4 | A 0.01 to 42.347 ns, 15 points; TE_B 0.01 to 42.347 ns, 16 points | A 42.347, TE_B 42.347 | 244.5 fF | 11x7, 12x8, 12x9, 13x7, 14x8 |
| tt_025C_0v95 | einvp_2 | A 0.01 to 42.347 ns, 15 points; TE 0.01 to 42.347 ns, 13 points | A 42.347, TE 42.347 | 135.5 fF | 11x7, 12x8, 13x8, 14x8 |
| tt_025C_0v95 | einvp_8 | A 0.01 to 42.347 ns, 15 points; TE 0.01 to 42.347 ns, 14 points | A 42.347, TE 42.347 | 403.8 fF | 11x7, 13x8, 14x8 |
| tt_025C_0v80 | ebufn_2 | A 0.01 to 225 ns, 16 points; TE_B 0.01 to 225 ns, 20 points | A 225, TE_B 225 | 125.4 fF | 13x7, 14x7, 14x8, 15x7, 16x8, 17x7 |
| tt_025C_0v80 | ebufn_8 | A 0.01 to 225 ns, 16 points; TE_B 0.01 to 225 ns, 20 points | A 225, TE_B 225 | 380.9 fF | 13x7, 14x7, 14x8, 15x8, 16x8, 17x7 |
| tt_025C_0v80 | einvn_1 | A 0.01 to 518.64 ns, 18 points; TE_B 0.01 to 518.64 ns, 18 points | A 518.64, TE_B 518.64 | 55.2 fF | 14x7, 15x7, 15x8, 16x8, 16x9, 17x8 |
| tt_025C_0v80 | einvn_4 | A 0.01 to 225 ns, 18 points; TE_B 0.01 to 225 ns, 23 points | A 225, TE_B 225 | 244.5 fF | 13x7, 14x8, 15x8, 16x8, 19x7 |
| tt_025C_0v80 | einvp_2 | A 0.01 to 225 ns, 18 points; TE 0.01 to 225 ns, 19 points | A 225, TE 225 | 135.5 fF | 13x7, 15x8, 16x7, 16x8 |
| tt_025C_0v80 | einvp_8 | A 0.01 to 225 ns, 18 points; TE 0.01 to 225 ns, 17 points | A 225, TE 225 | 403.8 fF | 13x7, 14x7, 15x9, 16x8 |
| tt_025C_0v70 | ebufn_2 | A 0.01 to 1195.5 ns, 18 points; TE_B 0.01 to 1195.5 ns, 24 points | A 1195.5, TE_B 1195.5 | 125.4 fF | 15x7, 16x7, 16x8, 18x7, 18x8, 20x7 |
| tt_025C_0v70 | ebufn_8 | A 0.01 to 1195.5 ns, 18 points; TE_B 0.01 to 1195.5 ns, 21 points | A 1195.5, TE_B 1195.5 | 380.9 fF | 15x7, 16x7, 16x8, 17x7, 18x8 |
| tt_025C_0v70 | einvn_1 | A 0.01 to 1195.5 ns, 18 points; TE_B 0.01 to 1195.5 ns, 18 points | A 1195.5, TE_B 1195.5 | 74.17 fF | 15x7, 16x7, 16x8, 17x7 |
| tt_025C_0v70 | einvn_4 | A 0.01 to 1195.5 ns, 19 points; TE_B 0.01 to 1195.5 ns, 25 points | A 1195.5, TE_B 1195.5 | 244.5 fF | 15x7, 16x8, 16x9, 18x8, 21x7 |
| tt_025C_0v70 | einvp_2 | A 0.01 to 1195.5 ns, 20 points; TE 0.01 to 1195.5 ns, 20 points | A 1195.5, TE 1195.5 | 135.5 fF | 15x7, 16x8, 17x7, 18x8, 19x8 |
| tt_025C_0v70 | einvp_8 | A 0.01 to 1195.5 ns, 20 points; TE 0.01 to 1195.5 ns, 21 points | A 1195.5, TE 1195.5 | 403.8 fF | 15x7, 16x7, 17x8, 18x7, 18x8, 19x8 |
| tt_025C_0v60 | ebufn_2 | A 0.01 to 6352 ns, 21 points; TE_B 0.01 to 6352 ns, 22 points | A 6352, TE_B 6352 | 125.4 fF | 17x7, 18x7, 18x8, 21x7, 21x8 |
| tt_025C_0v60 | ebufn_8 | A 0.01 to 6352 ns, 20 points; TE_B 0.01 to 6352 ns, 24 points | A 6352, TE_B 6352 | 380.9 fF | 17x7, 18x7, 19x8, 20x7, 20x8 |
| tt_025C_0v60 | einvn_1 | A 0.01 to 6352 ns, 21 points; TE_B 0.01 to 6352 ns, 22 points | A 6352, TE_B 6352 | 74.17 fF | 18x7, 18x8, 20x7 |
| tt_025C_0v60 | einvn_4 | A 0.01 to 6352 ns, 21 points; TE_B 0.01 to 6352 ns, 24 points | A 6352, TE_B 6352 | 244.5 fF | 18x7, 18x8, 18x9, 19x7, 20x7, 20x8 |
| tt_025C_0v60 | einvp_2 | A 0.01 to 6352 ns, 21 points; TE 0.01 to 6352 ns, 23 points | A 6352, TE 6352 | 135.5 fF | 17x7, 18x7, 18x8, 20x7, 20x8 |
| tt_025C_0v60 | einvp_8 | A 0.01 to 6352 ns, 21 points; TE 0.01 to 6352 ns, 24 points | A 6352, TE 6352 | 403.8 fF | 17x7, 19x8, 20x8, 20x9, 21x7 |

## Crossings

| rung | cell | arc | slew (ns) | load (fF) | probe delay (ps) | verdict |
|---|---|---|---|---|---|---|
| tt_025C_1v28 | ebufn_2 | TE_B-Z/three_state_disable/fall | 0.13449 | 3.254 | -0.323 | pass |
| tt_025C_1v28 | ebufn_8 | TE_B-Z/three_state_disable/fall | 0.11475 | 10.25 | 0.141 | pass |
| tt_025C_1v28 | einvn_1 | TE_B-Z/three_state_disable/fall | 0.11525 | 2.493 | 0.0559 | pass |
| tt_025C_1v28 | einvn_4 | TE_B-Z/three_state_disable/fall | 0.11101 | 5.18 | 0.0555 | pass |
| tt_025C_1v28 | einvp_2 | TE-Z/three_state_disable/rise | 0.036482 | 2.937 | -0.357 | pass |
| tt_025C_1v28 | einvp_8 | TE-Z/three_state_disable/rise | 0.033058 | 9.984 | -0.304 | pass |
| tt_025C_1v10 | ebufn_2 | TE_B-Z/three_state_disable/fall | 0.20185 | 3.254 | 0.0429 | pass |
| tt_025C_1v10 | ebufn_8 | TE_B-Z/three_state_disable/fall | 0.17119 | 10.25 | -0.19 | pass |
| tt_025C_1v10 | einvn_1 | TE_B-Z/three_state_disable/fall | 0.17457 | 2.493 | -0.167 | pass |
| tt_025C_1v10 | einvn_4 | TE_B-Z/three_state_disable/fall | 0.16823 | 5.18 | -0.242 | pass |
| tt_025C_1v10 | einvp_2 | TE-Z/three_state_disable/rise | 0.03684 | 2.937 | -0.417 | pass |
| tt_025C_1v10 | einvp_8 | TE-Z/three_state_disable/rise | 0.033514 | 9.984 | -0.395 | pass |
| tt_025C_0v95 | ebufn_2 | TE_B-Z/three_state_disable/fall | 0.51875 | 3.254 | -0.291 | pass |
| tt_025C_0v95 | ebufn_8 | TE_B-Z/three_state_disable/fall | 0.42128 | 10.25 | 0.224 | pass |
| tt_025C_0v95 | einvn_1 | TE_B-Z/three_state_disable/fall | 0.44902 | 2.493 | 0.666 | pass |
| tt_025C_0v95 | einvn_4 | TE_B-Z/three_state_disable/fall | 0.43029 | 5.18 | 0.46 | pass |
| tt_025C_0v95 | einvp_2 | TE-Z/three_state_disable/rise | 0.052172 | 2.937 | -0.051 | pass |
| tt_025C_0v95 | einvp_8 | TE-Z/three_state_disable/rise | 0.047093 | 9.984 | -0.119 | pass |
| tt_025C_0v80 | ebufn_2 | TE_B-Z/three_state_disable/fall | 3.34 | 3.254 | -1.82 | pass |
| tt_025C_0v80 | ebufn_8 | TE_B-Z/three_state_disable/fall | 2.6394 | 10.25 | -2.62 | miss |
| tt_025C_0v80 | einvn_1 | TE_B-Z/three_state_disable/fall | 2.9247 | 2.493 | -4.69 | miss |
| tt_025C_0v80 | einvn_4 | TE_B-Z/three_state_disable/fall | 2.9578 | 5.18 | 2.46e+03 | miss |
| tt_025C_0v80 | einvp_2 | TE-Z/three_state_disable/rise | 0.17392 | 2.937 | -1.36 | pass |
| tt_025C_0v80 | einvp_8 | TE-Z/three_state_disable/rise | 0.15302 | 9.984 | -0.739 | pass |
| tt_025C_0v70 | ebufn_2 | TE_B-Z/three_state_disable/fall | 13.895 | 3.254 | -8.33 | miss |
| tt_025C_0v70 | ebufn_8 | TE_B-Z/three_state_disable/fall | 10.77 | 10.25 | -5.28 | miss |
| tt_025C_0v70 | einvn_1 | TE_B-Z/three_state_disable/fall | 12.038 | 2.493 | -19.7 | miss |
| tt_025C_0v70 | einvn_4 | TE_B-Z/three_state_disable/fall | 13.058 | 5.18 | -888 | miss |
| tt_025C_0v70 | einvp_2 | TE-Z/three_state_disable/rise | 0.77967 | 2.937 | -4.66 | miss |
| tt_025C_0v70 | einvp_8 | TE-Z/three_state_disable/rise | 0.6782 | 9.984 | -1.47 | pass |
| tt_025C_0v60 | ebufn_2 | TE_B-Z/three_state_disable/fall | 67.609 | 3.254 | -56 | miss |
| tt_025C_0v60 | ebufn_8 | TE_B-Z/three_state_disable/fall | 51.205 | 10.25 | -25 | miss |
| tt_025C_0v60 | einvn_1 | TE_B-Z/three_state_disable/fall | 57.727 | 2.493 | -23.8 | miss |
| tt_025C_0v60 | einvn_4 | TE_B-Z/three_state_disable/fall | 54.63 | 5.18 | -28.5 | miss |
| tt_025C_0v60 | einvp_2 | TE-Z/three_state_disable/rise | 5.5661 | 2.937 | -9.72 | miss |
| tt_025C_0v60 | einvp_8 | TE-Z/three_state_disable/rise | 4.8396 | 9.984 | -21.1 | miss |

## Named misses

- tt_025C_0v80 ebufn_2: TE_B-Z three_state_disable left out
- tt_025C_0v80 ebufn_8: TE_B-Z three_state_disable left out
- tt_025C_0v80 einvn_1: TE_B-Z three_state_disable left out
- tt_025C_0v80 einvn_4: TE_B-Z three_state_disable left out
- tt_025C_0v70 ebufn_2: TE_B-Z three_state_disable left out
- tt_025C_0v70 ebufn_8: TE_B-Z three_state_disable left out
- tt_025C_0v70 einvn_1: TE_B-Z three_state_disable left out
- tt_025C_0v70 einvn_4: TE_B-Z three_state_disable left out
- tt_025C_0v70 einvp_2: TE-Z three_state_disable left out
- tt_025C_0v60 ebufn_2: TE_B-Z three_state_disable left out
- tt_025C_0v60 ebufn_8: TE_B-Z three_state_disable left out
- tt_025C_0v60 einvn_1: TE_B-Z three_state_disable left out
- tt_025C_0v60 einvn_4: TE_B-Z three_state_disable left out
- tt_025C_0v60 einvp_2: TE-Z three_state_disable left out
- tt_025C_0v60 einvp_8: TE-Z three_state_disable left out

## Worst figures

| rung | stand-in on signoff's items | off-grid direct runs | disable off-grid | options and step |
|---|---|---|---|---|
| tt_025C_1v80 | nothing compared | 74 % of the bound over 192 (sky130_fd_sc_hd__einvp_8 A-Z/combinational/rise rise_transition at 1.075 ns, 277.5 fF: 821 against 791.8 ps) | 44 % of the bound over 50 (sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/rise at 0.0878 ns, 170.5 fF: 59.82 against 61.17 ps) | 6 % of the bound over 120 (sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/fall delay (tightened options): 119 against 119.4 ps) |
| tt_025C_1v28 | 42 % of the bound over 140 (sky130_fd_sc_hd__einvp_2/tt_025C_1v28/delay/A-Z/fall/between: 208.9 against 213.4 ps) | 78 % of the bound over 192 (sky130_fd_sc_hd__einvp_8 A-Z/combinational/fall fall_transition at 0.0878 ns, 18.92 fF: 37.51 against 35.95 ps) | 51 % of the bound over 48 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall at 0.0878 ns, 55.2 fF: 10.43 against 11.44 ps) | 8 % of the bound over 120 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew (tenth step): 46.01 against 45.83 ps) |
| tt_025C_1v10 | 94 % of the bound over 124 (sky130_fd_sc_hd__einvp_8/tt_025C_1v10/slew/A-Z/fall/between: 64.02 against 61.15 ps) | 55 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall fall_transition at 5.714 ns, 18.93 fF: 187.2 against 182.1 ps) | 49 % of the bound over 48 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise at 13.17 ns, 55.2 fF: 2954 against 3028 ps) | 17 % of the bound over 120 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise delay (tenth step): 49.06 against 48.66 ps) |
| tt_025C_0v95 | 79 % of the bound over 138 (sky130_fd_sc_hd__einvp_8/tt_025C_0v95/slew/TE-Z~pos/fall/between: 635.4 against 661.4 ps) | 65 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 A-Z/combinational/rise rise_transition at 30.36 ns, 18.93 fF: 1394 against 1350 ps) | 41 % of the bound over 48 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise at 30.36 ns, 55.2 fF: 8874 against 9060 ps) | 25 % of the bound over 120 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise delay (tenth step): 79.59 against 78.62 ps) |
| tt_025C_0v80 | 51 % of the bound over 109 (sky130_fd_sc_hd__einvp_8/tt_025C_0v80/delay/TE-Z~pos/rise: 9022 against 8798 ps) | 44 % of the bound over 192 (sky130_fd_sc_hd__einvn_4 A-Z/combinational/rise cell_rise at 161.3 ns, 12.18 fF: 9.627e+04 against 9.843e+04 ps) | 38 % of the bound over 16 (sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise at 0.07047 ns, 277.5 fF: 40.46 against 41.25 ps) | 16 % of the bound over 104 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew (tenth step): 955.5 against 948 ps) |
| tt_025C_0v70 | 89 % of the bound over 121 (sky130_fd_sc_hd__ebufn_8/tt_025C_0v70/slew/TE_B-Z/rise/between: 1.227e+05 against 1.285e+05 ps) | 76 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 A-Z/combinational/rise rise_transition at 857.1 ns, 18.93 fF: 4.162e+04 against 4.01e+04 ps) | 29 % of the bound over 8 (sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/fall at 857.1 ns, 18.92 fF: 5.068e+05 against 5.143e+05 ps) | 14 % of the bound over 100 (sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew (tenth step): 5384 against 5347 ps) |
| tt_025C_0v60 | 94 % of the bound over 154 (sky130_fd_sc_hd__einvn_4/tt_025C_0v60/slew/A-Z/rise/between: 2.181e+05 against 2.083e+05 ps) | 69 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 A-Z/combinational/rise rise_transition at 4554 ns, 18.93 fF: 2.253e+05 against 2.178e+05 ps) | nothing compared | 17 % of the bound over 96 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew (tenth step): 2.607e+04 against 2.585e+04 ps) |

## Paths, bus paths and enable history

Whole paths are held to 10 %. A bus case or enable history point that misses stands in signoff/pending by name.

| rung | whole paths within 10 % | worst whole path | bus cases that miss | enable history points beyond 5 % or 2 ps |
|---|---|---|---|---|
| tt_025C_1v80 | 16 of 16 | -8.4 % (light smallest:d1-rise:m-fall) | 22 of 48 | 14 of 49 |
| tt_025C_1v28 | 15 of 16 | -10.1 % (light smallest:d1-rise:m-fall) | 21 of 48 | 15 of 48 |
| tt_025C_1v10 | 15 of 16 | -10.7 % (light smallest:d1-rise:m-fall) | 18 of 48 | 15 of 48 |
| tt_025C_0v95 | 13 of 16 | -11.3 % (light smallest:d1-rise:m-fall) | 15 of 48 | 13 of 48 |
| tt_025C_0v80 | 13 of 16 | +12.8 % (heavy largest:d2-rise:y-rise) | 15 of 48 | 13 of 48 |
| tt_025C_0v70 | 13 of 16 | +13.1 % (heavy largest:d2-rise:y-rise) | 14 of 48 | 16 of 48 |
| tt_025C_0v60 | 14 of 16 | +13.0 % (heavy largest:d2-rise:y-rise) | 14 of 48 | 15 of 48 |
