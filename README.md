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
every corner. The figures here come from the whole CI run on a clean
clone of commit 6823ca8 (`.ci/run`, whose `signoff run
signoff/sram16x16.toml` follows each drawn block's own run), which ended
SIGNOFF OPEN: 34 of 35 items of the spec check passed, the one missed being read energy, which is pending, and all six faults were caught. The run took 4841 s (80.7 minutes) on 8 cores and exited 0. The array, the replica column and the sense amplifier
are drawn, and signoff simulates their extracted netlists in every macro
bench. The decoder, drivers, precharge, write drivers, replica timing and
control are schematics with estimated wire loads on the undrawn control
nets. signoff's table words every status "on the schematic" and labels
the macro's netlist "schematic", while its notes name only the undrawn
blocks as simulated with no layout extracted. The cell rows (read SNM and
write margin) stay on the schematic cell, as the specification asks.

The table gives each binding row and the rows of the read path with
their figures in that run.

| row | limit | figure | where |
|-----|-------|--------|-------|
| pattern, 50 MHz | 0 bits wrong | 0 | all 5 corners, fresh and aged |
| read access | at most 5 ns | 3.030 ns (0 C), 3.003 ns (85 C) | ss, 1.08 V, fresh and aged |
| standby current | at most 2 uA | 1.670 uA fresh, 1.663 uA aged | ff, 1.32 V, 85 C |
| standby, every one of 30 samples | at most 2 uA | 1.907 to 1.962 uA | ff, 1.32 V, 85 C, leakiest held state |
| read energy | at most 4 pJ | 4.069 pJ, missed | tt, 1.2 V, 27 C |
| model access against transistors | within 15 % | 0.17 % | tt |
| least split at SAE, pattern | none | 209 mV (sf) to 339 mV (ff) | 5 corners, nominal devices |
| largest split at SAE (split_ceiling) | at most 450 mV | 370 mV | ff |
| sense, split less offset, sigma/mean | at most 0.25 | 0.172 (sf, reading 0), 0.167 (ss, reading 0) | worst corners, 30 samples |
| offset found beside the read | none | 2.4 mV mean, 10.8 mV sigma at ss; -38.9 mV mean at ff | 30 samples |
| bits of Q above VDD/2 after a reset in a read (reset_in_read) | 0 | 0, Q clear 1.13 ns after RST_N | tt |
| bits of row 0 changed by a reset in a write | 0 | 0 | tt |

The replica sets the bitline split at SAE. Its word line starts four
stages ahead of the data word lines and closes at SAE, so the split is
the replica's discharge less the lead, and no read returns to full swing
before SAE. The data word line still closes through ACC and its delay,
because a word line closed at SAE never reached its clamp level within
the window that the underdrive rows judge (sram16x16 design failures,
section 33). The bitlines therefore swing close to ground after the
decision, and the precharge restores the whole swing. The read energy
misses its limit by 69 fJ (1.7 %), and stays in signoff/pending with its
attempts.

The read energy at tt is split by block in the table below. The pattern
deck puts each block on a supply of its own, and each block's idle
current is taken out.

| block | energy a read | share |
|-------|---------------|-------|
| sense amplifiers (16) | 2.284 pJ | 56.1 % |
| replica timing, SAE and PRE_N buffers | 0.908 pJ | 22.3 % |
| precharge (16 columns) | 0.392 pJ | 9.6 % |
| control logic (sram_ctrl) | 0.312 pJ | 7.7 % |
| row decoder, word-line drivers and clamps | 0.170 pJ | 4.2 % |
| array, replica column and write drivers | 0.003 pJ | 0.1 % |
| whole macro | 4.069 pJ | 100 % |

Before the read path was redesigned, the same split gave 4.301 pJ at tt
(`signoff sim` of pattern on commit b39b470): amplifiers 2.315, replica
timing 0.793, control 0.637, precharge 0.356 and rows 0.197 pJ. The data
flops, clocked in writes only, took the control from 0.637 to 0.312 pJ.
The amplifier was redrawn two columns wide with a smaller pair and latch,
but its strips still carry about 55 fJ of wiring a fire, and SAE now
carries that wiring of sixteen amplifiers.

The cell, word-line and timing rows of the same run are given in the
datasheet, sections 4.2 and 4.3. `make yield` prints the worst-case
distance and the array yield of every margin row from the run's values;
CI prints it after the sign-off run.

### 2.1 Model, logic and faults

The real-number model (model/sram16x16_model.sv) takes its parameters
from block simulations of the extracted blocks at the same corner, in
the model bench, which also runs a short transistor sequence of the
whole macro (reset, four writes, four reads). The replica is timed from
its own word line, which starts off ACC ahead of the data word lines.
The figures of the CI run of commit 6823ca8 are given in the table
below.

| corner | access, model | access, transistors | error | underdrive, model | underdrive, transistors |
|--------|---------------|---------------------|-------|-------------------|-------------------------|
| tt, 1.20 V, 27 C | 1.815 ns | 1.818 ns | 0.2 % (limit 15 %) | 108.0 mV | 111.2 mV |
| ss, 1.08 V, 0 C  | 2.986 ns | 3.038 ns | 1.7 % | 93.0 mV | 93.0 mV |
| ff, 1.32 V, 85 C | 1.253 ns | 1.279 ns | 2.0 % | 116.3 mV | 123.2 mV |

The model's split at SAE reads high (455 mV against 284 mV of the
transistors at tt), because it applies the settled cell current from the
word line's 50 % point. Its read margin is optimistic by the same amount,
and no row is judged on it.

