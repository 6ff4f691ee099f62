# ------------------------------------------------------------------------------
# spice.test  Netlist reader and writer
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit_cells {
    sg13g2_a21oi_1 sg13g2_nand3b_1 sg13g2_buf_8 sg13g2_inv_1
    sg13g2_nand2_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_ebufn_2
}
set kit [omniarc::spice::read_file $kit_spice $kit_cells]
set refusals [file join $cases_dir reader_refusals.sp]

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

test spice-1.1 {the eight kit cells are read with their ports and devices} -body {
    lmap name $kit_cells {
        set cell [dict get $kit $name]
        list $name [llength [dict get $cell ports]] [llength [dict get $cell devices]]
    }
} -result {{sg13g2_a21oi_1 6 6} {sg13g2_nand3b_1 6 8} {sg13g2_buf_8 4 4} {sg13g2_inv_1 4 2}\
           {sg13g2_nand2_1 5 4} {sg13g2_xnor2_1 5 10} {sg13g2_mux2_1 6 12} {sg13g2_ebufn_2 5 8}}

test spice-1.2 {parameters keep their order and text} -body {
    set device [lindex [dict get $kit sg13g2_a21oi_1 devices] 3]
    list [dict get $device name] [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device bulk] [dict get $device model] \
        [dict get $device params] [dict get $device line]
} -result {XP2 Y B1 net2 VDD sg13_lv_pmos {w 1.12u l 130.00n ng 1 ad 3.808e-13 as 3.808e-13 pd 2.92e-06 ps 2.92e-06 m 1} 56}

# Written text is parsed again and compared with the kit's parse, device
# for device, on nodes, model and parameter strings.
proc netlist_differences {kit_cell cell} {
    set name [dict get $cell name]
    set copy [dict get [omniarc::spice::parse_text [omniarc::spice::write_subckt $cell] written $name] $name]
    set differences {}
    if {[dict get $copy ports] ne [dict get $kit_cell ports]} {
        lappend differences ports
    }
    if {[llength [dict get $copy devices]] != [llength [dict get $kit_cell devices]]} {
        lappend differences count
    }
    foreach a [dict get $kit_cell devices] b [dict get $copy devices] {
        foreach key {name drain gate source bulk model params} {
            if {[dict get $a $key] ne [dict get $b $key]} {
                lappend differences "[dict get $a name] $key"
            }
        }
    }
    return $differences
}

foreach name $kit_cells {
    test spice-2.$name "written $name equals the kit's subcircuit" -body {
        netlist_differences [dict get $kit $name] [dict get $kit $name]
    } -result {}
}

test spice-2.1 {the written line holds every parameter as written} -body {
    lindex [split [omniarc::spice::write_subckt [dict get $kit sg13g2_inv_1]] \n] 1
} -result {XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1}

test spice-2.2 {set_param changes one value and keeps the order} -body {
    set cell [omniarc::spice::set_param [dict get $kit sg13g2_a21oi_1] XP2 l 260.00n]
    list [dict get [lindex [dict get $cell devices] 3] params] \
        [dict get [lindex [dict get $cell devices] 4] params]
} -result {{w 1.12u l 260.00n ng 1 ad 3.808e-13 as 3.808e-13 pd 2.92e-06 ps 2.92e-06 m 1}\
           {w 1.12u l 130.00n ng 1 ad 3.808e-13 as 3.808e-13 pd 2.92e-06 ps 2.92e-06 m 1}}

test spice-2.3 {a changed length shows as a difference} -body {
    set cell [omniarc::spice::set_param [dict get $kit sg13g2_a21oi_1] XP2 l 260.00n]
    netlist_differences [dict get $kit sg13g2_a21oi_1] $cell
} -result {{XP2 params}}

test spice-2.4 {set_param of a missing device fails} -body {
    omniarc::spice::set_param [dict get $kit sg13g2_inv_1] XP9 l 260.00n
} -returnCodes error -result {OMNIARC-108 sg13g2_inv_1 line 619: no device XP9}

# ------------------------------------------------------------------------------
# Written cases
# ------------------------------------------------------------------------------

test spice-3.1 {continuation lines join, comments between them are skipped} -body {
    set cell [dict get [omniarc::spice::read_file [file join $cases_dir reader_continuation.sp]] cont_inv]
    set device [lindex [dict get $cell devices] 0]
    list [dict get $cell ports] [dict get $cell line] [dict get $device gate] \
        [dict get $device params] [dict get $device line]
} -result {{Y A VDD VSS} 3 A {w 740.00n l 130.00n ng 1 m 1} 5}

test spice-3.2 {unknown model is refused} -body {
    omniarc::spice::read_file $refusals bad_model
} -returnCodes error -result {OMNIARC-103 bad_model line 4: device XN0 uses unknown model 'nmos_other'}

test spice-3.3 {floating gate is refused} -body {
    omniarc::spice::read_file $refusals bad_gate
} -returnCodes error -result {OMNIARC-104 bad_gate line 10: gate net n3 is driven by no device and is no port}

test spice-3.4 {port touched by no device is refused} -body {
    omniarc::spice::read_file $refusals bad_port
} -returnCodes error -result {OMNIARC-105 bad_port line 13: port B is touched by no device}

test spice-3.5 {cells not requested are not validated} -body {
    dict keys [omniarc::spice::read_file $refusals {bad_loop bad_fight}]
} -result {bad_loop bad_fight}

test spice-3.6 {missing file is refused with its path} -body {
    omniarc::spice::read_file [file join $cases_dir reader_none.sp]
} -returnCodes error -match glob -result {OMNIARC-101 */tests/cases/reader_none.sp: netlist not found or not readable}

test spice-3.7 {missing cell is refused} -body {
    omniarc::spice::read_file $kit_spice {sg13g2_inv_1 sg13g2_nocell_1}
} -returnCodes error -match glob -result {OMNIARC-102 *sg13g2_stdcell.spice: cell sg13g2_nocell_1 not found}

test spice-3.8 {subcircuit without .ends is refused} -body {
    omniarc::spice::parse_text ".subckt open Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n" open.sp
} -returnCodes error -result {OMNIARC-107 open.sp line 1: .subckt open has no .ends}

test spice-3.9 {device with three nodes is refused} -body {
    omniarc::spice::parse_text ".subckt short Y A VDD VSS\nXN0 Y A VSS sg13_lv_nmos w=1u\n.ends\n" short.sp
} -returnCodes error -result {OMNIARC-106 short line 2: device XN0 has 3 nodes, 4 expected}

cleanupTests
