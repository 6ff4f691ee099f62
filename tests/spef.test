# ------------------------------------------------------------------------------
# spef.test  Tests of the chain parasitics and their SPEF
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit_tech  [file join $kit_root libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set small_lef [file join $cases_dir spef_layers.lef]
set chain_v   [file join $top_dir designs chain6.v]
set chain     [file join $top_dir designs chain6.spef]
set scratch   [file join /tmp omniarc_spef_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# C in fF and R in ohm, to six digits
proc brief {rc} {
    list [format %.6g [dict get $rc resistance]] [format %.6g [expr {[dict get $rc capacitance] * 1e15}]]
}

# Equal names and numbers within one part in 1e8, the nine digits of the
# file.
proc same {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {abs($x - $y) > 1e-8 * max(abs($x), abs($y))} {
                return 0
            }
        } elseif {[llength $x] > 1 || [llength $y] > 1} {
            if {![same $x $y]} {
                return 0
            }
        } elseif {$x ne $y} {
            return 0
        }
    }
    return 1
}

set route_n1 {metal2 8 metal3 15 via1 2 via2 2}

# ------------------------------------------------------------------------------
# LEF layers
# ------------------------------------------------------------------------------

test spef-1.1 {small LEF: routing and cut figures} -body {
    omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}
} -result [list \
    Metal2 {type routing width 0.50 rpersq 0.08 cpersqdist 2.0E-05 edgecapacitance 4.0E-05} \
    Metal3 {type routing width 0.40 rpersq 0.06 cpersqdist 1.0E-05 edgecapacitance 5.0E-05} \
    Via1   {type cut resistance 10} \
    Via2   {type cut resistance 8}]

test spef-1.2 {kit technology LEF: Metal2, Metal3, Via1 and Via2} -body {
    omniarc::spef::layers $kit_tech {Metal2 Metal3 Via1 Via2}
} -result [list \
    Metal2 {type routing width 0.20 rpersq 0.103 cpersqdist 1.81E-05 edgecapacitance 4.47E-05} \
    Metal3 {type routing width 0.20 rpersq 0.103 cpersqdist 1.20E-05 edgecapacitance 4.48E-05} \
    Via1   {type cut resistance 20} \
    Via2   {type cut resistance 20}]

test spef-1.3 {missing EDGECAPACITANCE fails} -body {
    omniarc::spef::layers [file join $cases_dir spef_no_edge.lef] Metal3
} -returnCodes error -result {OMNIARC-914 spef_no_edge.lef line 2: layer Metal3 has no EDGECAPACITANCE}

test spef-1.4 {garbled RPERSQ fails} -body {
    omniarc::spef::layers [file join $cases_dir spef_bad_rpersq.lef] Metal3
} -returnCodes error -result {OMNIARC-915 spef_bad_rpersq.lef line 5: unparsed RESISTANCE RPERSQ of layer Metal3}

test spef-1.5 {zero WIDTH fails} -body {
    omniarc::spef::layers [file join $cases_dir spef_zero_width.lef] Metal2
} -returnCodes error -result {OMNIARC-915 spef_zero_width.lef line 4: unparsed WIDTH of layer Metal2}

test spef-1.6 {missing layer fails} -body {
    omniarc::spef::layers $small_lef {Metal2 Metal4}
} -returnCodes error -result {OMNIARC-911 spef_layers.lef: layer Metal4 not found}

test spef-1.7 {layer without TYPE fails} -body {
    omniarc::spef::layers [file join $cases_dir spef_no_type.lef] Via1
} -returnCodes error -result {OMNIARC-913 spef_no_type.lef line 2: layer Via1 has no TYPE}

test spef-1.8 {layer neither ROUTING nor CUT fails} -body {
    omniarc::spef::layers $small_lef Poly
} -returnCodes error -result {OMNIARC-913 spef_layers.lef line 11: layer Poly is of TYPE MASTERSLICE, neither ROUTING nor CUT}

