# ------------------------------------------------------------------------------
# vmin.test  Output levels, lowest-supply search and supply grid
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [file join /tmp omniarc_vmin_test_[pid]]
set cache   [file join $scratch cache]
set workers 2
set runs    0
file delete -force $scratch
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc record {cell index vector expected} {
    dict create key $cell.v$index cell $cell instance c0v$index vector $vector expected $expected
}

# ------------------------------------------------------------------------------
# Judging the levels
# ------------------------------------------------------------------------------

set inv_high [record sg13g2_inv_1 0 {A 0} {Y 1}]
set inv_low  [record sg13g2_inv_1 1 {A 1} {Y 0}]

test vmin-1.1 {a 0 output just inside the 10 % band passes, just outside fails} -body {
    lmap level {0.0199 0.0201} {
        dict get [omniarc::vmin::judge 0.2 [list $inv_high $inv_low] [dict create \
            sg13g2_inv_1.v0 {Y 0.2} sg13g2_inv_1.v1 [list Y $level]]] failures
    }
} -result {{} {{sg13g2_inv_1 Y at 0.0201 V with A=1, 0 V expected within 0.0200 V}}}

test vmin-1.2 {a 1 output just inside the 10 % band passes, just outside fails} -body {
    lmap level {0.1801 0.1799} {
        dict get [omniarc::vmin::judge 0.2 [list $inv_high $inv_low] [dict create \
            sg13g2_inv_1.v0 [list Y $level] sg13g2_inv_1.v1 {Y 0.0}]] failures
    }
} -result {{} {{sg13g2_inv_1 Y at 0.1799 V with A=0, 0.2 V expected within 0.0200 V}}}

set nand_records [list \
    [record sg13g2_nand2_1 0 {A 0 B 0} {Y 1}] \
    [record sg13g2_nand2_1 1 {A 0 B 1} {Y 1}] \
    [record sg13g2_nand2_1 3 {A 1 B 1} {Y 0}] \
    $inv_low]

test vmin-1.3 {the worst high is the lowest 1 output, in both orders of the records} -body {
    set levels [dict create sg13g2_nand2_1.v0 {Y 0.195} sg13g2_nand2_1.v1 {Y 0.19} \
                    sg13g2_nand2_1.v3 {Y 0.0} sg13g2_inv_1.v1 {Y 0.0}]
    lmap records [list $nand_records [lreverse $nand_records]] {
        set verdict [omniarc::vmin::judge 0.2 $records $levels]
        list [dict get $verdict high] [dict get $verdict high_at]
    }
} -result {{0.19 {sg13g2_nand2_1.v1 Y}} {0.19 {sg13g2_nand2_1.v1 Y}}}

test vmin-1.4 {the worst low is the highest 0 output, in both orders of the records} -body {
    set levels [dict create sg13g2_nand2_1.v0 {Y 0.2} sg13g2_nand2_1.v1 {Y 0.2} \
                    sg13g2_nand2_1.v3 {Y 0.005} sg13g2_inv_1.v1 {Y 0.012}]
    lmap records [list $nand_records [lreverse $nand_records]] {
        set verdict [omniarc::vmin::judge 0.2 $records $levels]
        list [dict get $verdict low] [dict get $verdict low_at]
    }
} -result {{0.012 {sg13g2_inv_1.v1 Y}} {0.012 {sg13g2_inv_1.v1 Y}}}

test vmin-1.5 {of equal levels the first record is kept} -body {
    set levels [dict create sg13g2_nand2_1.v0 {Y 0.19} sg13g2_nand2_1.v1 {Y 0.19} \
                    sg13g2_nand2_1.v3 {Y 0.01} sg13g2_inv_1.v1 {Y 0.01}]
    lmap records [list $nand_records [lreverse $nand_records]] {
        set verdict [omniarc::vmin::judge 0.2 $records $levels]
        list [dict get $verdict high_at] [dict get $verdict low_at]
    }
} -result {{{sg13g2_nand2_1.v0 Y} {sg13g2_nand2_1.v3 Y}} {{sg13g2_nand2_1.v1 Y} {sg13g2_inv_1.v1 Y}}}

# The floating outputs sit below the driven high and above the driven low,
# so that taking either as a level would show.
test vmin-1.6 {a Z output is neither judged nor taken as a level} -body {
    set records [list $inv_high $inv_low \
        [record sg13g2_ebufn_2 2 {A 1 TE_B 0} {Z Z}] \
        [record sg13g2_ebufn_2 3 {A 1 TE_B 1} {Z Z}] \
        [record sg13g2_ebufn_2 1 {A 0 TE_B 1} {Z Z}]]
    set levels [dict create sg13g2_inv_1.v0 {Y 0.2} sg13g2_inv_1.v1 {Y 0.0} \
                    sg13g2_ebufn_2.v2 {Z 0.1} sg13g2_ebufn_2.v3 {Z 0.05}]
    set verdict [omniarc::vmin::judge 0.2 $records $levels]
    list [dict get $verdict failures] [dict get $verdict high] [dict get $verdict high_at] \
        [dict get $verdict low] [dict get $verdict low_at]
} -result {{} 0.2 {sg13g2_inv_1.v0 Y} 0.0 {sg13g2_inv_1.v1 Y}}

