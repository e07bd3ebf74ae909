Ullvar datasheet
================

Ullvar is a 256-bit (32 x 8) synchronous single-port SRAM macro on SKY130 with a
negative-bitline write assist. It runs from one supply of 1.40 to 1.98 V (nominal 1.8 V) over
-40 to 125 C. Every figure here is from ngspice on the transistor-level netlist: the drawn column
slice as extracted (capacitance only), and the periphery as schematics with estimated wire loads.

Pins
----

=======  ===  ==================================================================
Pin      Dir  Function
=======  ===  ==================================================================
CLK      in   An access starts on the rising edge. A one-shot times it, so the
              duty cycle does not matter.
CEN      in   Chip enable, active low, registered on CLK. High: no access, Q holds.
WEN      in   Write enable, active low, registered on CLK.
A[4:0]   in   Word address, registered on CLK. A[4:1] selects the row, A[0] the
              column of each pair.
D[7:0]   in   Write data, registered on CLK.
Q[7:0]   out  Read data, valid within the access time after CLK and held until the
              next read.
NBL_EN   in   High: negative-bitline assist on every write. Low: assist off
              (tester mode). Change it only with the clock stopped.
RED_EN   in   High: the spare row replaces the row that RED_A names. Low: the
              macro works exactly as without the spare row. Static, like a fuse.
RED_A    in   Repair address (4 bits), the A[4:1] of the replaced row. Static.
[3:0]
VDD      pwr  1.40 to 1.98 V.
VSS      pwr  Ground.
=======  ===  ==================================================================

Operating conditions
--------------------

==============================  ===========================================================
Condition                       Range
==============================  ===========================================================
Supply VDD                      1.40 to 1.98 V, nominal 1.8 V
Junction temperature            -40 to 125 C
Clock                           20 ns period (50 MHz), the only period tested
NBL_EN                          static; high for writes below 1.62 V
Oxide stress with the assist    2.22 to 2.24 V for 0.53 to 0.82 ns a write at 1.98 V, on
on                              the 1.8 V devices of the written column (below)
==============================  ===========================================================

With the assist on, the low bitline of the written column goes below ground for part of every
write. The written cell's pass gate and the write driver's pull-down then see VDD less the lowest
bitline from gate to source, and every unselected cell on that column holding a 1 sees the same
across its pass gate from drain to source. These are the kit's 1.8 V devices (nfet_01v8).
The boost testbench prints the stress at every corner (VDD less the lowest bitline, and the time
the bitline spends more than 10 mV below ground, from its first fall through -10 mV to its last
rise; ``signoff sim`` of the boost testbench at every corner and both supplies, commit 5e3037b,
whose levels equal those of the CI run of commit 1f57e77):

=======  ==================  ==================
Corner   1.40 V              1.98 V
=======  ==================  ==================
tt       1.57 V, 1234 ps     2.23 V, 668 ps
ss_cold  1.57 V, 1828 ps     2.22 V, 821 ps
ff_hot   1.58 V, 810 ps      2.24 V, 533 ps
sf_cold  1.57 V, 1504 ps     2.23 V, 699 ps
fs_hot   1.57 V, 1104 ps     2.23 V, 664 ps
=======  ==================  ==================

The stress stays inside the specification's boost window and lasts 0.5 to 0.8 ns of each 20 ns
write cycle at 1.98 V (0.8 to 1.8 ns at 1.40 V, where it is under 1.6 V), but at 1.98 V it is
above the devices' 1.8 V nominal rating. A system that
writes often at the top of the supply range should count it in its lifetime budget, or hold
NBL_EN low above 1.62 V, where the macro writes without the assist and no node goes below
ground (the assist-off checkerboard is run at 1.62 V at every corner, not at 1.98 V).

Timing at the pins
------------------

==============================  =========  =======================================
Parameter                       Value      Condition
==============================  =========  =======================================
Setup of CEN, WEN, A, D         0.5 ns     before CLK rises, every corner
Hold of CEN, WEN, A, D          0.5 ns     after CLK rises, every corner
Clock period                    20 ns      the only period tested; the one-shot
                                           re-arms inside it at every corner
Read access, CLK to Q           3.88 ns    ss, 1.40 V, -40 C, Q loaded with 15 fF
RED_EN, RED_A changes           --         only with the clock stopped or in a
                                           deselected cycle (CEN high at the edge),
                                           at least 0.5 ns before the next edge
==============================  =========  =======================================

