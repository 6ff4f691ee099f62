# ------------------------------------------------------------------------------
# jobs.test  Job list, one cell's sessions and the job makefile
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch  [file join /tmp omniarc_jobs_test_[pid]]
set script   [file join $top_dir bin omniarc-scan]
set makefile [file join $top_dir mk jobs.mk]
file delete -force $scratch
file mkdir $scratch

# Exit code, standard output and standard error of one command line.
proc omniarc_scan_at {script args} {
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] $script {*}$args 2> $errors} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output [string trimright [read_text $errors] \n]]
}

proc omniarc_scan {args} {
    omniarc_scan_at $::script {*}$args
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc read_bytes {path} {
    set handle [open $path rb]
    set bytes [read $handle]
    close $handle
    return $bytes
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Exit code and output of make on a list.
proc make_list {list args} {
    set code [catch {exec make {*}$args -f $::makefile LIST=$list 2>@1} output]
    return [list $code $output]
}

proc job_line {corner cell build} {
    return "tclsh $::script char --corner $corner --cell $cell --build $build -j 1"
}

# ------------------------------------------------------------------------------
# Job list
# ------------------------------------------------------------------------------

set build [file join $scratch build]

test jobs-1.1 {one corner and two cells make two lines, each running char with -j 1} -body {
    omniarc_scan jobs --corner tt_1p20V_25C --cells sg13g2_inv_1,sg13g2_nand2_1 --build $build
} -result [list 0 [join [list [job_line tt_1p20V_25C sg13g2_inv_1 $build] \
                             [job_line tt_1p20V_25C sg13g2_nand2_1 $build]] \n] ""]

test jobs-1.2 {the lines keep the order of --cells} -body {
    lindex [omniarc_scan jobs --corner tt_1p20V_25C --cells sg13g2_nand2_1,sg13g2_inv_1 --build $build] 1
} -result [join [list [job_line tt_1p20V_25C sg13g2_nand2_1 $build] \
                      [job_line tt_1p20V_25C sg13g2_inv_1 $build]] \n]

test jobs-1.3 {without --cells the lines follow config/cells.tcl} -body {
    source [file join $top_dir config cells.tcl]
    set lines [split [lindex [omniarc_scan jobs --corner tt_1p20V_25C --build $build] 1] \n]
    expr {$lines eq [lmap cell $cells {job_line tt_1p20V_25C $cell $build}]}
} -result 1

test jobs-1.4 {a relative build folder is written as an absolute path} -body {
    set here [pwd]
    cd $scratch
    lindex [omniarc_scan jobs --corner tt_1p20V_25C --cells sg13g2_inv_1 --build relative] 1
} -cleanup {
    cd $here
} -result [job_line tt_1p20V_25C sg13g2_inv_1 [file join $scratch relative]]

test jobs-1.5 {--out writes the same lines and names the file on stdout} -body {
    set list [file join $scratch out jobs.txt]
    set result [omniarc_scan jobs --corner tt_1p20V_25C --cells sg13g2_inv_1,sg13g2_nand2_1 --build $build --out $list]
    list {*}$result [read_text $list]
} -result [list 0 "omniarc-scan: wrote [file join $scratch out jobs.txt] (2 jobs)" "" \
               "[job_line tt_1p20V_25C sg13g2_inv_1 $build]\n[job_line tt_1p20V_25C sg13g2_nand2_1 $build]\n"]

# ------------------------------------------------------------------------------
# Grid corners
# ------------------------------------------------------------------------------

# A copy of the code and config/ without grid.tcl stands for a project
# whose grid has not been measured yet.
set project [file join $scratch project]
foreach folder {bin lib config} {
    file mkdir $project
    file copy [file join $top_dir $folder] $project
}
file delete [file join $project config grid.tcl]

test jobs-2.1 {--grid without config/grid.tcl fails, names it and prints no line} -body {
    omniarc_scan_at [file join $project bin omniarc-scan] jobs --grid --build $build
} -result [list 1 "" "omniarc-scan: OMNIARC-817 no grid corner: [file join $project config grid.tcl]\
                      is missing or records none; run omniarc-scan vmin"]

test jobs-2.2 {--grid with a garbled config/grid.tcl fails} -body {
    write_text [file join $project config grid.tcl] "set digest\n"
    lassign [omniarc_scan_at [file join $project bin omniarc-scan] jobs --grid --build $build] status output errors
    list $status $output [lindex [split $errors] 1]
} -cleanup {
    file delete [file join $project config grid.tcl]
} -result {1 {} OMNIARC-1311}

test jobs-2.3 {the grid corners come in the order of the defined corners, whatever their order} -setup {
    set saved [list $omniarc::corner::grid_path $omniarc::corner::grid]
} -body {
    lmap names {{tt_0p80V_25C tt_1p20V_125C tt_1p20V_25C} {tt_1p20V_25C tt_0p80V_25C tt_1p20V_125C}} {
        set omniarc::corner::grid [dict create factors [dict create {*}[concat {*}[lmap name $names {
            list $name {}
        }]]]]
        omniarc::build::grid_job_corners
    }
} -cleanup {
    lassign $saved omniarc::corner::grid_path omniarc::corner::grid
} -result {{tt_1p20V_25C tt_1p20V_125C tt_0p80V_25C} {tt_1p20V_25C tt_1p20V_125C tt_0p80V_25C}}

test jobs-2.4 {a missing grid path fails in the library as well} -setup {
    set saved [list $omniarc::corner::grid_path $omniarc::corner::grid]
    set omniarc::corner::grid_path [file join $scratch missing config grid.tcl]
    set omniarc::corner::grid ""
} -body {
    omniarc::build::grid_job_corners
} -cleanup {
    lassign $saved omniarc::corner::grid_path omniarc::corner::grid
} -returnCodes error -result "OMNIARC-817 no grid corner: [file join $scratch missing config grid.tcl]\
                             is missing or records none; run omniarc-scan vmin"

# ------------------------------------------------------------------------------
# Garbled arguments
# ------------------------------------------------------------------------------

test jobs-3.1 {jobs refuses a missing or doubled corner, a stray word and a bad cell list} -body {
    lmap arguments [list {} {--cells sg13g2_inv_1} {--grid --corner tt_1p20V_25C} \
                        {--corner tt_1p20V_25C extra} {--corner tt_1p20V_25C --cells} \
                        {--corner tt_1p20V_25C --cells sg13g2_inv_1,,sg13g2_nand2_1}] {
        lassign [omniarc_scan jobs {*}$arguments --build $build] status output errors
        list $status $output [lindex [split $errors \n] 0]
    }
} -result {{2 {} {usage: omniarc-scan read CELL...}} {2 {} {usage: omniarc-scan read CELL...}}\
           {2 {} {usage: omniarc-scan read CELL...}} {2 {} {usage: omniarc-scan read CELL...}}\
           {2 {} {omniarc-scan: --cells needs a value}}\
           {2 {} {omniarc-scan: --cells 'sg13g2_inv_1,,sg13g2_nand2_1' holds an empty cell name}}}

test jobs-3.2 {an undefined corner, a wrong kit's corner or an unknown cell writes no list} -body {
    set list [file join $scratch refused jobs.txt]
    lmap arguments {{--corner tt_9p99V_25C} {--corner nokit_1p20V_25C} {--corner tt_1p20V_25C --cells nokit_inv_1}} {
        lassign [omniarc_scan jobs {*}$arguments --build $build --out $list] status output errors
        list $status $output [lindex [split $errors] 1] [file exists $list]
    }
} -result {{1 {} OMNIARC-408 0} {1 {} OMNIARC-401 0} {1 {} OMNIARC-102 0}}

test jobs-3.3 {char refuses a missing corner or cell, a stray word and a bad count} -body {
    lmap arguments {{--cell sg13g2_inv_1} {--corner tt_1p20V_25C} {--corner tt_1p20V_25C --cell sg13g2_inv_1 x}
                    {--corner tt_1p20V_25C --cell sg13g2_inv_1 -j 0}} {
        lassign [omniarc_scan char {*}$arguments --build $build] status output errors
        list $status [lindex [split $errors \n] 0]
    }
} -result {{2 {usage: omniarc-scan read CELL...}} {2 {usage: omniarc-scan read CELL...}}\
           {2 {usage: omniarc-scan read CELL...}}\
           {2 {omniarc-scan: -j takes a positive whole number of sessions, not '0'}}}

test jobs-3.4 {char of an undefined corner or an unknown cell fails before writing anything} -body {
    lmap arguments {{--corner tt_9p99V_25C --cell sg13g2_inv_1} {--corner tt_1p20V_25C --cell nokit_inv_1}} {
        set refused [file join $scratch refused_char]
        lassign [omniarc_scan char {*}$arguments --build $refused] status output errors
        list $status [lindex [split $errors] 1] [file exists $refused]
    }
} -result {{1 OMNIARC-408 0} {1 OMNIARC-102 0}}

# ------------------------------------------------------------------------------
# Job makefile
# ------------------------------------------------------------------------------

test jobs-4.1 {make runs every line once, skips blank lines and runs none a second time} -body {
    set folder [file join $scratch make_once]
    set out    [file join $folder out.txt]
    set list   [file join $folder jobs.txt]
    write_text $list "echo 1 >> $out\n\necho 3 >> $out\necho 4 >> $out\n"
    set first  [lindex [make_list $list -j 2] 0]
    set second [lindex [make_list $list -j 2] 0]
    list $first $second [lsort [split [string trim [read_text $out]] \n]] \
        [lsort [glob -tails -directory $list.done *]]
} -result {0 0 {1 3 4} {line_1 line_3 line_4}}

test jobs-4.2 {make fails when a line fails, and that line gets no stamp} -body {
    set list [file join $scratch make_fail jobs.txt]
    write_text $list "true\nexit 3\n"
    set code [lindex [make_list $list -j 2] 0]
    list $code [file exists [file join $list.done line_2]]
} -result {1 0}

test jobs-4.3 {make without a list, with a missing list or with an empty list fails} -body {
    set empty [file join $scratch make_empty jobs.txt]
    write_text $empty "\n"
    list [catch {exec make -f $makefile 2>@1}] \
        [lindex [make_list [file join $scratch make_missing jobs.txt]] 0] [lindex [make_list $empty] 0]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# A library from the jobs equals the library of lib
# ------------------------------------------------------------------------------

proc progress_lines {text} {
    lsearch -all -inline -regexp [split $text \n] { [0-9]+/[0-9]+ sessions }
}

set built    [file join $scratch built]
set library  [file join $built lib tt_1p20V_25C omniarc_sg13g2_tt_1p20V_25C.lib]
set lib_args [list lib --corner tt_1p20V_25C --cells sg13g2_inv_1,sg13g2_nand2_1 --build $built -j 2]
set direct   [omniarc_scan {*}$lib_args]
set kept     [expr {[file isfile $library] ? [read_bytes $library] : ""}]
file delete -force $built

# The list runs by make while this process holds the build folder's lock,
# so that a job that took the lock would fail.
set listed   [omniarc_scan jobs --corner tt_1p20V_25C --cells sg13g2_inv_1,sg13g2_nand2_1 --build $built \
                  --out [file join $built jobs.txt]]
set lock     [omniarc::jobs::hold $built]
set made     [make_list [file join $built jobs.txt] -j 2]
set left     [lsort [glob -nocomplain -tails -directory $built *]]
set netlists [lsort [glob -nocomplain -tails -directory [file join $built netlists tt_1p20V_25C] *]]
omniarc::jobs::release $lock
set again    [omniarc_scan {*}$lib_args]

test jobs-5.1 {the first lib run simulates every session} -body {
    set lines [progress_lines [lindex $direct 2]]
    list [lindex $direct 0] [llength $lines] [llength [lsearch -all $lines *cached]] [string length $kept]
} -match glob -result {0 9 0 [1-9]*}

test jobs-5.2 {the jobs run side by side under the held lock and write no library} -body {
    list [lindex $listed 0] [lindex $made 0] $left $netlists
} -result {0 0 {cache jobs.txt jobs.txt.done lock netlists runs} {sg13g2_inv_1.sp sg13g2_nand2_1.sp}}

test jobs-5.3 {lib after the jobs simulates nothing} -body {
    set lines [progress_lines [lindex $again 2]]
    list [lindex $again 0] [llength $lines] [llength [lsearch -all $lines *cached]]
} -result {0 9 9}

test jobs-5.4 {lib after the jobs writes the library byte for byte} -body {
    expr {[file isfile $library] && [read_bytes $library] eq $kept}
} -result 1

# ------------------------------------------------------------------------------
# Failed confirmation of one cell
# ------------------------------------------------------------------------------

# The second vector of sg13g2_nand2_1 is made to fail on top of the real
# judging, and the grid records a slew factor for tt_1p20V_m40C.
proc fail_second_vector {} {
    rename omniarc::confirm::run omniarc::confirm::real_run
    proc omniarc::confirm::run {prepared corner axes_of results} {
        lassign [omniarc::confirm::real_run $prepared $corner $axes_of $results] windows failures
        set record [lindex [dict get $prepared sg13g2_nand2_1 vectors] 1]
        lappend failures [list sg13g2_nand2_1 $record "OMNIARC-804 made to fail"]
        return [list $windows $failures]
    }
}

proc restore_confirmation {} {
    rename omniarc::confirm::run {}
    rename omniarc::confirm::real_run omniarc::confirm::run
}

proc run_folders {build corner} {
    lsort [glob -nocomplain -tails -directory [file join $build runs $corner sg13g2_nand2_1] *]
}

set figure {figure 0.1 cell sg13g2_inv_1 pin Y related_pin A timing_type combinational edge rise}

test jobs-6.1 {at a kit corner a failed confirmation stops the cell before its tables} -setup {
    fail_second_vector
} -body {
    set strict [file join $scratch strict]
    list [catch {omniarc::build::characterise_cell tt_1p20V_25C sg13g2_nand2_1 $strict 2} message] \
        $message [run_folders $strict tt_1p20V_25C] [file exists [file join $strict lib]] \
        [file exists [file join $strict lock]]
} -cleanup {
    restore_confirmation
} -result {1 {OMNIARC-805 tt_1p20V_25C: 1 vectors failed confirmation at a kit corner} {confirm levels} 0 0}

test jobs-6.2 {off the kit a failed confirmation is left to lib and the other sessions run} -setup {
    fail_second_vector
    set saved [list $omniarc::corner::grid_path $omniarc::corner::grid]
    set omniarc::corner::grid [dict create digest [omniarc::vmin::axes_digest] reference $figure \
        factors [dict create tt_1p20V_m40C [dict create k 1.0 above 1.0 slowest $figure]]]
} -body {
    set lenient [file join $scratch lenient]
    set run [omniarc::build::characterise_cell tt_1p20V_m40C sg13g2_nand2_1 $lenient 2]
    list [dict get $run dropped] [dict keys [dict get $run points]] [run_folders $lenient tt_1p20V_m40C] \
        [file exists [file join $lenient lib]] [file exists [file join $lenient lock]]
} -cleanup {
    restore_confirmation
    lassign $saved omniarc::corner::grid_path omniarc::corner::grid
} -result {{{dropped:tt_1p20V_m40C:sg13g2_nand2_1:B-Y@A=1  sg13g2_nand2_1 B to Y (negative_unate) with A=1:\
             OMNIARC-804 made to fail}} sg13g2_nand2_1 {confirm levels power tables_A.Y.v0} 0 0}

file delete -force $scratch
cleanupTests
