# ------------------------------------------------------------------------------
# axes.tcl  Table axes and the study that places their points
# ------------------------------------------------------------------------------

namespace eval omniarc::axes {
    variable delay_template TIMING_DELAY_7x7ds1
}

# ------------------------------------------------------------------------------
# Axes of an output
# ------------------------------------------------------------------------------

proc omniarc::axes::output_axes {header corner max_capacitance cell output} {
    variable delay_template
    set template [dict get $header templates $delay_template]
    set factor   [omniarc::corner::slew_factor $corner]
    set slews    [lmap value [dict get $template index_1] {expr {$value * $factor}}]
    set loads    [dict get $template index_2]
    if {![dict exists $max_capacitance $cell $output]} {
        error "OMNIARC-801 $cell: no rated max_capacitance for pin $output"
    }
    set rated [dict get $max_capacitance $cell $output]
    set scale [expr {$rated / [lindex $loads end]}]
    set loads [lmap value $loads {expr {$value * $scale}}]

    # Delay bends most below the first shipped load, where the output still
    # switches during the input ramp; halves there left 6 % between points on
    # sg13g2_a21oi_1 B1, so that interval is cut in quarters. An enable arc
    # bends harder still: at the slowest slews the enable delay of
    # sg13g2_ebufn_2 crosses zero there, and quarters left points between them
    # far outside the allowed 2 ps, so enable arcs cut it in 32 parts.
    # The same zero crossing bends the enable delay along the slew axis, where
    # halves of the two slowest intervals left 2.4 ps at 2.2 ns, so an enable
    # arc cuts those two intervals in quarters.
    return [dict create slews [refine $slews] loads [refine $loads 4] \
                enable_slews [refine $slews 2 4] enable_loads [refine $loads 32]]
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

# The shipped 7-point axes leave up to 11 % between points at small loads and
# 38 % in the slowest slew interval of sg13g2_buf_8, so every interval gains
# its midpoint. Every shipped point is kept.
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
