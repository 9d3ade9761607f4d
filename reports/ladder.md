# Supply ladder

Written by `ensub report ladder`. Run: make run at 8959259, 2026-12-20.

Every rung is tt at 25 C. The slew axis of each input pin is the kit's seven points plus points at the kit's ratio until the largest A to Z output slew at the largest load is covered, and refinement adds up to twelve points per axis in up to five rounds. Every interval where a delay changes sign is probed at its interpolated zero, with a 2 ps bound. A data or enable arc that misses there ends its pin's axis below the interval, and a disable arc that misses is left out. Figures are shares of each check's bound (5 % or 2 ps). The stand-in reads signoff's ladder report, so it has no items at tt_025C_1v80, and a rung whose disable arcs are all left out has no disable comparison.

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
| tt_025C_0v50 | 0.5 | 2.037e+04 | pfet_01v8_hvt | 1018 | 6 | 0 | 6 (6) |
| tt_025C_0v45 | 0.45 | 6.726e+04 | pfet_01v8_hvt | 3363 | 6 | 0 | 6 (5) |
| tt_025C_0v40 | 0.4 | 2.453e+05 | pfet_01v8_hvt | 1.227e+04 | 6 | 1 | 13 (7) |
| tt_025C_0v35 | 0.35 | 9.484e+05 | pfet_01v8_hvt | 4.742e+04 | 7 | 5 | 65 (15) |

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
| tt_025C_0v80 | ebufn_2 | A 0.01 to 225 ns, 16 points; TE_B 0.01 to 225 ns, 22 points | A 225, TE_B 225 | 125.4 fF | 13x7, 14x7, 14x8, 15x7, 16x8, 19x7 |
| tt_025C_0v80 | ebufn_8 | A 0.01 to 225 ns, 16 points; TE_B 0.01 to 225 ns, 21 points | A 225, TE_B 225 | 380.9 fF | 13x7, 14x7, 14x8, 15x8, 16x8, 18x7 |
| tt_025C_0v80 | einvn_1 | A 0.01 to 518.64 ns, 18 points; TE_B 0.01 to 518.64 ns, 18 points | A 518.64, TE_B 518.64 | 55.2 fF | 14x7, 15x7, 15x8, 16x8, 16x9, 17x8 |
| tt_025C_0v80 | einvn_4 | A 0.01 to 225 ns, 18 points; TE_B 0.01 to 225 ns, 27 points | A 225, TE_B 225 | 244.5 fF | 13x7, 14x8, 15x8, 16x8, 23x7 |
| tt_025C_0v80 | einvp_2 | A 0.01 to 225 ns, 18 points; TE 0.01 to 225 ns, 19 points | A 225, TE 225 | 135.5 fF | 13x7, 15x8, 16x7, 16x8 |
| tt_025C_0v80 | einvp_8 | A 0.01 to 225 ns, 18 points; TE 0.01 to 225 ns, 17 points | A 225, TE 225 | 403.8 fF | 13x7, 14x7, 15x9, 16x8 |
| tt_025C_0v70 | ebufn_2 | A 0.01 to 1195.5 ns, 18 points; TE_B 0.01 to 1195.5 ns, 26 points | A 1195.5, TE_B 1195.5 | 125.4 fF | 15x7, 16x7, 16x8, 18x7, 18x8, 22x7 |
| tt_025C_0v70 | ebufn_8 | A 0.01 to 1195.5 ns, 18 points; TE_B 0.01 to 1195.5 ns, 21 points | A 1195.5, TE_B 1195.5 | 380.9 fF | 15x7, 16x7, 16x8, 17x7, 18x8 |
| tt_025C_0v70 | einvn_1 | A 0.01 to 1195.5 ns, 18 points; TE_B 0.01 to 1195.5 ns, 18 points | A 1195.5, TE_B 1195.5 | 74.17 fF | 15x7, 16x7, 16x8, 17x7 |
| tt_025C_0v70 | einvn_4 | A 0.01 to 1195.5 ns, 19 points; TE_B 0.01 to 1195.5 ns, 31 points | A 1195.5, TE_B 1195.5 | 244.5 fF | 15x7, 16x8, 16x9, 18x8, 27x7 |
| tt_025C_0v70 | einvp_2 | A 0.01 to 1195.5 ns, 20 points; TE 0.01 to 1195.5 ns, 20 points | A 1195.5, TE 1195.5 | 135.5 fF | 15x7, 16x8, 17x7, 18x8, 19x8 |
| tt_025C_0v70 | einvp_8 | A 0.01 to 1195.5 ns, 20 points; TE 0.01 to 1195.5 ns, 21 points | A 1195.5, TE 1195.5 | 403.8 fF | 15x7, 16x7, 17x8, 18x7, 18x8, 19x8 |
| tt_025C_0v60 | ebufn_2 | A 0.01 to 6352 ns, 21 points; TE_B 0.01 to 6352 ns, 24 points | A 6352, TE_B 6352 | 125.4 fF | 17x7, 18x7, 18x8, 21x8, 23x7 |
| tt_025C_0v60 | ebufn_8 | A 0.01 to 6352 ns, 20 points; TE_B 0.01 to 6352 ns, 24 points | A 6352, TE_B 6352 | 380.9 fF | 17x7, 18x7, 19x8, 20x7, 20x8 |
| tt_025C_0v60 | einvn_1 | A 0.01 to 6352 ns, 21 points; TE_B 0.01 to 6352 ns, 22 points | A 6352, TE_B 6352 | 74.17 fF | 18x7, 18x8, 20x7 |
| tt_025C_0v60 | einvn_4 | A 0.01 to 6352 ns, 21 points; TE_B 0.01 to 6352 ns, 24 points | A 6352, TE_B 6352 | 244.5 fF | 18x7, 18x8, 18x9, 19x7, 20x7, 20x8 |
| tt_025C_0v60 | einvp_2 | A 0.01 to 6352 ns, 21 points; TE 0.01 to 6352 ns, 23 points | A 6352, TE 6352 | 135.5 fF | 17x7, 18x7, 18x8, 20x7, 20x8 |
| tt_025C_0v60 | einvp_8 | A 0.01 to 6352 ns, 21 points; TE 0.01 to 6352 ns, 24 points | A 6352, TE 6352 | 403.8 fF | 17x7, 19x8, 20x8, 20x9, 21x7 |
| tt_025C_0v50 | ebufn_2 | A 0.01 to 77796 ns, 24 points; TE_B 0.01 to 77796 ns, 30 points | A 77796, TE_B 77796 | 90.45 fF | 21x7, 22x7, 22x8, 23x8, 25x7 |
| tt_025C_0v50 | ebufn_8 | A 0.01 to 33750 ns, 21 points; TE_B 0.01 to 33750 ns, 24 points | A 33750, TE_B 33750 | 380.9 fF | 19x7, 20x7, 20x8, 21x7, 21x8 |
| tt_025C_0v50 | einvn_1 | A 0.01 to 77796 ns, 24 points; TE_B 0.01 to 77796 ns, 26 points | A 77796, TE_B 77796 | 55.2 fF | 20x7, 21x8, 22x7, 22x9, 23x7, 23x8 |
| tt_025C_0v50 | einvn_4 | A 0.01 to 33750 ns, 24 points; TE_B 0.01 to 33750 ns, 26 points | A 33750, TE_B 33750 | 244.5 fF | 20x7, 20x8, 21x8, 22x8, 23x7 |
| tt_025C_0v50 | einvp_2 | A 0.01 to 77796 ns, 26 points; TE 0.01 to 77796 ns, 31 points | A 77796, TE 77796 | 96.83 fF | 20x7, 22x8, 23x8, 25x10, 28x7 |
| tt_025C_0v50 | einvp_8 | A 0.01 to 33750 ns, 24 points; TE 0.01 to 33750 ns, 23 points | A 33750, TE 33750 | 403.8 fF | 19x7, 20x7, 21x9, 22x8, 22x9 |
| tt_025C_0v45 | ebufn_2 | A 0.01 to 1.7932e+05 ns, 24 points; TE_B 0.01 to 1.7932e+05 ns, 29 points | A 1.7932e+05, TE_B 1.7932e+05 | 125.4 fF | 22x7, 22x8, 23x7, 23x8, 26x7 |
| tt_025C_0v45 | ebufn_8 | A 0.01 to 1.7932e+05 ns, 24 points; TE_B 0.01 to 1.7932e+05 ns, 30 points | A 1.7932e+05, TE_B 1.7932e+05 | 380.9 fF | 23x7, 24x8, 25x7 |
| tt_025C_0v45 | einvn_1 | A 0.01 to 1.7932e+05 ns, 26 points; TE_B 0.01 to 1.7932e+05 ns, 28 points | A 1.7932e+05, TE_B 1.7932e+05 | 74.17 fF | 22x7, 22x8, 23x7, 25x7, 25x8 |
| tt_025C_0v45 | einvn_4 | A 0.01 to 1.7932e+05 ns, 26 points; TE_B 0.01 to 1.7932e+05 ns, 30 points | A 1.7932e+05, TE_B 1.7932e+05 | 244.5 fF | 23x7, 23x8, 24x7, 24x9, 25x10 |
| tt_025C_0v45 | einvp_2 | A 0.01 to 1.7932e+05 ns, 26 points; TE 0.01 to 1.7932e+05 ns, 33 points | A 1.7932e+05, TE 1.7932e+05 | 135.5 fF | 21x7, 22x7, 22x9, 25x10, 27x7, 27x8 |
| tt_025C_0v45 | einvp_8 | A 0.01 to 1.7932e+05 ns, 26 points; TE 0.01 to 1.7932e+05 ns, 33 points | A 1.7932e+05, TE 1.7932e+05 | 403.8 fF | 21x7, 23x8, 25x10, 29x7 |
| tt_025C_0v40 | ebufn_2 | A 0.01 to 4.1335e+05 ns, 23 points; TE_B 0.01 to 4.1335e+05 ns, 27 points | A 4.1335e+05, TE_B 4.1335e+05 | 125.4 fF | 22x7, 23x8, 24x7 |
| tt_025C_0v40 | ebufn_8 | A 0.01 to 4.1335e+05 ns, 25 points; TE_B 0.01 to 4.1335e+05 ns, 29 points | A 4.1335e+05, TE_B 4.1335e+05 | 380.9 fF | 23x9, 24x7, 25x8 |
| tt_025C_0v40 | einvn_1 | A 0.01 to 9.528e+05 ns, 29 points; TE_B 0.01 to 9.528e+05 ns, 30 points | A 9.528e+05, TE_B 9.528e+05 | 55.2 fF | 25x8, 26x7, 26x9, 29x11 |
| tt_025C_0v40 | einvn_4 | A 0.01 to 4.1335e+05 ns, 28 points; TE_B 0.01 to 4.1335e+05 ns, 29 points | A 4.1335e+05, TE_B 4.1335e+05 | 244.5 fF | 23x8, 25x7, 28x11 |
| tt_025C_0v40 | einvp_2 | A 0.01 to 8.348e+05 ns, 31 points; TE 0.01 to 9.528e+05 ns, 37 points | A 8.348e+05, TE 9.528e+05 | 96.83 fF | 24x7, 25x7, 25x8, 28x7, 30x15, 32x13 |
| tt_025C_0v40 | einvp_8 | A 0.01 to 4.1335e+05 ns, 28 points; TE 0.01 to 4.1335e+05 ns, 34 points | A 4.1335e+05, TE 4.1335e+05 | 403.8 fF | 22x7, 23x7, 24x9, 27x10, 28x10, 29x7 |
| tt_025C_0v35 | ebufn_2 | A 0.01 to 2.1963e+06 ns, 27 points; TE_B 0.01 to 2.1963e+06 ns, 33 points | A 2.1963e+06, TE_B 2.1963e+06 | 90.45 fF | 25x7, 27x7, 27x8, 27x9, 28x8, 29x7 |
| tt_025C_0v35 | ebufn_8 | A 0.01 to 2.1963e+06 ns, 27 points; TE_B 0.01 to 2.1963e+06 ns, 32 points | A 2.1963e+06, TE_B 2.1963e+06 | 263.2 fF | 26x7, 27x8, 28x9, 29x7 |
| tt_025C_0v35 | einvn_1 | A 0.01 to 2.1963e+06 ns, 31 points; TE_B 0.01 to 2.1963e+06 ns, 32 points | A 2.1963e+06, TE_B 2.1963e+06 | 34.23 fF | 26x7, 26x8, 28x7, 31x13 |
| tt_025C_0v35 | einvn_4 | A 0.01 to 1.1082e+06 ns, 32 points; TE_B 0.01 to 2.1963e+06 ns, 37 points | A 1.1082e+06, TE_B 2.1963e+06 | 170.5 fF | 24x8, 27x8, 28x9, 29x7, 30x7, 32x19 |
| tt_025C_0v35 | einvp_2 | A 0.01 to 1.2637e+06 ns, 32 points; TE 0.01 to 1.6522e+06 ns, 41 points | A 1.2637e+06, TE 1.6522e+06 | 55.71 fF | 24x7, 24x8, 32x7, 32x19 |
| tt_025C_0v35 | einvp_8 | A 0.01 to 1.1082e+06 ns, 32 points; TE 0.01 to 1.4191e+06 ns, 32 points | A 1.1082e+06 | 277.5 fF | 23x7, 24x7, 24x8, 31x19, 32x19 |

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
| tt_025C_0v80 | einvn_4 | TE_B-Z/three_state_disable/fall | 2.9657 | 5.18 | -102 | miss |
| tt_025C_0v80 | einvp_2 | TE-Z/three_state_disable/rise | 0.17392 | 2.937 | -1.36 | pass |
| tt_025C_0v80 | einvp_8 | TE-Z/three_state_disable/rise | 0.15302 | 9.984 | -0.739 | pass |
| tt_025C_0v70 | ebufn_2 | TE_B-Z/three_state_disable/fall | 13.895 | 3.254 | -8.33 | miss |
| tt_025C_0v70 | ebufn_8 | TE_B-Z/three_state_disable/fall | 10.77 | 10.25 | -5.28 | miss |
| tt_025C_0v70 | einvn_1 | TE_B-Z/three_state_disable/fall | 12.038 | 2.493 | -19.7 | miss |
| tt_025C_0v70 | einvn_4 | TE_B-Z/three_state_disable/fall | 12.823 | 5.18 | -760 | miss |
| tt_025C_0v70 | einvp_2 | TE-Z/three_state_disable/rise | 0.77967 | 2.937 | -4.66 | miss |
| tt_025C_0v70 | einvp_8 | TE-Z/three_state_disable/rise | 0.6782 | 9.984 | -1.47 | pass |
| tt_025C_0v60 | ebufn_2 | TE_B-Z/three_state_disable/fall | 67.609 | 3.254 | -56 | miss |
| tt_025C_0v60 | ebufn_8 | TE_B-Z/three_state_disable/fall | 51.205 | 10.25 | -25 | miss |
| tt_025C_0v60 | einvn_1 | TE_B-Z/three_state_disable/fall | 57.727 | 2.493 | -23.8 | miss |
| tt_025C_0v60 | einvn_4 | TE_B-Z/three_state_disable/fall | 54.63 | 5.18 | -28.5 | miss |
| tt_025C_0v60 | einvp_2 | TE-Z/three_state_disable/rise | 5.5661 | 2.937 | -9.72 | miss |
| tt_025C_0v60 | einvp_8 | TE-Z/three_state_disable/rise | 4.8396 | 9.984 | -21.1 | miss |
| tt_025C_0v50 | ebufn_2 | TE_B-Z/three_state_disable/fall | 513.69 | 3.254 | -167 | miss |
| tt_025C_0v50 | ebufn_8 | TE_B-Z/three_state_disable/fall | 383.13 | 10.25 | -240 | miss |
| tt_025C_0v50 | einvn_1 | TE_B-Z/three_state_disable/fall | 437.26 | 2.493 | -139 | miss |
| tt_025C_0v50 | einvn_4 | TE_B-Z/three_state_disable/fall | 408.71 | 5.18 | -4.21 | miss |
| tt_025C_0v50 | einvp_2 | TE-Z/three_state_disable/rise | 57.82 | 2.937 | -8.04 | miss |
| tt_025C_0v50 | einvp_8 | TE-Z/three_state_disable/rise | 50.442 | 9.984 | -358 | miss |
| tt_025C_0v45 | ebufn_2 | TE_B-Z/three_state_disable/fall | 1741.3 | 3.254 | -568 | miss |
| tt_025C_0v45 | ebufn_8 | TE_B-Z/three_state_disable/fall | 1290.8 | 10.25 | -68.1 | miss |
| tt_025C_0v45 | einvn_1 | TE_B-Z/three_state_disable/fall | 1481.6 | 2.493 | -93.8 | miss |
| tt_025C_0v45 | einvn_4 | TE_B-Z/three_state_disable/fall | 1379.6 | 5.18 | -180 | miss |
| tt_025C_0v45 | einvp_2 | TE-Z/three_state_disable/rise | 205.06 | 2.937 | 0.0883 | pass |
| tt_025C_0v45 | einvp_8 | TE-Z/three_state_disable/rise | 176.21 | 9.984 | -50.4 | miss |
| tt_025C_0v40 | ebufn_2 | TE_B-Z/three_state_disable/fall | 6618.6 | 3.254 | -6.38e+03 | miss |
| tt_025C_0v40 | ebufn_8 | TE_B-Z/three_state_disable/fall | 4894.2 | 10.25 | -5.71e+03 | miss |
| tt_025C_0v40 | einvn_1 | TE_B-Z/three_state_disable/fall | 5624 | 2.493 | -1.8e+03 | miss |
| tt_025C_0v40 | einvn_4 | TE_B-Z/three_state_disable/fall | 5229.6 | 5.18 | -3.43e+03 | miss |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 8.3705e+05 | 2.937 | 2.93e+03 | miss |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 8.5165e+05 | 2.992 | 1.16e+04 | above the cut |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 8.6296e+05 | 3.034 | 1.34e+04 | above the cut |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 8.8537e+05 | 3.117 | 5.16e+03 | above the cut |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 8.8902e+05 | 3.13 | 9.32e+03 | above the cut |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 9.4087e+05 | 3.323 | 2.69e+04 | above the cut |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 9.528e+05 | 3.368 | 4.08e+04 | above the cut |
| tt_025C_0v40 | einvp_2 | TE-Z/three_state_disable/rise | 772.41 | 2.937 | -6.09 | miss |
| tt_025C_0v40 | einvp_8 | TE-Z/three_state_disable/rise | 663.25 | 9.984 | -1.37e+03 | miss |
| tt_025C_0v35 | ebufn_2 | TE_B-Z/three_state_disable/fall | 27614 | 3.254 | 360 | miss |
| tt_025C_0v35 | ebufn_8 | TE_B-Z/three_state_disable/fall | 20388 | 10.25 | -1.1e+04 | miss |
| tt_025C_0v35 | einvn_1 | TE_B-Z/three_state_disable/fall | 23473 | 2.493 | -1.29e+04 | miss |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.1771e+06 | 5.18 | 2.09e+05 | miss |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.2637e+06 | 5.571 | 4.04e+04 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.2764e+06 | 5.631 | 8.86e+04 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.3705e+06 | 6.083 | 5.61e+05 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.5093e+06 | 6.717 | 4.33e+05 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.5745e+06 | 7 | 1.43e+04 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.5815e+06 | 7.034 | 4.52e+04 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.6475e+06 | 7.351 | 3.8e+05 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.7845e+06 | 7.985 | 4.55e+05 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.8854e+06 | 8.434 | 8.85e+04 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.9245e+06 | 8.619 | 1.93e+05 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 2.1963e+06 | 9.886 | 5.85e+05 | above the cut |
| tt_025C_0v35 | einvn_4 | TE_B-Z/three_state_disable/fall | 21809 | 5.18 | -60.1 | miss |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.3324e+06 | 2.937 | 1.76e+05 | miss |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.4178e+06 | 3.13 | 6.87e+03 | miss |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.4191e+06 | 3.133 | 4.24e+03 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.5004e+06 | 3.323 | 1.62e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.5745e+06 | 3.491 | 2.41e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.5851e+06 | 3.516 | 6.92e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.6658e+06 | 3.709 | 4.41e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.8828e+06 | 4.2 | 1.78e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.8854e+06 | 4.206 | 1.15e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 2.0927e+06 | 4.691 | 4.17e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 2.1963e+06 | 4.922 | 1.47e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.6534e+06 | 2.937 | 5.42e+03 | miss |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.7263e+06 | 3.13 | 1.48e+04 | miss |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.73e+06 | 3.14 | 1.66e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.7974e+06 | 3.323 | 3.47e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.8712e+06 | 3.516 | 1.3e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.8854e+06 | 3.553 | 6.96e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.9427e+06 | 3.709 | 3.15e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 2.0362e+06 | 3.955 | 4.05e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 2.0408e+06 | 3.967 | 3.03e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 2.1268e+06 | 4.2 | 3.07e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 2.1963e+06 | 4.383 | 9.62e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_disable/rise | 3108.6 | 2.937 | -1.03e+03 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.1472e+06 | 9.984 | 1.45e+05 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.2598e+06 | 11.01 | 2.23e+04 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.2637e+06 | 11.05 | 2.4e+04 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.4246e+06 | 12.58 | 6.45e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.5114e+06 | 13.36 | 4.3e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.5745e+06 | 13.91 | 4.82e+04 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.5988e+06 | 14.14 | 1.49e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.8579e+06 | 16.53 | 1.8e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.8854e+06 | 16.77 | 7.13e+04 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.9857e+06 | 17.72 | 3.94e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 2.1157e+06 | 18.92 | 3.58e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 2.1963e+06 | 19.64 | 8.44e+04 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.4208e+06 | 9.984 | 1.77e+04 | miss |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.5157e+06 | 11.01 | 3.94e+05 | miss |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.5745e+06 | 11.62 | 7.71e+04 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.5905e+06 | 11.79 | 1.39e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.6629e+06 | 12.58 | 3.61e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.73e+06 | 13.29 | 3.65e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.8095e+06 | 14.14 | 3.39e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.8854e+06 | 14.94 | 1.76e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.9215e+06 | 15.33 | 2.33e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 2.0337e+06 | 16.53 | 6.71e+04 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 2.0408e+06 | 16.6 | 5.51e+04 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 2.1437e+06 | 17.72 | 2.79e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 2.1963e+06 | 18.28 | 1.8e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_disable/rise | 2671.2 | 9.984 | -6.39e+03 | miss |

