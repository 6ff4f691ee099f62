# ------------------------------------------------------------------------------
# histogram.tcl  Errors of the timing tables against the kit's
# ------------------------------------------------------------------------------

package require json

namespace eval omniarc::histogram {
    variable header {cell arc timing_type table index own_ps kit_ps}
    variable kinds  {cell_rise cell_fall rise_transition fall_transition}

    # Bin edges in percent. A value on an edge falls in the bin above it.
    variable edges  {1 2 5 10 20 50}
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

proc omniarc::histogram::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "OMNIARC-1007 median of no value"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2 == 1} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# Nearest rank: the value at rank ceil(0.9 n) of the ascending list, counted
# in whole numbers so that no rounding of 0.9 n moves the rank.
proc omniarc::histogram::percentile_90 {values} {
    set count [llength $values]
    if {$count == 0} {
        error "OMNIARC-1007 90th percentile of no value"
    }
    set rank [expr {(9 * $count + 9) / 10}]
    lindex [lsort -real $values] $rank-1
}

proc omniarc::histogram::worst {values} {
    if {[llength $values] == 0} {
        error "OMNIARC-1007 worst of no value"
    }
    tcl::mathfunc::max {*}$values
}

proc omniarc::histogram::bin {percent} {
    variable edges
    set index 0
    foreach edge $edges {
        if {$percent < $edge} {
            return $index
        }
        incr index
    }
    return $index
}

proc omniarc::histogram::histogram {values} {
    variable edges
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set index [bin $value]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return $counts
}

proc omniarc::histogram::bin_names {} {
    variable edges
    set names {}
    set lower 0
    foreach edge $edges {
        lappend names "$lower-$edge %"
        set lower $edge
    }
    lappend names "$lower % and over"
    return $names
}

# A group whose entries all had a zero reference has no figures, only its
# count of zero references.
proc omniarc::histogram::figures {values} {
    if {[llength $values] == 0} {
        return [dict create count 0 median "" percentile_90 "" worst ""]
    }
    dict create count [llength $values] median [median $values] \
        percentile_90 [percentile_90 $values] worst [worst $values]
}

# Percent. A zero reference gives no ratio, so callers count it apart.
proc omniarc::histogram::relative_error {value reference} {
    if {$reference == 0.0} {
        error "OMNIARC-1006 relative error against a zero reference"
    }
    expr {100.0 * abs($value - $reference) / abs($reference)}
}

# ------------------------------------------------------------------------------
# Reference tables
# ------------------------------------------------------------------------------

# Rows of signoff's reference.CORNER.csv, each {cell arc timing_type table
# index own kit}. Signoff's writer quotes only a field holding a comma or a
# quote, so a quote anywhere marks a row this reader cannot split. Messages
# name the field and never its value, because kit_ps is the kit's.
proc omniarc::histogram::read_reference {path} {
    variable header
    upvar #0 omniarc::decimal_re number_re
    set name [file tail $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "OMNIARC-1001 $name: reference table not found or not readable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne [join $header ,]} {
        error "OMNIARC-1002 $name: the header is not [join $header ,]"
    }

    set rows {}
    set seen [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header] || [string first \" $line] >= 0} {
            error "OMNIARC-1003 $name line $line_number: not [llength $header] plain fields"
        }
        lassign $fields cell arc timing_type table index own kit
        foreach field {cell arc} {
            if {[set $field] eq "" || [regexp {\s} [set $field]]} {
                error "OMNIARC-1003 $name line $line_number: $field is empty or holds a space"
            }
        }
        foreach field {timing_type table} {
            if {![regexp {^[a-z][a-z_]*$} [set $field]]} {
                error "OMNIARC-1003 $name line $line_number: $field is not a lower-case name"
            }
        }
        if {![regexp {^\d+( \d+)*$} $index]} {
            error "OMNIARC-1003 $name line $line_number: index is not a list of whole numbers"
        }
        if {![regexp $number_re $own]} {
            error "OMNIARC-1003 $name line $line_number: own_ps is not a number"
        }
        if {![regexp $number_re $kit]} {
            error "OMNIARC-1003 $name line $line_number: kit_ps is not a number"
        }
        set key [list $cell $arc $timing_type $table $index]
        if {[dict exists $seen $key]} {
            error "OMNIARC-1004 $name line $line_number: entry $key repeats line [dict get $seen $key]"
        }
        dict set seen $key $line_number
        lappend rows [list $cell $arc $timing_type $table $index $own $kit]
    }
    if {[llength $rows] == 0} {
        error "OMNIARC-1005 $name: no entry below the header"
    }
    return $rows
}

