# ------------------------------------------------------------------------------
# axes.test  Interpolation and the point selection of the axis study
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-12}]
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

set index_1 {0.1 0.3 0.7}
set index_2 {0.001 0.002 0.004}
set values  {{1 2 4} {3 5 9} {7 11 19}}

test axes-1.1 {a slew above the grid is refused} -body {
    omniarc::axes::bilinear $index_1 $index_2 $values 0.71 0.002
} -returnCodes error -match glob -result {OMNIARC-221 index_1 *}

test axes-1.2 {a load below the grid is refused} -body {
    omniarc::axes::bilinear $index_1 $index_2 $values 0.2 0.0009
} -returnCodes error -match glob -result {OMNIARC-221 index_2 *}

test axes-1.3 {a point off the grid in both axes is refused} -body {
    omniarc::axes::bilinear $index_1 $index_2 $values 0.05 0.005
} -returnCodes error -match glob -result {OMNIARC-221 *}

test axes-1.4 {the last interval of both axes} -body {
    # u = 0.25 between 0.3 and 0.7, v = 0.5 between 0.002 and 0.004
    near [omniarc::axes::bilinear $index_1 $index_2 $values 0.4 0.003] \
        [expr {0.75 * 0.5 * 5 + 0.75 * 0.5 * 9 + 0.25 * 0.5 * 11 + 0.25 * 0.5 * 19}]
} -result 1

test axes-1.5 {four corners that all differ} -body {
    # u = 0.25, v = 0.75 in the first cell: 1, 2, 3, 5
    near [omniarc::axes::bilinear $index_1 $index_2 $values 0.15 0.00175] \
        [expr {0.75 * 0.25 * 1 + 0.75 * 0.75 * 2 + 0.25 * 0.25 * 3 + 0.25 * 0.75 * 5}]
} -result 1

test axes-1.6 {a grid point gives its entry} -body {
    list [omniarc::axes::bilinear $index_1 $index_2 $values 0.3 0.002] \
         [omniarc::axes::bilinear $index_1 $index_2 $values 0.7 0.004]
} -result {5.0 19.0}

test axes-1.7 {rows unequal to index_1 fail} -body {
    omniarc::axes::bilinear $index_1 $index_2 [lrange $values 0 1] 0.2 0.003
} -returnCodes error -match glob -result {OMNIARC-220 *2 rows for 3 points*}

test axes-1.8 {a row unequal to index_2 fails} -body {
    omniarc::axes::bilinear $index_1 {0.001 0.002} $values 0.2 0.0015
} -returnCodes error -match glob -result {OMNIARC-220 *a row of 3 entries for 2 points*}

test axes-1.9 {a garbled entry fails} -body {
    omniarc::axes::bilinear $index_1 $index_2 {{1 2 4} {3 x 9} {7 11 19}} 0.2 0.003
} -returnCodes error -match glob -result {OMNIARC-220 *'x' is not a number}

test axes-1.10 {a falling axis fails} -body {
    omniarc::axes::bilinear {0.3 0.1 0.7} $index_2 $values 0.2 0.003
} -returnCodes error -match glob -result {OMNIARC-220 *index_1 is not increasing}

# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

# Ratio to four places and whether it meets the target of 0.8.
proc within {interpolated simulated} {
    set ratio [omniarc::axes::ratio $interpolated $simulated]
    return [list [format %.4f $ratio] [expr {$ratio <= $omniarc::axes::target}]]
}

# At 0.2 ns the 5 % part, 10 ps, is the larger and 0.8 of it is 8 ps; at
# 0.01 ns the 2 ps part is, and 0.8 of it is 1.6 ps.
test axes-2.1 {5 % governs: just inside 0.8 of it meets the target, above and below} -body {
    list [within 0.20799 0.2] [within 0.19201 0.2]
} -result {{0.7990 1} {0.7990 1}}

test axes-2.2 {5 % governs: just outside 0.8 of it misses, above and below} -body {
    list [within 0.20801 0.2] [within 0.19199 0.2]
} -result {{0.8010 0} {0.8010 0}}

