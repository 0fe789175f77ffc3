// ------------------------------------------------------------------------------
// ac2_set_tb.v  Set, clear and release of the zolp_ac2_1 model
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module ac2_set_tb;
  reg  A, B, PC, S;
  wire Q;
  wire VDD = 1'b1;
  wire VSS = 1'b0;

  integer failures;
  integer checks;

  zolp_ac2_1 dut (.A(A), .B(B), .PC(PC), .S(S), .Q(Q), .VDD(VDD), .VSS(VSS));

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
    input a, b, pc, s;
    begin
      {A, B, PC, S} = {a, b, pc, s};
      #1;
    end
  endtask

  initial begin
    failures = 0;
    checks   = 0;

    // Reset: S high forces Q, PC high clears the state
    apply(0, 0, 1, 1);
    check("reset", 1'b1);

    // Release with PC low, Q follows the cleared state
    apply(0, 0, 0, 1);
    check("reset, PC low", 1'b1);
    apply(0, 0, 0, 0);
    check("release with PC low", 1'b0);

    // Set, then hold while the inputs reset
    apply(1, 0, 0, 0);
    check("A alone", 1'b0);
    apply(1, 1, 0, 0);
    check("set", 1'b1);
    apply(0, 1, 0, 0);
    check("hold after A falls", 1'b1);
    apply(0, 0, 0, 0);
    check("hold after B falls", 1'b1);

    // PC clears, and holds the state clear while A and B rise
    apply(0, 0, 1, 0);
    check("clear by PC", 1'b0);
    apply(1, 1, 1, 0);
    check("PC holds clear", 1'b0);

    // S while set clears the state behind a forced Q
    apply(1, 1, 0, 0);
    check("set again", 1'b1);
    apply(0, 0, 0, 0);
    check("hold", 1'b1);
    apply(0, 0, 0, 1);
    check("S while set", 1'b1);
    apply(0, 0, 0, 0);
    check("release after set", 1'b0);

    // An old word that clears within the enable delay never sets
    apply(1, 1, 1, 0);
    check("clear before old word", 1'b0);
    {A, B, PC, S} = 4'b1100;
    #0.2;
    {A, B} = 2'b00;
    #1;
    check("old word clears in time", 1'b0);
    apply(1, 1, 0, 0);
    check("new word sets", 1'b1);

    // Unknown PC gives an unknown state
    apply(0, 0, 1'bx, 0);
    check("unknown PC", 1'bx);

    if (failures == 0)
      $display("PASS ac2_set: %0d checks", checks);
    else
      $display("FAIL ac2_set: %0d of %0d checks failed", failures, checks);
    $finish;
  end
endmodule
