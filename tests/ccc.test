# ------------------------------------------------------------------------------
# ccc.test  Channel-connected components and their order
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [omniarc::spice::read_file $kit_spice {sg13g2_nand3b_1 sg13g2_mux2_1 sg13g2_ebufn_2}]

proc summary {components} {
    lmap component $components {
        list [dict get $component devices] [dict get $component inputs] [dict get $component outputs]
    }
}

test ccc-1.1 {nand3b_1: the A_N inverter comes before the NAND} -body {
    summary [omniarc::ccc::components [dict get $kit sg13g2_nand3b_1]]
} -result {{{XP0 XN0} A_N net1} {{XP1 XP2 XP3 XN2 XN3 XN1} {B C net1} Y}}

test ccc-1.2 {mux2_1: select inverter, the mux stage, then the output inverter} -body {
    summary [omniarc::ccc::components [dict get $kit sg13g2_mux2_1]]
} -result {{{XP0 XN0} S Sb} {{XP1 XP4 XP3 XP2 XN4 XN2 XN3 XN1} {A0 A1 S Sb} net6} {{XP5 XN5} net6 X}}

test ccc-1.3 {ebufn_2: nets of the output stage exclude the rails} -body {
    dict get [lindex [omniarc::ccc::components [dict get $kit sg13g2_ebufn_2]] end] nets
} -result {net4 Z net2}

# A component listed first in the file that depends on a later one is
# placed after it.
test ccc-1.4 {order follows the drivers, not the file} -body {
    set text ".subckt late Y A VDD VSS
XN1 Y n1 VSS VSS sg13_lv_nmos w=1u
XP1 Y n1 VDD VDD sg13_lv_pmos w=1u
XN0 n1 A VSS VSS sg13_lv_nmos w=1u
XP0 n1 A VDD VDD sg13_lv_pmos w=1u
.ends
"
    summary [omniarc::ccc::components [dict get [omniarc::spice::parse_text $text late.sp] late]]
} -result {{{XN0 XP0} A n1} {{XN1 XP1} n1 Y}}

test ccc-2.1 {a loop between components is refused} -body {
    set cell [dict get [omniarc::spice::read_file [file join $cases_dir reader_refusals.sp] bad_loop] bad_loop]
    omniarc::ccc::components $cell
} -returnCodes error -result {OMNIARC-111 bad_loop line 19: loop between components through Q, QN, sequential cells are not supported}

cleanupTests
