* ------------------------------------------------------------------
* predecoder.sp   2-to-4 address predecoder
* ------------------------------------------------------------------

.subckt predecoder A0 A1 Y0 Y1 Y2 Y3 VDD VSS

* complements, 0.4/0.8 um: 40 ps into 5 fF at tt (delay table, inv)
XNI0 a0_n A0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPI0 a0_n A0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XNI1 a1_n A1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPI1 a1_n A1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u

* Y0 = !A1 & !A0
XNA0 y0_n a0_n m0  VSS sg13_lv_nmos w=0.60u l=0.13u
XNB0 m0   a1_n VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPA0 y0_n a0_n VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPB0 y0_n a1_n VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNY0 Y0   y0_n VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPY0 Y0   y0_n VDD VDD sg13_lv_pmos w=0.80u l=0.13u

* Y1 = !A1 & A0
XNA1 y1_n A0   m1  VSS sg13_lv_nmos w=0.60u l=0.13u
XNB1 m1   a1_n VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPA1 y1_n A0   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPB1 y1_n a1_n VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNY1 Y1   y1_n VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPY1 Y1   y1_n VDD VDD sg13_lv_pmos w=0.80u l=0.13u

* Y2 = A1 & !A0
XNA2 y2_n a0_n m2  VSS sg13_lv_nmos w=0.60u l=0.13u
XNB2 m2   A1   VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPA2 y2_n a0_n VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPB2 y2_n A1   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNY2 Y2   y2_n VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPY2 Y2   y2_n VDD VDD sg13_lv_pmos w=0.80u l=0.13u

* Y3 = A1 & A0
XNA3 y3_n A0   m3  VSS sg13_lv_nmos w=0.60u l=0.13u
XNB3 m3   A1   VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPA3 y3_n A0   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPB3 y3_n A1   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XNY3 Y3   y3_n VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPY3 Y3   y3_n VDD VDD sg13_lv_pmos w=0.80u l=0.13u

.ends predecoder
