# Liberty samples

ensub__tt_025C_1v80.lib holds sky130_fd_sc_hd__einvp_2 and sky130_fd_sc_hd__ebufn_2 as `ensub liberty` wrote them in the cold `make check WORKERS=2` run of reports/ci-budget.md (fresh clone at commit 3e43808, 2026-12-19, configs/ci.toml). The two cell groups and the header were cut from the six-cell library of that run with `ensub.kit.cut_liberty`, and nothing else was changed. Each cell has its A to Z, three_state_enable and three_state_disable tables, pin capacitances and leakage. `signoff run signoff/kit.toml` gave SIGNOFF OPEN on the whole library, with only the arcs items that stand as 'tool:' rows in signoff/pending open.

ensub__tt_025C_0v60.lib holds sky130_fd_sc_hd__einvn_1 at the lowest rung built, tt_025C_0v60 (tt, 25 C, 0.60 V), as `ensub liberty` wrote it in the full run of reports/ladder.md (configs/ensub.toml, 2026-12-20). The cell group and the header were cut from the six-cell library of that run with `ensub.kit.cut_liberty`. Its slew axes run from 0.01 ns to 6.35 us, its three_state_disable arc is left out (the probe at its 1 to Z crossing missed, as signoff/pending lists), and max_capacitance and default_max_transition are those of the six-cell rung.
