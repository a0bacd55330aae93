* wl_level: selected word-line level in reads and writes through the control path

* ------------------------------------------------------------------
* wl_level.sp   word-line level through the control path
* ------------------------------------------------------------------

.include ../spice/row_decoder.sp
.include ../build/rtl/sram_ctrl.sp
.include ../spice/wl_driver.sp
.include ../spice/predecoder.sp
.include ../spice/replica_timing.sp
.include ../spice/replica_column.sp
.include ../spice/bitcell.sp
.include ../spice/array16x16.sp
.include ../spice/precharge.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param period=20n

* supplies: the stimulus buffers have their own
VDD  vdd  0 {vdd}
VIO  vio  0 {vdd}

* ==================================================================
* Stimulus: read, write, read, write on row 5 at 50 MHz
* ==================================================================

VCLK s_clk  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+                 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
VRST s_rst  0 pwl(0 0 3n 0 3.1n {vdd})
VCE  s_ce   0 pwl(0 {vdd} 85n {vdd} 85.1n 0)
VWE  s_we   0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
VA0  s_a0   0 {vdd}
VA1  s_a1   0 0
VA2  s_a2   0 {vdd}
VA3  s_a3   0 0

XBCLK clk   s_clk vio 0 sg13g2_buf_2
XBRST rst_n s_rst vio 0 sg13g2_buf_2
XBCE  ce    s_ce  vio 0 sg13g2_buf_2
XBWE  we    s_we  vio 0 sg13g2_buf_2
XBA0  a0    s_a0  vio 0 sg13g2_buf_2
XBA1  a1    s_a1  vio 0 sg13g2_buf_2
XBA2  a2    s_a2  vio 0 sg13g2_buf_2
XBA3  a3    s_a3  vio 0 sg13g2_buf_2

* ==================================================================
* Control path
* ==================================================================

XCTRL clk rst_n ce we a0 a1 a2 a3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 done wlen
+     aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+     weq rd acc vdd 0 sram_ctrl
XRT clk rst_n acc weq rd rbl rwl wlen wr pre_n sae done vdd 0 replica_timing
XRC rbl rwl vdd 0 replica_column
XDEC aq0 aq1 aq2 aq3 wlen rd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+    vdd 0 row_decoder

* ==================================================================
* Array, row 5 selected, with its precharge
* ==================================================================

XARR bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+    blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array16x16
XP0  pre_n bl0  blb0  vdd 0 precharge
XP1  pre_n bl1  blb1  vdd 0 precharge
XP2  pre_n bl2  blb2  vdd 0 precharge
XP3  pre_n bl3  blb3  vdd 0 precharge
XP4  pre_n bl4  blb4  vdd 0 precharge
XP5  pre_n bl5  blb5  vdd 0 precharge
XP6  pre_n bl6  blb6  vdd 0 precharge
XP7  pre_n bl7  blb7  vdd 0 precharge
XP8  pre_n bl8  blb8  vdd 0 precharge
XP9  pre_n bl9  blb9  vdd 0 precharge
XP10 pre_n bl10 blb10 vdd 0 precharge
XP11 pre_n bl11 blb11 vdd 0 precharge
XP12 pre_n bl12 blb12 vdd 0 precharge
XP13 pre_n bl13 blb13 vdd 0 precharge
XP14 pre_n bl14 blb14 vdd 0 precharge
XP15 pre_n bl15 blb15 vdd 0 precharge

* wire loads of the undrawn control nets, as in the top level
XCPRE pre_n 0 cparasitic c=15f
XCEN  wlen  0 cparasitic c=15f
XCSAE sae   0 cparasitic c=15f
XCWR  wr    0 cparasitic c=15f
XCRD  rd    0 cparasitic c=15f

* constant-current |Vtp| of the precharge device's length, at the corner:
* the precharge conducts once PRE_N falls below VDD - |Vtp|
XVT vtg vtg vdd vdd sg13_lv_pmos w=1.30u l=0.13u
IVT vtg 0 1u

* ==================================================================
* Start state
* ==================================================================
* Every cell is set, because a cell left at q = qb draws current and the
* run then stops on its time step within the first nanoseconds.

