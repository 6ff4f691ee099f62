# ------------------------------------------------------------------------------
# energy_bottom.test  Edge energy at the grid's bottom at 125 C
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# At the grid's bottom at 125 C, which config/grid.tcl records, sg13g2_nand2_1
# B has the widest pair of static states among the arcs of one vector (test
# energy_bottom-2.2). Y falls from state A&!B, 0.546 nA or 262 pW, into
# state A&B, 3.37 nA or 1617 pW, a factor of 6.2. The next are nand3b_1 C
# at 5.7, nand3b_1 B at 5.6 and nand2_1 A at 5.5, and inv_1 A at 2.7. The
# falling edge takes no load charge, so its figure is the supply's charge
# less the static currents.
set cell_name    sg13g2_nand2_1
set pin_name     B
set edge         fall
set state_before A&!B
set state_after  A&B
set grid         [omniarc::vmin::read_config [file join $top_dir config grid.tcl]]
set bottom       [dict get $grid bottoms 125]
set vdd          [expr {$bottom / 1000.0}]
set corner       [omniarc::corner::name tt $vdd 125]
set scratch_build [file join /tmp omniarc_energy_bottom_build_[pid]]
set library_path  [file join $scratch_build lib $corner omniarc_sg13g2_$corner.lib]
set spiceinit    [file join $kit_root libs.tech ngspice .spiceinit]
set scratch      [file join /tmp omniarc_energy_bottom_[pid]]
set window_span  4
set results      [dict create]
file delete -force $scratch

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

# greater over lesser magnitude
proc ratio {first second} {
    numbers "ratio" [list $first $second]
    set lesser  [expr {min(abs($first), abs($second))}]
    set greater [expr {max(abs($first), abs($second))}]
    if {$lesser == 0.0} {
        error "ratio: $first against $second has a zero"
    }
    return [expr {$greater / $lesser}]
}

# first of equal ratios wins
proc widest {pairs} {
    if {[llength $pairs] == 0} {
        error "widest: no pairs"
    }
    set best ""
    foreach pair $pairs {
        lassign $pair name first second
        set value [ratio $first $second]
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# edge energy in pJ
proc edge_energy {run edge vdd load start finish before after} {
    if {$edge ni {rise fall}} {
        error "energy: edge '$edge' is neither rise nor fall"
    }
    foreach key {charge half swing} {
        if {![dict exists $run $key]} {
            error "energy: no $key"
        }
        set $key [dict get $run $key]
    }
    numbers "energy" [list $charge $half $swing $vdd $load $start $finish $before $after]
    if {$half < $start || $half > $finish} {
        error [format "energy: 50 %% crossing at %.4g s lies outside the window %.4g s to %.4g s" \
                   $half $start $finish]
    }

    # static currents split at the crossing
    set energy [expr {$vdd * ($charge - $before * ($half - $start) - $after * ($finish - $half))}]

    # On a rise the supply puts C VDD times the output's swing into the load.
    # That is C VDD^2 only for a full swing, and at a low supply the low level
    # of an output can sit off ground.
    if {$edge eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $swing}]
    }
    return [expr {$energy * 1e12}]
}

# ------------------------------------------------------------------------------
# Printed lines
# ------------------------------------------------------------------------------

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

# ngspice counts a source's current from its positive node through the
# source, so the charge and currents that the cell draws are the negatives.
proc bottom_figures {values} {
    lassign $values charge before after half level_edge level_end level_late
    return [dict create \
        charge     [expr {-$charge}] \
        before     [expr {-$before}] \
        after      [expr {-$after}] \
        half       $half \
        level_edge $level_edge \
        level_end  $level_end \
        level_late $level_late \
        swing      [expr {$level_end - $level_edge}]]
}

# ------------------------------------------------------------------------------
# Library text
# ------------------------------------------------------------------------------

proc library_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text {} text
    return $text
}

