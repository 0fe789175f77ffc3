// ------------------------------------------------------------------------------
// dand2_hold_tb.v  Hold of the zolp_dand2_1 model through PS0 phases
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module dand2_hold_tb;
  reg  A0, A1, B0, B1, PC;
  wire Z0, Z1;
  wire VDD = 1'b1;
  wire VSS = 1'b0;

  integer failures;
  integer checks;

  zolp_dand2_1 dut (.A0(A0), .A1(A1), .B0(B0), .B1(B1), .PC(PC),
                    .Z0(Z0), .Z1(Z1), .VDD(VDD), .VSS(VSS));

  task check;
    input [8*24:1] phase;
    input          want0;
    input          want1;
    begin
      checks = checks + 1;
      if (Z0 === want0 && Z1 === want1)
        $display("PASS %0s: Z0=%b Z1=%b", phase, Z0, Z1);
      else begin
        failures = failures + 1;
        $display("FAIL %0s: Z0=%b Z1=%b, expected Z0=%b Z1=%b", phase, Z0, Z1, want0, want1);
      end
    end
  endtask

  // Operands as {rail 1, rail 0}, spacer 00
  task apply;
    input [1:0] a;
    input [1:0] b;
    begin
      {A1, A0} = a;
      {B1, B0} = b;
      #1;
    end
  endtask

  initial begin
    failures = 0;
    checks   = 0;

    // Precharge with the spacer
    PC = 1'b1;
    apply(2'b00, 2'b00);
    check("precharge", 1'b0, 1'b0);

    // Evaluate the spacer
    PC = 1'b0;
    apply(2'b00, 2'b00);
    check("evaluate spacer", 1'b0, 1'b0);

    // True rail, then spacer with PC low
    apply(2'b10, 2'b10);
    check("evaluate true", 1'b0, 1'b1);
    apply(2'b00, 2'b00);
    check("hold true", 1'b0, 1'b1);

    // Precharge again
    PC = 1'b1;
    #1;
    check("precharge after true", 1'b0, 1'b0);

    // False rail through B0, then spacer
    PC = 1'b0;
    apply(2'b10, 2'b01);
    check("evaluate false by B0", 1'b1, 1'b0);
    apply(2'b00, 2'b00);
    check("hold false", 1'b1, 1'b0);

    // False rail through A0, precharge with the word still applied
    PC = 1'b1;
    #1;
    check("precharge after false", 1'b0, 1'b0);
    PC = 1'b0;
    apply(2'b01, 2'b10);
    check("evaluate false by A0", 1'b1, 1'b0);
    PC = 1'b1;
    #1;
    check("precharge over word", 1'b0, 1'b0);
    apply(2'b00, 2'b00);
    check("precharge with spacer", 1'b0, 1'b0);

    // Summary
    if (failures == 0)
      $display("PASS dand2_hold: %0d checks", checks);
    else
      $display("FAIL dand2_hold: %0d of %0d checks", failures, checks);
    $finish;
  end
endmodule
