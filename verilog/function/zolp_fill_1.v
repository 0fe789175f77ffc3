// ------------------------------------------------------------------------------
// zolp_fill_1.v  Row filler, 1 site
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_fill_1 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule

`endcelldefine
