# Liberty samples

ensub__tt_025C_1v80.lib holds sky130_fd_sc_hd__einvp_2 and sky130_fd_sc_hd__ebufn_2 as `ensub liberty` wrote them in the cold `make check WORKERS=2` run of reports/ci-budget.md (fresh clone at commit 3e43808, 2026-12-19, configs/ci.toml). The two cell groups and the header were cut from the six-cell library of that run with `ensub.kit.cut_liberty`, and nothing else was changed. Each cell has its A to Z, three_state_enable and three_state_disable tables, pin capacitances and leakage. `signoff run signoff/kit.toml` gave SIGNOFF OPEN on the whole library, with only the arcs items that stand as 'tool:' rows in signoff/pending open.
