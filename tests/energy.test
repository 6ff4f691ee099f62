# ------------------------------------------------------------------------------
# energy.test  Leakage states, edge energies and their means
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc points_of {args} {
    set points [dict create]
    foreach {key values} $args {
        dict set points $key [dict create values $values failures {} ended 1]
    }
    return $points
}

# ------------------------------------------------------------------------------
# One edge
# ------------------------------------------------------------------------------

# 1.2 V, 50 fC drawn over 0 to 10 ns, split at 4 ns, 1 uA before and 2 uA
# after: 1.2 * (50 - 4 - 12) fC = 40.8 fJ. Swapped, 1.2 * (50 - 8 - 6) fC.
test energy-1.1 {supply charge less the static current on each side of the split} -body {
    omniarc::measure::edge_energy 1.2 -50e-15 0 4e-9 10e-9 1e-6 2e-6
} -result 0.0408

test energy-1.2 {unequal static currents swapped give another energy} -body {
    list [format %.6g [omniarc::measure::edge_energy 1.2 -50e-15 0 4e-9 10e-9 1e-6 2e-6]] \
         [format %.6g [omniarc::measure::edge_energy 1.2 -50e-15 0 4e-9 10e-9 2e-6 1e-6]]
} -result {0.0408 0.0432}

test energy-1.3 {the load's charge is taken off} -body {
    format %.6g [omniarc::measure::edge_energy 1.2 -50e-15 0 4e-9 10e-9 0 0 30e-15]
} -result 0.024

test energy-1.4 {charge returned to the supply gives a negative energy} -body {
    format %.6g [omniarc::measure::edge_energy 1.2 2e-15 0 4e-9 10e-9 0 0]
} -result -0.0024

test energy-1.5 {a split at either end of the window is accepted, just outside it fails} -body {
    list [format %.6g [omniarc::measure::edge_energy 1.2 -50e-15 0 0 10e-9 1e-6 2e-6]] \
         [format %.6g [omniarc::measure::edge_energy 1.2 -50e-15 0 10e-9 10e-9 1e-6 2e-6]] \
         [catch {omniarc::measure::edge_energy 1.2 -50e-15 0 -1e-15 10e-9 1e-6 2e-6}] \
         [catch {omniarc::measure::edge_energy 1.2 -50e-15 0 10.001e-9 10e-9 1e-6 2e-6} message] \
         [lindex $message 0]
} -result {0.036 0.048 1 1 OMNIARC-718}

test energy-1.6 {a garbled or missing figure fails} -body {
    lmap value {nan inf abc {} 0x10 {$&supply_first}} {
        catch {omniarc::measure::edge_energy 1.2 $value 0 4e-9 10e-9 1e-6 2e-6} message
        lindex $message 0
    }
} -result {OMNIARC-717 OMNIARC-717 OMNIARC-717 OMNIARC-717 OMNIARC-717 OMNIARC-717}

# ------------------------------------------------------------------------------
# Data and enable points
# ------------------------------------------------------------------------------

# A point whose first window draws 10 fC into a 6 fC load charge and whose
# second draws 2 fC, with crossings at 2 ns and 7 ns.
proc data_point {} {
    dict create t1 1e-9 t3 5e-9 tstop 10e-9 cross_first 2e-9 cross_second 7e-9 \
        supply_first -10e-15 supply_second -2e-15 load_first 6e-15 load_second -1e-15 \
        level_start 0 level_first 1.2 level_end 0
}

test energy-2.1 {positive arc: the first window is the rise and pays the load} -body {
    set energies [omniarc::measure::data_energies [data_point] positive_unate 1.0 0 0]
    list [format %.6g [dict get $energies rise]] [format %.6g [dict get $energies fall]]
} -result {0.004 0.002}

