# ------------------------------------------------------------------------------
# measure.test  Point parsing, tables and slowest states
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Printed values in field order: tries, settled, window, three levels, two
# delays, two transitions, two input charges, two supply charges, two load
# charges, two output crossings and the window's three times.
set good {0 1 1E-09 1.2 5.6E-08 1.2 4.1E-11 4.4E-11 2.3E-11 3.0E-11 -4.8E-15 3.6E-15
          -2.1E-15 -3.9E-14 0 3.4E-14 1.4E-10 1.2E-09 1.0E-10 1.1E-09 2.1E-09}

proc points_of {args} {
    set points [dict create]
    foreach {key values} $args {
        dict set points $key [dict create values $values failures {} ended 1]
    }
    return $points
}

proc with {values field value} {
    set index [lsearch -exact $omniarc::measure::fields $field]
    lset values $index $value
    return $values
}

proc rounded {matrix} {
    lmap row $matrix {lmap value $row {format %.6g $value}}
}

# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

test measure-1.1 {well-formed point is accepted field by field} -body {
    set point [omniarc::measure::point k [points_of k $good]]
    list [dict keys $point] [dict get $point delay_second] [dict get $point charge_first]
} -result {{tries settled window level_start level_first level_end delay_first delay_second\
            slew_first slew_second charge_first charge_second supply_first supply_second\
            load_first load_second cross_first cross_second t1 t3 tstop} 4.4E-11 -4.8E-15}

test measure-1.2 {a failure line in the block fails the point} -body {
    set points [points_of k $good]
    dict set points k failures {{Error: measure  delay_first  trig(TRIG) : out of interval}}
    omniarc::measure::point k $points
} -returnCodes error -result {OMNIARC-702 point k: Error: measure  delay_first  trig(TRIG) : out of interval}

test measure-1.3 {a block that did not end fails} -body {
    set points [points_of k $good]
    dict set points k ended 0
    omniarc::measure::point k $points
} -returnCodes error -result {OMNIARC-703 point k: block did not end}

test measure-1.4 {20 values instead of 21 fail} -body {
    omniarc::measure::point k [points_of k [lrange $good 0 end-1]]
} -returnCodes error -result {OMNIARC-704 point k: 20 values printed, 21 expected}

test measure-1.5 {22 values instead of 21 fail} -body {
    omniarc::measure::point k [points_of k [concat $good 0]]
} -returnCodes error -result {OMNIARC-704 point k: 22 values printed, 21 expected}

test measure-1.6 {a value that is not a number fails and names its field} -body {
    omniarc::measure::point k [points_of k [with $good slew_second {$&slew_second}]]
} -returnCodes error -result {OMNIARC-705 point k: slew_second is not a number ($&slew_second)}

test measure-1.7 {settled 0 fails} -body {
    omniarc::measure::point k [points_of k [with [with $good settled 0] tries 7]]
} -returnCodes error -result {OMNIARC-706 point k: output did not settle after 7 doublings}

test measure-1.8 {a point that printed nothing fails} -body {
    omniarc::measure::point k2 [points_of k $good]
} -returnCodes error -result {OMNIARC-701 point k2: no result printed}

test measure-1.9 {a negative delay is kept as printed} -body {
    dict get [omniarc::measure::point k [points_of k [with $good delay_first -3.2E-12]]] delay_first
} -result -3.2E-12

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

set point [omniarc::measure::point k [points_of k $good]]

test measure-2.1 {negative arc: the first edge is the fall} -body {
    omniarc::measure::edges $point negative_unate
} -result {fall {delay 4.1E-11 transition 2.3E-11} rise {delay 4.4E-11 transition 3.0E-11}}

test measure-2.2 {positive arc: the first edge is the rise} -body {
    omniarc::measure::edges $point positive_unate
} -result {rise {delay 4.1E-11 transition 2.3E-11} fall {delay 4.4E-11 transition 3.0E-11}}

# ------------------------------------------------------------------------------
# Tables of one vector
# ------------------------------------------------------------------------------

