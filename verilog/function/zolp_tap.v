// ------------------------------------------------------------------------------
// zolp_tap.v  Substrate and NWell ties under the rails
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_tap (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule

`endcelldefine
