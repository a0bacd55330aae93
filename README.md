# sram16x16

sram16x16 is a 16-word by 16-bit single-port 6T SRAM macro for IHP SG13G2,
built on sg13_lv devices for one supply of 1.08 to 1.32 V over 0 to 85 C.
It holds calibration and equaliser tables that are written once and read for
years, so the pull-up on the high side of every cell stays in NBTI stress.
The macro keeps its read margin after that stress by word-line underdrive in
reads only: a clamp on each word line, a PMOS limiter switched by an NMOS
on RD, fights the driver's PMOS and holds the selected word line 60 to
150 mV below VDD while RD is high, and is off in writes. Reads are self-timed by a replica bitline, and a
write lasts until the falling clock edge. Every margin is judged fresh and
aged, where aged is a 25 mV rise of |Vth| on the stressed pull-up of each
cell.

## 1. Block diagram

```
 CLK RST_N CE WE A[3:0] D[15:0]                                   Q[15:0]
   |                                                                 ^
 +-v--------------+ aq   +-------------+ WL[15:0] +--------------+   |
 | sram_ctrl (SV) |----->| row_decoder |--------->| array16x16   |   |
 | resettable     | acc  | 2 predecoder|          | 16 x 16 cells|   |
 | flops          |--+   | 16 wl_driver|          +--+-----------+   |
 +---^-------^----+  |   +-----^-------+   BL/BLB    |               |
     | done  | wlen  |         | wlen, rd  +---------v-----------+   |
     |       |       |   +-----+---------+ | precharge           |   |
     |       +-------+-->| replica_timing|>| write_driver        |---+
     +-------------------| RWL driver,   | | sense_amp           |
                         | detector      | +---------------------+
                         +--+--------^---+
                        RWL |        | RBL
                         +--v--------+---+
                         | replica_column|
                         +---------------+
```

## 2. Results

The datasheet (sram16x16 datasheet, section 4) gives every figure at
every corner. The figures here come from the whole CI run on a clean clone
of commit 39561e4 (`.ci/run`, whose `signoff run signoff/sram16x16.toml`
follows each drawn block's own run), and each transistor figure is the
same as in the earlier run of commit d4a95a8. That run ended SIGNOFF FAIL
on one planted fault, as section 2.1 says. The array, the replica column and
the sense amplifier are drawn, and signoff simulates their extracted
netlists in every macro bench. The decoder, drivers, precharge, write
drivers, replica timing and control are still schematics with estimated
wire loads on the undrawn control nets. signoff's table words every
status "on the schematic" and labels the macro's netlist "schematic",
while its notes name only the undrawn blocks as simulated with no layout
extracted. The cell rows (read SNM and write
margin) stay on the schematic cell, as the specification asks.

The table gives each binding row with its extracted figure beside the
schematic figure of the last whole run on schematics (CI run of commit
ea6cf89, before the sense amplifier was resized and drawn and the
precharge tail lengthened).

| row | limit | extracted | schematic | where |
|-----|-------|-----------|-----------|-------|
| pattern, 50 MHz | 0 bits wrong | 0 | 0 | all 5 corners, fresh and aged |
| read access | at most 5 ns | 3.61 ns (0 C), 3.59 ns (85 C) | 2.99 ns, 2.94 ns | ss, 1.08 V, fresh and aged |
| standby current | at most 2 uA | 1.63 uA | 1.81 uA | ff, 1.32 V, 85 C |
| read energy | at most 4 pJ | 4.33 pJ, missed | 2.77 pJ | tt, 1.2 V, 27 C |
| standby, every one of 30 samples | at most 2 uA | 1.887 to 1.957 uA, mean 1.924 uA | not run | ff, 1.32 V, 85 C, leakiest held state |
| sense, split less offset, sigma/mean | at most 0.25 | 0.068 (sf, reading 1), 0.089 (ss, reading 0) | 0.066 | worst corner, 30 samples |

Three things move the figures apart. The kit's model gives a schematic
device (pre_layout=1) an allowance in its overlap and length terms that an
extracted device drops, and an extracted device carries the junction areas
of its drawn diffusions in place of the model's default (Tool notes,
section 4). The drawn word line carries 23 fF of wire against the 12 fF
that was estimated, and a drawn bitline 6.6 fF against 10 fF.
The sense amplifier was resized between the two runs for its offset
(sigma 41 mV to 11 to 14.5 mV), which made it slower and, with its drawn
wiring of about 60 fF, dearer: the sixteen amplifiers take about 2.5 pJ
of a read, which is why the read-energy row is missed and open. The
standby figure fell because the new amplifier leaks less.

