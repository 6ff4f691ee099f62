# ------------------------------------------------------------------------------
# energy_three_state.test  Passive energy of sg13g2_ebufn_2 A against a second deck
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell_name sg13g2_ebufn_2
set pin_name  A
set bound     0.02
set spiceinit [file join $kit_root libs.tech ngspice .spiceinit]
set scratch   [file join /tmp omniarc_energy_three_state_[pid]]
set results   [dict create]
file delete -force $scratch

# With TE_B=1 the driver is off and Z floats on its load, so the edges of A
# move no output and the power session writes their energy as a passive
# group of A. The test builds that session itself at each corner from the
# fixed figures below, because tt_0p35V_125C lies below the supply grid and
# config/grid.tcl holds no slew factor of it. The slew and load are the
# first of the combinational axes of Z. The window is the cell's largest
# confirmation window, that of the disable arc from TE_B with A=0, as the
# power deck of a library build of sg13g2_ebufn_2 at the corner held it.
#
# The second deck's window is long enough for Z to settle at the operating
# point of the state after each edge. A window four times longer moved the
# sum by 0.03 % or less, 0.73601 fJ against 0.73616 fJ at 8 us and 32 us,
# and 1.18455 fJ against 1.18490 fJ at 20 ms and 80 ms. At -40 C the off
# driver leaks about 1.4 pA, and Z takes milliseconds to drift back from the
# step of about 0.15 V that each edge of A couples onto it. At
# tt_0p50V_m40C windows of 4 us and 40 us left the sum 5 % high.

# corner         slew ns   load pF  window s     second deck s
set corners {
    tt_0p50V_m40C  2.4273   0.002    2.83217e-6   20e-3
    tt_0p35V_125C  3.43728  0.002    7.17555e-6   8e-6
}

# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

