# ------------------------------------------------------------------------------
# deck.tcl  Decks filled from the SPICE templates
# ------------------------------------------------------------------------------

namespace eval omniarc::deck {
    variable table_tries  7
    variable table_settle 0.02
    variable drift_ramps  1.5
    variable pull_near    0.008
    variable pull_ratio   20
    variable tolerances   {chgtol=1e-20 trtol=1 reltol=1e-4}
    variable bound_below  1.08
    variable low_abstol   1e-15
    variable edge_steps   20
    variable ramp_steps   200
    variable step_cap     ""
    variable template_dir [file join [file dirname [file dirname [file dirname \
        [file normalize [info script]]]]] templates]
}

# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

# Fragments carry a ruled banner for the reader of the template; it is dropped
# so that a deck does not repeat it at every point.
proc omniarc::deck::template {name} {
    variable template_dir
    set path [file join $template_dir $name]
    if {![file isfile $path]} {
        error "OMNIARC-601 template missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string match "\\* ---*" $text]} {
        set text [join [lrange [split $text \n] 3 end] \n]
    }
    return $text
}

# Placeholders are upper-case words outside comment lines; VDD and VSS are the
# kit's supply ports and stay. Longer names are mapped first so that a name
# never replaces part of a longer one, and a placeholder without a value is an
# error.
proc omniarc::deck::fill {text values} {
    foreach line [split $text \n] {
        if {[string match "\\**" [string trimleft $line]]} {
            continue
        }
        foreach word [regexp -all -inline {\m[A-Z][A-Z0-9_]+\M} $line] {
            if {$word ni {VDD VSS} && ![dict exists $values $word]} {
                error "OMNIARC-602 placeholder $word has no value"
            }
        }
    }
    set pairs {}
    foreach name [lsort -command {apply {{a b} {
        expr {[string length $b] - [string length $a]}
    }}} [dict keys $values]] {
        lappend pairs $name [dict get $values $name]
    }
    set filled [string map $pairs $text]
    foreach name [dict keys $values] {
        if {[regexp "\\m${name}\\M" $filled]} {
            error "OMNIARC-602 placeholder $name left after filling"
        }
    }
    return $filled
}

proc omniarc::deck::number {value} {
    return [format %.6g $value]
}

# The first point of a unit starts from WINDOW. Its step bound from the
# output transition starts at the window too, and each point then sets it
# from its own transitions.
proc omniarc::deck::first_window {window} {
    return "let window = [number $window]\nlet edge = [number $window]"
}

# ------------------------------------------------------------------------------
# Circuit around the cell
# ------------------------------------------------------------------------------

# Below the kit's supplies the currents fall by orders of magnitude, and
# ngspice's default abstol of 1 pA would then stand above the load's current,
# so it is lowered. At the kit's supplies it stays, because 1 fA there
# stopped the enable points at the precharge switch's release with a time
# step too small.
proc omniarc::deck::integration {corner} {
    variable tolerances
    variable bound_below
    variable low_abstol
    if {[dict get $corner vdd] < $bound_below} {
        return "$tolerances abstol=[number $low_abstol]"
    }
    return $tolerances
}

proc omniarc::deck::circuit {title cell_name corner netlist info loads {extra {}}} {
    set sources {}
    foreach pin [dict get $info inputs] {
        lappend sources [format "vin_%-6s %-6s 0  pwl(0 0 1 0)" $pin $pin]
    }
    set load_lines {}
    foreach pin [dict get $info outputs] {
        lappend load_lines [format "cload_%-4s %-6s 0  %s" $pin $pin [number [dict get $loads $pin]]]
    }
    return [dict create \
        TITLE       $title \
        CELL        $cell_name \
        CORNER      [dict get $corner name] \
        PROCESS     [dict get $corner process] \
        NETLIST     $netlist \
        TEMP        [number [dict get $corner temp]] \
        INTEGRATION [integration $corner] \
        VDD_VALUE   [number [dict get $corner vdd]] \
        SOURCES     [join $sources \n] \
        PORTS       [join [dict get $info ports] " "] \
        LOADS       [join $load_lines \n] \
        EXTRA       [join $extra \n] \
        SAVES       [saves $info]]
}