The self-checking testbench around the model (benches/tb/sram16x16_tb.sv,
with rtl/sram_ctrl.sv inside the model) read with 0 failures, and the
reset test found 0 unknown outputs. The OpenROAD flow of sram_ctrl
(flow/, 50 MHz, 5 % derate, routed, with the data clock gated by a latch
and an AND gate) gave a setup slack of 0.064 ns at slow and 0.292 ns at
fast, a hold slack of 0.277 ns at slow and 0.112 ns at fast, and 0
routing, antenna and design-rule violations.

All six planted faults were caught in the CI run of commit 6823ca8. Each runs on the shortest bench that catches it, since
a fault reruns its row at every point of that row. The transistor rows
ran on the extracted array, replica column and sense amplifier with the
other blocks as schematics; model_underdrive is the model's figure, and
logic_bench the model's testbench:

| fault | row | what it gave |
|-------|-----|--------------|
| write driver takes DIN for its complement | reset_in_write | 16 bits of row 0 wrong, since the row starts in the complement of the word written |
| RD registered inverted | rd_lead | no value at ff: WLEN rose fewer than three times in the four cycles of the word-line deck |
| address flops cleared in a write | reset_in_write | 8 bits of row 0 wrong |
| access flop's clear lost | logic_bench | 1324 failures |
| clamp four times too wide | wl_underdrive | 171.6 to 305.1 mV at all 20 values, against 60 to 150 mV |
| clamp four times too wide | model_underdrive | 204.6 to 263.9 mV at tt, ss and ff |

### 2.2 Run time

The whole CI run of commit 6823ca8 on a clean clone with an empty HOME
took 4841 s (80.7 minutes) on 8 cores. That misses the 45 minutes aimed
at, and the miss stays open in signoff/pending. The macro's spec check
took 4118 s and its faults 716 s. Against the CI run of commit b42c449
(3664 s), the sense bench more than doubled: each sample now carries the
other columns' drawn amplifiers on SAE, in its read and in the nine
steps of its offset search, which the split at SAE needs (sram16x16
design failures, section 42).

The table was printed by `doc/run_profile.py` from that run's folder. A
run's time is its CPU seconds where the bench prints them; the rows
marked wall give the time from a run's start to the last line of its log,
with 16 runs sharing the 8 cores, which is about twice the CPU time.

| bench | runs | s a run | CPU minutes | longest run |
|-------|------|---------|-------------|-------------|
| sense | 150 | 79 | 197.8 | 91 s, ss_sample_26 |
| pattern | 13 | 882 | 191.1 | 932 s, ss_aged_1_temp_85 |
| standby | 30 | 99 | 49.7 | 115 s, ff_sample_14 |
| wl_level (wall) | 10 | 277 | 46.2 | 306 s, tt_vdd_1.32 |
| write_margin (wall) | 300 | 5 | 25.2 | 9 s, ss_aged_0_sample_23 |
| fault clamp_width (wl_level) (wall) | 10 | 118 | 19.6 | 132 s, tt_vdd_1.08 |
| fault clamp_width_model (model) | 3 | 361 | 18.0 | 385 s, ss |
| model | 3 | 344 | 17.2 | 352 s, ss |
| wl_mismatch (wall) | 300 | 2 | 8.8 | 2 s, tt_vdd_1.08_sample_3 |
| logic_bench (wall) | 1 | 348 | 5.8 | 348 s, tt |
| snm (wall) | 300 | 1 | 3.8 | 2 s, ss_aged_1_sample_18 |
| fault rd_polarity (wl_level) (wall) | 2 | 111 | 3.7 | 111 s, ff_vdd_1.08 |
| fault access_clear (logic_bench) (wall) | 1 | 189 | 3.2 | 189 s, tt |
| fault reset_address_clear (reset_write) (wall) | 1 | 150 | 2.5 | 150 s, tt |
| reset_write (wall) | 1 | 123 | 2.1 | 123 s, tt |
| fault write_driver_polarity (reset_write) (wall) | 1 | 117 | 1.9 | 117 s, tt |
| logic_flow (wall) | 1 | 107 | 1.8 | 107 s, tt |
| reset_read (wall) | 1 | 102 | 1.7 | 102 s, tt |
| all | 1128 | | 600.1 | |

No run of that CI run was repeated with shunts.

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
