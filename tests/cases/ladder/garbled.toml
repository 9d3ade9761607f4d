base = "ensub.toml"
cells = ["sky130_fd_sc_hd__einvp_2"]

[ladder
select = [0.80]
