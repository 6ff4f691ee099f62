# ------------------------------------------------------------------------------
# measure.tcl  Delay, transition and charge from printed points
# ------------------------------------------------------------------------------

namespace eval omniarc::measure {
    variable fields {
        tries settled window level_start level_first level_end
        delay_first delay_second slew_first slew_second
        charge_first charge_second
    }
    variable disable_fields {
        tries settled window level_start level_end delay slew charge pull
    }
    variable zcap_fields {
        charge_first charge_second
    }
}

# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

# A point is accepted only when it printed every field as a number, settled,
# and printed no failure line inside its block. Anything else is an error that
# names the point, so that no point is ever given a default.
proc omniarc::measure::point {key points {names ""}} {
    variable fields
    if {$names eq ""} {
        set names $fields
    }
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
    if {[llength $values] != [llength $names]} {
        error "OMNIARC-704 point $key: [llength $values] values printed, [llength $names] expected"
    }
    set result [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "OMNIARC-705 point $key: $name is not a number ($value)"
        }
        dict set result $name $value
    }
    if {[dict exists $result settled] && [dict get $result settled] != 1} {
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
proc omniarc::measure::vector_tables {prefix sense slew_count load_count points {reader ""}} {
    if {$reader eq ""} {
        set reader [list apply {{key points sense} {
            omniarc::measure::edges [omniarc::measure::point $key $points] $sense
        }}]
    }
    set tables [dict create]
    foreach edge {rise fall} {
        foreach kind {delay transition} {
            dict set tables $edge $kind {}
        }
    }
    for {set i 0} {$i < $slew_count} {incr i} {
        set rows [dict create]
        for {set j 0} {$j < $load_count} {incr j} {
            set edges [{*}$reader $prefix.s$i.l$j $points $sense]
            foreach edge [dict keys $edges] {
                foreach kind {delay transition} {
                    dict lappend rows $edge.$kind [expr {[dict get $edges $edge $kind] * 1e9}]
                }
            }
        }
        foreach edge {rise fall} {
            foreach kind {delay transition} {
                if {[dict exists $rows $edge.$kind]} {
                    dict with tables $edge {lappend $kind [dict get $rows $edge.$kind]}
                }
            }
        }
    }
    foreach edge {rise fall} {
        if {[llength [dict get $tables $edge delay]] == 0} {
            dict unset tables $edge
        }
    }
    return $tables
}

# A disable point times one Liberty edge, the one named by its vector.
proc omniarc::measure::disable_edges {edge key points sense} {
    variable disable_fields
    set point [point $key $points $disable_fields]
    return [dict create $edge [dict create \
        delay      [dict get $point delay] \
        transition [dict get $point slew]]]
}

# The slowest of several vectors, entry by entry: the largest delay and the
# largest transition, each taken on its own. Taking the transition of the
# vector whose delay wins made the tables of sg13g2_xnor2_1 jump where that
# vector changes, which no interpolation between points can follow.
proc omniarc::measure::slowest {vector_tables} {
    if {[llength $vector_tables] == 0} {
        error "OMNIARC-707 slowest of no vectors"
    }
    set result [lindex $vector_tables 0]
    foreach candidate [lrange $vector_tables 1 end] {
        foreach kind {delay transition} {
            set rows {}
            foreach row_a [dict get $result $kind] row_b [dict get $candidate $kind] {
                if {[llength $row_a] != [llength $row_b]} {
                    error "OMNIARC-708 tables of unequal size"
                }
                lappend rows [lmap a $row_a b $row_b {expr {max($a, $b)}}]
            }
            dict set result $kind $rows
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

# Charge delivered by the source over its full swing, divided by the swing.
# Each sample is {KEY FIELD EDGE}: the point, its charge field and the edge
# of the source. The source current is negative while it charges the pin.
proc omniarc::measure::capacitance {points samples vdd {names ""}} {
    if {[llength $samples] == 0} {
        error "OMNIARC-709 pin capacitance from no sensitising state"
    }
    set rise {}
    set fall {}
    foreach sample $samples {
        lassign $sample key field edge sample_names
        if {$sample_names eq ""} {
            set sample_names $names
        }
        set point [point $key $points $sample_names]
        if {![dict exists $point $field]} {
            error "OMNIARC-711 point $key has no field $field"
        }
        set charge [dict get $point $field]
        if {$edge eq "rise"} {
            lappend rise [expr {-$charge / $vdd * 1e12}]
        } else {
            lappend fall [expr {$charge / $vdd * 1e12}]
        }
    }
    if {[llength $rise] == 0 || [llength $fall] == 0} {
        error "OMNIARC-712 pin capacitance needs both edges"
    }
    foreach value [concat $rise $fall] {
        if {$value <= 0.0} {
            error "OMNIARC-710 pin capacitance not positive ($value pF) at [join [lsort -unique [lmap sample $samples {lindex $sample 0}]] {, }]"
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

# Samples of a data point, whose input rises first.
proc omniarc::measure::data_samples {keys} {
    set samples {}
    foreach key $keys {
        lappend samples [list $key charge_first rise] [list $key charge_second fall]
    }
    return $samples
}

proc omniarc::measure::mean {values} {
    return [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
}
