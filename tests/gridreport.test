# ------------------------------------------------------------------------------
# gridreport.test  Report of the sign-off run over the grid
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set run     [file join $cases_dir gridreport_run.json]
set sample  [file join $test_dir fixtures gridreport_scratch_bottom.json]
set scratch [file join /tmp omniarc-gridreport-[pid]]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    file join $::cases_dir $name
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The arcs items of the made-up report in its own order or reversed.
proc arcs_report {{reversed 0}} {
    set report [omniarc::gridreport::read_report $::run]
    if {$reversed} {
        dict set report checks arcs items [lreverse [dict get $report checks arcs items]]
    }
    return $report
}

proc arcs_items {items} {
    dict create checks [dict create arcs [dict create status fail seconds 0.1 items $items]]
}

# made-up grid, bottom 450 mV at every temperature
proc grid_file {} {
    set figure    {figure 0.5 cell sg13g2_inv_1 pin Y related_pin A timing_type combinational edge rise}
    set reference [dict create cells {sg13g2_inv_1 sg13g2_nand2_1} \
                       slowest [dict replace $figure figure 0.25]]
    set searches  {}
    set factors   [dict create]
    set cell_searches [dict create]
    foreach temp [omniarc::vmin::grid_temperatures] {
        lappend searches [dict create temp $temp bottom 450 first_fail 440 \
                              reason "transient: sg13g2_nand2_1 A.Y.v0: made-up reason"]
        dict set cell_searches sg13g2_inv_1 $temp [dict create bottom 400]
        dict set cell_searches sg13g2_nand2_1 $temp [dict create bottom 450]
        foreach millivolts [omniarc::vmin::grid_supplies 450 $temp] {
            set name [omniarc::corner::name tt [expr {$millivolts / 1000.0}] $temp]
            dict set factors $name [dict create k 1.0 above 1.0 slowest $figure]
        }
    }
    write_file [file join $::scratch grid.tcl] \
        [omniarc::vmin::config_text $searches $cell_searches $factors $reference "omniarc-scan vmin" 0123abcd]
}

# A signoff folder with the made-up report and a build folder with the
# dropped lists of its two corners.
proc run_folder {name} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder signoff]
    file copy -force $::run [file join $folder signoff report.json]
    write_file [file join $folder build lib tt_0p55V_m40C dropped.txt] [join {
        "dropped:tt_0p55V_m40C:sg13g2_ebufn_2:TE_B-Z@A=1  sg13g2_ebufn_2 TE_B to Z disable (positive_unate) with A=1: made-up reason"
        ""
        "dropped:tt_0p55V_m40C:sg13g2_mux2_1  sg13g2_mux2_1: made-up session failure"
        ""
    } \n]
    write_file [file join $folder build lib tt_1p20V_25C dropped.txt] ""
    return $folder
}

proc collect_run {folder} {
    omniarc::gridreport::collect [file join $folder signoff] [file join $folder build] \
        [file join $::scratch grid.tcl]
}

grid_file

# ------------------------------------------------------------------------------
# Item names
# ------------------------------------------------------------------------------

test gridreport-1.1 {a delay item at a grid point} -body {
    omniarc::gridreport::parse_item sg13g2_inv_1/tt_1p20V_25C/delay/A-Y/rise
} -result {cell sg13g2_inv_1 corner tt_1p20V_25C kind delay place grid item delay/A-Y/rise}

test gridreport-1.2 {slew items between grid points and at a bend} -body {
    lmap name {sg13g2_inv_1/tt_0p22V_m40C/slew/A-Y/fall/between
               sg13g2_ebufn_2/tt_0p22V_m40C/slew/TE_B-Z~neg/rise/bend3} {
        dict get [omniarc::gridreport::parse_item $name] place
    }
} -result {between bend}

test gridreport-1.3 {capacitance, leakage, energy and other kinds have no place} -body {
    lmap name {sg13g2_ebufn_2/tt_0p22V_m40C/capacitance/TE_B sg13g2_inv_1/tt_0p22V_m40C/leakage/mean
               sg13g2_inv_1/tt_0p22V_m40C/energy/A sg13g2_inv_1/tt_0p22V_m40C/setup/D-CLK/rise} {
        set parsed [omniarc::gridreport::parse_item $name]
        list [dict get $parsed kind] [dict get $parsed place]
    }
} -result {{capacitance {}} {leakage {}} {energy {}} {setup {}}}

