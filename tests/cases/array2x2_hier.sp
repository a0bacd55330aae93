* ------------------------------------------------------------------
* array2x2_hier.sp   hierarchical 2 x 2 bit-cell array for the ageing tests
* ------------------------------------------------------------------

* devices shuffled, drain and source swapped on X3, X4 and X5
.subckt bitcell BL BLB WL VDD VSS
X3 VDD qb q VDD sg13_lv_pmos W=0.15U L=0.13U
X1 BLB WL qb VSS sg13_lv_nmos w=0.2u l=0.13u
X6 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 qb q VDD VDD sg13_lv_pmos
+ w=0.15u l=0.13u
X4 q WL BL VSS sg13_lv_nmos w=0.2u l=0.13u
X5 VSS qb q VSS sg13_lv_nmos w = 0.3u l = 0.13u
.ends bitcell

.subckt array2x2 BL0 BL1 BLB0 BLB1 WL0 WL1 VDD VSS
Xr0c0 BL0 BLB0 WL0 VDD VSS bitcell
Xr0c1 BL1 BLB1 WL0 VDD VSS bitcell
Xr1c0 BL0 BLB0 WL1 VDD VSS bitcell
* mirrored cell, its own q node sits on BLB1
Xr1c1 BLB1 BL1 WL1 VDD VSS bitcell
.ends array2x2
