# ------------------------------------------------------------------------------
# study_bottom.test  Dense point between grid points at the bottom
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# At tt_0p26V_m40C the delay of sg13g2_inv_1 under the slowest ramps changes
# sign inside the first load interval, so that corner is where the axes are
# weakest. The place below is the middle of the last slew interval and the
# first load interval of the axes that the other six corners share. The
# grid points of the library's interval around it and the place itself run
# in one session of the library's own decks, as the axis study's dense
# points do, and bilinear interpolation from them must lie within the bound
# at the place. On the own axes of tt_0p26V_m40C the place lies on a load
# point, so only the two slews around it enter.

set corner_name tt_0p26V_m40C
set cell_name   sg13g2_inv_1
set place_slew  326928.0
set place_load  0.0024
set scratch     [file join /tmp omniarc_study_bottom_[pid]]

# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

# The bound is the specification's, 5 % of the dense run or 2 ps, whichever
# is larger.
proc judge {what interpolated simulated} {
    foreach value [list $interpolated $simulated] {
        if {![regexp $omniarc::decimal_re $value]} {
            error "$what: '$value' is not a number"
        }
    }
    set ratio [omniarc::axes::ratio $interpolated $simulated]
    if {$ratio > 1.0} {
        return [format "%s: interpolated %.6g ns against %.6g ns in the dense run (%+.1f %%),\
                        %.2f times the bound" $what $interpolated $simulated \
                    [expr {100.0 * ($interpolated / $simulated - 1.0)}] $ratio]
    }
    return ok
}

# ------------------------------------------------------------------------------
# Interval of the library's axes
# ------------------------------------------------------------------------------

# The grid points of the library's axes around the place, with the place
# between them, as {SLEWS LOADS} in ns and pF. A place on a grid point gives
# that point once.
proc around {axes slew load} {
    set slews [dict get $axes slews]
    set loads [dict get $axes loads]
    set i [omniarc::axes::interval $slews $slew slew]
    set j [omniarc::axes::interval $loads $load load]
    set around_slews [lsort -real -unique [list [lindex $slews $i] $slew [lindex $slews $i+1]]]
    set around_loads [lsort -real -unique [list [lindex $loads $j] $load [lindex $loads $j+1]]]
    return [list $around_slews $around_loads]
}

# Interpolated and dense figure of one table at the place, from a matrix on
# the axes that around gives.
proc place_figures {slews loads matrix slew load} {
    set i [lsearch -exact -real $slews $slew]
    set j [lsearch -exact -real $loads $load]
    if {$i < 0 || $j < 0} {
        error "the place is not on the session's axes"
    }
    set corner_slews [list [lindex $slews 0] [lindex $slews end]]
    set corner_loads [list [lindex $loads 0] [lindex $loads end]]
    set rows [lmap s {0 end} {lmap l {0 end} {lindex $matrix $s $l}}]
    return [list [omniarc::axes::bilinear $corner_slews $corner_loads $rows $slew $load] \
                 [lindex $matrix $i $j]]
}

# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

# The library's settings with the axes cut to the interval and the place.
# Slews and loads go back to a slew factor of 1 and fractions of the rated
# load, as config/axes.tcl holds them.
proc place_run {} {
    global corner_name cell_name place_slew place_load scratch
    set settings [omniarc::build::settings $corner_name]
    set factor   [dict get $settings factor]
    set rated    [omniarc::liberty_read::max_capacitance [omniarc::corner::kit_file typical]]
    set axes     [omniarc::axes::output_axes [dict get $settings kinds] $factor $rated $cell_name Y]
    lassign [around $axes $place_slew $place_load] slews loads

    set rated_load [dict get $rated $cell_name Y]
    set kind [dict create slews [lmap value $slews {expr {$value / $factor}}] \
                          loads [lmap value $loads {expr {$value / $rated_load}}]]
    dict set settings kinds [dict create combinational $kind enable $kind]
    set built [omniarc::build::run_sessions $settings [list $cell_name] $scratch 1]
    if {![dict exists $built prepared $cell_name]} {
        error "$cell_name was dropped at $corner_name"
    }

    set cell  [dict get $built prepared $cell_name]
    set unit  [lindex [omniarc::deck::units $cell] 0]
    set run_axes [dict get $built axes_of $cell_name]
    set tables [omniarc::measure::unit_tables $unit [dict get $built points $cell_name] \
                    [dict get $settings corner] $run_axes]
    set matrix [dict get $tables [dict get $unit record] rise delay]
    return [list [dict get $run_axes Y slews] [dict get $run_axes Y loads] $matrix]
}

# ------------------------------------------------------------------------------
# Judge and interval
# ------------------------------------------------------------------------------

test study_bottom-1.1 {the judge: just inside 5 % passes and just past fails, above and below} -body {
    list [judge t 104.99 100.0] [judge t 105.01 100.0] [judge t 95.01 100.0] [judge t 94.99 100.0]
} -result {ok {t: interpolated 105.01 ns against 100 ns in the dense run (+5.0 %), 1.00 times the bound}\
           ok {t: interpolated 94.99 ns against 100 ns in the dense run (-5.0 %), 1.00 times the bound}}

test study_bottom-1.2 {the judge: 2 ps is the floor of a small figure, and a garbled figure fails} -body {
    list [judge t 0.0119 0.010] [judge t 0.0121 0.010] \
         [catch {judge t 1.0x 1.0} message] $message [catch {judge t 1.0 {}} message] $message
} -result {ok {t: interpolated 0.0121 ns against 0.01 ns in the dense run (+21.0 %), 1.05 times the bound}\
           1 {t: '1.0x' is not a number} 1 {t: '' is not a number}}

test study_bottom-1.3 {the interval around a place, on a grid point, and off the axes} -body {
    set axes [dict create slews {1.0 2.0 4.0} loads {0.1 0.3 0.9}]
    list [around $axes 3.0 0.2] [around $axes 2.0 0.9] [catch {around $axes 5.0 0.2} message] $message
} -result {{{2.0 3.0 4.0} {0.1 0.2 0.3}} {{1.0 2.0} {0.3 0.9}} 1 {OMNIARC-221 slew 5 lies outside 1.0 to 4.0}}

test study_bottom-1.4 {place figures: off the grid in both axes, in the last interval, with four unequal corners} -body {
    set matrix {{1.0 5.0 3.0} {2.0 9.0 4.0} {7.0 8.0 6.0}}
    place_figures {1.0 1.5 3.0} {0.1 0.4 0.5} $matrix 1.5 0.4
} -result {3.4375 9.0}

test study_bottom-1.5 {place figures: a place missing from the session's axes fails} -body {
    place_figures {1.0 3.0} {0.1 0.5} {{1.0 2.0} {3.0 4.0}} 1.5 0.4
} -returnCodes error -result {the place is not on the session's axes}

# ------------------------------------------------------------------------------
# The place at the bottom
# ------------------------------------------------------------------------------

test study_bottom-2.1 {sg13g2_inv_1 A to Y cell_rise at 326.93 us and 2.4 fF lies within 5 % or 2 ps of its dense run} -body {
    lassign [place_run] slews loads matrix
    lassign [place_figures $slews $loads $matrix $place_slew $place_load] interpolated simulated
    puts [format "    slews %s ns, loads %s pF, interpolated %.6g ns, dense run %.6g ns" \
              $slews $loads $interpolated $simulated]
    judge "$cell_name A to Y cell_rise at $corner_name" $interpolated $simulated
} -cleanup {
    file delete -force $scratch
} -result ok

cleanupTests
