# ------------------------------------------------------------------------------
# build.test  Axes, confirmation and the looping table session
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner  [omniarc::corner::parse tt_1p20V_25C]
set scratch [file join /tmp omniarc_build_test_[pid]]
file delete -force $scratch

# Printed values in field order: tries, settled, window, three levels, two
# delays, two transitions and two charges.
set energy  {-2.1E-15 -3.9E-14 0 3.4E-14 1.4E-10 1.2E-09 1.0E-10 1.1E-09 2.1E-09}
set falling [concat {0 1 1E-09 1.2 0.0 1.2 4.1E-11 4.4E-11 2.3E-11 3.0E-11 -4.8E-15 3.6E-15} $energy]
set rising  [concat {0 1 1E-09 0.0 1.2 0.0 4.1E-11 4.4E-11 2.3E-11 3.0E-11 -4.8E-15 3.6E-15} $energy]

proc points_of {key values} {
    dict create $key [dict create values $values failures {} ended 1]
}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

# ------------------------------------------------------------------------------
# Axes
# ------------------------------------------------------------------------------

test build-1.1 {refine keeps every point and adds midpoints} -body {
    rounded [omniarc::axes::refine {0.1 0.2 0.4 1.0}]
} -result {0.1 0.15 0.2 0.3 0.4 0.7 1}

test build-1.2 {refine cuts the first interval in quarters when asked} -body {
    rounded [omniarc::axes::refine {0.1 0.2 0.4 1.0} 4]
} -result {0.1 0.125 0.15 0.175 0.2 0.3 0.4 0.7 1}

test build-1.3 {refine of one point is that point} -body {
    omniarc::axes::refine {0.5}
} -result 0.5

set kinds [dict create \
    combinational [dict create slews {0.1 0.2 0.4} loads {0.25 0.5 1}] \
    enable        [dict create slews {0.1 0.4}     loads {0.125 1}]]

test build-1.4 {axes scale the load fractions to the rated maximum of the output} -body {
    set axes [omniarc::axes::output_axes $kinds 1.0 {sg13g2_inv_1 {Y 0.08}} sg13g2_inv_1 Y]
    list [rounded [dict get $axes slews]] [rounded [dict get $axes loads]] \
         [rounded [dict get $axes enable_slews]] [rounded [dict get $axes enable_loads]]
} -result {{0.1 0.2 0.4} {0.02 0.04 0.08} {0.1 0.4} {0.01 0.08}}

test build-1.5 {axes of a smaller rated load shrink the loads} -body {
    rounded [dict get [omniarc::axes::output_axes $kinds 1.0 {sg13g2_inv_1 {Y 0.02}} sg13g2_inv_1 Y] loads]
} -result {0.005 0.01 0.02}

test build-1.6 {studied axes of buf_8 keep every shipped slew and end at the rated load} -body {
    set kit_header [omniarc::liberty_read::header $kit_typlib]
    set rated      [omniarc::liberty_read::max_capacitance $kit_typlib]
    set studied    [omniarc::axes::studied [file join $top_dir config axes.tcl] [omniarc::axes::config_cells]]
    set axes       [omniarc::axes::output_axes $studied 1.0 $rated sg13g2_buf_8 X]
    set shipped    [dict get $kit_header templates TIMING_DELAY_7x7ds1 index_1]
    set kept {}
    foreach key {slews enable_slews} {
        foreach value $shipped {
            lappend kept [expr {[lsearch -real [dict get $axes $key] $value] >= 0}]
        }
    }
    list [lsort -unique $kept] \
        [expr {abs([lindex [dict get $axes loads] end] - [dict get $rated sg13g2_buf_8 X]) < 1e-12}]
} -result {1 1}

test build-1.7 {an output without a rated load fails} -body {
    omniarc::axes::output_axes $kinds 1.0 {sg13g2_inv_1 {}} sg13g2_inv_1 Y
} -returnCodes error -result {OMNIARC-801 sg13g2_inv_1: no rated max_capacitance for pin Y}

test build-1.8 {a slew factor that is not a positive number fails} -body {
    lmap factor {0 -1.5 abc {}} {
        catch {omniarc::axes::output_axes $kinds $factor {sg13g2_inv_1 {Y 0.08}} sg13g2_inv_1 Y} message
        lindex $message 0
    }
} -result {OMNIARC-816 OMNIARC-816 OMNIARC-816 OMNIARC-816}

