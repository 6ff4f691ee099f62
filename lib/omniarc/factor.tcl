# ------------------------------------------------------------------------------
# factor.tcl  Slew factor of a corner against tt_1p20V_25C
# ------------------------------------------------------------------------------

namespace eval omniarc::factor {
    variable reference_corner tt_1p20V_25C
    variable edges            {rise fall}
    variable left_out         three_state_disable
}

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

proc omniarc::factor::reference_library {build_dir} {
    variable reference_corner
    set path [file join $build_dir lib $reference_corner omniarc_sg13g2_$reference_corner.lib]
    if {![file isfile $path]} {
        error "OMNIARC-411 reference library missing: $path; build $reference_corner first"
    }
    return $path
}

# The reader drops every values table so that no shipped number is kept. The
# project's own libraries are read here with their tables, and files below
# PDK_ROOT are refused first, because they are the kit's.
proc omniarc::factor::ReadOwn {path} {
    if {![file isfile $path]} {
        error "OMNIARC-411 library missing: $path"
    }
    if {[info exists ::env(PDK_ROOT)]} {
        set kit  [file normalize $::env(PDK_ROOT)]
        set file [file normalize $path]
        if {[string first $kit/ $file] == 0} {
            error "OMNIARC-417 $path: a library of the kit, whose tables are never read"
        }
    }
    return [omniarc::liberty_read::library $path values]
}

# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

# Row 0 of a table is its first slew and the last column its largest load.
proc omniarc::factor::LastLoadAtFirstSlew {table what} {
    upvar #0 omniarc::decimal_re decimal_re
    set values [omniarc::liberty_read::attributes $table]
    if {![dict exists $values values]} {
        error "OMNIARC-413 $what: no values"
    }
    set rows {}
    foreach text [dict get $values values] {
        set words [lsearch -all -inline -not -exact [split $text ", "] ""]
        if {[lsearch -not -regexp $words $decimal_re] >= 0
                || [catch {omniarc::liberty_read::numbers $text $what} row]
                || [lsearch -exact -real $row Inf] >= 0} {
            error "OMNIARC-413 $what: garbled row '$text'"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0 || [llength [lindex $rows 0]] == 0} {
        error "OMNIARC-413 $what: no values"
    }
    set length [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $length} {
            error "OMNIARC-413 $what: rows of unequal length"
        }
    }
    return [lindex $rows 0 end]
}

proc omniarc::factor::transitions {path cells} {
    variable edges
    variable left_out
    set library [ReadOwn $path]
    set tail    [file tail $path]

    # cells by name
    set found {}
    foreach cell [omniarc::liberty_read::groups $library cell] {
        dict set found [lindex $cell 2 0] $cell
    }

    set candidates {}
    foreach name $cells {
        if {![dict exists $found $name]} {
            error "OMNIARC-412 $tail: cell $name is not in the library"
        }
        set counted 0
        foreach pin [omniarc::liberty_read::groups [dict get $found $name] pin] {
            set pin_name [lindex $pin 2 0]
            foreach timing [omniarc::liberty_read::groups $pin timing] {
                set values      [omniarc::liberty_read::attributes $timing]
                set related_pin [expr {[dict exists $values related_pin] ? [dict get $values related_pin] : ""}]
                set type        [expr {[dict exists $values timing_type] ? [dict get $values timing_type] : "combinational"}]
                if {$type eq $left_out} {
                    continue
                }
                foreach edge $edges {
                    set what   "$tail $name $pin_name from $related_pin ${edge}_transition"
                    set tables [omniarc::liberty_read::groups $timing ${edge}_transition]
                    if {[llength $tables] == 0} {
                        error "OMNIARC-413 $what: table missing"
                    }
                    if {[llength $tables] > 1} {
                        error "OMNIARC-413 $what: [llength $tables] tables where one is written"
                    }
                    lappend candidates [dict create \
                        figure      [LastLoadAtFirstSlew [lindex $tables 0] $what] \
                        cell        $name \
                        pin         $pin_name \
                        related_pin $related_pin \
                        timing_type $type \
                        edge        $edge]
                }
                incr counted
            }
        }
        if {$counted == 0} {
            error "OMNIARC-412 $tail: cell $name has no timing group other than $left_out"
        }
    }
    return $candidates
}

