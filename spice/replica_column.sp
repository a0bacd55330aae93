* ------------------------------------------------------------------
* replica_column.sp   replica bitline with k = 4 cells reading 0
* ------------------------------------------------------------------

.subckt replica_column RBL RWL VDD VSS

* replica cells, storage tied to read 0
* Four cells give a split of (VDD - Vtrip) / 4 on a data bitline when the
* detector trips, near 150 mV at 1.2 V.
XPG0 RBL RWL q0  VSS sg13_lv_nmos w=0.25u l=0.13u
XPD0 q0  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPU0 q0  VDD VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPH0 VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XPG1 RBL RWL q1  VSS sg13_lv_nmos w=0.25u l=0.13u
XPD1 q1  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPU1 q1  VDD VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPH1 VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XPG2 RBL RWL q2  VSS sg13_lv_nmos w=0.25u l=0.13u
XPD2 q2  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPU2 q2  VDD VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPH2 VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XPG3 RBL RWL q3  VSS sg13_lv_nmos w=0.25u l=0.13u
XPD3 q3  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPU3 q3  VDD VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XPH3 VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u

* dummy cells, word line at VSS, for the junctions of a data bitline
XDG4  RBL VSS d4  VSS sg13_lv_nmos w=0.25u l=0.13u
XDD4  d4  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG5  RBL VSS d5  VSS sg13_lv_nmos w=0.25u l=0.13u
XDD5  d5  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG6  RBL VSS d6  VSS sg13_lv_nmos w=0.25u l=0.13u
XDD6  d6  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG7  RBL VSS d7  VSS sg13_lv_nmos w=0.25u l=0.13u
XDD7  d7  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG8  RBL VSS d8  VSS sg13_lv_nmos w=0.25u l=0.13u
XDD8  d8  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG9  RBL VSS d9  VSS sg13_lv_nmos w=0.25u l=0.13u
XDD9  d9  VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG10 RBL VSS d10 VSS sg13_lv_nmos w=0.25u l=0.13u
XDD10 d10 VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG11 RBL VSS d11 VSS sg13_lv_nmos w=0.25u l=0.13u
XDD11 d11 VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG12 RBL VSS d12 VSS sg13_lv_nmos w=0.25u l=0.13u
XDD12 d12 VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG13 RBL VSS d13 VSS sg13_lv_nmos w=0.25u l=0.13u
XDD13 d13 VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG14 RBL VSS d14 VSS sg13_lv_nmos w=0.25u l=0.13u
XDD14 d14 VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XDG15 RBL VSS d15 VSS sg13_lv_nmos w=0.25u l=0.13u
XDD15 d15 VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u

* dummy row on RWL: 24 more access gates make the 32 of a data word line,
* half over a conducting channel as in the cells that hold 0
XRA0  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA1  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA2  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA3  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA4  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA5  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA6  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA7  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA8  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA9  VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA10 VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRA11 VSS RWL VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XRB0  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB1  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB2  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB3  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB4  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB5  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB6  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB7  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB8  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB9  VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB10 VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u
XRB11 VDD RWL VDD VSS sg13_lv_nmos w=0.25u l=0.13u

* column periphery on RBL: sense-amplifier input, write-driver and
* equaliser junctions, all held off
XLS VSS   RBL  VSS VSS sg13_lv_nmos w=1.50u l=0.26u
XLN RBL   VSS  VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XLP RBL   VDD  VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XLE RBL   VDD  VDD VDD sg13_lv_pmos w=0.40u l=0.13u

.ends replica_column
