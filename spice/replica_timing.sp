* ------------------------------------------------------------------
* replica_timing.sp   replica word line, detector and access phases
* ------------------------------------------------------------------

.subckt replica_timing CLK RST_N ACC WEQ RD RBL RWL WLEN WR PRE_N SAE DONE VDD VSS

* WLEN delay, eight stages against the predecoder's three, 25 to 35 ps a
* stage at tt (delay table, inv 2 to 5 fF)
* RD must lead WLEN by 0.2 ns at ff and 1.32 V. Four stages gave 0.199 ns,
* and six fell to 0.217 ns once RD drove the clamp switches and its wire.
XNA1 acc_1 ACC   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA1 acc_1 ACC   VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA2 acc_2 acc_1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA2 acc_2 acc_1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA3 acc_3 acc_2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA3 acc_3 acc_2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA4 acc_4 acc_3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA4 acc_4 acc_3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA5 acc_5 acc_4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA5 acc_5 acc_4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA6 acc_6 acc_5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA6 acc_6 acc_5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA7 acc_7 acc_6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA7 acc_7 acc_6 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNA8 acc_8 acc_7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA8 acc_8 acc_7 VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* WLEN = delayed ACC and RST_N
* A read also ends through ACC, not at SAE. Closed at SAE, the word line
* never reached its clamp level (175 mV below VDD at tt), and the
* underdrive rows judge the level held in the 0.4 ns before WLEN falls.
* RST_N enters after the delay, so that a reset in a write drops the word
* line at once and the address flops can be cleared behind it.
XNW1 wlen_n acc_8 mw1 VSS sg13_lv_nmos w=0.60u l=0.13u
XNW2 mw1    RST_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPW1 wlen_n acc_8 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPW2 wlen_n RST_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNW3 WLEN   wlen_n VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XPW3 WLEN   wlen_n VDD VDD sg13_lv_pmos w=2.00u l=0.13u

* replica word-line driver, a copy of wl_driver selected by RD
* RWL starts from acc_6, four stages and the WLEN net ahead of the data
* word lines. The lead takes up most of the detector-to-SAE delay, so
* that the split at SAE follows the replica cells rather than the logic.
* Started from WLEN the split was 0.8 V at tt. From acc_8 it was 450 mV
* at tt and 515 mV at ff once SAE carried the drawn amplifiers.
* sae_n closes RWL at SAE.
XNR1 rsel_n RD    nr1 VSS sg13_lv_nmos w=0.60u l=0.13u
XNR2 nr1    sae_n nr2 VSS sg13_lv_nmos w=0.60u l=0.13u
XNR3 nr2    acc_6 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPR1 rsel_n RD    VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPR2 rsel_n sae_n VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPR3 rsel_n acc_6 VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPRD RWL rsel_n VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2
XNRD RWL rsel_n VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XNRP rcl VSS RWL VDD sg13_lv_pmos w=1.10u l=0.26u
XNRC rcl RD  VSS VSS sg13_lv_nmos w=0.50u l=0.13u

* RBL precharge, off while RWL is up or ACC is high
* Its gate follows the driver's input, not RWL itself: on RWL it stayed on
* through the first half of the rise and fought the replica cells. ACC
* keeps RBL low until the logic has cleared it, so that DONE cannot end
* before ACC falls now that RWL closes at SAE.
XNRS rbl_hold rsel_n ms1 VSS sg13_lv_nmos w=0.40u l=0.13u
XNRT ms1      acc_1  VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XPRS rbl_hold rsel_n VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPRT rbl_hold acc_1  VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPRB RBL rbl_hold VDD VDD sg13_lv_pmos w=0.50u l=0.13u

* detector, skewed to trip high and rise fast (vth table)
XNDT det RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPDT det RBL VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* read done: det and ACC
* RD is left out because RBL falls only in a read, and the NAND2 is a
* stack shorter on the path to SAE.
XNS1 rdone_n det mrs1 VSS sg13_lv_nmos w=1.00u l=0.13u
XNS2 mrs1    ACC VSS  VSS sg13_lv_nmos w=1.00u l=0.13u
XPS1 rdone_n det VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XPS2 rdone_n ACC VDD VDD sg13_lv_pmos w=0.40u l=0.13u

* write done: CLK low and WEQ and ACC
XNCK clk_n CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPCK clk_n CLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNT1 wdone_n clk_n mwd1 VSS sg13_lv_nmos w=0.60u l=0.13u
XNT2 mwd1    WEQ   mwd2 VSS sg13_lv_nmos w=0.60u l=0.13u
XNT3 mwd2    ACC   VSS  VSS sg13_lv_nmos w=0.60u l=0.13u
XPT1 wdone_n clk_n VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPT2 wdone_n WEQ   VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPT3 wdone_n ACC   VDD VDD sg13_lv_pmos w=0.40u l=0.13u