* cell states, typed out by benches/cell_states.py
* row 0: AAAA, checkerboard, never written
.ic v(xarr.xr0c0.qb)={vdd} v(xarr.xr0c0.q)=0 v(xarr.xr0c1.q)={vdd} v(xarr.xr0c1.qb)=0 v(xarr.xr0c2.qb)={vdd} v(xarr.xr0c2.q)=0 v(xarr.xr0c3.q)={vdd} v(xarr.xr0c3.qb)=0
.ic v(xarr.xr0c4.qb)={vdd} v(xarr.xr0c4.q)=0 v(xarr.xr0c5.q)={vdd} v(xarr.xr0c5.qb)=0 v(xarr.xr0c6.qb)={vdd} v(xarr.xr0c6.q)=0 v(xarr.xr0c7.q)={vdd} v(xarr.xr0c7.qb)=0
.ic v(xarr.xr0c8.qb)={vdd} v(xarr.xr0c8.q)=0 v(xarr.xr0c9.q)={vdd} v(xarr.xr0c9.qb)=0 v(xarr.xr0c10.qb)={vdd} v(xarr.xr0c10.q)=0 v(xarr.xr0c11.q)={vdd} v(xarr.xr0c11.qb)=0
.ic v(xarr.xr0c12.qb)={vdd} v(xarr.xr0c12.q)=0 v(xarr.xr0c13.q)={vdd} v(xarr.xr0c13.qb)=0 v(xarr.xr0c14.qb)={vdd} v(xarr.xr0c14.q)=0 v(xarr.xr0c15.q)={vdd} v(xarr.xr0c15.qb)=0
* row 1: 5555, checkerboard, never written
.ic v(xarr.xr1c0.q)={vdd} v(xarr.xr1c0.qb)=0 v(xarr.xr1c1.qb)={vdd} v(xarr.xr1c1.q)=0 v(xarr.xr1c2.q)={vdd} v(xarr.xr1c2.qb)=0 v(xarr.xr1c3.qb)={vdd} v(xarr.xr1c3.q)=0
.ic v(xarr.xr1c4.q)={vdd} v(xarr.xr1c4.qb)=0 v(xarr.xr1c5.qb)={vdd} v(xarr.xr1c5.q)=0 v(xarr.xr1c6.q)={vdd} v(xarr.xr1c6.qb)=0 v(xarr.xr1c7.qb)={vdd} v(xarr.xr1c7.q)=0
.ic v(xarr.xr1c8.q)={vdd} v(xarr.xr1c8.qb)=0 v(xarr.xr1c9.qb)={vdd} v(xarr.xr1c9.q)=0 v(xarr.xr1c10.q)={vdd} v(xarr.xr1c10.qb)=0 v(xarr.xr1c11.qb)={vdd} v(xarr.xr1c11.q)=0
.ic v(xarr.xr1c12.q)={vdd} v(xarr.xr1c12.qb)=0 v(xarr.xr1c13.qb)={vdd} v(xarr.xr1c13.q)=0 v(xarr.xr1c14.q)={vdd} v(xarr.xr1c14.qb)=0 v(xarr.xr1c15.qb)={vdd} v(xarr.xr1c15.q)=0
* row 2: AAAA, checkerboard, never written
.ic v(xarr.xr2c0.qb)={vdd} v(xarr.xr2c0.q)=0 v(xarr.xr2c1.q)={vdd} v(xarr.xr2c1.qb)=0 v(xarr.xr2c2.qb)={vdd} v(xarr.xr2c2.q)=0 v(xarr.xr2c3.q)={vdd} v(xarr.xr2c3.qb)=0
.ic v(xarr.xr2c4.qb)={vdd} v(xarr.xr2c4.q)=0 v(xarr.xr2c5.q)={vdd} v(xarr.xr2c5.qb)=0 v(xarr.xr2c6.qb)={vdd} v(xarr.xr2c6.q)=0 v(xarr.xr2c7.q)={vdd} v(xarr.xr2c7.qb)=0
.ic v(xarr.xr2c8.qb)={vdd} v(xarr.xr2c8.q)=0 v(xarr.xr2c9.q)={vdd} v(xarr.xr2c9.qb)=0 v(xarr.xr2c10.qb)={vdd} v(xarr.xr2c10.q)=0 v(xarr.xr2c11.q)={vdd} v(xarr.xr2c11.qb)=0
.ic v(xarr.xr2c12.qb)={vdd} v(xarr.xr2c12.q)=0 v(xarr.xr2c13.q)={vdd} v(xarr.xr2c13.qb)=0 v(xarr.xr2c14.qb)={vdd} v(xarr.xr2c14.q)=0 v(xarr.xr2c15.q)={vdd} v(xarr.xr2c15.qb)=0
* row 3: 5555, checkerboard, never written
.ic v(xarr.xr3c0.q)={vdd} v(xarr.xr3c0.qb)=0 v(xarr.xr3c1.qb)={vdd} v(xarr.xr3c1.q)=0 v(xarr.xr3c2.q)={vdd} v(xarr.xr3c2.qb)=0 v(xarr.xr3c3.qb)={vdd} v(xarr.xr3c3.q)=0
.ic v(xarr.xr3c4.q)={vdd} v(xarr.xr3c4.qb)=0 v(xarr.xr3c5.qb)={vdd} v(xarr.xr3c5.q)=0 v(xarr.xr3c6.q)={vdd} v(xarr.xr3c6.qb)=0 v(xarr.xr3c7.qb)={vdd} v(xarr.xr3c7.q)=0
.ic v(xarr.xr3c8.q)={vdd} v(xarr.xr3c8.qb)=0 v(xarr.xr3c9.qb)={vdd} v(xarr.xr3c9.q)=0 v(xarr.xr3c10.q)={vdd} v(xarr.xr3c10.qb)=0 v(xarr.xr3c11.qb)={vdd} v(xarr.xr3c11.q)=0
.ic v(xarr.xr3c12.q)={vdd} v(xarr.xr3c12.qb)=0 v(xarr.xr3c13.qb)={vdd} v(xarr.xr3c13.q)=0 v(xarr.xr3c14.q)={vdd} v(xarr.xr3c14.qb)=0 v(xarr.xr3c15.qb)={vdd} v(xarr.xr3c15.q)=0
* row 4: AAAA, checkerboard, never written
.ic v(xarr.xr4c0.qb)={vdd} v(xarr.xr4c0.q)=0 v(xarr.xr4c1.q)={vdd} v(xarr.xr4c1.qb)=0 v(xarr.xr4c2.qb)={vdd} v(xarr.xr4c2.q)=0 v(xarr.xr4c3.q)={vdd} v(xarr.xr4c3.qb)=0
.ic v(xarr.xr4c4.qb)={vdd} v(xarr.xr4c4.q)=0 v(xarr.xr4c5.q)={vdd} v(xarr.xr4c5.qb)=0 v(xarr.xr4c6.qb)={vdd} v(xarr.xr4c6.q)=0 v(xarr.xr4c7.q)={vdd} v(xarr.xr4c7.qb)=0
.ic v(xarr.xr4c8.qb)={vdd} v(xarr.xr4c8.q)=0 v(xarr.xr4c9.q)={vdd} v(xarr.xr4c9.qb)=0 v(xarr.xr4c10.qb)={vdd} v(xarr.xr4c10.q)=0 v(xarr.xr4c11.q)={vdd} v(xarr.xr4c11.qb)=0
.ic v(xarr.xr4c12.qb)={vdd} v(xarr.xr4c12.q)=0 v(xarr.xr4c13.q)={vdd} v(xarr.xr4c13.qb)=0 v(xarr.xr4c14.qb)={vdd} v(xarr.xr4c14.q)=0 v(xarr.xr4c15.q)={vdd} v(xarr.xr4c15.qb)=0
* row 5: FFFF, complement of its first write
.ic v(xarr.xr5c0.q)={vdd} v(xarr.xr5c0.qb)=0 v(xarr.xr5c1.q)={vdd} v(xarr.xr5c1.qb)=0 v(xarr.xr5c2.q)={vdd} v(xarr.xr5c2.qb)=0 v(xarr.xr5c3.q)={vdd} v(xarr.xr5c3.qb)=0
.ic v(xarr.xr5c4.q)={vdd} v(xarr.xr5c4.qb)=0 v(xarr.xr5c5.q)={vdd} v(xarr.xr5c5.qb)=0 v(xarr.xr5c6.q)={vdd} v(xarr.xr5c6.qb)=0 v(xarr.xr5c7.q)={vdd} v(xarr.xr5c7.qb)=0
.ic v(xarr.xr5c8.q)={vdd} v(xarr.xr5c8.qb)=0 v(xarr.xr5c9.q)={vdd} v(xarr.xr5c9.qb)=0 v(xarr.xr5c10.q)={vdd} v(xarr.xr5c10.qb)=0 v(xarr.xr5c11.q)={vdd} v(xarr.xr5c11.qb)=0
.ic v(xarr.xr5c12.q)={vdd} v(xarr.xr5c12.qb)=0 v(xarr.xr5c13.q)={vdd} v(xarr.xr5c13.qb)=0 v(xarr.xr5c14.q)={vdd} v(xarr.xr5c14.qb)=0 v(xarr.xr5c15.q)={vdd} v(xarr.xr5c15.qb)=0
* row 6: AAAA, checkerboard, never written
.ic v(xarr.xr6c0.qb)={vdd} v(xarr.xr6c0.q)=0 v(xarr.xr6c1.q)={vdd} v(xarr.xr6c1.qb)=0 v(xarr.xr6c2.qb)={vdd} v(xarr.xr6c2.q)=0 v(xarr.xr6c3.q)={vdd} v(xarr.xr6c3.qb)=0
.ic v(xarr.xr6c4.qb)={vdd} v(xarr.xr6c4.q)=0 v(xarr.xr6c5.q)={vdd} v(xarr.xr6c5.qb)=0 v(xarr.xr6c6.qb)={vdd} v(xarr.xr6c6.q)=0 v(xarr.xr6c7.q)={vdd} v(xarr.xr6c7.qb)=0
.ic v(xarr.xr6c8.qb)={vdd} v(xarr.xr6c8.q)=0 v(xarr.xr6c9.q)={vdd} v(xarr.xr6c9.qb)=0 v(xarr.xr6c10.qb)={vdd} v(xarr.xr6c10.q)=0 v(xarr.xr6c11.q)={vdd} v(xarr.xr6c11.qb)=0
.ic v(xarr.xr6c12.qb)={vdd} v(xarr.xr6c12.q)=0 v(xarr.xr6c13.q)={vdd} v(xarr.xr6c13.qb)=0 v(xarr.xr6c14.qb)={vdd} v(xarr.xr6c14.q)=0 v(xarr.xr6c15.q)={vdd} v(xarr.xr6c15.qb)=0
* row 7: 5555, checkerboard, never written
.ic v(xarr.xr7c0.q)={vdd} v(xarr.xr7c0.qb)=0 v(xarr.xr7c1.qb)={vdd} v(xarr.xr7c1.q)=0 v(xarr.xr7c2.q)={vdd} v(xarr.xr7c2.qb)=0 v(xarr.xr7c3.qb)={vdd} v(xarr.xr7c3.q)=0
.ic v(xarr.xr7c4.q)={vdd} v(xarr.xr7c4.qb)=0 v(xarr.xr7c5.qb)={vdd} v(xarr.xr7c5.q)=0 v(xarr.xr7c6.q)={vdd} v(xarr.xr7c6.qb)=0 v(xarr.xr7c7.qb)={vdd} v(xarr.xr7c7.q)=0
.ic v(xarr.xr7c8.q)={vdd} v(xarr.xr7c8.qb)=0 v(xarr.xr7c9.qb)={vdd} v(xarr.xr7c9.q)=0 v(xarr.xr7c10.q)={vdd} v(xarr.xr7c10.qb)=0 v(xarr.xr7c11.qb)={vdd} v(xarr.xr7c11.q)=0
.ic v(xarr.xr7c12.q)={vdd} v(xarr.xr7c12.qb)=0 v(xarr.xr7c13.qb)={vdd} v(xarr.xr7c13.q)=0 v(xarr.xr7c14.q)={vdd} v(xarr.xr7c14.qb)=0 v(xarr.xr7c15.qb)={vdd} v(xarr.xr7c15.q)=0
* row 8: AAAA, checkerboard, never written
.ic v(xarr.xr8c0.qb)={vdd} v(xarr.xr8c0.q)=0 v(xarr.xr8c1.q)={vdd} v(xarr.xr8c1.qb)=0 v(xarr.xr8c2.qb)={vdd} v(xarr.xr8c2.q)=0 v(xarr.xr8c3.q)={vdd} v(xarr.xr8c3.qb)=0
.ic v(xarr.xr8c4.qb)={vdd} v(xarr.xr8c4.q)=0 v(xarr.xr8c5.q)={vdd} v(xarr.xr8c5.qb)=0 v(xarr.xr8c6.qb)={vdd} v(xarr.xr8c6.q)=0 v(xarr.xr8c7.q)={vdd} v(xarr.xr8c7.qb)=0
.ic v(xarr.xr8c8.qb)={vdd} v(xarr.xr8c8.q)=0 v(xarr.xr8c9.q)={vdd} v(xarr.xr8c9.qb)=0 v(xarr.xr8c10.qb)={vdd} v(xarr.xr8c10.q)=0 v(xarr.xr8c11.q)={vdd} v(xarr.xr8c11.qb)=0
.ic v(xarr.xr8c12.qb)={vdd} v(xarr.xr8c12.q)=0 v(xarr.xr8c13.q)={vdd} v(xarr.xr8c13.qb)=0 v(xarr.xr8c14.qb)={vdd} v(xarr.xr8c14.q)=0 v(xarr.xr8c15.q)={vdd} v(xarr.xr8c15.qb)=0
* row 9: 5555, checkerboard, never written
.ic v(xarr.xr9c0.q)={vdd} v(xarr.xr9c0.qb)=0 v(xarr.xr9c1.qb)={vdd} v(xarr.xr9c1.q)=0 v(xarr.xr9c2.q)={vdd} v(xarr.xr9c2.qb)=0 v(xarr.xr9c3.qb)={vdd} v(xarr.xr9c3.q)=0
.ic v(xarr.xr9c4.q)={vdd} v(xarr.xr9c4.qb)=0 v(xarr.xr9c5.qb)={vdd} v(xarr.xr9c5.q)=0 v(xarr.xr9c6.q)={vdd} v(xarr.xr9c6.qb)=0 v(xarr.xr9c7.qb)={vdd} v(xarr.xr9c7.q)=0
.ic v(xarr.xr9c8.q)={vdd} v(xarr.xr9c8.qb)=0 v(xarr.xr9c9.qb)={vdd} v(xarr.xr9c9.q)=0 v(xarr.xr9c10.q)={vdd} v(xarr.xr9c10.qb)=0 v(xarr.xr9c11.qb)={vdd} v(xarr.xr9c11.q)=0
.ic v(xarr.xr9c12.q)={vdd} v(xarr.xr9c12.qb)=0 v(xarr.xr9c13.qb)={vdd} v(xarr.xr9c13.q)=0 v(xarr.xr9c14.q)={vdd} v(xarr.xr9c14.qb)=0 v(xarr.xr9c15.qb)={vdd} v(xarr.xr9c15.q)=0
* row 10: AAAA, checkerboard, never written
.ic v(xarr.xr10c0.qb)={vdd} v(xarr.xr10c0.q)=0 v(xarr.xr10c1.q)={vdd} v(xarr.xr10c1.qb)=0 v(xarr.xr10c2.qb)={vdd} v(xarr.xr10c2.q)=0 v(xarr.xr10c3.q)={vdd} v(xarr.xr10c3.qb)=0
.ic v(xarr.xr10c4.qb)={vdd} v(xarr.xr10c4.q)=0 v(xarr.xr10c5.q)={vdd} v(xarr.xr10c5.qb)=0 v(xarr.xr10c6.qb)={vdd} v(xarr.xr10c6.q)=0 v(xarr.xr10c7.q)={vdd} v(xarr.xr10c7.qb)=0
.ic v(xarr.xr10c8.qb)={vdd} v(xarr.xr10c8.q)=0 v(xarr.xr10c9.q)={vdd} v(xarr.xr10c9.qb)=0 v(xarr.xr10c10.qb)={vdd} v(xarr.xr10c10.q)=0 v(xarr.xr10c11.q)={vdd} v(xarr.xr10c11.qb)=0
.ic v(xarr.xr10c12.qb)={vdd} v(xarr.xr10c12.q)=0 v(xarr.xr10c13.q)={vdd} v(xarr.xr10c13.qb)=0 v(xarr.xr10c14.qb)={vdd} v(xarr.xr10c14.q)=0 v(xarr.xr10c15.q)={vdd} v(xarr.xr10c15.qb)=0
* row 11: 5555, checkerboard, never written
.ic v(xarr.xr11c0.q)={vdd} v(xarr.xr11c0.qb)=0 v(xarr.xr11c1.qb)={vdd} v(xarr.xr11c1.q)=0 v(xarr.xr11c2.q)={vdd} v(xarr.xr11c2.qb)=0 v(xarr.xr11c3.qb)={vdd} v(xarr.xr11c3.q)=0
.ic v(xarr.xr11c4.q)={vdd} v(xarr.xr11c4.qb)=0 v(xarr.xr11c5.qb)={vdd} v(xarr.xr11c5.q)=0 v(xarr.xr11c6.q)={vdd} v(xarr.xr11c6.qb)=0 v(xarr.xr11c7.qb)={vdd} v(xarr.xr11c7.q)=0
.ic v(xarr.xr11c8.q)={vdd} v(xarr.xr11c8.qb)=0 v(xarr.xr11c9.qb)={vdd} v(xarr.xr11c9.q)=0 v(xarr.xr11c10.q)={vdd} v(xarr.xr11c10.qb)=0 v(xarr.xr11c11.qb)={vdd} v(xarr.xr11c11.q)=0
.ic v(xarr.xr11c12.q)={vdd} v(xarr.xr11c12.qb)=0 v(xarr.xr11c13.qb)={vdd} v(xarr.xr11c13.q)=0 v(xarr.xr11c14.q)={vdd} v(xarr.xr11c14.qb)=0 v(xarr.xr11c15.qb)={vdd} v(xarr.xr11c15.q)=0
* row 12: AAAA, checkerboard, never written
.ic v(xarr.xr12c0.qb)={vdd} v(xarr.xr12c0.q)=0 v(xarr.xr12c1.q)={vdd} v(xarr.xr12c1.qb)=0 v(xarr.xr12c2.qb)={vdd} v(xarr.xr12c2.q)=0 v(xarr.xr12c3.q)={vdd} v(xarr.xr12c3.qb)=0
.ic v(xarr.xr12c4.qb)={vdd} v(xarr.xr12c4.q)=0 v(xarr.xr12c5.q)={vdd} v(xarr.xr12c5.qb)=0 v(xarr.xr12c6.qb)={vdd} v(xarr.xr12c6.q)=0 v(xarr.xr12c7.q)={vdd} v(xarr.xr12c7.qb)=0
.ic v(xarr.xr12c8.qb)={vdd} v(xarr.xr12c8.q)=0 v(xarr.xr12c9.q)={vdd} v(xarr.xr12c9.qb)=0 v(xarr.xr12c10.qb)={vdd} v(xarr.xr12c10.q)=0 v(xarr.xr12c11.q)={vdd} v(xarr.xr12c11.qb)=0
.ic v(xarr.xr12c12.qb)={vdd} v(xarr.xr12c12.q)=0 v(xarr.xr12c13.q)={vdd} v(xarr.xr12c13.qb)=0 v(xarr.xr12c14.qb)={vdd} v(xarr.xr12c14.q)=0 v(xarr.xr12c15.q)={vdd} v(xarr.xr12c15.qb)=0
* row 13: 5555, checkerboard, never written
.ic v(xarr.xr13c0.q)={vdd} v(xarr.xr13c0.qb)=0 v(xarr.xr13c1.qb)={vdd} v(xarr.xr13c1.q)=0 v(xarr.xr13c2.q)={vdd} v(xarr.xr13c2.qb)=0 v(xarr.xr13c3.qb)={vdd} v(xarr.xr13c3.q)=0
.ic v(xarr.xr13c4.q)={vdd} v(xarr.xr13c4.qb)=0 v(xarr.xr13c5.qb)={vdd} v(xarr.xr13c5.q)=0 v(xarr.xr13c6.q)={vdd} v(xarr.xr13c6.qb)=0 v(xarr.xr13c7.qb)={vdd} v(xarr.xr13c7.q)=0
.ic v(xarr.xr13c8.q)={vdd} v(xarr.xr13c8.qb)=0 v(xarr.xr13c9.qb)={vdd} v(xarr.xr13c9.q)=0 v(xarr.xr13c10.q)={vdd} v(xarr.xr13c10.qb)=0 v(xarr.xr13c11.qb)={vdd} v(xarr.xr13c11.q)=0
.ic v(xarr.xr13c12.q)={vdd} v(xarr.xr13c12.qb)=0 v(xarr.xr13c13.qb)={vdd} v(xarr.xr13c13.q)=0 v(xarr.xr13c14.q)={vdd} v(xarr.xr13c14.qb)=0 v(xarr.xr13c15.qb)={vdd} v(xarr.xr13c15.q)=0
* row 14: AAAA, checkerboard, never written
.ic v(xarr.xr14c0.qb)={vdd} v(xarr.xr14c0.q)=0 v(xarr.xr14c1.q)={vdd} v(xarr.xr14c1.qb)=0 v(xarr.xr14c2.qb)={vdd} v(xarr.xr14c2.q)=0 v(xarr.xr14c3.q)={vdd} v(xarr.xr14c3.qb)=0
.ic v(xarr.xr14c4.qb)={vdd} v(xarr.xr14c4.q)=0 v(xarr.xr14c5.q)={vdd} v(xarr.xr14c5.qb)=0 v(xarr.xr14c6.qb)={vdd} v(xarr.xr14c6.q)=0 v(xarr.xr14c7.q)={vdd} v(xarr.xr14c7.qb)=0
.ic v(xarr.xr14c8.qb)={vdd} v(xarr.xr14c8.q)=0 v(xarr.xr14c9.q)={vdd} v(xarr.xr14c9.qb)=0 v(xarr.xr14c10.qb)={vdd} v(xarr.xr14c10.q)=0 v(xarr.xr14c11.q)={vdd} v(xarr.xr14c11.qb)=0
.ic v(xarr.xr14c12.qb)={vdd} v(xarr.xr14c12.q)=0 v(xarr.xr14c13.q)={vdd} v(xarr.xr14c13.qb)=0 v(xarr.xr14c14.qb)={vdd} v(xarr.xr14c14.q)=0 v(xarr.xr14c15.q)={vdd} v(xarr.xr14c15.qb)=0
* row 15: 5555, checkerboard, never written
.ic v(xarr.xr15c0.q)={vdd} v(xarr.xr15c0.qb)=0 v(xarr.xr15c1.qb)={vdd} v(xarr.xr15c1.q)=0 v(xarr.xr15c2.q)={vdd} v(xarr.xr15c2.qb)=0 v(xarr.xr15c3.qb)={vdd} v(xarr.xr15c3.q)=0
.ic v(xarr.xr15c4.q)={vdd} v(xarr.xr15c4.qb)=0 v(xarr.xr15c5.qb)={vdd} v(xarr.xr15c5.q)=0 v(xarr.xr15c6.q)={vdd} v(xarr.xr15c6.qb)=0 v(xarr.xr15c7.qb)={vdd} v(xarr.xr15c7.q)=0
.ic v(xarr.xr15c8.q)={vdd} v(xarr.xr15c8.qb)=0 v(xarr.xr15c9.qb)={vdd} v(xarr.xr15c9.q)=0 v(xarr.xr15c10.q)={vdd} v(xarr.xr15c10.qb)=0 v(xarr.xr15c11.qb)={vdd} v(xarr.xr15c11.q)=0
.ic v(xarr.xr15c12.q)={vdd} v(xarr.xr15c12.qb)=0 v(xarr.xr15c13.qb)={vdd} v(xarr.xr15c13.q)=0 v(xarr.xr15c14.q)={vdd} v(xarr.xr15c14.qb)=0 v(xarr.xr15c15.qb)={vdd} v(xarr.xr15c15.q)=0
* end of cell states