test build-1.9 {the slew factor scales only the slews} -body {
    set axes [omniarc::axes::output_axes $kinds 1.5 {sg13g2_inv_1 {Y 0.08}} sg13g2_inv_1 Y]
    list [rounded [dict get $axes slews]] [rounded [dict get $axes loads]] \
         [rounded [dict get $axes enable_slews]]
} -result {{0.15 0.3 0.6} {0.02 0.04 0.08} {0.15 0.6}}

# ------------------------------------------------------------------------------
# Confirmation of one vector
# ------------------------------------------------------------------------------

# The band is 10 % of 1.2 V, so 0.119 V off a rail passes and 0.121 V fails,
# on either side of the rail.
proc verdicts {values sense} {
    set result {}
    foreach {field index} {level_start 3 level_first 4 level_end 5} {
        set rail [lindex $values $index]
        set row {}
        foreach offset {-0.121 -0.119 0.119 0.121} {
            set points [points_of k [lreplace $values $index $index [expr {$rail + $offset}]]]
            if {[catch {omniarc::confirm::vector $points k $::corner $sense} message]} {
                lappend row [lindex $message 0]
            } else {
                lappend row pass
            }
        }
        lappend result $field $row
    }
    return $result
}

test build-2.1 {negative arc: levels inside the band pass, just past it fail} -body {
    verdicts $falling negative_unate
} -result {level_start {OMNIARC-804 pass pass OMNIARC-804} level_first {OMNIARC-804 pass pass OMNIARC-804}\
           level_end {OMNIARC-804 pass pass OMNIARC-804}}

test build-2.2 {positive arc: levels inside the band pass, just past it fail} -body {
    verdicts $rising positive_unate
} -result {level_start {OMNIARC-804 pass pass OMNIARC-804} level_first {OMNIARC-804 pass pass OMNIARC-804}\
           level_end {OMNIARC-804 pass pass OMNIARC-804}}

test build-2.3 {a falling output judged as positive fails at its start} -body {
    omniarc::confirm::vector [points_of k $falling] k $corner positive_unate
} -returnCodes error -result {OMNIARC-804 1.2 V at level_start, 0 V expected}

test build-2.4 {a rising output judged as negative fails at its start} -body {
    omniarc::confirm::vector [points_of k $rising] k $corner negative_unate
} -returnCodes error -result {OMNIARC-804 0 V at level_start, 1.2 V expected}

test build-2.5 {an output that did not settle fails} -body {
    omniarc::confirm::vector [points_of k [lreplace $falling 0 1 24 0]] k $corner negative_unate
} -returnCodes error -result {OMNIARC-706 point k: output did not settle after 24 doublings}

test build-2.6 {a confirmed vector returns its point} -body {
    dict get [omniarc::confirm::vector [points_of k $falling] k $corner negative_unate] delay_second
} -result 4.4E-11

# ------------------------------------------------------------------------------
# Failure text and session lines
# ------------------------------------------------------------------------------

test build-3.1 {failure text names the cell, pins, sense and side vector} -body {
    omniarc::confirm::failure_text [list sg13g2_a21oi_1 {B1 Y {A1 0 A2 1} negative_unate} \
        {OMNIARC-804 1.2 V at level_start, 0 V expected}]
} -result {sg13g2_a21oi_1 B1 to Y (negative_unate) with A1=0 A2=1:\
            OMNIARC-804 1.2 V at level_start, 0 V expected}

test build-3.2 {failure text of a vector without side inputs} -body {
    omniarc::confirm::failure_text [list sg13g2_inv_1 {A Y {} negative_unate} message]
} -result {sg13g2_inv_1 A to Y (negative_unate) with no side inputs: message}

test build-3.3 {failure text of a whole session} -body {
    omniarc::confirm::failure_text [list sg13g2_nand2_1 "" {OMNIARC-802 sg13g2_nand2_1/confirm: exited}]
} -result {sg13g2_nand2_1: OMNIARC-802 sg13g2_nand2_1/confirm: exited}

test build-3.4 {vector keys number the vectors of a cell} -body {
    set vectors {{A Y {B 1} negative_unate} {B Y {A 1} negative_unate}}
    lmap record $vectors {omniarc::deck::vector_key $vectors $record}
} -result {A.Y.v0 B.Y.v1}

test build-3.5 {a session that ngspice failed fails} -body {
    omniarc::build::session_points {lines {} cached 0 status {ngspice exited with an error: x}} c/tables
} -returnCodes error -result {OMNIARC-802 c/tables: ngspice exited with an error: x}

test build-3.6 {an orphan line fails the session} -body {
    omniarc::build::session_points [dict create status ok cached 0 \
        lines {{Error: no such vector v(y)} {omniarc begin k} {omniarc end k}}] c/tables
} -returnCodes error -result {OMNIARC-803 c/tables: Error: no such vector v(y)}

