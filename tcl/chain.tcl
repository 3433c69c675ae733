# Chain settings and set-up shared by path.tcl and pocv.tcl

# read a setting from the environment
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$::script: $name is not set"
    }
    return $::env($name)
}

# read the chain's settings
proc chain_settings {} {
    foreach {variable name} {liberty WARMVT_LIBERTY netlist WARMVT_NETLIST top WARMVT_TOP input WARMVT_INPUT
                             output WARMVT_OUTPUT transition WARMVT_TRANSITION load WARMVT_LOAD} {
        set ::$variable [setting $name]
    }
    # WARMVT_TIES holds pairs of instance pin and level, and is empty for a chain without side pins.
    if {![info exists ::env(WARMVT_TIES)]} {
        error "$::script: WARMVT_TIES is not set"
    }
    set ::ties $::env(WARMVT_TIES)
}

# read, link, check the side pins, drive the input and load the output
# The netlist ties the side pins to 1'b0 and 1'b1; a tie that does not reach its pin would
# leave a side input free and let OpenSTA time a path through it. No parasitics and no
# wire load model are given, so every net is a lumped pin load.
proc load_chain {} {
    read_liberty $::liberty
    set_cmd_units -time ns -capacitance pF
    read_verilog $::netlist
    link_design $::top
    if {[llength $::ties] % 2 != 0} {
        error "$::script: WARMVT_TIES holds an odd number of words"
    }
    foreach {pin level} $::ties {
        set found [sta::pin_sim_logic_value [get_pins $pin]]
        if {$found ne $level} {
            error "$::script: $pin is $found, not tied to $level"
        }
    }
    set_input_delay 0 [get_ports $::input]
    set_input_transition $::transition [get_ports $::input]
    set_load $::load [get_ports $::output]
}
