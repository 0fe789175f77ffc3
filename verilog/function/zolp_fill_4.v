// ------------------------------------------------------------------------------
// zolp_fill_4.v  Row filler, 4 sites
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_fill_4 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule

`endcelldefine
