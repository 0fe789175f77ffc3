// ------------------------------------------------------------------------------
// zolp_dly4_1.v  Enable delay, four minimum inverters
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_dly4_1 (A, Y, VDD, VSS);
  input  A;
  output Y;
  inout  VDD;
  inout  VSS;

  buf (Y, A);
endmodule

`endcelldefine
