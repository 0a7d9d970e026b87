# Flop to flop path timing
#
# Run with `sta -no_init -no_splash -exit sta/path.tcl`. Inputs come from the environment:
#   STA_LIBERTY       Liberty file to time with (required)
#   STA_NETLIST       Verilog netlist of module path_dfrtp (path_dfrtp.v beside this script)
#   STA_CLOCK_SLEW    input transition of port clk in ns (0.1)
#   STA_WIRE_LOAD     wire capacitance on net launch_q in pF (0.01)
#   STA_CLOCK_PERIOD  clock period in ns (10)
# Results are printed as `name = value` lines in ns: arrival_rise, arrival_fall, setup_slack.

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

proc number {name default} {
    set value [setting $name $default]
    if {![string is double -strict $value] || $value < 0} {
        error "$name is not a non-negative number: $value"
    }
    return $value
}

# inputs
set here [file dirname [file normalize [info script]]]
set liberty [setting STA_LIBERTY ""]
set netlist [setting STA_NETLIST [file join $here path_dfrtp.v]]
set clock_slew [number STA_CLOCK_SLEW 0.1]
set wire_load [number STA_WIRE_LOAD 0.01]
set clock_period [number STA_CLOCK_PERIOD 10]
foreach file [list $liberty $netlist] {
    if {![file readable $file]} {
        error "cannot read $file"
    }
}

# design
read_liberty $liberty
read_verilog $netlist
link_design path_dfrtp
set_cmd_units -time ns -capacitance pF

# constraints
create_clock -name clk -period $clock_period [get_ports clk]
set_input_transition $clock_slew [get_ports clk]
set wire [get_nets launch_q]
if {[llength $wire] != 1} {
    error "net launch_q not found in $netlist"
}
set_load $wire_load $wire

# Propagate the clock so that the input transition of port clk reaches the flop
# CLK pins, because an ideal clock carries only its own set_clock_transition.
set_propagated_clock [get_clocks clk]

# arrivals at capture/D
set capture_d [get_pins capture/D]
foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_to $capture_d -path_delay max -group_path_count 1]
    if {[llength $ends] != 1} {
        error "no $edge path to capture/D"
    }
    set last [lindex [get_property [lindex $ends 0] points] end]
    set arrival [get_property $last arrival]
    if {![string is double -strict $arrival]} {
        error "arrival of the $edge edge at capture/D is not a number: $arrival"
    }
    puts "arrival_$edge = $arrival"
}

# setup slack
set slack [get_property $capture_d slack_max]
if {![string is double -strict $slack]} {
    error "setup slack at capture/D is not a number: $slack"
}
puts "setup_slack = $slack"
