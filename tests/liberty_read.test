# ------------------------------------------------------------------------------
# liberty_read.test  Tests of the Liberty reader
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set case_files {}
proc case_text {text} {
    set channel [file tempfile path liberty_case.lib]
    lappend ::case_files $path
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Kit typical library
# ------------------------------------------------------------------------------

test liberty_read-1.1 {kit header units, thresholds and derate} -body {
    set header [omniarc::liberty_read::header $kit_typlib]
    list [dict get $header units time_unit] \
        [dict get $header units capacitive_load_unit] \
        [dict get $header thresholds input_threshold_pct_rise] \
        [dict get $header thresholds output_threshold_pct_fall] \
        [dict get $header thresholds slew_lower_threshold_pct_rise] \
        [dict get $header thresholds slew_upper_threshold_pct_fall] \
        [dict get $header slew_derate_from_library] \
        [dict get $header delay_model]
} -result {1ns {1 pf} 50.0 50.0 20.0 80.0 1.0 table_lookup}

test liberty_read-1.2 {kit delay template has 7 by 7 points} -body {
    set template [dict get [omniarc::liberty_read::header $kit_typlib] templates TIMING_DELAY_7x7ds1]
    list [dict get $template kind] [llength [dict get $template index_1]] \
        [llength [dict get $template index_2]]
} -result {lu_table_template 7 7}

test liberty_read-1.3 {kit max_capacitance of buf_8 X and inv_1 Y} -body {
    set loads [omniarc::liberty_read::max_capacitance $kit_typlib]
    set values [list [dict get $loads sg13g2_buf_8 X] [dict get $loads sg13g2_inv_1 Y]]
    lmap value $values {expr {[string is double -strict $value] && $value > 0}}
} -result {1 1}

test liberty_read-1.4 {kit a21oi_1 Y has three B1 groups with when} -body {
    set pin [dict get [omniarc::liberty_read::cells $kit_typlib] sg13g2_a21oi_1 pins Y]
    set conditional 0
    foreach group [dict get $pin timing] {
        if {[dict get $group related_pin] eq "B1" && [dict get $group when] ne ""} {
            incr conditional
        }
    }
    list $conditional [expr {[dict get $pin function] ne ""}] [dict get $pin direction]
} -result {3 1 output}

test liberty_read-1.5 {kit library reads within 5 s} -body {
    set start [clock milliseconds]
    omniarc::liberty_read::cells $kit_typlib
    expr {[clock milliseconds] - $start < 5000}
} -result 1

# ------------------------------------------------------------------------------
# Hand-written cases
# ------------------------------------------------------------------------------

test liberty_read-2.1 {small library max_capacitance and arcs} -body {
    set path [file join $cases_dir liberty_small.lib]
    list [omniarc::liberty_read::max_capacitance $path] \
        [dict get [omniarc::liberty_read::cells $path] small_inv pins Y timing]
} -result {{small_inv {Y 0.25}} {{related_pin A timing_type combinational timing_sense negative_unate when {} sdf_cond {}}}}

test liberty_read-2.2 {table values are parsed but not kept} -body {
    set tree [omniarc::liberty_read::parse [file join $cases_dir liberty_small.lib]]
    list [string match *values* $tree] [string match *cell_rise* $tree]
} -result {0 1}

test liberty_read-2.3 {comments and continuations between tokens} -body {
    set path [case_text "library (x) \{ /* a \{ b */\n  cell (c) \{ pin (Y) \{ max_capacitance \\\n : 0.1; \}\n \}\n\}\n"]
    omniarc::liberty_read::max_capacitance $path
} -result {c {Y 0.1}}

# ------------------------------------------------------------------------------
# Garbled and missing inputs
# ------------------------------------------------------------------------------

test liberty_read-3.1 {unbalanced brace names the open group} -body {
    omniarc::liberty_read::header [file join $cases_dir liberty_unbalanced.lib]
} -returnCodes error -result {OMNIARC-302 liberty_unbalanced.lib line 2: group 'library' is not closed}

test liberty_read-3.2 {line that is not an attribute} -body {
    omniarc::liberty_read::header [file join $cases_dir liberty_badline.lib]
} -returnCodes error -result {OMNIARC-301 liberty_badline.lib line 36: unparsed statement at 'max_capacitance'}

test liberty_read-3.3 {missing threshold} -body {
    omniarc::liberty_read::header [file join $cases_dir liberty_no_threshold.lib]
} -returnCodes error -result {OMNIARC-306 liberty_no_threshold.lib line 2: library has no numeric slew_upper_threshold_pct_rise}

test liberty_read-3.4 {missing delay template} -body {
    omniarc::liberty_read::header [file join $cases_dir liberty_no_template.lib]
} -returnCodes error -result {OMNIARC-307 liberty_no_template.lib line 2: library has no template TIMING_DELAY_7x7ds1}

test liberty_read-3.5 {missing file} -body {
    omniarc::liberty_read::header [file join $cases_dir liberty_absent.lib]
} -returnCodes error -result {OMNIARC-300 liberty_absent.lib: file not found or not readable}

test liberty_read-3.6 {one closing brace too many} -body {
    omniarc::liberty_read::parse [case_text "library (x) \{\n  a : 1;\n\}\n\}\n"]
} -returnCodes error -match glob -result {OMNIARC-302 * line 4: closing brace without an open group}

test liberty_read-3.7 {attribute without semicolon} -body {
    omniarc::liberty_read::parse [case_text "library (x) \{\n  a : 1\n  b : 2;\n\}\n"]
} -returnCodes error -match glob -result {OMNIARC-301 * line 2: unparsed attribute 'a'}

test liberty_read-3.8 {unclosed argument list} -body {
    omniarc::liberty_read::parse [case_text "library (x) \{\n  cell (c \{\n  \}\n\}\n"]
} -returnCodes error -match glob -result {OMNIARC-301 * line 2: unclosed argument list of 'cell'}

test liberty_read-3.9 {unterminated string} -body {
    omniarc::liberty_read::parse [case_text "library (x) \{\n  a : 1;\n  b : \"2;\n\}\n"]
} -returnCodes error -match glob -result {OMNIARC-301 * line 3: unparsed attribute 'b'}

file delete {*}$case_files
cleanupTests
