# Two-stage path and the load index convention

We time u1 sky130_fd_sc_hd__einvp_2 (A = in, TE = 1, Z = mid) driving u2 sky130_fd_sc_hd__ebufn_2 (A = mid, TE_B = 0, Z = out)
at tt_025C_1v80, input slew 100 ps on in, external load on out only. The "total" library's benches
place index_2 minus C_Z on Z, the "external" library's place the whole index_2; OpenSTA adds the driver's Z pin
capacitance to each net under both. The reference is ngspice on the chain of the two Magic netlists, input shaped by
the kit's driver waveform. Arrivals run from 50 % of in to 50 % of the node; error is STA minus ngspice over ngspice.

Run: ensub --config configs/variant_rc_wires.toml twostage at cb67474, 2026-12-20 (the rc_wires netlists) (`ensub --config configs/variant_rc_wires.toml --workers 2 twostage`, Sun Dec 20 23:58:14 UTC 2026).
Libraries: total `build/variants/rc_wires/lib/ensub__tt_025C_1v80.lib` (sha256 9cb3385accfb), external `build/variants/rc_wires/twostage/external/lib/ensub__tt_025C_1v80.lib` (sha256 9a7493a59bdf).

## Arrival at out

| load on out (fF) | out edge | STA total (ps) | STA external (ps) | ngspice (ps) | error total | error external |
|---|---|---|---|---|---|---|
| 10 | rise | 264.9 | 308.6 | 270.0 | -1.9 % | +14.3 % |
| 10 | fall | 204.4 | 225.6 | 207.7 | -1.6 % | +8.6 % |
| 2 | rise | 196.2 | 241.0 | 201.3 | -2.5 % | +19.7 % |
| 2 | fall | 172.2 | 196.4 | 175.2 | -1.7 % | +12.1 % |

## Arrival at mid (u1/Z)

| load on out (fF) | out edge | STA total (ps) | STA external (ps) | ngspice (ps) | error total | error external |
|---|---|---|---|---|---|---|
| 10 | rise | 83.6 | 100.6 | 83.0 | +0.6 % | +21.1 % |
| 10 | fall | 43.5 | 53.5 | 42.8 | +1.8 % | +25.2 % |
| 2 | rise | 83.6 | 100.6 | 83.0 | +0.6 % | +21.1 % |
| 2 | fall | 43.5 | 53.5 | 42.8 | +1.8 % | +25.2 % |

Largest error over both tables: total 2.5 %,
external 25.2 %.
