# Statistical arrival through a chain of cells

# read settings from the environment
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "pocv.tcl: $name is not set"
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
set mode [setting WARMVT_POCV_MODE]
set quantile [setting WARMVT_POCV_QUANTILE]
# WARMVT_TIES holds pairs of instance pin and level, and is empty for a chain without side pins.
if {![info exists ::env(WARMVT_TIES)]} {
    error "pocv.tcl: WARMVT_TIES is not set"
}
set ties $::env(WARMVT_TIES)

# pick the statistical mode
# OpenSTA reports a stage's spread as sigma in normal mode and std_dev in skew_normal mode.
set spreads {normal sigma skew_normal std_dev}
if {![dict exists $spreads $mode]} {
    error "pocv.tcl: WARMVT_POCV_MODE is $mode, not normal or skew_normal"
}
if {![string is double -strict $quantile] || $quantile <= 0} {
    error "pocv.tcl: WARMVT_POCV_QUANTILE is $quantile, not a positive number"
}
set spread [dict get $spreads $mode]
set sta_pocv_mode $mode
set sta_pocv_quantile $quantile
puts [format "warmvt pocv %s %s" [sta::pocv_mode] [sta::pocv_quantile]]

# read and link
read_liberty $liberty
set_cmd_units -time ns -capacitance pF
read_verilog $netlist
link_design $top

# check the side pins
if {[llength $ties] % 2 != 0} {
    error "pocv.tcl: WARMVT_TIES holds an odd number of words"
}
foreach {pin level} $ties {
    set found [sta::pin_sim_logic_value [get_pins $pin]]
    if {$found ne $level} {
        error "pocv.tcl: $pin is $found, not tied to $level"
    }
}

# drive the input and load the output
set_input_delay 0 [get_ports $input]
set_input_transition $transition [get_ports $input]
set_load $load [get_ports $output]

# capture a command's report
# sta::with_output_to_variable swallows an error in its body, so the redirect is ended here
# and the error raised again.
proc captured {body} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $body} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        error $message
    }
    return $text
}

# report arrival and stage spreads per path and output edge
# data_arrival_time is in seconds, and the report is in the command units (ns). In both
# statistical modes data_arrival_time carries the quantile arrival that the report prints,
# which is checked on every path, since report_checks -format json does not.
foreach path_delay {max min} {
    foreach edge {rise fall} marker {^ v} {
        set selection [list -unconstrained -path_delay $path_delay -${edge}_to [get_ports $output]]
        set ends [find_timing_paths {*}$selection]
        if {[llength $ends] != 1} {
            error "pocv.tcl: [llength $ends] $path_delay paths to $output $edge"
        }
        set end [lindex $ends 0]
        if {[$end end_transition] ne $marker} {
            error "pocv.tcl: $path_delay path to $output $edge ends [$end end_transition]"
        }
        set arrival [$end data_arrival_time]
        if {![string is double -strict $arrival] || abs($arrival) > 1.0} {
            error "pocv.tcl: $path_delay arrival $arrival to $output $edge"
        }

        # read the text report of the same path
        set text [captured {report_checks {*}$selection -fields {slew variation input_pin} -digits 9}]
        set reported {}
        set stages {}
        foreach line [split $text "\n"] {
            if {[regexp {^\s*(-?[0-9]+\.[0-9]+)\s+data arrival time$} $line -> value]} {
                lappend reported $value
            } elseif {[regexp "^\\s*(-?\[0-9\]+\\.\[0-9\]+)\\s+$spread\$" $line -> value]} {
                lappend stages $value
            }
        }
        if {[llength $reported] != 1} {
            error "pocv.tcl: $path_delay report to $output $edge holds [llength $reported] data arrival times"
        }
        set reported [expr {[lindex $reported 0] * 1e-9}]
        if {abs($arrival - $reported) > 1e-5 * abs($reported) + 1e-18} {
            error "pocv.tcl: $path_delay data_arrival_time $arrival s to $output $edge is not the report's $reported s"
        }

        puts [format "warmvt arrival %s %s %.9e" $path_delay $edge $arrival]
        set stage 0
        foreach value $stages {
            incr stage
            puts [format "warmvt spread %s %s %d %.9e" $path_delay $edge $stage [expr {$value * 1e-9}]]
        }
    }
}
puts "warmvt done"
