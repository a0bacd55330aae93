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
