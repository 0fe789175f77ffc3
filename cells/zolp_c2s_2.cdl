* ------------------------------------------------------------------------------
* zolp_c2s_2.cdl  Muller C-element with set, series PMOS in two stacks
* ------------------------------------------------------------------------------
.SUBCKT zolp_c2s_2 A B S Q VDD VSS
*.PININFO A:I B:I S:I Q:O VDD:B VSS:B

* SB = NOT S
MNS   SB     S      VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MPS   SB     S      VDD VDD sg13_hv_pmos m=1 w=300n l=400n ng=1

* State node X = NOT state, pulled down by A, B and SB, up by NOT A and
* NOT B in either of two series stacks, or by SB low. List the stacks
* apart, each with its own inner node as drawn: m=2 on one P1 leaves LVS
* a net short
MNA   X      A      M1  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNB   M1     B      M2  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNSB  M2     SB     VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPA1  P1     A      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPB1  X      B      P1  VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPA2  P2     A      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPB2  X      B      P2  VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPSB  X      SB     VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1

* Weak keeper, fed from its own inverter XB = NOT X, never from Q, which S
* forces high
MNX   XB     X      VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MPX   XB     X      VDD VDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MNK   X      XB     VSS VSS sg13_hv_nmos m=1 w=300n l=600n ng=1
MPK   X      XB     VDD VDD sg13_hv_pmos m=1 w=300n l=600n ng=1

* Output Q = S OR state = NAND(X, SB)
MNQ   Q      X      M3  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNQS  M3     SB     VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPQ   Q      X      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPQS  Q      SB     VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