# Two slews by three loads; every entry differs, and the hundreds of picoseconds
# name the field: 1 delay_first, 2 delay_second, 3 slew_first, 4 slew_second.
set grid [dict create]
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set step [expr {10 * $i + $j}]
        set values [lreplace $good 6 9 \
            [expr {(100 + $step) * 1e-12}] [expr {(200 + $step) * 1e-12}] \
            [expr {(300 + $step) * 1e-12}] [expr {(400 + $step) * 1e-12}]]
        dict set grid A.Y.v0.s$i.l$j [dict create values $values failures {} ended 1]
    }
}

test measure-3.1 {negative arc: rows by slew, columns by load, in ns} -body {
    set tables [omniarc::measure::vector_tables A.Y.v0 negative_unate 2 3 $grid]
    list [rounded [dict get $tables rise delay]] [rounded [dict get $tables rise transition]] \
        [rounded [dict get $tables fall delay]] [rounded [dict get $tables fall transition]]
} -result {{{0.2 0.201 0.202} {0.21 0.211 0.212}} {{0.4 0.401 0.402} {0.41 0.411 0.412}}\
           {{0.1 0.101 0.102} {0.11 0.111 0.112}} {{0.3 0.301 0.302} {0.31 0.311 0.312}}}

test measure-3.2 {positive arc: the rise comes from the first edge} -body {
    set tables [omniarc::measure::vector_tables A.Y.v0 positive_unate 2 3 $grid]
    list [rounded [dict get $tables rise delay]] [rounded [dict get $tables fall transition]]
} -result {{{0.1 0.101 0.102} {0.11 0.111 0.112}} {{0.4 0.401 0.402} {0.41 0.411 0.412}}}

test measure-3.3 {a missing point of the grid fails} -body {
    omniarc::measure::vector_tables A.Y.v0 negative_unate 2 4 $grid
} -returnCodes error -result {OMNIARC-701 point A.Y.v0.s0.l3: no result printed}

# ------------------------------------------------------------------------------
# Slowest of several vectors
# ------------------------------------------------------------------------------

# A is slower at row 0 column 1 and row 1 column 0, B at the other two entries.
set table_a {delay {{1.0 5.0} {3.0 4.0}} transition {{10.0 50.0} {30.0 40.0}}}
set table_b {delay {{2.0 4.0} {2.5 6.0}} transition {{20.0 40.0} {25.0 60.0}}}

test measure-4.1 {slowest picks the larger delay entry by entry, A first} -body {
    omniarc::measure::slowest [list $table_a $table_b]
} -result {delay {{2.0 5.0} {3.0 6.0}} transition {{20.0 50.0} {30.0 60.0}}}

test measure-4.2 {slowest picks the larger delay entry by entry, B first} -body {
    omniarc::measure::slowest [list $table_b $table_a]
} -result {delay {{2.0 5.0} {3.0 6.0}} transition {{20.0 50.0} {30.0 60.0}}}

test measure-4.3 {delay and transition each take their own largest, in both orders} -body {
    set slow_small {delay {{2.0}} transition {{1.0}}}
    set fast_large {delay {{1.0}} transition {{9.0}}}
    list [omniarc::measure::slowest [list $slow_small $fast_large]] \
        [omniarc::measure::slowest [list $fast_large $slow_small]]
} -result {{delay 2.0 transition 9.0} {delay 2.0 transition 9.0}}

test measure-4.4 {a third vector wins where it alone is slowest} -body {
    set table_c {delay {{7.0 0.5} {0.5 0.5}} transition {{70.0 0.1} {0.1 0.1}}}
    omniarc::measure::slowest [list $table_a $table_b $table_c]
} -result {delay {{7.0 5.0} {3.0 6.0}} transition {{70.0 50.0} {30.0 60.0}}}

test measure-4.5 {negative delays: the one nearer zero is the slower} -body {
    set early {delay {{-0.02}} transition {{0.1}}}
    set late  {delay {{-0.01}} transition {{0.2}}}
    list [omniarc::measure::slowest [list $early $late]] [omniarc::measure::slowest [list $late $early]]
} -result {{delay -0.01 transition 0.2} {delay -0.01 transition 0.2}}

