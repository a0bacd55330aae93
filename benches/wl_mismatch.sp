* wl_mismatch: read level of one word-line driver with a full row, for mismatch samples

* ------------------------------------------------------------------
* wl_mismatch.sp   word-line underdrive of one driver
* ------------------------------------------------------------------

.include ../spice/wl_driver.sp
.include ../spice/bitcell.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* supplies: the stimulus buffers have their own
VDD vdd 0 {vdd}
VIO vio 0 {vdd}

* ==================================================================
* Stimulus: a read, then a write
* ==================================================================
* RD leads WLEN by 0.5 ns as the control path gives it, and the read
* holds the word line for 4 ns so that it settles.

VRD   s_rd   0 pwl(0 0 1n 0 1.1n {vdd} 6.5n {vdd} 6.6n 0)
VWLEN s_wlen 0 pwl(0 0 1.5n 0 1.6n {vdd} 5.5n {vdd} 5.6n 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0)

XBRD   rd   s_rd   vio 0 sg13g2_buf_2
XBWLEN wlen s_wlen vio 0 sg13g2_buf_2

* RD and WLEN span 16 drivers: the other 15 clamp gates and NAND3 inputs
XRDL1  rd   0 cparasitic c=15f
XWLENL wlen 0 cparasitic c=30f

* ==================================================================
* Driver and row
* ==================================================================

* The word line's wire is 22.9 fF in the array's extraction (row 5, the
* largest of the rows read there), so the bench carries 23 fF.
XDRV vdd vdd wlen rd wl vdd 0 wl_driver
XCWL wl 0 cparasitic c=23f

* bitlines precharged, cells holding the checkerboard
XC0  vdd vdd wl vdd 0 bitcell
XC1  vdd vdd wl vdd 0 bitcell
XC2  vdd vdd wl vdd 0 bitcell
XC3  vdd vdd wl vdd 0 bitcell
XC4  vdd vdd wl vdd 0 bitcell
XC5  vdd vdd wl vdd 0 bitcell
XC6  vdd vdd wl vdd 0 bitcell
XC7  vdd vdd wl vdd 0 bitcell
XC8  vdd vdd wl vdd 0 bitcell
XC9  vdd vdd wl vdd 0 bitcell
XC10 vdd vdd wl vdd 0 bitcell
XC11 vdd vdd wl vdd 0 bitcell
XC12 vdd vdd wl vdd 0 bitcell
XC13 vdd vdd wl vdd 0 bitcell
XC14 vdd vdd wl vdd 0 bitcell
XC15 vdd vdd wl vdd 0 bitcell
.ic v(xc0.q)={vdd}  v(xc0.qb)=0  v(xc1.q)=0  v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd}  v(xc2.qb)=0  v(xc3.q)=0  v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd}  v(xc4.qb)=0  v(xc5.q)=0  v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd}  v(xc6.qb)=0  v(xc7.q)=0  v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd}  v(xc8.qb)=0  v(xc9.q)=0  v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

* ==================================================================
* Measures
* ==================================================================

.option method=gear
.tran 10p 12n 0 50p

.control
run
let top = v(vdd)[0]
let half = top / 2
meas tran wlen_rise when v(wlen)=$&half rise=1
meas tran wlen_fall when v(wlen)=$&half fall=1
let held_from = wlen_fall - 0.4e-9
meas tran wl_peak max v(wl) from=$&wlen_rise to=$&wlen_fall
meas tran wl_held avg v(wl) from=$&held_from to=$&wlen_fall
meas tran wl_write min v(wl) from=9n to=11n

* floor on the peak, ceiling on the settled level
let floor = (top - wl_peak) * 1000
let ceiling = (top - wl_held) * 1000
let above_floor = floor - 60
let below_ceiling = 150 - ceiling
let droop = (top - wl_write) * 1000
echo "underdrive_peak_mv = $&floor"
echo "underdrive_held_mv = $&ceiling"
echo "above_floor_mv = $&above_floor"
echo "below_ceiling_mv = $&below_ceiling"
echo "write_droop_mv = $&droop"
.endc

.end
