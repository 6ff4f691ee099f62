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
                set record [record $group $vector]
                if {$record ni $vectors} {
                    lappend vectors $record
                }
            }
        }
        dict set prepared $name [dict create info $info groups $groups netlist $path vectors $vectors]
    }
    return $prepared
}

# A record is one vector to simulate: {INPUT OUTPUT SIDE SENSE KIND EDGES},
# where KIND is data, enable or disable. A record of four elements is data.
proc omniarc::build::record {group vector} {
    set kind [dict get {
        combinational       data
        three_state_enable  enable
        three_state_disable disable
    } [dict get $group timing_type]]
    return [list [dict get $group related_pin] [dict get $group pin] \
                [dict get $vector side] [dict get $vector sense] $kind [dict get $vector edges]]
}

proc omniarc::build::same_vector {first second} {
    return [expr {[lrange $first 0 3] eq [lrange $second 0 3]
                  && [record_kind $first] eq [record_kind $second]}]
}

proc omniarc::build::record_kind {record} {
    set kind [lindex $record 4]
    return [expr {$kind eq "" ? "data" : $kind}]
}

# Units are what one point block simulates. A data or disable unit holds one
# record; an enable unit holds the record whose data drives 1 and the one
# whose data drives 0, timed in one transient.
proc omniarc::build::units {cell} {
    set vectors [dict get $cell vectors]
    set units {}
    set enables [dict create]
    foreach record $vectors {
        lassign $record input output side sense kind edges
        set kind [record_kind $record]
        set key [vector_key $vectors $record]
        switch -- $kind {
            data {
                lappend units [dict create kind data key $key input $input output $output \
                                   record $record]
            }
            disable {
                if {[llength $edges] != 1} {
                    error "OMNIARC-810 $input to $output disable vector with edges '$edges'"
                }
                lappend units [dict create kind disable key $key input $input output $output \
                                   record $record edge $edges \
                                   active [expr {$sense eq "negative_unate"}]]
            }
            enable {
                if {[llength $edges] != 1} {
                    error "OMNIARC-810 $input to $output enable vector with edges '$edges'"
                }
                if {[dict exists $enables $input.$output $edges]} {
                    error "OMNIARC-813 $input to $output: more than one enable vector drives\
                           the $edges edge, which one enable point cannot time"
                }
                dict set enables $input.$output $edges $record
                dict set enables $input.$output active [expr {$sense eq "positive_unate"}]
            }
        }
    }
    dict for {pair found} $enables {
        if {![dict exists $found rise] || ![dict exists $found fall]} {
            error "OMNIARC-811 $pair: enable arc needs a rising and a falling data vector"
        }
        lassign [split $pair .] input output
        lappend units [dict create kind enable key $pair.enable input $input output $output \
                           rise [dict get $found rise] fall [dict get $found fall] \
                           active [dict get $found active]]
    }
    return $units
}

proc omniarc::build::unit_block {unit key corner slew load settle tries} {
    set input  [dict get $unit input]
    set output [dict get $unit output]
    switch -- [dict get $unit kind] {
        data {
            lassign [dict get $unit record] - - side sense
            return [omniarc::deck::point $key $corner $input $output $side $sense \
                        $slew $load $settle $tries]
        }
        enable {
            return [omniarc::deck::enable_point $key $corner $input [dict get $unit active] \
                        $output [lindex [dict get $unit rise] 2] [lindex [dict get $unit fall] 2] \
                        $slew $load $settle $tries]
        }
        disable {
            return [omniarc::deck::disable_point $key $corner $input [dict get $unit active] \
                        $output [lindex [dict get $unit record] 2] [dict get $unit edge] \
                        $slew $load $settle $tries]
        }
    }
}

