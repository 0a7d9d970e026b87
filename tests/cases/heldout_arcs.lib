library ("anvil_spread_case__heldout_arcs") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    lu_table_template ("constraint_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1.0, 2.0, 3.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                ocv_sigma_rise_constraint ("constraint_3_3") {
                    sigma_type : "early";
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.02, 0.4, 1.1");
                    values ("0.0031, 0.0032, 0.0033", \
                        "0.0034, 0.0035, 0.0036", \
                        "0.0037, 0.0038, 0.0039");
                }
                ocv_sigma_rise_constraint ("constraint_3_3") {
                    sigma_type : "late";
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.02, 0.4, 1.1");
                    values ("0.0041, 0.0042, 0.0043", \
                        "0.0044, 0.0045, 0.0046", \
                        "0.0047, 0.0048, 0.0049");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                ocv_sigma_cell_rise ("del_1_3_3") {
                    sigma_type : "early";
                    index_1 ("0.02, 0.3, 1.2");
                    index_2 ("0.002, 0.03, 0.15");
                    values ("0.0041, 0.0052, 0.0093", \
                        "0.0047, 0.0061, 0.0102", \
                        "0.0069, 0.0084, 0.0131");
                }
                ocv_sigma_cell_rise ("del_1_3_3") {
                    sigma_type : "late";
                    index_1 ("0.02, 0.3, 1.2");
                    index_2 ("0.002, 0.03, 0.15");
                    values ("0.0045, 0.0057, 0.0101", \
                        "0.0051, 0.0066, 0.0111", \
                        "0.0074, 0.0091, 0.0142");
                }
            }
        }
    }
}
