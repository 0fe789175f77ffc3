// ------------------------------------------------------------------------------
// zolp_c2_2.v  Muller C-element, PMOS stack in two fingers
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_c2_2 (A, B, Q, VDD, VSS);
  input  A;
  input  B;
  output Q;
  inout  VDD;
  inout  VSS;

  reg    Q;

  // Hold Q as the keeper does. Equal inputs set or clear it, unequal ones
  // leave it. Under an unknown input Q stays known only where both of that
  // input's values give the same Q, the majority of A, B and Q.
  always @(A or B)
    case ({A, B})
      2'b11:   Q = 1'b1;
      2'b00:   Q = 1'b0;
      2'b01,
      2'b10:   ;
      default: Q = (A & B) | (Q & (A | B));
    endcase
endmodule

`endcelldefine