* ==================================================================
* Measures
* ==================================================================

* KLU took 144 s where ngspice's own sparse solver took 256 s at tt, with
* the same figures. No shunts: 1 Tohm on every node moved the leakage-held
* nodes of the sense bench by up to 42 mV at ss.
.option klu method=gear reltol=1e-3
.tran 20p 90n 0 100p

.control
run

* a supply current above 5 uA at t = 0 means a cell or latch that was not
* set, and the run is void
let start_ua = -i(vdd)[0] * 1e6
if start_ua > 5
  echo "void: $&start_ua uA from VDD at t = 0"
  quit 1
end

let top = v(vdd)[0]
let half = top / 2
let vtp = top - v(vtg)[0]
let pre_on = top - vtp

* reads: WLEN falls at 1 and 3; the floor is judged on the highest word
* line before WLEN falls, the ceiling on the level held before it falls
meas tran wlen_rise1 when v(wlen)=$&half rise=1
meas tran wlen_fall1 when v(wlen)=$&half fall=1
meas tran wlen_rise3 when v(wlen)=$&half rise=3
meas tran wlen_fall3 when v(wlen)=$&half fall=3
let held1 = wlen_fall1 - 0.4e-9
let held3 = wlen_fall3 - 0.4e-9
meas tran wl_peak1 max v(wl5) from=$&wlen_rise1 to=$&wlen_fall1
meas tran wl_peak2 max v(wl5) from=$&wlen_rise3 to=$&wlen_fall3
meas tran wl_held1 avg v(wl5) from=$&held1 to=$&wlen_fall1
meas tran wl_held2 avg v(wl5) from=$&held3 to=$&wlen_fall3
let peak_ud = (top - max(wl_peak1, wl_peak2)) * 1000
let held_ud = (top - min(wl_held1, wl_held2)) * 1000
echo "underdrive_mv = $&peak_ud"
echo "underdrive_mv = $&held_ud"

