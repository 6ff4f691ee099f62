module positional (
    input  wire in,
    output wire out
);

    wire n1;

    sg13g2_inv_1 u1 (in, n1);
    sg13g2_inv_1 u2 (.A(n1), .Y(out));

endmodule