## Named misses

- tt_025C_0v80 ebufn_2: TE_B-Z three_state_disable: delay probe at 1.4337 ns and 3.254 fF: table 1154.1 ps, ngspice 1196.8 ps (-3.6 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v80 ebufn_8: TE_B-Z three_state_disable: crossing probe at 2.6394 ns and 10.25 fF gives -2.624 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v80 einvn_1: TE_B-Z three_state_disable: crossing probe at 2.9247 ns and 2.493 fF gives -4.692 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v80 einvn_4: TE_B-Z three_state_disable: crossing probe at 2.9657 ns and 5.18 fF gives -101.9 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v70 ebufn_2: TE_B-Z three_state_disable: crossing probe at 13.895 ns and 3.254 fF gives -8.332 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v70 ebufn_8: TE_B-Z three_state_disable: crossing probe at 10.77 ns and 10.25 fF gives -5.284 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v70 einvn_1: TE_B-Z three_state_disable: crossing probe at 12.038 ns and 2.493 fF gives -19.69 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v70 einvn_4: TE_B-Z three_state_disable: crossing probe at 12.823 ns and 5.18 fF gives -759.7 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v70 einvp_2: TE-Z three_state_disable: crossing probe at 0.77967 ns and 2.937 fF gives -4.664 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v60 ebufn_2: TE_B-Z three_state_disable: crossing probe at 67.609 ns and 3.254 fF gives -55.98 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v60 ebufn_8: TE_B-Z three_state_disable: crossing probe at 51.205 ns and 10.25 fF gives -25.03 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v60 einvn_1: TE_B-Z three_state_disable: crossing probe at 57.727 ns and 2.493 fF gives -23.8 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v60 einvn_4: TE_B-Z three_state_disable: crossing probe at 54.63 ns and 5.18 fF gives -28.47 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v60 einvp_2: TE-Z three_state_disable: crossing probe at 5.5661 ns and 2.937 fF gives -9.719 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v60 einvp_8: TE-Z three_state_disable: crossing probe at 4.8396 ns and 9.984 fF gives -21.1 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 ebufn_2: TE_B-Z three_state_disable: crossing probe at 513.69 ns and 3.254 fF gives -166.5 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 ebufn_8: TE_B-Z three_state_disable: crossing probe at 383.13 ns and 10.25 fF gives -240 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 einvn_1: TE_B-Z three_state_disable: crossing probe at 437.26 ns and 2.493 fF gives -139.3 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 einvn_4: TE_B-Z three_state_disable: crossing probe at 408.71 ns and 5.18 fF gives -4.209 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 einvp_2: TE-Z three_state_disable: crossing probe at 57.82 ns and 2.937 fF gives -8.039 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 einvp_8: TE-Z three_state_disable: crossing probe at 50.442 ns and 9.984 fF gives -357.8 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 ebufn_2: TE_B-Z three_state_disable: crossing probe at 1741.3 ns and 3.254 fF gives -568.2 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 ebufn_8: TE_B-Z three_state_disable: crossing probe at 1290.8 ns and 10.25 fF gives -68.11 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 einvn_1: TE_B-Z three_state_disable: crossing probe at 1481.6 ns and 2.493 fF gives -93.81 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 einvn_4: TE_B-Z three_state_disable: crossing probe at 1379.6 ns and 5.18 fF gives -180.3 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 einvp_2: TE-Z three_state_disable: delay probe at 203.11 ns and 2.937 fF: table 942.52 ps, ngspice 968.72 ps (-2.7 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v45 einvp_8: TE-Z three_state_disable: crossing probe at 176.21 ns and 9.984 fF gives -50.39 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 ebufn_2: TE_B-Z three_state_disable: crossing probe at 6618.6 ns and 3.254 fF gives -6378 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 ebufn_8: TE_B-Z three_state_disable: crossing probe at 4894.2 ns and 10.25 fF gives -5710 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 einvn_1: TE_B-Z three_state_disable: crossing probe at 5624 ns and 2.493 fF gives -1800 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 einvn_4: TE_B-Z three_state_disable: crossing probe at 5229.6 ns and 5.18 fF gives -3431 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 einvp_2: TE-Z three_state_disable: crossing probe at 772.41 ns and 2.937 fF gives -6.085 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 einvp_2: A axis ends at 8.348e+05 ns (was 9.528e+05 ns), A-Z/combinational/fall crossing probe at 8.3705e+05 ns 2.93e+03 ps against -7.67e-10 ps
- tt_025C_0v40 einvp_8: TE-Z three_state_disable: crossing probe at 663.25 ns and 9.984 fF gives -1367 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 ebufn_2: TE_B-Z three_state_disable: crossing probe at 27614 ns and 3.254 fF gives 359.5 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 ebufn_8: TE_B-Z three_state_disable: crossing probe at 20388 ns and 10.25 fF gives -1.102e+04 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvn_1: TE_B-Z three_state_disable: crossing probe at 23473 ns and 2.493 fF gives -1.292e+04 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvn_4: TE_B-Z three_state_disable: crossing probe at 21809 ns and 5.18 fF gives -60.11 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvn_4: A axis ends at 1.1082e+06 ns (was 2.1963e+06 ns), A-Z/combinational/fall crossing probe at 1.1771e+06 ns 2.09e+05 ps against 5.46e-09 ps
- tt_025C_0v35 einvp_2: TE-Z three_state_disable: crossing probe at 3108.6 ns and 2.937 fF gives -1030 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvp_2: A axis ends at 1.2637e+06 ns (was 2.1963e+06 ns), A-Z/combinational/fall crossing probe at 1.3324e+06 ns 1.76e+05 ps against 1.36e-08 ps
- tt_025C_0v35 einvp_2: TE axis ends at 1.6522e+06 ns (was 2.1963e+06 ns), TE-Z/three_state_enable/fall crossing probe at 1.6534e+06 ns 5.42e+03 ps against 1.71e-09 ps
- tt_025C_0v35 einvp_8: TE-Z three_state_enable: delay probe at 1.3414e+06 ns and 9.984 fF: table 1.5096e+07 ps, ngspice 1.5523e+07 ps (-2.8 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v35 einvp_8: TE-Z three_state_disable: crossing probe at 2671.2 ns and 9.984 fF gives -6386 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvp_8: A axis ends at 1.1082e+06 ns (was 2.1963e+06 ns), A-Z/combinational/fall crossing probe at 1.1472e+06 ns 1.45e+05 ps against -2.27e-09 ps
- tt_025C_0v35 einvp_8: TE axis ends at 1.4191e+06 ns (was 2.1963e+06 ns), TE-Z/three_state_enable/fall crossing probe at 1.4208e+06 ns 1.77e+04 ps against -2.15e-08 ps

## Worst figures

| rung | stand-in on signoff's items | off-grid direct runs | disable off-grid | options and step |
|---|---|---|---|---|
| tt_025C_1v80 | nothing compared | 74 % of the bound over 192 (sky130_fd_sc_hd__einvp_8 A-Z/combinational/rise rise_transition at 1.075 ns, 277.5 fF: 821 against 791.8 ps) | 44 % of the bound over 52 (sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/rise at 0.0878 ns, 170.5 fF: 59.82 against 61.17 ps) | 6 % of the bound over 120 (sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/fall delay (tightened options): 119 against 119.4 ps) |
| tt_025C_1v28 | 42 % of the bound over 140 (sky130_fd_sc_hd__einvp_2/tt_025C_1v28/delay/A-Z/fall/between: 208.9 against 213.4 ps) | 78 % of the bound over 192 (sky130_fd_sc_hd__einvp_8 A-Z/combinational/fall fall_transition at 0.0878 ns, 18.92 fF: 37.51 against 35.95 ps) | 51 % of the bound over 50 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall at 0.0878 ns, 55.2 fF: 10.43 against 11.44 ps) | 8 % of the bound over 120 (sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew (tenth step): 36.61 against 36.45 ps) |
| tt_025C_1v10 | 94 % of the bound over 124 (sky130_fd_sc_hd__einvp_8/tt_025C_1v10/slew/A-Z/fall/between: 64.02 against 61.15 ps) | 55 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall fall_transition at 5.714 ns, 18.93 fF: 187.2 against 182.1 ps) | 49 % of the bound over 50 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise at 13.17 ns, 55.2 fF: 2954 against 3028 ps) | 17 % of the bound over 120 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise delay (tenth step): 49.06 against 48.66 ps) |
| tt_025C_0v95 | 79 % of the bound over 138 (sky130_fd_sc_hd__einvp_8/tt_025C_0v95/slew/TE-Z~pos/fall/between: 635.4 against 661.4 ps) | 65 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 A-Z/combinational/rise rise_transition at 30.36 ns, 18.93 fF: 1394 against 1350 ps) | 41 % of the bound over 50 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise at 30.36 ns, 55.2 fF: 8874 against 9060 ps) | 25 % of the bound over 120 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise delay (tenth step): 79.59 against 78.62 ps) |
| tt_025C_0v80 | 51 % of the bound over 109 (sky130_fd_sc_hd__einvp_8/tt_025C_0v80/delay/TE-Z~pos/rise: 9022 against 8798 ps) | 44 % of the bound over 192 (sky130_fd_sc_hd__einvn_4 A-Z/combinational/rise cell_rise at 161.3 ns, 12.18 fF: 9.627e+04 against 9.843e+04 ps) | 38 % of the bound over 20 (sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise at 0.07047 ns, 277.5 fF: 40.46 against 41.25 ps) | 15 % of the bound over 104 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew (tenth step): 955.2 against 948 ps) |
| tt_025C_0v70 | 89 % of the bound over 121 (sky130_fd_sc_hd__ebufn_8/tt_025C_0v70/slew/TE_B-Z/rise/between: 1.227e+05 against 1.285e+05 ps) | 76 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 A-Z/combinational/rise rise_transition at 857.1 ns, 18.93 fF: 4.162e+04 against 4.01e+04 ps) | 29 % of the bound over 8 (sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/fall at 857.1 ns, 18.92 fF: 5.068e+05 against 5.143e+05 ps) | 19 % of the bound over 100 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew (tenth step): 4414 against 4372 ps) |
| tt_025C_0v60 | 95 % of the bound over 154 (sky130_fd_sc_hd__einvn_4/tt_025C_0v60/slew/A-Z/rise/between: 2.181e+05 against 2.083e+05 ps) | 69 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 A-Z/combinational/rise rise_transition at 4554 ns, 18.93 fF: 2.253e+05 against 2.178e+05 ps) | nothing compared | 14 % of the bound over 96 (sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew (tenth step): 2.941e+04 against 2.92e+04 ps) |
| tt_025C_0v50 | 79 % of the bound over 140 (sky130_fd_sc_hd__einvp_8/tt_025C_0v50/slew/TE-Z/fall/between: 1.748e+06 against 1.819e+06 ps) | 66 % of the bound over 192 (sky130_fd_sc_hd__ebufn_2 A-Z/combinational/rise rise_transition at 5.577e+04 ns, 8.29 fF: 2.998e+06 against 2.903e+06 ps) | nothing compared | 12 % of the bound over 96 (sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew (tenth step): 2.244e+05 against 2.231e+05 ps) |
| tt_025C_0v45 | 79 % of the bound over 151 (sky130_fd_sc_hd__einvn_4/tt_025C_0v45/slew/A-Z/fall: 1.737e+07 against 1.809e+07 ps) | 64 % of the bound over 192 (sky130_fd_sc_hd__ebufn_2 A-Z/combinational/rise rise_transition at 1.286e+05 ns, 8.29 fF: 8.906e+06 against 8.631e+06 ps) | nothing compared | 12 % of the bound over 96 (sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew (tenth step): 7.125e+05 against 7.083e+05 ps) |
| tt_025C_0v40 | 94 % of the bound over 142 (sky130_fd_sc_hd__ebufn_8/tt_025C_0v40/slew/TE_B-Z/fall/between: 8.642e+06 against 9.068e+06 ps) | 64 % of the bound over 192 (sky130_fd_sc_hd__einvp_8 A-Z/combinational/fall cell_fall at 3.548e+05 ns, 18.92 fF: 5.517e+07 against 5.701e+07 ps) | nothing compared | 12 % of the bound over 96 (sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew (tenth step): 2.412e+06 against 2.397e+06 ps) |
| tt_025C_0v35 | 99 % of the bound over 116 (sky130_fd_sc_hd__einvn_4/tt_025C_0v35/slew/TE_B-Z/fall/between: 2.995e+07 against 3.151e+07 ps) | 52 % of the bound over 176 (sky130_fd_sc_hd__einvp_2 A-Z/combinational/rise cell_rise at 6.831e+05 ns, 8.171 fF: 4.459e+08 against 4.578e+08 ps) | nothing compared | 16 % of the bound over 88 (sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew (tenth step): 8.417e+06 against 8.351e+06 ps) |

