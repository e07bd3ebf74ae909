Ullvar design notes
===================

Ullvar is a 256-bit synchronous SRAM (32 words of 8 bits) built from nfet_01v8 and pfet_01v8 on
SKY130 and supplied from one rail of 1.40 to 1.98 V. Its write path carries a negative-bitline
assist: in the column being written, a cap_mim_m3_1 capacitor kicks the low bitline about
150 to 250 mV below ground just before the word line closes, so that a weak cell still flips
at 1.40 V. A static pin (NBL_EN) turns the assist off for the production tester.

Every block is a SPICE subcircuit in ``spice/``, one block a file. The figures quoted below
name the run they come from. "CI run" means the sign-off run recorded in the README; "sim"
means a single ``signoff sim`` of one bench at one corner on 2026-12-24.

Array and column
----------------

The array has 16 rows and 16 columns. Bit i of word a sits in row a[4:1] and column
2i + a[0], so the two columns of a bit are neighbours and share one sense amplifier through a
PMOS read mux. A column (``column``) holds 16 bitcells, the precharge and equalizer, the
read-mux pair, the write driver and the boost.

=============  ======================================================================
Block          Content and main sizes
=============  ======================================================================
bitcell        6T cell under logic rules: pull-down 0.64/0.15, pass gate 0.42/0.15,
               pull-up 0.42/0.20 um
precharge      two 0.84 um PMOS to VDD and a 0.42 um equalizer, gate PRE_N
write_driver   1.5 um NMOS from BL and BLB to the column's NEG node, gated by
               WSEL and the data through two NOR2 gates
boost          NAND2 of BOOST and WSEL (the clamp gate), pulse inverter, kick
               inverter, 2 um clamp NMOS, 2 kick and 10 ballast MIM units of
               2.5 x 2.5 um
read mux       0.84 um PMOS pair to the bit's sense lines, gate RSEL_N
=============  ======================================================================

The pull-ups are 0.2 um long. A 0.15 um pfet_01v8 leaks about 200 nA/um at ff, 1.98 V,
125 C, which alone would put the array over the standby limit. The longer pull-up costs about
15 mV of read SNM and makes the cell easier to write.

Write and the negative bitline
------------------------------

On a write, WSEL of the addressed column rises before the word line opens, and the driver pulls
the low bitline to NEG, which the clamp holds at VSS. The cell usually flips as soon as the word
line rises (about 0.1 ns at tt, 1.4 V, from the write bench). One delay-line stage before the
word line closes, BOOST rises. In the written column alone the NAND output falls and opens the
clamp, and two local inverters later the kick inverter pulls the bottom plate of the kick MIM to
VSS. NEG and the low bitline go negative by roughly VDD times 2/(2 + 10 + 1.4), the last term
being the bitline and junctions in units of the MIM.

Two effects set the timing. Once the cell has flipped, its pull-down and pass gate conduct from
VSS into the negative bitline (about 40 uA at tt), so the boost decays with a time constant of
about 1 ns. The kick therefore comes late, one stage before the word line's fall, and NEG
carries about 190 fF. A kick placed two stages early decayed to -103 mV at ss_cold, 1.40 V;
one stage early it holds -145 mV there. On release the word line falls first, then BOOST (the
clamp closes and the plate rises), then WSEL, then SAE, and PRE_N last, so the driver never
turns off while the bitline floats below ground.

The boost bench prints the lowest bitline level over the boost and its release, and the highest
level from the end of the kick (where NEG bottoms out) to the word line's fall. In the CI run
both stay between -145 and -246 mV at every corner and at 1.40 and 1.98 V.

The kick's path (control NAND3 and driver, column NAND, two inverters) is close in delay to the
word line's falling path. At ff_hot, 1.40 V and at fs, 1.40 V, -40 C (a crossing outside CI) the
kick completes only 0 to 60 ps before the word line falls, so the assist acts on the cell for a
very short time there. Those cells write without the assist, but the margin is thin, and the
next round of corner work has to give the kick a stage of its own.

Read path
---------

The read mux of the addressed column is on from the start of the access. The word line
discharges one bitline, and SAE fires at delay-line tap T5. The sense amplifier (``sense_amp``)
is a StrongARM latch: input pair 4/0.25 um and cross-coupled NMOS 5/0.2 um, 1 um2 each, which
gave an offset sigma of 9 to 11 mV over 40 seeded samples in a standalone offset bench during
design (not part of the repository). It also precharges and equalizes its own sense lines, so a
stale split from the last read never reaches the next one. The output stage (``output``) is a
NAND set/clear latch whose Q driver repeats the set gate, so a 1 reaches Q in one gate and a
0 in two. Q holds through writes and deselected cycles.

