// ------------------------------------------------------------------------------
// chain6.v  Six-cell timed path through every cell kind
// ------------------------------------------------------------------------------

// One edge enters at in and leaves at out. Every other input is a port held
// by set_case_analysis in OpenSTA and by a DC source in ngspice, at the
// values of config/chain.tcl.
module chain6 (
    input  wire in,
    input  wire a21_a1,
    input  wire a21_a2,
    input  wire mux_a1,
    input  wire mux_s,
    input  wire xnor_b,
    input  wire nand_a_n,
    input  wire nand_c,
    input  wire ebuf_te_b,
    output wire out
);

    wire n1, n2, n3, n4, n5;

    sg13g2_a21oi_1  u1 (.A1(a21_a1), .A2(a21_a2), .B1(in), .Y(n1));
    sg13g2_mux2_1   u2 (.A0(n1), .A1(mux_a1), .S(mux_s), .X(n2));
    sg13g2_xnor2_1  u3 (.A(n2), .B(xnor_b), .Y(n3));
    sg13g2_nand3b_1 u4 (.A_N(nand_a_n), .B(n3), .C(nand_c), .Y(n4));
    sg13g2_ebufn_2  u5 (.A(n4), .TE_B(ebuf_te_b), .Z(n5));
    sg13g2_buf_8    u6 (.A(n5), .X(out));

endmodule