test spef-1.9 {layer without its END fails} -body {
    omniarc::spef::layers [file join $cases_dir spef_unclosed.lef] Via1
} -returnCodes error -result {OMNIARC-912 spef_unclosed.lef line 2: layer Via1 is not closed}

test spef-1.10 {missing file fails} -body {
    omniarc::spef::layers [file join $cases_dir spef_absent.lef] Via1
} -returnCodes error -result {OMNIARC-910 spef_absent.lef: file not found or not readable}

# ------------------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------------------

# Net n1 of config/chain.tcl on the kit LEF, one cut at each end of each via:
#   R = 2 x 20 + 2 x 20 + 0.103 x 8 / 0.20 + 0.103 x 15 / 0.20
#     = 80 + 4.12 + 7.725 = 91.845 ohm
#   C = 1.81e-5 x 8 x 0.20 + 4.47e-5 x 2 x 8 + 1.20e-5 x 15 x 0.20 + 4.48e-5 x 2 x 15
#     = 0.00002896 + 0.0007152 + 0.000036 + 0.001344 = 0.00212416 pF = 2.12416 fF
test spef-2.1 {hand calculation of net n1 on the kit LEF} -body {
    set layers [omniarc::spef::layers $kit_tech {Metal2 Metal3 Via1 Via2}]
    brief [dict get [omniarc::spef::net_rc $layers [list n1 $route_n1]] n1]
} -result {91.845 2.12416}

# Two Via1 cuts side by side at each end on the small LEF:
#   R = 2 x 10 / 2 + 2 x 8 + 0.08 x 10 / 0.5 + 0.06 x 20 / 0.4 = 10 + 16 + 1.6 + 3 = 30.6 ohm
#   C = 2e-5 x 10 x 0.5 + 4e-5 x 2 x 10 + 1e-5 x 20 x 0.4 + 5e-5 x 2 x 20
#     = 0.0001 + 0.0008 + 0.00008 + 0.002 = 0.00298 pF = 2.98 fF
test spef-2.2 {hand calculation with two cuts at each end} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    set rc [dict get [omniarc::spef::net_rc $layers {x {metal2 10 metal3 20 via1 4 via2 2}}] x]
    list [brief $rc] [lmap segment [dict get $rc segments] {
        lassign $segment layer ohm farad
        list $layer [format %.6g $ohm] [format %.6g [expr {$farad * 1e15}]]
    }]
} -result {{30.6 2.98} {{Via1 5 0} {Metal2 0.8 0.45} {Via2 8 0} {Metal3 3 2.08} {Via2 8 0} {Metal2 0.8 0.45} {Via1 5 0}}}

test spef-2.3 {a route without Metal3 keeps its Metal2 in one run} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    set rc [dict get [omniarc::spef::net_rc $layers {x {metal2 20 metal3 0 via1 2 via2 0}}] x]
    lmap segment [dict get $rc segments] {lindex $segment 0}
} -result {Via1 Metal2 Via1}

test spef-2.4 {routes of every net in the order given} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    dict keys [omniarc::spef::net_rc $layers {
        b {metal2 1 metal3 0 via1 0 via2 0}
        a {metal2 0 metal3 1 via1 0 via2 2}
    }]
} -result {b a}

test spef-2.5 {odd count of cuts fails} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    omniarc::spef::net_rc $layers {x {metal2 1 metal3 0 via1 3 via2 0}}
} -returnCodes error -result {OMNIARC-917 net x: via1 count '3' is not an even number of cuts}

test spef-2.6 {negative count of cuts fails} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    omniarc::spef::net_rc $layers {x {metal2 1 metal3 0 via1 -2 via2 0}}
} -returnCodes error -result {OMNIARC-917 net x: via1 count '-2' is not an even number of cuts}

test spef-2.7 {length just below zero fails} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    omniarc::spef::net_rc $layers {x {metal2 -0.001 metal3 0 via1 2 via2 0}}
} -returnCodes error -result {OMNIARC-917 net x: metal2 length '-0.001' is not a length in um}

