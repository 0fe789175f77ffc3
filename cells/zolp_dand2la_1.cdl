* ------------------------------------------------------------------------------
* zolp_dand2la_1.cdl  Lookahead dual-rail domino AND2 stage
* ------------------------------------------------------------------------------
.SUBCKT zolp_dand2la_1 A0 A1 B0 B1 PC EVALB Z0 Z1 VDD VSS
*.PININFO A0:I A1:I B0:I B1:I PC:I EVALB:I Z0:O Z1:O VDD:B VSS:B

* Control, phi = NAND(PC, EVALB)
MNEV  PHI EVALB N2  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNPC  N2  PC    VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPPC  PHI PC    VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPEV  PHI EVALB VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1

* Evaluation foot, shared by both rails
MNF   F   PHI VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1

* True rail, A1 and B1 in series
MNA1  X1  A1  N1  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNB1  N1  B1  F   VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1

* False rail, A0 and B0 in parallel
MNA0  X0  A0  F   VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNB0  X0  B0  F   VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1

* Precharge
MPX1  X1  PHI VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPX0  X0  PHI VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1

* Full keepers, Z back to X
MNK1  X1  Z1  VSS VSS sg13_hv_nmos m=1 w=300n l=600n ng=1
MPK1  X1  Z1  VDD VDD sg13_hv_pmos m=1 w=300n l=600n ng=1
MNK0  X0  Z0  VSS VSS sg13_hv_nmos m=1 w=300n l=600n ng=1
MPK0  X0  Z0  VDD VDD sg13_hv_pmos m=1 w=300n l=600n ng=1

* Output inverters
MNZ1  Z1  X1  VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPZ1  Z1  X1  VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MNZ0  Z0  X0  VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPZ0  Z0  X0  VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
