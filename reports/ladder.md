# Supply ladder

Written by `ensub report ladder`. Run: make run at 5129408 on the rc_wires netlists, 2026-12-22, eight workers.

Every rung is tt at 25 C. The slew axis of each input pin is the kit's seven points plus points at the kit's ratio until the largest A to Z output slew at the largest load is covered, and refinement adds up to twelve points per axis in up to five rounds. Every interval where a delay changes sign is probed at its interpolated zero, with a 2 ps bound. A data or enable arc that misses there ends its pin's axis below the interval, and a disable arc that misses is left out. Figures are shares of each check's bound (5 % or 2 ps). The stand-in reads signoff's ladder report, so it has no items at tt_025C_1v80, and a rung whose disable arcs are all left out has no disable comparison.

## Rungs

| rung | VDD (V) | time scale | weaker device | intrinsic estimate (ns) | arcs left out | cuts | crossings (missed) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1.8 | 1 | kit corner | 0.05 | 0 | 0 | 0 (0) |
| tt_025C_1v28 | 1.28 | 2.554 | pfet_01v8_hvt | 0.1277 | 0 | 0 | 6 (0) |
| tt_025C_1v10 | 1.1 | 5.526 | pfet_01v8_hvt | 0.2763 | 0 | 0 | 6 (0) |
| tt_025C_0v95 | 0.95 | 17.48 | pfet_01v8_hvt | 0.8741 | 0 | 0 | 6 (0) |
| tt_025C_0v80 | 0.8 | 116.7 | pfet_01v8_hvt | 5.837 | 3 | 0 | 6 (2) |
| tt_025C_0v70 | 0.7 | 527.2 | pfet_01v8_hvt | 26.36 | 3 | 0 | 6 (2) |
| tt_025C_0v60 | 0.6 | 2732 | pfet_01v8_hvt | 136.6 | 2 | 0 | 6 (2) |
| tt_025C_0v50 | 0.5 | 2.037e+04 | pfet_01v8_hvt | 1018 | 6 | 0 | 6 (6) |
| tt_025C_0v45 | 0.45 | 6.726e+04 | pfet_01v8_hvt | 3363 | 6 | 0 | 6 (6) |
| tt_025C_0v40 | 0.4 | 2.453e+05 | pfet_01v8_hvt | 1.227e+04 | 7 | 1 | 11 (7) |
| tt_025C_0v35 | 0.35 | 9.484e+05 | pfet_01v8_hvt | 4.742e+04 | 11 | 5 | 61 (30) |

## Axes and limits