test axes-2.3 {2 ps governs: just inside 0.8 of it meets the target, above and below} -body {
    list [within 0.011598 0.01] [within 0.008402 0.01]
} -result {{0.7990 1} {0.7990 1}}

test axes-2.4 {2 ps governs: just outside 0.8 of it misses, above and below} -body {
    list [within 0.011602 0.01] [within 0.008398 0.01]
} -result {{0.8010 0} {0.8010 0}}

test axes-2.5 {a negative simulated delay takes 5 % of its magnitude} -body {
    list [within -0.103995 -0.1] [within -0.096005 -0.1] \
         [within -0.104005 -0.1] [within -0.095995 -0.1]
} -result {{0.7990 1} {0.7990 1} {0.8010 0} {0.8010 0}}

test axes-2.6 {the numbers of the study} -body {
    list $omniarc::axes::relative $omniarc::axes::absolute $omniarc::axes::target $omniarc::axes::cap
} -result {0.05 0.002 0.8 20}

# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

# Five dense points on each axis, of which the start axes hold three.
set dense_slews {0.1 0.2 0.3 0.4 0.5}
set dense_loads {0 0.25 0.5 0.75 1}
set start_slews {0.1 0.3 0.5}
set start_loads {0 0.5 1}

# A matrix by formula in s (slew) and l (load) on the dense grid.
proc grid {formula {slews ""} {loads ""}} {
    if {$slews eq ""} {
        set slews $::dense_slews
        set loads $::dense_loads
    }
    return [lmap s $slews {lmap l $loads {expr $formula}}]
}

proc group {name args} {
    return [dict create name $name tables [dict create {*}$args]]
}

proc choose {groups {kind combinational}} {
    omniarc::axes::choose $kind $::dense_slews $::dense_loads $::start_slews $::start_loads $groups
}

proc start_worst {groups} {
    omniarc::axes::worst $::dense_slews $::dense_loads $::start_slews $::start_loads $groups
}

proc steps_of {result} {
    lmap step [dict get $result steps] {
        list [dict get $step axis] [dict get $step value] [format %.3f [dict get $step worst]]
    }
}

# Where every ratio is rounding, the worst place is no place.
proc summary {result} {
    set at [expr {[dict get $result worst] < 1e-9 ? "-" : [dict get $result at]}]
    list [dict get $result slews] [dict get $result loads] [steps_of $result] \
        [format %.3f [dict get $result worst]] $at
}

# A kink at dense slew 0.2 that the start slews 0.1 and 0.3 straddle: half
# of size * 0.1 ns is left at slew 0.2, on a value of 1 ns at load 0 where
# the 5 % bound is smallest, so that the worst ratio is size.
proc slew_bend {size} {
    return "1.0 + 0.5 * \$l + $size * max(0.0, 0.2 - \$s)"
}

# The same along the loads, at dense load 0.75 between 0.5 and 1, with the
# worst at slew 0.1 where the value is 1 ns.
proc load_bend {size} {
    return "1.0 + 0.5 * (\$s - 0.1) + 0.4 * $size * max(0.0, \$l - 0.75)"
}

# A bump of 1 ps on 20 ps at slew 0.4 and load 0.25, off both start axes:
# its ratio is 0.5, and only both points together remove it.
proc bump {{size 0.001}} {
    return "0.02 + ((\$s == 0.4 && \$l == 0.25) ? $size : 0.0)"
}

test axes-3.1 {tables linear in slew and load need no point} -body {
    set result [choose [list [group linear \
        cell_rise [grid {0.02 + 0.3 * $s + 0.5 * $l}] cell_fall [grid {0.03 + 0.2 * $s + 0.4 * $l}] \
        rise_transition [grid {0.01 + 0.1 * $s + 0.9 * $l}] fall_transition [grid {0.01 + 0.8 * $l}]]]]
    list [dict get $result slews] [dict get $result loads] [dict get $result steps] \
        [expr {[dict get $result worst] < 1e-9}]
} -result {{0.1 0.3 0.5} {0 0.5 1} {} 1}

