// routed test block: reset synchronisers, status synchronisers and dual-edge flops among kit logic, and for each
// of the four cells two fixed rows of it at every placement phase against the Metal2 tracks, as drawn and mirrored
module juxtreg_block (
    input  wire       clk,
    input  wire [3:0] arst_n,
    input  wire       en,
    input  wire [3:0] status,
    output reg  [7:0] count,
    output wire [3:0] ready,
    output wire [7:0] held,
    output wire [7:0] mixed,
    output wire [7:0] banked,
    output wire [3:0] seen,
    output wire       fixed_x,
    output wire       dfixed_x,
    output wire       rfixed_x,
    output wire       sfixed_x
);

    // four groups of four synchronisers; within a group each release waits for the one before
    wire [15:0] release_n;
    wire [15:0] gate_n;

    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : group
            if (i % 4 == 0) begin : head
                assign gate_n[i] = arst_n[i / 4];
            end else begin : tail
                assign gate_n[i] = arst_n[i / 4] & release_n[i - 1];
            end
            ju_rstsync2_1 sync (.CLK(clk), .RESET_B(gate_n[i]), .Q(release_n[i]));
        end
    endgenerate

    // counter held in reset until the first group is released
    always @(posedge clk) begin
        if (!release_n[3])
            count <= 8'd0;
        else if (en)
            count <= count + 8'd1;
    end

    assign ready[0] = release_n[3] & count[7];
    assign ready[1] = release_n[7] & (count[6:4] == 3'b101);
    assign ready[2] = release_n[11] & ^held;
    assign ready[3] = release_n[15] & (count[3:0] == 4'hf);

    // the counter held by dual-edge flops, which take it at both clock edges
    generate
        for (i = 0; i < 8; i = i + 1) begin : hold
            ju_dedff_1 flop (.CLK(clk), .D(count[i]), .Q(held[i]));
        end
    endgenerate

    // a second rank takes the held count against the count itself, again at both edges
    generate
        for (i = 0; i < 8; i = i + 1) begin : mix
            ju_dedff_1 flop (.CLK(clk), .D(held[i] ^ count[(i + 3) % 8]), .Q(mixed[i]));
        end
    endgenerate

    // a bank of dual-edge flops with reset, each half released by its own synchroniser, which takes the
    // second rank against the held count
    generate
        for (i = 0; i < 8; i = i + 1) begin : bank
            ju_dedffrn_1 flop (.CLK(clk), .D(mixed[i] ^ held[(i + 1) % 8]), .RESET_B(release_n[i < 4 ? 7 : 11]),
                               .Q(banked[i]));
        end
    endgenerate

    // the fixed rows, placed before global placement by fixed_rows.tcl
    wire [13:0] fixed_q;
    ju_rstsync2_1 fixed0  (.CLK(clk), .RESET_B(arst_n[0]), .Q(fixed_q[0]));
    ju_rstsync2_1 fixed1  (.CLK(clk), .RESET_B(arst_n[1]), .Q(fixed_q[1]));
    ju_rstsync2_1 fixed2  (.CLK(clk), .RESET_B(arst_n[2]), .Q(fixed_q[2]));
    ju_rstsync2_1 fixed3  (.CLK(clk), .RESET_B(arst_n[3]), .Q(fixed_q[3]));
    ju_rstsync2_1 fixed4  (.CLK(clk), .RESET_B(arst_n[0]), .Q(fixed_q[4]));
    ju_rstsync2_1 fixed5  (.CLK(clk), .RESET_B(arst_n[1]), .Q(fixed_q[5]));
    ju_rstsync2_1 fixed6  (.CLK(clk), .RESET_B(arst_n[2]), .Q(fixed_q[6]));
    ju_rstsync2_1 fixed7  (.CLK(clk), .RESET_B(arst_n[3]), .Q(fixed_q[7]));
    ju_rstsync2_1 fixed8  (.CLK(clk), .RESET_B(arst_n[0]), .Q(fixed_q[8]));
    ju_rstsync2_1 fixed9  (.CLK(clk), .RESET_B(arst_n[1]), .Q(fixed_q[9]));
    ju_rstsync2_1 fixed10 (.CLK(clk), .RESET_B(arst_n[2]), .Q(fixed_q[10]));
    ju_rstsync2_1 fixed11 (.CLK(clk), .RESET_B(arst_n[3]), .Q(fixed_q[11]));
    ju_rstsync2_1 fixed12 (.CLK(clk), .RESET_B(arst_n[0]), .Q(fixed_q[12]));
    ju_rstsync2_1 fixed13 (.CLK(clk), .RESET_B(arst_n[1]), .Q(fixed_q[13]));
    assign fixed_x = ^fixed_q;

    // the second rank feeds them, so no count bit drives more than the kit Liberty's max fanout of 8;
    // a net past it with a dont_touch load stops timing-driven placement (RSZ-3006)
    wire [13:0] dfixed_q;
    ju_dedff_1 dfixed0  (.CLK(clk), .D(mixed[0]), .Q(dfixed_q[0]));
    ju_dedff_1 dfixed1  (.CLK(clk), .D(mixed[1]), .Q(dfixed_q[1]));
    ju_dedff_1 dfixed2  (.CLK(clk), .D(mixed[2]), .Q(dfixed_q[2]));
    ju_dedff_1 dfixed3  (.CLK(clk), .D(mixed[3]), .Q(dfixed_q[3]));
    ju_dedff_1 dfixed4  (.CLK(clk), .D(mixed[4]), .Q(dfixed_q[4]));
    ju_dedff_1 dfixed5  (.CLK(clk), .D(mixed[5]), .Q(dfixed_q[5]));
    ju_dedff_1 dfixed6  (.CLK(clk), .D(mixed[6]), .Q(dfixed_q[6]));
    ju_dedff_1 dfixed7  (.CLK(clk), .D(mixed[7]), .Q(dfixed_q[7]));
    ju_dedff_1 dfixed8  (.CLK(clk), .D(mixed[0]), .Q(dfixed_q[8]));
    ju_dedff_1 dfixed9  (.CLK(clk), .D(mixed[1]), .Q(dfixed_q[9]));
    ju_dedff_1 dfixed10 (.CLK(clk), .D(mixed[2]), .Q(dfixed_q[10]));
    ju_dedff_1 dfixed11 (.CLK(clk), .D(mixed[3]), .Q(dfixed_q[11]));
    ju_dedff_1 dfixed12 (.CLK(clk), .D(mixed[4]), .Q(dfixed_q[12]));
    ju_dedff_1 dfixed13 (.CLK(clk), .D(mixed[5]), .Q(dfixed_q[13]));
    assign dfixed_x = ^dfixed_q;

    // the bank feeds the fixed rows of ju_dedffrn_1, released by the last group's synchronisers
    wire [13:0] rfixed_q;
    ju_dedffrn_1 rfixed0  (.CLK(clk), .D(banked[0]), .RESET_B(release_n[12]), .Q(rfixed_q[0]));
    ju_dedffrn_1 rfixed1  (.CLK(clk), .D(banked[1]), .RESET_B(release_n[13]), .Q(rfixed_q[1]));
    ju_dedffrn_1 rfixed2  (.CLK(clk), .D(banked[2]), .RESET_B(release_n[14]), .Q(rfixed_q[2]));
    ju_dedffrn_1 rfixed3  (.CLK(clk), .D(banked[3]), .RESET_B(release_n[15]), .Q(rfixed_q[3]));
    ju_dedffrn_1 rfixed4  (.CLK(clk), .D(banked[4]), .RESET_B(release_n[12]), .Q(rfixed_q[4]));
    ju_dedffrn_1 rfixed5  (.CLK(clk), .D(banked[5]), .RESET_B(release_n[13]), .Q(rfixed_q[5]));
    ju_dedffrn_1 rfixed6  (.CLK(clk), .D(banked[6]), .RESET_B(release_n[14]), .Q(rfixed_q[6]));
    ju_dedffrn_1 rfixed7  (.CLK(clk), .D(banked[7]), .RESET_B(release_n[15]), .Q(rfixed_q[7]));
    ju_dedffrn_1 rfixed8  (.CLK(clk), .D(banked[0]), .RESET_B(release_n[12]), .Q(rfixed_q[8]));
    ju_dedffrn_1 rfixed9  (.CLK(clk), .D(banked[1]), .RESET_B(release_n[13]), .Q(rfixed_q[9]));
    ju_dedffrn_1 rfixed10 (.CLK(clk), .D(banked[2]), .RESET_B(release_n[14]), .Q(rfixed_q[10]));
    ju_dedffrn_1 rfixed11 (.CLK(clk), .D(banked[3]), .RESET_B(release_n[15]), .Q(rfixed_q[11]));
    ju_dedffrn_1 rfixed12 (.CLK(clk), .D(banked[4]), .RESET_B(release_n[12]), .Q(rfixed_q[12]));
    ju_dedffrn_1 rfixed13 (.CLK(clk), .D(banked[5]), .RESET_B(release_n[13]), .Q(rfixed_q[13]));
    assign rfixed_x = ^rfixed_q;

    // status inputs from outside the clock's domain, each through a two-stage synchroniser released with the
    // first group, and compared with the held count
    wire [3:0] status_s;
    generate
        for (i = 0; i < 4; i = i + 1) begin : status_sync
            ju_sync2rn_1 sync (.CLK(clk), .D(status[i]), .RESET_B(release_n[3]), .Q(status_s[i]));
        end
    endgenerate
    assign seen = status_s ^ held[7:4];

    // the fixed rows of ju_sync2rn_1 take the status inputs as well, released by the third group, so that no
    // release net drives more than eight cells
    wire [13:0] sfixed_q;
    ju_sync2rn_1 sfixed0  (.CLK(clk), .D(status[0]), .RESET_B(release_n[8]), .Q(sfixed_q[0]));
    ju_sync2rn_1 sfixed1  (.CLK(clk), .D(status[1]), .RESET_B(release_n[9]), .Q(sfixed_q[1]));
    ju_sync2rn_1 sfixed2  (.CLK(clk), .D(status[2]), .RESET_B(release_n[10]), .Q(sfixed_q[2]));
    ju_sync2rn_1 sfixed3  (.CLK(clk), .D(status[3]), .RESET_B(release_n[8]), .Q(sfixed_q[3]));
    ju_sync2rn_1 sfixed4  (.CLK(clk), .D(status[0]), .RESET_B(release_n[9]), .Q(sfixed_q[4]));
    ju_sync2rn_1 sfixed5  (.CLK(clk), .D(status[1]), .RESET_B(release_n[10]), .Q(sfixed_q[5]));
    ju_sync2rn_1 sfixed6  (.CLK(clk), .D(status[2]), .RESET_B(release_n[8]), .Q(sfixed_q[6]));
    ju_sync2rn_1 sfixed7  (.CLK(clk), .D(status[3]), .RESET_B(release_n[9]), .Q(sfixed_q[7]));
    ju_sync2rn_1 sfixed8  (.CLK(clk), .D(status[0]), .RESET_B(release_n[10]), .Q(sfixed_q[8]));
    ju_sync2rn_1 sfixed9  (.CLK(clk), .D(status[1]), .RESET_B(release_n[8]), .Q(sfixed_q[9]));
    ju_sync2rn_1 sfixed10 (.CLK(clk), .D(status[2]), .RESET_B(release_n[9]), .Q(sfixed_q[10]));
    ju_sync2rn_1 sfixed11 (.CLK(clk), .D(status[3]), .RESET_B(release_n[10]), .Q(sfixed_q[11]));
    ju_sync2rn_1 sfixed12 (.CLK(clk), .D(status[0]), .RESET_B(release_n[8]), .Q(sfixed_q[12]));
    ju_sync2rn_1 sfixed13 (.CLK(clk), .D(status[1]), .RESET_B(release_n[9]), .Q(sfixed_q[13]));
    assign sfixed_x = ^sfixed_q;

endmodule
