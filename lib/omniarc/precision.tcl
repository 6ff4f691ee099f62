# ------------------------------------------------------------------------------
# precision.tcl  Table entries against a fine-step reference run
# ------------------------------------------------------------------------------

# The reference runs the same bench as the tables at reltol 1e-5, with the
# step held to a fiftieth of the point's faster output transition and to
# 1 ps times the corner's slew factor. An entry agrees when it lies within
# 1 % of the reference or 0.4 ps, whichever is larger.
namespace eval omniarc::precision {
    variable tolerances  {chgtol=1e-20 trtol=1 reltol=1e-5}
    variable kit_abstol  1e-9
    variable share       50
    variable floor_step  1e-12
    variable relative    0.01
    variable absolute    0.0004
    variable kinds       {data enable disable}
}

# ------------------------------------------------------------------------------
# List of points
# ------------------------------------------------------------------------------

# Each point is {corner cell kind input output selector slew load}. A corner
# written bottom:T is the grid's lowest supply at T C in config/grid.tcl. The
# selector is the side state {PIN VALUE ...} of a data vector, the Liberty
# edge of a disable vector and empty for an enable pair. slew and load are
# either indices of the corner's axes, written i3 and j4, or values in ns
# and pF for a point between the grid's points.
proc omniarc::precision::load_points {path} {
    variable kinds
    if {![file isfile $path]} {
        error "OMNIARC-901 precision list missing: $path"
    }
    if {[catch {apply {{path} {source $path; set points}} $path} points]} {
        error "OMNIARC-902 $path: $points"
    }
    set result {}
    foreach point $points {
        if {[llength $point] != 8} {
            error "OMNIARC-902 $path: point '$point' does not hold 8 fields"
        }
        lassign $point corner cell kind input output selector slew load
        if {[regexp {^bottom:(-?[0-9]+)$} $corner -> temp]} {
            set corner [bottom_corner $temp]
        }
        if {$kind ni $kinds} {
            error "OMNIARC-902 $path: point '$point' has kind '$kind'"
        }
        foreach value [list $slew $load] {
            if {![regexp {^[ij][0-9]+$} $value] && ![regexp $omniarc::decimal_re $value]} {
                error "OMNIARC-902 $path: point '$point' has position '$value'"
            }
        }
        lappend result [dict create corner $corner cell $cell kind $kind input $input \
            output $output selector $selector slew $slew load $load]
    }
    if {[llength $result] == 0} {
        error "OMNIARC-902 $path: no points"
    }
    return $result
}

proc omniarc::precision::bottom_corner {temp} {
    set grid [omniarc::vmin::read_config [file join $omniarc::top_dir config grid.tcl]]
    if {![dict exists $grid bottoms $temp]} {
        error "OMNIARC-902 config/grid.tcl holds no lowest supply at $temp C"
    }
    return [omniarc::corner::name tt [expr {[dict get $grid bottoms $temp] / 1000.0}] $temp]
}

proc omniarc::precision::find_unit {cell point} {
    foreach unit [omniarc::deck::units $cell] {
        if {[dict get $unit kind] ne [dict get $point kind]
                || [dict get $unit input] ne [dict get $point input]
                || [dict get $unit output] ne [dict get $point output]} {
            continue
        }
        switch -- [dict get $unit kind] {
            data {
                if {[lindex [dict get $unit record] 2] eq [dict get $point selector]} {
                    return $unit
                }
            }
            disable {
                if {[dict get $unit edge] eq [dict get $point selector]} {
                    return $unit
                }
            }
            enable {
                return $unit
            }
        }
    }
    error "OMNIARC-903 [dict get $point corner] [dict get $point cell]: no\
           [dict get $point kind] vector [dict get $point input] to [dict get $point output]\
           '[dict get $point selector]'"
}