## Disable subtraction

einvp_2's disable edges at the design review's 0.1 us (where the axis holds it) and at the largest slew of the axis, at the smallest load, measured with the coupled current of the rail-held copy subtracted (the table's measure) and without it (`ensub check disable`, build/checks/disable-subtraction.json).

| rung | edge | slew (ns) | table (ps) | with the subtraction (ps) | without (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | TE-Z/three_state_disable/rise | 1.5 | 99.856 | 99.856 | 103.57 |
| tt_025C_1v80 | TE-Z/three_state_disable/fall | 1.5 | 452.26 | 452.26 | 490.72 |
| tt_025C_1v28 | TE-Z/three_state_disable/rise | 7.9699 | -1409.9 | -1409.9 | -1401.2 |
| tt_025C_1v28 | TE-Z/three_state_disable/fall | 7.9699 | 2899.4 | 2899.4 | 2953.6 |
| tt_025C_1v10 | TE-Z/three_state_disable/rise | 18.371 | -5426.7 | -5426.7 | -5413.1 |
| tt_025C_1v10 | TE-Z/three_state_disable/fall | 18.371 | 7740.7 | 7740.7 | 7839.1 |
| tt_025C_0v95 | TE-Z/three_state_disable/rise | 42.347 | -17078 | -17078 | -17053 |
| tt_025C_0v95 | TE-Z/three_state_disable/fall | 42.347 | 20489 | 20489 | 20769 |
| tt_025C_0v80 | TE-Z/three_state_disable/rise | 100 | -48848 | -48845 | -48757 |
| tt_025C_0v80 | TE-Z/three_state_disable/rise | 225 | -1.0998e+05 | -1.0998e+05 | -1.0989e+05 |
| tt_025C_0v80 | TE-Z/three_state_disable/fall | 100 | 59226 | 59362 | 61176 |
| tt_025C_0v80 | TE-Z/three_state_disable/fall | 225 | 1.0933e+05 | 1.0933e+05 | 1.1082e+05 |
| tt_025C_0v70 | TE-Z/three_state_disable/rise | 100 | left out | -50765 | -50399 |
| tt_025C_0v70 | TE-Z/three_state_disable/rise | 1195.5 | left out | -6.104e+05 | -6.1004e+05 |
| tt_025C_0v70 | TE-Z/three_state_disable/fall | 100 | left out | 80981 | 1.05e+05 |
| tt_025C_0v70 | TE-Z/three_state_disable/fall | 1195.5 | left out | 5.2736e+05 | 5.3262e+05 |
| tt_025C_0v60 | TE-Z/three_state_disable/rise | 100 | left out | -47913 | -44851 |
| tt_025C_0v60 | TE-Z/three_state_disable/rise | 6352 | left out | -3.1928e+06 | -3.1902e+06 |
| tt_025C_0v60 | TE-Z/three_state_disable/fall | 100 | left out | 1.3655e+05 | 2.4486e+05 |
| tt_025C_0v60 | TE-Z/three_state_disable/fall | 6352 | left out | 2.6879e+06 | 2.7121e+06 |
| tt_025C_0v50 | TE-Z/three_state_disable/rise | 100 | left out | -20267 | 95040 |
| tt_025C_0v50 | TE-Z/three_state_disable/rise | 77796 | left out | -3.5791e+07 | -3.5764e+07 |
| tt_025C_0v50 | TE-Z/three_state_disable/fall | 100 | left out | 5.2528e+05 | 1.2076e+06 |
| tt_025C_0v50 | TE-Z/three_state_disable/fall | 77796 | left out | 2.5772e+07 | 2.5946e+07 |
| tt_025C_0v45 | TE-Z/three_state_disable/rise | 100 | left out | 51600 | 1.9337e+05 |
| tt_025C_0v45 | TE-Z/three_state_disable/rise | 1.7932e+05 | left out | -7.5967e+07 | -7.586e+07 |
| tt_025C_0v45 | TE-Z/three_state_disable/fall | 100 | left out | 1.5076e+06 | 3.5076e+06 |
| tt_025C_0v45 | TE-Z/three_state_disable/fall | 1.7932e+05 | left out | 6.1168e+07 | 6.1783e+07 |
| tt_025C_0v40 | TE-Z/three_state_disable/rise | 100 | left out | 2.1864e+05 | 5.9088e+05 |
| tt_025C_0v40 | TE-Z/three_state_disable/rise | 9.528e+05 | left out | -3.5772e+08 | -3.5732e+08 |
| tt_025C_0v40 | TE-Z/three_state_disable/fall | 100 | left out | 5.1534e+06 | 1.1641e+07 |
| tt_025C_0v40 | TE-Z/three_state_disable/fall | 9.528e+05 | left out | 2.398e+08 | 2.42e+08 |
| tt_025C_0v35 | TE-Z/three_state_disable/rise | 100 | left out | 8.3956e+05 | 2.0238e+06 |
| tt_025C_0v35 | TE-Z/three_state_disable/rise | 9.528e+05 | left out | -2.9621e+08 | -2.9459e+08 |
| tt_025C_0v35 | TE-Z/three_state_disable/fall | 100 | left out | 1.9525e+07 | 4.1818e+07 |
| tt_025C_0v35 | TE-Z/three_state_disable/fall | 1.5745e+06 | left out | 4.882e+08 | 4.973e+08 |

## Paths, bus paths and enable history

Whole paths are held to 10 %. A bus case or enable history point that misses stands in signoff/pending by name.

| rung | whole paths within 10 % | worst whole path | bus cases that miss | enable history points beyond 5 % or 2 ps |
|---|---|---|---|---|
| tt_025C_1v80 | 16 of 16 | -8.4 % (light smallest:d1-rise:m-fall) | 22 of 48 | 15 of 50 |
| tt_025C_1v28 | 15 of 16 | -10.1 % (light smallest:d1-rise:m-fall) | 21 of 48 | 15 of 48 |
| tt_025C_1v10 | 15 of 16 | -10.7 % (light smallest:d1-rise:m-fall) | 18 of 48 | 15 of 48 |
| tt_025C_0v95 | 14 of 16 | -11.3 % (light smallest:d1-rise:m-fall) | 15 of 48 | 13 of 48 |
| tt_025C_0v80 | 14 of 16 | -11.8 % (light smallest:d1-rise:m-fall) | 15 of 48 | 13 of 48 |
| tt_025C_0v70 | 14 of 16 | -11.2 % (light smallest:d1-rise:m-fall) | 14 of 48 | 16 of 48 |
| tt_025C_0v60 | 15 of 16 | -10.3 % (light smallest:d1-rise:m-fall) | 14 of 48 | 15 of 48 |
| tt_025C_0v50 | 16 of 16 | -9.6 % (light smallest:d1-rise:m-fall) | 14 of 48 | 13 of 48 |
| tt_025C_0v45 | 16 of 16 | -9.7 % (light smallest:d1-rise:m-fall) | 14 of 48 | 12 of 48 |
| tt_025C_0v40 | 15 of 16 | -10.3 % (light smallest:d1-rise:m-fall) | 14 of 48 | 12 of 48 |
| tt_025C_0v35 | 15 of 16 | -10.6 % (light smallest:d1-rise:m-fall) | 14 of 48 | 9 of 40 |
