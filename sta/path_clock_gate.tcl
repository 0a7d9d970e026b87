# Clock gate into a flop clock

source [file join [file dirname [file normalize [info script]]] paths.tcl]

read_chain path_clock_gate {sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__dfrtp_1}

# Hold GATE high, so that GCLK follows CLK through the clock gate.
hold_constant gate 1

# wires
wire_load gclk
wire_load q

# Constrain port q, so that the path through flop/Q is a timed path.
set_output_delay 0 -clock clk [get_ports q]

# arrivals at flop/Q, the propagated clock carrying CLK to GCLK
report_arrivals through flop/Q {flop/Q q}
