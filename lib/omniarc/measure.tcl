# ------------------------------------------------------------------------------
# measure.tcl  Delay, transition and charge from printed points
# ------------------------------------------------------------------------------

namespace eval omniarc::measure {
    variable fields {
        tries settled window level_start level_first level_end
        delay_first delay_second slew_first slew_second
        charge_first charge_second supply_first supply_second
        load_first load_second cross_first cross_second t1 t3 tstop
    }
    variable enable_fields {
        tries settled window rise_start rise_level fall_start fall_level
        delay_first delay_second slew_first slew_second
        on_first off_first on_second off_second t1
        supply_on_first supply_off_first load_on_first static_first held_first cross_first
        t3_first tstop_first
        supply_on_second supply_off_second load_on_second static_second held_second cross_second
        t3_second tstop_second
    }
    variable enable_head_fields {
        tries settled window rise_start rise_level fall_start fall_level
        delay_first delay_second slew_first slew_second
        on_first on_second t1
        supply_on_first load_on_first static_first cross_first t3_first
        supply_on_second load_on_second static_second cross_second t3_second
    }
    variable disable_fields {
        tries settled window level_start level_end delay slew pull drive leak
    }
    variable zcap_fields {
        charge_first charge_second
    }
    variable drift_limit 0.01
    variable passive_fields {
        level_start level_first level_end supply_first supply_second t1 t3 tstop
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
    variable enable_fields
    variable enable_head_fields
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

    # An enable point away from the first load stops before the disabling
    # edge and prints no field of it.
    if {$names eq $enable_fields && [llength $values] == [llength $enable_head_fields]} {
        set names $enable_head_fields
    }
    if {[llength $values] != [llength $names]} {
        error "OMNIARC-704 point $key: [llength $values] values printed, [llength $names] expected"
    }
    set result [dict create]
    foreach name $names value $values {
        if {![regexp $omniarc::decimal_re $value]} {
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
# Each sample is {KEY FIELD EDGE NAMES STATIC}: the point, its charge field,
# the edge of the source, the point's field names, and for an input pin the
# static currents to take off, {START END BEFORE AFTER} as static_charge
# reads them. The source current is negative while it charges the pin.
proc omniarc::measure::capacitance {points samples vdd {names ""}} {
    if {[llength $samples] == 0} {
        error "OMNIARC-709 pin capacitance from no sensitising state"
    }
    set rise {}
    set fall {}
    foreach sample $samples {
        lassign $sample key field edge sample_names static
        if {$sample_names eq ""} {
            set sample_names $names
        }
        set point [point $key $points $sample_names]
        if {![dict exists $point $field]} {
            error "OMNIARC-711 point $key has no field $field"
        }
        set charge [dict get $point $field]
        if {[llength $static] > 0} {
            set charge [static_charge $key $point $charge $static]
        }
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

# The charge of one edge less the DC current of the input's source, that of
# the state before the edge from the start of the ramp to the input's 50 %
# point and that of the state after it over the rest of the window. STATIC
# holds the fields that bound the window and the two source currents as
# ngspice counts them. The first ramp starts two ramps in, so the ramp is
# half of t1. Left in, the gate current of TE_B of sg13g2_ebufn_2 at 0.22 V
# and -40 C read as 1.5 fF over the long window of a unit's first point.
proc omniarc::measure::static_charge {key point charge static} {
    if {[llength $static] != 4} {
        error "OMNIARC-722 point $key: static currents '$static' are not {START END BEFORE AFTER}"
    }
    lassign $static start_field end_field before after
    foreach {name value} [list before $before after $after] {
        if {![regexp $omniarc::decimal_re $value]} {
            error "OMNIARC-722 point $key: input current $name the edge '$value' is not a number"
        }
    }
    foreach field [list t1 $start_field $end_field] {
        if {![dict exists $point $field]} {
            error "OMNIARC-711 point $key has no field $field"
        }
    }
    set ramp  [expr {[dict get $point t1] / 2.0}]
    set start [dict get $point $start_field]
    set end   [dict get $point $end_field]
    set split [expr {$start + $ramp / 2.0}]
    if {!($start < $split && $split <= $end)} {
        error "OMNIARC-723 point $key: input's 50 % point at $split s outside the window\
               $start s to $end s"
    }
    return [expr {$charge - $before * ($split - $start) - $after * ($end - $split)}]
}

# Samples of data points, whose input rises first. Each entry is {KEY LOW
# HIGH}, with the input's source current in the point's state with the input
# low and high.
proc omniarc::measure::data_samples {entries} {
    set samples {}
    foreach entry $entries {
        if {[llength $entry] != 3} {
            error "OMNIARC-722 data sample '$entry' is not {KEY LOW HIGH}"
        }
        lassign $entry key low high
        lappend samples [list $key charge_first  rise "" [list t1 t3    $low  $high]] \
                        [list $key charge_second fall "" [list t3 tstop $high $low]]
    }
    return $samples
}

proc omniarc::measure::mean {values} {
    return [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
}

# ------------------------------------------------------------------------------
# Enable range
# ------------------------------------------------------------------------------

# Drift of a floating output from RAIL within one and a half ramps of each
# of COUNT slews, as a share of the supply: the larger of the excursions
# above and below the rail.
proc omniarc::measure::drifts {key points rail vdd count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "OMNIARC-724 point $key: slew count '$count'"
    }
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        lappend names top_$i bottom_$i
    }
    set point [point $key $points $names]
    set drifts {}
    for {set i 0} {$i < $count} {incr i} {
        set top    [expr {abs([dict get $point top_$i] - $rail)}]
        set bottom [expr {abs([dict get $point bottom_$i] - $rail)}]
        lappend drifts [expr {max($top, $bottom) / $vdd}]
    }
    return $drifts
}

# Number of leading slews at which the drift of every data value stays
# within LIMIT. A drift only grows with the time it is taken over, so the
# first slew that fails ends the range.
proc omniarc::measure::enable_range {drift_lists limit} {
    if {[llength $drift_lists] == 0} {
        error "OMNIARC-725 enable range without drifts"
    }
    set count [llength [lindex $drift_lists 0]]
    foreach drifts $drift_lists {
        if {[llength $drifts] != $count || $count == 0} {
            error "OMNIARC-725 enable range: drift lists of unequal or no length"
        }
        foreach drift $drifts {
            if {![regexp $omniarc::decimal_re $drift] || $drift < 0.0} {
                error "OMNIARC-725 enable range: drift '$drift' is not a share of the supply"
            }
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        foreach drifts $drift_lists {
            if {[lindex $drifts $i] > $limit} {
                return $i
            }
        }
    }
    return $count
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

        # A released output drives no edge into the next gate, and STA takes
        # the largest slew of all arcs into a pin, so the disable group
        # writes no slew of its own. The pull's transition sets only the
        # windows of the disable points.
        if {[dict get $group timing_type] eq "three_state_disable"} {
            dict lappend timing scalar_zero ${edge}_transition
        } else {
            dict set timing ${edge}_transition [dict get $table transition]
        }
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
# as long as the window lasts, so it gives no sample. currents holds the
# source currents of every input state, as input_currents gives them.
proc omniarc::measure::pin_samples {units pin inputs currents} {
    variable enable_fields
    set samples {}
    foreach unit $units {
        if {[dict get $unit input] ne $pin} {
            continue
        }
        set key [dict get $unit key].s0.l0
        switch -- [dict get $unit kind] {
            data {
                set side [lindex [dict get $unit record] 2]
                set low  [input_current $currents $inputs $side $pin 0]
                set high [input_current $currents $inputs $side $pin 1]
                lappend samples {*}[data_samples [list [list $key $low $high]]]
            }
            enable {
                set active   [expr {[dict get $unit active] ? 1 : 0}]
                set inactive [expr {!$active}]
                set on       [expr {$active ? "rise" : "fall"}]
                set off      [expr {$active ? "fall" : "rise"}]

                # first transient with the data that drives 1, second with 0
                foreach which {first second} record [list [dict get $unit rise] [dict get $unit fall]] {
                    set side     [lindex $record 2]
                    set disabled [input_current $currents $inputs $side $pin $inactive]
                    set enabled  [input_current $currents $inputs $side $pin $active]
                    lappend samples \
                        [list $key on_$which  $on  $enable_fields \
                             [list t1 t3_$which $disabled $enabled]] \
                        [list $key off_$which $off $enable_fields \
                             [list t3_$which tstop_$which $enabled $disabled]]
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

    # leakage and energy
    set currents [static_currents $cell $points]
    set power    [power_groups $cell $points $corner $axes $currents]

    # pins
    set inputs  [dict get $info inputs]
    set sources [input_currents $cell $points]
    set pins {}
    foreach pin $inputs {
        set entry [dict create name $pin direction input]
        set entry [dict merge $entry [capacitance $points \
                                          [pin_samples $units $pin $inputs $sources] $vdd]]
        if {[dict exists $power passive $pin]} {
            dict set entry internal_power [list [dict get $power passive $pin]]
        }

        # An enable pin's slews end where the floating output still holds
        # its rail, and STA checks that range as the pin's max_transition.
        foreach unit $units {
            if {[dict get $unit kind] eq "enable" && [dict get $unit input] eq $pin} {
                dict set entry max_transition [lindex [omniarc::axes::unit_slews $axes $unit] end]
            }
        }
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
        if {[dict exists $power internal $pin]} {
            dict set entry internal_power [dict get $power internal $pin]
        }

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
    return [dict merge [dict create name $name area $area pins $pins] \
                [leakage $cell $currents $vdd]]
}

# ------------------------------------------------------------------------------
# Leakage and internal energy
# ------------------------------------------------------------------------------

# Fields of a leakage point: the supply's current and then the current of
# each input's source, in the cell's input order.
proc omniarc::measure::leakage_fields {inputs} {
    return [list supply {*}[lmap pin $inputs {string cat input_ $pin}]]
}

# DC supply current of every input state, in A drawn from VDD, keyed by the
# state's index.
proc omniarc::measure::static_currents {cell points} {
    set names [leakage_fields [dict get $cell info inputs]]
    set currents [dict create]
    foreach state [omniarc::deck::leakage_states $cell] {
        lassign $state key
        set point [point $key $points $names]
        dict set currents [string range $key [string length leakage.v] end] \
            [expr {-[dict get $point supply]}]
    }
    return $currents
}

# DC current of every input's source in every input state, as ngspice counts
# it, negative while the source delivers: {INDEX {PIN CURRENT ...} ...}.
proc omniarc::measure::input_currents {cell points} {
    set inputs [dict get $cell info inputs]
    set names  [leakage_fields $inputs]
    set currents [dict create]
    foreach state [omniarc::deck::leakage_states $cell] {
        lassign $state key
        set point [point $key $points $names]
        set index [string range $key [string length leakage.v] end]
        foreach pin $inputs {
            dict set currents $index $pin [dict get $point input_$pin]
        }
    }
    return $currents
}

proc omniarc::measure::leakage {cell currents vdd} {
    set states {}
    set values {}
    foreach state [omniarc::deck::leakage_states $cell] {
        lassign $state key side
        set index [string range $key [string length leakage.v] end]
        set value [expr {[dict get $currents $index] * $vdd * 1e12}]
        lappend states [dict create when [omniarc::deck::state_when $side] value $value]
        lappend values $value
    }
    return [dict create leakage $states cell_leakage_power [mean $values]]
}

# Static current of the state that a side and one input's level make.
proc omniarc::measure::state_current {currents inputs side pin level} {
    set index 0
    foreach input $inputs {
        set index [expr {$index << 1}]
        if {$input eq $pin} {
            set value $level
        } elseif {[dict exists $side $input]} {
            set value [dict get $side $input]
        } else {
            error "OMNIARC-716 state of $pin=$level leaves input $input unset"
        }
        set index [expr {$index | ($value ? 1 : 0)}]
    }
    if {![dict exists $currents $index]} {
        error "OMNIARC-716 no static current of state $index"
    }
    return [dict get $currents $index]
}

# Source current of one input in the state that a side and its own level
# make.
proc omniarc::measure::input_current {currents inputs side pin level} {
    set state [state_current $currents $inputs $side $pin $level]
    if {![dict exists $state $pin]} {
        error "OMNIARC-716 no source current of $pin in the state of $pin=$level"
    }
    return [dict get $state $pin]
}

# Energy of one edge in pJ: the supply's charge over the window times the
# supply, less the static current before the split on the time before it and
# the static current after on the time after it, less the charge that went
# into the load over the window on a rising output. supply is ngspice's
# integral of the VDD source current, negative while the source delivers.
# The load's charge is integrated on the same time points as the supply's,
# so that the error of integration cancels. Subtracting C V^2 instead left
# steps of 10 % in the internal energy at large loads, where the load takes
# 99 % of the supply's charge.
proc omniarc::measure::edge_energy {vdd supply start split end before after {load_charge 0.0}} {
    foreach {name value} [list vdd $vdd supply $supply start $start split $split end $end \
                              before $before after $after load_charge $load_charge] {
        if {![regexp $omniarc::decimal_re $value]} {
            error "OMNIARC-717 energy: $name '$value' is not a number"
        }
    }
    if {!($start <= $split && $split <= $end)} {
        error "OMNIARC-718 energy: split at $split s outside the window $start s to $end s"
    }
    set charge [expr {-$supply - $before * ($split - $start) - $after * ($end - $split) - $load_charge}]
    return [expr {$vdd * $charge * 1e12}]
}

# Energies of both output edges of a data point, as {rise E fall E}. The
# input rises first, so a negative arc's output falls first.
proc omniarc::measure::data_energies {point sense vdd before_first after_first} {
    if {$sense eq "positive_unate"} {
        set order {rise fall}
    } else {
        set order {fall rise}
    }
    set t1    [dict get $point t1]
    set t3    [dict get $point t3]
    set tstop [dict get $point tstop]
    set windows [list \
        [list first  $t1 $t3    $before_first $after_first] \
        [list second $t3 $tstop $after_first  $before_first]]
    set result [dict create]
    foreach edge $order window $windows {
        lassign $window which start end before after
        set load [expr {$edge eq "rise" ? [dict get $point load_$which] : 0.0}]
        dict set result $edge [edge_energy $vdd [dict get $point supply_$which] $start \
            [dict get $point cross_$which] $end $before $after $load]
    }
    return $result
}

# Energies of an enable point: the enabling edge of each transient, the
# output rising in the first and falling in the second, and the disabling
# edge that follows each, which moves no output, where the point runs it.
# The static current before an enabling edge is the transient's own at its
# start, with the output held at the opposite rail, and after it the DC
# current of the driven state.
proc omniarc::measure::enable_energies {point vdd ramp driven_rise driven_fall} {
    set t1 [dict get $point t1]
    set result [dict create]
    foreach which {first second} edge {rise fall} driven [list $driven_rise $driven_fall] {
        set t3    [dict get $point t3_$which]
        set load  [expr {$edge eq "rise" ? [dict get $point load_on_$which] : 0.0}]
        dict set result $edge [edge_energy $vdd [dict get $point supply_on_$which] $t1 \
            [dict get $point cross_$which] $t3 [expr {-[dict get $point static_$which]}] $driven \
            $load]
        if {[dict exists $point supply_off_$which]} {
            dict set result off_$which [edge_energy $vdd [dict get $point supply_off_$which] $t3 \
                [expr {$t3 + $ramp / 2.0}] [dict get $point tstop_$which] $driven \
                [expr {-[dict get $point held_$which]}]]
        }
    }
    return $result
}

# Energies of both edges of an input that moves no output, split at the
# input's own 50 % point.
proc omniarc::measure::passive_energies {point vdd ramp low high} {
    set t1    [dict get $point t1]
    set t3    [dict get $point t3]
    set tstop [dict get $point tstop]
    return [dict create \
        rise [edge_energy $vdd [dict get $point supply_first] $t1 [expr {$t1 + $ramp / 2.0}] \
                  $t3 $low $high] \
        fall [edge_energy $vdd [dict get $point supply_second] $t3 [expr {$t3 + $ramp / 2.0}] \
                  $tstop $high $low]]
}

# Entry-by-entry mean of equal-sized tables, each a list of rows.
proc omniarc::measure::mean_table {tables} {
    if {[llength $tables] == 0} {
        error "OMNIARC-719 mean of no tables"
    }
    set first [lindex $tables 0]
    set result {}
    for {set i 0} {$i < [llength $first]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength [lindex $first $i]]} {incr j} {
            set values {}
            foreach table $tables {
                if {[llength $table] != [llength $first]
                        || [llength [lindex $table $i]] != [llength [lindex $first $i]]} {
                    error "OMNIARC-708 tables of unequal size"
                }
                lappend values [lindex $table $i $j]
            }
            lappend row [mean $values]
        }
        lappend result $row
    }
    return $result
}

# ------------------------------------------------------------------------------
# Power groups of a cell
# ------------------------------------------------------------------------------

# Energy tables of one unit, {EDGE MATRIX ...} in pJ, rows by slew and
# columns by load. An enable unit also gives the energy of its disabling
# edges at the first load, as {off LIST}, one entry a slew.
proc omniarc::measure::unit_energies {unit points corner axes currents inputs} {
    variable enable_fields
    set vdd   [dict get $corner vdd]
    set key   [dict get $unit key]
    set input [dict get $unit input]
    set slews [omniarc::axes::unit_slews $axes $unit]
    set loads [omniarc::axes::unit_loads $axes $unit]
    switch -- [dict get $unit kind] {
        data {
            lassign [dict get $unit record] - - side sense
            set before [state_current $currents $inputs $side $input 0]
            set after  [state_current $currents $inputs $side $input 1]
        }
        enable {
            set active [expr {[dict get $unit active] ? 1 : 0}]
            set driven_rise [state_current $currents $inputs \
                                 [lindex [dict get $unit rise] 2] $input $active]
            set driven_fall [state_current $currents $inputs \
                                 [lindex [dict get $unit fall] 2] $input $active]
        }
        default {
            return {}
        }
    }
    set tables [dict create rise {} fall {}]
    set off {}
    set i 0
    foreach slew $slews {
        set rows [dict create rise {} fall {}]
        set j 0
        foreach load $loads {
            set point_key $key.s$i.l$j
            if {[dict get $unit kind] eq "data"} {
                set energies [data_energies [point $point_key $points] $sense $vdd $before $after]
            } else {
                set energies [enable_energies [point $point_key $points $enable_fields] $vdd \
                                  [expr {$slew * 1e-9 / 0.6}] $driven_rise $driven_fall]
                if {$j == 0} {
                    lappend off [mean [list [dict get $energies off_first] \
                                           [dict get $energies off_second]]]
                }
            }
            foreach edge {rise fall} {
                dict lappend rows $edge [dict get $energies $edge]
            }
            incr j
        }
        foreach edge {rise fall} {
            dict lappend tables $edge [dict get $rows $edge]
        }
        incr i
    }
    if {[dict get $unit kind] eq "enable"} {
        dict set tables off $off
    }
    return $tables
}

# Energy of one input's edges that move no output, {rise LIST fall LIST}
# over the slews, the mean of its side states entry by entry. An output that
# holds a level must stay within the tables' settle band of its rail.
proc omniarc::measure::passive_pin {cell points corner axes currents pin} {
    variable passive_fields
    set vdd    [dict get $corner vdd]
    set info   [dict get $cell info]
    set inputs [dict get $info inputs]
    set band   [expr {$omniarc::deck::table_settle * $vdd}]
    set rises  {}
    set falls  {}
    foreach sample [omniarc::deck::passive_samples $cell] {
        lassign $sample key input side levels
        if {$input ne $pin} {
            continue
        }
        set low  [state_current $currents $inputs $side $input 0]
        set high [state_current $currents $inputs $side $input 1]
        set output [lindex $levels 0]
        set level  [lindex $levels 1]
        set rise {}
        set fall {}
        set i 0
        foreach slew [omniarc::axes::unit_slews $axes [dict create output $output kind data]] {
            set point [point $key.s$i $points $passive_fields]
            # The held level is the output's DC level where a low supply holds
            # it off the rail, as the decks settle towards it.
            if {$level ne "Z"} {
                set rail [expr {$level ? $vdd : 0.0}]
                foreach field {level_start level_first level_end} value {0 1 0} {
                    set held $rail
                    if {[dict exists $cell dc_levels]} {
                        set held [omniarc::deck::settle_target $rail [omniarc::deck::state_level $cell \
                                      $output [dict merge $side [list $input $value]]] $vdd]
                    }
                    if {abs([dict get $point $field] - $held) > $band} {
                        error "OMNIARC-720 point $key.s$i: $output at\
                               [format %.4g [dict get $point $field]] V at $field moved from its\
                               [format %.4g $held] V level"
                    }
                }
            }
            set energies [passive_energies $point $vdd [expr {$slew * 1e-9 / 0.6}] $low $high]
            lappend rise [dict get $energies rise]
            lappend fall [dict get $energies fall]
            incr i
        }
        lappend rises [list $rise]
        lappend falls [list $fall]
    }
    if {[llength $rises] == 0} {
        return {}
    }
    return [dict create rise [lindex [mean_table $rises] 0] fall [lindex [mean_table $falls] 0]]
}

# internal_power groups of every output, one a related pin, and the passive
# groups of the inputs: {internal {PIN GROUPS} passive {PIN GROUP}}.
proc omniarc::measure::power_groups {cell points corner axes currents} {
    set info   [dict get $cell info]
    set inputs [dict get $info inputs]
    set units  [omniarc::deck::units $cell]

    # energies of every unit
    set by_pair [dict create]
    set off_edges [dict create]
    foreach unit $units {
        if {[dict get $unit kind] eq "disable"} {
            continue
        }
        set energies [unit_energies $unit $points $corner $axes $currents $inputs]
        set pair [list [dict get $unit output] [dict get $unit input]]
        dict lappend by_pair $pair [list [dict get $unit kind] $energies]
        if {[dict get $unit kind] eq "enable"} {
            set edge [expr {[dict get $unit active] ? "fall" : "rise"}]
            dict set off_edges [dict get $unit input] [dict create unit $unit edge $edge \
                off [dict get $energies off]]
        }
    }

    # output groups
    set internal [dict create]
    dict for {pair entries} $by_pair {
        lassign $pair output related
        set kinds [lsort -unique [lmap entry $entries {lindex $entry 0}]]
        if {[llength $kinds] != 1} {
            error "OMNIARC-721 $related to $output: data and enable energies on one related pin"
        }
        set unit [dict create output $output kind [lindex $kinds 0]]
        set group [dict create related_pin $related \
            index_1 [omniarc::axes::unit_slews $axes $unit] \
            index_2 [omniarc::axes::unit_loads $axes $unit]]
        foreach edge {rise fall} {
            dict set group ${edge}_power [mean_table \
                [lmap entry $entries {dict get [lindex $entry 1] $edge}]]
        }
        dict lappend internal $output $group
    }

    # input groups
    set passive [dict create]
    foreach pin $inputs {
        set energies [passive_pin $cell $points $corner $axes $currents $pin]
        set output [lindex [dict get $info outputs] 0]
        set slews [omniarc::axes::unit_slews $axes [dict create output $output kind data]]
        if {[dict exists $off_edges $pin]} {
            if {$energies ne ""} {
                error "OMNIARC-721 $pin: edges that move no output both as data and as enable"
            }
            set off [dict get $off_edges $pin]
            set unit [dict get $off unit]
            set slews [omniarc::axes::unit_slews $axes $unit]
            set energies [dict create [dict get $off edge] [dict get $off off]]
        }
        if {$energies eq ""} {
            continue
        }
        set group [dict create index_1 $slews]
        foreach edge {rise fall} {
            if {[dict exists $energies $edge]} {
                dict set group ${edge}_power [list [dict get $energies $edge]]
            }
        }
        dict set passive $pin $group
    }
    return [dict create internal $internal passive $passive]
}
