==========================
sram16x16 design failures
==========================

Each design failure met while the macro was built is kept here with its
cause and its fix. Each names the run that showed it.

1. Systematic sense-amplifier offset
====================================

The sense bench at tt without mismatch (``signoff sim
signoff/sram16x16.toml sense --corner tt --samples 0``) found an offset of
31.3 mV on nominal devices. The set-reset latch was driven straight from
the StrongARM outputs, and its NAND gates load ``outn`` and ``outp``
differently according to the state they hold (a conducting channel under
one input, a floating stack under the other). The output that sees the
larger load falls later, which biases every decision. One inverter was
placed on each output, so both see the same load in every state, and the
latch was rebuilt as a NOR latch on the inverted signals. The same run then
gave -0.18 mV.

2. Replica bitline precharge fighting the replica cells
=======================================================

Waveforms of the same run showed RBL falling only 1.6 to 2 times as fast as
the data bitline, not the 4 times that k = 4 should give. The RBL precharge
PMOS had its gate on RWL, so it stayed on until RWL had risen past
VDD - |Vtp| and fought the replica cells through the first half of the
rise. Its gate now follows the replica driver's input through an inverter,
so it turns off as the driver starts to pull RWL up.

3. RD too close to WLEN at the fast corner
==========================================

The word-line bench at ff (``signoff sim signoff/sram16x16.toml wl_level
--corner ff``) measured RD 0.199 ns ahead of WLEN at 1.32 V, against the
0.2 ns that the clamp needs to be on before the word line rises. The WLEN
delay had four inverters. Two more were added, and the same run gave
0.240 ns.

4. Time step too small at the slow corner
=========================================

The pattern bench at ss (``signoff sim signoff/sram16x16.toml pattern
--corner ss``) stopped at 472 ns, aged, with "timestep too small" on the
input buffer of CLK. The deck used the trapezoidal method. Gear integration
was set for the pattern bench. The same deck, rerun by hand with gear, read
no error at 725 s of CPU time, and the sign-off run then passed the pattern
at every corner.

5. Underdrive below 60 mV at sf and 1.08 V
==========================================

The first sign-off run (``signoff run signoff/sram16x16.toml``) measured a
read word line 58.9 mV below VDD at sf, 1.08 V and 0 C, against 60 mV.
The driver PMOS of 1.6 um had been chosen from DC operating points of the
driver alone, which gave 70 mV there, and the transient peak lies above
that level. The same bench had read 65.1 mV before the two stages of
failure 3 were added, so the longer WLEN delay cost about 6 mV at this
point; the cause of that shift was not traced. The driver PMOS and its copy
in the replica driver were cut to 1.5 um. The word-line bench then gave
65.3 mV at sf and 1.08 V and 142.7 mV at fs and 1.32 V, the two ends of the
window (``signoff sim`` of wl_level at sf and fs).

6. Time step too small in the reset-in-write run
================================================

The same sign-off run stopped the reset_write deck at 5.3 ns with "timestep
too small" on the CLK input buffer, as in failure 4. The deck now sets gear
integration.

7. Sense-amplifier offset above its target
==========================================

With mismatch, the sense bench found an offset sigma of 34 to 42 mV over
the corners (``signoff sim`` of sense at tt and ss, and the first sign-off
run), against the 15 mV that the plan aimed at. The input pair alone
should give about 9 mV, so most of it comes from the latch and reset
devices, which are near minimum size; this was not separated further. The
split at sense enable is 0.9 to 1.1 V, so every sense row holds with a
sigma/mean near 0.06. The amplifier has not been resized yet. The same
runs also showed that a search of +-80 mV is too narrow for this spread:
8 of 150 samples of the first sign-off run hit its edge, so the search now
spans +-250 mV.

8. Underdrive spread of the NMOS clamp
======================================

The word-line mismatch bench (``signoff sim signoff/sram16x16.toml
wl_mismatch`` at sf and fs) gave the minimum-length NMOS clamp a level of
65 to 143 mV over the corners with a sigma of 7 to 8 mV. The NMOS fights
the driver PMOS, so the level follows the sf and fs skew, and a 0.15 um
device has a large threshold spread. The clamp became a PMOS limiter with
its gate at VSS, in series with an NMOS switch on RD, so the level is a
ratio of two PMOS. A 0.30/0.26 um limiter held only 26 to 44 mV, and
1.0/0.26 um gave 75.8 to 118.6 mV with a sigma of 1.6 to 3.1 mV. At
1.10/0.26 um the same bench gave 80.2 to 126.5 mV over every corner with
12 fF of estimated word-line wire, and 80.0 to 129.7 mV with the 23 fF
that the array's extraction gives.

