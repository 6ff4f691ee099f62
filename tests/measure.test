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

# At 1.2 V a charge of 4.8 fC is 4 fF, with no static input current. State k1
# is larger on the rise, k2 on the fall.
set states [points_of \
    k1 [with [with $good charge_first -4.8E-15] charge_second 3.6E-15] \
    k2 [with [with $good charge_first -3.6E-15] charge_second 6.0E-15]]

proc brief {capacitance} {
    dict map {name value} $capacitance {lmap number $value {format %.6g $number}}
}

test measure-5.1 {capacitance: means of rise and fall and their mean, in pF} -body {
    brief [omniarc::measure::capacitance $states [omniarc::measure::data_samples {{k1 0 0} {k2 0 0}}] 1.2]
} -result {capacitance 0.00375 rise_capacitance 0.0035 fall_capacitance 0.004\
           rise_capacitance_range {0.003 0.004} fall_capacitance_range {0.003 0.005}}

test measure-5.2 {capacitance: the same ranges with the states in the other order} -body {
    brief [omniarc::measure::capacitance $states [omniarc::measure::data_samples {{k2 0 0} {k1 0 0}}] 1.2]
} -result {capacitance 0.00375 rise_capacitance 0.0035 fall_capacitance 0.004\
           rise_capacitance_range {0.003 0.004} fall_capacitance_range {0.003 0.005}}

test measure-5.3 {capacitance of one state has a range of one value} -body {
    brief [omniarc::measure::capacitance $states [omniarc::measure::data_samples {{k1 0 0}}] 1.2]
} -result {capacitance 0.0035 rise_capacitance 0.004 fall_capacitance 0.003\
           rise_capacitance_range {0.004 0.004} fall_capacitance_range {0.003 0.003}}

test measure-5.4 {a rise charge of the wrong sign fails} -body {
    set points [points_of k [with $good charge_first 4.8E-15]]
    omniarc::measure::capacitance $points [omniarc::measure::data_samples {{k 0 0}}] 1.2
} -returnCodes error -match glob -result {OMNIARC-710 pin capacitance not positive (-0.004 pF) at k}

test measure-5.5 {a fall charge of zero fails} -body {
    set points [points_of k [with $good charge_second 0.0]]
    omniarc::measure::capacitance $points [omniarc::measure::data_samples {{k 0 0}}] 1.2
} -returnCodes error -match glob -result {OMNIARC-710 pin capacitance not positive (0.0 pF) at k}

test measure-5.6 {a fall charge just above zero passes} -body {
    set points [points_of k [with $good charge_second 1.2E-24]]
    format %.3g [dict get [omniarc::measure::capacitance $points [omniarc::measure::data_samples {{k 0 0}}] 1.2] fall_capacitance]
} -result 1e-12

test measure-5.7 {capacitance from no state fails} -body {
    omniarc::measure::capacitance $states [omniarc::measure::data_samples {}] 1.2
} -returnCodes error -result {OMNIARC-709 pin capacitance from no sensitising state}

test measure-5.8 {capacitance of a state that printed nothing fails} -body {
    omniarc::measure::capacitance $states [omniarc::measure::data_samples {{k1 0 0} {k3 0 0}}] 1.2
} -returnCodes error -result {OMNIARC-701 point k3: no result printed}

# ------------------------------------------------------------------------------
# Static input current in the pin capacitance
# ------------------------------------------------------------------------------

# A data point at 1 V whose first ramp of 1 ns starts at t1 = 2 ns, so the
# input crosses 50 % at 2.5 ns and again at 12.5 ns, with t3 = 12 ns and
# tstop = 22 ns. Each window thus has 0.5 ns before its 50 % point and 9.5 ns
# after it.
proc data_point {charge_first charge_second {t3 12e-9}} {
    points_of k [with [with [with [with [with $::good \
        charge_first $charge_first] charge_second $charge_second] t1 2e-9] t3 $t3] tstop 22e-9]
}

# Rise: -5 - 0.2 uA * 0.5 ns + 0.1 uA * 9.5 ns = -4.15 fC. Fall: 4 + 0.1 uA *
# 0.5 ns - 0.2 uA * 9.5 ns = 2.15 fC. Swapped, the rise is -5 + 0.05 - 1.9 =
# -6.85 fC and the fall 4 - 0.1 + 0.95 = 4.85 fC.
test measure-6.1 {data point: the low and high states' currents come off on their own side of the 50 % point} -body {
    set points [data_point -5e-15 4e-15]
    lmap currents {{2e-7 -1e-7} {-1e-7 2e-7}} {
        set result [omniarc::measure::capacitance $points \
                        [omniarc::measure::data_samples [list [list k {*}$currents]]] 1.0]
        list [format %.6g [dict get $result rise_capacitance]] \
             [format %.6g [dict get $result fall_capacitance]]
    }
} -result {{0.00415 0.00215} {0.00685 0.00485}}