SAE at T5 leaves a split of 385 to 437 mV over the 30 mismatch samples at sf_cold (CI run) and
477 mV at fs, 1.40 V, -40 C (sim), well above the 150 mV the plan aims at, so SAE can move
earlier once the model is in place. The read access at ss_cold, 1.40 V is 3.49 ns in the CI run
against the 6 ns limit.

Decoder
-------

The predecoder (``predecoder``) decodes A[2:1] with NAND2 and a line driver (PA) and A[4:3]
with a NAND3 that also takes WLE (PB), so every word line is low between accesses. The row
decoder (``row_decoder``) is a NAND2 and a word-line driver per row. Both files are typed out by
``spice/make_decoder.py`` from its size table.

One-shot and control
--------------------

Every access is timed from CLK's rising edge. The CEN register in ``control`` is the one-shot's
set flop: it sets GO on a rising edge with CEN low, and the delay line's last tap (RST) clears
it. The delay line (``delay_line``) is one fast stage and 18 skewed stages (about 130 ps each at
tt), whose reset wave runs about twice as fast as the timing wave. Each control is a window
between two taps:

=======  ==============  ======================================================
Window   Taps            Becomes
=======  ==============  ======================================================
PRE_W    GO to T18       PRE_N (precharge off)
WR_W     T1 to T16       WSEL0 and WSEL1 (writes, by A0)
RD_W     T1 to T16       RSEL0_N and RSEL1_N (reads, by A0)
WLE_W    T2 to T14       WLE to the predecoder
BST_W    T13 to T15      BOOST (writes with NBL_EN high)
SAE_W    T5 to T17       SAE (reads)
RST      T19             clears the set flop
=======  ==============  ======================================================

The registers for WEN, A and D capture on every rising edge. A deselected cycle (CEN high)
leaves GO low, so no window opens, no word line rises and Q holds. In the register bench used
during design (not part of the repository, and run before the PMOS were lengthened), setup and
hold against the CLK pin stayed within 150 ps and 46 ps at every corner. The datasheet gives
0.5 ns for both, and the function bench holds every input valid only from 0.5 ns before to
0.5 ns after each rising edge, with the opposite value outside, at every corner.

Every PMOS in the control and delay line is 0.18 um long. With them at 0.15 um the macro leaked
25.7 uA at ff_hot (standby sim), against 1.7 uA now.

Corners
-------

In this kit the corner called sf has the faster NMOS and the slower PMOS (nfet Idsat +8%, pfet
-13% against tt at 1.8 V, 25 C), and fs the reverse. The locked corners are used as they are. The
slowest cell against the delay line is therefore fs at 1.40 V and -40 C, which is not a locked
corner. The sense, write and boost benches were run there once as a crossing (sims): the split
at SAE was 477 mV, the write took 0.12 ns and the boost stayed between -165 and -164 mV.

Testbenches
-----------

Macro benches (function, read, checkerboard, checkerboard_noassist, power, standby) instantiate
``ullvar`` and are typed out by ``bench/make_benches.py``. Pins are driven from PWL sources with
100 ps edges through two bench inverters on their own supply, and each Q carries 15 fF. Every
cell starts from a set state, and the one-shot's set flop starts cleared.

The checkerboard starts every cell at the complement of its target and refuses a run whose first
sample shows otherwise. After the write pass, all 256 cell nodes are compared with the physical
address map, so an address that reaches the wrong row shows up as errors even when every read
looks right. Flips count cells that changed while another cell was accessed.

The block benches for the boost, the write and the sense path (``bench/slice.spice``) run the
real clock buffer, control, one-shot and decoder on both columns of bit 0, with the sense
amplifier and output, and lumped loads for the other columns. Only the clock and static pins
come from the bench.

CPU time
--------

A macro run holds about 2.4 GB in ngspice and takes about 25 s to read in, so the Makefile
limits parallel runs by free memory as well as by cores. The configuration selects KLU, because
ngspice's default sparse solver took several times longer on the macro (about 130 ms a time
point with KLU at tt).

The CI run of 2026-12-24 took 29 minutes on 8 cores and 206 CPU-minutes in all, against the
plan's 200. One checkerboard at ss_cold, 1.40 V took 9.7 minutes (580 s), inside the plan's 10;
the slowest, sf_cold at 1.98 V, took 18.7 minutes. The time goes to the checkerboards:

=========================================  ======  ============
Bench                                      Runs    CPU-minutes
=========================================  ======  ============
checkerboard (5 corners, 1.40 and 1.98 V)  10      101
checkerboard_noassist (5 corners)          5       49
function (5 corners)                       5       23
write (30 + 30 samples and 1.30 V)         61      12
sense (30 samples)                         30      9
read, power, standby                       3       9
boost (and the planted fault)              20      2
rsnm (5 corners, 50 samples)               250     2
=========================================  ======  ============

The figures are wall times of single-threaded runs taken from the run folders, so they include
some contention between the parallel runs.
