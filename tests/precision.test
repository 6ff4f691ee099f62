# ------------------------------------------------------------------------------
# precision.test  Table entries against the fine-step reference
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set build_dir [file join $top_dir build]
set list_path [file join $top_dir config precision.tcl]
set scratch   [file join /tmp omniarc_precision_[pid]]
file delete -force $scratch
file mkdir $scratch

proc entry {delay transition} {
    return [dict create rise [dict create delay $delay transition $transition]]
}

proc list_file {text} {
    set path [file join $::scratch list_[clock microseconds].tcl]
    set handle [open $path w]
    puts $handle "set points {\n$text\n}"
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

test precision-1.1 {an entry 0.99 % off passes and one 1.01 % off misses} -body {
    set inside [omniarc::precision::compare [entry 1.0099 2.0] [entry 1.0 2.0]]
    set past   [omniarc::precision::compare [entry 1.0101 2.0] [entry 1.0 2.0]]
    list [dict get [lindex $inside 0] passed] [dict get [lindex $past 0] passed]
} -result {1 0}

test precision-1.2 {below 40 ps the bound is 0.4 ps, just inside and just past} -body {
    set inside [omniarc::precision::compare [entry 0.01039 2.0] [entry 0.01 2.0]]
    set past   [omniarc::precision::compare [entry 0.01041 2.0] [entry 0.01 2.0]]
    list [dict get [lindex $inside 0] passed] [dict get [lindex $past 0] passed]
} -result {1 0}

test precision-1.3 {a transition off the bound misses beside a delay that passes} -body {
    set rows [omniarc::precision::compare [entry 1.0 2.03] [entry 1.0 2.0]]
    lmap row $rows {dict get $row passed}
} -result {1 0}

test precision-1.4 {the worst row is the larger ratio in either order} -body {
    set small [dict create ratio 0.3 passed 1]
    set large [dict create ratio 1.7 passed 0]
    list [dict get [omniarc::precision::worst [list $small $large]] ratio] \
         [dict get [omniarc::precision::worst [list $large $small]] ratio]
} -result {1.7 1.7}

test precision-1.5 {an entry that is not a plain number fails} -body {
    omniarc::precision::compare [entry nan 2.0] [entry 1.0 2.0]
} -returnCodes error -match glob -result {OMNIARC-905 rise delay: 'nan' is not a number}

test precision-1.6 {a reference entry without its table entry fails} -body {
    omniarc::precision::compare [dict create fall [dict create delay 1.0 transition 2.0]] [entry 1.0 2.0]
} -returnCodes error -match glob -result {OMNIARC-905 no table entry for rise delay}

test precision-1.7 {an empty reference fails} -body {
    omniarc::precision::compare [entry 1.0 2.0] {}
} -returnCodes error -match glob -result {OMNIARC-905 the reference holds no entry}

# ------------------------------------------------------------------------------
# List
# ------------------------------------------------------------------------------

test precision-2.1 {a missing list fails} -body {
    omniarc::precision::load_points [file join $scratch none.tcl]
} -returnCodes error -match glob -result {OMNIARC-901 *}

test precision-2.2 {a point of seven fields fails} -body {
    omniarc::precision::load_points [list_file {{tt_1p20V_25C sg13g2_inv_1 data A Y {} i0}}]
} -returnCodes error -match glob -result {OMNIARC-902 * does not hold 8 fields}

test precision-2.3 {an unknown kind fails} -body {
    omniarc::precision::load_points [list_file {{tt_1p20V_25C sg13g2_inv_1 timing A Y {} i0 j0}}]
} -returnCodes error -match glob -result {OMNIARC-902 * has kind 'timing'}

test precision-2.4 {a garbled position fails} -body {
    omniarc::precision::load_points [list_file {{tt_1p20V_25C sg13g2_inv_1 data A Y {} k0 j0}}]
} -returnCodes error -match glob -result {OMNIARC-902 * has position 'k0'}

test precision-2.5 {an empty list fails} -body {
    omniarc::precision::load_points [list_file {}]
} -returnCodes error -match glob -result {OMNIARC-902 *: no points}

test precision-2.6 {bottom:-40 names the grid's lowest supply at -40 C} -body {
    set grid [omniarc::vmin::read_config [file join $top_dir config grid.tcl]]
    set points [omniarc::precision::load_points \
                    [list_file {{bottom:-40 sg13g2_inv_1 data A Y {} i0 j0}}]]
    expr {[dict get [lindex $points 0] corner] eq
          [omniarc::corner::name tt [expr {[dict get $grid bottoms -40] / 1000.0}] -40]}
} -result 1

test precision-3.1 {an index beyond the axis fails} -body {
    omniarc::precision::position i3 {0.1 0.2 0.4}
} -returnCodes error -match glob -result {OMNIARC-904 *}

test precision-3.2 {a value between points takes the nearer point's index} -body {
    list [omniarc::precision::position 0.31 {0.1 0.2 0.4}] \
         [omniarc::precision::position 0.29 {0.1 0.2 0.4}] \
         [omniarc::precision::position i1 {0.1 0.2 0.4}]
} -result {{2 0.31 0} {1 0.29 0} {1 0.2 1}}

# ------------------------------------------------------------------------------
# Listed points of the CI corners
# ------------------------------------------------------------------------------

# Each point of config/precision.tcl is held to its reference within 1 % or
# 0.4 ps. The CI libraries are built before the tests, so their sessions come
# from the cache, and only the references run.
set points [omniarc::precision::load_points $list_path]
set report [omniarc::precision::run $points $build_dir]
set index 0
foreach entry $report {
    incr index
    set point [dict get $entry point]
    set rows  [dict get $entry rows]
    test precision-4.$index "[dict get $point corner] [dict get $point cell]\
        [dict get $point input] to [dict get $point output]\
        [omniarc::precision::side_text $point] within 1 % or 0.4 ps" -body {
        set misses {}
        foreach row $rows {
            if {![dict get $row passed]} {
                lappend misses [format "%s %s %.6g against %.6g" [dict get $row edge] \
                    [dict get $row kind] [dict get $row table] [dict get $row reference]]
            }
        }
        set misses
    } -result {}
}
foreach line [omniarc::precision::lines $report] {
    puts "precision: $line"
}

# ------------------------------------------------------------------------------
# Between grid points
# ------------------------------------------------------------------------------

# sg13g2_mux2_1 A0 to X with A1=0 and S=0 at slew 0.8406 ns and load
# 0.002032 pF, between the grid's points, where the decks before this check
# read fall_transition 5.1 % below a direct run at tt_1p20V_25C and 5.2 %
# below at ss_1p08V_125C. The library's own deck, run at that point, is held
# to the reference within 1 % or 0.4 ps, as a grid point is. Whether the
# interpolated table serves there is signoff's check.
set between {}
foreach corner_name {tt_1p20V_25C ss_1p08V_125C} {
    lappend between [list $corner_name sg13g2_mux2_1 data A0 X {A1 0 S 0} 0.8406 0.002032]
}
set points [omniarc::precision::load_points [list_file [join [lmap point $between {list $point}] \n]]]
set report [omniarc::precision::run $points $build_dir]
set index 0
foreach entry $report {
    incr index
    set rows [dict get $entry rows]
    test precision-5.$index "[dict get $entry point corner] sg13g2_mux2_1 A0 to X between points,\
        the deck within 1 % or 0.4 ps" -body {
        set misses {}
        foreach row $rows {
            if {![dict get $row passed]} {
                lappend misses [format "%s %s %.6g against %.6g" [dict get $row edge] \
                    [dict get $row kind] [dict get $row table] [dict get $row reference]]
            }
        }
        set misses
    } -result {}
}
foreach line [omniarc::precision::lines $report] {
    puts "precision: $line"
}

file delete -force $scratch
cleanupTests
