# ------------------------------------------------------------------------------
# factor.test  Slew factor against tt_1p20V_25C
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set small   [file join $cases_dir factor_small.lib]
set faults  [file join $cases_dir factor_faults.lib]
set scratch [file join /tmp omniarc_factor_test_[pid]]
file delete -force $scratch

proc brief {candidates} {
    lmap candidate $candidates {
        dict with candidate {
            list $cell $pin $related_pin $timing_type $edge $figure
        }
    }
}

proc candidate {figure {cell sg13g2_inv_1}} {
    dict create figure $figure cell $cell pin Y related_pin A timing_type combinational edge rise
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Factor
# ------------------------------------------------------------------------------

test factor-1.1 {a corner just faster than the reference gives 1} -body {
    omniarc::factor::factor 0.999 1.0
} -result 1.0

test factor-1.2 {a corner equal to the reference gives 1} -body {
    omniarc::factor::factor 2.244 2.244
} -result 1.0

test factor-1.3 {a corner just slower than the reference gives the ratio} -body {
    omniarc::factor::factor 2.002 2.0
} -result 1.001

test factor-1.4 {a clearly slower corner rounds to four significant digits} -body {
    list [omniarc::factor::factor 0.8123456 0.3] [omniarc::factor::factor 2.345 2.244]
} -result {2.708 1.045}

test factor-1.5 {zero and negative figures fail} -body {
    lmap pair {{0.0 1.0} {1.0 0.0} {-1.0 1.0} {1.0 -0.5} {1e-999 1.0}} {
        catch {omniarc::factor::factor {*}$pair} message
        lindex $message 0
    }
} -result {OMNIARC-415 OMNIARC-415 OMNIARC-415 OMNIARC-415 OMNIARC-415}

test factor-1.6 {non-numeric figures fail} -body {
    lmap pair {{abc 1.0} {1.0 ""} {nan 1.0} {1.0 inf} {0x10 1.0} {1e999 1.0}} {
        catch {omniarc::factor::factor {*}$pair} message
        lindex $message 0
    }
} -result {OMNIARC-415 OMNIARC-415 OMNIARC-415 OMNIARC-415 OMNIARC-415 OMNIARC-415}

# ------------------------------------------------------------------------------
# Slowest
# ------------------------------------------------------------------------------

test factor-2.1 {slowest picks the larger figure listed second} -body {
    dict get [omniarc::factor::slowest [list [candidate 0.5] [candidate 0.7 sg13g2_buf_8]]] cell
} -result sg13g2_buf_8

test factor-2.2 {slowest picks the larger figure listed first} -body {
    dict get [omniarc::factor::slowest [list [candidate 0.7 sg13g2_buf_8] [candidate 0.5]]] cell
} -result sg13g2_buf_8

test factor-2.3 {slowest keeps the first of equal figures} -body {
    dict get [omniarc::factor::slowest [list [candidate 0.7 sg13g2_buf_8] [candidate 0.7]]] cell
} -result sg13g2_buf_8

test factor-2.4 {slowest of no candidate fails} -body {
    omniarc::factor::slowest {}
} -returnCodes error -match glob -result {OMNIARC-414 *}

test factor-2.5 {slowest of a candidate without a numeric figure fails} -body {
    lmap bad [list [candidate abc] [candidate nan] [dict create cell sg13g2_inv_1]] {
        catch {omniarc::factor::slowest [list [candidate 0.5] $bad]} message
        lindex $message 0
    }
} -result {OMNIARC-414 OMNIARC-414 OMNIARC-414}

# ------------------------------------------------------------------------------
# Transitions
# ------------------------------------------------------------------------------

test factor-3.1 {row 0 and last column of both edges, without the disable group} -body {
    brief [omniarc::factor::transitions $small {sg13g2_inv_1 sg13g2_ebufn_2}]
} -result [list \
    {sg13g2_inv_1 Y A combinational rise 0.2154} \
    {sg13g2_inv_1 Y A combinational fall 0.1635} \
    {sg13g2_ebufn_2 Z A combinational rise 0.3141} \
    {sg13g2_ebufn_2 Z A combinational fall 0.2718} \
    {sg13g2_ebufn_2 Z TE_B three_state_enable rise 0.339} \
    {sg13g2_ebufn_2 Z TE_B three_state_enable fall 0.2995}]

test factor-3.2 {the slowest of the small library is the enable rise} -body {
    brief [list [omniarc::factor::slowest \
                     [omniarc::factor::transitions $small {sg13g2_inv_1 sg13g2_ebufn_2}]]]
} -result {{sg13g2_ebufn_2 Z TE_B three_state_enable rise 0.339}}

test factor-3.3 {only the named cells are read} -body {
    brief [omniarc::factor::transitions $small {sg13g2_inv_1}]
} -result {{sg13g2_inv_1 Y A combinational rise 0.2154} {sg13g2_inv_1 Y A combinational fall 0.1635}}

test factor-3.4 {the reader still drops values tables after a read and after a failure} -body {
    omniarc::factor::transitions $small {sg13g2_inv_1}
    catch {omniarc::factor::transitions $faults {sg13g2_inv_1}}
    list [expr {"values" in $omniarc::liberty_read::dropped}] \
        [string match "*values*" [omniarc::liberty_read::library $small]]
} -result {1 0}

test factor-3.5 {a missing library fails} -body {
    omniarc::factor::transitions [file join $cases_dir factor_absent.lib] {sg13g2_inv_1}
} -returnCodes error -match glob -result {OMNIARC-411 library missing: *factor_absent.lib}

test factor-3.6 {a cell absent from the library fails} -body {
    omniarc::factor::transitions $small {sg13g2_inv_1 sg13g2_mux2_1}
} -returnCodes error -result {OMNIARC-412 factor_small.lib: cell sg13g2_mux2_1 is not in the library}

test factor-3.7 {a letter inside a value fails} -body {
    omniarc::factor::transitions $faults {sg13g2_inv_1}
} -returnCodes error -match glob -result {OMNIARC-413 factor_faults.lib sg13g2_inv_1 Y from A rise_transition: garbled row *}

test factor-3.8 {nan as a value fails} -body {
    omniarc::factor::transitions $faults {sg13g2_xnor2_1}
} -returnCodes error -match glob -result {OMNIARC-413 factor_faults.lib sg13g2_xnor2_1 Y from A rise_transition: garbled row *}

test factor-3.9 {rows of unequal length fail} -body {
    omniarc::factor::transitions $faults {sg13g2_nand2_1}
} -returnCodes error -result {OMNIARC-413 factor_faults.lib sg13g2_nand2_1 Y from B fall_transition: rows of unequal length}

test factor-3.10 {a missing transition table fails} -body {
    omniarc::factor::transitions $faults {sg13g2_buf_8}
} -returnCodes error -result {OMNIARC-413 factor_faults.lib sg13g2_buf_8 X from A fall_transition: table missing}

test factor-3.11 {a transition table without values fails} -body {
    omniarc::factor::transitions $faults {sg13g2_a21oi_1}
} -returnCodes error -result {OMNIARC-413 factor_faults.lib sg13g2_a21oi_1 Y from B1 rise_transition: no values}

test factor-3.12 {a cell with only a disable group fails} -body {
    omniarc::factor::transitions $faults {sg13g2_ebufn_2}
} -returnCodes error -result {OMNIARC-412 factor_faults.lib: cell sg13g2_ebufn_2 has no timing group other than three_state_disable}

test factor-3.13 {a library of the kit is refused before it is read} -body {
    omniarc::factor::transitions $kit_typlib {sg13g2_inv_1}
} -returnCodes error -match glob -result {OMNIARC-417 *}

# ------------------------------------------------------------------------------
# Reference library
# ------------------------------------------------------------------------------

test factor-4.1 {reference library in an empty folder fails} -body {
    file mkdir [file join $scratch empty]
    omniarc::factor::reference_library [file join $scratch empty]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result [string cat "OMNIARC-411 reference library missing: " \
    [file join $scratch empty lib tt_1p20V_25C omniarc_sg13g2_tt_1p20V_25C.lib] \
    "; build tt_1p20V_25C first"]

test factor-4.2 {reference library of a built folder} -body {
    set path [write_case lib/tt_1p20V_25C/omniarc_sg13g2_tt_1p20V_25C.lib ""]
    expr {[omniarc::factor::reference_library $scratch] eq $path}
} -cleanup {
    file delete -force $scratch
} -result 1

# ------------------------------------------------------------------------------
# Header line
# ------------------------------------------------------------------------------

set here  [dict create figure 2.345 cell sg13g2_buf_8 pin X related_pin A \
               timing_type combinational edge fall]
set there [dict create figure 2.244 cell sg13g2_buf_8 pin X related_pin A \
               timing_type combinational edge fall]

test factor-5.1 {header line} -body {
    omniarc::factor::header_line 1.045 $here $there tt_1p20V_25C
} -result {Slew factor: 1.045 (the slowest transition at the first slew and largest load is 2.345 ns, sg13g2_buf_8 X from A fall, here against 2.244 ns, sg13g2_buf_8 X from A fall at tt_1p20V_25C)}

test factor-5.2 {read_header gives back the printed factor} -body {
    set path [write_case round_trip.lib [string cat \
        "/*\n  Generated for the slew factor test.\n" \
        "  [omniarc::factor::header_line 1.045 $here $there tt_1p20V_25C]\n*/\n\n" \
        "library (round_trip) {\n}\n"]]
    omniarc::factor::read_header $path
} -cleanup {
    file delete -force $scratch
} -result 1.045

test factor-5.3 {read_header of a factor of 1} -body {
    set path [write_case unity.lib [string cat \
        "/*\n  [omniarc::factor::header_line 1.0 $there $there tt_1p20V_25C]\n*/\n" \
        "library (unity) {\n}\n"]]
    omniarc::factor::read_header $path
} -cleanup {
    file delete -force $scratch
} -result 1.0

test factor-5.4 {read_header of a library without the line fails} -body {
    omniarc::factor::read_header $small
} -returnCodes error -match glob -result {OMNIARC-416 *factor_small.lib: no slew factor line*}

test factor-5.5 {read_header finds no line outside the leading comment} -body {
    set path [write_case later.lib [string cat \
        "/*\n  Generated for the slew factor test.\n*/\n" \
        "library (later) {\n  /* Slew factor: 1.045 (sg13g2_buf_8 X from A fall_transition) */\n}\n"]]
    omniarc::factor::read_header $path
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {OMNIARC-416 *}

test factor-5.6 {read_header of a garbled factor fails} -body {
    set path [write_case garbled.lib "/*\n  Slew factor: 1.0x5 (sg13g2_buf_8)\n*/\nlibrary (garbled) {\n}\n"]
    omniarc::factor::read_header $path
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {OMNIARC-416 *not a positive number}

test factor-5.7 {read_header of a missing library fails} -body {
    omniarc::factor::read_header [file join $cases_dir factor_absent.lib]
} -returnCodes error -match glob -result {OMNIARC-411 *}

# ------------------------------------------------------------------------------
# Hand calculation from the built libraries
# ------------------------------------------------------------------------------

# The largest first-row, last-column transition entry of a library outside
# three_state_disable groups, read from the text alone. Each timing group
# runs up to the next one.
proc hand_figure {path} {
    if {![file isfile $path]} {
        error "library missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set starts [lmap pair [regexp -all -inline -indices {timing\s*\(\s*\)\s*\{} $text] {lindex $pair 0}]
    lappend starts [string length $text]
    set largest 0.0
    set tables  0
    foreach start [lrange $starts 0 end-1] end [lrange $starts 1 end] {
        set group [string range $text $start [expr {$end - 1}]]
        if {[regexp {timing_type\s*:\s*three_state_disable\s*;} $group]} {
            continue
        }
        foreach {-> row} [regexp -all -inline \
                {(?:rise|fall)_transition\s*\([^)]*\)\s*\{[^\}]*?values\s*\(\s*\\?\s*"([^"]*)"} $group] {
            set entry [string trim [lindex [split $row ,] end]]
            if {![regexp {^\d+(\.\d*)?([eE][-+]?\d+)?$} $entry]} {
                error "[file tail $path]: entry '$entry' is not a number"
            }
            set largest [expr {max($largest, $entry)}]
            incr tables
        }
    }
    if {$tables == 0 || $largest <= 0.0} {
        error "[file tail $path]: no transition table"
    }
    return $largest
}

proc printed_factor {path} {
    if {![file isfile $path]} {
        error "library missing: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {Slew factor: ([0-9.eE+-]+)} $text -> k] || ![string is double -strict $k]} {
        error "[file tail $path]: no slew factor line"
    }
    return $k
}

set hand_reference [file join $top_dir build lib tt_1p20V_25C omniarc_sg13g2_tt_1p20V_25C.lib]

# grid's bottom at -40 C
set grid          [omniarc::vmin::read_config [file join $top_dir config grid.tcl]]
set bottom_corner [omniarc::corner::name tt [expr {[dict get $grid bottoms -40] / 1000.0}] -40]

foreach {number corner_name} [list 1 tt_1p20V_125C 2 tt_1p20V_m40C 3 $bottom_corner] {
    test factor-hand-1.$number "printed slew factor of $corner_name within 1 % of the hand ratio" -body {
        set path    [file join $top_dir build lib $corner_name omniarc_sg13g2_$corner_name.lib]
        set ratio   [expr {[hand_figure $path] / [hand_figure $hand_reference]}]
        set by_hand [expr {max(1.0, $ratio)}]
        set printed [printed_factor $path]
        if {abs($printed - $by_hand) > 0.01 * $by_hand} {
            error "printed slew factor $printed against $by_hand by hand"
        }
        string cat within
    } -result within
}

cleanupTests
