* ------------------------------------------------------------------------------
* zolp_fill_4.cdl  Row filler, 4 sites
* ------------------------------------------------------------------------------
.SUBCKT zolp_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
