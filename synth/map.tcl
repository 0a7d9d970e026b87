# Sequential cell mapping

if {![info exists ::env(MAP_LIBERTY)] || $::env(MAP_LIBERTY) eq ""} {
    error "MAP_LIBERTY is not set"
}
set liberty $::env(MAP_LIBERTY)
if {![file readable $liberty]} {
    error "Liberty file not readable: $liberty"
}
set here [file dirname [file normalize [info script]]]

# Read the library cells as blackboxes, so that the instantiated clock gates and scan flop stay one
# cell each. A full read_liberty stops at a clock gate, whose GCLK has a state_function and no function.
yosys read_liberty -lib $liberty

# read and synthesise
yosys read_verilog -sv [file join $here counter.v]
yosys synth -top counter

# flops and latches to library cells
yosys dfflibmap -liberty $liberty

# Map the logic to generic gates, because the library holds only sequential cells.
yosys abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX
yosys opt_clean

# results
yosys write_verilog -noattr mapped.v
yosys write_json netlist.json
yosys tee -q -o stat.json stat -json
