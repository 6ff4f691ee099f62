# ------------------------------------------------------------------------------
# axes.tcl  Table axes and the study that places their points
# ------------------------------------------------------------------------------

namespace eval omniarc::axes {
    variable delay_template TIMING_DELAY_7x7ds1
    variable study_corner   tt_1p20V_25C
    variable low_corner     tt_0p40V_m40C
    variable chunk_loads    8
    variable decks          {tables.sp point.sp enable.sp disable.sp}

    # At tt_0p26V_m40C the delay under the slowest ramps changes sign inside
    # the first load interval of the shared axes, and the transitions curve
    # in the first slew interval, so that corner is studied on its own.
    variable own_corners {tt_0p26V_m40C}

    # Rounds of choice and simulation between the chosen points. Each round
    # after the first adds to the dense grid the worst place between the
    # chosen points of every group beyond the target.
    variable rounds 3

    # Places where earlier axes missed the bound, each {corner cell related
    # pin type when table slew load} with the slew and load in ns and pF.
    variable watched {
        {tt_1p20V_25C  sg13g2_inv_1 A Y combinational "" cell_rise 0.407  0.0038}
        {tt_0p26V_m40C sg13g2_inv_1 A Y combinational "" cell_rise 326928 0.0024}
    }
}

# ------------------------------------------------------------------------------
# Axes of an output
# ------------------------------------------------------------------------------

# Axes of one output: the studied slews times the corner's slew factor, and
# the studied load fractions times the pin's rated maximum load.
proc omniarc::axes::output_axes {kinds factor max_capacitance cell output} {
    if {![dict exists $max_capacitance $cell $output]} {
        error "OMNIARC-801 $cell: no rated max_capacitance for pin $output"
    }
    if {![string is double -strict $factor] || !($factor > 0.0)} {
        error "OMNIARC-816 slew factor '$factor' is not a positive number"
    }
    return [scaled $kinds $factor [dict get $max_capacitance $cell $output]]
}

# Axes of one output from two template kinds, each {slews LIST loads LIST}
# with loads as fractions, scaled by the slew factor and the rated load.
proc omniarc::axes::scaled {kinds factor rated} {
    set axes [dict create]
    foreach {kind slews_key loads_key} {combinational slews loads enable enable_slews enable_loads} {
        dict set axes $slews_key [lmap value [dict get $kinds $kind slews] {expr {$value * $factor}}]
        dict set axes $loads_key [lmap value [dict get $kinds $kind loads] {expr {$value * $rated}}]
    }
    return $axes
}

proc omniarc::axes::config_cells {} {
    set path [file join $omniarc::top_dir config cells.tcl]
    return [apply {{path} {source $path; return $cells}} $path]
}

proc omniarc::axes::unit_slews {axes unit} {
    set output_axes [dict get $axes [dict get $unit output]]
    if {[dict get $unit kind] eq "enable" && [dict exists $output_axes enable_slews]} {
        return [dict get $output_axes enable_slews]
    }
    return [dict get $output_axes slews]
}

proc omniarc::axes::unit_loads {axes unit} {
    set output_axes [dict get $axes [dict get $unit output]]
    if {[dict get $unit kind] eq "enable" && [dict exists $output_axes enable_loads]} {
        return [dict get $output_axes enable_loads]
    }
    return [dict get $output_axes loads]
}

# Every interval gains its midpoint, and the first and last two intervals may
# be cut finer. The first release refined the shipped axes this way, and the
# study's dense grid refines them once more.
proc omniarc::axes::refine {axis {first_parts 2} {last_parts 2}} {
    set refined [list [lindex $axis 0]]
    set count [expr {[llength $axis] - 1}]
    for {set index 0} {$index < $count} {incr index} {
        set low  [lindex $axis $index]
        set high [lindex $axis [expr {$index + 1}]]
        set parts 2
        if {$index == 0} {
            set parts $first_parts
        } elseif {$index >= $count - 2} {
            set parts $last_parts
        }
        for {set part 1} {$part < $parts} {incr part} {
            lappend refined [expr {$low + ($high - $low) * $part / double($parts)}]
        }
        lappend refined $high
    }
    return $refined
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

proc omniarc::axes::check_table {index_1 index_2 values {what table}} {
    foreach name {index_1 index_2} {
        set axis [set $name]
        if {[llength $axis] < 2} {
            error "OMNIARC-220 $what: $name holds [llength $axis] points, at least 2 needed"
        }
        set previous ""
        foreach value $axis {
            if {![string is double -strict $value]} {
                error "OMNIARC-220 $what: $name value '$value' is not a number"
            }
            if {$previous ne "" && $value <= $previous} {
                error "OMNIARC-220 $what: $name is not increasing"
            }
            set previous $value
        }
    }
    if {[llength $values] != [llength $index_1]} {
        error "OMNIARC-220 $what: [llength $values] rows for [llength $index_1] points of index_1"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            error "OMNIARC-220 $what: a row of [llength $row] entries for [llength $index_2] points of index_2"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "OMNIARC-220 $what: entry '$value' is not a number"
            }
        }
    }
}

# Index of the interval that holds value; the last interval holds the last
# point. A value off the axis is refused, never extrapolated.
proc omniarc::axes::interval {axis value name} {
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "OMNIARC-221 $name [format %g $value] lies outside [lindex $axis 0] to [lindex $axis end]"
    }
    for {set i 0} {$i < [llength $axis] - 2} {incr i} {
        if {$value <= [lindex $axis [expr {$i + 1}]]} {
            break
        }
    }
    return $i
}

proc omniarc::axes::bilinear {index_1 index_2 values x y} {
    check_table $index_1 $index_2 $values
    set i [interval $index_1 $x index_1]
    set j [interval $index_2 $y index_2]
    lassign [lrange $index_1 $i [expr {$i + 1}]] x0 x1
    lassign [lrange $index_2 $j [expr {$j + 1}]] y0 y1
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set low_low   [lindex $values $i $j]
    set low_high  [lindex $values $i [expr {$j + 1}]]
    set high_low  [lindex $values [expr {$i + 1}] $j]
    set high_high [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1.0 - $u) * (1.0 - $v) * $low_low + (1.0 - $u) * $v * $low_high
                  + $u * (1.0 - $v) * $high_low + $u * $v * $high_high}]
}

# ------------------------------------------------------------------------------
# Point selection
# ------------------------------------------------------------------------------

