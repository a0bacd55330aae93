* reset_read: reset asserted while SAE is high after a read must clear Q

* ------------------------------------------------------------------
* reset_read.sp   reset inside the SAE window of a read
* ------------------------------------------------------------------

.include ../spice/sram16x16.sp
.include ../spice/array16x16.sp
.include ../spice/row_decoder.sp
.include ../build/rtl/sram_ctrl.sp
.include ../spice/bitcell.sp
.include ../spice/wl_driver.sp
.include ../spice/predecoder.sp
.include ../spice/precharge.sp
.include ../spice/write_driver.sp
.include ../spice/sense_amp.sp
.include ../spice/replica_timing.sp
.include ../spice/replica_column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* Gear and KLU, as in the reset-in-write deck
.option klu method=gear reltol=1e-3

* supplies: the stimulus buffers and loads have their own
VDD vdd 0 {vdd}
VIO vio 0 {vdd}

* ==================================================================
* Stimulus
* ==================================================================
* Row 6 is written with FFFF at 10 ns and read at 30 ns. SAE stays high
* from about 32 ns until CLK falls at 40 ns, and RST_N is pulled low from
* 35 to 36 ns inside that window.

VCLK s_clk 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
VRST s_rst 0 pwl(0 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0 36n 0 36.1n {vdd})
VCE  s_ce  0 {vdd}
VWE  s_we  0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VA0  s_a0  0 0
VA1  s_a1  0 {vdd}
VA2  s_a2  0 {vdd}
VA3  s_a3  0 0
VD0 s_d0 0 {vdd}
VD1 s_d1 0 {vdd}
VD2 s_d2 0 {vdd}
VD3 s_d3 0 {vdd}
VD4 s_d4 0 {vdd}
VD5 s_d5 0 {vdd}
VD6 s_d6 0 {vdd}
VD7 s_d7 0 {vdd}
VD8 s_d8 0 {vdd}
VD9 s_d9 0 {vdd}
VD10 s_d10 0 {vdd}
VD11 s_d11 0 {vdd}
VD12 s_d12 0 {vdd}
VD13 s_d13 0 {vdd}
VD14 s_d14 0 {vdd}
VD15 s_d15 0 {vdd}

XBclk clk s_clk vio 0 sg13g2_buf_2
XBrst_n rst_n s_rst vio 0 sg13g2_buf_2
XBce ce s_ce vio 0 sg13g2_buf_2
XBwe we s_we vio 0 sg13g2_buf_2
XBa0 a0 s_a0 vio 0 sg13g2_buf_2
XBa1 a1 s_a1 vio 0 sg13g2_buf_2
XBa2 a2 s_a2 vio 0 sg13g2_buf_2
XBa3 a3 s_a3 vio 0 sg13g2_buf_2
XBd0 d0 s_d0 vio 0 sg13g2_buf_2
XBd1 d1 s_d1 vio 0 sg13g2_buf_2
XBd2 d2 s_d2 vio 0 sg13g2_buf_2
XBd3 d3 s_d3 vio 0 sg13g2_buf_2
XBd4 d4 s_d4 vio 0 sg13g2_buf_2
XBd5 d5 s_d5 vio 0 sg13g2_buf_2
XBd6 d6 s_d6 vio 0 sg13g2_buf_2
XBd7 d7 s_d7 vio 0 sg13g2_buf_2
XBd8 d8 s_d8 vio 0 sg13g2_buf_2
XBd9 d9 s_d9 vio 0 sg13g2_buf_2
XBd10 d10 s_d10 vio 0 sg13g2_buf_2
XBd11 d11 s_d11 vio 0 sg13g2_buf_2
XBd12 d12 s_d12 vio 0 sg13g2_buf_2
XBd13 d13 s_d13 vio 0 sg13g2_buf_2
XBd14 d14 s_d14 vio 0 sg13g2_buf_2
XBd15 d15 s_d15 vio 0 sg13g2_buf_2

XDUT clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sram16x16
XL0 load0 q0 vio 0 sg13g2_inv_1
XL1 load1 q1 vio 0 sg13g2_inv_1
XL2 load2 q2 vio 0 sg13g2_inv_1
XL3 load3 q3 vio 0 sg13g2_inv_1
XL4 load4 q4 vio 0 sg13g2_inv_1
XL5 load5 q5 vio 0 sg13g2_inv_1
XL6 load6 q6 vio 0 sg13g2_inv_1
XL7 load7 q7 vio 0 sg13g2_inv_1
XL8 load8 q8 vio 0 sg13g2_inv_1
XL9 load9 q9 vio 0 sg13g2_inv_1
XL10 load10 q10 vio 0 sg13g2_inv_1
XL11 load11 q11 vio 0 sg13g2_inv_1
XL12 load12 q12 vio 0 sg13g2_inv_1
XL13 load13 q13 vio 0 sg13g2_inv_1
XL14 load14 q14 vio 0 sg13g2_inv_1
XL15 load15 q15 vio 0 sg13g2_inv_1

* ==================================================================
* Start state
* ==================================================================
* Every cell is set, because a cell left at q = qb draws current and the
* run then stops on its time step within the first nanoseconds.

