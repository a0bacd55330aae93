* replica_read: replica bitline discharge through the drawn column

* ------------------------------------------------------------------
* replica_read.sp   RWL rise to RBL at VDD/2
* ------------------------------------------------------------------

.include ../spice/replica_column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

VDD vdd 0 {vdd}
VIO vio 0 {vdd}

* ==================================================================
* Stimulus: the replica row selected once, in a read
* ==================================================================

VSEL s_sel 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
XBSEL rsel_n s_sel vio 0 sg13g2_buf_2

* ==================================================================
* RWL driver, RBL precharge and detector, as in replica_timing
* ==================================================================

XPRD rwl rsel_n vdd vdd sg13_lv_pmos w=1.50u l=0.13u ng=2
XNRD rwl rsel_n 0   0   sg13_lv_nmos w=0.80u l=0.13u

* read clamp, RD high
XNRP rcl 0   rwl vdd sg13_lv_pmos w=1.10u l=0.26u
XNRC rcl vdd 0   0   sg13_lv_nmos w=0.50u l=0.13u

XNRS rwl_on rsel_n 0   0   sg13_lv_nmos w=0.30u l=0.13u
XPRS rwl_on rsel_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPRB rbl    rwl_on vdd vdd sg13_lv_pmos w=0.50u l=0.13u

XNDT det rbl 0   0   sg13_lv_nmos w=0.30u l=0.13u
XPDT det rbl vdd vdd sg13_lv_pmos w=0.60u l=0.13u

XDUT rbl rwl vdd 0 replica_column

* ==================================================================
* Measure
* ==================================================================

.option method=gear
.tran 10p 6n 0 20p

.control
run
let half = v(vdd)[0] / 2
meas tran rwl_rise when v(rwl)=$&half rise=1
meas tran rbl_half when v(rbl)=$&half fall=1
let discharge_ps = (rbl_half - rwl_rise) * 1e12
echo "rbl_half_ps = $&discharge_ps"
.endc

.end