| rung | cell | input slew axes | max_transition (ns) | max_capacitance of Z | table sizes (slews x loads) |
|---|---|---|---|---|---|
| tt_025C_1v80 | ebufn_2 | A 0.01 to 1.5 ns, 8 points; TE_B 0.01 to 1.5 ns, 10 points | A 1.5, TE_B 1.5 | kit value | 7x7, 8x9, 8x11, 10x7 |
| tt_025C_1v80 | ebufn_8 | A 0.01 to 1.5 ns, 8 points; TE_B 0.01 to 1.5 ns, 9 points | A 1.5, TE_B 1.5 | kit value | 7x7, 8x10, 8x12, 9x7 |
| tt_025C_1v80 | einvn_1 | A 0.01 to 1.5 ns, 11 points; TE_B 0.01 to 1.5 ns, 10 points | A 1.5, TE_B 1.5 | kit value | 7x7, 8x11, 10x7, 11x11, 11x13 |
| tt_025C_1v80 | einvn_4 | A 0.01 to 1.5 ns, 15 points; TE_B 0.01 to 1.5 ns, 10 points | A 1.5, TE_B 1.5 | kit value | 7x7, 8x12, 10x7, 12x14, 14x19 |
| tt_025C_1v80 | einvp_2 | A 0.01 to 1.5 ns, 12 points; TE 0.01 to 1.5 ns, 12 points | A 1.5, TE 1.5 | kit value | 7x7, 8x7, 8x9, 11x13, 12x17, 12x19 |
| tt_025C_1v80 | einvp_8 | A 0.01 to 1.5 ns, 15 points; TE 0.01 to 1.5 ns, 12 points | A 1.5, TE 1.5 | kit value | 7x7, 8x11, 12x14, 12x21, 14x19 |
| tt_025C_1v28 | ebufn_2 | A 0.01 to 7.9699 ns, 10 points; TE_B 0.01 to 7.9699 ns, 13 points | A 7.9699, TE_B 7.9699 | 90.45 fF | 9x7, 10x7, 10x10, 12x9 |
| tt_025C_1v28 | ebufn_8 | A 0.01 to 3.4576 ns, 9 points; TE_B 0.01 to 3.4576 ns, 12 points | A 3.4576, TE_B 3.4576 | 380.9 fF | 8x7, 9x8, 9x10, 10x7 |
| tt_025C_1v28 | einvn_1 | A 0.01 to 7.9699 ns, 15 points; TE_B 0.01 to 7.9699 ns, 12 points | A 7.9699, TE_B 7.9699 | 34.23 fF | 9x7, 10x7, 10x8, 13x13, 15x13 |
| tt_025C_1v28 | einvn_4 | A 0.01 to 7.9699 ns, 15 points; TE_B 0.01 to 7.9699 ns, 13 points | A 7.9699, TE_B 7.9699 | 170.5 fF | 9x7, 10x7, 12x10, 14x13, 15x13 |
| tt_025C_1v28 | einvp_2 | A 0.01 to 7.9699 ns, 15 points; TE 0.01 to 7.9699 ns, 12 points | A 7.9699, TE 7.9699 | 96.83 fF | 9x7, 12x13, 14x13, 15x13 |
| tt_025C_1v28 | einvp_8 | A 0.01 to 3.4576 ns, 13 points; TE 0.01 to 3.4576 ns, 10 points | A 3.4576, TE 3.4576 | 403.8 fF | 8x7, 10x13, 12x13, 13x13 |
| tt_025C_1v10 | ebufn_2 | A 0.01 to 18.371 ns, 12 points; TE_B 0.01 to 18.371 ns, 14 points | A 18.371, TE_B 18.371 | 52.7 fF | 10x7, 11x7, 11x8, 11x10, 14x11 |
| tt_025C_1v10 | ebufn_8 | A 0.01 to 7.9699 ns, 10 points; TE_B 0.01 to 7.9699 ns, 13 points | A 7.9699, TE_B 7.9699 | 380.9 fF | 9x7, 10x7, 10x8, 12x11 |
| tt_025C_1v10 | einvn_1 | A 0.01 to 18.371 ns, 16 points; TE_B 0.01 to 18.371 ns, 13 points | A 18.371, TE_B 18.371 | 55.2 fF | 10x7, 13x11, 14x13, 16x13 |
| tt_025C_1v10 | einvn_4 | A 0.01 to 18.371 ns, 17 points; TE_B 0.01 to 18.371 ns, 14 points | A 18.371, TE_B 18.371 | 170.5 fF | 10x7, 11x10, 14x12, 15x13, 17x13 |
| tt_025C_1v10 | einvp_2 | A 0.01 to 18.371 ns, 16 points; TE 0.01 to 18.371 ns, 15 points | A 18.371, TE 18.371 | 96.83 fF | 10x7, 14x13, 15x13, 16x13 |
| tt_025C_1v10 | einvp_8 | A 0.01 to 7.9699 ns, 16 points; TE 0.01 to 7.9699 ns, 12 points | A 7.9699, TE 7.9699 | 403.8 fF | 9x7, 12x10, 14x13, 15x13 |
| tt_025C_0v95 | ebufn_2 | A 0.01 to 42.347 ns, 14 points; TE_B 0.01 to 42.347 ns, 16 points | A 42.347, TE_B 42.347 | 125.4 fF | 11x7, 12x9, 13x7, 14x12, 14x19 |
| tt_025C_0v95 | ebufn_8 | A 0.01 to 42.347 ns, 14 points; TE_B 0.01 to 42.347 ns, 19 points | A 42.347, TE_B 42.347 | 380.9 fF | 11x7, 12x9, 13x13, 14x7, 14x18, 15x14 |
| tt_025C_0v95 | einvn_1 | A 0.01 to 42.347 ns, 17 points; TE_B 0.01 to 42.347 ns, 16 points | A 42.347, TE_B 42.347 | 74.17 fF | 11x7, 12x9, 13x7, 14x12, 17x13 |
| tt_025C_0v95 | einvn_4 | A 0.01 to 42.347 ns, 19 points; TE_B 0.01 to 42.347 ns, 17 points | A 42.347, TE_B 42.347 | 244.5 fF | 11x7, 13x7, 13x19, 14x12, 17x13, 17x15 |
| tt_025C_0v95 | einvp_2 | A 0.01 to 42.347 ns, 17 points; TE 0.01 to 42.347 ns, 17 points | A 42.347, TE 42.347 | 135.5 fF | 11x7, 15x12, 17x12, 17x13 |
| tt_025C_0v95 | einvp_8 | A 0.01 to 42.347 ns, 19 points; TE 0.01 to 42.347 ns, 17 points | A 42.347, TE 42.347 | 403.8 fF | 11x7, 16x14, 17x12, 18x14 |
| tt_025C_0v80 | ebufn_2 | A 0.01 to 225 ns, 17 points; TE_B 0.01 to 225 ns, 18 points | A 225, TE_B 225 | 125.4 fF | 13x7, 14x8, 16x18, 17x15, 18x15 |
| tt_025C_0v80 | ebufn_8 | A 0.01 to 225 ns, 17 points; TE_B 0.01 to 225 ns, 24 points | A 225, TE_B 225 | 380.9 fF | 13x7, 14x10, 16x19, 17x13, 17x19, 19x7 |
| tt_025C_0v80 | einvn_1 | A 0.01 to 518.64 ns, 22 points; TE_B 0.01 to 518.64 ns, 19 points | A 518.64, TE_B 518.64 | 55.2 fF | 14x7, 15x7, 17x9, 17x12, 19x14, 20x13 |
| tt_025C_0v80 | einvn_4 | A 0.01 to 225 ns, 24 points; TE_B 0.01 to 225 ns, 19 points | A 225, TE_B 225 | 244.5 fF | 13x7, 14x7, 16x18, 17x13, 18x13, 23x16 |
| tt_025C_0v80 | einvp_2 | A 0.01 to 225 ns, 19 points; TE 0.01 to 225 ns, 21 points | A 225, TE 225 | 135.5 fF | 13x7, 15x7, 17x12, 19x13 |
| tt_025C_0v80 | einvp_8 | A 0.01 to 225 ns, 25 points; TE 0.01 to 225 ns, 23 points | A 225, TE 225 | 403.8 fF | 13x7, 14x7, 15x7, 19x15, 21x15, 23x16 |
| tt_025C_0v70 | ebufn_2 | A 0.01 to 1195.5 ns, 18 points; TE_B 0.01 to 1195.5 ns, 22 points | A 1195.5, TE_B 1195.5 | 125.4 fF | 15x7, 16x8, 16x9, 18x12, 18x19, 19x7 |
| tt_025C_0v70 | ebufn_8 | A 0.01 to 1195.5 ns, 29 points; TE_B 0.01 to 1195.5 ns, 21 points | TE_B 1195.5 | 380.9 fF | 15x7, 17x7, 17x9, 18x13, 19x14, 27x19 |
| tt_025C_0v70 | einvn_1 | A 0.01 to 1195.5 ns, 21 points; TE_B 0.01 to 1195.5 ns, 19 points | A 1195.5, TE_B 1195.5 | 74.17 fF | 15x7, 16x7, 17x11, 18x12, 21x13 |
| tt_025C_0v70 | einvn_4 | A 0.01 to 1195.5 ns, 27 points; TE_B 0.01 to 1195.5 ns, 23 points | A 1195.5, TE_B 1195.5 | 244.5 fF | 15x7, 18x7, 18x19, 19x13, 21x15, 25x16 |
| tt_025C_0v70 | einvp_2 | A 0.01 to 1195.5 ns, 23 points; TE 0.01 to 1195.5 ns, 24 points | A 1195.5, TE 1195.5 | 135.5 fF | 15x7, 17x7, 19x12, 22x14, 23x14 |
| tt_025C_0v70 | einvp_8 | A 0.01 to 1195.5 ns, 26 points; TE 0.01 to 1195.5 ns, 25 points | A 1195.5, TE 1195.5 | 403.8 fF | 15x7, 16x7, 16x9, 20x14, 24x15, 25x17 |
| tt_025C_0v60 | ebufn_2 | A 0.01 to 6352 ns, 21 points; TE_B 0.01 to 6352 ns, 22 points | A 6352, TE_B 6352 | 125.4 fF | 17x7, 18x9, 19x7, 19x9, 20x12, 21x19 |
| tt_025C_0v60 | ebufn_8 | A 0.01 to 6352 ns, 21 points; TE_B 0.01 to 6352 ns, 23 points | A 6352, TE_B 6352 | 380.9 fF | 17x7, 19x7, 19x10, 19x11, 21x14, 21x19 |
| tt_025C_0v60 | einvn_1 | A 0.01 to 6352 ns, 24 points; TE_B 0.01 to 6352 ns, 22 points | A 6352, TE_B 6352 | 74.17 fF | 18x7, 19x7, 19x10, 20x12, 24x14 |
| tt_025C_0v60 | einvn_4 | A 0.01 to 6352 ns, 27 points; TE_B 0.01 to 6352 ns, 24 points | A 6352, TE_B 6352 | 244.5 fF | 18x7, 19x7, 20x17, 21x13, 23x15, 25x15 |
| tt_025C_0v60 | einvp_2 | A 0.01 to 6352 ns, 25 points; TE 0.01 to 6352 ns, 30 points | A 6352, TE 6352 | 135.5 fF | 17x7, 18x7, 21x7, 21x12, 25x15, 26x17 |
| tt_025C_0v60 | einvp_8 | A 0.01 to 6352 ns, 27 points; TE 0.01 to 6352 ns, 30 points | A 6352, TE 6352 | 403.8 fF | 17x7, 18x8, 19x7, 22x14, 26x15, 28x17 |
| tt_025C_0v50 | ebufn_2 | A 0.01 to 77796 ns, 24 points; TE_B 0.01 to 77796 ns, 26 points | A 77796, TE_B 77796 | 90.45 fF | 21x7, 22x7, 22x10, 23x12, 24x19, 25x14 |
| tt_025C_0v50 | ebufn_8 | A 0.01 to 33750 ns, 22 points; TE_B 0.01 to 33750 ns, 25 points | A 33750, TE_B 33750 | 380.9 fF | 20x7, 20x10, 21x7, 21x19, 22x19, 23x13 |
| tt_025C_0v50 | einvn_1 | A 0.01 to 77796 ns, 26 points; TE_B 0.01 to 77796 ns, 27 points | A 77796, TE_B 77796 | 55.2 fF | 22x7, 23x7, 23x9, 23x12, 24x13, 26x13 |
| tt_025C_0v50 | einvn_4 | A 0.01 to 33750 ns, 30 points; TE_B 0.01 to 33750 ns, 26 points | A 33750, TE_B 33750 | 244.5 fF | 21x7, 22x7, 22x12, 22x16, 23x12, 30x17 |
| tt_025C_0v50 | einvp_2 | A 0.01 to 77796 ns, 30 points; TE 0.01 to 77796 ns, 34 points | A 77796, TE 77796 | 96.83 fF | 20x7, 24x7, 26x15, 28x13, 30x17 |
| tt_025C_0v50 | einvp_8 | A 0.01 to 33750 ns, 30 points; TE 0.01 to 33750 ns, 33 points | A 33750, TE 33750 | 403.8 fF | 19x7, 20x8, 22x7, 25x15, 29x18, 30x18 |
| tt_025C_0v45 | ebufn_2 | A 0.01 to 1.7932e+05 ns, 25 points; TE_B 0.01 to 1.7932e+05 ns, 30 points | A 1.7932e+05, TE_B 1.7932e+05 | 125.4 fF | 23x7, 23x8, 24x12, 25x13, 26x7 |
| tt_025C_0v45 | ebufn_8 | A 0.01 to 1.7932e+05 ns, 26 points; TE_B 0.01 to 1.7932e+05 ns, 31 points | A 1.7932e+05, TE_B 1.7932e+05 | 380.9 fF | 23x7, 23x11, 24x7, 24x19, 26x19, 27x15 |
| tt_025C_0v45 | einvn_1 | A 0.01 to 1.7932e+05 ns, 28 points; TE_B 0.01 to 1.7932e+05 ns, 26 points | A 1.7932e+05, TE_B 1.7932e+05 | 74.17 fF | 23x7, 23x10, 24x12, 28x14 |
| tt_025C_0v45 | einvn_4 | A 0.01 to 1.7932e+05 ns, 29 points; TE_B 0.01 to 1.7932e+05 ns, 32 points | A 1.7932e+05, TE_B 1.7932e+05 | 244.5 fF | 24x7, 25x19, 27x15, 28x14, 28x17 |
| tt_025C_0v45 | einvp_2 | A 0.01 to 1.7932e+05 ns, 31 points; TE 0.01 to 1.7932e+05 ns, 32 points | A 1.7932e+05, TE 1.7932e+05 | 135.5 fF | 21x7, 22x7, 23x7, 26x14, 30x16, 30x18 |
| tt_025C_0v45 | einvp_8 | A 0.01 to 1.7932e+05 ns, 35 points; TE 0.01 to 1.7932e+05 ns, 33 points | A 1.7932e+05, TE 1.7932e+05 | 403.8 fF | 21x7, 22x7, 28x15, 32x18, 33x17 |
| tt_025C_0v40 | ebufn_2 | A 0.01 to 4.1335e+05 ns, 27 points; TE_B 0.01 to 4.1335e+05 ns, 31 points | A 4.1335e+05, TE_B 4.1335e+05 | 125.4 fF | 23x8, 24x7, 25x12, 26x13, 27x7, 27x14 |
| tt_025C_0v40 | ebufn_8 | A 0.01 to 4.1335e+05 ns, 27 points; TE_B 0.01 to 4.1335e+05 ns, 31 points | A 4.1335e+05, TE_B 4.1335e+05 | 380.9 fF | 24x7, 24x11, 25x19, 26x7, 26x14, 27x19 |
| tt_025C_0v40 | einvn_1 | A 0.01 to 9.528e+05 ns, 30 points; TE_B 0.01 to 9.528e+05 ns, 31 points | A 9.528e+05, TE_B 9.528e+05 | 55.2 fF | 26x7, 27x12, 28x14, 30x17 |
| tt_025C_0v40 | einvn_4 | A 0.01 to 4.1335e+05 ns, 32 points; TE_B 0.01 to 4.1335e+05 ns, 31 points | A 4.1335e+05, TE_B 4.1335e+05 | 244.5 fF | 25x7, 26x13, 27x13, 32x18 |
| tt_025C_0v40 | einvp_2 | A 0.01 to 8.1794e+05 ns, 33 points; TE 0.01 to 9.528e+05 ns, 38 points | A 8.1794e+05, TE 9.528e+05 | 96.83 fF | 24x7, 25x10, 27x7, 27x13, 33x19, 34x19 |
| tt_025C_0v40 | einvp_8 | A 0.01 to 4.1335e+05 ns, 31 points; TE 0.01 to 4.1335e+05 ns, 36 points | A 4.1335e+05 | 403.8 fF | 22x7, 23x10, 24x7, 28x15, 31x18, 34x19 |
| tt_025C_0v35 | ebufn_2 | A 0.01 to 2.1963e+06 ns, 28 points; TE_B 0.01 to 2.1963e+06 ns, 32 points | A 2.1963e+06, TE_B 2.1963e+06 | 90.45 fF | 25x10, 27x7, 28x15, 28x19, 29x15 |
| tt_025C_0v35 | ebufn_8 | A 0.01 to 2.1963e+06 ns, 28 points; TE_B 0.01 to 2.1963e+06 ns, 36 points | A 2.1963e+06 | 380.9 fF | 26x12, 27x7, 28x19, 29x7, 29x19, 30x16 |
| tt_025C_0v35 | einvn_1 | A 0.01 to 2.1963e+06 ns, 34 points; TE_B 0.01 to 2.1963e+06 ns, 32 points | A 2.1963e+06, TE_B 2.1963e+06 | 34.23 fF | 27x12, 28x7, 28x12, 34x19 |
| tt_025C_0v35 | einvn_4 | A 0.01 to 9.528e+05 ns, 34 points; TE_B 0.01 to 2.1963e+06 ns, 34 points | TE_B 2.1963e+06 | 170.5 fF | 26x7, 26x14, 28x18, 30x7, 31x17, 34x19 |
| tt_025C_0v35 | einvp_2 | A 0.01 to 1.2637e+06 ns, 32 points; TE 0.01 to 1.5745e+06 ns, 39 points | A 1.2637e+06 | 96.83 fF | 23x7, 24x10, 28x7, 28x15, 32x19, 34x19 |
| tt_025C_0v35 | einvp_8 | A 0.01 to 9.528e+05 ns, 36 points; TE 0.01 to 1.2637e+06 ns, 37 points |  | 403.8 fF | 23x7, 24x12, 26x7, 28x15, 34x19 |

