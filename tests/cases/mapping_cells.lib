/*
 * Test input made for the mapping tests, not a characterised library.
 * It holds the pins and sequential groups of the six storage cells of the
 * study and no timing, capacitance, area or power.
 */
library ("anvil_spread_case__mapping") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0, "pf");

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
        }
        pin ("D") {
            direction : "input";
        }
        pin ("RESET_B") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    cell ("sky130_fd_sc_hd__edfxtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
        }
        pin ("D") {
            direction : "input";
        }
        pin ("DE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    cell ("sky130_fd_sc_hd__sdfxtp_2") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
        }
        pin ("D") {
            direction : "input";
        }
        pin ("SCD") {
            direction : "input";
        }
        pin ("SCE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
        }
    }

    cell ("sky130_fd_sc_hd__dlxtn_1") {
        latch ("IQ","IQ_N") {
            enable : "!GATE_N";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE_N") {
            direction : "input";
            clock : true;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    cell ("sky130_fd_sc_hd__dlclkp_4") {
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            clock_gate_clock_pin : true;
        }
        pin ("GATE") {
            direction : "input";
            clock_gate_enable_pin : true;
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : true;
            state_function : "(CLK*M0)";
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
        }
    }

    cell ("sky130_fd_sc_hd__sdlclkp_2") {
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        statetable ("CLK GATE SCE", "M0") {
            table : "L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            clock_gate_clock_pin : true;
        }
        pin ("GATE") {
            direction : "input";
            clock_gate_enable_pin : true;
        }
        pin ("SCE") {
            direction : "input";
            clock_gate_test_pin : true;
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : true;
            state_function : "(CLK*M0)";
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
        }
    }
}
