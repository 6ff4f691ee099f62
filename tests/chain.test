# ------------------------------------------------------------------------------
# chain.test  Timed chain: reports, deck and the 10 % judgement
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A path report in OpenSTA's JSON form, with three points.
proc report {edge {arrival 1.450e-09} {extra ""}} {
    return [string cat "omniarc sta begin $edge\n" \
        "{\"checks\": \[\n{\n  \"type\": \"unconstrained\",\n  \"source_path\": \[\n" \
        "    {\"pin\": \"in\", \"arrival\": 0.000e+00, \"slew\": 1.000e-10},\n" \
        "    {\"instance\": \"u1\", \"pin\": \"u1/Y\", \"net\": \"n1\", \"arrival\": 5.604e-11, \"slew\": 4.330e-11$extra},\n" \
        "    {\"pin\": \"out\", \"arrival\": $arrival, \"slew\": 3.359e-10}\n" \
        "  \]\n}\n\]\n}\n" \
        "omniarc sta end $edge\n"]
}

proc delays {rise fall} {
    dict create rise [dict create delay $rise pins {}] fall [dict create delay $fall pins {}]
}

proc verdict {sta spice} {
    lmap {edge entry} [omniarc::chain::judge $sta $spice] {dict get $entry pass}
}

# ------------------------------------------------------------------------------
# OpenSTA report
# ------------------------------------------------------------------------------

test chain-1.1 {path delay and pin figures in ns from both reports} -body {
    set paths [omniarc::chain::sta_paths [string cat [report rise] [report fall 1.2e-09]]]
    list [format %.4g [dict get $paths rise delay]] [format %.4g [dict get $paths fall delay]] \
         [lmap value [dict get [dict get $paths rise pins] u1/Y] {format %.4g $value}]
} -result {1.45 1.2 {0.05604 0.0433}}

test chain-1.2 {a report without its fall path fails} -body {
    omniarc::chain::sta_paths [report rise]
} -returnCodes error -result {OMNIARC-1111 OpenSTA report has no fall path}

test chain-1.3 {a report that is not JSON fails} -body {
    omniarc::chain::sta_paths [string cat [report rise] \
        "omniarc sta begin fall\nStartpoint: in (input port)\nomniarc sta end fall\n"]
} -returnCodes error -match glob -result {OMNIARC-1112 *}

test chain-1.4 {a point without a number fails} -body {
    omniarc::chain::sta_paths [string cat [report rise] [report fall {"nan"}]]
} -returnCodes error -match glob -result {OMNIARC-1113 *}

test chain-1.7 {a report that finds no path fails and names the edge} -body {
    omniarc::chain::sta_paths [string cat [report rise] \
        "omniarc sta begin fall\n{\"checks\": \[\n\]\n}\nomniarc sta end fall\n"]
} -returnCodes error -result {OMNIARC-1117 OpenSTA finds no path from in to out for the fall input edge}

test chain-1.5 {warnings and errors of OpenSTA are found} -body {
    omniarc::chain::complaints "OpenSTA 3.1.0\nWarning: chain6.spef line 3, unknown\nok\nError: x.sdf missing"
} -result {{Warning: chain6.spef line 3, unknown} {Error: x.sdf missing}}

test chain-1.6 {a clean output has no complaint} -body {
    omniarc::chain::complaints "OpenSTA 3.1.0\nomniarc read done"
} -result {}

# ------------------------------------------------------------------------------
# The 10 % judgement
# ------------------------------------------------------------------------------

test chain-2.1 {just inside 10 % passes, in both directions} -body {
    list [verdict [delays 1.0999 0.9001] [delays 1.0 1.0]] \
         [verdict [delays 0.9001 1.0999] [delays 1.0 1.0]]
} -result {{1 1} {1 1}}

test chain-2.2 {just past 10 % fails, in both directions and on either edge} -body {
    list [verdict [delays 1.1001 1.0] [delays 1.0 1.0]] \
         [verdict [delays 0.8999 1.0] [delays 1.0 1.0]] \
         [verdict [delays 1.0 1.1001] [delays 1.0 1.0]] \
         [verdict [delays 1.0 0.8999] [delays 1.0 1.0]]
} -result {{0 1} {0 1} {1 0} {1 0}}

test chain-2.3 {the error is taken against the ngspice delay} -body {
    set result [omniarc::chain::judge [delays 1.2 1.0] [delays 1.0 1.25]]
    list [format %.4g [dict get $result rise error]] [format %.4g [dict get $result fall error]]
} -result {0.2 -0.2}

test chain-2.4 {a missing or garbled delay fails} -body {
    list [catch {omniarc::chain::judge [dict create rise [dict create delay 1.0]] [delays 1 1]} message] \
         [lindex $message 0] \
         [catch {omniarc::chain::judge [delays 1.0 x] [delays 1 1]} message] [lindex $message 0] \
         [catch {omniarc::chain::judge [delays 1.0 1.0] [delays 1 0]} message] [lindex $message 0]
} -result {1 OMNIARC-1141 1 OMNIARC-1141 1 OMNIARC-1142}

