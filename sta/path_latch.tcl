# Flop, transparent latch, flop

source [file join [file dirname [file normalize [info script]]] paths.tcl]

read_chain path_latch {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlxtn_1}

# Hold GATE_N low, so that the latch enable evaluates to a constant 1 and
# OpenSTA times D to Q as a combinational arc instead of a latch borrow.
hold_constant gate_n 0

# wires
wire_load launch_q
wire_load latch_q

# arrivals at capture/D
report_arrivals to capture/D {launch/Q latch/D latch/Q capture/D}
