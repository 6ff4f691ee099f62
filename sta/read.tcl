# ------------------------------------------------------------------------------
# read.tcl  OpenSTA reading of the chain's written files
# ------------------------------------------------------------------------------

# The caller sets OMNIARC_LIBERTY, OMNIARC_NETLIST, OMNIARC_SPEF and
# OMNIARC_SDF. Every warning or error of a reader is printed as OpenSTA
# gives it, for the caller to judge.
foreach name {LIBERTY NETLIST SPEF SDF} {
    if {![info exists ::env(OMNIARC_$name)]} {
        puts "Error: OMNIARC_$name is not set"
        exit 1
    }
}
read_liberty $::env(OMNIARC_LIBERTY)
read_verilog $::env(OMNIARC_NETLIST)
link_design chain6
read_spef $::env(OMNIARC_SPEF)
read_sdf $::env(OMNIARC_SDF)
report_parasitic_annotation
puts "omniarc read done"
