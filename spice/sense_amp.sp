* ------------------------------------------------------------------
* sense_amp.sp   StrongARM latch, set-reset latch and output inverter
* ------------------------------------------------------------------

.subckt sense_amp BL BLB SAE RST_N Q VDD VSS

* ==================================================================
* StrongARM latch
* ==================================================================

* tail
XNT tail SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2

* input pair
* Two fingers of 1.2 um, one in each core strip. Every fire refills the
* pair's channel charge from x1, x2 and tail, so the area is set by the
* offset row. Lighter outn and outp wiring raised the offset, and
* 2.0 um with a 3.2 um latch gave 14.1 mV at ff, 2.2/3.6 um 12.5 mV.
* 2.4/4.0 um keeps 10.6 mV for 3.5 fJ a fire more. L = 0.26 um halves
* the fixed length mismatch against 0.13 um.
XNI1 x1 BL  tail VSS sg13_lv_nmos w=2.40u l=0.26u ng=2
XNI2 x2 BLB tail VSS sg13_lv_nmos w=2.40u l=0.26u ng=2

* cross-coupled pair
* The NMOS half turns on while the pair has gained little at a common
* mode near VDD, so its mismatch reaches the input about doubled, and
* it stays larger than the pair.
XNL1 outn outp x1  VSS sg13_lv_nmos w=4.00u l=0.26u ng=2
XNL2 outp outn x2  VSS sg13_lv_nmos w=4.00u l=0.26u ng=2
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

* set and reset inverters
* One each side, so outn and outp see the same load whatever the latch
* holds. The PMOS lifts the set or reset wiring and is off in standby,
* so it is drawn at L = 0.18 um, where 1.4 um drives as 1.0/0.13 um
* would and leaks a third as much.
XNA1 set   outn VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPA1 set   outn VDD VDD sg13_lv_pmos w=1.40u l=0.18u
XNA2 reset outp VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPA2 reset outp VDD VDD sg13_lv_pmos w=1.40u l=0.18u

* RST_N inverter
XNA3 clear RST_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA3 clear RST_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* set-reset latch: qi = NOR(reset, clear, qi_n), qi_n = NOR(set, qi)
* XNS1 and XNR1 start a decision and XPR5/XPR6 carry a read of 0. At
* 0.6 um they left SAE to Q at 1.6 ns at ss, extracted. XPR6 is off in
* standby after a 1 and XPS3 after a 0, so both are drawn at L = 0.18 um.
XNS1 qi   reset VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XNS2 qi   clear VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNS3 qi   qi_n  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPS1 qi   reset ms1 VDD sg13_lv_pmos w=0.45u l=0.18u
XPS2 ms1  clear ms2 VDD sg13_lv_pmos w=0.45u l=0.18u
XPS3 ms2  qi_n  VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XNR1 qi_n set   VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XNR2 qi_n qi    VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPR5 qi_n set   mr1 VDD sg13_lv_pmos w=1.00u l=0.13u
XPR6 mr1  qi    VDD VDD sg13_lv_pmos w=1.00u l=0.18u

* output inverter
* Q comes from qi_n, so a 1 leaves through set and qi_n alone and the
* slow three-high pull-up of qi stays out of the read path.
XNO1 Q    qi_n VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPO1 Q    qi_n VDD VDD sg13_lv_pmos w=1.00u l=0.13u

.ends sense_amp