test energy-2.2 {negative arc: the first window is the fall and the second the rise} -body {
    set energies [omniarc::measure::data_energies [data_point] negative_unate 1.0 0 0]
    list [format %.6g [dict get $energies fall]] [format %.6g [dict get $energies rise]]
} -result {0.01 0.003}

# 1 uA before the first edge and 3 uA after it: the first window loses
# 1 uA * 1 ns + 3 uA * 3 ns, the second 3 uA * 2 ns + 1 uA * 3 ns.
test energy-2.3 {the static current of each state is subtracted on its own side} -body {
    set energies [omniarc::measure::data_energies [data_point] positive_unate 1.0 1e-6 3e-6]
    list [format %.6g [dict get $energies rise]] [format %.6g [dict get $energies fall]]
} -result {-0.006 -0.007}

# Rise 8 - 0.1 - 1.5 - 5 fC, fall 3 - 0.6 - 1.8 fC, and the disabling edges
# split 1 ns after t3: 1 - 0.5 - 0.8 fC and 4 - 0.6 - 2.0 fC.
test energy-2.4 {an enable point: enabling edges pay the load on the rise, disabling edges split at the input} -body {
    set point [dict create t1 1e-9 \
        supply_on_first -8e-15 supply_off_first -1e-15 load_on_first 5e-15 static_first -1e-7 \
        held_first -2e-7 cross_first 2e-9 t3_first 5e-9 tstop_first 10e-9 \
        supply_on_second -3e-15 supply_off_second -4e-15 load_on_second -5e-15 static_second -3e-7 \
        held_second -4e-7 cross_second 3e-9 t3_second 6e-9 tstop_second 12e-9]
    set energies [omniarc::measure::enable_energies $point 1.0 2e-9 5e-7 6e-7]
    lmap key {rise fall off_first off_second} {format %.6g [dict get $energies $key]}
} -result {0.0014 0.0006 -0.0003 0.0014}

# Rise 3 - 0.1 - 1.5 fC, fall 1 - 0.5 - 0.4 fC.
test energy-2.5 {a passive point splits both edges at the input's own 50 % point} -body {
    set point [dict create t1 1e-9 t3 5e-9 tstop 10e-9 supply_first -3e-15 supply_second -1e-15 \
        level_start 1.2 level_first 1.2 level_end 1.2]
    set energies [omniarc::measure::passive_energies $point 1.0 2e-9 1e-7 5e-7]
    list [format %.6g [dict get $energies rise]] [format %.6g [dict get $energies fall]]
} -result {0.0014 0.0001}

# ------------------------------------------------------------------------------
# Means and states
# ------------------------------------------------------------------------------

test energy-3.1 {mean table entry by entry, unequal tables in both orders} -body {
    set first  {{1 2} {3 4}}
    set second {{5 0} {-3 10}}
    list [omniarc::measure::mean_table [list $first $second]] \
         [omniarc::measure::mean_table [list $second $first]] \
         [omniarc::measure::mean_table [list $first]]
} -result {{{3.0 1.0} {0.0 7.0}} {{3.0 1.0} {0.0 7.0}} {{1.0 2.0} {3.0 4.0}}}

test energy-3.2 {mean of no tables or of unequal sizes fails} -body {
    list [catch {omniarc::measure::mean_table {}} message] [lindex $message 0] \
         [catch {omniarc::measure::mean_table {{{1 2}} {{1 2 3}}}} message] [lindex $message 0] \
         [catch {omniarc::measure::mean_table {{{1 2} {3 4}} {{1 2}}}} message] [lindex $message 0]
} -result {1 OMNIARC-719 1 OMNIARC-708 1 OMNIARC-708}

test energy-3.3 {state current: first input most significant} -body {
    set currents {0 1.0 1 2.0 2 3.0 3 4.0}
    list [omniarc::measure::state_current $currents {A B} {B 1} A 0] \
         [omniarc::measure::state_current $currents {A B} {B 1} A 1] \
         [omniarc::measure::state_current $currents {A B} {A 1} B 0]
} -result {2.0 4.0 3.0}

