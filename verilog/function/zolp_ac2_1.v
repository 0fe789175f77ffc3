// ------------------------------------------------------------------------------
// zolp_ac2_1.v  Asymmetric C-element with set and delayed enable
// ------------------------------------------------------------------------------

`timescale 1ns/1ps
`celldefine

module zolp_ac2_1 (A, B, PC, S, Q, VDD, VSS);
  input  A;
  input  B;
  input  PC;
  input  S;
  output Q;
  inout  VDD;
  inout  VSS;

  reg    state;
  reg    enable;

  // Open the set path only a fixed delay after PC falls, as ENABLE does, so
  // that an old word still on A and B when PC falls never sets the state.
  // The delays are the input_reset bench's at tt and ss, from the datasheet.
  // The PC to Q arc holds this delay and the output's own.
  always @(negedge PC) begin : opening
    enable = 1'b0;
    #(0.394:0.394:0.612) enable = 1'b1;
  end

  always @(PC)
    if (PC !== 1'b0) begin
      disable opening;
      enable = 1'b0;
    end

  // Hold the state as the keeper does. PC or S high clears it, A and B both
  // high set it while the set path is open and S is low, and an unknown
  // control gives an unknown state.
  always @(A or B or PC or S or enable)
    casez ({PC, S})
      2'b1?, 2'b?1: state = 1'b0;
      2'b00:        if (A & B & enable) state = 1'b1;
      default:      state = 1'bx;
    endcase

  assign Q = S | state;
endmodule

`endcelldefine
