# ------------------------------------------------------------------------------
# measure.tcl  Delay, transition and charge from printed points
# ------------------------------------------------------------------------------

namespace eval omniarc::measure {
    variable fields {
        tries settled window level_start level_first level_end
        delay_first delay_second slew_first slew_second
        charge_first charge_second
    }
    variable enable_fields {
        tries settled window rise_start rise_level fall_start fall_level
        delay_first delay_second slew_first slew_second
        on_first off_first on_second off_second
    }
    variable disable_fields {
        tries settled window level_start level_end delay slew pull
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

# ------------------------------------------------------------------------------
# Tables and pins of a cell
# ------------------------------------------------------------------------------

proc omniarc::measure::timing_group {group cell_tables axes} {
    set output [dict get $group pin]
    set kind   [expr {[dict get $group timing_type] eq "three_state_enable" ? "enable" : "data"}]
    set slews  [omniarc::axes::unit_slews $axes [dict create output $output kind $kind]]
    set loads  [omniarc::axes::unit_loads $axes [dict create output $output kind $kind]]
    set timing [dict create \
        related_pin  [dict get $group related_pin] \
        timing_sense [dict get $group timing_sense] \
        timing_type  [dict get $group timing_type] \
        when         [dict get $group when] \
        sdf_cond     [dict get $group sdf_cond] \
        index_1      $slews \
        index_2      $loads]
    foreach edge {rise fall} {
        set candidates {}
        foreach vector [dict get $group vectors] {
            if {$edge ni [dict get $vector edges]} {
                continue
            }
            lappend candidates [dict get $cell_tables [omniarc::deck::record $group $vector] $edge]
        }
        if {[llength $candidates] == 0} {
            continue
        }
        set table [slowest $candidates]
        dict set timing cell_$edge [dict get $table delay]
        dict set timing ${edge}_transition [dict get $table transition]
    }
    return $timing
}

proc omniarc::measure::unit_tables {unit points corner axes} {
    set output_axes [dict get $axes [dict get $unit output]]
    set slew_count  [llength [omniarc::axes::unit_slews $axes $unit]]
    set load_count  [llength [omniarc::axes::unit_loads $axes $unit]]
    set key         [dict get $unit key]
    switch -- [dict get $unit kind] {
        data {
            set record [dict get $unit record]
            return [dict create $record [vector_tables $key \
                [lindex $record 3] $slew_count $load_count $points]]
        }
        enable {
            set reader [list apply {{key points sense} {
                omniarc::measure::edges [omniarc::measure::point $key $points \
                    $omniarc::measure::enable_fields] $sense
            }}]
            set tables [vector_tables $key positive_unate \
                            $slew_count $load_count $points $reader]
            return [dict create \
                [dict get $unit rise] [dict create rise [dict get $tables rise]] \
                [dict get $unit fall] [dict create fall [dict get $tables fall]]]
        }
        disable {
            set edge [dict get $unit edge]
            set reader [list apply {{unit corner key points sense} {
                omniarc::confirm::driven_point $key $points $unit $corner
                omniarc::measure::disable_edges [dict get $unit edge] $key $points $sense
            }} $unit $corner]
            return [dict create [dict get $unit record] [vector_tables $key \
                "" $slew_count $load_count $points $reader]]
        }
    }
}

# Capacitance samples of an input: every data point at the first slew and
# load, and for an enable pin the enabling and disabling edges of both
# transients of the enable point. A disable point holds the pull on the
# output, whose current flows back through the enable pin's Miller charge for
# as long as the window lasts, so it gives no sample.
proc omniarc::measure::pin_samples {units pin} {
    set samples {}
    foreach unit $units {
        if {[dict get $unit input] ne $pin} {
            continue
        }
        set key [dict get $unit key].s0.l0
        switch -- [dict get $unit kind] {
            data {
                lappend samples {*}[data_samples [list $key]]
            }
            enable {
                set on  [expr {[dict get $unit active] ? "rise" : "fall"}]
                set off [expr {[dict get $unit active] ? "fall" : "rise"}]
                foreach which {first second} {
                    lappend samples [list $key on_$which  $on  $omniarc::measure::enable_fields] \
                                    [list $key off_$which $off $omniarc::measure::enable_fields]
                }
            }
        }
    }
    return $samples
}

# The pull of every disable unit, as sized at the first slew and load, for
# the library's header comment.
proc omniarc::measure::pull_lines {name cell points} {
    set lines {}
    foreach unit [omniarc::deck::units $cell] {
        if {[dict get $unit kind] ne "disable"} {
            continue
        }
        set point [point [dict get $unit key].s0.l0 $points \
                       $omniarc::measure::disable_fields]
        lappend lines [format "Disable pull of %s %s to %s %s: %.1f kOhm" $name \
            [dict get $unit input] [dict get $unit output] [dict get $unit edge] \
            [expr {[dict get $point pull] / 1000.0}]]
    }
    return $lines
}

proc omniarc::measure::liberty_cell {name cell points corner axes area} {
    set info  [dict get $cell info]
    set units [omniarc::deck::units $cell]
    set vdd   [dict get $corner vdd]

    # tables of every record
    set cell_tables [dict create]
    foreach unit $units {
        set cell_tables [dict merge $cell_tables [unit_tables $unit $points $corner $axes]]
    }

    # pins
    set pins {}
    foreach pin [dict get $info inputs] {
        set entry [dict create name $pin direction input]
        set entry [dict merge $entry [capacitance $points \
                                          [pin_samples $units $pin] $vdd]]
        lappend pins $entry
    }
    foreach pin [dict get $info outputs] {
        set function [dict get $info functions $pin]
        set timing {}
        foreach group [dict get $cell groups] {
            if {[dict get $group pin] eq $pin} {
                lappend timing [timing_group $group $cell_tables $axes]
            }
        }
        set entry [dict create name $pin direction output \
            function [dict get $function function] \
            three_state [dict get $function three_state] \
            max_capacitance [lindex [dict get $axes $pin loads] end] \
            timing $timing]

        # A three-state output carries its own capacitance, taken with the
        # driver off.
        if {[dict get $function three_state] ne ""} {
            set samples {}
            foreach sample [omniarc::deck::zcap_samples $cell] {
                lassign $sample key output
                if {$output eq $pin} {
                    lappend samples [list $key charge_first rise $omniarc::measure::zcap_fields] \
                                    [list $key charge_second fall $omniarc::measure::zcap_fields]
                }
            }
            set entry [dict merge $entry [capacitance $points $samples $vdd]]
        }
        lappend pins $entry
    }
    return [dict create name $name area $area pins $pins]
}