test spef-2.8 {Metal3 without Via2 and Via2 without Metal3 fail} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    lmap route {{metal2 1 metal3 1 via1 2 via2 0} {metal2 1 metal3 0 via1 2 via2 2}} {
        catch {omniarc::spef::net_rc $layers [list x $route]} message
        set message
    }
} -result {{OMNIARC-918 net x: Metal3 and Via2 come only together} {OMNIARC-918 net x: Metal3 and Via2 come only together}}

test spef-2.9 {route of nothing fails} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    omniarc::spef::net_rc $layers {x {metal2 0 metal3 0 via1 0 via2 0}}
} -returnCodes error -result {OMNIARC-918 net x: route holds no wire and no cut}

test spef-2.10 {missing and unknown route keys fail} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    lmap route {{metal2 1 metal3 0 via1 2} {metal2 1 metal3 0 via1 2 via2 0 metal4 1} {metal2 1 metal3}} {
        catch {omniarc::spef::net_rc $layers [list x $route]} message
        set message
    }
} -result {{OMNIARC-916 net x: route has no via2} {OMNIARC-916 net x: route holds unknown layer metal4} {OMNIARC-916 net x: route 'metal2 1 metal3' is not a dict}}

test spef-2.11 {a layer not read from the LEF fails} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1}]
    omniarc::spef::net_rc $layers [list n1 $route_n1]
} -returnCodes error -result {OMNIARC-919 layer Via2 was not read from the LEF}

test spef-2.12 {routes of config/chain.tcl} -body {
    dict keys [omniarc::spef::routes [file join $top_dir config chain.tcl]]
} -result {in n1 n2 n3 n4 n5 out}

