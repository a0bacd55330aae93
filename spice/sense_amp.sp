* ------------------------------------------------------------------
* sense_amp.sp   StrongARM latch with a state-gated output latch
* ------------------------------------------------------------------

.subckt sense_amp BL BLB SAE RST_N Q VDD VSS

* ==================================================================
* StrongARM latch
* ==================================================================

* tail
XNT tail SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2

* input pair
* Sized for a split of 120 mV or more at SAE rather than the old 15 mV
* budget against a 0.8 V split. Every fire refills the pair's channel
* charge from x1, x2 and tail, so the area is set by the offset row and
* no larger. L = 0.26 um halves the fixed length mismatch of 0.13 um.
XNI1 x1 BL  tail VSS sg13_lv_nmos w=1.50u l=0.26u ng=2
XNI2 x2 BLB tail VSS sg13_lv_nmos w=1.50u l=0.26u ng=2

* cross-coupled pair
* The NMOS half turns on while the pair has gained little at a common
* mode near VDD, so its mismatch reaches the input about doubled, and
* it stays larger than the pair.
XNL1 outn outp x1  VSS sg13_lv_nmos w=2.50u l=0.26u ng=2
XNL2 outp outn x2  VSS sg13_lv_nmos w=2.50u l=0.26u ng=2
XPL1 outn outp VDD VDD sg13_lv_pmos w=0.60u l=0.50u ng=2
XPL2 outp outn VDD VDD sg13_lv_pmos w=0.60u l=0.50u ng=2

* reset while SAE is low
XPR1 outn SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPR2 outp SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPR3 x1   SAE VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPR4 x2   SAE VDD VDD sg13_lv_pmos w=0.50u l=0.13u

* ==================================================================
* Output latch
* ==================================================================

* set and reset, gated by the held state
* set = NOR(outn, qi) and reset = NOR(outp, qi_n), so a fire that
* repeats the held bit moves neither line. Each pulse ends when the
* far side of the latch has turned (qi or qi_n high), which is after
* the near side holds, so the latch cannot fall back.
* The armed side loads its latch output more than the idle side and
* pulls the offset towards the held bit, so the outn and outp gates sit
* on the VDD side of the stack (19.7 mV at tt in the schematic with them
* next to set, 7.1 mV as drawn). XPA2 and XPA4 are wide because set and
* reset cross the logic strips.
XNA1 set   outn VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNA2 set   qi   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA1 ma    outn VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA2 set   qi   ma  VDD sg13_lv_pmos w=1.20u l=0.13u
XNA3 reset outp VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNA4 reset qi_n VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA3 mb    outp VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPA4 reset qi_n mb  VDD sg13_lv_pmos w=1.20u l=0.13u

* RST_N inverter
XNA5 clear RST_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA5 clear RST_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* set-reset latch: qi = NOR(reset, clear, qi_n), qi_n = NOR(set, qi)
* XPS3 is off in standby after a 0 and XPR6 after a 1, so the qi
* pull-up is drawn at L = 0.18 um against leakage.
XNS1 qi   reset VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XNS2 qi   clear VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNS3 qi   qi_n  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPS1 qi   reset ms1 VDD sg13_lv_pmos w=0.45u l=0.18u
XPS2 ms1  clear ms2 VDD sg13_lv_pmos w=0.45u l=0.18u
XPS3 ms2  qi_n  VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XNR1 qi_n set   VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XNR2 qi_n qi    VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR5 qi_n set   mr1 VDD sg13_lv_pmos w=0.80u l=0.13u
XPR6 mr1  qi    VDD VDD sg13_lv_pmos w=0.80u l=0.18u

* output inverter
* Q comes from qi_n, so a 1 leaves through set and qi_n alone and the
* slow three-high pull-up of qi stays out of the read path.
XNO1 Q    qi_n VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPO1 Q    qi_n VDD VDD sg13_lv_pmos w=1.00u l=0.13u

.ends sense_amp
