// the kit-flop version of the block: each synchroniser as two sg13g2_dfrbp_1 in a chain
module ju_rstsync2_1 (
    input  wire CLK,
    input  wire RESET_B,
    output wire Q
);

    wire first;

    sg13g2_dfrbp_1 stage1 (.CLK(CLK), .D(1'b1), .RESET_B(RESET_B), .Q(first), .Q_N());
    sg13g2_dfrbp_1 stage2 (.CLK(CLK), .D(first), .RESET_B(RESET_B), .Q(Q), .Q_N());

endmodule
