* ------------------------------------------------------------------
* wl_driver.sp   word-line driver with read underdrive clamp
* ------------------------------------------------------------------

.subckt wl_driver SA SB WLEN RD WL VDD VSS

* select, NAND3 of the predecoded lines and WLEN
XN1 sel_n SA   n1  VSS sg13_lv_nmos w=0.60u l=0.13u
XN2 n1    SB   n2  VSS sg13_lv_nmos w=0.60u l=0.13u
XN3 n2    WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XP1 sel_n SA   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP2 sel_n SB   VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP3 sel_n WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u

* driver, in triode against the clamp during reads
XPD WL sel_n VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2
XND WL sel_n VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* NAND3 into the driver: about 25 fF, near 110 ps at tt (delay table, nand3 20 fF)

* read clamp
* A PMOS with its gate at VSS sets the clamp current, so the read level is
* a ratio of two PMOS and no longer follows the sf and fs skew. The NMOS
* only switches it with RD. 1.1/0.26 um puts the level between 81 mV
* (ff, 1.08 V) and 126 mV (ss, 1.32 V) with a sigma near 2.5 mV; the
* minimum-length NMOS clamp alone spread from 65 to 143 mV with 7 mV sigma.
XCP cl VSS WL VDD sg13_lv_pmos w=1.10u l=0.26u
* switch, wide enough to leave the PMOS in saturation (ion table, tt)
XCN cl RD  VSS VSS sg13_lv_nmos w=0.50u l=0.13u

.ends wl_driver
