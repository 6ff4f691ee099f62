# ------------------------------------------------------------------------------
# arcs.test  Timing groups and sensitising vectors
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit_cells {
    sg13g2_a21oi_1 sg13g2_nand3b_1 sg13g2_buf_8 sg13g2_inv_1
    sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_ebufn_2
}
set kit [omniarc::spice::read_file $kit_spice $kit_cells]
foreach name $kit_cells {
    set info($name) [omniarc::cell::analyse [dict get $kit $name]]
}

proc groups {name pin} {
    lmap group [omniarc::arcs::find $::info($name)] {
        if {[dict get $group related_pin] ne $pin} continue
        set group
    }
}

proc brief {groups} {
    lmap group $groups {
        list [dict get $group timing_type] [dict get $group timing_sense] \
            [dict get $group when] [dict get $group default] [llength [dict get $group vectors]]
    }
}

# Value of an sdf_cond at one side state, read as Verilog.
proc sdf_value {text side} {
    array set value $side
    expr [regsub -all {(\w+) == 1'b([01])} $text {($value(\1) == \2)}]
}

# ------------------------------------------------------------------------------
# Unate cells
# ------------------------------------------------------------------------------

test arcs-1.1 {a21oi_1 B1: three when groups in vector order and a default} -body {
    set groups [groups sg13g2_a21oi_1 B1]
    list [brief $groups] [lmap g $groups {dict get $g sdf_cond}] \
        [lmap v [dict get [lindex $groups end] vectors] {dict get $v side}]
} -result {{{combinational negative_unate !A1&!A2 0 1} {combinational negative_unate !A1&A2 0 1}\
            {combinational negative_unate A1&!A2 0 1} {combinational negative_unate {} 1 3}}\
           {{A1 == 1'b0 && A2 == 1'b0} {A1 == 1'b0 && A2 == 1'b1} {A1 == 1'b1 && A2 == 1'b0} {}}\
           {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}}

test arcs-1.2 {a21oi_1 A1: one vector, no when} -body {
    set group [lindex [groups sg13g2_a21oi_1 A1] 0]
    list [llength [groups sg13g2_a21oi_1 A1]] [dict get $group when] [dict get $group sdf_cond] \
        [dict get $group vectors]
} -result {1 {} {} {{side {A2 1 B1 0} sense negative_unate edges {rise fall}}}}

test arcs-1.3 {a21oi_1: groups ordered by related pin in port order} -body {
    lmap g [omniarc::arcs::find $info(sg13g2_a21oi_1)] {dict get $g related_pin}
} -result {A1 A2 B1 B1 B1 B1}

test arcs-1.4 {nand3b_1 A_N is positive_unate, B and C negative_unate} -body {
    lmap g [omniarc::arcs::find $info(sg13g2_nand3b_1)] {
        list [dict get $g related_pin] [dict get $g timing_sense] [dict get $g when]
    }
} -result {{A_N positive_unate {}} {B negative_unate {}} {C negative_unate {}}}

test arcs-1.5 {buf_8 and inv_1: one arc each without side inputs} -body {
    list [brief [groups sg13g2_buf_8 A]] [brief [groups sg13g2_inv_1 A]]
} -result {{{combinational positive_unate {} 0 1}} {{combinational negative_unate {} 0 1}}}

# ------------------------------------------------------------------------------
# Non-unate cells
# ------------------------------------------------------------------------------

# S rising with A0=0 and A1=1 selects A1, so X rises: positive. With A0=1
# and A1=0 X falls: negative.
test arcs-2.1 {mux2_1 S to X: one group for each sense and a non_unate default} -body {
    set groups [groups sg13g2_mux2_1 S]
    set result [brief $groups]
    foreach group [lrange $groups 0 1] side {{A0 0 A1 1} {A0 1 A1 0}} {
        array set value $side
        lappend result [dict get $group timing_sense] \
            [omniarc::boolean::truth_table [dict get $group when] {A0 A1}] [sdf_value [dict get $group sdf_cond] $side]
    }
    set result
} -result {{combinational positive_unate !A0&A1 0 1} {combinational negative_unate A0&!A1 0 1}\
           {combinational non_unate {} 1 2} positive_unate {0 1 0 0} 1 negative_unate {0 0 1 0} 1}

test arcs-2.2 {xnor2_1 A to Y: when B is positive, !B negative} -body {
    set groups [groups sg13g2_xnor2_1 A]
    lmap g $groups {list [dict get $g timing_sense] [dict get $g when] [dict get $g sdf_cond]}
} -result {{negative_unate !B {B == 1'b0}} {positive_unate B {B == 1'b1}} {non_unate {} {}}}

test arcs-2.3 {when and sdf_cond agree with each other and with the vectors, every cell} -body {
    set differences {}
    foreach name $kit_cells {
        foreach group [omniarc::arcs::find $info($name)] {
            if {[dict get $group when] eq ""} continue
            set sides  [lmap v [dict get $group vectors] {dict get $v side}]
            set others [dict keys [lindex $sides 0]]
            set when   [omniarc::boolean::truth_table [dict get $group when] $others]
            for {set index 0} {$index < (1 << [llength $others])} {incr index} {
                set side [omniarc::cell::vector $others $index]
                set in_set [expr {$side in $sides}]
                if {[lindex $when $index] != $in_set
                    || [sdf_value [dict get $group sdf_cond] $side] != $in_set} {
                    lappend differences "$name [dict get $group related_pin] $side"
                }
            }
        }
    }
    set differences
} -result {}

test arcs-2.4 {two vectors that merge into one cube} -body {
    omniarc::arcs::condition {{A 1 B 0} {A 1 B 1}} {A B}
} -result {A {A == 1'b1}}

test arcs-2.5 {two vectors that do not merge} -body {
    omniarc::arcs::condition {{A 0 B 0} {A 1 B 1}} {A B}
} -result {(A&B)|(!A&!B) {(A == 1'b1 && B == 1'b1) || (A == 1'b0 && B == 1'b0)}}

# ------------------------------------------------------------------------------
# Three-state
# ------------------------------------------------------------------------------

test arcs-3.1 {ebufn_2 A to Z: combinational, driven side TE_B=0 only} -body {
    groups sg13g2_ebufn_2 A
} -result {{pin Z related_pin A timing_type combinational timing_sense positive_unate when {} sdf_cond {} default 0 vectors {{side {TE_B 0} sense positive_unate edges {rise fall}}}}}

test arcs-3.2 {ebufn_2 TE_B: enable negative_unate, disable positive_unate} -body {
    lmap g [groups sg13g2_ebufn_2 TE_B] {
        list [dict get $g timing_type] [dict get $g timing_sense] [dict get $g when] \
            [lmap v [dict get $g vectors] {list [dict get $v side] [dict get $v edges]}]
    }
} -result {{three_state_enable negative_unate {} {{{A 0} fall} {{A 1} rise}}}\
           {three_state_disable positive_unate {} {{{A 0} rise} {{A 1} fall}}}}

test arcs-3.3 {ebufn_2: TE_B sensitises in both data states, A only when enabled} -body {
    list [omniarc::arcs::sensitising $info(sg13g2_ebufn_2) TE_B Z] \
        [omniarc::arcs::sensitising $info(sg13g2_ebufn_2) A Z]
} -result {{{side {A 0} sense negative_unate kind enable} {side {A 1} sense negative_unate kind enable}}\
           {{side {TE_B 0} sense positive_unate kind data}}}

# An enable that turns the output on at E=1 for A=0 but at E=0 for A=1
# has no single polarity.
test arcs-3.4 {an enable of mixed polarity is refused} -body {
    omniarc::arcs::find {name mixed line 7 inputs {E A} outputs Y
        functions {Y {function A three_state {} table {Z 1 0 Z}}}}
} -returnCodes error -result {OMNIARC-141 mixed line 7: enable E of Y has no single polarity}

cleanupTests