# The first of equal figures is kept.
proc omniarc::factor::slowest {candidates} {
    upvar #0 omniarc::decimal_re decimal_re
    if {[llength $candidates] == 0} {
        error "OMNIARC-414 no transition to compare"
    }
    set worst {}
    foreach candidate $candidates {
        if {[catch {dict get $candidate figure} figure] || ![regexp $decimal_re $figure]} {
            error "OMNIARC-414 candidate without a numeric figure: $candidate"
        }
        if {$worst eq "" || $figure > [dict get $worst figure]} {
            set worst $candidate
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Factor
# ------------------------------------------------------------------------------

proc omniarc::factor::factor {figure reference} {
    upvar #0 omniarc::decimal_re decimal_re
    foreach {name value} [list figure $figure reference $reference] {
        if {![regexp $decimal_re $value] || ![string is double -strict $value]} {
            error "OMNIARC-415 slew factor: $name '$value' is not a number"
        }
        if {!($value > 0.0) || $value == Inf} {
            error "OMNIARC-415 slew factor: $name $value is not a positive figure"
        }
    }
    if {$figure <= $reference} {
        return 1.0
    }
    return [expr {double([format %.4g [expr {double($figure) / $reference}]])}]
}

# ------------------------------------------------------------------------------
# Header line
# ------------------------------------------------------------------------------

proc omniarc::factor::header_line {k corner_candidate reference_candidate reference_corner} {
    set names {}
    foreach candidate [list $corner_candidate $reference_candidate] {
        dict with candidate {
            lappend names [format "%.4g ns, %s %s from %s %s" $figure $cell $pin $related_pin $edge]
        }
    }
    return [format "Slew factor: %.4g (the slowest transition at the first slew and largest load is %s, here against %s at %s)" \
                $k [lindex $names 0] [lindex $names 1] $reference_corner]
}

# Only the comment that leads the file is searched.
proc omniarc::factor::read_header {path} {
    upvar #0 omniarc::decimal_re decimal_re
    if {![file isfile $path]} {
        error "OMNIARC-411 library missing: $path"
    }
    set handle [open $path r]
    set text [string trimleft [read $handle]]
    close $handle
    set close [string first */ $text]
    set comment [string range $text 2 [expr {$close - 1}]]
    if {![string match /\** $text] || $close < 0
            || ![regexp -line {^\s*Slew factor: (\S+) \(} $comment -> k]} {
        error "OMNIARC-416 $path: no slew factor line in the leading comment"
    }
    if {![regexp $decimal_re $k] || !($k > 0.0) || $k == Inf} {
        error "OMNIARC-416 $path: slew factor '$k' is not a positive number"
    }
    return [expr {double($k)}]
}

# ------------------------------------------------------------------------------
# Figure at the corner
# ------------------------------------------------------------------------------

# Axes of one point: the first slew and the largest load of each kind.
proc omniarc::factor::corner_axes {axes} {
    set result [dict create]
    dict for {output output_axes} $axes {
        dict for {key values} $output_axes {
            if {[string match *slews $key]} {
                dict set result $output $key [list [lindex $values 0]]
            } else {
                dict set result $output $key [list [lindex $values end]]
            }
        }
    }
    return $result
}

# Data and enable units, whose transition is the cell's own. A disable
# unit's transition is that of its pull.
proc omniarc::factor::timed_units {cell} {
    lmap unit [omniarc::deck::units $cell] {
        expr {[dict get $unit kind] eq "disable" ? [continue] : $unit}
    }
}

# Transition candidates of one cell's factor session, in the form of
# transitions.
proc omniarc::factor::figures {name cell points corner axes} {
    set point_axes [corner_axes $axes]
    set candidates {}
    foreach unit [timed_units $cell] {
        set tables [omniarc::measure::unit_tables $unit $points $corner $point_axes]
        dict for {record edges} $tables {
            dict for {edge table} $edges {
                lappend candidates [dict create \
                    figure      [lindex [dict get $table transition] 0 0] \
                    cell        $name \
                    pin         [dict get $unit output] \
                    related_pin [dict get $unit input] \
                    timing_type [expr {[dict get $unit kind] eq "enable" ? "three_state_enable" : "combinational"}] \
                    edge        $edge]
            }
        }
    }
    return $candidates
}
