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
  integer           left_token_eval, left_spacer_eval, d11_rise_eval;
  reg     [8*8:1]   style, corner;
  reg     [8*512:1] token_path, log_path;

  // Stage controls and detectors of the style
  reg               lookahead, early;

  // Tokens, files and the right end's times
  reg     [3:0]     token [0:255];
  reg     [3:0]     value;
  reg     [8*256:1] line;
  reg     [7:0]     first;
  integer           count, log, file, sent, received, failed, ready, character;
  time              word_done, d12_low_since, d12_high_since, target, enable;
  reg               d12_risen;

  // Left end's times
  localparam        NEVER = 64'hffff_ffff_ffff_ffff;
  time              d1_fell, d1_rose, d2_fell, d2_rose, left_due;

  // Read one end delay, or refuse the run
  task setting;
    input  [8*24:1] name;
    output integer  delay;
    begin
      if (!$value$plusargs({name, ":%d"}, delay)) begin
        $display("fifo_env: end delay %0s is missing from the plusargs", name);
        ready = -1;
      end
    end
  endtask

  initial begin
    ready       = 0;
    received    = 0;
    failed      = 0;
    left1       = 4'b0000;
    left0       = 4'b0000;
    d11         = 1'b1;
    d12         = 1'b1;

    // Style and files
    if (!$value$plusargs("style:%s", style) || !$value$plusargs("corner:%s", corner)
        || !$value$plusargs("tokens:%s", token_path) || !$value$plusargs("log:%s", log_path)) begin
      $display("fifo_env: +style, +corner, +tokens and +log are all needed");
      ready = -1;
    end
    else if (style != "ps0" && style != "lp31" && style != "lp22" && style != "lp21") begin
      $display("fifo_env: style %0s has no environment", style);
      ready = -1;
    end
    lookahead = (style == "lp31" || style == "lp21");
    early     = (style == "lp22" || style == "lp21");

    // End delays of every style
    setting("left_token", left_token);
    setting("left_spacer", left_spacer);
    setting("d12_rise", d12_rise);
    setting("release", release_delay);

    // Stage 11's detector, after the gates or early on their inputs. Read
    // the early one under names of its own, so that a deck that passes a
    // PS0 set to an LP2 style is refused.
    if (early) begin
      setting("d11_rise_early", d11_rise);
      setting("d11_rise_pc_early", d11_rise_pc);
      setting("d11_fall_early", d11_fall);
      setting("d12_fall_early", d12_fall);
    end
    else begin
      setting("d11_rise", d11_rise);
      setting("d11_rise_pc", d11_rise_pc);
      setting("d11_fall", d11_fall);
      setting("d12_fall", d12_fall);
    end

    // EVALB of stage 0, and of stage 11 where its D(11) follows its gates
    if (lookahead) begin
      setting("left_token_eval", left_token_eval);
      setting("left_spacer_eval", left_spacer_eval);
    end
    if (style == "lp31")
      setting("d11_rise_eval", d11_rise_eval);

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
  // Left end, stage 0 of the style
  // ----------------------------------------------------------------------------

  // Last edges of D(1) and D(2)
  initial begin
    d1_fell = 0;
    d1_rose = 0;
    d2_fell = 0;
    d2_rose = 0;
  end
  always @(d1)
    if (d1 === 1'b0)
      d1_fell = $time;
    else if (d1 === 1'b1)
      d1_rose = $time;
  always @(d2)
    if (d2 === 1'b0)
      d2_fell = $time;
    else if (d2 === 1'b1)
      d2_rose = $time;

  // Lookahead stage 0 evaluates once D(1) = 0 through PC or D(2) = 1 through
  // EVALB, at the sooner of the two delays. Wake at every edge of D(1) or
  // D(2), because a later edge can bring the sooner time, and wait one delta
  // after each, so that the edge times above are written first.
  task evaluate_lookahead;
    begin
      wait (d1 === 1'b0 || d2 === 1'b1);
      #0;
      left_due = soonest(NEVER);
      while ($time < left_due) begin
        fork : pending
          #(left_due - $time) disable pending;
          @(d1 or d2) disable pending;
        join
        #0;
        left_due = soonest(left_due);
      end
    end
  endtask

  function [63:0] soonest;
    input [63:0] due;
    begin
      soonest = due;
      if (d1 === 1'b0 && d1_fell + left_token < soonest)
        soonest = d1_fell + left_token;
      if (d2 === 1'b1 && d2_rose + left_token_eval < soonest)
        soonest = d2_rose + left_token_eval;
    end
  endfunction

  // Lookahead stage 0 precharges once D(1) = 1 and D(2) = 0, after the later
  // of PC's and EVALB's delays
  task precharge_lookahead;
    begin
      wait (d1 === 1'b1 && d2 === 1'b0);
      #0;
      left_due = d1_rose + left_spacer;
      if (d2_fell + left_spacer_eval > left_due)
        left_due = d2_fell + left_spacer_eval;
      if (left_due > $time)
        #(left_due - $time);
    end
  endtask

  // Stage 0 of PS0 and LP2/2 evaluates while D(1) = 0 and precharges while
  // D(1) = 1
  initial begin
    wait (ready == 1);
    wait (reset === 1'b0);
    $fdisplay(log, "release %0d", $time);
    $fflush(log);
    // Start a lookahead stage 0 once D(2) has left its reset state. D(2) is
    // still high from RESET when RESETB rises, and EVALB would then send
    // token 0 into a stage 1 that is itself still being released.
    if (lookahead)
      wait (d2 === 1'b0);
    // Send no token after a failure, so that a failing run falls quiet and
    // costs less than a passing one
    for (sent = 0; sent < count && !failed; sent = sent + 1) begin
      if (lookahead)
        evaluate_lookahead;
      else begin
        wait (d1 === 1'b0);
        #(left_token);
      end
      left1 = token[sent];
      left0 = ~token[sent];
      $fdisplay(log, "drive %0d %h %0d", sent, token[sent], $time);
      $fflush(log);
      if (lookahead)
        precharge_lookahead;
      else begin
        wait (d1 === 1'b1);
        #(left_spacer);
      end
      left1 = 4'b0000;
      left0 = 4'b0000;
    end
  end

  // ----------------------------------------------------------------------------
  // Right end, stages 11 and 12 of the style
  // ----------------------------------------------------------------------------

  // Stage 11 evaluates a word once PC(11) = D(12) is low, stage 12 the word
  // of stage 11, and stage 13 takes stage 12's at once. In LP3/1 stage 11
  // also evaluates through EVALB once D(13) rises, and D(11) needs only to
  // have fallen. The early done of LP2/2 and LP2/1 waits for PC(11) low
  // whatever the gates do.
  initial begin
    wait (ready == 1);
    wait (reset === 1'b0);
    #(release_delay);
    d11 = 1'b0;
    d12 = 1'b0;
    d12_low_since = $time;
    d12_risen = 1'b0;
    forever begin
      wait (&(right1 | right0));
      word_done = $time;
      if (style == "lp31")
        wait (d11 === 1'b0);
      else
        wait (d11 === 1'b0 && d12 === 1'b0);

      // D(11) after the word and after stage 11's enable
      target = word_done + d11_rise;
      enable = d12_low_since + d11_rise_pc;
      if (style == "lp31" && d12_risen && d12_high_since + d11_rise_eval < enable)
        enable = d12_high_since + d11_rise_eval;
      if (enable > target)
        target = enable;
      if (target > $time)
        #(target - $time);
      d11 = 1'b1;

      // D(12), once stage 12 has dropped the last word
      #(d12_rise);
      wait (d12 === 1'b0);
      d12 = 1'b1;
      d11 <= #(d11_fall) 1'b0;
      d12 <= #(d12_fall) 1'b0;
      d12_high_since = $time;
      d12_low_since  = $time + d12_fall;
      d12_risen      = 1'b1;
      wait (right1 == 4'b0000 && right0 == 4'b0000);
    end
  end

endmodule