# Errors of one corner's rows in percent, by "TABLE TIMING_TYPE" group and
# by cell. An entry with a zero kit value is counted under zero and in its
# group's zero count, and takes no part in any figure.
proc omniarc::histogram::tally {rows} {
    set errors   [dict create]
    set zeros    [dict create]
    set cells    [dict create]
    set every    {}
    set negative 0
    set worst    {}
    foreach row $rows {
        lassign $row cell arc timing_type table index own kit
        set group [list $table $timing_type]
        dict lappend errors $group
        dict incr zeros $group 0
        if {$own < 0.0} {
            incr negative
        }
        if {$kit == 0.0} {
            dict incr zeros $group
            continue
        }
        set error [relative_error $own $kit]
        dict lappend errors $group $error
        dict lappend cells $cell $error
        lappend every $error
        if {$worst eq "" || $error > [dict get $worst error]} {
            set worst [dict create error $error cell $cell arc $arc table $table index $index]
        }
    }
    set groups [dict map {group values} $errors {
        dict create errors $values zero [dict get $zeros $group]
    }]
    set zero [tcl::mathop::+ {*}[dict values $zeros]]
    dict create groups $groups cells $cells every $every zero $zero \
        negative $negative worst $worst
}

# Rows {TABLE TIMING_TYPE ERRORS ZERO}, table kinds in the order of the
# issue and then any other kind by name. Each kind ends with a row of all
# its timing types together.
proc omniarc::histogram::group_rows {groups} {
    variable kinds
    set names  [lsort -unique [lmap group [dict keys $groups] {lindex $group 0}]]
    set others [lmap name $names {expr {$name in $kinds ? [continue] : $name}}]
    set rows {}
    foreach kind [concat $kinds $others] {
        set every {}
        set zero  0
        foreach group [lsort [dict keys $groups]] {
            if {[lindex $group 0] ne $kind} {
                continue
            }
            set errors [dict get $groups $group errors]
            lappend rows [list {*}$group $errors [dict get $groups $group zero]]
            lappend every {*}$errors
            incr zero [dict get $groups $group zero]
        }
        if {$kind in $names} {
            lappend rows [list $kind all $every $zero]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Direct runs
# ------------------------------------------------------------------------------

proc omniarc::histogram::read_report {path} {
    set name [file tail $path]
    if {![file isfile $path] || ![file readable $path]} {
        error "OMNIARC-1008 $name: signoff report not found or not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
        error "OMNIARC-1008 $name: not a JSON object"
    }
    return $report
}

# Errors of table_ps against ngspice_ps of each delay and slew item of the
# arcs check, by "CORNER KIND". An item lists two ngspice values, which
# differ where a table without a when serves several side states, so the
# error against the nearer value is the one reported. The error against
# the first value is kept as well. An item with a zero ngspice value is
# counted under zero, as a zero kit value is.
proc omniarc::histogram::direct_errors {report} {
    upvar #0 omniarc::decimal_re number_re
    if {[catch {dict get $report checks arcs items} items] || [catch {llength $items}]} {
        error "OMNIARC-1009 signoff report: no items of the arcs check"
    }
    set first  [dict create]
    set nearer [dict create]
    set zeros  [dict create]
    set failed [dict create]
    foreach item $items {
        if {[catch {dict get $item name} name]} {
            error "OMNIARC-1010 arcs item without a name"
        }
        set parts [split $name /]
        set kind  [lindex $parts 2]
        if {$kind ni {delay slew}} {
            continue
        }
        if {[llength $parts] ni {5 6} || "" in $parts
                || ([llength $parts] == 6 && ![regexp {^(between|bend[0-9]+)$} [lindex $parts 5]])} {
            error "OMNIARC-1010 arcs item $name: not CELL/CORNER/$kind/ARC/EDGE\[/between|/bendN\]"
        }
        if {[catch {dict get $item table_ps} table] || ![regexp $number_re $table]} {
            error "OMNIARC-1010 arcs item $name: table_ps is missing or not a number"
        }
        if {[catch {dict get $item ngspice_ps} values] || [catch {llength $values} count]
                || $count == 0} {
            error "OMNIARC-1010 arcs item $name: ngspice_ps is missing or empty"
        }
        foreach value $values {
            if {![regexp $number_re $value]} {
                error "OMNIARC-1010 arcs item $name: ngspice_ps holds a value that is not a number"
            }
        }

        set key [list [lindex $parts 1] $kind]
        dict lappend first  $key
        dict lappend nearer $key
        dict incr zeros  $key 0
        dict incr failed $key 0
        if {![catch {dict get $item status} status] && $status eq "fail"} {
            dict incr failed $key
        }
        if {[llength [lmap value $values {expr {$value == 0.0 ? 1 : [continue]}}]] > 0} {
            dict incr zeros $key
            continue
        }
        set errors [lmap value $values {relative_error $table $value}]
        dict lappend first  $key [lindex $errors 0]
        dict lappend nearer $key [tcl::mathfunc::min {*}$errors]
    }
    if {[dict size $first] == 0} {
        error "OMNIARC-1009 signoff report: no delay or slew item in the arcs check"
    }
    dict map {key errors} $first {
        dict create first $errors nearer [dict get $nearer $key] \
            zero [dict get $zeros $key] failed [dict get $failed $key]
    }
}

# The medians that signoff itself records, by corner, as {KIND PERCENT ...}.
proc omniarc::histogram::signoff_medians {report} {
    set result [dict create]
    if {[catch {dict get $report figures} figures]} {
        return $result
    }
    dict for {name value} $figures {
        if {[regexp {^kit_median_error_(.+)_([a-z]+)_pct$} $name -> corner kind]} {
            dict lappend result $corner $kind $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Collection
# ------------------------------------------------------------------------------

# tcllib's sha256 takes seconds a file in pure Tcl, so coreutils hashes.
proc omniarc::histogram::file_sha256 {path} {
    if {[auto_execok sha256sum] eq ""} {
        error "OMNIARC-1012 sha256sum not found"
    }
    lindex [exec sha256sum $path] 0
}

# Everything the report shows, read from one signoff folder. Every kit
# corner must have its reference table, because a corner left out would
# read as a corner without error.
proc omniarc::histogram::collect {folder} {
    set corners [dict keys $omniarc::corner::kit_corners]
    set files   {}
    set tallies [dict create]
    foreach corner $corners {
        set path [file join $folder models reference.$corner.csv]
        dict set tallies $corner [tally [read_reference $path]]
        lappend files $path
    }
    set path   [file join $folder report.json]
    set report [read_report $path]
    lappend files $path
    set written [clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1]

    set facts [dict create]
    foreach key {version name verdict} {
        dict set facts $key [expr {[dict exists $report $key] ? [dict get $report $key] : ""}]
    }
    dict create corners $corners files $files tallies $tallies \
        direct [direct_errors $report] medians [signoff_medians $report] \
        facts $facts written $written
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc omniarc::histogram::percent {value} {
    if {$value eq ""} {
        return none
    }
    format %.2f $value
}

proc omniarc::histogram::row {cells} {
    return "| [join $cells { | }] |"
}

# Text columns lead and are left-aligned, figures follow right-aligned.
proc omniarc::histogram::rule {count {text_columns 1}} {
    set columns [concat [lrepeat $text_columns ---] [lrepeat [expr {$count - $text_columns}] ---:]]
    return "|[join $columns |]|"
}

# Signoff names no commit in report.json, so the run is named by the caller
# and the report is not written without that name.
proc omniarc::histogram::report_text {data run command} {
    if {[string trim $run] eq ""} {
        error "OMNIARC-1011 report.json records no commit; name the run with --run TEXT"
    }
    set corners [dict get $data corners]
    set tallies [dict get $data tallies]
    set direct  [dict get $data direct]
    set facts   [dict get $data facts]
    set made    "made by the $run"
    set lines   {}

    # run
    set csv_files [lmap path [lrange [dict get $data files] 0 end-1] {
        omniarc::compare::shown_path $path
    }]
    set json_file [omniarc::compare::shown_path [lindex [dict get $data files] end]]
    lappend lines "<!-- Generated by omniarc-scan histograms; do not edit. -->" \
        "# Errors of the timing tables against the kit's" "" \
        "This report is generated by `$command` from the reference tables\
         [join $csv_files {, }] and from the arcs items of $json_file. These files\
         were made by the $run. Signoff [dict get $facts version] wrote report.json at\
         [dict get $data written] by its modification time, under the name\
         [dict get $facts name] with the verdict [dict get $facts verdict], and\
         records no commit of its own." "" \
        "## 1 Scope" "" \
        "The kit's tables come from another tool and another extraction, so they are a\
         reference and not the truth. The errors against them show where the two\
         characterisations part. The project's own accuracy is held to direct ngspice\
         runs by the arcs check of signoff, whose errors section 7 gives." "" \
        "No value of the kit's tables appears in this report, only errors against them." \
        "" \
        "The following table gives each input file with its SHA-256, so that a reader can\
         tell whether a later run still reads the same files." "" \
        [row {file SHA-256}] [rule 2 2]
    foreach path [dict get $data files] {
        lappend lines [row [list [omniarc::compare::shown_path $path] [file_sha256 $path]]]
    }

    # method
    set bins [bin_names]
    lappend lines "" "## 2 Method" "" \
        "The reference check of signoff writes one row for each entry of the project's\
         tables that it compares with the kit's tables, with the project's value and the\
         kit's value in ps. This report reads those rows and nothing else of the kit.\
         The relative error of a row is |own - kit| / |kit|, in percent. A row whose kit\
         value is zero has no relative error. It is counted in the column kit zero and\
         takes no part in any other figure." "" \
        "The median is the middle value of the sorted errors, or the mean of the two\
         middle values for an even count. The 90th percentile is the nearest rank, the\
         value at rank ceil(0.9 n) of the n errors sorted in ascending order. The worst\
         is the largest error. The histogram bins are [join $bins {, }], and an error on\
         an edge falls in the bin above it." ""

    # corners
    lappend lines "## 3 Corners" "" \
        "The following table, $made, gives the errors of all entries at each kit corner,\
         with the median that signoff computed itself from unrounded values. Entries\
         counts the rows with a relative error and kit zero the rows without one. Own\
         below zero counts the rows whose own value is negative." "" \
        [row {corner entries {kit zero} {own below zero} {median (%)} {90th percentile (%)} \
                  {worst (%)} {signoff median (%)}}] \
        [rule 8]
    set worst_lines {}
    foreach corner $corners {
        set tally   [dict get $tallies $corner]
        set figures [figures [dict get $tally every]]
        set signoff {}
        if {[dict exists $data medians $corner]} {
            foreach {kind value} [dict get $data medians $corner] {
                lappend signoff "[format %.4f $value] ($kind)"
            }
        }
        lappend lines [row [list $corner [dict get $figures count] [dict get $tally zero] \
            [dict get $tally negative] [percent [dict get $figures median]] \
            [percent [dict get $figures percentile_90]] [percent [dict get $figures worst]] \
            [expr {[llength $signoff] ? [join $signoff {, }] : "none"}]]]
        set worst [dict get $tally worst]
        if {$worst ne ""} {
            lappend worst_lines "At $corner the worst entry is [dict get $worst cell]\
                [dict get $worst arc] [dict get $worst table] at index\
                [dict get $worst index], [percent [dict get $worst error]] % from the kit."
        }
    }
    lappend lines "" {*}$worst_lines ""

    # groups
    lappend lines "## 4 Table kinds and timing types" "" \
        "The following table, $made, gives the errors of each table kind and timing type\
         at each kit corner. The row all of a table kind takes its timing types\
         together." "" \
        [row {corner table {timing type} entries {kit zero} {median (%)} \
                  {90th percentile (%)} {worst (%)}}] \
        [rule 8 3]
    foreach corner $corners {
        foreach group [group_rows [dict get $tallies $corner groups]] {
            lassign $group table timing_type errors zero
            set figures [figures $errors]
            lappend lines [row [list $corner $table $timing_type [dict get $figures count] $zero \
                [percent [dict get $figures median]] [percent [dict get $figures percentile_90]] \
                [percent [dict get $figures worst]]]]
        }
    }

    # histograms
    lappend lines "" "## 5 Histograms" "" \
        "The following table, $made, counts the entries of each table kind and timing\
         type in each bin of relative error." "" \
        [row [list corner table {timing type} {*}$bins]] [rule [expr {[llength $bins] + 3}] 3]
    foreach corner $corners {
        foreach group [group_rows [dict get $tallies $corner groups]] {
            lassign $group table timing_type errors
            lappend lines [row [list $corner $table $timing_type {*}[histogram $errors]]]
        }
    }

    # cells
    set cells [lsort -unique [concat {*}[lmap corner $corners {
        dict keys [dict get $tallies $corner cells]
    }]]]
    lappend lines "" "## 6 Cells" "" \
        "The following table, $made, gives the median error of each cell's entries in\
         percent at each kit corner." "" \
        [row [list cell {*}$corners]] [rule [expr {[llength $corners] + 1}]]
    foreach cell $cells {
        set medians [lmap corner $corners {
            if {![dict exists $tallies $corner cells $cell]} {
                string cat none
            } else {
                percent [median [dict get $tallies $corner cells $cell]]
            }
        }]
        lappend lines [row [list $cell {*}$medians]]
    }

    # direct runs
    set defined [omniarc::corner::defined]
    set ranked  [lmap key [lsort [dict keys $direct]] {
        set rank [lsearch -exact $defined [lindex $key 0]]
        list [expr {$rank < 0 ? [llength $defined] : $rank}] $key
    }]
    set order [lmap pair [lsort -integer -index 0 $ranked] {lindex $pair 1}]
    lappend lines "" "## 7 Accuracy against direct ngspice runs" "" \
        "The arcs check of signoff simulates chosen entries of the project's libraries\
         directly in ngspice, at grid points and between them, at every corner that\
         signoff times, including the corners that the kit does not ship. report.json\
         gives each delay and slew item its table value and two ngspice values, which\
         differ where a table without a when serves several side states. Signoff's help\
         says that such a delay must be that of the slowest side state. The error of an\
         item is |table - ngspice| / |ngspice| in percent, against the nearer of the two\
         values. An item with a zero ngspice value is counted in the column ngspice zero\
         and takes no part in the errors." "" \
        "The following table, $made, gives these errors, with the items that the check\
         failed." "" \
        [row {corner quantity items {ngspice zero} {median (%)} {worst (%)} failed}] \
        [rule 7 2]
    foreach key $order {
        set entry  [dict get $direct $key]
        set nearer [figures [dict get $entry nearer]]
        lappend lines [row [list {*}$key [dict get $nearer count] [dict get $entry zero] \
            [percent [dict get $nearer median]] [percent [dict get $nearer worst]] \
            [dict get $entry failed]]]
    }
    return [join $lines \n]\n
}

# One line a corner for the command to print.
proc omniarc::histogram::headlines {data} {
    set lines {}
    foreach corner [dict get $data corners] {
        set tally   [dict get $data tallies $corner]
        set figures [figures [dict get $tally every]]
        lappend lines [format "%-14s %6d entries, median %s %%, 90th percentile %s %%, worst %s %%, kit zero %d" \
            $corner [dict get $figures count] [percent [dict get $figures median]] \
            [percent [dict get $figures percentile_90]] [percent [dict get $figures worst]] \
            [dict get $tally zero]]
    }
    return $lines
}
