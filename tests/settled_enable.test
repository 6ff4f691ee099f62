# ------------------------------------------------------------------------------
# settled_enable.test  Enable entries where signoff starts unsettled
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# signoff arcs times the enable arc of sg13g2_ebufn_2 after holding Z at its
# starting rail for some tens of nanoseconds, so the inner nodes of the off
# driver have not settled, and at some points it disagrees with the tables,
# which start from the settled state. These tests stand in for those items:
# the built library's entry against a run from .ic at the settled state.

set cell_name sg13g2_ebufn_2
set scratch   [file join /tmp omniarc_settled_enable_test_[pid]]
set results   [dict create]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case_text {name} {
    set handle [open [file join $::cases_dir $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Table of the built library's enable group of Z, {index_1 index_2 values}.
proc enable_table {corner_name kind} {
    set path [file join $::top_dir build lib $corner_name omniarc_sg13g2_$corner_name.lib]
    if {![file isfile $path]} {
        error "library missing: $path; run make libs first"
    }
    set library [omniarc::liberty_read::library $path values]
    foreach cell [omniarc::liberty_read::groups $library cell] {
        if {[lindex $cell 2 0] ne $::cell_name} {
            continue
        }
        foreach pin [omniarc::liberty_read::groups $cell pin] {
            foreach timing [omniarc::liberty_read::groups $pin timing] {
                set attributes [omniarc::liberty_read::attributes $timing]
                if {[dict get $attributes timing_type] ne "three_state_enable"} {
                    continue
                }
                set table [lindex [omniarc::liberty_read::groups $timing $kind] 0]
                set values [omniarc::liberty_read::attributes $table]
                return [list \
                    [omniarc::liberty_read::numbers [lindex [dict get $values index_1] 0]] \
                    [omniarc::liberty_read::numbers [lindex [dict get $values index_2] 0]] \
                    [lmap row [dict get $values values] {omniarc::liberty_read::numbers $row}]]
            }
        }
    }
    error "$path: no three_state_enable group of $::cell_name"
}

# max_transition of TE_B, where the enable range of the corner ends.
proc enable_range {corner_name} {
    set path [file join $::top_dir build lib $corner_name omniarc_sg13g2_$corner_name.lib]
    if {![file isfile $path]} {
        error "library missing: $path; run make libs first"
    }
    set library [omniarc::liberty_read::library $path max_transition]
    foreach cell [omniarc::liberty_read::groups $library cell] {
        if {[lindex $cell 2 0] ne $::cell_name} {
            continue
        }
        foreach pin [omniarc::liberty_read::groups $cell pin] {
            if {[lindex $pin 2 0] ne "TE_B"} {
                continue
            }
            set attributes [omniarc::liberty_read::attributes $pin]
            if {![dict exists $attributes max_transition]
                    || ![regexp $omniarc::decimal_re [dict get $attributes max_transition]]} {
                error "$path: no max_transition of TE_B"
            }
            return [dict get $attributes max_transition]
        }
    }
    error "$path: no pin TE_B of $::cell_name"
}

# Both enable edges from .ic at the settled operating point, in ns.
proc settled {corner_name slew load} {
    global results scratch cell_name
    set key $corner_name.$slew.$load
    if {![dict exists $results $key]} {
        set corner  [omniarc::corner::parse $corner_name]
        set vdd     [dict get $corner vdd]
        set ramp    [expr {$slew * 1e-9 / 0.6}]
        set start   1e-9
        set netlist [dict get [omniarc::build::prepare_cells $corner [list $cell_name] \
                                   [file join $scratch $corner_name]] $cell_name netlist]
        set deck [omniarc::deck::fill [case_text three_state_settled.sp] [dict create \
            NETLIST    $netlist \
            TEMP       [omniarc::deck::number [dict get $corner temp]] \
            VDD_VALUE  [omniarc::deck::number $vdd] \
            EDGE_START [omniarc::deck::number $start] \
            EDGE_END   [omniarc::deck::number [expr {$start + $ramp}]] \
            LOAD       [omniarc::deck::number [expr {$load * 1e-12}]] \
            STEP       [omniarc::deck::number [expr {$ramp / 400.0}]] \
            STOP       [omniarc::deck::number [expr {$start + $ramp + 4e-9}]] \
            HALF       [omniarc::deck::number [expr {0.5 * $vdd}]] \
            LOW        [omniarc::deck::number [expr {0.2 * $vdd}]] \
            HIGH       [omniarc::deck::number [expr {0.8 * $vdd}]]]]
        set deck [string map [list "mos_tt" "mos_[dict get $corner process]"] $deck]
        set job [omniarc::build::job $key [file join $scratch runs $key] $deck $netlist]
        set ran [dict get [omniarc::jobs::run [list $job] [file join $scratch cache] 1] $key]
        if {[dict get $ran status] ne "ok"} {
            error "settled run $key: [dict get $ran status]"
        }
        set line [lindex [dict get $ran lines] 0]
        if {[llength [dict get $ran lines]] != 1
                || ![regexp {^omniarc settled (\S+) (\S+) (\S+) (\S+)$} $line -> \
                         rise fall rise_slew fall_slew]
                || ![regexp $omniarc::decimal_re $rise] || ![regexp $omniarc::decimal_re $fall]
                || ![regexp $omniarc::decimal_re $rise_slew]
                || ![regexp $omniarc::decimal_re $fall_slew]} {
            error "settled run $key printed: [join [dict get $ran lines] { | }]"
        }
        dict set results $key [dict create rise [expr {$rise * 1e9}] fall [expr {$fall * 1e9}] \
            rise_transition [expr {$rise_slew * 1e9}] fall_transition [expr {$fall_slew * 1e9}]]
    }
    return [dict get $results $key]
}

proc within_bound {table reference} {
    set allowed [expr {max(0.05 * abs($reference), 0.002)}]
    if {abs($table - $reference) > $allowed} {
        return "[format %.5g $table] ns against [format %.5g $reference] ns, allowed [format %.3g $allowed] ns"
    }
    return ok
}

# ------------------------------------------------------------------------------
# The two points
# ------------------------------------------------------------------------------

# The item of the earlier release lay at load 0.0195 pF, which the present
# enable axes no longer hold, so the grid point of the nearest load is run.
test settled_enable-1.1 {ff_1p32V_m40C: cell_rise at slew 1.5741 ns and the load nearest 0.0195 pF within 1 % of the settled run} -body {
    lassign [enable_table ff_1p32V_m40C cell_rise] index_1 index_2 values
    set i [lsearch -real $index_1 1.5741]
    set j 0
    for {set k 1} {$k < [llength $index_2]} {incr k} {
        if {abs([lindex $index_2 $k] - 0.0195) < abs([lindex $index_2 $j] - 0.0195)} {
            set j $k
        }
    }
    if {$i < 0} {
        error "the slew is not on the axis: $index_1"
    }
    set table     [lindex $values $i $j]
    set reference [dict get [settled ff_1p32V_m40C 1.5741 [lindex $index_2 $j]] rise]
    set error     [expr {abs($table - $reference) / abs($reference)}]
    expr {$error <= 0.01 ? "ok" : "[format %.4g $table] ns against [format %.4g $reference] ns"}
} -result ok

test settled_enable-1.2 {tt_1p50V_25C: cell_rise between points at slew 0.7575 ns and load 0.0027 pF within the bound of the settled run} -body {
    lassign [enable_table tt_1p50V_25C cell_rise] index_1 index_2 values
    set table [omniarc::axes::bilinear $index_1 $index_2 $values 0.7575 0.0027]
    within_bound $table [dict get [settled tt_1p50V_25C 0.7575 0.0027] rise]
} -result ok

# The points between the grid's points at which signoff arcs, holding Z for
# about 2 ns before the edge, read rise delay and transition outside the
# bound: signoff/pending gives its readings as 'tool:' rows.
foreach {number corner_name kind slew load} {
    5 tt_1p20V_25C cell_rise       0.6797 0.00655
    6 tt_1p20V_25C rise_transition 0.6797 0.00655
    7 tt_1p50V_25C cell_rise       1.496  0.00235
    8 tt_1p50V_25C rise_transition 1.496  0.00235
} {
    test settled_enable-1.$number "$corner_name: $kind between points at slew $slew ns and load $load pF within the bound of the settled run" -body {
        lassign [enable_table $corner_name $kind] index_1 index_2 values
        set table [omniarc::axes::bilinear $index_1 $index_2 $values $slew $load]
        set reference [dict get [settled $corner_name $slew $load] \
                           [expr {$kind eq "cell_rise" ? "rise" : $kind}]]
        puts [format "    %s %s at %s ns and %s pF: table %.5g ns, settled run %.5g ns" \
                  $corner_name $kind $slew $load $table $reference]
        within_bound $table $reference
    } -result ok
}

# An enable entry is defined only up to the slew at which the floating Z
# still holds its rail, which the library writes on TE_B.
test settled_enable-1.2a {every point lies within the enable range that TE_B's max_transition gives} -body {
    list [expr {1.5741 <= [enable_range ff_1p32V_m40C]}] [expr {0.7575 <= [enable_range tt_1p50V_25C]}] \
         [expr {0.6797 <= [enable_range tt_1p20V_25C]}] [expr {1.496 <= [enable_range tt_1p50V_25C]}]
} -result {1 1 1 1}

test settled_enable-1.3 {a library without the enable group fails} -body {
    set cell_name sg13g2_inv_1
    enable_table tt_1p20V_25C cell_rise
} -cleanup {
    set cell_name sg13g2_ebufn_2
} -returnCodes error -match glob -result {*no three_state_enable group of sg13g2_inv_1}

test settled_enable-1.4 {the bound: just inside and just past 5 % and 2 ps} -body {
    list [within_bound -0.0419 -0.040] [within_bound -0.0421 -0.040] \
         [within_bound 0.1049 0.100] [within_bound 0.1051 0.100]
} -result {ok {-0.0421 ns against -0.04 ns, allowed 0.002 ns} ok {0.1051 ns against 0.1 ns, allowed 0.005 ns}}

file delete -force $scratch
cleanupTests
