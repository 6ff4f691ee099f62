# ------------------------------------------------------------------------------
# chain.tcl  OpenSTA timing of the six-cell chain
# ------------------------------------------------------------------------------

# The caller sets OMNIARC_LIBERTY, OMNIARC_NETLIST, OMNIARC_SPEF, OMNIARC_SDF
# (empty for none), OMNIARC_SIDES (port value pairs), OMNIARC_TIMED (side
# ports driven like port in), OMNIARC_SLEW in ns, OMNIARC_LOAD in pF and
# OMNIARC_ARCS (the from and to pins of each stage).
foreach name {LIBERTY NETLIST SPEF SDF SIDES TIMED SLEW LOAD ARCS} {
    if {![info exists ::env(OMNIARC_$name)]} {
        puts "Error: OMNIARC_$name is not set"
        exit 1
    }
}

# design
read_liberty $::env(OMNIARC_LIBERTY)
read_verilog $::env(OMNIARC_NETLIST)
link_design chain6
read_spef $::env(OMNIARC_SPEF)

# Held side inputs are constants, and a group with a when is used only where
# the constants make its condition true.
set sta_cond_default_arcs_enabled 0
foreach {port value} $::env(OMNIARC_SIDES) {
    if {$port ni $::env(OMNIARC_TIMED)} {
        set_case_analysis $value [get_ports $port]
    }
}

# drive and load
foreach port [concat in $::env(OMNIARC_TIMED)] {
    set_input_delay 0 [get_ports $port]
    set_input_transition $::env(OMNIARC_SLEW) [get_ports $port]
}
set_load $::env(OMNIARC_LOAD) [get_ports out]

# both edges
foreach edge {rise fall} {
    puts "omniarc sta begin $edge"
    report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] -format json
    puts "omniarc sta end $edge"
}

# delay calculation of each stage
foreach {from to} $::env(OMNIARC_ARCS) {
    puts "omniarc dcalc begin $from $to"
    report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 6
    puts "omniarc dcalc end $from $to"
}

if {$::env(OMNIARC_SDF) ne ""} {
    write_sdf -no_timestamp -no_version -digits 6 $::env(OMNIARC_SDF)
}
