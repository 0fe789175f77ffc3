* ------------------------------------------------------------------------------
* zolp_c2_2.cdl  Muller C-element, PMOS stack in two fingers
* ------------------------------------------------------------------------------
.SUBCKT zolp_c2_2 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B

* State node X = NOT Q, pulled down by A and B, up by NOT A and NOT B
MNA   X   A   N1  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNB   N1  B   VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1

* Pull-up in two fingers, each a series pair with its own inner node
MPA1  X   A   P1  VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPB1  P1  B   VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPA2  X   A   P2  VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPB2  P2  B   VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1

* Weak keeper, Q back to X
MNK   X   Q   VSS VSS sg13_hv_nmos m=1 w=300n l=600n ng=1
MPK   X   Q   VDD VDD sg13_hv_pmos m=1 w=300n l=600n ng=1

* Output inverter
MNQ   Q   X   VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPQ   Q   X   VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