# The bound at a dense point is 5 % of the simulated value's magnitude or
# 2 ps, whichever is larger. The study keeps every ratio to the bound at 0.8
# or below, which leaves 0.2 of the bound to simulation noise, and an axis
# holds at most 20 points. Ratios or sums that agree to 1e-12 count as equal,
# so that rounding never decides a tie.
namespace eval omniarc::axes {
    variable relative    0.05
    variable absolute    0.002
    variable target      0.8
    variable cap         20
    variable table_kinds {cell_rise cell_fall rise_transition fall_transition}
    variable tolerance   1e-9
    variable tie         1e-12
    variable number      {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable largest     1.7976931348623157e308
}

proc omniarc::axes::ratio {interpolated simulated} {
    variable relative
    variable absolute
    return [expr {abs($interpolated - $simulated) / max($relative * abs($simulated), $absolute)}]
}

# Tcl also reads nan, inf, hex, octal (010 is 8) and padded text as doubles,
# and 1e999 as infinite; a simulation writes none of them.
proc omniarc::axes::plain {value} {
    variable number
    variable largest
    return [expr {[regexp "^$number\$" $value] && abs($value) <= $largest}]
}

proc omniarc::axes::check_axis {kind name axis} {
    if {[catch {llength $axis} count]} {
        error "OMNIARC-222 $kind: $name is not a list"
    }
    if {$count < 2} {
        error "OMNIARC-222 $kind: $name holds $count points, at least 2 needed"
    }
    set previous ""
    foreach value $axis {
        if {![plain $value]} {
            error "OMNIARC-222 $kind: $name value '$value' is not a plain decimal number"
        }
        if {$previous ne "" && $value <= $previous} {
            error "OMNIARC-222 $kind: $name is not increasing"
        }
        set previous $value
    }
}

# Indexes of the points of axis in the dense axis. The axis must span the
# dense axis, so that no dense point is extrapolated.
proc omniarc::axes::positions {kind name dense axis} {
    variable tolerance
    check_axis $kind $name $axis
    set result {}
    foreach value $axis {
        set found -1
        set index 0
        foreach point $dense {
            if {abs($value - $point) <= $tolerance * max(abs($point), 1e-12)} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            error "OMNIARC-223 $kind: $name point $value is not on the dense axis"
        }
        if {[llength $result] > 0 && $found <= [lindex $result end]} {
            error "OMNIARC-223 $kind: $name points meet at dense point [lindex $dense $found]"
        }
        lappend result $found
    }
    if {[lindex $result 0] != 0 || [lindex $result end] != [llength $dense] - 1} {
        error "OMNIARC-223 $kind: $name runs from [lindex $axis 0] to [lindex $axis end],\
               not over the dense axis from [lindex $dense 0] to [lindex $dense end]"
    }
    return $result
}

# A row is checked whole: its entries joined by single spaces must be plain
# numbers and as many as the row's entries, so that no entry holds a space.
proc omniarc::axes::check_matrix {what matrix rows columns} {
    variable number
    variable largest
    if {[catch {llength $matrix} count]} {
        error "OMNIARC-225 $what: not a list"
    }
    if {$count != $rows} {
        error "OMNIARC-225 $what: $count rows for $rows dense slews"
    }
    foreach row $matrix {
        if {[catch {llength $row} count]} {
            error "OMNIARC-225 $what: a row is not a list"
        }
        if {$count != $columns} {
            error "OMNIARC-225 $what: a row of $count entries for $columns dense loads"
        }
        set text [join $row " "]
        if {![regexp "^(?:$number )*$number\$" $text] || [llength $text] != $count} {
            foreach value $row {
                if {![plain $value]} {
                    error "OMNIARC-225 $what: entry '$value' is not a plain decimal number"
                }
            }
        }
        set sorted [lsort -real $row]
        foreach value [list [lindex $sorted 0] [lindex $sorted end]] {
            if {abs($value) > $largest} {
                error "OMNIARC-225 $what: entry '$value' is not a plain decimal number"
            }
        }
    }
}

# Tables of the groups, each {GROUP KIND MATRIX}, in group order and then in
# the order of table_kinds.
proc omniarc::axes::tables_of {kind groups rows columns} {
    variable table_kinds
    if {[catch {llength $groups} count] || $count == 0} {
        error "OMNIARC-224 $kind: no group given"
    }
    set result {}
    foreach group $groups {
        if {[catch {dict get $group name} name] || [catch {dict get $group tables} tables]
                || [catch {dict size $tables} size]} {
            error "OMNIARC-224 $kind: group '[string range $group 0 79]' is not a dict of name and tables"
        }
        if {$size == 0} {
            error "OMNIARC-224 $kind $name: no table"
        }
        foreach table_kind [dict keys $tables] {
            if {$table_kind ni $table_kinds} {
                error "OMNIARC-224 $kind $name: table '$table_kind' is not one of $table_kinds"
            }
        }
        foreach table_kind $table_kinds {
            if {[dict exists $tables $table_kind]} {
                set matrix [dict get $tables $table_kind]
                check_matrix "$kind $name $table_kind" $matrix $rows $columns
                lappend result [list $name $table_kind $matrix]
            }
        }
    }
    return $result
}

# A table is interpolated along the chosen loads first, giving one row a dense
# slew (along), and then along the chosen slews. Every ratio, whether of a
# candidate or of the kept state, is computed in that order by the same
# arithmetic, so that a candidate's worst ratio is the one the study keeps.

# How every dense point of an axis is interpolated from the chosen points:
# the chosen point below, the one above and the weight of the one above. A
# chosen point takes weight 0, so that it keeps its own value exactly.
proc omniarc::axes::weights {dense chosen} {
    set low    {}
    set high   {}
    set weight {}
    foreach a [lrange $chosen 0 end-1] b [lrange $chosen 1 end] {
        set base [lindex $dense $a]
        set span [expr {[lindex $dense $b] - $base}]
        for {set k $a} {$k < $b} {incr k} {
            lappend low $a
            lappend high $b
            lappend weight [expr {$k == $a ? 0.0 : double([lindex $dense $k] - $base) / $span}]
        }
    }
    set last [lindex $chosen end]
    return [list [lappend low $last] [lappend high $last] [lappend weight 0.0]]
}

# The dense rows or columns that change when index joins the chosen points.
proc omniarc::axes::between_chosen {chosen index} {
    set position [lsearch -exact -integer $chosen $index]
    return [list [expr {[lindex $chosen [expr {$position - 1}]] + 1}] \
                 [expr {[lindex $chosen [expr {$position + 1}]] - 1}]]
}

proc omniarc::axes::along {row low high weight} {
    return [lmap l $low h $high w $weight {
        expr {(1.0 - $w) * [lindex $row $l] + $w * [lindex $row $h]}
    }]
}

# Ratios of the dense rows first to last.
proc omniarc::axes::ratio_rows {along_loads matrix bounds low high weight first last} {
    set rows {}
    for {set i $first} {$i <= $last} {incr i} {
        set u [lindex $weight $i]
        set rest [expr {1.0 - $u}]
        lappend rows [lmap a [lindex $along_loads [lindex $low $i]] b [lindex $along_loads [lindex $high $i]] \
                          m [lindex $matrix $i] d [lindex $bounds $i] {
            expr {abs($rest * $a + $u * $b - $m) / $d}
        }]
    }
    return $rows
}

# Dense column j interpolated along the chosen loads (low, high, weight v)
# at every dense slew, and its ratios.
proc omniarc::axes::ratio_column {columns bounds j low high v slew_weights} {
    lassign $slew_weights slew_low slew_high slew_weight
    set rest [expr {1.0 - $v}]
    set along_loads [lmap a [lindex $columns $low] b [lindex $columns $high] {
        expr {$rest * $a + $v * $b}
    }]
    set ratios [lmap l $slew_low h $slew_high u $slew_weight m [lindex $columns $j] d [lindex $bounds $j] {
        expr {abs((1.0 - $u) * [lindex $along_loads $l] + $u * [lindex $along_loads $h] - $m) / $d}
    }]
    return [list $along_loads $ratios]
}

proc omniarc::axes::greatest {values} {
    return [lindex [lsort -real $values] end]
}

proc omniarc::axes::excess {ratios} {
    variable target
    set sum 0.0
    foreach r $ratios {
        if {$r > $target} {
            set sum [expr {$sum + ($r - $target)}]
        }
    }
    return $sum
}

proc omniarc::axes::transpose {matrix} {
    set result {}
    for {set j 0} {$j < [llength [lindex $matrix 0]]} {incr j} {
        lappend result [lmap row $matrix {lindex $row $j}]
    }
    return $result
}

# Everything the study keeps of one pair of axes, after checking the input.
# Chosen axes (cs, cl) are indexes into the dense axes. Each table, in the
# order of tables_of, keeps its group and kind, its matrix and bounds by rows
# and by columns, its rows along the chosen loads, and its ratios by rows and
# by columns.
proc omniarc::axes::prepare {kind dense_slews dense_loads slews loads groups {names {slews loads}}} {
    variable relative
    variable absolute
    check_axis $kind dense_slews $dense_slews
    check_axis $kind dense_loads $dense_loads
    set chosen_slews [positions $kind [lindex $names 0] $dense_slews $slews]
    set chosen_loads [positions $kind [lindex $names 1] $dense_loads $loads]
    set tables [tables_of $kind $groups [llength $dense_slews] [llength $dense_loads]]
    set slew_weights [weights $dense_slews $chosen_slews]
    set load_weights [weights $dense_loads $chosen_loads]
    set last [expr {[llength $dense_slews] - 1}]
    set keys {names kinds matrices columns bounds column_bounds along ratios ratio_columns}
    foreach key $keys {
        set $key {}
    }
    foreach table $tables {
        lassign $table name table_kind matrix
        set matrix [lmap row $matrix {lmap value $row {expr {double($value)}}}]
        set bound  [lmap row $matrix {lmap m $row {expr {max($relative * abs($m), $absolute)}}}]
        set along_loads [lmap row $matrix {along $row {*}$load_weights}]
        set table_ratios [ratio_rows $along_loads $matrix $bound {*}$slew_weights 0 $last]
        lappend names $name
        lappend kinds $table_kind
        lappend matrices $matrix
        lappend columns [transpose $matrix]
        lappend bounds $bound
        lappend column_bounds [transpose $bound]
        lappend along $along_loads
        lappend ratios $table_ratios
        lappend ratio_columns [transpose $table_ratios]
    }
    set state [dict create cs $chosen_slews cl $chosen_loads \
                   slew_weights $slew_weights load_weights $load_weights]
    foreach key $keys {
        dict set state $key [set $key]
    }
    return $state
}

# Greatest ratio and summed excess over ratio - target, by dense row and by
# dense column over all tables, and the greatest ratio of each table. Excess
# is summed along the row or down the column in each table, then over the
# tables in their order, as the candidates sum it.
proc omniarc::axes::aggregate {state} {
    variable target
    set result {}
    foreach key {ratios ratio_columns} {
        set count    [llength [lindex [dict get $state $key] 0]]
        set maxima   [lrepeat $count 0.0]
        set excesses [lrepeat $count 0.0]
        set tables   {}
        foreach table [dict get $state $key] {
            set table_max 0.0
            set i 0
            foreach line $table {
                set line_max [greatest $line]
                if {$line_max > [lindex $maxima $i]} {
                    lset maxima $i $line_max
                }
                if {$line_max > $target} {
                    lset excesses $i [expr {[lindex $excesses $i] + [excess $line]}]
                }
                if {$line_max > $table_max} {
                    set table_max $line_max
                }
                incr i
            }
            lappend tables $table_max
        }
        lappend result $maxima $excesses
    }
    return [lappend result $tables]
}

# The first greatest ratio in the order of the tables, then slews, then loads.
proc omniarc::axes::worst_place {state dense_slews dense_loads} {
    set worst -1.0
    set at {}
    foreach name [dict get $state names] table_kind [dict get $state kinds] \
            table [dict get $state ratios] {
        set i 0
        foreach row $table {
            set row_max [greatest $row]
            if {$row_max > $worst} {
                set worst $row_max
                set at [dict create group $name table $table_kind slew [lindex $dense_slews $i] \
                            load [lindex $dense_loads [lsearch -exact -real $row $row_max]]]
            }
            incr i
        }
    }
    return [dict create worst $worst at $at]
}

proc omniarc::axes::worst_text {found} {
    set at [dict get $found at]
    return "worst ratio [format %.3f [dict get $found worst]] left in group [dict get $at group]\
            [dict get $at table] at slew [dict get $at slew] load [dict get $at load]"
}

# The worst ratio and its place for given axes, {worst RATIO at {group NAME
# table KIND slew S load L}}.
proc omniarc::axes::worst {dense_slews dense_loads slews loads groups} {
    set state [prepare axes $dense_slews $dense_loads $slews $loads $groups]
    return [worst_place $state $dense_slews $dense_loads]
}

# a above b by more than rounding
proc omniarc::axes::above {a b} {
    variable tie
    return [expr {$a > $b && $a - $b > $tie * abs($b)}]
}

# Order of candidates {WORST EXCESS AXIS INDEX}: the smaller worst ratio, the
# smaller excess, a slew before a load, the smaller value.
proc omniarc::axes::better {x y} {
    lassign $x x_worst x_excess x_axis x_index
    lassign $y y_worst y_excess y_axis y_index
    foreach {a b} [list $x_worst $y_worst $x_excess $y_excess] {
        if {[above $b $a]} {
            return 1
        }
        if {[above $a $b]} {
            return 0
        }
    }
    if {$x_axis ne $y_axis} {
        return [expr {$x_axis eq "slew"}]
    }
    return [expr {$x_index < $y_index}]
}

# Worst ratio and summed excess after adding the dense slew of index s, or {}
# as soon as the worst passes limit. Only the rows between the chosen slews
# around s change; outside is the greatest ratio of every other row. Tables
# are tried in order, the worst first, so that a poor candidate stops early.
proc omniarc::axes::try_slew {state dense_slews s outside row_excess order limit} {
    set trial [lsort -integer [linsert [dict get $state cs] 0 $s]]
    lassign [weights $dense_slews $trial] low high weight
    lassign [between_chosen $trial $s] first last
    set matrices [dict get $state matrices]
    set bounds   [dict get $state bounds]
    set along    [dict get $state along]
    set worst    $outside
    set changed  [dict create]
    foreach t $order {
        set rows [ratio_rows [lindex $along $t] [lindex $matrices $t] [lindex $bounds $t] \
                      $low $high $weight $first $last]
        foreach row $rows {
            set row_max [greatest $row]
            if {$row_max > $worst} {
                set worst $row_max
            }
        }
        if {[above $worst $limit]} {
            return {}
        }
        dict set changed $t $rows
    }
    return [list $worst [summed_excess $row_excess $first $last $changed]]
}

# The same for the dense load of index e, column by column.
proc omniarc::axes::try_load {state dense_loads e outside column_excess order limit} {
    set trial [lsort -integer [linsert [dict get $state cl] 0 $e]]
    lassign [weights $dense_loads $trial] low high weight
    lassign [between_chosen $trial $e] first last
    set slew_weights  [dict get $state slew_weights]
    set columns       [dict get $state columns]
    set column_bounds [dict get $state column_bounds]
    set worst   $outside
    set changed [dict create]
    foreach t $order {
        set table_columns [lindex $columns $t]
        set bounds [lindex $column_bounds $t]
        set ratios {}
        for {set j $first} {$j <= $last} {incr j} {
            set column [lindex [ratio_column $table_columns $bounds $j [lindex $low $j] \
                                    [lindex $high $j] [lindex $weight $j] $slew_weights] 1]
            set column_max [greatest $column]
            if {$column_max > $worst} {
                set worst $column_max
            }
            lappend ratios $column
        }
        if {[above $worst $limit]} {
            return {}
        }
        dict set changed $t $ratios
    }
    return [list $worst [summed_excess $column_excess $first $last $changed]]
}

# Summed excess over every row or column, with those from first to last
# taken from the changed ratios of every table.
proc omniarc::axes::summed_excess {previous first last changed} {
    set new_excess [lrepeat [expr {$last - $first + 1}] 0.0]
    foreach t [lsort -integer [dict keys $changed]] {
        set new_excess [lmap sum $new_excess line [dict get $changed $t] {expr {$sum + [excess $line]}}]
    }
    return [tcl::mathop::+ 0.0 {*}[lreplace $previous $first $last {*}$new_excess]]
}

# The state with the dense slew or load of index added.
proc omniarc::axes::add_point {state axis index dense_slews dense_loads} {
    set ratios        {}
    set ratio_columns {}
    if {$axis eq "slew"} {
        set chosen [lsort -integer [linsert [dict get $state cs] 0 $index]]
        set slew_weights [weights $dense_slews $chosen]
        lassign [between_chosen $chosen $index] first last
        foreach table [dict get $state ratios] table_columns [dict get $state ratio_columns] \
                along_loads [dict get $state along] matrix [dict get $state matrices] \
                bound [dict get $state bounds] {
            set rows [ratio_rows $along_loads $matrix $bound {*}$slew_weights $first $last]
            lappend ratios [lreplace $table $first $last {*}$rows]
            set j 0
            lappend ratio_columns [lmap column $table_columns {
                set part [lmap row $rows {lindex $row $j}]
                incr j
                lreplace $column $first $last {*}$part
            }]
        }
        dict set state cs $chosen
        dict set state slew_weights $slew_weights
    } else {
        set chosen [lsort -integer [linsert [dict get $state cl] 0 $index]]
        lassign [weights $dense_loads $chosen] low high weight
        lassign [between_chosen $chosen $index] first last
        set slew_weights [dict get $state slew_weights]
        set along {}
        foreach table [dict get $state ratios] table_columns [dict get $state ratio_columns] \
                along_loads [dict get $state along] columns [dict get $state columns] \
                bounds [dict get $state column_bounds] {
            set new_along  {}
            set new_ratios {}
            for {set j $first} {$j <= $last} {incr j} {
                lassign [ratio_column $columns $bounds $j [lindex $low $j] [lindex $high $j] \
                             [lindex $weight $j] $slew_weights] column_along column_ratios
                lappend new_along $column_along
                lappend new_ratios $column_ratios
            }
            lappend ratio_columns [lreplace $table_columns $first $last {*}$new_ratios]
            set i 0
            lappend ratios [lmap row $table {
                set part [lmap column $new_ratios {lindex $column $i}]
                incr i
                lreplace $row $first $last {*}$part
            }]
            set i 0
            lappend along [lmap row $along_loads {
                set part [lmap column $new_along {lindex $column $i}]
                incr i
                lreplace $row $first $last {*}$part
            }]
        }
        dict set state cl $chosen
        dict set state load_weights [list $low $high $weight]
        dict set state along $along
    }
    dict set state ratios $ratios
    dict set state ratio_columns $ratio_columns
    return $state
}

# Greedy choice of the slew and load axes of one template kind; see better
# for the order of candidates. Candidates are tried in the order of the
# greatest ratio outside the rows (or columns) they change, and the search
# stops at the first whose outside alone is worse than the best found. Once
# the target is met, prune takes out the points that later ones made
# redundant, and an axis still above the cap then fails.
proc omniarc::axes::choose {kind dense_slews dense_loads start_slews start_loads groups} {
    variable target
    variable cap
    set state [prepare $kind $dense_slews $dense_loads $start_slews $start_loads $groups \
                   {start_slews start_loads}]
    foreach name {start_slews start_loads} {
        if {[llength [set $name]] > $cap} {
            error "OMNIARC-223 $kind: $name holds [llength [set $name]] points, more than the cap of $cap"
        }
    }
    lassign [aggregate $state] row_max row_excess column_max column_excess table_max
    set worst [greatest $row_max]
    set steps {}
    set over  ""
    set first_slews [lmap i [dict get $state cs] {lindex $dense_slews $i}]
    set first_loads [lmap i [dict get $state cl] {lindex $dense_loads $i}]
    while {$worst > $target} {
        # candidates {OUTSIDE AXIS INDEX}
        set candidates {}
        foreach axis {slew load} key {cs cl} maxima [list $row_max $column_max] {
            set chosen [dict get $state $key]
            foreach a [lrange $chosen 0 end-1] b [lrange $chosen 1 end] {
                if {$b - $a < 2} {
                    continue
                }
                set outside [greatest [list 0.0 {*}[lrange $maxima 0 $a] {*}[lrange $maxima $b end]]]
                for {set k [expr {$a + 1}]} {$k < $b} {incr k} {
                    lappend candidates [list $outside $axis $k]
                }
            }
        }
        if {[llength $candidates] == 0} {
            error "OMNIARC-231 $kind: both axes hold every dense point,\
                   [worst_text [worst_place $state $dense_slews $dense_loads]]"
        }

        # best candidate
        set order [lsort -indices -real -decreasing $table_max]
        set best  {}
        foreach candidate [lsort -real -index 0 $candidates] {
            lassign $candidate outside axis k
            set limit [expr {$best eq "" ? "Inf" : [lindex $best 0]}]
            if {[above $outside $limit]} {
                break
            }
            if {$axis eq "slew"} {
                set result [try_slew $state $dense_slews $k $outside $row_excess $order $limit]
            } else {
                set result [try_load $state $dense_loads $k $outside $column_excess $order $limit]
            }
            if {$result eq ""} {
                continue
            }
            lappend result $axis $k
            if {$best eq "" || [better $result $best]} {
                set best $result
            }
        }

        # An axis may pass its cap while the search goes on, since a later
        # point can make an earlier one redundant. The first axis to pass it
        # is kept with the worst ratio left then, for the error below.
        lassign $best - - axis k
        if {$over eq "" && [llength [dict get $state [expr {$axis eq "slew" ? "cs" : "cl"}]]] >= $cap} {
            set over [list $axis [worst_text [worst_place $state $dense_slews $dense_loads]]]
        }
        set state [add_point $state $axis $k $dense_slews $dense_loads]
        lassign [aggregate $state] row_max row_excess column_max column_excess table_max
        set worst [greatest $row_max]
        set dense [expr {$axis eq "slew" ? $dense_slews : $dense_loads}]
        lappend steps [dict create axis $axis value [lindex $dense $k] worst $worst]
    }

    lassign [prune $dense_slews $dense_loads \
                 [lmap i [dict get $state cs] {lindex $dense_slews $i}] \
                 [lmap i [dict get $state cl] {lindex $dense_loads $i}] \
                 $first_slews $first_loads $groups] slews loads removed
    if {[llength $slews] > $cap || [llength $loads] > $cap} {
        lassign $over axis text
        error "OMNIARC-230 $kind: the $axis axis reached its cap of $cap points, $text"
    }
    set found [worst $dense_slews $dense_loads $slews $loads $groups]
    return [dict create slews $slews loads $loads \
        worst [dict get $found worst] at [dict get $found at] steps $steps removed $removed]
}

# Points that the points added after them made redundant are taken out, one
# at a time, the one whose removal leaves the least worst ratio first, for as
# long as the worst ratio stays within the target. The ends of each axis and
# the start points stay. The result is {SLEWS LOADS REMOVED}, where REMOVED
# holds {axis A value V worst W} in the order of removal.
proc omniarc::axes::prune {dense_slews dense_loads slews loads start_slews start_loads groups} {
    variable target
    set removed {}
    while {1} {
        set best {}
        foreach axis {slew load} {
            set chosen [expr {$axis eq "slew" ? $slews : $loads}]
            set start  [expr {$axis eq "slew" ? $start_slews : $start_loads}]
            for {set i 1} {$i < [llength $chosen] - 1} {incr i} {
                set value [lindex $chosen $i]
                if {[lsearch -exact -real $start $value] >= 0} {
                    continue
                }
                set trial [lreplace $chosen $i $i]
                if {$axis eq "slew"} {
                    set found [worst $dense_slews $dense_loads $trial $loads $groups]
                } else {
                    set found [worst $dense_slews $dense_loads $slews $trial $groups]
                }
                set ratio [dict get $found worst]
                if {[above $ratio $target]} {
                    continue
                }
                if {[llength $best] == 0 || [above [lindex $best 0] $ratio]} {
                    set best [list $ratio $axis $i $value]
                }
            }
        }
        if {[llength $best] == 0} {
            return [list $slews $loads $removed]
        }
        lassign $best ratio axis i value
        if {$axis eq "slew"} {
            set slews [lreplace $slews $i $i]
        } else {
            set loads [lreplace $loads $i $i]
        }
        lappend removed [dict create axis $axis value $value worst $ratio]
    }
}

# ------------------------------------------------------------------------------
# Dense grid and its sessions
# ------------------------------------------------------------------------------

# Dense candidates of each template kind: every shipped point, the refined
# points of the first release and the midpoint of every interval between
# them. Slews are in ns at a slew factor of 1, loads are fractions of the
# pin's rated maximum load.
proc omniarc::axes::dense {header} {
    variable delay_template
    set template  [dict get $header templates $delay_template]
    set slews     [dict get $template index_1]
    set loads     [dict get $template index_2]
    set fractions [lmap value $loads {expr {$value / double([lindex $loads end])}}]
    return [dict create \
        combinational [dict create start_slews $slews start_loads $fractions \
            slews [refine [refine $slews]] loads [refine [refine $fractions 4]]] \
        enable [dict create start_slews $slews start_loads $fractions \
            slews [refine [refine $slews 2 4]] loads [refine [refine $fractions 32]]]]
}

proc omniarc::axes::group_kind {group} {
    return [expr {[dict get $group timing_type] eq "three_state_enable" ? "enable" : "combinational"}]
}


# ------------------------------------------------------------------------------
# Digest of the decks and cells
# ------------------------------------------------------------------------------

proc omniarc::axes::digest {cells} {
    variable decks
    set parts [list [join $cells " "]]
    foreach name $decks {
        lappend parts $name [omniarc::ngspice::text_hash [omniarc::deck::template $name]]
    }
    return [omniarc::ngspice::text_hash [join $parts \n]]
}

# The studied axes of config/axes.tcl, or of a corner's own file, refused
# when they were made with other decks or another cell list than the
# present ones.
proc omniarc::axes::studied {path cells {command "omniarc-scan axes"}} {
    if {![file isfile $path]} {
        error "OMNIARC-241 studied axes missing: $path; run $command"
    }
    if {[catch {apply {{path} {source $path; list $digest $kinds}} $path} loaded]} {
        error "OMNIARC-242 $path: $loaded"
    }
    lassign $loaded recorded kinds
    set present [digest $cells]
    if {$recorded ne $present} {
        error "OMNIARC-243 $path was made with other decks or cells (digest $recorded,\
               present $present); run $command again"
    }
    foreach kind {combinational enable} {
        foreach key {slews loads} {
            if {![dict exists $kinds $kind $key]} {
                error "OMNIARC-242 $path: no $key of $kind"
            }
            set previous ""
            foreach value [dict get $kinds $kind $key] {
                if {![string is double -strict $value] || $value <= 0.0
                        || ($previous ne "" && $value <= $previous)} {
                    error "OMNIARC-242 $path: $key of $kind are not increasing positive numbers"
                }
                set previous $value
            }
        }
    }
    return $kinds
}

# A corner of own_corners takes config/axes_CORNER.tcl, every other corner
# the shared config/axes.tcl.
proc omniarc::axes::config_path {corner_name} {
    variable own_corners
    if {$corner_name in $own_corners} {
        return [file join $omniarc::top_dir config axes_$corner_name.tcl]
    }
    return [file join $omniarc::top_dir config axes.tcl]
}

proc omniarc::axes::corner_kinds {corner_name} {
    variable own_corners
    set command "omniarc-scan axes"
    if {$corner_name in $own_corners} {
        append command " --own $corner_name"
    }
    return [studied [config_path $corner_name] [config_cells] $command]
}

# ------------------------------------------------------------------------------
# Dense sessions
# ------------------------------------------------------------------------------

# Each unit's dense table is cut into sessions of a few load columns, so that
# the cores share the large enable table. Every session starts from the
# window of the unit's confirmation.
proc omniarc::axes::chunks {axes unit} {
    variable chunk_loads
    set loads [unit_loads $axes $unit]
    set key   [expr {[dict get $unit kind] eq "enable" ? "enable_loads" : "loads"}]
    set output [dict get $unit output]
    set result {}
    for {set first 0} {$first < [llength $loads]} {incr first $chunk_loads} {
        set part [lrange $loads $first [expr {$first + $chunk_loads - 1}]]
        lappend result [dict set axes $output $key $part]
    }
    return $result
}

# Columns of several chunk tables side by side: record -> edge -> kind.
proc omniarc::axes::join_columns {parts} {
    set joined [lindex $parts 0]
    foreach part [lrange $parts 1 end] {
        dict for {record edges} $part {
            dict for {edge kinds} $edges {
                dict for {kind matrix} $kinds {
                    set rows [dict get $joined $record $edge $kind]
                    if {[llength $rows] != [llength $matrix]} {
                        error "OMNIARC-244 chunks of $record $edge $kind differ in slews"
                    }
                    dict set joined $record $edge $kind [lmap row $rows more $matrix {
                        concat $row $more
                    }]
                }
            }
        }
    }
    return $joined
}

proc omniarc::axes::group_name {cell group} {
    set name "$cell [dict get $group related_pin]->[dict get $group pin] [dict get $group timing_type]"
    if {[dict get $group when] ne ""} {
        append name " when [dict get $group when]"
    }
    return $name
}

# Dense tables of every timing group, by template kind. sessions holds, for
# each cell, {ID UNIT CHUNK_AXES} of every session, whose result must parse
# in full: a missing or garbled point fails the study. A cell whose vectors
# all failed confirmation has no session.
proc omniarc::axes::group_tables {prepared sessions results corner axes_of} {
    set groups [dict create combinational {} enable {}]
    dict for {name cell} $prepared {
        set parts [dict create]
        set cell_sessions [expr {[dict exists $sessions $name] ? [dict get $sessions $name] : {}}]
        foreach session $cell_sessions {
            lassign $session id unit chunk
            if {![dict exists $results $id]} {
                error "OMNIARC-247 $name: no result of session $id"
            }
            set points [omniarc::build::session_points [dict get $results $id] $id]
            dict lappend parts [dict get $unit key] \
                [omniarc::measure::unit_tables $unit $points $corner $chunk]
        }
        set cell_tables [dict create]
        dict for {key tables} $parts {
            set cell_tables [dict merge $cell_tables [join_columns $tables]]
        }
        foreach group [dict get $cell groups] {
            set timing [omniarc::measure::timing_group $group $cell_tables [dict get $axes_of $name]]
            set tables [dict create]
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                if {[dict exists $timing $kind]} {
                    dict set tables $kind [dict get $timing $kind]
                }
            }
            dict lappend groups [group_kind $group] [dict create name [group_name $name $group] \
                corner [dict get $corner name] cell $name group $group tables $tables]
        }
    }
    return $groups
}

