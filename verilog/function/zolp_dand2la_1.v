// ------------------------------------------------------------------------------
// zolp_dand2la_1.v  Lookahead dual-rail domino AND2 stage
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_dand2la_1 (A0, A1, B0, B1, PC, EVALB, Z0, Z1, VDD, VSS);
  input  A0;
  input  A1;
  input  B0;
  input  B1;
  input  PC;
  input  EVALB;
  output Z0;
  output Z1;
  inout  VDD;
  inout  VSS;

  reg    Z0;
  reg    Z1;
  wire   precharge;

  // Precharge only while PC and EVALB are both high. Either falling starts
  // the evaluation, and an unknown control gives unknown rails.
  and (precharge, PC, EVALB);

  // True rail
  always @(precharge or A1 or B1)
    case (precharge)
      1'b1:    Z1 = 1'b0;
      1'b0:    if (A1 & B1) Z1 = 1'b1;
      default: Z1 = 1'bx;
    endcase

  // False rail
  always @(precharge or A0 or B0)
    case (precharge)
      1'b1:    Z0 = 1'b0;
      1'b0:    if (A0 | B0) Z0 = 1'b1;
      default: Z0 = 1'bx;
    endcase
endmodule

`endcelldefine
