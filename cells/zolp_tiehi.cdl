* ------------------------------------------------------------------------------
* zolp_tiehi.cdl  Tie-high through a PMOS held by an NMOS diode
* ------------------------------------------------------------------------------
.SUBCKT zolp_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 GATE GATE VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MP0 HI GATE VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
