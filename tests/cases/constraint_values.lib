library ("anvil_spread_case__constraints") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    lu_table_template ("constraint_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1.0, 2.0, 3.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    lu_table_template ("constraint_3") {
        variable_1 : "related_pin_transition";
        index_1 ("1.0, 2.0, 3.0");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.02, 0.4, 1.1");
                    values ("0.111, 0.112, 0.113", \
                        "0.121, 0.122, 0.123", \
                        "0.131, 0.132, 0.133");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.211, 0.222, 0.233");
                }
            }
        }
    }
}
