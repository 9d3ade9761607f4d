library ("ensub_sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.2");
    }
    cell ("sky130_fd_sc_hd__einvp_2") {
        area : 8.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0048;
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.0039;
        }
        pin ("Z") {
            direction : "output";
            capacitance : 0.0019;
            function : "(!A)";
            three_state : "(!TE)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") { values ("0.021, 1.12", "0.095, 1.35"); }
                cell_fall ("del_2_2") { values ("0.017, 0.64", "0.081, 0.89"); }
                rise_transition ("del_2_2") { values ("0.015, 2.05", "0.102, 2.07"); }
                fall_transition ("del_2_2") { values ("0.011, 1.03", "0.079, 1.06"); }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_2_2") { values ("0.047, 1.16", "0.138, 1.41"); }
                cell_fall ("del_2_2") { values ("0.032, 0.66", "0.125, 0.93"); }
                rise_transition ("del_2_2") { values ("0.016, 2.05", "0.105, 2.08"); }
                fall_transition ("del_2_2") { values ("0.012, 1.03", "0.083, 1.07"); }
            }
        }
    }
}