# ------------------------------------------------------------------------------
# ngspice points
# ------------------------------------------------------------------------------

proc points_of {args} {
    set points [dict create]
    foreach {key values} $args {
        dict set points $key [dict create values $values failures {} ended 1]
    }
    return $points
}

# A ramp of 1 ns starts at 2 ns, so the first edge is at 50 % at 2.5 ns; a
# window of 10 ns puts the second at 13.5 ns.
test chain-3.1 {path delays and crossings from the input's 50 % point} -body {
    set points [points_of chain {0 1 1e-08 1.2 0 1.2 1.1e-09 9e-10} \
                    stage.u1_Y {2.9e-09 1.41e-08}]
    set paths [omniarc::chain::spice_paths $points {u1_Y} 1e-9]
    list [format %.4g [dict get $paths rise delay]] [format %.4g [dict get $paths fall delay]] \
         [format %.4g [dict get [dict get $paths rise pins] u1_Y]] \
         [format %.4g [dict get [dict get $paths fall pins] u1_Y]]
} -result {1.1 0.9 0.4 0.6}

test chain-3.2 {an output that did not settle fails} -body {
    omniarc::chain::spice_paths [points_of chain {7 0 1e-08 1.2 0 1.2 1.1e-09 9e-10}] {} 1e-9
} -returnCodes error -result {OMNIARC-706 point chain: output did not settle after 7 doublings}

test chain-3.3 {a missing stage or a garbled value fails} -body {
    list [catch {omniarc::chain::spice_paths [points_of chain {0 1 1e-08 1.2 0 1.2 1.1e-09 9e-10}] \
                     {u1_Y} 1e-9} message] [lindex $message 0] \
         [catch {omniarc::chain::spice_paths [points_of chain {0 1 1e-08 1.2 0 1.2 x 9e-10}] \
                     {} 1e-9} message] [lindex $message 0]
} -result {1 OMNIARC-701 1 OMNIARC-705}

# ------------------------------------------------------------------------------
# Netlist and deck
# ------------------------------------------------------------------------------

test chain-4.1 {the chain's instances in path order} -body {
    lmap instance [omniarc::chain::instances [file join $top_dir designs chain6.v]] {
        lrange $instance 0 1
    }
} -result {{u1 sg13g2_a21oi_1} {u2 sg13g2_mux2_1} {u3 sg13g2_xnor2_1} {u4 sg13g2_nand3b_1} {u5 sg13g2_ebufn_2} {u6 sg13g2_buf_8}}

test chain-4.2 {a netlist without kit instances fails, a missing one too} -body {
    set path [file join /tmp omniarc_chain_test_[pid].v]
    set handle [open $path w]
    puts $handle "module m (input a, output y);\n  assign y = a;\nendmodule"
    close $handle
    list [catch {omniarc::chain::instances $path} message] [lindex $message 0] \
         [catch {omniarc::chain::instances $path.absent} message] [lindex $message 0]
} -cleanup {
    file delete -force $path
} -result {1 OMNIARC-1103 1 OMNIARC-1102}

test chain-4.3 {every side input is held, and sensitises its stage} -body {
    set sides [dict get [omniarc::chain::config] sides]
    list [dict size $sides] [dict get $sides mux_s] [dict get $sides nand_a_n] \
         [dict get $sides nand_c] [dict get $sides ebuf_te_b]
} -result {8 0 0 1 0}

test chain-4.4 {the set-ups time the path with the enable held and timed} -body {
    dict get [omniarc::chain::config] setups
} -result {held {} enable ebuf_te_b}