9. RD lead lost to its wire load
================================

Once RD carried its 15 fF of estimated wire, the word-line bench at ff
(``signoff sim signoff/sram16x16.toml wl_level --corner ff``) measured RD
only 0.217 ns ahead of WLEN at 1.32 V against the 0.2 ns of the row, too
little margin for the extracted load. WLEN was given eight inverter stages,
and the same run then gave 0.261 ns.

10. Write droop read on the word-line edge
==========================================

The first run of the write-droop measure at ss (``signoff sim
signoff/sram16x16.toml wl_level --corner ss``) read 25.5 mV at 1.08 V.
Its window was fixed at 32 to 40 ns, which no longer lay inside the
settled part of the write once WLEN had been delayed, so it caught the word
line on its edge. The window now runs from 1 ns after WLEN rises until WLEN
falls, and the same run read a droop under 1 mV.

11. Write margin below 5 sigma
==============================

With 0.13 um pull-ups, writing 0 at sf fresh held 4.26 sigma on the 30
samples of the sign-off run against the 5 sigma that the plan aims at,
while every read-SNM lobe had more than 15 sigma. The pull-ups were
lengthened to 0.18 um, which weakens them against the access device. The
write-margin bench at sf (``signoff sim signoff/sram16x16.toml
write_margin --corner sf``) then gave 7.26 sigma writing 0 fresh and
7.33 sigma writing 1 aged.

12. Sense bench too slow on the whole extracted array
=====================================================

The first sense bench on the macro's own read path put the whole
extracted array into every step of the offset search, and took 445 to
507 CPU s a sample (``signoff sim signoff/sram16x16.toml sense --corner
tt``, stopped after 4 of 30 samples). The bench now reads columns 14 and
15 of the array with every cell of row 15 on the word line, and searches
the offset on a second, smaller circuit in the same run. A sample then
took 28 to 45 CPU s.

13. Operating point of the offset search
========================================

In every step of the search, gmin stepping failed and source stepping
took 1,532 iterations to find the operating point (hand runs of the
bench's deck at tt). A ``.nodeset`` of ACC, RD and WEQ at 0, the state
that the reset holds the flops in, took a sample from 83 to 39 CPU s.

14. Sense search undecided at ss
================================

At ss all 30 samples stopped as undecided 1 ns after SAE (``signoff sim
signoff/sram16x16.toml sense --corner ss``). The switches that hold the
search amplifier's inputs followed ``rdone_n``, which is only a pulse
because DONE clears ACC, so they closed again 0.3 ns after SAE, while the
amplifier was still deciding and its kickback had pulled the inputs down
by 0.17 to 0.23 V. The switches now follow the SAE buffer's inverted
output, and the output is read 2 ns after SAE, because the amplifier needs
about 1 ns at ss. In the next run 7 of 30 samples still failed a 2 mV
guard around the offset with steps 2.4 to 5.4 mV away that resolved late
but in the right direction. The guard, the bench's own check that a step
has decided, is now 10 mV.

15. Sense-amplifier pads below the Metal1 minimum area
======================================================

The first drawn amplifier failed DRC with 49 errors of M1.d (``signoff run
signoff/sense_amp.toml --only drawn``). Its 0.29 um gate pads came to
0.084 um2 against 0.09 um2. The pads are now 0.31 um.

16. Sense amplifier drawn in one row
====================================

With every finger in one row, 90 um long Metal3 tracks added 252 fF of
wiring to the amplifier's nets, 18 fF of it between outn and outp. SAE to
Q took about 1.05 ns at tt, so Q had not risen when the offset bench read
it, and all 30 samples stopped at the edge of the search (``signoff run
signoff/sense_amp.toml``). The amplifier was redrawn as stacked strips,
each a row of islands with short straps, in 401.9 um2 against 1439.1 um2.

17. Extracted amplifier too slow at ss
======================================

In the strip layout, SAE to Q at ss took 1.33 ns on the extracted netlist,
beyond the offset bench's 1.29 ns window (``signoff sim
signoff/sense_amp.toml sense_offset --corner ss --samples 0``). Q is now
taken from ``qi_n`` through one inverter, and the set-reset latch was
resized, which brought it to 0.71 ns.

