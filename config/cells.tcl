# ------------------------------------------------------------------------------
# cells.tcl  Cells of the default libraries
# ------------------------------------------------------------------------------

# Every library also holds sg13g2_inv_1 and sg13g2_nand2_1, because Yosys
# abc -liberty fails on a library without an inverter and a 2-input NAND.
set cells {
    sg13g2_a21oi_1
    sg13g2_nand3b_1
    sg13g2_buf_8
    sg13g2_inv_1
    sg13g2_nand2_1
    sg13g2_xnor2_1
    sg13g2_mux2_1
    sg13g2_ebufn_2
}
