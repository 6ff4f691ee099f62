# ------------------------------------------------------------------------------
# confirm.tcl  Confirmation of every vector and the dropped list
# ------------------------------------------------------------------------------

namespace eval omniarc::confirm {
    variable tries  24
    variable settle 0.10
}

# ------------------------------------------------------------------------------
# Confirmation
# ------------------------------------------------------------------------------

proc omniarc::confirm::deck {name cell corner axes} {
    variable tries
    variable settle
    set blocks {}
    foreach unit [omniarc::deck::units $cell] {
        set output [dict get $unit output]
        set slews [dict get $axes $output slews]
        set loads [dict get $axes $output loads]
        set slew  [expr {[lindex $slews [expr {[llength $slews] / 2}]] * 1e-9}]
        set load  [expr {[lindex $loads [expr {[llength $loads] / 2}]] * 1e-12}]
        lappend blocks [omniarc::deck::first_window [expr {10.0 * $slew / 0.6}]]
        lappend blocks [omniarc::deck::unit_block $unit [dict get $unit key] $corner $slew $load \
                            [unit_settle $unit] $tries]
    }
    lappend blocks {*}[omniarc::deck::drift_blocks $cell $corner $axes]
    return [omniarc::deck::deck [omniarc::deck::cell_circuit confirm $name $cell $corner $axes] $blocks]
}

# A disable unit must reach the band of the tables, because its tables stop
# there. At a low supply and 125 C the leakage of the off driver can hold
# the released output outside that band, and the arc is then dropped.
proc omniarc::confirm::unit_settle {unit} {
    variable settle
    if {[dict get $unit kind] eq "disable"} {
        return $omniarc::deck::table_settle
    }
    return $settle
}

# A vector is confirmed when the output starts within the settle band of one
# rail, and after each input edge settles within the band of the rail that
# the predicted sense gives.
proc omniarc::confirm::vector {points key corner sense} {
    variable settle
    set vdd  [dict get $corner vdd]
    set band [expr {$settle * $vdd}]
    set point [omniarc::measure::point $key $points]
    set start [expr {$sense eq "positive_unate" ? 0.0 : $vdd}]
    set first [expr {$vdd - $start}]
    foreach {name rail} [list level_start $start level_first $first level_end $start] {
        if {abs([dict get $point $name] - $rail) > $band} {
            error "OMNIARC-804 [format %.4g [dict get $point $name]] V at $name, [format %.4g $rail] V expected"
        }
    }
    return $point
}

# A three-state unit is confirmed when it settled inside the band, and a
# disable unit also when its driven output stayed within 1 % of its rail
# under the pull before the edge.
proc omniarc::confirm::unit {points unit corner} {
    variable settle
    set key [dict get $unit key]
    switch -- [dict get $unit kind] {
        data {
            return [pair_window [vector $points $key $corner \
                                     [lindex [dict get $unit record] 3]]]
        }
        enable {
            return [pair_window [omniarc::measure::point $key $points \
                                     $omniarc::measure::enable_fields]]
        }
        disable {
            set point [driven_point $key $points $unit $corner]
            return [expr {4.0 * (max([dict get $point delay], 0.0) + [dict get $point slew])}]
        }
    }
}

# Four times the slower edge's delay plus transition, a negative delay
# counting as zero, as the decks size their own windows.
proc omniarc::confirm::pair_window {point} {
    set first  [expr {max([dict get $point delay_first], 0.0) + [dict get $point slew_first]}]
    set second [expr {max([dict get $point delay_second], 0.0) + [dict get $point slew_second]}]
    return [expr {4.0 * max($first, $second)}]
}

