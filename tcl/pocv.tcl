# Statistical arrival through a chain of cells

# read the settings
set script pocv.tcl
source [file join [file dirname [info script]] chain.tcl]
chain_settings
set mode [setting WARMVT_POCV_MODE]
set quantile [setting WARMVT_POCV_QUANTILE]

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

# read, link and drive the chain
load_chain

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
