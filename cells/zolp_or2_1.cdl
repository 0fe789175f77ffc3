* ------------------------------------------------------------------------------
* zolp_or2_1.cdl  Completion OR2, NOR2 into an inverter
* ------------------------------------------------------------------------------
.SUBCKT zolp_or2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* NOR2, X = NOT (A OR B)
MNA   X   A   VSS VSS sg13_hv_nmos m=1 w=600n l=450n ng=1
MNB   X   B   VSS VSS sg13_hv_nmos m=1 w=600n l=450n ng=1
MPA   N1  A   VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPB   X   B   N1  VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1

* Output inverter
MNY   Y   X   VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPY   Y   X   VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
