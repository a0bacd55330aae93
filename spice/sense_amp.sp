* ------------------------------------------------------------------
* sense_amp.sp   StrongARM latch, set-reset latch and output buffer
* ------------------------------------------------------------------

.subckt sense_amp BL BLB SAE RST_N Q VDD VSS

* tail
* A narrow tail keeps the pair's sources high while x1 and x2 fall, so
* the pair works at a lower overdrive and a higher gm/ID and divides the
* latch's mismatch by more (0.45 um took offset sigma at ff from 15.2 to
* 13.9 mV against 0.6 um). The drawn wiring needs 0.6 um, because at
* 0.45 um the extracted amplifier did not decide within the SAE pulse at
* ss (nominal offset +36 mV); 0.8 um left 15.5 mV at ff.
XNT tail SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* input pair
* Four fingers of 0.75 um, interdigitated, with shared diffusions (ng
* gives the drawn junctions). Every fire fills the inverted channel of
* the pair from x1, x2 and tail, so the area is energy: 3/0.26 um gives
* 4.4 mV a side (3.9 mV um over sqrt(W L)) where 8/0.26 um cost 45 fJ
* more. L = 0.26 um halves the fixed 2 nm length mismatch against 0.13 um.
XNI1 x1 BL  tail VSS sg13_lv_nmos w=3.00u l=0.26u ng=4
XNI2 x2 BLB tail VSS sg13_lv_nmos w=3.00u l=0.26u ng=4

* cross-coupled pair
* The NMOS half turns on when x1 and x2 are a Vth below VDD, while the
* pair has gained little at a bitline level near VDD, so its mismatch
* reaches the input about doubled (7.1 of 9.2 mV at 8/0.26 um, tt). With
* the energy of the pair and this half alike per um2, the half is drawn
* larger than the pair: 5/0.26 um in four fingers of 1.25 um.
* The PMOS half acts late, so L = 0.5 um costs little speed, and 0.6 um
* keeps its gate load on outn and outp small (offset sigma at ff 14.1 mV
* at 0.6 um, 13.9 mV at 0.8 um).
XNL1 outn outp x1  VSS sg13_lv_nmos w=5.00u l=0.26u ng=4
XNL2 outp outn x2  VSS sg13_lv_nmos w=5.00u l=0.26u ng=4
XPL1 outn outp VDD VDD sg13_lv_pmos w=0.60u l=0.50u
XPL2 outp outn VDD VDD sg13_lv_pmos w=0.60u l=0.50u

* reset while SAE is low
* 0.4 and 0.3 um saved only 0.7 fJ and raised offset sigma at ff by
* 0.9 mV, so these stay at their earlier widths.
XPR1 outn SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPR2 outp SAE VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPR3 x1   SAE VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPR4 x2   SAE VDD VDD sg13_lv_pmos w=0.50u l=0.13u

* output inverters, one each side, so that both outputs see the same load
* whatever the latch holds; the latch gates on them gave 30 mV of offset.
* Their gates load outn and outp on every fire, so they are small. The
* PMOS lifts about 8 fF of drawn set or reset wiring, which 0.45 um took
* 0.47 ns to do at ss. It is off in standby, so it is drawn at L = 0.18
* um: 1.4/0.18 um drives as 1/0.13 um would and leaks a third as much.
XNA1 set   outn VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPA1 set   outn VDD VDD sg13_lv_pmos w=1.40u l=0.18u
XNA2 reset outp VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPA2 reset outp VDD VDD sg13_lv_pmos w=1.40u l=0.18u
XNA3 clear RST_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA3 clear RST_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* set-reset latch: set from outn, reset from outp or RST_N low
* A read that turns Q over charges qi or qi_n and their gates, so the
* holding devices are at minimum. XNS1 and XNR1 start a decision, and
* XPR5 and XPR6 carry a read of 0; at 0.6 um they left SAE to Q at 1.6
* ns at ss, extracted. XPR6 is off in standby after a 1 and XPS3 after
* a 0, so both are drawn at L = 0.18 um, the whole qi pull-up with XPS3
* as it is out of the read path.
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
* Q is taken from qi_n, so a 1 leaves through set and qi_n alone and the
* slow three-high pull-up of qi stays out of the read path. 1 um drives
* one gate load and saved 3 fJ against 2 um.
XNO1 Q    qi_n VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPO1 Q    qi_n VDD VDD sg13_lv_pmos w=1.00u l=0.13u

.ends sense_amp