# Vectors that failed confirmation. At the kit's corners a failure can only
# be a fault of the tool, so the study stops, as the build does. Elsewhere
# the groups of the vector are left out, and the result lists each vector as
# {KEY TEXT} with the key of the build's dropped list.
proc omniarc::axes::drop_unconfirmed {corner_name prepared failures} {
    if {[llength $failures] > 0 && [omniarc::corner::is_kit_corner $corner_name]} {
        error "OMNIARC-805 $corner_name: confirmation failed:\
               [omniarc::confirm::failure_text [lindex $failures 0]]"
    }
    set dropped {}
    foreach failure $failures {
        puts stderr "omniarc-scan: confirmation failed: [omniarc::confirm::failure_text $failure]"
        lappend dropped [list [omniarc::confirm::dropped_key $corner_name $failure] \
                             [omniarc::confirm::failure_text $failure]]
    }
    return [list [omniarc::confirm::drop_failed $prepared $failures] $dropped]
}

# Dense tables of every timing group of every cell at one corner, by
# template kind, as choose takes them, with the vectors dropped there.
proc omniarc::axes::simulate {corner_name cells build_dir workers {grid ""} {tag study}} {
    set build_dir [file normalize $build_dir]
    set corner    [omniarc::corner::lookup $corner_name]
    set factor    [omniarc::corner::slew_factor $corner]
    set typical   [omniarc::corner::kit_file typical]
    set header    [omniarc::liberty_read::header $typical]
    set rated     [omniarc::liberty_read::max_capacitance $typical]
    set dense     [expr {$grid eq "" ? [dense $header] : $grid}]
    set scratch   [file join $build_dir $tag $corner_name]
    set run_root  [file join $scratch runs]
    set cache     [file join $build_dir cache]

    # cells and their DC levels
    set omniarc::vmin::seconds 0.0
    set prepared [omniarc::build::prepare_cells $corner $cells $scratch]
    set prepared [omniarc::vmin::with_levels $corner $prepared $run_root $cache $workers]
    set seconds  $omniarc::vmin::seconds

    # dense axes of every output
    set axes_of [dict create]
    dict for {name cell} $prepared {
        foreach pin [dict get $cell info outputs] {
            if {![dict exists $rated $name $pin]} {
                error "OMNIARC-801 $name: no rated max_capacitance for pin $pin"
            }
            dict set axes_of $name $pin [scaled $dense $factor [dict get $rated $name $pin]]
        }
    }

    # confirmation
    set jobs {}
    dict for {name cell} $prepared {
        lappend jobs [omniarc::build::job $name/confirm [file join $run_root $name confirm] \
            [omniarc::confirm::deck $name $cell $corner [dict get $axes_of $name]] \
            [dict get $cell netlist] $corner_name]
    }
    set results [omniarc::jobs::run $jobs $cache $workers]
    set seconds [expr {$seconds + [omniarc::build::session_seconds $results]}]
    lassign [omniarc::confirm::run $prepared $corner $axes_of $results] windows failures
    lassign [drop_unconfirmed $corner_name $prepared $failures] prepared dropped

    # enable range
    lassign [omniarc::confirm::enable_ranges $prepared $corner $axes_of $results] \
        axes_of range_failures
    lassign [drop_unconfirmed $corner_name $prepared $range_failures] prepared range_dropped
    lappend dropped {*}$range_dropped
    set enable_count [llength [dict get $dense enable slews]]
    dict for {name cell} $prepared {
        foreach unit [omniarc::deck::units $cell] {
            if {[dict get $unit kind] eq "enable"} {
                set count [llength [unit_slews [dict get $axes_of $name] $unit]]
                set enable_count [expr {min($enable_count, $count)}]
            }
        }
    }

    # dense sessions
    set jobs {}
    set sessions [dict create]
    dict for {name cell} $prepared {
        foreach unit [omniarc::deck::units $cell] {
            set key [dict get $unit key]
            set index 0
            foreach chunk [chunks [dict get $axes_of $name] $unit] {
                set id $name/$tag/$key.c$index
                dict lappend sessions $name [list $id $unit $chunk]
                lappend jobs [omniarc::build::job $id [file join $run_root $name ${tag}_${key}_c$index] \
                    [omniarc::deck::table_deck $name $cell $corner $chunk [dict get $windows $name] $key] \
                    [dict get $cell netlist] $corner_name]
                incr index
            }
        }
    }
    set results [omniarc::jobs::run $jobs $cache $workers]
    set seconds [expr {$seconds + [omniarc::build::session_seconds $results]}]

    set groups [group_tables $prepared $sessions $results $corner $axes_of]
    return [dict create corner $corner_name factor $factor dense $dense groups $groups rated $rated \
                dropped $dropped seconds $seconds enable_count $enable_count]
}

