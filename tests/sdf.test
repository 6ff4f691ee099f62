# ------------------------------------------------------------------------------
# sdf.test  One SDF delay of the chain against its Liberty table
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# `omniarc-scan chain --corner tt_1p20V_25C`, which `make test` runs before
# these tests, leaves the SDF and OpenSTA's report of each set-up in
# build/chain. The first set-up of the first case writes the SDF.
set corner_name tt_1p20V_25C
set chain_dir   [file join $top_dir build chain $corner_name]
set setup       [lindex [dict keys [dict get [omniarc::chain::config] cases]] 0]_[lindex \
                     [dict keys [dict get [omniarc::chain::config] setups]] 0]
set liberty     [file join $top_dir build lib $corner_name omniarc_sg13g2_$corner_name.lib]

proc text_of {path} {
    if {![file isfile $path]} {
        error "missing: $path; run omniarc-scan chain --corner $::corner_name first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Slew, load and delay of the first arc of a stage in OpenSTA's report_dcalc.
proc dcalc {text from to} {
    if {![regexp "omniarc dcalc begin $from $to\n(.*?)omniarc dcalc end $from $to" $text -> block]} {
        error "no delay calculation of $from to $to"
    }
    if {![regexp {input_net_transition = (\S+)\n\|\s+total_output_net_capacitance = (\S+)\n.*?Delay = (\S+)} \
              $block -> slew load delay]} {
        error "delay calculation of $from to $to not understood"
    }
    return [list $slew $load $delay]
}

# Largest rise value of an instance's IOPATH.
proc iopath_rise {text instance from to} {
    if {![regexp "\\(INSTANCE $instance\\)\\s*\\(DELAY\\s*\\(ABSOLUTE\\s*\\(IOPATH $from $to \\((\\S+)::(\\S+)\\)" \
              $text -> low high]} {
        error "no IOPATH $from $to of $instance"
    }
    return $high
}

# cell_rise of a cell's only timing group to a pin.
proc cell_rise {path cell_name pin_name related} {
    set library [omniarc::liberty_read::library $path values]
    foreach cell [omniarc::liberty_read::groups $library cell] {
        if {[lindex $cell 2 0] ne $cell_name} {
            continue
        }
        foreach pin [omniarc::liberty_read::groups $cell pin] {
            if {[lindex $pin 2 0] ne $pin_name} {
                continue
            }
            foreach timing [omniarc::liberty_read::groups $pin timing] {
                if {[dict get [omniarc::liberty_read::attributes $timing] related_pin] ne $related} {
                    continue
                }
                set values [omniarc::liberty_read::attributes \
                                [lindex [omniarc::liberty_read::groups $timing cell_rise] 0]]
                return [list \
                    [omniarc::liberty_read::numbers [lindex [dict get $values index_1] 0]] \
                    [omniarc::liberty_read::numbers [lindex [dict get $values index_2] 0]] \
                    [lmap row [dict get $values values] {omniarc::liberty_read::numbers $row}]]
            }
        }
    }
    error "no cell_rise of $cell_name $related to $pin_name"
}

# Bilinear interpolation written out by hand, apart from omniarc::axes.
proc by_hand {index_1 index_2 values x y} {
    for {set i 0} {$i < [llength $index_1] - 2 && $x > [lindex $index_1 [expr {$i + 1}]]} {incr i} {}
    for {set j 0} {$j < [llength $index_2] - 2 && $y > [lindex $index_2 [expr {$j + 1}]]} {incr j} {}
    set x0 [expr {double([lindex $index_1 $i])}]
    set x1 [expr {double([lindex $index_1 [expr {$i + 1}]])}]
    set y0 [expr {double([lindex $index_2 $j])}]
    set y1 [expr {double([lindex $index_2 [expr {$j + 1}]])}]
    set low  [expr {[lindex $values $i $j] + ($y - $y0) / ($y1 - $y0) * \
                    ([lindex $values $i [expr {$j + 1}]] - [lindex $values $i $j])}]
    set high [expr {[lindex $values [expr {$i + 1}] $j] + ($y - $y0) / ($y1 - $y0) * \
                    ([lindex $values [expr {$i + 1}] [expr {$j + 1}]] - [lindex $values [expr {$i + 1}] $j])}]
    return [expr {$low + ($x - $x0) / ($x1 - $x0) * ($high - $low)}]
}

# ------------------------------------------------------------------------------
# The last stage
# ------------------------------------------------------------------------------

# sg13g2_buf_8 A to X rising, at the slew on u6/A and the effective load that
# OpenSTA took for the net out. The SDF prints six decimals.
test sdf-1.1 {u6 IOPATH A X rise equals its cell_rise entry at the stage's slew and load} -body {
    lassign [dcalc [text_of [file join $chain_dir sta_$::setup.txt]] u6/A u6/X] slew load delay
    set written [iopath_rise [text_of [file join $chain_dir chain6.sdf]] u6 A X]
    lassign [cell_rise $liberty sg13g2_buf_8 X A] index_1 index_2 values
    set hand [by_hand $index_1 $index_2 $values $slew $load]
    expr {abs($written - $hand) <= 2e-6 ? "ok" : "SDF $written ns against $hand ns by hand"}
} -result ok

test sdf-1.2 {the stage's slew and load lie inside the table and off its points} -body {
    lassign [dcalc [text_of [file join $chain_dir sta_$::setup.txt]] u6/A u6/X] slew load delay
    lassign [cell_rise $liberty sg13g2_buf_8 X A] index_1 index_2 values
    list [expr {[lsearch -real $index_1 $slew] < 0 && $slew > [lindex $index_1 0]}] \
         [expr {[lsearch -real $index_2 $load] < 0 && $load > [lindex $index_2 0]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

test sdf-2.1 {the hand interpolation on a table whose corners all differ, off the grid and in the last interval} -body {
    set values {{1.0 2.0 4.0} {3.0 7.0 8.0} {5.0 6.0 11.0}}
    list [by_hand {1 2 4} {10 20 40} $values 1.5 15] [by_hand {1 2 4} {10 20 40} $values 3 30]
} -result {3.25 8.0}

test sdf-2.2 {a missing stage or IOPATH fails} -body {
    list [catch {dcalc "omniarc dcalc begin u1/B1 u1/Y\nx\nomniarc dcalc end u1/B1 u1/Y\n" u6/A u6/X} message] \
         $message \
         [catch {iopath_rise "(CELL (INSTANCE u5) (DELAY (ABSOLUTE (IOPATH A Z (0.1::0.2)))))" u6 A X} message] \
         $message
} -result {1 {no delay calculation of u6/A to u6/X} 1 {no IOPATH A X of u6}}

test sdf-2.3 {a garbled delay calculation fails} -body {
    dcalc "omniarc dcalc begin u6/A u6/X\nTable value = 1\nomniarc dcalc end u6/A u6/X\n" u6/A u6/X
} -returnCodes error -result {delay calculation of u6/A to u6/X not understood}

cleanupTests
