# ------------------------------------------------------------------------------
# disable_bottom.test  Disable transition at the grid's bottom by hand
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# At the grid's bottom at -40 C sg13g2_ebufn_2 sets the bottom, so its
# disable arc still switches there. Once the driver is off, Z moves as an RC
# charge through the pull towards its rail, and its 20 % to 80 % time is
# R C ln 4, with C the load and Z's own capacitance with the driver off. The
# off driver may leak up to a twentieth of the pull's current at the far
# threshold, which moves the charge's end by 1 % of the supply and its time
# by about 3 %, so the table must lie within 10 % of the hand figure. That
# catches a pull of the other edge, which differs by more than 40 %.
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

# first slew, last load and the entry there of one table of the disable
# group, and Z's capacitance of the edge, in ns and pF
proc disable_entry {path kind capacitance} {
    set library [omniarc::liberty_read::library $path [list values index_1 index_2 $capacitance]]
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
            set zcap [dict get $attributes $capacitance]
            foreach timing [omniarc::liberty_read::groups $pin timing] {
                set timing_attributes [omniarc::liberty_read::attributes $timing]
                if {![dict exists $timing_attributes timing_type]
                        || [dict get $timing_attributes timing_type] ne "three_state_disable"} {
                    continue
                }
                set tables [omniarc::liberty_read::groups $timing $kind]
                if {[llength $tables] != 1} {
                    error "[llength $tables] tables $kind in the disable group"
                }
                set table [omniarc::liberty_read::attributes [lindex $tables 0]]
                set slews [omniarc::liberty_read::numbers [lindex [dict get $table index_1] 0]]
                set loads [omniarc::liberty_read::numbers [lindex [dict get $table index_2] 0]]
                set first [omniarc::liberty_read::numbers [lindex [dict get $table values] 0] values]
                numbers "Z $capacitance" [list $zcap]
                return [dict create slew [lindex $slews 0] load [lindex $loads end] \
                            entry [lindex $first end] zcap $zcap]
            }
            error "no disable group of Z"
        }
    }
    error "no cell $::cell_name"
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
    test disable_bottom-2.$number "$edge\_transition of the disable arc at the grid's bottom at -40 C within 10 % of R C ln 4" -body {
        set pull  [pull_of [library_text $library_path] $edge]
        set entry [disable_entry $library_path ${edge}_transition $capacitance]
        set total [expr {([dict get $entry load] + [dict get $entry zcap]) * 1e-12}]
        set hand  [expr {$pull * $total * log(4.0) * 1e9}]
        puts [format "    %s at %s: R %.4g kOhm, C %.4g fF + %.4g fF, R C ln 4 %.5g ns, table %.5g ns at slew %s ns" \
                  $edge $corner [expr {$pull / 1e3}] [expr {[dict get $entry load] * 1e3}] \
                  [expr {[dict get $entry zcap] * 1e3}] $hand [dict get $entry entry] [dict get $entry slew]]
        hand_check "$edge\_transition" [dict get $entry entry] $hand $bound
    } -result ok
}

cleanupTests
