# ------------------------------------------------------------------------------
# three_state_range.test  Enable range and disable pull limits
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A drift point as the session parser gives it, from pairs of highest and
# lowest levels.
proc drift_points {key values} {
    return [dict create $key [dict create values $values failures {} ended 1]]
}

# A disable point with the currents and the pull, in the printed order.
proc pull_points {key pull drive leak {timed 1}} {
    return [dict create $key [dict create \
        values [list 0 $timed 1e-9 0.001 0.9 1e-10 2e-10 $pull $drive $leak] failures {} ended 1]]
}

# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

test three_state_range-1.1 {drift from 0 V is the highest level, from the supply the lowest, as shares} -body {
    set from_low  [omniarc::measure::drifts k [drift_points k {0.0011 0.0 0.0033 -0.0001}] 0.0 0.22 2]
    set from_high [omniarc::measure::drifts k [drift_points k {0.22 0.2189 0.2201 0.2167}] 0.22 0.22 2]
    lmap value [concat $from_low $from_high] {format %.4f $value}
} -result {0.0050 0.0150 0.0050 0.0150}

test three_state_range-1.2 {an excursion past the rail counts when it is the larger} -body {
    lmap value [omniarc::measure::drifts k [drift_points k {0.0001 -0.0044}] 0.0 0.22 1] {format %.4f $value}
} -result 0.0200

test three_state_range-1.3 {a garbled, missing or short drift point fails} -body {
    list [catch {omniarc::measure::drifts k [drift_points k {0.001 nan}] 0.0 0.22 1} message] \
         [string range $message 0 10] \
         [catch {omniarc::measure::drifts k [drift_points other {0.001 0.0}] 0.0 0.22 1} message] \
         [string range $message 0 10] \
         [catch {omniarc::measure::drifts k [drift_points k {0.001 0.0}] 0.0 0.22 2} message] \
         [string range $message 0 10] \
         [catch {omniarc::measure::drifts k [drift_points k {0.001 0.0}] 0.0 0.22 0} message] \
         [string range $message 0 10]
} -result {1 OMNIARC-705 1 OMNIARC-701 1 OMNIARC-704 1 OMNIARC-724}

# ------------------------------------------------------------------------------
# Range
# ------------------------------------------------------------------------------

test three_state_range-2.1 {range: a drift just within 1 % keeps its slew, just past ends the range} -body {
    list [omniarc::measure::enable_range {{0.001 0.0099 0.0101 0.02}} 0.01] \
         [omniarc::measure::enable_range {{0.001 0.0101 0.0099 0.005}} 0.01] \
         [omniarc::measure::enable_range {{0.0101 0.001}} 0.01] \
         [omniarc::measure::enable_range {{0.001 0.002 0.0099}} 0.01]
} -result {2 1 0 3}

test three_state_range-2.2 {range: the data value with the smaller range wins, in both orders} -body {
    set long  {0.001 0.002 0.003 0.009 0.02}
    set short {0.001 0.012 0.03 0.05 0.07}
    list [omniarc::measure::enable_range [list $long $short] 0.01] \
         [omniarc::measure::enable_range [list $short $long] 0.01]
} -result {1 1}

test three_state_range-2.3 {range: garbled, negative, unequal or missing drifts fail} -body {
    lmap lists {{{0.001 x}} {{0.001 nan}} {{0.001 -0.002}} {{0.001 0.002} {0.001}} {} {{}}} {
        list [catch {omniarc::measure::enable_range $lists 0.01} message] [string range $message 0 10]
    }
} -result {{1 OMNIARC-725} {1 OMNIARC-725} {1 OMNIARC-725} {1 OMNIARC-725} {1 OMNIARC-725} {1 OMNIARC-725}}

# ------------------------------------------------------------------------------
# Disable pull
# ------------------------------------------------------------------------------

# At 0.30 V the pull's current at the far threshold is 0.06 V over the pull,
# 60 nA through 1 MOhm, so the off current may reach 3 nA.
test three_state_range-3.1 {pull: an off current just within a twentieth passes, just past fails} -body {
    list [dict get [omniarc::confirm::pull_check k [pull_points k 1e6 1e-6 2.99e-9] 0.30] pull] \
         [catch {omniarc::confirm::pull_check k [pull_points k 1e6 1e-6 3.01e-9] 0.30} message] \
         [string range $message 0 10]
} -result {1e6 1 OMNIARC-826}

test three_state_range-3.2 {pull: an off current that helps the pull passes, a driver that cannot hold fails} -body {
    list [dict get [omniarc::confirm::pull_check k [pull_points k 1e6 1e-6 -1e-9] 0.30] leak] \
         [catch {omniarc::confirm::pull_check k [pull_points k 1e15 -1.8e-9 1e-12] 0.30} message] \
         [string range $message 0 10] \
         [catch {omniarc::confirm::pull_check k [pull_points k 1e15 0.0 1e-12] 0.30} message] \
         [string range $message 0 10]
} -result {-1e-9 1 OMNIARC-825 1 OMNIARC-825}

# The two data values of the cell size their pulls apart, so each is judged
# on its own currents: the one that leaks too much fails whichever comes
# first.
test three_state_range-3.3 {pull: unequal currents of the two data values, judged in both orders} -body {
    set points [dict merge [pull_points rise 2e6 5e-7 1e-9] [pull_points fall 5e5 2e-6 7e-9]]
    lmap order {{rise fall} {fall rise}} {
        lmap key $order {
            if {[catch {omniarc::confirm::pull_check $key $points 0.30} message]} {
                list $key [string range $message 0 10]
            } else {
                list $key ok
            }
        }
    }
} -result {{{rise ok} {fall OMNIARC-826}} {{fall OMNIARC-826} {rise ok}}}

test three_state_range-3.4 {pull: a garbled or missing current fails, an untimed point still gives its currents} -body {
    list [catch {omniarc::confirm::pull_check k [pull_points k 1e6 1e-6 3e-9x] 0.30} message] \
         [string range $message 0 10] \
         [catch {omniarc::confirm::pull_check k [pull_points other 1e6 1e-6 1e-9] 0.30} message] \
         [string range $message 0 10] \
         [catch {omniarc::confirm::pull_check k [pull_points k 1e6 1e-6 1e-8 0] 0.30} message] \
         [string range $message 0 10]
} -result {1 OMNIARC-705 1 OMNIARC-701 1 OMNIARC-826}

cleanupTests
