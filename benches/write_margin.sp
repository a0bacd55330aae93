* write_margin: word-line headroom to flip an aged cell, both directions

* ------------------------------------------------------------------
* write_margin.sp   write margin of the aged cell
* ------------------------------------------------------------------

.include ../build/spice/bitcell_aged.sp
.include ../spice/write_driver.sp

.param vdd=1.2
.param aged=0

VDD vdd 0 {vdd}

* ==================================================================
* Stimulus
* ==================================================================
* The word line ramps from 0 to 1.5 VDD in 100 ns (18 mV/ns at 1.2 V),
* slowly enough for the cell to follow. The first ramp writes 0 into a
* cell that starts at 1, the second writes the 1 back.

VWL  wl  0 pwl(0 0 2n 0 102n {1.5*vdd} 104n 0 110n 0 210n {1.5*vdd})
VDIN din 0 pwl(0 0 105n 0 105.1n {vdd})
VWR  wr  0 {vdd}

XWD din wr bl blb vdd 0 write_driver
XCBL  bl  0 cparasitic c=10f
XCBLB blb 0 cparasitic c=10f
XCWL  wl  0 cparasitic c=12f

XCELL bl blb wl vdd 0 bitcell_aged
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* ngspice's own sparse solver and gear hold where KLU once stopped after
* a write. The 20 ps step ceiling puts the crossing on a grid below 0.5 mV
* of word-line level at the fastest ramp (30 mV/ns at 1.32 V, 1.5 VDD).
.option sparse method=gear reltol=1e-3
.tran 20p 212n 0 20p

.control
run
let top = v(vdd)[0]
let split = abs(v(xcell.q) - v(xcell.qb))
meas tran start_write0 find split at=2n
meas tran start_write1 find split at=110n
meas tran wl_write0 find v(wl) when v(xcell.q)=v(xcell.qb) cross=1
meas tran wl_write1 find v(wl) when v(xcell.q)=v(xcell.qb) cross=2

* a run whose cell did not start from a full state is void
if (start_write0 > 0.8 * top) & (start_write1 > 0.8 * top)
  let write0 = (top - wl_write0) * 1000
  let write1 = (top - wl_write1) * 1000
  let worse = write0
  if write1 < write0
    let worse = write1
  end
  let above = worse - 100
  let above0 = write0 - 100
  let above1 = write1 - 100
  echo "wm_write0_mv = $&write0"
  echo "wm_write1_mv = $&write1"
  echo "wm_mv = $&worse"
  echo "above_limit_mv = $&above"
  echo "above_write0_mv = $&above0"
  echo "above_write1_mv = $&above1"
else
  echo "void: the cell did not start from a full state before a ramp"
end
.endc

.end
