// ------------------------------------------------------------------------------
// zolp_nand2_1.v  Two-input NAND, drive 1
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_nand2_1 (A, B, Y, VDD, VSS);
  input  A;
  input  B;
  output Y;
  inout  VDD;
  inout  VSS;

  nand (Y, A, B);
endmodule

`endcelldefine
