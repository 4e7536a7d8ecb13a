// A 4-bit accumulator that adds its input to its register on every clock.
module acc4 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] in,
    output reg  [3:0] acc
);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            acc <= 4'd0;
        else
            acc <= acc + in;

endmodule