* cell states, typed out by benches/cell_states.py
* row 0: AAAA, checkerboard, never written
.ic v(xdut.xarr.xr0c0_qb)={vdd} v(xdut.xarr.xr0c0_q)=0 v(xdut.xarr.xr0c1_q)={vdd} v(xdut.xarr.xr0c1_qb)=0 v(xdut.xarr.xr0c2_qb)={vdd} v(xdut.xarr.xr0c2_q)=0 v(xdut.xarr.xr0c3_q)={vdd} v(xdut.xarr.xr0c3_qb)=0
.ic v(xdut.xarr.xr0c4_qb)={vdd} v(xdut.xarr.xr0c4_q)=0 v(xdut.xarr.xr0c5_q)={vdd} v(xdut.xarr.xr0c5_qb)=0 v(xdut.xarr.xr0c6_qb)={vdd} v(xdut.xarr.xr0c6_q)=0 v(xdut.xarr.xr0c7_q)={vdd} v(xdut.xarr.xr0c7_qb)=0
.ic v(xdut.xarr.xr0c8_qb)={vdd} v(xdut.xarr.xr0c8_q)=0 v(xdut.xarr.xr0c9_q)={vdd} v(xdut.xarr.xr0c9_qb)=0 v(xdut.xarr.xr0c10_qb)={vdd} v(xdut.xarr.xr0c10_q)=0 v(xdut.xarr.xr0c11_q)={vdd} v(xdut.xarr.xr0c11_qb)=0
.ic v(xdut.xarr.xr0c12_qb)={vdd} v(xdut.xarr.xr0c12_q)=0 v(xdut.xarr.xr0c13_q)={vdd} v(xdut.xarr.xr0c13_qb)=0 v(xdut.xarr.xr0c14_qb)={vdd} v(xdut.xarr.xr0c14_q)=0 v(xdut.xarr.xr0c15_q)={vdd} v(xdut.xarr.xr0c15_qb)=0
* row 1: 5555, checkerboard, never written
.ic v(xdut.xarr.xr1c0_q)={vdd} v(xdut.xarr.xr1c0_qb)=0 v(xdut.xarr.xr1c1_qb)={vdd} v(xdut.xarr.xr1c1_q)=0 v(xdut.xarr.xr1c2_q)={vdd} v(xdut.xarr.xr1c2_qb)=0 v(xdut.xarr.xr1c3_qb)={vdd} v(xdut.xarr.xr1c3_q)=0
.ic v(xdut.xarr.xr1c4_q)={vdd} v(xdut.xarr.xr1c4_qb)=0 v(xdut.xarr.xr1c5_qb)={vdd} v(xdut.xarr.xr1c5_q)=0 v(xdut.xarr.xr1c6_q)={vdd} v(xdut.xarr.xr1c6_qb)=0 v(xdut.xarr.xr1c7_qb)={vdd} v(xdut.xarr.xr1c7_q)=0
.ic v(xdut.xarr.xr1c8_q)={vdd} v(xdut.xarr.xr1c8_qb)=0 v(xdut.xarr.xr1c9_qb)={vdd} v(xdut.xarr.xr1c9_q)=0 v(xdut.xarr.xr1c10_q)={vdd} v(xdut.xarr.xr1c10_qb)=0 v(xdut.xarr.xr1c11_qb)={vdd} v(xdut.xarr.xr1c11_q)=0
.ic v(xdut.xarr.xr1c12_q)={vdd} v(xdut.xarr.xr1c12_qb)=0 v(xdut.xarr.xr1c13_qb)={vdd} v(xdut.xarr.xr1c13_q)=0 v(xdut.xarr.xr1c14_q)={vdd} v(xdut.xarr.xr1c14_qb)=0 v(xdut.xarr.xr1c15_qb)={vdd} v(xdut.xarr.xr1c15_q)=0
* row 2: AAAA, checkerboard, never written
.ic v(xdut.xarr.xr2c0_qb)={vdd} v(xdut.xarr.xr2c0_q)=0 v(xdut.xarr.xr2c1_q)={vdd} v(xdut.xarr.xr2c1_qb)=0 v(xdut.xarr.xr2c2_qb)={vdd} v(xdut.xarr.xr2c2_q)=0 v(xdut.xarr.xr2c3_q)={vdd} v(xdut.xarr.xr2c3_qb)=0
.ic v(xdut.xarr.xr2c4_qb)={vdd} v(xdut.xarr.xr2c4_q)=0 v(xdut.xarr.xr2c5_q)={vdd} v(xdut.xarr.xr2c5_qb)=0 v(xdut.xarr.xr2c6_qb)={vdd} v(xdut.xarr.xr2c6_q)=0 v(xdut.xarr.xr2c7_q)={vdd} v(xdut.xarr.xr2c7_qb)=0
.ic v(xdut.xarr.xr2c8_qb)={vdd} v(xdut.xarr.xr2c8_q)=0 v(xdut.xarr.xr2c9_q)={vdd} v(xdut.xarr.xr2c9_qb)=0 v(xdut.xarr.xr2c10_qb)={vdd} v(xdut.xarr.xr2c10_q)=0 v(xdut.xarr.xr2c11_q)={vdd} v(xdut.xarr.xr2c11_qb)=0
.ic v(xdut.xarr.xr2c12_qb)={vdd} v(xdut.xarr.xr2c12_q)=0 v(xdut.xarr.xr2c13_q)={vdd} v(xdut.xarr.xr2c13_qb)=0 v(xdut.xarr.xr2c14_qb)={vdd} v(xdut.xarr.xr2c14_q)=0 v(xdut.xarr.xr2c15_q)={vdd} v(xdut.xarr.xr2c15_qb)=0
* row 3: 5555, checkerboard, never written
.ic v(xdut.xarr.xr3c0_q)={vdd} v(xdut.xarr.xr3c0_qb)=0 v(xdut.xarr.xr3c1_qb)={vdd} v(xdut.xarr.xr3c1_q)=0 v(xdut.xarr.xr3c2_q)={vdd} v(xdut.xarr.xr3c2_qb)=0 v(xdut.xarr.xr3c3_qb)={vdd} v(xdut.xarr.xr3c3_q)=0
.ic v(xdut.xarr.xr3c4_q)={vdd} v(xdut.xarr.xr3c4_qb)=0 v(xdut.xarr.xr3c5_qb)={vdd} v(xdut.xarr.xr3c5_q)=0 v(xdut.xarr.xr3c6_q)={vdd} v(xdut.xarr.xr3c6_qb)=0 v(xdut.xarr.xr3c7_qb)={vdd} v(xdut.xarr.xr3c7_q)=0
.ic v(xdut.xarr.xr3c8_q)={vdd} v(xdut.xarr.xr3c8_qb)=0 v(xdut.xarr.xr3c9_qb)={vdd} v(xdut.xarr.xr3c9_q)=0 v(xdut.xarr.xr3c10_q)={vdd} v(xdut.xarr.xr3c10_qb)=0 v(xdut.xarr.xr3c11_qb)={vdd} v(xdut.xarr.xr3c11_q)=0
.ic v(xdut.xarr.xr3c12_q)={vdd} v(xdut.xarr.xr3c12_qb)=0 v(xdut.xarr.xr3c13_qb)={vdd} v(xdut.xarr.xr3c13_q)=0 v(xdut.xarr.xr3c14_q)={vdd} v(xdut.xarr.xr3c14_qb)=0 v(xdut.xarr.xr3c15_qb)={vdd} v(xdut.xarr.xr3c15_q)=0
* row 4: AAAA, checkerboard, never written
.ic v(xdut.xarr.xr4c0_qb)={vdd} v(xdut.xarr.xr4c0_q)=0 v(xdut.xarr.xr4c1_q)={vdd} v(xdut.xarr.xr4c1_qb)=0 v(xdut.xarr.xr4c2_qb)={vdd} v(xdut.xarr.xr4c2_q)=0 v(xdut.xarr.xr4c3_q)={vdd} v(xdut.xarr.xr4c3_qb)=0
.ic v(xdut.xarr.xr4c4_qb)={vdd} v(xdut.xarr.xr4c4_q)=0 v(xdut.xarr.xr4c5_q)={vdd} v(xdut.xarr.xr4c5_qb)=0 v(xdut.xarr.xr4c6_qb)={vdd} v(xdut.xarr.xr4c6_q)=0 v(xdut.xarr.xr4c7_q)={vdd} v(xdut.xarr.xr4c7_qb)=0
.ic v(xdut.xarr.xr4c8_qb)={vdd} v(xdut.xarr.xr4c8_q)=0 v(xdut.xarr.xr4c9_q)={vdd} v(xdut.xarr.xr4c9_qb)=0 v(xdut.xarr.xr4c10_qb)={vdd} v(xdut.xarr.xr4c10_q)=0 v(xdut.xarr.xr4c11_q)={vdd} v(xdut.xarr.xr4c11_qb)=0
.ic v(xdut.xarr.xr4c12_qb)={vdd} v(xdut.xarr.xr4c12_q)=0 v(xdut.xarr.xr4c13_q)={vdd} v(xdut.xarr.xr4c13_qb)=0 v(xdut.xarr.xr4c14_qb)={vdd} v(xdut.xarr.xr4c14_q)=0 v(xdut.xarr.xr4c15_q)={vdd} v(xdut.xarr.xr4c15_qb)=0
* row 5: 5555, checkerboard, never written
.ic v(xdut.xarr.xr5c0_q)={vdd} v(xdut.xarr.xr5c0_qb)=0 v(xdut.xarr.xr5c1_qb)={vdd} v(xdut.xarr.xr5c1_q)=0 v(xdut.xarr.xr5c2_q)={vdd} v(xdut.xarr.xr5c2_qb)=0 v(xdut.xarr.xr5c3_qb)={vdd} v(xdut.xarr.xr5c3_q)=0
.ic v(xdut.xarr.xr5c4_q)={vdd} v(xdut.xarr.xr5c4_qb)=0 v(xdut.xarr.xr5c5_qb)={vdd} v(xdut.xarr.xr5c5_q)=0 v(xdut.xarr.xr5c6_q)={vdd} v(xdut.xarr.xr5c6_qb)=0 v(xdut.xarr.xr5c7_qb)={vdd} v(xdut.xarr.xr5c7_q)=0
.ic v(xdut.xarr.xr5c8_q)={vdd} v(xdut.xarr.xr5c8_qb)=0 v(xdut.xarr.xr5c9_qb)={vdd} v(xdut.xarr.xr5c9_q)=0 v(xdut.xarr.xr5c10_q)={vdd} v(xdut.xarr.xr5c10_qb)=0 v(xdut.xarr.xr5c11_qb)={vdd} v(xdut.xarr.xr5c11_q)=0
.ic v(xdut.xarr.xr5c12_q)={vdd} v(xdut.xarr.xr5c12_qb)=0 v(xdut.xarr.xr5c13_qb)={vdd} v(xdut.xarr.xr5c13_q)=0 v(xdut.xarr.xr5c14_q)={vdd} v(xdut.xarr.xr5c14_qb)=0 v(xdut.xarr.xr5c15_qb)={vdd} v(xdut.xarr.xr5c15_q)=0
* row 6: 0000, complement of its first write
.ic v(xdut.xarr.xr6c0_qb)={vdd} v(xdut.xarr.xr6c0_q)=0 v(xdut.xarr.xr6c1_qb)={vdd} v(xdut.xarr.xr6c1_q)=0 v(xdut.xarr.xr6c2_qb)={vdd} v(xdut.xarr.xr6c2_q)=0 v(xdut.xarr.xr6c3_qb)={vdd} v(xdut.xarr.xr6c3_q)=0
.ic v(xdut.xarr.xr6c4_qb)={vdd} v(xdut.xarr.xr6c4_q)=0 v(xdut.xarr.xr6c5_qb)={vdd} v(xdut.xarr.xr6c5_q)=0 v(xdut.xarr.xr6c6_qb)={vdd} v(xdut.xarr.xr6c6_q)=0 v(xdut.xarr.xr6c7_qb)={vdd} v(xdut.xarr.xr6c7_q)=0
.ic v(xdut.xarr.xr6c8_qb)={vdd} v(xdut.xarr.xr6c8_q)=0 v(xdut.xarr.xr6c9_qb)={vdd} v(xdut.xarr.xr6c9_q)=0 v(xdut.xarr.xr6c10_qb)={vdd} v(xdut.xarr.xr6c10_q)=0 v(xdut.xarr.xr6c11_qb)={vdd} v(xdut.xarr.xr6c11_q)=0
.ic v(xdut.xarr.xr6c12_qb)={vdd} v(xdut.xarr.xr6c12_q)=0 v(xdut.xarr.xr6c13_qb)={vdd} v(xdut.xarr.xr6c13_q)=0 v(xdut.xarr.xr6c14_qb)={vdd} v(xdut.xarr.xr6c14_q)=0 v(xdut.xarr.xr6c15_qb)={vdd} v(xdut.xarr.xr6c15_q)=0
* row 7: 5555, checkerboard, never written
.ic v(xdut.xarr.xr7c0_q)={vdd} v(xdut.xarr.xr7c0_qb)=0 v(xdut.xarr.xr7c1_qb)={vdd} v(xdut.xarr.xr7c1_q)=0 v(xdut.xarr.xr7c2_q)={vdd} v(xdut.xarr.xr7c2_qb)=0 v(xdut.xarr.xr7c3_qb)={vdd} v(xdut.xarr.xr7c3_q)=0
.ic v(xdut.xarr.xr7c4_q)={vdd} v(xdut.xarr.xr7c4_qb)=0 v(xdut.xarr.xr7c5_qb)={vdd} v(xdut.xarr.xr7c5_q)=0 v(xdut.xarr.xr7c6_q)={vdd} v(xdut.xarr.xr7c6_qb)=0 v(xdut.xarr.xr7c7_qb)={vdd} v(xdut.xarr.xr7c7_q)=0
.ic v(xdut.xarr.xr7c8_q)={vdd} v(xdut.xarr.xr7c8_qb)=0 v(xdut.xarr.xr7c9_qb)={vdd} v(xdut.xarr.xr7c9_q)=0 v(xdut.xarr.xr7c10_q)={vdd} v(xdut.xarr.xr7c10_qb)=0 v(xdut.xarr.xr7c11_qb)={vdd} v(xdut.xarr.xr7c11_q)=0
.ic v(xdut.xarr.xr7c12_q)={vdd} v(xdut.xarr.xr7c12_qb)=0 v(xdut.xarr.xr7c13_qb)={vdd} v(xdut.xarr.xr7c13_q)=0 v(xdut.xarr.xr7c14_q)={vdd} v(xdut.xarr.xr7c14_qb)=0 v(xdut.xarr.xr7c15_qb)={vdd} v(xdut.xarr.xr7c15_q)=0
* row 8: AAAA, checkerboard, never written
.ic v(xdut.xarr.xr8c0_qb)={vdd} v(xdut.xarr.xr8c0_q)=0 v(xdut.xarr.xr8c1_q)={vdd} v(xdut.xarr.xr8c1_qb)=0 v(xdut.xarr.xr8c2_qb)={vdd} v(xdut.xarr.xr8c2_q)=0 v(xdut.xarr.xr8c3_q)={vdd} v(xdut.xarr.xr8c3_qb)=0
.ic v(xdut.xarr.xr8c4_qb)={vdd} v(xdut.xarr.xr8c4_q)=0 v(xdut.xarr.xr8c5_q)={vdd} v(xdut.xarr.xr8c5_qb)=0 v(xdut.xarr.xr8c6_qb)={vdd} v(xdut.xarr.xr8c6_q)=0 v(xdut.xarr.xr8c7_q)={vdd} v(xdut.xarr.xr8c7_qb)=0
.ic v(xdut.xarr.xr8c8_qb)={vdd} v(xdut.xarr.xr8c8_q)=0 v(xdut.xarr.xr8c9_q)={vdd} v(xdut.xarr.xr8c9_qb)=0 v(xdut.xarr.xr8c10_qb)={vdd} v(xdut.xarr.xr8c10_q)=0 v(xdut.xarr.xr8c11_q)={vdd} v(xdut.xarr.xr8c11_qb)=0
.ic v(xdut.xarr.xr8c12_qb)={vdd} v(xdut.xarr.xr8c12_q)=0 v(xdut.xarr.xr8c13_q)={vdd} v(xdut.xarr.xr8c13_qb)=0 v(xdut.xarr.xr8c14_qb)={vdd} v(xdut.xarr.xr8c14_q)=0 v(xdut.xarr.xr8c15_q)={vdd} v(xdut.xarr.xr8c15_qb)=0
* row 9: 5555, checkerboard, never written
.ic v(xdut.xarr.xr9c0_q)={vdd} v(xdut.xarr.xr9c0_qb)=0 v(xdut.xarr.xr9c1_qb)={vdd} v(xdut.xarr.xr9c1_q)=0 v(xdut.xarr.xr9c2_q)={vdd} v(xdut.xarr.xr9c2_qb)=0 v(xdut.xarr.xr9c3_qb)={vdd} v(xdut.xarr.xr9c3_q)=0
.ic v(xdut.xarr.xr9c4_q)={vdd} v(xdut.xarr.xr9c4_qb)=0 v(xdut.xarr.xr9c5_qb)={vdd} v(xdut.xarr.xr9c5_q)=0 v(xdut.xarr.xr9c6_q)={vdd} v(xdut.xarr.xr9c6_qb)=0 v(xdut.xarr.xr9c7_qb)={vdd} v(xdut.xarr.xr9c7_q)=0
.ic v(xdut.xarr.xr9c8_q)={vdd} v(xdut.xarr.xr9c8_qb)=0 v(xdut.xarr.xr9c9_qb)={vdd} v(xdut.xarr.xr9c9_q)=0 v(xdut.xarr.xr9c10_q)={vdd} v(xdut.xarr.xr9c10_qb)=0 v(xdut.xarr.xr9c11_qb)={vdd} v(xdut.xarr.xr9c11_q)=0
.ic v(xdut.xarr.xr9c12_q)={vdd} v(xdut.xarr.xr9c12_qb)=0 v(xdut.xarr.xr9c13_qb)={vdd} v(xdut.xarr.xr9c13_q)=0 v(xdut.xarr.xr9c14_q)={vdd} v(xdut.xarr.xr9c14_qb)=0 v(xdut.xarr.xr9c15_qb)={vdd} v(xdut.xarr.xr9c15_q)=0
* row 10: AAAA, checkerboard, never written
.ic v(xdut.xarr.xr10c0_qb)={vdd} v(xdut.xarr.xr10c0_q)=0 v(xdut.xarr.xr10c1_q)={vdd} v(xdut.xarr.xr10c1_qb)=0 v(xdut.xarr.xr10c2_qb)={vdd} v(xdut.xarr.xr10c2_q)=0 v(xdut.xarr.xr10c3_q)={vdd} v(xdut.xarr.xr10c3_qb)=0
.ic v(xdut.xarr.xr10c4_qb)={vdd} v(xdut.xarr.xr10c4_q)=0 v(xdut.xarr.xr10c5_q)={vdd} v(xdut.xarr.xr10c5_qb)=0 v(xdut.xarr.xr10c6_qb)={vdd} v(xdut.xarr.xr10c6_q)=0 v(xdut.xarr.xr10c7_q)={vdd} v(xdut.xarr.xr10c7_qb)=0
.ic v(xdut.xarr.xr10c8_qb)={vdd} v(xdut.xarr.xr10c8_q)=0 v(xdut.xarr.xr10c9_q)={vdd} v(xdut.xarr.xr10c9_qb)=0 v(xdut.xarr.xr10c10_qb)={vdd} v(xdut.xarr.xr10c10_q)=0 v(xdut.xarr.xr10c11_q)={vdd} v(xdut.xarr.xr10c11_qb)=0
.ic v(xdut.xarr.xr10c12_qb)={vdd} v(xdut.xarr.xr10c12_q)=0 v(xdut.xarr.xr10c13_q)={vdd} v(xdut.xarr.xr10c13_qb)=0 v(xdut.xarr.xr10c14_qb)={vdd} v(xdut.xarr.xr10c14_q)=0 v(xdut.xarr.xr10c15_q)={vdd} v(xdut.xarr.xr10c15_qb)=0
* row 11: 5555, checkerboard, never written
.ic v(xdut.xarr.xr11c0_q)={vdd} v(xdut.xarr.xr11c0_qb)=0 v(xdut.xarr.xr11c1_qb)={vdd} v(xdut.xarr.xr11c1_q)=0 v(xdut.xarr.xr11c2_q)={vdd} v(xdut.xarr.xr11c2_qb)=0 v(xdut.xarr.xr11c3_qb)={vdd} v(xdut.xarr.xr11c3_q)=0
.ic v(xdut.xarr.xr11c4_q)={vdd} v(xdut.xarr.xr11c4_qb)=0 v(xdut.xarr.xr11c5_qb)={vdd} v(xdut.xarr.xr11c5_q)=0 v(xdut.xarr.xr11c6_q)={vdd} v(xdut.xarr.xr11c6_qb)=0 v(xdut.xarr.xr11c7_qb)={vdd} v(xdut.xarr.xr11c7_q)=0
.ic v(xdut.xarr.xr11c8_q)={vdd} v(xdut.xarr.xr11c8_qb)=0 v(xdut.xarr.xr11c9_qb)={vdd} v(xdut.xarr.xr11c9_q)=0 v(xdut.xarr.xr11c10_q)={vdd} v(xdut.xarr.xr11c10_qb)=0 v(xdut.xarr.xr11c11_qb)={vdd} v(xdut.xarr.xr11c11_q)=0
.ic v(xdut.xarr.xr11c12_q)={vdd} v(xdut.xarr.xr11c12_qb)=0 v(xdut.xarr.xr11c13_qb)={vdd} v(xdut.xarr.xr11c13_q)=0 v(xdut.xarr.xr11c14_q)={vdd} v(xdut.xarr.xr11c14_qb)=0 v(xdut.xarr.xr11c15_qb)={vdd} v(xdut.xarr.xr11c15_q)=0
* row 12: AAAA, checkerboard, never written
.ic v(xdut.xarr.xr12c0_qb)={vdd} v(xdut.xarr.xr12c0_q)=0 v(xdut.xarr.xr12c1_q)={vdd} v(xdut.xarr.xr12c1_qb)=0 v(xdut.xarr.xr12c2_qb)={vdd} v(xdut.xarr.xr12c2_q)=0 v(xdut.xarr.xr12c3_q)={vdd} v(xdut.xarr.xr12c3_qb)=0
.ic v(xdut.xarr.xr12c4_qb)={vdd} v(xdut.xarr.xr12c4_q)=0 v(xdut.xarr.xr12c5_q)={vdd} v(xdut.xarr.xr12c5_qb)=0 v(xdut.xarr.xr12c6_qb)={vdd} v(xdut.xarr.xr12c6_q)=0 v(xdut.xarr.xr12c7_q)={vdd} v(xdut.xarr.xr12c7_qb)=0
.ic v(xdut.xarr.xr12c8_qb)={vdd} v(xdut.xarr.xr12c8_q)=0 v(xdut.xarr.xr12c9_q)={vdd} v(xdut.xarr.xr12c9_qb)=0 v(xdut.xarr.xr12c10_qb)={vdd} v(xdut.xarr.xr12c10_q)=0 v(xdut.xarr.xr12c11_q)={vdd} v(xdut.xarr.xr12c11_qb)=0
.ic v(xdut.xarr.xr12c12_qb)={vdd} v(xdut.xarr.xr12c12_q)=0 v(xdut.xarr.xr12c13_q)={vdd} v(xdut.xarr.xr12c13_qb)=0 v(xdut.xarr.xr12c14_qb)={vdd} v(xdut.xarr.xr12c14_q)=0 v(xdut.xarr.xr12c15_q)={vdd} v(xdut.xarr.xr12c15_qb)=0
* row 13: 5555, checkerboard, never written
.ic v(xdut.xarr.xr13c0_q)={vdd} v(xdut.xarr.xr13c0_qb)=0 v(xdut.xarr.xr13c1_qb)={vdd} v(xdut.xarr.xr13c1_q)=0 v(xdut.xarr.xr13c2_q)={vdd} v(xdut.xarr.xr13c2_qb)=0 v(xdut.xarr.xr13c3_qb)={vdd} v(xdut.xarr.xr13c3_q)=0
.ic v(xdut.xarr.xr13c4_q)={vdd} v(xdut.xarr.xr13c4_qb)=0 v(xdut.xarr.xr13c5_qb)={vdd} v(xdut.xarr.xr13c5_q)=0 v(xdut.xarr.xr13c6_q)={vdd} v(xdut.xarr.xr13c6_qb)=0 v(xdut.xarr.xr13c7_qb)={vdd} v(xdut.xarr.xr13c7_q)=0
.ic v(xdut.xarr.xr13c8_q)={vdd} v(xdut.xarr.xr13c8_qb)=0 v(xdut.xarr.xr13c9_qb)={vdd} v(xdut.xarr.xr13c9_q)=0 v(xdut.xarr.xr13c10_q)={vdd} v(xdut.xarr.xr13c10_qb)=0 v(xdut.xarr.xr13c11_qb)={vdd} v(xdut.xarr.xr13c11_q)=0
.ic v(xdut.xarr.xr13c12_q)={vdd} v(xdut.xarr.xr13c12_qb)=0 v(xdut.xarr.xr13c13_qb)={vdd} v(xdut.xarr.xr13c13_q)=0 v(xdut.xarr.xr13c14_q)={vdd} v(xdut.xarr.xr13c14_qb)=0 v(xdut.xarr.xr13c15_qb)={vdd} v(xdut.xarr.xr13c15_q)=0
* row 14: AAAA, checkerboard, never written
.ic v(xdut.xarr.xr14c0_qb)={vdd} v(xdut.xarr.xr14c0_q)=0 v(xdut.xarr.xr14c1_q)={vdd} v(xdut.xarr.xr14c1_qb)=0 v(xdut.xarr.xr14c2_qb)={vdd} v(xdut.xarr.xr14c2_q)=0 v(xdut.xarr.xr14c3_q)={vdd} v(xdut.xarr.xr14c3_qb)=0
.ic v(xdut.xarr.xr14c4_qb)={vdd} v(xdut.xarr.xr14c4_q)=0 v(xdut.xarr.xr14c5_q)={vdd} v(xdut.xarr.xr14c5_qb)=0 v(xdut.xarr.xr14c6_qb)={vdd} v(xdut.xarr.xr14c6_q)=0 v(xdut.xarr.xr14c7_q)={vdd} v(xdut.xarr.xr14c7_qb)=0
.ic v(xdut.xarr.xr14c8_qb)={vdd} v(xdut.xarr.xr14c8_q)=0 v(xdut.xarr.xr14c9_q)={vdd} v(xdut.xarr.xr14c9_qb)=0 v(xdut.xarr.xr14c10_qb)={vdd} v(xdut.xarr.xr14c10_q)=0 v(xdut.xarr.xr14c11_q)={vdd} v(xdut.xarr.xr14c11_qb)=0
.ic v(xdut.xarr.xr14c12_qb)={vdd} v(xdut.xarr.xr14c12_q)=0 v(xdut.xarr.xr14c13_q)={vdd} v(xdut.xarr.xr14c13_qb)=0 v(xdut.xarr.xr14c14_qb)={vdd} v(xdut.xarr.xr14c14_q)=0 v(xdut.xarr.xr14c15_q)={vdd} v(xdut.xarr.xr14c15_qb)=0
* row 15: 5555, checkerboard, never written
.ic v(xdut.xarr.xr15c0_q)={vdd} v(xdut.xarr.xr15c0_qb)=0 v(xdut.xarr.xr15c1_qb)={vdd} v(xdut.xarr.xr15c1_q)=0 v(xdut.xarr.xr15c2_q)={vdd} v(xdut.xarr.xr15c2_qb)=0 v(xdut.xarr.xr15c3_qb)={vdd} v(xdut.xarr.xr15c3_q)=0
.ic v(xdut.xarr.xr15c4_q)={vdd} v(xdut.xarr.xr15c4_qb)=0 v(xdut.xarr.xr15c5_qb)={vdd} v(xdut.xarr.xr15c5_q)=0 v(xdut.xarr.xr15c6_q)={vdd} v(xdut.xarr.xr15c6_qb)=0 v(xdut.xarr.xr15c7_qb)={vdd} v(xdut.xarr.xr15c7_q)=0
.ic v(xdut.xarr.xr15c8_q)={vdd} v(xdut.xarr.xr15c8_qb)=0 v(xdut.xarr.xr15c9_qb)={vdd} v(xdut.xarr.xr15c9_q)=0 v(xdut.xarr.xr15c10_q)={vdd} v(xdut.xarr.xr15c10_qb)=0 v(xdut.xarr.xr15c11_qb)={vdd} v(xdut.xarr.xr15c11_q)=0
.ic v(xdut.xarr.xr15c12_q)={vdd} v(xdut.xarr.xr15c12_qb)=0 v(xdut.xarr.xr15c13_qb)={vdd} v(xdut.xarr.xr15c13_q)=0 v(xdut.xarr.xr15c14_q)={vdd} v(xdut.xarr.xr15c14_qb)=0 v(xdut.xarr.xr15c15_qb)={vdd} v(xdut.xarr.xr15c15_q)=0
* end of cell states