18. Systematic offset from unequal wiring
=========================================

The strip layout gave sample means of -15 mV at tt and -26.5 mV at ff
(``signoff sim signoff/sense_amp.toml sense_offset``). The outp strap lay
at the edge of every channel and outn next to the islands, so outp carried
about 3 fF more wiring, and the offset moves by about 20 mV for each fF of
difference. The pair order was swapped in alternate channels and the PMOS
latch islands were mirrored, and the means fell to -1.2 mV (tt) and
-3.8 mV (ff).

19. Standby leakage raised by the latch logic
=============================================

Widening the set-reset latch for speed raised the leakage of one
amplifier at ff, 1.32 V and 85 C from 27.9 and 23.2 nA (Q = 0 and 1) to
51.8 and 43.5 nA, about 0.3 uA for the macro (a standby deck of the
amplifier alone, run by hand). Wide 0.13 um PMOS that are off in standby
leak 4.2 nA/um against 1.3 nA/um at 0.18 um. Those PMOS were drawn at
0.18 um and the holding devices were narrowed, which gave 27.4 and 20.1 nA
extracted.

20. Precharge on while the extracted word line falls
====================================================

On the extracted array the word line was still at 10.9% of VDD when the
precharge turned on at ff and 1.32 V (``signoff sim signoff/sram16x16.toml
wl_level --corner ff --at vdd=1.32``), against the 10% of the row, and at
11.5% with worst-case wires (``make crossings``). The word-line tail that
holds PRE_N low after WLEN falls had four inverter stages. It now has
eight, and the same runs read 0.56% and 0.65%.

21. KLU stops on the macro benches
==================================

KLU with gear stopped with "timestep too small" on the word-line bench at
sf and 1.32 V, 3.3 ns into the run (``signoff sim crossings/sram16x16.toml
wl_level --corner ff_wcs,sf --at vdd=1.32``), and on the pattern bench at
tt and 0.98 V, 211 ns in, on the CLK input buffer (``signoff sim
signoff/sram16x16.toml pattern --corner tt --at aged=0``). The word-line
bench now uses ngspice's own sparse solver. The pattern bench stays on KLU,
because the sparse solver took four times as long on the extracted array.
The first whole CI run on the extracted netlists then stopped at ss,
fresh, 3.8 ns in, on the same buffer. Runs by hand of the first 30 ns
of that deck went past that point with 1 Tohm shunts on every node
(``rshunt``) or with ``trtol=1``, and stopped with ``maxord=2``, the
trapezoidal rule, tighter absolute tolerances or a 1e-4 reltol. A run that stops on its time step is now
repeated once with the shunts and a 150 ps step ceiling. That repeat went
through the ss deck, but stopped at 2 ns on the tt, 0.98 V fresh deck,
which the 150 ps ceiling alone had taken to the end. That deck is not among
the sign-off runs, and the stop is still open.

22. Read energy over 4 pJ
=========================

The first pattern run on the extracted array (``signoff sim
signoff/sram16x16.toml pattern --corner tt``) read 4.76 pJ a read against
4 pJ. A run with each block on its own supply, by hand, put 2.6 to
2.8 pJ in the 16 sense amplifiers, 0.6 to 0.7 pJ in the control, 0.78 pJ in
the replica path, 0.4 pJ in the columns and 0.2 pJ in the decoder. One
amplifier fired alone took 148 fJ with the 6 um latch and 187 fJ with the
8 um latch that the offset had first asked for. The amplifier was resized
to 82 fJ on the schematic (pair 3/0.26 um, latch 5/0.26 um, tail
0.6/0.13 um), but its extraction takes 135 fJ, about 60 fJ of it in
wiring. A 74 fJ sizing could not decide within the SAE pulse at ss once
drawn, and moving the logic strips beside the latch took the extracted
figure of that sizing from 140 to 127 fJ. The macro then read 4.31 pJ at
tt (``signoff sim signoff/sram16x16.toml pattern --corner tt --at
aged=0``), and the row stays open until the amplifier is drawn more
compactly.

