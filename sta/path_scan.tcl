# Scan clock gate, scan flop, enable flop

source [file join [file dirname [file normalize [info script]]] paths.tcl]

read_chain path_scan {sky130_fd_sc_hd__sdlclkp_2 sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__edfxtp_1}

# Hold GATE high and SCE low, so that GCLK follows CLK through the clock gate and the scan flop
# stores D. Hold DE high, so that the enable flop takes D.
hold_constant gate 1
hold_constant sce 0
hold_constant de 1

# wires
wire_load gclk
wire_load launch_q

# arrivals at capture/D, the propagated clock carrying CLK to GCLK
report_arrivals to capture/D {launch/Q capture/D}
