# ------------------------------------------------------------------------------
# power.test  Leakage and energy of sg13g2_inv_1 against a second deck
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell_name    sg13g2_inv_1
set corner       [omniarc::corner::parse tt_1p20V_25C]
set vdd          [dict get $corner vdd]
set library_path [file join $top_dir liberty omniarc_sg13g2_tt_1p20V_25C.lib]
set edge_start   1e-9
set scratch      [file join /tmp omniarc_power_test_[pid]]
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

# separation against the larger magnitude
proc apart {first second fraction} {
    numbers "separation" [list $first $second $fraction]
    set larger [expr {max(abs($first), abs($second))}]
    if {$larger == 0.0} {
        error "separation: both values are zero"
    }
    return [expr {abs($first - $second) > $fraction * $larger}]
}

# level within 0.1 % of VDD
proc settled {level rail vdd} {
    numbers "settling check" [list $level $rail $vdd]
    if {$vdd <= 0.0} {
        error "settling check: supply $vdd V is not positive"
    }
    return [expr {abs($level - $rail) <= 0.001 * $vdd}]
}

# The deck prints six digits, so the window is judged to one part in 10^5.
proc covers {window ramp transition} {
    numbers "window check" [list $window $ramp $transition]
    set slowest [expr {max($ramp, abs($transition) / 0.6)}]
    return [expr {$window >= 20.0 * $slowest * (1.0 - 1e-5)}]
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
# source, so the current that the cell draws is the negative of i(vvdd).
proc leakage_of {values vdd} {
    lassign $values supply_low supply_high
    return [dict create \
        !A [expr {-$supply_low * $vdd * 1e12}] \
        A  [expr {-$supply_high * $vdd * 1e12}]]
}

# energy of one edge in pJ
proc edge_energy {values edge vdd load start} {
    if {$edge ni {rise fall}} {
        error "energy: edge '$edge' is neither rise nor fall"
    }
    if {[llength $values] != 7} {
        error "energy: [llength $values] printed values, 7 expected"
    }
    numbers "energy" [concat $values [list $vdd $load $start]]
    lassign $values charge before after half transition window
    set finish [expr {$start + $window}]
    if {$half < $start || $half > $finish} {
        error [format "energy: 50 %% crossing at %.4g s lies outside the window %.4g s to %.4g s" \
                   $half $start $finish]
    }

    # static currents split at the crossing
    set drawn  [expr {-$charge * $vdd}]
    set early  [expr {-$before * $vdd * ($half - $start)}]
    set late   [expr {-$after * $vdd * ($finish - $half)}]
    set energy [expr {$drawn - $early - $late}]

    # load charge of a rise
    if {$edge eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return [expr {$energy * 1e12}]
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

proc cell_leakage {text cell} {
    if {![regexp {\mcell_leakage_power\s*:\s*([^;\s]+)\s*;} [cell_body $text $cell] -> value]} {
        error "$cell: no cell_leakage_power"
    }
    numbers "$cell cell_leakage_power" [list $value]
    return $value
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

# middle point of rise_power
proc library_point {} {
    set text [library_text $::library_path]
    set rise [arc_table $text $::cell_name Y A rise_power]
    set fall [arc_table $text $::cell_name Y A fall_power]
    set slew [lindex [dict get $rise index_1] [middle [dict get $rise index_1]]]
    set load [lindex [dict get $rise index_2] [middle [dict get $rise index_2]]]
    return [dict create slew $slew load $load \
        rise [entry_at $rise $slew $load "rise_power"] \
        fall [entry_at $fall $slew $load "fall_power"]]
}

# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

# each session run once
proc session {id deck} {
    global results scratch kit_spice
    if {![dict exists $results $id]} {
        set job [omniarc::build::job $id [file join $scratch runs $id] $deck $kit_spice]
        set ran [omniarc::jobs::run [list $job] [file join $scratch cache] 1]
        dict set results $id [dict get $ran $id]
    }
    return [dict get $results $id]
}

proc case_text {name} {
    set handle [open [file join $::cases_dir $name]]
    set text [read $handle]
    close $handle
    return $text
}

# supply currents of both states
proc leakage_run {load} {
    set deck [omniarc::deck::fill [case_text inv1_leakage.sp] [dict create \
        NETLIST   $::kit_spice \
        TEMP      [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE [omniarc::deck::number $::vdd] \
        LOAD      [omniarc::deck::number [expr {$load * 1e-12}]]]]
    return [printed [session leakage_$load $deck] leakage 4]
}

# The run lasts 100 full ramps, so that a window of 20 output transitions
# fits an output up to five times slower than the input. A longer window fails
# its measures.
proc energy_run {edge slew load} {
    set ramp  [expr {$slew * 1e-9 / 0.6}]
    set start $::edge_start
    if {$edge eq "rise"} {
        lassign [list $::vdd 0] input_before input_after
    } else {
        lassign [list 0 $::vdd] input_before input_after
    }
    set deck [omniarc::deck::fill [case_text inv1_energy.sp] [dict create \
        NETLIST      $::kit_spice \
        TEMP         [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE    [omniarc::deck::number $::vdd] \
        LOAD         [omniarc::deck::number [expr {$load * 1e-12}]] \
        LEVEL_BEFORE [omniarc::deck::number $input_before] \
        LEVEL_AFTER  [omniarc::deck::number $input_after] \
        EDGE_START   [omniarc::deck::number $start] \
        EDGE_END     [omniarc::deck::number [expr {$start + $ramp}]] \
        STEP         [omniarc::deck::number [expr {$ramp / 50.0}]] \
        STOP         [omniarc::deck::number [expr {$start + 100.0 * $ramp}]] \
        HALF         [omniarc::deck::number [expr {0.5 * $::vdd}]] \
        LOW          [omniarc::deck::number [expr {0.2 * $::vdd}]] \
        HIGH         [omniarc::deck::number [expr {0.8 * $::vdd}]]]]
    set result [session energy_${edge}_${slew}_$load $deck]
    set values [printed $result energy 7]
    lassign [lrange $values 4 6] transition window level
    return [dict create \
        energy     [edge_energy $values $edge $::vdd [expr {$load * 1e-12}] $start] \
        ramp       $ramp \
        transition $transition \
        window     $window \
        level      $level \
        rail       [expr {$edge eq "rise" ? $::vdd : 0.0}] \
        seconds    [format "%.2f s" [dict get $result seconds]]]
}

# ------------------------------------------------------------------------------
# Judging procs on made-up numbers
# ------------------------------------------------------------------------------

test power-1.1 {comparison at 1 %: 0.9 % off passes and 1.1 % fails, above and below} -body {
    list [within 1.009 1.0 0.01] [within 1.011 1.0 0.01] \
         [within 0.991 1.0 0.01] [within 0.989 1.0 0.01]
} -result {1 0 1 0}

test power-1.2 {comparison at 3 % of a negative reference: 2.9 % passes and 3.1 % fails} -body {
    list [within -1.029 -1.0 0.03] [within -1.031 -1.0 0.03] \
         [within -0.971 -1.0 0.03] [within -0.969 -1.0 0.03]
} -result {1 0 1 0}

test power-1.3 {comparison at 3 %: a factor of 2 fails in both orders} -body {
    list [within 2.0 1.0 0.03] [within 1.0 2.0 0.03]
} -result {0 0}

test power-1.4 {a comparison with a garbled value or a zero reference fails} -body {
    lmap arguments {{nan 1.0 0.01} {1.0 {} 0.01} {1.0 0 0.01}} {
        catch {within {*}$arguments} message
        set message
    }
} -result {{comparison: 'nan' is not a number} {comparison: '' is not a number}\
           {comparison: reference is zero}}

test power-1.5 {separation of 2 %: 2.1 % apart and 1.9 % not, in both orders} -body {
    list [apart 1.0 0.979 0.02] [apart 0.979 1.0 0.02] \
         [apart 1.0 0.981 0.02] [apart 0.981 1.0 0.02]
} -result {1 1 0 0}

test power-1.6 {separation of 6 % is taken of the larger magnitude, in both orders} -body {
    list [apart 1.0 0.939 0.06] [apart 0.939 1.0 0.06] \
         [apart 1.0 0.941 0.06] [apart 0.941 1.0 0.06] \
         [apart -0.2 1.0 0.06] [apart 1.0 -0.2 0.06]
} -result {1 1 0 0 1 1}

test power-1.7 {separation of two zeros or a garbled value fails} -body {
    lmap arguments {{0 0.0 0.06} {1.0 1,0 0.06}} {
        catch {apart {*}$arguments} message
        set message
    }
} -result {{separation: both values are zero} {separation: '1,0' is not a number}}

test power-1.8 {settled at 1.2 V: 1.19 mV off either rail passes, 1.21 mV fails} -body {
    list [settled 1.19881 1.2 1.2] [settled 1.19879 1.2 1.2] \
         [settled 0.00119 0.0 1.2] [settled 0.00121 0.0 1.2]
} -result {1 0 1 0}

test power-1.9 {settling judged at a zero supply or on a missing level fails} -body {
    lmap arguments {{0.0 0.0 0.0} {{} 0.0 1.2}} {
        catch {settled {*}$arguments} message
        set message
    }
} -result {{settling check: supply 0.0 V is not positive} {settling check: '' is not a number}}

test power-1.10 {window: 20 times the ramp or the output's full swing, whichever is slower} -body {
    list [covers 20.0 1.0 0.6] [covers 20.0 1.0001 0.6] [covers 20.0 1.0 0.60006] \
         [covers 20.0 0.6 -0.6] [covers 19.99 0.6 -0.6] \
         [covers 19.9999 1.0 0.6] [covers 19.9997 1.0 0.6]
} -result {1 0 0 1 0 1 0}

test power-1.11 {a printed line gives its values} -body {
    printed {status ok lines {{omniarc leakage -3.4E-11 -4.5E-11 1.2 5.4E-08}}} leakage 4
} -result {-3.4E-11 -4.5E-11 1.2 5.4E-08}

test power-1.12 {a session without its line fails} -body {
    printed {status ok lines {}} energy 7
} -returnCodes error -result {session energy printed: }

test power-1.13 {a failed measure beside the line fails} -body {
    printed {status ok lines {{meas tran half failed!} {omniarc energy 1 2 3 4 5 6 7}}} energy 7
} -returnCodes error -result {session energy printed: meas tran half failed! | omniarc energy 1 2 3 4 5 6 7}

test power-1.14 {a short line or an unset vector in the line fails} -body {
    list [catch {printed {status ok lines {{omniarc leakage 1 2 3}}} leakage 4} message] $message \
         [catch {printed {status ok lines {{omniarc energy 1 2 $&half 4 5 6 7}}} energy 7} message] \
         $message
} -result {1 {session leakage printed 3 values, 4 expected} 1 {session energy: '$&half' is not a number}}

test power-1.15 {a line of another session or a failed ngspice run fails} -body {
    list [catch {printed {status ok lines {{omniarc leakage 1 2 3 4}}} energy 4} message] $message \
         [catch {printed {status {ngspice exited with an error: x} lines {}} energy 7} message] \
         $message
} -result {1 {session energy printed: omniarc leakage 1 2 3 4} 1 {session energy: ngspice exited with an error: x}}

test power-1.16 {leakage in pW from the supply currents of both states} -body {
    set states [leakage_of {-2e-11 -5e-11 1.2 0} 1.2]
    list [format %.4f [dict get $states !A]] [format %.4f [dict get $states A]]
} -result {24.0000 60.0000}

# At 1 V, 20 fC drawn from 1 ns to 11 ns is 20 fJ, less 1 nA up to the
# crossing at 2 ns and 2 nA after it, and less 10 fJ of a 10 fF load on a rise.
test power-1.17 {energy: the static currents split at the crossing, the load charge only on a rise} -body {
    set values {-2e-14 -1e-9 -2e-9 2e-9 1e-10 1e-8 1.0}
    list [format %.6f [edge_energy $values rise 1.0 1e-14 1e-9]] \
         [format %.6f [edge_energy $values fall 1.0 1e-14 1e-9]] \
         [format %.6f [edge_energy {-2e-14 -2e-9 -1e-9 2e-9 1e-10 1e-8 1.0} fall 1.0 1e-14 1e-9]]
} -result {0.009981 0.019981 0.019989}

test power-1.18 {energy: a crossing outside the window, a garbled or short line or an unknown edge fails} -body {
    lmap arguments {
        {{-2e-14 -1e-9 -2e-9 0.5e-9 1e-10 1e-8 1.0} rise 1.0 1e-14 1e-9}
        {{-2e-14 -1e-9 -2e-9 2e-9 1e-10 1e-8x 1.0} rise 1.0 1e-14 1e-9}
        {{-2e-14 -1e-9 -2e-9 2e-9 1e-10 1e-8} fall 1.0 1e-14 1e-9}
        {{-2e-14 -1e-9 -2e-9 2e-9 1e-10 1e-8 1.0} up 1.0 1e-14 1e-9}
    } {
        catch {edge_energy {*}$arguments} message
        set message
    }
} -result {{energy: 50 % crossing at 5e-10 s lies outside the window 1e-09 s to 1.1e-08 s}\
           {energy: '1e-8x' is not a number} {energy: 6 printed values, 7 expected}\
           {energy: edge 'up' is neither rise nor fall}}

# ------------------------------------------------------------------------------
# Library text on made-up groups
# ------------------------------------------------------------------------------

set made_up_cell {
  cell (small_inv) {
    cell_leakage_power : 3.5;
    leakage_power () { when : "A"; value : 4; }
    leakage_power () { when : "!A"; value : 3; }
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (T_3x2) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02");
          values (
            "1, 2",
            "3, 4",
            "5, 6"
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (T_3x2) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02");
          values ("7, 8", "9, 10", "11, 12");
        }
      }
    }
  }
}

test power-2.1 {a table gives its axes and rows, and its middle entry} -body {
    set table [arc_table $made_up_cell small_inv Y A cell_rise]
    set slew [lindex [dict get $table index_1] [middle [dict get $table index_1]]]
    set load [lindex [dict get $table index_2] [middle [dict get $table index_2]]]
    list [dict get $table index_1] [dict get $table index_2] [dict get $table values] \
         $slew $load [entry_at $table $slew $load cell_rise]
} -result {{0.1 0.2 0.4} {0.01 0.02} {{1 2} {3 4} {5 6}} 0.2 0.01 3}

test power-2.2 {middle of an odd and an even axis, the lower one of two} -body {
    list [middle {1 2 3 4 5 6 7 8 9}] [middle {1 2 3 4 5 6 7 8 9 10}] [middle {1}]
} -result {4 4 0}

test power-2.3 {an energy table is read from the internal_power group} -body {
    dict get [arc_table $made_up_cell small_inv Y A fall_power] values
} -result {{7 8} {9 10} {11 12}}

test power-2.4 {a missing table fails} -body {
    arc_table $made_up_cell small_inv Y A rise_power
} -returnCodes error -result {small_inv Y rise_power from A: 0 tables found, 1 expected}

test power-2.5 {a table of another related pin, pin or cell is missing} -body {
    lmap arguments {{small_inv Y B cell_rise} {small_inv Z A cell_rise} {other_inv Y A cell_rise}} {
        catch {arc_table $made_up_cell {*}$arguments} message
        set message
    }
} -result {{small_inv Y cell_rise from B: 0 tables found, 1 expected}\
           {small_inv pin Z: 0 groups found, 1 expected}\
           {cell other_inv: 0 groups found, 1 expected}}

test power-2.6 {a garbled entry, a short row or a missing row fails} -body {
    lmap {from to} {{"3, 4"} {"3, 4x"} {"3, 4"} {"3"} {"3, 4",} {}} {
        set text [string map [list $from $to] $made_up_cell]
        catch {arc_table $text small_inv Y A cell_rise} message
        set message
    }
} -result {{small_inv Y cell_rise from A values: '4x' is not a number}\
           {small_inv Y cell_rise from A: a row of 1 values against 2 loads}\
           {small_inv Y cell_rise from A: 2 rows against 3 slews}}

test power-2.7 {an entry off the axes fails} -body {
    entry_at [arc_table $made_up_cell small_inv Y A cell_rise] 0.3 0.01 cell_rise
} -returnCodes error -result {cell_rise: no entry at 0.3 ns and 0.01 pF}

test power-2.8 {leakage states and the cell's figure} -body {
    set states [leakage_states $made_up_cell small_inv]
    list [state_of $states !A] [state_of $states A] [cell_leakage $made_up_cell small_inv]
} -result {3 4 3.5}

test power-2.9 {a missing state, value or cell figure fails} -body {
    set missing_value [string map {{value : 4;} {}} $made_up_cell]
    set missing_cell  [string map {{cell_leakage_power : 3.5;} {}} $made_up_cell]
    list [catch {state_of [leakage_states $made_up_cell small_inv] B} message] $message \
         [catch {leakage_states $missing_value small_inv} message] $message \
         [catch {cell_leakage $missing_cell small_inv} message] $message
} -result {1 {no leakage_power with when "B"} 1 {small_inv: leakage_power group without when or value}\
           1 {small_inv: no cell_leakage_power}}

test power-2.10 {an unclosed group fails} -body {
    arc_table [string range $made_up_cell 0 end-6] small_inv Y A cell_rise
} -returnCodes error -match glob -result {group at character * has no closing brace}

# points of the combinational axes that config/axes.tcl records
set kinds [omniarc::axes::studied [file join $top_dir config axes.tcl] [omniarc::axes::config_cells]]
set slew_count [llength [dict get $kinds combinational slews]]
set load_count [llength [dict get $kinds combinational loads]]

test power-2.11 {the sample library's cell_rise of inv_1 reads across its continued lines} -body {
    set table [arc_table [library_text $library_path] $cell_name Y A cell_rise]
    list [llength [dict get $table index_1]] [llength [dict get $table index_2]] \
         [llength [dict get $table values]] [llength [lindex [dict get $table values] end]]
} -result [list $slew_count $load_count $slew_count $load_count]

# ------------------------------------------------------------------------------
# Leakage against the second deck
# ------------------------------------------------------------------------------

# middle load of cell_rise
proc leakage_load {} {
    set table [arc_table [library_text $::library_path] $::cell_name Y A cell_rise]
    return [lindex [dict get $table index_2] [middle [dict get $table index_2]]]
}

test power-3.1 {second deck: A=0 holds Y at VDD and A=1 holds Y at 0 V} -body {
    lassign [leakage_run [leakage_load]] supply_low supply_high level_low level_high
    puts [format "    leakage deck: Y %.6g V at A=0, %.4g V at A=1 (%.2f s)" $level_low \
              $level_high [dict get $results leakage_[leakage_load] seconds]]
    list [settled $level_low $vdd $vdd] [settled $level_high 0.0 $vdd]
} -result {1 1}

test power-3.2 {second deck: the states !A and A differ by more than 2 %} -body {
    set deck [leakage_of [leakage_run [leakage_load]] $vdd]
    puts [format "    leakage deck: !A %.5g pW, A %.5g pW" [dict get $deck !A] [dict get $deck A]]
    apart [dict get $deck !A] [dict get $deck A] 0.02
} -result 1

foreach {number when} {3 !A 4 A} {
    test power-3.$number "leakage_power when \"$when\" within 1 % of the second deck" -body {
        set deck    [dict get [leakage_of [leakage_run [leakage_load]] $vdd] $when]
        set library [state_of [leakage_states [library_text $library_path] $cell_name] $when]
        puts [format "    leakage %s: library %.5g pW, second deck %.5g pW" $when $library $deck]
        within $library $deck 0.01
    } -result 1
}

test power-3.5 {cell_leakage_power within 1 % of the mean of the second deck's states} -body {
    set deck    [leakage_of [leakage_run [leakage_load]] $vdd]
    set mean    [expr {([dict get $deck !A] + [dict get $deck A]) / 2.0}]
    set library [cell_leakage [library_text $library_path] $cell_name]
    puts [format "    cell_leakage_power: library %.5g pW, second deck %.5g pW" $library $mean]
    within $library $mean 0.01
} -result 1

# ------------------------------------------------------------------------------
# Energy against the second deck
# ------------------------------------------------------------------------------

foreach {number edge} {1 rise 2 fall} {
    test power-4.$number "second deck, $edge: window covers the edge and Y settles within 0.1 %" -body {
        set point [library_point]
        set run   [energy_run $edge [dict get $point slew] [dict get $point load]]
        puts [format "    energy deck %s: window %.4g ns, Y %.6g V at its end (%s)" $edge \
                  [expr {[dict get $run window] * 1e9}] [dict get $run level] [dict get $run seconds]]
        list [covers [dict get $run window] [dict get $run ramp] [dict get $run transition]] \
             [settled [dict get $run level] [dict get $run rail] $vdd]
    } -result {1 1}
}

foreach {number edge} {3 rise 4 fall} {
    test power-4.$number "${edge}_power at the middle point within 3 % of the second deck" -body {
        set point   [library_point]
        set deck    [dict get [energy_run $edge [dict get $point slew] [dict get $point load]] energy]
        set library [dict get $point $edge]
        puts [format "    %s_power at %s ns, %s pF: library %.5g pJ, second deck %.5g pJ" \
                  $edge [dict get $point slew] [dict get $point load] $library $deck]
        within $library $deck 0.03
    } -result 1
}

# ------------------------------------------------------------------------------
# Faults the comparison must catch
# ------------------------------------------------------------------------------

# Rise and fall more than 6 % apart make swapped tables fail the 3 % bound,
# even with each library entry 3 % off its own edge.
test power-5.1 {second deck: rise and fall energy at the middle point differ by more than 6 %} -body {
    set point [library_point]
    set rise  [dict get [energy_run rise [dict get $point slew] [dict get $point load]] energy]
    set fall  [dict get [energy_run fall [dict get $point slew] [dict get $point load]] energy]
    apart $rise $fall 0.06
} -result 1

test power-5.2 {twice the library's rise and fall entries fail the 3 % bound} -body {
    set point [library_point]
    lmap edge {rise fall} {
        set deck [dict get [energy_run $edge [dict get $point slew] [dict get $point load]] energy]
        within [expr {2.0 * [dict get $point $edge]}] $deck 0.03
    }
} -result {0 0}

# ------------------------------------------------------------------------------
# Enable pin energy of sg13g2_ebufn_2 against a second deck
# ------------------------------------------------------------------------------

# The library built now is compared here, since the sample in liberty/
# holds no power tables yet.
set buffer_name   sg13g2_ebufn_2
set built_library [file join $top_dir build lib tt_1p20V_25C omniarc_sg13g2_tt_1p20V_25C.lib]
set window_span   20

# enabling edge energy in pJ
proc enable_energy {values edge vdd start} {
    if {$edge ni {rise fall}} {
        error "enable energy: edge '$edge' is neither rise nor fall"
    }
    if {[llength $values] != 9} {
        error "enable energy: [llength $values] printed values, 9 expected"
    }
    numbers "enable energy" [concat $values [list $vdd $start]]
    lassign $values charge load_charge before after half transition window
    set finish [expr {$start + $window}]
    if {$half < $start || $half > $finish} {
        error [format "enable energy: 50 %% crossing at %.4g s lies outside the window %.4g s to %.4g s" \
                   $half $start $finish]
    }

    # static currents at the crossing
    set drawn  [expr {-$charge * $vdd}]
    set early  [expr {-$before * $vdd * ($half - $start)}]
    set late   [expr {-$after * $vdd * ($finish - $half)}]
    set energy [expr {$drawn - $early - $late}]

    # load charge of a rise
    if {$edge eq "rise"} {
        set energy [expr {$energy - $load_charge * $vdd}]
    }
    return [expr {$energy * 1e12}]
}

# disabling edge energy in pJ
proc disable_energy {values vdd start ramp finish} {
    if {[llength $values] != 5} {
        error "disable energy: [llength $values] printed values, 5 expected"
    }
    numbers "disable energy" [concat $values [list $vdd $start $ramp $finish]]
    lassign $values charge before after
    set split [expr {$start + $ramp / 2.0}]
    if {$finish < $split} {
        error [format "disable energy: window end at %.4g s lies before the split at %.4g s" \
                   $finish $split]
    }
    set drawn  [expr {-$charge * $vdd}]
    set early  [expr {-$before * $vdd * ($split - $start)}]
    set late   [expr {-$after * $vdd * ($finish - $split)}]
    return [expr {($drawn - $early - $late) * 1e12}]
}

# input table without related pin
proc passive_table {text cell pin kind} {
    set what     "$cell $pin $kind"
    set pin_text [one_group [cell_body $text $cell] \
                      [format {\mpin\s*\(\s*"?%s"?\s*\)\s*\{} $pin] "$cell pin $pin"]
    set found {}
    foreach body [group_bodies $pin_text {\minternal_power\s*\(\s*\)\s*\{}] {
        if {![regexp {\mrelated_pin\s*:} $body]} {
            lappend found {*}[group_bodies $body [format {\m%s\s*\([^()]*\)\s*\{} $kind]]
        }
    }
    if {[llength $found] != 1} {
        error "$what: [llength $found] tables found, 1 expected"
    }
    set body [lindex $found 0]

    # axis of the slews
    if {[regexp {\mindex_2\s*\(} $body]} {
        error "$what: a second axis in a table of one row"
    }
    if {![regexp {\mindex_1\s*\(\s*"([^"]*)"\s*\)} $body -> list]} {
        error "$what: no index_1"
    }
    set slews [split [string map {" " ""} $list] ,]
    numbers "$what index_1" $slews

    # single row
    if {![regexp {\mvalues\s*\(([^()]*)\)} $body -> list]} {
        error "$what: no values"
    }
    set rows [regexp -all -inline {"[^"]*"} $list]
    if {[llength $rows] != 1} {
        error "$what: [llength $rows] rows, 1 expected"
    }
    set row [split [string map {" " "" "\"" ""} [lindex $rows 0]] ,]
    numbers "$what values" $row
    if {[llength $row] != [llength $slews]} {
        error "$what: [llength $row] values against [llength $slews] slews"
    }
    return [dict create index_1 $slews values $row]
}

proc passive_entry {table slew what} {
    set position [lsearch -real [dict get $table index_1] $slew]
    if {$position < 0} {
        error "$what: no entry at $slew ns"
    }
    return [lindex [dict get $table values] $position]
}

# Middle point of the enable tables of Z, and the TE_B energy at its slew.
# The library defines the TE_B energy at the first load of the enable axis,
# so the disable deck runs at that load.
proc enable_point {} {
    set text  [library_text $::built_library]
    set rise  [arc_table $text $::buffer_name Z TE_B rise_power]
    set fall  [arc_table $text $::buffer_name Z TE_B fall_power]
    set slews [dict get $rise index_1]
    set loads [dict get $rise index_2]
    set slew  [lindex $slews [middle $slews]]
    set load  [lindex $loads [middle $loads]]
    set passive [passive_table $text $::buffer_name TE_B rise_power]
    return [dict create slew $slew load $load first_load [lindex $loads 0] \
        rise    [entry_at $rise $slew $load "Z rise_power"] \
        fall    [entry_at $fall $slew $load "Z fall_power"] \
        disable [passive_entry $passive $slew "TE_B rise_power"]]
}

# The step is 1/200 of the ramp, since a step of 1/50 moved both enable
# energies by 0.1 % to 0.2 %. The run lasts five windows of 20 ramps, so that
# a window of 20 output transitions fits an output up to five times slower
# than the input.
proc enable_run {edge slew load} {
    set ramp  [expr {$slew * 1e-9 / 0.6}]
    set start $::edge_start
    if {$edge eq "rise"} {
        lassign [list $::vdd 0] data z_start
    } else {
        lassign [list 0 $::vdd] data z_start
    }
    set deck [omniarc::deck::fill [case_text ebufn2_enable_energy.sp] [dict create \
        NETLIST    $::kit_spice \
        TEMP       [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE  [omniarc::deck::number $::vdd] \
        LOAD       [omniarc::deck::number [expr {$load * 1e-12}]] \
        DATA_LEVEL [omniarc::deck::number $data] \
        Z_START    [omniarc::deck::number $z_start] \
        EDGE_START [omniarc::deck::number $start] \
        EDGE_END   [omniarc::deck::number [expr {$start + $ramp}]] \
        STEP       [omniarc::deck::number [expr {$ramp / 200.0}]] \
        STOP       [omniarc::deck::number [expr {$start + 5.0 * $::window_span * $ramp}]] \
        SPAN       $::window_span \
        HALF       [omniarc::deck::number [expr {0.5 * $::vdd}]] \
        LOW        [omniarc::deck::number [expr {0.2 * $::vdd}]] \
        HIGH       [omniarc::deck::number [expr {0.8 * $::vdd}]]]]
    set result [session ebufn_enable_${edge}_${slew}_$load $deck]
    set values [printed $result enable 9]
    lassign [lrange $values 5 8] transition window level_start level
    return [dict create \
        energy      [enable_energy $values $edge $::vdd $start] \
        ramp        $ramp \
        transition  $transition \
        window      $window \
        level_start $level_start \
        level       $level \
        start_rail  $z_start \
        rail        $data \
        seconds     [format "%.2f s" [dict get $result seconds]]]
}

# The window is 20 ramps, since a floating Z makes no transition to scale it.
proc disable_run {data slew load} {
    set ramp   [expr {$slew * 1e-9 / 0.6}]
    set start  $::edge_start
    set finish [expr {$start + $::window_span * $ramp}]
    set level  [expr {$data ? $::vdd : 0.0}]
    set deck [omniarc::deck::fill [case_text ebufn2_disable_energy.sp] [dict create \
        NETLIST    $::kit_spice \
        TEMP       [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE  [omniarc::deck::number $::vdd] \
        LOAD       [omniarc::deck::number [expr {$load * 1e-12}]] \
        DATA_LEVEL [omniarc::deck::number $level] \
        EDGE_START [omniarc::deck::number $start] \
        EDGE_END   [omniarc::deck::number [expr {$start + $ramp}]] \
        STEP       [omniarc::deck::number [expr {$ramp / 200.0}]] \
        STOP       [omniarc::deck::number [expr {$finish + $ramp}]] \
        FINISH     [omniarc::deck::number $finish]]]
    set result [session ebufn_disable_${data}_${slew}_$load $deck]
    set values [printed $result disable 5]
    lassign [lrange $values 3 4] level_start level_end
    return [dict create \
        energy      [disable_energy $values $::vdd $start $ramp $finish] \
        level_start $level_start \
        level       $level_end \
        rail        $level \
        seconds     [format "%.2f s" [dict get $result seconds]]]
}

proc disable_mean {slew load} {
    set energies [lmap data {0 1} {dict get [disable_run $data $slew $load] energy}]
    return [expr {([lindex $energies 0] + [lindex $energies 1]) / 2.0}]
}

# At 1 V, 30 fC drawn from 1 ns to 11 ns is 30 fJ, less 1 nA up to the
# crossing at 2 ns and 2 nA after it, and less 10 fC into the load on a rise.
test power-6.1 {enable energy: the static currents split at the crossing, the load charge only on a rise} -body {
    set values {-3e-14 1e-14 -1e-9 -2e-9 2e-9 1e-10 1e-8 0.0 1.0}
    list [format %.6f [enable_energy $values rise 1.0 1e-9]] \
         [format %.6f [enable_energy $values fall 1.0 1e-9]] \
         [format %.6f [enable_energy {-3e-14 1e-14 -2e-9 -1e-9 2e-9 1e-10 1e-8 0.0 1.0} fall 1.0 1e-9]]
} -result {0.019981 0.029981 0.029989}

test power-6.2 {enable energy: a crossing outside the window, a garbled or short line or an unknown edge fails} -body {
    lmap arguments {
        {{-3e-14 1e-14 -1e-9 -2e-9 1.2e-8 1e-10 1e-8 0.0 1.0} rise 1.0 1e-9}
        {{-3e-14 1e-14 -1e-9 -2e-9 2e-9 1e-10 1e-8 0.0 1.0V} rise 1.0 1e-9}
        {{-3e-14 1e-14 -1e-9 -2e-9 2e-9 1e-10 1e-8 0.0} fall 1.0 1e-9}
        {{-3e-14 1e-14 -1e-9 -2e-9 2e-9 1e-10 1e-8 0.0 1.0} up 1.0 1e-9}
    } {
        catch {enable_energy {*}$arguments} message
        set message
    }
} -result {{enable energy: 50 % crossing at 1.2e-08 s lies outside the window 1e-09 s to 1.1e-08 s}\
           {enable energy: '1.0V' is not a number} {enable energy: 8 printed values, 9 expected}\
           {enable energy: edge 'up' is neither rise nor fall}}

# At 1 V, 2 fC returned from 1 ns to 11 ns is -2 fJ, less 1 nA up to the
# split at 2 ns of a 2 ns ramp and 2 nA after it.
test power-6.3 {disable energy: the static currents split at the input's 50 % point} -body {
    list [format %.6f [disable_energy {2e-15 -1e-9 -2e-9 1.0 1.0} 1.0 1e-9 2e-9 1.1e-8]] \
         [format %.6f [disable_energy {2e-15 -2e-9 -1e-9 1.0 1.0} 1.0 1e-9 2e-9 1.1e-8]]
} -result {-0.002019 -0.002011}

test power-6.4 {disable energy: a window ending before the split, a garbled or short line fails} -body {
    lmap arguments {
        {{2e-15 -1e-9 -2e-9 1.0 1.0} 1.0 1e-9 2e-9 1.9e-9}
        {{2e-15 -1e-9 nan 1.0 1.0} 1.0 1e-9 2e-9 1.1e-8}
        {{2e-15 -1e-9 -2e-9 1.0} 1.0 1e-9 2e-9 1.1e-8}
    } {
        catch {disable_energy {*}$arguments} message
        set message
    }
} -result {{disable energy: window end at 1.9e-09 s lies before the split at 2e-09 s}\
           {disable energy: 'nan' is not a number} {disable energy: 4 printed values, 5 expected}}

test power-6.5 {a garbled enable or disable line fails the reader} -body {
    set garbled {
        {omniarc enable -3.9E-14 2.3E-14 -1.5E-10 -2.1E-10 1.7E-09 1.7E-10 2.1E-08 3.4E-06 1.2V}
        {omniarc enable -3.9E-14 2.3E-14 -1.5E-10 -2.1E-10 $&half 1.7E-10 2.1E-08 3.4E-06 1.2}
        {omniarc enable -3.9E-14 2.3E-14 -1.5E-10 -2.1E-10 1.7E-09 1.7E-10 2.1E-08 3.4E-06}
        {omniarc disable 3.0E-15 -2.1E-10 -5.4E-10 1.2 1.2 1.2}
    }
    lmap line $garbled tag {enable enable enable disable} count {9 9 9 5} {
        catch {printed [dict create status ok lines [list $line]] $tag $count} message
        set message
    }
} -result {{session enable: '1.2V' is not a number} {session enable: '$&half' is not a number}\
           {session enable printed 8 values, 9 expected} {session disable printed 6 values, 5 expected}}

set made_up_buffer {
  cell (small_buf) {
    pin (EN) {
      internal_power () {
        rise_power (passive_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ( \
            "-0.5, -0.25, 0.125" \
          );
        }
      }
    }
    pin (Z) {
      internal_power () {
        related_pin : "EN";
        rise_power (T_3x2) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}

test power-6.6 {a passive table gives its slews, its row and the entry at a slew} -body {
    set table [passive_table $made_up_buffer small_buf EN rise_power]
    list [dict get $table index_1] [dict get $table values] [passive_entry $table 0.2 EN]
} -result {{0.1 0.2 0.4} {-0.5 -0.25 0.125} -0.25}

test power-6.7 {a missing, garbled, short or two-row passive table or a slew off its axis fails} -body {
    set messages {}
    foreach {from to} {
        {rise_power (passive_3)} {fall_power (passive_3)}
        {-0.25}                  {-0.25x}
        {"-0.5, -0.25, 0.125"}   {"-0.5, -0.25"}
        {"-0.5, -0.25, 0.125"}   {"1, 2, 3", "4, 5, 6"}
    } {
        catch {passive_table [string map [list $from $to] $made_up_buffer] small_buf EN rise_power} message
        lappend messages $message
    }
    catch {passive_entry [passive_table $made_up_buffer small_buf EN rise_power] 0.3 EN} message
    lappend messages $message
} -result {{small_buf EN rise_power: 0 tables found, 1 expected}\
           {small_buf EN rise_power values: '-0.25x' is not a number}\
           {small_buf EN rise_power: 2 values against 3 slews}\
           {small_buf EN rise_power: 2 rows, 1 expected} {EN: no entry at 0.3 ns}}

test power-6.8 {a table with a related pin or a second axis is no passive table} -body {
    set with_axis [string map [list "(passive_3) \{" "(passive_3) \{ index_2 (\"0.01\");"] \
                       $made_up_buffer]
    list [catch {passive_table $made_up_buffer small_buf Z rise_power} message] $message \
         [catch {passive_table $with_axis small_buf EN rise_power} message] $message
} -result {1 {small_buf Z rise_power: 0 tables found, 1 expected}\
           1 {small_buf EN rise_power: a second axis in a table of one row}}

test power-6.9 {the built library's enable and TE_B tables read across their continued lines} -body {
    set text  [library_text $built_library]
    set table [arc_table $text $buffer_name Z TE_B rise_power]
    set passive [passive_table $text $buffer_name TE_B rise_power]
    list [expr {[llength [dict get $table index_1]] == [llength [dict get $table values]]}] \
         [expr {[llength [dict get $table index_2]] == [llength [lindex [dict get $table values] end]]}] \
         [expr {[dict get $passive index_1] eq [dict get $table index_1]}]
} -result {1 1 1}

foreach {number edge} {10 rise 11 fall} {
    test power-6.$number "second deck, enable $edge: Z starts at its rail, the window covers the edge and Z settles within 0.1 %" -body {
        set point [enable_point]
        set run   [enable_run $edge [dict get $point slew] [dict get $point load]]
        puts [format "    enable deck %s: window %.4g ns, Z %.6g V at the edge and %.6g V at the end (%s)" \
                  $edge [expr {[dict get $run window] * 1e9}] [dict get $run level_start] \
                  [dict get $run level] [dict get $run seconds]]
        list [settled [dict get $run level_start] [dict get $run start_rail] $vdd] \
             [covers [dict get $run window] [dict get $run ramp] [dict get $run transition]] \
             [settled [dict get $run level] [dict get $run rail] $vdd]
    } -result {1 1 1}
}

foreach {number edge} {12 rise 13 fall} {
    test power-6.$number "Z ${edge}_power from TE_B at the middle point within 3 % of the second deck" -body {
        set point   [enable_point]
        set deck    [dict get [enable_run $edge [dict get $point slew] [dict get $point load]] energy]
        set library [dict get $point $edge]
        puts [format "    Z %s_power at %s ns, %s pF: library %.6g pJ, second deck %.6g pJ (%+.2f %%)" \
                  $edge [dict get $point slew] [dict get $point load] $library $deck \
                  [expr {100.0 * ($library - $deck) / abs($deck)}]]
        within $library $deck 0.03
    } -result 1
}

test power-6.14 {second deck, disable: Z starts at the rail of A=0 and of A=1 within 0.1 %} -body {
    set point [enable_point]
    lmap data {0 1} {
        set run [disable_run $data [dict get $point slew] [dict get $point first_load]]
        puts [format "    disable deck A=%s: Z %.6g V at the edge and %.6g V at the end (%s)" \
                  $data [dict get $run level_start] [dict get $run level] [dict get $run seconds]]
        settled [dict get $run level_start] [dict get $run rail] $vdd
    }
} -result {1 1}

test power-6.15 {TE_B rise_power at the middle slew within 3 % of the second deck's mean of A=0 and A=1} -body {
    set point   [enable_point]
    set deck    [disable_mean [dict get $point slew] [dict get $point first_load]]
    set library [dict get $point disable]
    puts [format "    TE_B rise_power at %s ns, %s pF: library %.6g pJ, second deck %.6g pJ (%+.2f %%)" \
              [dict get $point slew] [dict get $point first_load] $library $deck \
              [expr {100.0 * ($library - $deck) / abs($deck)}]]
    within $library $deck 0.03
} -result 1

# ------------------------------------------------------------------------------
# Faults the enable energy comparison must catch
# ------------------------------------------------------------------------------

# Rise and fall more than 6 % apart make swapped tables fail the 3 % bound,
# even with each library entry 3 % off its own edge.
test power-7.1 {library: Z rise_power and fall_power from TE_B at the middle point differ by more than 6 %} -body {
    set point [enable_point]
    puts [format "    Z rise_power %.6g pJ, fall_power %.6g pJ, %.2f %% apart" \
              [dict get $point rise] [dict get $point fall] \
              [expr {100.0 * abs([dict get $point rise] - [dict get $point fall]) /
                     max(abs([dict get $point rise]), abs([dict get $point fall]))}]]
    apart [dict get $point rise] [dict get $point fall] 0.06
} -result 1

test power-7.2 {twice each library entry fails the 3 % bound} -body {
    set point [enable_point]
    set slew  [dict get $point slew]
    list [within [expr {2.0 * [dict get $point rise]}] \
             [dict get [enable_run rise $slew [dict get $point load]] energy] 0.03] \
         [within [expr {2.0 * [dict get $point fall]}] \
             [dict get [enable_run fall $slew [dict get $point load]] energy] 0.03] \
         [within [expr {2.0 * [dict get $point disable]}] \
             [disable_mean $slew [dict get $point first_load]] 0.03]
} -result {0 0 0}

test power-7.3 {the library's rise and fall entries swapped fail the 3 % bound} -body {
    set point [enable_point]
    set slew  [dict get $point slew]
    set load  [dict get $point load]
    list [within [dict get $point fall] [dict get [enable_run rise $slew $load] energy] 0.03] \
         [within [dict get $point rise] [dict get [enable_run fall $slew $load] energy] 0.03]
} -result {0 0}

file delete -force $scratch
cleanupTests
