# ------------------------------------------------------------------------------
# mapping.test  Mapping and proof of counter_cmp on written libraries
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scan        [file join $top_dir bin omniarc-scan]
set committed   [file join $top_dir liberty omniarc_sg13g2_tt_1p20V_25C.lib]
set three_state [file join $cases_dir mapping_three_state.lib]
set no_inverter [file join $cases_dir mapping_no_inverter.lib]
set garbled     [file join $cases_dir mapping_garbled.lib]
set scratch     [file join /tmp omniarc-mapping-[pid]]
file delete -force $scratch
file mkdir $scratch

# A text copy of a library with one substitution, written to the scratch
# folder. The substitution must take place exactly once.
proc altered_copy {source name from to} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {[regsub -all -- $from $text $to text] != 1} {
        error "altered_copy: '$from' does not occur once in [file tail $source]"
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A JSON netlist of counter_cmp holding one cell of each given type.
proc netlist {types {top counter_cmp}} {
    set cells {}
    set index 0
    foreach type $types {
        lappend cells "\"_[incr index]_\": {\"type\": \"$type\", \"connections\": {}}"
    }
    return "{\"modules\": {\"$top\": {\"ports\": {}, \"cells\": {[join $cells {, }]}}}}"
}

# The exit status of omniarc-scan map and what it printed.
proc scan_exit {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::scan map {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "none"}]
    }
    return [list $status $output]
}

set small [dict create cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_ebufn_2} three_state sg13g2_ebufn_2]

# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------

