# Two-stage path and the load index convention

We time u1 sky130_fd_sc_hd__einvp_2 (A = in, TE = 1, Z = mid) driving u2 sky130_fd_sc_hd__ebufn_2 (A = mid, TE_B = 0, Z = out)
at tt_025C_1v80, input slew 100 ps on in, external load on out only. The "total" library's benches
place index_2 minus C_Z on Z, the "external" library's place the whole index_2; OpenSTA adds the driver's Z pin
capacitance to each net under both. The reference is ngspice on the chain of the two Magic netlists, input shaped by
the kit's driver waveform. Arrivals run from 50 % of in to 50 % of the node; error is STA minus ngspice over ngspice.

Run: `ensub --config configs/ci.toml --workers 6 twostage`, Sat Dec 19 21:05:26 UTC 2026.
Libraries: total `build/lib/ensub__tt_025C_1v80.lib` (sha256 e1b308b01c1d), external `build/twostage/external/lib/ensub__tt_025C_1v80.lib` (sha256 fdfd5645b5be).

## Arrival at out

| load on out (fF) | out edge | STA total (ps) | STA external (ps) | ngspice (ps) | error total | error external |
|---|---|---|---|---|---|---|
| 10 | rise | 260.2 | 300.5 | 263.9 | -1.4 % | +13.9 % |
| 10 | fall | 203.3 | 223.0 | 205.0 | -0.8 % | +8.8 % |
| 2 | rise | 192.9 | 234.3 | 196.6 | -1.9 % | +19.2 % |
| 2 | fall | 171.1 | 194.1 | 172.4 | -0.7 % | +12.5 % |

## Arrival at mid (u1/Z)

| load on out (fF) | out edge | STA total (ps) | STA external (ps) | ngspice (ps) | error total | error external |
|---|---|---|---|---|---|---|
| 10 | rise | 79.8 | 95.4 | 77.8 | +2.6 % | +22.6 % |
| 10 | fall | 39.5 | 48.9 | 37.9 | +4.2 % | +29.0 % |
| 2 | rise | 79.8 | 95.4 | 77.8 | +2.6 % | +22.6 % |
| 2 | fall | 39.5 | 48.9 | 37.9 | +4.2 % | +29.0 % |

Largest error over both tables: total 4.2 %,
external 29.0 %.