test vmin-1.7 {a missing level of a pin fails} -body {
    omniarc::vmin::judge 0.2 [list $inv_high $inv_low] [dict create sg13g2_inv_1.v0 {Y 0.2}]
} -returnCodes error -result {OMNIARC-1302 levels of sg13g2_inv_1.v1: no level of Y}

test vmin-1.8 {a level of another pin does not stand in for the missing one} -body {
    omniarc::vmin::judge 0.2 [list $inv_high $inv_low] \
        [dict create sg13g2_inv_1.v0 {Y 0.2} sg13g2_inv_1.v1 {A 0.0}]
} -returnCodes error -result {OMNIARC-1302 levels of sg13g2_inv_1.v1: no level of Y}

test vmin-1.9 {no output at 1 fails} -body {
    omniarc::vmin::judge 0.2 [list $inv_low] [dict create sg13g2_inv_1.v1 {Y 0.0}]
} -returnCodes error -result {OMNIARC-1303 no driven output at 1 to take a level from}

test vmin-1.10 {no output at 0 fails} -body {
    omniarc::vmin::judge 0.2 [list $inv_high] [dict create sg13g2_inv_1.v0 {Y 0.2}]
} -returnCodes error -result {OMNIARC-1303 no driven output at 0 to take a level from}

test vmin-1.11 {only Z outputs fail} -body {
    omniarc::vmin::judge 0.2 [list [record sg13g2_ebufn_2 3 {A 1 TE_B 1} {Z Z}]] \
        [dict create sg13g2_ebufn_2.v3 {Z 0.1}]
} -returnCodes error -result {OMNIARC-1303 no driven output at 1 to take a level from}

# ------------------------------------------------------------------------------
# Converging rounds
# ------------------------------------------------------------------------------

# halving toward a fixed point
proc halving {fixed_high fixed_low round high low} {
    lappend ::calls [list $round $high $low]
    dict create \
        high    [expr {$fixed_high + ($high - $fixed_high) / 2.0}] \
        high_at {sg13g2_a21oi_1.v2 Y} \
        low     [expr {$fixed_low + ($low - $fixed_low) / 2.0}] \
        low_at  {sg13g2_nand3b_1.v3 Y} \
        failures {}
}

# one level settled, one drifting
proc drifting {moving round high low} {
    lappend ::calls [list $round $high $low]
    if {$moving eq "high"} {
        set high [expr {$high - 0.001}]
    } else {
        set low [expr {$low + 0.001}]
    }
    dict create high $high high_at {sg13g2_a21oi_1.v2 Y} low $low low_at {sg13g2_nand3b_1.v3 Y} \
        failures {}
}

proc failing_at {last round high low} {
    lappend ::calls [list $round $high $low]
    set failures [expr {$round == $last ? {{sg13g2_nand3b_1 Y outside its band}} : {}}]
    dict create high [expr {$high - 0.01}] high_at {sg13g2_a21oi_1.v2 Y} \
        low [expr {$low + 0.01}] low_at {sg13g2_nand3b_1.v3 Y} failures $failures
}

test vmin-2.1 {levels that settle pass after the rounds they need} -setup {
    set calls {}
} -body {
    set verdict [omniarc::vmin::converge 0.2 {halving 0.18 0.02}]
    list [dict get $verdict pass] [dict get $verdict rounds] [llength $calls] \
        [expr {abs([dict get $verdict high] - 0.18) < 1e-4}] \
        [expr {abs([dict get $verdict low] - 0.02) < 1e-4}]
} -result {1 8 8 1 1}

test vmin-2.2 {the first round runs at the supply and 0 V, the next at the levels before} -setup {
    set calls {}
} -body {
    omniarc::vmin::converge 0.2 {halving 0.18 0.02}
    lrange $calls 0 1
} -result {{1 0.2 0.0} {2 0.19 0.01}}

test vmin-2.3 {the verdict names the inputs of its last round} -setup {
    set calls {}
} -body {
    set verdict [omniarc::vmin::converge 0.2 {halving 0.18 0.02}]
    expr {[list 8 [dict get $verdict input_high] [dict get $verdict input_low]] eq [lindex $calls end]}
} -result 1

test vmin-2.4 {levels that settle at the last round allowed pass} -setup {
    set calls {}
} -body {
    set verdict [omniarc::vmin::converge 1.0 {halving 0.7 0.3}]
    list [dict get $verdict pass] [dict get $verdict rounds] $omniarc::vmin::iterations
} -result {1 12 12}

test vmin-2.5 {levels that need one round more than allowed fail} -setup {
    set calls {}
} -body {
    list [catch {omniarc::vmin::converge 1.0 {halving 0.5 0.5}} message] $message [llength $calls]
} -result {1 {OMNIARC-1304 levels at 1 V did not converge within 12 iterations (limit: iterations of the levels)} 12}

