library ("anvil_spread_case__constraint_history") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    lu_table_template ("constraint_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1.0, 2.0, 3.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    cell ("sky130_fd_sc_hd__dlxtn_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "GATE_N";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0123, -0.0051, 0.0102", \
                        "-0.0087, 0.0016, 0.0189", \
                        "0.0034, 0.0121, 0.0274");
                }
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0211, 0.0347, 0.0622", \
                        "0.0298, 0.0433, 0.0719", \
                        "0.0455, 0.0601, 0.0903");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_4") {
        pin ("GATE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1432, 0.1687, 0.2311", \
                        "0.1565, 0.1802, 0.2468", \
                        "0.1893, 0.2150, 0.2874");
                }
            }
        }
    }
}
