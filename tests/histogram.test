# ------------------------------------------------------------------------------
# histogram.test  Errors against the kit's tables and direct runs
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scan    [file join $top_dir bin omniarc-scan]
set small   [file join $cases_dir histogram_small.csv]
set arcs    [file join $cases_dir histogram_arcs.json]
set scratch [file join /tmp omniarc-histogram-[pid]]
file delete -force $scratch
file mkdir $scratch

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

proc case {name} {
    file join $::cases_dir $name
}

# The exit status of omniarc-scan histograms and what it printed.
proc scan_exit {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::scan histograms {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "none"}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# A signoff folder holding the small table at every kit corner.
proc signoff_folder {name} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder models]
    foreach corner [dict keys $omniarc::corner::kit_corners] {
        file copy -force $::small [file join $folder models reference.$corner.csv]
    }
    file copy -force $::arcs [file join $folder report.json]
    return $folder
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

test histogram-1.1 {median of an odd count in both orders} -body {
    list [omniarc::histogram::median {1 4 7}] [omniarc::histogram::median {7 4 1}]
} -result {4 4}

test histogram-1.2 {median of an even count is the mean of the middle two, in both orders} -body {
    list [omniarc::histogram::median {1 2 5 9}] [omniarc::histogram::median {9 5 2 1}]
} -result {3.5 3.5}

test histogram-1.3 {median sorts by value, not by text} -body {
    list [omniarc::histogram::median {10 9 2}] [omniarc::histogram::median {2 9 10}]
} -result {9 9}

test histogram-1.4 {90th percentile of ten values is the ninth, in both orders} -body {
    list [omniarc::histogram::percentile_90 {1 2 3 4 5 6 7 8 9 10}] \
        [omniarc::histogram::percentile_90 {10 9 8 7 6 5 4 3 2 1}]
} -result {9 9}

test histogram-1.5 {90th percentile of eleven values is the tenth, in both orders} -body {
    set values {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5 10.5}
    list [omniarc::histogram::percentile_90 $values] \
        [omniarc::histogram::percentile_90 [lreverse $values]]
} -result {9.5 9.5}

test histogram-1.6 {90th percentile of three values is the greatest, in both orders} -body {
    list [omniarc::histogram::percentile_90 {3 1 5}] [omniarc::histogram::percentile_90 {5 1 3}]
} -result {5 5}

test histogram-1.7 {90th percentile of twenty values is the eighteenth} -body {
    set values {}
    for {set value 20} {$value >= 1} {incr value -1} {
        lappend values $value
    }
    omniarc::histogram::percentile_90 $values
} -result 18

test histogram-1.8 {worst is the greatest, in both orders} -body {
    list [omniarc::histogram::worst {0.2 12 3}] [omniarc::histogram::worst {3 12 0.2}]
} -result {12 12}

test histogram-1.9 {statistics of no value fail} -body {
    lmap command {median percentile_90 worst} {
        catch {omniarc::histogram::$command {}} message
        set message
    }
} -result {{OMNIARC-1007 median of no value} {OMNIARC-1007 90th percentile of no value}\
           {OMNIARC-1007 worst of no value}}

test histogram-1.10 {figures of no value are empty, not zero} -body {
    omniarc::histogram::figures {}
} -result {count 0 median {} percentile_90 {} worst {}}

test histogram-1.11 {relative error is taken against the reference} -body {
    rounded [list [omniarc::histogram::relative_error 103 100] \
                 [omniarc::histogram::relative_error 100 103] \
                 [omniarc::histogram::relative_error -4 16]]
} -result {3.0000 2.9126 125.0000}

test histogram-1.12 {relative error against a zero reference fails} -body {
    omniarc::histogram::relative_error 5 0
} -returnCodes error -result {OMNIARC-1006 relative error against a zero reference}

# ------------------------------------------------------------------------------
# Bins
# ------------------------------------------------------------------------------

test histogram-2.1 {a value just below an edge stays in the lower bin} -body {
    lmap edge {1 2 5 10 20 50} {omniarc::histogram::bin [expr {$edge - 1e-9}]}
} -result {0 1 2 3 4 5}

test histogram-2.2 {a value on an edge falls in the bin above it} -body {
    lmap edge {1 2 5 10 20 50} {omniarc::histogram::bin $edge}
} -result {1 2 3 4 5 6}