test gridreport-1.4 {a name of three parts fails} -body {
    omniarc::gridreport::parse_item sg13g2_inv_1/tt_1p20V_25C/leakage
} -returnCodes error -result {OMNIARC-1506 arcs item sg13g2_inv_1/tt_1p20V_25C/leakage: not CELL/CORNER/KIND/...}

test gridreport-1.5 {a delay item without its edge fails} -body {
    omniarc::gridreport::parse_item sg13g2_inv_1/tt_1p20V_25C/delay/A-Y
} -returnCodes error -match glob -result {OMNIARC-1506 arcs item sg13g2_inv_1/tt_1p20V_25C/delay/A-Y: not *}

test gridreport-1.6 {a place that is neither between nor a bend fails} -body {
    lmap name {sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/rise/middle sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/rise/bend
               sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/rise/between/bend1} {
        catch {omniarc::gridreport::parse_item $name} message
        lindex $message 0
    }
} -result {OMNIARC-1506 OMNIARC-1506 OMNIARC-1506}

test gridreport-1.7 {a capacitance item of five parts fails} -body {
    omniarc::gridreport::parse_item sg13g2_inv_1/tt_1p20V_25C/capacitance/A/rise
} -returnCodes error \
  -result {OMNIARC-1506 arcs item sg13g2_inv_1/tt_1p20V_25C/capacitance/A/rise: not CELL/CORNER/capacitance/NAME}

test gridreport-1.8 {a garbled corner, an empty part and a space fail} -body {
    lmap name {sg13g2_inv_1/tt_022V_m40C/delay/A-Y/rise sg13g2_inv_1//delay/A-Y/rise
               {sg13g2_inv_1/tt_1p20V_25C/delay/A-Y/rise between}} {
        catch {omniarc::gridreport::parse_item $name} message
        lindex $message 0
    }
} -result {OMNIARC-1506 OMNIARC-1506 OMNIARC-1506}

# ------------------------------------------------------------------------------
# Report file
# ------------------------------------------------------------------------------

test gridreport-2.1 {checks in signoff's order with seconds as printed and item counts} -body {
    lindex [omniarc::gridreport::check_rows [arcs_report]] 0
} -result {{lock pass 0.0 1 0} {logic fail 2.50 2 1} {arcs fail 4.30 14 7} {reference n/a 0.0 0 0}}

test gridreport-2.2 {failed items of the other checks are kept with their text} -body {
    lindex [omniarc::gridreport::check_rows [arcs_report]] 1
} -result {{logic sg13g2_inv_1/tt_0p55V_m40C/liberty/Y {made up: Y stays at 0.31 V}}}

test gridreport-2.3 {a missing report fails} -body {
    omniarc::gridreport::read_report [file join $scratch nothing report.json]
} -returnCodes error \
  -result "OMNIARC-1501 [file join $scratch nothing report.json]: signoff report not found or not readable"

test gridreport-2.4 {an empty report fails} -body {
    omniarc::gridreport::read_report [case gridreport_empty.json]
} -returnCodes error -result {OMNIARC-1502 tests/cases/gridreport_empty.json: signoff report is empty}

test gridreport-2.5 {a report cut short fails} -body {
    omniarc::gridreport::read_report [case gridreport_garbled.json]
} -returnCodes error -result {OMNIARC-1503 tests/cases/gridreport_garbled.json: signoff report is not a JSON object}

# The array's four words read as a dictionary whose keys are version and
# verdict, so the first key it lacks is name.
test gridreport-2.6 {a JSON array and an object without checks fail} -body {
    set array  [write_file [file join $scratch array.json] {["version", "name", "verdict", "checks"]}]
    set object [write_file [file join $scratch object.json] {{"version": "0.0", "name": "x", "verdict": "FAIL"}}]
    lmap path [list $array $object] {
        catch {omniarc::gridreport::read_report $path} message
        set message
    }
} -result [list "OMNIARC-1504 [file join $scratch array.json]: signoff report has no name" \
                "OMNIARC-1504 [file join $scratch object.json]: signoff report has no checks"]

test gridreport-2.7 {a check without items and an item without a status fail} -body {
    set facts {version 0.0 name x verdict FAIL}
    list [catch {omniarc::gridreport::check_shape [dict create {*}$facts checks {arcs {status fail seconds 1}}] \
                     report.json} first] $first \
         [catch {omniarc::gridreport::check_shape [dict create {*}$facts checks [dict create arcs \
                     [dict create status fail seconds 1 items {{name a/tt_1p20V_25C/leakage/mean text t}}]]] \
                     report.json} second] $second
} -result {1 {OMNIARC-1504 report.json: check arcs has no items}\
           1 {OMNIARC-1504 report.json: item 1 of check arcs has no status}}

