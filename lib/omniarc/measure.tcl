# ------------------------------------------------------------------------------
# measure.tcl  Delay, transition and charge from printed points
# ------------------------------------------------------------------------------

namespace eval omniarc::measure {
    variable fields {
        tries settled window level_start level_first level_end
        delay_first delay_second slew_first slew_second
        charge_first charge_second
    }
}

# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

# A point is accepted only when it printed every field as a number, settled,
# and printed no failure line inside its block. Anything else is an error that
# names the point, so that no point is ever given a default.
proc omniarc::measure::point {key points} {
    variable fields
    if {![dict exists $points $key]} {
        error "OMNIARC-701 point $key: no result printed"
    }
    set point [dict get $points $key]
    if {[llength [dict get $point failures]] > 0} {
        error "OMNIARC-702 point $key: [lindex [dict get $point failures] 0]"
    }
    if {![dict get $point ended]} {
        error "OMNIARC-703 point $key: block did not end"
    }
    set values [dict get $point values]
    if {[llength $values] != [llength $fields]} {
        error "OMNIARC-704 point $key: [llength $values] values printed, [llength $fields] expected"
    }
    set result [dict create]
    foreach name $fields value $values {
        if {![string is double -strict $value]} {
            error "OMNIARC-705 point $key: $name is not a number ($value)"
        }
        dict set result $name $value
    }
    if {[dict get $result settled] != 1} {
        error "OMNIARC-706 point $key: output did not settle after [dict get $result tries] doublings"
    }
    return $result
}

# Output edges of a point in the order the deck drives them: the input rises
# first, so a negative arc falls first.
proc omniarc::measure::edges {point sense} {
    if {$sense eq "positive_unate"} {
        set order {rise fall}
    } else {
        set order {fall rise}
    }
    set result [dict create]
    foreach edge $order which {first second} {
        dict set result $edge delay      [dict get $point delay_$which]
        dict set result $edge transition [dict get $point slew_$which]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# Tables of one vector: a dict EDGE -> {delay MATRIX transition MATRIX}, rows
# by slew and columns by load, in ns.
proc omniarc::measure::vector_tables {prefix sense slew_count load_count points} {
    set tables [dict create]
    foreach edge {rise fall} {
        foreach kind {delay transition} {
            dict set tables $edge $kind {}
        }
    }
    for {set i 0} {$i < $slew_count} {incr i} {
        set rows [dict create]
        for {set j 0} {$j < $load_count} {incr j} {
            set edges [edges [point $prefix.s$i.l$j $points] $sense]
            foreach edge {rise fall} {
                foreach kind {delay transition} {
                    dict lappend rows $edge.$kind [expr {[dict get $edges $edge $kind] * 1e9}]
                }
            }
        }
        foreach edge {rise fall} {
            foreach kind {delay transition} {
                dict with tables $edge {lappend $kind [dict get $rows $edge.$kind]}
            }
        }
    }
    return $tables
}

# The slowest of several vectors, entry by entry. The transition is taken
# from the vector whose delay is the slowest at that entry, so that each entry
# describes one real side state.
proc omniarc::measure::slowest {vector_tables} {
    if {[llength $vector_tables] == 0} {
        error "OMNIARC-707 slowest of no vectors"
    }
    set result [lindex $vector_tables 0]
    foreach candidate [lrange $vector_tables 1 end] {
        set delays      {}
        set transitions {}
        foreach row_a [dict get $result delay] row_b [dict get $candidate delay] \
                trow_a [dict get $result transition] trow_b [dict get $candidate transition] {
            if {[llength $row_a] != [llength $row_b]} {
                error "OMNIARC-708 tables of unequal size"
            }
            set delay_row {}
            set transition_row {}
            foreach a $row_a b $row_b ta $trow_a tb $trow_b {
                if {$b > $a} {
                    lappend delay_row $b
                    lappend transition_row $tb
                } else {
                    lappend delay_row $a
                    lappend transition_row $ta
                }
            }
            lappend delays $delay_row
            lappend transitions $transition_row
        }
        set result [dict create delay $delays transition $transitions]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

# Charge delivered by the input source over its full swing, divided by the
# swing. The source current is negative while the source charges the pin.
proc omniarc::measure::capacitance {points keys vdd} {
    if {[llength $keys] == 0} {
        error "OMNIARC-709 pin capacitance from no sensitising state"
    }
    set rise {}
    set fall {}
    foreach key $keys {
        set point [point $key $points]
        lappend rise [expr {-[dict get $point charge_first] / $vdd * 1e12}]
        lappend fall [expr {[dict get $point charge_second] / $vdd * 1e12}]
    }
    foreach value [concat $rise $fall] {
        if {$value <= 0.0} {
            error "OMNIARC-710 pin capacitance not positive ($value pF) at [join $keys {, }]"
        }
    }
    set rise_mean [mean $rise]
    set fall_mean [mean $fall]
    return [dict create \
        capacitance            [expr {($rise_mean + $fall_mean) / 2.0}] \
        rise_capacitance       $rise_mean \
        fall_capacitance       $fall_mean \
        rise_capacitance_range [list [tcl::mathfunc::min {*}$rise] [tcl::mathfunc::max {*}$rise]] \
        fall_capacitance_range [list [tcl::mathfunc::min {*}$fall] [tcl::mathfunc::max {*}$fall]]]
}

proc omniarc::measure::mean {values} {
    return [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
}
