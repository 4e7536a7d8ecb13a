// One flip-flop into an inverter and a NAND into another flip-flop, for a path summed by hand.
module two_stage (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    input  wire enable,
    output wire q
);

    wire launched, inverted, gated;

    sky130_fd_sc_hd__dfrtp_1 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(launched));
    sky130_fd_sc_hd__inv_1 first (.A(launched), .Y(inverted));
    sky130_fd_sc_hd__nand2_1 second (.A(inverted), .B(enable), .Y(gated));
    sky130_fd_sc_hd__dfrtp_1 capture (.CLK(clk), .D(gated), .RESET_B(rst_n), .Q(q));

endmodule
