# ------------------------------------------------------------------------------
# deck.tcl  Decks filled from the SPICE templates
# ------------------------------------------------------------------------------

namespace eval omniarc::deck {
    variable template_dir [file join [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]] templates]
}

# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

# Fragments carry a ruled banner for the reader of the template; it is dropped
# so that a deck does not repeat it at every point.
proc omniarc::deck::template {name} {
    variable template_dir
    set path [file join $template_dir $name]
    if {![file isfile $path]} {
        error "OMNIARC-601 template missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string match "\\* ---*" $text]} {
        set text [join [lrange [split $text \n] 3 end] \n]
    }
    return $text
}

# Placeholders are upper-case words outside comment lines; VDD and VSS are the
# kit's supply ports and stay. Longer names are mapped first so that a name
# never replaces part of a longer one, and a placeholder without a value is an
# error.
proc omniarc::deck::fill {text values} {
    foreach line [split $text \n] {
        if {[string match "\\**" [string trimleft $line]]} {
            continue
        }
        foreach word [regexp -all -inline {\m[A-Z][A-Z0-9_]+\M} $line] {
            if {$word ni {VDD VSS} && ![dict exists $values $word]} {
                error "OMNIARC-602 placeholder $word has no value"
            }
        }
    }
    set pairs {}
    foreach name [lsort -command {apply {{a b} {
        expr {[string length $b] - [string length $a]}
    }}} [dict keys $values]] {
        lappend pairs $name [dict get $values $name]
    }
    set filled [string map $pairs $text]
    foreach name [dict keys $values] {
        if {[regexp "\\m${name}\\M" $filled]} {
            error "OMNIARC-602 placeholder $name left after filling"
        }
    }
    return $filled
}

proc omniarc::deck::number {value} {
    return [format %.6g $value]
}

# ------------------------------------------------------------------------------
# Circuit around the cell
# ------------------------------------------------------------------------------

proc omniarc::deck::circuit {title cell_name corner netlist info loads {extra {}}} {
    set sources {}
    foreach pin [dict get $info inputs] {
        lappend sources [format "vin_%-6s %-6s 0  pwl(0 0 1 0)" $pin $pin]
    }
    set load_lines {}
    foreach pin [dict get $info outputs] {
        lappend load_lines [format "cload_%-4s %-6s 0  %s" $pin $pin [number [dict get $loads $pin]]]
    }
    return [dict create \
        TITLE     $title \
        CELL      $cell_name \
        CORNER    [dict get $corner name] \
        PROCESS   [dict get $corner process] \
        NETLIST   $netlist \
        TEMP      [number [dict get $corner temp]] \
        VDD_VALUE [number [dict get $corner vdd]] \
        SOURCES   [join $sources \n] \
        PORTS     [join [dict get $info ports] " "] \
        LOADS     [join $load_lines \n] \
        EXTRA     [join $extra \n]]
}

