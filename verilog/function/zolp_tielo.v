// ------------------------------------------------------------------------------
// zolp_tielo.v  Tie-low through an NMOS held by a PMOS diode
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_tielo (LO, VDD, VSS);
  output LO;
  inout  VDD;
  inout  VSS;

  assign LO = 1'b0;
endmodule

`endcelldefine
