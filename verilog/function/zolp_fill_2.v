// ------------------------------------------------------------------------------
// zolp_fill_2.v  Row filler, 2 sites
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_fill_2 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule

`endcelldefine