23. Latches for the address and data
====================================

Holding A and D in kit latches in place of flops cut the control's
standby share from 0.71 to 0.52 uA (``signoff sim signoff/sram16x16.toml
standby --corner ff``). A first version also gated the latches with ACC,
and the controller's Icarus bench failed because no DONE followed the
first write. Yosys' slang front end then turned each latch with a clear
into a plain latch and gates. Once that was mended, KLU stopped with
"timestep too small" on the standby deck, and the reset-in-write deck did
not finish in 30 minutes (``signoff sim signoff/sram16x16.toml
reset_write --corner tt``). The cause was not found, so the flops stay.

24. Output deadlines of sram_ctrl counted from the clock pin
============================================================

The first constraints of the routed control logic counted every output
deadline from the CLK port, and the slow corner missed setup by 0.39 ns
(``signoff sim signoff/sram16x16.toml logic_flow --corner tt``). The
clock tree takes 0.36 ns at slow and each output port buffer another
0.14 ns, while the budget holds 0.45 ns from CLK to ACC. WLEN follows ACC
through the same tree, so the deadlines now count from the clock pin of
the ACC flop, and the flow no longer buffers the ports. The same run then
gave a setup slack of 0.041 ns at slow and a hold slack of 0.113 ns at
fast.

25. Replica discharge in the model
==================================

The model first took the replica's time as C_RBL (VDD - Vtrip) / (k I_cell)
from the word line's 50 % point, with the settled cell current. That gave
1/2.6 to 1/2.9 of the time measured on the extracted replica column
(``signoff sim signoff/sram16x16.toml model --corner tt``), because the
cells conduct little while the word line is still rising and the
detector adds its own delay. A factor fitted on the replica block's own
simulation at the corner now scales the equation, and the model's access
came within 4.4 % of the transistors in the same run.

26. Word-line deck stopped under the clamp fault
================================================

In the CI run of commit 39561e4 the planted clamp four times too wide was
not counted as caught on wl_underdrive, because the word-line deck at fs
and 1.08 V stopped with "timestep too small" on the CLK input buffer
0.78 ns into the run, before any input had moved. The same deck went
through with KLU, with reltol at 1e-4, with a 50 ps step ceiling, with
the trapezoidal rule and with vntol at 1e-7, and stopped again with
abstol at 1e-13 or gmin at 1e-13 (each run by ngspice on a copy of that
deck). KLU had stopped the nominal deck at sf and 1.32 V before, so vntol
was cut to 1e-7. With it, ``signoff sim signoff/sram16x16.toml
wl_level`` met every word-line row at all ten corners and supplies, and
the same run on a copy with the wide clamp missed wl_underdrive at all
20 values (168 to 295 mV). On a copy with the RD-polarity fault, however,
the deck at ss and 1.32 V was still running after 24 CPU minutes, when it
was stopped, where the default vntol had finished it in the CI run, so
the change was taken back. The fault stays open in the pending list. It is caught on the
model's underdrive row in the same CI run (204.6 to 263.9 mV).

27. Macro decks started between the cell states
===============================================

The pattern, word-line and reset-in-write decks gave no initial state to
the array, so the operating point left every cell at q = qb (0.45 to
0.51 V) with about 1 mA drawn from VDD at t = 0. The run then stopped
with "timestep too small" on the CLK input buffer within the first
nanoseconds at some corners, which is the stop of section 26, and
the ss fresh pattern run had to be repeated with shunts. Every cell is
now set by ``.ic``: each row in the complement of the first word the
deck writes into it, so that a write that does nothing reads wrong, and
a row the deck never writes in the checkerboard that the ageing assumes.
A run that draws more than 5 uA from VDD at t = 0 is void and says so.
With this, ``signoff sim signoff/sram16x16.toml wl_level`` on a copy with
the wide clamp ran through at all ten points and read 168.3 to 295.0 mV
of underdrive, against 88.7 to 126.4 mV on the design in the same run
without the fault.

28. Reset-in-write deck simulated twice
=======================================