proc omniarc::build::three_state_outputs {info} {
    set outputs {}
    dict for {pin function} [dict get $info functions] {
        if {[dict get $function three_state] ne ""} {
            lappend outputs $pin
        }
    }
    return $outputs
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

proc omniarc::build::unit_slews {axes unit} {
    set output_axes [dict get $axes [dict get $unit output]]
    if {[dict get $unit kind] eq "enable" && [dict exists $output_axes enable_slews]} {
        return [dict get $output_axes enable_slews]
    }
    return [dict get $output_axes slews]
}

proc omniarc::build::unit_loads {axes unit} {
    set output_axes [dict get $axes [dict get $unit output]]
    if {[dict get $unit kind] eq "enable" && [dict exists $output_axes enable_loads]} {
        return [dict get $output_axes enable_loads]
    }
    return [dict get $output_axes loads]
}

# The shipped 7-point axes leave up to 11 % between points at small loads and
# 38 % in the slowest slew interval of sg13g2_buf_8, so every interval gains
# its midpoint. Every shipped point is kept.
proc omniarc::build::refine {axis {first_parts 2} {last_parts 2}} {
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
# Decks
# ------------------------------------------------------------------------------

proc omniarc::build::first_loads {info axes} {
    set loads [dict create]
    foreach pin [dict get $info outputs] {
        dict set loads $pin [expr {[lindex [dict get $axes $pin loads] 0] * 1e-12}]
    }
    return $loads
}

proc omniarc::build::cell_circuit {title name cell corner axes} {
    set info [dict get $cell info]
    return [omniarc::deck::circuit $title $name $corner [dict get $cell netlist] \
                $info [first_loads $info $axes] \
                [omniarc::deck::three_state_elements [three_state_outputs $info]]]
}

proc omniarc::build::confirm_deck {name cell corner axes} {
    variable confirm_tries
    variable confirm_settle
    set blocks {}
    foreach unit [units $cell] {
        set output [dict get $unit output]
        set slews [dict get $axes $output slews]
        set loads [dict get $axes $output loads]
        set slew  [expr {[lindex $slews [expr {[llength $slews] / 2}]] * 1e-9}]
        set load  [expr {[lindex $loads [expr {[llength $loads] / 2}]] * 1e-12}]
        lappend blocks "let window = [omniarc::deck::number [expr {10.0 * $slew / 0.6}]]"
        lappend blocks [unit_block $unit [dict get $unit key] $corner $slew $load \
                            $confirm_settle $confirm_tries]
    }
    return [omniarc::deck::deck [cell_circuit confirm $name $cell $corner $axes] $blocks]
}

proc omniarc::build::table_deck {name cell corner axes windows {only ""}} {
    variable table_tries
    variable table_settle
    set blocks {}
    foreach unit [units $cell] {
        if {$only ne "" && [dict get $unit input] ne $only && [dict get $unit key] ne $only} {
            continue
        }
        set output [dict get $unit output]
        set prefix [dict get $unit key]
        lappend blocks "let window = [omniarc::deck::number [dict get $windows $prefix]]"
        set j 0
        foreach load [unit_loads $axes $unit] {
            set i 0
            foreach slew [unit_slews $axes $unit] {
                lappend blocks [unit_block $unit $prefix.s$i.l$j $corner \
                    [expr {$slew * 1e-9}] [expr {$load * 1e-12}] $table_settle $table_tries]
                incr i
            }
            incr j
        }
    }
    return [omniarc::deck::deck [cell_circuit tables $name $cell $corner $axes] $blocks]
}

# Each three-state output is driven from a source with its enable off, in
# every side state that leaves it at Z, at the first slew.
proc omniarc::build::zcap_samples {cell} {
    set info [dict get $cell info]
    set samples {}
    foreach output [three_state_outputs $info] {
        set table [dict get $info functions $output table]
        set inputs [dict get $info inputs]
        for {set index 0} {$index < [llength $table]} {incr index} {
            if {[lindex $table $index] eq "Z"} {
                lappend samples [list $output.zcap.v$index $output \
                                     [omniarc::cell::vector $inputs $index]]
            }
        }
    }
    return $samples
}

proc omniarc::build::zcap_deck {name cell corner axes} {
    set blocks {}
    set outputs {}
    foreach sample [zcap_samples $cell] {
        lassign $sample key output side
        set slew [expr {[lindex [dict get $axes $output slews] 0] * 1e-9}]
        lappend blocks [omniarc::deck::zcap_point $key $corner $output $side $slew]
        lappend outputs $output
    }
    if {[llength [lsort -unique $outputs]] != 1} {
        error "OMNIARC-814 $name: the Z capacitance deck drives one three-state output,\
               this cell has [llength [lsort -unique $outputs]]"
    }
    set circuit [cell_circuit zcap $name $cell $corner $axes]
    dict set circuit OUTPUT [lindex $outputs 0]
    return [omniarc::deck::deck $circuit $blocks zcap.sp]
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

# A three-state unit is confirmed when it settled inside the band, and a
# disable unit also when its driven output stayed within 1 % of its rail
# under the pull before the edge.
proc omniarc::build::confirm_unit {points unit corner} {
    variable confirm_settle
    set key [dict get $unit key]
    switch -- [dict get $unit kind] {
        data {
            return [pair_window [confirm_vector $points $key $corner \
                                     [lindex [dict get $unit record] 3]]]
        }
        enable {
            return [pair_window [omniarc::measure::point $key $points]]
        }
        disable {
            set point [driven_point $key $points $unit $corner]
            return [expr {4.0 * (max([dict get $point delay], 0.0) + [dict get $point slew])}]
        }
    }
}

# Four times the slower edge's delay plus transition, a negative delay
# counting as zero, as the decks size their own windows.
proc omniarc::build::pair_window {point} {
    set first  [expr {max([dict get $point delay_first], 0.0) + [dict get $point slew_first]}]
    set second [expr {max([dict get $point delay_second], 0.0) + [dict get $point slew_second]}]
    return [expr {4.0 * max($first, $second)}]
}

proc omniarc::build::driven_point {key points unit corner} {
    set point [omniarc::measure::point $key $points $omniarc::measure::disable_fields]
    set vdd   [dict get $corner vdd]
    set rail  [expr {[dict get $unit edge] eq "rise" ? 0.0 : $vdd}]
    if {abs([dict get $point level_start] - $rail) > 0.01 * $vdd} {
        error "OMNIARC-812 point $key: driven output at [format %.4g [dict get $point level_start]] V\
               under the pull, more than 1 % from [format %.4g $rail] V"
    }
    return $point
}

proc omniarc::build::unit_records {unit} {
    if {[dict get $unit kind] eq "enable"} {
        return [list [dict get $unit rise] [dict get $unit fall]]
    }
    return [list [dict get $unit record]]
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
        foreach unit [units $cell] {
            if {[catch {confirm_unit $points $unit $corner} window]} {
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

proc omniarc::build::dropped_key {corner_name failure} {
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
proc omniarc::build::drop_failed {prepared failures} {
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
                if {[same_vector [record $group $vector] $record]} {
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
            if {[same_vector $other $record]} continue
            if {[record_kind $record] eq "enable" && [record_kind $other] eq "enable"
                    && [lrange $other 0 1] eq [lrange $record 0 1]} continue
            set other
        }]
    }
    return $prepared
}

proc omniarc::build::failure_text {failure} {
    lassign $failure name record message
    if {$record eq ""} {
        return "$name: $message"
    }
    lassign $record input output side sense
    set kind [record_kind $record]
    set what [expr {$kind eq "data" ? "" : " $kind"}]
    return "$name $input to $output$what ($sense) with [side_text $side]: $message"
}

# ------------------------------------------------------------------------------
# Dropped-list check
# ------------------------------------------------------------------------------

# The tool never edits signoff/pending, so the dropped list of a corner must
# equal the committed rows whose key starts with dropped:CORNER.
proc omniarc::build::check_dropped {corner_name dropped_path pending_path} {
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

# ------------------------------------------------------------------------------
# Liberty cells
# ------------------------------------------------------------------------------

proc omniarc::build::timing_group {group cell_tables axes} {
    set output [dict get $group pin]
    set kind   [expr {[dict get $group timing_type] eq "three_state_enable" ? "enable" : "data"}]
    set slews  [unit_slews $axes [dict create output $output kind $kind]]
    set loads  [unit_loads $axes [dict create output $output kind $kind]]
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
            lappend candidates [dict get $cell_tables [record $group $vector] $edge]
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

proc omniarc::build::unit_tables {unit points corner axes} {
    set output_axes [dict get $axes [dict get $unit output]]
    set slew_count  [llength [unit_slews $axes $unit]]
    set load_count  [llength [unit_loads $axes $unit]]
    set key         [dict get $unit key]
    switch -- [dict get $unit kind] {
        data {
            set record [dict get $unit record]
            return [dict create $record [omniarc::measure::vector_tables $key \
                [lindex $record 3] $slew_count $load_count $points]]
        }
        enable {
            set tables [omniarc::measure::vector_tables $key positive_unate \
                            $slew_count $load_count $points]
            return [dict create \
                [dict get $unit rise] [dict create rise [dict get $tables rise]] \
                [dict get $unit fall] [dict create fall [dict get $tables fall]]]
        }
        disable {
            set edge [dict get $unit edge]
            set reader [list apply {{unit corner key points sense} {
                omniarc::build::driven_point $key $points $unit $corner
                omniarc::measure::disable_edges [dict get $unit edge] $key $points $sense
            }} $unit $corner]
            return [dict create [dict get $unit record] [omniarc::measure::vector_tables $key \
                "" $slew_count $load_count $points $reader]]
        }
    }
}

# Capacitance samples of an input: every data point at the first slew and
# load, and for an enable pin both enabling edges of the enable point and the
# disabling edge of each disable point.
proc omniarc::build::pin_samples {units pin} {
    set samples {}
    foreach unit $units {
        if {[dict get $unit input] ne $pin} {
            continue
        }
        set key [dict get $unit key].s0.l0
        switch -- [dict get $unit kind] {
            data {
                lappend samples {*}[omniarc::measure::data_samples [list $key]]
            }
            enable {
                set edge [expr {[dict get $unit active] ? "rise" : "fall"}]
                lappend samples [list $key charge_first $edge] [list $key charge_second $edge]
            }
            disable {
                set edge [expr {[dict get $unit active] ? "fall" : "rise"}]
                lappend samples [list $key charge $edge $omniarc::measure::disable_fields]
            }
        }
    }
    return $samples
}

# The pull of every disable unit, as sized at the first slew and load, for
# the library's header comment.
proc omniarc::build::pull_lines {name cell points} {
    set lines {}
    foreach unit [units $cell] {
        if {[dict get $unit kind] ne "disable"} {
            continue
        }
        set point [omniarc::measure::point [dict get $unit key].s0.l0 $points \
                       $omniarc::measure::disable_fields]
        lappend lines [format "Disable pull of %s %s to %s %s: %.1f kOhm" $name \
            [dict get $unit input] [dict get $unit output] [dict get $unit edge] \
            [expr {[dict get $point pull] / 1000.0}]]
    }
    return $lines
}

proc omniarc::build::liberty_cell {name cell points corner axes area} {
    set info  [dict get $cell info]
    set units [units $cell]
    set vdd   [dict get $corner vdd]

    # tables of every record
    set cell_tables [dict create]
    foreach unit $units {
        set cell_tables [dict merge $cell_tables [unit_tables $unit $points $corner $axes]]
    }

    # pins
    set pins {}
    foreach pin [dict get $info inputs] {
        set entry [dict create name $pin direction input]
        set entry [dict merge $entry [omniarc::measure::capacitance $points \
                                          [pin_samples $units $pin] $vdd]]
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

        # A three-state output carries its own capacitance, taken with the
        # driver off.
        if {[dict get $function three_state] ne ""} {
            set samples {}
            foreach sample [zcap_samples $cell] {
                lassign $sample key output
                if {$output eq $pin} {
                    lappend samples [list $key charge_first rise $omniarc::measure::zcap_fields] \
                                    [list $key charge_second fall $omniarc::measure::zcap_fields]
                }
            }
            set entry [dict merge $entry [omniarc::measure::capacitance $points $samples $vdd]]
        }
        lappend pins $entry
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

    # Decks include the written netlists by path from their own run folders.
    set build_dir [file normalize $build_dir]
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
        lappend dropped "[dropped_key $corner_name $failure]  [failure_text $failure]"
    }
    if {[llength $failures] > 0 && [omniarc::corner::is_kit_corner $corner_name]} {
        error "OMNIARC-805 $corner_name: [llength $failures] vectors failed confirmation at a kit corner"
    }
    set prepared [drop_failed $prepared $failures]

    # One tables session for each unit. A session of sg13g2_mux2_1 holding all
    # six vectors set the length of the whole build, while loading the models
    # costs about 0.3 s a session. Three-state units go first, because their
    # points run longest.
    set jobs {}
    set later {}
    set sessions [dict create]
    dict for {name cell} $prepared {
        foreach unit [units $cell] {
            set key [dict get $unit key]
            dict lappend sessions $name $name/tables/$key
            set session [job $name/tables/$key [file join $run_root $name tables_$key] \
                [table_deck $name $cell $corner [dict get $axes_of $name] \
                     [dict get $windows $name] $key] \
                [dict get $cell netlist]]
            if {[dict get $unit kind] eq "data"} {
                lappend later $session
            } else {
                lappend jobs $session
            }
        }
        if {[llength [zcap_samples $cell]] > 0} {
            dict lappend sessions $name $name/zcap
            lappend later [job $name/zcap [file join $run_root $name zcap] \
                [zcap_deck $name $cell $corner [dict get $axes_of $name]] [dict get $cell netlist]]
        }
    }
    set jobs [concat $jobs $later]
    set tables_started [clock milliseconds]
    set results [omniarc::jobs::run $jobs $cache $workers]
    dict set timings tables [expr {[clock milliseconds] - $tables_started}]
    dict set timings sessions [expr {[dict get $timings sessions] + [session_seconds $results]}]

    # Liberty
    set liberty_cells {}
    set pulls {}
    dict for {name cell} $prepared {
        if {![dict exists $sessions $name]} {
            continue
        }
        set points [dict create]
        foreach id [dict get $sessions $name] {
            set points [dict merge $points [session_points [dict get $results $id] $id]]
        }
        lappend liberty_cells [liberty_cell $name $cell $points $corner \
            [dict get $axes_of $name] [dict get $areas $name]]
        lappend pulls {*}[pull_lines $name $cell $points]
    }
    # Each distinct pair of axes gets its own template, named from the shipped
    # one that it refines.
    variable delay_template
    set known     [dict get $header templates]
    set templates [dict create]
    set named     {}
    foreach liberty_cell $liberty_cells {
        set pins {}
        foreach pin [dict get $liberty_cell pins] {
            if {[dict exists $pin timing]} {
                set groups {}
                foreach timing [dict get $pin timing] {
                    set name [omniarc::liberty_write::template_name $delay_template \
                                  [dict get $timing index_1] [dict get $timing index_2] $known]
                    set template [dict create \
                        kind       lu_table_template \
                        variable_1 input_net_transition \
                        variable_2 total_output_net_capacitance \
                        index_1    [dict get $timing index_1] \
                        index_2    [dict get $timing index_2]]
                    dict set known $name $template
                    dict set templates $name $template
                    dict set timing template $name
                    lappend groups $timing
                }
                dict set pin timing $groups
            }
            lappend pins $pin
        }
        dict set liberty_cell pins $pins
        lappend named $liberty_cell
    }
    set liberty_cells $named
    set library_name omniarc_sg13g2_$corner_name
    set lib_dir [file join $build_dir lib $corner_name]
    file mkdir $lib_dir
    set path [file join $lib_dir $library_name.lib]
    omniarc::liberty_write::write [dict create \
        name      $library_name \
        comment   [concat [list "Generated by omniarc-scan from ngspice runs on the ihp-sg13g2 netlists; do not edit." \
                                "Command: $command"] $pulls] \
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