The repair pins are not registered. The compare reads them against the registered row address
in every access, so they must hold through every access cycle, and a change in a deselected
cycle has the rest of that cycle to settle.

The register bench finds at most 232 ps of setup (ss, 1.40 V, -40 C, CEN) and 15 ps of hold
(ff, 1.98 V, 125 C), so the 0.5 ns of the table leave margin at every corner.

Results
-------

All figures are from the CI run of commit 1f57e77 on 2026-12-26 unless a row names a make
target, which runs outside CI. The corners are tt (1.8 V,
25 C), ss_cold (1.40 V, -40 C, cap low), ff_hot (1.98 V, 125 C, cap high), sf_cold (1.40 V,
-40 C, cap high) and fs_hot (1.98 V, 125 C, cap low); a supply or temperature given with a row
overrides the corner's own. Every row of the specification is run with the repair off.

===========================================  ==============  ===================================
Figure                                       Limit           Result
===========================================  ==============  ===================================
Write then read back, 30% duty cycle,        0 errors        0 at every corner
setup and hold windows of 0.5 ns
Read access, CLK to Q, ss, 1.40 V, -40 C     6 ns max        3.88 ns
Checkerboard, 32 writes and 32 reads,        0 errors        0 errors, 0 flips at every corner,
assist on, 1.40 and 1.98 V                                   both supplies, spare row included
Checkerboard with the assist off, 1.62 V     0 errors        0 at every corner
Boost level on the low bitline, 1.40 V       -120 to -280    -136 to -184 mV
Boost level on the low bitline, 1.98 V       -120 to -280    -209 to -259 mV
Boost level, column slice alone, 1.40 and    -120 to -280    -170 to -258 mV
1.98 V
NEG at the kick's start, 1.40 and 1.98 V     -10 to 10 mV    -2.4 to 9.0 mV
Half-selected read SNM, 1.98 V, 125 C,       60 mV min       116 (sf) to 260 (fs) mV
mean - 4 sigma of 50 samples
Assisted write, sf and fs, 1.40 V, -40 C,    every sample    60 of 60, in 0.097 to 0.184 ns
30 samples each
Sense path reads, sf and fs, 1.40 V, -40 C,  0 errors        0, split at SAE 216 to 395 mV
30 samples each
Sense path reads, ff, 1.40 V, 125 C,         0 errors,       0, split at SAE 224 to 341 mV;
30 samples                                   150 mV split    mean less 3 sigma 187 mV
Read window, ff, 1.40 V, 125 C, 100 other    mean less 3     290 - 3 x 42 = 164 mV, least
samples (``make read-window``'s command)     sigma, 150 mV   166 mV, 0 errors
Standby leakage, ff, 1.98 V, 125 C           12 uA max       2.08 uA (272 cells)
Supply power, 50 MHz, alternating write      150 uW max      286.9 uW (missed; out of reach in
and read, tt, 1.8 V                                          this organization)
Assisted write at 1.30 V, tt (stretch)       written         written, in 0.139 ns
Write time, ss, 1.40 V, mean + 4 sigma of    under 1.5 ns    0.159 + 4 x 0.014 = 0.215 ns
30 samples (stretch)
Split at SAE, fs, 1.40 V, -40 C              150 mV min      358 mV
Sense amplifier offset sigma, 1.40 V,        12 mV max       8.1 to 8.8 mV at tt, sf and fs
-40 C, 30 samples                                            (``make sense-offset``, commit
                                                             53ddf97)
Model read access against the transistors    10% max         1.9 to 4.2%
March C- testbench, wrong verdicts           0               0 of 45 cases
Sequencer outputs unknown after reset        0 bits          0
Sequencer slack, slow and fast, 5% derate    0 ns min        setup 5.65 and 12.90, hold 1.00
                                                             and 0.15 ns
Sequencer routing violations                 0               0
Repaired writes and reads, tt (CI), ss_cold  0 errors        0 at each
and ff_hot (``make repair-corners``)
Compare settled before WLE rises             0 ps min        112 ps over the repaired accesses
                                                             at tt; 140 to 242 ps on a change to
                                                             a match at ff_hot and ss_cold,
                                                             1.40 V; 97 to 242 ps at every
                                                             corner and both supplies (``make
                                                             spare-boost``), 100 to 232 ps over
                                                             the repaired accesses at ss_cold and
                                                             ff_hot (``make repair-corners``)
Replaced row's word line while the spare     100 mV max      3.6 mV (ff_hot and ss_cold, 1.40 V);
row is written                                               6.9 mV at every corner and both
                                                             supplies (``make spare-boost``)
Spare row's boost level, ff_hot and          -120 to -280    -136 to -184 mV
ss_cold, 1.40 V
Spare row's read, ss, 1.40 V, -40 C          10% over        3.88 ns, 0.01% over the main row
                                             read_access
===========================================  ==============  ===================================

The read SNM means are 306 (tt), 349 (ss), 261 (ff), 230 (sf) and 375 (fs) mV, each with a
sigma of about 28.7 mV. The write time runs from the word line's rise to the cell's crossing;
the bitline is already low when the word line opens, so most cells flip within 0.2 ns.

The boost level at each corner, lowest over the boost and its release and highest from the end
of the kick to the word line's fall, in mV, with the kick's margins:

=======  ==============  ==============  ==================  ==================
Corner   1.40 V          1.98 V          assist (stages)     release (ps)
=======  ==============  ==============  ==================  ==================
tt       -174 / -156     -249 / -225     2.03 / 2.49         378 / 205
ss_cold  -170 / -136     -242 / -209     2.37 / 2.98         542 / 247
ff_hot   -184 / -163     -259 / -232     1.66 / 2.03         255 / 167
sf_cold  -169 / -144     -246 / -222     2.13 / 2.71         390 / 197
fs_hot   -173 / -156     -246 / -223     2.10 / 2.40         397 / 227
=======  ==============  ==============  ==================  ==================

The assist runs from the plate being down to the word line starting to fall, the release from
the word line being low to the clamp closing (values at 1.40 / 1.98 V). NEG is within 10 mV of
VSS when the plate starts to fall at every corner and both supplies: from -2.4 mV (ss, 1.40 V,
-40 C) to 9.0 mV (fs, 1.98 V, 125 C). A write of the spare row at ff_hot and ss_cold, 1.40 V,
gives the same levels as row 15 to within 0.3 mV, and its assist and release within 0.01 stage
and 0.1 ps (CI run). At every corner and both supplies (``make spare-boost`` at commit 5e3037b)
the spare row's level is -136.4 to -259.1 mV, its assist at least 1.66 stages and its release at
least 166.9 ps, against -136.4 to -258.9 mV, 1.66 stages and 166.8 ps for row 15.

Write margin
------------

The margin is VDD less the word-line voltage at which the cell flips, with the low bitline held
at 0 V or at -120 mV, the specification's shallowest boost level, over 50 mismatch samples at
1.40 V and each corner's own temperature (mean, sigma in mV):

============  ====================  ====================
Corner        bitline at 0 V        bitline at -120 mV
============  ====================  ====================
tt            487, 53               619, 54
ss_cold       432, 53               568, 54
ff_hot        531, 52               661, 54
sf_cold       643, 53               779, 54
fs_hot        346, 53               475, 55
fs, -40 C     343, 52               473, 53
============  ====================  ====================

sf_cold is at -40 C already, and its -40 C rows repeat the figures above.

Model
-----

The Python model (``model/``) takes its parameters from block testbenches at each corner and
gives read access within 4.2% of the transistor read (model testbench in the CI run of commit
1f57e77, with the 17-cell bitline of the extraction):

=======  ===========  ================  ======  ===================  ===================
Corner   model (ns)   transistor (ns)   error   write, 0 V BL (ns)   write, boost (ns)
=======  ===========  ================  ======  ===================  ===================
tt       1.530        1.559             1.9%    0.027                0.009
ss_cold  3.960        3.878             2.1%    0.069                0.039
ff_hot   1.144        1.194             4.2%    0.022                0.007
sf_cold  3.506        3.407             2.9%    0.027                0.000
fs_hot   1.417        1.450             2.3%    0.039                0.025
=======  ===========  ================  ======  ===================  ===================

The write time runs from the word line at 50% to the written node at the trip point, with the
low bitline at 0 V or at the model's boost level for the whole write. A negative time means
that the cell flips before the word line is halfway up.

The margins in sigmas at each corner's own supply and temperature, with the probability that
any of the 256 cells in use falls below zero (log10); the read margin is the split at SAE against the
sense amplifier's offset, both with their mismatch spread, and a cell fails if either of its two
reads does:

=======  ============  ============  ============  ============  ============
Corner   read SNM      write, 0 V    write,        write, model  read
                       BL            -120 mV BL    boost level
=======  ============  ============  ============  ============  ============
tt       18.9 (-77)    15.1 (-49)    16.9 (-62)    18.5 (-74)    25.4 (-139)
ss_cold  13.3 (-38)    8.4 (-14)     10.5 (-23)    10.7 (-24)    23.0 (-114)
ff_hot   18.7 (-75)    18.6 (-74)    20.1 (-87)    21.2 (-97)    20.8 (-93)
sf_cold  11.9 (-30)    12.0 (-30)    14.6 (-45)    14.8 (-46)    28.1 (-171)
fs_hot   22.4 (-108)   13.6 (-39)    16.4 (-58)    16.7 (-60)    18.7 (-75)
=======  ============  ============  ============  ============  ============

The model's split sigma comes from the read cell alone (6.7 to 26.8 mV); the sense testbench's
sample sigma, which moves the periphery's timing too, is larger (design notes, Model).

The SNM figures take the lobe next to the stored state. At sf, -40 C the half-selected cell
also has a weakly stable middle state while the word line is open, which the design notes
describe.

The model alone over the supply range, each corner at its own temperature (``make
model-sweep`` on 2026-12-25 at commit 4febeb5). The sweep was not rerun after the energy
revision or the spare row; the read path has changed since (read window, decoder, sense
amplifier, a 17th cell on the bitline), and the
model's own figures above at each corner's supply are the current ones. Read access in ns:

::

    corner         1.30     1.40     1.50     1.62     1.80     1.98
    tt             3.41      2.7     2.24     1.87     1.52      1.3
    ss_cold         5.5     3.88     2.98     2.34     1.79     1.48
    ff_hot         2.41     2.04     1.77     1.54     1.31     1.15
    sf_cold        5.02      3.4     2.57        2     1.53     1.26
    fs_hot         3.14     2.61     2.24     1.93     1.61      1.4

Write time in ns, low bitline at 0 V (with the boost level the times fall by about half):

::

    corner         1.30     1.40     1.50     1.62     1.80     1.98
    tt           0.0586   0.0463   0.0391   0.0327    0.027   0.0235
    ss_cold       0.103   0.0698   0.0531   0.0415   0.0329   0.0274
    ff_hot       0.0419   0.0355   0.0313   0.0275   0.0239   0.0214
    sf_cold      0.0381   0.0269    0.021   0.0169   0.0135   0.0115
    fs_hot       0.0843   0.0699   0.0603   0.0525   0.0447     0.04

Probability (log10) that any of the 256 cells has a negative read SNM, and that any has a
negative write margin with the bitline at 0 V:

::

    corner         1.30     1.40     1.50     1.62     1.80     1.98
    tt            -30.5    -36.6    -45.1    -56.4    -76.9     -102
    ss_cold       -31.9    -37.5    -45.2      -57    -82.5     -114
    ff_hot        -27.4    -33.6    -39.2    -47.4    -61.3      -75
    sf_cold       -21.9    -29.7    -37.8      -51      -74     -101
    fs_hot          -43    -46.7    -52.2    -62.7    -83.9     -108

::

    corner         1.30     1.40     1.50     1.62     1.80     1.98
    tt            -13.7    -18.2    -26.6    -30.7      -49    -59.4
    ss_cold       -10.1    -14.3      -19      -26    -37.7      -52
    ff_hot        -18.8    -22.2    -27.4    -39.8      -56      -74
    sf_cold       -27.5    -30.2    -41.4    -50.6    -68.1      -88
    fs_hot        -5.06    -9.08    -13.3    -16.4      -28    -39.3

At 1.30 V, below the specification's range, the slow corner's access is 5.5 ns, and the fs
corner's write margin is 5.4 sigma (a 256-cell failure probability of 1e-5).


Repair
------

The spare row is a 17th cell in every column, on its own word line. Its word-line path repeats a
main row's predecoder and row gates with the same sizes and loads, so a write or read of the
spare row has a main row's timing against the kick and the sense amplifier. A repaired row reads
and writes like any other, and the replaced row is never opened.

A part is repaired in three steps.

1. Run the March C- sequencer with ``self_repair`` high and the fuse inputs unblown
   (``fuse_en`` low).
2. At ``done`` read ``pass``, ``REPAIR_VALID`` and ``REPAIR_A``. Pass with REPAIR_VALID low
   means that nothing needs repair. Pass with REPAIR_VALID high means that every failure lay in
   the row REPAIR_A, which the spare row replaced for a second pass that passed. A failing part
   is rejected.
3. Blow the fuses: RED_EN, and RED_A with REPAIR_A. Run the sequencer again with
   ``self_repair`` low and the fuses applied. It must pass in one pass with REPAIR_VALID low.

March C- sequencer
------------------

The sequencer (``rtl/march.sv``) tests the 32 words with March C- in both data backgrounds in
644 cycles of 20 ns (12.9 us at 50 MHz) and gives one pass bit. With ``self_repair`` high, a
first pass whose failures all lie in one row is followed by the repair, applied in a deselected
cycle, and a second pass (1,287 cycles in all), and pass covers both passes. Its ports besides
the macro's pins:

=============  ===  =====  ===========================================================
Port           Dir  Width  Meaning
=============  ===  =====  ===========================================================
self_repair    in   1      High: repair a one-row failure with the spare row and test
                           again. Low: test only, one pass. Held for the whole run.
fuse_en        in   1      The fuse value of RED_EN. Static.
fuse_a         in   4      The fuse value of RED_A. Static.
RED_EN, RED_A  out  1, 4   To the macro: the fuse values, or the sequencer's own repair
                           once applied (until the next start or reset).
REPAIR_VALID   out  1      At done: the first pass failed and every failure lay in one
                           row. Low when the first pass passed or two rows failed.
REPAIR_A       out  4      At done: that row (A[4:1]) while REPAIR_VALID is high, else 0.
=============  ===  =====  ===========================================================

Its testbench runs the good macro model, 30 faulty ones with the repair off, and 14 repair
cases (single-row faults that the repair removes, faults in two rows, a faulty spare row, and
fuses already applied) with no wrong verdict (``failures = 0`` of 45 cases), and no output is
unknown after reset (``unknowns = 0``). Through the stock OpenROAD flow on sky130hd at 50 MHz
with a 5% derate it has 271 cells (3,029 um2 of cells, tap cells excluded) on a die of
6,490 um2, and no routing violation. The slacks (``signoff sim`` flow run of commit a71bcce,
1.4 minutes of flow on two cores):

=============================  ======  ======
Corner                         setup   hold
=============================  ======  ======
ss, 1.40 V, -40 C, max RC      5.652   0.997
ff, 1.95 V, -40 C, min RC      12.898  0.145
=============================  ======  ======

The longest path runs from Q, which the macro gives at most 6 ns after the edge, through the
compare into the register of the failing row. The tightest hold is at the macro's inputs, which need 0.5 ns, so the flow
puts delay cells on CEN, WEN, A and D.

Energy
------

The supply power misses its limit by 91%, and the lock records it as out of reach in this
organization. The power testbench splits its supply by block group: a cycle of its sequence is
1.46 pJ in the clock buffer, registers and control drivers, 0.70 pJ in the one-shot, 0.40 pJ in
the decoder, compare and word lines, 2.69 pJ in the columns and 0.49 pJ in the sense amplifiers
and outputs (5.74 pJ, 286.9 uW with the repair off, CI run of commit 1f57e77). A write takes 7.69 pJ and a read 4.11 pJ (``make energy-detail`` at
commit 5e3037b). The bitline precharge takes 0.99 pJ a cycle, the kick plates of the written
columns 0.94 pJ, and the repair compare and spare row's path 0.02 pJ.
The design notes give the split by sub-block and by the groups of the energy budget.

Plots
-----

The plots are drawn by doc/make_plots.py from the same CI run and from the model's supply sweep
(each names its run and whether it comes from the model, a schematic or the extracted slice);
the layout picture by ``make layout-plot``.

.. image:: butterfly.png

The butterfly curves of the half-selected cell (word line and both bitlines at VDD) for the
first mismatch sample at three corners. The sf corner, with the faster NMOS and the slower PMOS
of this kit, has the smallest lobes.

.. image:: snm_spread.png

The half-selected read SNM of the 50 mismatch samples at each process, 1.98 V, 125 C (bitcell
schematic). The dashed line is the specification's 60 mV.

.. image:: boost_levels.png

The boost level at each corner: the lowest level over the boost and its release, and the highest
level from the end of the kick to the word line's fall. The grey band is the specification's
window.

.. image:: read_access.png

The read of the read bench at ss, 1.40 V, -40 C. Q held 0x55 from the previous read, so every
bit toggles.

.. image:: model_sweep.png

Read access and write time from the model against the supply, each corner at its own
temperature (``make model-sweep``). The dashed line is the specification's 6 ns.

.. image:: column_layout.png

The drawn column slice with its 17 cells, 5.07 x 91.04 um (461.6 um2, the column configuration's
area in the CI run of commit 1f57e77), lying on its side with the bottom edge on the right.
