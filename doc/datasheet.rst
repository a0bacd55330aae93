=====================
sram16x16 datasheet
=====================

16-word by 16-bit six-transistor SRAM macro with read-only word-line
underdrive, IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V, 0 to 85 C.

1. Description
==============

sram16x16 holds calibration and equaliser tables that are written once and
then read for years. Under constant data the pull-up PMOS on the high side
of every cell sits in NBTI stress, its abs(Vth) rises and the read margin
of the cell falls. The macro keeps a read margin of at least 4 sigma after
that stress by lowering the selected word line during reads only. A clamp
on each word line, a PMOS current limiter switched by an NMOS on RD,
fights the driver's PMOS and holds the word line 60 to 150 mV below VDD
while RD is high. During writes the clamp is off and the word line reaches
VDD, so the write margin is not reduced. There is no trim.

Reads are self-timed by a replica bitline of four cells, and a write lasts
until the falling clock edge. The macro is idle with every word line low
and every bitline precharged to VDD. Ageing is modelled as a 25 mV rise of
abs(Vth) on the stressed pull-up of each cell, and every margin below is
given fresh and aged.

The blocks and the signals between them are shown below.

::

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

2. Pins
=======

The pins of the macro are listed in the table below. Inputs are sampled on
the rising edge of CLK. SPICE netlists spell the buses as A0 to A3, D0 to
D15 and Q0 to Q15.

=========  =========  ==========================================================
pin        direction  function
=========  =========  ==========================================================
CLK        in         clock, the rising edge starts an access; stop it low
RST_N      in         asynchronous reset, active low; clears every flop, Q to 0
CE         in         chip enable; no access while low
WE         in         1 writes D into word A, 0 reads word A
A[3:0]     in         word address
D[15:0]    in         write data
Q[15:0]    out        read data, held until the next read; 0 after reset
VDD        supply     1.08 to 1.32 V
VSS        supply     ground
=========  =========  ==========================================================

3. Operation
============

3.1 Read
--------

At the rising edge of CLK the input flops take A, WE and CE, and the
access flop sets ACC. RD, the registered read mode, settles at clock-to-Q
and turns the clamps on before the word line rises. WLEN follows ACC
through a delay matched to the predecoder, so the selected word line rises
only after the address has settled, and it settles at the clamped level.
The replica word line starts two stages earlier, at the same level, and
four replica cells discharge the replica bitline. The lead takes up part
of the delay from the detector to SAE, so the replica sets the bitline
split at SAE (section 4.2). When the detector trips, SAE fires the
sixteen StrongARM sense amplifiers, the replica word line closes, and
DONE clears ACC. The data word line closes through the WLEN delay, the
precharge turns on once it is below 10 % of VDD, and the set-reset latches
hold Q until the next read. The data flops are not clocked in a read.

3.2 Write
---------

RD stays low in a write, so the clamps are off and the selected word line
reaches VDD. The data flops take D only in a write, through a clock gated
by CE and WE as latched while CLK is low. The write drivers are enabled
once the precharge is off and the registered data has settled. DONE comes from the falling edge of CLK,
so a write lasts half a clock period. Q is not changed by a write.

3.3 Reset and standby
---------------------

RST_N low clears the input flops, the access flop, SAE and the output
latches, so Q reads 0 within about 1.1 ns, also while SAE is high after a
read. A reset during a write holds the address until the word line
has fallen, so no other row is written. In standby CE is low and CLK is
stopped low. A clock stopped high during a write keeps that word line on.

3.4 Timing
----------

A write to word 5 followed by a read of word 5 is drawn below. The
inputs change a quarter period before each rising edge in every bench of
this macro, and setup and hold times beyond that have not been
characterised.

::

              |<------ 20 ns ------>|<------ 20 ns ------>|
   CLK     ___/'''''''''''\_________/'''''''''''\_________/''''
   CE      '''''''''''''''''''''''''''''''''''''''''''''''''''''
   WE      ''''''''''''''''''''''\__________________________
   A       ==X===== 5 =====================X==== 5 ==========
   D       ==X===== D5 ====================X=================
   WL5     ____/'''''''''''''\_____________/''''\___________
                 write: VDD              read: VDD - 60..150 mV
   Q       ======== old ===================X======= D5 =======
                                           |<-tacc->|

The figures that the timing rests on are given in the table below. The
figures are those of the run named in section 4.

===============================  ==================  ==========================
parameter                        value               condition
===============================  ==================  ==========================
clock frequency                  50 MHz              every bench and corner
read access tacc, CLK to Q       at most 5.0 ns      ss, 1.08 V, 0 and 85 C
input change before CLK rises    5 ns                as run in every bench
input hold after CLK rises       15 ns               as run in every bench
write duration                   CLK high time       DONE from the falling edge
===============================  ==================  ==========================

4. Electrical characteristics
=============================

The figures in this section are those of the |run|. The tables are
generated from that run's values by doc/datasheet_tables.py and must not
be edited by hand. The source column marks how each figure was made:

.. include:: tables/sources.rst

The five corners of the sign-off run are listed in the table below. ss
and ff use the worst and best cases of the wiring as well. Each
transistor figure is given fresh and aged unless the table says
otherwise.