# The enable kind of a dense grid cut to its first COUNT slews, the least
# enable range of the studied corners, because the build cuts the enable
# tables there too. The start slews keep those inside and gain the last.
proc omniarc::axes::enable_in_range {dense count} {
    set slews [dict get $dense enable slews]
    if {![string is integer -strict $count] || $count < 2 || $count > [llength $slews]} {
        error "OMNIARC-234 an enable range of '$count' dense slews, where 2 to [llength $slews] are needed"
    }
    set kept [lrange $slews 0 [expr {$count - 1}]]
    set last [lindex $kept end]
    set start {}
    foreach value [dict get $dense enable start_slews] {
        if {$value < $last} {
            lappend start $value
        }
    }
    lappend start $last
    dict set dense enable slews $kept
    dict set dense enable start_slews $start
    return $dense
}

# Enable groups with their tables cut to the first COUNT slews.
proc omniarc::axes::groups_in_range {groups count} {
    set kept {}
    foreach entry [dict get $groups enable] {
        dict set entry tables [dict map {table matrix} [dict get $entry tables] {
            if {[llength $matrix] < $count} {
                error "OMNIARC-234 [label $entry] $table: [llength $matrix] rows for an enable range of $count"
            }
            lrange $matrix 0 [expr {$count - 1}]
        }]
        lappend kept $entry
    }
    dict set groups enable $kept
    return $groups
}

