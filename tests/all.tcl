# ------------------------------------------------------------------------------
# all.tcl  Runs every tcltest file and prints the count
# ------------------------------------------------------------------------------

set test_dir [file dirname [file normalize [info script]]]
set passed   0
set failed   0
set skipped  0

# files to run
set files [lsort [glob -nocomplain -directory $test_dir *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $test_dir [file rootname $name].test}]
}

# one interpreter a file
foreach path $files {
    set name [file tail $path]
    set code [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output

    # A file that dies before tcltest prints its totals counts as one failure,
    # so that a crash can never read as a pass.
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> total file_passed file_skipped file_failed]} {
        puts "$name: no totals printed"
        incr failed
        continue
    }
    incr passed  $file_passed
    incr skipped $file_skipped
    incr failed  $file_failed
}

# summary
if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0 || $skipped > 0}]
