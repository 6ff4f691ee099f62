# ------------------------------------------------------------------------------
# disable_bottom.test  Disable point's pull at the grid's bottom by hand
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# At the grid's bottom at -40 C sg13g2_ebufn_2 sets the bottom, so its
# disable arc still switches there. Once the driver is off, Z moves as an RC
# charge through the pull towards its rail, and its 20 % to 80 % time is
# R C ln 4, with C the load and Z's own capacitance with the driver off. The
# off driver may leak up to a twentieth of the pull's current at the far
# threshold, which moves the charge's end by 1 % of the supply and its time
# by about 3 %, so the point's transition must lie within 10 % of the hand
# figure. That catches a pull of the other edge, which differs by more than
# 40 %. The library writes no disable transition, so the figure comes from
# the disable point of the build's sessions, which the cache serves after
# make libs.

set cell_name sg13g2_ebufn_2
set grid      [omniarc::vmin::read_config [file join $top_dir config grid.tcl]]
set bottom    [dict get $grid bottoms -40]
set corner    [omniarc::corner::name tt [expr {$bottom / 1000.0}] -40]
set library_path [file join $top_dir build lib $corner omniarc_sg13g2_$corner.lib]
set bound     0.10

proc numbers {what values} {
    foreach value $values {
        if {![regexp $omniarc::decimal_re $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# ratio of a table entry to the hand figure, judged against the bound
proc hand_check {what table hand bound} {
    numbers $what [list $table $hand $bound]
    if {!($hand > 0.0)} {
        error "$what: hand figure $hand is not positive"
    }
    set off [expr {$table / $hand - 1.0}]
    if {abs($off) > $bound} {
        return [format "%s: table %.6g against %.6g by hand (%+.1f %%), allowed %.3g %%" \
                    $what $table $hand [expr {100.0 * $off}] [expr {100.0 * $bound}]]
    }
    return ok
}

# Pull in Ohm of the edge, from the library's header comment.
proc pull_of {text edge} {
    if {![regexp "Disable pull of $::cell_name TE_B to Z $edge: (\\S+) kOhm" $text -> kilohms]} {
        error "no disable pull of the $edge edge in the library's comment"
    }
    numbers "pull" [list $kilohms]
    return [expr {$kilohms * 1e3}]
}

proc library_text {path} {
    if {![file isfile $path]} {
        error "library missing: $path; run make libs first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Z's capacitance of the edge from the library, in pF
proc z_capacitance {path capacitance} {
    set library [omniarc::liberty_read::library $path [list $capacitance]]
    foreach cell [omniarc::liberty_read::groups $library cell] {
        if {[lindex $cell 2 0] ne $::cell_name} {
            continue
        }
        foreach pin [omniarc::liberty_read::groups $cell pin] {
            if {[lindex $pin 2 0] ne "Z"} {
                continue
            }
            set attributes [omniarc::liberty_read::attributes $pin]
            if {![dict exists $attributes $capacitance]} {
                error "no $capacitance of Z"
            }
            numbers "Z $capacitance" [list [dict get $attributes $capacitance]]
            return [dict get $attributes $capacitance]
        }
        error "no pin Z"
    }
    error "no cell $::cell_name"
}

# first slew and last load of the disable unit of the edge, and the point's
# transition there, in ns and pF
proc disable_point {edge} {
    if {![info exists ::built]} {
        set ::built [omniarc::build::run_sessions [omniarc::build::settings $::corner] \
                         [list $::cell_name] [file join $::top_dir build] 1]
    }
    set built $::built
    if {![dict exists $built prepared $::cell_name]} {
        error "$::cell_name was dropped at $::corner"
    }
    set axes [dict get $built axes_of $::cell_name]
    foreach unit [omniarc::deck::units [dict get $built prepared $::cell_name]] {
        if {[dict get $unit kind] ne "disable" || [dict get $unit edge] ne $edge} {
            continue
        }
        set slews  [omniarc::axes::unit_slews $axes $unit]
        set loads  [omniarc::axes::unit_loads $axes $unit]
        set j      [expr {[llength $loads] - 1}]
        set point  [omniarc::measure::point [dict get $unit key].s0.l$j \
                        [dict get $built points $::cell_name] $omniarc::measure::disable_fields]
        return [dict create slew [lindex $slews 0] load [lindex $loads end] \
                    entry [expr {[dict get $point slew] * 1e9}]]
    }
    error "no disable unit of the $edge edge"
}

test disable_bottom-1.1 {hand check at 10 %: just inside passes and just past fails, above and below} -body {
    list [hand_check t 1.0999 1.0 0.10] [hand_check t 1.1001 1.0 0.10] \
         [hand_check t 0.9001 1.0 0.10] [hand_check t 0.8999 1.0 0.10]
} -result {ok {t: table 1.1001 against 1 by hand (+10.0 %), allowed 10 %} ok\
           {t: table 0.8999 against 1 by hand (-10.0 %), allowed 10 %}}

test disable_bottom-1.2 {a garbled figure, a hand figure that is not positive or a missing pull fails} -body {
    list [catch {hand_check t 1.0x 1.0 0.1} message] $message \
         [catch {hand_check t 1.0 0.0 0.1} message] $message \
         [catch {pull_of "Disable pull of sg13g2_ebufn_2 TE_B to Z rise: 12.5 kOhm" fall} message] $message \
         [catch {pull_of "Disable pull of sg13g2_ebufn_2 TE_B to Z fall: 1x kOhm" fall} message] $message \
         [pull_of "Disable pull of sg13g2_ebufn_2 TE_B to Z fall: 12.5 kOhm" fall]
} -result {1 {t: '1.0x' is not a number} 1 {t: hand figure 0.0 is not positive}\
           1 {no disable pull of the fall edge in the library's comment} 1 {pull: '1x' is not a number} 12500.0}

foreach {number edge capacitance} {1 rise rise_capacitance 2 fall fall_capacitance} {
    test disable_bottom-2.$number "$edge transition of the disable point at the grid's bottom at -40 C within 10 % of R C ln 4" -body {
        set pull  [pull_of [library_text $library_path] $edge]
        set zcap  [z_capacitance $library_path $capacitance]
        set entry [disable_point $edge]
        set total [expr {([dict get $entry load] + $zcap) * 1e-12}]
        set hand  [expr {$pull * $total * log(4.0) * 1e9}]
        puts [format "    %s at %s: R %.4g kOhm, C %.4g fF + %.4g fF, R C ln 4 %.5g ns, point %.5g ns at slew %s ns" \
                  $edge $corner [expr {$pull / 1e3}] [expr {[dict get $entry load] * 1e3}] \
                  [expr {$zcap * 1e3}] $hand [dict get $entry entry] [dict get $entry slew]]
        hand_check "$edge transition" [dict get $entry entry] $hand $bound
    } -result ok
}

cleanupTests
