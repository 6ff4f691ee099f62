# ------------------------------------------------------------------------------
# three_state_sta.tcl  OpenSTA delay calculation of the enabled stages
# ------------------------------------------------------------------------------

# The caller sets OMNIARC_LIBERTY, OMNIARC_NETLIST, OMNIARC_SLEW in ns and
# OMNIARC_LOADS (instance and load in pF pairs, each instance driving port
# z_INSTANCE).
foreach name {LIBERTY NETLIST SLEW LOADS} {
    if {![info exists ::env(OMNIARC_$name)]} {
        puts "Error: OMNIARC_$name is not set"
        exit 1
    }
}

# design
read_liberty $::env(OMNIARC_LIBERTY)
read_verilog $::env(OMNIARC_NETLIST)
link_design stage
set_cmd_units -time ns -capacitance pF

# enable held on
set_case_analysis 0 [get_ports enable]

# drive and loads
set_input_transition $::env(OMNIARC_SLEW) [get_ports data]
foreach {instance load} $::env(OMNIARC_LOADS) {
    set_load $load [get_ports z_$instance]
}

# data arc of each stage
foreach {instance load} $::env(OMNIARC_LOADS) {
    puts "omniarc dcalc begin $instance"
    report_dcalc -from [get_pins $instance/A] -to [get_pins $instance/Z] -digits 6
    puts "omniarc dcalc end $instance"
}
