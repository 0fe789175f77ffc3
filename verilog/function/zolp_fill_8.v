// ------------------------------------------------------------------------------
// zolp_fill_8.v  Row filler, 8 sites
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_fill_8 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule

`endcelldefine