* writes: lowest word line from 1 ns after WLEN rises until it falls
meas tran wlen_rise2 when v(wlen)=$&half rise=2
meas tran wlen_fall2 when v(wlen)=$&half fall=2
meas tran wlen_rise4 when v(wlen)=$&half rise=4
meas tran wlen_fall4 when v(wlen)=$&half fall=4
let high2 = wlen_rise2 + 1e-9
let high4 = wlen_rise4 + 1e-9
meas tran wl_write1 min v(wl5) from=$&high2 to=$&wlen_fall2
meas tran wl_write2 min v(wl5) from=$&high4 to=$&wlen_fall4
let droop = (top - min(wl_write1, wl_write2)) * 1000
echo "write_droop_mv = $&droop"

* RD ahead of WLEN in both reads
meas tran rd_rise1 when v(rd)=$&half rise=1
meas tran rd_rise2 when v(rd)=$&half rise=2
let lead = min(wlen_rise1 - rd_rise1, wlen_rise3 - rd_rise2) * 1e9
echo "rd_lead_ns = $&lead"

* word line left when the precharge turns on, at PRE_N = VDD - |Vtp|
meas tran wl_pre1 find v(wl5) when v(pre_n)=$&pre_on fall=1
meas tran wl_pre2 find v(wl5) when v(pre_n)=$&pre_on fall=2
meas tran wl_pre3 find v(wl5) when v(pre_n)=$&pre_on fall=3
meas tran wl_pre4 find v(wl5) when v(pre_n)=$&pre_on fall=4
let wl_pre = max(max(wl_pre1, wl_pre2), max(wl_pre3, wl_pre4)) / top * 100
echo "wl_at_precharge_pct = $&wl_pre"

* writes: WR rises only after the precharge is off
meas tran pre_off2 when v(pre_n)=$&pre_on rise=2
meas tran pre_off4 when v(pre_n)=$&pre_on rise=4
meas tran wr_rise1 when v(wr)=$&half rise=1
meas tran wr_rise2 when v(wr)=$&half rise=2
let wr_wait = min(wr_rise1 - pre_off2, wr_rise2 - pre_off4) * 1e9
echo "wr_after_precharge_ns = $&wr_wait"
let vtp_mv = vtp * 1000
echo "vtp_mv = $&vtp_mv"
.endc

.end