# Only the vectors that the measures read are kept, which saves time and
# memory: the supply current, every input with its source current, every
# output with its load's current, and the current of any source that drives
# an output.
proc omniarc::deck::saves {info {sources {}}} {
    set vectors {i(vvdd)}
    foreach pin [dict get $info inputs] {
        lappend vectors v($pin) i(vin_$pin)
    }
    foreach pin [dict get $info outputs] {
        lappend vectors v($pin) @cload_$pin\[i\]
    }
    foreach source $sources {
        lappend vectors i($source)
    }
    return "save [join $vectors]"
}

# A session that times three-state arcs holds, on each such output, a pull
# that a disable point sizes, and a switch to a precharge source that an
# enable point closes while the driver is off. Both are off otherwise. The
# switch stands in for .ic, which can set only one level for a whole session,
# while the enable point needs the output low for one edge and high for the
# other.
proc omniarc::deck::three_state_elements {outputs} {
    set lines {}
    foreach pin $outputs {
        lappend lines [format "rpull_%-4s %-6s pull_%s  1e15" $pin $pin $pin]
        lappend lines [format "vpull_%-4s pull_%-4s 0  pwl(0 0 1 0)" $pin $pin]
        lappend lines [format "sprecharge_%-4s %-6s precharge_%s  switch_%s 0  precharge_switch" \
                           $pin $pin $pin $pin]
        lappend lines [format "vprecharge_%-4s precharge_%-4s 0  pwl(0 0 1 0)" $pin $pin]
        lappend lines [format "vswitch_%-4s switch_%-4s 0  pwl(0 0 1 0)" $pin $pin]
    }
    if {[llength $outputs] > 0} {
        lappend lines ".model precharge_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15"
    }
    return $lines
}

# ------------------------------------------------------------------------------
# One point
# ------------------------------------------------------------------------------

proc omniarc::deck::held_sides {corner side} {
    set vdd [dict get $corner vdd]
    set sides {}
    foreach {pin value} $side {
        set level [number [expr {$value ? $vdd : 0.0}]]
        lappend sides "alter @vin_${pin}\[pwl\] = \[ 0 $level 1 $level \]"
    }
    return [join $sides \n]
}

# Placeholders that every timed point shares. The step is bounded at a
# twentieth of the ramp and window. Below the kit's lowest supply it is also
# bounded at a share of the previous point's faster transition, edge, or of
# the ramp, whichever is longer. A step_cap, which the precision reference
# sets, takes the place of the second bound at every supply. The ramp starts
# a tenth of a ramp after the operating point, because two ramps of rest
# under the second bound cost a quarter of the steps of a slow point.
proc omniarc::deck::point_values {key corner output slew load settle tries sides} {
    variable bound_below
    variable edge_steps
    variable ramp_steps
    variable step_cap
    set vdd  [dict get $corner vdd]
    set ramp [number [expr {$slew / 0.6}]]
    set limit "($ramp + window) / 20"
    if {$step_cap ne ""} {
        set limit "min($limit, [number $step_cap])"
    } elseif {$vdd < $bound_below} {
        set limit "min($limit, max(edge / [number $edge_steps], $ramp / [number $ramp_steps]))"
    }
    return [dict create \
        KEY          $key \
        SIDES        $sides \
        OUTPUT       $output \
        LOAD         [number $load] \
        TRIES        $tries \
        START        [number [expr {0.1 * $ramp}]] \
        RAMP         $ramp \
        VDD_VALUE    [number $vdd] \
        HALF         [number [expr {0.5 * $vdd}]] \
        SETTLE       [number [expr {$settle * $vdd}]] \
        STEP_LIMIT   $limit]
}

# An output settles towards its DC level, which at a low supply and 125 C
# lies several per cent of the swing from the rail. TARGETS holds the DC
# level of the output with the input at 1 and at 0, and a level replaces its
# rail where it lies more than a quarter of the tables' band from it. Nearer
# levels keep the rail, so that decks of the upper supplies stay as they
# were.
proc omniarc::deck::settle_target {rail level vdd} {
    variable table_settle
    if {$level ne "" && abs($level - $rail) > 0.25 * $table_settle * $vdd} {
        return [format %.4g $level]
    }
    return [number $rail]
}