# Tcl takes nan, inf and hexadecimal as doubles, and none is a printed figure.
proc numbers {what values} {
    foreach value $values {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

proc within {measured reference fraction} {
    numbers "comparison" [list $measured $reference $fraction]
    if {$reference == 0.0} {
        error "comparison: reference is zero"
    }
    return [expr {abs($measured - $reference) <= $fraction * abs($reference)}]
}

# level within 1 % of VDD
proc settled {level target vdd} {
    numbers "settling check" [list $level $target $vdd]
    if {$vdd <= 0.0} {
        error "settling check: supply $vdd V is not positive"
    }
    return [expr {abs($level - $target) <= 0.01 * $vdd}]
}

# Any kept line besides the one "omniarc TAG ..." line is an ngspice error or
# a failed measure, and fails the session.
proc printed {result tag count} {
    if {[dict get $result status] ne "ok"} {
        error "session $tag: [dict get $result status]"
    }
    set lines [dict get $result lines]
    if {[llength $lines] != 1 || ![regexp "^omniarc $tag (.*)\$" [lindex $lines 0] -> rest]} {
        error "session $tag printed: [join $lines { | }]"
    }
    set values [regexp -all -inline {\S+} $rest]
    if {[llength $values] != $count} {
        error "session $tag printed [llength $values] values, $count expected"
    }
    numbers "session $tag" $values
    return $values
}

# Energy in pJ of one edge of the second deck, whose window opens at 0 s.
# ngspice counts the supply's charge and currents from its positive node
# through the source, so what the cell draws is their negative.
proc deck_energy {values vdd split finish} {
    if {[llength $values] != 6} {
        error "deck energy: [llength $values] printed values, 6 expected"
    }
    numbers "deck energy" [concat $values [list $vdd $split $finish]]
    lassign $values current_before current_after - - charge
    if {!(0.0 < $split && $split < $finish)} {
        error [format "deck energy: split at %.4g s lies outside the window 0 s to %.4g s" \
                   $split $finish]
    }

    # static currents split at the input's 50 % point
    set drawn  [expr {-$charge}]
    set early  [expr {-$current_before * $split}]
    set late   [expr {-$current_after * ($finish - $split)}]
    return [expr {$vdd * ($drawn - $early - $late) * 1e12}]
}

# rise plus fall at the first slew
proc edge_sum {energies what} {
    foreach edge {rise fall} {
        if {![dict exists $energies $edge] || [llength [dict get $energies $edge]] == 0} {
            error "$what: no $edge energy"
        }
        set $edge [lindex [dict get $energies $edge] 0]
    }
    numbers $what [list $rise $fall]
    return [expr {$rise + $fall}]
}

# ------------------------------------------------------------------------------
# Project's power session
# ------------------------------------------------------------------------------

proc corner_row {corner_name} {
    set position [lsearch -exact $::corners $corner_name]
    if {$position < 0 || $position % 5 != 0} {
        error "no row of corner $corner_name"
    }
    return [lrange $::corners [expr {$position + 1}] [expr {$position + 4}]]
}

# Energies in pJ of the passive group of A at the first slew and load.
proc project_energies {corner_name} {
    global results scratch cell_name pin_name
    if {[dict exists $results project_$corner_name]} {
        return [dict get $results project_$corner_name]
    }
    lassign [corner_row $corner_name] slew load window
    set corner   [omniarc::corner::parse $corner_name]
    set build    [file join $scratch project]
    set prepared [omniarc::build::prepare_cells $corner [list $cell_name] $build]
    set cell     [dict get $prepared $cell_name]
    set axes     [dict create Z [dict create slews [list $slew] loads [list $load]]]

    # power session
    set deck [omniarc::deck::power_deck $cell_name $cell $corner $axes $window]
    set job  [omniarc::build::job $cell_name/power [file join $build runs $corner_name] $deck \
                  [dict get $cell netlist] $corner_name]
    set ran  [dict get [omniarc::jobs::run [list $job] [file join $build cache] 1] \
                  $cell_name/power]
    set points   [omniarc::build::session_points $ran $cell_name/power]
    set currents [omniarc::measure::static_currents $cell $points]
    set energies [omniarc::measure::passive_pin $cell $points $corner $axes $currents $pin_name]
    dict set energies seconds [format "%.2f s" [dict get $ran seconds]]
    dict set results project_$corner_name $energies
    return $energies
}

# ------------------------------------------------------------------------------
# Second deck
# ------------------------------------------------------------------------------

# each session run once
proc session {id deck} {
    global results scratch spiceinit
    if {[dict exists $results $id]} {
        return [dict get $results $id]
    }
    set folder [file join $scratch $id]

    # deck beside the kit's .spiceinit
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle

    # batch run
    set started [clock milliseconds]
    set code [catch {exec env -C $folder PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
                         ngspice -b deck.sp 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set handle [open [file join $folder ngspice.log] w]
    puts -nonewline $handle $output
    close $handle

    # omniarc lines and failure reports
    set status ok
    if {$code != 0} {
        set status "ngspice failed: [lindex [split [string trim $output] \n] end]"
    }
    set kept {}
    foreach line [split $output \n] {
        if {[string match "omniarc *" $line]
                || [regexp -nocase {error|failed|abort|singular|timestep too small} $line]} {
            lappend kept [string trimright $line]
        }
    }
    dict set results $id [dict create status $status lines $kept seconds $seconds]
    return [dict get $results $id]
}

proc case_text {name} {
    set handle [open [file join $::cases_dir $name]]
    set text [read $handle]
    close $handle
    return $text
}

# The edge opens one ramp into the run, from the operating point of the
# state before it. The step is bounded at a two-thousandth of the window.
# A bound four times finer moved the sum by 0.02 % or less at both corners.
proc deck_edge {corner_name edge window} {
    lassign [corner_row $corner_name] slew load
    set corner [omniarc::corner::parse $corner_name]
    set vdd    [dict get $corner vdd]
    set ramp   [expr {$slew * 1e-9 / 0.6}]
    if {$edge eq "rise"} {
        lassign [list 0 $vdd] level_before level_after
    } else {
        lassign [list $vdd 0] level_before level_after
    }
    set deck [omniarc::deck::fill [case_text ebufn2_passive_energy.sp] [dict create \
        NETLIST      $::kit_spice \
        TEMP         [omniarc::deck::number [dict get $corner temp]] \
        VDD_VALUE    [omniarc::deck::number $vdd] \
        LOAD         [omniarc::deck::number [expr {$load * 1e-12}]] \
        LEVEL_BEFORE [omniarc::deck::number $level_before] \
        LEVEL_AFTER  [omniarc::deck::number $level_after] \
        EDGE_START   [omniarc::deck::number $ramp] \
        EDGE_END     [omniarc::deck::number [expr {2.0 * $ramp}]] \
        STEP         [omniarc::deck::number [expr {$window / 2000.0}]] \
        STOP         [omniarc::deck::number [expr {1.001 * $window}]] \
        FINISH       [omniarc::deck::number $window]]]
    set result [session deck_${corner_name}_${edge}_$window $deck]
    set values [printed $result passive 6]
    lassign $values - - - level_after - level_end
    return [dict create \
        energy      [deck_energy $values $vdd [expr {1.5 * $ramp}] $window] \
        level_after $level_after \
        level_end   $level_end \
        seconds     [dict get $result seconds]]
}

proc deck_energies {corner_name window} {
    set energies [dict create seconds 0.0]
    foreach edge {rise fall} {
        set run [deck_edge $corner_name $edge $window]
        dict set energies $edge [list [dict get $run energy]]
        dict set energies seconds [expr {[dict get $energies seconds] + [dict get $run seconds]}]
    }
    return $energies
}

# ------------------------------------------------------------------------------
# Judging procs on made-up numbers
# ------------------------------------------------------------------------------

test energy_three_state-1.1 {comparison at 2 %: 1.9 % off passes and 2.1 % fails, above and below} -body {
    list [within 1.019 1.0 0.02] [within 1.021 1.0 0.02] \
         [within 0.981 1.0 0.02] [within 0.979 1.0 0.02]
} -result {1 0 1 0}

test energy_three_state-1.2 {comparison: a garbled or missing figure or a zero reference fails} -body {
    lmap arguments {{nan 1.0 0.02} {1.0 1.2x 0.02} {{} 1.0 0.02} {1.0 0.0 0.02}} {
        catch {within {*}$arguments} message
        set message
    }
} -result {{comparison: 'nan' is not a number} {comparison: '1.2x' is not a number}\
           {comparison: '' is not a number} {comparison: reference is zero}}

test energy_three_state-1.3 {settling at 1 % of VDD: 0.9 % off passes and 1.1 % fails, above and below} -body {
    list [settled 0.3935 0.39 0.5] [settled 0.3956 0.39 0.5] \
         [settled 0.3865 0.39 0.5] [settled 0.3844 0.39 0.5] \
         [catch {settled {} 0.39 0.5} message] $message
} -result {1 0 1 0 1 {settling check: '' is not a number}}

# At 0.5 V, 3 fC drawn over 10 ns is 1.5 fJ, less 1 nA up to the split at
# 2 ns and 2 nA after it, or 2 nA and then 1 nA.
test energy_three_state-1.4 {deck energy: the static currents split at the input's 50 % point} -body {
    list [format %.4f [expr {1e3 * [deck_energy {-1e-9 -2e-9 0.44 0.39 -3e-15 0.39} 0.5 2e-9 1e-8]}]] \
         [format %.4f [expr {1e3 * [deck_energy {-2e-9 -1e-9 0.39 0.44 -3e-15 0.44} 0.5 2e-9 1e-8]}]]
} -result {1.4910 1.4940}

test energy_three_state-1.5 {deck energy: a split outside the window, a garbled or short line fails} -body {
    lmap arguments {
        {{-1e-9 -2e-9 0.44 0.39 -3e-15 0.39} 0.5 1.2e-8 1e-8}
        {{-1e-9 -2e-9 0.44 0.39 $&charge 0.39} 0.5 2e-9 1e-8}
        {{-1e-9 -2e-9 0.44 0.39 -3e-15} 0.5 2e-9 1e-8}
    } {
        catch {deck_energy {*}$arguments} message
        set message
    }
} -result {{deck energy: split at 1.2e-08 s lies outside the window 0 s to 1e-08 s}\
           {deck energy: '$&charge' is not a number} {deck energy: 5 printed values, 6 expected}}

test energy_three_state-1.6 {edge sum: the first entries of rise and fall, a missing or garbled one fails} -body {
    list [edge_sum {rise {0.25 9} fall {0.5 9}} sum] \
         [catch {edge_sum {rise {0.25}} sum} message] $message \
         [catch {edge_sum {rise {0.25} fall {}} sum} message] $message \
         [catch {edge_sum {rise {inf} fall {0.5}} sum} message] $message
} -result {0.75 1 {sum: no fall energy} 1 {sum: no fall energy} 1 {sum: 'inf' is not a number}}

test energy_three_state-1.7 {a printed line gives its values, a garbled, short or failed session fails} -body {
    set cases {
        {ok {{omniarc passive -1.4E-12 -1.3E-12 0.44 0.39 -2.3E-15 0.39}}}
        {ok {{omniarc passive -1.4E-12 -1.3E-12 0.44 0.39 -2.3E-15 0.39V}}}
        {ok {{omniarc passive -1.4E-12 -1.3E-12 0.44 0.39 -2.3E-15}}}
        {ok {{Error: measure  level_end  find : out of interval}
             {omniarc passive -1.4E-12 -1.3E-12 0.44 0.39 -2.3E-15 0.39}}}
        {{ngspice failed: child process exited abnormally} {}}
    }
    lmap case $cases {
        lassign $case status lines
        catch {printed [dict create status $status lines $lines] passive 6} message
        set message
    }
} -result {{-1.4E-12 -1.3E-12 0.44 0.39 -2.3E-15 0.39} {session passive: '0.39V' is not a number}\
           {session passive printed 5 values, 6 expected}\
           {session passive printed: Error: measure  level_end  find : out of interval | omniarc passive -1.4E-12 -1.3E-12 0.44 0.39 -2.3E-15 0.39}\
           {session passive: ngspice failed: child process exited abnormally}}

# ------------------------------------------------------------------------------
# Passive energy against the second deck
# ------------------------------------------------------------------------------

set number 2
foreach {corner_name slew load window deck_window} $corners {
    set vdd [dict get [omniarc::corner::parse $corner_name] vdd]

    test energy_three_state-$number.1 "$corner_name second deck: Z settles within 1 % of VDD at the state after each edge" -body {
        lmap edge {rise fall} {
            set run [deck_edge $corner_name $edge $deck_window]
            puts [format "    %s %s: Z %.5g V at the window's end, %.5g V at the operating point (%.2f s)" \
                      $corner_name $edge [dict get $run level_end] [dict get $run level_after] \
                      [dict get $run seconds]]
            settled [dict get $run level_end] [dict get $run level_after] $vdd
        }
    } -result {1 1}

    test energy_three_state-$number.2 "$corner_name second deck: four times the window moves the sum by under 0.5 %" -body {
        set short [edge_sum [deck_energies $corner_name $deck_window] "second deck"]
        set long  [edge_sum [deck_energies $corner_name [expr {4.0 * $deck_window}]] "second deck"]
        puts [format "    %s: %.5f fJ at %g s, %.5f fJ at %g s (%+.3f %%)" $corner_name \
                  [expr {$short * 1e3}] $deck_window [expr {$long * 1e3}] [expr {4.0 * $deck_window}] \
                  [expr {100.0 * ($long - $short) / abs($short)}]]
        within $long $short 0.005
    } -result 1

    test energy_three_state-$number.3 "$corner_name: rise plus fall energy of $pin_name within 2 % of the second deck" -body {
        set project [project_energies $corner_name]
        set deck    [deck_energies $corner_name $deck_window]
        set sum     [edge_sum $project "project"]
        set second  [edge_sum $deck "second deck"]
        puts [format "    %s at %s ns, %s pF: project %.5f + %.5f = %.5f fJ (%s),\
                      second deck %.5f + %.5f = %.5f fJ, ratio %.4f" \
                  $corner_name $slew $load \
                  [expr {[lindex [dict get $project rise] 0] * 1e3}] \
                  [expr {[lindex [dict get $project fall] 0] * 1e3}] [expr {$sum * 1e3}] \
                  [dict get $project seconds] \
                  [expr {[lindex [dict get $deck rise] 0] * 1e3}] \
                  [expr {[lindex [dict get $deck fall] 0] * 1e3}] [expr {$second * 1e3}] \
                  [expr {$sum / $second}]]
        within $sum $second $bound
    } -result 1

    incr number
}

file delete -force $scratch
cleanupTests
