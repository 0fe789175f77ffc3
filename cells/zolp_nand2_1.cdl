* ------------------------------------------------------------------------------
* zolp_nand2_1.cdl  Two-input NAND, drive 1
* ------------------------------------------------------------------------------
.SUBCKT zolp_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* Pull-down, A and B in series
MNA   Y      A      M1  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNB   M1     B      VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1

* Pull-up, A and B in parallel
MPA   Y      A      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPB   Y      B      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
