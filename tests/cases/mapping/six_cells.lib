/* Written for the mapping tests: the six cells' names, pins, functions, three_state and areas,
   and no timing. Areas are the cells' placement areas in um2. */
library ("mapping_cases") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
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
            function : "A";
            three_state : "(TE_B)";
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_8") {
        area : 26.2752;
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
            function : "A";
            three_state : "(TE_B)";
        }
    }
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
    cell ("sky130_fd_sc_hd__einvn_4") {
        area : 13.7632;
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
    cell ("sky130_fd_sc_hd__einvp_8") {
        area : 22.5216;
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
