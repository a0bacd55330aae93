==========================
sram16x16 range crossings
==========================

1. Runs
=======

The sign-off corners hold each process corner at one supply and
temperature. ``make crossings`` runs the cell, word-line and timing
benches once more where the ranges cross the other way, and on the kit's
wire capacitors at the opposite extreme to the transistors. Each run keeps
its 30 mismatch samples, so every margin row is judged as in CI. The
figures below come from one run of ``make crossings CROSS_BENCHES="snm
write_margin wl_mismatch wl_level"`` (49.6 min wall, 79.7 CPU min on two
cores), with the array and replica column extracted. The sense bench ran later,
on the redesigned read path, as section 2 says.

The crossings are the following.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Wires
   * - ss_1v08_0c
     - ss
     - 1.08 V (1.32 V for the word-line rows)
     - 0 C
     - worst case
   * - ff_1v08_85c
     - ff
     - 1.08 V
     - 85 C
     - best case
   * - fs_1v32_0c
     - fs
     - 1.32 V
     - 0 C
     - typical
   * - sf_1v08_85c
     - sf
     - 1.08 and 1.32 V
     - 85 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 and 1.32 V
     - 0 C
     - best case
   * - ff_wcs
     - ff
     - 1.08 and 1.32 V
     - 85 C
     - worst case

2. Results
==========

Every margin row holds at every crossing. One timing row was missed and
has been mended.
The table gives the tightest figure of each row over both ages and, where
the row sweeps it, both supplies.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_1v08_0c
     - ff_1v08_85c
     - fs_1v32_0c
     - sf_1v08_85c
     - ss_bcs
     - ff_wcs
   * - read_snm_q1_wcd (0.25)
     - 0.044
     - 0.063
     - 0.048
     - 0.049
     - 0.044
     - 0.060
   * - read_snm_q0_wcd (0.25)
     - 0.043
     - 0.056
     - 0.042
     - 0.046
     - 0.043
     - 0.052
   * - write0_margin_wcd (0.25)
     - 0.126
     - 0.076
     - 0.055
     - 0.109
     - 0.126
     - 0.049
   * - write1_margin_wcd (0.25)
     - 0.124
     - 0.078
     - 0.055
     - 0.110
     - 0.124
     - 0.053
   * - wl_floor_wcd (0.25)
     - 0.053
     - 0.095
     - 0.041
     - 0.078
     - 0.053
     - 0.089
   * - wl_ceiling_wcd (0.25)
     - 0.086
     - 0.036
     - 0.090
     - 0.087
     - 0.086
     - 0.086
   * - wl_underdrive, mV (60 to 150)
     - 91.3 to 126.4
     - 88.6 to 88.9
     - 125.5 to 126.2
     - 90.2 to 120.7
     - 91.3 to 126.4
     - 88.6 to 118.4
   * - wl_write_level, mV (10)
     - 8.09
     - 0.06
     - 0.13
     - 0.12
     - 6.30
     - 0.14
   * - rd_lead, ns (at least 0.2)
     - 0.354
     - 0.358
     - 0.295
     - 0.311
     - 0.360
     - 0.258
   * - precharge_after_word_line, % (10)
     - 1.08
     - 7.20
     - 2.78
     - 9.46
     - 2.21
     - 11.47, then 0.65
   * - write_after_precharge, ns (at least 0)
     - 0.279
     - 0.244
     - 0.216
     - 0.222
     - 0.276
     - 0.170

The sense bench was run again at the six crossings after the read path
was redesigned, with the replica word line ahead of the data word lines,
the amplifier redrawn two columns wide, and the other fourteen amplifiers
on SAE (``make crossings CROSS_BENCHES=sense CROSS_FLAGS="--samples 0 -j
1"`` on commit 34f5e2b, one nominal read at each crossing, 6.8 min wall).
It gave the following split at SAE, offset and worse margin, in mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Split
     - Offset
     - Worse margin
   * - ss_1v08_0c
     - 252.8
     - 2.4
     - 250.4
   * - ff_1v08_85c
     - 277.0
     - -22.9
     - 254.0
   * - fs_1v32_0c
     - 355.5
     - -8.3
     - 347.2
   * - sf_1v08_85c
     - 231.7
     - -12.2
     - 219.5
   * - ss_bcs
     - 257.3
     - 2.4
     - 254.9
   * - ff_wcs
     - 327.3
     - -38.6
     - 288.7

The split stays between 232 and 356 mV, so the replica sets it at every
crossing, and no read returns to full swing. The offset search now runs
at the bitline levels of the read and reads the decision within twice the
data amplifier's own time. At ss it finds 2.4 mV, close to the
amplifier's own bench. At ff and 1.32 V with the worst-case wiring it
finds -38.6 mV on nominal devices, against about -1 mV in the amplifier's
own bench at ff. Its cause was not traced. The margin stays above 219 mV.

With mismatch, the read word line stayed between 80.0 mV (ff_1v08_85c)
and 129.7 mV (ss_1v08_0c at 1.32 V) below VDD in every sample.

3. Mended and open cases
========================

At ff_wcs and 1.32 V the selected word line was still at 11.5% of VDD
when the precharge turned on, against the 10% of the row, and sf at 85 C
and 1.32 V came to 9.5%. The same check at the sign-off ff corner, on the
extracted array, then read 10.9% (``signoff sim signoff/sram16x16.toml
wl_level --corner ff --at vdd=1.32``). The word-line tail that holds the
precharge off was lengthened from four to eight inverter stages, and the
figure fell to 0.56% at ff and 0.65% at ff_wcs (``signoff sim
crossings/sram16x16.toml wl_level --corner ff_wcs,sf --at vdd=1.32``).
That run also showed KLU stopping with "timestep too small" at sf and
1.32 V, so the word-line bench now uses ngspice's own sparse solver, on
which every crossing above had run. The other figures in the table were
measured before the longer tail, which moves only the precharge's turn-on
after a word line falls.

The write droop reads 8.1 mV at ss and 1.08 V on the extracted array,
against 4.1 mV on the schematic with estimated wires, inside its 10 mV
limit; its cause was not traced.
