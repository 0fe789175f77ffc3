// ------------------------------------------------------------------------------
// fifo_gate_tb.v  FIFO of the Verilog models between the token ends
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module fifo_gate_tb;
  reg        RESET;
  wire [3:0] left1, left0, right1, right0;
  wire       d1, d2, d11_low, d12_low;
  wire       d11 = ~d11_low;
  wire       d12 = ~d12_low;
  integer    reset_ps, stop_ps;

  // FIFO of the style that -DFIFO names. Define LOOKAHEAD for LP3/1 and
  // LP2/1, whose stage 10 reads D(12).
  `FIFO fifo (
    .RESET(RESET),
    .z0_0_0(left0[0]),   .z0_0_1(left1[0]),   .z0_1_0(left0[1]),   .z0_1_1(left1[1]),
    .z0_2_0(left0[2]),   .z0_2_1(left1[2]),   .z0_3_0(left0[3]),   .z0_3_1(left1[3]),
    .z10_0_0(right0[0]), .z10_0_1(right1[0]), .z10_1_0(right0[1]), .z10_1_1(right1[1]),
    .z10_2_0(right0[2]), .z10_2_1(right1[2]), .z10_3_0(right0[3]), .z10_3_1(right1[3]),
`ifdef LOOKAHEAD
    .d12(d12),
`endif
    .d1(d1), .d2(d2), .d11(d11)
  );

  // Ends, as in the token deck
  fifo_env environment (
    .reset(RESET), .d1(d1), .d2(d2), .right1(right1), .right0(right0),
    .left1(left1), .left0(left0), .d11_low(d11_low), .d12_low(d12_low)
  );

  // RESET high from t = 0, released and run to the deck's times
  initial begin
    if (!$value$plusargs("reset_ps:%d", reset_ps) || !$value$plusargs("stop_ps:%d", stop_ps)) begin
      $fatal(1, "fifo_gate_tb: +reset_ps and +stop_ps are needed");
    end
    RESET = 1'b1;
    #(reset_ps);
    RESET = 1'b0;
    #(stop_ps - reset_ps);
    $finish;
  end
endmodule
