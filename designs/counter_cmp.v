// ------------------------------------------------------------------------------
// counter_cmp.v  Four-bit counter with an equality comparator
// ------------------------------------------------------------------------------

module counter_cmp (
    input  wire       clk,
    input  wire       reset,
    input  wire       enable,
    input  wire [3:0] target,
    output reg  [3:0] count,
    output wire       match
);

    // synchronous reset, count while enabled
    always @(posedge clk) begin
        if (reset)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;
    end

    assign match = (count == target);

endmodule
