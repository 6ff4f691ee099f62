# ------------------------------------------------------------------------------
# build.tcl  Confirmation, tables and Liberty for one corner
# ------------------------------------------------------------------------------

namespace eval omniarc::build {
    variable confirm_tries    24
    variable confirm_settle   0.10
    variable table_tries      7
    variable table_settle     0.02
    variable delay_template   TIMING_DELAY_7x7ds1
    variable timings          [dict create]
}

# ------------------------------------------------------------------------------
# Cells and vectors
# ------------------------------------------------------------------------------

proc omniarc::build::prepare_cells {corner cells build_dir} {
    set netlists [omniarc::spice::read_file [omniarc::corner::kit_file spice] $cells]
    set netlist_dir [file join $build_dir netlists [dict get $corner name]]
    file mkdir $netlist_dir
    set prepared [dict create]
    foreach name $cells {
        set cell [dict get $netlists $name]
        set info [omniarc::cell::analyse $cell]
        dict set info ports [dict get $cell ports]
        set groups [omniarc::arcs::find $info]

        # written netlist
        set path [file join $netlist_dir $name.sp]
        set handle [open $path w]
        puts -nonewline $handle [omniarc::spice::write_subckt $cell]
        close $handle

        # distinct vectors
        set vectors {}
        foreach group $groups {
            foreach vector [dict get $group vectors] {
                set record [list [dict get $group related_pin] [dict get $group pin] \
                                [dict get $vector side] [dict get $vector sense]]
                if {$record ni $vectors} {
                    lappend vectors $record
                }
            }
        }
        dict set prepared $name [dict create info $info groups $groups netlist $path vectors $vectors]
    }
    return $prepared
}

proc omniarc::build::vector_key {vectors record} {
    lassign $record input output
    return "$input.$output.v[lsearch -exact $vectors $record]"
}

proc omniarc::build::side_text {side} {
    set parts {}
    foreach {pin value} $side {
        lappend parts $pin=$value
    }
    if {[llength $parts] == 0} {
        return "no side inputs"
    }
    return [join $parts " "]
}

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------

proc omniarc::build::axes {header corner max_capacitance cell output} {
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
    # sg13g2_a21oi_1 B1, so that interval is cut in quarters.
    return [dict create slews [refine $slews] loads [refine $loads 4]]
}

# The shipped 7-point axes leave up to 11 % between points at small loads and
# 38 % in the slowest slew interval of sg13g2_buf_8, so every interval gains
# its midpoint. Every shipped point is kept.
proc omniarc::build::refine {axis {first_parts 2}} {
    set refined [list [lindex $axis 0]]
    set parts $first_parts
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        for {set part 1} {$part < $parts} {incr part} {
            lappend refined [expr {$low + ($high - $low) * $part / double($parts)}]
        }
        lappend refined $high
        set parts 2
    }
    return $refined
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc omniarc::build::first_loads {info axes} {
    set loads [dict create]
    foreach pin [dict get $info outputs] {
        dict set loads $pin [expr {[lindex [dict get $axes $pin loads] 0] * 1e-12}]
    }
    return $loads
}

proc omniarc::build::confirm_deck {name cell corner axes} {
    variable confirm_tries
    variable confirm_settle
    set info [dict get $cell info]
    set circuit [omniarc::deck::circuit confirm $name $corner [dict get $cell netlist] \
                     $info [first_loads $info $axes]]
    set blocks {}
    foreach record [dict get $cell vectors] {
        lassign $record input output side sense
        set slews [dict get $axes $output slews]
        set loads [dict get $axes $output loads]
        set slew  [expr {[lindex $slews [expr {[llength $slews] / 2}]] * 1e-9}]
        set load  [expr {[lindex $loads [expr {[llength $loads] / 2}]] * 1e-12}]
        lappend blocks "let window = [omniarc::deck::number [expr {10.0 * $slew / 0.6}]]"
        lappend blocks [omniarc::deck::point [vector_key [dict get $cell vectors] $record] \
            $corner $input $output $side $sense $slew $load $confirm_settle $confirm_tries]
    }
    return [omniarc::deck::deck $circuit $blocks]
}

proc omniarc::build::table_deck {name cell corner axes windows} {
    variable table_tries
    variable table_settle
    set info [dict get $cell info]
    set circuit [omniarc::deck::circuit tables $name $corner [dict get $cell netlist] \
                     $info [first_loads $info $axes]]
    set blocks {}
    foreach record [dict get $cell vectors] {
        lassign $record input output side sense
        set prefix [vector_key [dict get $cell vectors] $record]
        lappend blocks "let window = [omniarc::deck::number [dict get $windows $prefix]]"
        set j 0
        foreach load [dict get $axes $output loads] {
            set i 0
            foreach slew [dict get $axes $output slews] {
                lappend blocks [omniarc::deck::point $prefix.s$i.l$j $corner $input $output \
                    $side $sense [expr {$slew * 1e-9}] [expr {$load * 1e-12}] \
                    $table_settle $table_tries]
                incr i
            }
            incr j
        }
    }
    return [omniarc::deck::deck $circuit $blocks]
}