The reset-in-write deck kept its ``.meas`` cards outside the control
block, and with a control block that runs the transient, ngspice in
batch mode simulated the whole deck twice (``signoff sim
signoff/sram16x16.toml reset_write --corner tt``, two analyses in one
log). On the extracted array ngspice's own sparse solver also failed
dynamic gmin stepping and went on to true gmin stepping for minutes. The
measures now sit in the control block, and the deck runs on KLU with
1 Tohm shunts, as the word-line deck does.

29. Shunts moved the sense figures at ss
========================================

The sense bench was tried on KLU with 1 Tohm from every node to ground,
the repeat that the macro benches used after a stop on the time step.
With six samples at ss (``signoff sim signoff/sram16x16.toml sense
--corner ss --samples 6``), the shunts moved the offset found in one
sample from 63.0 to 43.5 mV and its read-0 margin from 818.1 to 775.8 mV,
on KLU and on the sparse solver alike. They pull nodes that only leakage
holds, such as the inner stack nodes of the amplifiers and of the write
drivers, off their levels at t = 0, and at ss that leakage is near 1 pA.
The sense, word-line and reset-in-write decks therefore run on KLU
without shunts, and shunts are kept to the repeat of a run that stops
(section 32). On KLU the same samples gave every figure within 0.01 mV
of the sparse solver's at all five corners.

30. Standby deck crawled through its idle tail
==============================================

One sample of the standby bench took 157 CPU s at ff and 679 CPU s at
tt, where the bench's 10-minute limit stopped it (``signoff sim
signoff/sram16x16.toml standby --corner tt``). The time step was not
small: the idle tail from 20 to 60 ns took about 27 Newton iterations a
point against about 5 before it, and ngspice cut a 500 ps step to 62.5 ps
again and again. With every unknown saved, one node moved where all others
sat still: the induced-gate-noise node that the PSP model adds inside the
off PMOS XP14 of the RD flop, which swung by tens of uV at ff and about
1 mV at tt from step to step, above the 1 uV vntol. vntol was raised to
10 uV in this bench alone. reltol already sets the tolerance above 10 mV,
so only nodes near ground are loosened. The same runs then took 86 CPU s
at ff and 345 CPU s at tt, with every block's current at ff unchanged to
four digits and the tt total within 0.2 %.

31. Flow stopped under a parallel make check
============================================

Once ``make check`` ran the tests, the rule measurement and the block
sign-offs beside the macro with ``make -j``, the logic flow bench failed at
once in the CI run of commit 4bdcd82 with "No rule to make target
2_1_floorplan.sdc". The flow's own make took MAKEFLAGS from the outer make
and joined its jobs, which the flow's Makefile does not allow for.
flow/run.sh now starts the flow's make without the outer make's flags.
Under ``make -j 2 --output-sync=target`` the old script failed the same
way and the new one routed and timed the logic.

32. Sense sample stopped on both solvers
========================================