=======  =======  =======  ==============================
corner   process  VDD (V)  temperature (C)
=======  =======  =======  ==============================
tt       tt       1.20     27
ss       ss       1.08     0, and 85 for the access time
ff       ff       1.32     85
sf       sf       1.08     0
fs       fs       1.08     85
=======  =======  =======  ==============================

4.1 Whole macro
---------------

The pattern writes a checkerboard into every row, reads it back, then
writes and reads its inverse in rows 0 and 15 and reads the rows one
address bit away. The figures of the whole macro on transistors are given
in the table below.

.. include:: tables/macro.rst

The read energy of the pattern at tt is split by block in the table
below. Each block is on a supply of its own, and each block's idle
current is taken out.

.. include:: tables/energy.rst

The sense amplifiers take the largest share. About 55 fJ of each fire is
in the drawn wiring of the amplifier, which is placed two columns wide in
two tiers. The bitlines still swing close to ground after SAE, because the
word line stays up until the level held below VDD has settled (section
4.2), so the precharge restores the whole swing.

4.2 Word line and timing
------------------------

The word-line bench runs read, write, read, write at 50 MHz through the
real control path, with the replica column extracted and one row of cells.
Its figures are given at both supply ends in the table below. The
underdrive is VDD less the highest word line in each of two reads.

.. include:: tables/word_line.rst

The bitline split at SAE is set by the replica. The pattern gives the
least and largest split over every bit of its reads on nominal devices.
The sense bench reads one column for 1 and one for 0 with 30 mismatch
samples at each corner, and searches the amplifier's offset in a copy of
the same column at the bitline levels of that read. The margin is the
split less the offset, as mean over sigma.

.. include:: tables/read_path.rst

4.3 Margins and array yield
---------------------------

Each margin row takes 30 mismatch samples with fixed seeds at every corner
and gives the worst-case distance WCD = (mean - bound) / sigma. The array
yield is (0.5 (1 + erf(WCD / sqrt 2)))^256 at the row's worst corner. The
table gives WCD fresh / aged, and for the two word-line rows at 1.08 V /
1.32 V. The specification asks for 4 at every corner. The estimate assumes
a Gaussian figure, and 30 samples set sigma within about 13 %.

.. include:: tables/margins.rst

4.4 Real-number model
---------------------

The model's read access and word-line level are compared with a short
transistor run of the whole macro through the same read sequence, in the
same bench, at each corner where the model bench ran. The specification's
limit on the error is 15 % at tt.

.. include:: tables/model.rst

4.5 Control logic
-----------------

sram_ctrl is checked in Icarus Verilog inside the model, and routed by the
kit's OpenROAD flow at 50 MHz with a 5 % derate. Its figures are given in
the table below.

.. include:: tables/logic.rst

5. Curves
=========

5.1 Read butterfly with and without underdrive
----------------------------------------------

The read butterfly of a nominal cell at fs, 1.08 V and 85 C, the corner
with the smallest read margin, is shown fresh and aged. The dashed curves
have the clamp off in a read, so the word line reaches VDD. In the run of
``make curves`` that drew them, the underdrive raised the read SNM from
177 to 211 mV fresh and from 173 to 207 mV aged.

.. image:: curve_butterfly.png

5.2 Word line in a read and a write
-----------------------------------

The selected word line at tt and 1.20 V through read, write, read, write
is shown below. It settles inside the read window while RD is high and
reaches VDD in the writes.

.. image:: curve_word_line.png

5.3 Write margin at sf
----------------------

The distribution of the write margin over the 30 mismatch samples of the
sign-off run at sf, 1.08 V and 0 C is shown fresh and aged, with the
100 mV bound.

.. image:: curve_write_margin.png

5.4 Read access against VDD at ss
---------------------------------

The model's read access at ss and 0 C over the supply is drawn with the
transistor points of the same run beside it. The transistor points were
run at 1.08 V only: the model bench's short sequence and the pattern
bench at 0 and 85 C, fresh and aged.

.. image:: curve_access.png

The curves are drawn by doc/curves.py (``make curves``). The butterfly and
word-line curves come from reruns of their benches without mismatch, and
the others from the sign-off run named in section 4.

6. Layout
=========

The array, the replica column and the sense amplifier are drawn by gdstk
scripts under the kit's ordinary logic rules, checked with the kit's DRC
and LVS, and extracted back into every macro bench. The decoder, drivers,
precharge, write drivers, replica timing and control logic are not drawn.
The bounding boxes of the drawn blocks are given in the table below.

.. include:: tables/area.rst

The sense amplifier is 8.13 um wide, within two column pitches of
4.08 um, so the sixteen amplifiers are placed in two tiers under the
array, each serving one of two neighbouring columns.

.. image:: array16x16.png

.. image:: sense_amp.png

7. Using the model
==================

model/sram16x16_model.sv has the pins of section 2, with VDD and VSS as
real inputs. It contains rtl/sram_ctrl.sv and computes every delay and
margin from the supply. Its parameters are written by the model bench
from block simulations at one corner, and are read at time zero from the
file named by the plusarg ``+sram_params``. A read that the margins say
would fail drives Q to X and is counted in ``margin_failures``.

.. |run| replace:: CI run of commit 6823ca8
