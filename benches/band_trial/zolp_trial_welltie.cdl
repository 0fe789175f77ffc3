* ------------------------------------------------------------------------------
* zolp_trial_welltie.cdl  Domino rail, well-tie band, NMOS W 1.28
* ------------------------------------------------------------------------------
.SUBCKT zolp_trial_welltie PHI A1 B1 Z VDD VSS
*.PININFO PHI:I A1:I B1:I Z:O VDD:B VSS:B

* Precharge and evaluation foot
MP0 X  PHI VDD VDD sg13_hv_pmos m=1 w=1.0u  l=400n ng=1
MN0 F  PHI VSS VSS sg13_hv_nmos m=1 w=1.28u l=450n ng=1

* True-rail stack, A1 over B1
MN1 N  B1  F   VSS sg13_hv_nmos m=1 w=1.28u l=450n ng=1
MN2 X  A1  N   VSS sg13_hv_nmos m=1 w=1.28u l=450n ng=1

* Full keeper
MP1 X  Z   VDD VDD sg13_hv_pmos m=1 w=300n  l=600n ng=1
MN3 X  Z   VSS VSS sg13_hv_nmos m=1 w=300n  l=600n ng=1

* Output inverter
MP2 Z  X   VDD VDD sg13_hv_pmos m=1 w=1.5u  l=400n ng=1
MN4 Z  X   VSS VSS sg13_hv_nmos m=1 w=1.28u l=450n ng=1
.ENDS