# ------------------------------------------------------------------------------
# Studied corners
# ------------------------------------------------------------------------------

# The kit's typical corner, tt_0p40V_m40C and the grid's bottom at each
# temperature of the grid, from a grid as omniarc::corner::recorded_grid
# gives it. Corner names hold the supply in steps of 10 mV.
proc omniarc::axes::corners_of_grid {grid} {
    variable study_corner
    variable low_corner
    variable own_corners
    set corners [list $study_corner $low_corner]
    foreach temp $omniarc::vmin::temperatures {
        if {[catch {dict get $grid bottoms $temp} bottom]} {
            error "OMNIARC-248 the supply grid records no bottom at $temp C"
        }
        if {![regexp {^[1-9][0-9]*0$} $bottom]} {
            error "OMNIARC-248 the supply grid's bottom '$bottom' at $temp C is not a supply in steps of 10 mV"
        }
        set name [omniarc::corner::name tt [expr {$bottom / 1000.0}] $temp]
        if {$name ni $corners && $name ni $own_corners} {
            lappend corners $name
        }
    }
    return $corners
}

proc omniarc::axes::studied_corners {} {
    set grid [omniarc::corner::recorded_grid]
    if {$grid eq ""} {
        error "OMNIARC-248 no supply grid recorded in $omniarc::corner::grid_path, so the\
               study has no low corners; run omniarc-scan vmin"
    }
    return [corners_of_grid $grid]
}

# Every corner and its slew factor are checked before the first session, so
# that a late corner cannot fail after the runs of the corners before it.
proc omniarc::axes::check_corners {corners} {
    variable study_corner
    variable own_corners
    if {[catch {llength $corners} count] || $count == 0} {
        error "OMNIARC-232 no corner to study"
    }
    if {[lindex $corners 0] ne $study_corner} {
        error "OMNIARC-232 the studied corners start with [lindex $corners 0], not $study_corner"
    }
    if {[llength [lsort -unique $corners]] != $count} {
        error "OMNIARC-232 a corner is named twice in $corners"
    }
    foreach name $corners {
        if {$name in $own_corners} {
            error "OMNIARC-232 $name has axes of its own; study it with --own $name"
        }
        omniarc::corner::slew_factor [omniarc::corner::lookup $name]
    }
}

proc omniarc::axes::check_own {corner_name} {
    variable own_corners
    if {$corner_name ni $own_corners} {
        error "OMNIARC-233 $corner_name has no axes of its own; those are [series $own_corners]"
    }
    omniarc::corner::slew_factor [omniarc::corner::lookup $corner_name]
    return
}

# ------------------------------------------------------------------------------
# Study and its files
# ------------------------------------------------------------------------------

# The study of every template kind over every corner, or an error naming
# the group and corner that an axis cannot serve within its cap.
proc omniarc::axes::study {corners cells build_dir workers} {
    check_corners $corners
    return [study_of $corners $cells $build_dir $workers]
}

# The study of one corner of own_corners alone, for its own file.
proc omniarc::axes::own_study {corner_name cells build_dir workers} {
    check_own $corner_name
    set study [study_of [list $corner_name] $cells $build_dir $workers]
    dict set study own $corner_name
    return $study
}

proc omniarc::axes::study_of {corners cells build_dir workers} {
    variable rounds
    set rows    [omitted_rows $corners]
    set ranges  [range_rows $corners]
    set grid    ""
    set runs    [dict create]
    set history {}
    set seconds 0.0
    for {set round 1} {$round <= $rounds} {incr round} {
        # dense sessions of every corner
        set groups [dict create combinational {} enable {}]
        set count  ""
        foreach corner_name $corners {
            set simulated [simulate $corner_name $cells $build_dir $workers $grid]
            set before [expr {[dict exists $runs $corner_name] ? [dict get $runs $corner_name seconds] : 0.0}]
            dict set runs $corner_name [dict create factor [dict get $simulated factor] \
                seconds [expr {$before + [dict get $simulated seconds]}] \
                dropped [dict get $simulated dropped] enable_count [dict get $simulated enable_count]]
            foreach kind {combinational enable} {
                dict lappend groups $kind {*}[dict get $simulated groups $kind]
            }
            set corner_count [dict get $simulated enable_count]
            set count [expr {$count eq "" ? $corner_count : min($count, $corner_count)}]
        }
        set full   [dict get $simulated dense]
        set dense  [enable_in_range $full $count]
        set groups [groups_in_range $groups $count]
        lassign [split_omitted $groups $rows $ranges] kept omitted

        # choice and the points between
        set study [dict create corners $corners dense $dense \
                       enable_cut [expr {$count < [llength [dict get $full enable slews]]}] \
                       rated [dict get $simulated rated] runs $runs groups $kept omitted $omitted \
                       chosen [choose_all $dense $kept]]
        foreach kind {combinational enable} {
            dict set study left_out $kind [left_out_rows [dict get $dense $kind] \
                [dict get $omitted $kind] [dict get $study chosen $kind]]
        }
        set between [between $study $cells $build_dir $workers $rows $ranges]
        set seconds [expr {$seconds + [dict get $between seconds]}]
        set places  [places_beyond $between]
        lappend history [round_row $round $study $between $places]
        if {[llength $places] == 0 || $round == $rounds} {
            break
        }
        set grid [with_points $full $places]
    }
    dict set between seconds $seconds
    dict set study between $between
    dict set study rounds $history
    return $study
}

# ------------------------------------------------------------------------------
# Rounds and left-out groups
# ------------------------------------------------------------------------------

# Arc rows of config/omitted.tcl at the studied corners.
proc omniarc::axes::omitted_rows {corners} {
    set rows [omniarc::build::omitted_arcs [file join $omniarc::top_dir config omitted.tcl]]
    return [lsearch -all -inline -regexp -index 0 $rows "^([join $corners |])\$"]
}

# Range rows of config/omitted.tcl at the studied corners.
proc omniarc::axes::range_rows {corners} {
    set rows [omniarc::build::omitted_ranges [file join $omniarc::top_dir config omitted.tcl]]
    return [lsearch -all -inline -regexp -index 0 $rows "^([join $corners |])\$"]
}

# True where a range row {corner cell pin slew reason} bounds the group.
proc omniarc::axes::bounded_by {entry row} {
    lassign $row corner cell pin
    return [expr {[dict get $entry corner] eq $corner && [dict get $entry cell] eq $cell
                  && [dict get $entry group related_pin] eq $pin}]
}

proc omniarc::axes::matches {entry row} {
    lassign $row corner cell
    return [expr {[dict get $entry corner] eq $corner && [dict get $entry cell] eq $cell
                  && [omniarc::build::names_group $row [dict get $entry group]]}]
}

# True where the axis holds the value within the tolerance of a tie.
proc omniarc::axes::holds {axis value} {
    variable tolerance
    foreach point $axis {
        if {abs($point - $value) <= $tolerance * max(abs($point), abs($value))} {
            return 1
        }
    }
    return 0
}

# Groups split into those the libraries keep whole and those that arc rows
# of config/omitted.tcl leave out or its range rows bound, {KEPT OMITTED} by
# kind. A bounded group carries its range's slew as range. Neither steers
# the choice. Ranges bound the combinational kind alone, because the enable
# kind is studied only over the enable range. A row that matches no group fails, so that a stale row cannot
# hide a group from the study.
proc omniarc::axes::split_omitted {groups rows {ranges {}}} {
    set kept    [dict create]
    set omitted [dict create]
    set used    {}
    set bounded {}
    foreach kind [dict keys $groups] {
        dict set kept $kind {}
        dict set omitted $kind {}
        foreach entry [dict get $groups $kind] {
            set index [lsearch -exact [lmap row $rows {matches $entry $row}] 1]
            set range -1
            if {$kind eq "combinational"} {
                set range [lsearch -exact [lmap row $ranges {bounded_by $entry $row}] 1]
            }
            if {$index >= 0} {
                dict lappend omitted $kind $entry
                lappend used $index
            } elseif {$range >= 0} {
                dict set entry range [lindex $ranges $range 3]
                dict lappend omitted $kind $entry
                lappend bounded $range
            } else {
                dict lappend kept $kind $entry
            }
        }
    }
    set index 0
    foreach row $rows {
        if {$index ni $used} {
            lassign $row corner cell related pin type when
            error "OMNIARC-249 config/omitted.tcl: $cell has no $type group from $related to $pin\
                   when '$when' in the study at $corner"
        }
        incr index
    }
    set index 0
    foreach row $ranges {
        if {$index ni $bounded} {
            lassign $row corner cell pin
            error "OMNIARC-249 config/omitted.tcl: $cell has no group from $pin to bound in the\
                   study at $corner"
        }
        incr index
    }
    return [list $kept $omitted]
}

