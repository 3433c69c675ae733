# Arrival through a chain of cells

# read settings from the environment
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "path.tcl: $name is not set"
    }
    return $::env($name)
}

set liberty [setting WARMVT_LIBERTY]
set netlist [setting WARMVT_NETLIST]
set top [setting WARMVT_TOP]
set input [setting WARMVT_INPUT]
set output [setting WARMVT_OUTPUT]
set transition [setting WARMVT_TRANSITION]
set load [setting WARMVT_LOAD]
# WARMVT_TIES holds pairs of instance pin and level, and is empty for a chain without side pins.
if {![info exists ::env(WARMVT_TIES)]} {
    error "path.tcl: WARMVT_TIES is not set"
}
set ties $::env(WARMVT_TIES)

# read and link
read_liberty $liberty
set_cmd_units -time ns -capacitance pF
read_verilog $netlist
link_design $top

# check the side pins
# The netlist ties them to 1'b0 and 1'b1; a tie that does not reach the pin would
# leave a side input free and let OpenSTA time a path through it.
if {[llength $ties] % 2 != 0} {
    error "path.tcl: WARMVT_TIES holds an odd number of words"
}
foreach {pin level} $ties {
    set found [sta::pin_sim_logic_value [get_pins $pin]]
    if {$found ne $level} {
        error "path.tcl: $pin is $found, not tied to $level"
    }
}

# drive the input and load the output
# No parasitics and no wire load model are given, so every net is a lumped pin load.
set_input_delay 0 [get_ports $input]
set_input_transition $transition [get_ports $input]
set_load $load [get_ports $output]

# report arrival per output edge
# data_arrival_time is in seconds whatever the command units are.
foreach edge {rise fall} marker {^ v} {
    set ends [find_timing_paths -unconstrained -path_delay max -${edge}_to [get_ports $output]]
    if {[llength $ends] != 1} {
        error "path.tcl: [llength $ends] paths to $output $edge"
    }
    set end [lindex $ends 0]
    if {[$end end_transition] ne $marker} {
        error "path.tcl: path to $output $edge ends [$end end_transition]"
    }
    set arrival [$end data_arrival_time]
    if {![string is double -strict $arrival] || abs($arrival) > 1.0} {
        error "path.tcl: arrival $arrival to $output $edge"
    }
    puts [format "warmvt arrival %s %.9e" $edge $arrival]
}
puts "warmvt done"