test axes-3.2 {a bend just inside 0.8 needs no point} -body {
    summary [choose [list [group bend cell_rise [grid [slew_bend 0.799]]]]]
} -result {{0.1 0.3 0.5} {0 0.5 1} {} 0.799 {group bend table cell_rise slew 0.2 load 0}}

test axes-3.3 {the same bend just outside gets the one slew at the bend} -body {
    summary [choose [list [group bend cell_rise [grid [slew_bend 0.801]]]]]
} -result {{0.1 0.2 0.3 0.5} {0 0.5 1} {{slew 0.2 0.000}} 0.000 -}

test axes-3.4 {a load bend just outside gets the one load at the bend} -body {
    set groups [list [group bend fall_transition [grid [load_bend 0.801]]]]
    list [format %.3f [dict get [start_worst $groups] worst]] [summary [choose $groups]]
} -result {0.801 {{0.1 0.3 0.5} {0 0.5 0.75 1} {{load 0.75 0.000}} 0.000 -}}

# Two groups with errors of different sizes, in both group orders and with
# the sizes swapped: the larger is removed first and named as the worst
# place at the start; the bump is what is left.
proc bends {slew_size load_size} {
    list [group slew_bend cell_rise [grid [slew_bend $slew_size]] rise_transition [grid [bump]]] \
         [group load_bend cell_fall [grid [load_bend $load_size]]]
}

test axes-3.5 {the larger of two errors is removed first, in either group order} -body {
    set result {}
    foreach sizes {{1.5 1.2} {1.2 1.5}} {
        set groups [bends {*}$sizes]
        foreach order [list $groups [lreverse $groups]] {
            set start [start_worst $order]
            lappend result [list [format %.3f [dict get $start worst]] [dict get $start at] \
                                [summary [choose $order]]]
        }
    }
    join $result \n
} -result [join [list \
    {1.500 {group slew_bend table cell_rise slew 0.2 load 0} {{0.1 0.2 0.3 0.5} {0 0.5 0.75 1}\
        {{slew 0.2 1.200} {load 0.75 0.500}} 0.500 {group slew_bend table rise_transition slew 0.4 load 0.25}}} \
    {1.500 {group slew_bend table cell_rise slew 0.2 load 0} {{0.1 0.2 0.3 0.5} {0 0.5 0.75 1}\
        {{slew 0.2 1.200} {load 0.75 0.500}} 0.500 {group slew_bend table rise_transition slew 0.4 load 0.25}}} \
    {1.500 {group load_bend table cell_fall slew 0.1 load 0.75} {{0.1 0.2 0.3 0.5} {0 0.5 0.75 1}\
        {{load 0.75 1.200} {slew 0.2 0.500}} 0.500 {group slew_bend table rise_transition slew 0.4 load 0.25}}} \
    {1.500 {group load_bend table cell_fall slew 0.1 load 0.75} {{0.1 0.2 0.3 0.5} {0 0.5 0.75 1}\
        {{load 0.75 1.200} {slew 0.2 0.500}} 0.500 {group slew_bend table rise_transition slew 0.4 load 0.25}}}] \n]

# Two places of different size in one table, and the same two swapped: the
# slew bend lives only below load 0.5, the load bend only above slew 0.3, on a
# value of 1 ns, so that each has its size as its worst ratio.
proc two_places {slew_size load_size} {
    return "1.0 + 2.0 * $slew_size * max(0.0, 0.2 - \$s) * max(0.0, 0.5 - \$l)\
                + 2.0 * $load_size * max(0.0, \$l - 0.75) * max(0.0, \$s - 0.3)"
}

test axes-3.6 {the larger of two places in one table is removed first} -body {
    lmap sizes {{1.5 1.2} {1.2 1.5}} {
        set groups [list [group one cell_rise [grid [two_places {*}$sizes]]]]
        set start [start_worst $groups]
        list [format %.3f [dict get $start worst]] [dict get $start at] [steps_of [choose $groups]]
    }
} -result {{1.500 {group one table cell_rise slew 0.2 load 0} {{slew 0.2 1.200} {load 0.75 0.000}}}\
           {1.500 {group one table cell_rise slew 0.5 load 0.75} {{load 0.75 1.200} {slew 0.2 0.000}}}}