# A point drives INPUT up and then down at one 20 % to 80 % slew, with the
# side inputs held, and prints both output edges. The full ramp is slew / 0.6.
proc omniarc::deck::point {key corner input output side sense slew load settle tries {targets {}}} {
    set vdd [dict get $corner vdd]
    if {$sense eq "positive_unate"} {
        set first  rise
        set second fall
    } else {
        set first  fall
        set second rise
    }
    set rails [dict create rise $vdd fall 0.0]
    set from  [dict create rise [expr {0.2 * $vdd}] fall [expr {0.8 * $vdd}]]
    set to    [dict create rise [expr {0.8 * $vdd}] fall [expr {0.2 * $vdd}]]
    set levels [dict create 1 "" 0 ""]
    if {[dict size $targets] > 0} {
        set levels $targets
    }
    set values [point_values $key $corner $output $slew $load $settle $tries \
                    [held_sides $corner $side]]
    return [fill [template point.sp] [dict merge $values [dict create \
        INPUT       $input \
        FIRST_RAIL  [settle_target [dict get $rails $first] [dict get $levels 1] $vdd] \
        SECOND_RAIL [settle_target [dict get $rails $second] [dict get $levels 0] $vdd] \
        FIRST_EDGE  $first \
        SECOND_EDGE $second \
        FIRST_FROM  [number [dict get $from $first]] \
        FIRST_TO    [number [dict get $to $first]] \
        SECOND_FROM [number [dict get $from $second]] \
        SECOND_TO   [number [dict get $to $second]]]]]
}

# ------------------------------------------------------------------------------
# Three-state points
# ------------------------------------------------------------------------------

proc omniarc::deck::levels {corner enable_pin active} {
    set vdd [dict get $corner vdd]
    if {$active} {
        return [dict create ACTIVE [number $vdd] INACTIVE 0 \
                    ACTIVE_EDGE rise INACTIVE_EDGE fall]
    }
    return [dict create ACTIVE 0 INACTIVE [number $vdd] \
                ACTIVE_EDGE fall INACTIVE_EDGE rise]
}

# The enable point times each enable edge in its own transient: the data
# that drives 1 with the output precharged to 0 V, then the data that drives
# 0 with the output precharged to the supply. With TAIL, which a table gives
# its first load, each disables again after its window with no pull on the
# output, so that the enable pin's charge over both of its edges is its own.
proc omniarc::deck::enable_point {key corner enable_pin active output rise_side fall_side slew load settle tries {targets {}} {tail 1}} {
    set vdd [dict get $corner vdd]
    set levels [dict create 1 "" 0 ""]
    if {[dict size $targets] > 0} {
        set levels $targets
    }
    set values [point_values $key $corner $output $slew $load $settle $tries ""]
    dict unset values SIDES
    return [fill [template enable.sp] [dict merge $values [levels $corner $enable_pin $active] \
        [dict create \
            HIGH_TARGET  [settle_target $vdd [dict get $levels 1] $vdd] \
            LOW_TARGET   [settle_target 0.0 [dict get $levels 0] $vdd] \
            ENABLE       $enable_pin \
            TAIL         [expr {$tail ? 1 : 0}] \
            FIRST_SIDES  [held_sides $corner $rise_side] \
            SECOND_SIDES [held_sides $corner $fall_side] \
            LOW          [number [expr {0.2 * $vdd}]] \
            HIGH         [number [expr {0.8 * $vdd}]]]]]
}

# The disable point times the output from the enable's edge until it has
# moved 10 % of the swing towards the pull's rail. edge is the Liberty edge:
# rise for 0 to Z, timed with the data that drives 0 and a pull to VDD. The
# source of the pull counts current into its positive node, so SIGN turns
# the driver's current against the pull positive at both rails.
proc omniarc::deck::disable_point {key corner enable_pin active output side edge slew load settle tries} {
    variable pull_near
    variable pull_ratio
    set vdd [dict get $corner vdd]
    if {$edge eq "rise"} {
        set rail  $vdd
        set near  [expr {$pull_near * $vdd}]
        set moved [expr {0.1 * $vdd}]
        set from  [expr {0.2 * $vdd}]
        set to    [expr {0.8 * $vdd}]
        set sign  -1
    } else {
        set rail  0.0
        set near  [expr {(1.0 - $pull_near) * $vdd}]
        set moved [expr {0.9 * $vdd}]
        set from  [expr {0.8 * $vdd}]
        set to    [expr {0.2 * $vdd}]
        set sign  1
    }
    set values [point_values $key $corner $output $slew $load $settle $tries \
                    [held_sides $corner $side]]
    return [fill [template disable.sp] [dict merge $values [levels $corner $enable_pin $active] \
        [dict create \
            ENABLE    $enable_pin \
            PULL_RAIL [number $rail] \
            NEAR      [number $near] \
            FAR       [number $to] \
            SIGN      $sign \
            RATIO     [number $pull_ratio] \
            MOVED     [number $moved] \
            FROM      [number $from] \
            TO        [number $to] \
            EDGE      $edge]]]
}