test measure-4.6 {one vector is its own slowest} -body {
    omniarc::measure::slowest [list $table_a]
} -result $table_a

test measure-4.7 {slowest of no vectors fails} -body {
    omniarc::measure::slowest {}
} -returnCodes error -result {OMNIARC-707 slowest of no vectors}

test measure-4.8 {tables with unequal column counts fail} -body {
    omniarc::measure::slowest [list $table_a {delay {{1.0} {2.0}} transition {{1.0} {2.0}}}]
} -returnCodes error -result {OMNIARC-708 tables of unequal size}

test measure-4.9 {tables with unequal row counts fail in both orders} -body {
    set short {delay {{1.0 2.0}} transition {{1.0 2.0}}}
    list [catch {omniarc::measure::slowest [list $table_a $short]} first] $first \
        [catch {omniarc::measure::slowest [list $short $table_a]} second] $second
} -result {1 {OMNIARC-708 tables of unequal size} 1 {OMNIARC-708 tables of unequal size}}

# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

# At 1.2 V a charge of 4.8 fC is 4 fF. State k1 is larger on the rise, k2 on
# the fall.
set states [points_of \
    k1 [with [with $good charge_first -4.8E-15] charge_second 3.6E-15] \
    k2 [with [with $good charge_first -3.6E-15] charge_second 6.0E-15]]

proc brief {capacitance} {
    dict map {name value} $capacitance {lmap number $value {format %.6g $number}}
}

test measure-5.1 {capacitance: means of rise and fall and their mean, in pF} -body {
    brief [omniarc::measure::capacitance $states [omniarc::measure::data_samples {k1 k2}] 1.2]
} -result {capacitance 0.00375 rise_capacitance 0.0035 fall_capacitance 0.004\
           rise_capacitance_range {0.003 0.004} fall_capacitance_range {0.003 0.005}}

test measure-5.2 {capacitance: the same ranges with the states in the other order} -body {
    brief [omniarc::measure::capacitance $states [omniarc::measure::data_samples {k2 k1}] 1.2]
} -result {capacitance 0.00375 rise_capacitance 0.0035 fall_capacitance 0.004\
           rise_capacitance_range {0.003 0.004} fall_capacitance_range {0.003 0.005}}

test measure-5.3 {capacitance of one state has a range of one value} -body {
    brief [omniarc::measure::capacitance $states [omniarc::measure::data_samples {k1}] 1.2]
} -result {capacitance 0.0035 rise_capacitance 0.004 fall_capacitance 0.003\
           rise_capacitance_range {0.004 0.004} fall_capacitance_range {0.003 0.003}}

test measure-5.4 {a rise charge of the wrong sign fails} -body {
    set points [points_of k [with $good charge_first 4.8E-15]]
    omniarc::measure::capacitance $points [omniarc::measure::data_samples {k}] 1.2
} -returnCodes error -match glob -result {OMNIARC-710 pin capacitance not positive (-0.004 pF) at k}

test measure-5.5 {a fall charge of zero fails} -body {
    set points [points_of k [with $good charge_second 0.0]]
    omniarc::measure::capacitance $points [omniarc::measure::data_samples {k}] 1.2
} -returnCodes error -match glob -result {OMNIARC-710 pin capacitance not positive (0.0 pF) at k}

test measure-5.6 {a fall charge just above zero passes} -body {
    set points [points_of k [with $good charge_second 1.2E-24]]
    format %.3g [dict get [omniarc::measure::capacitance $points [omniarc::measure::data_samples {k}] 1.2] fall_capacitance]
} -result 1e-12

test measure-5.7 {capacitance from no state fails} -body {
    omniarc::measure::capacitance $states [omniarc::measure::data_samples {}] 1.2
} -returnCodes error -result {OMNIARC-709 pin capacitance from no sensitising state}

test measure-5.8 {capacitance of a state that printed nothing fails} -body {
    omniarc::measure::capacitance $states [omniarc::measure::data_samples {k1 k3}] 1.2
} -returnCodes error -result {OMNIARC-701 point k3: no result printed}

cleanupTests
