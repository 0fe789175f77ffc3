* ------------------------------------------------------------------------------
* zolp_ac2_1.cdl  Asymmetric C-element, reset by PC
* ------------------------------------------------------------------------------
.SUBCKT zolp_ac2_1 A B PC Q VDD VSS
*.PININFO A:I B:I PC:I Q:O VDD:B VSS:B

* Enable, ENABLE = NOT PC
MNPC  ENABLE PC     VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPPC  ENABLE PC     VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1

* State node X = NOT Q, pulled down by A, B and ENABLE, up by PC alone
MNA   X      A      N1  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNB   N1     B      N2  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNE   N2     ENABLE VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPE   X      ENABLE VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1

* Weak keeper, Q back to X
MNK   X      Q      VSS VSS sg13_hv_nmos m=1 w=300n l=600n ng=1
MPK   X      Q      VDD VDD sg13_hv_pmos m=1 w=300n l=600n ng=1

* Output inverter
MNQ   Q      X      VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPQ   Q      X      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