test vmin-2.6 {a moving low fails beside a settled high, and a moving high beside a settled low} -setup {
    set calls {}
} -body {
    lmap moving {low high} {
        catch {omniarc::vmin::converge 0.2 [list drifting $moving]} message
        set message
    }
} -result [lrepeat 2 {OMNIARC-1304 levels at 0.2 V did not converge within 12 iterations (limit: iterations of the levels)}]

test vmin-2.7 {a round with a failure ends the rounds and fails} -setup {
    set calls {}
} -body {
    set verdict [omniarc::vmin::converge 0.2 {failing_at 3}]
    list [dict get $verdict pass] [dict get $verdict rounds] [llength $calls] \
        [dict get $verdict failures]
} -result {0 3 3 {{sg13g2_nand3b_1 Y outside its band}}}

test vmin-2.8 {a failure in the first round fails at once} -setup {
    set calls {}
} -body {
    set verdict [omniarc::vmin::converge 0.2 {failing_at 1}]
    list [dict get $verdict pass] [dict get $verdict rounds] [dict get $verdict input_high] \
        [dict get $verdict input_low]
} -result {0 1 0.2 0.0}

# ------------------------------------------------------------------------------
# Reading the levels
# ------------------------------------------------------------------------------

set read_records [list \
    [record sg13g2_inv_1 0 {A 0} {Y 1}] \
    [record sg13g2_dfrbp_1 0 {D 0} {Q 0 Q_N 1}]]

# points through the session parser
proc printed_points {lines} {
    lassign [omniarc::ngspice::points $lines] points orphans
    if {[llength $orphans] > 0} {
        error "orphan lines: $orphans"
    }
    return $points
}

proc good_lines {} {
    return {
        {omniarc begin sg13g2_inv_1.v0}
        {omniarc point sg13g2_inv_1.v0 1.19987e+00}
        {omniarc end sg13g2_inv_1.v0}
        {omniarc begin sg13g2_dfrbp_1.v0}
        {omniarc point sg13g2_dfrbp_1.v0 2.5e-05 1.2}
        {omniarc end sg13g2_dfrbp_1.v0}
    }
}

proc read_lines {lines} {
    omniarc::vmin::levels_read [printed_points $lines] $::read_records
}

test vmin-3.1 {levels are read by key and pin} -body {
    read_lines [good_lines]
} -result {sg13g2_inv_1.v0 {Y 1.19987} sg13g2_dfrbp_1.v0 {Q 2.5e-5 Q_N 1.2}}

test vmin-3.2 {a missing key fails} -body {
    read_lines [lrange [good_lines] 0 2]
} -returnCodes error -result {OMNIARC-1302 levels of sg13g2_dfrbp_1.v0: OMNIARC-701 point sg13g2_dfrbp_1.v0: no result printed}

test vmin-3.3 {a value that is not a plain number fails} -body {
    lmap value {nan 1.0x inf 0x1A} {
        catch {read_lines [lreplace [good_lines] 1 1 "omniarc point sg13g2_inv_1.v0 $value"]} message
        set message
    }
} -result [lmap value {nan 1.0x inf 0x1A} {
    string cat "OMNIARC-1302 levels of sg13g2_inv_1.v0: OMNIARC-705 point sg13g2_inv_1.v0: Y is not a number ($value)"
}]

test vmin-3.4 {one value more or one fewer than the pins fails} -body {
    list \
        [catch {read_lines [lreplace [good_lines] 1 1 "omniarc point sg13g2_inv_1.v0 1.2 1.2"]} message] \
        $message \
        [catch {read_lines [lreplace [good_lines] 4 4 "omniarc point sg13g2_dfrbp_1.v0 2.5e-05"]} message] \
        $message
} -result {1 {OMNIARC-1302 levels of sg13g2_inv_1.v0: OMNIARC-704 point sg13g2_inv_1.v0: 2 values printed, 1 expected} 1 {OMNIARC-1302 levels of sg13g2_dfrbp_1.v0: OMNIARC-704 point sg13g2_dfrbp_1.v0: 1 values printed, 2 expected}}

test vmin-3.5 {a point with a failure line fails} -body {
    read_lines [linsert [good_lines] 4 {Error: no such vector o_c0v0_q}]
} -returnCodes error -result {OMNIARC-1302 levels of sg13g2_dfrbp_1.v0: OMNIARC-702 point sg13g2_dfrbp_1.v0: Error: no such vector o_c0v0_q}

test vmin-3.6 {a block that did not end fails} -body {
    read_lines [lrange [good_lines] 0 4]
} -returnCodes error -result {OMNIARC-1302 levels of sg13g2_dfrbp_1.v0: OMNIARC-703 point sg13g2_dfrbp_1.v0: block did not end}