## Crossings

| rung | cell | arc | slew (ns) | load (fF) | probe delay (ps) | verdict |
|---|---|---|---|---|---|---|
| tt_025C_1v28 | ebufn_2 | TE_B-Z/three_state_disable/fall | 0.15086 | 3.254 | -0.535 | pass |
| tt_025C_1v28 | ebufn_8 | TE_B-Z/three_state_disable/fall | 0.1636 | 10.25 | -0.791 | pass |
| tt_025C_1v28 | einvn_1 | TE_B-Z/three_state_disable/fall | 0.12676 | 2.493 | -0.132 | pass |
| tt_025C_1v28 | einvn_4 | TE_B-Z/three_state_disable/fall | 0.13517 | 5.18 | -0.413 | pass |
| tt_025C_1v28 | einvp_2 | TE-Z/three_state_disable/rise | 0.04603 | 2.937 | -0.225 | pass |
| tt_025C_1v28 | einvp_8 | TE-Z/three_state_disable/rise | 0.082395 | 9.984 | -0.21 | pass |
| tt_025C_1v10 | ebufn_2 | TE_B-Z/three_state_disable/fall | 0.21633 | 3.254 | 0.0781 | pass |
| tt_025C_1v10 | ebufn_8 | TE_B-Z/three_state_disable/fall | 0.21962 | 10.25 | 0.163 | pass |
| tt_025C_1v10 | einvn_1 | TE_B-Z/three_state_disable/fall | 0.18358 | 2.493 | -0.0667 | pass |
| tt_025C_1v10 | einvn_4 | TE_B-Z/three_state_disable/fall | 0.1887 | 5.18 | -0.173 | pass |
| tt_025C_1v10 | einvp_2 | TE-Z/three_state_disable/rise | 0.044336 | 2.937 | -0.209 | pass |
| tt_025C_1v10 | einvp_8 | TE-Z/three_state_disable/rise | 0.058109 | 9.984 | -0.138 | pass |
| tt_025C_0v95 | ebufn_2 | TE_B-Z/three_state_disable/fall | 0.53996 | 3.254 | -0.0444 | pass |
| tt_025C_0v95 | ebufn_8 | TE_B-Z/three_state_disable/fall | 0.47771 | 10.25 | 0.771 | pass |
| tt_025C_0v95 | einvn_1 | TE_B-Z/three_state_disable/fall | 0.45943 | 2.493 | 0.808 | pass |
| tt_025C_0v95 | einvn_4 | TE_B-Z/three_state_disable/fall | 0.4545 | 5.18 | 0.625 | pass |
| tt_025C_0v95 | einvp_2 | TE-Z/three_state_disable/rise | 0.063563 | 2.937 | -0.335 | pass |
| tt_025C_0v95 | einvp_8 | TE-Z/three_state_disable/rise | 0.065163 | 9.984 | -0.406 | pass |
| tt_025C_0v80 | ebufn_2 | TE_B-Z/three_state_disable/fall | 3.4408 | 3.254 | -0.196 | pass |
| tt_025C_0v80 | ebufn_8 | TE_B-Z/three_state_disable/fall | 2.758 | 10.25 | -1.87 | pass |
| tt_025C_0v80 | einvn_1 | TE_B-Z/three_state_disable/fall | 2.9601 | 2.493 | -2.82 | miss |
| tt_025C_0v80 | einvn_4 | TE_B-Z/three_state_disable/fall | 2.8583 | 5.18 | -4.2 | miss |
| tt_025C_0v80 | einvp_2 | TE-Z/three_state_disable/rise | 0.18729 | 2.937 | 0.125 | pass |
| tt_025C_0v80 | einvp_8 | TE-Z/three_state_disable/rise | 0.18377 | 9.984 | -0.232 | pass |
| tt_025C_0v70 | ebufn_2 | TE_B-Z/three_state_disable/fall | 14.31 | 3.254 | -0.105 | pass |
| tt_025C_0v70 | ebufn_8 | TE_B-Z/three_state_disable/fall | 11.149 | 10.25 | -6.31 | miss |
| tt_025C_0v70 | einvn_1 | TE_B-Z/three_state_disable/fall | 12.184 | 2.493 | -13.2 | miss |
| tt_025C_0v70 | einvn_4 | TE_B-Z/three_state_disable/fall | 11.676 | 5.18 | -1.27 | pass |
| tt_025C_0v70 | einvp_2 | TE-Z/three_state_disable/rise | 0.80435 | 2.937 | -1.37 | pass |
| tt_025C_0v70 | einvp_8 | TE-Z/three_state_disable/rise | 0.78302 | 9.984 | -0.868 | pass |
| tt_025C_0v60 | ebufn_2 | TE_B-Z/three_state_disable/fall | 69.879 | 3.254 | -1.66 | pass |
| tt_025C_0v60 | ebufn_8 | TE_B-Z/three_state_disable/fall | 53.12 | 10.25 | -29.6 | miss |
| tt_025C_0v60 | einvn_1 | TE_B-Z/three_state_disable/fall | 58.579 | 2.493 | -24.8 | miss |
| tt_025C_0v60 | einvn_4 | TE_B-Z/three_state_disable/fall | 56.059 | 5.18 | -1.13 | pass |
| tt_025C_0v60 | einvp_2 | TE-Z/three_state_disable/rise | 5.6966 | 2.937 | 0.274 | pass |
| tt_025C_0v60 | einvp_8 | TE-Z/three_state_disable/rise | 5.0696 | 9.984 | -0.121 | pass |
| tt_025C_0v50 | ebufn_2 | TE_B-Z/three_state_disable/fall | 534.72 | 3.254 | -381 | miss |
| tt_025C_0v50 | ebufn_8 | TE_B-Z/three_state_disable/fall | 399.67 | 10.25 | -428 | miss |
| tt_025C_0v50 | einvn_1 | TE_B-Z/three_state_disable/fall | 444.26 | 2.493 | -6.07 | miss |
| tt_025C_0v50 | einvn_4 | TE_B-Z/three_state_disable/fall | 423.61 | 5.18 | -137 | miss |
| tt_025C_0v50 | einvp_2 | TE-Z/three_state_disable/rise | 59.528 | 2.937 | -51.9 | miss |
| tt_025C_0v50 | einvp_8 | TE-Z/three_state_disable/rise | 51.885 | 9.984 | -16.3 | miss |
| tt_025C_0v45 | ebufn_2 | TE_B-Z/three_state_disable/fall | 1815.1 | 3.254 | -227 | miss |
| tt_025C_0v45 | ebufn_8 | TE_B-Z/three_state_disable/fall | 1350.1 | 10.25 | -224 | miss |
| tt_025C_0v45 | einvn_1 | TE_B-Z/three_state_disable/fall | 1508.9 | 2.493 | -733 | miss |
| tt_025C_0v45 | einvn_4 | TE_B-Z/three_state_disable/fall | 1434.4 | 5.18 | -349 | miss |
| tt_025C_0v45 | einvp_2 | TE-Z/three_state_disable/rise | 211.84 | 2.937 | -125 | miss |
| tt_025C_0v45 | einvp_8 | TE-Z/three_state_disable/rise | 184.37 | 9.984 | -173 | miss |
| tt_025C_0v40 | ebufn_2 | TE_B-Z/three_state_disable/fall | 6908.7 | 3.254 | -339 | miss |
| tt_025C_0v40 | ebufn_8 | TE_B-Z/three_state_disable/fall | 5126.3 | 10.25 | -699 | miss |
| tt_025C_0v40 | einvn_1 | TE_B-Z/three_state_disable/fall | 5728 | 2.493 | -1.53e+03 | miss |
| tt_025C_0v40 | einvn_4 | TE_B-Z/three_state_disable/fall | 5445.8 | 5.18 | -45 | miss |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 8.347e+05 | 2.937 | 4.35e+04 | miss |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 8.8537e+05 | 3.124 | 8.54e+03 | above the cut |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 8.8711e+05 | 3.13 | 4.67e+03 | above the cut |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 9.3896e+05 | 3.323 | 2.67e+04 | above the cut |
| tt_025C_0v40 | einvp_2 | A-Z/combinational/fall | 9.528e+05 | 3.374 | 8.87e+03 | above the cut |
| tt_025C_0v40 | einvp_2 | TE-Z/three_state_disable/rise | 796.56 | 2.937 | -809 | miss |
| tt_025C_0v40 | einvp_8 | TE-Z/three_state_disable/rise | 690.89 | 9.984 | -74.1 | miss |
| tt_025C_0v35 | ebufn_2 | TE_B-Z/three_state_disable/fall | 28979 | 3.254 | -204 | miss |
| tt_025C_0v35 | ebufn_8 | TE_B-Z/three_state_disable/fall | 21477 | 10.25 | -1.16e+03 | miss |
| tt_025C_0v35 | einvn_1 | TE_B-Z/three_state_disable/fall | 23910 | 2.493 | -2.29e+03 | miss |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.15e+06 | 5.18 | 2.49e+06 | miss |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.1968e+06 | 5.406 | 2.73e+06 | miss |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.2449e+06 | 5.631 | 2.85e+06 | miss |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.2939e+06 | 5.857 | 2.85e+06 | miss |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.3444e+06 | 6.083 | 2.71e+06 | miss |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.4943e+06 | 6.717 | 1.3e+06 | miss |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.5745e+06 | 7.039 | 1.4e+05 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.6375e+06 | 7.351 | 6.87e+05 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.767e+06 | 7.985 | 1.64e+06 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 1.9023e+06 | 8.619 | 1.94e+06 | above the cut |
| tt_025C_0v35 | einvn_4 | A-Z/combinational/fall | 2.1963e+06 | 9.917 | 5.23e+05 | above the cut |
| tt_025C_0v35 | einvn_4 | TE_B-Z/three_state_disable/fall | 22836 | 5.18 | -7.68e+03 | miss |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.3277e+06 | 2.937 | 1.94e+05 | miss |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.4131e+06 | 3.13 | 8.08e+03 | miss |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.4191e+06 | 3.144 | 2.54e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.4955e+06 | 3.323 | 1.99e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.5745e+06 | 3.501 | -3.53e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.5808e+06 | 3.516 | 3.2e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.661e+06 | 3.709 | 4.66e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.8775e+06 | 4.2 | 1.1e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 1.8854e+06 | 4.218 | 3.02e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 2.0876e+06 | 4.691 | 4.49e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | A-Z/combinational/fall | 2.1963e+06 | 4.937 | 1.4e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.6698e+06 | 2.937 | 1.28e+06 | miss |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.7421e+06 | 3.13 | 1.24e+06 | miss |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.8166e+06 | 3.323 | 1.01e+06 | miss |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.8854e+06 | 3.493 | 6.48e+04 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.8937e+06 | 3.516 | 2.62e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 1.962e+06 | 3.709 | 1.13e+06 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 2.1488e+06 | 4.2 | 4.84e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_enable/fall | 2.1963e+06 | 4.323 | 5.57e+05 | above the cut |
| tt_025C_0v35 | einvp_2 | TE-Z/three_state_disable/rise | 3160 | 2.937 | -818 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.1197e+06 | 9.984 | 2.22e+06 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.1457e+06 | 10.24 | 2.44e+06 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.1721e+06 | 10.5 | 2.61e+06 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.1989e+06 | 10.75 | 2.74e+06 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.2259e+06 | 11.01 | 2.83e+06 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.3111e+06 | 11.79 | 2.81e+06 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.4003e+06 | 12.58 | 2.34e+06 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.494e+06 | 13.36 | 1.32e+06 | miss |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.5745e+06 | 14 | 3.17e+04 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.5889e+06 | 14.14 | 1.58e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 1.8336e+06 | 16.53 | 1.86e+06 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 2.1001e+06 | 18.92 | 1.03e+06 | above the cut |
| tt_025C_0v35 | einvp_8 | A-Z/combinational/fall | 2.1963e+06 | 19.74 | 2.85e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.4485e+06 | 9.984 | 1.62e+06 | miss |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.4737e+06 | 10.24 | 1.49e+06 | miss |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.4993e+06 | 10.5 | 1.24e+06 | miss |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.5253e+06 | 10.75 | 9.11e+05 | miss |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.5519e+06 | 11.01 | 4.32e+05 | miss |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.5745e+06 | 11.23 | 8.29e+04 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.6211e+06 | 11.79 | 1.44e+06 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.6867e+06 | 12.58 | 3.05e+06 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.7547e+06 | 13.36 | 4.24e+06 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 1.8251e+06 | 14.14 | 4.84e+06 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 2.0569e+06 | 16.53 | 3.41e+06 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_enable/fall | 2.1963e+06 | 17.87 | 6.41e+05 | above the cut |
| tt_025C_0v35 | einvp_8 | TE-Z/three_state_disable/rise | 2755.6 | 9.984 | -5.22 | miss |

