// ------------------------------------------------------------------------------
// zolp_buf_2.v  Thick-oxide buffer, drive 2
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_buf_2 (A, Y, VDD, VSS);
  input  A;
  output Y;
  inout  VDD;
  inout  VSS;

  buf (Y, A);
endmodule

`endcelldefine
