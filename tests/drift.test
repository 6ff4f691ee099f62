# ------------------------------------------------------------------------------
# drift.test  Floating Z of sg13g2_ebufn_2 against a separate deck
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# At tt_0p30V_m40C the floating Z of sg13g2_ebufn_2 with A=1 rises from 0 V
# by leakage of the off pull-up. The drift points of the confirmation session
# and a deck written apart, which holds Z by a conductance that vanishes at
# the release, must give the same levels one and a half ramps after the
# release at two slews, within 3 %.
set cell_name sg13g2_ebufn_2
set corner    [omniarc::corner::parse tt_0p30V_m40C]
set vdd       [dict get $corner vdd]
set slews     {2000.0 8000.0}
set load      0.002
set scratch   [file join /tmp omniarc_drift_test_[pid]]
file delete -force $scratch

set prepared [omniarc::build::prepare_cells $corner [list $cell_name] $scratch]
set cell     [dict get $prepared $cell_name]
set netlist  [dict get $cell netlist]
set results  [dict create]

proc numbers {what values} {
    foreach value $values {
        if {![regexp $omniarc::decimal_re $value]} {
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

proc session {id deck} {
    global results scratch netlist
    if {![dict exists $results $id]} {
        set job [omniarc::build::job $id [file join $scratch runs $id] $deck $netlist]
        set ran [omniarc::jobs::run [list $job] [file join $scratch cache] 1]
        dict set results $id [dict get $ran $id]
    }
    return [dict get $results $id]
}

proc enable_unit {} {
    foreach unit [omniarc::deck::units $::cell] {
        if {[dict get $unit kind] eq "enable"} {
            return $unit
        }
    }
    error "no enable unit"
}

# highest level of Z from 0 V within 1.5 ramps of each slew, in V
proc project_levels {} {
    set unit  [enable_unit]
    set slews [lmap slew $::slews {expr {$slew * 1e-9}}]
    set block [omniarc::deck::drift_point drift $::corner [dict get $unit input] [dict get $unit active] \
                   [dict get $unit output] [lindex [dict get $unit rise] 2] 0.0 $slews [expr {$::load * 1e-12}]]
    set axes  [dict create Z [dict create slews $::slews loads [list $::load]]]
    set deck  [omniarc::deck::deck [omniarc::deck::cell_circuit drift $::cell_name $::cell $::corner $axes] \
                   [list $block]]
    set points [omniarc::build::session_points [session drift $deck] drift]
    set drifts [omniarc::measure::drifts drift $points 0.0 $::vdd [llength $::slews]]
    return [lmap drift $drifts {expr {$drift * $::vdd}}]
}

# Z at the same times from the separate deck, with its release at the drift
# point's switch opening
proc separate_levels {} {
    set ramps   [lmap slew $::slews {expr {$slew * 1e-9 / 0.6}}]
    set release [expr {1e-3 * [lindex $ramps 0]}]
    set times   [lmap ramp $ramps {expr {$release + 1.5 * $ramp}}]
    set handle  [open [file join $::cases_dir drift_ebufn2.sp]]
    set text    [read $handle]
    close $handle
    set deck [omniarc::deck::fill $text [dict create \
        NETLIST   $::kit_spice \
        TEMP      [omniarc::deck::number [dict get $::corner temp]] \
        VDD_VALUE [omniarc::deck::number $::vdd] \
        DATA      [omniarc::deck::number $::vdd] \
        LOAD      [omniarc::deck::number [expr {$::load * 1e-12}]] \
        RAIL      0 \
        RELEASE   [omniarc::deck::number $release] \
        STEP      [omniarc::deck::number [expr {[lindex $times 0] / 200.0}]] \
        STOP      [omniarc::deck::number [expr {1.01 * [lindex $times end]}]] \
        FIRST     [omniarc::deck::number [lindex $times 0]] \
        SECOND    [omniarc::deck::number [lindex $times 1]]]]
    set result [session separate $deck]
    if {[dict get $result status] ne "ok"} {
        error "separate deck: [dict get $result status]"
    }
    foreach line [dict get $result lines] {
        if {[regexp {^omniarc drift (\S+) (\S+)$} $line -> first second]} {
            numbers "separate deck" [list $first $second]
            return [list $first $second]
        }
    }
    error "separate deck printed no drift line"
}

test drift-1.1 {comparison at 3 %: just inside passes and just past fails, above and below} -body {
    list [within 1.0299 1.0 0.03] [within 1.0301 1.0 0.03] [within 0.9701 1.0 0.03] [within 0.9699 1.0 0.03]
} -result {1 0 1 0}

test drift-1.2 {a garbled level or a zero reference fails} -body {
    list [catch {within 1.0 nan 0.03} message] $message [catch {within 1.0 0.0 0.03} message] $message
} -result {1 {comparison: 'nan' is not a number} 1 {comparison: reference is zero}}

foreach index {0 1} {
    test drift-2.[expr {$index + 1}] "Z from 0 V at slew [lindex $slews $index] ns within 3 % of the separate deck" -body {
        set ours   [lindex [project_levels] $index]
        set theirs [lindex [separate_levels] $index]
        puts [format "    Z after 1.5 ramps of %s ns: drift point %.4f mV, separate deck %.4f mV (%.2f %% of the supply)" \
                  [lindex $slews $index] [expr {$ours * 1e3}] [expr {$theirs * 1e3}] [expr {100.0 * $theirs / $vdd}]]
        within $ours $theirs 0.03
    } -result 1
}

file delete -force $scratch
cleanupTests