proc omniarc::build::job {id run_dir deck netlist} {
    set models [omniarc::corner::kit_file models]
    return [dict create id $id run_dir $run_dir deck $deck \
        inputs [concat [list $netlist] [omniarc::ngspice::model_files $models]] \
        spiceinit [omniarc::corner::kit_file spiceinit]]
}

proc omniarc::build::session_points {result id} {
    if {[dict get $result status] ne "ok"} {
        error "OMNIARC-802 $id: [dict get $result status]"
    }
    lassign [omniarc::ngspice::points [dict get $result lines]] points orphans
    if {[llength $orphans] > 0} {
        error "OMNIARC-803 $id: [lindex $orphans 0]"
    }
    return $points
}

# ------------------------------------------------------------------------------
# Confirmation
# ------------------------------------------------------------------------------

# A vector is confirmed when the output starts within the settle band of one
# rail, and after each input edge settles within the band of the rail that
# the predicted sense gives.
proc omniarc::build::confirm_vector {points key corner sense} {
    variable confirm_settle
    set vdd  [dict get $corner vdd]
    set band [expr {$confirm_settle * $vdd}]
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

proc omniarc::build::confirm {prepared corner axes_of results} {
    set failures {}
    set windows  [dict create]
    dict for {name cell} $prepared {
        set id $name/confirm
        if {[catch {session_points [dict get $results $id] $id} points]} {
            lappend failures [list $name "" $points]
            continue
        }
        foreach record [dict get $cell vectors] {
            lassign $record input output side sense
            set key [vector_key [dict get $cell vectors] $record]
            if {[catch {confirm_vector $points $key $corner $sense} point]} {
                lappend failures [list $name $record $point]
                continue
            }
            set first  [expr {max([dict get $point delay_first], 0.0) + [dict get $point slew_first]}]
            set second [expr {max([dict get $point delay_second], 0.0) + [dict get $point slew_second]}]
            dict set windows $name $key [expr {4.0 * max($first, $second)}]
        }
    }
    return [list $windows $failures]
}

proc omniarc::build::failure_text {failure} {
    lassign $failure name record message
    if {$record eq ""} {
        return "$name: $message"
    }
    lassign $record input output side sense
    return "$name $input to $output ($sense) with [side_text $side]: $message"
}

# ------------------------------------------------------------------------------
# Liberty cells
# ------------------------------------------------------------------------------

proc omniarc::build::timing_group {group cell_tables axes header} {
    variable delay_template
    set output [dict get $group pin]
    set slews  [dict get $axes $output slews]
    set loads  [dict get $axes $output loads]
    set timing [dict create \
        related_pin  [dict get $group related_pin] \
        timing_sense [dict get $group timing_sense] \
        timing_type  [dict get $group timing_type] \
        when         [dict get $group when] \
        sdf_cond     [dict get $group sdf_cond] \
        template     [omniarc::liberty_write::template_name $delay_template $slews $loads \
                          [dict get $header templates]] \
        index_1      $slews \
        index_2      $loads]
    foreach edge {rise fall} {
        set candidates {}
        foreach vector [dict get $group vectors] {
            if {$edge ni [dict get $vector edges]} {
                continue
            }
            set record [list [dict get $group related_pin] $output \
                            [dict get $vector side] [dict get $vector sense]]
            lappend candidates [dict get $cell_tables $record $edge]
        }
        if {[llength $candidates] == 0} {
            continue
        }
        set table [omniarc::measure::slowest $candidates]
        dict set timing cell_$edge [dict get $table delay]
        dict set timing ${edge}_transition [dict get $table transition]
    }
    return $timing
}

proc omniarc::build::liberty_cell {name cell points corner axes header area} {
    set info    [dict get $cell info]
    set vectors [dict get $cell vectors]

    # tables of every vector
    set cell_tables [dict create]
    foreach record $vectors {
        lassign $record input output side sense
        set output_axes [dict get $axes $output]
        dict set cell_tables $record [omniarc::measure::vector_tables \
            [vector_key $vectors $record] $sense \
            [llength [dict get $output_axes slews]] [llength [dict get $output_axes loads]] \
            $points]
    }

    # pins
    set pins {}
    foreach pin [dict get $info inputs] {
        set keys {}
        foreach record $vectors {
            if {[lindex $record 0] eq $pin} {
                lappend keys [vector_key $vectors $record].s0.l0
            }
        }
        set entry [dict create name $pin direction input]
        set entry [dict merge $entry [omniarc::measure::capacitance $points $keys \
                                          [dict get $corner vdd]]]
        lappend pins $entry
    }
    foreach pin [dict get $info outputs] {
        set function [dict get $info functions $pin]
        set timing {}
        foreach group [dict get $cell groups] {
            if {[dict get $group pin] eq $pin} {
                lappend timing [timing_group $group $cell_tables $axes $header]
            }
        }
        lappend pins [dict create name $pin direction output \
            function [dict get $function function] \
            three_state [dict get $function three_state] \
            max_capacitance [lindex [dict get $axes $pin loads] end] \
            timing $timing]
    }
    return [dict create name $name area $area pins $pins]
}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

proc omniarc::build::session_seconds {results} {
    set total 0.0
    dict for {id result} $results {
        set total [expr {$total + [dict get $result seconds]}]
    }
    return $total
}

proc omniarc::build::library {corner_name cells build_dir {workers 0} {command ""}} {
    variable timings
    set timings [dict create]
    set started [clock milliseconds]
    set corner  [omniarc::corner::parse $corner_name]
    set typical [omniarc::corner::kit_file typical]
    set header  [omniarc::liberty_read::header $typical]
    set rated   [omniarc::liberty_read::max_capacitance $typical]
    set areas   [omniarc::lef::areas [omniarc::corner::kit_file lef] $cells]
    set prepared [prepare_cells $corner $cells $build_dir]
    set run_root [file join $build_dir runs $corner_name]
    set cache    [file join $build_dir cache]

    # axes of every output
    set axes_of [dict create]
    dict for {name cell} $prepared {
        foreach pin [dict get $cell info outputs] {
            dict set axes_of $name $pin [axes $header $corner $rated $name $pin]
        }
    }

    # confirmation
    set jobs {}
    dict for {name cell} $prepared {
        lappend jobs [job $name/confirm [file join $run_root $name confirm] \
            [confirm_deck $name $cell $corner [dict get $axes_of $name]] [dict get $cell netlist]]
    }
    set confirm_started [clock milliseconds]
    set results [omniarc::jobs::run $jobs $cache $workers]
    dict set timings confirm [expr {[clock milliseconds] - $confirm_started}]
    dict set timings sessions [session_seconds $results]
    lassign [confirm $prepared $corner $axes_of $results] windows failures

    # At the kit's corners a failed confirmation can only be a fault of the
    # tool, so the build stops. Elsewhere the arc is dropped and listed.
    set dropped {}
    foreach failure $failures {
        puts stderr "omniarc-scan: confirmation failed: [failure_text $failure]"
        lappend dropped [failure_text $failure]
    }
    if {[llength $failures] > 0 && [omniarc::corner::is_kit_corner $corner_name]} {
        error "OMNIARC-805 $corner_name: [llength $failures] vectors failed confirmation at a kit corner"
    }
    if {[llength $failures] > 0} {
        error "OMNIARC-806 $corner_name: dropping arcs is not built yet"
    }

    # tables
    set jobs {}
    dict for {name cell} $prepared {
        lappend jobs [job $name/tables [file join $run_root $name tables] \
            [table_deck $name $cell $corner [dict get $axes_of $name] [dict get $windows $name]] \
            [dict get $cell netlist]]
    }
    set tables_started [clock milliseconds]
    set results [omniarc::jobs::run $jobs $cache $workers]
    dict set timings tables [expr {[clock milliseconds] - $tables_started}]
    dict set timings sessions [expr {[dict get $timings sessions] + [session_seconds $results]}]

    # Liberty
    set liberty_cells {}
    dict for {name cell} $prepared {
        set points [session_points [dict get $results $name/tables] $name/tables]
        lappend liberty_cells [liberty_cell $name $cell $points $corner \
            [dict get $axes_of $name] $header [dict get $areas $name]]
    }
    set templates [dict create]
    foreach liberty_cell $liberty_cells {
        foreach pin [dict get $liberty_cell pins] {
            if {![dict exists $pin timing]} {
                continue
            }
            foreach timing [dict get $pin timing] {
                dict set templates [dict get $timing template] [dict create \
                    kind lu_table_template \
                    variable_1 input_net_transition \
                    variable_2 total_output_net_capacitance \
                    index_1 [dict get $timing index_1] \
                    index_2 [dict get $timing index_2]]
            }
        }
    }
    set library_name omniarc_sg13g2_$corner_name
    set lib_dir [file join $build_dir lib $corner_name]
    file mkdir $lib_dir
    set path [file join $lib_dir $library_name.lib]
    omniarc::liberty_write::write [dict create \
        name      $library_name \
        comment   [list "Generated by omniarc-scan from ngspice runs on the ihp-sg13g2 netlists; do not edit." \
                        "Command: $command"] \
        header    $header \
        corner    $corner \
        templates $templates \
        cells     $liberty_cells] $path

    # dropped arcs
    set handle [open [file join $lib_dir dropped.txt] w]
    foreach line $dropped {
        puts $handle $line
    }
    close $handle
    dict set timings total [expr {[clock milliseconds] - $started}]
    return $path
}
