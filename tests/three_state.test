# ------------------------------------------------------------------------------
# three_state.test  Enable, disable and Z capacitance of sg13g2_ebufn_2
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell_name sg13g2_ebufn_2
set corner    [omniarc::corner::parse tt_1p20V_25C]
set vdd       [dict get $corner vdd]
set slew      0.174
set load      0.05
set current   1e-6
set scratch   [file join /tmp omniarc_three_state_test_[pid]]
file delete -force $scratch

set prepared [omniarc::build::prepare_cells $corner [list $cell_name] $scratch]
set cell     [dict get $prepared $cell_name]
set netlist  [dict get $cell netlist]
set axes     [dict create Z [dict create slews [list $slew] loads [list $load]]]
set results  [dict create]

# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

# Tcl takes nan, inf and hexadecimal as doubles; none is a printed figure.
proc numbers {what values} {
    foreach value $values {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# An enabled output must lie within 1 % of the supply from the rail that its
# data drives.
proc level_near_rail {level rail vdd} {
    numbers "level check" [list $level $rail $vdd]
    if {$vdd <= 0.0} {
        error "level check: supply $vdd V is not positive"
    }
    return [expr {abs($level - $rail) <= 0.01 * $vdd}]
}

proc within {measured reference fraction} {
    numbers "comparison" [list $measured $reference $fraction]
    if {$reference == 0.0} {
        error "comparison: reference is zero"
    }
    return [expr {abs($measured - $reference) <= $fraction * abs($reference)}]
}

# The values of the one line "omniarc TAG ..." of a session. Any other kept
# line is an ngspice error or a failed measure, and fails the session.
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

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

# Each session runs at its first use and is kept, so that a failed session
# fails the tests that read it and no others.
proc session {id deck} {
    global results scratch netlist
    if {![dict exists $results $id]} {
        set job [omniarc::build::job $id [file join $scratch runs $id] $deck $netlist]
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

proc unit_of {kind {edge ""}} {
    foreach unit [omniarc::deck::units $::cell] {
        if {[dict get $unit kind] eq $kind && ($edge eq "" || [dict get $unit edge] eq $edge)} {
            return $unit
        }
    }
    error "no $kind unit $edge"
}

# Z at A=0 and at A=1 with TE_B=0 and only the load on Z
proc levels {corner_name} {
    set corner [omniarc::corner::parse $corner_name]
    set deck [omniarc::deck::fill [case_text three_state_level.sp] [dict create \
        NETLIST   $::netlist \
        TEMP      [omniarc::deck::number [dict get $corner temp]] \
        VDD_VALUE [omniarc::deck::number [dict get $corner vdd]] \
        LOAD      [omniarc::deck::number [expr {$::load * 1e-12}]]]]
    return [printed [session level_$corner_name $deck] level 2]
}

proc windows {} {
    set deck   [omniarc::confirm::deck $::cell_name $::cell $::corner $::axes]
    set result [session confirm $deck]
    lassign [omniarc::confirm::run [dict create $::cell_name $::cell] $::corner \
                 [dict create $::cell_name $::axes] \
                 [dict create $::cell_name/confirm $result]] windows failures
    if {[llength $failures] > 0} {
        error [omniarc::confirm::failure_text [lindex $failures 0]]
    }
    return [dict get $windows $::cell_name]
}

proc table_points {} {
    set deck [omniarc::deck::table_deck $::cell_name $::cell $::corner $::axes [windows] TE_B]
    return [omniarc::build::session_points [session tables $deck] tables]
}

# Delay and transition in ns as the disable point measures them, and the
# pull in Ohm that it sized.
proc project_disable {edge} {
    set unit   [unit_of disable $edge]
    set points [table_points]
    set tables [omniarc::measure::unit_tables $unit $points $::corner $::axes]
    set table  [dict get $tables [dict get $unit record] $edge]
    set point  [omniarc::measure::point [dict get $unit key].s0.l0 $points \
                    $omniarc::measure::disable_fields]
    return [dict create \
        delay      [lindex [dict get $table delay] 0 0] \
        transition [lindex [dict get $table transition] 0 0] \
        pull       [dict get $point pull]]
}

# Z capacitance in pF from the zcap session, with the samples of liberty_cell
proc project_zcap {} {
    set deck   [omniarc::deck::zcap_deck $::cell_name $::cell $::corner $::axes]
    set points [omniarc::build::session_points [session zcap $deck] zcap]
    set samples {}
    foreach sample [omniarc::deck::zcap_samples $::cell] {
        set key [lindex $sample 0]
        lappend samples [list $key charge_first rise $omniarc::measure::zcap_fields] \
                        [list $key charge_second fall $omniarc::measure::zcap_fields]
    }
    return [omniarc::measure::capacitance $points $samples $::vdd]
}

# ------------------------------------------------------------------------------
# Second simulations
# ------------------------------------------------------------------------------

# With 1 uA and about 5 fF, Z takes about 6 ns to cross the supply, well
# inside the 20 ns run. C = I t / VDD for each edge, in pF.
proc by_current {} {
    set deck [omniarc::deck::fill [case_text three_state_current.sp] [dict create \
        NETLIST   $::netlist \
        TEMP      [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE [omniarc::deck::number $::vdd] \
        CURRENT   [omniarc::deck::number $::current] \
        STEP      10p \
        STOP      20n]]
    set times [printed [session current $deck] current 4]
    set capacitances [lmap time $times {expr {$::current * $time / $::vdd * 1e12}}]
    lassign $capacitances up_low up_high down_low down_high
    return [dict create \
        rise        [mean [list $up_low $up_high]] \
        fall        [mean [list $down_low $down_high]] \
        capacitance [mean $capacitances]]
}

# Both disable edges in one transient at a fixed 5 ps step, 0.2 % of the
# shorter delay, over 200 ns, four times the slower 20 % to 80 % time.
# A 20 ps step ended this run in "timestep too small" at its stop time.
proc reference_disable {} {
    set start 1e-9
    set ramp  [expr {$::slew * 1e-9 / 0.6}]
    set deck [omniarc::deck::fill [case_text three_state_disable.sp] [dict create \
        NETLIST     $::netlist \
        TEMP        [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE   [omniarc::deck::number $::vdd] \
        EDGE_START  [omniarc::deck::number $start] \
        EDGE_END    [omniarc::deck::number [expr {$start + $ramp}]] \
        LOAD        [omniarc::deck::number [expr {$::load * 1e-12}]] \
        PULL_RISE   [omniarc::deck::number [dict get [project_disable rise] pull]] \
        PULL_FALL   [omniarc::deck::number [dict get [project_disable fall] pull]] \
        STEP        5p \
        STOP        200n \
        HALF        [omniarc::deck::number [expr {0.5 * $::vdd}]] \
        TENTH       [omniarc::deck::number [expr {0.1 * $::vdd}]] \
        NINE_TENTHS [omniarc::deck::number [expr {0.9 * $::vdd}]] \
        LOW         [omniarc::deck::number [expr {0.2 * $::vdd}]] \
        HIGH        [omniarc::deck::number [expr {0.8 * $::vdd}]]]]
    lassign [printed [session reference $deck] disable 6] \
        start_rise start_fall delay_rise delay_fall slew_rise slew_fall
    return [dict create \
        rise [dict create start $start_rise delay [expr {$delay_rise * 1e9}] \
                  transition [expr {$slew_rise * 1e9}]] \
        fall [dict create start $start_fall delay [expr {$delay_fall * 1e9}] \
                  transition [expr {$slew_fall * 1e9}]]]
}

# Both enable edges from .ic at the settled operating point, at a fixed 1 ps
# step, with the table deck's ramp and load.
proc reference_enable {} {
    set start 1e-9
    set ramp  [expr {$::slew * 1e-9 / 0.6}]
    set deck [omniarc::deck::fill [case_text three_state_settled.sp] [dict create \
        NETLIST    $::netlist \
        TEMP       [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE  [omniarc::deck::number $::vdd] \
        EDGE_START [omniarc::deck::number $start] \
        EDGE_END   [omniarc::deck::number [expr {$start + $ramp}]] \
        LOAD       [omniarc::deck::number [expr {$::load * 1e-12}]] \
        STEP       1p \
        STOP       6n \
        HALF       [omniarc::deck::number [expr {0.5 * $::vdd}]] \
        LOW        [omniarc::deck::number [expr {0.2 * $::vdd}]] \
        HIGH       [omniarc::deck::number [expr {0.8 * $::vdd}]]]]
    lassign [printed [session settled $deck] settled 4] delay_rise delay_fall slew_rise slew_fall
    return [dict create \
        rise [dict create delay [expr {$delay_rise * 1e9}] transition [expr {$slew_rise * 1e9}]] \
        fall [dict create delay [expr {$delay_fall * 1e9}] transition [expr {$slew_fall * 1e9}]]]
}

# Enable delay and transition in ns from the table deck
proc project_enable {edge} {
    set unit   [unit_of enable]
    set tables [omniarc::measure::unit_tables $unit [table_points] $::corner $::axes]
    set table  [dict get $tables [dict get $unit $edge] $edge]
    return [dict create \
        delay      [lindex [dict get $table delay] 0 0] \
        transition [lindex [dict get $table transition] 0 0]]
}

# Z capacitance of each data value and edge from .ic by constant current, in pF
proc reference_zcap {} {
    set deck [omniarc::deck::fill [case_text three_state_zcap_ic.sp] [dict create \
        NETLIST   $::netlist \
        TEMP      [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE [omniarc::deck::number $::vdd] \
        CURRENT   [omniarc::deck::number $::current] \
        STEP      10p \
        STOP      20n]]
    set times [printed [session icharge $deck] icharge 4]
    set result [dict create]
    foreach time $times {edge data} {rise 0 rise 1 fall 0 fall 1} {
        dict set result $data $edge [expr {$::current * $time / $::vdd * 1e12}]
    }
    return $result
}

# Z capacitance of one data value from the zcap session, in pF
proc project_zcap_of {data} {
    set deck   [omniarc::deck::zcap_deck $::cell_name $::cell $::corner $::axes]
    set points [omniarc::build::session_points [session zcap $deck] zcap]
    foreach sample [omniarc::deck::zcap_samples $::cell] {
        lassign $sample key output side
        if {[dict get $side A] == $data} {
            set samples [list [list $key charge_first rise $omniarc::measure::zcap_fields] \
                              [list $key charge_second fall $omniarc::measure::zcap_fields]]
            set result [omniarc::measure::capacitance $points $samples $::vdd]
            return [dict create rise [dict get $result rise_capacitance] \
                                fall [dict get $result fall_capacitance]]
        }
    }
    error "no Z capacitance sample with A=$data"
}

# ------------------------------------------------------------------------------
# Judging procs on made-up numbers
# ------------------------------------------------------------------------------

test three_state-1.1 {level at 1.2 V: 11.9 mV off either rail passes, 12.1 mV fails} -body {
    list [level_near_rail 0.0119 0.0 1.2] [level_near_rail 0.0121 0.0 1.2] \
         [level_near_rail 1.1881 1.2 1.2] [level_near_rail 1.1879 1.2 1.2]
} -result {1 0 1 0}

test three_state-1.2 {level at 0.45 V: 4.49 mV off either rail passes, 4.51 mV fails} -body {
    list [level_near_rail 0.00449 0.0 0.45] [level_near_rail 0.00451 0.0 0.45] \
         [level_near_rail 0.44551 0.45 0.45] [level_near_rail 0.44549 0.45 0.45]
} -result {1 0 1 0}

test three_state-1.3 {a level that is not a number fails} -body {
    level_near_rail 1.2V 1.2 1.2
} -returnCodes error -result {level check: '1.2V' is not a number}

test three_state-1.4 {a missing level fails} -body {
    level_near_rail {} 0.0 1.2
} -returnCodes error -result {level check: '' is not a number}

test three_state-1.5 {a level judged at a zero supply fails} -body {
    level_near_rail 0.0 0.0 0.0
} -returnCodes error -result {level check: supply 0.0 V is not positive}

test three_state-1.6 {comparison at 2 %: 1.9 % off passes and 2.1 % fails, above and below} -body {
    list [within 1.019 1.0 0.02] [within 1.021 1.0 0.02] \
         [within 0.981 1.0 0.02] [within 0.979 1.0 0.02]
} -result {1 0 1 0}

test three_state-1.7 {comparison at 25 %: a factor of 2 fails in both orders} -body {
    list [within 1.24 1.0 0.25] [within 1.26 1.0 0.25] [within 2.0 1.0 0.25] [within 1.0 2.0 0.25]
} -result {1 0 0 0}

test three_state-1.8 {a comparison with a garbled value or a zero reference fails} -body {
    lmap arguments {{nan 1.0 0.02} {1.0 1.0x 0.02} {1.0 0 0.02}} {
        catch {within {*}$arguments} message
        set message
    }
} -result {{comparison: 'nan' is not a number} {comparison: '1.0x' is not a number}\
           {comparison: reference is zero}}

test three_state-1.9 {a printed line gives its values} -body {
    printed {status ok lines {{omniarc level 1.2E-07 1.2}}} level 2
} -result {1.2E-07 1.2}

test three_state-1.10 {a session without its line fails} -body {
    printed {status ok lines {}} level 2
} -returnCodes error -result {session level printed: }

test three_state-1.11 {a failed measure beside the line fails} -body {
    printed {status ok lines {{meas tran up_low failed!} {omniarc current 1 2 3 4}}} current 4
} -returnCodes error -result {session current printed: meas tran up_low failed! | omniarc current 1 2 3 4}

test three_state-1.12 {a line short of a value or with a garbled value fails} -body {
    list [catch {printed {status ok lines {{omniarc level 0.1}}} level 2} message] $message \
         [catch {printed {status ok lines {{omniarc level 0.1 $&high}}} level 2} message] $message
} -result {1 {session level printed 1 values, 2 expected} 1 {session level: '$&high' is not a number}}

test three_state-1.13 {a session that ngspice failed fails} -body {
    printed {status {ngspice exited with an error: x} lines {}} level 2
} -returnCodes error -result {session level: ngspice exited with an error: x}

# ------------------------------------------------------------------------------
# Enabled DC level
# ------------------------------------------------------------------------------

foreach {number corner_name} {1 tt_1p20V_25C 2 tt_0p45V_m40C} {
    test three_state-2.$number "$corner_name: enabled Z within 1 % of the rail that A drives" -body {
        set supply [dict get [omniarc::corner::parse $corner_name] vdd]
        lassign [levels $corner_name] low high
        puts [format "    %s enabled Z: A=0 %.4g V, A=1 %.6g V" $corner_name $low $high]
        list [level_near_rail $low 0.0 $supply] [level_near_rail $high $supply $supply]
    } -result {1 1}
}

# ------------------------------------------------------------------------------
# Garbled three-state netlists
# ------------------------------------------------------------------------------

set garbled [omniarc::spice::read_file [file join $cases_dir three_state_garbled.sp]]

test three_state-3.1 {the kit cell gives Z = A, three-state at TE_B} -body {
    set info [omniarc::cell::analyse [dict get [omniarc::spice::read_file $kit_spice $cell_name] $cell_name]]
    set function [dict get $info functions Z]
    list [omniarc::boolean::equivalent [dict get $function function] A {A TE_B}] \
         [dict get $function three_state] [dict get $function table]
} -result {1 TE_B {0 Z 1 Z}}

test three_state-3.2 {XN2 gated by the enable: Z fights at A=1 TE_B=0 and the cell is refused} -body {
    omniarc::cell::analyse [dict get $garbled ebufn_2_fight]
} -returnCodes error -result {OMNIARC-121 ebufn_2_fight line 7: output Z is X at A=1 TE_B=0}

test three_state-3.3 {enable devices gated off: Z in every vector and the cell is refused} -body {
    omniarc::cell::analyse [dict get $garbled ebufn_2_float]
} -returnCodes error -result {OMNIARC-122 ebufn_2_float line 20: output Z is Z in every vector}

# Z is driven only at A=1 TE_B=0, and there to 1. The reader takes the
# function over the driven vectors alone, so Z = 1 enabled by A&!TE_B is
# exactly what the netlist does; it differs from A, which compare reports.
test three_state-3.4 {TE_B on the PMOS side only: accepted with a function other than A} -body {
    set function [dict get [omniarc::cell::analyse [dict get $garbled ebufn_2_pmos_only]] functions Z]
    list [dict get $function table] [dict get $function function] \
         [omniarc::boolean::equivalent [dict get $function function] A {A TE_B}] \
         [omniarc::boolean::equivalent [dict get $function three_state] "!(A&!TE_B)" {A TE_B}]
} -result {{Z Z 1 Z} 1 0 1}

# A driver that never pulls low has no enable edge to 0, so no enable unit
# can be formed and the cell never reaches a deck.
test three_state-3.5 {TE_B on the PMOS side only: the enable units are refused} -body {
    set pmos_only [dict get $garbled ebufn_2_pmos_only]
    set info [omniarc::cell::analyse $pmos_only]
    dict set info ports [dict get $pmos_only ports]
    set vectors {}
    foreach group [omniarc::arcs::find $info] {
        foreach vector [dict get $group vectors] {
            lappend vectors [omniarc::deck::record $group $vector]
        }
    }
    omniarc::deck::units [dict create info $info vectors $vectors]
} -returnCodes error -match glob -result {OMNIARC-811 *: enable arc needs a rising and a falling data vector}

# ------------------------------------------------------------------------------
# Data vectors of the three-state units
# ------------------------------------------------------------------------------

test three_state-4.1 {enable unit: rise from A=1, fall from A=0, TE_B active low} -body {
    set unit [unit_of enable]
    list [dict get $unit key] [lindex [dict get $unit rise] 2] [lindex [dict get $unit fall] 2] \
         [dict get $unit active]
} -result {TE_B.Z.enable {A 1} {A 0} 0}

test three_state-4.2 {disable units: rise (0 to Z) from A=0, fall (1 to Z) from A=1} -body {
    lmap edge {rise fall} {
        set unit [unit_of disable $edge]
        list [dict get $unit key] [lindex [dict get $unit record] 2] [dict get $unit active]
    }
} -result {{TE_B.Z.v3 {A 0} 0} {TE_B.Z.v4 {A 1} 0}}

test three_state-4.3 {disable blocks: rise pulls Z to VDD with A low, fall to 0 V with A high} -body {
    lmap edge {rise fall} {
        set block [omniarc::deck::unit_block [unit_of disable $edge] k $corner 1e-10 1e-14 0.02 7]
        regexp {alter @vin_A\[pwl\][^\n]*} $block data
        set pull [lindex [regexp -all -inline {alter @vpull_Z\[pwl\][^\n]*} $block] end]
        list $data $pull
    }
} -result {{{alter @vin_A[pwl] = [ 0 0 1 0 ]} {alter @vpull_Z[pwl] = [ 0 1.2 1 1.2 ]}}\
           {{alter @vin_A[pwl] = [ 0 1.2 1 1.2 ]} {alter @vpull_Z[pwl] = [ 0 0 1 0 ]}}}

# ------------------------------------------------------------------------------
# Z capacitance against a constant-current charge
# ------------------------------------------------------------------------------

foreach {number field reference_field} {
    1 rise_capacitance rise
    2 fall_capacitance fall
    3 capacitance      capacitance
} {
    test three_state-5.$number "Z $field within 25 % of the constant-current $reference_field" -body {
        set measured  [dict get [project_zcap] $field]
        set reference [dict get [by_current] $reference_field]
        puts [format "    Z %s: zcap session %.5f pF, constant current %.5f pF" \
                  $field $measured $reference]
        within $measured $reference 0.25
    } -result 1
}

# ------------------------------------------------------------------------------
# Disable arc against an independent deck
# ------------------------------------------------------------------------------

foreach {number edge} {1 rise 2 fall} {
    test three_state-6.$number "disable $edge: Z held within 1 % of its rail before the edge in both decks" -body {
        set rail [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set unit [unit_of disable $edge]
        set point [omniarc::measure::point [dict get $unit key].s0.l0 [table_points] \
                       $omniarc::measure::disable_fields]
        list [level_near_rail [dict get $point level_start] $rail $vdd] \
             [level_near_rail [dict get [reference_disable] $edge start] $rail $vdd]
    } -result {1 1}
}

set number 3
foreach edge {rise fall} {
    foreach kind {delay transition} {
        test three_state-6.$number "disable $edge $kind within 2 % of the independent deck" -body {
            set ours   [dict get [project_disable $edge] $kind]
            set theirs [dict get [reference_disable] $edge $kind]
            puts [format "    disable %s %s: table deck %.5g ns, independent deck %.5g ns" \
                      $edge $kind $ours $theirs]
            within $ours $theirs 0.02
        } -result 1
        incr number
    }
}

# Once the driver is off, Z moves as an RC charge towards the pull's rail,
# whose 20 % to 80 % time is RC ln 4, with C the load and Z's own.
foreach {number edge} {1 rise 2 fall} {
    test three_state-7.$number "disable $edge transition within 20 % of the pull's RC ln 4" -body {
        set project [project_disable $edge]
        set zcap    [dict get [project_zcap] ${edge}_capacitance]
        set total   [expr {($load + $zcap) * 1e-12}]
        set hand    [expr {[dict get $project pull] * $total * log(4.0) * 1e9}]
        puts [format "    disable %s: R %.1f kOhm, C %.2f fF + %.2f fF, RC ln 4 %.4g ns, table %.4g ns" \
                  $edge [expr {[dict get $project pull] / 1e3}] [expr {$load * 1e3}] \
                  [expr {$zcap * 1e3}] $hand [dict get $project transition]]
        within [dict get $project transition] $hand 0.20
    } -result 1
}

# ------------------------------------------------------------------------------
# Settled starts against .ic
# ------------------------------------------------------------------------------

# An enable edge that started one window after the precharge read the enable
# fall 2 to 3.8 % fast and the Z fall capacitance with A=0 9.9 % low, so these
# comparisons hold 1 % and 2 %.
set number 1
foreach edge {rise fall} {
    foreach kind {delay transition} {
        test three_state-9.$number "enable $edge $kind within 1 % of a run from .ic at the settled state" -body {
            set ours   [dict get [project_enable $edge] $kind]
            set theirs [dict get [reference_enable] $edge $kind]
            puts [format "    enable %s %s: table deck %.5g ns, run from .ic %.5g ns" \
                      $edge $kind $ours $theirs]
            within $ours $theirs 0.01
        } -result 1
        incr number
    }
}
foreach data {0 1} {
    foreach edge {rise fall} {
        test three_state-9.$number "Z $edge capacitance with A=$data within 2 % of a charge from .ic" -body {
            set ours   [dict get [project_zcap_of $data] $edge]
            set theirs [dict get [reference_zcap] $data $edge]
            puts [format "    Z %s capacitance A=%s: zcap session %.5f pF, constant current from .ic %.5f pF" \
                      $edge $data $ours $theirs]
            within $ours $theirs 0.02
        } -result 1
        incr number
    }
}

# ------------------------------------------------------------------------------
# Data vectors in simulation
# ------------------------------------------------------------------------------

test three_state-8.1 {disable points: rise starts at 0 V and ends at VDD, fall the reverse} -body {
    lmap edge {rise fall} {
        set unit  [unit_of disable $edge]
        set point [omniarc::measure::point [dict get $unit key].s0.l0 [table_points] \
                       $omniarc::measure::disable_fields]
        set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
        list [level_near_rail [dict get $point level_start] $start $vdd] \
             [level_near_rail [dict get $point level_end] [expr {$vdd - $start}] $vdd]
    }
} -result {{1 1} {1 1}}

test three_state-8.2 {enable point: Z rises from 0 V with A=1 and falls from VDD with A=0} -body {
    set point [omniarc::measure::point [dict get [unit_of enable] key].s0.l0 [table_points] \
                   $omniarc::measure::enable_fields]
    list [level_near_rail [dict get $point rise_start] 0.0 $vdd] \
         [level_near_rail [dict get $point rise_level] $vdd $vdd] \
         [level_near_rail [dict get $point fall_start] $vdd $vdd] \
         [level_near_rail [dict get $point fall_level] 0.0 $vdd]
} -result {1 1 1 1}

# The header stands in for the shipped one; it names the base template with
# the test's own axes, so that no shipped table is read.
test three_state-8.3 {timing groups: disable cell_rise from A=0 and cell_fall from A=1, enable the reverse; only the enable group has transition tables} -body {
    set header [dict create templates [dict create TIMING_DELAY_7x7ds1 \
                    [dict create index_1 [list $slew] index_2 [list $load]]]]
    set points [table_points]
    set cell_tables [dict create]
    foreach unit [omniarc::deck::units $cell] {
        if {[dict get $unit input] eq "TE_B"} {
            set cell_tables [dict merge $cell_tables \
                                 [omniarc::measure::unit_tables $unit $points $corner $axes]]
        }
    }
    set enable [omniarc::measure::point TE_B.Z.enable.s0.l0 $points \
                    $omniarc::measure::enable_fields]
    set expected [dict create \
        three_state_disable [list [dict get [project_disable rise] delay] \
                                  [dict get [project_disable fall] delay]] \
        three_state_enable  [list [expr {[dict get $enable delay_first] * 1e9}] \
                                  [expr {[dict get $enable delay_second] * 1e9}]]]
    set result {}
    foreach group [dict get $cell groups] {
        if {[dict get $group related_pin] ne "TE_B"} {
            continue
        }
        set timing [omniarc::measure::timing_group $group $cell_tables $axes]
        set type   [dict get $group timing_type]
        lassign [dict get $expected $type] rise fall
        set zero [expr {[dict exists $timing scalar_zero] ? [dict get $timing scalar_zero] : {}}]
        lappend result $type \
            [expr {abs([lindex [dict get $timing cell_rise] 0 0] - $rise) < 1e-9}] \
            [expr {abs([lindex [dict get $timing cell_fall] 0 0] - $fall) < 1e-9}] \
            [dict exists $timing rise_transition] [dict exists $timing fall_transition] $zero
    }
    set result
} -result {three_state_enable 1 1 1 1 {} three_state_disable 1 1 0 0 {rise_transition fall_transition}}

file delete -force $scratch
cleanupTests
