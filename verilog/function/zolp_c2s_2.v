// ------------------------------------------------------------------------------
// zolp_c2s_2.v  Muller C-element with set, series PMOS in two stacks
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_c2s_2 (A, B, S, Q, VDD, VSS);
  input  A;
  input  B;
  input  S;
  output Q;
  inout  VDD;
  inout  VSS;

  reg    state;

  // Hold the state as the keeper does. S high clears it, A and B set it when
  // both are high and clear it when both are low while S is low, and an
  // unknown input gives an unknown state unless the others decide it.
  always @(A or B or S)
    casez ({S, A, B})
      3'b1??:         state = 1'b0;
      3'b011:         state = 1'b1;
      3'b000:         state = 1'b0;
      3'b001, 3'b010: state = state;
      default:        state = 1'bx;
    endcase

  assign Q = S | state;
endmodule

`endcelldefine
