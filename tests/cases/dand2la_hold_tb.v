// ------------------------------------------------------------------------------
// dand2la_hold_tb.v  Early evaluation and hold of the zolp_dand2la_1 model
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module dand2la_hold_tb;
  reg  A0, A1, B0, B1, PC, EVALB;
  wire Z0, Z1;
  wire VDD = 1'b1;
  wire VSS = 1'b0;

  integer failures;
  integer checks;

  zolp_dand2la_1 dut (.A0(A0), .A1(A1), .B0(B0), .B1(B1), .PC(PC), .EVALB(EVALB),
                      .Z0(Z0), .Z1(Z1), .VDD(VDD), .VSS(VSS));

  task check;
    input [8*28:1] phase;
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
    input       pc;
    input       evalb;
    input [1:0] a;
    input [1:0] b;
    begin
      PC = pc;
      EVALB = evalb;
      {A1, A0} = a;
      {B1, B0} = b;
      #2;
    end
  endtask

  initial begin
    failures = 0;
    checks   = 0;

    // Precharge needs PC and EVALB high
    apply(1'b1, 1'b1, 2'b00, 2'b00);  check("precharge",            1'b0, 1'b0);
    apply(1'b1, 1'b1, 2'b10, 2'b10);  check("true word in precharge", 1'b0, 1'b0);

    // Early evaluation by EVALB with PC still high
    apply(1'b1, 1'b0, 2'b10, 2'b10);  check("early evaluate true",  1'b0, 1'b1);
    apply(1'b1, 1'b0, 2'b00, 2'b00);  check("hold after spacer",    1'b0, 1'b1);
    apply(1'b1, 1'b1, 2'b00, 2'b00);  check("precharge by EVALB",   1'b0, 1'b0);

    // Evaluation by PC with EVALB high
    apply(1'b0, 1'b1, 2'b01, 2'b01);  check("evaluate false",       1'b1, 1'b0);
    apply(1'b1, 1'b0, 2'b00, 2'b00);  check("PC alone holds",       1'b1, 1'b0);
    apply(1'b1, 1'b1, 2'b00, 2'b00);  check("precharge again",      1'b0, 1'b0);

    if (failures == 0)
      $display("PASS dand2la_hold: %0d checks", checks);
    else
      $display("FAIL dand2la_hold: %0d of %0d checks", failures, checks);
    $finish;
  end
endmodule
