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
    (posedge CLK => (Q +: 1'b1)) = 0.2469;
    (negedge RESET_B => (Q +: 1'b0)) = 0.2872;
    $width(posedge CLK, 4.2626);
    $width(negedge CLK, 4.2626);
    $recovery(posedge RESET_B, posedge CLK, 0.8625);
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
    (posedge CLK => (Q +: D)) = (0.2910, 0.2535);
    (negedge CLK => (Q +: D)) = (0.3481, 0.3128);
    $width(posedge CLK, 0.4746);
    $width(negedge CLK, 0.5874);
    $setuphold(posedge CLK, D, 1.2768, 1.6171, notifier);
    $setuphold(negedge CLK, D, 1.0988, 1.5611, notifier);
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
    (posedge CLK => (Q +: D)) = (0.3165, 0.2855);
    (negedge CLK => (Q +: D)) = (0.3705, 0.3412);
    (negedge RESET_B => (Q +: 1'b0)) = 0.2929;
    $width(posedge CLK, 0.4851);
    $width(negedge CLK, 0.6026);
    $setuphold(posedge CLK, D, 1.3190, 1.6611, notifier);
    $setuphold(negedge CLK, D, 1.1150, 1.5919, notifier);
    $recovery(posedge RESET_B, posedge CLK, 0.3892);
    $removal(posedge RESET_B, posedge CLK, 0.0000);
    $recovery(posedge RESET_B, negedge CLK, 0.3682);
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
    (posedge CLK => (Q +: IQ1)) = (0.2452, 0.2801);
    (negedge RESET_B => (Q +: 1'b0)) = 0.2922;
    $width(posedge CLK, 4.2626);
    $width(negedge CLK, 4.2626);
    $setuphold(posedge CLK, D, 1.7487, 1.0539, notifier);
    $recovery(posedge RESET_B, posedge CLK, 1.0189);
    $removal(posedge RESET_B, posedge CLK, 0.0063);
    $width(negedge RESET_B, 4.2626);
  endspecify
endmodule
`endcelldefine
