# ------------------------------------------------------------------------------
# dropped.test  Dropped arcs against the committed pending rows
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [file join /tmp omniarc-dropped-[pid]]
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set key_a "dropped:tt_0p45V_m40C:sg13g2_a21oi_1:B1-Y@A1=0,A2=0"
set key_b "dropped:tt_0p45V_m40C:sg13g2_nand2_1:A-Y@B=1"

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

test dropped-1.1 {equal lists pass} -body {
    set built   [write_file built.txt "$key_a  output stayed at 0.41 V\n"]
    set pending [write_file pending "$key_a   measured: output stayed at 0.41 V\nother:row  reason\n"]
    omniarc::confirm::check_dropped tt_0p45V_m40C $built $pending
} -result {}

test dropped-1.2 {a dropped arc missing from the list fails} -body {
    set built   [write_file built.txt "$key_a  reason\n$key_b  reason\n"]
    set pending [write_file pending "$key_a   reason\n"]
    omniarc::confirm::check_dropped tt_0p45V_m40C $built $pending
} -result [list "dropped but not listed: $key_b"]

test dropped-1.3 {a listed arc that was not dropped fails} -body {
    set built   [write_file built.txt ""]
    set pending [write_file pending "$key_b   reason\n"]
    omniarc::confirm::check_dropped tt_0p45V_m40C $built $pending
} -result [list "listed but not dropped: $key_b"]

test dropped-1.4 {rows of another corner are not compared} -body {
    set built   [write_file built.txt ""]
    set pending [write_file pending "dropped:tt_0p50V_m40C:sg13g2_inv_1:A-Y@  reason\n"]
    omniarc::confirm::check_dropped tt_0p45V_m40C $built $pending
} -result {}

test dropped-1.5 {a missing dropped list fails} -body {
    omniarc::confirm::check_dropped tt_0p45V_m40C [file join $scratch none.txt] \
        [write_file pending ""]
} -returnCodes error -match glob -result {OMNIARC-807 *}

test dropped-1.6 {a garbled line fails} -body {
    set built [write_file built.txt "sg13g2_inv_1 dropped somewhere\n"]
    omniarc::confirm::check_dropped tt_0p45V_m40C $built [write_file pending ""]
} -returnCodes error -match glob -result {OMNIARC-808 *}

# ------------------------------------------------------------------------------
# Dropping
# ------------------------------------------------------------------------------

proc prepared_a21oi {} {
    set netlists [omniarc::spice::read_file $::kit_spice sg13g2_a21oi_1]
    set info [omniarc::cell::analyse [dict get $netlists sg13g2_a21oi_1]]
    set groups [omniarc::arcs::find $info]
    set vectors {}
    foreach group $groups {
        foreach vector [dict get $group vectors] {
            set record [list [dict get $group related_pin] [dict get $group pin] \
                            [dict get $vector side] [dict get $vector sense]]
            if {$record ni $vectors} {
                lappend vectors $record
            }
        }
    }
    return [dict create sg13g2_a21oi_1 [dict create info $info groups $groups vectors $vectors]]
}

test dropped-2.1 {a failed B1 vector drops its when group and the default} -body {
    set prepared [prepared_a21oi]
    set failure [list sg13g2_a21oi_1 {B1 Y {A1 0 A2 0} negative_unate} "stayed"]
    set kept [omniarc::confirm::drop_failed $prepared [list $failure]]
    list [llength [dict get $prepared sg13g2_a21oi_1 groups]] \
         [llength [dict get $kept sg13g2_a21oi_1 groups]] \
         [llength [dict get $kept sg13g2_a21oi_1 vectors]] \
         [lmap group [dict get $kept sg13g2_a21oi_1 groups] {dict get $group when}]
} -result {6 4 4 {{} {} !A1&A2 A1&!A2}}

test dropped-2.2 {a failed session drops the cell} -body {
    set kept [omniarc::confirm::drop_failed [prepared_a21oi] [list [list sg13g2_a21oi_1 "" "crash"]]]
    dict size $kept
} -result 0

test dropped-2.3 {the key names corner, cell, pins and side vector} -body {
    omniarc::confirm::dropped_key tt_0p45V_m40C \
        [list sg13g2_a21oi_1 {B1 Y {A1 0 A2 0} negative_unate} "stayed"]
} -result $key_a

file delete -force $scratch
cleanupTests
