// ------------------------------------------------------------------------------
// zolp_ac2_1.v  Asymmetric C-element with set and delayed enable
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_ac2_1 (A, B, PC, S, Q, VDD, VSS);
  input  A;
  input  B;
  input  PC;
  input  S;
  output Q;
  inout  VDD;
  inout  VSS;

  reg    state;

  // Hold the state as the keeper does. PC or S high clears it, A and B both
  // high set it while PC and S are low, and an unknown control gives an
  // unknown state. The enable's delay after PC falls is in the PC to Q delay.
  always @(A or B or PC or S)
    casez ({PC, S})
      2'b1?, 2'b?1: state = 1'b0;
      2'b00:        if (A & B) state = 1'b1;
      default:      state = 1'bx;
    endcase

  assign Q = S | state;
endmodule

`endcelldefine