# A bump of ratio 1 that only two points remove: no single point lowers the
# worst ratio or the excess, so the slews come first, the smaller first.
test axes-3.7 {equal candidates go to the slews, then to the smaller value} -body {
    steps_of [choose [list [group bump cell_rise [grid [bump 0.002]]]]]
} -result {{slew 0.2 1.000} {slew 0.4 1.000} {load 0.25 0.000}}

# With the bump in place no point lowers the worst ratio, so the excess
# over 0.8 decides: the load bend of 0.95 at five slews leaves more than the
# slew bend of 0.9 at five loads, and its load comes before any slew.
test axes-3.8 {equal worst ratios go to the smaller excess} -body {
    set groups [list \
        [group bump cell_rise [grid [bump 0.002]]] \
        [group slew cell_rise [grid "1.0 + 0.9 * max(0.0, 0.2 - \$s)"]] \
        [group load cell_rise [grid "1.0 + 0.4 * 0.95 * max(0.0, \$l - 0.75)"]]]
    steps_of [choose $groups]
} -result {{load 0.75 1.000} {slew 0.2 1.000} {slew 0.4 1.000} {load 0.25 0.000}}

test axes-3.9 {points on both chosen axes have zero error} -body {
    set groups [list [group curved cell_rise [grid {0.02 + $s * $l * $l + sqrt($s) + max(0.0, $l - 0.3)}]]]
    dict get [omniarc::axes::worst $dense_slews $dense_loads $dense_slews $dense_loads $groups] worst
} -result 0.0

# The worst ratio of given axes against bilinear on the sub-table at every
# dense point, on a grid of nine slews and eleven loads.
set wide_slews {0.02 0.05 0.1 0.2 0.35 0.5 0.8 1.2 2.0}
set wide_loads {0.001 0.01 0.02 0.05 0.1 0.15 0.2 0.3 0.5 0.7 1.0}
set wide_groups [list \
    [group "A->Y combinational" \
        cell_rise [grid {0.02 + 0.3 * $s * $l * $l + 0.05 * sqrt($s) + 0.4 * max(0.0, $l - 0.12)} \
                       $wide_slews $wide_loads] \
        fall_transition [grid {0.01 + 0.6 * $l + 0.1 * $s * exp(-$l / 0.03)} $wide_slews $wide_loads]] \
    [group "B->Y combinational when A" \
        cell_fall [grid {0.03 + 0.2 * $s + 0.5 * $l + 0.08 * abs($s - 0.6) * (1.0 - $l)} \
                       $wide_slews $wide_loads]]]

proc brute_worst {slews loads groups} {
    set worst -1.0
    foreach group $groups {
        dict for {kind matrix} [dict get $group tables] {
            set sub [lmap slew $slews {
                set row [lindex $matrix [lsearch -real $::wide_slews $slew]]
                lmap load $loads {lindex $row [lsearch -real $::wide_loads $load]}
            }]
            foreach slew $::wide_slews row $matrix {
                foreach load $::wide_loads simulated $row {
                    set ratio [omniarc::axes::ratio \
                        [omniarc::axes::bilinear $slews $loads $sub $slew $load] $simulated]
                    if {$ratio > $worst} {
                        set worst $ratio
                        set at [list [dict get $group name] $kind $slew $load]
                    }
                }
            }
        }
    }
    return [list [format %.9f $worst] $at]
}

test axes-3.10 {worst agrees with bilinear on the sub-table at every dense point} -body {
    set slews {0.02 0.1 0.5 2.0}
    set loads {0.001 0.05 0.2 1.0}
    set found [omniarc::axes::worst $wide_slews $wide_loads $slews $loads $wide_groups]
    set at [dict get $found at]
    set ours [list [format %.9f [dict get $found worst]] \
                  [list [dict get $at group] [dict get $at table] [dict get $at slew] [dict get $at load]]]
    list [expr {$ours eq [brute_worst $slews $loads $wide_groups]}] [lindex $ours 1]
} -result {1 {{A->Y combinational} cell_rise 0.1 0.1}}

