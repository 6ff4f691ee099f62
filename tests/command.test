# ------------------------------------------------------------------------------
# command.test  Subcommands, options and messages of bin/omniarc-scan
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [file join /tmp omniarc_command_test_[pid]]
file delete -force $scratch

# Exit code and the printed lines, stdout and stderr together.
proc scan {args} {
    set code [catch {exec [info nameofexecutable] [file join $::top_dir bin omniarc-scan] \
                         {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc first_line {text} {
    lindex [split $text \n] 0
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Subcommands
# ------------------------------------------------------------------------------

test command-1.1 {an unknown subcommand is named before the usage} -body {
    lassign [scan frob] status output
    list $status [lrange [split $output \n] 0 1]
} -result {2 {{omniarc-scan: unknown subcommand 'frob'} {usage: omniarc-scan read CELL...}}}

test command-1.2 {no subcommand prints the usage} -body {
    lassign [scan] status output
    list $status [first_line $output]
} -result {2 {usage: omniarc-scan read CELL...}}

test command-1.3 {read and arcs without a cell print the usage} -body {
    lmap subcommand {read arcs} {
        lassign [scan $subcommand] status output
        list $status [first_line $output]
    }
} -result {{2 {usage: omniarc-scan read CELL...}} {2 {usage: omniarc-scan read CELL...}}}

test command-1.4 {a cell without inputs whose output is X says so and is refused} -body {
    scan read sg13g2_tiehi
} -match glob -result {1 {omniarc-scan: OMNIARC-121 sg13g2_tiehi line *: output L_HI is X with no inputs}}

test command-1.5 {the usage names the defined corners} -body {
    lassign [scan] status output
    set lines [split $output \n]
    set index [lsearch -glob $lines "corners:*"]
    lrange $lines $index [expr {$index + 1}]
} -result {{corners: tt_1p20V_25C tt_1p50V_25C ss_1p08V_125C ff_1p32V_m40C (kit)}\
           {         tt_1p20V_m40C tt_1p20V_125C and the grid of config/grid.tcl (recorded slew factor)}}

# ------------------------------------------------------------------------------
# Options of lib
# ------------------------------------------------------------------------------

test command-2.1 {-j refuses every count but a positive whole number} -body {
    lmap count {0 -3 abc 2.5} {
        scan lib --corner tt_1p20V_25C --build $scratch -j $count
    }
} -result {{2 {omniarc-scan: -j takes a positive whole number of sessions, not '0'}}\
           {2 {omniarc-scan: -j takes a positive whole number of sessions, not '-3'}}\
           {2 {omniarc-scan: -j takes a positive whole number of sessions, not 'abc'}}\
           {2 {omniarc-scan: -j takes a positive whole number of sessions, not '2.5'}}}

# The corner is refused after the options are read, before any session.
test command-2.2 {-j 3 is accepted} -body {
    lassign [scan lib --corner tt_9p99V_25C --build $scratch -j 3] status output
    list $status [lindex [split $output] 1]
} -result {1 OMNIARC-408}

test command-2.3 {an empty cell name in --cells is refused} -body {
    lmap list {, sg13g2_inv_1, sg13g2_inv_1,,sg13g2_nand2_1} {
        scan lib --corner tt_1p20V_25C --build $scratch --cells $list
    }
} -result {{2 {omniarc-scan: --cells ',' holds an empty cell name}}\
           {2 {omniarc-scan: --cells 'sg13g2_inv_1,' holds an empty cell name}}\
           {2 {omniarc-scan: --cells 'sg13g2_inv_1,,sg13g2_nand2_1' holds an empty cell name}}}

test command-2.4 {an undefined corner is refused and the build folder stays empty} -body {
    lmap name {tt_9p99V_25C tt_1p20V_26C ff_1p20V_25C} {
        lassign [scan lib --corner $name --build $scratch --cells sg13g2_inv_1] status output
        list $status [lindex [split $output] 1] [file exists $scratch]
    }
} -result {{1 OMNIARC-408 0} {1 OMNIARC-408 0} {1 OMNIARC-408 0}}

# ------------------------------------------------------------------------------
# One small library
# ------------------------------------------------------------------------------

set built [scan lib --corner tt_1p20V_25C --cells sg13g2_inv_1 --build $scratch -j 2]
set lib_dir [file join $scratch lib tt_1p20V_25C]

test command-3.1 {the header records the command line as given and the cells} -body {
    set lines [split [read_text [file join $lib_dir omniarc_sg13g2_tt_1p20V_25C.lib]] \n]
    list [lindex $built 0] [lrange $lines 2 3]
} -result [list 0 [list "  Command: omniarc-scan lib --corner tt_1p20V_25C --cells sg13g2_inv_1\
                         --build $scratch -j 2" "  Cells: sg13g2_inv_1"]]

# The tables and power sessions run side by side, so their lines come in
# either order.
# points of one combinational table on the studied axes
set kinds [omniarc::axes::studied [file join $top_dir config axes.tcl] [omniarc::axes::config_cells]]
set table_points [expr {[llength [dict get $kinds combinational slews]] *
                        [llength [dict get $kinds combinational loads]]}]

test command-3.2 {each session prints its progress line} -body {
    set sessions {}
    set done {}
    foreach line [split [lindex $built 1] \n] {
        if {[regexp {^omniarc-scan: tt_1p20V_25C  sg13g2_inv_1 +(\S+) +(\d+)/(\d+) sessions +(\d+) points +[0-9.]+ s$} \
                 $line -> unit count total points]} {
            lappend sessions [list $unit $total $points]
            lappend done $count
        }
    }
    list [lsort $sessions] [lsort $done]
} -result [list [list [list A.Y.v0 2 $table_points] {confirm 1 1} {power 2 2}] {1 1 2}]

test command-3.3 {the build leaves no lock and no temporary file} -body {
    list [glob -nocomplain -tails -directory $scratch *] [lsort [glob -nocomplain -tails -directory $lib_dir *]]
} -result {{cache lib netlists runs} {dropped.txt omniarc_sg13g2_tt_1p20V_25C.lib}}

test command-3.4 {a second build is served by the cache and says so} -body {
    lassign [scan lib --corner tt_1p20V_25C --cells sg13g2_inv_1 --build $scratch] status output
    list $status [llength [lsearch -all -regexp [split $output \n] { [0-9]+/[0-9]+ sessions .* cached$}]]
} -result {0 4}

# ------------------------------------------------------------------------------
# Options of vmin
# ------------------------------------------------------------------------------

test command-4.1 {a negative temperature is a value, and one off the search is refused} -body {
    lassign [scan vmin --temp -41] status output
    list $status [string trim $output]
} -result {1 {omniarc-scan: OMNIARC-1315 --temp -41: the search runs at -40, 25, 75, 125 C}}

test command-4.2 {an option followed by another option has no value} -body {
    scan vmin --temp --check
} -result {2 {omniarc-scan: --temp needs a value}}

file delete -force $scratch
cleanupTests