# ------------------------------------------------------------------------------
# Sessions in ngspice
# ------------------------------------------------------------------------------

# One inverter table session over three slews and two loads, and one
# confirmation session of nand2_1, run one after the other.
set prepared  [omniarc::build::prepare_cells $corner {sg13g2_inv_1 sg13g2_nand2_1} $scratch]
set inverter  [dict get $prepared sg13g2_inv_1]
set nand2     [dict get $prepared sg13g2_nand2_1]
set loop_axes [dict create Y [dict create slews {0.05 0.2 0.8} loads {0.005 0.05}]]
set kit_axes  [dict create Y [omniarc::axes::output_axes \
                   [omniarc::axes::studied [file join $top_dir config axes.tcl] [omniarc::axes::config_cells]] \
                   1.0 [omniarc::liberty_read::max_capacitance $kit_typlib] sg13g2_nand2_1 Y]]
set jobs [list \
    [omniarc::build::job inv/tables [file join $scratch runs inv] \
         [omniarc::deck::table_deck sg13g2_inv_1 $inverter $corner $loop_axes {A.Y.v0 1e-9}] \
         [dict get $inverter netlist]] \
    [omniarc::build::job sg13g2_nand2_1/confirm [file join $scratch runs nand2] \
         [omniarc::confirm::deck sg13g2_nand2_1 $nand2 $corner $kit_axes] \
         [dict get $nand2 netlist]]]
set results [omniarc::jobs::run $jobs [file join $scratch cache] 1]

proc loop_tables {} {
    set points [omniarc::build::session_points [dict get $::results inv/tables] inv/tables]
    omniarc::measure::vector_tables A.Y.v0 negative_unate 3 2 $points
}

proc column {matrix index} {
    lmap row $matrix {lindex $row $index}
}

test build-4.1 {the table deck of six points runs in one session} -body {
    set result [dict get $results inv/tables]
    set handle [open [file join $scratch runs inv ngspice.log]]
    set log [read $handle]
    close $handle
    list [dict get $result status] [dict get $result cached] \
        [regexp -all -line {^omniarc point } $log] \
        [file isfile [file join $scratch runs inv .spiceinit]]
} -result {ok 0 6 1}

# A loop that leaves the input source unchanged gives one delay at every slew.
test build-4.2 {loop: delays at a fixed load differ at every slew} -body {
    set tables [loop_tables]
    set result {}
    foreach edge {rise fall} {
        foreach load {0 1} {
            lappend result [llength [lsort -unique -real [column [dict get $tables $edge delay] $load]]]
        }
    }
    set result
} -result {3 3 3 3}

