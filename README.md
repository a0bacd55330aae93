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

The figures come from the whole sign-off run of CI on a clean clone,
`signoff run signoff/sram16x16.toml`, on the schematic netlists with
estimated wire loads. No block is drawn yet, so every figure is a schematic
figure; none comes from an extracted layout or the model.

| row | limit | figure | where |
|-----|-------|--------|-------|
| pattern, 50 MHz | 0 bits wrong | 0 | all 5 corners, fresh and aged |
| pattern, 0.98 V (stretch) | 0 bits wrong | 0 | tt, aged |
| read access | at most 5 ns | 2.99 ns (0 C), 2.94 ns (85 C) | ss, 1.08 V, fresh and aged |
| standby current | at most 2 uA | 1.81 uA | ff, 1.32 V, 85 C |
| read energy | at most 4 pJ | 2.77 pJ | tt, 1.2 V, 27 C |
| read SNM, sigma/mean | at most 0.25 | 0.043 (mean 222 mV, sigma 9.6 mV) | fs, aged, 30 samples |
| write margin less 100 mV, sigma/mean | at most 0.25 | 0.228 (margin mean 184 mV, sigma 19 mV) | sf, fresh, 30 samples |
| write margin, mean less 3 sigma | at least 100 mV | 127 mV | sf, fresh, 30 samples |
| word-line underdrive | 60 to 150 mV | 65.3 to 142.7 mV | sf at 1.08 V to fs at 1.32 V |
| word-line droop in writes | at most 10 mV | 4.1 mV | ss, 1.08 V |
| sense margin, sigma/mean | at most 0.25 | 0.066 (margin mean 883 mV) | sf, 30 samples |

The sense-amplifier offset has a sigma of 34 to 46 mV over the corners,
against the 15 mV that the plan aimed at. The bitline split at sense enable
is 0.9 to 1.1 V, so the margin rows hold with room. The split is large
because a 16-row bitline is fast against the detector and SAE delay.

One pattern run takes 12 to 13.5 CPU minutes (713 to 805 s in the same
run), so the pattern bench has a time-out of 27 minutes.

## 3. Use

Two commands do all the set-up on a fresh machine with the tools of this
kind (ngspice, Yosys, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`):

| command      | what it does |
|--------------|--------------|
| `make demo`  | builds the netlists and layouts and runs the pattern bench at the typical corner, printing its figures |
| `make check` | builds everything, runs the tests and the own rule measurement, signs off each drawn block and then the macro, and prints the yield table |

Longer runs stay outside CI, and their results are kept in doc/:

| command          | what it does |
|------------------|--------------|
| `make crossings` | the cell, word-line and sense benches where the supply and temperature ranges cross the process corners, and on the wire capacitors at the opposite extreme |
| `make wm300`     | the write margin at sf with 300 samples, written into doc/write_margin_300.rst |
| `make tables`    | the gm/ID and delay tables in sizing/ |
| `make yield`     | the worst-case distance and array yield of every margin row, from the last sign-off run |

CI runs `.ci/run`, which installs make and patch from Debian when they are
missing and numpy, pytest and gdstk from PyPI, calls `make check`, prints
the pending list and its own elapsed time, and fails unless every
configuration's verdict is PASS or OPEN.

The project needs `signoff`, the sign-off command of this machine. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list in signoff/pending, which CI prints.

## 4. Files

| folder    | contents |
|-----------|----------|
| spice/    | one block a file; array16x16.py, sram16x16.py type out the array and the top level |
| layout/   | one gdstk script for each drawn block, the layer table, the own rule measurement and the PNG renderer |
| rtl/      | sram_ctrl.sv, its Yosys script and the SPICE netlist writer |
| benches/  | ngspice decks and command benches; the sram_ctrl testbench in benches/tb/ |
| retain/   | product code: ageing rewrite, SNM, worst-case distance and yield, pattern sequence and measures |
| sizing/   | gm/ID and delay table generators with their tables |
| signoff/  | sign-off configurations of the macro and of each drawn block, the locked limits and the pending list |
| crossings/ | the configuration that adds the wire-capacitor crossings for `make crossings` |
| tests/    | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/      | design review, design failures, range crossings, the 300-sample write margin and layout pictures |