The cell rows of the same run, on the schematic cell with 30 samples
each, as sigma over mean of the margin less its bound (at most 0.25), with
the worst corner and age:

| row | worst | where |
|-----|-------|-------|
| read SNM, lobe holding 1 | 0.062 | fs, aged |
| read SNM, lobe holding 0 | 0.054 | fs, aged |
| write 0, margin less 100 mV | 0.138 | sf, fresh |
| write 1, margin less 100 mV | 0.136 | sf, aged |

The word-line and timing rows of the same run. The two sigma/mean rows
and the 300-sample range come from one schematic word-line driver with a
full row's load (the wl_mismatch bench); the others run the macro bench
on the extracted array and replica column:

| row | limit | figure | where |
|-----|-------|--------|-------|
| underdrive less 60 mV, sigma/mean | at most 0.25 | 0.095 | ff, 1.08 V |
| 150 mV less underdrive, sigma/mean | at most 0.25 | 0.090 | tt, 1.32 V |
| underdrive over all 300 samples | 60 to 150 mV | 80.0 to 129.7 mV | 5 corners, both supply ends |
| write word line below VDD | at most 10 mV | 7.0 mV | ss, 1.08 V |
| RD ahead of WLEN | at least 0.2 ns | 0.259 ns | ff, 1.32 V |
| word line when the precharge turns on | at most 10 % of VDD | 0.56 % | ff, 1.32 V |
| WR after PRE_N passes VDD - abs(Vtp) | at least 0 ns | 0.173 ns | ff, 1.32 V |
| bits of row 0 changed by a reset in a write | 0 | 0 | tt |

The underdrive range over samples was read from the 300 run logs of the
wl_mismatch bench by a short script. The 300-sample write margin at sf,
in the record "Run of make wm300", is 8.07 sigma at worst.

`make yield` prints the worst-case distance and the array yield of every
margin row from the run's values; CI prints it after the sign-off run.
In this run its worst row is write 0 at sf, fresh: a worst-case distance
of 7.26 sigma and an array yield of 1.00000 over 256 cells, as printed to
five places.

In this run the sense sample 15 at sf stopped with "timestep too small"
on its CLK input buffer and was repeated once with 1 Tohm shunts on every
node, as the bench does; the repeat gave a margin of 729.9 mV and the
sense rows at sf had all 30 samples. The ss fresh pattern run stopped the
same way on its CLK input and its repeat read 0 bits wrong.

The whole CI run of 39561e4 took 6698 s (111.6 minutes) on 8 cores.
Section 2.2 gives the run time of the last CI run.

### 2.1 Model, logic and faults

The real-number model (model/sram16x16_model.sv) takes its parameters
from block simulations of the extracted blocks at the same corner, in
the model bench, which also runs a short transistor sequence of the
whole macro (reset, four writes, four reads). The figures of the CI run
of 39561e4 are given in the table below.

| corner | access, model | access, transistors | error | underdrive, model | underdrive, transistors |
|--------|---------------|---------------------|-------|-------------------|-------------------------|
| tt, 1.20 V, 27 C | 2.059 ns | 2.154 ns | 4.4 % (limit 15 %) | 108.0 mV | 107.9 mV |
| ss, 1.08 V, 0 C  | 3.387 ns | 3.582 ns | 5.4 % | 93.0 mV | 91.5 mV |
| ff, 1.32 V, 85 C | 1.423 ns | 1.503 ns | 5.3 % | 116.3 mV | 117.8 mV |

The self-checking testbench around the model (benches/tb/sram16x16_tb.sv,
with rtl/sram_ctrl.sv inside the model) checked 413 reads with 0
failures, and the reset test sampled Q 1040 times after reset with 0
unknown outputs. The OpenROAD flow of sram_ctrl (flow/, 50 MHz, 5 %
derate, routed) gave a setup slack of 0.041 ns at slow and 0.284 ns at
fast, a hold slack of 0.277 ns at slow and 0.113 ns at fast, and 0
routing, antenna and design-rule violations.