test spef-2.13 {configuration without routes fails} -body {
    omniarc::spef::routes [file join $cases_dir spef_no_routes.tcl]
} -returnCodes error -result {OMNIARC-923 spef_no_routes.tcl: no routes (can't read "routes": no such variable)}

# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

# Each metal run is two pi sections: C/4 at its ends and C/2 in its middle.
test spef-3.1 {network of a Metal2 run between two Via1 cuts} -body {
    set layers [omniarc::spef::layers $small_lef {Metal2 Metal3 Via1 Via2}]
    set rc [dict get [omniarc::spef::net_rc $layers {in {metal2 20 metal3 0 via1 2 via2 0}}] in]
    set shape [omniarc::spef::network in [dict get $rc segments] in u1:B1]
    list [format %.6g [expr {[dict get $shape total] * 1e15}]] \
        [lmap cap [dict get $shape caps] {list [lindex $cap 0] [format %.6g [expr {[lindex $cap 1] * 1e15}]]}] \
        [lmap resistor [dict get $shape res] {lreplace $resistor 2 2 [format %.6g [lindex $resistor 2]]}]
} -result {1.8 {{in:1 0.45} {in:2 0.9} {in:3 0.45}} {{in in:1 10} {in:1 in:2 1.6} {in:2 in:3 1.6} {in:3 u1:B1 10}}}

test spef-3.2 {network keeps the total R and C of its net} -body {
    set layers [omniarc::spef::layers $kit_tech {Metal2 Metal3 Via1 Via2}]
    set rc [dict get [omniarc::spef::net_rc $layers [list n1 $route_n1]] n1]
    set shape [omniarc::spef::network n1 [dict get $rc segments] u1:Y u2:A0]
    set ohm 0.0
    foreach resistor [dict get $shape res] {
        set ohm [expr {$ohm + [lindex $resistor 2]}]
    }
    set nodes [lsort -unique [concat {*}[lmap resistor [dict get $shape res] {lrange $resistor 0 1}]]]
    list [format %.6g $ohm] [format %.6g [expr {[dict get $shape total] * 1e15}]] \
        [llength [dict get $shape res]] $nodes
} -result {91.845 2.12416 10 {n1:1 n1:2 n1:3 n1:4 n1:5 n1:6 n1:7 n1:8 n1:9 u1:Y u2:A0}}

# ------------------------------------------------------------------------------
# Netlist pins
# ------------------------------------------------------------------------------

test spef-4.1 {driver and load of every net of designs/chain6.v} -body {
    omniarc::spef::connections $chain_v {in n1 n2 n3 n4 n5 out}
} -result {in {{in P I {}} {u1:B1 I I sg13g2_a21oi_1}} n1 {{u1:Y I O sg13g2_a21oi_1} {u2:A0 I I sg13g2_mux2_1}} n2 {{u2:X I O sg13g2_mux2_1} {u3:A I I sg13g2_xnor2_1}} n3 {{u3:Y I O sg13g2_xnor2_1} {u4:B I I sg13g2_nand3b_1}} n4 {{u4:Y I O sg13g2_nand3b_1} {u5:A I I sg13g2_ebufn_2}} n5 {{u5:Z I O sg13g2_ebufn_2} {u6:A I I sg13g2_buf_8}} out {{u6:X I O sg13g2_buf_8} {out P O {}}}}

test spef-4.2 {a net of two loads fails} -body {
    omniarc::spef::connections [file join $cases_dir spef_fanout.v] {in n1 out}
} -returnCodes error -result {OMNIARC-922 spef_fanout.v: net n1 has 1 driving and 2 loading pins in the chain, not one of each}

test spef-4.3 {a path out of order fails} -body {
    omniarc::spef::connections $chain_v {in n2}
} -returnCodes error -result {OMNIARC-922 chain6.v: net n2 has 0 driving and 2 loading pins in the chain, not one of each}

test spef-4.4 {connections by position fail} -body {
    omniarc::spef::connections [file join $cases_dir spef_positional.v] {in n1 out}
} -returnCodes error -result {OMNIARC-921 spef_positional.v: instance u1 of sg13g2_inv_1 is not a list of named connections}

test spef-4.5 {missing netlist fails} -body {
    omniarc::spef::connections [file join $cases_dir spef_absent.v] {in}
} -returnCodes error -result {OMNIARC-920 spef_absent.v: file not found or not readable}

# ------------------------------------------------------------------------------
# Writing and reading
# ------------------------------------------------------------------------------

set nets [omniarc::spef::generate [file join $scratch chain6.spef]]
set written [read_text [file join $scratch chain6.spef]]

test spef-5.1 {write then read gives the same network} -body {
    omniarc::spef::write [file join $scratch round.spef] $nets chain6 0.1 {}
    set back [omniarc::spef::read [file join $scratch round.spef]]
    list [dict keys $back] [same $nets $back]
} -result {{in n1 n2 n3 n4 n5 out} 1}

test spef-5.2 {header, ports and the first net as written} -body {
    set lines [split $written \n]
    set start [lsearch -exact $lines {*SPEF "IEEE 1481-1998"}]
    join [lrange $lines $start [expr {$start + 35}]] \n
} -result {*SPEF "IEEE 1481-1998"
*DESIGN "chain6"
*DATE "not dated, so that the file is reproducible"
*VENDOR "omniarc-scan"
*PROGRAM "omniarc-scan spef"
*VERSION "0.1"
*DESIGN_FLOW "MISSING_NETS" "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET in 1.8604

*CONN
*P in I
*I u1:B1 I *D sg13g2_a21oi_1

*CAP
1 in:1 0.4651
2 in:2 0.9302
3 in:3 0.4651

*RES
1 in in:1 20
2 in:1 in:2 5.15
3 in:2 in:3 5.15
4 in:3 u1:B1 20
*END}

test spef-5.3 {picofarads and kilohms are scaled} -body {
    set text [string map {"*C_UNIT 1 FF" "*C_UNIT 1 PF" "*R_UNIT 1 OHM" "*R_UNIT 1 KOHM"} $written]
    set back [omniarc::spef::read [write_text [file join $scratch units.spef] $text]]
    list [format %.6g [dict get $back in total]] [lindex [dict get $back in res] 0]
} -result {1.8604e-12 {in in:1 20000.0}}

test spef-5.4 {garbled capacitor fails} -body {
    set text [string map {"2 n1:2 0.18604" "2 n1:2 0.186O4"} $written]
    omniarc::spef::read [write_text [file join $scratch garbled.spef] $text]
} -returnCodes error -result {OMNIARC-931 garbled.spef line 55: unparsed ground capacitor}

test spef-5.5 {line outside every section fails} -body {
    set text [string map {"*END\n\n*D_NET n1" "*END\n1 n1:1 0.1\n*D_NET n1"} $written]
    omniarc::spef::read [write_text [file join $scratch stray.spef] $text]
} -returnCodes error -result {OMNIARC-931 stray.spef line 46: unparsed line}

test spef-5.6 {net without *RES fails} -body {
    regsub {\*RES\n1 u1:Y[^*]*\*END} $written {*END} text
    omniarc::spef::read [write_text [file join $scratch no_res.spef] $text]
} -returnCodes error -result {OMNIARC-932 no_res.spef: net n1 has no *RES}

test spef-5.7 {net without *END fails} -body {
    set text [string map {"4 in:3 u1:B1 20\n*END" "4 in:3 u1:B1 20"} $written]
    omniarc::spef::read [write_text [file join $scratch no_end.spef] $text]
} -returnCodes error -result {OMNIARC-932 no_end.spef: net in has no *END}

test spef-5.8 {missing *C_UNIT fails} -body {
    set text [string map {"*C_UNIT 1 FF\n" ""} $written]
    omniarc::spef::read [write_text [file join $scratch no_unit.spef] $text]
} -returnCodes error -result {OMNIARC-932 no_unit.spef: no *C_UNIT before the first *D_NET}

test spef-5.9 {unknown unit fails} -body {
    set text [string map {"*C_UNIT 1 FF" "*C_UNIT 1 NF"} $written]
    omniarc::spef::read [write_text [file join $scratch nano.spef] $text]
} -returnCodes error -result {OMNIARC-931 nano.spef line 21: unparsed *C_UNIT}

test spef-5.10 {a name map is refused} -body {
    set text [string map {"*PORTS" "*NAME_MAP\n*1 n1\n\n*PORTS"} $written]
    omniarc::spef::read [write_text [file join $scratch map.spef] $text]
} -returnCodes error -result {OMNIARC-931 map.spef line 25: a name map is not read}

test spef-5.11 {file without nets fails} -body {
    set lines [split $written \n]
    set text [join [lrange $lines 0 [expr {[lsearch -exact $lines {*PORTS}] + 2}]] \n]
    omniarc::spef::read [write_text [file join $scratch empty.spef] $text]
} -returnCodes error -result {OMNIARC-932 empty.spef: no *D_NET}

test spef-5.12 {missing file fails} -body {
    omniarc::spef::read [file join $scratch absent.spef]
} -returnCodes error -result {OMNIARC-930 absent.spef: file not found or not readable}

# ------------------------------------------------------------------------------
# Committed file and command
# ------------------------------------------------------------------------------

test spef-6.1 {designs/chain6.spef equals what the generator writes now} -body {
    expr {[read_text $chain] eq $written}
} -result 1

test spef-6.2 {the totals of the committed file are those of net_rc} -body {
    set back [omniarc::spef::read $chain]
    dict for {net entry} $back {
        lappend result $net [format %.6g [expr {[dict get $entry total] * 1e15}]]
    }
    set result
} -result {in 1.8604 n1 2.12416 n2 3.87624 n3 1.47812 n4 5.5353 n5 3.2302 out 7.8455}

test spef-6.3 {omniarc-scan spef --out writes the same file} -body {
    set path [file join $scratch command.spef]
    set output [exec [info nameofexecutable] [file join $top_dir bin omniarc-scan] spef --out $path 2>@1]
    list [string equal [read_text $path] $written] $output
} -match glob -result {1 {omniarc-scan: wrote */command.spef (7 nets)}}

test spef-6.4 {a stray argument prints the usage} -body {
    catch {exec [info nameofexecutable] [file join $top_dir bin omniarc-scan] spef extra 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0]
} -result {2 {usage: omniarc-scan read CELL...}}

file delete -force $scratch
cleanupTests
