* ------------------------------------------------------------------------------
* zolp_dly4_1.cdl  Enable delay, four inverters
* ------------------------------------------------------------------------------
.SUBCKT zolp_dly4_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* Pull-down, A to N1 to N2 to N3 to Y
MN1   N1     A      VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MN2   N2     N1     VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MN3   N3     N2     VSS VSS sg13_hv_nmos m=1 w=300n l=450n ng=1
MN4   Y      N3     VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1

* Pull-up
MP1   N1     A      VDD VDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MP2   N2     N1     VDD VDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MP3   N3     N2     VDD VDD sg13_hv_pmos m=1 w=300n l=400n ng=1
MP4   Y      N3     VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
