* ------------------------------------------------------------------------------
* zolp_tap.cdl  Substrate and NWell ties under the rails
* ------------------------------------------------------------------------------
.SUBCKT zolp_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