test gridreport-2.8 {an arcs item that neither passed nor failed fails} -body {
    omniarc::gridreport::tally [arcs_items {{name sg13g2_inv_1/tt_1p20V_25C/leakage/mean status open text t}}]
} -returnCodes error \
  -result {OMNIARC-1504 arcs item sg13g2_inv_1/tt_1p20V_25C/leakage/mean: status open is neither pass nor fail}

test gridreport-2.9 {a report with no arcs item or no arcs check fails} -body {
    list [catch {omniarc::gridreport::tally [arcs_items {}]} first] $first \
         [catch {omniarc::gridreport::tally [dict create checks {logic {status pass seconds 0 items {}}}]} second] $second
} -result {1 {OMNIARC-1505 signoff report: the arcs check has no item}\
           1 {OMNIARC-1505 signoff report: the arcs check has no item}}

test gridreport-2.10 {a report with an item name that does not parse fails} -body {
    omniarc::gridreport::tally [omniarc::gridreport::read_report [case gridreport_name.json]]
} -returnCodes error -match glob -result {OMNIARC-1506 arcs item sg13g2_inv_1/tt_0p55V_m40C/delay/A-Y: not *}

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

test gridreport-3.1 {items and failures by corner in the defined order, in both orders of the items} -body {
    lmap reversed {0 1} {
        set counts [dict get [omniarc::gridreport::tally [arcs_report $reversed]] counts]
        dict map {corner entry} $counts {list [dict get $entry items] [dict get $entry failed]}
    }
} -result {{tt_1p20V_25C {5 3} tt_0p55V_m40C {9 4}} {tt_1p20V_25C {5 3} tt_0p55V_m40C {9 4}}}

test gridreport-3.2 {items and failures by kind, in both orders of the items} -body {
    lmap reversed {0 1} {
        set counts [dict get [omniarc::gridreport::tally [arcs_report $reversed]] counts]
        dict map {corner entry} $counts {
            lmap {kind figures} [dict get $entry kinds] {
                list $kind [dict get $figures items] [dict get $figures failed]
            }
        }
    }
} -result [lrepeat 2 {tt_1p20V_25C {{delay 2 2} {slew 1 0} {capacitance 1 0} {leakage 1 1} {energy 0 0} {other 0 0}}\
                      tt_0p55V_m40C {{delay 3 1} {slew 3 1} {capacitance 1 1} {leakage 1 0} {energy 1 1} {other 0 0}}}]

test gridreport-3.3 {delay and slew items by place, in both orders of the items} -body {
    lmap reversed {0 1} {
        set counts [dict get [omniarc::gridreport::tally [arcs_report $reversed]] counts]
        dict map {corner entry} $counts {
            lmap {place figures} [dict get $entry places] {
                list $place [dict get $figures items] [dict get $figures failed]
            }
        }
    }
} -result [lrepeat 2 {tt_1p20V_25C {{grid 2 1} {between 1 1} {bend 0 0}}\
                      tt_0p55V_m40C {{grid 2 0} {between 2 0} {bend 2 2}}}]

test gridreport-3.4 {failed items by corner, cell and item, in both orders of the items} -body {
    lmap reversed {0 1} {
        lmap row [dict get [omniarc::gridreport::tally [arcs_report $reversed]] failed] {
            lrange $row 0 2
        }
    }
} -result [lrepeat 2 {{tt_1p20V_25C sg13g2_ebufn_2 delay/A-Z/fall/between}\
                      {tt_1p20V_25C sg13g2_ebufn_2 delay/TE_B-Z~neg/rise}\
                      {tt_1p20V_25C sg13g2_ebufn_2 leakage/mean}\
                      {tt_0p55V_m40C sg13g2_inv_1 capacitance/A}\
                      {tt_0p55V_m40C sg13g2_inv_1 energy/A}\
                      {tt_0p55V_m40C sg13g2_inv_1 slew/A-Y/fall/bend1}\
                      {tt_0p55V_m40C sg13g2_nand2_1 delay/B-Y/fall/bend2}}]

