* ------------------------------------------------------------------
* inverter_chain.sp   two inverters and no bit cell, for the ageing tests
* ------------------------------------------------------------------

.subckt chain IN OUT VDD VSS
XN1 mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 mid IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN2 OUT mid VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2 OUT mid VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends chain
