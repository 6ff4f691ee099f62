# ------------------------------------------------------------------------------
# omitted.test  Arcs left out of a corner's library
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [file join /tmp omniarc_omitted_test_[pid]]
file mkdir $scratch

proc group {related pin type {when ""}} {
    dict create related_pin $related pin $pin timing_type $type when $when
}

proc made_cells {} {
    dict create \
        sg13g2_inv_1   [dict create groups [list [group A Y combinational]]] \
        sg13g2_ebufn_2 [dict create groups [list [group A Z combinational] \
                                                 [group TE_B Z three_state_enable] \
                                                 [group TE_B Z three_state_disable]]]
}

proc kept {prepared name} {
    lmap group [dict get $prepared $name groups] {
        string cat [dict get $group related_pin] - [dict get $group pin] ~ [dict get $group timing_type]
    }
}

proc list_file {name text} {
    set path [file join $::scratch $name.tcl]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Leaving out
# ------------------------------------------------------------------------------

test omitted-1.1 {a row leaves out its groups at its corner and gives a dropped line} -body {
    lassign [omniarc::build::omit [made_cells] tt_0p22V_m40C \
                 {{tt_0p22V_m40C sg13g2_ebufn_2 TE_B Z three_state_enable {5.7 % off}}}] prepared lines
    list [kept $prepared sg13g2_ebufn_2] [kept $prepared sg13g2_inv_1] $lines
} -result {{A-Z~combinational TE_B-Z~three_state_disable} A-Y~combinational {{dropped:tt_0p22V_m40C:sg13g2_ebufn_2:TE_B-Z~three_state_enable  left out: 5.7 % off}}}

test omitted-1.2 {a row of another corner or of a cell not built leaves everything} -body {
    lassign [omniarc::build::omit [made_cells] tt_1p20V_25C \
                 {{tt_0p22V_m40C sg13g2_inv_1 A Y combinational {off}}
                  {tt_1p20V_25C sg13g2_nand2_1 A Y combinational {off}}}] prepared lines
    list [kept $prepared sg13g2_inv_1] $lines
} -result {A-Y~combinational {}}

test omitted-1.3 {every when of the pin pair goes, and the other timing type stays} -body {
    set cells [dict create sg13g2_xnor2_1 [dict create groups [list \
        [group A Y combinational !B] [group A Y combinational B] [group B Y combinational]]]]
    lassign [omniarc::build::omit $cells tt_0p22V_m40C \
                 {{tt_0p22V_m40C sg13g2_xnor2_1 A Y combinational {off}}}] prepared
    kept $prepared sg13g2_xnor2_1
} -result {B-Y~combinational}

test omitted-1.4 {a row that matches no group fails} -body {
    omniarc::build::omit [made_cells] tt_0p22V_m40C \
        {{tt_0p22V_m40C sg13g2_inv_1 A Y three_state_enable {off}}}
} -returnCodes error -match glob -result {OMNIARC-820 *sg13g2_inv_1 has no three_state_enable group from A to Y*}

# ------------------------------------------------------------------------------
# The list
# ------------------------------------------------------------------------------

test omitted-2.1 {the committed list reads} -body {
    llength [omniarc::build::omitted_arcs [file join $top_dir config omitted.tcl]]
} -match regexp -result {^[0-9]+$}

test omitted-2.2 {a missing list, a list that does not source and garbled rows fail} -body {
    set messages {}
    lappend messages [catch {omniarc::build::omitted_arcs [file join $scratch none.tcl]} message] [lindex $message 0]
    foreach {name text} {
        broken   {set arcs {}
                  error broken}
        short    {set arcs {{tt_0p22V_m40C sg13g2_inv_1 A Y combinational}}}
        corner   {set arcs {{tt_0p22V nokit A Y combinational {off}}}}
        type     {set arcs {{tt_0p22V_m40C sg13g2_inv_1 A Y setup_rising {off}}}}
        reason   {set arcs {{tt_0p22V_m40C sg13g2_inv_1 A Y combinational {  }}}}
    } {
        lappend messages [catch {omniarc::build::omitted_arcs [list_file $name $text]} message] [lindex [split $message] 0]
    }
    set messages
} -result {1 OMNIARC-818 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819}

test omitted-2.3 {grid corners left out: a good row reads, garbled rows fail} -body {
    set good [omniarc::build::omitted_corners [list_file corners_good \
        {set arcs {}
         set corners {{tt_0p22V_125C {12 % off}}}}]]
    set messages [list $good]
    foreach {name text} {
        short  {set corners {{tt_0p22V_125C}}}
        corner {set corners {{tt_0p22V {off}}}}
        reason {set corners {{tt_0p22V_125C { }}}}
    } {
        lappend messages [catch {omniarc::build::omitted_corners [list_file c_$name $text]} message] \
            [lindex [split $message] 0]
    }
    set messages
} -result {{{tt_0p22V_125C {12 % off}}} 1 OMNIARC-819 1 OMNIARC-819 1 OMNIARC-819}

test omitted-2.4 {a corner left out of the grid's sign-off file has no corner block there} -body {
    set grid [dict create factors [dict create tt_0p25V_125C {} tt_0p22V_125C {}]]
    set text [omniarc::vmin::grid_toml_text $grid {tt_1p20V_25C} {sg13g2_inv_1} "omniarc-scan grid" \
                  {tt_0p22V_125C}]
    list [regexp {name    = "tt_0p25V_125C"} $text] [regexp {name    = "tt_0p22V_125C"} $text] \
         [regexp {Left out after a measured miss: tt_0p22V_125C\.} $text]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
