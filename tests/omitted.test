# ------------------------------------------------------------------------------
# omitted.test  Grid corners left out of the release's sign-off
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

file delete -force $scratch
cleanupTests
