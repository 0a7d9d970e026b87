library ("anvil_spread_case__constraint_between") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    lu_table_template ("constraint_4_4") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1.0, 2.0, 3.0, 4.0");
        index_2 ("1.0, 2.0, 3.0, 4.0");
    }
    lu_table_template ("constraint_4") {
        variable_1 : "related_pin_transition";
        index_1 ("1.0, 2.0, 3.0, 4.0");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_4_4") {
                    index_1 ("0.01, 0.2, 0.5, 1.5");
                    index_2 ("0.02, 0.2, 0.4, 1.1");
                    values ("0.1012, 0.1102, 0.1202, 0.1553", \
                        "0.1056, 0.115, 0.1254, 0.1618", \
                        "0.1149, 0.1247, 0.1358, 0.1743", \
                        "0.1651, 0.1768, 0.1898, 0.2353");
                }
                fall_constraint ("constraint_4_4") {
                    index_1 ("0.01, 0.2, 0.5, 1.5");
                    index_2 ("0.02, 0.2, 0.4, 1.1");
                    values ("-0.0193, -0.0139, -0.0079, 0.0132", \
                        "-0.0175, -0.012, -0.0058, 0.0159", \
                        "-0.0153, -0.0095, -0.003, 0.0198", \
                        "-0.0133, -0.0065, 0.001, 0.0273");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_4") {
                    index_1 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.211, 0.2308, 0.265, 0.405");
                }
                fall_constraint ("constraint_4") {
                    index_1 ("0.01, 0.2, 0.5, 1.5");
                    values ("0.1808, 0.1972, 0.2275, 0.3675");
                }
            }
        }
    }
}
