// ------------------------------------------------------------------------------
// fifo_env.v  Left and right ends of a FIFO token bench
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module fifo_env (
  input            reset,
  input            d1,
  input            d2,
  input      [3:0] right1,
  input      [3:0] right0,
  output reg [3:0] left1,
  output reg [3:0] left0,
  output           d11_low,
  output           d12_low
);

  // D(11) and D(12) leave inverted, so that they read high at the operating
  // point, which d_cosim solves with every output at 0
  reg d11, d12;
  assign d11_low = ~d11;
  assign d12_low = ~d12;

  // Settings from the deck, delays in ps after the bridges' share
  integer           left_token, left_spacer, d11_rise, d11_rise_pc, d12_rise, d11_fall, d12_fall;
  integer           release_delay;
  reg     [8*8:1]   style, corner;
  reg     [8*512:1] token_path, log_path;

  // Tokens, files and the right end's times
  reg     [3:0]     token [0:255];
  reg     [3:0]     value;
  reg     [8*256:1] line;
  reg     [7:0]     first;
  integer           count, log, file, sent, received, failed, ready, character;
  time              word_done, d12_low_since, target;

  initial begin
    ready       = 0;
    received    = 0;
    failed      = 0;
    left1       = 4'b0000;
    left0       = 4'b0000;
    d11         = 1'b1;
    d12         = 1'b1;

    // Settings
    if (!$value$plusargs("left_token:%d", left_token)   || !$value$plusargs("left_spacer:%d", left_spacer)
        || !$value$plusargs("d11_rise:%d", d11_rise)     || !$value$plusargs("d11_rise_pc:%d", d11_rise_pc)
        || !$value$plusargs("d12_rise:%d", d12_rise)     || !$value$plusargs("d11_fall:%d", d11_fall)
        || !$value$plusargs("d12_fall:%d", d12_fall)     || !$value$plusargs("release:%d", release_delay)) begin
      $display("fifo_env: an end delay is missing from the plusargs");
      ready = -1;
    end
    if (!$value$plusargs("style:%s", style) || !$value$plusargs("corner:%s", corner)
        || !$value$plusargs("tokens:%s", token_path) || !$value$plusargs("log:%s", log_path)) begin
      $display("fifo_env: +style, +corner, +tokens and +log are all needed");
      ready = -1;
    end
    if (ready == 0 && style != "ps0") begin
      $display("fifo_env: style %0s has no environment yet", style);
      ready = -1;
    end

    // Tokens, one hex digit a line after the file's comment lines
    count = 0;
    if (ready == 0) begin
      file = $fopen(token_path, "r");
      if (file == 0) begin
        $display("fifo_env: cannot read %0s", token_path);
        ready = -1;
      end
      else begin
        while (!$feof(file) && ready == 0) begin
          line  = 0;
          first = 0;
          if ($fgets(line, file) != 0)
            for (character = 255; character >= 0; character = character - 1)
              if (first == 0)
                first = line[8 * character + 1 +: 8];
          if (first != 0 && first != "/") begin
            if ($sscanf(line, "%h", value) == 1 && ^value !== 1'bx && count < 256) begin
              token[count] = value;
              count = count + 1;
            end
            else begin
              $display("fifo_env: token %0d of %0s does not read", count, token_path);
              ready = -1;
            end
          end
        end
        $fclose(file);
      end
    end

    // Log header, only once every setting is read
    if (ready == 0) begin
      log = $fopen(log_path, "w");
      $fdisplay(log, "style %0s corner %0s tokens %0d", style, corner, count);
      $fflush(log);
      ready = 1;
    end
  end

  // ----------------------------------------------------------------------------
  // Right end: every complete word on stage 10's rails
  // ----------------------------------------------------------------------------

  // Mark the run failed at the first illegal word or word out of order
  initial begin
    wait (ready == 1);
    forever begin
      wait (&(right1 | right0));
      $fdisplay(log, "word %h %h %0d", right1, right0, $time);
      $fflush(log);
      if ((right1 ^ right0) != 4'b1111 || received >= count || right1 != token[received])
        failed = 1;
      received = received + 1;
      wait (right1 == 4'b0000 && right0 == 4'b0000);
    end
  end

  // ----------------------------------------------------------------------------
  // Left end, stage 0 of PS0
  // ----------------------------------------------------------------------------

  initial begin
    wait (ready == 1);
    wait (reset === 1'b0);
    $fdisplay(log, "release %0d", $time);
    $fflush(log);
    // Send no token after a failure, so that a failing run falls quiet and
    // costs less than a passing one
    for (sent = 0; sent < count && !failed; sent = sent + 1) begin
      wait (d1 === 1'b0);
      #(left_token);
      left1 = token[sent];
      left0 = ~token[sent];
      $fdisplay(log, "drive %0d %h %0d", sent, token[sent], $time);
      $fflush(log);
      wait (d1 === 1'b1);
      #(left_spacer);
      left1 = 4'b0000;
      left0 = 4'b0000;
    end
  end

  // ----------------------------------------------------------------------------
  // Right end, stages 11 and 12 of PS0
  // ----------------------------------------------------------------------------

  // Stage 11 evaluates a word once PC(11) = D(12) is low, stage 12 the word
  // of stage 11, and stage 13 takes stage 12's at once
  initial begin
    wait (ready == 1);
    wait (reset === 1'b0);
    #(release_delay);
    d11 = 1'b0;
    d12 = 1'b0;
    d12_low_since = $time;
    forever begin
      wait (&(right1 | right0));
      word_done = $time;
      wait (d11 === 1'b0 && d12 === 1'b0);
      target = word_done + d11_rise;
      if (d12_low_since + d11_rise_pc > target)
        target = d12_low_since + d11_rise_pc;
      if (target > $time)
        #(target - $time);
      d11 = 1'b1;
      #(d12_rise);
      d12 = 1'b1;
      d11 <= #(d11_fall) 1'b0;
      d12 <= #(d12_fall) 1'b0;
      d12_low_since = $time + d12_fall;
      wait (right1 == 4'b0000 && right0 == 4'b0000);
    end
  end

endmodule