test vmin-3.7 {a block without its result line fails} -body {
    read_lines [lreplace [good_lines] 1 1]
} -returnCodes error -result {OMNIARC-1302 levels of sg13g2_inv_1.v0: OMNIARC-704 point sg13g2_inv_1.v0: 0 values printed, 1 expected}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# pass from THRESHOLD mV up
proc threshold_try {threshold millivolts temp windows} {
    lappend ::calls [list $millivolts $temp $windows]
    if {$millivolts >= $threshold} {
        return [dict create millivolts $millivolts pass 1 reason "" windows [dict create from $millivolts]]
    }
    return [dict create millivolts $millivolts pass 0 reason "below $threshold mV" windows {}]
}

proc supplies {} {
    lmap call $::calls {lindex $call 0}
}

test vmin-4.1 {steps down to the first failure, then bisection to the threshold} -setup {
    set calls {}
} -body {
    set search [omniarc::vmin::search 25 {threshold_try 230}]
    list [dict get $search bottom] [dict get $search first_fail] [dict get $search bisections] [supplies]
} -result {230 220 2 {600 550 500 450 400 350 300 250 200 220 230}}

test vmin-4.2 {a threshold off the 10 mV grid is found on the grid} -setup {
    set calls {}
} -body {
    set search [omniarc::vmin::search 25 {threshold_try 234}]
    list [dict get $search bottom] [dict get $search first_fail] \
        [lmap millivolts [supplies] {expr {$millivolts % 10}}] [lrange [supplies] 8 end]
} -result {240 230 {0 0 0 0 0 0 0 0 0 0 0 0} {200 220 230 240}}

test vmin-4.3 {a failing first supply fails the search} -setup {
    set calls {}
} -body {
    list [catch {omniarc::vmin::search 25 {threshold_try 610}} message] $message [supplies]
} -result {1 {OMNIARC-1306 at 25 C the first supply, 600 mV, fails: below 610 mV} 600}

test vmin-4.4 {a first supply that just passes is the bottom} -setup {
    set calls {}
} -body {
    set search [omniarc::vmin::search 25 {threshold_try 600}]
    list [dict get $search bottom] [dict get $search first_fail] [supplies]
} -result {600 590 {600 550 570 580 590}}

test vmin-4.5 {no failure within the steps fails and names the limit} -setup {
    set calls {}
} -body {
    list [catch {omniarc::vmin::search 25 {threshold_try 40}} message] $message [llength $calls]
} -result {1 {OMNIARC-1307 at 25 C no supply failed within 12 steps (limit: steps) down to 50 mV} 12}

test vmin-4.6 {a failure at the last step allowed is bisected} -setup {
    set calls {}
} -body {
    set search [omniarc::vmin::search 25 {threshold_try 60}]
    list [dict get $search bottom] [dict get $search first_fail] [lrange [supplies] 10 end]
} -result {60 50 {100 50 70 60}}

test vmin-4.7 {a bisection past its limit fails and names the limit} -setup {
    set calls {}
    set saved $omniarc::vmin::bisections
    set omniarc::vmin::bisections 1
} -body {
    omniarc::vmin::search 25 {threshold_try 230}
} -cleanup {
    set omniarc::vmin::bisections $saved
} -returnCodes error -result {OMNIARC-1308 at 25 C the bisection between 220 and 250 mV did not reach 10 mV within 1 bisections (limit: bisections)}

test vmin-4.8 {a bisection that ends at its limit passes} -setup {
    set calls {}
    set saved $omniarc::vmin::bisections
    set omniarc::vmin::bisections 2
} -body {
    set search [omniarc::vmin::search 25 {threshold_try 230}]
    list [dict get $search bottom] [dict get $search bisections]
} -cleanup {
    set omniarc::vmin::bisections $saved
} -result {230 2}

test vmin-4.9 {each try receives the temperature and the windows of the last passing supply} -setup {
    set calls {}
} -body {
    omniarc::vmin::search -40 {threshold_try 234}
    lmap call $calls {
        lassign $call millivolts temp windows
        list $millivolts $temp [expr {[dict exists $windows from] ? [dict get $windows from] : "none"}]
    }
} -result {{600 -40 none} {550 -40 600} {500 -40 550} {450 -40 500} {400 -40 450} {350 -40 400} {300 -40 350} {250 -40 300} {200 -40 250} {220 -40 250} {230 -40 250} {240 -40 250}}

# ------------------------------------------------------------------------------
# Grid supplies
# ------------------------------------------------------------------------------

test vmin-5.1 {supplies at 25 C down to a bottom of 220 mV} -body {
    omniarc::vmin::grid_supplies 220 25
} -result {1500 1200 1000 900 800 700 600 550 500 450 400 350 300 250 220}

test vmin-5.2 {supplies at 75 C start at 450 mV} -body {
    omniarc::vmin::grid_supplies 220 75
} -result {450 400 350 300 250 220}

test vmin-5.3 {a bottom on a 50 mV step is listed once} -body {
    list [omniarc::vmin::grid_supplies 250 25] [omniarc::vmin::grid_supplies 250 75]
} -result {{1500 1200 1000 900 800 700 600 550 500 450 400 350 300 250} {450 400 350 300 250}}

