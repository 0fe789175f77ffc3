// ------------------------------------------------------------------------------
// zolp_rowtest.v  Routed test block of every zolp row cell
// ------------------------------------------------------------------------------

module zolp_rowtest (PC, EVALB, RESET, B0, B1, Z0, Z1, DONE, ROOT, VDD, VSS);
  input        PC;
  input        EVALB;
  input        RESET;
  input  [4:0] B0;
  input  [4:0] B1;
  output [4:0] Z0;
  output [4:0] Z1;
  output       DONE;
  output       ROOT;
  inout        VDD;
  inout        VSS;

  wire         one_true;
  wire         one_false;
  wire         precharge_bar;
  wire         precharge;
  wire   [4:0] gate_z0;
  wire   [4:0] gate_z1;
  wire   [2:0] bit_done;
  wire         pair_done;
  wire         early_done;
  wire         reset_bar;
  wire         evalb_gated;
  wire         root_done;

  // Operand A, dual-rail constant 1
  zolp_tiehi   tie_true  (.HI(one_true),  .VDD(VDD), .VSS(VSS));
  zolp_tielo   tie_false (.LO(one_false), .VDD(VDD), .VSS(VSS));

  // Precharge buffer
  zolp_inv_1   pc_inv_a  (.A(PC),            .Y(precharge_bar), .VDD(VDD), .VSS(VSS));
  zolp_inv_1   pc_inv_b  (.A(precharge_bar), .Y(precharge),     .VDD(VDD), .VSS(VSS));

  // Domino AND2 bits
  zolp_dand2_1 bit_0     (.A0(one_false), .A1(one_true), .B0(B0[0]), .B1(B1[0]), .PC(precharge),
                          .Z0(gate_z0[0]), .Z1(gate_z1[0]), .VDD(VDD), .VSS(VSS));
  zolp_dand2_1 bit_1     (.A0(one_false), .A1(one_true), .B0(B0[1]), .B1(B1[1]), .PC(precharge),
                          .Z0(gate_z0[1]), .Z1(gate_z1[1]), .VDD(VDD), .VSS(VSS));
  zolp_dand2_1 bit_2     (.A0(one_false), .A1(one_true), .B0(B0[2]), .B1(B1[2]), .PC(precharge),
                          .Z0(gate_z0[2]), .Z1(gate_z1[2]), .VDD(VDD), .VSS(VSS));
  zolp_dand2_1 bit_3     (.A0(one_false), .A1(one_true), .B0(B0[3]), .B1(B1[3]), .PC(precharge),
                          .Z0(gate_z0[3]), .Z1(gate_z1[3]), .VDD(VDD), .VSS(VSS));

  // Lookahead twin bit, EVALB = NAND(EVALB port, NOT RESET) as RESETB gates it in a stage
  zolp_inv_1   reset_inv (.A(RESET), .Y(reset_bar), .VDD(VDD), .VSS(VSS));
  zolp_nand2_1 evalb_gate (.A(EVALB), .B(reset_bar), .Y(evalb_gated), .VDD(VDD), .VSS(VSS));
  zolp_dand2la_1 bit_4   (.A0(one_false), .A1(one_true), .B0(B0[4]), .B1(B1[4]), .PC(precharge), .EVALB(evalb_gated),
                          .Z0(gate_z0[4]), .Z1(gate_z1[4]), .VDD(VDD), .VSS(VSS));

  // Output buffers
  zolp_buf_2   out_z0_0  (.A(gate_z0[0]), .Y(Z0[0]), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_z0_1  (.A(gate_z0[1]), .Y(Z0[1]), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_z0_2  (.A(gate_z0[2]), .Y(Z0[2]), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_z0_3  (.A(gate_z0[3]), .Y(Z0[3]), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_z1_0  (.A(gate_z1[0]), .Y(Z1[0]), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_z1_1  (.A(gate_z1[1]), .Y(Z1[1]), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_z1_2  (.A(gate_z1[2]), .Y(Z1[2]), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_z1_3  (.A(gate_z1[3]), .Y(Z1[3]), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_z0_4  (.A(gate_z0[4]), .Y(Z0[4]), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_z1_4  (.A(gate_z1[4]), .Y(Z1[4]), .VDD(VDD), .VSS(VSS));

  // Completion, one OR2 across each bit's rails
  zolp_or2_1   done_0    (.A(gate_z0[0]), .B(gate_z1[0]), .Y(bit_done[0]), .VDD(VDD), .VSS(VSS));
  zolp_or2_1   done_1    (.A(gate_z0[1]), .B(gate_z1[1]), .Y(bit_done[1]), .VDD(VDD), .VSS(VSS));
  zolp_or2_1   done_2    (.A(gate_z0[2]), .B(gate_z1[2]), .Y(bit_done[2]), .VDD(VDD), .VSS(VSS));

  // Completion tree, cleared by the precharge net and set by RESET
  zolp_c2_1    done_pair (.A(bit_done[0]), .B(bit_done[1]), .Q(pair_done), .VDD(VDD), .VSS(VSS));
  zolp_ac2_1   done_all  (.A(pair_done), .B(bit_done[2]), .PC(precharge), .S(RESET), .Q(early_done),
                          .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_done  (.A(early_done), .Y(DONE), .VDD(VDD), .VSS(VSS));

  // Detector root of a PS0 stage over the same inputs, set by RESET
  zolp_c2s_1   done_root (.A(pair_done), .B(bit_done[2]), .S(RESET), .Q(root_done), .VDD(VDD), .VSS(VSS));
  zolp_buf_2   out_root  (.A(root_done), .Y(ROOT), .VDD(VDD), .VSS(VSS));
endmodule
