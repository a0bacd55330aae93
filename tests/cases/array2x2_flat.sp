* ------------------------------------------------------------------
* array2x2_flat.sp   flat 2 x 2 bit-cell array for the ageing tests
* ------------------------------------------------------------------

* devices shuffled, drain and source swapped in places, parasitics mixed in
.subckt array2x2 BL0 BL1 BLB0 BLB1 WL0 WL1 VDD VSS
XM1  n8 n7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM2  VDD n2 n1 VDD sg13_lv_pmos w=0.15u l=0.13u
XM3  BLB1 WL1 n12 VSS sg13_lv_nmos w=0.2u l=0.13u
XM4  xr0c1_qb xr0c1_q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
C1   BL0 VSS 1.2f
XM5  n1 WL0 BL0 VSS sg13_lv_nmos w=0.2u l=0.13u
XM6  xr1c1_q n12 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM7  xr0c1_q xr0c1_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM8  VDD n7 n8 VDD sg13_lv_pmos w=0.15u l=0.13u
XM9  BL0 WL1 n7 VSS sg13_lv_nmos w=0.2u l=0.13u
XM10 VSS n12 xr1c1_q VSS sg13_lv_nmos w=0.3u l=0.13u
XM11 n2 n1 VDD VDD sg13_lv_pmos W=0.15U L=0.13U
XM12 xr0c1_qb WL0 BLB1 VSS sg13_lv_nmos w=0.2u l=0.13u
XM13 VDD xr0c1_qb xr0c1_q VDD
+ sg13_lv_pmos w=0.15u l=130n
XM14 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM15 BL1 WL1 xr1c1_q VSS sg13_lv_nmos w=0.2u l=0.13u
C2   n7 VSS 0.1f $ storage node
XM16 xr0c1_qb xr0c1_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM17 VDD xr1c1_q n12 VDD sg13_lv_pmos w = 0.15u l = 0.13u
XM18 BLB0 WL0 n2 VSS sg13_lv_nmos w=0.2u l=0.13u
XM19 n7 n8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM20 BL1 WL0 xr0c1_q VSS sg13_lv_nmos w=0.2u l=0.13u
XM21 n7 n8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM22 n12 xr1c1_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM23 n8 WL1 BLB0 VSS sg13_lv_nmos w=0.2u l=0.13u
XM24 n1 n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C3   BLB1 VSS 1.2f
.ends array2x2