## Named misses

- tt_025C_0v80 ebufn_8: TE_B-Z three_state_disable: delay probe at 1.1683 ns and 10.25 fF: table 924.41 ps, ngspice 879.61 ps (+5.1 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v80 einvn_1: TE_B-Z three_state_disable: crossing probe at 2.9601 ns and 2.493 fF gives -2.823 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v80 einvn_4: TE_B-Z three_state_disable: crossing probe at 2.8583 ns and 5.18 fF gives -4.196 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v70 ebufn_8: A-Z combinational: slew probe at 371.82 ns and 10.25 fF: table 15678 ps, ngspice 14181 ps (+10.6 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v70 ebufn_8: TE_B-Z three_state_disable: crossing probe at 11.149 ns and 10.25 fF gives -6.306 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v70 einvn_1: TE_B-Z three_state_disable: crossing probe at 12.184 ns and 2.493 fF gives -13.16 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v60 ebufn_8: TE_B-Z three_state_disable: crossing probe at 53.12 ns and 10.25 fF gives -29.63 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v60 einvn_1: TE_B-Z three_state_disable: crossing probe at 58.579 ns and 2.493 fF gives -24.77 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 ebufn_2: TE_B-Z three_state_disable: crossing probe at 534.72 ns and 3.254 fF gives -381.4 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 ebufn_8: TE_B-Z three_state_disable: crossing probe at 399.67 ns and 10.25 fF gives -428.4 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 einvn_1: TE_B-Z three_state_disable: crossing probe at 444.26 ns and 2.493 fF gives -6.067 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 einvn_4: TE_B-Z three_state_disable: crossing probe at 423.61 ns and 5.18 fF gives -137.5 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 einvp_2: TE-Z three_state_disable: crossing probe at 59.528 ns and 2.937 fF gives -51.9 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v50 einvp_8: TE-Z three_state_disable: crossing probe at 51.885 ns and 9.984 fF gives -16.31 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 ebufn_2: TE_B-Z three_state_disable: crossing probe at 1815.1 ns and 3.254 fF gives -226.9 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 ebufn_8: TE_B-Z three_state_disable: crossing probe at 1350.1 ns and 10.25 fF gives -223.9 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 einvn_1: TE_B-Z three_state_disable: crossing probe at 1508.9 ns and 2.493 fF gives -732.9 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 einvn_4: TE_B-Z three_state_disable: crossing probe at 1434.4 ns and 5.18 fF gives -349.4 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 einvp_2: TE-Z three_state_disable: crossing probe at 211.84 ns and 2.937 fF gives -125.3 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v45 einvp_8: TE-Z three_state_disable: crossing probe at 184.37 ns and 9.984 fF gives -172.8 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 ebufn_2: TE_B-Z three_state_disable: crossing probe at 6908.7 ns and 3.254 fF gives -338.9 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 ebufn_8: TE_B-Z three_state_disable: crossing probe at 5126.3 ns and 10.25 fF gives -698.8 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 einvn_1: TE_B-Z three_state_disable: crossing probe at 5728 ns and 2.493 fF gives -1533 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 einvn_4: TE_B-Z three_state_disable: crossing probe at 5445.8 ns and 5.18 fF gives -45.05 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 einvp_2: TE-Z three_state_disable: crossing probe at 796.56 ns and 2.937 fF gives -808.5 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v40 einvp_2: A axis ends at 8.1794e+05 ns (was 9.528e+05 ns), A-Z/combinational/fall crossing probe at 8.347e+05 ns 4.35e+04 ps against 4.55e-10 ps
- tt_025C_0v40 einvp_8: TE-Z three_state_enable: slew probe at 96832 ns and 209.7 fF: table 2.9831e+07 ps, ngspice 2.9055e+07 ps (+2.7 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v40 einvp_8: TE-Z three_state_disable: crossing probe at 690.89 ns and 9.984 fF gives -74.14 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 ebufn_2: TE_B-Z three_state_disable: crossing probe at 28979 ns and 3.254 fF gives -203.9 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 ebufn_8: TE_B-Z three_state_enable: slew probe at 2.1963e+06 ns and 199.5 fF: table 1.2891e+08 ps, ngspice 1.2576e+08 ps (+2.5 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v35 ebufn_8: TE_B-Z three_state_disable: crossing probe at 21477 ns and 10.25 fF gives -1165 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvn_1: TE_B-Z three_state_disable: crossing probe at 23910 ns and 2.493 fF gives -2291 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvn_4: A-Z combinational: delay probe at 5.4821e+05 ns and 5.18 fF: table 5.3747e+07 ps, ngspice 5.5624e+07 ps (-3.4 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v35 einvn_4: TE_B-Z three_state_disable: crossing probe at 22836 ns and 5.18 fF gives -7685 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvn_4: A axis ends at 9.528e+05 ns (was 2.1963e+06 ns), A-Z/combinational/fall crossing probe at 1.15e+06 ns 2.49e+06 ps against -1.09e-08 ps
- tt_025C_0v35 einvp_2: TE-Z three_state_enable: delay probe at 1.4191e+06 ns and 2.937 fF: table 4.5883e+07 ps, ngspice 4.7408e+07 ps (-3.2 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v35 einvp_2: TE-Z three_state_disable: crossing probe at 3160 ns and 2.937 fF gives -818.4 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvp_2: A axis ends at 1.2637e+06 ns (was 2.1963e+06 ns), A-Z/combinational/fall crossing probe at 1.3277e+06 ns 1.94e+05 ps against -8.19e-09 ps
- tt_025C_0v35 einvp_2: TE axis ends at 1.5745e+06 ns (was 2.1963e+06 ns), TE-Z/three_state_enable/fall crossing probe at 1.6698e+06 ns 1.28e+06 ps against -2.36e-08 ps
- tt_025C_0v35 einvp_8: A-Z combinational: slew probe at 2.6708e+05 ns and 209.7 fF: table 1.1008e+08 ps, ngspice 1.0634e+08 ps (+3.5 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v35 einvp_8: TE-Z three_state_enable: delay probe at 1.1082e+06 ns and 9.984 fF: table 5.9023e+07 ps, ngspice 6.1193e+07 ps (-3.5 %, refinement bound 2.5 % or 1 ps) left out
- tt_025C_0v35 einvp_8: TE-Z three_state_disable: crossing probe at 2755.6 ns and 9.984 fF gives -5.222 ps where the table is zero (bound 2 ps) left out
- tt_025C_0v35 einvp_8: A axis ends at 9.528e+05 ns (was 2.1963e+06 ns), A-Z/combinational/fall crossing probe at 1.1197e+06 ns 2.22e+06 ps against 3.64e-09 ps
- tt_025C_0v35 einvp_8: TE axis ends at 1.2637e+06 ns (was 2.1963e+06 ns), TE-Z/three_state_enable/fall crossing probe at 1.4485e+06 ns 1.62e+06 ps against 1.27e-08 ps

## Worst figures

| rung | stand-in on signoff's items | off-grid direct runs | disable off-grid | options and step |
|---|---|---|---|---|
| tt_025C_1v80 | nothing compared | 44 % of the bound over 192 (sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall cell_fall at 0.0878 ns, 3.42 fF: 39.1 against 39.99 ps) | 49 % of the bound over 52 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall at 0.0878 ns, 6.362 fF: 14.87 against 13.89 ps) | 14 % of the bound over 180 (sky130_fd_sc_hd__einvn_1 A-Z/combinational/rise slew (tenth step, largest slew): 225 against 223.4 ps) |
| tt_025C_1v28 | 121 % of the bound over 158 (sky130_fd_sc_hd__ebufn_8/tt_025C_1v28/delay/TE_B-Z~neg/rise/between: 317.7 against 338.2 ps) | 43 % of the bound over 192 (sky130_fd_sc_hd__ebufn_2 A-Z/combinational/rise rise_transition at 5.714 ns, 8.29 fF: 305.5 against 299 ps) | 43 % of the bound over 50 (sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall at 0.0878 ns, 12.18 fF: 17.96 against 18.82 ps) | 24 % of the bound over 180 (sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/rise slew (tenth step, largest slew): 153.7 against 151.8 ps) |
| tt_025C_1v10 | 197 % of the bound over 140 (sky130_fd_sc_hd__ebufn_8/tt_025C_1v10/slew/TE_B-Z~neg/rise/between: 691.4 against 629.5 ps) | 41 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall fall_transition at 5.714 ns, 18.93 fF: 185.7 against 182 ps) | 47 % of the bound over 50 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise at 13.17 ns, 6.362 fF: 2851 against 2920 ps) | 27 % of the bound over 180 (sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/rise slew (tenth step, largest slew): 318.3 against 314 ps) |
| tt_025C_0v95 | 182 % of the bound over 140 (sky130_fd_sc_hd__ebufn_8/tt_025C_0v95/delay/TE_B-Z~neg/rise: 1336 against 1470 ps) | 49 % of the bound over 192 (sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall fall_transition at 30.36 ns, 263.2 fF: 2176 against 2123 ps) | 40 % of the bound over 50 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise at 30.36 ns, 55.2 fF: 8553 against 8727 ps) | 32 % of the bound over 180 (sky130_fd_sc_hd__ebufn_2 A-Z/combinational/rise slew (tenth step, largest slew): 1238 against 1219 ps) |
| tt_025C_0v80 | 199 % of the bound over 118 (sky130_fd_sc_hd__ebufn_8/tt_025C_0v80/delay/TE_B-Z/rise: 7797 against 8656 ps) | 46 % of the bound over 192 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/rise rise_transition at 445.2 ns, 55.2 fF: 1.811e+05 against 1.77e+05 ps) | 41 % of the bound over 28 (sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise at 0.0618 ns, 277.5 fF: 56.96 against 58.16 ps) | 29 % of the bound over 162 (sky130_fd_sc_hd__ebufn_2 A-Z/combinational/rise slew (tenth step, largest slew): 7358 against 7254 ps) |
| tt_025C_0v70 | 212 % of the bound over 119 (sky130_fd_sc_hd__einvp_2/tt_025C_0v70/delay/TE-Z~pos/rise: 3.944e+04 against 4.411e+04 ps) | 45 % of the bound over 176 (sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall fall_transition at 857.1 ns, 90.45 fF: 5.174e+04 against 5.061e+04 ps) | 48 % of the bound over 36 (sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/rise at 857.1 ns, 170.5 fF: 2.578e+05 against 2.641e+05 ps) | 30 % of the bound over 156 (sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/rise slew (tenth step, largest slew): 2.546e+04 against 2.509e+04 ps) |
| tt_025C_0v60 | 215 % of the bound over 162 (sky130_fd_sc_hd__ebufn_2/tt_025C_0v60/delay/TE_B-Z~neg/rise: 2.15e+05 against 2.408e+05 ps) | 40 % of the bound over 192 (sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall fall_transition at 5453 ns, 170.5 fF: 3.479e+05 against 3.411e+05 ps) | 47 % of the bound over 36 (sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_disable/rise at 4554 ns, 8.29 fF: 1.528e+06 against 1.564e+06 ps) | 26 % of the bound over 168 (sky130_fd_sc_hd__ebufn_2 A-Z/combinational/rise slew (tenth step, largest slew): 2.081e+05 against 2.054e+05 ps) |
| tt_025C_0v50 | 189 % of the bound over 158 (sky130_fd_sc_hd__einvn_4/tt_025C_0v50/delay/TE_B-Z/rise: 1.272e+06 against 1.405e+06 ps) | 48 % of the bound over 192 (sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/rise rise_transition at 5.577e+04 ns, 8.171 fF: 2.467e+06 against 2.409e+06 ps) | nothing compared | 24 % of the bound over 144 (sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/rise slew (tenth step, largest slew): 1.563e+06 against 1.544e+06 ps) |
| tt_025C_0v45 | 157 % of the bound over 144 (sky130_fd_sc_hd__einvn_1/tt_025C_0v45/slew/TE_B-Z/rise: 1.45e+07 against 1.345e+07 ps) | 50 % of the bound over 192 (sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/rise rise_transition at 1.286e+05 ns, 18.92 fF: 5.124e+06 against 5e+06 ps) | nothing compared | 29 % of the bound over 144 (sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew (tenth step, largest slew): 4.271e+06 against 4.211e+06 ps) |
| tt_025C_0v40 | 121 % of the bound over 143 (sky130_fd_sc_hd__ebufn_2/tt_025C_0v40/delay/TE_B-Z/rise/between: 2.277e+07 against 2.423e+07 ps) | 40 % of the bound over 176 (sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall fall_transition at 8.179e+05 ns, 55.2 fF: 5.598e+07 against 5.488e+07 ps) | nothing compared | 44 % of the bound over 132 (sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/rise slew (tenth step, largest slew): 2.345e+07 against 2.294e+07 ps) |
| tt_025C_0v35 | 70 % of the bound over 83 (sky130_fd_sc_hd__einvn_4/tt_025C_0v35/delay/TE_B-Z/rise/between: 8.782e+08 against 9.099e+08 ps) | 35 % of the bound over 114 (sky130_fd_sc_hd__einvn_1 A-Z/combinational/rise rise_transition at 1.885e+06 ns, 55.2 fF: 1.344e+09 against 1.321e+09 ps) | nothing compared | 53 % of the bound over 84 (sky130_fd_sc_hd__einvn_1 A-Z/combinational/fall delay (tenth step, largest slew): 5.526e+06 against 5.383e+06 ps) |

## Disable subtraction

einvp_2's disable edges at the design review's 0.1 us (where the axis holds it) and at the largest slew of the axis, at the smallest load, measured with the coupled current of the rail-held copy subtracted (the table's measure) and without it (`ensub check disable`, build/checks/disable-subtraction.json).

| rung | edge | slew (ns) | table (ps) | with the subtraction (ps) | without (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | TE-Z/three_state_disable/rise | 1.5 | 111.96 | 111.96 | 116.68 |
| tt_025C_1v80 | TE-Z/three_state_disable/fall | 1.5 | 447.14 | 447.14 | 471.36 |
| tt_025C_1v28 | TE-Z/three_state_disable/rise | 7.9699 | -1367.6 | -1367.6 | -1358.8 |
| tt_025C_1v28 | TE-Z/three_state_disable/fall | 7.9699 | 2843 | 2843 | 2882.9 |
| tt_025C_1v10 | TE-Z/three_state_disable/rise | 18.371 | -5357.2 | -5357.2 | -5343.6 |
| tt_025C_1v10 | TE-Z/three_state_disable/fall | 18.371 | 7561.3 | 7561.3 | 7633 |
| tt_025C_0v95 | TE-Z/three_state_disable/rise | 42.347 | -16982 | -16982 | -16957 |
| tt_025C_0v95 | TE-Z/three_state_disable/fall | 42.347 | 19874 | 19874 | 20068 |
| tt_025C_0v80 | TE-Z/three_state_disable/rise | 100 | -48780 | -48778 | -48694 |
| tt_025C_0v80 | TE-Z/three_state_disable/rise | 225 | -1.0984e+05 | -1.0984e+05 | -1.0976e+05 |
| tt_025C_0v80 | TE-Z/three_state_disable/fall | 100 | 57169 | 57296 | 58299 |
| tt_025C_0v80 | TE-Z/three_state_disable/fall | 225 | 1.0538e+05 | 1.0538e+05 | 1.0632e+05 |
| tt_025C_0v70 | TE-Z/three_state_disable/rise | 100 | -50761 | -50761 | -50404 |
| tt_025C_0v70 | TE-Z/three_state_disable/rise | 1195.5 | -6.1047e+05 | -6.1047e+05 | -6.1012e+05 |
| tt_025C_0v70 | TE-Z/three_state_disable/fall | 100 | 77993 | 78131 | 86975 |
| tt_025C_0v70 | TE-Z/three_state_disable/fall | 1195.5 | 5.0725e+05 | 5.0725e+05 | 5.1031e+05 |
| tt_025C_0v60 | TE-Z/three_state_disable/rise | 100 | -47922 | -47923 | -45082 |
| tt_025C_0v60 | TE-Z/three_state_disable/rise | 6352 | -3.1928e+06 | -3.1928e+06 | -3.1904e+06 |
| tt_025C_0v60 | TE-Z/three_state_disable/fall | 100 | 1.2962e+05 | 1.2964e+05 | 1.7094e+05 |
| tt_025C_0v60 | TE-Z/three_state_disable/fall | 6352 | 2.5814e+06 | 2.5814e+06 | 2.5943e+06 |
| tt_025C_0v50 | TE-Z/three_state_disable/rise | 100 | left out | -20261 | 96848 |
| tt_025C_0v50 | TE-Z/three_state_disable/rise | 77796 | left out | -3.5792e+07 | -3.5765e+07 |
| tt_025C_0v50 | TE-Z/three_state_disable/fall | 100 | left out | 4.8926e+05 | 8.7212e+05 |
| tt_025C_0v50 | TE-Z/three_state_disable/fall | 77796 | left out | 2.4611e+07 | 2.4698e+07 |
| tt_025C_0v45 | TE-Z/three_state_disable/rise | 100 | left out | 53271 | 2.0604e+05 |
| tt_025C_0v45 | TE-Z/three_state_disable/rise | 1.7932e+05 | left out | -7.5966e+07 | -7.5867e+07 |
| tt_025C_0v45 | TE-Z/three_state_disable/fall | 100 | left out | 1.4085e+06 | 2.6861e+06 |
| tt_025C_0v45 | TE-Z/three_state_disable/fall | 1.7932e+05 | left out | 5.8376e+07 | 5.8662e+07 |
| tt_025C_0v40 | TE-Z/three_state_disable/rise | 100 | left out | 2.3216e+05 | 6.4697e+05 |
| tt_025C_0v40 | TE-Z/three_state_disable/rise | 9.528e+05 | left out | -3.5774e+08 | -3.5736e+08 |
| tt_025C_0v40 | TE-Z/three_state_disable/fall | 100 | left out | 4.8264e+06 | 9.0735e+06 |
| tt_025C_0v40 | TE-Z/three_state_disable/fall | 9.528e+05 | left out | 2.2875e+08 | 2.2964e+08 |
| tt_025C_0v35 | TE-Z/three_state_disable/rise | 100 | left out | 8.9968e+05 | 2.2484e+06 |
| tt_025C_0v35 | TE-Z/three_state_disable/rise | 9.528e+05 | left out | -2.9623e+08 | -2.9469e+08 |
| tt_025C_0v35 | TE-Z/three_state_disable/fall | 100 | left out | 1.8301e+07 | 3.2346e+07 |
| tt_025C_0v35 | TE-Z/three_state_disable/fall | 9.528e+05 | left out | 3.4923e+08 | 3.5282e+08 |

## Paths, bus paths and enable history

Whole paths are held to 10 %. A bus case or enable history point that misses stands in signoff/pending by name.

| rung | whole paths within 10 % | worst whole path | bus cases that miss | enable history points beyond 5 % or 2 ps |
|---|---|---|---|---|
| tt_025C_1v80 | 16 of 16 | -8.6 % (light smallest:d1-rise:m-fall) | 22 of 48 | 30 of 100 |
| tt_025C_1v28 | 15 of 16 | -10.5 % (light smallest:d1-rise:m-fall) | 20 of 48 | 28 of 96 |
| tt_025C_1v10 | 15 of 16 | -11.1 % (light smallest:d1-rise:m-fall) | 18 of 48 | 29 of 96 |
| tt_025C_0v95 | 14 of 16 | -11.8 % (light smallest:d1-rise:m-fall) | 15 of 48 | 30 of 96 |
| tt_025C_0v80 | 14 of 16 | -12.2 % (heavy smallest:d1-rise:m-fall) | 15 of 48 | 25 of 96 |
| tt_025C_0v70 | 0 of 0 | not run | 12 of 40 | 27 of 96 |
| tt_025C_0v60 | 14 of 16 | -11.1 % (light smallest:d1-rise:m-fall) | 14 of 48 | 33 of 110 |
| tt_025C_0v50 | 15 of 16 | -10.5 % (light smallest:d1-rise:m-fall) | 14 of 48 | 26 of 98 |
| tt_025C_0v45 | 15 of 16 | -10.6 % (light smallest:d1-rise:m-fall) | 14 of 48 | 25 of 96 |
| tt_025C_0v40 | 15 of 16 | -11.1 % (light smallest:d1-rise:m-fall) | 14 of 48 | 19 of 80 |
| tt_025C_0v35 | 0 of 0 | not run | 8 of 32 | 12 of 54 |