# The drift point floats a three-state output from RAIL with the driver off
# and prints, for every slew of the enable axis, the highest and the lowest
# level of the output within one and a half ramps of that slew. That is the
# longest float of either bench ahead of an enable edge's 50 % point: half a
# ramp before the ramp and the ramp itself.
proc omniarc::deck::drift_point {key corner enable_pin active output side rail slews load} {
    variable drift_ramps
    set ramps [lmap slew $slews {expr {$slew / 0.6}}]
    set open  [expr {1e-3 * [lindex $ramps 0]}]
    set measures {}
    set values   {}
    set i 0
    foreach ramp $ramps {
        set until [number [expr {$open + $drift_ramps * $ramp}]]
        lappend measures "meas tran top_$i    max v($output) from=[number $open] to=$until"
        lappend measures "meas tran bottom_$i min v($output) from=[number $open] to=$until"
        lappend values "\$&top_$i \$&bottom_$i"
        incr i
    }
    return [fill [template drift.sp] [dict merge [levels $corner $enable_pin $active] [dict create \
        KEY      $key \
        OUTPUT   $output \
        ENABLE   $enable_pin \
        LOAD     [number $load] \
        SIDES    [held_sides $corner $side] \
        RAIL     [number $rail] \
        OPEN     [number $open] \
        STOP     [number [expr {$open + $drift_ramps * [lindex $ramps end]}]] \
        TMAX     [number [expr {$drift_ramps * [lindex $ramps 0] / 100.0}]] \
        MEASURES [join $measures \n] \
        VALUES   [join $values]]]]
}

# Two drift points of every enable unit at the first load of the enable
# axes: the data that drives 1 with the output floating from 0 V, and the
# data that drives 0 with the output floating from the supply.
proc omniarc::deck::drift_blocks {cell corner axes} {
    set blocks {}
    foreach unit [units $cell] {
        if {[dict get $unit kind] ne "enable"} {
            continue
        }
        set slews [lmap slew [omniarc::axes::unit_slews $axes $unit] {expr {$slew * 1e-9}}]
        set load  [expr {[lindex [omniarc::axes::unit_loads $axes $unit] 0] * 1e-12}]
        foreach data {1 0} edge {rise fall} rail [list 0.0 [dict get $corner vdd]] {
            lappend blocks [drift_point [dict get $unit key].drift$data $corner \
                [dict get $unit input] [dict get $unit active] [dict get $unit output] \
                [lindex [dict get $unit $edge] 2] $rail $slews $load]
        }
    }
    return $blocks
}

# The output is driven straight from a source with the enable holding the
# driver off, so its charge over each edge is the pin's own.
proc omniarc::deck::zcap_point {key corner output side slew} {
    set vdd  [dict get $corner vdd]
    set ramp [expr {$slew / 0.6}]
    return [fill [template zcap_point.sp] [dict create \
        KEY       $key \
        SIDES     [held_sides $corner $side] \
        OUTPUT    $output \
        START     [number [expr {2.0 * $ramp}]] \
        RAMP      [number $ramp] \
        WINDOW    [number [expr {20.0 * $ramp}]] \
        VDD_VALUE [number $vdd]]]
}

# ------------------------------------------------------------------------------
# Power points
# ------------------------------------------------------------------------------