# A session that times three-state arcs holds, on each such output, a pull
# that a disable point sizes, and a switch to a precharge source that an
# enable point closes while the driver is off. Both are off otherwise. The
# switch stands in for .ic, which can set only one level for a whole session,
# while the enable point needs the output low for one edge and high for the
# other.
proc omniarc::deck::three_state_elements {outputs} {
    set lines {}
    foreach pin $outputs {
        lappend lines [format "rpull_%-4s %-6s pull_%s  1e15" $pin $pin $pin]
        lappend lines [format "vpull_%-4s pull_%-4s 0  pwl(0 0 1 0)" $pin $pin]
        lappend lines [format "sprecharge_%-4s %-6s precharge_%s  switch_%s 0  precharge_switch" \
                           $pin $pin $pin $pin]
        lappend lines [format "vprecharge_%-4s precharge_%-4s 0  pwl(0 0 1 0)" $pin $pin]
        lappend lines [format "vswitch_%-4s switch_%-4s 0  pwl(0 0 1 0)" $pin $pin]
    }
    if {[llength $outputs] > 0} {
        lappend lines ".model precharge_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

proc omniarc::deck::held_sides {corner side} {
    set vdd [dict get $corner vdd]
    set sides {}
    foreach {pin value} $side {
        set level [number [expr {$value ? $vdd : 0.0}]]
        lappend sides "alter @vin_${pin}\[pwl\] = \[ 0 $level 1 $level \]"
    }
    return [join $sides \n]
}

# Placeholders that every timed point shares.
proc omniarc::deck::point_values {key corner output slew load settle tries sides} {
    set vdd  [dict get $corner vdd]
    set ramp [expr {$slew / 0.6}]
    return [dict create \
        KEY       $key \
        SIDES     $sides \
        OUTPUT    $output \
        LOAD      [number $load] \
        TRIES     $tries \
        START     [number [expr {2.0 * $ramp}]] \
        RAMP      [number $ramp] \
        VDD_VALUE [number $vdd] \
        HALF      [number [expr {0.5 * $vdd}]] \
        SETTLE    [number [expr {$settle * $vdd}]]]
}

# A point drives INPUT up and then down at one 20 % to 80 % slew, with the
# side inputs held, and prints both output edges. The full ramp is slew / 0.6.
proc omniarc::deck::point {key corner input output side sense slew load settle tries} {
    set vdd [dict get $corner vdd]
    if {$sense eq "positive_unate"} {
        set first  rise
        set second fall
    } else {
        set first  fall
        set second rise
    }
    set rails [dict create rise $vdd fall 0.0]
    set from  [dict create rise [expr {0.2 * $vdd}] fall [expr {0.8 * $vdd}]]
    set to    [dict create rise [expr {0.8 * $vdd}] fall [expr {0.2 * $vdd}]]
    set values [point_values $key $corner $output $slew $load $settle $tries \
                    [held_sides $corner $side]]
    return [fill [template point.sp] [dict merge $values [dict create \
        INPUT       $input \
        FIRST_RAIL  [number [dict get $rails $first]] \
        SECOND_RAIL [number [dict get $rails $second]] \
        FIRST_EDGE  $first \
        SECOND_EDGE $second \
        FIRST_FROM  [number [dict get $from $first]] \
        FIRST_TO    [number [dict get $to $first]] \
        SECOND_FROM [number [dict get $from $second]] \
        SECOND_TO   [number [dict get $to $second]]]]]
}

# ------------------------------------------------------------------------------
# Three-state points
# ------------------------------------------------------------------------------

proc omniarc::deck::levels {corner enable_pin active} {
    set vdd [dict get $corner vdd]
    if {$active} {
        return [dict create ACTIVE [number $vdd] INACTIVE 0 \
                    ACTIVE_EDGE rise INACTIVE_EDGE fall]
    }
    return [dict create ACTIVE 0 INACTIVE [number $vdd] \
                ACTIVE_EDGE fall INACTIVE_EDGE rise]
}

# The enable point starts with the output precharged low and the driver off,
# enables with the data that drives 1, disables, changes the data, precharges
# the output high again while the inner nodes settle, and enables with the
# data that drives 0.
proc omniarc::deck::enable_point {key corner enable_pin active output rise_side fall_side slew load settle tries} {
    set vdd [dict get $corner vdd]
    set sides {}
    foreach {pin value} $rise_side {
        set first  [number [expr {$value ? $vdd : 0.0}]]
        set second [number [expr {[dict get $fall_side $pin] ? $vdd : 0.0}]]
        lappend sides "  alter @vin_${pin}\[pwl\] = \[ 0 $first \$&t4 $first \$&t5 $second \]"
    }
    set values [point_values $key $corner $output $slew $load $settle $tries [join $sides \n]]
    return [fill [template enable.sp] [dict merge $values [levels $corner $enable_pin $active] \
        [dict create \
            ENABLE $enable_pin \
            LOW    [number [expr {0.2 * $vdd}]] \
            HIGH   [number [expr {0.8 * $vdd}]]]]]
}

# The disable point times the output from the enable's edge until it has
# moved 10 % of the swing towards the pull's rail. edge is the Liberty edge:
# rise for 0 to Z, timed with the data that drives 0 and a pull to VDD.
proc omniarc::deck::disable_point {key corner enable_pin active output side edge slew load settle tries} {
    set vdd [dict get $corner vdd]
    if {$edge eq "rise"} {
        set rail  $vdd
        set moved [expr {0.1 * $vdd}]
        set from  [expr {0.2 * $vdd}]
        set to    [expr {0.8 * $vdd}]
    } else {
        set rail  0.0
        set moved [expr {0.9 * $vdd}]
        set from  [expr {0.8 * $vdd}]
        set to    [expr {0.2 * $vdd}]
    }
    set values [point_values $key $corner $output $slew $load $settle $tries \
                    [held_sides $corner $side]]
    return [fill [template disable.sp] [dict merge $values [levels $corner $enable_pin $active] \
        [dict create \
            ENABLE    $enable_pin \
            PULL_RAIL [number $rail] \
            MOVED     [number $moved] \
            FROM      [number $from] \
            TO        [number $to] \
            EDGE      $edge]]]
}

# The output is driven straight from a source with the enable holding the
# driver off, so its charge over each edge is the pin's own.
proc omniarc::deck::zcap_point {key corner output side slew} {
    set vdd  [dict get $corner vdd]
    set ramp [expr {$slew / 0.6}]
    return [fill [template zcap_point.sp] [dict create \
        KEY       $key \
        SIDES     [held_sides $corner $side] \
        OUTPUT    $output \
        START     [number [expr {2.0 * $ramp}]] \
        RAMP      [number $ramp] \
        WINDOW    [number [expr {20.0 * $ramp}]] \
        VDD_VALUE [number $vdd]]]
}

proc omniarc::deck::deck {circuit points {template_name tables.sp}} {
    dict set circuit POINTS [join $points \n]
    return [fill [template $template_name] $circuit]
}
