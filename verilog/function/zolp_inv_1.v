// ------------------------------------------------------------------------------
// zolp_inv_1.v  Thick-oxide inverter, drive 1
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_inv_1 (A, Y, VDD, VSS);
  input  A;
  output Y;
  inout  VDD;
  inout  VSS;

  not (Y, A);
endmodule

`endcelldefine
