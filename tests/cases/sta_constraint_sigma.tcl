# Constraint sigma in OpenSTA

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc number {name} {
    set value [setting $name]
    if {![string is double -strict $value] || $value < 0} {
        error "$name is not a number of zero or more: $value"
    }
    return $value
}

# Print one line of report_arrival or report_required with its variance.
proc variance {kind pin} {
    sta::redirect_string_begin
    set failed [catch {report_$kind -report_variance -digits 6 [get_pins $pin]} message]
    set text [string trim [sta::redirect_string_end]]
    if {$failed} {
        error "report_$kind at $pin failed: $message"
    }
    if {[llength [split $text "\n"]] != 1} {
        error "report_$kind at $pin printed [llength [split $text "\n"]] lines, not one"
    }
    puts "${kind}_variance = $text"
}

set liberty [setting STA_LIBERTY]
set netlist [setting STA_NETLIST]
set reports [setting STA_REPORTS]
foreach file [list $liberty $netlist] {
    if {![file readable $file]} {
        error "cannot read $file"
    }
}
if {![file isdirectory $reports]} {
    error "report folder missing: $reports"
}
set clock_slew [number STA_CLOCK_SLEW]
set data_slew [number STA_DATA_SLEW]
set load [number STA_LOAD]
set quantile [number STA_POCV_QUANTILE]

# Choose the mode before the library is read, because it decides what every arc delay holds.
set ::sta_pocv_mode normal
puts "pocv_mode = $::sta_pocv_mode"

# library and design
read_liberty $liberty
if {[llength [get_lib_cells -quiet */sky130_fd_sc_hd__dfrtp_1]] != 1} {
    error "$liberty holds no single cell sky130_fd_sc_hd__dfrtp_1"
}
read_verilog $netlist
link_design sta_constraint_sigma
set_cmd_units -time ns -capacitance pF

# ideal clock
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition $clock_slew [get_clocks clk]

# ports
set_input_delay 1 -clock clk [get_ports d]
set_input_transition $data_slew [get_ports d]
set_load $load [get_ports q]
set_output_delay 0 -clock clk [get_ports q]

# sigma held at flop/Q and at the checks of flop/D
variance arrival flop/Q
variance required flop/D

# Report each path at the quantile and at quantile 0, which gives the mean.
foreach {tag value} [list pocv $quantile mean 0] {
    set ::sta_pocv_quantile $value
    puts "quantile_$tag = [sta::pocv_quantile]"
    foreach edge {rise fall} {
        report_checks -${edge}_to [get_ports q] -path_delay max -format full \
            -fields {capacitance slew} -digits 6 > [file join $reports q_${edge}_$tag.rpt]
    }
    report_checks -rise_to [get_pins flop/D] -path_delay max -format full \
        -fields {capacitance slew} -digits 6 > [file join $reports setup_rise_$tag.rpt]
}