# bodies of the matching groups
proc group_bodies {text pattern} {
    set bodies {}
    foreach match [regexp -all -indices -inline -- $pattern $text] {
        set open     [lindex $match 1]
        set position [expr {$open + 1}]
        set depth    1

        # matching closing brace
        while {$depth > 0} {
            set next_open  [string first "\{" $text $position]
            set next_close [string first "\}" $text $position]
            if {$next_close < 0} {
                error "group at character $open has no closing brace"
            }
            if {$next_open >= 0 && $next_open < $next_close} {
                incr depth
                set position [expr {$next_open + 1}]
            } else {
                incr depth -1
                set position [expr {$next_close + 1}]
            }
        }
        lappend bodies [string range $text [expr {$open + 1}] [expr {$position - 2}]]
    }
    return $bodies
}

proc one_group {text pattern what} {
    set bodies [group_bodies $text $pattern]
    if {[llength $bodies] != 1} {
        error "$what: [llength $bodies] groups found, 1 expected"
    }
    return [lindex $bodies 0]
}

proc cell_body {text cell} {
    return [one_group $text [format {\mcell\s*\(\s*"?%s"?\s*\)\s*\{} $cell] "cell $cell"]
}

# axes and rows of one table
proc table_of {body what} {
    foreach axis {index_1 index_2} {
        if {![regexp [format {\m%s\s*\(\s*"([^"]*)"\s*\)} $axis] $body -> list]} {
            error "$what: no $axis"
        }
        set values [split [string map {" " ""} $list] ,]
        numbers "$what $axis" $values
        set axes($axis) $values
    }

    # rows of the slews
    if {![regexp {\mvalues\s*\(([^()]*)\)} $body -> list]} {
        error "$what: no values"
    }
    set rows {}
    foreach {-> row} [regexp -all -inline {"([^"]*)"} $list] {
        set row [split [string map {" " ""} $row] ,]
        numbers "$what values" $row
        if {[llength $row] != [llength $axes(index_2)]} {
            error "$what: a row of [llength $row] values against [llength $axes(index_2)] loads"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength $axes(index_1)]} {
        error "$what: [llength $rows] rows against [llength $axes(index_1)] slews"
    }
    return [dict create index_1 $axes(index_1) index_2 $axes(index_2) values $rows]
}

# one table of an arc
proc arc_table {text cell pin related kind} {
    set group [expr {$kind in {rise_power fall_power} ? "internal_power" : "timing"}]
    set what  "$cell $pin $kind from $related"
    set cell_text [cell_body $text $cell]
    set pin_text  [one_group $cell_text [format {\mpin\s*\(\s*"?%s"?\s*\)\s*\{} $pin] \
                       "$cell pin $pin"]
    set found {}
    foreach body [group_bodies $pin_text [format {\m%s\s*\(\s*\)\s*\{} $group]] {
        if {[regexp [format {\mrelated_pin\s*:\s*"?%s"?\s*;} $related] $body]} {
            lappend found {*}[group_bodies $body [format {\m%s\s*\([^()]*\)\s*\{} $kind]]
        }
    }
    if {[llength $found] != 1} {
        error "$what: [llength $found] tables found, 1 expected"
    }
    return [table_of [lindex $found 0] $what]
}

# leakage power by state
proc leakage_states {text cell} {
    set states [dict create]
    foreach body [group_bodies [cell_body $text $cell] {\mleakage_power\s*\(\s*\)\s*\{}] {
        if {![regexp {\mwhen\s*:\s*"([^"]*)"\s*;} $body -> when]
                || ![regexp {\mvalue\s*:\s*([^;\s]+)\s*;} $body -> value]} {
            error "$cell: leakage_power group without when or value"
        }
        numbers "$cell leakage $when" [list $value]
        dict set states $when $value
    }
    return $states
}

proc state_of {states when} {
    if {![dict exists $states $when]} {
        error "no leakage_power with when \"$when\""
    }
    return [dict get $states $when]
}

# middle position, lower of two
proc middle {axis} {
    if {[llength $axis] == 0} {
        error "middle of an empty axis"
    }
    return [expr {([llength $axis] - 1) / 2}]
}

# entry at a slew and load
proc entry_at {table slew load what} {
    set row    [lsearch -real [dict get $table index_1] $slew]
    set column [lsearch -real [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        error "$what: no entry at $slew ns and $load pF"
    }
    return [lindex [dict get $table values] $row $column]
}

# ------------------------------------------------------------------------------
# Library figures
# ------------------------------------------------------------------------------

# The arcs of one vector, each with the state before a falling output and
# the state after it. An arc of several vectors has the mean of their
# energies, which one deck does not give.
set single_arcs {
    sg13g2_inv_1     A    !A            A
    sg13g2_buf_8     A    A             !A
    sg13g2_nand2_1   A    !A&B          A&B
    sg13g2_nand2_1   B    A&!B          A&B
    sg13g2_nand3b_1  A_N  A_N&B&C       !A_N&B&C
    sg13g2_nand3b_1  B    !A_N&!B&C     !A_N&B&C
    sg13g2_nand3b_1  C    !A_N&B&!C     !A_N&B&C
    sg13g2_a21oi_1   A1   !A1&A2&!B1    A1&A2&!B1
    sg13g2_a21oi_1   A2   A1&!A2&!B1    A1&A2&!B1
}

proc state_pairs {text arcs} {
    set pairs {}
    foreach {cell pin first second} $arcs {
        set states [leakage_states $text $cell]
        lappend pairs [list "$cell $pin" [state_of $states $first] [state_of $states $second]]
    }
    return $pairs
}

# figures at the middle point
proc library_point {} {
    set text   [library_text $::library_path]
    set energy [arc_table $text $::cell_name Y $::pin_name ${::edge}_power]
    set slew   [lindex [dict get $energy index_1] [middle [dict get $energy index_1]]]
    set load   [lindex [dict get $energy index_2] [middle [dict get $energy index_2]]]
    set point  [dict create slew $slew load $load]
    foreach {key kind} [list energy ${::edge}_power delay cell_$::edge \
                            transition ${::edge}_transition] {
        set table [arc_table $text $::cell_name Y $::pin_name $kind]
        dict set point $key [entry_at $table $slew $load $kind]
    }
    set states [leakage_states $text $::cell_name]
    dict set point leakage_before [state_of $states $::state_before]
    dict set point leakage_after  [state_of $states $::state_after]
    return $point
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

# The window is four times the library's delay plus transition. The
# transient starts from the operating point of the state before the edge, so
# a hold of one ramp is enough. A step of 1/1000 of the ramp is within
# 0.01 % of 1/2000 in the energy.
proc bottom_run {point} {

    # times of the run
    set ramp   [format %.6g [expr {[dict get $point slew] * 1e-9 / 0.6}]]
    set window [format %.6g [expr {$::window_span * 1e-9 *
                                   ([dict get $point delay] + [dict get $point transition])}]]
    set start  $ramp
    set finish [format %.6g [expr {$start + $window}]]
    set late   [format %.6g [expr {$finish + $window / 2.0}]]
    set load   [expr {[dict get $point load] * 1e-12}]

    # input levels
    if {$::edge eq "fall"} {
        lassign [list 0 $::vdd] level_before level_after
    } else {
        lassign [list $::vdd 0] level_before level_after
    }

    set deck [omniarc::deck::fill [case_text energy_bottom.sp] [dict create \
        NETLIST      $::kit_spice \
        VDD_VALUE    [omniarc::deck::number $::vdd] \
        HALF         [omniarc::deck::number [expr {$::vdd / 2.0}]] \
        LOAD         [omniarc::deck::number $load] \
        LEVEL_BEFORE [omniarc::deck::number $level_before] \
        LEVEL_AFTER  [omniarc::deck::number $level_after] \
        EDGE_START   $start \
        EDGE_END     [format %.6g [expr {$start + $ramp}]] \
        FINISH       $finish \
        LATE         $late \
        STEP         [format %.6g [expr {$ramp / 1000.0}]] \
        STOP         [format %.6g [expr {$late + $window / 2.0}]]]]
    set result [session bottom_$::edge $deck]
    set run    [bottom_figures [printed $result bottom 7]]
    dict set run start   $start
    dict set run finish  $finish
    dict set run load    $load
    dict set run seconds [format "%.2f s" [dict get $result seconds]]
    return $run
}

# figure with given currents
proc bottom_energy {run before after} {
    return [edge_energy $run $::edge $::vdd [dict get $run load] \
                [dict get $run start] [dict get $run finish] $before $after]
}

proc deck_point {} {
    set run [bottom_run [library_point]]
    return [bottom_energy $run [dict get $run before] [dict get $run after]]
}

# ------------------------------------------------------------------------------
# Judging procs on made-up numbers
# ------------------------------------------------------------------------------

test energy_bottom-1.1 {comparison at 3 %: 2.9 % off passes and 3.1 % fails, above and below} -body {
    list [within 1.029 1.0 0.03] [within 1.031 1.0 0.03] \
         [within 0.971 1.0 0.03] [within 0.969 1.0 0.03]
} -result {1 0 1 0}

test energy_bottom-1.2 {comparison at 3 % of a negative reference, a zero or garbled figure fails} -body {
    list [within -1.029 -1.0 0.03] [within -1.031 -1.0 0.03] \
         [catch {within 1.0 0.0 0.03} message] $message \
         [catch {within 1.0 1.0V 0.03} message] $message \
         [catch {within {} 1.0 0.03} message] $message
} -result {1 0 1 {comparison: reference is zero} 1 {comparison: '1.0V' is not a number}\
           1 {comparison: '' is not a number}}

test energy_bottom-1.3 {settling at 1 % of VDD: 0.9 % off passes and 1.1 % fails, above and below} -body {
    list [settled 0.10198 0.1 0.22] [settled 0.10242 0.1 0.22] \
         [settled 0.09802 0.1 0.22] [settled 0.09758 0.1 0.22]
} -result {1 0 1 0}

test energy_bottom-1.4 {settling: a garbled level or a supply that is not positive fails} -body {
    list [catch {settled nan 0.0 0.22} message] $message \
         [catch {settled 0.0 0.0 0.0} message] $message
} -result {1 {settling check: 'nan' is not a number}\
           1 {settling check: supply 0.0 V is not positive}}

test energy_bottom-1.5 {ratio of the greater to the lesser magnitude, in both orders} -body {
    list [ratio 1.0 4.0] [ratio 4.0 1.0] [ratio -2.0 1.0] \
         [catch {ratio 0.0 1.0} message] $message [catch {ratio 1.0 2x} message] $message
} -result {4.0 4.0 2.0 1 {ratio: 0.0 against 1.0 has a zero} 1 {ratio: '2x' is not a number}}

test energy_bottom-1.6 {the widest pair wins in either order, just past a tie, and the first of a tie} -body {
    list [widest {{a 1.0 3.0} {b 1.0 3.1}}] [widest {{b 3.1 1.0} {a 1.0 3.0}}] \
         [widest {{a 1.0 3.0} {b 3.0 1.0}}]
} -result {{b 3.1} {b 3.1} {a 3.0}}

test energy_bottom-1.7 {no pairs, a garbled or missing state figure fails the pick} -body {
    list [catch {widest {}} message] $message \
         [catch {widest {{a 1.0 3.0} {b 1.0 nan}}} message] $message \
         [catch {widest {{a 1.0 3.0} {b 1.0}}} message] $message
} -result {1 {widest: no pairs} 1 {ratio: 'nan' is not a number} 1 {ratio: '' is not a number}}

# At 1 V, 30 fC drawn from 1 ns to 11 ns is 30 fJ, less 1 nA up to the
# crossing at 3 ns and 2 nA after it, and less 10 fF times a swing of 0.9 V
# on a rise.
test energy_bottom-1.8 {energy: the static currents split at the crossing, in both orders} -body {
    set run [dict create charge 3e-14 half 3e-9 swing 0.9]
    list [format %.6f [edge_energy $run fall 1.0 1e-14 1e-9 1.1e-8 1e-9 2e-9]] \
         [format %.6f [edge_energy $run fall 1.0 1e-14 1e-9 1.1e-8 2e-9 1e-9]] \
         [format %.6f [edge_energy $run rise 1.0 1e-14 1e-9 1.1e-8 1e-9 2e-9]]
} -result {0.029982 0.029988 0.020982}

test energy_bottom-1.9 {energy: one current over the whole window, whatever currents the run holds} -body {
    set run [dict create charge 3e-14 half 3e-9 swing 1.0 before 5e-9 after 7e-9]
    list [format %.6f [edge_energy $run fall 1.0 0.0 1e-9 1.1e-8 1e-9 1e-9]] \
         [format %.6f [edge_energy $run fall 1.0 0.0 1e-9 1.1e-8 2e-9 2e-9]]
} -result {0.029990 0.029980}

test energy_bottom-1.10 {energy: a crossing just outside the window fails, at its edges passes} -body {
    set messages {}
    foreach half {1e-9 1.1e-8 0.999e-9 1.1001e-8} {
        set run [dict create charge 3e-14 half $half swing 1.0]
        lappend messages [catch {edge_energy $run fall 1.0 0.0 1e-9 1.1e-8 1e-9 2e-9} message]
    }
    lappend messages $message
} -result {0 0 1 1 {energy: 50 % crossing at 1.1e-08 s lies outside the window 1e-09 s to 1.1e-08 s}}

test energy_bottom-1.11 {energy: a garbled or missing figure or an unknown edge fails} -body {
    lmap arguments {
        {{charge 3e-14 half 3e-9 swing 1.0} fall 1.0 0.0 1e-9 1.1e-8 1e-9 {$&after}}
        {{charge 3e-14x half 3e-9 swing 1.0} fall 1.0 0.0 1e-9 1.1e-8 1e-9 2e-9}
        {{charge 3e-14 swing 1.0} fall 1.0 0.0 1e-9 1.1e-8 1e-9 2e-9}
        {{charge 3e-14 half 3e-9 swing 1.0} up 1.0 0.0 1e-9 1.1e-8 1e-9 2e-9}
    } {
        catch {edge_energy {*}$arguments} message
        set message
    }
} -result {{energy: '$&after' is not a number} {energy: '3e-14x' is not a number}\
           {energy: no half} {energy: edge 'up' is neither rise nor fall}}

test energy_bottom-1.12 {a printed line gives the drawn charge and currents and the swing} -body {
    set result [dict create status ok lines \
        {{omniarc bottom -7.58E-15 -3.78E-10 -2.68E-09 1.937E-06 0.2198 0.0078 0.0078}}]
    set run [bottom_figures [printed $result bottom 7]]
    list [dict get $run charge] [dict get $run before] [dict get $run after] \
         [dict get $run half] [format %.4f [dict get $run swing]]
} -result {7.58e-15 3.78e-10 2.68e-9 1.937E-06 -0.2120}

test energy_bottom-1.13 {a garbled, short or failed session fails the reader} -body {
    set cases {
        {ok {{omniarc bottom -7.58E-15 -3.78E-10 -2.68E-09 1.937E-06 0.2198 0.0078 0.0078V}}}
        {ok {{omniarc bottom -7.58E-15 -3.78E-10 -2.68E-09 $&half 0.2198 0.0078 0.0078}}}
        {ok {{omniarc bottom -7.58E-15 -3.78E-10 -2.68E-09 1.937E-06 0.2198 0.0078}}}
        {ok {{Error: measure  half  when : out of interval}
             {omniarc bottom -7.58E-15 -3.78E-10 -2.68E-09 1.937E-06 0.2198 0.0078 0.0078}}}
        {{ngspice failed: child process exited abnormally} {}}
    }
    lmap case $cases {
        lassign $case status lines
        catch {printed [dict create status $status lines $lines] bottom 7} message
        set message
    }
} -result {{session bottom: '0.0078V' is not a number} {session bottom: '$&half' is not a number}\
           {session bottom printed 6 values, 7 expected}\
           {session bottom printed: Error: measure  half  when : out of interval | omniarc bottom -7.58E-15 -3.78E-10 -2.68E-09 1.937E-06 0.2198 0.0078 0.0078}\
           {session bottom: ngspice failed: child process exited abnormally}}

# ------------------------------------------------------------------------------
# Library text on made-up groups
# ------------------------------------------------------------------------------

set made_up_cell {
  cell (small_nand) {
    leakage_power () { when : "A&!B"; value : 80; }
    leakage_power () { when : "A&B"; value : 560; }
    pin (Y) {
      timing () {
        related_pin : "B";
        cell_fall (T_3x2) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02");
          values ( \
            "1, 2", \
            "3, 4", \
            "5, 6" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (T_3x2) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02");
          values ("7, 8", "9, 10", "11, 12");
        }
      }
    }
  }
}

test energy_bottom-1.14 {a table gives its middle entry, and the states their figures} -body {
    set table [arc_table $made_up_cell small_nand Y B fall_power]
    set slew  [lindex [dict get $table index_1] [middle [dict get $table index_1]]]
    set load  [lindex [dict get $table index_2] [middle [dict get $table index_2]]]
    set states [leakage_states $made_up_cell small_nand]
    list $slew $load [entry_at $table $slew $load fall_power] \
         [entry_at [arc_table $made_up_cell small_nand Y B cell_fall] $slew $load cell_fall] \
         [state_of $states A&!B] [state_of $states A&B]
} -result {0.2 0.01 9 3 80 560}

test energy_bottom-1.15 {a missing table or state, a garbled entry or a short row fails} -body {
    set messages {}
    catch {arc_table $made_up_cell small_nand Y B rise_power} message
    lappend messages $message
    catch {state_of [leakage_states $made_up_cell small_nand] !A&B} message
    lappend messages $message
    foreach {from to} {{"9, 10"} {"9, 10x"} {"9, 10"} {"9"}} {
        catch {arc_table [string map [list $from $to] $made_up_cell] small_nand Y B fall_power} message
        lappend messages $message
    }
    catch {leakage_states [string map {{value : 560;} {value : 5.6e2pW;}} $made_up_cell] \
               small_nand} message
    lappend messages $message
} -result {{small_nand Y rise_power from B: 0 tables found, 1 expected}\
           {no leakage_power with when "!A&B"}\
           {small_nand Y fall_power from B values: '10x' is not a number}\
           {small_nand Y fall_power from B: a row of 1 values against 2 loads}\
           {small_nand leakage A&B: '5.6e2pW' is not a number}}

test energy_bottom-1.16 {an entry off the axes or an unclosed group fails} -body {
    list [catch {entry_at [arc_table $made_up_cell small_nand Y B fall_power] 0.3 0.01 fall_power} \
              message] $message \
         [catch {arc_table [string range $made_up_cell 0 end-6] small_nand Y B fall_power} message] \
         [string match {group at character * has no closing brace} $message]
} -result {1 {fall_power: no entry at 0.3 ns and 0.01 pF} 1 1}

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

# CI builds no library at the grid's bottom at 125 C, so the test writes its
# own of sg13g2_nand2_1 alone. The grid records the corner's slew factor, so
# the one cell's tables are those of the full library.
file delete -force $scratch_build
catch {exec tclsh [file join $top_dir bin omniarc-scan] lib --corner $corner \
           --cells sg13g2_nand2_1 --build $scratch_build -j 2 2>@1} build_output

test energy_bottom-2.1 "the library of $corner exists" -body {
    file isfile $library_path
} -result 1

# A library of the five cells with arcs of one vector, built apart at this
# corner, gave the ratios of the comment at the head of this file. The
# test's own library holds nand2_1 alone, so its two arcs are compared here.
test energy_bottom-2.2 {library: nand2_1 B has the wider pair of states of the arcs of nand2_1} -body {
    set pairs [state_pairs [library_text $library_path] \
                   [lrange $single_arcs [lsearch $single_arcs sg13g2_nand2_1] \
                        [expr {[lsearch $single_arcs sg13g2_nand2_1] + 7}]]]
    foreach pair $pairs {
        lassign $pair name first second
        puts [format "    %-20s %10.5g pW %10.5g pW  ratio %.3f" $name $first $second \
                  [ratio $first $second]]
    }
    lindex [widest $pairs] 0
} -result {sg13g2_nand2_1 B}

# ------------------------------------------------------------------------------
# Energy against the second deck
# ------------------------------------------------------------------------------

test energy_bottom-3.1 {second deck: Y starts at VDD, and settles within 1 % of VDD by the window's end} -body {
    set point [library_point]
    set run   [bottom_run $point]
    puts [format "    %s ns, %s pF: delay %s ns, transition %s ns, window %.4g ns (%s)" \
              [dict get $point slew] [dict get $point load] [dict get $point delay] \
              [dict get $point transition] \
              [expr {([dict get $run finish] - [dict get $run start]) * 1e9}] [dict get $run seconds]]
    puts [format "    Y %.6g V at the edge, %.6g V at the window's end, %.6g V half a window later" \
              [dict get $run level_edge] [dict get $run level_end] [dict get $run level_late]]
    list [settled [dict get $run level_edge] $vdd $vdd] \
         [settled [dict get $run level_end] [dict get $run level_late] $vdd]
} -result {1 1}

test energy_bottom-3.2 "second deck: the static currents within 1 % of the states $state_before and $state_after" -body {
    set point [library_point]
    set run   [bottom_run $point]
    set before [expr {[dict get $run before] * $vdd * 1e12}]
    set after  [expr {[dict get $run after] * $vdd * 1e12}]
    puts [format "    static current before %.6g nA, after %.6g nA, ratio %.3f" \
              [expr {[dict get $run before] * 1e9}] [expr {[dict get $run after] * 1e9}] \
              [ratio $before $after]]
    puts [format "    %s: library %.6g pW, deck %.6g pW; %s: library %.6g pW, deck %.6g pW" \
              $state_before [dict get $point leakage_before] $before \
              $state_after [dict get $point leakage_after] $after]
    list [within [dict get $point leakage_before] $before 0.01] \
         [within [dict get $point leakage_after] $after 0.01]
} -result {1 1}

test energy_bottom-3.3 "${edge}_power from $pin_name at the middle point within 3 % of the second deck" -body {
    set point   [library_point]
    set deck    [deck_point]
    set library [dict get $point energy]
    puts [format "    %s_power at %s ns, %s pF: library %.6g pJ, second deck %.6g pJ (%+.2f %%)" \
              $edge [dict get $point slew] [dict get $point load] $library $deck \
              [expr {100.0 * ($library - $deck) / abs($deck)}]]
    within $library $deck 0.03
} -result 1

# ------------------------------------------------------------------------------
# Faults the comparison must catch
# ------------------------------------------------------------------------------

test energy_bottom-4.1 {the before or the after current over the whole window moves the figure by more than 3 %} -body {
    set run  [bottom_run [library_point]]
    set deck [deck_point]
    lmap current {before after} {
        set figure [bottom_energy $run [dict get $run $current] [dict get $run $current]]
        puts [format "    %s current over the whole window: %.6g pJ against %.6g pJ (%+.1f %%)" \
                  $current $figure $deck [expr {100.0 * ($figure - $deck) / abs($deck)}]]
        within $figure $deck 0.03
    }
} -result {0 0}

test energy_bottom-4.2 {each static current on the wrong side of the crossing is more than 3 % off} -body {
    set run    [bottom_run [library_point]]
    set deck   [deck_point]
    set figure [bottom_energy $run [dict get $run after] [dict get $run before]]
    puts [format "    currents swapped: %.6g pJ against %.6g pJ (%+.1f %%)" $figure $deck \
              [expr {100.0 * ($figure - $deck) / abs($deck)}]]
    within $figure $deck 0.03
} -result 0

file delete -force $scratch
file delete -force $scratch_build
cleanupTests
