// ------------------------------------------------------------------------------
// zolp_or2_1.v  Completion OR2, NOR2 into an inverter
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_or2_1 (A, B, Y, VDD, VSS);
  input  A;
  input  B;
  output Y;
  inout  VDD;
  inout  VSS;

  or (Y, A, B);
endmodule

`endcelldefine