* DONE, a pulse that ends when ACC is cleared
XND1 DONE rdone_n mdn VSS sg13_lv_nmos w=0.50u l=0.13u
XND2 mdn  wdone_n VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPD1 DONE rdone_n VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XPD2 DONE wdone_n VDD VDD sg13_lv_pmos w=0.50u l=0.13u

* SAE latch, set by the read done and cleared while CLK or RST_N is low
* RST_N clears it as well, because the amplifiers' set line holds Q at 1
* for as long as SAE stays high after a read.
XNE1 sae_i rdone_n me1 VSS sg13_lv_nmos w=1.00u l=0.13u
XNE2 me1   sae_b   VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XPE1 sae_i rdone_n VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XPE2 sae_i sae_b   VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XNE3 sae_b CLK     me2 VSS sg13_lv_nmos w=0.75u l=0.13u
XNE4 me2   sae_i   me3 VSS sg13_lv_nmos w=0.75u l=0.13u
XNE7 me3   RST_N   VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XPE3 sae_b CLK     VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPE4 sae_b sae_i   VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XPE7 sae_b RST_N   VDD VDD sg13_lv_pmos w=0.40u l=0.13u

* SAE buffer, stage effort near 4 by logical effort
* The load is taken as 16 amplifiers of 2.8 um of gate each (tail and four
* reset PMOS) and 15 fF of wire, about 70 fF. A resized amplifier needs only
* XNE5, XPE5, XNE6 and XPE6 scaled with it.
XNE5 sae_n sae_i VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XPE5 sae_n sae_i VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XNE6 SAE   sae_n VSS VSS sg13_lv_nmos w=3.00u l=0.13u
XPE6 SAE   sae_n VDD VDD sg13_lv_pmos w=6.00u l=0.13u

* WR = WEQ and (ACC or WLEN) and PRE_N, so the drivers hold until the word
* line closes, and start only once the precharge is off
* WR and PRE_N used to switch on the same stage after ACC, and every write
* began with a crowbar through the precharge and the write driver.
XNQ1 weq_n WEQ VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPQ1 weq_n WEQ VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* PRE_N sensed high, trip point raised by a weak NMOS (vth table)
XNQ2 pre_lo PRE_N VSS VSS sg13_lv_nmos w=0.15u l=0.26u
XPQ2 pre_lo PRE_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNO1 idle ACC  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNO2 idle WLEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPO1 idle ACC  mo1 VDD sg13_lv_pmos w=1.00u l=0.13u
XPO2 mo1  WLEN VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XNO3 wr_i idle   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNO4 wr_i weq_n  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNO7 wr_i pre_lo VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPO3 wr_i idle   mo2 VDD sg13_lv_pmos w=1.50u l=0.13u
XPO4 mo2  weq_n  mo3 VDD sg13_lv_pmos w=1.50u l=0.13u
XPO7 mo3  pre_lo VDD VDD sg13_lv_pmos w=1.50u l=0.13u
XNO5 wr_n wr_i VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XPO5 wr_n wr_i VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XNO6 WR   wr_n VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XPO6 WR   wr_n VDD VDD sg13_lv_pmos w=4.00u l=0.13u

* word-line tail, WLEN held eight stages more on its fall
* Four stages left the extracted word line at 10.9% of VDD when the
* precharge turned on at ff and 1.32 V.
XNL1 wl_1 WLEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL1 wl_1 WLEN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNL2 wl_2 wl_1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL2 wl_2 wl_1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNL3 wl_3 wl_2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL3 wl_3 wl_2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNL4 wl_4 wl_3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL4 wl_4 wl_3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNL5 wl_5 wl_4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL5 wl_5 wl_4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNL6 wl_6 wl_5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL6 wl_6 wl_5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNL7 wl_7 wl_6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL7 wl_7 wl_6 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNL8 wl_8 wl_7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPL8 wl_8 wl_7 VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* PRE_N buffer into 48 um of precharge gates, about 60 fF: 2/4 um final stage,
* near 60 ps at tt (delay table: inv_x2 gives 97 ps into 50 fF, and this stage
* is twice as wide)
* PRE_N = ACC or WLEN or the tail: precharge stays off until the word
* line is below 10% of VDD
XNP1 pre_i ACC  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNP2 pre_i WLEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNP3 pre_i wl_8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPP1 pre_i ACC  mp1 VDD sg13_lv_pmos w=1.20u l=0.13u
XPP2 mp1   WLEN mp2 VDD sg13_lv_pmos w=1.20u l=0.13u
XPP3 mp2   wl_8 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNP4 pre_1 pre_i VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPP4 pre_1 pre_i VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNP5 pre_2 pre_1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XPP5 pre_2 pre_1 VDD VDD sg13_lv_pmos w=1.60u l=0.13u
XNP6 PRE_N pre_2 VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XPP6 PRE_N pre_2 VDD VDD sg13_lv_pmos w=4.00u l=0.13u

.ends replica_timing