test measure-6.2 {data samples carry each window's bounds and the currents before and after its edge} -body {
    omniarc::measure::data_samples {{k 2e-7 -1e-7}}
} -result {{k charge_first rise {} {t1 t3 2e-7 -1e-7}} {k charge_second fall {} {t3 tstop -1e-7 2e-7}}}

# A rise of -0.951 fC less 0.1 uA * 9.5 ns leaves -1e-18 C, 1e-6 fF. At
# -0.949 fC it leaves +1e-18 C, a capacitance below zero.
test measure-6.3 {a rise just inside the subtraction passes, just past it fails with OMNIARC-710} -body {
    set inside [omniarc::measure::capacitance [data_point -0.951e-15 4e-15] \
                    [omniarc::measure::data_samples {{k 0 -1e-7}}] 1.0]
    list [format %.3g [dict get $inside rise_capacitance]] \
         [catch {omniarc::measure::capacitance [data_point -0.949e-15 4e-15] \
                     [omniarc::measure::data_samples {{k 0 -1e-7}}] 1.0} message] \
         [lindex $message 0]
} -result {1e-06 1 OMNIARC-710}

test measure-6.4 {a missing, garbled or unset static current fails} -body {
    set points [data_point -5e-15 4e-15]
    set messages {}
    foreach currents {{k 2e-7 {}} {k abc -1e-7} {k 2e-7 nan} {k 2e-7 0x10} {k 2e-7 {$&input_A}}} {
        catch {omniarc::measure::capacitance $points \
                   [omniarc::measure::data_samples [list $currents]] 1.0} message
        lappend messages [lindex $message 0]
    }
    catch {omniarc::measure::data_samples {{k 2e-7}}} message
    lappend messages [lindex $message 0]
    catch {omniarc::measure::capacitance $points {{k charge_first rise {} {t1 t3 2e-7}}} 1.0} message
    lappend messages [lindex $message 0]
} -result {OMNIARC-722 OMNIARC-722 OMNIARC-722 OMNIARC-722 OMNIARC-722 OMNIARC-722 OMNIARC-722}

# The 50 % point of the first ramp lies at 2.5 ns.
test measure-6.5 {a window that ends just past the 50 % point passes, just before it fails} -body {
    set samples [omniarc::measure::data_samples {{k 0 0}}]
    list [format %.6g [dict get [omniarc::measure::capacitance [data_point -5e-15 4e-15 2.51e-9] \
                                     $samples 1.0] rise_capacitance]] \
         [catch {omniarc::measure::capacitance [data_point -5e-15 4e-15 2.49e-9] $samples 1.0} message] \
         [lindex $message 0]
} -result {0.005 1 OMNIARC-723}

test measure-6.6 {a point without its window's time fails} -body {
    omniarc::measure::capacitance [data_point -5e-15 4e-15] {{k charge_first rise {} {t1 t9 0 0}}} 1.0
} -returnCodes error -result {OMNIARC-711 point k has no field t9}

# ------------------------------------------------------------------------------
# Enable pin of a three-state cell
# ------------------------------------------------------------------------------

# TE_B is active low, so each transient enables on its fall and disables on
# its rise. The first transient holds A=1, the second A=0. The source current
# of TE_B differs in all four states: 0.3 uA at A=0 TE_B=0, -0.1 uA at A=0
# TE_B=1, 0.2 uA at A=1 TE_B=0 and -0.2 uA at A=1 TE_B=1.
set enable_unit [dict create kind enable key TE_B.Z.enable input TE_B output Z active 0 \
    rise {TE_B Z {A 1} negative_unate enable rise} fall {TE_B Z {A 0} negative_unate enable fall}]
set leakage_points [points_of \
    leakage.v0 {-1e-11 1e-9 3e-7} leakage.v1 {-2e-11 2e-9 -1e-7} \
    leakage.v2 {-3e-11 3e-9 2e-7} leakage.v3 {-4e-11 4e-9 -2e-7}]
set buffer [dict create info [dict create inputs {A TE_B}]]

# Windows from t1 = 2 ns to 12 ns and 22 ns in the first transient, to 14 ns
# and 26 ns in the second, each split 0.5 ns after its start.
proc enable_points {} {
    set values [lrepeat [llength $omniarc::measure::enable_fields] 0]
    foreach {field value} {
        settled 1 on_first 5e-15 off_first -4e-15 on_second 6e-15 off_second -5e-15 t1 2e-9
        t3_first 12e-9 tstop_first 22e-9 t3_second 14e-9 tstop_second 26e-9
    } {
        lset values [lsearch -exact $omniarc::measure::enable_fields $field] $value
    }
    points_of TE_B.Z.enable.s0.l0 $values
}

test measure-7.1 {input currents of every state, in the cell's input order} -body {
    omniarc::measure::input_currents $buffer $leakage_points
} -result {0 {A 1e-9 TE_B 3e-7} 1 {A 2e-9 TE_B -1e-7} 2 {A 3e-9 TE_B 2e-7} 3 {A 4e-9 TE_B -2e-7}}