proc config_with {setups} {
    set path [file join /tmp omniarc_chain_config_[pid].tcl]
    set handle [open [file join $::top_dir config chain.tcl]]
    set text [read $handle]
    close $handle
    regsub {set setups \{.*?\n\}\n} $text "set setups {$setups}\n" text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test chain-4.5 {a set-up that times no side input, a name given twice or no list of set-ups fails} -body {
    set results {}
    foreach setups {
        {held {} odd {absent}}
        {held {a21_a1} odd}
        {held {} held {ebuf_te_b}}
        {}
    } {
        catch {omniarc::chain::config [config_with $setups]} message
        lappend results [lindex $message 0]
    }
    lappend results [dict get [omniarc::chain::config [config_with {odd {a21_a1 xnor_b}}]] setups]
} -cleanup {
    file delete -force [file join /tmp omniarc_chain_config_[pid].tcl]
} -result {OMNIARC-1105 OMNIARC-1105 OMNIARC-1105 OMNIARC-1105 {odd {a21_a1 xnor_b}}}

test chain-4.6 {the cases time u1 with A1 at 1 and at 0} -body {
    set config [omniarc::chain::config]
    list [dict get $config cases] [dict get $config sides a21_a1] [dict get $config sides a21_a2]
} -result {{a1_high {} a1_low {a21_a1 0}} 1 0}

proc config_cases {cases} {
    set path [file join /tmp omniarc_chain_config_[pid].tcl]
    set handle [open [file join $::top_dir config chain.tcl]]
    set text [read $handle]
    close $handle
    regsub {set cases \{.*?\n\}\n} $text "set cases {$cases}\n" text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test chain-4.7 {a case of an unknown port, a value past 1, a name given twice or no list of cases fails} -body {
    set results {}
    foreach cases {
        {a1_high {} odd {absent 0}}
        {a1_high {} odd {a21_a1 2}}
        {a1_high {} odd}
        {a1_high {} a1_high {a21_a1 0}}
        {a1_high {a21_a1}}
        {}
    } {
        catch {omniarc::chain::config [config_cases $cases]} message
        lappend results [lindex $message 0]
    }
    lappend results [dict get [omniarc::chain::config [config_cases {both {a21_a1 0 a21_a2 1}}]] cases]
} -cleanup {
    file delete -force [file join /tmp omniarc_chain_config_[pid].tcl]
} -result {OMNIARC-1105 OMNIARC-1105 OMNIARC-1105 OMNIARC-1105 OMNIARC-1105 OMNIARC-1105 {both {a21_a1 0 a21_a2 1}}}

# ------------------------------------------------------------------------------
# Stages and file reading
# ------------------------------------------------------------------------------

set spef_path [file join $top_dir designs chain6.spef]

test chain-5.1 {the stage arcs of the path, from each load pin to its driver pin} -body {
    omniarc::chain::stage_arcs [omniarc::spef::read $spef_path]
} -result {u1/B1 u1/Y u2/A0 u2/X u3/A u3/Y u4/B u4/Y u5/A u5/Z u6/A u6/X}

# `omniarc-scan chain --corner tt_1p20V_25C`, which `make test` runs before
# these tests, leaves the SDF in build/chain.
set scratch  [file join /tmp omniarc_chain_files_[pid]]
set liberty  [file join $top_dir build lib tt_1p20V_25C omniarc_sg13g2_tt_1p20V_25C.lib]
set sdf_path [file join $top_dir build chain tt_1p20V_25C chain6.sdf]
set netlist  [file join $top_dir designs chain6.v]
file mkdir $scratch

proc altered {path from to name} {
    if {![file isfile $path]} {
        error "missing: $path; run omniarc-scan chain --corner tt_1p20V_25C first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string first $from $text] < 0} {
        error "$path holds no '$from'"
    }
    set copy [file join $::scratch $name]
    set handle [open $copy w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $copy
}

test chain-5.2 {the written Liberty, SPEF and SDF read with no warning} -body {
    if {![file isfile $sdf_path]} {
        error "missing: $sdf_path; run omniarc-scan chain --corner tt_1p20V_25C first"
    }
    regexp -line {^omniarc read done$} [omniarc::chain::read_files $liberty $netlist $spef_path $sdf_path]
} -result 1

test chain-5.3 {a SPEF pin that the netlist lacks gives a warning, which fails} -body {
    set spef [altered $spef_path "u2:A0" "u2:A9" bad.spef]
    omniarc::chain::read_files $liberty $netlist $spef $sdf_path
} -returnCodes error -match glob -result {OMNIARC-1115 *Warning*}

test chain-5.4 {a garbled SDF fails} -body {
    set sdf [altered $sdf_path "(IOPATH A X (" "(IOPATH A X ((" bad.sdf]
    omniarc::chain::read_files $liberty $netlist $spef_path $sdf
} -returnCodes error -match glob -result {OMNIARC-1115 *}

test chain-5.5 {an SDF of a pin that the cell lacks fails} -body {
    set sdf [altered $sdf_path "(IOPATH A X (" "(IOPATH Q X (" pin.sdf]
    omniarc::chain::read_files $liberty $netlist $spef_path $sdf
} -returnCodes error -match glob -result {OMNIARC-1115 *}

# ------------------------------------------------------------------------------
# The command
# ------------------------------------------------------------------------------

# `make chain` has run the sessions, so the command reads them from the cache.
test chain-6.1 {the command prints a verdict for each case, set-up and edge and exits 0} -body {
    set output [exec [info nameofexecutable] [file join $top_dir bin omniarc-scan] chain \
                    --corner tt_1p20V_25C -j 1 2>@1]
    lsort -unique [lmap line [split $output \n] {
        if {![regexp {^omniarc-scan: tt_1p20V_25C (\S+)\s+(\S+)\s+input (rise|fall): .* (within|outside) 10 %$} \
                  $line -> case setup edge verdict]} {
            continue
        }
        string cat $case / $setup / $verdict
    }]
} -result {a1_high/enable/within a1_high/held/within a1_low/enable/within a1_low/held/within}

file delete -force $scratch
cleanupTests
