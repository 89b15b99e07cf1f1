// generated from lib/juxtreg_tt_1p20V_25C.lib by python -m juxtreg.char.verilog; edit the Liberty, not this file
`timescale 1ns/1ps

`celldefine
module ju_rstsync2_1 (CLK, RESET_B, Q);
  input CLK;
  input RESET_B;
  output Q;

  reg IQ1;
  reg IQ2;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      IQ1 <= 1'b0;
      IQ2 <= 1'b0;
    end else begin
      IQ1 <= 1'b1;
      IQ2 <= IQ1;
    end

  buf (Q, IQ2);

  specify
    (posedge CLK => (Q +: 1'b1)) = 0.2470;
    (negedge RESET_B => (Q +: 1'b0)) = 0.2877;
    $width(posedge CLK, 4.2626);
    $width(negedge CLK, 4.2626);
    $recovery(posedge RESET_B, posedge CLK, 0.8589);
    $removal(posedge RESET_B, posedge CLK, 0.0792);
    $width(negedge RESET_B, 4.2626);
  endspecify
endmodule
`endcelldefine

`celldefine
module ju_dedff_1 (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  reg IQ;
  reg notifier;

  always @(posedge CLK or negedge CLK)
    IQ <= D;

  buf (Q, IQ);

  specify
    (posedge CLK => (Q +: D)) = (0.2908, 0.2532);
    (negedge CLK => (Q +: D)) = (0.3479, 0.3126);
    $width(posedge CLK, 0.4746);
    $width(negedge CLK, 0.5874);
    $setuphold(posedge CLK, D, 1.2781, 1.6187, notifier);
    $setuphold(negedge CLK, D, 1.0968, 1.5605, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module ju_dedffrn_1 (CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;

  reg IQ;
  reg notifier;

  always @(posedge CLK or negedge CLK or negedge RESET_B)
    if (!RESET_B)
      IQ <= 1'b0;
    else
      IQ <= D;

  buf (Q, IQ);

  specify
    (posedge CLK => (Q +: D)) = (0.3126, 0.2792);
    (negedge CLK => (Q +: D)) = (0.3664, 0.3276);
    (negedge RESET_B => (Q +: 1'b0)) = 0.2014;
    $width(posedge CLK, 0.4400);
    $width(negedge CLK, 0.5422);
    $setuphold(posedge CLK, D, 1.2551, 1.5732, notifier);
    $setuphold(negedge CLK, D, 1.0811, 1.5001, notifier);
    $recovery(posedge RESET_B, posedge CLK, 0.8431);
    $removal(posedge RESET_B, posedge CLK, 0.0000);
    $recovery(posedge RESET_B, negedge CLK, 0.7268);
    $removal(posedge RESET_B, negedge CLK, 0.0000);
    $width(negedge RESET_B, 4.2626);
  endspecify
endmodule
`endcelldefine

`celldefine
module ju_sync2rn_1 (CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;

  reg IQ1;
  reg IQ2;
  reg notifier;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      IQ1 <= 1'b0;
      IQ2 <= 1'b0;
    end else begin
      IQ1 <= D;
      IQ2 <= IQ1;
    end

  buf (Q, IQ2);

  specify
    (posedge CLK => (Q +: IQ1)) = (0.2454, 0.2806);
    (negedge RESET_B => (Q +: 1'b0)) = 0.2927;
    $width(posedge CLK, 4.2626);
    $width(negedge CLK, 4.2626);
    $setuphold(posedge CLK, D, 1.7481, 1.0463, notifier);
    $recovery(posedge RESET_B, posedge CLK, 1.0196);
    $removal(posedge RESET_B, posedge CLK, 0.0063);
    $width(negedge RESET_B, 4.2626);
  endspecify
endmodule
`endcelldefine
