// ------------------------------------------------------------------------------
// zolp_ac2_1.v  Asymmetric C-element, reset by PC
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_ac2_1 (A, B, PC, Q, VDD, VSS);
  input  A;
  input  B;
  input  PC;
  output Q;
  inout  VDD;
  inout  VSS;

  reg    Q;

  // Hold Q as the keeper does. PC high clears it, A and B both high set it
  // while PC is low, and an unknown PC gives an unknown Q.
  always @(A or B or PC)
    case (PC)
      1'b1:    Q = 1'b0;
      1'b0:    if (A & B) Q = 1'b1;
      default: Q = 1'bx;
    endcase
endmodule

`endcelldefine
