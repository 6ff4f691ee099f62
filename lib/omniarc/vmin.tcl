# ------------------------------------------------------------------------------
# vmin.tcl  Lowest working supply and the supply grid
# ------------------------------------------------------------------------------

namespace eval omniarc::vmin {
    variable band        0.10
    variable tolerance   1e-4
    variable iterations  12
    variable start       600
    variable step        50
    variable resolution  10
    variable steps       12
    variable bisections  4
    variable growth      5.0
    variable doublings   8
    variable first_tries 24

    # Supplies of the grid above the search, in mV, and its temperatures.
    # The cool temperature joins the grid at its lower supplies, where a
    # three-point interpolation in temperature missed.
    variable upper_supplies {1500 1200 1000 900 800 700 600}
    variable temperatures   {-40 25 125}
    variable cool           75
    variable cool_from      450
    variable process        tt
}

# ------------------------------------------------------------------------------
# Levels deck
# ------------------------------------------------------------------------------

# One instance for each input vector of each cell. Its record holds the key,
# the cell, the vector and the expected value of every output, 0, 1 or Z.
proc omniarc::vmin::instances {prepared} {
    set records {}
    set cell_index 0
    dict for {name cell} $prepared {
        set info   [dict get $cell info]
        set inputs [dict get $info inputs]
        for {set index 0} {$index < (1 << [llength $inputs])} {incr index} {
            set expected [dict create]
            foreach pin [dict get $info outputs] {
                dict set expected $pin [lindex [dict get $info functions $pin table] $index]
            }
            lappend records [dict create key $name.v$index cell $name \
                instance c${cell_index}v$index vector [omniarc::cell::vector $inputs $index] \
                expected $expected]
        }
        incr cell_index
    }
    return $records
}

proc omniarc::vmin::levels_deck {corner prepared high low} {
    set includes  {}
    set instances {}
    set points    {}
    set point_template [omniarc::deck::template level_point.sp]
    dict for {name cell} $prepared {
        lappend includes ".include [dict get $cell netlist]"
    }
    foreach record [instances $prepared] {
        set cell   [dict get $prepared [dict get $record cell]]
        set vector [dict get $record vector]
        set nets {}
        foreach port [dict get $cell info ports] {
            if {$port in {VDD VSS}} {
                lappend nets $port
            } elseif {[dict exists $vector $port]} {
                lappend nets [expr {[dict get $vector $port] ? "high" : "low"}]
            } elseif {[dict exists $record expected $port]} {
                lappend nets [string tolower "o_[dict get $record instance]_$port"]
            } else {
                error "OMNIARC-1301 [dict get $record cell]: port $port is no input, output or supply"
            }
        }
        lappend instances "x[dict get $record instance]  [join $nets]  [dict get $record cell]"

        set lets   {}
        set values {}
        set count  0
        foreach pin [dict keys [dict get $record expected]] {
            lappend lets "let level$count = v([string tolower o_[dict get $record instance]_$pin])"
            lappend values "\$&level$count"
            incr count
        }
        lappend points [omniarc::deck::fill $point_template [dict create \
            KEY    [dict get $record key] \
            LETS   [join $lets \n] \
            VALUES [join $values]]]
    }
    return [omniarc::deck::fill [omniarc::deck::template levels.sp] [dict create \
        CORNER     [dict get $corner name] \
        PROCESS    [dict get $corner process] \
        INCLUDES   [join $includes \n] \
        TEMP       [omniarc::deck::number [dict get $corner temp]] \
        VDD_VALUE  [omniarc::deck::number [dict get $corner vdd]] \
        HIGH_LEVEL [omniarc::deck::number $high] \
        LOW_LEVEL  [omniarc::deck::number $low] \
        INSTANCES  [join $instances \n] \
        POINTS     [join $points \n]]]
}

# Output levels of every instance, by key and pin. A missing, garbled or
# failed point fails the whole reading.
proc omniarc::vmin::levels_read {points records} {
    set levels [dict create]
    foreach record $records {
        set key  [dict get $record key]
        set pins [dict keys [dict get $record expected]]
        if {[catch {omniarc::measure::point $key $points $pins} values]} {
            error "OMNIARC-1302 levels of $key: $values"
        }
        dict for {pin value} $values {
            dict set levels $key $pin [expr {double($value)}]
        }
    }
    return $levels
}

# ------------------------------------------------------------------------------
# Judging the levels
# ------------------------------------------------------------------------------