test vmin-5.4 {the other temperatures have the whole grid} -body {
    expr {[omniarc::vmin::grid_supplies 220 -40] eq [omniarc::vmin::grid_supplies 220 25]
          && [omniarc::vmin::grid_supplies 220 125] eq [omniarc::vmin::grid_supplies 220 25]}
} -result 1

# ------------------------------------------------------------------------------
# Recorded grid
# ------------------------------------------------------------------------------

set config_dir [file join $scratch config]

# made-up grid, bottoms 220 mV at -40 C, 200 mV at 25 C, 250 mV at 75 C and
# 210 mV at 125 C
proc config_good {} {
    set figure    {figure 0.5 cell sg13g2_inv_1 pin Y related_pin A timing_type combinational edge rise}
    set reference [dict create cells {sg13g2_inv_1 sg13g2_nand2_1} \
                       slowest [dict replace $figure figure 0.25]]
    set searches  {}
    foreach {temp bottom} {-40 220 25 200 75 250 125 210} {
        lappend searches [dict create temp $temp bottom $bottom first_fail [expr {$bottom - 10}] \
                              reason "transient: sg13g2_nand2_1 A.Y.v0: late {at} $temp C"]
    }
    set cell_searches [dict create]
    foreach {cell offset} {sg13g2_inv_1 -40 sg13g2_nand2_1 0} {
        foreach search $searches {
            dict set cell_searches $cell [dict get $search temp] \
                [dict create bottom [expr {[dict get $search bottom] + $offset}]]
        }
    }
    set factors [dict create]
    foreach search $searches {
        set temp  [dict get $search temp]
        set above 1
        foreach millivolts [omniarc::vmin::grid_supplies [dict get $search bottom] $temp] {
            set name [omniarc::corner::name tt [expr {$millivolts / 1000.0}] $temp]
            set k    [expr {$millivolts > 600 ? 1 : 2.0}]
            dict set factors $name [dict create k $k above $above slowest $figure]
            set above $k
        }
    }
    return [omniarc::vmin::config_text $searches $cell_searches $factors $reference "omniarc-scan vmin" 0123abcd]
}

proc config_file {name text} {
    write_file [file join $::config_dir $name.tcl] $text
}

# column 1 factor, 2 factor above
proc with_value {name column value} {
    set pattern "^(\\s+${name}(?:\\s+\\S+){[expr {$column - 1}]}\\s+)\\S+"
    if {[regsub -line $pattern [config_good] "\\1$value" text] != 1} {
        error "no factor row of $name"
    }
    return $text
}

proc without_row {pattern} {
    set lines [split [config_good] \n]
    set kept [lsearch -all -inline -not -regexp $lines $pattern]
    if {[llength $kept] != [llength $lines] - 1} {
        error "not one line matches $pattern"
    }
    return [join $kept \n]
}

test vmin-6.1 {a good grid reads back} -body {
    set grid [omniarc::vmin::read_config [config_file good [config_good]]]
    list [list {*}[dict get $grid bottoms]] [dict size [dict get $grid factors]] \
        [dict get $grid factors tt_0p22V_m40C k] [dict get $grid factors tt_0p60V_m40C above] \
        [dict get $grid factors tt_1p20V_25C k] [dict get $grid reference figure] \
        [dict get $grid limits 75] [dict get $grid cell_bottoms sg13g2_inv_1]
} -result {{-40 220 25 200 75 250 125 210} 50 2.0 1.0 1.0 0.25\
           {millivolts 240 reason {transient: sg13g2_nand2_1 A.Y.v0: late (at) 75 C}}\
           {-40 180 25 160 75 210 125 170}}

test vmin-6.2 {a missing grid fails} -body {
    omniarc::vmin::read_config [file join $config_dir missing.tcl]
} -returnCodes error -result "OMNIARC-1310 grid missing: [file join $config_dir missing.tcl]; run omniarc-scan vmin"

test vmin-6.3 {a grid cut short fails when sourced} -body {
    set path [config_file short [join [lrange [split [config_good] \n] 0 end-2] \n]]
    catch {omniarc::vmin::read_config $path} message
    string match "OMNIARC-1311 $path: missing close-brace*" $message
} -result 1

test vmin-6.4 {a grid without its limits or its cells' supplies fails when sourced} -body {
    set no_limits [config_file no_limits [string map {"set limits \{" "set other \{"} [config_good]]]
    set no_cells  [config_file no_cells [string map {"set cell_bottoms \{" "set other \{"} [config_good]]]
    catch {omniarc::vmin::read_config $no_limits} first
    catch {omniarc::vmin::read_config $no_cells} second
    list [expr {$first eq "OMNIARC-1311 $no_limits: can't read \"limits\": no such variable"}] \
         [expr {$second eq "OMNIARC-1311 $no_cells: can't read \"cell_bottoms\": no such variable"}]
} -result {1 1}