In the CI run of commit 4bdcd82, the sense bench's sample 15 at sf
stopped with "timestep too small" on the CLK input buffer 2.41 ns into
the read, first on KLU and then, at the same instant, on the sparse
solver of its repeat, so the four sense rows had no value there. The
same read went through with 1 Tohm shunts on every node (run by ngspice
on a copy of that sample's deck), as it had in the CI run of commit
39561e4. A sense run that stops is therefore repeated with the shunts and
reports it, and that sample's figures carry the shunts' shift described
in section 29.

33. Word line closed at SAE never reached its clamp level
=========================================================

The first read-path redesign closed the word line from the read done,
one stage ahead of SAE, so that the bitlines would stop near the split.
The pattern bench at tt (``signoff sim signoff/sram16x16.toml pattern
--corner tt`` on that design) read 0 bits wrong with 3.896 pJ a read and
a split of 212 to 254 mV, but printed 175.1 mV of underdrive against
the 150 mV ceiling. WLEN was up for only 212 to 528 ps, while the word
line takes longer than that to settle against its clamp, and the
underdrive rows judge the level held in the 0.4 ns before WLEN falls. A
second attempt kept the eight-stage delay on the rising edge only, so
that WLEN fell two stages after ACC is cleared. The word-line bench at
tt (``signoff sim signoff/sram16x16.toml wl_level --corner tt`` on a
scratch copy) still held 156.4 mV at 1.32 V. The word line therefore
closes through ACC and the eight stages as before, and the split is set
by starting the replica word line ahead of the data word lines (section
42). The bitlines still swing on after SAE until the word line closes.

34. SAE path too slow to close the word line
============================================

With the word line closed from sae_n alone, the bitline still fell to
60 mV at tt, and the word line reached 10 % of VDD 437 ps after SAE (a
read on the sense bench's array slice, run by hand). rdone_n to sae_n
took 186 ps through a minimum-size latch and buffer. The read done became
a NAND2 of det and ACC, and the SAE latch and buffer were sized by
logical effort for about 70 fF of load.

35. Replica lead cancelled the split
====================================

Starting the replica word line from acc_6 while WLEN was a four-input
NAND left a split of only 20 to 55 mV at SAE (hand decks on the sense
bench's slice at tt and ss), because the replica's lead over the data
word line grew larger than the detector-to-SAE delay. The tap is chosen
against the WLEN gate in use, the two-input NAND that remains.

36. DONE ended before ACC was cleared
=====================================

Once the replica word line closed at SAE, RBL recharged at once, and at
ff the detector fell back only 152 ps after ACC had fallen (hand deck at
ff on the sense bench's slice), so DONE could end before the access flag
was cleared. The RBL precharge is held off while ACC is high.

37. Gated set and reset slowed the amplifier at ss
==================================================

Set and reset were made NOR gates of the latch outputs and the held bit,
so that a repeated bit moves neither line. Drawn, the series PMOS of
each NOR and about 9 fF of wiring left the amplifier unable to clear Q at
ss within its delay run, and the offset search found 127.7 mV mean and
40.35 mV sigma (``signoff run signoff/sense_amp.toml`` of commit 3c05845).
The pattern's reads change every bit, so the gating saved nothing in the
read-energy row. Set and reset are plain inverters again.

38. Offset bench read a slow Q as a 0
=====================================

The amplifier's own offset search read Q 3 ns into the run while SAE was
still high, so a decision for 1 that had not yet reached Q counted as a
0. The extracted amplifier gave nominal offsets of -10.7, +14.6 and
-16.5 mV at tt, ss and ff against about -3 to -6 mV on the schematic, and
a symmetric redraw still left +17 mV at ss (``signoff run
signoff/sense_amp.toml`` of the compact layout). Q is now read after SAE
falls, which gave -3.6, +0.4 and -11.0 mV.

39. Wiring offset of the compact amplifier
==========================================

The first compact drawing gave +45 mV of offset at tt and +55 mV at ff
(``signoff run signoff/sense_amp.toml`` of the first compact layout).
One substrate tie a strip and a VSS trunk longer than the VDD trunk gave
outn 1.75 fF more to the rails than outp. Ties at both ends of every
strip, trunks in pairs of equal height and centred SAE and tail straps
brought it to 15.8 mV. The remaining -11 mV at ff came from the strap
order in the logic strip, and flipping its gate straps brought the
nominal offsets to +3.1, +3.8 and +2.3 mV at tt, ss and ff.

40. Lighter outputs raised the offset
=====================================

Cutting the outn and outp wiring from 19.9 to 15.9 fF raised the offset
sigma at ff from 11.6 to 14.1 mV with a 2.0 um pair and a 3.2 um latch
(``signoff run signoff/sense_amp.toml`` before and after the cut),
because less output capacitance leaves the pair less time before the
latch takes over. The pair and latch were widened to 2.4 and 4.0 um,
which gave 9.33, 8.57 and 10.58 mV at tt, ss and ff.

41. Ammeters stopped the pattern at its first time point
========================================================

Zero-volt ammeters between one VDD source and each block, added to split
the read energy by block, stopped the pattern deck at tt with "timestep
too small; initial timepoint: trouble with node vmsense#branch", on the
first run and on its repeat with shunts (``signoff sim
signoff/sram16x16.toml pattern --corner tt``). The same deck with each
block on its own VDD source ran through the first 3 ns, where the ammeter
deck stopped at once. The pattern deck now gives each block its own
supply. The model bench, which runs the same deck for its transistor
reference, then stopped on "unknown subckt" (``signoff sim
signoff/sram16x16.toml model --corner tt`` on commit 34f5e2b) until its
netlist carried the same top-level copy.

42. Split set against a light SAE load
======================================

With the replica word line started from acc_6, four stages ahead of the
data word lines, the pattern bench gave a smallest split of 135 to 204 mV
over the five corners with the landed amplifier. The sense bench at ss
(``signoff sim signoff/sram16x16.toml sense --corner ss`` on commit
3420006) found splits of 61 to 160 mV with a sigma of 24.8 mV over its 30
samples and missed sense_margin_wcd with a sigma/mean of 0.256. The split
was the small difference between the replica's lead and the
detector-to-SAE delay, so every mismatch in either moved it by a large
share. Started from acc_8, the same bench met every sense row at ss with a
sigma/mean of 0.132, but the pattern then gave 451 mV at tt and 498 to
550 mV at ff, over the split ceiling of 450 mV, and 4.40 pJ a read.

The bench had loaded SAE with 2.2 fF of gate for each amplifier it left
out, while the drawn amplifier carries about 9.5 fF of its own SAE wiring
besides its gates. With the fourteen other amplifiers built into the
bench, its nominal split at tt came to 452 mV against the pattern's 451 mV
for acc_8. On that load the tap went back to acc_6: 277 mV at tt and
343 mV at ff nominal, and at ss a sigma/mean of about 0.18 (5.7 sigma).
The bench's clock edge also moved from 1.0 to 1.5 ns, because the
sixteen amplifiers on RST_N held its release past the first edge at ss,
and the access flop did not set.

43. Latch time borrowing hid the logic's slack
==============================================

The first routed run of the control with its clock-gating latch reported
a setup slack of exactly 0.0000 ns at both corners (``signoff sim
signoff/sram16x16.toml logic_flow``). OpenSTA reports a latch that borrows
time as zero slack, so the worst path was hidden behind it. The
per-corner timing leaves latch ends out of the worst slack unless they
miss, and fails if it finds no clock-gating check. The same run had no
clock-gating margins, because the flow's written SDC drops
set_clock_gating_check, so the per-corner timing reads flow/constraint.sdc
itself. The routed control then gave 0.0642 ns of setup slack at slow and
a gating check with 2.713 ns of setup slack.

44. Q cleared later than the first reset-in-read window
=======================================================

The first reset-in-read deck counted Q from 0.5 ns after RST_N falls and
found all 16 bits still high (``signoff sim signoff/sram16x16.toml
reset_read --corner tt``). The clear runs through the SAE latch, the
amplifiers and their set lines, and Q falls about 1.1 ns after RST_N, so
it is still high when a 1 ns pulse ends. The window starts 2 ns after
RST_N falls. On a copy without the SAE latch's RST_N input the same deck
gives 16 bits wrong with Q held at 1.20 V.

45. Standby deck crawled with the gated data clock
==================================================

With the data flops clocked through the new gate, one sample of the
standby bench ran into its 10-minute limit at ff (``signoff sim
signoff/sram16x16.toml standby --corner ff``). Over the first 1.2 ns,
still in reset, the deck took 1559 Newton iterations at 61 time points
against 52 at 16 with the old control, and the same circuit with its
control cells listed in the old order took 61. KLU accepts a diagonal
pivot down to pivrel times the largest entry of its column and keeps the
pivots of the first step, and with the new order the rounding noise on a
few low storage nodes (up to 88 uV) exceeded vntol. After D fell, the
noise node of XN10 in one data flop jumped by up to 2.2 mV as well.
pivrel is set to 1 in the standby bench, which ran the whole deck in
99 CPU s and moved the old control's total by 0.06 nA of 1.86 uA. Two of
30 samples at ff still took 262 and 450 CPU s, so the bench's time limit
was raised to 20 minutes.

46. Model's replica scale went negative
=======================================

On the redesigned read path the model bench fitted a replica scale of
-2.49 at tt (``signoff sim signoff/sram16x16.toml model --corner tt`` on
the read-timing branch), because the detector now trips 0.12 to 0.19 ns
before the data word line reaches 50 %, and the fit measured the replica
from that point. The model times the replica from its own word line,
started off ACC, and the stage acc_rwl was added. The model's access then
agreed with the transistors within 3.8 % at tt, 4.2 % at ss and 4.2 % at
ff.