# A grid, chosen axes and group cut at the last slew, which both axes must
# hold.
proc omniarc::axes::cut_at {grid chosen entry last} {
    variable tolerance
    set count 0
    foreach slew [dict get $grid slews] {
        if {$slew <= $last * (1.0 + $tolerance)} {
            incr count
        }
    }
    set kept [lmap slew [dict get $chosen slews] {
        expr {$slew <= $last * (1.0 + $tolerance) ? $slew : [continue]}
    }]
    if {![holds [dict get $grid slews] $last] || ![holds $kept $last] || [llength $kept] < 2} {
        error "OMNIARC-251 [label $entry]: the range $last ns is no chosen slew past the first"
    }
    dict set grid slews [lrange [dict get $grid slews] 0 [expr {$count - 1}]]
    dict set chosen slews $kept
    dict set entry tables [dict map {table matrix} [dict get $entry tables] {
        lrange $matrix 0 [expr {$count - 1}]
    }]
    return [list $grid $chosen $entry]
}

# Each left-out or bounded group on the grid, as the rows of group_worst
# with holds_to, the last chosen slew up to which the group keeps within
# the target, empty where even the first interval misses, and for a
# bounded group its range and its worst ratio up to it as within.
proc omniarc::axes::left_out_rows {grid entries chosen} {
    variable target
    set rows {}
    foreach entry $entries {
        set row [lindex [group_worst $grid [list $entry] $chosen] 0]
        set holds_to ""
        foreach last [lreverse [lrange [dict get $chosen slews] 1 end]] {
            lassign [cut_at $grid $chosen $entry $last] cut_grid cut_chosen cut_entry
            set found [lindex [group_worst $cut_grid [list $cut_entry] $cut_chosen] 0]
            if {![above [dict get $found worst] $target]} {
                set holds_to $last
                break
            }
        }
        dict set row holds_to $holds_to
        if {[dict exists $entry range]} {
            lassign [cut_at $grid $chosen $entry [dict get $entry range]] cut_grid cut_chosen cut_entry
            set found [lindex [group_worst $cut_grid [list $cut_entry] $cut_chosen] 0]
            dict set row range  [dict get $entry range]
            dict set row within [dict get $found worst]
            dict set row within_at [dict get $found at]
        }
        lappend rows $row
    }
    return $rows
}

# The worst place between the chosen points of every kept group beyond the
# target, each {kind K slew S load L}, once.
proc omniarc::axes::places_beyond {between} {
    variable target
    set places {}
    foreach kind {combinational enable} {
        foreach row [dict get $between $kind groups] {
            set place [dict create kind $kind slew [dict get $row at slew] load [dict get $row at load]]
            if {[above [dict get $row worst] $target] && $place ni $places} {
                lappend places $place
            }
        }
    }
    return $places
}

# A dense grid with the slew and load of every place added to its kind,
# where the axis does not hold them yet.
proc omniarc::axes::with_points {grid places} {
    foreach place $places {
        set kind [dict get $place kind]
        if {![dict exists $grid $kind]} {
            error "OMNIARC-250 no dense grid of kind '$kind'"
        }
        foreach axis {slews loads} key {slew load} {
            set value [dict get $place $key]
            if {![string is double -strict $value]} {
                error "OMNIARC-250 $kind: $key '$value' of a place is not a number"
            }
            set points [dict get $grid $kind $axis]
            if {![holds $points $value]} {
                dict set grid $kind $axis [lsort -real [lappend points $value]]
            }
        }
    }
    return $grid
}

# One row of the report's table of rounds.
proc omniarc::axes::round_row {round study between places} {
    set row [dict create round $round added $places]
    foreach kind {combinational enable} {
        set dense  [dict get $study dense $kind]
        set chosen [dict get $study chosen $kind]
        dict set row $kind [dict create \
            dense  [list [llength [dict get $dense slews]] [llength [dict get $dense loads]]] \
            chosen [list [llength [dict get $chosen slews]] [llength [dict get $chosen loads]]] \
            worst [dict get $chosen worst] between [dict get $between $kind worst]]
    }
    return $row
}

# The grid of the chosen axes with the midpoint of every interval added, for
# each template kind.
proc omniarc::axes::between_grid {chosen} {
    set grid [dict create]
    foreach kind {combinational enable} {
        dict set grid $kind [dict create slews [refine [dict get $chosen $kind slews]] \
                                         loads [refine [dict get $chosen $kind loads]]]
    }
    return $grid
}

# Worst ratio of each kind at the midpoints of the chosen intervals, from
# groups simulated on the between grid, as {kind {slews L loads L worst W
# at PLACE groups ROWS entries GROUPS}}. The chosen points are the even
# points of that grid.
proc omniarc::axes::between_worst {grid chosen groups} {
    set result [dict create]
    foreach kind {combinational enable} {
        set entries [expr {[dict exists $groups $kind] ? [dict get $groups $kind] : {}}]
        set axes    [dict get $chosen $kind]
        set kind_grid [dict get $grid $kind]
        set named [lmap entry $entries {dict create name [label $entry] tables [dict get $entry tables]}]
        if {[llength $named] == 0} {
            dict set result $kind [dict merge $kind_grid [dict create worst 0.0 at {} groups {} entries {}]]
            continue
        }
        set found [worst [dict get $kind_grid slews] [dict get $kind_grid loads] \
                       [dict get $axes slews] [dict get $axes loads] $named]
        dict set result $kind [dict merge $kind_grid [dict create worst [dict get $found worst] \
            at [dict get $found at] groups [group_worst $kind_grid $entries $axes] entries $entries]]
    }
    return $result
}

# The midpoints of the chosen intervals, simulated at every studied corner.
# The enable range there must hold every chosen enable slew. Groups that
# ROWS leave out are judged apart, as left_out.
proc omniarc::axes::between {study cells build_dir workers {rows {}} {ranges {}}} {
    set chosen  [dict get $study chosen]
    set grid    [between_grid $chosen]
    set groups  [dict create combinational {} enable {}]
    set seconds 0.0
    foreach corner_name [dict get $study corners] {
        set simulated [simulate $corner_name $cells $build_dir $workers $grid between]
        set needed [llength [dict get $grid enable slews]]
        if {[dict get $simulated enable_count] < $needed} {
            error "OMNIARC-235 $corner_name: the enable range ends after\
                   [dict get $simulated enable_count] of the $needed slews between the chosen enable points"
        }
        foreach kind {combinational enable} {
            dict lappend groups $kind {*}[dict get $simulated groups $kind]
        }
        set seconds [expr {$seconds + [dict get $simulated seconds]}]
    }
    lassign [split_omitted $groups $rows $ranges] kept omitted
    set result [between_worst $grid $chosen $kept]
    foreach kind {combinational enable} {
        dict set result $kind left_out [left_out_rows [dict get $grid $kind] [dict get $omitted $kind] \
                                            [dict get $chosen $kind]]
        dict set result $kind omitted [dict get $omitted $kind]
    }
    dict set result seconds $seconds
    return $result
}

# A group as choose names it, with its corner.
proc omniarc::axes::label {entry} {
    if {[catch {dict get $entry name} name] || [catch {dict get $entry corner} corner]} {
        error "OMNIARC-224 group '[string range $entry 0 79]' is not a dict of name, corner and tables"
    }
    return "$name at $corner"
}

# One pair of axes for each template kind of dense, judged over the groups
# of every corner at once, so that the axes of all corners differ only by
# their slew factor. Each group is named with its corner.
proc omniarc::axes::choose_all {dense groups} {
    set chosen [dict create]
    dict for {kind grid} $dense {
        set entries [expr {[dict exists $groups $kind] ? [dict get $groups $kind] : {}}]
        set named [lmap entry $entries {
            set name [label $entry]
            if {[catch {dict get $entry tables} tables]} {
                error "OMNIARC-224 $kind $name: no tables"
            }
            dict create name $name tables $tables
        }]
        set result [choose $kind [dict get $grid slews] [dict get $grid loads] \
                        [dict get $grid start_slews] [dict get $grid start_loads] $named]
        set rows [group_worst $grid $entries $result]
        dict set result groups  $rows
        dict set result corners [corner_worst $rows]
        dict set chosen $kind $result
    }
    return $chosen
}

# Worst ratio and place of each group on the chosen axes, as rows {corner C
# name N worst W at PLACE}.
proc omniarc::axes::group_worst {dense groups chosen} {
    set rows {}
    foreach entry $groups {
        set group [dict create name [label $entry] tables [dict get $entry tables]]
        set found [worst [dict get $dense slews] [dict get $dense loads] \
                       [dict get $chosen slews] [dict get $chosen loads] [list $group]]
        lappend rows [dict create corner [dict get $entry corner] name [dict get $entry name] \
                          worst [dict get $found worst] at [dict get $found at]]
    }
    return $rows
}

# The worst group of each corner, the first of equal ratios.
proc omniarc::axes::corner_worst {rows} {
    set result [dict create]
    foreach row $rows {
        set corner [dict get $row corner]
        if {![dict exists $result $corner] || [dict get $row worst] > [dict get $result $corner worst]} {
            dict set result $corner $row
        }
    }
    return $result
}

proc omniarc::axes::numbers {values} {
    return [join [lmap value $values {format %.6g $value}] " "]
}

# Words of text as comment lines of at most 78 characters.
proc omniarc::axes::comment_lines {text} {
    set lines {}
    set line "#"
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length "$line $word"] > 78 && $line ne "#"} {
            lappend lines $line
            set line "#"
        }
        append line " $word"
    }
    return [lappend lines $line]
}

proc omniarc::axes::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Names of a study's files: {CONFIG REPORT} under the top folder.
proc omniarc::axes::file_names {study} {
    if {[dict exists $study own]} {
        set corner [dict get $study own]
        return [list config/axes_$corner.tcl reports/axes_$corner.md]
    }
    return {config/axes.tcl reports/axes.md}
}

