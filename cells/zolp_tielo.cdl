* ------------------------------------------------------------------------------
* zolp_tielo.cdl  Tie-low through an NMOS held by a PMOS diode
* ------------------------------------------------------------------------------
.SUBCKT zolp_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MN0 LO GATE VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MP0 GATE GATE VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