test gridreport-3.5 {corners off the defined list follow by name, in both orders} -body {
    set corners {tt_0p21V_m40C ss_1p08V_125C tt_1p20V_25C tt_0p11V_m40C}
    list [omniarc::gridreport::order $corners] [omniarc::gridreport::order [lreverse $corners]]
} -result [lrepeat 2 {tt_1p20V_25C ss_1p08V_125C tt_0p11V_m40C tt_0p21V_m40C}]

test gridreport-3.6 {signoff's report of the bottom at -40 C} -body {
    set tally [omniarc::gridreport::tally [omniarc::gridreport::read_report $sample]]
    set entry [dict get $tally counts tt_0p22V_m40C]
    list [dict keys [dict get $tally counts]] [dict get $entry items] [dict get $entry failed] \
        [lmap {kind figures} [dict get $entry kinds] {list $kind [dict get $figures items] [dict get $figures failed]}] \
        [lmap {place figures} [dict get $entry places] {list $place [dict get $figures items] [dict get $figures failed]}] \
        [llength [dict get $tally failed]]
} -result {tt_0p22V_m40C 321 15 {{delay 129 8} {slew 129 6} {capacitance 17 1} {leakage 26 0} {energy 20 0} {other 0 0}}\
           {{grid 120 3} {between 120 5} {bend 18 6}} 15}

# ------------------------------------------------------------------------------
# Dropped arcs
# ------------------------------------------------------------------------------

test gridreport-4.1 {dropped arcs and a dropped cell are read, blank lines skipped} -body {
    set folder [run_folder dropped]
    omniarc::gridreport::read_dropped [file join $folder build lib tt_0p55V_m40C dropped.txt] tt_0p55V_m40C
} -result {{sg13g2_ebufn_2 TE_B-Z@A=1 {sg13g2_ebufn_2 TE_B to Z disable (positive_unate) with A=1: made-up reason}}\
           {sg13g2_mux2_1 {} {sg13g2_mux2_1: made-up session failure}}}

test gridreport-4.2 {an empty dropped list holds no arc} -body {
    set folder [run_folder empty]
    omniarc::gridreport::read_dropped [file join $folder build lib tt_1p20V_25C dropped.txt] tt_1p20V_25C
} -result {}

test gridreport-4.3 {a missing dropped list fails} -body {
    omniarc::gridreport::read_dropped [file join $scratch lib tt_1p20V_25C dropped.txt] tt_1p20V_25C
} -returnCodes error -result "OMNIARC-1507 [file join $scratch lib tt_1p20V_25C dropped.txt]: dropped list of\
                              tt_1p20V_25C not found; every built library writes one"

test gridreport-4.4 {a line without a reason fails} -body {
    set path [write_file [file join $scratch garbled dropped.txt] \
        "dropped:tt_0p55V_m40C:sg13g2_inv_1:A-Y@  made up\ndropped:tt_0p55V_m40C:sg13g2_inv_1:A-Y@\n"]
    omniarc::gridreport::read_dropped $path tt_0p55V_m40C
} -returnCodes error -result "OMNIARC-1508 $scratch/garbled/dropped.txt line 2: not dropped:CORNER:CELL\[:ARC\] and a reason"

test gridreport-4.5 {a line of another corner fails} -body {
    set path [write_file [file join $scratch other dropped.txt] \
        "dropped:tt_0p50V_m40C:sg13g2_inv_1:A-Y@  made up\n"]
    omniarc::gridreport::read_dropped $path tt_0p55V_m40C
} -returnCodes error -result "OMNIARC-1508 $scratch/other/dropped.txt line 1: names corner tt_0p50V_m40C, not tt_0p55V_m40C"

# ------------------------------------------------------------------------------
# Collection and report
# ------------------------------------------------------------------------------

test gridreport-5.1 {collection of the made-up run} -body {
    set data [collect_run [run_folder collected]]
    list [dict keys [dict get $data counts]] \
        [dict map {corner rows} [dict get $data dropped] {llength $rows}] \
        [llength [dict get $data configured]] [llength [dict get $data missing]] [dict get $data added] \
        [dict get $data facts verdict]
} -result {{tt_1p20V_25C tt_0p55V_m40C} {tt_1p20V_25C 0 tt_0p55V_m40C 2} 33 31 {ss_1p08V_125C ff_1p32V_m40C} FAIL}

test gridreport-5.2 {a missing dropped list of a corner of the report fails} -body {
    set folder [run_folder undropped]
    file delete [file join $folder build lib tt_0p55V_m40C dropped.txt]
    collect_run $folder
} -returnCodes error -result "OMNIARC-1507 [file join $scratch undropped build lib tt_0p55V_m40C dropped.txt]:\
                              dropped list of tt_0p55V_m40C not found; every built library writes one"