proc omniarc::axes::config_text {study cells command} {
    lassign [file_names $study] config report
    set rule "# [string repeat - 78]"
    if {[dict exists $study own]} {
        set corner [dict get $study own]
        set lines [list $rule "# [file tail $config]  Own slew and load axes of $corner" $rule ""]
        lappend lines {*}[comment_lines "Generated by `$command` from ngspice runs; $report gives\
            the study. Slews are in ns at a slew factor of 1, loads are fractions of each pin's\
            rated maximum load. Do not edit."]
        lappend lines {*}[comment_lines "The axes serve $corner alone, at its slew factor."] ""
    } else {
        set lines [list $rule "# axes.tcl  Studied slew and load axes of each template kind" $rule ""]
        lappend lines "# Generated by `$command` from ngspice runs; reports/axes.md gives" \
            "# the study. Slews are in ns at a slew factor of 1, loads are fractions of" \
            "# each pin's rated maximum load. Do not edit."
        lappend lines {*}[comment_lines "The axes serve the studied corners\
            [series [dict get $study corners]], each at its own slew factor."] ""
    }
    lappend lines "set digest [digest $cells]" "" "set kinds \{"
    foreach kind {combinational enable} {
        set chosen [dict get $study chosen $kind]
        lappend lines "    $kind \{"
        lappend lines "        slews \{[numbers [dict get $chosen slews]]\}"
        lappend lines "        loads \{[numbers [dict get $chosen loads]]\}"
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc omniarc::axes::place_text {place {named 1}} {
    set text [format "%s at slew %.4g ns, load fraction %.4g" \
                  [dict get $place table] [dict get $place slew] [dict get $place load]]
    if {$named} {
        set text "[dict get $place group] $text"
    }
    return $text
}

# Text of a table cell, which holds no column bar.
proc omniarc::axes::cell_text {text} {
    return [string map {| /} $text]
}

proc omniarc::axes::report_text {study cells command commit} {
    variable watched
    set corners [dict get $study corners]
    set runs    [dict get $study runs]
    set first   [lindex $corners 0]
    set total   0.0
    dict for {corner run} $runs {
        set total [expr {$total + [dict get $run seconds]}]
    }
    lassign [file_names $study] config
    set own [dict exists $study own]
    set title [expr {$own ? "# Axis study of $first" : "# Axis study"}]
    set lines [list $title "" "## 1 Run" ""]
    lappend lines "This report and $config are written by `$command` at commit $commit.\
        The run simulated every timing group of the [llength $cells] cells of config/cells.tcl\
        on a dense grid at [series $corners], in ngspice sessions that took\
        [format %.0f $total] s summed over the sessions, not counting sessions served by the cache.\
        The following table gives each studied corner with its slew factor, the seconds of its\
        sessions and the number of vectors that failed confirmation there." ""
    lappend lines "| corner | slew factor | sessions (s) | dropped vectors |" "|---|---|---|---|"
    foreach corner $corners {
        set run [dict get $runs $corner]
        lappend lines [format "| %s | %.4g | %.0f | %d |" $corner [dict get $run factor] \
            [dict get $run seconds] [llength [dict get $run dropped]]]
    }
    lappend lines "" "## 2 Method" ""
    lappend lines "The dense grid of each template kind holds every shipped point of TIMING_DELAY_7x7ds1,\
        the refined points of the first release and the midpoint of every interval between them.\
        Loads are fractions of each pin's rated max_capacitance. At each studied corner the dense\
        slews are multiplied by the corner's slew factor, and each output settles towards its\
        DC level at that corner. Slews in this report are given at a slew factor of 1, as\
        config/axes.tcl holds them." ""
    if {$own} {
        set reach "of every group at $first lies within 0.8 of the bound at every dense point.\
            The axes serve that corner alone."
    } else {
        set reach "of every group at every studied corner lies within 0.8 of the bound at every\
            dense point. One pair of axes thus serves every corner alike."
    }
    lappend lines "Starting from the shipped 7 points, the study adds the dense point that most lowers\
        the worst error until bilinear interpolation of every table $reach The bound is 5 % of\
        the simulated value or 2 ps, whichever is larger. Where delays are large against 2 ps, as\
        at the low supplies, every entry must meet 5 % of its own value. An axis may hold at most\
        20 points, and a study that needs more fails and names the group and corner." ""
    set enable_slews [dict get $study dense enable slews]
    if {[dict exists $study enable_cut] && [dict get $study enable_cut]} {
        lappend lines "The enable kind is studied over the first [llength $enable_slews] dense slews,\
            to [format %.6g [lindex $enable_slews end]] ns, the least enable range that the\
            confirmation found at the studied corners, because the build cuts the enable tables\
            at that range." ""
    }
    lappend lines "A vector that fails confirmation at a corner outside the kit's is left out of the\
        study at that corner together with its groups, and section 7 lists it. At a kit corner\
        such a failure stops the study." ""
    lappend lines "The study then simulates the midpoint of every interval of the chosen axes. Where a\
        group lies beyond 0.8 of the bound there, the slew and load of its worst midpoint join the\
        dense grid, which is simulated again, and the study chooses anew from the shipped 7 points.\
        It does so at most [expr {$omniarc::axes::rounds - 1}] times, and section 10 gives each\
        round. A group that config/omitted.tcl leaves out of the library at a studied corner, or\
        whose input it bounds by a slew range there, does not steer the choice or the rounds, and\
        section 9 gives its ratio between the chosen points." ""
    lappend lines "## 3 Chosen axes" ""
    lappend lines "The following table gives the points of each template kind and the worst ratio\
        of error to bound that the chosen axes leave on the dense grid over all studied corners." ""
    lappend lines "| kind | dense grid | chosen | slews (ns) | loads (fraction of rated load) | worst ratio |"
    lappend lines "|---|---|---|---|---|---|"
    foreach kind {combinational enable} {
        set dense  [dict get $study dense $kind]
        set chosen [dict get $study chosen $kind]
        lappend lines [format "| %s | %d x %d | %d x %d | %s | %s | %.3f |" $kind \
            [llength [dict get $dense slews]] [llength [dict get $dense loads]] \
            [llength [dict get $chosen slews]] [llength [dict get $chosen loads]] \
            [numbers [dict get $chosen slews]] [numbers [dict get $chosen loads]] \
            [dict get $chosen worst]]
    }
    lappend lines ""
    foreach kind {combinational enable} {
        lappend lines "The worst place of the $kind kind is [place_text [dict get $study chosen $kind at]]."
    }
    lappend lines "" "## 4 Corners" ""
    lappend lines "The following table gives the worst ratio of each template kind at each studied\
        corner on the chosen axes, with the group and place where it lies." ""
    lappend lines "| corner | kind | worst ratio | group | place |" "|---|---|---|---|---|"
    foreach corner $corners {
        foreach kind {combinational enable} {
            set found [dict get $study chosen $kind corners]
            if {![dict exists $found $corner]} {
                lappend lines "| $corner | $kind | no group | | |"
                continue
            }
            set row [dict get $found $corner]
            lappend lines [format "| %s | %s | %.3f | %s | %s |" $corner $kind [dict get $row worst] \
                [cell_text [dict get $row name]] [place_text [dict get $row at] 0]]
        }
    }
    lappend lines "" "## 5 Steps" ""
    lappend lines "The following table gives the points in the order that the last choice added them,\
        with the worst ratio over all studied corners left after each." ""
    lappend lines "| kind | step | axis | point | worst ratio after |" "|---|---|---|---|---|"
    foreach kind {combinational enable} {
        set number 1
        foreach step [dict get $study chosen $kind steps] {
            lappend lines [format "| %s | %d | %s | %.6g | %.3f |" $kind $number \
                [dict get $step axis] [dict get $step value] [dict get $step worst]]
            incr number
        }
    }
    set removed [concat {*}[lmap kind {combinational enable} {
        lmap step [dict get $study chosen $kind removed] {dict set step kind $kind}
    }]]
    if {[llength $removed] > 0} {
        lappend lines "" "The following table gives the points that the study took out again once the\
            target was met, because the points added after them had made them redundant, with the worst\
            ratio left after each." ""
        lappend lines "| kind | axis | point | worst ratio after |" "|---|---|---|---|"
        foreach step $removed {
            lappend lines [format "| %s | %s | %.6g | %.3f |" [dict get $step kind] \
                [dict get $step axis] [dict get $step value] [dict get $step worst]]
        }
    }
    lappend lines "" "## 6 Groups" ""
    lappend lines "The following table gives the worst ratio of each timing group at each studied\
        corner on the chosen axes." ""
    lappend lines "| corner | kind | group | worst ratio | place |" "|---|---|---|---|---|"
    foreach corner $corners {
        foreach kind {combinational enable} {
            foreach row [dict get $study chosen $kind groups] {
                if {[dict get $row corner] eq $corner} {
                    lappend lines [format "| %s | %s | %s | %.3f | %s |" $corner $kind \
                        [cell_text [dict get $row name]] [dict get $row worst] \
                        [place_text [dict get $row at] 0]]
                }
            }
        }
    }
    lappend lines "" "## 7 Dropped vectors" ""
    set dropped {}
    foreach corner $corners {
        foreach vector [dict get $runs $corner dropped] {
            lappend dropped [list $corner {*}$vector]
        }
    }
    if {[llength $dropped] == 0} {
        lappend lines "No vector failed confirmation at any studied corner, so every group of every\
            corner is in the study."
    } else {
        lappend lines "The following table gives the vectors that failed confirmation, by the key of\
            the build's dropped list. The study left their groups out at that corner." ""
        lappend lines "| corner | key | failure |" "|---|---|---|"
        foreach vector $dropped {
            lassign $vector corner key text
            lappend lines "| $corner | [cell_text $key] | [cell_text $text] |"
        }
    }
    lappend lines "" "## 8 Watched places" ""
    set places [lsearch -all -inline -exact -index 0 $watched $first]
    if {$own} {
        set grid between
        lappend lines "The table gives each watched place at $first with its ratio on the chosen axes,\
            at the nearest point of the grid of section 9." ""
    } else {
        set grid dense
        lappend lines "At $first the first release's uniform axes were found 1.07 times the bound off at the\
            place below. The table gives its ratio on the chosen axes, at the dense point nearest to it." ""
    }
    lappend lines "| group | table | slew (ns) | load (pF) | $grid slew (ns) | $grid load (pF) | ratio |" \
        "|---|---|---|---|---|---|---|"
    foreach place $places {
        lassign $place corner cell related pin type when table slew load
        lappend lines [watched_line $study $cell $related $pin $type $when $table $slew $load $grid]
    }
    lappend lines "" "## 9 Between the chosen points" ""
    set between [dict get $study between]
    lappend lines "The study simulated the midpoint of every interval of the chosen axes, on both\
        axes and at every studied corner, in sessions that took [format %.0f [dict get $between seconds]] s\
        over all rounds, summed over the sessions, not counting sessions served by the cache.\
        [seen_text $study] The following table gives the worst ratio of each kind there, interpolated\
        from the chosen points of the same sessions." ""
    lappend lines "| kind | grid | worst ratio | place |" "|---|---|---|---|"
    set over {}
    foreach kind {combinational enable} {
        set found [dict get $between $kind]
        if {[llength [dict get $found groups]] == 0} {
            lappend lines "| $kind | | no group | |"
            continue
        }
        lappend lines [format "| %s | %d x %d | %.3f | %s |" $kind [llength [dict get $found slews]] \
            [llength [dict get $found loads]] [dict get $found worst] \
            [cell_text [place_text [dict get $found at]]]]
        foreach row [dict get $found groups] {
            if {[dict get $row worst] > $omniarc::axes::target} {
                lappend over [dict set row kind $kind]
            }
        }
    }
    lappend lines ""
    if {[llength $over] == 0} {
        lappend lines "Every group lies within 0.8 of the bound there."
    } else {
        lappend lines "The following table gives the groups that lie beyond 0.8 of the bound there." ""
        lappend lines "| corner | kind | group | worst ratio | place |" "|---|---|---|---|---|"
        foreach row $over {
            lappend lines [format "| %s | %s | %s | %.3f | %s |" [dict get $row corner] [dict get $row kind] \
                [cell_text [dict get $row name]] [dict get $row worst] [place_text [dict get $row at] 0]]
        }
    }
    set left_out [concat {*}[lmap kind {combinational enable} {
        if {![dict exists $between $kind left_out]} {
            continue
        }
        lmap row [dict get $between $kind left_out] {dict set row kind $kind}
    }]]
    if {[llength $left_out] > 0} {
        lappend lines "" "The following table gives the groups that config/omitted.tcl leaves out of the\
            library or bounds by a slew range, with their worst ratio between the chosen points over\
            the whole slew axis. The next column gives the last chosen slew up to which the group\
            keeps within 0.8 of the bound both on the dense grid and between the chosen points. A\
            bounded group gives its range and its worst ratio on both up to the range." ""
        lappend lines "| corner | kind | group | worst ratio | place | holds to (ns) | range (ns) |\
            worst ratio within range |" "|---|---|---|---|---|---|---|---|"
        foreach row $left_out {
            set figures {}
            foreach value [left_out_figures $study $row] empty {none "left out" ""} form {%.6g %.6g %.3f} {
                if {$value eq ""} {
                    lappend figures $empty
                } else {
                    lappend figures [format $form $value]
                }
            }
            lappend lines [format "| %s | %s | %s | %.3f | %s | %s | %s | %s |" [dict get $row corner] \
                [dict get $row kind] [cell_text [dict get $row name]] [dict get $row worst] \
                [place_text [dict get $row at] 0] {*}$figures]
        }
    }
    if {[dict exists $study rounds]} {
        lappend lines "" "## 10 Rounds" ""
        lappend lines "The following table gives the size of the dense grid, the chosen axes and the worst\
            ratio on the dense grid and between the chosen points in each round, with the places that\
            the next round added." ""
        lappend lines "| round | kind | dense grid | chosen | worst ratio | between | added places |" \
            "|---|---|---|---|---|---|---|"
        foreach row [dict get $study rounds] {
            foreach kind {combinational enable} {
                set figures [dict get $row $kind]
                set added [lmap place [dict get $row added] {
                    if {[dict get $place kind] ne $kind} {
                        continue
                    }
                    format "%.6g ns, %.6g" [dict get $place slew] [dict get $place load]
                }]
                lappend lines [format "| %d | %s | %d x %d | %d x %d | %.3f | %.3f | %s |" \
                    [dict get $row round] $kind {*}[dict get $figures dense] {*}[dict get $figures chosen] \
                    [dict get $figures worst] [dict get $figures between] \
                    [expr {[llength $added] > 0 ? [join $added "; "] : "none"}]]
            }
        }
    }
    return [join $lines \n]\n
}

# Holds-to slew, range and worst ratio within the range of a left-out row
# between the chosen points, joined with the row of the same group on the
# dense grid. The lesser holds-to slew and the greater ratio stand. Each is
# empty where it does not apply.
proc omniarc::axes::left_out_figures {study row} {
    set dense ""
    set kind  [dict get $row kind]
    if {[dict exists $study left_out $kind]} {
        foreach candidate [dict get $study left_out $kind] {
            if {[dict get $candidate corner] eq [dict get $row corner]
                    && [dict get $candidate name] eq [dict get $row name]} {
                set dense $candidate
            }
        }
    }
    if {$dense eq ""} {
        error "OMNIARC-252 [dict get $row name] at [dict get $row corner]: no row on the dense grid"
    }
    set slews [lmap found [list $dense $row] {dict get $found holds_to}]
    set holds_to [expr {"" in $slews ? "" : [tcl::mathfunc::min {*}$slews]}]
    if {![dict exists $row range]} {
        return [list $holds_to "" ""]
    }
    set within [tcl::mathfunc::max [dict get $dense within] [dict get $row within]]
    return [list $holds_to [dict get $row range] $within]
}

# Bounded groups that miss the bound up to their range, on the dense grid
# or between the chosen points, each {name corner within}.
proc omniarc::axes::bounded_misses {study} {
    set misses {}
    foreach kind {combinational enable} {
        if {![dict exists $study between $kind left_out]} {
            continue
        }
        foreach row [dict get $study between $kind left_out] {
            if {![dict exists $row range]} {
                continue
            }
            lassign [left_out_figures $study [dict set row kind $kind]] - - within
            if {$within > 1.0} {
                lappend misses [list [dict get $row name] [dict get $row corner] $within]
            }
        }
    }
    return $misses
}

# Midpoints of the chosen intervals that lie on the dense grid of the last
# choice were seen by it. An earlier round adds such points.
proc omniarc::axes::seen_text {study} {
    set seen  0
    set total 0
    set grid  [between_grid [dict get $study chosen]]
    foreach kind {combinational enable} {
        foreach axis {slews loads} {
            set chosen [dict get $study chosen $kind $axis]
            set dense  [dict get $study dense $kind $axis]
            foreach value [dict get $grid $kind $axis] {
                if {[lsearch -exact -real $chosen $value] >= 0} {
                    continue
                }
                incr total
                incr seen [holds $dense $value]
            }
        }
    }
    if {$seen == 0} {
        return "The choice never saw these points."
    }
    return "Of the $total midpoints of the two kinds, taken axis by axis, $seen lie on the dense\
        grid that the last choice saw, and the choice never saw the others."
}

proc omniarc::axes::nearest {axis value} {
    set best 0
    for {set index 1} {$index < [llength $axis]} {incr index} {
        if {abs([lindex $axis $index] - $value) < abs([lindex $axis $best] - $value)} {
            set best $index
        }
    }
    return $best
}

# A watched place lies at the first studied corner. GRID names the points
# of the ratio, the dense grid or the between grid of the chosen axes.
proc omniarc::axes::watched_line {study cell related pin type when table slew load {grid dense}} {
    set kind   [expr {$type eq "three_state_enable" ? "enable" : "combinational"}]
    set corner [lindex [dict get $study corners] 0]
    set factor [dict get $study runs $corner factor]
    if {$grid eq "between"} {
        set points  [dict get $study between $kind]
        set entries [dict get $points entries]
        set omitted [expr {[dict exists $points omitted] ? [dict get $points omitted] : {}}]
    } else {
        set points  [dict get $study dense $kind]
        set entries [dict get $study groups $kind]
        set omitted [expr {[dict exists $study omitted $kind] ? [dict get $study omitted $kind] : {}}]
    }
    set found  ""
    set note   ""
    set row    [list $corner $cell $related $pin $type $when]
    foreach entry [concat $entries $omitted] {
        if {[matches $entry $row]} {
            set found $entry
            if {$entry in $omitted} {
                set note [expr {[dict exists $entry range] ? " (bounded)" : " (left out)"}]
            }
        }
    }
    if {$found eq ""} {
        error "OMNIARC-245 watched group $cell $related->$pin $type is not in the study at $corner"
    }
    set chosen [dict get $study chosen $kind]
    set rated  [dict get $study rated $cell $pin]
    set i [nearest [dict get $points slews] [expr {$slew / $factor}]]
    set j [nearest [dict get $points loads] [expr {$load / $rated}]]
    set point_slew [lindex [dict get $points slews] $i]
    set point_load [lindex [dict get $points loads] $j]
    set single [dict create name [dict get $found name] \
                    tables [dict create $table [dict get $found tables $table]]]
    set ratio [point_ratio [dict get $points slews] [dict get $points loads] \
                   [dict get $chosen slews] [dict get $chosen loads] $single $table $i $j]
    return [format "| %s %s->%s%s | %s | %.6g | %.4g | %.6g | %.5g | %.3f |" $cell $related $pin $note \
                $table $slew $load [expr {$point_slew * $factor}] [expr {$point_load * $rated}] $ratio]
}

# Ratio of one table at one dense point on the chosen axes.
proc omniarc::axes::point_ratio {dense_slews dense_loads slews loads group table i j} {
    set matrix [dict get $group tables $table]
    set rows {}
    foreach slew $slews {
        set row_index [nearest $dense_slews $slew]
        lappend rows [lmap load $loads {lindex $matrix $row_index [nearest $dense_loads $load]}]
    }
    set interpolated [bilinear $slews $loads $rows [lindex $dense_slews $i] [lindex $dense_loads $j]]
    return [ratio $interpolated [lindex $matrix $i $j]]
}

# The commit of a checkout, marked when the tree holds changes, so that a
# report names the run that made it.
proc omniarc::axes::commit {top_dir} {
    if {[catch {exec git -C $top_dir rev-parse --short HEAD} commit]} {
        error "OMNIARC-246 no git commit to name in the report: $commit"
    }
    if {[exec git -C $top_dir status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}


