library ("anvil_spread_case__heldout") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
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