test gridreport-5.3 {a missing report fails the collection} -body {
    set folder [run_folder unreported]
    file delete [file join $folder signoff report.json]
    collect_run $folder
} -returnCodes error -result "OMNIARC-1501 [file join $scratch unreported signoff report.json]:\
                              signoff report not found or not readable"

test gridreport-5.4 {the report names its command, run and files on its first lines} -body {
    set text  [omniarc::gridreport::report_text [collect_run [run_folder head]] "made-up run of the tests" \
                   "omniarc-scan gridreport --run \"made-up run of the tests\""]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] \
        [regexp {^This report is generated by `omniarc-scan gridreport --run "made-up run of the tests"`\
                 from the files of the made-up run of the tests\. } [lindex $lines 3]] \
        [regexp {the dropped lists \S+/head/build/lib/CORNER/dropped.txt of the corners} [lindex $lines 3]]
} -result {{<!-- Generated by omniarc-scan gridreport; do not edit. -->} {# Sign-off of the grid corners} 1 1}

test gridreport-5.5 {the run section gives the verdict and the checks as signoff printed them} -body {
    set text [omniarc::gridreport::report_text [collect_run [run_folder checks]] "made-up run" "omniarc-scan gridreport"]
    list [regexp {under the name made_up_grid, and gave the verdict FAIL\. It ran without --release and left out no check\.} $text] \
        [regexp -line {^\| lock \| pass \| 0.0 \| 1 \| 0 \|$} $text] \
        [regexp -line {^\| logic \| fail \| 2.50 \| 2 \| 1 \|$} $text] \
        [regexp -line {^\| arcs \| fail \| 4.30 \| 14 \| 7 \|$} $text] \
        [regexp -line {^\| reference \| n/a \| 0.0 \| 0 \| 0 \|$} $text] \
        [regexp -line {^- made-up note on the arcs check$} $text]
} -result {1 1 1 1 1 1}

test gridreport-5.6 {the grid section gives the corners and the lowest supply of each temperature} -body {
    set text [omniarc::gridreport::report_text [collect_run [run_folder grid]] "made-up run" "omniarc-scan gridreport"]
    list [regexp {records 31 grid corners at -40, 25, 75 and 125 C\. The grid of each temperature ends} $text] \
        [regexp -line {^\| -40 \| 1.50 1.20 1.00 0.90 0.80 0.70 0.60 0.55 0.50 0.45 \| 10 \| 450 \|$} $text] \
        [regexp -line {^\| 75 \| 0.45 \| 1 \| 450 \|$} $text] \
        [regexp -line {^\| 125 \| 1.50 .* 0.45 \| 10 \| 450 \|$} $text] \
        [regexp {adds the kit's\s+corners ss_1p08V_125C and ff_1p32V_m40C, which lie off the grid, so that the\s+configuration names 33 corners\.} $text]
} -result {1 1 1 1 1}

test gridreport-5.6a {the lowest supplies of each cell and of the list close the report} -body {
    set text [omniarc::gridreport::report_text [collect_run [run_folder lowest]] "made-up run" "omniarc-scan gridreport"]
    list [regexp -line {^## 6 Lowest supply of each cell$} $text] \
        [regexp -line {^\| cell \| -40 C \| 25 C \| 75 C \| 125 C \|$} $text] \
        [regexp -line {^\| sg13g2_inv_1 \| 400 \| 400 \| 400 \| 400 \|$} $text] \
        [regexp -line {^\| the list \| 450 \| 450 \| 450 \| 450 \|$} $text] \
        [regexp -line {^- 75 C, 440 mV: transient: sg13g2_nand2_1 A.Y.v0: made-up reason$} $text] \
        [string match "*<!-- End of the lowest supplies. -->\n" $text]
} -result {1 1 1 1 1 1}

test gridreport-5.6b {the lowest supplies replace their section, end a text without one, and need both markers} -body {
    set begin $omniarc::vmin::section_begin
    set end   $omniarc::vmin::section_end
    set lines [list $begin new $end]
    list [omniarc::vmin::with_section "head\n$begin\nold\n$end\ntail\n" $lines] \
         [omniarc::vmin::with_section "head\n\n" $lines] \
         [catch {omniarc::vmin::with_section "head\n$begin\nold\n" $lines} message] $message \
         [catch {omniarc::vmin::with_section "$end\nhead\n$begin\n" $lines} message] $message
} -result [list "head\n$omniarc::vmin::section_begin\nnew\n$omniarc::vmin::section_end\ntail\n" \
                "head\n\n$omniarc::vmin::section_begin\nnew\n$omniarc::vmin::section_end\n" \
                1 {OMNIARC-1317 the lowest supplies of reports/grid.md lack a marker} \
                1 {OMNIARC-1317 the lowest supplies of reports/grid.md lack a marker}]

test gridreport-5.7 {the corner tables give the hand counts in the defined order} -body {
    set text [omniarc::gridreport::report_text [collect_run [run_folder corners]] "made-up run" "omniarc-scan gridreport"]
    list [regexp -line -all {^\| tt_1p20V_25C \| 5 \| 3 \| 2 \| 0 \| 0 \| 1 \| 0 \|$} $text] \
        [regexp -line -all {^\| tt_0p55V_m40C \| 9 \| 4 \| 1 \| 1 \| 1 \| 1 \| 2 \|$} $text] \
        [expr {[string first "| tt_1p20V_25C | 5" $text] < [string first "| tt_0p55V_m40C | 9" $text]}] \
        [regexp -line -all {^\| tt_1p20V_25C \| 2 \| 1 \| 1 \| 1 \| 0 \| 0 \|$} $text] \
        [regexp -line -all {^\| tt_0p55V_m40C \| 2 \| 0 \| 2 \| 0 \| 2 \| 2 \|$} $text] \
        [regexp {In all, the arcs check holds 14 items at 2 corners, and 7 of them failed\.} $text] \
        [regexp {The report holds no arcs item of 31 corners of\s+the configuration, tt_1p50V_25C, } $text]
} -result {1 1 1 1 1 1 1}

test gridreport-5.8 {every failed item with its text, a bar escaped, and the dropped arcs} -body {
    set text [omniarc::gridreport::report_text [collect_run [run_folder failed]] "made-up run" "omniarc-scan gridreport"]
    set rows [regexp -all -inline -line {^\| tt_\S+ \| sg13g2_\S+ \| \S+ \| made up: .*\|$} $text]
    list [llength $rows] [lindex $rows 0] [lindex $rows 4] \
        [regexp -line {^\| logic \| sg13g2_inv_1/tt_0p55V_m40C/liberty/Y \| made up: Y stays at 0.31 V \|$} $text] \
        [regexp -line {^\| tt_0p55V_m40C \| sg13g2_ebufn_2 \| TE_B-Z@A=1 \| sg13g2_ebufn_2 TE_B to Z disable \(positive_unate\) with A=1: made-up reason \|$} $text] \
        [regexp -line {^\| tt_0p55V_m40C \| sg13g2_mux2_1 \| whole cell \| sg13g2_mux2_1: made-up session failure \|$} $text]
} -result {7 {| tt_1p20V_25C | sg13g2_ebufn_2 | delay/A-Z/fall/between | made up: between of ebufn_2 |}\
           {| tt_0p55V_m40C | sg13g2_inv_1 | energy/A | made up: energy of inv_1 \| with a bar |} 1 1 1}

test gridreport-5.9 {a run of every configured corner that left one check out} -body {
    set data [collect_run [run_folder complete]]
    dict set data missing {}
    dict set data facts not_run {faults}
    set text [omniarc::gridreport::report_text $data "made-up run" "omniarc-scan gridreport"]
    list [regexp {It ran without --release and left out the check faults\.} $text] \
        [regexp -line {^Every corner of the configuration has arcs items in the report\.$} $text]
} -result {1 1}

test gridreport-5.10 {without a run the report is refused} -body {
    omniarc::gridreport::report_text [collect_run [run_folder refused]] "  " "omniarc-scan gridreport"
} -returnCodes error -result {OMNIARC-1509 report.json records no commit; name the run with --run TEXT}

test gridreport-5.11 {one headline for the verdict and one a corner} -body {
    omniarc::gridreport::headlines [collect_run [run_folder headlines]]
} -result {{verdict FAIL, 2 corners, 7 failed arcs items}\
           {tt_1p20V_25C       5 arcs items,    3 failed (delay 2, slew 0, capacitance 0), 0 dropped arcs}\
           {tt_0p55V_m40C      9 arcs items,    4 failed (delay 1, slew 1, capacitance 1), 2 dropped arcs}}

file delete -force $scratch
cleanupTests