# An index names the grid's point. A value between two points takes the
# nearer point's window and transitions.
proc omniarc::precision::position {value axis} {
    if {[regexp {^[ij]([0-9]+)$} $value -> index]} {
        if {$index >= [llength $axis]} {
            error "OMNIARC-904 index $value beyond an axis of [llength $axis] points"
        }
        return [list $index [lindex $axis $index] 1]
    }
    set nearest 0
    for {set index 1} {$index < [llength $axis]} {incr index} {
        if {abs([lindex $axis $index] - $value) < abs([lindex $axis $nearest] - $value)} {
            set nearest $index
        }
    }
    return [list $nearest $value 0]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Both arguments hold {EDGE {delay NS transition NS}}. Every entry of the
# reference must have its table entry, and a value that is not a plain
# number fails.
proc omniarc::precision::compare {table reference {relative ""} {absolute ""}} {
    if {$relative eq ""} {
        set relative $omniarc::precision::relative
    }
    if {$absolute eq ""} {
        set absolute $omniarc::precision::absolute
    }
    set rows {}
    foreach edge [lsort [dict keys $reference]] {
        foreach kind {delay transition} {
            if {![dict exists $table $edge $kind]} {
                error "OMNIARC-905 no table entry for $edge $kind"
            }
            set value [dict get $table $edge $kind]
            set fine  [dict get $reference $edge $kind]
            foreach number [list $value $fine] {
                if {![regexp $omniarc::decimal_re $number]} {
                    error "OMNIARC-905 $edge $kind: '$number' is not a number"
                }
            }
            set bound [expr {max($relative * abs($fine), $absolute)}]
            set ratio [expr {abs($value - $fine) / $bound}]
            lappend rows [dict create edge $edge kind $kind table $value reference $fine \
                ratio $ratio passed [expr {$ratio <= 1.0}]]
        }
    }
    if {[llength $rows] == 0} {
        error "OMNIARC-905 the reference holds no entry"
    }
    return $rows
}

proc omniarc::precision::worst {rows} {
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row ratio] > [dict get $worst ratio]} {
            set worst $row
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Reference deck
# ------------------------------------------------------------------------------

# The deck holds the unit's one point at SLEW ns and LOAD pF, opening with the
# table point's window. With a STEP it is the reference, and its settings
# are the reference's for as long as the deck is written; without one it is
# the library's own deck at that point. At the kit's supplies reltol 1e-5
# with the default abstol of 1 pA stopped every enable point at the release
# of the precharge switch with a time step too small, so the reference takes
# abstol 1 nA there, where the cells draw microamperes. Below them it keeps
# the decks' 1 fA.
proc omniarc::precision::point_deck {name cell corner axes unit slew load window {step ""}} {
    variable tolerances
    variable kit_abstol
    set saved [list $omniarc::deck::tolerances $omniarc::deck::step_cap]
    if {$step ne ""} {
        set omniarc::deck::tolerances $tolerances
        if {[dict get $corner vdd] >= $omniarc::deck::bound_below} {
            append omniarc::deck::tolerances " abstol=[omniarc::deck::number $kit_abstol]"
        }
        set omniarc::deck::step_cap $step
    }
    try {
        set blocks [list [omniarc::deck::first_window $window] \
            [omniarc::deck::unit_block $unit [dict get $unit key].s0.l0 $corner \
                 [expr {$slew * 1e-9}] [expr {$load * 1e-12}] \
                 $omniarc::deck::table_settle $omniarc::deck::table_tries]]
        return [omniarc::deck::deck [omniarc::deck::cell_circuit precision $name $cell $corner $axes] \
                    $blocks]
    } finally {
        lassign $saved omniarc::deck::tolerances omniarc::deck::step_cap
    }
}

proc omniarc::precision::single_axes {axes output slew load} {
    set single $axes
    foreach key {slews enable_slews} {
        dict set single $output $key [list $slew]
    }
    foreach key {loads enable_loads} {
        dict set single $output $key [list $load]
    }
    return $single
}

proc omniarc::precision::fields {unit} {
    switch -- [dict get $unit kind] {
        data    {return $omniarc::measure::fields}
        enable  {return $omniarc::measure::enable_fields}
        disable {return $omniarc::measure::disable_fields}
    }
}

# Table entries of one unit at slew index i and load index j, in ns.
proc omniarc::precision::entries {tables i j} {
    set result [dict create]
    dict for {record edges} $tables {
        dict for {edge kinds} $edges {
            foreach kind {delay transition} {
                dict set result $edge $kind [lindex [dict get $kinds $kind] $i $j]
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc omniarc::precision::session_entries {results id item} {
    set points [omniarc::build::session_points [dict get $results $id] $id]
    set tables [omniarc::measure::unit_tables [dict get $item unit] $points \
                    [dict get $item corner] [dict get $item axes]]
    return [entries $tables 0 0]
}

# Every point's corner is built for the point's cells, from the cache where
# the library was built before, and the reference runs beside it. The
# result holds, for each point, the point itself, the unit's key, the slew
# and load, and the compared rows.
proc omniarc::precision::run {points build_dir {workers 0}} {
    variable share
    variable floor_step
    set build_dir [file normalize $build_dir]
    set cache     [file join $build_dir cache]
    set corners   [lsort -unique [lmap point $points {dict get $point corner}]]

    set jobs    {}
    set pending {}
    foreach corner_name $corners {
        set here {}
        foreach point $points {
            if {[dict get $point corner] eq $corner_name} {
                lappend here $point
            }
        }
        set cells [lsort -unique [lmap point $here {dict get $point cell}]]
        set settings [omniarc::build::settings $corner_name]
        set corner   [dict get $settings corner]
        set factor   [dict get $settings factor]
        set built    [omniarc::build::run_sessions $settings $cells $build_dir $workers]

        foreach point $here {
            set name [dict get $point cell]
            if {![dict exists $built prepared $name]} {
                error "OMNIARC-906 $corner_name $name: the cell was dropped at confirmation"
            }
            set cell   [dict get $built prepared $name]
            set axes   [dict get $built axes_of $name]
            set unit   [find_unit $cell $point]
            set slews  [omniarc::axes::unit_slews $axes $unit]
            set loads  [omniarc::axes::unit_loads $axes $unit]
            lassign [position [dict get $point slew] $slews] i slew on_slew
            lassign [position [dict get $point load] $loads] j load on_load
            set points_of [dict get $built points $name]
            set tables [omniarc::measure::unit_tables $unit $points_of $corner $axes]
            set nearest [entries $tables $i $j]
            set near [omniarc::measure::point [dict get $unit key].s$i.l$j $points_of [fields $unit]]
            set single [single_axes $axes [dict get $unit output] $slew $load]

            # step of the reference, from the nearest table point
            set faster {}
            dict for {edge kinds} $nearest {
                lappend faster [dict get $kinds transition]
            }
            set step [expr {min([tcl::mathfunc::min {*}$faster] * 1e-9 / $share, $floor_step * $factor)}]

            # A point between the grid's points is held to the library's own
            # deck run there, since judging the interpolated table is signoff's.
            set item [dict create point $point unit $unit corner $corner cell $cell axes $single \
                          slew $slew load $load step $step]
            if {$on_slew && $on_load} {
                dict set item table $nearest
            } else {
                set id "$name/precision/[dict get $unit key].direct.[llength $jobs]"
                lappend jobs [omniarc::build::job $id [file join $build_dir runs precision [llength $jobs]] \
                    [point_deck $name $cell $corner $single $unit $slew $load [dict get $near window]] \
                    [dict get $cell netlist] $corner_name]
                dict set item direct $id
            }
            set id "$name/precision/[dict get $unit key].s$i.l$j.[llength $jobs]"
            lappend jobs [omniarc::build::job $id [file join $build_dir runs precision [llength $jobs]] \
                [point_deck $name $cell $corner $single $unit $slew $load [dict get $near window] $step] \
                [dict get $cell netlist] $corner_name]
            dict set item id $id
            lappend pending $item
        }
    }

    set results [omniarc::jobs::run $jobs $cache $workers]
    set report {}
    foreach item $pending {
        set reference [session_entries $results [dict get $item id] $item]
        if {[dict exists $item direct]} {
            dict set item table [session_entries $results [dict get $item direct] $item]
        }
        lappend report [dict create point [dict get $item point] key [dict get $item unit key] \
            slew [dict get $item slew] load [dict get $item load] step [dict get $item step] \
            rows [compare [dict get $item table] $reference]]
    }
    return $report
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc omniarc::precision::side_text {point} {
    switch -- [dict get $point kind] {
        data    {return [omniarc::deck::side_text [dict get $point selector]]}
        enable  {return "enable"}
        disable {return "disable [dict get $point selector]"}
    }
}

proc omniarc::precision::percent {value reference} {
    if {$reference == 0.0} {
        return 0.0
    }
    return [expr {100.0 * ($value - $reference) / abs($reference)}]
}

proc omniarc::precision::lines {report} {
    set lines {}
    foreach entry $report {
        set point [dict get $entry point]
        foreach row [dict get $entry rows] {
            lappend lines [format "%-14s %-16s %-5s %-3s %-14s %9.5g ns %9.5g pF  %-4s %-10s %12.6g %12.6g %+8.3f %% %5.2f %s" \
                [dict get $point corner] [dict get $point cell] [dict get $point input] \
                [dict get $point output] [side_text $point] [dict get $entry slew] [dict get $entry load] \
                [dict get $row edge] [dict get $row kind] [dict get $row table] [dict get $row reference] \
                [percent [dict get $row table] [dict get $row reference]] \
                [dict get $row ratio] [expr {[dict get $row passed] ? "ok" : "MISS"}]]
        }
    }
    return $lines
}
