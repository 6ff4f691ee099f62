# ------------------------------------------------------------------------------
# all.tcl  Runs every tcltest file and prints the count
# ------------------------------------------------------------------------------

set test_dir [file dirname [file normalize [info script]]]
set passed   0
set failed   0
set skipped  0

# Listed misses: tests that fail and stand in signoff/pending as test:NAME
# rows, with their measured error. They run and print as usual, and fail the
# run only when they pass, because then their row must go.
set listed [dict create]
set pending [file join [file dirname $test_dir] signoff pending]
if {![file isfile $pending]} {
    puts "all.tcl: signoff/pending is missing"
    exit 1
}
set handle [open $pending]
foreach line [split [read $handle] \n] {
    if {[regexp {^test:(\S+)\s+\S} $line -> name]} {
        dict set listed $name 0
    }
}
close $handle
set misses {}

# files to run
set files [lsort [glob -nocomplain -directory $test_dir *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $test_dir [file rootname $name].test}]
}

# One interpreter a file, as many side by side as there are cores. The
# files only read build/, and each writes in a folder named by its process.
set jobs    [exec nproc]
set waiting $files
set running 0
array set outputs {}

proc start_next {} {
    if {[llength $::waiting] == 0} {
        return
    }
    set path [lindex $::waiting 0]
    set ::waiting [lrange $::waiting 1 end]
    set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $path]
    set ::outputs($path) ""
    incr ::running
}

proc collect {channel path} {
    append ::outputs($path) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr ::running -1
    start_next
}

while {$running < $jobs && [llength $waiting] > 0} {
    start_next
}
while {$running > 0} {
    vwait running
}

# results in file order
foreach path $files {
    set name [file tail $path]
    set output [string trimright $outputs($path) \n]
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

    # listed misses of this file
    foreach {-> test_name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $listed $test_name]} {
            dict set listed $test_name 1
            lappend misses $test_name
            incr failed -1
        }
    }
    foreach {-> test_name} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output] {
        if {[dict exists $listed $test_name]} {
            dict set listed $test_name 1
            puts "$name: $test_name passes, so its row test:$test_name must leave signoff/pending"
            incr failed
        }
    }
}

# A listed test that no file ran is a failure of a whole run.
if {[llength $argv] == 0} {
    dict for {test_name seen} $listed {
        if {!$seen} {
            puts "signoff/pending lists test:$test_name, which no test file ran"
            incr failed
        }
    }
}
if {[llength $misses] > 0} {
    puts "listed misses in signoff/pending: [join $misses {, }]"
}

# summary
if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0 || $skipped > 0}]