test energy-3.4 {state current of an unset input or an unknown state fails} -body {
    list [catch {omniarc::measure::state_current {0 1.0 1 2.0 2 3.0 3 4.0} {A B} {} A 0} message] \
         [lindex $message 0] \
         [catch {omniarc::measure::state_current {0 1.0} {A B} {B 1} A 0} message] [lindex $message 0]
} -result {1 OMNIARC-716 1 OMNIARC-716}

test energy-3.5 {when of a whole state} -body {
    list [omniarc::deck::state_when {A 1 B 0}] [omniarc::deck::state_when {A_N 0 B 1 C 1}]
} -result {A&!B !A_N&B&C}

# Supply currents as ngspice prints them: negative while VDD delivers. Each
# point then prints the current of the source of A and of B.
test energy-3.6 {leakage states in pW and their mean, from unequal currents} -body {
    set cell [dict create info [dict create inputs {A B}]]
    set points [points_of leakage.v0 {-1e-11 1e-13 2e-13} leakage.v1 {-3e-11 1e-13 -2e-13} \
                    leakage.v2 {-2e-11 -1e-13 2e-13} leakage.v3 {-6e-11 -1e-13 -2e-13}]
    set currents [omniarc::measure::static_currents $cell $points]
    set result [omniarc::measure::leakage $cell $currents 1.0]
    list [lmap state [dict get $result leakage] {
              list [dict get $state when] [format %.4g [dict get $state value]]
          }] [format %.4g [dict get $result cell_leakage_power]]
} -result {{{!A&!B 10} {!A&B 30} {A&!B 20} {A&B 60}} 30}

test energy-3.7 {a missing, garbled or short leakage point fails} -body {
    set cell [dict create info [dict create inputs {A}]]
    list [catch {omniarc::measure::static_currents $cell [points_of leakage.v0 {-1e-11 1e-13}]} message] \
         [lindex $message 0] \
         [catch {omniarc::measure::static_currents $cell \
                     [points_of leakage.v0 {-1e-11 1e-13} leakage.v1 {x 1e-13}]} message] [lindex $message 0] \
         [catch {omniarc::measure::static_currents $cell \
                     [points_of leakage.v0 {-1e-11 1e-13} leakage.v1 {-2e-11 1e-13x}]} message] \
         [lindex $message 0] \
         [catch {omniarc::measure::static_currents $cell \
                     [points_of leakage.v0 {-1e-11} leakage.v1 {-2e-11}]} message] [lindex $message 0]
} -result {1 OMNIARC-701 1 OMNIARC-705 1 OMNIARC-705 1 OMNIARC-704}

test energy-3.8 {a leakage point's fields follow the cell: the supply, then each input in order} -body {
    list [omniarc::measure::leakage_fields {A_N B C}] [omniarc::measure::leakage_fields {A}]
} -result {{supply input_A_N input_B input_C} {supply input_A}}