* ==================================================================
* Measures
* ==================================================================

.tran 20p 46n 0 200p

* The measures stay inside the control block: with .meas cards beside it,
* ngspice in batch mode ran the whole transient twice.
.control
run

* a supply current above 5 uA at t = 0 means a cell or latch that was not
* set, and the run is void
let start_ua = -i(vdd)[0] * 1e6
if start_ua > 5
  echo "void: $&start_ua uA from VDD at t = 0"
  quit 1
end

let half = v(vdd)[0] / 2

* Q just ahead of the reset pulse. A read that did not return FFFF leaves
* nothing for the reset to clear, and the run is void.
meas tran q0_read find v(q0) at=34.8n
meas tran q1_read find v(q1) at=34.8n
meas tran q2_read find v(q2) at=34.8n
meas tran q3_read find v(q3) at=34.8n
meas tran q4_read find v(q4) at=34.8n
meas tran q5_read find v(q5) at=34.8n
meas tran q6_read find v(q6) at=34.8n
meas tran q7_read find v(q7) at=34.8n
meas tran q8_read find v(q8) at=34.8n
meas tran q9_read find v(q9) at=34.8n
meas tran q10_read find v(q10) at=34.8n
meas tran q11_read find v(q11) at=34.8n
meas tran q12_read find v(q12) at=34.8n
meas tran q13_read find v(q13) at=34.8n
meas tran q14_read find v(q14) at=34.8n
meas tran q15_read find v(q15) at=34.8n
let read_ones = (q0_read gt half) + (q1_read gt half) + (q2_read gt half) + (q3_read gt half)
let read_ones = read_ones + (q4_read gt half) + (q5_read gt half) + (q6_read gt half) + (q7_read gt half)
let read_ones = read_ones + (q8_read gt half) + (q9_read gt half) + (q10_read gt half) + (q11_read gt half)
let read_ones = read_ones + (q12_read gt half) + (q13_read gt half) + (q14_read gt half) + (q15_read gt half)
echo "read_ones = $&read_ones"
if read_ones < 16
  echo "void: the read returned $&read_ones ones of 16"
  quit 1
