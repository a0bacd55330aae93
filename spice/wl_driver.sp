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

* driver
* The PMOS width sets the read level against the clamp, whose 0.15 um draws
* about 60 uA (ion table, tt 400 uA/um). 1.5 um centres the underdrive
* between 65 mV (sf, 1.08 V) and 143 mV (fs, 1.32 V); 1.6 um fell to 59 mV.
XPD WL sel_n VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2
XND WL sel_n VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* NAND3 into the driver: about 25 fF, near 110 ps at tt (delay table, nand3 20 fF)

* read clamp, minimum length so that it tracks the access devices
XCL WL RD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends wl_driver
