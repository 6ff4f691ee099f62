# ------------------------------------------------------------------------------
# study.test  Dense sessions, studied axes file and a hand check
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner  [omniarc::corner::parse tt_1p20V_25C]
set scratch [file join /tmp omniarc_study_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set cells    [omniarc::axes::config_cells]
set kinds    {combinational {slews {0.02 0.1 0.5} loads {0.01 0.2 1}} enable {slews {0.02 0.5} loads {0.01 1}}}
set prepared [omniarc::build::prepare_cells $corner {sg13g2_inv_1} $scratch]
set inverter [dict get $prepared sg13g2_inv_1]
set unit     [lindex [omniarc::deck::units $inverter] 0]

proc write_case {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc axes_file {digest kinds} {
    return "set digest $digest\nset kinds [list $kinds]\n"
}

# Fields of a data point: tries, settled, window, three levels, two delays,
# two transitions, two input charges, two supply charges, two load charges,
# two crossings and three times.
proc fake_lines {keys {garbled ""}} {
    set lines {}
    foreach key $keys {
        set values {0 1 1E-09 1.2 0.0 1.2 4.1E-11 4.4E-11 2.3E-11 3.0E-11 -4.8E-15 3.6E-15
                    -2.1E-15 -3.9E-14 0 3.4E-14 1.4E-10 1.2E-09 1.0E-10 1.1E-09 2.1E-09}
        if {$key eq $garbled} {
            set values [lreplace $values 6 6 x]
        }
        lappend lines "omniarc begin $key" "omniarc point $key [join $values]" "omniarc end $key"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Studied axes file
# ------------------------------------------------------------------------------

test study-1.1 {axes made with the present decks and cells are read} -body {
    set path [write_case good.tcl [axes_file [omniarc::axes::digest $cells] $kinds]]
    dict get [omniarc::axes::studied $path $cells] combinational loads
} -result {0.01 0.2 1}

test study-1.2 {axes made with another cell list are refused} -body {
    set path [write_case other.tcl [axes_file [omniarc::axes::digest [lrange $cells 1 end]] $kinds]]
    omniarc::axes::studied $path $cells
} -returnCodes error -match glob -result {OMNIARC-243 *run omniarc-scan axes again}

test study-1.3 {a missing axes file fails} -body {
    omniarc::axes::studied [file join $scratch none.tcl] $cells
} -returnCodes error -match glob -result {OMNIARC-241 studied axes missing: *}

test study-1.4 {a garbled axes file fails} -body {
    omniarc::axes::studied [write_case garbled.tcl "set digest \{\n"] $cells
} -returnCodes error -match glob -result {OMNIARC-242 *}

test study-1.5 {falling or missing points fail} -body {
    set digest [omniarc::axes::digest $cells]
    lmap broken [list [dict set kinds combinational slews {0.1 0.02}] \
                      [dict remove $kinds enable] \
                      [dict set kinds enable loads {0.01 nan}]] {
        catch {omniarc::axes::studied [write_case broken.tcl [axes_file $digest $broken]] $cells} message
        lindex $message 0
    }
} -result {OMNIARC-242 OMNIARC-242 OMNIARC-242}

test study-1.6 {a changed deck template changes the digest} -body {
    set before [omniarc::axes::digest $cells]
    set saved $omniarc::deck::template_dir
    set copy [file join $scratch templates]
    file copy -force $saved $copy
    set handle [open [file join $copy point.sp] a]
    puts $handle "* one more line"
    close $handle
    set omniarc::deck::template_dir $copy
    set after [omniarc::axes::digest $cells]
    set omniarc::deck::template_dir $saved
    expr {$before ne $after}
} -result 1

test study-1.7 {the written axes file reads back} -body {
    set study [dict create chosen [dict create \
        combinational [dict create slews {0.0186 0.0966} loads {0.00333 1}] \
        enable        [dict create slews {0.0186 2.5074} loads {0.00333 0.5 1}]]]
    set text [omniarc::axes::config_text $study $cells "omniarc-scan axes"]
    set read [omniarc::axes::studied [write_case written.tcl $text] $cells]
    list [dict get $read combinational slews] [dict get $read enable loads]
} -result {{0.0186 0.0966} {0.00333 0.5 1}}

# ------------------------------------------------------------------------------
# Chunks of a dense session
# ------------------------------------------------------------------------------

test study-2.1 {29 loads go in chunks of 8, 8, 8 and 5 and join back} -body {
    set loads [lmap index [lsearch -all [lrepeat 29 x] x] {expr {0.001 * ($index + 1)}}]
    set axes  [dict create Y [dict create slews {0.1 0.2} loads $loads]]
    set parts [omniarc::axes::chunks $axes $unit]
    set tables [lmap part $parts {
        set part_loads [dict get $part Y loads]
        dict create r [dict create rise [dict create delay [list $part_loads [lmap v $part_loads {expr {2 * $v}}]]]]
    }]
    set joined [omniarc::axes::join_columns $tables]
    list [lmap part $parts {llength [dict get $part Y loads]}] \
         [expr {[lindex [dict get $joined r rise delay] 0] eq $loads}]
} -result {{8 8 8 5} 1}

test study-2.2 {chunks that differ in slews are refused} -body {
    omniarc::axes::join_columns [list \
        [dict create r [dict create rise [dict create delay {{1} {2}}]]] \
        [dict create r [dict create rise [dict create delay {{3}}]]]]
} -returnCodes error -match glob -result {OMNIARC-244 *}

# ------------------------------------------------------------------------------
# Group tables from session results
# ------------------------------------------------------------------------------

set small_axes [dict create Y [dict create slews {0.1 0.2} loads {0.01 0.02} \
                                   enable_slews {0.1 0.2} enable_loads {0.01 0.02}]]
set keys       {A.Y.v0.s0.l0 A.Y.v0.s1.l0 A.Y.v0.s0.l1 A.Y.v0.s1.l1}
set sessions   [dict create sg13g2_inv_1 [list [list inv/c0 $unit $small_axes]]]

proc tables_from {lines} {
    set results [dict create inv/c0 [dict create status ok cached 0 seconds 0 lines $lines]]
    omniarc::axes::group_tables $::prepared $::sessions $results $::corner \
        [dict create sg13g2_inv_1 $::small_axes]
}

test study-3.1 {complete results give one combinational group of four tables} -body {
    set groups [tables_from [fake_lines $keys]]
    set group  [lindex [dict get $groups combinational] 0]
    list [llength [dict get $groups combinational]] [llength [dict get $groups enable]] \
         [dict get $group name] [lsort [dict keys [dict get $group tables]]] \
         [dict get $group tables cell_fall]
} -result {1 0 {sg13g2_inv_1 A->Y combinational} {cell_fall cell_rise fall_transition rise_transition}\
           {{0.041 0.041} {0.041 0.041}}}

test study-3.2 {a garbled value fails the study} -body {
    tables_from [fake_lines $keys A.Y.v0.s1.l0]
} -returnCodes error -match glob -result {OMNIARC-705 point A.Y.v0.s1.l0: delay_first is not a number (x)}

test study-3.3 {a missing point fails the study} -body {
    tables_from [fake_lines [lrange $keys 0 2]]
} -returnCodes error -match glob -result {OMNIARC-701 point A.Y.v0.s1.l1: no result printed}

test study-3.4 {a missing session result fails the study} -body {
    omniarc::axes::group_tables $prepared $sessions [dict create] $corner \
        [dict create sg13g2_inv_1 $small_axes]
} -returnCodes error -result {OMNIARC-247 sg13g2_inv_1: no result of session inv/c0}

test study-3.5 {a session that ngspice failed fails the study} -body {
    omniarc::axes::group_tables $prepared $sessions \
        [dict create inv/c0 [dict create status {ngspice exited with an error: x} cached 0 lines {}]] \
        $corner [dict create sg13g2_inv_1 $small_axes]
} -returnCodes error -result {OMNIARC-802 inv/c0: ngspice exited with an error: x}

# ------------------------------------------------------------------------------
# One chosen interval by hand
# ------------------------------------------------------------------------------

# The four simulated corners of the chosen interval around the place where
# the first release's axes were 1.07 times the bound off, sg13g2_inv_1 A to Y
# cell_rise at 0.407 ns and 0.0038 pF, and the dense point inside them, all
# in one session.
proc hand_check {} {
    global scratch corner inverter unit cells top_dir kit_typlib
    set header  [omniarc::liberty_read::header $kit_typlib]
    set rated   [dict get [omniarc::liberty_read::max_capacitance $kit_typlib] sg13g2_inv_1 Y]
    set dense   [dict get [omniarc::axes::dense $header] combinational]
    set chosen  [dict get [omniarc::axes::studied [file join $top_dir config axes.tcl] $cells] combinational]
    set slew    [lindex [dict get $dense slews] [omniarc::axes::nearest [dict get $dense slews] 0.407]]
    set load    [lindex [dict get $dense loads] [omniarc::axes::nearest [dict get $dense loads] [expr {0.0038 / $rated}]]]
    set i [omniarc::axes::interval [dict get $chosen slews] $slew slews]
    set j [omniarc::axes::interval [dict get $chosen loads] $load loads]
    set slews [list [lindex [dict get $chosen slews] $i] $slew [lindex [dict get $chosen slews] [expr {$i + 1}]]]
    set loads [list [lindex [dict get $chosen loads] $j] $load [lindex [dict get $chosen loads] [expr {$j + 1}]]]
    set axes  [dict create Y [dict create slews $slews loads [lmap value $loads {expr {$value * $rated}}]]]

    set deck [omniarc::deck::table_deck sg13g2_inv_1 $inverter $corner $axes {A.Y.v0 1e-9}]
    set job  [omniarc::build::job hand [file join $scratch runs hand] $deck [dict get $inverter netlist]]
    set result [dict get [omniarc::jobs::run [list $job] [file join $scratch cache] 1] hand]
    set points [omniarc::build::session_points $result hand]
    set tables [omniarc::measure::unit_tables $unit $points $corner $axes]
    set matrix [dict get $tables [dict get $unit record] rise delay]
    return [dict create slews $slews loads $loads matrix $matrix]
}

test study-4.1 {the study's error at one dense point equals a hand calculation from its four corners} -body {
    set found  [hand_check]
    lassign [dict get $found slews] s0 s s1
    lassign [dict get $found loads] l0 l l1
    set matrix [dict get $found matrix]
    set f00 [lindex $matrix 0 0]
    set f01 [lindex $matrix 0 2]
    set f10 [lindex $matrix 2 0]
    set f11 [lindex $matrix 2 2]
    set direct [lindex $matrix 1 1]

    # by hand
    set u [expr {($s - $s0) / ($s1 - $s0)}]
    set v [expr {($l - $l0) / ($l1 - $l0)}]
    set hand  [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
    set bound [expr {max(0.05 * abs($direct), 0.002)}]
    set by_hand [expr {abs($hand - $direct) / $bound}]

    # by the study
    set group [dict create name inv tables [dict create cell_rise $matrix]]
    set study [omniarc::axes::point_ratio [list $s0 $s $s1] [list $l0 $l $l1] \
                   [list $s0 $s1] [list $l0 $l1] $group cell_rise 1 1]
    puts [format "    corners %.5f %.5f %.5f %.5f ns, direct %.5f ns, interpolated %.5f ns, ratio by hand %.4f, by the study %.4f" \
              $f00 $f01 $f10 $f11 $direct $hand $by_hand $study]
    list [expr {abs($by_hand - $study) < 1e-9}] [expr {$study <= $omniarc::axes::target}]
} -result {1 1}

file delete -force $scratch
cleanupTests
