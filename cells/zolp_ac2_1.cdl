* ------------------------------------------------------------------------------
* zolp_ac2_1.cdl  Asymmetric C-element with set and delayed enable
* ------------------------------------------------------------------------------
.SUBCKT zolp_ac2_1 A B PC S Q VDD VSS
*.PININFO A:I B:I PC:I S:I Q:O VDD:B VSS:B

* Delayed PC, PCD falls two small inverters after PC
MND1  N1     PC     VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MPD1  N1     PC     VDD VDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MND2  PCD    N1     VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MPD2  PCD    N1     VDD VDD sg13_hv_pmos m=1 w=300n l=400n ng=1

* Set enable, ENABLE = NOR(PC, PCD, S). No NMOS on PCD, so ENABLE floats
* low between PC falling and PCD falling
MNEP  ENABLE PC     VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNES  ENABLE S      VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MPES  E1     S      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPED  E2     PCD    E1  VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPEP  ENABLE PC     E2  VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1

* State node X = NOT state, pulled down by A, B and ENABLE, up while ENABLE is low
MNA   X      A      M1  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNB   M1     B      M2  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNE   M2     ENABLE VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPE   X      ENABLE VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1

* Weak keeper, fed from its own inverter XB = NOT X. Fed from Q, which S
* forces high, it flipped the cleared state when S fell with PC low
MNX   XB     X      VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MPX   XB     X      VDD VDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MNK   X      XB     VSS VSS sg13_hv_nmos m=1 w=300n l=600n ng=1
MPK   X      XB     VDD VDD sg13_hv_pmos m=1 w=300n l=600n ng=1

* Output Q = S OR state = NAND(X, SB)
MNS   SB     S      VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MPS   SB     S      VDD VDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MNQ   Q      X      M3  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNQS  M3     SB     VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MPQ   Q      X      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPQS  Q      SB     VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