end

* Q clears through the SAE latch, the amplifiers and their set lines,
* about 1.1 ns after RST_N falls at tt, so it is still 1 when a 1 ns pulse
* ends. Bits of Q above VDD/2 from 2 ns after RST_N falls to 5 ns after
* CLK falls are errors.
meas tran q0_peak max v(q0) from=37n to=45n
meas tran q1_peak max v(q1) from=37n to=45n
meas tran q2_peak max v(q2) from=37n to=45n
meas tran q3_peak max v(q3) from=37n to=45n
meas tran q4_peak max v(q4) from=37n to=45n
meas tran q5_peak max v(q5) from=37n to=45n
meas tran q6_peak max v(q6) from=37n to=45n
meas tran q7_peak max v(q7) from=37n to=45n
meas tran q8_peak max v(q8) from=37n to=45n
meas tran q9_peak max v(q9) from=37n to=45n
meas tran q10_peak max v(q10) from=37n to=45n
meas tran q11_peak max v(q11) from=37n to=45n
meas tran q12_peak max v(q12) from=37n to=45n
meas tran q13_peak max v(q13) from=37n to=45n
meas tran q14_peak max v(q14) from=37n to=45n
meas tran q15_peak max v(q15) from=37n to=45n
let errors = (q0_peak gt half) + (q1_peak gt half) + (q2_peak gt half) + (q3_peak gt half)
let errors = errors + (q4_peak gt half) + (q5_peak gt half) + (q6_peak gt half) + (q7_peak gt half)
let errors = errors + (q8_peak gt half) + (q9_peak gt half) + (q10_peak gt half) + (q11_peak gt half)
let errors = errors + (q12_peak gt half) + (q13_peak gt half) + (q14_peak gt half) + (q15_peak gt half)
echo "errors = $&errors"

