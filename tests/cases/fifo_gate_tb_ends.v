// ------------------------------------------------------------------------------
// fifo_gate_tb_ends.v  Token ends alone, driven from a stimulus file
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module fifo_gate_tb_ends;
  reg            reset, d1, d2;
  reg      [3:0] right1, right0;
  wire     [3:0] left1, left0;
  wire           d11_low, d12_low;
  reg  [8*512:1] stimulus_path;
  reg    [8*8:1] name;
  integer        file, at, value, items;

  // Ends
  fifo_env environment (
    .reset(reset), .d1(d1), .d2(d2), .right1(right1), .right0(right0),
    .left1(left1), .left0(left0), .d11_low(d11_low), .d12_low(d12_low)
  );

  // Every edge of the ends' outputs with its time
  always @(left1 or left0)
    $display("left %h %h %0d", left1, left0, $time);
  always @(d11_low)
    $display("d11 %b %0d", ~d11_low, $time);
  always @(d12_low)
    $display("d12 %b %0d", ~d12_low, $time);

  // Stimulus, one "time name value" a line in time order, value in hex,
  // ended by a stop line
  initial begin
    reset  = 1'b1;
    d1     = 1'b1;
    d2     = 1'b1;
    right1 = 4'b0000;
    right0 = 4'b0000;
    if (!$value$plusargs("stimulus:%s", stimulus_path)) begin
      $fatal(1, "fifo_gate_tb_ends: +stimulus is needed");
    end
    file = $fopen(stimulus_path, "r");
    if (file == 0) begin
      $fatal(1, "fifo_gate_tb_ends: cannot read %0s", stimulus_path);
    end
    forever begin
      items = $fscanf(file, "%d %s %h\n", at, name, value);
      if (items != 3) begin
        $fatal(1, "fifo_gate_tb_ends: line after %0d ps does not read", $time);
      end
      if (at < $time) begin
        $fatal(1, "fifo_gate_tb_ends: time %0d goes back from %0d", at, $time);
      end
      #(at - $time);
      case (name)
        "reset":  reset  = value;
        "d1":     d1     = value;
        "d2":     d2     = value;
        "right1": right1 = value;
        "right0": right0 = value;
        "stop":   $finish;
        default: begin
          $fatal(1, "fifo_gate_tb_ends: unknown input %0s", name);
        end
      endcase
    end
  end
endmodule