test histogram-2.3 {a value just above an edge falls in the bin above it} -body {
    lmap edge {1 2 5 10 20 50} {omniarc::histogram::bin [expr {$edge + 1e-9}]}
} -result {1 2 3 4 5 6}

test histogram-2.4 {zero and a very large error fall in the end bins} -body {
    list [omniarc::histogram::bin 0] [omniarc::histogram::bin 1e6]
} -result {0 6}

test histogram-2.5 {histogram counts each bin} -body {
    omniarc::histogram::histogram {0.4 3 4 5 10 15 30 150 0.99}
} -result {2 0 2 1 2 1 1}

test histogram-2.6 {bin names follow the edges} -body {
    omniarc::histogram::bin_names
} -result {{0-1 %} {1-2 %} {2-5 %} {5-10 %} {10-20 %} {20-50 %} {50 % and over}}

# ------------------------------------------------------------------------------
# Reference tables
# ------------------------------------------------------------------------------

test histogram-3.1 {the small table is read row by row} -body {
    set rows [omniarc::histogram::read_reference $small]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {8 {sg13g2_inv_1 A-Y combinational cell_rise {0 0} 103 100}\
           {sg13g2_ebufn_2 TE_B-Z three_state_enable cell_rise {0 1} -4 16}}

test histogram-3.2 {errors of the small table, all entries} -body {
    set tally [omniarc::histogram::tally [omniarc::histogram::read_reference $small]]
    set every [dict get $tally every]
    list [rounded $every] [rounded [dict values [omniarc::histogram::figures $every]]] \
        [dict get $tally zero] [dict get $tally negative]
} -result {{3.0000 10.0000 15.0000 0.4000 4.0000 5.0000 30.0000 125.0000}\
           {8.0000 7.5000 125.0000 125.0000} 0 1}

test histogram-3.3 {the worst entry of the small table is named} -body {
    set worst [dict get [omniarc::histogram::tally [omniarc::histogram::read_reference $small]] worst]
    list [dict get $worst cell] [dict get $worst arc] [dict get $worst table] \
        [dict get $worst index] [format %.2f [dict get $worst error]]
} -result {sg13g2_ebufn_2 TE_B-Z cell_rise {0 1} 125.00}

test histogram-3.4 {groups of the small table in the order of the table kinds} -body {
    set tally [omniarc::histogram::tally [omniarc::histogram::read_reference $small]]
    lmap group [omniarc::histogram::group_rows [dict get $tally groups]] {
        lassign $group table timing_type errors zero
        list $table $timing_type [llength $errors] [rounded [omniarc::histogram::median $errors]] $zero
    }
} -result {{cell_rise combinational 3 10.0000 0} {cell_rise three_state_enable 2 77.5000 0}\
           {cell_rise all 5 15.0000 0} {cell_fall combinational 2 2.2000 0}\
           {cell_fall all 2 2.2000 0} {fall_transition combinational 1 5.0000 0}\
           {fall_transition all 1 5.0000 0}}

test histogram-3.5 {per-cell medians of the small table} -body {
    set cells [dict get [omniarc::histogram::tally [omniarc::histogram::read_reference $small]] cells]
    lmap cell [lsort [dict keys $cells]] {
        list $cell [rounded [omniarc::histogram::median [dict get $cells $cell]]]
    }
} -result {{sg13g2_ebufn_2 77.5000} {sg13g2_inv_1 6.5000} {sg13g2_nand2_1 4.5000}}

test histogram-3.6 {histogram of the small table} -body {
    set tally [omniarc::histogram::tally [omniarc::histogram::read_reference $small]]
    omniarc::histogram::histogram [dict get $tally every]
} -result {1 0 2 1 2 1 1}

test histogram-3.7 {a zero kit value is counted apart and kept out of the figures} -body {
    set tally [omniarc::histogram::tally [omniarc::histogram::read_reference [case histogram_zero.csv]]]
    list [rounded [dict get $tally every]] [dict get $tally zero] \
        [lmap group [omniarc::histogram::group_rows [dict get $tally groups]] {
            lassign $group table timing_type errors zero
            list $table $timing_type [llength $errors] $zero
        }]
} -result {3.3333 2 {{cell_rise combinational 1 1} {cell_rise all 1 1}\
           {rise_transition combinational 0 1} {rise_transition all 0 1}}}

test histogram-3.8 {a missing table fails} -body {
    omniarc::histogram::read_reference [file join $scratch nothing.csv]
} -returnCodes error -result {OMNIARC-1001 nothing.csv: reference table not found or not readable}

test histogram-3.9 {a wrong header fails} -body {
    omniarc::histogram::read_reference [case histogram_header.csv]
} -returnCodes error \
  -result {OMNIARC-1002 histogram_header.csv: the header is not cell,arc,timing_type,table,index,own_ps,kit_ps}

test histogram-3.10 {a row short of a field fails} -body {
    omniarc::histogram::read_reference [case histogram_fields.csv]
} -returnCodes error -result {OMNIARC-1003 histogram_fields.csv line 3: not 7 plain fields}

test histogram-3.11 {a kit value that is not a number fails without printing it} -body {
    omniarc::histogram::read_reference [case histogram_number.csv]
} -returnCodes error -result {OMNIARC-1003 histogram_number.csv line 3: kit_ps is not a number}

test histogram-3.12 {a garbled index fails} -body {
    omniarc::histogram::read_reference [case histogram_index.csv]
} -returnCodes error \
  -result {OMNIARC-1003 histogram_index.csv line 3: index is not a list of whole numbers}

test histogram-3.13 {a quoted field fails} -body {
    omniarc::histogram::read_reference [case histogram_quoted.csv]
} -returnCodes error -result {OMNIARC-1003 histogram_quoted.csv line 3: not 7 plain fields}

test histogram-3.14 {a repeated entry fails} -body {
    omniarc::histogram::read_reference [case histogram_repeated.csv]
} -returnCodes error -match glob -result {OMNIARC-1004 histogram_repeated.csv line 3: entry * repeats line 2}

test histogram-3.15 {a table with no entry fails} -body {
    omniarc::histogram::read_reference [case histogram_empty.csv]
} -returnCodes error -result {OMNIARC-1005 histogram_empty.csv: no entry below the header}

# ------------------------------------------------------------------------------
# Direct runs
# ------------------------------------------------------------------------------

test histogram-4.1 {arcs items give errors by corner and quantity} -body {
    set direct [omniarc::histogram::direct_errors [omniarc::histogram::read_report $arcs]]
    lmap key [dict keys $direct] {
        set entry [dict get $direct $key]
        list $key [rounded [dict get $entry first]] [rounded [dict get $entry nearer]] \
            [dict get $entry zero] [dict get $entry failed]
    }
} -result {{{tt_1p20V_25C delay} {2.0000 6.0000 100.0000} {2.0000 6.0000 1.2658} 0 0}\
           {{tt_1p20V_25C slew} 10.0000 8.1967 0 1}\
           {{ss_1p08V_125C delay} 5.0000 5.0000 0 0}\
           {{ss_1p08V_125C slew} {} {} 1 0}}

test histogram-4.2 {figures of the arcs items against the first value} -body {
    set direct [omniarc::histogram::direct_errors [omniarc::histogram::read_report $arcs]]
    rounded [dict values [omniarc::histogram::figures [dict get $direct {tt_1p20V_25C delay} first]]]
} -result {3.0000 6.0000 100.0000 100.0000}

test histogram-4.3 {signoff's own medians are read by corner} -body {
    omniarc::histogram::signoff_medians [omniarc::histogram::read_report $arcs]
} -result {tt_1p20V_25C {plain 2.5}}

test histogram-4.4 {an item with no ngspice value fails} -body {
    omniarc::histogram::direct_errors [omniarc::histogram::read_report [case histogram_arcs_empty.json]]
} -returnCodes error \
  -result {OMNIARC-1010 arcs item sg13g2_inv_1/tt_1p20V_25C/delay/A-Y/rise: ngspice_ps is missing or empty}

test histogram-4.5 {an item name without its edge fails} -body {
    omniarc::histogram::direct_errors [omniarc::histogram::read_report [case histogram_arcs_name.json]]
} -returnCodes error -match glob -result {OMNIARC-1010 arcs item sg13g2_inv_1/tt_1p20V_25C/delay/A-Y: not *}

test histogram-4.6 {a report cut short fails} -body {
    omniarc::histogram::read_report [case histogram_arcs_broken.json]
} -returnCodes error -result {OMNIARC-1008 histogram_arcs_broken.json: not a JSON object}

test histogram-4.7 {a missing report fails} -body {
    omniarc::histogram::read_report [file join $scratch report.json]
} -returnCodes error -result {OMNIARC-1008 report.json: signoff report not found or not readable}

test histogram-4.8 {a report without arcs items fails} -body {
    omniarc::histogram::direct_errors [dict create checks [dict create logic {}]]
} -returnCodes error -result {OMNIARC-1009 signoff report: no items of the arcs check}

test histogram-4.9 {arcs items without a delay or slew item fail} -body {
    omniarc::histogram::direct_errors [dict create checks [dict create arcs [dict create items \
        [list [dict create name sg13g2_inv_1/tt_1p20V_25C/leakage/mean status pass]]]]]
} -returnCodes error -result {OMNIARC-1009 signoff report: no delay or slew item in the arcs check}

test histogram-4.10 {a table value that is not a number fails} -body {
    omniarc::histogram::direct_errors [dict create checks [dict create arcs [dict create items \
        [list [dict create name sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/rise table_ps NaN \
                   ngspice_ps {30 30}]]]]]
} -returnCodes error \
  -result {OMNIARC-1010 arcs item sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/rise: table_ps is missing or not a number}

test histogram-4.11 {an item at a sharp bend counts with the others} -body {
    set direct [omniarc::histogram::direct_errors [dict create checks [dict create arcs [dict create items \
        [list [dict create name sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/rise/bend1 table_ps 33 \
                   ngspice_ps {30}]]]]]]
    rounded [dict get $direct {tt_1p20V_25C slew} first]
} -result 10.0000

test histogram-4.12 {an item with another sixth part fails} -body {
    omniarc::histogram::direct_errors [dict create checks [dict create arcs [dict create items \
        [list [dict create name sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/rise/bent table_ps 33 \
                   ngspice_ps {30}]]]]]
} -returnCodes error -match glob -result {OMNIARC-1010 arcs item sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/rise/bent: not *}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

test histogram-5.1 {without --run the command refuses and writes nothing} -body {
    set folder [signoff_folder refused]
    set out    [file join $scratch refused.md]
    list {*}[scan_exit --signoff $folder --out $out] [file exists $out]
} -result {1 {omniarc-scan: OMNIARC-1011 report.json records no commit; name the run with --run TEXT} 0}

test histogram-5.2 {a missing kit corner fails and writes nothing} -body {
    set folder [signoff_folder missing]
    file delete [file join $folder models reference.ss_1p08V_125C.csv]
    set out [file join $scratch missing.md]
    list {*}[scan_exit --signoff $folder --out $out --run "made-up run"] [file exists $out]
} -result {1 {omniarc-scan: OMNIARC-1001 reference.ss_1p08V_125C.csv: reference table not found or not readable} 0}

test histogram-5.3 {the command writes the report and prints one line a corner} -body {
    set folder [signoff_folder written]
    set out    [file join $scratch written.md]
    lassign [scan_exit --signoff $folder --out $out --run "made-up run of the tests"] status output
    list $status [llength [split $output \n]] [lindex [split $output \n] 1]
} -result {0 5 {omniarc-scan: tt_1p20V_25C        8 entries, median 7.50 %, 90th percentile 125.00 %, worst 125.00 %, kit zero 0}}

test histogram-5.4 {the report names its command and run and states what the kit's tables are} -body {
    set channel [open [file join $scratch written.md] r]
    set text [read $channel]
    close $channel
    list [regexp {generated by `omniarc-scan histograms --signoff \S+ --out \S+ --run "made-up run of the tests"`} $text] \
        [regexp {made by the made-up run of the tests} $text] \
        [regexp {so they are a\s+reference and not the truth} $text] \
        [regexp {held to direct ngspice\s+runs by the arcs check of signoff} $text] \
        [regexp -line {^\| tt_1p20V_25C \| 8 \| 0 \| 1 \| 7.50 \| 125.00 \| 125.00 \| 2.5000 \(plain\) \|$} $text] \
        [regexp -line {^\| tt_1p20V_25C \| delay \| 3 \| 0 \| 2.00 \| 6.00 \| 0 \|$} $text]
} -result {1 1 1 1 1 1}

test histogram-5.5 {no kit value of the table appears in the report} -body {
    set channel [open [file join $scratch written.md] r]
    set words [split [read $channel] " |\n"]
    close $channel
    set rows [omniarc::histogram::read_reference $small]
    lmap row $rows {
        expr {[lindex $row 6] in $words ? [lindex $row 6] : [continue]}
    }
} -result {}

file delete -force $scratch
cleanupTests
