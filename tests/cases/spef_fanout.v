module fanout (
    input  wire in,
    output wire out
);

    wire n1, n9;

    sg13g2_inv_1 u1 (.A(in), .Y(n1));
    sg13g2_inv_1 u2 (.A(n1), .Y(out));
    sg13g2_inv_1 u3 (.A(n1), .Y(n9));

endmodule
