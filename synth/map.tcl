# Counter flop mapping
#
# Run with `yosys -c synth/map.tcl` in the folder that is to receive the results.
# MAP_LIBERTY names the Liberty file whose flip-flops are used (required).
# The mapped netlist is written to mapped.v and the cell count to stat.json.

if {![info exists ::env(MAP_LIBERTY)] || $::env(MAP_LIBERTY) eq ""} {
    error "MAP_LIBERTY is not set"
}
set liberty $::env(MAP_LIBERTY)
if {![file readable $liberty]} {
    error "Liberty file not readable: $liberty"
}
set here [file dirname [file normalize [info script]]]

# read and synthesise
yosys read_verilog [file join $here counter.v]
yosys synth -top counter

# flops to library cells
yosys dfflibmap -liberty $liberty

# Map the logic to generic gates, because the library holds only sequential cells.
yosys abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX
yosys opt_clean

# results
yosys write_verilog -noattr mapped.v
yosys tee -q -o stat.json stat -json
