# ------------------------------------------------------------------------------
# lef.test  Tests of the LEF area reader
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# SIZE lines as they stand in the kit LEF
set kit_sizes {
    sg13g2_inv_1 {1.44 3.78}
    sg13g2_buf_8 {6.24 3.78}
}

test lef-1.1 {kit areas are width times height} -body {
    set areas [omniarc::lef::areas $kit_lef {sg13g2_inv_1 sg13g2_buf_8}]
    set result {}
    dict for {cell size} $kit_sizes {
        lassign $size width height
        lappend result $cell [expr {abs([dict get $areas $cell] - $width * $height) < 1e-9}]
    }
    list [dict keys $areas] $result [dict get $areas sg13g2_inv_1]
} -result {{sg13g2_inv_1 sg13g2_buf_8} {sg13g2_inv_1 1 sg13g2_buf_8 1} 5.4432}

test lef-1.2 {every macro of the kit LEF gets an area} -body {
    set channel [open $kit_lef r]
    set macros [regexp -all -line {^MACRO\s} [read $channel]]
    close $channel
    expr {[dict size [omniarc::lef::areas $kit_lef]] == $macros && $macros > 0}
} -result 1

test lef-1.3 {requested cell missing from the LEF} -body {
    omniarc::lef::areas $kit_lef {sg13g2_inv_1 nokit_inv_1}
} -returnCodes error -result {OMNIARC-334 sg13g2_stdcell.lef: cell nokit_inv_1 not found}

test lef-1.4 {missing file} -body {
    omniarc::lef::areas [file join $cases_dir lef_absent.lef]
} -returnCodes error -result {OMNIARC-330 lef_absent.lef: file not found or not readable}

test lef-2.1 {macro without SIZE} -body {
    omniarc::lef::areas [file join $cases_dir lef_no_size.lef]
} -returnCodes error -result {OMNIARC-332 lef_no_size.lef line 7: MACRO lef_small_b has no SIZE}

test lef-2.2 {SIZE without BY} -body {
    omniarc::lef::areas [file join $cases_dir lef_bad_size.lef]
} -returnCodes error -result {OMNIARC-331 lef_bad_size.lef line 4: unparsed SIZE of lef_small_a}

test lef-2.3 {macro without END} -body {
    omniarc::lef::areas [file join $cases_dir lef_unclosed.lef]
} -returnCodes error -result {OMNIARC-333 lef_unclosed.lef line 2: MACRO lef_small_a is not closed}

test lef-2.4 {a faulty macro fails the file when a sound one is requested} -body {
    omniarc::lef::areas [file join $cases_dir lef_no_size.lef] lef_small_a
} -returnCodes error -match glob -result {OMNIARC-332 *}

test lef-2.5 {property definitions and SITE are not macros} -body {
    set channel [file tempfile path lef_site.lef]
    puts $channel "PROPERTYDEFINITIONS\n  MACRO CatenaDesignType STRING ;\nEND PROPERTYDEFINITIONS"
    puts $channel "SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite"
    puts $channel "MACRO lef_small_a\n  SITE CoreSite ;\n  SIZE 0.96 BY 3.78 ;\nEND lef_small_a\nEND LIBRARY"
    close $channel
    set areas [omniarc::lef::areas $path]
    file delete $path
    set areas
} -result {lef_small_a 3.6288}

cleanupTests
