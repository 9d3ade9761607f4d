# Liberty samples

ensub__tt_025C_1v80.lib was written by `ensub liberty` in the cold `make check WORKERS=2` run of reports/ci-budget.md (2026-12-19, configs/ci.toml). It holds sky130_fd_sc_hd__einvp_2 and sky130_fd_sc_hd__ebufn_2 at tt_025C_1v80, with the A to Z and three_state_enable tables, pin capacitances and leakage. The disable arcs and the other four cells are not in it yet. `signoff run signoff/kit.toml` gave SIGNOFF OPEN on it, with the arcs items that stand as 'tool:' rows in signoff/pending.
