# ------------------------------------------------------------------------------
# pincap.test  Pin capacitance against a constant-current charge
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner  [omniarc::corner::parse tt_1p20V_25C]
set vdd     [dict get $corner vdd]
set current 1e-6
set scratch [file join /tmp omniarc_pincap_test_[pid]]
file delete -force $scratch

# ------------------------------------------------------------------------------
# Project measurement
# ------------------------------------------------------------------------------

# The table point at the first slew and load, as liberty_cell uses it.
set prepared [omniarc::build::prepare_cells $corner {sg13g2_inv_1} $scratch]
set inverter [dict get $prepared sg13g2_inv_1]
set studied  [omniarc::axes::studied [file join $top_dir config axes.tcl] [omniarc::axes::config_cells]]
set axes     [omniarc::axes::output_axes $studied 1.0 \
                  [omniarc::liberty_read::max_capacitance $kit_typlib] sg13g2_inv_1 Y]
set slew     [lindex [dict get $axes slews] 0]
set load     [lindex [dict get $axes loads] 0]
set first    [dict create Y [dict create slews [list $slew] loads [list $load]]]
set table    [omniarc::deck::table_deck sg13g2_inv_1 $inverter $corner $first {A.Y.v0 1e-9}]

# DC currents of both input states, as the power session prints them
set states   [lmap state [omniarc::deck::leakage_states $inverter] {
                  lassign $state key side
                  omniarc::deck::leakage_point $key $corner $side
              }]
set leakage  [omniarc::deck::deck [omniarc::deck::cell_circuit power sg13g2_inv_1 $inverter \
                                       $corner $first] $states]

# ------------------------------------------------------------------------------
# Constant-current charge
# ------------------------------------------------------------------------------

# With 1 uA and about 4 fF the input takes about 5 ns to cross the supply.
set handle [open [file join $cases_dir sim_pincap_current.sp]]
set template [read $handle]
close $handle
set charge [omniarc::deck::fill $template [dict create \
    NETLIST   [dict get $inverter netlist] \
    VDD_VALUE [omniarc::deck::number $vdd] \
    CURRENT   [omniarc::deck::number $current] \
    LOAD      [omniarc::deck::number [expr {$load * 1e-12}]] \
    STOP      20n]]

# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

set jobs [list \
    [omniarc::build::job table [file join $scratch runs table] $table [dict get $inverter netlist]] \
    [omniarc::build::job leakage [file join $scratch runs leakage] $leakage [dict get $inverter netlist]] \
    [omniarc::build::job charge [file join $scratch runs charge] $charge [dict get $inverter netlist]]]
set results [omniarc::jobs::run $jobs [file join $scratch cache] 1]

proc project {} {
    set points [dict merge \
        [omniarc::build::session_points [dict get $::results table] table] \
        [omniarc::build::session_points [dict get $::results leakage] leakage]]
    set currents [omniarc::measure::input_currents $::inverter $points]
    set samples  [omniarc::measure::pin_samples [omniarc::deck::units $::inverter] A {A} $currents]
    omniarc::measure::capacitance $points $samples $::vdd
}

# C = I t / VDD for each edge, in pF.
proc by_current {} {
    set lines [dict get $::results charge lines]
    set found [lsearch -inline -glob $lines "omniarc pincap *"]
    if {[llength $lines] != 1 || [llength $found] != 4} {
        error "charge session printed [join $lines { | }]"
    }
    lassign $found -> -> time_up time_down
    return [dict create \
        rise [expr {$::current * $time_up / $::vdd * 1e12}] \
        fall [expr {$::current * $time_down / $::vdd * 1e12}]]
}

proc within {measured reference fraction} {
    expr {abs($measured - $reference) <= $fraction * abs($reference)}
}

test pincap-1.1 {inverter ports are in the order the charge deck places them} -body {
    dict get $inverter info ports
} -result {Y A VDD VSS}

test pincap-1.2 {all three sessions ran} -body {
    list [dict get $results table status] [dict get $results leakage status] \
         [dict get $results charge status]
} -result {ok ok ok}

test pincap-1.3 {inv_1 A rise capacitance agrees with the constant-current charge within 25 %} -body {
    set measured  [dict get [project] rise_capacitance]
    set reference [dict get [by_current] rise]
    puts [format "pincap-1.3 sg13g2_inv_1 A rise: table point %.5f pF, constant current %.5f pF" \
              $measured $reference]
    within $measured $reference 0.25
} -result 1

test pincap-1.4 {inv_1 A fall capacitance agrees with the constant-current discharge within 25 %} -body {
    set measured  [dict get [project] fall_capacitance]
    set reference [dict get [by_current] fall]
    puts [format "pincap-1.4 sg13g2_inv_1 A fall: table point %.5f pF, constant current %.5f pF" \
              $measured $reference]
    within $measured $reference 0.25
} -result 1

test pincap-1.5 {inv_1 A capacitance agrees with the mean of both charges within 25 %} -body {
    set measured  [dict get [project] capacitance]
    set charges   [by_current]
    set reference [expr {([dict get $charges rise] + [dict get $charges fall]) / 2.0}]
    puts [format "pincap-1.5 sg13g2_inv_1 A: table point %.5f pF, constant current %.5f pF" \
              $measured $reference]
    within $measured $reference 0.25
} -result 1

# At 1.2 V the gate current is far too small to matter, but it is taken off.
test pincap-1.6 {the static input currents move the capacitance of inv_1 A, by less than 0.01 %} -body {
    set points [omniarc::build::session_points [dict get $results table] table]
    set bare [omniarc::measure::capacitance $points \
                  [omniarc::measure::data_samples {{A.Y.v0.s0.l0 0 0}}] $vdd]
    set measured [project]
    puts [format "pincap-1.6 sg13g2_inv_1 A: %.8g pF with the static currents, %.8g pF without" \
              [dict get $measured capacitance] [dict get $bare capacitance]]
    list [expr {[dict get $measured capacitance] != [dict get $bare capacitance]}] \
         [within [dict get $measured capacitance] [dict get $bare capacitance] 1e-4]
} -result {1 1}

file delete -force $scratch
cleanupTests
