# ------------------------------------------------------------------------------
# compare.test  Discovered functions and arcs against shipped libraries
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scan     [file join $top_dir bin omniarc-scan]
set altered  [file join $cases_dir compare_altered.lib]
set garbled  [file join $cases_dir compare_garbled.lib]
set bad_text [file join $cases_dir compare_bad_function.lib]

proc group {related sense {when ""} {sdf ""} {pin Y} {type combinational}} {
    return [dict create pin $pin related_pin $related timing_type $type \
                timing_sense $sense when $when sdf_cond $sdf]
}

proc side {inputs function groups} {
    return [dict create inputs $inputs outputs Y \
                functions [dict create Y [dict create function $function three_state ""]] \
                groups $groups]
}

proc scan_exit {args} {
    set code [catch {exec [info nameofexecutable] $::scan compare {*}$args 2>@1} output]
    return [list $code [lindex [split $output \n] 0]]
}

# One comparison of the eight cells against the kit's library serves the
# hand-checked tests, because discovery of all eight takes most of a second.
set kit_result [omniarc::compare::run $omniarc::compare::cells $kit_typlib]

# ------------------------------------------------------------------------------
# Expressions as vector sets
# ------------------------------------------------------------------------------

test compare-1.1 {the shipped spellings with * + and spaces parse} -body {
    list [omniarc::compare::vector_set "!((A1*A2)+B1)" {A1 A2 B1} here] \
        [omniarc::compare::vector_set "(A1 * !A2)" {A1 A2 B1} here]
} -result {{1 0 1 0 1 0 0 0} {0 0 0 0 1 1 0 0}}

test compare-1.2 {a when written differently but equal as a set gives one set} -body {
    expr {[omniarc::compare::vector_set "A1&!A2" {A1 A2 B1} here]
          eq [omniarc::compare::vector_set "(A1 * !A2)" {A1 A2 B1} here]}
} -result 1

test compare-1.3 {a when one vector larger gives another set} -body {
    expr {[omniarc::compare::vector_set "A1&!A2" {A1 A2 B1} here]
          eq [omniarc::compare::vector_set "A1" {A1 A2 B1} here]}
} -result 0

test compare-1.4 {an empty when is no set and differs from the constant 1} -body {
    list [omniarc::compare::vector_set "" {A B} here] \
        [omniarc::compare::vector_set " " {A B} here] \
        [omniarc::compare::vector_set "1" {A B} here]
} -result {{} {} {1 1 1 1}}

test compare-1.5 {sdf_cond with && and with || holds on the when set} -body {
    list [expr {[omniarc::compare::vector_set "A1 == 1'b1 && A2 == 1'b0" {A1 A2} here verilog]
                eq [omniarc::compare::vector_set "A1&!A2" {A1 A2} here]}] \
        [expr {[omniarc::compare::vector_set \
                    "(A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)" {A1 A2} here verilog]
                eq [omniarc::compare::vector_set "A1^A2" {A1 A2} here]}]
} -result {1 1}

test compare-1.6 {sdf_cond with != and without spaces} -body {
    omniarc::compare::vector_set "A1!=1'b1&&A2 != 1'B0" {A1 A2} here verilog
} -result {0 1 0 0}