# Every driven output must lie within the band of its rail. The worst high
# is the lowest output that should be 1, the worst low the highest output
# that should be 0; the first of equal levels is kept. A Z output floats and
# is not judged.
proc omniarc::vmin::judge {vdd records levels} {
    variable band
    set limit    [expr {$band * $vdd}]
    set high     ""
    set low      ""
    set failures {}
    foreach record $records {
        set key [dict get $record key]
        dict for {pin expected} [dict get $record expected] {
            if {$expected eq "Z"} {
                continue
            }
            if {![dict exists $levels $key $pin]} {
                error "OMNIARC-1302 levels of $key: no level of $pin"
            }
            set level [dict get $levels $key $pin]
            set rail  [expr {$expected ? $vdd : 0.0}]
            if {abs($level - $rail) > $limit} {
                lappend failures [format "%s %s at %.4f V with %s, %s V expected within %.4f V" \
                    [dict get $record cell] $pin $level [omniarc::deck::side_text [dict get $record vector]] \
                    [omniarc::deck::number $rail] $limit]
            }
            if {$expected && ($high eq "" || $level < [lindex $high 0])} {
                set high [list $level $key $pin]
            }
            if {!$expected && ($low eq "" || $level > [lindex $low 0])} {
                set low [list $level $key $pin]
            }
        }
    }
    if {$high eq "" || $low eq ""} {
        error "OMNIARC-1303 no driven output [expr {$high eq "" ? "at 1" : "at 0"}] to take a level from"
    }
    return [dict create high [lindex $high 0] high_at [lrange $high 1 2] \
                low [lindex $low 0] low_at [lrange $low 1 2] failures $failures]
}

# The levels drive the next round until neither moves by more than the
# tolerance. A supply fails at the first round with an output outside its
# band, since degraded inputs only degrade the outputs further.
proc omniarc::vmin::converge {vdd run_round} {
    variable iterations
    variable tolerance
    set high $vdd
    set low  0.0
    for {set round 1} {$round <= $iterations} {incr round} {
        set verdict [{*}$run_round $round $high $low]
        dict set verdict rounds $round
        dict set verdict input_high $high
        dict set verdict input_low $low
        if {[llength [dict get $verdict failures]] > 0} {
            dict set verdict pass 0
            return $verdict
        }
        if {abs([dict get $verdict high] - $high) <= $tolerance
                && abs([dict get $verdict low] - $low) <= $tolerance} {
            dict set verdict pass 1
            return $verdict
        }
        set high [dict get $verdict high]
        set low  [dict get $verdict low]
    }
    error "OMNIARC-1304 levels at [omniarc::deck::number $vdd] V did not converge within\
           $iterations iterations (limit: iterations of the levels)"
}

proc omniarc::vmin::levels {corner prepared run_root cache workers} {
    set records [instances $prepared]
    set vdd     [dict get $corner vdd]
    return [converge $vdd [list apply {{corner prepared records run_root cache workers round high low} {
        set id  levels/r$round
        set job [dict create id $id run_dir [file join $run_root levels_r$round] \
            deck [omniarc::vmin::levels_deck $corner $prepared $high $low] \
            inputs [concat [lmap name [dict keys $prepared] {dict get $prepared $name netlist}] \
                        [omniarc::ngspice::model_files [omniarc::corner::kit_file models]]] \
            spiceinit [omniarc::corner::kit_file spiceinit] \
            progress [dict create corner [dict get $corner name] cell levels unit r$round points ""]]
        set results [omniarc::jobs::run [list $job] $cache $workers]
        omniarc::vmin::account $results
        set points  [omniarc::build::session_points [dict get $results $id] $id]
        set measured [omniarc::vmin::levels_read $points $records]
        return [omniarc::vmin::judge [dict get $corner vdd] $records $measured]
    }} $corner $prepared $records $run_root $cache $workers]]
}

# DC levels of every cell with ideal inputs, one session a cell, so that a
# cell's decks are the same whichever cells are built beside it. Each cell
# gains dc_levels, keyed by vector index and output.
proc omniarc::vmin::with_levels {corner prepared run_root cache workers} {
    set jobs {}
    dict for {name cell} $prepared {
        set single [dict create $name $cell]
        lappend jobs [dict create id $name/levels run_dir [file join $run_root $name levels] \
            deck [levels_deck $corner $single [dict get $corner vdd] 0.0] \
            inputs [concat [list [dict get $cell netlist]] \
                        [omniarc::ngspice::model_files [omniarc::corner::kit_file models]]] \
            spiceinit [omniarc::corner::kit_file spiceinit] \
            progress [dict create corner [dict get $corner name] cell $name unit levels points ""]]
    }
    set results [omniarc::jobs::run $jobs $cache $workers]
    account $results
    omniarc::build::profile_add "DC levels" $results
    dict for {name cell} $prepared {
        set id      $name/levels
        set records [instances [dict create $name $cell]]
        set measured [levels_read [omniarc::build::session_points [dict get $results $id] $id] $records]
        set levels [dict create]
        foreach record $records {
            regexp {\.v([0-9]+)$} [dict get $record key] -> index
            dict set levels $index [dict get $measured [dict get $record key]]
        }
        dict set prepared $name dc_levels $levels
    }
    return $prepared
}

# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

namespace eval omniarc::vmin {
    variable seconds 0.0
}

proc omniarc::vmin::account {results} {
    variable seconds
    set seconds [expr {$seconds + [omniarc::build::session_seconds $results]}]
}

# Four times the slower edge's delay plus transition of every unit of a
# point set, which is the window that the next supply grows from.
proc omniarc::vmin::unit_windows {cell points suffix} {
    set windows [dict create]
    foreach unit [omniarc::deck::units $cell] {
        set key [dict get $unit key]
        switch -- [dict get $unit kind] {
            data    {set fields $omniarc::measure::fields}
            enable  {set fields $omniarc::measure::enable_fields}
            disable {set fields $omniarc::measure::disable_fields}
        }
        if {![dict exists $points $key$suffix]} {
            continue
        }
        set point [omniarc::measure::point $key$suffix $points $fields]
        if {[dict get $unit kind] eq "disable"} {
            dict set windows $key [expr {4.0 * (max([dict get $point delay], 0.0) + [dict get $point slew])}]
        } else {
            dict set windows $key [omniarc::confirm::pair_window $point]
        }
    }
    return $windows
}

proc omniarc::vmin::grown {windows name key fallback} {
    variable growth
    if {[dict exists $windows $name $key]} {
        return [expr {$growth * [dict get $windows $name $key]}]
    }
    return $fallback
}

# A window that doubled to its limit without the output settling means the
# window of the step before was too short, so the search stops and says so.
proc omniarc::vmin::limit_check {message} {
    variable doublings
    if {[string match "*OMNIARC-706*" $message]} {
        error "OMNIARC-1305 window doublings exhausted ($doublings): $message"
    }
}

# ------------------------------------------------------------------------------
# Slew factor
# ------------------------------------------------------------------------------

# The slowest transition at the first slew and largest load, over the
# data and enable units of every cell, against the reference figure.
# Without windows from a supply above, a unit starts at eight times the
# reference figure, as the build did.
#
# The first slew is scaled by ABOVE, the factor of the supply above. An
# unscaled 19 ps ramp before a window of milliseconds stopped ngspice with
# a timestep too small at 0.20 V and -40 C, and the transition at the
# largest load hardly depends on a ramp that short against it.
proc omniarc::vmin::factor {corner prepared kinds rated reference above windows run_root cache workers} {
    variable doublings
    variable first_tries
    set jobs {}
    set axes_of [dict create]
    set first [expr {8.0 * [dict get $reference figure] * 1e-9}]
    dict for {name cell} $prepared {
        foreach pin [dict get $cell info outputs] {
            dict set axes_of $name $pin [omniarc::axes::output_axes $kinds $above $rated $name $pin]
        }
        set point_axes [omniarc::factor::corner_axes [dict get $axes_of $name]]
        set blocks {}
        foreach unit [omniarc::factor::timed_units $cell] {
            set key   [dict get $unit key]
            set tries [expr {[dict exists $windows $name $key] ? $doublings : $first_tries}]
            lappend blocks [omniarc::deck::first_window [grown $windows $name $key $first]]
            lappend blocks [omniarc::deck::unit_block $unit $key.s0.l0 $corner \
                [expr {[lindex [omniarc::axes::unit_slews $point_axes $unit] 0] * 1e-9}] \
                [expr {[lindex [omniarc::axes::unit_loads $point_axes $unit] 0] * 1e-12}] \
                $omniarc::deck::table_settle $tries]
        }
        set deck [omniarc::deck::deck [omniarc::deck::cell_circuit factor $name $cell $corner \
                                          [dict get $axes_of $name]] $blocks]
        lappend jobs [omniarc::build::job $name/factor [file join $run_root $name factor] $deck \
                          [dict get $cell netlist] [dict get $corner name]]
    }
    set results [omniarc::jobs::run $jobs $cache $workers]
    account $results

    set candidates {}
    set next [dict create]
    dict for {name cell} $prepared {
        set id $name/factor
        set points [omniarc::build::session_points [dict get $results $id] $id]
        if {[catch {omniarc::factor::figures $name $cell $points $corner [dict get $axes_of $name]} found]} {
            limit_check $found
            error $found
        }
        lappend candidates {*}$found
        dict set next $name [unit_windows $cell $points .s0.l0]
    }
    set slowest [omniarc::factor::slowest $candidates]
    set k [omniarc::factor::factor [dict get $slowest figure] [dict get $reference figure]]
    return [dict create k $k slowest $slowest windows $next]
}