test vmin-6.5 {a factor of 1 reads, a factor just below 1 fails} -body {
    set path_one   [config_file one [with_value tt_0p22V_m40C 1 1]]
    set path_below [config_file below [with_value tt_0p22V_m40C 1 0.999]]
    set grid [omniarc::vmin::read_config $path_one]
    catch {omniarc::vmin::read_config $path_below} message
    list [dict get $grid factors tt_0p22V_m40C k] \
        [expr {$message eq "OMNIARC-1311 $path_below: garbled factor of tt_0p22V_m40C"}]
} -result {1.0 1}

test vmin-6.6 {a factor that is not a number fails} -body {
    lmap k {nan 2.0x -2.0} {
        set path [config_file garbled [with_value tt_0p45V_75C 1 $k]]
        catch {omniarc::vmin::read_config $path} message
        expr {$message eq "OMNIARC-1311 $path: garbled factor of tt_0p45V_75C"}
    }
} -result {1 1 1}

test vmin-6.7 {a factor above of 1 reads, one below 1 or not a number fails} -body {
    set grid [omniarc::vmin::read_config [config_file above_one [with_value tt_0p22V_m40C 2 1]]]
    concat [dict get $grid factors tt_0p22V_m40C above] [lmap above {0.999 nan 2.0x} {
        set path [config_file above_garbled [with_value tt_0p22V_m40C 2 $above]]
        catch {omniarc::vmin::read_config $path} message
        expr {$message eq "OMNIARC-1311 $path: garbled factor of tt_0p22V_m40C"}
    }]
} -result {1.0 1 1 1}

test vmin-6.8 {a row without its factor above fails} -body {
    set path [config_file short_row [regsub -line {^(\s+tt_0p22V_m40C\s+\S+)\s+\S+} [config_good] {\1}]]
    catch {omniarc::vmin::read_config $path} message
    expr {$message eq "OMNIARC-1311 $path: factors are not rows of name, factor, factor above and figure"}
} -result 1

test vmin-6.9 {a grid corner without its factor fails} -body {
    lmap name {tt_0p22V_m40C tt_0p45V_75C tt_1p50V_125C} {
        set path [config_file missing_$name [without_row "^\\s+$name\\s"]]
        catch {omniarc::vmin::read_config $path} message
        expr {$message eq "OMNIARC-1312 $path: grid corner $name has no slew factor"}
    }
} -result {1 1 1}

test vmin-6.10 {a temperature without its lowest supply fails as garbled bottoms} -body {
    lmap {row} {"    125   210\n" "    75    250\n"} {
        set path [config_file odd_bottoms [string map [list $row ""] [config_good]]]
        catch {omniarc::vmin::read_config $path} message
        expr {$message eq "OMNIARC-1311 $path: garbled bottoms"}
    }
} -result {1 1}

test vmin-6.11 {a lowest supply that is not a number or off the 10 mV grid fails as garbled bottoms} -body {
    lmap value {2x0 205 0} {
        set path [config_file letter_bottoms [string map [list "    25    200" "    25    $value"] [config_good]]]
        catch {omniarc::vmin::read_config $path} message
        expr {$message eq "OMNIARC-1311 $path: garbled bottoms"}
    }
} -result {1 1 1}

test vmin-6.12 {a limit at or above its bottom, of no temperature or without its failure fails} -body {
    lmap {from to} {
        "    125   200 " "    125   210 "
        "    -40   210 " "    -30   210 "
        "    25    190 {transient: sg13g2_nand2_1 A.Y.v0: late (at) 25 C}" "    25    190 {}"
    } {
        set path [config_file limit [string map [list $from $to] [config_good]]]
        catch {omniarc::vmin::read_config $path} message
        string match "OMNIARC-1311 $path: garbled limit*" $message
    }
} -result {1 1 1}

test vmin-6.13 {a limit just under its bottom reads, and a temperature without a limit fails} -body {
    set grid [omniarc::vmin::read_config [config_file limit_under [config_good]]]
    set path [config_file limit_missing [regsub -line {^    75\s+240 .*$\n} [config_good] ""]]
    catch {omniarc::vmin::read_config $path} message
    list [dict get $grid limits 125 millivolts] [expr {$message eq "OMNIARC-1311 $path: garbled limits"}]
} -result {200 1}

