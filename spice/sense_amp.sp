* ------------------------------------------------------------------
* sense_amp.sp   StrongARM latch, set-reset latch and output buffer
* ------------------------------------------------------------------

.subckt sense_amp BL BLB SAE RST_N Q VDD VSS

* tail
* 2 um resolves 100 mV in 230 ps at ss (SAE to the latch output, 0.35 ns
* budget). A narrower tail keeps the pair at a lower overdrive (gm/ID
* 1.7 /V at VGS = 1.2 V, 5.4 /V at 0.7 V; gmid table, tt, L = 0.25 um),
* but 1 um took off only 0.9 mV of offset sigma at ff and took 350 ps.
XNT tail SAE VSS VSS sg13_lv_nmos w=2.00u l=0.13u

* input pair
* Four fingers of 2 um, interdigitated. 8/0.26 um gives 2.7 mV a side
* (3.9 mV um over sqrt(W L)); L = 0.26 um halves the fixed 2 nm length
* mismatch against 0.13 um. Vth is 0.29 V at this length (vth table, tt).
XNI1 x1 BL  tail VSS sg13_lv_nmos w=8.00u l=0.26u
XNI2 x2 BLB tail VSS sg13_lv_nmos w=8.00u l=0.26u

* cross-coupled pair
* The NMOS half sets most of the offset: it turns on when x1 and x2 are
* a Vth below VDD, when the pair has gained little at a bitline level
* near VDD, so its mismatch reaches the input almost undivided (0.6/0.13
* um gave 38 of the 42 mV). 6/0.26 um in four fingers of 1.5 um gives
* 3.1 mV a side; a longer 4/0.8 um was slower and worse (20 mV at ff).
* The PMOS half at 2/0.5 um (two fingers of 1 um) gives 2.2 mV a side
* (2.2 mV um); it acts late, so its length costs little speed.
XNL1 outn outp x1  VSS sg13_lv_nmos w=6.00u l=0.26u
XNL2 outp outn x2  VSS sg13_lv_nmos w=6.00u l=0.26u
XPL1 outn outp VDD VDD sg13_lv_pmos w=2.00u l=0.50u
XPL2 outp outn VDD VDD sg13_lv_pmos w=2.00u l=0.50u

* reset while SAE is low
* Wider than before, to restore the larger latch and pair nodes well
* within the 10 ns that SAE is low at 50 MHz and to halve their share of
* the offset (2.7 mV at 0.4/0.3 um, 1.6 mV here, tt).
XPR1 outn SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPR2 outp SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPR3 x1   SAE VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPR4 x2   SAE VDD VDD sg13_lv_pmos w=0.50u l=0.13u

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