test measure-7.2 {enable samples: each transient's states, the enabling fall before the disabling rise} -body {
    set currents [omniarc::measure::input_currents $buffer $leakage_points]
    lmap sample [omniarc::measure::pin_samples [list $enable_unit] TE_B {A TE_B} $currents] {
        list {*}[lrange $sample 0 2] [lindex $sample 4]
    }
} -result {{TE_B.Z.enable.s0.l0 on_first fall {t1 t3_first -2e-7 2e-7}}\
           {TE_B.Z.enable.s0.l0 off_first rise {t3_first tstop_first 2e-7 -2e-7}}\
           {TE_B.Z.enable.s0.l0 on_second fall {t1 t3_second -1e-7 3e-7}}\
           {TE_B.Z.enable.s0.l0 off_second rise {t3_second tstop_second 3e-7 -1e-7}}}

# Falls 5 + 0.1 - 1.9 = 3.2 fC and 6 + 0.05 - 3.45 = 2.6 fC. Rises -4 - 0.1 +
# 1.9 = -2.2 fC and -5 - 0.15 + 1.15 = -4.0 fC.
test measure-7.3 {enable pin capacitance with each state's current on its own side} -body {
    set currents [omniarc::measure::input_currents $buffer $leakage_points]
    brief [omniarc::measure::capacitance [enable_points] \
               [omniarc::measure::pin_samples [list $enable_unit] TE_B {A TE_B} $currents] 1.0]
} -result {capacitance 0.003 rise_capacitance 0.0031 fall_capacitance 0.0029\
           rise_capacitance_range {0.0022 0.004} fall_capacitance_range {0.0026 0.0032}}

test measure-7.4 {a data unit takes the currents of its own side state} -body {
    set unit [dict create kind data key A.Z.v0 input A output Z record {A Z {TE_B 0} positive_unate}]
    set currents [omniarc::measure::input_currents $buffer $leakage_points]
    lmap sample [omniarc::measure::pin_samples [list $unit] A {A TE_B} $currents] {lindex $sample 4}
} -result {{t1 t3 1e-9 3e-9} {t3 tstop 3e-9 1e-9}}

# An enable point away from the first load prints no field of the disabling
# edge, and its energies hold the enabling edges alone.
proc head_point {} {
    set names $omniarc::measure::enable_head_fields
    set values [lrepeat [llength $names] 1e-9]
    lset values [lsearch -exact $names settled] 1
    points_of TE_B.Z.enable.s0.l1 $values
}

test measure-7.7 {an enable point without the disabling edge reads its own fields} -body {
    set point [omniarc::measure::point TE_B.Z.enable.s0.l1 [head_point] $omniarc::measure::enable_fields]
    list [dict exists $point delay_first] [dict exists $point off_first] [dict exists $point tstop_first]
} -result {1 0 0}

test measure-7.8 {its energies hold the enabling edges and no disabling edge} -body {
    set point [omniarc::measure::point TE_B.Z.enable.s0.l1 [head_point] $omniarc::measure::enable_fields]
    lsort [dict keys [omniarc::measure::enable_energies $point 1.2 5e-10 1e-9 1e-9]]
} -result {fall rise}

test measure-7.9 {a point of neither length fails} -body {
    set points [points_of TE_B.Z.enable.s0.l1 [lrepeat 7 1]]
    omniarc::measure::point TE_B.Z.enable.s0.l1 $points $omniarc::measure::enable_fields
} -returnCodes error -match glob -result {OMNIARC-704 *}

test measure-7.5 {a missing, short, old or garbled leakage point fails} -body {
    set messages {}
    foreach {key values} {leakage.v3 {} leakage.v3 {-4e-11 4e-9} leakage.v3 {-4e-11} leakage.v3 {-4e-11 4e-9 -2e-7x}} {
        set points $leakage_points
        if {$values eq ""} {
            dict unset points $key
        } else {
            dict set points $key values $values
        }
        catch {omniarc::measure::input_currents $buffer $points} message
        lappend messages [lindex $message 0]
    }
    set messages
} -result {OMNIARC-701 OMNIARC-704 OMNIARC-704 OMNIARC-705}

test measure-7.6 {a state or an input without its current fails} -body {
    set currents [omniarc::measure::input_currents $buffer $leakage_points]
    set short [dict remove $currents 3]
    set bare  [dict set currents 3 {A 4e-9}]
    list [catch {omniarc::measure::pin_samples [list $enable_unit] TE_B {A TE_B} $short} message] \
         $message \
         [catch {omniarc::measure::pin_samples [list $enable_unit] TE_B {A TE_B} $bare} message] \
         $message
} -result {1 {OMNIARC-716 no static current of state 3} 1 {OMNIARC-716 no source current of TE_B in the state of TE_B=1}}

cleanupTests
