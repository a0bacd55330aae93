* snm: read butterfly of an aged cell with its word line underdriven

* ------------------------------------------------------------------
* snm.sp   read static noise margin with underdrive
* ------------------------------------------------------------------

.include ../build/spice/bitcell_aged.sp
.include ../spice/wl_driver.sp
.include ../spice/precharge.sp

.param vdd=1.2
.param aged=0

VDD vdd 0 {vdd}

* word line from a selected driver in read mode, clamp on
XWL vdd vdd vdd vdd wl vdd 0 wl_driver
XCWL wl 0 cparasitic c=12f

* bitlines held by the precharge
XPRE 0 bl blb vdd 0 precharge
XCBL  bl  0 cparasitic c=10f
XCBLB blb 0 cparasitic c=10f

XCELL bl blb wl vdd 0 bitcell_aged

* forcing sources: one storage node at a time through a switchable resistor
VFQ  fq  0 0
VFQB fqb 0 0
RFQ  xcell.q  fq  1e12
RFQB xcell.qb fqb 1e12

.control
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
set top = $&top

* q forced, qb read
alter RFQ resistance = 1e-3
dc VFQ 0 $top 0.005
wrdata butterfly_q.txt v(xcell.qb)

* qb forced, q read
alter RFQ resistance = 1e12
alter RFQB resistance = 1e-3
dc VFQB 0 $top 0.005
wrdata butterfly_qb.txt v(xcell.q)
.endc

.end
