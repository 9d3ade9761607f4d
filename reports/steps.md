# Step and trtol study

Run: ensub report steps at 17106c2 on this machine (8 cores), 2026-12-21, on the CI scope's results and kit library of 6227c17 (today's setting); its decks were simulated by the same bench and study code from 41a6b2c on and read back from build/steps/runs. `ensub report steps` ran each deck below at today's setting (2000 time points a window, 50 a charge ramp, ngspice's trtol of 7), at a converged reference (reltol 1e-05, a quarter of today's step) and at every count of its bench kind under every trtol of 7, 3, 2, one deck at a time with one thread. A share is the worst deviation of a deck's delays, slews or charges from the reference over a tenth of the bound (0.5 % or 0.2 ps, whichever is larger). A crossing probe is judged by its verdict against the table (2 ps), not by its share.

A setting passes a kind and class of corner when every deck of them ran, took no more CPU than today's setting on that deck, and kept a share of at most 1, or no more than today's where today's is above 1, or at a crossing probe today's verdict. The chosen trtol is the one of least total CPU among those that leave every kind and class a passing count, and each kind and class takes its passing count of least CPU.

## Choice

trtol 7. Total CPU of the chosen counts under each possible trtol: 7: 666 s.

| bench kind | class | count | configured | today | decks | CPU today (s) | CPU chosen (s) |
|---|---|---|---|---|---|---|---|
| charge | above | 50 | 50 | 50 | 6 | 21.4 | 21.4 |
| charge | below | 50 | 50 | 50 | 12 | 34.1 | 34.1 |
| charge | kit | 5 | 50 | 50 | 6 | 23.7 | 6.9 |
| data | above | 2000 | 2000 | 2000 | 12 | 29.0 | 29.0 |
| data | below | 2000 | 2000 | 2000 | 25 | 52.2 | 52.2 |
| data | kit | 200 | 200 | 2000 | 12 | 28.7 | 11.1 |
| disable | above | 100 | 100 | 2000 | 12 | 65.3 | 22.0 |
| disable | below | 2000 | 2000 | 2000 | 32 | 233.3 | 233.3 |
| disable | kit | 100 | 100 | 2000 | 12 | 84.4 | 27.1 |
| enable | above | 2000 | 2000 | 2000 | 12 | 33.1 | 33.1 |
| enable | below | 2000 | 2000 | 2000 | 24 | 54.4 | 54.4 |
| enable | kit | 2000 | 2000 | 2000 | 12 | 34.2 | 34.2 |
| path | above | 200 | 200 | 2000 | 4 | 79.0 | 28.1 |
| path | below | 100 | 100 | 2000 | 8 | 150.4 | 41.0 |
| path | kit | 100 | 100 | 2000 | 4 | 85.0 | 36.1 |
| two_stage | kit | 200 | 200 | 2000 | 2 | 2.6 | 1.5 |

## Every setting

| bench kind | class | count | trtol | decks | CPU (s) | CPU / today | worst share | worst deck | failed | verdicts turned | slower than today |
|---|---|---|---|---|---|---|---|---|---|---|---|
| charge | above | 50 | 7 | 6 | 21.4 | 1.00 | 0.55 | tt_025C_0v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qsecond1 | 0 | 0 | 0 |
| charge | above | 50 | 3 | 6 | 21.4 | 1.00 | 0.52 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 4 |
| charge | above | 50 | 2 | 6 | 21.4 | 1.00 | 0.47 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 4 |
| charge | above | 25 | 7 | 6 | 12.6 | 0.59 | 1.20 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | above | 25 | 3 | 6 | 13.3 | 0.62 | 0.66 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | above | 25 | 2 | 6 | 13.5 | 0.63 | 0.51 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | above | 10 | 7 | 6 | 7.8 | 0.36 | 1.15 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | above | 10 | 3 | 6 | 8.4 | 0.39 | 0.72 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 Z full-swing charge qfirst1 | 0 | 0 | 0 |
| charge | above | 10 | 2 | 6 | 8.4 | 0.39 | 0.55 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | above | 5 | 7 | 6 | 6.0 | 0.28 | 1.16 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | above | 5 | 3 | 6 | 6.6 | 0.31 | 0.71 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | above | 5 | 2 | 6 | 7.0 | 0.33 | 0.55 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 50 | 7 | 12 | 34.1 | 1.00 | 0.58 | tt_025C_0v40 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 50 | 3 | 12 | 35.2 | 1.03 | 0.57 | tt_025C_0v40 sky130_fd_sc_hd__einvn_4 Z full-swing charge qfirst0 | 0 | 0 | 7 |
| charge | below | 50 | 2 | 12 | 35.2 | 1.03 | 0.66 | tt_025C_0v40 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 3 |
| charge | below | 25 | 7 | 12 | 22.5 | 0.66 | 1.60 | tt_025C_0v40 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 25 | 3 | 12 | 19.9 | 0.58 | 1.13 | tt_025C_0v35 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 25 | 2 | 12 | 20.7 | 0.61 | 0.84 | tt_025C_0v35 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 10 | 7 | 12 | 13.6 | 0.40 | 2.32 | tt_025C_0v35 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 10 | 3 | 12 | 14.1 | 0.41 | 1.22 | tt_025C_0v35 sky130_fd_sc_hd__einvp_8 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 10 | 2 | 12 | 13.2 | 0.39 | 0.88 | tt_025C_0v35 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 5 | 7 | 12 | 9.8 | 0.29 | 2.26 | tt_025C_0v35 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 5 | 3 | 12 | 10.5 | 0.31 | 1.36 | tt_025C_0v35 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | below | 5 | 2 | 12 | 11.5 | 0.34 | 0.93 | tt_025C_0v35 sky130_fd_sc_hd__einvp_2 Z full-swing charge qfirst0 | 0 | 0 | 0 |
| charge | kit | 50 | 7 | 6 | 23.7 | 1.00 | 0.22 | tt_025C_1v80 sky130_fd_sc_hd__ebufn_2 Z full-swing charge qhalfsecond1 | 0 | 0 | 0 |
| charge | kit | 50 | 3 | 6 | 20.9 | 0.88 | 0.17 | tt_025C_1v80 sky130_fd_sc_hd__ebufn_2 Z full-swing charge qhalfsecond1 | 0 | 0 | 2 |
| charge | kit | 50 | 2 | 6 | 21.7 | 0.92 | 0.15 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qhalfsecond0 | 0 | 0 | 2 |
| charge | kit | 25 | 7 | 6 | 11.8 | 0.50 | 0.48 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 Z full-swing charge qhalfsecond0 | 0 | 0 | 0 |
| charge | kit | 25 | 3 | 6 | 13.3 | 0.56 | 0.33 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qhalffirst1 | 0 | 0 | 0 |
| charge | kit | 25 | 2 | 6 | 13.2 | 0.56 | 0.25 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qhalffirst1 | 0 | 0 | 0 |
| charge | kit | 10 | 7 | 6 | 8.4 | 0.35 | 0.41 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qhalfsecond0 | 0 | 0 | 0 |
| charge | kit | 10 | 3 | 6 | 10.0 | 0.42 | 0.26 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qhalffirst1 | 0 | 0 | 0 |
| charge | kit | 10 | 2 | 6 | 8.1 | 0.34 | 0.19 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qhalffirst1 | 0 | 0 | 0 |
| charge | kit | 5 | 7 | 6 | 6.9 | 0.29 | 0.41 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qhalffirst1 | 0 | 0 | 0 |
| charge | kit | 5 | 3 | 6 | 6.4 | 0.27 | 0.25 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qhalffirst1 | 0 | 0 | 0 |
| charge | kit | 5 | 2 | 6 | 7.7 | 0.33 | 0.19 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 Z full-swing charge qhalffirst1 | 0 | 0 | 0 |
| data | above | 2000 | 7 | 12 | 29.0 | 1.00 | 1.95 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 2000 | 3 | 12 | 27.5 | 0.95 | 1.40 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 5 |
| data | above | 2000 | 2 | 12 | 28.6 | 0.98 | 0.91 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 5 |
| data | above | 1000 | 7 | 12 | 18.5 | 0.64 | 2.56 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 1000 | 3 | 12 | 19.3 | 0.66 | 1.28 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 1000 | 2 | 12 | 19.2 | 0.66 | 0.88 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 400 | 7 | 12 | 11.9 | 0.41 | 2.85 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 400 | 3 | 12 | 12.7 | 0.44 | 1.60 | tt_025C_0v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 400 | 2 | 12 | 14.2 | 0.49 | 1.15 | tt_025C_0v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 200 | 7 | 12 | 10.3 | 0.35 | 2.91 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 200 | 3 | 12 | 11.9 | 0.41 | 1.51 | tt_025C_0v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 200 | 2 | 12 | 11.7 | 0.40 | 1.32 | tt_025C_0v80 sky130_fd_sc_hd__einvn_1 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 100 | 7 | 12 | 10.3 | 0.36 | 2.93 | tt_025C_0v80 sky130_fd_sc_hd__einvn_1 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 100 | 3 | 12 | 10.4 | 0.36 | 1.63 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | above | 100 | 2 | 12 | 11.4 | 0.39 | 1.16 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 A-Z/combinational/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| data | below | 2000 | 7 | 25 | 52.2 | 1.00 | 8.42 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 1.423e+06 ns slew1 | 0 | 0 | 0 |
| data | below | 2000 | 3 | 25 | 54.3 | 1.04 | 3.61 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 1.423e+06 ns slew1 | 0 | 0 | 16 |
| data | below | 2000 | 2 | 25 | 53.2 | 1.02 | 2.41 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 1.423e+06 ns slew1 | 0 | 0 | 14 |
| data | below | 1000 | 7 | 25 | 36.3 | 0.70 | 9.03 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 1.423e+06 ns slew1 | 0 | 0 | 1 |
| data | below | 1000 | 3 | 25 | 33.6 | 0.64 | 4.10 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 1.423e+06 ns slew0 | 0 | 0 | 0 |
| data | below | 1000 | 2 | 25 | 34.8 | 0.67 | 4.16 | tt_025C_0v40 sky130_fd_sc_hd__einvp_8 A-Z/combinational/fall slew 3.68e+05 ns slew1 | 0 | 0 | 0 |
| data | below | 400 | 7 | 25 | 22.7 | 0.44 | 13.25 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 1.423e+06 ns slew0 | 0 | 0 | 0 |
| data | below | 400 | 3 | 25 | 22.5 | 0.46 | 7.15 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 1.423e+06 ns slew0 | 1 | 0 | 0 |
| data | below | 400 | 2 | 25 | 24.4 | 0.47 | 5.72 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 1.423e+06 ns slew0 | 0 | 0 | 0 |
| data | below | 200 | 7 | 25 | 19.1 | 0.37 | 15.51 | tt_025C_0v40 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 3.68e+05 ns slew0 | 0 | 0 | 0 |
| data | below | 200 | 3 | 25 | 20.3 | 0.39 | 10.81 | tt_025C_0v35 sky130_fd_sc_hd__einvn_4 A-Z/combinational/fall slew 1.423e+06 ns delay0 | 0 | 0 | 0 |
| data | below | 200 | 2 | 25 | 20.1 | 0.39 | 8.74 | tt_025C_0v35 sky130_fd_sc_hd__einvn_4 A-Z/combinational/fall slew 1.423e+06 ns delay0 | 0 | 0 | 0 |
| data | below | 100 | 7 | 25 | 18.3 | 0.35 | 27.49 | tt_025C_0v35 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.423e+06 ns delay0 | 0 | 0 | 0 |
| data | below | 100 | 3 | 25 | 16.9 | 0.34 | 13.35 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 1.423e+06 ns slew0 | 1 | 0 | 0 |
| data | below | 100 | 2 | 25 | 16.6 | 0.35 | 11.72 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 1.423e+06 ns slew0 | 2 | 0 | 0 |
| data | kit | 2000 | 7 | 12 | 28.7 | 1.00 | 0.63 | tt_025C_1v80 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 1.5 ns slew0 | 0 | 0 | 0 |
| data | kit | 2000 | 3 | 12 | 31.1 | 1.09 | 0.34 | tt_025C_1v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 1.5 ns slew0 | 0 | 0 | 6 |
| data | kit | 2000 | 2 | 12 | 28.4 | 0.99 | 0.28 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 6 |
| data | kit | 1000 | 7 | 12 | 18.6 | 0.65 | 0.88 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| data | kit | 1000 | 3 | 12 | 19.3 | 0.67 | 0.88 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 1 |
| data | kit | 1000 | 2 | 12 | 20.8 | 0.72 | 0.61 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 2 |
| data | kit | 400 | 7 | 12 | 13.2 | 0.46 | 0.92 | tt_025C_1v80 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 1.5 ns slew0 | 0 | 0 | 0 |
| data | kit | 400 | 3 | 12 | 13.4 | 0.47 | 0.82 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| data | kit | 400 | 2 | 12 | 14.6 | 0.51 | 0.70 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 1 |
| data | kit | 200 | 7 | 12 | 11.1 | 0.39 | 0.86 | tt_025C_1v80 sky130_fd_sc_hd__einvn_1 A-Z/combinational/fall slew 1.5 ns slew0 | 0 | 0 | 0 |
| data | kit | 200 | 3 | 12 | 11.2 | 0.39 | 0.82 | tt_025C_1v80 sky130_fd_sc_hd__einvp_8 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 1 |
| data | kit | 200 | 2 | 12 | 12.7 | 0.44 | 0.71 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| data | kit | 100 | 7 | 12 | 9.7 | 0.34 | 1.03 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| data | kit | 100 | 3 | 12 | 11.6 | 0.40 | 0.89 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| data | kit | 100 | 2 | 12 | 12.1 | 0.42 | 0.55 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall slew 1.5 ns delay0 | 0 | 0 | 1 |
| disable | above | 2000 | 7 | 12 | 65.3 | 1.00 | 0.16 | tt_025C_0v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 2000 | 3 | 12 | 67.6 | 1.04 | 0.22 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 10 |
| disable | above | 2000 | 2 | 12 | 71.9 | 1.10 | 0.25 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 10 |
| disable | above | 1000 | 7 | 12 | 40.2 | 0.62 | 0.37 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/fall slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 1000 | 3 | 12 | 43.4 | 0.67 | 0.22 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 1000 | 2 | 12 | 47.6 | 0.73 | 0.25 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 400 | 7 | 12 | 29.7 | 0.46 | 0.37 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/fall slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 400 | 3 | 12 | 33.6 | 0.51 | 0.22 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 400 | 2 | 12 | 37.0 | 0.57 | 0.25 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 200 | 7 | 12 | 25.5 | 0.39 | 0.37 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/fall slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 200 | 3 | 12 | 28.4 | 0.43 | 0.22 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 200 | 2 | 12 | 31.9 | 0.49 | 0.25 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 100 | 7 | 12 | 22.0 | 0.34 | 0.37 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/fall slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 100 | 3 | 12 | 25.1 | 0.39 | 0.22 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | above | 100 | 2 | 12 | 26.3 | 0.40 | 0.25 | tt_025C_0v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_disable/rise slews 0.01 to 175.1 ns delay0 | 0 | 0 | 0 |
| disable | below | 2000 | 7 | 32 | 233.3 | 1.00 | 275.94 | tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall slews 0.01 to 7.78e+04 ns delay15 | 0 | 0 | 0 |
| disable | below | 2000 | 3 | 32 | 246.7 | 1.06 | 307.32 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 23 |
| disable | below | 2000 | 2 | 32 | 234.2 | 1.00 | 433.38 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 23 |
| disable | below | 1000 | 7 | 32 | 145.9 | 0.63 | 287.03 | tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall slews 0.01 to 7.78e+04 ns delay15 | 0 | 0 | 2 |
| disable | below | 1000 | 3 | 32 | 150.4 | 0.64 | 307.32 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 2 |
| disable | below | 1000 | 2 | 32 | 142.0 | 0.61 | 433.38 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 2 |
| disable | below | 400 | 7 | 32 | 82.0 | 0.35 | 287.03 | tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall slews 0.01 to 7.78e+04 ns delay15 | 0 | 0 | 0 |
| disable | below | 400 | 3 | 32 | 86.2 | 0.37 | 307.32 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 1 |
| disable | below | 400 | 2 | 32 | 96.6 | 0.41 | 433.38 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 0 |
| disable | below | 200 | 7 | 32 | 66.1 | 0.28 | 287.03 | tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall slews 0.01 to 7.78e+04 ns delay15 | 0 | 0 | 0 |
| disable | below | 200 | 3 | 32 | 68.9 | 0.30 | 307.32 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 0 |
| disable | below | 200 | 2 | 32 | 79.7 | 0.34 | 433.38 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 0 |
| disable | below | 100 | 7 | 32 | 52.0 | 0.22 | 287.03 | tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall slews 0.01 to 7.78e+04 ns delay15 | 0 | 0 | 0 |
| disable | below | 100 | 3 | 32 | 60.6 | 0.26 | 307.32 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 0 |
| disable | below | 100 | 2 | 32 | 65.1 | 0.28 | 433.38 | tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns delay16 | 0 | 0 | 0 |
| disable | kit | 2000 | 7 | 12 | 84.4 | 1.00 | 0.19 | tt_025C_1v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 2000 | 3 | 12 | 87.2 | 1.03 | 0.11 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 6 |
| disable | kit | 2000 | 2 | 12 | 80.7 | 0.96 | 0.06 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 5 |
| disable | kit | 1000 | 7 | 12 | 52.6 | 0.62 | 0.20 | tt_025C_1v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 1000 | 3 | 12 | 58.8 | 0.70 | 0.10 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 2 |
| disable | kit | 1000 | 2 | 12 | 61.8 | 0.73 | 0.09 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 3 |
| disable | kit | 400 | 7 | 12 | 35.6 | 0.42 | 0.14 | tt_025C_1v80 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 400 | 3 | 12 | 37.6 | 0.45 | 0.08 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 400 | 2 | 12 | 43.2 | 0.51 | 0.05 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 200 | 7 | 12 | 30.5 | 0.36 | 0.21 | tt_025C_1v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 200 | 3 | 12 | 31.4 | 0.37 | 0.09 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 200 | 2 | 12 | 36.2 | 0.43 | 0.05 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 100 | 7 | 12 | 27.1 | 0.32 | 0.21 | tt_025C_1v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 100 | 3 | 12 | 30.6 | 0.36 | 0.09 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| disable | kit | 100 | 2 | 12 | 35.3 | 0.42 | 0.05 | tt_025C_1v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.5 ns delay1 | 0 | 0 | 0 |
| enable | above | 2000 | 7 | 12 | 33.1 | 1.00 | 1.46 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 2000 | 3 | 12 | 35.6 | 1.07 | 0.99 | tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 10 |
| enable | above | 2000 | 2 | 12 | 35.7 | 1.08 | 0.71 | tt_025C_0v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 175.1 ns slew1 | 0 | 0 | 9 |
| enable | above | 1000 | 7 | 12 | 24.0 | 0.73 | 1.74 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 1000 | 3 | 12 | 25.2 | 0.76 | 0.98 | tt_025C_0v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 175.1 ns slew1 | 0 | 0 | 0 |
| enable | above | 1000 | 2 | 12 | 25.5 | 0.77 | 0.79 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 400 | 7 | 12 | 17.5 | 0.53 | 1.69 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 400 | 3 | 12 | 19.2 | 0.58 | 1.16 | tt_025C_0v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 400 | 2 | 12 | 19.8 | 0.60 | 1.01 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 200 | 7 | 12 | 15.3 | 0.46 | 1.91 | tt_025C_0v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 200 | 3 | 12 | 18.0 | 0.54 | 1.18 | tt_025C_0v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 200 | 2 | 12 | 18.1 | 0.55 | 0.78 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 100 | 7 | 12 | 14.5 | 0.44 | 2.02 | tt_025C_0v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 100 | 3 | 12 | 15.9 | 0.48 | 1.07 | tt_025C_0v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | above | 100 | 2 | 12 | 17.9 | 0.54 | 0.71 | tt_025C_0v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 175.1 ns slew0 | 0 | 0 | 0 |
| enable | below | 2000 | 7 | 24 | 54.4 | 1.00 | 7.69 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew1 | 0 | 0 | 0 |
| enable | below | 2000 | 3 | 24 | 57.9 | 1.06 | 2.36 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 0 | 0 | 17 |
| enable | below | 2000 | 2 | 24 | 59.4 | 1.09 | 2.38 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 0 | 0 | 17 |
| enable | below | 1000 | 7 | 24 | 40.9 | 0.75 | 10.22 | tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 0 | 0 | 3 |
| enable | below | 1000 | 3 | 24 | 39.2 | 0.72 | 6.03 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 0 | 0 | 3 |
| enable | below | 1000 | 2 | 24 | 44.3 | 0.81 | 5.57 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 0 | 0 | 4 |
| enable | below | 400 | 7 | 24 | 30.0 | 0.55 | 14.86 | tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 0 | 0 | 0 |
| enable | below | 400 | 3 | 24 | 33.1 | 0.61 | 10.32 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 0 | 0 | 2 |
| enable | below | 400 | 2 | 24 | 30.7 | 0.62 | 9.23 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 1 | 0 | 3 |
| enable | below | 200 | 7 | 24 | 26.4 | 0.49 | 25.00 | tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 0 | 0 | 0 |
| enable | below | 200 | 3 | 24 | 26.6 | 0.53 | 15.12 | tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 1 | 0 | 0 |
| enable | below | 200 | 2 | 24 | 23.8 | 0.58 | 13.84 | tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 3 | 0 | 1 |
| enable | below | 100 | 7 | 24 | 23.0 | 0.42 | 51.69 | tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 0 | 0 | 0 |
| enable | below | 100 | 3 | 24 | 20.3 | 0.51 | 20.38 | tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 4 | 0 | 0 |
| enable | below | 100 | 2 | 24 | 20.0 | 0.60 | 17.22 | tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns slew0 | 5 | 0 | 0 |
| enable | kit | 2000 | 7 | 12 | 34.2 | 1.00 | 1.09 | tt_025C_1v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew 1.5 ns slew0 | 0 | 0 | 0 |
| enable | kit | 2000 | 3 | 12 | 37.0 | 1.08 | 0.60 | tt_025C_1v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 9 |
| enable | kit | 2000 | 2 | 12 | 35.2 | 1.03 | 0.56 | tt_025C_1v80 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 6 |
| enable | kit | 1000 | 7 | 12 | 22.5 | 0.66 | 1.77 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 1000 | 3 | 12 | 24.7 | 0.72 | 1.06 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 1000 | 2 | 12 | 27.3 | 0.80 | 0.79 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 1 |
| enable | kit | 400 | 7 | 12 | 17.0 | 0.50 | 2.02 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 400 | 3 | 12 | 17.2 | 0.50 | 1.07 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 400 | 2 | 12 | 19.9 | 0.58 | 0.79 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 200 | 7 | 12 | 14.3 | 0.42 | 1.95 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 200 | 3 | 12 | 16.7 | 0.49 | 0.97 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 200 | 2 | 12 | 20.2 | 0.59 | 0.76 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 100 | 7 | 12 | 14.3 | 0.42 | 1.74 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 100 | 3 | 12 | 16.3 | 0.48 | 0.95 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| enable | kit | 100 | 2 | 12 | 17.8 | 0.52 | 0.70 | tt_025C_1v80 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_enable/fall slew 1.5 ns delay0 | 0 | 0 | 0 |
| path | above | 2000 | 7 | 4 | 79.0 | 1.00 | 0.05 | tt_025C_0v80 path largest:d2-rise:y-rise d2 rise stage_wide | 0 | 0 | 0 |
| path | above | 2000 | 3 | 4 | 106.0 | 1.34 | 0.05 | tt_025C_0v80 path largest:d2-rise:y-rise d2 rise stage_wide | 0 | 0 | 4 |
| path | above | 2000 | 2 | 4 | 105.2 | 1.33 | 0.04 | tt_025C_0v80 path largest:d2-rise:y-rise d2 rise stage_wide | 0 | 0 | 4 |
| path | above | 1000 | 7 | 4 | 55.1 | 0.70 | 0.09 | tt_025C_0v80 path largest:d2-rise:y-rise d2 rise stage_wide | 0 | 0 | 0 |
| path | above | 1000 | 3 | 4 | 53.4 | 0.68 | 0.04 | tt_025C_0v80 path largest:d2-rise:y-rise d2 rise stage_wide | 0 | 0 | 0 |
| path | above | 1000 | 2 | 4 | 64.1 | 0.81 | 0.04 | tt_025C_0v80 path largest:d2-rise:y-rise d2 rise stage_wide | 0 | 0 | 1 |
| path | above | 400 | 7 | 4 | 44.1 | 0.56 | 0.08 | tt_025C_0v80 path largest:d2-rise:y-rise d2 rise stage_wide | 0 | 0 | 0 |
| path | above | 400 | 3 | 4 | 43.8 | 0.55 | 0.05 | tt_025C_0v80 path largest:d2-rise:y-rise d2 rise stage_wide | 0 | 0 | 0 |
| path | above | 400 | 2 | 4 | 50.3 | 0.64 | 0.04 | tt_025C_0v80 path smallest:d1-rise:m-fall d1 rise stage_m | 0 | 0 | 0 |
| path | above | 200 | 7 | 4 | 28.1 | 0.36 | 0.09 | tt_025C_0v80 path smallest:d1-rise:m-fall d1 rise stage_m | 0 | 0 | 0 |
| path | above | 200 | 3 | 4 | 40.9 | 0.52 | 0.06 | tt_025C_0v80 path smallest:d1-rise:m-fall d1 rise stage_m | 0 | 0 | 0 |
| path | above | 200 | 2 | 4 | 54.2 | 0.69 | 0.06 | tt_025C_0v80 path smallest:d1-rise:m-fall d1 rise stage_m | 0 | 0 | 0 |
| path | above | 100 | 7 | 4 | 33.4 | 0.42 | 0.11 | tt_025C_0v80 path smallest:d1-rise:m-fall d1 rise stage_m | 0 | 0 | 0 |
| path | above | 100 | 3 | 4 | 40.7 | 0.52 | 0.06 | tt_025C_0v80 path smallest:d1-rise:m-fall d1 rise stage_m | 0 | 0 | 0 |
| path | above | 100 | 2 | 4 | 43.6 | 0.55 | 0.06 | tt_025C_0v80 path smallest:d1-rise:m-fall d1 rise stage_m | 0 | 0 | 0 |
| path | below | 2000 | 7 | 8 | 150.4 | 1.00 | 0.08 | tt_025C_0v35 path enable:oe0_n-fall:q-fall oe0_n fall stage_bus_a | 0 | 0 | 0 |
| path | below | 2000 | 3 | 8 | 170.5 | 1.13 | 0.06 | tt_025C_0v40 path data:d0-rise:q-fall d0 rise stage_bus_a | 0 | 0 | 6 |
| path | below | 2000 | 2 | 8 | 161.6 | 1.07 | 0.06 | tt_025C_0v35 path data:d0-rise:q-fall d0 rise stage_bus_a | 0 | 0 | 6 |
| path | below | 1000 | 7 | 8 | 99.0 | 0.66 | 0.23 | tt_025C_0v35 path data:d0-rise:q-fall d0 rise stage_bus_a | 0 | 0 | 0 |
| path | below | 1000 | 3 | 8 | 101.2 | 0.67 | 0.23 | tt_025C_0v35 path data:d0-rise:q-fall d0 rise stage_bus_a | 0 | 0 | 1 |
| path | below | 1000 | 2 | 8 | 94.6 | 0.63 | 0.18 | tt_025C_0v35 path data:d0-rise:q-fall d0 rise stage_bus_a | 0 | 0 | 0 |
| path | below | 400 | 7 | 8 | 59.8 | 0.40 | 0.41 | tt_025C_0v35 path smallest:d1-rise:m-fall d1 rise stage_bus_a | 0 | 0 | 0 |
| path | below | 400 | 3 | 8 | 63.3 | 0.42 | 0.24 | tt_025C_0v35 path smallest:d1-rise:m-fall d1 rise stage_bus_a | 0 | 0 | 0 |
| path | below | 400 | 2 | 8 | 67.1 | 0.45 | 0.19 | tt_025C_0v35 path smallest:d1-rise:m-fall d1 rise stage_bus_a | 0 | 0 | 0 |
| path | below | 200 | 7 | 8 | 49.9 | 0.33 | 0.39 | tt_025C_0v35 path smallest:d1-rise:m-fall d1 rise stage_bus_a | 0 | 0 | 0 |
| path | below | 200 | 3 | 8 | 57.1 | 0.38 | 0.22 | tt_025C_0v35 path smallest:d1-rise:m-fall d1 rise stage_bus_a | 0 | 0 | 0 |
| path | below | 200 | 2 | 8 | 61.2 | 0.41 | 0.29 | tt_025C_0v35 path enable:oe0_n-fall:q-fall oe0_n fall stage_bus_b | 0 | 0 | 0 |
| path | below | 100 | 7 | 8 | 41.0 | 0.27 | 0.92 | tt_025C_0v35 path enable:oe0_n-fall:q-fall oe0_n fall stage_bus_b | 0 | 0 | 0 |
| path | below | 100 | 3 | 8 | 52.8 | 0.35 | 0.47 | tt_025C_0v35 path enable:oe0_n-fall:q-fall oe0_n fall stage_bus_b | 0 | 0 | 0 |
| path | below | 100 | 2 | 8 | 59.3 | 0.39 | 0.36 | tt_025C_0v35 path enable:oe0_n-fall:q-fall oe0_n fall stage_bus_b | 0 | 0 | 0 |
| path | kit | 2000 | 7 | 4 | 85.0 | 1.00 | 0.01 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 2000 | 3 | 4 | 94.5 | 1.11 | 0.01 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 3 |
| path | kit | 2000 | 2 | 4 | 85.6 | 1.01 | 0.01 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 2 |
| path | kit | 1000 | 7 | 4 | 52.3 | 0.62 | 0.03 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 1000 | 3 | 4 | 71.2 | 0.84 | 0.03 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 1000 | 2 | 4 | 69.4 | 0.82 | 0.02 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 400 | 7 | 4 | 42.0 | 0.49 | 0.05 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 400 | 3 | 4 | 47.9 | 0.56 | 0.02 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 400 | 2 | 4 | 50.4 | 0.59 | 0.02 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 200 | 7 | 4 | 38.0 | 0.45 | 0.05 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 200 | 3 | 4 | 49.9 | 0.59 | 0.02 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 200 | 2 | 4 | 48.3 | 0.57 | 0.02 | tt_025C_1v80 path smallest:d1-rise:m-fall d1 rise stage_m | 0 | 0 | 0 |
| path | kit | 100 | 7 | 4 | 36.1 | 0.42 | 0.04 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 100 | 3 | 4 | 37.9 | 0.45 | 0.02 | tt_025C_1v80 path largest:d2-rise:y-rise d2 rise stage_y | 0 | 0 | 0 |
| path | kit | 100 | 2 | 4 | 49.7 | 0.58 | 0.02 | tt_025C_1v80 path smallest:d1-rise:m-fall d1 rise stage_m | 0 | 0 | 0 |
| two_stage | kit | 2000 | 7 | 2 | 2.6 | 1.00 | 0.03 | tt_025C_1v80 two-stage out fall at 10 fF mid | 0 | 0 | 0 |
| two_stage | kit | 2000 | 3 | 2 | 2.5 | 0.97 | 0.02 | tt_025C_1v80 two-stage out fall at 10 fF mid | 0 | 0 | 0 |
| two_stage | kit | 2000 | 2 | 2 | 2.6 | 1.03 | 0.02 | tt_025C_1v80 two-stage out fall at 10 fF mid | 0 | 0 | 1 |
| two_stage | kit | 1000 | 7 | 2 | 1.9 | 0.75 | 0.07 | tt_025C_1v80 two-stage out fall at 10 fF mid | 0 | 0 | 0 |
| two_stage | kit | 1000 | 3 | 2 | 2.0 | 0.79 | 0.03 | tt_025C_1v80 two-stage out fall at 10 fF mid | 0 | 0 | 0 |
| two_stage | kit | 1000 | 2 | 2 | 2.0 | 0.77 | 0.02 | tt_025C_1v80 two-stage out rise at 10 fF out | 0 | 0 | 0 |
| two_stage | kit | 400 | 7 | 2 | 1.5 | 0.60 | 0.07 | tt_025C_1v80 two-stage out fall at 10 fF mid | 0 | 0 | 0 |
| two_stage | kit | 400 | 3 | 2 | 2.2 | 0.86 | 0.04 | tt_025C_1v80 two-stage out rise at 10 fF out | 0 | 0 | 1 |
| two_stage | kit | 400 | 2 | 2 | 1.5 | 0.60 | 0.03 | tt_025C_1v80 two-stage out rise at 10 fF out | 0 | 0 | 0 |
| two_stage | kit | 200 | 7 | 2 | 1.5 | 0.57 | 0.07 | tt_025C_1v80 two-stage out rise at 10 fF out | 0 | 0 | 0 |
| two_stage | kit | 200 | 3 | 2 | 1.5 | 0.60 | 0.04 | tt_025C_1v80 two-stage out rise at 10 fF out | 0 | 0 | 0 |
| two_stage | kit | 200 | 2 | 2 | 1.5 | 0.60 | 0.03 | tt_025C_1v80 two-stage out rise at 10 fF out | 0 | 0 | 0 |
| two_stage | kit | 100 | 7 | 2 | 2.0 | 0.78 | 0.07 | tt_025C_1v80 two-stage out rise at 10 fF out | 0 | 0 | 0 |
| two_stage | kit | 100 | 3 | 2 | 1.5 | 0.58 | 0.04 | tt_025C_1v80 two-stage out rise at 10 fF out | 0 | 0 | 0 |
| two_stage | kit | 100 | 2 | 2 | 1.7 | 0.66 | 0.03 | tt_025C_1v80 two-stage out rise at 10 fF out | 0 | 0 | 0 |

## Decks past a tenth of the bound at today's setting

Each is held at the chosen setting to no further from the reference than today's.

| deck | figure | today | reference | share |
|---|---|---|---|---|
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall slews 0.01 to 7.78e+04 ns | delay15 | -767.2 ps | -322.4 ps | 275.94 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 9.528e+05 ns | delay20 | 465.9 ps | 2.183 ns | 157.32 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise slews 0.01 to 7.78e+04 ns | delay16 | -97.98 ps | -74.38 ps | 63.48 |
| tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 1.423e+06 ns | slew1 | 181.7 us | 174.4 us | 8.42 |
| tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns | slew1 | 176.7 us | 170.1 us | 7.69 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall slews 0.01 to 9.528e+05 ns | delay18 | 124.8 ns | 127.7 ns | 4.59 |
| tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns | slew1 | 210.3 us | 205.9 us | 4.33 |
| tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 1.423e+06 ns | delay0 | 8.747 us | 8.925 us | 3.99 |
| tt_025C_0v35 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall slews 0.01 to 1.423e+06 ns | delay0 | 9.322 us | 9.482 us | 3.38 |
| tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_disable/fall slews 0.01 to 1.423e+06 ns | delay0 | 11.64 us | 11.83 us | 3.15 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew 3.68e+05 ns | slew0 | 11.35 us | 11.19 us | 2.92 |
| tt_025C_0v40 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 3.68e+05 ns | slew1 | 49.25 us | 48.55 us | 2.89 |
| tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns | slew0 | 53.8 us | 53.08 us | 2.69 |
| tt_025C_0v40 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall slew 3.68e+05 ns | slew0 | 12.04 us | 11.88 us | 2.60 |
| tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_disable/fall slews 0.01 to 1.423e+06 ns | delay0 | 8.152 us | 8.255 us | 2.51 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 3.68e+05 ns | slew0 | 11.02 us | 10.91 us | 2.01 |
| tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 175.1 ns | slew0 | 4.956 ns | 4.908 ns | 1.95 |
| tt_025C_0v40 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 3.68e+05 ns | slew0 | 17.59 us | 17.42 us | 1.90 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_8 A-Z/combinational/fall slew 3.68e+05 ns | slew1 | 108.7 us | 107.8 us | 1.84 |
| tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 A-Z/combinational/fall slew 1.423e+06 ns | slew1 | 218.3 us | 216.4 us | 1.82 |
| tt_025C_0v80 sky130_fd_sc_hd__einvp_8 A-Z/combinational/fall slew 175.1 ns | slew1 | 34.48 ns | 34.17 ns | 1.80 |
| tt_025C_0v40 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew 3.68e+05 ns | slew0 | 10.43 us | 10.34 us | 1.78 |
| tt_025C_0v35 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns | slew0 | 54.43 us | 53.98 us | 1.68 |
| tt_025C_0v35 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise slews 0.01 to 1.423e+06 ns | delay0 | 4.207 us | 4.242 us | 1.67 |
| tt_025C_0v35 sky130_fd_sc_hd__einvp_8 A-Z/combinational/fall slew 1.423e+06 ns | slew1 | 460 us | 456.3 us | 1.60 |
| tt_025C_0v40 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_disable/fall slews 0.01 to 3.68e+05 ns | delay0 | 3.052 us | 3.077 us | 1.59 |
| tt_025C_0v80 sky130_fd_sc_hd__einvn_4 A-Z/combinational/fall slew 175.1 ns | slew1 | 35.4 ns | 35.13 ns | 1.51 |
| tt_025C_0v80 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/fall slew 175.1 ns | slew0 | 3.3 ns | 3.276 ns | 1.46 |
| tt_025C_0v35 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/fall slew 1.423e+06 ns | slew1 | 404.5 us | 401.5 us | 1.46 |
| tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/rise slews 0.01 to 1.423e+06 ns | delay0 | 3.679 us | 3.705 us | 1.43 |
| tt_025C_0v80 sky130_fd_sc_hd__ebufn_8 A-Z/combinational/fall slew 175.1 ns | slew0 | 5.671 ns | 5.632 ns | 1.39 |
| tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_disable/rise slews 0.01 to 1.423e+06 ns | delay0 | 5.254 us | 5.29 us | 1.34 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/fall slew 3.68e+05 ns | slew1 | 93.79 us | 93.21 us | 1.25 |
| tt_025C_0v35 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_disable/rise slews 0.01 to 1.423e+06 ns | delay0 | 5.65 us | 5.684 us | 1.22 |
| tt_025C_0v80 sky130_fd_sc_hd__ebufn_2 TE_B-Z/three_state_enable/fall slew 175.1 ns | slew0 | 3.137 ns | 3.119 ns | 1.19 |
| tt_025C_1v80 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_enable/fall slew 1.5 ns | slew0 | 60.4 ps | 60.07 ps | 1.09 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_disable/fall slews 0.01 to 3.68e+05 ns | delay0 | 2.31 us | 2.322 us | 1.03 |

## Runs that failed

- tt_025C_0v40 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/rise slew 0.01 ns, count 100, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/rise slew 0.01 ns, count 100, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns, count 100, trtol 3: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns, count 200, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__ebufn_8 TE_B-Z/three_state_enable/fall slew 1.423e+06 ns, count 100, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvn_4 A-Z/combinational/rise slew 0.01 ns, count 100, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvn_4 TE_B-Z/three_state_enable/rise slew 0.01 ns, count 100, trtol 3: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 A-Z/combinational/rise slew 0.01 ns, count 400, trtol 3: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 A-Z/combinational/rise slew 0.01 ns, count 100, trtol 3: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 A-Z/combinational/rise slew 0.01 ns, count 100, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/rise slew 0.01 ns, count 100, trtol 3: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/rise slew 0.01 ns, count 400, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/rise slew 0.01 ns, count 200, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/rise slew 0.01 ns, count 100, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/fall slew 1.423e+06 ns, count 200, trtol 3: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/fall slew 1.423e+06 ns, count 100, trtol 3: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/fall slew 1.423e+06 ns, count 200, trtol 2: no value for delay1, slew1
- tt_025C_0v35 sky130_fd_sc_hd__einvp_8 TE-Z/three_state_enable/fall slew 1.423e+06 ns, count 100, trtol 2: no value for delay1, slew1

## Crossing probes

| deck | table | today | verdict today | verdicts turned at |
|---|---|---|---|---|
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall crossing at 5731 ns, 2.493 fF | -1.42e-10 ps | -3.077 ns | miss | none |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 A-Z/combinational/fall crossing at 8.347e+05 ns, 2.937 fF | 136.3 ns | 43.52 ns | miss | none |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise crossing at 787.4 ns, 2.937 fF | 1.69e-11 ps | 3.138 ns | miss | none |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall crossing at 444.6 ns, 2.493 fF | -1.67e-12 ps | -189.6 ps | miss | none |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise crossing at 58.44 ns, 2.937 fF | -1.53e-12 ps | 532.8 ps | miss | none |

## Disable delays at today's setting

Every slew of the disable tables of einvn_1 and einvp_2 in the results of the corners below, today's setting against the reference. A share far above 1 lies beside the delay's zero crossing along the slew axis.

| deck | slew (ns) | today | reference | share |
|---|---|---|---|---|
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.01 | 2.446 us | 2.463 us | 1.35 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.02305 | 2.446 us | 2.463 us | 1.38 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.05313 | 2.446 us | 2.463 us | 1.35 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.1225 | 2.445 us | 2.463 us | 1.40 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.2823 | 2.445 us | 2.463 us | 1.40 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.6507 | 2.445 us | 2.462 us | 1.40 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 1.5 | 2.445 us | 2.462 us | 1.38 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 3.458 | 2.444 us | 2.461 us | 1.37 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 7.97 | 2.442 us | 2.459 us | 1.39 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 18.37 | 2.438 us | 2.455 us | 1.31 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 42.35 | 2.428 us | 2.444 us | 1.32 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 97.61 | 2.404 us | 2.419 us | 1.29 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 225 | 2.349 us | 2.364 us | 1.27 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 518.6 | 2.23 us | 2.243 us | 1.15 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 1195 | 2.004 us | 2.009 us | 0.47 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 1976 | 1.821 us | 1.821 us | 0.05 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 2756 | 1.448 us | 1.452 us | 0.55 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 4554 | 551.4 ns | 554 ns | 0.96 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 5453 | 124.8 ns | 127.7 ns | 4.59 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 6352 | -289.8 ns | -286.2 ns | 2.45 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 1.464e+04 | -3.847 us | -3.845 us | 0.10 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 3.375e+04 | -11.68 us | -11.68 us | 0.02 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 7.78e+04 | -29.55 us | -29.55 us | 0.01 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 1.793e+05 | -70.63 us | -70.63 us | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 4.134e+05 | -165.2 us | -165.2 us | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 9.528e+05 | -383.3 us | -383.3 us | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.01 | 1.029 us | 1.032 us | 0.71 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.02305 | 1.028 us | 1.032 us | 0.87 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.05313 | 1.029 us | 1.032 us | 0.71 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.1225 | 1.028 us | 1.032 us | 0.79 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.2823 | 1.028 us | 1.033 us | 0.86 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.6507 | 1.028 us | 1.033 us | 0.86 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 1.5 | 1.029 us | 1.033 us | 0.87 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 3.458 | 1.031 us | 1.035 us | 0.76 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 7.97 | 1.034 us | 1.038 us | 0.70 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 18.37 | 1.04 us | 1.044 us | 0.86 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 42.35 | 1.056 us | 1.061 us | 0.84 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 97.61 | 1.094 us | 1.098 us | 0.70 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 225 | 1.181 us | 1.184 us | 0.58 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 518.6 | 1.38 us | 1.384 us | 0.52 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 1195 | 1.84 us | 1.844 us | 0.41 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 2756 | 2.904 us | 2.908 us | 0.23 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 6352 | 5.341 us | 5.344 us | 0.10 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 1.464e+04 | 10.17 us | 10.18 us | 0.21 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 3.375e+04 | 18.89 us | 18.9 us | 0.11 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 7.78e+04 | 33.45 us | 33.46 us | 0.05 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 1.286e+05 | 45.57 us | 45.59 us | 0.07 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 1.793e+05 | 54.89 us | 54.91 us | 0.06 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 2.963e+05 | 70.09 us | 70.12 us | 0.08 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 4.134e+05 | 80.02 us | 80.04 us | 0.07 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 6.831e+05 | 92.11 us | 92.15 us | 0.08 |
| tt_025C_0v40 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 9.528e+05 | 95.87 us | 95.92 us | 0.11 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.01 | 4.755 us | 4.763 us | 0.31 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.02305 | 4.756 us | 4.763 us | 0.31 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.05313 | 4.756 us | 4.763 us | 0.31 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.1225 | 4.756 us | 4.763 us | 0.30 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.2823 | 4.756 us | 4.763 us | 0.29 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.6507 | 4.756 us | 4.763 us | 0.31 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 1.5 | 4.756 us | 4.764 us | 0.30 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 3.458 | 4.758 us | 4.765 us | 0.31 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 7.97 | 4.761 us | 4.768 us | 0.30 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 18.37 | 4.767 us | 4.775 us | 0.31 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 42.35 | 4.783 us | 4.79 us | 0.33 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 97.61 | 4.82 us | 4.828 us | 0.30 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 225 | 4.905 us | 4.913 us | 0.31 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 518.6 | 5.099 us | 5.107 us | 0.31 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 1195 | 5.545 us | 5.554 us | 0.32 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 2756 | 6.583 us | 6.595 us | 0.35 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 6352 | 8.986 us | 9.001 us | 0.33 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 1.464e+04 | 14.4 us | 14.41 us | 0.16 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 3.375e+04 | 25.62 us | 25.62 us | 0.03 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 7.78e+04 | 46.51 us | 46.51 us | 0.03 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 1.793e+05 | 82.81 us | 82.83 us | 0.03 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 4.134e+05 | 141.3 us | 141.3 us | 0.03 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 6.831e+05 | 190 us | 190 us | 0.06 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 9.528e+05 | 228.8 us | 228.8 us | 0.05 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.01 | 246.1 ns | 246.1 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.02305 | 246.2 ns | 246.2 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.05313 | 246.2 ns | 246.2 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.1225 | 246.1 ns | 246.1 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.2823 | 246.2 ns | 246.2 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.6507 | 246 ns | 246 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 1.5 | 245.8 ns | 245.8 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 3.458 | 245.6 ns | 245.6 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 7.97 | 244.8 ns | 244.8 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 18.37 | 243.2 ns | 243.2 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 42.35 | 239.5 ns | 239.5 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 97.61 | 232.4 ns | 232.4 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 225 | 225.2 ns | 225.2 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 261.7 | 226.2 ns | 226.2 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 298.4 | 214.2 ns | 214.2 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 371.8 | 184 ns | 184 ns | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 518.6 | 120.6 ns | 120.5 ns | 0.17 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 687.9 | 47.05 ns | 47.47 ns | 1.80 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 730.2 | 28.42 ns | 29.46 ns | 7.05 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 772.5 | 9.705 ns | 11.29 ns | 28.09 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 793.6 | 465.9 ps | 2.183 ns | 157.32 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 814.8 | -8.571 ns | -6.611 ns | 59.28 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 857.1 | -26.25 ns | -24.06 ns | 18.21 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 941.7 | -61.26 ns | -58.76 ns | 8.49 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 1026 | -95.88 ns | -93.03 ns | 6.13 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 1195 | -164.2 ns | -160.7 ns | 4.41 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 2756 | -767.2 ns | -761.9 ns | 1.41 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 6352 | -2.122 us | -2.121 us | 0.15 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 1.464e+04 | -5.24 us | -5.24 us | 0.02 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 3.375e+04 | -12.42 us | -12.42 us | 0.01 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 7.78e+04 | -28.97 us | -28.97 us | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 1.793e+05 | -67.12 us | -67.12 us | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 4.134e+05 | -155.1 us | -155.1 us | 0.00 |
| tt_025C_0v40 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 9.528e+05 | -357.7 us | -357.7 us | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.01 | 210 ns | 211.3 ns | 1.23 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.02305 | 210 ns | 211.3 ns | 1.21 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.05313 | 210 ns | 211.3 ns | 1.22 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.1225 | 210 ns | 211.3 ns | 1.22 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.2823 | 209.9 ns | 211.2 ns | 1.21 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 0.6507 | 209.8 ns | 211 ns | 1.22 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 1.5 | 209.4 ns | 210.6 ns | 1.23 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 3.458 | 208.5 ns | 209.8 ns | 1.22 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 7.97 | 206.4 ns | 207.7 ns | 1.23 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 18.37 | 202 ns | 203.1 ns | 1.13 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 42.35 | 192.1 ns | 192.8 ns | 0.68 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 97.61 | 171.9 ns | 172 ns | 0.05 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 161.3 | 154.2 ns | 154.2 ns | 0.06 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 225 | 121.2 ns | 121.5 ns | 0.42 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 371.8 | 39.09 ns | 39.41 ns | 1.61 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 445.2 | -767.2 ps | -322.4 ps | 275.94 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 518.6 | -39.49 ns | -39.07 ns | 2.16 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 1195 | -372.8 ns | -372.6 ns | 0.10 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 2756 | -1.105 us | -1.105 us | 0.02 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 6352 | -2.773 us | -2.773 us | 0.01 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 1.464e+04 | -6.606 us | -6.605 us | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 3.375e+04 | -15.43 us | -15.43 us | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/fall | 7.78e+04 | -35.78 us | -35.78 us | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.01 | 68.36 ns | 68.54 ns | 0.52 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.02305 | 68.36 ns | 68.55 ns | 0.56 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.05313 | 68.38 ns | 68.57 ns | 0.57 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.1225 | 68.46 ns | 68.62 ns | 0.48 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.2823 | 68.55 ns | 68.73 ns | 0.52 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 0.6507 | 68.81 ns | 68.97 ns | 0.49 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 1.5 | 69.35 ns | 69.55 ns | 0.56 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 3.458 | 70.73 ns | 70.91 ns | 0.49 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 7.97 | 73.88 ns | 74.06 ns | 0.48 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 18.37 | 81.19 ns | 81.36 ns | 0.41 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 42.35 | 98.06 ns | 98.27 ns | 0.44 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 97.61 | 137.2 ns | 137.4 ns | 0.29 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 225 | 227.7 ns | 227.9 ns | 0.10 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 518.6 | 433.3 ns | 433.4 ns | 0.03 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 1195 | 849.8 ns | 850.2 ns | 0.10 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 2756 | 1.648 us | 1.649 us | 0.11 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 6352 | 3.118 us | 3.119 us | 0.05 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 1.464e+04 | 5.658 us | 5.66 us | 0.05 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 2.42e+04 | 7.863 us | 7.866 us | 0.07 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 3.375e+04 | 9.622 us | 9.625 us | 0.07 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 5.577e+04 | 12.65 us | 12.65 us | 0.09 |
| tt_025C_0v50 sky130_fd_sc_hd__einvn_1 TE_B-Z/three_state_disable/rise | 7.78e+04 | 14.78 us | 14.78 us | 0.09 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.01 | 422.4 ns | 423 ns | 0.29 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.02305 | 422.4 ns | 423 ns | 0.28 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.05313 | 422.4 ns | 423 ns | 0.28 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.1225 | 422.5 ns | 423.1 ns | 0.28 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.2823 | 422.6 ns | 423.2 ns | 0.29 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 0.6507 | 422.8 ns | 423.4 ns | 0.29 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 1.5 | 423.4 ns | 424 ns | 0.28 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 3.458 | 424.7 ns | 425.3 ns | 0.29 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 7.97 | 427.6 ns | 428.3 ns | 0.29 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 18.37 | 434.6 ns | 435.2 ns | 0.29 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 42.35 | 450.5 ns | 451.1 ns | 0.29 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 97.61 | 487.3 ns | 487.9 ns | 0.27 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 225 | 573.1 ns | 573.9 ns | 0.28 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 518.6 | 772.9 ns | 773.8 ns | 0.25 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 1195 | 1.228 us | 1.229 us | 0.14 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 2756 | 2.205 us | 2.205 us | 0.02 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 6352 | 4.119 us | 4.119 us | 0.03 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 1.464e+04 | 7.694 us | 7.696 us | 0.04 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 3.375e+04 | 14.05 us | 14.05 us | 0.05 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/fall | 7.78e+04 | 24.61 us | 24.62 us | 0.07 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.01 | 19.03 ns | 19.03 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.02305 | 19.03 ns | 19.03 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.05313 | 19.03 ns | 19.03 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.1225 | 19.02 ns | 19.02 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.2823 | 19.01 ns | 19.01 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 0.6507 | 18.97 ns | 18.97 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 1.5 | 18.9 ns | 18.9 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 3.458 | 18.75 ns | 18.75 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 7.97 | 18.49 ns | 18.49 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 18.37 | 18.35 ns | 18.35 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 21.37 | 18.51 ns | 18.51 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 24.37 | 17.45 ns | 17.45 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 30.36 | 14.77 ns | 14.77 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 42.35 | 8.881 ns | 8.881 ns | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 56.16 | 1.737 ns | 1.742 ns | 0.49 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 57.89 | 823.6 ps | 839.2 ps | 3.71 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 59.62 | -97.98 ps | -74.38 ps | 63.48 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 63.07 | -1.863 ns | -1.827 ns | 4.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 69.98 | -5.402 ns | -5.284 ns | 4.47 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 97.61 | -19.09 ns | -18.9 ns | 2.03 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 225 | -79.4 ns | -79.13 ns | 0.69 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 518.6 | -215.2 ns | -214.9 ns | 0.20 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 1195 | -527 ns | -526.9 ns | 0.04 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 2756 | -1.245 us | -1.245 us | 0.01 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 6352 | -2.901 us | -2.901 us | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 1.464e+04 | -6.717 us | -6.717 us | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 3.375e+04 | -15.51 us | -15.51 us | 0.00 |
| tt_025C_0v50 sky130_fd_sc_hd__einvp_2 TE-Z/three_state_disable/rise | 7.78e+04 | -35.79 us | -35.79 us | 0.00 |