All six planted faults were caught in the CI run of commit b42c449, each
on the shortest bench that catches it, since a fault reruns its row at
every point of that row. The transistor rows ran on the extracted array,
replica column and sense amplifier with the other blocks as schematics;
model_underdrive is the model's figure, and logic_bench the model's
testbench:

| fault | row | what it gave |
|-------|-----|--------------|
| write driver takes DIN for its complement | reset_in_write | 16 bits of row 0 wrong, since the row starts in the complement of the word written |
| RD registered inverted | rd_lead | no value at ff: WLEN rose fewer than three times in the four cycles of the word-line deck |
| address flops cleared in a write | reset_in_write | 8 bits of row 0 wrong |
| access flop's clear lost | logic_bench | 1324 failures |
| clamp four times too wide | wl_underdrive | 168.3 to 295.0 mV at all 20 values, against 60 to 150 mV |
| clamp four times too wide | model_underdrive | 204.6 to 263.9 mV at tt, ss and ff |

The wide clamp was not caught on wl_underdrive before, because the
word-line deck started every cell between its states and stopped on the
CLK input buffer (sram16x16 design failures, sections 26 and 27). The
pattern, word-line and reset-in-write decks now set every cell by `.ic`,
and a run that draws more than 5 uA at t = 0 is void.

### 2.2 Run time

The whole CI run of commit b42c449 on a clean clone with an empty HOME
took 3664 s (61.1 minutes) on 8 cores. That misses the 45 minutes aimed
at, and the miss stays open in signoff/pending. `make check` runs the
macro's sign-off with `-j 16`, so that each of the six faults gets two
cores, while the tests, the rule measurement and the three block
sign-offs run beside it at a lower priority. The macro's spec check took
3062 s and its faults 594 s.

The table was printed by `doc/run_profile.py` from that run's folder. A
run's time is its CPU seconds where the bench prints them; the rows
marked wall give the time from a run's start to the last line of its log,
with 16 runs sharing the 8 cores, which is about twice the CPU time.

| bench | runs | s a run | CPU minutes | longest run |
|-------|------|---------|-------------|-------------|
| pattern | 13 | 829 | 179.6 | 889 s, ss_aged_1 |
| sense | 150 | 35 | 87.3 | 41 s, fs_sample_21 |
| standby | 30 | 94 | 47.2 | 112 s, ff_sample_23 |
| wl_level (wall) | 10 | 250 | 41.7 | 272 s, fs_vdd_1.32 |
| write_margin (wall) | 300 | 4 | 21.8 | 7 s, ss_aged_0_sample_28 |
| fault clamp_width (wl_level) (wall) | 10 | 112 | 18.7 | 117 s, tt_vdd_1.32 |
| model | 3 | 301 | 15.1 | 312 s, tt |
| fault clamp_width_model (model) | 3 | 294 | 14.7 | 305 s, ss |
| wl_mismatch (wall) | 300 | 2 | 9.1 | 3 s, tt_vdd_1.08_sample_5 |
| logic_bench (wall) | 1 | 282 | 4.7 | 282 s, tt |
| fault rd_polarity (wl_level) (wall) | 2 | 103 | 3.4 | 110 s, ff_vdd_1.32 |
| snm (wall) | 300 | 1 | 3.1 | 1 s, ss_aged_1_sample_2 |
| reset_write (wall) | 1 | 140 | 2.3 | 140 s, tt |
| fault access_clear (logic_bench) (wall) | 1 | 132 | 2.2 | 132 s, tt |
| fault reset_address_clear (reset_write) (wall) | 1 | 126 | 2.1 | 126 s, tt |
| fault write_driver_polarity (reset_write) (wall) | 1 | 124 | 2.1 | 124 s, tt |
| logic_flow (wall) | 1 | 102 | 1.7 | 102 s, tt |
| all | 1127 | | 456.9 | |

The pattern runs set most of the time. A run takes about 32,000 Newton
iterations at about 23 ms each, 88 % of it in the evaluation of the
extracted macro's devices. A looser step control or integration method
moved the read energy by up to 5 % and was not taken. Single runs of
`signoff sim signoff/sram16x16.toml` for each bench at its corner, on the
extracted blocks and on a machine shared with other runs, gave these CPU
times before and after the changes of this run:

| run | before | after | change |
|-----|--------|-------|--------|
| pattern, tt fresh | 889 s | 776 s | step ceiling 200 to 500 ps, operating point straight by gmin stepping |
| pattern, ss fresh | 942 s | 784 s | the same |
| standby sample, ff nominal | 157 s | 86 to 92 s | vntol 1 to 10 uV (sram16x16 design failures, section 30) |
| standby sample, tt nominal | 679 s, stopped by the 10-minute limit | 345 s | the same |
| sense sample, mean of 5 corners | 44.8 s | 31.0 s | KLU in place of the sparse solver |
| word-line deck, tt | 256 s | 144 s (wall) | the same |

In that CI run one run was repeated with 1 Tohm shunts on every node
after a stop on its time step: sense sample 15 at sf, which stops on its
CLK input buffer 2.41 ns into the read on KLU and on the sparse solver
alike (sram16x16 design failures, section 32). Its repeat gave a margin
of 729.9 mV. No pattern, word-line or reset-in-write run was repeated.

## 3. Use

Two commands do all the set-up on a fresh machine. Each one first makes a
Python virtual environment in build/venv and installs numpy, gdstk and
pytest into it from PyPI, so it needs neither root nor a HOME of its own.
They need these tools installed already: Python 3 with its venv module,
make, patch, ngspice, Yosys, Icarus Verilog, KLayout, OpenROAD with its
flow under `FLOW_HOME`, `signoff`, and the IHP SG13G2 kit under
`PDK_ROOT`.

| command      | what it does |
|--------------|--------------|
| `make demo`  | builds the netlists and layouts and runs the pattern bench at the typical corner, printing its figures |
| `make check` | builds everything, signs off the macro while the tests, the own rule measurement and each drawn block's sign-off run beside it, and prints the yield table |

`make demo` runs five pattern points at the typical corner (fresh and
aged, 0.98 V, and 85 C for the hot access row) and prints each run's
figures and each row's verdict. It ends with an error from make while a
row it prints is missed. Today that row is read_energy, which is open in
signoff/pending. Where HOME is unset, make points it at build/home,
because Magic, which extracts the drawn blocks, crashes without one.

Longer runs stay outside CI, and their results are kept in doc/:

| command          | what it does |
|------------------|--------------|
| `make crossings` | the cell, word-line and sense benches where the supply and temperature ranges cross the process corners, and on the wire capacitors at the opposite extreme |
| `make wm300`     | the write margin at sf with 300 samples, with its record written into doc/ |
| `make tables`    | the gm/ID and delay tables in sizing/ |
| `make yield`     | the worst-case distance and array yield of every margin row, from the last sign-off run |
| `make flow`      | sram_ctrl through the kit's OpenROAD flow into build/flow, timed at the slow and fast corners |
| `make datasheet RUN="..."` | the datasheet's tables in doc/tables/, from the last sign-off run, which RUN names |
| `make curves`    | the datasheet's curves in doc/, partly rerun and partly read from the last sign-off run; needs matplotlib from PyPI, which CI does not install |

CI runs `.ci/run`, which installs make, patch and Python's venv module
from Debian when they are missing, checks that ngspice, Yosys, Icarus
Verilog, OpenROAD, KLayout and the OpenROAD flow under `FLOW_HOME` are
there, calls `make check`, prints the pending list and its own elapsed
time, and fails unless every configuration's verdict is PASS or OPEN.

The project needs `signoff`, the sign-off command of this machine. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list in signoff/pending, which CI prints.

## 4. Files

| folder    | contents |
|-----------|----------|
| spice/    | one block a file; array16x16.py, sram16x16.py type out the array and the top level |
| layout/   | one gdstk script for each drawn block, the layer table, the own rule measurement and the PNG renderer |
| rtl/      | sram_ctrl.sv, its Yosys script and the SPICE netlist writer |
| model/    | sram16x16_model.sv, the real-number model of the macro |
| flow/     | the OpenROAD flow of sram_ctrl: its configuration, constraints, script and per-corner timing |
| benches/  | ngspice decks and command benches; the SystemVerilog testbenches in benches/tb/ |
| retain/   | product code: ageing rewrite, SNM, worst-case distance and yield, pattern sequence and measures, model fits |
| sizing/   | gm/ID and delay table generators with their tables |
| signoff/  | sign-off configurations of the macro and of each drawn block, the locked limits and the pending list |
| crossings/ | the configuration that adds the wire-capacitor crossings for `make crossings` |
| tests/    | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/      | datasheet with its tables, curves and their scripts, design review, design failures, range crossings, the 300-sample write margin and layout pictures |
