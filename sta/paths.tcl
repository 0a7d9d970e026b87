# Timed path helpers

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc number {name {zero 0}} {
    set value [setting $name]
    if {![string is double -strict $value] || $value < 0 || ($value == 0 && !$zero)} {
        error "$name is not a number above zero: $value"
    }
    return $value
}

# Read the library and the chain netlist, and clock the chain from port clk.
proc read_chain {module cells} {
    set liberty [setting STA_LIBERTY]
    set netlist [setting STA_NETLIST]
    foreach file [list $liberty $netlist] {
        if {![file readable $file]} {
            error "cannot read $file"
        }
    }

    # Choose the delay model before any timing, because the mode decides what every arc delay holds.
    set mode [setting STA_POCV_MODE]
    if {$mode ni {scalar normal}} {
        error "STA_POCV_MODE is not scalar or normal: $mode"
    }
    set ::sta_pocv_mode $mode

    # library and design
    read_liberty $liberty
    foreach cell $cells {
        if {[llength [get_lib_cells -quiet */$cell]] != 1} {
            error "$liberty holds no single cell $cell"
        }
    }
    read_verilog $netlist
    link_design $module
    set_cmd_units -time ns -capacitance pF

    # clock
    create_clock -name clk -period [number STA_CLOCK_PERIOD] [get_ports clk]
    set_input_transition [number STA_CLOCK_SLEW] [get_ports clk]

    # Propagate the clock so that the slew of port clk and every cell on the clock
    # net reach the flop CLK pins, because an ideal clock arrives at zero.
    set_propagated_clock [get_clocks clk]
}

proc hold_constant {port value} {
    set found [get_ports -quiet $port]
    if {[llength $found] != 1} {
        error "port $port not found"
    }
    set_case_analysis $value $found
}

proc wire_load {net} {
    set found [get_nets -quiet $net]
    if {[llength $found] != 1} {
        error "net $net not found"
    }
    set_load [number STA_WIRE_LOAD 1] $found
}

# Print the arrival of each edge at pin on the worst path found by option (to or through),
# after checking that the path runs through exactly the pins given.
proc report_arrivals {option pin pins} {
    foreach edge {rise fall} {
        set ends [find_timing_paths -${edge}_$option [get_pins $pin] -path_delay max -group_path_count 1]
        if {[llength $ends] != 1} {
            error "no $edge path $option $pin"
        }
        set found {}
        set arrival ""
        foreach point [get_property [lindex $ends 0] points] {
            set name [get_full_name [get_property $point pin]]
            lappend found $name
            if {$name eq $pin} {
                set arrival [get_property $point arrival]
            }
        }
        if {$found ne $pins} {
            error "the $edge path $option $pin runs through {$found}, not {$pins}"
        }
        if {![string is double -strict $arrival]} {
            error "arrival of the $edge edge at $pin is not a number: $arrival"
        }
        puts "arrival_$edge = $arrival"
    }

    # In normal mode, report the mean and sigma of both edges as well.
    if {$::sta_pocv_mode eq "normal"} {
        # Capture the report with redirect_string, because with_output_to_variable runs its body in
        # its own scope and swallows any error.
        sta::redirect_string_begin
        set failed [catch {report_arrival -report_variance -digits 6 [get_pins $pin]} message]
        set text [sta::redirect_string_end]
        if {$failed} {
            error "report_arrival at $pin failed: $message"
        }
        foreach line [split [string trim $text] "\n"] {
            puts "arrival_variance = [string trim $line]"
        }
    }
}
