# ------------------------------------------------------------------------------
# paths.tcl  OpenSTA timing of one short or seven-stage path
# ------------------------------------------------------------------------------

foreach name {LIBERTY NETLIST DESIGN SIDES PINS SLEW LOADS OUTPUT} {
    if {![info exists ::env(OMNIARC_$name)]} {
        puts "Error: OMNIARC_$name is not set"
        exit 1
    }
}

# design
read_liberty $::env(OMNIARC_LIBERTY)
read_verilog $::env(OMNIARC_NETLIST)
link_design $::env(OMNIARC_DESIGN)

# held side inputs
foreach {port value} $::env(OMNIARC_SIDES) {
    set_case_analysis $value [get_ports $port]
}
foreach pin $::env(OMNIARC_PINS) {
    set_disable_timing [get_pins $pin]
}

# drive and load
set_input_delay 0 [get_ports in]
set_input_transition $::env(OMNIARC_SLEW) [get_ports in]
foreach {port load} $::env(OMNIARC_LOADS) {
    set_load $load [get_ports $port]
}

# both edges
foreach edge {rise fall} {
    puts "omniarc sta begin $edge"
    report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports $::env(OMNIARC_OUTPUT)] \
        -format json
    puts "omniarc sta end $edge"
}
