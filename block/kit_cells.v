// the kit-flop version of the block: each synchroniser, of reset or status, as two sg13g2_dfrbp_1 in a chain, and
// each dual-edge flop, with or without reset, as one sg13g2_dfrbp_1, which takes D at the rising edge only
module ju_rstsync2_1 (
    input  wire CLK,
    input  wire RESET_B,
    output wire Q
);

    wire first;

    sg13g2_dfrbp_1 stage1 (.CLK(CLK), .D(1'b1), .RESET_B(RESET_B), .Q(first), .Q_N());
    sg13g2_dfrbp_1 stage2 (.CLK(CLK), .D(first), .RESET_B(RESET_B), .Q(Q), .Q_N());

endmodule

module ju_dedff_1 (
    input  wire CLK,
    input  wire D,
    output wire Q
);

    sg13g2_dfrbp_1 flop (.CLK(CLK), .D(D), .RESET_B(1'b1), .Q(Q), .Q_N());

endmodule

module ju_dedffrn_1 (
    input  wire CLK,
    input  wire D,
    input  wire RESET_B,
    output wire Q
);

    sg13g2_dfrbp_1 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N());

endmodule

module ju_sync2rn_1 (
    input  wire CLK,
    input  wire D,
    input  wire RESET_B,
    output wire Q
);

    wire first;

    sg13g2_dfrbp_1 stage1 (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(first), .Q_N());
    sg13g2_dfrbp_1 stage2 (.CLK(CLK), .D(first), .RESET_B(RESET_B), .Q(Q), .Q_N());

endmodule
