* reset_write: reset asserted in the middle of a write must leave row 0 intact

* ------------------------------------------------------------------
* reset_write.sp   reset during a write, then row 0 read back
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

* Gear integration: the trapezoidal rule stopped on the CLK buffer at 5 ns.
* ngspice's own sparse solver, because KLU once stopped after a write
* where it went on. On this short deck it costs no more than KLU.
.option sparse method=gear reltol=1e-3

* supplies: the stimulus buffers and loads have their own
VDD vdd 0 {vdd}
VIO vio 0 {vdd}

* ==================================================================
* Stimulus
* ==================================================================
* Row 0 is written with 0xAAAA, then row 9 with 0x5555, and RST_N falls
* 1 ns into the second write, while its word line is up and the bitlines
* are driven. After the reset, row 0 is read.

VCLK s_clk 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+               50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)
VRST s_rst 0 pwl(0 0 5n 0 5.1n {vdd} 31n {vdd} 31.1n 0 36n 0 36.1n {vdd})
VCE  s_ce  0 {vdd}
VWE  s_we  0 pwl(0 {vdd} 45n {vdd} 45.1n 0)
VA0  s_a0  0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
VA1  s_a1  0 0
VA2  s_a2  0 0
VA3  s_a3  0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
VD0 s_d0 0 pwl(0 0 25n 0 25.1n {vdd})
VD1 s_d1 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VD2 s_d2 0 pwl(0 0 25n 0 25.1n {vdd})
VD3 s_d3 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VD4 s_d4 0 pwl(0 0 25n 0 25.1n {vdd})
VD5 s_d5 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VD6 s_d6 0 pwl(0 0 25n 0 25.1n {vdd})
VD7 s_d7 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VD8 s_d8 0 pwl(0 0 25n 0 25.1n {vdd})
VD9 s_d9 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VD10 s_d10 0 pwl(0 0 25n 0 25.1n {vdd})
VD11 s_d11 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VD12 s_d12 0 pwl(0 0 25n 0 25.1n {vdd})
VD13 s_d13 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
VD14 s_d14 0 pwl(0 0 25n 0 25.1n {vdd})
VD15 s_d15 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)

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
* Measures
* ==================================================================

.tran 20p 70n 0 200p

.meas tran q0_read find v(q0) at=69.8n
.meas tran q1_read find v(q1) at=69.8n
.meas tran q2_read find v(q2) at=69.8n
.meas tran q3_read find v(q3) at=69.8n
.meas tran q4_read find v(q4) at=69.8n
.meas tran q5_read find v(q5) at=69.8n
.meas tran q6_read find v(q6) at=69.8n
.meas tran q7_read find v(q7) at=69.8n
.meas tran q8_read find v(q8) at=69.8n
.meas tran q9_read find v(q9) at=69.8n
.meas tran q10_read find v(q10) at=69.8n
.meas tran q11_read find v(q11) at=69.8n
.meas tran q12_read find v(q12) at=69.8n
.meas tran q13_read find v(q13) at=69.8n
.meas tran q14_read find v(q14) at=69.8n
.meas tran q15_read find v(q15) at=69.8n

* bits of row 0 that no longer read 0xAAAA
.meas tran errors param='(q0_read > vdd/2 ? 1 : 0) + (q1_read > vdd/2 ? 0 : 1) + (q2_read > vdd/2 ? 1 : 0) + (q3_read > vdd/2 ? 0 : 1) + (q4_read > vdd/2 ? 1 : 0) + (q5_read > vdd/2 ? 0 : 1) + (q6_read > vdd/2 ? 1 : 0) + (q7_read > vdd/2 ? 0 : 1)
+ + (q8_read > vdd/2 ? 1 : 0) + (q9_read > vdd/2 ? 0 : 1) + (q10_read > vdd/2 ? 1 : 0) + (q11_read > vdd/2 ? 0 : 1) + (q12_read > vdd/2 ? 1 : 0) + (q13_read > vdd/2 ? 0 : 1) + (q14_read > vdd/2 ? 1 : 0) + (q15_read > vdd/2 ? 0 : 1)'

.end
