# ------------------------------------------------------------------------------
# omitted.test  Arcs and grid corners left out after a miss
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [file join /tmp omniarc_omitted_test_[pid]]
file mkdir $scratch

proc list_file {name text} {
    set path [file join $::scratch $name.tcl]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# The list
# ------------------------------------------------------------------------------

test omitted-2.1 {the committed list reads, and a missing list fails} -body {
    list [regexp {^[0-9]+$} [llength [omniarc::build::omitted_corners [file join $top_dir config omitted.tcl]]]] \
         [catch {omniarc::build::omitted_corners [file join $scratch none.tcl]} message] [lindex $message 0]
} -result {1 1 OMNIARC-818}

test omitted-2.2 {grid corners left out: a good row reads, garbled rows fail} -body {
    set good [omniarc::build::omitted_corners [list_file corners_good \
        {set arcs {}
         set corners {{tt_0p22V_125C {12 % off}}}}]]
    set messages [list $good]
    foreach {name text} {
        broken {set corners {}
                error broken}
        short  {set corners {{tt_0p22V_125C}}}
        corner {set corners {{tt_0p22V {off}}}}
        reason {set corners {{tt_0p22V_125C { }}}}
    } {
        lappend messages [catch {omniarc::build::omitted_corners [list_file c_$name $text]} message] \
            [lindex [split $message] 0]
    }
    set messages
} -result {{{tt_0p22V_125C {12 % off}}} 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819}

test omitted-2.3 {a corner left out of the grid's sign-off file has no corner block there} -body {
    set grid [dict create factors [dict create tt_0p25V_125C {} tt_0p22V_125C {}]]
    set text [omniarc::vmin::grid_toml_text $grid {tt_1p20V_25C} {sg13g2_inv_1} "omniarc-scan grid" \
                  {tt_0p22V_125C}]
    list [regexp {name    = "tt_0p25V_125C"} $text] [regexp {name    = "tt_0p22V_125C"} $text] \
         [regexp {Left out after a measured miss: tt_0p22V_125C\.} $text]
} -result {1 0 1}

# ------------------------------------------------------------------------------
# Arcs left out
# ------------------------------------------------------------------------------

proc group {related pin type {when ""}} {
    dict create related_pin $related pin $pin timing_type $type when $when
}

proc made_cells {} {
    dict create \
        sg13g2_inv_1   [dict create groups [list [group A Y combinational]]] \
        sg13g2_a21oi_1 [dict create groups [list [group B1 Y combinational !A1&!A2] \
                                                 [group B1 Y combinational !A1&A2] \
                                                 [group B1 Y combinational]]]
}

proc kept {prepared name} {
    lmap group [dict get $prepared $name groups] {
        string cat [dict get $group related_pin] - [dict get $group pin] @ [dict get $group when]
    }
}

test omitted-3.1 {a row leaves out its one when group at its corner and gives a dropped line} -body {
    lassign [omniarc::build::omit [made_cells] tt_1p50V_25C \
                 {{tt_1p50V_25C sg13g2_a21oi_1 B1 Y combinational !A1&A2 {5.9 % off}}}] prepared lines
    list [kept $prepared sg13g2_a21oi_1] [kept $prepared sg13g2_inv_1] $lines
} -result {{B1-Y@!A1&!A2 B1-Y@} A-Y@ {{dropped:tt_1p50V_25C:sg13g2_a21oi_1:B1-Y@!A1&A2~combinational  left out: 5.9 % off}}}

test omitted-3.2 {a row of another corner leaves everything, and a row matching no group fails} -body {
    lassign [omniarc::build::omit [made_cells] tt_1p20V_25C \
                 {{tt_1p50V_25C sg13g2_a21oi_1 B1 Y combinational !A1&A2 {off}}}] prepared lines
    list [kept $prepared sg13g2_a21oi_1] $lines \
         [catch {omniarc::build::omit [made_cells] tt_1p50V_25C \
                     {{tt_1p50V_25C sg13g2_a21oi_1 B1 Y combinational A1&A2 {off}}}} message] \
         [lindex $message 0]
} -result {{B1-Y@!A1&!A2 B1-Y@!A1&A2 B1-Y@} {} 1 OMNIARC-820}

test omitted-3.3 {the committed arc rows read, and garbled rows fail} -body {
    set result [regexp {^[0-9]+$} [llength [omniarc::build::omitted_arcs [file join $top_dir config omitted.tcl]]]]
    foreach {name text} {
        short  {set arcs {{tt_1p50V_25C sg13g2_a21oi_1 B1 Y combinational {off}}}}
        type   {set arcs {{tt_1p50V_25C sg13g2_a21oi_1 B1 Y setup_rising {} {off}}}}
        reason {set arcs {{tt_1p50V_25C sg13g2_a21oi_1 B1 Y combinational {} { }}}}
    } {
        lappend result [catch {omniarc::build::omitted_arcs [list_file a_$name $text]} message] \
            [lindex [split $message] 0]
    }
    set result
} -result {1 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819}

# ------------------------------------------------------------------------------
# Cells without an arc from a used input
# ------------------------------------------------------------------------------

proc nand_cell {groups} {
    dict create info [dict create inputs {A B} \
                          functions [dict create Y [dict create function "!(A&B)" three_state ""]]] \
        groups $groups
}

proc ebuf_cell {groups} {
    dict create info [dict create inputs {A TE_B} \
                          functions [dict create Z [dict create function "A" three_state "TE_B"]]] \
        groups $groups
}

test omitted-4.1 {a cell timed from every used input stays, and one without an arc from A leaves with its reasons} -body {
    set prepared [dict create \
        sg13g2_nand2_1 [nand_cell [list [group B Y combinational]]] \
        sg13g2_inv_1   [dict create info [dict create inputs A \
                                              functions [dict create Y [dict create function "!A" three_state ""]]] \
                            groups [list [group A Y combinational]]]]
    set rows {{tt_0p26V_m40C sg13g2_nand2_1 A Y combinational "" {33 % off}}
              {tt_1p20V_25C  sg13g2_nand2_1 A Y combinational "" {other corner}}}
    lassign [omniarc::build::untimed $prepared tt_0p26V_m40C $rows] kept lines
    list [dict keys $kept] $lines
} -result {sg13g2_inv_1 {{dropped:tt_0p26V_m40C:sg13g2_nand2_1  left out: no timing arc from A to Y; 33 % off}}}

test omitted-4.2 {an input used only by the three-state condition needs an arc too} -body {
    set results {}
    foreach groups [list [list [group A Z combinational]] \
                         [list [group A Z combinational] [group TE_B Z three_state_enable]]] {
        lassign [omniarc::build::untimed [dict create sg13g2_ebufn_2 [ebuf_cell $groups]] tt_1p20V_25C {}] \
            kept lines
        lappend results [dict keys $kept] $lines
    }
    set results
} -result {{} {{dropped:tt_1p20V_25C:sg13g2_ebufn_2  left out: no timing arc from TE_B to Z; no group kept after confirmation}} sg13g2_ebufn_2 {}}

# ------------------------------------------------------------------------------
# Slew ranges of input pins
# ------------------------------------------------------------------------------

test omitted-5.1 {the committed range rows read, and garbled rows fail} -body {
    set result [regexp {^[0-9]+$} [llength [omniarc::build::omitted_ranges [file join $top_dir config omitted.tcl]]]]
    lappend result [omniarc::build::omitted_ranges [list_file r_good \
        {set ranges {{tt_0p26V_m40C sg13g2_inv_1 A 1.8852 {off beyond}}}}]]
    foreach {name text} {
        missing {set arcs {}}
        short   {set ranges {{tt_0p26V_m40C sg13g2_inv_1 A {off}}}}
        corner  {set ranges {{tt_0p26V sg13g2_inv_1 A 1.8852 {off}}}}
        slew    {set ranges {{tt_0p26V_m40C sg13g2_inv_1 A fast {off}}}}
        zero    {set ranges {{tt_0p26V_m40C sg13g2_inv_1 A 0 {off}}}}
        reason  {set ranges {{tt_0p26V_m40C sg13g2_inv_1 A 1.8852 { }}}}
        twice   {set ranges {{tt_0p26V_m40C sg13g2_inv_1 A 1.8852 {off}} {tt_0p26V_m40C sg13g2_inv_1 A 1.263 {off}}}}
    } {
        lappend result [catch {omniarc::build::omitted_ranges [list_file r_$name $text]} message] \
            [lindex [split $message] 0]
    }
    set result
} -result {1 {{tt_0p26V_m40C sg13g2_inv_1 A 1.8852 {off beyond}}} 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819}

set kinds [dict create combinational [dict create slews {0.0186 0.6408 1.263 1.8852 2.5074} loads {0 1}]]

test omitted-5.2 {a corner's rows must name an input and a slew of its axes, and rows of other corners are passed over} -body {
    set prepared [dict create sg13g2_nand2_1 [nand_cell {}]]
    set result [omniarc::build::corner_ranges {{tt_0p26V_m40C sg13g2_nand2_1 A 1.8852 off}
                                               {tt_1p20V_25C sg13g2_nand2_1 A 0.7 off}
                                               {tt_0p26V_m40C sg13g2_inv_1 A 1.8852 off}} \
                    tt_0p26V_m40C $prepared $kinds]
    foreach rows {
        {{tt_0p26V_m40C sg13g2_nand2_1 Y 1.8852 off}}
        {{tt_0p26V_m40C sg13g2_nand2_1 A 1.9 off}}
    } {
        lappend result [catch {omniarc::build::corner_ranges $rows tt_0p26V_m40C $prepared $kinds} message] \
            [lindex [split $message] 0]
    }
    set result
} -result {{tt_0p26V_m40C sg13g2_nand2_1 A 1.8852 off} 1 OMNIARC-821 1 OMNIARC-821}

proc table_of {base} {
    lmap slew {1 2 3 4} {list [expr {$base + $slew}] [expr {$base + 10 * $slew}]}
}

proc ranged_cell {{limit ""}} {
    set input [dict create name B1 direction input]
    if {$limit ne ""} {
        dict set input max_transition $limit
    }
    set timing {}
    foreach {related when} {B1 !A1&!A2 B1 "" A1 ""} {
        set group [dict create related_pin $related when $when index_1 {1 2 3 4} index_2 {0.1 0.2}]
        foreach table {cell_rise cell_fall rise_transition} base {100 200 300} {
            dict set group $table [table_of $base]
        }
        dict set group scalar_zero fall_transition
        lappend timing $group
    }
    dict create name sg13g2_a21oi_1 pins [list $input [dict create name A1 direction input] \
        [dict create name Y direction output timing $timing]]
}

proc cut_summary {cell} {
    set result {}
    foreach pin [dict get $cell pins] {
        if {[dict exists $pin max_transition]} {
            lappend result [dict get $pin name] [dict get $pin max_transition]
        }
        if {[dict exists $pin timing]} {
            foreach group [dict get $pin timing] {
                lappend result [dict get $group related_pin] [dict get $group index_1] \
                    [llength [dict get $group cell_rise]] [lindex [dict get $group rise_transition] end]
            }
        }
    }
    return $result
}

test omitted-5.3 {every timing group from the pin ends at the range, which becomes its max_transition} -body {
    lassign [omniarc::build::bound [ranged_cell] B1 3] cell line
    list [cut_summary $cell] $line
} -result {{B1 3 B1 {1 2 3} 3 {303 330} B1 {1 2 3} 3 {303 330} A1 {1 2 3 4} 4 {304 340}} {Slew range of sg13g2_a21oi_1 B1: 3 of 4 slews, to 3 ns}}

test omitted-5.4 {the lesser of a max_transition and the range stands, in both orders} -body {
    lmap limit {2.5 3.5} {
        lindex [cut_summary [lindex [omniarc::build::bound [ranged_cell $limit] B1 3] 0]] 1
    }
} -result {2.5 3}

test omitted-5.6 {the header line counts the slews of the pin's longest group, in both orders} -body {
    set cell [ranged_cell]
    set output [lindex [dict get $cell pins] end]
    set groups [dict get $output timing]
    set short [lindex $groups 0]
    dict set short index_1 {1 2 3}
    foreach table {cell_rise cell_fall rise_transition} {
        dict set short $table [lrange [dict get $short $table] 0 2]
    }
    lmap order [list [list $short [lindex $groups 1]] [list [lindex $groups 1] $short]] {
        dict set output timing $order
        dict set cell pins [lreplace [dict get $cell pins] end end $output]
        lindex [omniarc::build::bound $cell B1 3] 1
    }
} -result {{Slew range of sg13g2_a21oi_1 B1: 3 of 4 slews, to 3 ns} {Slew range of sg13g2_a21oi_1 B1: 3 of 4 slews, to 3 ns}}

test omitted-5.5 {a range keeps two slews at least, and a pin without a group fails} -body {
    set result [lrange [cut_summary [lindex [omniarc::build::bound [ranged_cell] B1 2] 0]] 0 3]
    foreach {pin last} {B1 1 A2 3 Y 3} {
        lappend result [catch {omniarc::build::bound [ranged_cell] $pin $last} message] \
            [lindex [split $message] 0]
    }
    set result
} -result {B1 2 B1 {1 2} 1 OMNIARC-822 1 OMNIARC-822 1 OMNIARC-822}

file delete -force $scratch
cleanupTests
