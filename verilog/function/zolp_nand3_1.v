// ------------------------------------------------------------------------------
// zolp_nand3_1.v  Three-input NAND, drive 1
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_nand3_1 (A, B, C, Y, VDD, VSS);
  input  A;
  input  B;
  input  C;
  output Y;
  inout  VDD;
  inout  VSS;

  nand (Y, A, B, C);
endmodule

`endcelldefine