test vmin-6.14 {a cell's supplies short, garbled, repeated or of a cell off the list fail} -body {
    lmap {from to} {
        "sg13g2_inv_1      180  160  210  170" "sg13g2_inv_1      180  160  210"
        "sg13g2_inv_1      180  160  210  170" "sg13g2_inv_1      180  16x  210  170"
        "sg13g2_inv_1      180  160  210  170" "sg13g2_nand2_1    180  160  210  170"
        "sg13g2_inv_1      180  160  210  170" "sg13g2_buf_8      180  160  210  170"
    } {
        set path [config_file cells [string map [list $from $to] [config_good]]]
        catch {omniarc::vmin::read_config $path} message
        string match "OMNIARC-1311 $path: *" $message
    }
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Degraded input levels
# ------------------------------------------------------------------------------

# one round as the search runs it
proc level_round {corner prepared high low} {
    global scratch cache workers runs
    set id      levels/r[incr runs]
    set records [omniarc::vmin::instances $prepared]
    set job [dict create id $id run_dir [file join $scratch runs r$runs] \
        deck [omniarc::vmin::levels_deck $corner $prepared $high $low] \
        inputs [concat [lmap name [dict keys $prepared] {dict get $prepared $name netlist}] \
                    [omniarc::ngspice::model_files [omniarc::corner::kit_file models]]] \
        spiceinit [omniarc::corner::kit_file spiceinit]]
    set results [omniarc::jobs::run [list $job] $cache $workers]
    set points  [omniarc::build::session_points [dict get $results $id] $id]
    set levels  [omniarc::vmin::levels_read $points $records]
    return [dict create levels $levels \
                verdict [omniarc::vmin::judge [dict get $corner vdd] $records $levels]]
}

proc record_key {prepared cell vector} {
    foreach record [omniarc::vmin::instances $prepared] {
        if {[dict get $record cell] eq $cell && [dict get $record vector] eq $vector} {
            return [dict get $record key]
        }
    }
    error "no instance of $cell with [omniarc::deck::side_text $vector]"
}

proc degraded_corner {} {
    set corner [omniarc::vmin::supply_corner 220 125]
    dict set corner vdd  0.217
    dict set corner name degraded_0p217V_125C
    return $corner
}

proc degraded_cells {} {
    omniarc::build::prepare_cells [degraded_corner] {sg13g2_a21oi_1 sg13g2_nand3b_1} \
        [file join $::scratch build]
}

test vmin-7.1 {at 0.217 V and 125 C every output passes with ideal input levels} -body {
    set round [level_round [degraded_corner] [degraded_cells] 0.217 0.0]
    list [dict get $round verdict failures] [dict size [dict get $round levels]]
} -result {{} 16}

# The worst levels of each round drive the next, as in the search, until a
# round fails or the levels settle.
test vmin-7.2 {with the worst levels as inputs sg13g2_nand3b_1 Y leaves its band} -body {
    set corner   [degraded_corner]
    set prepared [degraded_cells]
    set key      [record_key $prepared sg13g2_nand3b_1 {A_N 0 B 1 C 1}]
    set high     0.217
    set low      0.0
    set worst_high_at {}
    for {set count 1} {$count <= $omniarc::vmin::iterations} {incr count} {
        set verdict [dict get [level_round $corner $prepared $high $low] verdict]
        if {[llength [dict get $verdict failures]] > 0} {
            break
        }
        lappend worst_high_at [dict get $verdict high_at]
        if {abs([dict get $verdict high] - $high) <= $omniarc::vmin::tolerance
                && abs([dict get $verdict low] - $low) <= $omniarc::vmin::tolerance} {
            break
        }
        set high [dict get $verdict high]
        set low  [dict get $verdict low]
    }
    list $count $key $worst_high_at [dict get $verdict failures]
} -result {2 sg13g2_nand3b_1.v3 {{sg13g2_a21oi_1.v2 Y}} {{sg13g2_nand3b_1 Y at 0.0221 V with A_N=0 B=1 C=1, 0 V expected within 0.0217 V}}}

# ------------------------------------------------------------------------------
# Second simulation of the levels
# ------------------------------------------------------------------------------

set searched [dict create]

# search at 125 C, once a supply
proc searched_levels {millivolts} {
    global searched scratch cache workers
    if {![dict exists $searched $millivolts]} {
        set corner   [omniarc::vmin::supply_corner $millivolts 125]
        set prepared [omniarc::build::prepare_cells $corner [omniarc::axes::config_cells] \
                          [file join $scratch build]]
        set verdict  [omniarc::vmin::levels $corner $prepared \
                          [file join $scratch runs search_$millivolts] $cache $workers]
        dict set searched $millivolts [dict create corner $corner prepared $prepared verdict $verdict]
    }
    return [dict get $searched $millivolts]
}

# The nand3b_1 Y level of the search's last round. The same deck again is
# served by the cache that the search filled.
proc searched_y {millivolts} {
    set search   [searched_levels $millivolts]
    set prepared [dict get $search prepared]
    set verdict  [dict get $search verdict]
    set round    [level_round [dict get $search corner] $prepared \
                      [dict get $verdict input_high] [dict get $verdict input_low]]
    return [dict get $round levels [record_key $prepared sg13g2_nand3b_1 {A_N 0 B 1 C 1}] Y]
}

# separate deck at 125 C
proc separate_y {millivolts high low} {
    global scratch cases_dir kit_spice
    set run_dir [file join $scratch separate_$millivolts]
    set deck [string map [list \
        NETLIST    $kit_spice \
        TEMP       125 \
        VDD_VALUE  [format %g [expr {$millivolts / 1000.0}]] \
        HIGH_LEVEL [format %.6g $high] \
        LOW_LEVEL  [format %.6g $low]] [read_text [file join $cases_dir vmin_levels.sp]]]
    omniarc::ngspice::prepare $run_dir $deck [omniarc::corner::kit_file spiceinit]
    set output [exec env -C $run_dir PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1]
    write_file [file join $run_dir ngspice.log] $output
    set found [regexp -all -inline -line {^omniarc level (\S+)$} $output]
    if {[regexp -nocase -line {^.*(error|abort|singular).*$} $output line]} {
        error "separate deck at $millivolts mV: $line"
    }
    if {[llength $found] != 2 || ![regexp $omniarc::decimal_re [lindex $found 1]]} {
        error "separate deck at $millivolts mV printed no level"
    }
    return [lindex $found 1]
}

# inputs of the search's last round
proc separate_inputs {millivolts} {
    set verdict [dict get [searched_levels $millivolts] verdict]
    return [list [dict get $verdict input_high] [dict get $verdict input_low]]
}

test vmin-8.1 {at 0.22 V the levels converge and the separate deck gives the same Y} -body {
    set verdict [dict get [searched_levels 220] verdict]
    set separate [separate_y 220 {*}[separate_inputs 220]]
    list [dict get $verdict pass] [expr {abs([searched_y 220] - $separate) <= 0.2e-3}]
} -result {1 1}

test vmin-8.2 {at 0.21 V the first round fails on nand3b_1 Y and the separate deck gives the same Y} -body {
    set verdict [dict get [searched_levels 210] verdict]
    set separate [separate_y 210 {*}[separate_inputs 210]]
    list [dict get $verdict pass] [dict get $verdict rounds] [separate_inputs 210] \
        [lsearch -glob [dict get $verdict failures] "sg13g2_nand3b_1 Y at * with A_N=0 B=1 C=1,*"] \
        [expr {abs([searched_y 210] - $separate) <= 0.2e-3}]
} -result {0 1 {0.21 0.0} 0 1}

test vmin-8.3 {the separate deck puts Y within 10 % of 0 V at 0.22 V and outside at 0.21 V} -body {
    lmap millivolts {220 210} {
        set level [separate_y $millivolts {*}[separate_inputs $millivolts]]
        expr {abs($level) <= 0.10 * $millivolts / 1000.0}
    }
} -result {1 0}

# ------------------------------------------------------------------------------
# A list without the three-state cell
# ------------------------------------------------------------------------------

# The grid of a temperature ends where every cell of the list works. At
# -40 C sg13g2_ebufn_2 fails first, so the list without it reaches lower:
# its cells searched alone all lie below the list's bottom, and a try of the
# list without it passes 10 mV under that bottom, where the recorded search
# of the whole list failed on sg13g2_ebufn_2.
set recorded [omniarc::vmin::read_config [file join $top_dir config grid.tcl]]

test vmin-9.1 {the list's bottom at each temperature is at least that of each cell searched alone} -body {
    set below {}
    dict for {temp bottom} [dict get $recorded bottoms] {
        dict for {cell by_temp} [dict get $recorded cell_bottoms] {
            if {[dict get $by_temp $temp] > $bottom} {
                lappend below "$cell at $temp C"
            }
        }
    }
    set below
} -result {}

test vmin-9.2 {at -40 C sg13g2_ebufn_2 ends the grid, and every other cell alone reaches lower} -body {
    set bottom [dict get $recorded bottoms -40]
    set others [lmap {cell by_temp} [dict get $recorded cell_bottoms] {
        expr {$cell eq "sg13g2_ebufn_2" ? [continue] : [dict get $by_temp -40]}
    }]
    list [string match "*sg13g2_ebufn_2*" [dict get $recorded limits -40 reason]] \
         [expr {[tcl::mathfunc::max {*}$others] < $bottom}]
} -result {1 1}

# The DC levels of the seven other cells, driven by their own worst levels,
# are measured again 10 mV under the list's bottom at -40 C, where the
# recorded search of the eight cells failed on sg13g2_ebufn_2. A whole try of
# the supply is left to the search, because without the windows of the
# supply above its first windows ran for over twenty minutes.
test vmin-9.3 {the levels of the list without sg13g2_ebufn_2 converge in their band 10 mV under the bottom at -40 C} -body {
    set cells    [lsearch -all -inline -not -exact [omniarc::axes::config_cells] sg13g2_ebufn_2]
    set millivolts [expr {[dict get $recorded bottoms -40] - 10}]
    set corner   [omniarc::vmin::supply_corner $millivolts -40]
    set prepared [omniarc::build::prepare_cells $corner $cells [file join $scratch build]]
    set verdict  [omniarc::vmin::levels $corner $prepared [file join $scratch runs without] $cache $workers]
    puts [format "    %d cells at %d mV and -40 C: %s after %d rounds, worst high %.5f V, worst low %.5f V" \
              [llength $cells] $millivolts [expr {[dict get $verdict pass] ? "pass" : "fail"}] \
              [dict get $verdict rounds] [dict get $verdict high] [dict get $verdict low]]
    list [dict get $recorded limits -40 millivolts] [dict get $verdict pass]
} -result [list [expr {[dict get $recorded bottoms -40] - 10}] 1]

file delete -force $scratch
cleanupTests
