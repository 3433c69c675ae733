# Arrival through a chain of cells

# read the settings, then read, link and drive the chain
set script path.tcl
source [file join [file dirname [info script]] chain.tcl]
chain_settings
load_chain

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