# A disable arc switches only where the pull holds the driven output near
# its rail and the off driver leaks at most 1 / ratio of the pull's current
# at the transition's far threshold, 20 % of the swing from the pull's rail.
# The currents are read before the point's settling, because a point that
# fails them is not timed.
proc omniarc::confirm::pull_check {key points vdd} {
    set names [lreplace $omniarc::measure::disable_fields 1 1 timed]
    set point [omniarc::measure::point $key $points $names]
    set drive [dict get $point drive]
    set leak  [dict get $point leak]
    if {!($drive > 0.0)} {
        error "OMNIARC-825 point $key: the driver holds the output no nearer than\
               [format %.3g [expr {100.0 * $omniarc::deck::pull_near}]] % of the swing\
               from its rail (on current [format %.4g $drive] A)"
    }
    set far   [expr {0.2 * $vdd / [dict get $point pull]}]
    set ratio $omniarc::deck::pull_ratio
    if {$leak * $ratio > $far} {
        error [format "OMNIARC-826 point %s: off current %.4g A against %.4g A of the pull at the\
                       far threshold, more than 1/%g of it (on current %.4g A)" \
                   $key $leak $far $ratio $drive]
    }
    return $point
}

proc omniarc::confirm::driven_point {key points unit corner} {
    set vdd   [dict get $corner vdd]
    pull_check $key $points $vdd
    set point [omniarc::measure::point $key $points $omniarc::measure::disable_fields]
    set rail  [expr {[dict get $unit edge] eq "rise" ? 0.0 : $vdd}]
    if {abs([dict get $point level_start] - $rail) > 0.01 * $vdd} {
        error "OMNIARC-812 point $key: driven output at [format %.4g [dict get $point level_start]] V\
               under the pull, more than 1 % from [format %.4g $rail] V"
    }
    return $point
}

proc omniarc::confirm::unit_records {unit} {
    if {[dict get $unit kind] eq "enable"} {
        return [list [dict get $unit rise] [dict get $unit fall]]
    }
    return [list [dict get $unit record]]
}

proc omniarc::confirm::run {prepared corner axes_of results} {
    set failures {}
    set windows  [dict create]
    dict for {name cell} $prepared {
        set id $name/confirm
        if {[catch {omniarc::build::session_points [dict get $results $id] $id} points]} {
            lappend failures [list $name "" $points]
            continue
        }
        foreach unit [omniarc::deck::units $cell] {
            if {[catch {unit $points $unit $corner} window]} {
                foreach record [unit_records $unit] {
                    lappend failures [list $name $record $window]
                }
                continue
            }
            dict set windows $name [dict get $unit key] $window
        }
    }
    return [list $windows $failures]
}

# ------------------------------------------------------------------------------
# Enable range
# ------------------------------------------------------------------------------

# Each enable unit keeps the leading slews of its axis at which the floating
# output of every data value holds its rail, and the enable axes of its
# output end there. A cell whose first slew already fails has no usable
# high-impedance state at the corner and is dropped whole. The result is the
# axes, the failures and a line for each range.
proc omniarc::confirm::enable_ranges {prepared corner axes_of results {session confirm}} {
    set limit    $omniarc::measure::drift_limit
    set vdd      [dict get $corner vdd]
    set failures {}
    set lines    {}
    dict for {name cell} $prepared {
        foreach unit [omniarc::deck::units $cell] {
            if {[dict get $unit kind] ne "enable"} {
                continue
            }
            set output [dict get $unit output]
            set slews  [omniarc::axes::unit_slews [dict get $axes_of $name] $unit]
            set id     $name/$session
            set found  [catch {
                set points [omniarc::build::session_points [dict get $results $id] $id]
                set lists  [dict create]
                foreach data {1 0} rail [list 0.0 $vdd] {
                    dict set lists $data [omniarc::measure::drifts [dict get $unit key].drift$data \
                                              $points $rail $vdd [llength $slews]]
                }
                omniarc::measure::enable_range [dict values $lists] $limit
            } count]
            if {$found} {
                lappend failures [list $name "" $count]
                continue
            }
            set first [tcl::mathfunc::max [lindex [dict get $lists 1] 0] [lindex [dict get $lists 0] 0]]
            if {$count == 0} {
                lappend failures [list $name "" [format "OMNIARC-824 no usable high-impedance state:\
                    %s floats %.3g mV, %.2f %% of the supply, from its rail within 1.5 ramps of\
                    the first enable slew %.4g ns, against %.0f %%" $output \
                    [expr {1e3 * $first * $vdd}] [expr {100.0 * $first}] [lindex $slews 0] \
                    [expr {100.0 * $limit}]]]
                continue
            }
            set kept [lrange $slews 0 [expr {$count - 1}]]
            dict set axes_of $name $output enable_slews $kept
            lappend lines [format "Enable range of %s %s to %s: %d of %d slews, to %.4g ns" \
                $name [dict get $unit input] $output $count [llength $slews] [lindex $kept end]]
        }
    }
    return [list $axes_of $failures $lines]
}

