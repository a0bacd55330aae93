=============================
sram16x16 design review
=============================

1. Scope
========

The plan of the macro was reviewed before any circuit was drawn. Three
review passes, each hunting one kind of failure (normal operation; limits,
errors and mode changes; the budgets), worked concrete cases through the
plan step by step. A second reading of the plan and the specification later
added two cases (13 and 14). A review of the landed schematic macro,
which read its netlists, benches and control logic and ran decks of its
own, added findings 15 to 21. A review of the drawn core, with the
array, the replica column and the sense amplifier extracted, added
findings 22 to 27. Every finding was taken into the design. Two parts
stay open: the word line does not close at SAE (22), and the read energy
is 2 % over its limit (23). No fix eases a limit of the specification.

2. Findings
===========

The table gives each finding with the case that shows it, its severity,
the fix, and the bench, row or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A write-margin bench with a pull-down-only driver and the precharge on
       joins BL and BLB through the equaliser (about 0.47 V and 0.83 V at
       tt), so q never falls and the margin reads near 0. A metastable
       start reads a margin of VDD.
     - high
     - write_driver drives both bitlines, one to VSS and one to VDD. The
       cell starts from ``.ic``, and a run is void unless ``|q - qb|`` is
       above 0.8 VDD before each ramp. The ramp rate is given in the bench.
     - write_margin bench, rows write_margin_wcd and write_margin_3sigma
   * - 2
     - RD built as ACC and WEQ reads at full VDD and writes clamped, and no
       row sees it while RD comes from a source. A late RD lets the word
       line reach VDD at the start of a read.
     - high
     - RD is a register of the read mode, and wl_level runs read, write,
       read, write through sram_ctrl and replica_timing. RD must lead WLEN
       by 0.2 ns at ff.
     - rows wl_underdrive, wl_write_level and rd_lead; planted fault
       rd_polarity
   * - 3
     - With bit (r + c) mod 2, rows of equal parity hold the same word, so a
       stuck address bit reads back correctly, and the inverse of row 0
       equals the checkerboard of row 15.
     - high
     - All rows are written before the first read, the inverse rows are
       read 15 first, then rows 2, 1, 4, 7, 8, 11, 14 and 13. Each expected
       word differs from the last in every bit.
     - pattern rows; test of every stuck address bit on a behavioural memory
   * - 4
     - RST_N cleared only the access flop, so the reset test sees unknown
       outputs and Q starts unknown.
     - medium
     - Every flop of sram_ctrl is cleared by RST_N, and RST_N clears the
       output latches, so Q is 0 after reset.
     - Icarus bench of sram_ctrl (RTL and mapped netlist); the pattern
       bench checks Q = 0 after reset
   * - 5
     - 15 to 17 macro runs of about 3,000 devices, 150 sense runs on the
       whole array and 600 cell runs do not fit 30 minutes of CI.
     - high
     - Run counts are planned from measured cost, the sense bench holds one
       column, Q loads are inverters, transient steps are explicit, and CI
       prints its elapsed time.
     - CI log, which prints its elapsed time; CPU time of the pattern runs
       in section 2 (Results) of the README
   * - 6
     - An NMOS-only clamp may not hold 60 to 150 mV between sf at 1.08 V and
       0 C and fs at 1.32 V and 85 C.
     - high
     - Minimum-length clamp with the driver PMOS sized to centre the level
       near 95 mV, measured at 5 corners and both supply ends. A series
       PMOS limiter is the fallback.
     - row wl_underdrive at 10 points
   * - 7
     - The replica bitline lacked the sense-amplifier and write-driver load
       and RWL carried k cells, so the replica fired early at ss and 0 C.
     - high
     - replica_column loads RWL with a dummy row to the 32 access gates of a
       data word line, and RBL with the junctions of a data bitline and its
       periphery.
     - sense bench, rows sense_margin_wcd and sense_margin_3sigma
   * - 8
     - Access taken from the last output to toggle passes while a bit reads
       wrong.
     - high
     - A read's access is the time until all 16 bits equal the expected
       word and hold it. access_ns is printed only with no error.
     - rows read_access and read_access_hot; test of the access measure
       with one wrong bit
   * - 9
     - An ageing offset of the wrong sign makes the pull-up stronger, and
       every aged row passes at least as easily as the fresh one.
     - medium
     - Tests check that the inner gate is 25 mV above the outer one, and that
       one kit PMOS at tt shows a |Vth| 25 +- 3 mV higher.
     - tests of the ageing rewrite
   * - 10
     - A level DONE holds the access flop's clear past the next edge, so
       every second back-to-back write is lost. A clock stopped high leaves
       RBL floating until it fires SAE.
     - medium
     - DONE is gated by ACC, so it ends itself. RBL is precharged whenever
       RWL is low. The clock stops low in standby.
     - pattern rows (16 back-to-back writes); standby tail with the clock low
   * - 11
     - The read-energy budget left out part of the clock and flops, the
       bitline swing and the bench buffers.
     - low
     - Budget of 3.0 pJ, bench buffers and loads on their own supply.
     - row read_energy
   * - 12
     - A minimum-length input pair has an offset floor from the kit's fixed
       length mismatch.
     - low
     - Input pair at L = 0.26 um.
     - sense rows
   * - 13
     - The worst of two lobes, two write directions or two offset signs has
       a smaller spread than either, so a 4-sigma row on the worse figure
       passes near 3.2 sigma.
     - medium
     - The benches print each lobe, each write direction and the margin of
       each read polarity, and each is held to 4 sigma in a row of its own.
       The snm bench at tt showed the effect: 9.1 mV of sigma on the smaller
       lobe against 14.2 and 13.3 mV on the two lobes (``signoff sim`` of
       snm at tt, 30 samples).
     - rows read_snm_q1_wcd, read_snm_q0_wcd, write0_margin_wcd,
       write1_margin_wcd, sense_read1_wcd and sense_read0_wcd
   * - 14
     - A reset during a write clears the address while the word line is up,
       so the decoder moves to row 0 and row 0 takes the bitline data.
     - high
     - WLEN is gated by RST_N after its delay, and the address flops clear
       only once WLEN is low.
     - reset_write bench, row reset_in_write; planted fault
       reset_address_clear, which removes both parts of the fix and reads
       8 wrong bits in row 0 (``signoff sim`` of reset_write at tt)
   * - 15
     - The underdrive window held on nominal devices only. The NMOS clamp
       of 0.15/0.13 um spread from 65 to 143 mV over the corners with a
       sigma near 7 mV, so both ends sat about one sigma inside 60 and
       150 mV, and the ceiling was read on the spike after WLEN fell.
     - high
     - wl_mismatch drives one word line with a full row through kit
       buffers and judges the floor on the highest level before WLEN falls
       and the ceiling on the level held before it falls, with 30 samples
       at every corner and both supply ends. The clamp is now a PMOS
       limiter of 1.10/0.26 um (gate at VSS) switched by a 0.50 um NMOS, so
       the level is a ratio of two PMOS. After the array's extraction the
       word line carries 23 fF of wire. The runs gave 80.0 to 129.7 mV over
       every sample, and sigma/mean at most 0.095 (``signoff sim`` of
       wl_mismatch at each corner).
     - rows wl_floor_wcd and wl_ceiling_wcd; wl_level row wl_underdrive
   * - 16
     - The sense bench was not the macro's read path. Control came from
       ideal sources, DONE never cleared ACC, the data word line carried
       one cell, and the offset was searched with ideal sources at a level
       the bitlines never take.
     - high
     - The sense bench reads row 15 of the extracted array through the
       macro's own path. The pins pass through kit buffers, ACC, RD, WEQ
       and the address come from kit flops mapped as in sram_ctrl, DONE
       clears ACC, and the row decoder and replica_timing drive the
       extracted replica column. Row 15 holds 1 in column 14 and 0 in
       column 15, so one read gives both polarities on a fully loaded word
       line. A second amplifier in the same run, fired by the real SAE
       buffer, sits on a copy of the drawn column and is searched at the
       common mode that the read saw at SAE, and the offset is printed
       beside the split. The split was 637 to 817 mV (means over the
       corners), and the worst margin was 0.114 in sigma/mean (ss, reading
       0), from ``signoff sim`` of sense at each corner with 30 samples.
     - rows sense_read1_wcd and sense_read0_wcd
   * - 17
     - Standby rested on nominal devices and on one held state. In a
       reachable state of the control flops every one of 30 mismatch
       samples read above 2 uA at ff, 1.32 V and 85 C.
     - high
     - The standby bench sets the cells, flops and latches by ``.ic`` and
       a short stimulus in that state (a read of the all-zero row 15 with
       D = 0xFFFF, then the clock stopped low and A and D at 0), runs a
       60 ns transient and prints the current of each block. Every one of
       30 samples at ff, 1.32 V and 85 C is held to 2 uA. The redrawn sense
       amplifier cut its share from 0.61 to 0.31 uA, and the nominal total
       is 1.86 uA: array 0.33, decoder 0.18, columns 0.20, sense 0.31,
       control 0.70 and replica 0.14 uA (``signoff sim`` of standby at ff
       without samples). Holding A and D in latches cut the control to
       0.52 uA, but the reset-in-write deck then did not finish in 30
       minutes, so the flops stay and the plan's 1.0 uA is listed as open.
     - row standby_mismatch; standby row of the pattern bench
   * - 18
     - RD had no wire load and led WLEN by only 0.240 ns at ff. The
       precharge row sampled the word line at PRE_N = VDD/2, and WR rose
       on the same stage as PRE_N, so every write began with a crowbar.
     - medium
     - RD carries 15 fF of estimated wire. With that load the lead fell to
       0.217 ns, so WLEN got eight inverter stages, and the lead is now
       0.261 ns at ff and 1.32 V. The precharge row samples the word line
       when PRE_N passes VDD - abs(Vtp), and WR waits for PRE_N to rise
       through that level. At tt, on the extracted array, RD leads by
       0.299 ns, the word line is at 4.9% of VDD when the precharge turns
       on, and WR follows PRE_N by 0.218 ns (``signoff sim`` of wl_level at
       tt).
     - rows rd_lead, precharge_after_word_line and write_after_precharge
   * - 19
     - One aged write-margin sample of 300 and one random-data macro run
       stopped with "timestep too small" under KLU, and the write margin
       fell on a 3.24 mV grid.
     - medium
     - write_margin uses ngspice's own sparse solver with gear and a 20 ps
       step ceiling, which puts the crossing on a grid finer than 0.4 mV.
       The sense and reset-in-write decks use the sparse solver too. The
       pattern, standby and word-line benches, which carry the whole
       extracted array, stay on KLU with gear and reltol 1e-3 set in one
       place, because the sparse solver took four times as long there
       (420 ns of the tt pattern deck, run by hand). A macro run that stops
       on its time step is repeated once with 1 Tohm shunts on every node
       (and a 150 ps ceiling in the pattern bench). KLU's stops are not
       closed: the repeat still stopped on one deck outside the sign-off
       runs (tt, 0.98 V, fresh).
     - 300-sample run of ``make wm300``, recorded in the write-margin
       record; the sign-off run on the extracted netlists
   * - 20
     - The write margin was the cell's thin margin, 4.26 sigma at sf fresh
       on the 30 samples of CI, while the read SNM had 15 to 24 sigma.
     - medium
     - The pull-ups were lengthened from 0.13 to 0.18 um, which spends read
       SNM on write margin. Writing 0 at sf fresh is now 7.26 sigma and
       writing 1 at sf aged 7.33 sigma on 30 samples (``signoff sim`` of
       write_margin at sf).
     - rows write0_margin_wcd and write1_margin_wcd; ``make wm300``
   * - 21
     - The sense amplifier's offset sigma was 41 mV against the plan's
       15 mV, hidden by a large split.
     - medium
     - The latch, pair and reset devices were resized, and the amplifier
       was drawn with its input pair and NMOS latch in common centroid,
       its PMOS latch in mirrored islands, and equal wiring on outn and
       outp. The extracted amplifier's offset sigma is 12.2 mV at tt,
       11.0 mV at ss and 14.5 mV at ff on 30 samples each (``signoff run``
       of the sense amplifier's configuration), and the sense bench prints
       the offset beside the split.
     - row offset_sigma of the sense amplifier's configuration; sense rows
   * - 22
     - Every read is full swing, because the replica does not set the
       split. The smallest split at SAE is 882 mV (ss, 1.08 V, 0 C), the
       falling bitline is near ground 70 to 170 ps after SAE, and the word
       line stays on 0.47 to 1.16 ns after SAE.
     - high
     - The replica word line starts from acc_6, four stages and the WLEN
       net ahead of the data word lines, and closes at SAE. The detector
       is skewed to trip high, the read done is a NAND2 of det and ACC,
       and the SAE latch and buffer are sized by logical effort. The
       pattern gives a split of 274 to 305 mV at tt and 339 to 370 mV at
       ff (``signoff sim`` of pattern, commit 34f5e2b), and the sense
       bench at ss 5.7 sigma of margin over 30 samples. The word line
       still closes through ACC: closed at the read done it never reached
       its clamp level and held 175 mV below VDD at tt (design failure
       33), so the bitlines still swing near ground after SAE.
     - row split_ceiling (largest split at most 450 mV at every corner),
       sense rows; the word line's close is listed open in the pending
       list
   * - 23
     - The read-energy row was held out of reach without a breakdown. At
       tt the sense amplifiers take 2.35 of 4.36 pJ, the replica timing
       0.80, the control 0.67 (0.34 of it in the data flops, clocked on
       every read) and the precharge 0.35.
     - high
     - The pattern bench puts each block on a supply of its own and
       prints the energy by block. The data flops are clocked in writes
       only (control 0.64 to 0.31 pJ), and the amplifier was redrawn
       compact. The read takes 4.069 pJ at tt (``signoff sim`` of pattern,
       commit 34f5e2b): amplifiers 2.284, replica timing 0.908, precharge
       0.392, control 0.312, rows 0.170 pJ. The row stays missed, with its
       attempts in the pending list, because the bitlines still swing in
       full (finding 22).
     - read_energy with its breakdown by block in the datasheet, section
       4.1
   * - 24
     - The drawn sense amplifier is 11.03 um wide against a column pitch
       of 4.26 um, so sixteen amplifiers cannot sit under their bitlines,
       and their long strips add about 53 fJ a fire.
     - medium
     - The amplifier is redrawn 8.13 um wide and 39.39 um tall, two
       columns of 4.08 um in two tiers, with the pair and NMOS latch in
       common centroid and the PMOS latch mirrored. Its offset sigma is
       9.33, 8.57 and 10.58 mV at tt, ss and ff (``signoff run`` of the
       sense amplifier's configuration, commit cb34f0f), and a fire takes
       137 fJ at tt against 138 fJ before, because its strips still carry
       about 55 fJ of wiring.
     - drc, lvs and offset row of the sense amplifier's configuration;
       tests/test_sense_layout.py holds the width to two column pitches
   * - 25
     - The pattern, word-line and reset-in-write decks started every cell
       at its metastable point (about 1 mA from VDD at t = 0), so the
       word-line deck under the clamp-width fault stopped 0.78 ns into the
       run on the CLK input buffer and the fault was not caught.
     - high
     - Every array cell is set by ``.ic`` in these decks, each row in the
       complement of its first write, or in the checkerboard where the
       deck never writes it. A run that draws more than 5 uA at t = 0 is
       void and says so. The clamp-width fault then read 168.3 to 295.0 mV
       of underdrive at all ten points (``signoff sim`` of wl_level on a
       copy with the fault).
     - clamp-width fault on wl_underdrive at every point; the start
       current check in the pattern, model and plain decks; tests of the
       start words
   * - 26
     - Reset does not clear Q while SAE is high after a read, because
       RST_N does not reach the SAE latch, while the datasheet and the
       model clear Q at once.
     - medium
     - RST_N is a third input of the gate that drives sae_b, so it clears
       SAE, and Q falls about 1.1 ns after RST_N. A copy without it holds
       all 16 bits at 1.20 V.
     - row reset_in_read (bits of Q above VDD/2 from 2 ns after RST_N
       falls inside the SAE window)
   * - 27
     - The sense bench's offset at ss is not the amplifier's offset. The
       search reads the amplifier 2 ns after SAE at a common mode near
       0.63 V, which no read has, and gives a mean of 68 to 88 mV against
       an amplifier sigma of 11.0 mV at ss.
     - medium
     - The search holds the higher input at the read's higher bitline and
       lowers the other by the step, and reads the decision within twice
       the data amplifier's own SAE to Q. At ss it found a mean of 10.1 mV
       and a sigma of 8.6 mV with the landed amplifier (``signoff sim`` of
       sense at ss, commit 8562b4f), against 11.0 mV of sigma in the
       amplifier's own run. The other fourteen amplifiers load SAE in the
       bench, which brought its split to the pattern's.
     - sense rows at every corner
