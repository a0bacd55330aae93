* sense_offset: input offset and decision delay of one sense amplifier

* ------------------------------------------------------------------
* sense_offset.sp   sense-amplifier offset by bisection
* ------------------------------------------------------------------

.include ../spice/sense_amp.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

VDD  vdd  0 {vdd}
VDDA vdda 0 {vdd}

* ==================================================================
* Bitlines
* ==================================================================
* Each input is a 28 fF bitline fed through 5.4 kohm of rhigh, so it
* settles in 1.5 ns (10 time constants) and holds its charge against
* the kickback while the latch decides. The sources sit below VDD by
* their drop: the higher bitline stays at VDD and the other is lowered
* by the differential input, as in a read. The drops of the second
* phase (from 3.3 ns) serve the delay run only.

VBL  bls  vdd pwl(0 0 3.3n 0 3.4n 0)
VBLB blbs vdd pwl(0 0 3.3n 0 3.4n 0)
XRBL  bls  bl  0 rhigh w=0.5u l=2u
XRBLB blbs blb 0 rhigh w=0.5u l=2u
XCBL  bl   0 cparasitic c=28f
XCBLB blb  0 cparasitic c=28f

* ==================================================================
* Control
* ==================================================================
* RST_N clears Q before the first SAE edge, so a decision for 1 shows
* as Q rising. The SAE buffer is an inverter pair as in replica_timing
* and also drives the tails of the other 15 columns (60 fF).

VRSI rsi 0 pwl(0 0 0.4n 0 0.45n {vdd})
XBRS rst_n rsi vdd 0 sg13g2_buf_2

VSAI sai 0 pwl(0 0 1.5n 0 1.55n {vdd} 3.2n {vdd} 3.25n 0 5.5n 0 5.55n {vdd})
XBS1 sae_n sai   vdd 0 sg13g2_inv_1
XBS2 sae   sae_n vdd 0 sg13g2_inv_4
XCSAE sae 0 cparasitic c=60f

* ==================================================================
* Amplifier and its load
* ==================================================================

* The amplifier has a supply of its own (vdda), so that its energy
* leaves out the SAE buffer, the bitline sources and the load inverter.
XSA bl blb sae rst_n q vdda 0 sense_amp
XQL ql q vdd 0 sg13g2_inv_1

.save v(q) v(sae) v(vdd) v(bl) v(blb) v(xsa.outn) v(xsa.outp) i(vdda)

* ==================================================================
* Offset search
* ==================================================================
* The offset is the BL - BLB at which Q turns from 0 to 1. Bisection
* over +-250 mV in 13 steps (0.06 mV) runs in the constants plot,
* which every tran leaves alone; each decision is carried across as a
* shell variable because a vector stays in the plot that made it. An offset within 1% of either edge
* means the search was too narrow, so it ends the run with an error.
* Q is read at 5 ns, after SAE has fallen, as the output latch holds it.
* Read at 3 ns with SAE still high, a slow 1 near the threshold counted
* as a 0 and moved the extracted offset by +14 mV at ss.

.control
setplot const
let edge = 0.25
let lo = -edge
let hi = edge
let step = 0
while step < 13
  let mid = (lo + hi) / 2
  let dropbl = 0
  let dropblb = 0
  if mid > 0
    let dropblb = mid
  else
    let dropbl = -mid
  end
  alter @vbl[pwl] = [ 0 -$&dropbl 3.3e-9 -$&dropbl 3.4e-9 -$&dropbl ]
  alter @vblb[pwl] = [ 0 -$&dropblb 3.3e-9 -$&dropblb 3.4e-9 -$&dropblb ]
  tran 5p 5n 0 20p
  let out = v(q)[length(v(q)) - 1] - v(vdd)[length(v(vdd)) - 1] / 2
  set decided = "$&out"
  setplot const
  let out = $decided
  if out > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let offset = (lo + hi) / 2
if abs(offset) > 0.99 * edge
  echo "Error: the offset lies at the edge of the +-250 mV search"
  quit 1
end
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"