test compare-1.7 {a garbled sdf_cond fails} -body {
    omniarc::compare::vector_set "A1 = 1'b1" {A1 A2} "shipped c pin Y from A1 sdf_cond" verilog
} -returnCodes error -match glob -result {OMNIARC-902 shipped c pin Y from A1 sdf_cond: *A1 = 1'b1*}

test compare-1.8 {a comparison with 1'b2 fails} -body {
    omniarc::compare::vector_set "A1 == 1'b2" {A1} here verilog
} -returnCodes error -match glob -result {OMNIARC-902 here: *}

test compare-1.9 {a when naming no input of the cell fails} -body {
    omniarc::compare::vector_set "A1&C" {A1 A2} here
} -returnCodes error -match glob -result {OMNIARC-902 here: *C is not one of A1, A2}

# ------------------------------------------------------------------------------
# One cell, made-up groups
# ------------------------------------------------------------------------------

test compare-2.1 {equal sides give no finding and match every group} -body {
    set groups [list [group A negative_unate] [group B negative_unate]]
    set result [omniarc::compare::cell c [side {A B} "!(A&B)" $groups] \
                    [side {A B} "!(A*B)" $groups]]
    dict filter $result key functions_matched matched findings
} -result {functions_matched 1 matched 2 findings {}}

test compare-2.2 {a wrong sense is one finding, not a missing and an extra group} -body {
    set result [omniarc::compare::cell c \
                    [side {A B} "!(A&B)" [list [group A negative_unate]]] \
                    [side {A B} "!(A&B)" [list [group A positive_unate]]]]
    dict get $result findings
} -result {{c Y from A combinational negative_unate without when is shipped as positive_unate}}

test compare-2.3 {an empty when does not match the constant 1, in both directions} -body {
    set result [omniarc::compare::cell c \
                    [side {A B} "A&B" [list [group A positive_unate]]] \
                    [side {A B} "A&B" [list [group A positive_unate 1 "1'b1"]]]]
    list [dict get $result matched] [llength [dict get $result findings]]
} -result {0 2}

test compare-2.4 {a shipped group twice matches once, whatever the order} -body {
    set ours [list [group A negative_unate "B" "B == 1'b1"] [group A negative_unate]]
    set theirs [concat $ours [list [group A negative_unate]]]
    lmap order [list $theirs [lreverse $theirs]] {
        set result [omniarc::compare::cell c [side {A B} "!(A&B)" $ours] \
                        [side {A B} "!(A&B)" $order]]
        list [dict get $result matched] [dict get $result findings]
    }
} -result {{2 {{c Y from A combinational negative_unate without when is shipped but not discovered}}} {2 {{c Y from A combinational negative_unate without when is shipped but not discovered}}}}

test compare-2.5 {sdf_cond one vector off its when is a finding on a matched group} -body {
    set ours   [list [group A positive_unate "B" "B == 1'b1"]]
    set theirs [list [group A positive_unate "B" "B == 1'b1 || A == 1'b1"]]
    set result [omniarc::compare::cell c [side {A B} "A&B" $ours] [side {A B} "A&B" $theirs]]
    list [dict get $result matched] [dict get $result findings]
} -result {1 {{c Y from A combinational positive_unate when "B", shipped, has sdf_cond "B == 1'b1 || A == 1'b1", which holds on other vectors than when}}}

test compare-2.6 {a when without sdf_cond and an sdf_cond without when are findings} -body {
    set ours   [list [group A positive_unate "B" ""]]
    set theirs [list [group A positive_unate "" "B == 1'b1"]]
    set result [omniarc::compare::cell c [side {A B} "A&B" $ours] [side {A B} "A&B" $theirs]]
    dict get $result findings
} -result {{c Y from A combinational positive_unate when "B", discovered, has no sdf_cond} {c Y from A combinational positive_unate without when, shipped, has sdf_cond "B == 1'b1", which holds on other vectors than when} {c Y from A combinational positive_unate when "B" is discovered but not shipped} {c Y from A combinational positive_unate without when is shipped but not discovered}}

test compare-2.7 {three_state on one side only is a finding, and unequal sets in both orders} -body {
    set ours   [side {A E} "A" {}]
    set theirs [side {A E} "A" {}]
    dict set ours functions Y three_state "E"
    set one [omniarc::compare::cell c $ours $theirs]
    dict set theirs functions Y three_state "!E"
    set two   [omniarc::compare::cell c $ours $theirs]
    set three [omniarc::compare::cell c $theirs $ours]
    list [dict get $one findings] [dict get $two functions_matched] \
        [llength [dict get $three findings]]
} -result {{{c Y three_state differs, discovered "E" and shipped none}} 0 1}

test compare-2.8 {a pin on one side only is a finding} -body {
    set theirs [side {A B C} "A&B" {}]
    set result [omniarc::compare::cell c [side {A B} "A&B" {}] $theirs]
    dict get $result findings
} -result {{c input C is shipped but not discovered}}

# ------------------------------------------------------------------------------
# Kit netlists against the kit's typical library
# ------------------------------------------------------------------------------

# Hand check of sg13g2_mux2_1: with A0=0 and A1=1, X=S, so S to X is
# positive_unate there, and the kit ships it as when "(!A0 * A1)".
test compare-3.1 {mux2_1 S to X positive_unate holds A0=0 A1=1 and matches} -body {
    set found {}
    foreach pair [dict get $kit_result cells sg13g2_mux2_1 matches] {
        lassign $pair ours theirs
        if {[dict get $ours related_pin] eq "S"
                && [dict get $ours timing_sense] eq "positive_unate"} {
            # vectors in order A0 A1 S, first most significant
            set set [dict get $ours when_set]
            lappend found [lindex $set 2] [lindex $set 3] [lindex $set 0] [lindex $set 6] \
                [dict get $theirs when] [dict get $theirs timing_sense]
        }
    }
    set found
} -result {1 1 0 0 {(!A0 * A1)} positive_unate}

test compare-3.2 {the eight cells' functions and three_state all match} -body {
    lmap name $omniarc::compare::cells {
        set entry [dict get $kit_result cells $name]
        expr {[dict get $entry functions_matched] == [dict get $entry outputs]}
    }
} -result {1 1 1 1 1 1 1 1}

test compare-3.3 {the eight cells give the four mux2_1 findings and no other} -body {
    join [omniarc::compare::findings $kit_result] \n
} -result {sg13g2_mux2_1 X from A0 combinational positive_unate when "!A1&!S" is discovered but not shipped
sg13g2_mux2_1 X from A0 combinational positive_unate when "A1&!S" is discovered but not shipped
sg13g2_mux2_1 X from A1 combinational positive_unate when "!A0&S" is discovered but not shipped
sg13g2_mux2_1 X from A1 combinational positive_unate when "A0&S" is discovered but not shipped}

test compare-3.4 {a21oi_1 B1 groups match the shipped spellings such as (A1 * !A2)} -body {
    lmap pair [dict get $kit_result cells sg13g2_a21oi_1 matches] {
        lassign $pair ours theirs
        if {[dict get $ours related_pin] ne "B1" || [dict get $ours when] eq ""} continue
        list [dict get $ours when] [dict get $theirs when]
    }
} -result {{!A1&!A2 {(!A1 * !A2)}} {!A1&A2 {(!A1 * A2)}} {A1&!A2 {(A1 * !A2)}}}

# ------------------------------------------------------------------------------
# Made-up shipped libraries
# ------------------------------------------------------------------------------

test compare-4.1 {one missing, one extra, a wrong sense and a wrong function} -body {
    set result [omniarc::compare::run {sg13g2_a21oi_1 sg13g2_nand2_1} $altered]
    join [omniarc::compare::findings $result] \n
} -result {sg13g2_a21oi_1 Y function differs, discovered "!((A1&A2)|B1)" and shipped "!((A1*A2)*B1)"
sg13g2_a21oi_1 Y from A1 combinational negative_unate without when is shipped as positive_unate
sg13g2_a21oi_1 Y from B1 combinational negative_unate when "!A1&A2" is discovered but not shipped
sg13g2_a21oi_1 Y from A2 combinational negative_unate when "!B1" is shipped but not discovered}

test compare-4.2 {a cell missing from the shipped file fails} -body {
    omniarc::compare::run {sg13g2_nand2_1 sg13g2_inv_1} $altered
} -returnCodes error -result {OMNIARC-901 compare_altered.lib: cell sg13g2_inv_1 not found}

test compare-4.3 {a garbled shipped file fails} -body {
    omniarc::compare::run sg13g2_nand2_1 $garbled
} -returnCodes error -match glob -result {OMNIARC-302 compare_garbled.lib line *}

test compare-4.4 {a missing shipped file fails} -body {
    omniarc::compare::run sg13g2_nand2_1 [file join $cases_dir compare_absent.lib]
} -returnCodes error -match glob -result {OMNIARC-300 compare_absent.lib: *}

test compare-4.5 {a shipped function that does not parse fails} -body {
    omniarc::compare::run sg13g2_inv_1 $bad_text
} -returnCodes error -match glob -result {OMNIARC-902 shipped sg13g2_inv_1 pin Y function: *missing ')'}

test compare-4.6 {discovery fails on its own before the shipped file is opened} -body {
    omniarc::compare::run sg13g2_nocell_1 [file join $cases_dir compare_absent.lib]
} -returnCodes error -match glob -result {OMNIARC-102 *sg13g2_nocell_1*}

# ------------------------------------------------------------------------------
# Command and report
# ------------------------------------------------------------------------------

test compare-5.1 {the command exits 0 with findings and writes the report} -setup {
    close [file tempfile path compare_report.md]
} -body {
    lassign [scan_exit --library $altered --report $path sg13g2_a21oi_1 sg13g2_nand2_1] code said
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    list $code [string match "*wrote * (4 findings)" $said] [lindex $lines 0] \
        [llength [lsearch -all -glob $lines "| sg13g2_*"]] \
        [llength [lsearch -all -glob $lines "- sg13g2_a21oi_1 *"]] \
        [llength [lsearch -all -glob $lines "*`omniarc-scan compare --library*"]]
} -cleanup {
    file delete $path
} -result {0 1 {<!-- Generated by omniarc-scan compare; do not edit. -->} 2 4 1}

test compare-5.2 {the command fails with a numbered error on a missing file} -body {
    scan_exit --library [file join $cases_dir compare_absent.lib] sg13g2_inv_1
} -result {1 {omniarc-scan: OMNIARC-300 compare_absent.lib: file not found or not readable}}

test compare-5.3 {the command fails on a cell missing from the shipped file} -body {
    scan_exit --library $altered sg13g2_inv_1
} -result {1 {omniarc-scan: OMNIARC-901 compare_altered.lib: cell sg13g2_inv_1 not found}}

test compare-5.4 {a report without findings says so and names the shipped file} -body {
    set result [omniarc::compare::run sg13g2_nand2_1 $kit_typlib]
    set text [omniarc::compare::report $result "omniarc-scan compare sg13g2_nand2_1"]
    list [string match "*The comparison gives no findings.*" $text] \
        [string match "*ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib*" $text] \
        [string match "*## 3 Findings*" $text]
} -result {1 1 1}

cleanupTests
