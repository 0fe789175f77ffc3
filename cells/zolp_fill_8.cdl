* ------------------------------------------------------------------------------
* zolp_fill_8.cdl  Row filler, 8 sites
* ------------------------------------------------------------------------------
.SUBCKT zolp_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