* Decision delay
* SAE to Q, and SAE to the falling latch output, with 100 mV beyond
* the offset: a 1 in the first phase, then a 0, so Q rises and falls.
let up = offset + 0.1
let down = offset - 0.1
let dropblb = 0
let dropbl = 0
if up > 0
  let dropblb = up
else
  let dropbl = -up
end
let dropbl2 = 0
let dropblb2 = 0
if down > 0
  let dropblb2 = down
else
  let dropbl2 = -down
end
alter @vbl[pwl] = [ 0 -$&dropbl 3.3e-9 -$&dropbl 3.4e-9 -$&dropbl2 ]
alter @vblb[pwl] = [ 0 -$&dropblb 3.3e-9 -$&dropblb 3.4e-9 -$&dropblb2 ]
tran 5p 7.5n 0 20p
let half = v(vdd)[0] / 2
meas tran sae_rise1 when v(sae)=$&half rise=1
meas tran sae_rise2 when v(sae)=$&half rise=2
meas tran q_rise when v(q)=$&half rise=1
meas tran q_fall when v(q)=$&half fall=1
meas tran outn_fall when v(xsa.outn)=$&half fall=1
meas tran outp_fall when v(xsa.outp)=$&half fall=1 from=3.5n
let delay_1_ps = (q_rise - sae_rise1) * 1e12
let delay_0_ps = (q_fall - sae_rise2) * 1e12
let resolve_1_ps = (outn_fall - sae_rise1) * 1e12
let resolve_0_ps = (outp_fall - sae_rise2) * 1e12
echo "delay_1_ps = $&delay_1_ps"
echo "delay_0_ps = $&delay_0_ps"
echo "resolve_1_ps = $&resolve_1_ps"
echo "resolve_0_ps = $&resolve_0_ps"

* Energy a fire
* Five fires 2.5 ns apart read 1 1 0 0 1 with a 150 mV split from a
* cleared Q.
* Each window holds one fire and its reset: fires 2 and 4 repeat the
* word, fires 3 and 5 change it. The data turns 0.3 ns after SAE falls.
let v = v(vdd)[0]
let s = 0.15
alter @vsai[pwl] = [ 0 0 1.5e-9 0 1.55e-9 $&v 2.7e-9 $&v 2.75e-9 0 4.0e-9 0 4.05e-9 $&v 5.2e-9 $&v 5.25e-9 0 6.5e-9 0 6.55e-9 $&v 7.7e-9 $&v 7.75e-9 0 9.0e-9 0 9.05e-9 $&v 10.2e-9 $&v 10.25e-9 0 11.5e-9 0 11.55e-9 $&v 12.7e-9 $&v 12.75e-9 0 ]
alter @vbl[pwl] = [ 0 0 5.5e-9 0 5.55e-9 -$&s 10.5e-9 -$&s 10.55e-9 0 ]
alter @vblb[pwl] = [ 0 -$&s 5.5e-9 -$&s 5.55e-9 0 10.5e-9 0 10.55e-9 -$&s ]
tran 5p 14n 0 20p
meas tran charge_repeat_1 integ i(vdda) from=3.9n to=6.4n
meas tran charge_change_0 integ i(vdda) from=6.4n to=8.9n
meas tran charge_repeat_0 integ i(vdda) from=8.9n to=11.4n
meas tran charge_change_1 integ i(vdda) from=11.4n to=13.9n
meas tran q_fire_3 find v(q) at=8.9n
meas tran q_fire_5 find v(q) at=13.9n
let v = v(vdd)[0]
if (q_fire_3 > v / 2) | (q_fire_5 < v / 2)
  echo "Error: Q did not follow the data in the energy run"
  quit 1
end
let energy_repeat_fj = -v * (charge_repeat_1 + charge_repeat_0) / 2 * 1e15
let energy_change_fj = -v * (charge_change_0 + charge_change_1) / 2 * 1e15
echo "energy_repeat_fj = $&energy_repeat_fj"
echo "energy_change_fj = $&energy_change_fj"
.endc