# ------------------------------------------------------------------------------
# Transients at the largest slew and load
# ------------------------------------------------------------------------------

# Every unit takes part, at the largest slew and load of its axes. An enable
# unit's slews are cut to the first, which is the least that a usable
# high-impedance state must serve, and the session adds the drift points of
# that slew. A disable unit is judged on the currents of its pull.
proc omniarc::vmin::transient_deck {name cell corner axes windows} {
    variable band
    variable doublings
    variable first_tries
    set blocks {}
    foreach unit [omniarc::deck::units $cell] {
        set key  [dict get $unit key]
        set slew [expr {[lindex [omniarc::axes::unit_slews $axes $unit] end] * 1e-9}]
        set load [expr {[lindex [omniarc::axes::unit_loads $axes $unit] end] * 1e-12}]
        set tries [expr {[dict exists $windows $name $key] ? $doublings : $first_tries}]
        lappend blocks [omniarc::deck::first_window [grown $windows $name $key [expr {10.0 * $slew / 0.6}]]]
        lappend blocks [omniarc::deck::unit_block $unit $key $corner $slew $load $band $tries]
    }
    lappend blocks {*}[omniarc::deck::drift_blocks $cell $corner $axes]
    return [omniarc::deck::deck [omniarc::deck::cell_circuit transient $name $cell $corner $axes] $blocks]
}

# Axes of the transients: those of the slew factor, with every enable axis
# cut to its first slew.
proc omniarc::vmin::transient_axes {kinds k rated name cell} {
    set axes [dict create]
    foreach pin [dict get $cell info outputs] {
        set output_axes [omniarc::axes::output_axes $kinds $k $rated $name $pin]
        dict set output_axes enable_slews [lrange [dict get $output_axes enable_slews] 0 0]
        dict set axes $pin $output_axes
    }
    return $axes
}

# Each confirmation vector at the largest slew and load must settle within
# the band, and every three-state output must hold its rail for one and a
# half ramps of the first enable slew. Returns the failures, by cell, and the
# windows for the next supply.
proc omniarc::vmin::transients {corner prepared kinds rated k windows run_root cache workers} {
    set jobs {}
    set axes_of [dict create]
    dict for {name cell} $prepared {
        dict set axes_of $name [transient_axes $kinds $k $rated $name $cell]
        lappend jobs [omniarc::build::job $name/transient [file join $run_root $name transient] \
            [transient_deck $name $cell $corner [dict get $axes_of $name] $windows] \
            [dict get $cell netlist] [dict get $corner name]]
    }
    set results [omniarc::jobs::run $jobs $cache $workers]
    account $results

    set failures {}
    set next [dict create]
    dict for {name cell} $prepared {
        set id $name/transient
        set points [omniarc::build::session_points [dict get $results $id] $id]
        foreach unit [omniarc::deck::units $cell] {
            if {[catch {omniarc::confirm::unit $points $unit $corner} window]} {
                limit_check $window
                lappend failures "$name [dict get $unit key]: $window"
                continue
            }
            dict set next $name [dict get $unit key] $window
        }
    }
    lassign [omniarc::confirm::enable_ranges $prepared $corner $axes_of $results transient] \
        - range_failures
    foreach failure $range_failures {
        lappend failures [omniarc::confirm::failure_text $failure]
    }
    return [dict create failures $failures windows $next]
}

# ------------------------------------------------------------------------------
# One supply
# ------------------------------------------------------------------------------

proc omniarc::vmin::supply_corner {millivolts temp} {
    variable process
    return [omniarc::corner::parse [omniarc::corner::name $process [expr {$millivolts / 1000.0}] $temp]]
}

