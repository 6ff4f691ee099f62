# ------------------------------------------------------------------------------
# gridreport.tcl  Report of the sign-off run over every grid corner
# ------------------------------------------------------------------------------

package require json

namespace eval omniarc::gridreport {
    variable kinds  {delay slew capacitance leakage energy}
    variable places {grid between bend}
}

# ------------------------------------------------------------------------------
# Report file
# ------------------------------------------------------------------------------

proc omniarc::gridreport::read_report {path} {
    set shown [omniarc::compare::shown_path $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "OMNIARC-1501 $shown: signoff report not found or not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "OMNIARC-1502 $shown: signoff report is empty"
    }
    if {[catch {omniarc::histogram::read_report $path} report]} {
        error "OMNIARC-1503 $shown: signoff report is not a JSON object"
    }
    check_shape $report $shown
    return $report
}

proc omniarc::gridreport::check_shape {report shown} {
    foreach key {version name verdict checks} {
        if {[catch {dict exists $report $key} present] || !$present} {
            error "OMNIARC-1504 $shown: signoff report has no $key"
        }
    }
    if {[catch {dict size [dict get $report checks]}]} {
        error "OMNIARC-1504 $shown: checks is not an object"
    }
    dict for {check body} [dict get $report checks] {
        foreach key {status seconds items} {
            if {[catch {dict exists $body $key} present] || !$present} {
                error "OMNIARC-1504 $shown: check $check has no $key"
            }
        }
        set index 0
        foreach item [dict get $body items] {
            incr index
            foreach key {name status text} {
                if {[catch {dict exists $item $key} present] || !$present} {
                    error "OMNIARC-1504 $shown: item $index of check $check has no $key"
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Item names
# ------------------------------------------------------------------------------

proc omniarc::gridreport::parse_item {name} {
    set parts [split $name /]
    lassign $parts cell corner kind
    if {[llength $parts] < 4 || "" in $parts || [regexp {\s} $name]
            || ![regexp {^[a-z][a-z_]*$} $kind] || [catch {omniarc::corner::parse $corner}]} {
        error "OMNIARC-1506 arcs item $name: not CELL/CORNER/KIND/..."
    }
    set place ""
    switch -- $kind {
        delay - slew {
            set last [lindex $parts end]
            if {[llength $parts] == 5} {
                set place grid
            } elseif {[llength $parts] == 6 && $last eq "between"} {
                set place between
            } elseif {[llength $parts] == 6 && [regexp {^bend[0-9]+$} $last]} {
                set place bend
            } else {
                error "OMNIARC-1506 arcs item $name: not CELL/CORNER/$kind/ARC/EDGE\[/between|/bendN\]"
            }
        }
        capacitance - leakage - energy {
            if {[llength $parts] != 4} {
                error "OMNIARC-1506 arcs item $name: not CELL/CORNER/$kind/NAME"
            }
        }
    }
    dict create cell $cell corner $corner kind $kind place $place \
        item [join [lrange $parts 2 end] /]
}

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

# Corners in the order of the defined corners, then any other by name. lsort
# is a merge sort and keeps the order of equal ranks.
proc omniarc::gridreport::order {corners} {
    set defined [omniarc::corner::defined]
    set ranked  [lmap corner [lsort -unique $corners] {
        set rank [lsearch -exact $defined $corner]
        list [expr {$rank < 0 ? [llength $defined] : $rank}] $corner
    }]
    lmap pair [lsort -integer -index 0 $ranked] {lindex $pair 1}
}

proc omniarc::gridreport::empty_counts {} {
    variable kinds
    variable places
    set counts [dict create items 0 failed 0 kinds {} places {}]
    foreach kind [concat $kinds other] {
        dict set counts kinds $kind [dict create items 0 failed 0]
    }
    foreach place $places {
        dict set counts places $place [dict create items 0 failed 0]
    }
    return $counts
}

proc omniarc::gridreport::increment {name args} {
    upvar $name counts
    dict set counts {*}$args [expr {[dict get $counts {*}$args] + 1}]
}

# An item whose status is neither pass nor fail stops the count, because it
# would otherwise count as passed.
proc omniarc::gridreport::tally {report} {
    variable kinds
    if {[catch {dict get $report checks arcs items} items] || [llength $items] == 0} {
        error "OMNIARC-1505 signoff report: the arcs check has no item"
    }
    set counts [dict create]
    set failed {}
    foreach item $items {
        set name   [dict get $item name]
        set status [dict get $item status]
        set parsed [parse_item $name]
        if {$status ni {pass fail}} {
            error "OMNIARC-1504 arcs item $name: status $status is neither pass nor fail"
        }
        set corner [dict get $parsed corner]
        set kind   [dict get $parsed kind]
        set place  [dict get $parsed place]
        if {![dict exists $counts $corner]} {
            dict set counts $corner [empty_counts]
        }
        set group [expr {$kind in $kinds ? $kind : "other"}]

        # item counts
        increment counts $corner items
        increment counts $corner kinds $group items
        if {$place ne ""} {
            increment counts $corner places $place items
        }
        if {$status eq "fail"} {
            increment counts $corner failed
            increment counts $corner kinds $group failed
            if {$place ne ""} {
                increment counts $corner places $place failed
            }
            lappend failed [list $corner [dict get $parsed cell] [dict get $parsed item] \
                                [dict get $item text]]
        }
    }

    # corner order
    set corners [order [dict keys $counts]]
    set ordered [dict create]
    foreach corner $corners {
        dict set ordered $corner [dict get $counts $corner]
    }
    set sorted {}
    foreach corner $corners {
        set rows [lmap row $failed {expr {[lindex $row 0] eq $corner ? $row : [continue]}}]
        lappend sorted {*}[lsort -dictionary -index 1 [lsort -dictionary -index 2 $rows]]
    }
    dict create counts $ordered failed $sorted
}

proc omniarc::gridreport::check_rows {report} {
    set rows   {}
    set others {}
    dict for {check body} [dict get $report checks] {
        set items  [dict get $body items]
        set failed [lmap item $items {
            expr {[dict get $item status] eq "fail" ? $item : [continue]}
        }]
        lappend rows [list $check [dict get $body status] [dict get $body seconds] \
                          [llength $items] [llength $failed]]
        if {$check ne "arcs"} {
            foreach item $failed {
                lappend others [list $check [dict get $item name] [dict get $item text]]
            }
        }
    }
    list $rows $others
}

# ------------------------------------------------------------------------------
# Dropped arcs
# ------------------------------------------------------------------------------

proc omniarc::gridreport::read_dropped {path corner} {
    set shown [omniarc::compare::shown_path $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "OMNIARC-1507 $shown: dropped list of $corner not found; every built library writes one"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^dropped:([^:\s]+):([^:\s]+)(?::(\S+))?\s+(\S.*)$} $line -> \
                  named cell arc text]} {
            error "OMNIARC-1508 $shown line $line_number: not dropped:CORNER:CELL\[:ARC\] and a reason"
        }
        if {$named ne $corner} {
            error "OMNIARC-1508 $shown line $line_number: names corner $named, not $corner"
        }
        lappend rows [list $cell $arc $text]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Collection
# ------------------------------------------------------------------------------

proc omniarc::gridreport::configured {grid} {
    set locked [concat [dict keys $omniarc::corner::kit_corners] $omniarc::corner::locked_corners]
    set names  $locked
    foreach name [dict keys [dict get $grid factors]] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

proc omniarc::gridreport::collect {signoff_dir build_dir grid_path} {
    # report
    set path   [file join $signoff_dir report.json]
    set report [read_report $path]
    set tally  [tally $report]
    lassign [check_rows $report] checks others
    set written [clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1]

    set facts [dict create]
    foreach key {version name verdict release not_run} {
        dict set facts $key [expr {[dict exists $report $key] ? [dict get $report $key] : ""}]
    }
    if {[dict exists $report checks arcs notes]} {
        dict set facts notes [dict get $report checks arcs notes]
    } else {
        dict set facts notes {}
    }

    # dropped lists
    set dropped [dict create]
    foreach corner [dict keys [dict get $tally counts]] {
        dict set dropped $corner [read_dropped [file join $build_dir lib $corner dropped.txt] $corner]
    }

    # configuration
    set grid       [omniarc::vmin::read_config $grid_path]
    set configured [configured $grid]
    set missing    [lmap corner $configured {
        expr {[dict exists $tally counts $corner] ? [continue] : $corner}
    }]
    set added [lmap corner $configured {
        expr {[dict exists $grid factors $corner] ? [continue] : $corner}
    }]

    dict create report [omniarc::compare::shown_path $path] \
        dropped_pattern [omniarc::compare::shown_path [file join $build_dir lib CORNER dropped.txt]] \
        grid_path [omniarc::compare::shown_path $grid_path] \
        written $written facts $facts checks $checks others $others \
        counts [dict get $tally counts] failed [dict get $tally failed] dropped $dropped \
        grid $grid configured $configured missing $missing added $added
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc omniarc::gridreport::row {cells} {
    set cells [lmap cell $cells {string map {| \\| \n { }} $cell}]
    return "| [join $cells { | }] |"
}

interp alias {} omniarc::gridreport::rule {} omniarc::histogram::rule

proc omniarc::gridreport::counted {count noun} {
    return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

proc omniarc::gridreport::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc omniarc::gridreport::supplies {grid} {
    set result [dict create]
    foreach name [dict keys [dict get $grid factors]] {
        set corner [omniarc::corner::parse $name]
        dict lappend result [dict get $corner temp] [expr {round([dict get $corner vdd] * 1000.0)}]
    }
    set sorted [dict create]
    foreach temp [lsort -integer [dict keys $result]] {
        dict set sorted $temp [lsort -integer -decreasing [dict get $result $temp]]
    }
    return $sorted
}

# Signoff names no commit in report.json, so the run is named by the caller
# and the report is not written without that name.
proc omniarc::gridreport::report_text {data run command} {
    if {[string trim $run] eq ""} {
        error "OMNIARC-1509 report.json records no commit; name the run with --run TEXT"
    }
    set facts   [dict get $data facts]
    set counts  [dict get $data counts]
    set dropped [dict get $data dropped]
    set grid    [dict get $data grid]
    set corners [dict keys $counts]
    set made    "made by the $run"
    set lines   {}

    # run
    set release [expr {[dict get $facts release] eq "true" ? "with --release" : "without --release"}]
    set not_run [dict get $facts not_run]
    switch -- [llength $not_run] {
        0       {set left_out "left out no check"}
        1       {set left_out "left out the check $not_run"}
        default {set left_out "left out the checks [series $not_run]"}
    }
    lappend lines "<!-- Generated by omniarc-scan gridreport; do not edit. -->" \
        "# Sign-off of the grid corners" "" \
        "This report is generated by `$command` from the files of the $run. It reads\
         [dict get $data report], the dropped lists [dict get $data dropped_pattern] of the\
         corners that it names, and the recorded grid [dict get $data grid_path]." "" \
        "## 1 Run" "" \
        "Signoff [dict get $facts version] wrote report.json at [dict get $data written] by\
         its modification time, under the name [dict get $facts name], and gave the verdict\
         [dict get $facts verdict]. It ran $release and $left_out. report.json records no\
         commit of its own, so the run is named on the command line." "" \
        "The following table gives each check with the status and seconds that signoff\
         printed, the number of its items and the number of those with the status fail." "" \
        [row {check status {seconds (s)} items failed}] [rule 5 2]
    foreach check [dict get $data checks] {
        lappend lines [row $check]
    }
    set notes [dict get $facts notes]
    if {[llength $notes] > 0} {
        lappend lines "" "Signoff notes the following for the arcs check." ""
        foreach note $notes {
            lappend lines "- $note"
        }
    }

    # grid
    set supplies [supplies $grid]
    set bottoms  [dict get $grid bottoms]
    set text "[dict get $data grid_path] records [dict size [dict get $grid factors]] grid corners\
        at [series [dict keys $supplies]] C. The grid of each temperature ends at the lowest\
        supply at which every cell of the list works there, as the search found it."
    lappend lines "" "## 2 Grid" "" $text "" \
        "The following table gives the supplies of the grid at each temperature, with the\
         lowest working supply where the search ran." "" \
        [row {{temperature (C)} {supplies (V)} corners {lowest working supply (mV)}}] [rule 4 2]
    dict for {temp millivolts} $supplies {
        set volts  [lmap value $millivolts {format %.2f [expr {$value / 1000.0}]}]
        set lowest [expr {[dict exists $bottoms $temp] ? [dict get $bottoms $temp] : "not searched"}]
        lappend lines [row [list $temp [join $volts] [llength $millivolts] $lowest]]
    }
    set added [dict get $data added]
    if {[llength $added] > 0} {
        lappend lines "" "The locked file that signoff/omniarc-grid.toml includes adds the kit's\
            corners [series $added], which lie off the grid, so that the configuration names\
            [llength [dict get $data configured]] corners."
    }

    # corners
    set total_items  0
    set total_failed 0
    lappend lines "" "## 3 Results by corner" "" \
        "The following table, $made, gives for each corner of the report the number of its\
         arcs items and of those that failed. The columns delay, slew and capacitance split\
         the failed items by kind, and other holds the failed leakage, energy and any other\
         items. Dropped arcs counts the lines of the corner's dropped.txt." "" \
        [row {corner {arcs items} failed delay slew capacitance other {dropped arcs}}] [rule 8]
    foreach corner $corners {
        set entry [dict get $counts $corner]
        set kinds [dict get $entry kinds]
        set other [expr {[dict get $entry failed] - [dict get $kinds delay failed]
                         - [dict get $kinds slew failed] - [dict get $kinds capacitance failed]}]
        lappend lines [row [list $corner [dict get $entry items] [dict get $entry failed] \
            [dict get $kinds delay failed] [dict get $kinds slew failed] \
            [dict get $kinds capacitance failed] $other [llength [dict get $dropped $corner]]]]
        incr total_items  [dict get $entry items]
        incr total_failed [dict get $entry failed]
    }
    lappend lines "" "In all, the arcs check holds [counted $total_items item] at\
        [counted [llength $corners] corner], and $total_failed of them failed."
    set missing [dict get $data missing]
    if {[llength $missing] == 0} {
        lappend lines "Every corner of the configuration has arcs items in the report."
    } else {
        lappend lines "The report holds no arcs item of [counted [llength $missing] corner] of\
            the configuration, [series $missing]."
    }
    lappend lines "" "The following table, $made, splits the delay and slew items of each corner\
        by place, at a grid point of the table, between grid points, or at a sharp bend." "" \
        [row {corner {grid point} {failed at grid point} between {failed between} bend \
                  {failed at bend}}] [rule 7]
    foreach corner $corners {
        set places [dict get $counts $corner places]
        set cells  [list $corner]
        foreach place {grid between bend} {
            lappend cells [dict get $places $place items] [dict get $places $place failed]
        }
        lappend lines [row $cells]
    }

    # failed items
    lappend lines "" "## 4 Failed items" ""
    set failed [dict get $data failed]
    if {[llength $failed] == 0} {
        lappend lines "No arcs item failed."
    } else {
        lappend lines "The following table, $made, gives every failed arcs item with the text\
            that signoff printed for it." "" \
            [row {corner cell item {signoff text}}] [rule 4 4]
        foreach item $failed {
            lappend lines [row $item]
        }
    }
    set others [dict get $data others]
    if {[llength $others] == 0} {
        lappend lines "" "No item of the other checks failed."
    } else {
        lappend lines "" "The following table gives the failed items of the other checks." "" \
            [row {check item {signoff text}}] [rule 3 3]
        foreach item $others {
            lappend lines [row $item]
        }
    }

    # dropped arcs
    set rows {}
    foreach corner $corners {
        foreach entry [dict get $dropped $corner] {
            lassign $entry cell arc text
            lappend rows [list $corner $cell [expr {$arc eq "" ? "whole cell" : $arc}] $text]
        }
    }
    lappend lines "" "## 5 Dropped arcs" "" \
        "At a corner off the kit the build drops an arc whose vector fails confirmation, and\
         lists it in the corner's dropped.txt. A failed session drops its whole cell."
    if {[llength $rows] == 0} {
        lappend lines "" "No corner of the report dropped an arc."
    } else {
        lappend lines "" "The following table, $made, gives every dropped arc of the corners of\
            the report with the reason that the build recorded." "" \
            [row {corner cell arc reason}] [rule 4 4]
        foreach entry $rows {
            lappend lines [row $entry]
        }
    }
    lappend lines "" {*}[omniarc::vmin::bottoms_lines $grid]
    return [join $lines \n]\n
}

proc omniarc::gridreport::headlines {data} {
    set verdict [dict get $data facts verdict]
    set corners [counted [dict size [dict get $data counts]] corner]
    set lines   [list "verdict $verdict, $corners, [llength [dict get $data failed]] failed arcs items"]
    dict for {corner entry} [dict get $data counts] {
        set kinds [dict get $entry kinds]
        lappend lines [format "%-14s %5d arcs items, %4d failed (delay %d, slew %d,\
                                capacitance %d), %d dropped arcs" \
            $corner [dict get $entry items] [dict get $entry failed] [dict get $kinds delay failed] \
            [dict get $kinds slew failed] [dict get $kinds capacitance failed] \
            [llength [dict get $data dropped $corner]]]
    }
    return $lines
}