test mapping-1.1 {the committed library lists every cell, and only sg13g2_ebufn_2 as three-state} -body {
    set cells [omniarc::mapping::library_cells $committed]
    set channel [open $committed r]
    set groups [regexp -all -line {^\s*cell\s*\(} [read $channel]]
    close $channel
    list [expr {[llength [dict get $cells cells]] == $groups}] \
        [expr {"sg13g2_inv_1" in [dict get $cells cells]}] \
        [expr {"sg13g2_nand2_1" in [dict get $cells cells]}] \
        [lsearch -all -inline -not -exact [dict get $cells three_state] sg13g2_ebufn_2]
} -result {1 1 1 {}}

test mapping-1.2 {a cell with a three_state attribute is listed as three-state} -body {
    dict get [omniarc::mapping::library_cells $three_state] three_state
} -result sg13g2_ebufn_2

test mapping-1.3 {a missing library fails} -body {
    omniarc::mapping::library_cells [file join $scratch nothing.lib]
} -returnCodes error -result {OMNIARC-951 nothing.lib: library not found or not readable}

test mapping-1.4 {a library with an unclosed group fails} -body {
    omniarc::mapping::library_cells $garbled
} -returnCodes error -match glob -result {OMNIARC-302 mapping_garbled.lib line 2: *not closed}

test mapping-1.5 {a library without a cell fails} -body {
    set path [file join $scratch empty.lib]
    set channel [open $path w]
    puts $channel "library (empty) {\n  time_unit : \"1ns\";\n}"
    close $channel
    omniarc::mapping::library_cells $path
} -returnCodes error -result {OMNIARC-952 empty.lib: library holds no cell}

test mapping-1.6 {inputs that a function or three-state condition uses without a timing group are listed} -body {
    list [dict get [omniarc::mapping::library_cells $committed] untimed] \
         [dict get [omniarc::mapping::library_cells [file join $cases_dir mapping_untimed.lib]] untimed]
} -result {{} {sg13g2_inv_1 {{A to Y}} sg13g2_nand2_1 {{A to Y}} sg13g2_ebufn_2 {{TE_B to Z}}}}

# ------------------------------------------------------------------------------
# Judging the mapped netlist
# ------------------------------------------------------------------------------

test mapping-2.1 {library cells and flip-flops are counted by type} -body {
    set counts [omniarc::mapping::judge \
        [netlist {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_inv_1 $_DFF_P_ $_SDFFE_PP0P_}] $small]
    list [lsort -stride 2 $counts] [omniarc::mapping::library_count $counts]
} -result {{{$_DFF_P_} 1 {$_SDFFE_PP0P_} 1 sg13g2_inv_1 2 sg13g2_nand2_1 1} 3}

test mapping-2.2 {a Yosys internal gate left in the netlist fails} -body {
    omniarc::mapping::judge [netlist {sg13g2_inv_1 $_AND_ $_DFF_P_}] $small
} -returnCodes error -result {OMNIARC-957 netlist: cell _2_ of type $_AND_ is neither a library cell nor a flip-flop}

test mapping-2.3 {a latch is not a flip-flop and fails} -body {
    omniarc::mapping::judge [netlist {sg13g2_inv_1 $_DLATCH_P_}] $small
} -returnCodes error -match glob -result {OMNIARC-957 netlist: cell _2_ of type $_DLATCH_P_ *}

test mapping-2.4 {a cell that the library does not hold fails} -body {
    omniarc::mapping::judge [netlist {sg13g2_inv_1 sg13g2_nor2_1}] $small
} -returnCodes error -match glob -result {OMNIARC-957 netlist: cell _2_ of type sg13g2_nor2_1 *}

test mapping-2.5 {a three-state library cell in the netlist fails} -body {
    omniarc::mapping::judge [netlist {sg13g2_inv_1 sg13g2_ebufn_2}] $small
} -returnCodes error -result {OMNIARC-957 netlist: cell _2_ is the three-state cell sg13g2_ebufn_2}

test mapping-2.6 {a netlist of flip-flops alone fails} -body {
    omniarc::mapping::judge [netlist {$_DFF_P_ $_DFF_P_}] $small
} -returnCodes error -result {OMNIARC-958 netlist: no library cell in counter_cmp}

test mapping-2.7 {a garbled netlist fails} -body {
    omniarc::mapping::judge [string range [netlist {sg13g2_inv_1}] 0 end-3] $small
} -returnCodes error -result {OMNIARC-956 netlist: no module counter_cmp with cells}

test mapping-2.8 {a netlist of another module fails} -body {
    omniarc::mapping::judge [netlist {sg13g2_inv_1} chain6] $small
} -returnCodes error -result {OMNIARC-956 netlist: no module counter_cmp with cells}

test mapping-2.9 {a cell without a type fails} -body {
    omniarc::mapping::judge [string map {type kind} [netlist {sg13g2_inv_1}]] $small
} -returnCodes error -result {OMNIARC-956 netlist: cell _1_ has no type}

test mapping-2.10 {a library cell without a timing arc from an input that its function uses fails} -body {
    set untimed [dict merge $small [dict create untimed [dict create sg13g2_nand2_1 {{A to Y}}]]]
    list [catch {omniarc::mapping::judge [netlist {sg13g2_inv_1 sg13g2_nand2_1}] $untimed} message] $message \
         [omniarc::mapping::judge [netlist {sg13g2_inv_1 sg13g2_inv_1}] $untimed]
} -result {1 {OMNIARC-960 netlist: cell _2_ of type sg13g2_nand2_1 has no timing arc from A to Y in the library} {sg13g2_inv_1 2}}

# ------------------------------------------------------------------------------
# Reading the proof
# ------------------------------------------------------------------------------

set proven_log {
11. Executing EQUIV_STATUS pass.
Found 5 $equiv cells in equiv:
  Of those cells 5 are proven and 0 are unproven.
  Equivalence successfully proven!
}

test mapping-3.1 {a complete summary gives the number of proven points} -body {
    omniarc::mapping::proof $proven_log
} -result 5

test mapping-3.2 {one point unproven fails} -body {
    omniarc::mapping::proof [string map {"5 are proven and 0" "4 are proven and 1"} $proven_log]
} -returnCodes error -result {OMNIARC-959 proof failed: 4 of 5 points proven, 1 unproven}

test mapping-3.3 {a log that ends before the verdict is undecided and fails} -body {
    omniarc::mapping::proof [string map {"Equivalence successfully proven!" ""} $proven_log]
} -returnCodes error -match glob -result {OMNIARC-959 proof undecided: *}

test mapping-3.4 {a proof over no equivalence point fails} -body {
    omniarc::mapping::proof [string map {5 0} $proven_log]
} -returnCodes error -result {OMNIARC-959 proof failed: 0 of 0 points proven, 0 unproven}

# ------------------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------------------

test mapping-4.1 {the committed library maps and proves, with four flip-flops left} -body {
    set result [omniarc::mapping::check $committed [file join $scratch committed]]
    set counts [dict get $result counts]
    set others [dict keys [dict remove $counts {$_DFF_P_}]]
    list [dict get $counts {$_DFF_P_}] [expr {[dict get $counts sg13g2_nand2_1] > 0}] \
        [expr {[llength [lsearch -all -inline -not -glob $others sg13g2_*]] == 0}] \
        [dict get $result points]
} -result {4 1 1 5}

test mapping-4.2 {a library with a three-state cell maps and proves without using it} -body {
    set result [omniarc::mapping::check $three_state [file join $scratch three_state]]
    list [dict exists [dict get $result counts] sg13g2_ebufn_2] [dict get $result points]
} -result {0 5}

test mapping-4.3 {a library without an inverter cannot be mapped and fails} -body {
    omniarc::mapping::check $no_inverter [file join $scratch no_inverter]
} -returnCodes error -match glob -result {OMNIARC-955 mapping_no_inverter.lib: yosys map failed: ABC *}

test mapping-4.4 {a proof library with sg13g2_nand2_1 written as an and fails the proof} -body {
    set wrong [altered_copy $committed wrong_nand2.lib {"!\(A&B\)"} {"(A\&B)"}]
    omniarc::mapping::check $committed [file join $scratch wrong_nand2] $wrong
} -returnCodes error -match glob -result {OMNIARC-955 wrong_nand2.lib: yosys prove failed: Found * unproven $equiv cells *}

test mapping-4.5 {a cell function that Yosys cannot parse fails the proof} -body {
    set broken [altered_copy $committed broken_nand2.lib {"!\(A&B\)"} {"!(A\&B"}]
    omniarc::mapping::check $committed [file join $scratch broken_nand2] $broken
} -returnCodes error -match glob -result {OMNIARC-955 broken_nand2.lib: yosys prove failed: *}

test mapping-4.6 {a missing library fails before Yosys runs} -body {
    omniarc::mapping::check [file join $scratch nothing.lib] [file join $scratch nothing]
} -returnCodes error -result {OMNIARC-951 nothing.lib: library not found or not readable}

test mapping-4.7 {a Yosys run past the time limit fails} -setup {
    set saved $omniarc::mapping::time_limit
    set omniarc::mapping::time_limit 0.001
} -body {
    omniarc::mapping::check $committed [file join $scratch time_limit]
} -cleanup {
    set omniarc::mapping::time_limit $saved
} -returnCodes error -result {OMNIARC-954 omniarc_sg13g2_tt_1p20V_25C.lib: yosys map timed out after 0.001 s}

test mapping-4.8 {a missing yosys fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) $scratch
    array unset ::auto_execs
} -body {
    omniarc::mapping::check $committed [file join $scratch no_tool]
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {OMNIARC-953 yosys not found}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test mapping-5.1 {map prints the counts and the proof and exits 0} -body {
    lassign [scan_exit --lib $committed --build [file join $scratch command]] code output
    set lines [split $output \n]
    list $code [regexp {counter_cmp maps to \d+ library cells and 4 flip-flops$} [lindex $lines 0]] \
        [regexp {\$_DFF_P_ +4$} [lindex $lines 1]] \
        [regexp {counter_cmp is proved equal to the RTL at all 5 equivalence points$} [lindex $lines end]]
} -result {0 1 1 1}

test mapping-5.2 {map on a library without an inverter exits 1} -body {
    lindex [scan_exit --lib $no_inverter --build [file join $scratch command]] 0
} -result 1

test mapping-5.3 {map without --lib prints the usage and exits 2} -body {
    lindex [scan_exit --build [file join $scratch command]] 0
} -result 2

file delete -force $scratch
cleanupTests
