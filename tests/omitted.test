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

file delete -force $scratch
cleanupTests
