# ------------------------------------------------------------------------------
# crossing.test  Threshold crossings read on the cubic of the decks
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work_dir [file join /tmp omniarc-crossing-[pid]]
file mkdir $work_dir

# ------------------------------------------------------------------------------
# Decks around the functions of tables.sp
# ------------------------------------------------------------------------------

# The functions are taken from the template itself, so that the tests judge
# the lines that every table deck runs.
proc template_functions {} {
    set handle [open [file join $::top_dir templates tables.sp]]
    set lines [lsearch -all -inline -glob [split [read $handle] \n] "define *"]
    close $handle
    if {[llength $lines] == 0} {
        error "tables.sp defines no function"
    }
    return [join $lines \n]
}

# Runs BODY after the functions and returns the words of its 'result' line.
proc run_control {name body} {
    set path [file join $::work_dir $name.sp]
    set handle [open $path w]
    puts $handle "* crossing test $name\nv1 a 0 0\nr1 a 0 1k\n.control\nset num_threads=1"
    puts $handle [template_functions]
    puts $handle $body
    puts $handle ".endc\n.end"
    close $handle
    catch {exec ngspice -b $path 2>@1} output
    foreach line [split $output \n] {
        if {[regexp {^result(.*)$} $line -> words]} {
            return [string trim $words]
        }
    }
    error "no result line: $output"
}

# The lines of templates/point.sp that read the first 50 % crossing, with
# NAME for its vector and LEVEL for its threshold.
proc crossing_lines {name level} {
    set handle [open [file join $::top_dir templates point.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set first [lsearch -exact $lines "let at       = knot(half_first, time)"]
    set last  [lsearch -glob $lines "let half_first = half_first + *"]
    if {$first < 0 || $last < $first} {
        error "point.sp reads no 50 % crossing"
    }
    return [string map [list half_first $name HALF $level] [join [lrange $lines $first $last] \n]]
}

# Samples of 1 - exp(-t) or exp(-t) every 0.5 s, with their exact slopes,
# under the names that point.sp reads.
# The level 0.5 lies between the second and third samples at ln 2 s, where
# a straight line between them reads 0.7232 s for the rise.
proc sampled_edge {sense} {
    if {$sense eq "rise"} {
        return "let time = vector(5) * 0.5\nlet wave = 1 - exp(-time)\nlet slope = exp(-time)"
    }
    return "let time = vector(5) * 0.5\nlet wave = exp(-time)\nlet slope = -exp(-time)"
}

proc straight {t0 y0 t1 y1 level} {
    return [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
}

# ------------------------------------------------------------------------------
# Crossings of known edges
# ------------------------------------------------------------------------------

test crossing-1.1 {a rising crossing lies within 0.1 % of the exact time, where a line is 4 % late} -body {
    set line [straight 0.5 [expr {1 - exp(-0.5)}] 1.0 [expr {1 - exp(-1.0)}] 0.5]
    set read [run_control rise "[sampled_edge rise]\nlet x = $line\n[crossing_lines x 0.5]\necho result \$&x"]
    list [expr {abs($read - log(2)) < 0.001 * log(2)}] [expr {$line - log(2) > 0.04 * log(2)}]
} -result {1 1}

test crossing-1.2 {a falling crossing lies within 0.1 % of the exact time} -body {
    set line [straight 0.5 [expr {exp(-0.5)}] 1.0 [expr {exp(-1.0)}] 0.5]
    set read [run_control fall "[sampled_edge fall]\nlet x = $line\n[crossing_lines x 0.5]\necho result \$&x"]
    expr {abs($read - log(2)) < 0.001 * log(2)}
} -result 1

test crossing-1.3 {a slope of the wrong sign moves the crossing by more than the bound} -body {
    set line [straight 0.5 [expr {1 - exp(-0.5)}] 1.0 [expr {1 - exp(-1.0)}] 0.5]
    set read [run_control wrong "[sampled_edge rise]\nlet slope = -slope\nlet x = $line\n[crossing_lines x 0.5]\necho result \$&x"]
    expr {abs($read - log(2)) > 0.01 * log(2)}
} -result 1

test crossing-1.4 {a crossing at a time point returns that time point} -body {
    set level [expr {1 - exp(-1.0)}]
    set read [run_control knot "[sampled_edge rise]\nlet x = 1.0\n[crossing_lines x $level]\necho result \$&x"]
    expr {abs($read - 1.0) < 1e-9}
} -result 1

test crossing-1.5 {a crossing that the measure did not find stays missing after one that it found} -body {
    set line [straight 0.5 [expr {1 - exp(-0.5)}] 1.0 [expr {1 - exp(-1.0)}] 0.5]
    run_control missing "[sampled_edge rise]\nlet x = $line\n[crossing_lines x 0.5]\n[crossing_lines absent 0.6]\necho result \$&absent end"
} -result end

# ------------------------------------------------------------------------------
# Bound of the Newton step
# ------------------------------------------------------------------------------

test crossing-2.1 {a step just outside the interval is held to its ends, one inside is kept} -body {
    set body {}
    foreach {name s} {below -0.001 above 1.001 top 0.999 bottom 0.001} {
        append body "let $name = bounded($s)\n"
    }
    run_control bounded "${body}echo result \$&below \$&above \$&top \$&bottom"
} -result {0 1 0.999 0.001}

file delete -force $work_dir
cleanupTests
