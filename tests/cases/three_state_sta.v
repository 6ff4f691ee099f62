// -----------------------------------------------------------------------------
// three_state_sta.v  Two enabled sg13g2_ebufn_2 stages on one input
// -----------------------------------------------------------------------------

module stage (input wire data, input wire enable, output wire z_small, output wire z_large);
  sg13g2_ebufn_2 small (.A(data), .TE_B(enable), .Z(z_small));
  sg13g2_ebufn_2 large (.A(data), .TE_B(enable), .Z(z_large));
endmodule
