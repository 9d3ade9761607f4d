library ("sky130_fd_sc_hd__tt_025C_1v80") {
    voltage_unit : "1V";
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    cell ("sky130_fd_sc_hd__einvp_2") {
        area : 10.0096;
    }
}