test axes-3.11 {a choice over several steps meets the target on its own axes} -body {
    set result [omniarc::axes::choose combinational $wide_slews $wide_loads \
                    {0.02 0.1 0.5 2.0} {0.001 0.05 0.2 1.0} $wide_groups]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set again [omniarc::axes::worst $wide_slews $wide_loads $slews $loads $wide_groups]
    list [expr {[dict get $result worst] <= 0.8}] \
        [expr {[dict get $result worst] == [dict get $again worst]}] \
        [expr {[dict get $result at] eq [dict get $again at]}] \
        [expr {[llength $slews] + [llength $loads] - 8 == [llength [dict get $result steps]]}] \
        [expr {[dict get [lindex [dict get $result steps] end] worst] == [dict get $result worst]}] \
        [expr {[lindex [brute_worst $slews $loads $wide_groups] 0] eq [format %.9f [dict get $result worst]]}]
} -result {1 1 1 1 1 1}

# A saw that alternates at every dense slew needs every one of 30 slews.
set saw_axis {}
set saw {}
for {set i 0} {$i < 30} {incr i} {
    lappend saw_axis [format %.1f [expr {0.1 * ($i + 1)}]]
    lappend saw [expr {$i % 2 ? 1.1 : 1.0}]
}

test axes-3.12 {a slew axis that reaches its cap fails and names the group} -body {
    set matrix [lmap value $saw {list $value $value}]
    omniarc::axes::choose enable $saw_axis {0 1} {0.1 1.5 3.0} {0 1} [list [group "EN->Z saw" cell_rise $matrix]]
} -returnCodes error -match glob \
  -result {OMNIARC-230 enable: the slew axis reached its cap of 20 points, worst ratio * left in group EN->Z saw cell_rise at slew * load *}

test axes-3.13 {a load axis that reaches its cap fails and names the group} -body {
    set matrix [list $saw $saw]
    omniarc::axes::choose combinational {0 1} $saw_axis {0 1} {0.1 1.5 3.0} [list [group "A->Y saw" fall_transition $matrix]]
} -returnCodes error -match glob \
  -result {OMNIARC-230 combinational: the load axis reached its cap of 20 points, worst ratio * left in group A->Y saw fall_transition at slew * load *}

# Along the slews the entries rise by one a slew up to slew 3 and by five
# after it, so a point at slew 2 adds nothing once slew 3 is chosen. The
# axes are whole numbers, which also holds the interpolation weights to real
# division.
set kinked [list [group "A->Y kink" cell_rise {{0 0} {1 1} {2 2} {3 3} {8 8}}]]

test axes-3.14 {a point that later points made redundant is taken out} -body {
    lassign [omniarc::axes::prune {0 1 2 3 4} {0 1} {0 2 3 4} {0 1} {0 4} {0 1} $kinked] slews loads removed
    list $slews $loads [llength $removed] [dict get [lindex $removed 0] axis] \
        [dict get [lindex $removed 0] value] [expr {[dict get [lindex $removed 0] worst] == 0.0}]
} -result {{0 3 4} {0 1} 1 slew 2 1}

test axes-3.15 {a start point stays, and a needed point stays} -body {
    lrange [omniarc::axes::prune {0 1 2 3 4} {0 1} {0 2 3 4} {0 1} {0 2 4} {0 1} $kinked] 0 2
} -result {{0 2 3 4} {0 1} {}}

test axes-3.16 {an axis of exactly the cap passes, and one point more fails} -body {
    set matrix [lmap value $saw {list $value $value}]
    set saved $omniarc::axes::cap
    try {
        set omniarc::axes::cap 30
        set at_cap [llength [dict get [omniarc::axes::choose enable $saw_axis {0 1} {0.1 1.5 3.0} {0 1} \
                                           [list [group "EN->Z saw" cell_rise $matrix]]] slews]]
        set omniarc::axes::cap 29
        set past [catch {omniarc::axes::choose enable $saw_axis {0 1} {0.1 1.5 3.0} {0 1} \
                             [list [group "EN->Z saw" cell_rise $matrix]]} message]
    } finally {
        set omniarc::axes::cap $saved
    }
    list $at_cap $past [string range $message 0 61]
} -result {30 1 {OMNIARC-230 enable: the slew axis reached its cap of 29 points}}

# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

set good [grid [slew_bend 0.801]]

test axes-4.1 {a non-numeric entry fails} -body {
    choose [list [group bad cell_rise [lreplace $good 2 2 {1.0 1.1 x 1.2 1.3}]]]
} -returnCodes error -result {OMNIARC-225 combinational bad cell_rise: entry 'x' is not a plain decimal number}

test axes-4.2 {nan, inf, hex, octal, padded and overflowing entries fail} -body {
    lmap entry {nan inf -Inf 0x10 010 { 1.0} 1e999 {}} {
        set row [list 1.0 1.1 $entry 1.2 1.3]
        catch {choose [list [group bad cell_rise [lreplace $good 2 2 $row]]]} message
        lindex $message 0
    }
} -result {OMNIARC-225 OMNIARC-225 OMNIARC-225 OMNIARC-225 OMNIARC-225 OMNIARC-225 OMNIARC-225 OMNIARC-225}

test axes-4.3 {plain decimal numbers of every form pass} -body {
    set row {1 -0.5 +.5 2. 1e-3}
    dict keys [choose [list [group fine cell_rise [lreplace $good 2 2 $row]]]]
} -result {slews loads worst at steps removed}

test axes-4.4 {a matrix with a row too few fails} -body {
    choose [list [group short cell_fall [lrange $good 0 3]]]
} -returnCodes error -result {OMNIARC-225 combinational short cell_fall: 4 rows for 5 dense slews}

test axes-4.5 {a row with an entry too few fails} -body {
    choose [list [group short cell_fall [lreplace $good 1 1 {1.0 1.1 1.2 1.3}]]]
} -returnCodes error -result {OMNIARC-225 combinational short cell_fall: a row of 4 entries for 5 dense loads}

test axes-4.6 {a start point not on the dense axis fails} -body {
    omniarc::axes::choose combinational $dense_slews $dense_loads {0.1 0.25 0.5} $start_loads \
        [list [group g cell_rise $good]]
} -returnCodes error -result {OMNIARC-223 combinational: start_slews point 0.25 is not on the dense axis}

test axes-4.7 {a start point within 1e-9 of a dense point is that point} -body {
    dict get [omniarc::axes::choose combinational $dense_slews $dense_loads $start_slews \
                  {0 0.5000000001 1} [list [group g cell_rise $good]]] loads
} -result {0 0.5 1}

test axes-4.8 {start axes that do not span the dense axes fail} -body {
    omniarc::axes::choose combinational $dense_slews $dense_loads $start_slews {0 0.5 0.75} \
        [list [group g cell_rise $good]]
} -returnCodes error -match glob -result {OMNIARC-223 combinational: start_loads runs from 0 to 0.75, not over *}

test axes-4.9 {an empty group list fails} -body {
    choose {}
} -returnCodes error -result {OMNIARC-224 combinational: no group given}

test axes-4.10 {a group without a table fails} -body {
    choose [list [group g cell_rise $good] [group empty]]
} -returnCodes error -result {OMNIARC-224 combinational empty: no table}

test axes-4.11 {a table of an unknown kind fails} -body {
    choose [list [group g cell_delay $good]]
} -returnCodes error -match glob -result {OMNIARC-224 combinational g: table 'cell_delay' is not one of *}

test axes-4.12 {a dense axis that falls fails} -body {
    omniarc::axes::choose combinational {0.1 0.3 0.2 0.4 0.5} $dense_loads $start_slews $start_loads \
        [list [group g cell_rise $good]]
} -returnCodes error -result {OMNIARC-222 combinational: dense_slews is not increasing}

test axes-4.13 {start axes above the cap fail} -body {
    set axis [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {expr {$i + 1}}]
    omniarc::axes::choose combinational $axis {0 1} $axis {0 1} \
        [list [group g cell_rise [lmap value $axis {list $value $value}]]]
} -returnCodes error -result {OMNIARC-223 combinational: start_slews holds 21 points, more than the cap of 20}

cleanupTests
