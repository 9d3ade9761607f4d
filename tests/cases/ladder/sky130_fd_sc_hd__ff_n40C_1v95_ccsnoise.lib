library ("sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise") {
    voltage_unit : "1V";
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.9500000000);
    cell ("sky130_fd_sc_hd__einvp_2") {
        area : 10.0096;
    }
}
