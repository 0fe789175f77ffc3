* ------------------------------------------------------------------------------
* zolp_fill_1.cdl  Row filler, 1 site
* ------------------------------------------------------------------------------
.SUBCKT zolp_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
