# ------------------------------------------------------------------------------
# map.tcl  Yosys mapping and proof of counter_cmp
# ------------------------------------------------------------------------------

set step    $::env(OMNIARC_STEP)
set design  $::env(OMNIARC_DESIGN)
set library $::env(OMNIARC_LIBRARY)
set netlist $::env(OMNIARC_NETLIST)
set top     counter_cmp

# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

proc map_design {design library netlist top} {
    yosys read_verilog $design
    yosys hierarchy -check -top $top
    yosys synth -top $top -flatten

    # Reset and enable are moved out of the flip-flops so that ABC maps them
    # onto library cells, and plain positive-edge flip-flops remain.
    yosys dfflegalize -cell {$_DFF_P_} x

    yosys abc -liberty $library
    yosys opt_clean -purge
    yosys stat
    yosys write_json $netlist
    yosys write_verilog -noattr -noexpr [file rootname $netlist].v
}

# ------------------------------------------------------------------------------
# Proof
# ------------------------------------------------------------------------------

# The library cells become modules built from their function attributes,
# and the flattened netlist is matched to the RTL by port and register name.
proc prove_design {design library netlist top} {
    yosys read_liberty $library
    yosys read_json $netlist
    yosys rename $top gate
    yosys hierarchy -check -top gate
    yosys flatten

    yosys read_verilog $design
    yosys rename $top gold
    yosys proc

    yosys equiv_make gold gate equiv
    yosys hierarchy -top equiv
    yosys equiv_simple
    yosys equiv_induct
    yosys equiv_status -assert
}

switch -- $step {
    map     { map_design   $design $library $netlist $top }
    prove   { prove_design $design $library $netlist $top }
    default { error "unknown step $step" }
}
