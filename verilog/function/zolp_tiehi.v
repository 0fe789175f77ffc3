// ------------------------------------------------------------------------------
// zolp_tiehi.v  Tie-high through a PMOS held by an NMOS diode
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_tiehi (HI, VDD, VSS);
  output HI;
  inout  VDD;
  inout  VSS;

  assign HI = 1'b1;
endmodule

`endcelldefine
