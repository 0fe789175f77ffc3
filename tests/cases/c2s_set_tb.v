// ------------------------------------------------------------------------------
// c2s_set_tb.v  Set, hold and release of the zolp_c2s_1 model
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module c2s_set_tb;
  reg  A, B, S;
  wire Q;
  wire VDD = 1'b1;
  wire VSS = 1'b0;

  integer failures;
  integer checks;

  zolp_c2s_1 dut (.A(A), .B(B), .S(S), .Q(Q), .VDD(VDD), .VSS(VSS));

  task check;
    input [8*28:1] phase;
    input          want;
    begin
      checks = checks + 1;
      if (Q === want)
        $display("PASS %0s: Q=%b", phase, Q);
      else begin
        failures = failures + 1;
        $display("FAIL %0s: Q=%b, expected Q=%b", phase, Q, want);
      end
    end
  endtask

  task apply;
    input a, b, s;
    begin
      {A, B, S} = {a, b, s};
      #1;
    end
  endtask

  initial begin
    failures = 0;
    checks   = 0;

    // Reset and release with the inputs low
    apply(0, 0, 1);
    check("reset", 1'b1);
    apply(0, 0, 0);
    check("release", 1'b0);

    // Set, hold while the inputs differ, clear
    apply(1, 0, 0);
    check("A alone", 1'b0);
    apply(1, 1, 0);
    check("set", 1'b1);
    apply(0, 1, 0);
    check("hold after A falls", 1'b1);
    apply(0, 0, 0);
    check("clear", 1'b0);

    // S while set with the inputs apart clears the state behind a forced Q
    apply(1, 1, 0);
    check("set again", 1'b1);
    apply(1, 0, 0);
    check("hold", 1'b1);
    apply(1, 0, 1);
    check("S while set", 1'b1);
    apply(1, 0, 0);
    check("release after set", 1'b0);

    // S blocks the set
    apply(1, 1, 1);
    check("S with both high", 1'b1);
    apply(0, 0, 1);
    check("S with both low", 1'b1);
    apply(0, 0, 0);
    check("release low", 1'b0);

    // Unknown S gives an unknown Q
    apply(0, 0, 1'bx);
    check("unknown S", 1'bx);

    if (failures == 0)
      $display("PASS c2s_set: %0d checks", checks);
    else
      $display("FAIL c2s_set: %0d of %0d checks failed", failures, checks);
    $finish;
  end
endmodule
