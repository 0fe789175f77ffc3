* ------------------------------------------------------------------------------
* zolp_nand3_1.cdl  Three-input NAND, drive 1
* ------------------------------------------------------------------------------
.SUBCKT zolp_nand3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B

* Pull-down, A, B and C in series
MNA   Y      A      M1  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNB   M1     B      M2  VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1
MNC   M2     C      VSS VSS sg13_hv_nmos m=1 w=1.0u l=450n ng=1

* Pull-up, A, B and C in parallel
MPA   Y      A      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPB   Y      B      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
MPC   Y      C      VDD VDD sg13_hv_pmos m=1 w=1.5u l=400n ng=1
.ENDS