# A supply passes when the levels converge inside their bands and every
# transient settles. The windows of a passing supply size the next one.
proc omniarc::vmin::try_supply {setup millivolts temp windows} {
    dict with setup {}
    set corner [supply_corner $millivolts $temp]
    set name   [dict get $corner name]
    set run_root [file join $build_dir runs {*}$runs $name]
    set prepared [omniarc::build::prepare_cells $corner $cells $build_dir]
    set result [dict create millivolts $millivolts corner $name]

    set levels [levels $corner $prepared $run_root $cache $workers]
    dict set result levels $levels
    if {![dict get $levels pass]} {
        dict set result pass 0
        dict set result reason "levels: [lindex [dict get $levels failures] 0]"
        return $result
    }

    set prepared [with_levels $corner $prepared $run_root $cache $workers]
    set factor [factor $corner $prepared $kinds $rated $reference \
                    [expr {[dict exists $windows k] ? [dict get $windows k] : 1.0}] \
                    [expr {[dict exists $windows factor] ? [dict get $windows factor] : {}}] \
                    $run_root $cache $workers]
    dict set result k [dict get $factor k]
    set transients [transients $corner $prepared $kinds $rated [dict get $factor k] \
                        [expr {[dict exists $windows transient] ? [dict get $windows transient] : {}}] \
                        $run_root $cache $workers]
    if {[llength [dict get $transients failures]] > 0} {
        dict set result pass 0
        dict set result reason "transient: [lindex [dict get $transients failures] 0]"
        return $result
    }
    dict set result pass 1
    dict set result windows [dict create factor [dict get $factor windows] \
                                 transient [dict get $transients windows] k [dict get $factor k]]
    return $result
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Everything a supply needs besides its own value, read once.
proc omniarc::vmin::setup {cells build_dir workers} {
    set build_dir [file normalize $build_dir]
    set reference_path [omniarc::factor::reference_library $build_dir]
    set typical [omniarc::corner::kit_file typical]

    # A search of a list other than the configured one keeps its run folders
    # apart, because its levels sessions share their names with the list's.
    set runs vmin
    if {$cells ne [omniarc::axes::config_cells]} {
        set runs [list vmin_cells [join $cells +]]
    }
    return [dict create cells $cells build_dir $build_dir workers $workers runs $runs \
        cache     [file join $build_dir cache] \
        kinds     [omniarc::axes::studied [file join $omniarc::top_dir config axes.tcl] \
                       [omniarc::axes::config_cells]] \
        rated     [omniarc::liberty_read::max_capacitance $typical] \
        reference [omniarc::factor::slowest [omniarc::factor::transitions $reference_path $cells]]]
}

# Steps of 50 mV down from 0.60 V to the first failing supply, then
# bisection on the 10 mV grid between it and the last pass. Each limit is a
# count, and a search that reaches one fails and names it. TRY is called
# with the supply in mV, the temperature and the windows of the last pass.
proc omniarc::vmin::search {temp try} {
    variable start
    variable step
    variable resolution
    variable steps
    variable bisections
    set tried   {}
    set windows [dict create]
    set pass    ""
    set fail    ""
    for {set count 0} {$count < $steps} {incr count} {
        set millivolts [expr {$start - $count * $step}]
        if {$millivolts <= 0} {
            break
        }
        set result [{*}$try $millivolts $temp $windows]
        lappend tried $result
        if {![dict get $result pass]} {
            set fail   $millivolts
            set reason [dict get $result reason]
            break
        }
        set pass    $millivolts
        set windows [dict get $result windows]
    }
    if {$pass eq ""} {
        error "OMNIARC-1306 at [format %g $temp] C the first supply, $start mV, fails:\
               [dict get [lindex $tried 0] reason]"
    }
    if {$fail eq ""} {
        error "OMNIARC-1307 at [format %g $temp] C no supply failed within $steps steps\
               (limit: steps) down to $pass mV"
    }

    set count 0
    while {$pass - $fail > $resolution} {
        if {$count == $bisections} {
            error "OMNIARC-1308 at [format %g $temp] C the bisection between $fail and $pass mV\
                   did not reach $resolution mV within $bisections bisections (limit: bisections)"
        }
        incr count
        set middle [expr {$resolution * (($pass + $fail) / (2 * $resolution))}]
        if {$middle <= $fail} {
            set middle [expr {$fail + $resolution}]
        }
        set result [{*}$try $middle $temp $windows]
        lappend tried $result
        if {[dict get $result pass]} {
            set pass    $middle
            set windows [dict get $result windows]
        } else {
            set fail   $middle
            set reason [dict get $result reason]
        }
    }
    return [dict create temp $temp bottom $pass first_fail $fail reason $reason tried $tried \
                bisections $count]
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

# The grid's supplies at one temperature, in mV, from the top down to the
# bottom. The cool temperature has only the supplies from its threshold
# down.
proc omniarc::vmin::grid_supplies {bottom temp} {
    variable upper_supplies
    variable start
    variable step
    variable cool
    variable cool_from
    set supplies $upper_supplies
    for {set millivolts [expr {$start - $step}]} {$millivolts > $bottom} {incr millivolts -$step} {
        lappend supplies $millivolts
    }
    lappend supplies $bottom
    if {$temp == $cool} {
        set supplies [lmap millivolts $supplies {
            expr {$millivolts <= $cool_from ? $millivolts : [continue]}
        }]
    }
    return $supplies
}

proc omniarc::vmin::grid_temperatures {} {
    variable temperatures
    variable cool
    return [lsort -integer [concat $temperatures $cool]]
}

# Slew factors of one temperature's grid supplies, from the top down, each
# supply's windows grown from the supply above.
proc omniarc::vmin::sweep {temp supplies setup} {
    dict with setup {}
    set windows [dict create]
    set factors [dict create]
    set above   1.0
    foreach millivolts $supplies {
        set corner   [supply_corner $millivolts $temp]
        set name     [dict get $corner name]
        set run_root [file join $build_dir runs vmin $name]
        set prepared [with_levels $corner [omniarc::build::prepare_cells $corner $cells $build_dir] \
                          $run_root $cache $workers]
        set measured [factor $corner $prepared $kinds $rated $reference $above $windows \
                          $run_root $cache $workers]
        # A kit corner keeps the factor 1 of its shipped axes, measured or not.
        set k [expr {[omniarc::corner::is_kit_corner $name] ? 1.0 : [dict get $measured k]}]
        dict set factors $name [dict create k $k slowest [dict get $measured slowest] above $above]
        set windows [dict get $measured windows]
        set above   $k
    }
    return $factors
}

# ------------------------------------------------------------------------------
# config/grid.tcl
# ------------------------------------------------------------------------------

# SEARCHES are the searches of the configured list, one a temperature, and
# CELL_SEARCHES those of each cell alone, by cell and temperature.
proc omniarc::vmin::config_text {searches cell_searches factors reference command digest} {
    variable temperatures
    variable cool
    variable cool_from
    set lines {
        "# ------------------------------------------------------------------------------"
        "# grid.tcl  Supply grid, lowest supplies and slew factors"
        "# ------------------------------------------------------------------------------"
        ""
        "# Generated by `omniarc-scan vmin` from ngspice runs; do not edit. Supplies"
        "# are in mV. The grid of each temperature ends at the lowest supply of the"
        "# cells below, searched together, and limits gives the failure just under"
        "# it. Each factor is the slowest transition at the first slew and largest"
        "# load over the cells, against the same figure of tt_1p20V_25C, and 1"
        "# where it is not slower. Its rows give the corner, the factor, the factor"
        "# of the supply above, by which the first slew was scaled, and the slowest"
        "# transition in ns with its cell, pin, related pin, timing type and edge."
    }
    lappend lines "# Command: $command" ""
    lappend lines "set digest $digest" ""
    lappend lines "set temperatures {$temperatures}"
    lappend lines "set cool         $cool"
    lappend lines "set cool_from    $cool_from" ""
    lappend lines "# lowest supply of each temperature"
    lappend lines "set bottoms {"
    foreach search $searches {
        lappend lines [format "    %-4s %4d" [dict get $search temp] [dict get $search bottom]]
    }
    lappend lines "}" ""
    lappend lines "# failure under the lowest supply of each temperature"
    lappend lines "set limits {"
    foreach search $searches {
        lappend lines [format "    %-4s %4d {%s}" [dict get $search temp] [dict get $search first_fail] \
                           [string map {\{ ( \} )} [dict get $search reason]]]
    }
    lappend lines "}" ""
    set temps [lmap search $searches {dict get $search temp}]
    lappend lines "# lowest supply of each cell searched alone, at [join $temps {, }] C"
    lappend lines "set cell_bottoms {"
    # rows in the order of the cell list, whatever order the searches ended in
    foreach cell [dict get $reference cells] {
        if {![dict exists $cell_searches $cell]} {
            error "OMNIARC-1320 no search of $cell alone to write into config/grid.tcl"
        }
        set by_temp [dict get $cell_searches $cell]
        set row [format "    %-16s" $cell]
        foreach temp $temps {
            append row [format " %4d" [dict get $by_temp $temp bottom]]
        }
        lappend lines $row
    }
    lappend lines "}" ""
    lappend lines "set cells {[join [dict get $reference cells]]}" ""
    lappend lines "# reference figure at tt_1p20V_25C"
    lappend lines "set reference {[FactorFields [dict get $reference slowest]]}" ""
    lappend lines "# slew factor of every grid corner"
    lappend lines "set factors {"
    dict for {name factor} $factors {
        lappend lines [format "    %-14s %-8s %-8s {%s}" $name [dict get $factor k] [dict get $factor above] \
                           [FactorFields [dict get $factor slowest]]]
    }
    lappend lines "}"
    return "[join $lines \n]\n"
}

proc omniarc::vmin::FactorFields {candidate} {
    set fields [list [format %.6g [dict get $candidate figure]]]
    foreach field {cell pin related_pin timing_type edge} {
        lappend fields [dict get $candidate $field]
    }
    return [join $fields]
}

# The recorded grid, checked for shape. Every corner of the grid must have
# its factor, and every factor must be a positive number.
proc omniarc::vmin::read_config {path} {
    upvar #0 omniarc::decimal_re decimal_re
    if {![file isfile $path]} {
        error "OMNIARC-1310 grid missing: $path; run omniarc-scan vmin"
    }
    if {[catch {apply {{path} {
        source $path
        list $digest $temperatures $cool $cool_from $bottoms $limits $cell_bottoms $cells \
             $reference $factors
    }} $path} loaded]} {
        error "OMNIARC-1311 $path: $loaded"
    }
    lassign $loaded digest temperatures cool cool_from bottoms limits cell_bottoms cells reference factors
    set grid [dict create digest $digest temperatures $temperatures cool $cool cool_from $cool_from \
                  bottoms $bottoms cells $cells factors [dict create]]
    set fields {figure cell pin related_pin timing_type edge}
    if {[llength $reference] != [llength $fields]} {
        error "OMNIARC-1311 $path: garbled reference '$reference'"
    }
    dict set grid reference [dict create {*}[concat {*}[lmap field $fields value $reference {list $field $value}]]]
    if {[llength $factors] % 4 != 0} {
        error "OMNIARC-1311 $path: factors are not rows of name, factor, factor above and figure"
    }
    foreach {name k above figure} $factors {
        if {![regexp $decimal_re $k] || !($k >= 1.0) || ![regexp $decimal_re $above] || !($above >= 1.0)
                || [llength $figure] != [llength $fields]} {
            error "OMNIARC-1311 $path: garbled factor of $name"
        }
        set slowest [dict create {*}[concat {*}[lmap field $fields value $figure {list $field $value}]]]
        dict set grid factors $name [dict create k [expr {double($k)}] above [expr {double($above)}] \
                                         slowest $slowest]
    }

    # bottoms and limits of every temperature of the grid
    set temps [lsort -integer [concat $temperatures $cool]]
    if {[catch {dict size $bottoms} count] || $count != [llength $temps]
            || [lsort -integer [dict keys $bottoms]] ne $temps
            || [lsearch -not -regexp [dict values $bottoms] {^[1-9][0-9]*0$}] >= 0} {
        error "OMNIARC-1311 $path: garbled bottoms"
    }
    if {[llength $limits] % 3 != 0} {
        error "OMNIARC-1311 $path: limits are not rows of temperature, supply and failure"
    }
    set failures [dict create]
    foreach {temp millivolts reason} $limits {
        if {![dict exists $bottoms $temp] || ![regexp {^[0-9]+$} $millivolts]
                || $millivolts >= [dict get $bottoms $temp] || [string trim $reason] eq ""} {
            error "OMNIARC-1311 $path: garbled limit at '$temp'"
        }
        dict set failures $temp [dict create millivolts $millivolts reason $reason]
    }
    if {[lsort -integer [dict keys $failures]] ne $temps} {
        error "OMNIARC-1311 $path: garbled limits"
    }
    dict set grid limits $failures

    # each cell's lowest supplies, in the order of the temperatures
    if {[llength $cell_bottoms] % ([llength $temps] + 1) != 0} {
        error "OMNIARC-1311 $path: cell_bottoms are not rows of a cell and [llength $temps] supplies"
    }
    set by_cell [dict create]
    for {set i 0} {$i < [llength $cell_bottoms]} {incr i [expr {[llength $temps] + 1}]} {
        set cell [lindex $cell_bottoms $i]
        set row  [lrange $cell_bottoms [expr {$i + 1}] [expr {$i + [llength $temps]}]]
        if {$cell ni $cells || [dict exists $by_cell $cell]
                || [lsearch -not -regexp $row {^[1-9][0-9]*0$}] >= 0} {
            error "OMNIARC-1311 $path: garbled lowest supplies of '$cell'"
        }
        foreach temp $temps millivolts $row {
            dict set by_cell $cell $temp $millivolts
        }
    }
    if {[lsort [dict keys $by_cell]] ne [lsort $cells]} {
        error "OMNIARC-1311 $path: cell_bottoms do not hold every cell of the list"
    }
    dict set grid cell_bottoms $by_cell

    foreach temp $temps {
        foreach millivolts [grid_supplies [dict get $bottoms $temp] $temp] {
            set name [omniarc::corner::name tt [expr {$millivolts / 1000.0}] $temp]
            if {![dict exists $grid factors $name]} {
                error "OMNIARC-1312 $path: grid corner $name has no slew factor"
            }
        }
    }
    return $grid
}

# The factors hold only for the axes and decks that measured them: the
# deck digest and the kinds of config/axes.tcl, not its comments.
proc omniarc::vmin::axes_digest {} {
    set path [file join $omniarc::top_dir config axes.tcl]
    if {![file isfile $path]} {
        error "OMNIARC-241 studied axes missing: $path; run omniarc-scan axes"
    }
    if {[catch {apply {{path} {source $path; list $digest $kinds}} $path} loaded]} {
        error "OMNIARC-242 $path: $loaded"
    }
    return [omniarc::ngspice::text_hash $loaded]
}

# ------------------------------------------------------------------------------
# signoff/omniarc-grid.toml
# ------------------------------------------------------------------------------

# Every grid corner that the locked sign-off file does not already name, with
# its library, after the locked corners that the included file brings.
proc omniarc::vmin::grid_toml_text {grid locked cells command {left_out {}}} {
    set rule "# [string repeat - 78]"
    set lines [list $rule "# omniarc-grid.toml  Every grid corner, for a release" $rule ""]
    lappend lines "# Generated by `$command` from config/grid.tcl and config/omitted.tcl;" \
                  "# do not edit."
    if {[llength $left_out] > 0} {
        lappend lines "# Left out after a measured miss: [join $left_out {, }]."
    }
    lappend lines "" {include = "signoff/omniarc.limits.toml"} ""
    lappend lines $rule "# Libraries" $rule
    foreach name [concat $locked [dict keys [dict get $grid factors]]] {
        if {[info exists seen($name)] || $name in $left_out} {
            continue
        }
        set seen($name) 1
        set path "build/lib/$name/omniarc_sg13g2_$name.lib"
        lappend lines "" {[[corner]]}
        if {$name in $locked} {
            lappend lines "name = \"$name\"" "lib  = \[\"$path\"\]"
            continue
        }
        set corner [omniarc::corner::parse $name]
        lappend lines [format {name    = "%s"} $name] \
            [format {process = "%s"} [dict get $corner process]] \
            [format {vdd     = %.2f} [dict get $corner vdd]] \
            [format {temp    = %d} [dict get $corner temp]] \
            [format {lib     = ["%s"]} $path]
    }
    lappend lines "" {[library]} "cells = \["
    foreach cell $cells {
        lappend lines "    \"$cell\","
    }
    lappend lines "\]"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Lowest supplies in reports/grid.md
# ------------------------------------------------------------------------------

namespace eval omniarc::vmin {
    variable section_begin "<!-- Lowest supplies: generated by omniarc-scan vmin from config/grid.tcl; do not edit. -->"
    variable section_end   "<!-- End of the lowest supplies. -->"
}

proc omniarc::vmin::bottoms_lines {grid} {
    variable section_begin
    variable section_end
    set temps [lsort -integer [dict keys [dict get $grid bottoms]]]
    set lines [list $section_begin "## 6 Lowest supply of each cell" "" \
        "The following table gives the lowest supply in mV at which each cell works with\
         every arc that confirmation checks, searched alone with its own levels and slew\
         factor, and in its last row that of the configured list searched together, at\
         which the grid of each temperature ends. config/grid.tcl records these figures\
         with the command that measured them, and this section is generated from it by\
         `omniarc-scan vmin`." ""]
    lappend lines "| cell | [join [lmap temp $temps {string cat "$temp C"}] { | }] |"
    lappend lines "|---[string repeat {|---:} [llength $temps]]|"
    dict for {cell by_temp} [dict get $grid cell_bottoms] {
        lappend lines "| $cell | [join [lmap temp $temps {dict get $by_temp $temp}] { | }] |"
    }
    lappend lines "| the list | [join [lmap temp $temps {dict get $grid bottoms $temp}] { | }] |"
    lappend lines "" "The search of the list failed just under its lowest supply as follows, which\
        names the cell and arc that end the grid of each temperature." ""
    foreach temp $temps {
        set limit [dict get $grid limits $temp]
        lappend lines "- $temp C, [dict get $limit millivolts] mV: [dict get $limit reason]"
    }
    lappend lines $section_end
    return $lines
}

# The section replaces its earlier text in TEXT, or ends it.
proc omniarc::vmin::with_section {text lines} {
    variable section_begin
    variable section_end
    set first [string first $section_begin $text]
    set last  [string first $section_end $text]
    if {($first < 0) != ($last < 0) || $last < $first} {
        error "OMNIARC-1317 the lowest supplies of reports/grid.md lack a marker"
    }
    set section [join $lines \n]
    if {$first < 0} {
        return "[string trimright $text \n]\n\n$section\n"
    }
    set tail [string range $text [expr {$last + [string length $section_end]}] end]
    return "[string range $text 0 [expr {$first - 1}]]$section$tail"
}
