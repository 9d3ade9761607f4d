/* Cut from six_cells.lib for the mapping tests: einvn_1 and einvp_2 only. */
library ("mapping_cases") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    cell ("sky130_fd_sc_hd__einvn_1") {
        area : 6.256;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Z") {
            direction : "output";
            function : "!A";
            three_state : "(TE_B)";
        }
    }
    cell ("sky130_fd_sc_hd__einvp_2") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Z") {
            direction : "output";
            function : "!A";
            three_state : "(!TE)";
        }
    }
}