test energy-3.9 {a leakage block prints the supply's current and each input source's, in order} -body {
    set block [omniarc::deck::leakage_point leakage.v3 [omniarc::corner::parse tt_1p20V_25C] \
                   {A_N 0 B 1 C 1}]
    list [regexp -all -inline -line {^let .*$} $block] \
         [regexp -inline -line {^echo omniarc point .*$} $block]
} -result {{{let supply = vvdd#branch} {let input_A_N = vin_A_N#branch} {let input_B = vin_B#branch}\
            {let input_C = vin_C#branch}} {{echo omniarc point leakage.v3 $&supply $&input_A_N $&input_B $&input_C}}}

# ------------------------------------------------------------------------------
# Edges that move no output
# ------------------------------------------------------------------------------

proc passive_of {name} {
    set cell [dict get [omniarc::build::prepare_cells [omniarc::corner::parse tt_1p20V_25C] \
                            [list $name] $::scratch] $name]
    lmap sample [omniarc::deck::passive_samples $cell] {lrange $sample 0 2}
}

set scratch [file join /tmp omniarc_energy_test_[pid]]

test energy-4.1 {nand2_1: each input moves no output while the other is low} -body {
    passive_of sg13g2_nand2_1
} -cleanup {
    file delete -force $scratch
} -result {{A.passive.v0 A {B 0}} {B.passive.v0 B {A 0}}}

test energy-4.2 {inv_1 and xnor2_1 have no such edge, ebufn_2 has A while disabled} -body {
    list [passive_of sg13g2_inv_1] [passive_of sg13g2_xnor2_1] [passive_of sg13g2_ebufn_2]
} -cleanup {
    file delete -force $scratch
} -result {{} {} {{A.passive.v1 A {TE_B 1}}}}

test energy-4.3 {mux2_1: data inputs while unselected, the select while both data agree} -body {
    passive_of sg13g2_mux2_1
} -cleanup {
    file delete -force $scratch
} -result {{A0.passive.v1 A0 {A1 0 S 1}} {A0.passive.v3 A0 {A1 1 S 1}} {A1.passive.v0 A1 {A0 0 S 0}} {A1.passive.v4 A1 {A0 1 S 0}} {S.passive.v0 S {A0 0 A1 0}} {S.passive.v6 S {A0 1 A1 1}}}

# ------------------------------------------------------------------------------
# Held level of an input edge that moves no output
# ------------------------------------------------------------------------------

# nand2_1 at 0.22 V: A moves no output while B is 0, and Y holds 1. Its DC
# level in both states is 0.215 V, more than a quarter of the 2 % band below
# the rail, so the held level is 0.215 V and the band 4.4 mV around it.
proc passive_cell {} {
    dict create \
        info      [dict create inputs {A B} outputs Y functions [dict create Y [dict create table {1 1 1 0}]]] \
        dc_levels [dict create 0 {Y 0.215} 1 {Y 0.2199} 2 {Y 0.215} 3 {Y 0.0001}]
}

proc passive_levels {start first end} {
    points_of A.passive.v0.s0 [list $start $first $end -1e-16 -1e-16 1e-6 2e-6 3e-6]
}

test energy-5.1 {a held output is judged against its DC level off the rail, just inside and just past the band} -body {
    set corner  [dict create name tt_0p22V_125C vdd 0.22]
    set axes    [dict create Y [dict create slews {0.1} loads {0.001}]]
    set currents [dict create 0 0.0 1 0.0 2 0.0 3 0.0]
    list [dict exists [omniarc::measure::passive_pin [passive_cell] [passive_levels 0.2107 0.2193 0.215] \
                           $corner $axes $currents A] rise] \
         [catch {omniarc::measure::passive_pin [passive_cell] [passive_levels 0.2107 0.2195 0.215] \
                     $corner $axes $currents A} message] [lindex $message 0] \
         [catch {omniarc::measure::passive_pin [passive_cell] [passive_levels 0.2107 0.2193 0.2195] \
                     $corner $axes $currents A} message] [lindex $message 0]
} -result {1 1 OMNIARC-720 1 OMNIARC-720}

test energy-5.2 {without DC levels the held output is judged against its rail} -body {
    set corner  [dict create name tt_0p22V_125C vdd 0.22]
    set axes    [dict create Y [dict create slews {0.1} loads {0.001}]]
    set currents [dict create 0 0.0 1 0.0 2 0.0 3 0.0]
    set cell [dict remove [passive_cell] dc_levels]
    list [catch {omniarc::measure::passive_pin $cell [passive_levels 0.215 0.215 0.215] \
                     $corner $axes $currents A} message] [lindex $message 0] \
         [dict exists [omniarc::measure::passive_pin $cell [passive_levels 0.2157 0.2199 0.22] \
                           $corner $axes $currents A] rise]
} -result {1 OMNIARC-720 1}

cleanupTests
