# ------------------------------------------------------------------------------
# build.tcl  Order of the steps for one corner's library
# ------------------------------------------------------------------------------

namespace eval omniarc::build {
    variable timings [dict create]
    variable profile [dict create]

    # Template of each group kind, named from the shipped one it refines
    variable group_templates {
        timing         TIMING_DELAY_7x7ds1 lu_table_template
        internal_power POWER_7x7ds1        power_lut_template
    }
    variable passive_template {passive_POWER_7x1ds1 power_lut_template}
    variable template_variables {
        lu_table_template  {variable_1 input_net_transition}
        power_lut_template {variable_1 input_transition_time}
    }
}

# ------------------------------------------------------------------------------
# Cells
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
                set record [omniarc::deck::record $group $vector]
                if {$record ni $vectors} {
                    lappend vectors $record
                }
            }
        }
        dict set prepared $name [dict create info $info groups $groups netlist $path vectors $vectors]
    }
    return $prepared
}

# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

# Each job carries its progress line's fields: the corner, the cell and unit
# from its id, and the points that its deck begins.
proc omniarc::build::job {id run_dir deck netlist {corner ""}} {
    set models [omniarc::corner::kit_file models]
    set job [dict create id $id run_dir $run_dir deck $deck \
        inputs [concat [list $netlist] [omniarc::ngspice::model_files $models]] \
        spiceinit [omniarc::corner::kit_file spiceinit]]
    set progress [omniarc::jobs::progress $job]
    dict set progress corner $corner
    dict set progress points [regexp -all {omniarc begin } $deck]
    dict set job progress $progress
    return $job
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
# Sessions of a corner
# ------------------------------------------------------------------------------

# Seconds, points, time steps and reruns of the sessions of one kind. A
# point counts its steps only where its deck prints them, and a point run
# again once or more for a coarse step counts once among the reruns.
proc omniarc::build::profile_add {kind results} {
    variable profile
    if {![dict exists $profile $kind]} {
        dict set profile $kind [dict create sessions 0 seconds 0.0 points 0 counted 0 steps 0 reruns 0]
    }
    dict for {id result} $results {
        dict with profile $kind {
            incr sessions
            set seconds [expr {$seconds + [dict get $result seconds]}]
        }
        if {[dict get $result status] ne "ok"} {
            continue
        }
        lassign [omniarc::ngspice::points [dict get $result lines]] printed
        dict for {key point} $printed {
            dict with profile $kind {
                incr points
                if {[dict exists $point steps]} {
                    incr counted
                    incr steps [expr {round([dict get $point steps])}]
                    incr reruns [expr {[dict get $point reruns] > 0}]
                }
            }
        }
    }
}

proc omniarc::build::profile_lines {} {
    variable profile
    set lines {}
    dict for {kind figures} $profile {
        dict with figures {
            set line [format "%-14s %3d sessions %8.1f s %6d points" $kind $sessions $seconds $points]
            if {$counted > 0} {
                append line [format " %7.1f steps a point %5.1f %% run again" \
                                 [expr {double($steps) / $counted}] [expr {100.0 * $reruns / $counted}]]
            }
        }
        lappend lines $line
    }
    return $lines
}

proc omniarc::build::session_seconds {results} {
    set total 0.0
    dict for {id result} $results {
        set total [expr {$total + [dict get $result seconds]}]
    }
    return $total
}

# An undefined corner, or one without a recorded slew factor, is refused
# before anything is written.
proc omniarc::build::settings {corner_name} {
    set corner [omniarc::corner::lookup $corner_name]
    set factor [omniarc::corner::slew_factor $corner]
    return [dict create \
        corner      $corner \
        factor      $factor \
        factor_line [omniarc::corner::factor_line $corner] \
        kinds       [omniarc::axes::corner_kinds $corner_name]]
}

# The result holds what the writer needs: the cells left after
# confirmation, the axes of their outputs, their points and the dropped
# arcs. Every deck is one cell's, so a cell's sessions are the same
# whichever cells run beside it.
proc omniarc::build::run_sessions {settings cells build_dir workers} {
    variable timings
    variable profile
    set timings [dict create sessions 0.0]
    set profile [dict create]
    set corner      [dict get $settings corner]
    set corner_name [dict get $corner name]
    set factor      [dict get $settings factor]
    set kinds       [dict get $settings kinds]

    set rated    [omniarc::liberty_read::max_capacitance [omniarc::corner::kit_file typical]]
    set run_root [file join $build_dir runs $corner_name]
    set cache    [file join $build_dir cache]

    # Decks include the written netlists by path from their own run folders.
    set omniarc::vmin::seconds 0.0
    set prepared [omniarc::vmin::with_levels $corner [prepare_cells $corner $cells $build_dir] \
                      $run_root $cache $workers]
    dict set timings sessions [expr {[dict get $timings sessions] + $omniarc::vmin::seconds}]
    puts stderr "omniarc-scan: $corner_name: [dict get $settings factor_line]"

    # axes of every output
    set axes_of [dict create]
    dict for {name cell} $prepared {
        foreach pin [dict get $cell info outputs] {
            dict set axes_of $name $pin [omniarc::axes::output_axes $kinds $factor $rated $name $pin]
        }
    }

    # confirmation
    set jobs {}
    dict for {name cell} $prepared {
        lappend jobs [job $name/confirm [file join $run_root $name confirm] \
            [omniarc::confirm::deck $name $cell $corner [dict get $axes_of $name]] [dict get $cell netlist] \
            $corner_name]
    }
    set confirm_started [clock milliseconds]
    set results [omniarc::jobs::run $jobs $cache $workers]
    dict set timings confirm [expr {[clock milliseconds] - $confirm_started}]
    dict set timings sessions [expr {[dict get $timings sessions] + [session_seconds $results]}]
    profile_add confirmation $results
    lassign [omniarc::confirm::run $prepared $corner $axes_of $results] windows failures
    set prepared [omniarc::confirm::drop_failed $prepared $failures]
    lassign [omniarc::confirm::enable_ranges $prepared $corner $axes_of $results] \
        axes_of range_failures ranges
    set prepared [omniarc::confirm::drop_failed $prepared $range_failures]
    lappend failures {*}$range_failures

    # At the kit's corners a failed confirmation can only be a fault of the
    # tool, so the build stops. Elsewhere the arc is dropped and listed.
    set dropped {}
    foreach failure $failures {
        puts stderr "omniarc-scan: confirmation failed: [omniarc::confirm::failure_text $failure]"
        lappend dropped "[omniarc::confirm::dropped_key $corner_name $failure]  [omniarc::confirm::failure_text $failure]"
    }
    if {[llength $failures] > 0 && [omniarc::corner::is_kit_corner $corner_name]} {
        error "OMNIARC-805 $corner_name: [llength $failures] vectors failed confirmation at a kit corner"
    }

    # One tables session for each unit. A session of sg13g2_mux2_1 holding all
    # six vectors set the length of the whole build, while loading the models
    # costs about 0.3 s a session. Three-state units go first, because their
    # points run longest.
    set jobs {}
    set later {}
    set sessions [dict create]
    set kind_of  [dict create]
    dict for {name cell} $prepared {
        foreach unit [omniarc::deck::units $cell] {
            set key [dict get $unit key]
            dict lappend sessions $name $name/tables/$key
            dict set kind_of $name/tables/$key [dict get $unit kind]
            set session [job $name/tables/$key [file join $run_root $name tables_$key] \
                [omniarc::deck::table_deck $name $cell $corner [dict get $axes_of $name] \
                     [dict get $windows $name] $key] \
                [dict get $cell netlist] $corner_name]
            if {[dict get $unit kind] eq "data"} {
                lappend later $session
            } else {
                lappend jobs $session
            }
        }
        set window [tcl::mathfunc::max {*}[dict values [dict get $windows $name]]]
        dict lappend sessions $name $name/power
        dict set kind_of $name/power power
        lappend later [job $name/power [file join $run_root $name power] \
            [omniarc::deck::power_deck $name $cell $corner [dict get $axes_of $name] $window] \
            [dict get $cell netlist] $corner_name]
        if {[llength [omniarc::deck::zcap_samples $cell]] > 0} {
            dict lappend sessions $name $name/zcap
            dict set kind_of $name/zcap "Z capacitance"
            lappend later [job $name/zcap [file join $run_root $name zcap] \
                [omniarc::deck::zcap_deck $name $cell $corner [dict get $axes_of $name]] [dict get $cell netlist] \
                $corner_name]
        }
    }
    set jobs [concat $jobs $later]
    set tables_started [clock milliseconds]
    set results [omniarc::jobs::run $jobs $cache $workers]
    dict set timings tables [expr {[clock milliseconds] - $tables_started}]
    dict set timings sessions [expr {[dict get $timings sessions] + [session_seconds $results]}]
    foreach kind {data enable disable power "Z capacitance"} {
        set selected [dict filter $results script {id result} {
            expr {[dict get $kind_of $id] eq $kind}
        }]
        if {[dict size $selected] > 0} {
            profile_add $kind $selected
        }
    }

    # points of each cell
    set points_of [dict create]
    dict for {name cell} $prepared {
        if {![dict exists $sessions $name]} {
            continue
        }
        set points [dict create]
        foreach id [dict get $sessions $name] {
            set points [dict merge $points [session_points [dict get $results $id] $id]]
        }
        dict set points_of $name $points
    }
    return [dict create prepared $prepared axes_of $axes_of points $points_of dropped $dropped \
                ranges $ranges]
}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

proc omniarc::build::write_library {settings cells build_dir command run header areas} {
    variable group_templates
    variable passive_template
    variable template_variables
    set corner      [dict get $settings corner]
    set corner_name [dict get $corner name]
    set axes_of     [dict get $run axes_of]
    set omitted     [file join $omniarc::top_dir config omitted.tcl]
    set rows        [omitted_arcs $omitted]
    lassign [omit [dict get $run prepared] $corner_name $rows] prepared left_out
    lassign [untimed $prepared $corner_name $rows] prepared untimed_lines
    dict set run dropped [concat [dict get $run dropped] $left_out $untimed_lines]
    set ranges [corner_ranges [omitted_ranges $omitted] $corner_name $prepared \
                    [dict get $settings kinds]]

    # Liberty cells
    set liberty_cells {}
    set pulls {}
    set range_lines {}
    dict for {name points} [dict get $run points] {
        if {![dict exists $prepared $name]} {
            continue
        }
        set cell [dict get $prepared $name]
        set liberty_cell [omniarc::measure::liberty_cell $name $cell $points $corner \
            [dict get $axes_of $name] [dict get $areas $name]]
        foreach range [lsearch -all -inline -index 1 -exact $ranges $name] {
            lassign $range - - pin slew
            lassign [bound $liberty_cell $pin [expr {$slew * [dict get $settings factor]}]] \
                liberty_cell line
            lappend range_lines $line
        }
        lappend liberty_cells $liberty_cell
        lappend pulls {*}[omniarc::measure::pull_lines $name $cell $points]
    }

    # Each distinct pair of axes gets its own template, named from the shipped
    # one that it refines.
    set known     [dict get $header templates]
    set templates [dict create]
    set named     {}
    foreach liberty_cell $liberty_cells {
        set pins {}
        foreach pin [dict get $liberty_cell pins] {
            foreach {key base kind} $group_templates {
                if {![dict exists $pin $key]} {
                    continue
                }
                set groups {}
                foreach group [dict get $pin $key] {
                    lassign [list $base $kind] group_base group_kind
                    if {$key eq "internal_power" && ![dict exists $group index_2]} {
                        lassign $passive_template group_base group_kind
                    }
                    set index_2 [expr {[dict exists $group index_2] ? [dict get $group index_2] : {}}]
                    set name [omniarc::liberty_write::template_name $group_base \
                                  [dict get $group index_1] $index_2 $known]
                    set template [dict create kind $group_kind \
                        variable_1 [dict get $template_variables $group_kind variable_1] \
                        index_1    [dict get $group index_1]]
                    if {[llength $index_2] > 0} {
                        dict set template variable_2 total_output_net_capacitance
                        dict set template index_2 $index_2
                    }
                    dict set known $name $template
                    dict set templates $name $template
                    dict set group template $name
                    lappend groups $group
                }
                dict set pin $key $groups
            }
            lappend pins $pin
        }
        dict set liberty_cell pins $pins
        lappend named $liberty_cell
    }

    # library file
    set library_name omniarc_sg13g2_$corner_name
    set lib_dir [file join $build_dir lib $corner_name]
    file mkdir $lib_dir
    set path [file join $lib_dir $library_name.lib]
    omniarc::liberty_write::write [dict create \
        name      $library_name \
        comment   [concat [list "Generated by omniarc-scan from ngspice runs on the ihp-sg13g2 netlists; do not edit." \
                                "Command: $command" "Cells: [join $cells]" [dict get $settings factor_line]] \
                            [dict get $run ranges] $range_lines $pulls] \
        header    $header \
        corner    $corner \
        templates $templates \
        cells     $named] $path

    # dropped arcs
    set handle [open [file join $lib_dir dropped.txt] w]
    foreach line [dict get $run dropped] {
        puts $handle $line
    }
    close $handle
    return $path
}

# One build at a time holds the build folder.
# ------------------------------------------------------------------------------
# Arcs and grid corners left out
# ------------------------------------------------------------------------------

# Arc rows of config/omitted.tcl, each {corner cell related_pin pin
# timing_type when reason}, checked for shape. An empty when stands for the
# group without one.
proc omniarc::build::omitted_arcs {path} {
    if {![file isfile $path]} {
        error "OMNIARC-818 list of left-out arcs and corners missing: $path"
    }
    if {[catch {apply {{path} {source $path; set arcs}} $path} rows]} {
        error "OMNIARC-819 $path: $rows"
    }
    foreach row $rows {
        lassign $row corner cell related pin type when reason
        if {[llength $row] != 7 || [catch {omniarc::corner::parse $corner}]
                || $type ni {combinational three_state_enable three_state_disable}
                || [string trim $reason] eq ""} {
            error "OMNIARC-819 $path: row '$row' is not corner, cell, related pin, pin, timing type,\
                   when and reason"
        }
    }
    return $rows
}

# The prepared cells without the groups that the rows leave out at this
# corner, and a dropped line for each row. A row that matches no group fails,
# so that a stale row cannot stand for an arc that is written.
proc omniarc::build::omit {prepared corner_name rows} {
    set lines {}
    foreach row $rows {
        lassign $row corner name related pin type when reason
        if {$corner ne $corner_name || ![dict exists $prepared $name]} {
            continue
        }
        set kept  {}
        set found 0
        foreach group [dict get $prepared $name groups] {
            if {[names_group $row $group]} {
                set found 1
                continue
            }
            lappend kept $group
        }
        if {!$found} {
            error "OMNIARC-820 config/omitted.tcl: $name has no $type group from $related to $pin\
                   when '$when' at $corner_name"
        }
        dict set prepared $name groups $kept
        lappend lines "[arc_key $row]  left out: $reason"
    }
    return [list $prepared $lines]
}

# The dropped key of an arc row, under which signoff/pending lists it.
proc omniarc::build::arc_key {row} {
    lassign $row corner name related pin type when
    return "dropped:$corner:$name:$related-$pin@[string map {{ } {}} $when]~$type"
}

# True where an arc row names the group by its related pin, pin, timing
# type and when.
proc omniarc::build::names_group {row group} {
    lassign $row - - related pin type when
    return [expr {[dict get $group related_pin] eq $related && [dict get $group pin] eq $pin
                  && [dict get $group timing_type] eq $type && [dict get $group when] eq $when}]
}

# A cell whose function or three-state condition uses an input that no kept
# group times leaves the library, with a dropped line that gives the reasons
# of the rows that left its groups out. STA would otherwise time a mapped
# design through it from a constant.
proc omniarc::build::untimed {prepared corner_name rows} {
    set lines {}
    dict for {name cell} $prepared {
        set missing {}
        set info [dict get $cell info]
        dict for {output entry} [dict get $info functions] {
            set text {}
            foreach key {function three_state} {
                if {[dict exists $entry $key]} {
                    lappend text [dict get $entry $key]
                }
            }
            set used [omniarc::boolean::names [join $text] [dict get $info inputs]]
            foreach input $used {
                set timed 0
                foreach group [dict get $cell groups] {
                    if {[dict get $group related_pin] eq $input && [dict get $group pin] eq $output} {
                        set timed 1
                        break
                    }
                }
                if {!$timed} {
                    lappend missing "$input to $output"
                }
            }
        }
        if {[llength $missing] == 0} {
            continue
        }
        set reasons {}
        foreach row $rows {
            lassign $row corner cell related pin type when reason
            if {$corner eq $corner_name && $cell eq $name} {
                lappend reasons $reason
            }
        }
        if {[llength $reasons] == 0} {
            lappend reasons "no group kept after confirmation"
        }
        dict unset prepared $name
        lappend lines "dropped:$corner_name:$name  left out: no timing arc from\
            [join $missing {, }]; [join $reasons {; }]"
    }
    return [list $prepared $lines]
}

# ------------------------------------------------------------------------------
# Slew ranges of input pins
# ------------------------------------------------------------------------------

# Range rows of config/omitted.tcl, each {corner cell pin slew reason}, with
# the slew in ns at a slew factor of 1.
proc omniarc::build::omitted_ranges {path} {
    if {![file isfile $path]} {
        error "OMNIARC-818 list of left-out arcs and corners missing: $path"
    }
    if {[catch {apply {{path} {source $path; set ranges}} $path} rows]} {
        error "OMNIARC-819 $path: $rows"
    }
    set seen {}
    foreach row $rows {
        lassign $row corner cell pin slew reason
        if {[llength $row] != 5 || [catch {omniarc::corner::parse $corner}]
                || ![string is double -strict $slew] || !($slew > 0.0) || [string trim $reason] eq ""} {
            error "OMNIARC-819 $path: range row '$row' is not corner, cell, pin, slew and reason"
        }
        if {[list $corner $cell $pin] in $seen} {
            error "OMNIARC-819 $path: $cell $pin has two ranges at $corner"
        }
        lappend seen [list $corner $cell $pin]
    }
    return $rows
}

# The range rows of one corner. Each must name an input of a prepared cell
# and a point of the corner's combinational slews, so that a stale row
# cannot bound a pin that the library does not have.
proc omniarc::build::corner_ranges {rows corner_name prepared kinds} {
    set slews  [dict get $kinds combinational slews]
    set result {}
    foreach row $rows {
        lassign $row corner name pin slew
        if {$corner ne $corner_name || ![dict exists $prepared $name]} {
            continue
        }
        if {$pin ni [dict get $prepared $name info inputs]} {
            error "OMNIARC-821 config/omitted.tcl: $name has no input $pin at $corner_name"
        }
        if {![omniarc::axes::holds $slews $slew]} {
            error "OMNIARC-821 config/omitted.tcl: range $slew ns of $name $pin is no slew of\
                   the axes of $corner_name"
        }
        lappend result $row
    }
    return $result
}

# A Liberty cell whose timing groups from the pin end at the last slew, in
# ns, and whose pin carries that slew as max_transition where it is the
# lesser. Returns the cell and a line for the library's header.
proc omniarc::build::bound {liberty_cell pin last} {
    set name   [dict get $liberty_cell name]
    set pins   {}
    set found  0
    set counts {}
    foreach entry [dict get $liberty_cell pins] {
        if {[dict get $entry name] eq $pin && [dict get $entry direction] eq "input"} {
            set found 1
            if {![dict exists $entry max_transition] || $last < [dict get $entry max_transition]} {
                dict set entry max_transition $last
            }
        }
        if {[dict exists $entry timing]} {
            set groups {}
            foreach group [dict get $entry timing] {
                if {[dict get $group related_pin] eq $pin} {
                    set slews [dict get $group index_1]
                    set count 0
                    foreach slew $slews {
                        if {$slew <= $last * (1.0 + 1e-9)} {
                            incr count
                        }
                    }
                    if {$count < 2} {
                        error "OMNIARC-822 $name $pin: a range to $last ns keeps fewer than two\
                               slews of [dict get $entry name]"
                    }
                    dict set group index_1 [lrange $slews 0 [expr {$count - 1}]]
                    foreach table {cell_rise cell_fall rise_transition fall_transition} {
                        if {[dict exists $group $table]} {
                            dict set group $table [lrange [dict get $group $table] 0 [expr {$count - 1}]]
                        }
                    }
                    lappend counts $count [llength $slews]
                }
                lappend groups $group
            }
            dict set entry timing $groups
        }
        lappend pins $entry
    }
    if {!$found || [llength $counts] == 0} {
        error "OMNIARC-822 $name: no input $pin with a timing group to bound"
    }
    dict set liberty_cell pins $pins
    set count 0
    set total 0
    foreach {kept all} $counts {
        if {$all > $total} {
            lassign [list $kept $all] count total
        }
    }
    return [list $liberty_cell [format "Slew range of %s %s: %d of %d slews, to %.4g ns" \
                                    $name $pin $count $total $last]]
}

# Grid corners left out of signoff/omniarc-grid.toml, each {corner reason}.
proc omniarc::build::omitted_corners {path} {
    if {![file isfile $path]} {
        error "OMNIARC-818 list of left-out corners missing: $path"
    }
    if {[catch {apply {{path} {source $path; set corners}} $path} rows]} {
        error "OMNIARC-819 $path: $rows"
    }
    foreach row $rows {
        lassign $row corner reason
        if {[llength $row] != 2 || [catch {omniarc::corner::parse $corner}] || [string trim $reason] eq ""} {
            error "OMNIARC-819 $path: row '$row' is not a corner and its reason"
        }
    }
    return $rows
}

proc omniarc::build::library {corner_name cells build_dir {workers 0} {command ""}} {
    variable timings
    set started   [clock milliseconds]
    set settings  [settings $corner_name]
    set build_dir [file normalize $build_dir]
    set lock [omniarc::jobs::hold $build_dir]
    try {
        set header [omniarc::liberty_read::header [omniarc::corner::kit_file typical]]
        set areas  [omniarc::lef::areas [omniarc::corner::kit_file lef] $cells]
        set run    [run_sessions $settings $cells $build_dir $workers]
        set path   [write_library $settings $cells $build_dir $command $run $header $areas]
        dict set timings total [expr {[clock milliseconds] - $started}]
        return $path
    } finally {
        omniarc::jobs::release $lock
    }
}

# ------------------------------------------------------------------------------
# Jobs for other engines
# ------------------------------------------------------------------------------

# One cell's sessions at one corner, as a job of `omniarc-scan jobs`. It
# writes only the cell's netlist, run folders and cache entries, and takes
# no hold on the build folder, because the jobs of other cells run in it at
# the same time. A failed confirmation off the kit's corners is left to the
# later `lib` run, which drops and lists the arc.
proc omniarc::build::characterise_cell {corner_name cell build_dir {workers 0}} {
    variable timings
    set started  [clock milliseconds]
    set settings [settings $corner_name]
    set run [run_sessions $settings [list $cell] [file normalize $build_dir] $workers]
    dict set timings total [expr {[clock milliseconds] - $started}]
    return $run
}

# The grid corners in the order of the defined corners.
proc omniarc::build::grid_job_corners {} {
    set grid [omniarc::corner::grid_corners]
    set corners {}
    foreach name [omniarc::corner::defined] {
        if {$name in $grid} {
            lappend corners $name
        }
    }
    if {[llength $corners] == 0} {
        error "OMNIARC-817 no grid corner: $omniarc::corner::grid_path is missing or records none;\
               run omniarc-scan vmin"
    }
    return $corners
}

proc omniarc::build::shell_word {word} {
    if {[regexp {^[A-Za-z0-9_./,=+:-]+$} $word]} {
        return $word
    }
    return '[string map {' '\\''} $word]'
}

# One shell command a cell and corner, corners outermost. Every corner and
# cell is checked here, so that no line of the list fails on a name.
proc omniarc::build::job_lines {corners cells build_dir} {
    foreach name $corners {
        settings $name
    }
    omniarc::spice::read_file [omniarc::corner::kit_file spice] $cells
    set script [file join $omniarc::top_dir bin omniarc-scan]
    set build  [file normalize $build_dir]
    set lines {}
    foreach corner $corners {
        foreach cell $cells {
            set words [list tclsh $script char --corner $corner --cell $cell --build $build -j 1]
            lappend lines [join [lmap word $words {shell_word $word}]]
        }
    }
    return $lines
}
