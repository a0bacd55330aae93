* ------------------------------------------------------------------
* sense_amp.sp   StrongARM latch, set-reset latch and output buffer
* ------------------------------------------------------------------

.subckt sense_amp BL BLB SAE RST_N Q VDD VSS

* tail, twice the minimum current of the pair at full gate drive
XNT tail SAE VSS VSS sg13_lv_nmos w=1.50u l=0.13u

* input pair
* L = 0.26 um keeps the fixed length mismatch of the kit small, and
* W = 1.5 um puts the pair's offset sigma near 9 mV (3.9 mV um over
* sqrt(W L) each side). Vth is 0.29 V at this length (vth table, tt).
XNI1 x1 BL  tail VSS sg13_lv_nmos w=1.50u l=0.26u
XNI2 x2 BLB tail VSS sg13_lv_nmos w=1.50u l=0.26u

* cross-coupled pair, 0.6 um: regeneration near 30 ps at tt (delay table, inv 2 fF)
XNL1 outn outp x1  VSS sg13_lv_nmos w=0.60u l=0.13u
XNL2 outp outn x2  VSS sg13_lv_nmos w=0.60u l=0.13u
XPL1 outn outp VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPL2 outp outn VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* reset while SAE is low
XPR1 outn SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPR2 outp SAE VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPR3 x1   SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPR4 x2   SAE VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output inverters, one each side, so that both outputs see the same load
* whatever the latch holds; the latch gates on them gave 30 mV of offset
XNA1 set   outn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA1 set   outn VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA2 reset outp VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA2 reset outp VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA3 clear RST_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA3 clear RST_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* set-reset latch: set from outn, reset from outp or RST_N low
XNS1 qi   reset VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNS2 qi   clear VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNS3 qi   qi_n  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPS1 qi   reset ms1 VDD sg13_lv_pmos w=0.90u l=0.13u
XPS2 ms1  clear ms2 VDD sg13_lv_pmos w=0.90u l=0.13u
XPS3 ms2  qi_n  VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XNR1 qi_n set   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNR2 qi_n qi    VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR5 qi_n set   mr1 VDD sg13_lv_pmos w=0.60u l=0.13u
XPR6 mr1  qi    VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* output buffer
XNO1 qo_n qi   VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPO1 qo_n qi   VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XNO2 Q    qo_n VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XPO2 Q    qo_n VDD VDD sg13_lv_pmos w=2.00u l=0.13u

.ends sense_amp