* slowest bit from RST_N falling to Q falling, where every bit fell
if errors = 0
  meas tran q0_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q0) val=$&half fall=1 td=30n
  meas tran q1_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q1) val=$&half fall=1 td=30n
  meas tran q2_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q2) val=$&half fall=1 td=30n
  meas tran q3_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q3) val=$&half fall=1 td=30n
  meas tran q4_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q4) val=$&half fall=1 td=30n
  meas tran q5_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q5) val=$&half fall=1 td=30n
  meas tran q6_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q6) val=$&half fall=1 td=30n
  meas tran q7_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q7) val=$&half fall=1 td=30n
  meas tran q8_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q8) val=$&half fall=1 td=30n
  meas tran q9_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q9) val=$&half fall=1 td=30n
  meas tran q10_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q10) val=$&half fall=1 td=30n
  meas tran q11_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q11) val=$&half fall=1 td=30n
  meas tran q12_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q12) val=$&half fall=1 td=30n
  meas tran q13_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q13) val=$&half fall=1 td=30n
  meas tran q14_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q14) val=$&half fall=1 td=30n
  meas tran q15_clear trig v(rst_n) val=$&half fall=1 td=30n targ v(q15) val=$&half fall=1 td=30n
  compose clear_times values q0_clear q1_clear q2_clear q3_clear q4_clear q5_clear q6_clear q7_clear q8_clear q9_clear q10_clear q11_clear q12_clear q13_clear q14_clear q15_clear
  let reset_to_q_ns = vecmax(clear_times) * 1e9
  echo "reset_to_q_ns = $&reset_to_q_ns"
end
.endc

.end
