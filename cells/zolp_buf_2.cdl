* ------------------------------------------------------------------------------
* zolp_buf_2.cdl  Thick-oxide buffer, drive 2
* ------------------------------------------------------------------------------
.SUBCKT zolp_buf_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 X A VSS VSS sg13_hv_nmos m=1 w=600n l=450n ng=1
MP0 X A VDD VDD sg13_hv_pmos m=1 w=900n l=400n ng=1
MN1 Y X VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MN2 Y X VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MP1 Y X VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MP2 Y X VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
