* array_read: bitline fall of the far cell through the drawn array

* ------------------------------------------------------------------
* array_read.sp   far-cell bitline fall for a 100 mV split
* ------------------------------------------------------------------

.include ../spice/bitcell.sp
.include ../spice/array16x16.sp
.include ../spice/precharge.sp
.include ../spice/wl_driver.sp
.include ../spice/write_driver.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

VDD vdd 0 {vdd}
VIO vio 0 {vdd}

* ==================================================================
* Stimulus: write 0 into row 15, column 0, precharge, then read it
* ==================================================================

VPRE s_pre  0 pwl(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 5n 0 5.1n {vdd})
VWR  s_wr   0 pwl(0 0 1.2n 0 1.3n {vdd} 3n {vdd} 3.1n 0)
VEN  s_wlen 0 pwl(0 0 1.2n 0 1.3n {vdd} 3n {vdd} 3.1n 0 5.5n 0 5.6n {vdd})
VRD  s_rd   0 pwl(0 0 5n 0 5.1n {vdd})

XBPRE pre_n s_pre  vio 0 sg13g2_buf_2
XBWR  wr    s_wr   vio 0 sg13g2_buf_2
XBEN  wlen  s_wlen vio 0 sg13g2_buf_2
XBRD  rd    s_rd   vio 0 sg13g2_buf_2

* ==================================================================
* Array with its column and row periphery
* ==================================================================
* Row 15 is the row farthest from the periphery, which sits at row 0.

XDUT bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+    blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array16x16

* word lines: row 15 selected, the others held low by their drivers
XWL0  0   0   wlen rd wl0 vdd 0 wl_driver
XWL1  0   0   wlen rd wl1 vdd 0 wl_driver
XWL2  0   0   wlen rd wl2 vdd 0 wl_driver
XWL3  0   0   wlen rd wl3 vdd 0 wl_driver
XWL4  0   0   wlen rd wl4 vdd 0 wl_driver
XWL5  0   0   wlen rd wl5 vdd 0 wl_driver
XWL6  0   0   wlen rd wl6 vdd 0 wl_driver
XWL7  0   0   wlen rd wl7 vdd 0 wl_driver
XWL8  0   0   wlen rd wl8 vdd 0 wl_driver
XWL9  0   0   wlen rd wl9 vdd 0 wl_driver
XWL10 0   0   wlen rd wl10 vdd 0 wl_driver
XWL11 0   0   wlen rd wl11 vdd 0 wl_driver
XWL12 0   0   wlen rd wl12 vdd 0 wl_driver
XWL13 0   0   wlen rd wl13 vdd 0 wl_driver
XWL14 0   0   wlen rd wl14 vdd 0 wl_driver
XWL15 vdd vdd wlen rd wl15 vdd 0 wl_driver

* precharge on every column, the write driver on column 0
XPRE0  pre_n bl0 blb0 vdd 0 precharge
XPRE1  pre_n bl1 blb1 vdd 0 precharge
XPRE2  pre_n bl2 blb2 vdd 0 precharge
XPRE3  pre_n bl3 blb3 vdd 0 precharge
XPRE4  pre_n bl4 blb4 vdd 0 precharge
XPRE5  pre_n bl5 blb5 vdd 0 precharge
XPRE6  pre_n bl6 blb6 vdd 0 precharge
XPRE7  pre_n bl7 blb7 vdd 0 precharge
XPRE8  pre_n bl8 blb8 vdd 0 precharge
XPRE9  pre_n bl9 blb9 vdd 0 precharge
XPRE10 pre_n bl10 blb10 vdd 0 precharge
XPRE11 pre_n bl11 blb11 vdd 0 precharge
XPRE12 pre_n bl12 blb12 vdd 0 precharge
XPRE13 pre_n bl13 blb13 vdd 0 precharge
XPRE14 pre_n bl14 blb14 vdd 0 precharge
XPRE15 pre_n bl15 blb15 vdd 0 precharge
XWD 0 wr bl0 blb0 vdd 0 write_driver

XCPRE pre_n 0 cparasitic c=15f
XCEN  wlen  0 cparasitic c=15f

* ==================================================================
* Measure
* ==================================================================

.option method=gear
.tran 10p 8n 0 20p

.control
run
let top = v(vdd)[0]
let half = top / 2
let split = top - 0.1
meas tran wl_rise when v(wl15)=$&half rise=2
meas tran bl_split when v(bl0)=$&split fall=2
let fall_ps = (bl_split - wl_rise) * 1e12
echo "bl_fall_ps = $&fall_ps"
.endc

.end