proc omniarc::confirm::dropped_key {corner_name failure} {
    lassign $failure name record
    if {$record eq ""} {
        return "dropped:$corner_name:$name"
    }
    lassign $record input output side
    set parts {}
    foreach {pin value} $side {
        lappend parts $pin=$value
    }
    return "dropped:$corner_name:$name:$input-$output@[join $parts ,]"
}

# A failed vector drops every group that holds it, and a failed session drops
# its whole cell.
proc omniarc::confirm::drop_failed {prepared failures} {
    foreach failure $failures {
        lassign $failure name record
        if {![dict exists $prepared $name]} {
            continue
        }
        if {$record eq ""} {
            dict unset prepared $name
            continue
        }
        set kept {}
        foreach group [dict get $prepared $name groups] {
            set hit 0
            foreach vector [dict get $group vectors] {
                if {[omniarc::deck::same_vector [omniarc::deck::record $group $vector] $record]} {
                    set hit 1
                }
            }
            if {!$hit} {
                lappend kept $group
            }
        }
        dict set prepared $name groups $kept

        # An enable unit times both of its records, so both go together.
        dict set prepared $name vectors [lmap other [dict get $prepared $name vectors] {
            if {[omniarc::deck::same_vector $other $record]} continue
            if {[omniarc::deck::record_kind $record] eq "enable" && [omniarc::deck::record_kind $other] eq "enable"
                    && [lrange $other 0 1] eq [lrange $record 0 1]} continue
            set other
        }]
    }
    return $prepared
}

proc omniarc::confirm::failure_text {failure} {
    lassign $failure name record message
    if {$record eq ""} {
        return "$name: $message"
    }
    lassign $record input output side sense
    set kind [omniarc::deck::record_kind $record]
    set what [expr {$kind eq "data" ? "" : " $kind"}]
    return "$name $input to $output$what ($sense) with [omniarc::deck::side_text $side]: $message"
}

# ------------------------------------------------------------------------------
# Dropped-list check
# ------------------------------------------------------------------------------


# The tool never edits signoff/pending, so the dropped list of a corner must
# equal the committed rows whose key starts with dropped:CORNER.
proc omniarc::confirm::check_dropped {corner_name dropped_path pending_path} {
    foreach path [list $dropped_path $pending_path] {
        if {![file isfile $path]} {
            error "OMNIARC-807 file missing: $path"
        }
    }
    set built {}
    set handle [open $dropped_path]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^(dropped:$corner_name:\\S+)\\s+\\S" $line -> key]} {
            error "OMNIARC-808 $dropped_path: unparsed line: $line"
        }
        lappend built $key
    }
    close $handle
    set listed {}
    set handle [open $pending_path]
    foreach line [split [read $handle] \n] {
        if {[regexp "^(dropped:$corner_name:\\S+)" $line -> key]} {
            lappend listed $key
        }
    }
    close $handle
    set differences {}
    foreach key [lsort -unique $built] {
        if {$key ni $listed} {
            lappend differences "dropped but not listed: $key"
        }
    }
    foreach key [lsort -unique $listed] {
        if {$key ni $built} {
            lappend differences "listed but not dropped: $key"
        }
    }
    return $differences
}
