# Liberty samples

Each file holds a few cells of one written library with its header, cut by `ensub liberty` into build/lib/sample/ for the cells that `[liberty.sample]` of configs/ensub.toml names, in that order. Nothing else is changed. signoff's rebuilt item compares each committed file with the one just cut (Liberty figures within 1 %), so a sample that no longer matches the build fails sign-off: signoff/kit.toml holds the kit corner's pair in every CI run and full run, and signoff/ladder-full.toml (written by `ensub signoff-scope full`) holds the rung's pair in the full run.

| file | cells | copied from |
|---|---|---|
| ensub__tt_025C_1v80.lib | sky130_fd_sc_hd__einvp_2, sky130_fd_sc_hd__ebufn_2 | build/lib/sample/ of `ensub --config configs/ci.toml liberty` at commit 8959259, 2026-12-20, on the characterisation of 11fdb21 from its cache (0 decks simulated, the six-cell library's sha256 unchanged) |
| ensub__tt_025C_0v60.lib | sky130_fd_sc_hd__einvn_1 | build/lib/sample/ of `make run` on a fresh clone at commit 8959259, 2026-12-20 (configs/ensub.toml) |

Each cell has its A to Z, three_state_enable and three_state_disable tables, pin capacitances and leakage, except where a table stands in signoff/pending as left out. On the rung, max_capacitance and default_max_transition are those of the six-cell library.
