# Liberty samples

Each file holds a few cells of one written library with its header, cut by `ensub liberty` into build/lib/sample/ for the cells that `[liberty.sample]` of configs/ensub.toml names, in that order. Nothing else is changed. signoff's rebuilt item compares each committed file with the one just cut (Liberty figures within 1 %), so a sample that no longer matches the build fails sign-off: signoff/kit.toml holds the kit corner's pair in every CI run and full run, and signoff/ladder-full.toml (written by `ensub signoff-scope full`) holds the rung's pair in the full run.

| file | cells | copied from |
|---|---|---|
| ensub__tt_025C_1v80.lib | sky130_fd_sc_hd__einvp_2, sky130_fd_sc_hd__ebufn_2 | build/lib/sample/ of `ensub --config configs/ci.toml` extract, characterise and liberty at e93500c, 2026-12-21, on the `rc_wires` netlists with the point counts of the step study (doc/method.md, Time step) |
| ensub__tt_025C_0v60.lib | sky130_fd_sc_hd__einvn_1 | build/variants/sample_0v60/lib/sample/ of `ensub --config configs/sample_0v60.toml` extract, devices, characterise and liberty at a18d42f, 2026-12-21, on the `rc_wires` netlists with the point counts of the step study: einvn_1 at tt_025C_1v28 and tt_025C_0v60 alone, whose decks are those of the full run for that cell and rung |

Each cell has its A to Z, three_state_enable and three_state_disable tables, pin capacitances and leakage, except where a table stands in signoff/pending as left out. On the rung, max_capacitance and default_max_transition are those of the six-cell library.
