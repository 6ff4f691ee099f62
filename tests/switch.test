# ------------------------------------------------------------------------------
# switch.test  Switch-level values and the functions of the kit cells
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $cases_dir reader_expected.tcl]

set kit [omniarc::spice::read_file $kit_spice [dict keys $reader_expected]]
set cases [omniarc::spice::read_file [file join $cases_dir reader_switch.sp]]
set refusals [file join $cases_dir reader_refusals.sp]

proc values {cell vector nets} {
    set values [omniarc::switch::evaluate $cell $vector]
    lmap net $nets {dict get $values $net}
}

# ------------------------------------------------------------------------------
# X and Z
# ------------------------------------------------------------------------------

test switch-1.1 {A=0: a net with no path is Z, a lone PMOS gated at 1 is Z} -body {
    values [dict get $cases switch_cases] {A 0} {Y1 Y2 Y3 Y4}
} -result {1 0 Z Z}

test switch-1.2 {A=1: a fight is X, a gate at X gives X, a rail reached only through X is X} -body {
    values [dict get $cases switch_cases] {A 1} {Y1 Y2 Y3 Y4}
} -result {X X 0 X}

test switch-1.3 {rails and inputs keep their values, net1 follows Y through XN1} -body {
    values [dict get $kit sg13g2_a21oi_1] {A1 1 A2 0 B1 0} {VDD VSS A1 A2 B1 net1 net2 Y}
} -result {1 0 1 0 0 1 1 1}

test switch-1.4 {an input without a value is refused} -body {
    omniarc::switch::evaluate [dict get $kit sg13g2_a21oi_1] {A1 1 A2 0}
} -returnCodes error -result {OMNIARC-125 sg13g2_a21oi_1 line 52: vector 'A1 1 A2 0' gives input B1 no value 0 or 1}

# ------------------------------------------------------------------------------
# Functions of the kit cells
# ------------------------------------------------------------------------------

# The function is compared on the driven vectors only, where three_state
# is 0, because the Z vectors are don't-cares of the minimisation.
dict for {name expected} $reader_expected {
    test switch-2.$name "$name function and three_state match by truth table" -body {
        set info   [omniarc::cell::analyse [dict get $kit $name]]
        set inputs [dict get $expected inputs]
        set differences {}
        if {[dict get $info inputs] ne $inputs} {
            lappend differences inputs
        }
        if {[dict get $info outputs] ne [dict keys [dict get $expected outputs]]} {
            lappend differences outputs
        }
        dict for {output want} [dict get $expected outputs] {
            set got [dict get $info functions $output]
            set off [dict get $want three_state]
            set got_off [dict get $got three_state]
            if {($off eq "") != ($got_off eq "")
                || ($off ne "" && ![omniarc::boolean::equivalent $got_off $off $inputs])} {
                lappend differences "$output three_state"
            }
            if {$off eq ""} {
                set off 0
            }
            set driven [omniarc::boolean::truth_table "!($off)" $inputs]
            set have   [omniarc::boolean::truth_table [dict get $got function] $inputs]
            set need   [omniarc::boolean::truth_table [dict get $want function] $inputs]
            foreach d $driven h $have n $need {
                if {$d && $h != $n} {
                    lappend differences "$output function"
                    break
                }
            }
        }
        set differences
    } -result {}
}

test switch-2.1 {ebufn_2: Z is three-state under TE_B, with a Z table entry per disabled vector} -body {
    set info [omniarc::cell::analyse [dict get $kit sg13g2_ebufn_2]]
    list [dict get $info functions Z three_state] [dict get $info functions Z function] \
        [dict get $info functions Z table] [dict get $info power]
} -result {TE_B A {0 Z 1 Z} {VDD VSS}}

test switch-2.2 {a21oi_1 table in vector order, first input most significant} -body {
    dict get [omniarc::cell::analyse [dict get $kit sg13g2_a21oi_1]] functions Y table
} -result {1 0 1 0 1 0 0 0}

test switch-3.1 {an output at X is refused} -body {
    omniarc::cell::analyse [dict get [omniarc::spice::read_file $refusals bad_fight] bad_fight]
} -returnCodes error -result {OMNIARC-121 bad_fight line 31: output Y is X at A=1}

test switch-3.2 {an output Z in every vector is refused} -body {
    omniarc::cell::analyse [dict get [omniarc::spice::read_file $refusals bad_float] bad_float]
} -returnCodes error -result {OMNIARC-122 bad_float line 37: output Y is Z in every vector}

cleanupTests
