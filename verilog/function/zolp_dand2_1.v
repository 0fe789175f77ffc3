// ------------------------------------------------------------------------------
// zolp_dand2_1.v  PS0 dual-rail domino AND2 stage
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_dand2_1 (A0, A1, B0, B1, PC, Z0, Z1, VDD, VSS);
  input  A0;
  input  A1;
  input  B0;
  input  B1;
  input  PC;
  output Z0;
  output Z1;
  inout  VDD;
  inout  VSS;

  reg    Z0;
  reg    Z1;

  // Hold each rail as the keeper does. An evaluated rail stays set after its
  // inputs return to the spacer, until PC rises. An unknown PC gives unknown
  // rails.

  // True rail
  always @(PC or A1 or B1)
    case (PC)
      1'b1:    Z1 = 1'b0;
      1'b0:    if (A1 & B1) Z1 = 1'b1;
      default: Z1 = 1'bx;
    endcase

  // False rail
  always @(PC or A0 or B0)
    case (PC)
      1'b1:    Z0 = 1'b0;
      1'b0:    if (A0 | B0) Z0 = 1'b1;
      default: Z0 = 1'bx;
    endcase
endmodule

`endcelldefine
