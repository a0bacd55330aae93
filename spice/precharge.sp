* ------------------------------------------------------------------
* precharge.sp   bitline precharge and equaliser
* ------------------------------------------------------------------

.subckt precharge PRE_N BL BLB VDD VSS

* precharge, restores a full-swing bitline within 1 ns at ss
* (ion table, ss PMOS 122 uA/um: 0.8 um gives 100 uA into 25 fF)
XPBL BL  PRE_N VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XPBB BLB PRE_N VDD VDD sg13_lv_pmos w=0.80u l=0.13u

* equaliser
XPEQ BL  PRE_N BLB VDD sg13_lv_pmos w=0.40u l=0.13u

.ends precharge