test build-4.3 {loop: delays rise with load at every slew} -body {
    set tables [loop_tables]
    set result {}
    foreach edge {rise fall} {
        foreach row [dict get $tables $edge delay] {
            lappend result [expr {[lindex $row 1] > [lindex $row 0]}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test build-4.4 {loop: transitions rise with load and every entry is positive} -body {
    set tables [loop_tables]
    set result {}
    foreach edge {rise fall} {
        foreach row [dict get $tables $edge transition] {
            lappend result [expr {[lindex $row 1] > [lindex $row 0] && [lindex $row 0] > 0}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test build-4.5 {a second run of the same deck is served by the cache} -body {
    set again [omniarc::jobs::run [lrange $jobs 0 0] [file join $scratch cache] 1]
    list [dict get $again inv/tables cached] \
        [expr {[dict get $again inv/tables lines] eq [dict get $results inv/tables lines]}]
} -result {1 1}

test build-4.6 {nand2_1: both vectors confirm and get a window} -body {
    lassign [omniarc::confirm::run [dict create sg13g2_nand2_1 $nand2] $corner \
                 [dict create sg13g2_nand2_1 $kit_axes] $results] windows failures
    set window_list [dict get $windows sg13g2_nand2_1]
    list $failures [dict keys $window_list] \
        [lsort -unique [lmap {key value} $window_list {expr {$value > 0 && $value < 1e-8}}]]
} -result {{} {A.Y.v0 B.Y.v1} 1}

test build-4.7 {nand2_1: a simulated vector judged with the sense flipped fails} -body {
    set points [omniarc::build::session_points [dict get $results sg13g2_nand2_1/confirm] confirm]
    omniarc::confirm::vector $points B.Y.v1 $corner positive_unate
} -returnCodes error -match glob -result {OMNIARC-804 * V at level_start, 0 V expected}

# ------------------------------------------------------------------------------
# Three-state units
# ------------------------------------------------------------------------------

# Disable fields: tries settled window level_start level_end delay slew pull
# drive leak
proc disable_point_at {level} {
    points_of d [list 0 1 1E-07 $level 1.19 4.8E-09 5.9E-08 390700 3.05E-06 1E-12]
}

test build-6.1 {a driven level just inside 1 % of its rail passes the disable point} -body {
    set unit [dict create kind disable edge rise]
    dict get [omniarc::confirm::driven_point d [disable_point_at 0.0119] $unit $corner] pull
} -result 390700

test build-6.2 {a driven level just past 1 % of its rail fails the disable point} -body {
    set unit [dict create kind disable edge rise]
    omniarc::confirm::driven_point d [disable_point_at 0.0121] $unit $corner
} -returnCodes error -match glob -result {OMNIARC-812 point d: driven output at 0.0121 V*}

test build-6.3 {a falling disable starts from the supply, not from ground} -body {
    set unit [dict create kind disable edge fall]
    omniarc::confirm::driven_point d [disable_point_at 1.1881] $unit $corner
    omniarc::confirm::driven_point d [disable_point_at 1.1879] $unit $corner
} -returnCodes error -match glob -result {OMNIARC-812 point d: driven output at 1.188 V*}

test build-6.4 {an enable arc without a falling data vector is refused} -body {
    set record [list TE_B Z {A 1} negative_unate enable rise]
    omniarc::deck::units [dict create vectors [list $record]]
} -returnCodes error -match glob -result {OMNIARC-811 TE_B.Z: *}

test build-6.5 {two enable vectors for one edge are refused} -body {
    set first  [list EN Z {A 1 B 0} positive_unate enable rise]
    set second [list EN Z {A 1 B 1} positive_unate enable rise]
    omniarc::deck::units [dict create vectors [list $first $second]]
} -returnCodes error -match glob -result {OMNIARC-813 EN to Z: *}

test build-6.6 {an enable unit pairs the rising and falling data vectors} -body {
    set rise [list TE_B Z {A 1} negative_unate enable rise]
    set fall [list TE_B Z {A 0} negative_unate enable fall]
    set unit [lindex [omniarc::deck::units [dict create vectors [list $fall $rise]]] 0]
    list [dict get $unit kind] [dict get $unit key] [lindex [dict get $unit rise] 2] \
        [lindex [dict get $unit fall] 2] [dict get $unit active]
} -result {enable TE_B.Z.enable {A 1} {A 0} 0}

test build-6.7 {slews run up at the first load and down at the next} -body {
    set deck [omniarc::deck::table_deck sg13g2_inv_1 $inverter $corner $loop_axes {A.Y.v0 1e-9}]
    lmap {- key} [regexp -all -inline -line {^echo omniarc begin A\.Y\.v0\.(s\d\.l\d)$} $deck] {set key}
} -result {s0.l0 s1.l0 s2.l0 s2.l1 s1.l1 s0.l1}

# ------------------------------------------------------------------------------
# Profile of the sessions
# ------------------------------------------------------------------------------

proc session {seconds lines {status ok}} {
    dict create lines $lines cached 0 status $status seconds $seconds
}

test build-7.1 {the profile sums seconds, points, time steps and points run again} -body {
    set omniarc::build::profile [dict create]
    omniarc::build::profile_add data [dict create \
        a/tables/x [session 2.5 {{omniarc begin p1} {omniarc point p1 1} {omniarc steps p1 100 0}
                                 {omniarc end p1} {omniarc begin p2} {omniarc point p2 1}
                                 {omniarc steps p2 300 1} {omniarc end p2}}] \
        b/tables/y [session 1.5 {{omniarc begin p3} {omniarc point p3 1} {omniarc end p3}}]]
    omniarc::build::profile_lines
} -result {{data             2 sessions      4.0 s      3 points   200.0 steps a point  50.0 % run again}}

test build-7.2 {a failed session counts its seconds and no point} -body {
    set omniarc::build::profile [dict create]
    omniarc::build::profile_add power [dict create a/power [session 3.0 {} {ngspice exited 1}]]
    omniarc::build::profile_lines
} -result {{power            1 sessions      3.0 s      0 points}}

test build-7.3 {a garbled count of time steps fails} -body {
    set omniarc::build::profile [dict create]
    omniarc::build::profile_add data [dict create a/tables/x \
        [session 1.0 {{omniarc begin p1} {omniarc point p1 1} {omniarc steps p1 x 0} {omniarc end p1}}]]
} -returnCodes error -match glob -result {OMNIARC-510 *}

file delete -force $scratch
cleanupTests