# The Liberty when of a whole input state, first input first.
proc omniarc::deck::state_when {state} {
    set terms {}
    foreach {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# The state holds every input in the cell's order, and the point prints the
# supply's current and then each input source's current in that order.
proc omniarc::deck::leakage_point {key corner state} {
    set inputs   {}
    set currents {}
    foreach pin [dict keys $state] {
        lappend inputs   "let input_$pin = vin_$pin#branch"
        lappend currents "\$&input_$pin"
    }
    return [fill [template leakage.sp] [dict create \
        KEY      $key \
        SIDES    [held_sides $corner $state] \
        INPUTS   [join $inputs \n] \
        CURRENTS [join $currents " "]]]
}

# Every input state of the cell, as {KEY STATE}, index 0 with all inputs low.
proc omniarc::deck::leakage_states {cell} {
    set inputs [dict get $cell info inputs]
    set states {}
    for {set index 0} {$index < (1 << [llength $inputs])} {incr index} {
        lappend states [list leakage.v$index [omniarc::cell::vector $inputs $index]]
    }
    return $states
}

# Side states in which an edge of the input moves no output: every output
# has the same truth-table value, a level or Z, with the input low and high.
# Each is {KEY INPUT SIDE LEVELS}, LEVELS being the output values.
proc omniarc::deck::passive_samples {cell} {
    set info   [dict get $cell info]
    set inputs [dict get $info inputs]
    set count  [llength $inputs]
    set samples {}
    foreach input $inputs {
        set bit [expr {1 << ($count - 1 - [lsearch -exact $inputs $input])}]
        for {set low 0} {$low < (1 << $count)} {incr low} {
            if {$low & $bit} {
                continue
            }
            set high [expr {$low | $bit}]
            set levels {}
            foreach output [dict get $info outputs] {
                set table [dict get $info functions $output table]
                if {[lindex $table $low] ne [lindex $table $high]} {
                    set levels ""
                    break
                }
                lappend levels $output [lindex $table $low]
            }
            if {$levels eq ""} {
                continue
            }
            set side [omniarc::cell::vector $inputs $low]
            dict unset side $input
            lappend samples [list $input.passive.v$low $input $side $levels]
        }
    }
    return $samples
}

proc omniarc::deck::passive_point {key corner input output side slew window} {
    set ramp [expr {$slew / 0.6}]
    return [fill [template passive.sp] [dict create \
        KEY       $key \
        SIDES     [held_sides $corner $side] \
        INPUT     $input \
        OUTPUT    $output \
        START     [number [expr {2.0 * $ramp}]] \
        RAMP      [number $ramp] \
        WINDOW    [number $window] \
        VDD_VALUE [number [dict get $corner vdd]]]]
}

# The power session of a cell holds the DC current of every input state and
# the input edges that move no output, each at every slew of the output's
# combinational axis and the first load. The window after each edge is the
# largest of the cell's confirmation windows, since no output edge sizes it.
proc omniarc::deck::power_deck {name cell corner axes window} {
    set blocks {}
    foreach state [leakage_states $cell] {
        lassign $state key side
        lappend blocks [leakage_point $key $corner $side]
    }
    set outputs [dict get $cell info outputs]
    set samples [passive_samples $cell]
    if {[llength $samples] > 0 && [llength $outputs] != 1} {
        error "OMNIARC-815 $name: the power deck times edges that move no output on a cell\
               of one output, this cell has [llength $outputs]"
    }
    foreach sample $samples {
        lassign $sample key input side
        set output [lindex $outputs 0]
        set i 0
        foreach slew [omniarc::axes::unit_slews $axes [dict create output $output kind data]] {
            lappend blocks [passive_point $key.s$i $corner $input $output $side \
                                [expr {$slew * 1e-9}] $window]
            incr i
        }
    }
    return [deck [cell_circuit power $name $cell $corner $axes] $blocks]
}

proc omniarc::deck::deck {circuit points {template_name tables.sp}} {
    dict set circuit POINTS [join $points \n]
    return [fill [template $template_name] $circuit]
}

# ------------------------------------------------------------------------------
# Records and units
# ------------------------------------------------------------------------------

# A record is one vector to simulate: {INPUT OUTPUT SIDE SENSE KIND EDGES},
# where KIND is data, enable or disable. A record of four elements is data.
proc omniarc::deck::record {group vector} {
    set kind [dict get {
        combinational       data
        three_state_enable  enable
        three_state_disable disable
    } [dict get $group timing_type]]
    return [list [dict get $group related_pin] [dict get $group pin] \
                [dict get $vector side] [dict get $vector sense] $kind [dict get $vector edges]]
}

proc omniarc::deck::same_vector {first second} {
    return [expr {[lrange $first 0 3] eq [lrange $second 0 3]
                  && [record_kind $first] eq [record_kind $second]}]
}

proc omniarc::deck::record_kind {record} {
    set kind [lindex $record 4]
    return [expr {$kind eq "" ? "data" : $kind}]
}

# Units are what one point block simulates. A data or disable unit holds one
# record; an enable unit holds the record whose data drives 1 and the one
# whose data drives 0, timed in one transient.
proc omniarc::deck::units {cell} {
    set vectors [dict get $cell vectors]
    set units {}
    set enables [dict create]
    foreach record $vectors {
        lassign $record input output side sense kind edges
        set kind [record_kind $record]
        set key [vector_key $vectors $record]
        switch -- $kind {
            data {
                set unit [dict create kind data key $key input $input output $output record $record]
                if {[dict exists $cell dc_levels]} {
                    dict set unit targets [data_targets $cell $input $output $side]
                }
                lappend units $unit
            }
            disable {
                if {[llength $edges] != 1} {
                    error "OMNIARC-810 $input to $output disable vector with edges '$edges'"
                }
                lappend units [dict create kind disable key $key input $input output $output \
                                   record $record edge $edges \
                                   active [expr {$sense eq "negative_unate"}]]
            }
            enable {
                if {[llength $edges] != 1} {
                    error "OMNIARC-810 $input to $output enable vector with edges '$edges'"
                }
                if {[dict exists $enables $input.$output $edges]} {
                    error "OMNIARC-813 $input to $output: more than one enable vector drives\
                           the $edges edge, which one enable point cannot time"
                }
                dict set enables $input.$output $edges $record
                dict set enables $input.$output active [expr {$sense eq "positive_unate"}]
            }
        }
    }
    dict for {pair found} $enables {
        if {![dict exists $found rise] || ![dict exists $found fall]} {
            error "OMNIARC-811 $pair: enable arc needs a rising and a falling data vector"
        }
        lassign [split $pair .] input output
        set unit [dict create kind enable key $pair.enable input $input output $output \
                      rise [dict get $found rise] fall [dict get $found fall] \
                      active [dict get $found active]]
        if {[dict exists $cell dc_levels]} {
            dict set unit targets [dict create \
                1 [state_level $cell $output [dict merge [lindex [dict get $found rise] 2] \
                                                  [list $input [dict get $found active]]]] \
                0 [state_level $cell $output [dict merge [lindex [dict get $found fall] 2] \
                                                  [list $input [dict get $found active]]]]]
        }
        lappend units $unit
    }
    return $units
}

# DC level of an output in one state of every input, from the cell's
# dc_levels, which are keyed by vector index and output.
proc omniarc::deck::state_level {cell output state} {
    set index 0
    foreach pin [dict get $cell info inputs] {
        if {![dict exists $state $pin]} {
            error "OMNIARC-615 no value of $pin for the DC level of $output"
        }
        set index [expr {2 * $index + [dict get $state $pin]}]
    }
    if {![dict exists $cell dc_levels $index $output]} {
        error "OMNIARC-615 no DC level of $output at vector $index"
    }
    return [dict get $cell dc_levels $index $output]
}

# DC levels of a data unit's output with its input at 1 and at 0.
proc omniarc::deck::data_targets {cell input output side} {
    set targets [dict create]
    foreach value {1 0} {
        dict set targets $value [state_level $cell $output [dict merge $side [list $input $value]]]
    }
    return $targets
}

proc omniarc::deck::unit_block {unit key corner slew load settle tries {tail 1}} {
    set input  [dict get $unit input]
    set output [dict get $unit output]
    switch -- [dict get $unit kind] {
        data {
            lassign [dict get $unit record] - - side sense
            set targets [expr {[dict exists $unit targets] ? [dict get $unit targets] : {}}]
            return [point $key $corner $input $output $side $sense \
                        $slew $load $settle $tries $targets]
        }
        enable {
            set targets [expr {[dict exists $unit targets] ? [dict get $unit targets] : {}}]
            return [enable_point $key $corner $input [dict get $unit active] \
                        $output [lindex [dict get $unit rise] 2] [lindex [dict get $unit fall] 2] \
                        $slew $load $settle $tries $targets $tail]
        }
        disable {
            return [disable_point $key $corner $input [dict get $unit active] \
                        $output [lindex [dict get $unit record] 2] [dict get $unit edge] \
                        $slew $load $settle $tries]
        }
    }
}

proc omniarc::deck::three_state_outputs {info} {
    set outputs {}
    dict for {pin function} [dict get $info functions] {
        if {[dict get $function three_state] ne ""} {
            lappend outputs $pin
        }
    }
    return $outputs
}

proc omniarc::deck::vector_key {vectors record} {
    lassign $record input output
    return "$input.$output.v[lsearch -exact $vectors $record]"
}

proc omniarc::deck::side_text {side} {
    set parts {}
    foreach {pin value} $side {
        lappend parts $pin=$value
    }
    if {[llength $parts] == 0} {
        return "no side inputs"
    }
    return [join $parts " "]
}

# ------------------------------------------------------------------------------
# Cell decks
# ------------------------------------------------------------------------------

proc omniarc::deck::first_loads {info axes} {
    set loads [dict create]
    foreach pin [dict get $info outputs] {
        dict set loads $pin [expr {[lindex [dict get $axes $pin loads] 0] * 1e-12}]
    }
    return $loads
}

proc omniarc::deck::cell_circuit {title name cell corner axes} {
    set info    [dict get $cell info]
    set outputs [three_state_outputs $info]
    set circuit [circuit $title $name $corner [dict get $cell netlist] \
                     $info [first_loads $info $axes] [three_state_elements $outputs]]
    dict set circuit SAVES [saves $info [lmap pin $outputs {string cat vpull_ $pin}]]
    return $circuit
}

proc omniarc::deck::table_deck {name cell corner axes windows {only ""}} {
    variable table_tries
    variable table_settle
    set blocks {}
    foreach unit [units $cell] {
        if {$only ne "" && [dict get $unit input] ne $only && [dict get $unit key] ne $only} {
            continue
        }
        set output [dict get $unit output]
        set prefix [dict get $unit key]
        lappend blocks [first_window [dict get $windows $prefix]]

        # Each point takes its window from the point before it, so the
        # slews run up at one load and down at the next, and every point
        # follows a neighbour. Running them up at every load put the first
        # slew after the last, with the window of the slowest point.
        set slews [omniarc::axes::unit_slews $axes $unit]
        set j 0
        foreach load [omniarc::axes::unit_loads $axes $unit] {
            set order {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                lappend order $i
            }
            if {$j % 2 == 1} {
                set order [lreverse $order]
            }
            foreach i $order {
                lappend blocks [unit_block $unit $prefix.s$i.l$j $corner \
                    [expr {[lindex $slews $i] * 1e-9}] [expr {$load * 1e-12}] $table_settle $table_tries \
                    [expr {$j == 0}]]
            }
            incr j
        }
    }
    return [deck [cell_circuit tables $name $cell $corner $axes] $blocks]
}

# Each three-state output is driven from a source with its enable off, in
# every side state that leaves it at Z, at the first slew.
proc omniarc::deck::zcap_samples {cell} {
    set info [dict get $cell info]
    set samples {}
    foreach output [three_state_outputs $info] {
        set table [dict get $info functions $output table]
        set inputs [dict get $info inputs]
        for {set index 0} {$index < [llength $table]} {incr index} {
            if {[lindex $table $index] eq "Z"} {
                lappend samples [list $output.zcap.v$index $output \
                                     [omniarc::cell::vector $inputs $index]]
            }
        }
    }
    return $samples
}

proc omniarc::deck::zcap_deck {name cell corner axes} {
    set blocks {}
    set outputs {}
    foreach sample [zcap_samples $cell] {
        lassign $sample key output side
        set slew [expr {[lindex [dict get $axes $output slews] 0] * 1e-9}]
        lappend blocks [zcap_point $key $corner $output $side $slew]
        lappend outputs $output
    }
    if {[llength [lsort -unique $outputs]] != 1} {
        error "OMNIARC-814 $name: the Z capacitance deck drives one three-state output,\
               this cell has [llength [lsort -unique $outputs]]"
    }
    set output  [lindex $outputs 0]
    set circuit [cell_circuit zcap $name $cell $corner $axes]
    dict set circuit OUTPUT $output
    dict set circuit SAVES  [saves [dict get $cell info] [list vdrive_$output]]
    return [deck $circuit $blocks zcap.sp]
}
