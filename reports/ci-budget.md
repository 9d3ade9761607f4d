# CI budget

Stage times of `make check WORKERS=2` in a fresh clone on this machine (8 cores, two ngspice workers), 2026-12-19, at commit "Capacitors in a fixed order, so the cache survives a new extraction". The cold run starts with no .venv and no build/; the warm run follows it in the same folder with the cache in place. This is a benchmark, not a timed test.

| stage | cold (s) | warm (s) |
|---|---|---|
| install (.venv, pip) | 42 | 0 |
| extract | 3 | 3 |
| characterise (187 decks simulated cold, 309 from the cache warm) | 177 | 2 |
| liberty | 2 | 2 |
| check outcap | 2 | 2 |
| check options | 9 | 2 |
| signoff run signoff/kit.toml | 9 | 8 |
| check arcs (stand-in) | 10 | 2 |
| pytest (68 tests) | 6 | 6 |
| whole `make check` | 260 | 27 |

## Per cell

Characterisation of one cell alone at tt_025C_1v80 with `--workers 2`, cold cache, same day and commit:

| cell | devices | decks simulated | time (s) |
|---|---|---|---|
| sky130_fd_sc_hd__einvp_2 | 10 | 115 | 111 |
| sky130_fd_sc_hd__ebufn_2 | 12 | 72 | 74 |

einvp_2 costs more than ebufn_2 because refinement added slew and load points to its fall tables (10 by 12 and 12 by 12 against the kit's 7 by 7).

## Six cells

`ensub --config configs/ensub.toml --workers 4 run` (all six cells at tt_025C_1v80, extraction to checks) took 7 min 24 s with four workers on the same day, at commit "Two-stage path measurement, tests, documents, pending list". Its outcap and arcs checks passed. The other four cells are not yet in the sign-off configuration.
