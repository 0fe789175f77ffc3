* ------------------------------------------------------------------------------
* zolp_fill_2.cdl  Row filler, 2 sites
* ------------------------------------------------------------------------------
.SUBCKT zolp_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
