* ------------------------------------------------------------------
* write_driver.sp   full-swing driver on both bitlines
* ------------------------------------------------------------------

.subckt write_driver DIN WR BL BLB VDD VSS

* complements, 0.3/0.6 um into the 1 um stack gates: 35 ps at tt (delay table, inv 5 fF)
XNDI din_n DIN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPDI din_n DIN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNWR wr_n  WR  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPWR wr_n  WR  VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* BL: VDD for DIN = 1, VSS for DIN = 0
* The pull-down stacks are sized to take a bitline to VSS well inside the
* word-line rise: two 1 um devices in series give about 200 uA at tt (ion
* table, 400 uA/um), 25 fF through 1.2 V in 0.15 ns. The pull-ups only hold
* the other bitline at VDD.
XNB1 BL  WR    nb  VSS sg13_lv_nmos w=1.00u l=0.13u
XNB2 nb  din_n VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XPB1 BL  wr_n  pb  VDD sg13_lv_pmos w=1.00u l=0.13u
XPB2 pb  din_n VDD VDD sg13_lv_pmos w=1.00u l=0.13u

* BLB: the complement
XNC1 BLB WR    nc  VSS sg13_lv_nmos w=1.00u l=0.13u
XNC2 nc  DIN   VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XPC1 BLB wr_n  pc  VDD sg13_lv_pmos w=1.00u l=0.13u
XPC2 pc  DIN   VDD VDD sg13_lv_pmos w=1.00u l=0.13u

.ends write_driver
