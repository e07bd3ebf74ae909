Ullvar design notes
===================

Ullvar is a 256-bit synchronous SRAM (32 words of 8 bits) built from nfet_01v8 and pfet_01v8 on
SKY130 and supplied from one rail of 1.40 to 1.98 V. Its write path carries a negative-bitline
assist: in the column being written, a cap_mim_m3_1 capacitor kicks the low bitline about
140 to 245 mV below ground while the word line is open, so that a weak cell still flips at
1.40 V. A static pin (NBL_EN) turns the assist off for the production tester.

Every block is a SPICE subcircuit in ``spice/``, one block a file. The column slice is also
drawn (``layout/column.py``), and every macro testbench simulates its capacitance extraction in
place of the column schematic. The figures quoted below name the run they come from. "CI run"
means the sign-off run recorded in the README; "sim" means a single ``signoff sim`` of one bench
on 2026-12-24, with the corners named.

Array and column
----------------

The array has 16 rows and a spare row, and 16 columns. Bit i of word a sits in row a[4:1] and
column 2i + a[0], so the two columns of a bit are neighbours and share one sense amplifier
through a PMOS read mux. A column (``column``) holds 17 bitcells (the 17th on the spare word
line SWL), the precharge and equalizer, the read-mux pair, the write driver and the boost.

=============  ======================================================================
Block          Content and main sizes
=============  ======================================================================
bitcell        6T cell under logic rules: pull-down 0.64/0.15, pass gate 0.42/0.15,
               pull-up 0.42/0.20 um
precharge      two 0.42 um PMOS to VDD and a 0.42 um equalizer, gate PRE_N
write_driver   1.5 um NMOS from BL and BLB to the column's NEG node, gated by
               WSEL and the data through two NOR2 gates
boost          NAND2 of BOOST and a local WSEL_B buffer (the clamp gate), pulse
               inverter, kick inverter (3 um NMOS), 8 um clamp NMOS, 3 kick and
               17 ballast MIM units of 3 x 3 um
read mux       0.84 um PMOS pair to the bit's sense lines, gate RSEL_N
=============  ======================================================================

The pull-ups are 0.2 um long. A 0.15 um pfet_01v8 leaks about 200 nA/um at ff, 1.98 V,
125 C, which alone would put the array over the standby limit.

Access timing
-------------

Every access is timed from CLK's rising edge. The CEN register in ``control`` is the one-shot's
set flop: it sets GO on a rising edge with CEN low, and the delay line's last tap (RST) clears
it. The delay line (``delay_line``) is 15 stages of two minimum inverters, about 110 ps a stage
at tt, 1.8 V and 240 ps at ss, 1.40 V, -40 C (boost bench, which prints the stage it measures).
Each control is a window between two taps, opening on the rise of Ti and closing on the fall of
Tj_N, half a stage before Tj:

=======  ==============  ======================================================
Window   Taps            Becomes
=======  ==============  ======================================================
PRE_W    GO to T14_N     PRE_N (precharge off)
WR_W     T1 to T13_N     WSEL0 and WSEL1 (writes, by A0)
RD_W     T1 to T8_N      RSEL0_N and RSEL1_N (reads, by A0)
WLE_W    T3 to T6_N      WLE to the predecoder, every access
WLX_W    T4 to T8_N      holds WLE on a write
BST_W    T5 to T11_N     BOOST0 and BOOST1 (writes with NBL_EN high, by WSEL)
SAE_W    T7 to T13_N     SAE (reads)
RST      T15             clears the set flop
=======  ==============  ======================================================

A read opens the word line for two and a half stages. Every bitline of the open row discharges
for as long as it is open, so the decoder passes the window with its rising and falling delays
matched. They agree within 5 to 75 ps in probe reruns of the sense testbench, where the closing
edge used to arrive 100 to 320 ps late, and the word line now closes soon after SAE fires instead
of staying open 210 to 430 ps past it. The read mux shuts at T8_N, right after SAE, which keeps most of the latch's kickback off
the bitlines. A two-stage window was tried and passed the sense testbench, but the whole-macro
testbenches, whose solver step is capped at 1 ns, could not resolve it at ss, 1.40 V, -40 C
(design failures).

A write opens the same word line and holds it to T8_N. WSEL rises at T1, so the driver has four
stages to bring the low bitline to ground, and the clamp to bring NEG back to VSS, before the
clamp opens at T5. The word line leads the clamp by 2.4 stages at ss, 1.40 V, -40 C, more than the
stage and a half that the plan aims for, because opening it later shortened the boost's shallow
end (design failures). The release runs in the order that the plan asks for: the word line falls,
the clamp closes three stages later (BST_W), the plate rises one local gate after the clamp, the
write driver's gates fall about a nanosecond after that, and PRE_N falls last.

Write and the negative bitline
------------------------------

In the written column alone the NAND of BOOST and WSEL falls and opens the clamp, and one
local gate later the kick inverter pulls the plate of the three kick units to VSS. NEG and the
low bitline go negative by roughly VDD times 3/(3 + 17 + 2.5), the last term being the bitline,
junctions and wiring of the drawn slice in units of the MIM. BOOST is decoded per column of the
pair in the control block (BOOST0 and BOOST1, each from its own WSEL), so the half-selected
columns' boost gates never switch, and the column still gates its kick with its own WSEL.

When WSEL rises, the write driver dumps the low bitline's charge (about 42 fC at 1.40 V) into NEG,
and the clamp must return NEG to VSS before the kick, or the shallow end of the boost loses what
is left. With a 2 um clamp NEG was still 18 to 61 mV up when the plate fell. The clamp is now
8 um, drawn as eight 1 um fingers below the write drivers, and the boost NAND has 1.26 um on
BOOST and three fingers on a local WSEL_B buffer, so the wide NMOS never loads WSEL. The boost
testbench prints NEG at the kick's start as its highest level from the clamp gate at 90% of VDD
to the plate at 90%, held to within 10 mV of VSS (boost_neg_start). Starting from VSS deepens the
boost most at 1.98 V, so NEG carries seventeen ballast units where it had fifteen.

The kick has a slot of its own. The boost bench measures it in every run: ``assist_ps`` runs
from the plate at 10% of VDD to the word line starting to fall (90%), ``assist_stages`` is the
same in stages of that run's delay line, and ``release_ps`` runs from the word line at 10% to
the clamp gate passing VDD/2. The project's rows hold the assist to at least one stage and 60 ps
and the release to at least 25 ps (a third of the shortest stage).

Once the written cell has flipped, its pull-down and pass gate conduct from VSS into the
negative bitline, about 30 uA at -150 mV and -40 C, so the boost droops for as long as the word
line stays open after the kick. That is why NEG carries about 400 fF of MIM.

Over both supplies and every corner the boost testbench gives, in mV (CI run of commit
1f57e77, on the 17-cell slice with the BOOST channel drawn on met2; lowest over the boost and
release, highest from the kick to the word line's fall, NEG at the kick's start, assist in
stages):

=========  ================  ================  ======  ======  ======  ======
Corner     1.40 V level      1.98 V level      NEG     NEG     assist  assist
                                               1.40 V  1.98 V  1.40 V  1.98 V
=========  ================  ================  ======  ======  ======  ======
tt         -173.8 / -156.2   -248.6 / -224.9   0.5     4.4     2.0     2.5
ss_cold    -170.2 / -136.4   -242.5 / -208.9   -2.4    1.0     2.4     3.0
ff_hot     -183.7 / -163.0   -258.9 / -232.0   6.6     8.9     1.7     2.0
sf_cold    -169.2 / -144.5   -246.2 / -221.7   -1.1    2.5     2.1     2.7
fs_hot     -172.8 / -155.6   -245.9 / -222.9   6.0     9.0     2.1     2.4
=========  ================  ================  ======  ======  ======  ======

The levels stay inside the specification's -120 to -280 mV, but not 25 mV inside both ends, the
aim for the extracted slice: the shallowest level is -136.4 mV (ss, 1.40 V, -40 C) and the deepest
-258.9 mV (ff, 1.98 V, 125 C), 16.4 and 21.1 mV inside. With NEG settled the deepest over the
shallowest is 1.90, where the aim needs 1.76 or less. The supply alone gives a factor of 1.41, and
the droop over the assist, longest at ss, 1.40 V, adds the rest. The drawn BOOST channel took
5.4 mV off the shallow end (-141.8 mV in the CI run of commit b6b6029): its met2 risers load BOOST
more, and the stronger BOOST drivers that keep the assist at ff, 1.40 V land the kick earlier, so
the written cell drains the boost for longer before the word line falls (design failures, BOOST
driver too weak for the drawn BOOST channel). NEG starts the kick at most 9.0 mV above VSS (fs,
1.98 V, 125 C), 1 mV inside the row.

What the assist buys
--------------------

The cell writes without the assist at every corner at 1.40 V. The static write trip (the
bitline voltage at which the cell flips with the word line at VDD) is 327 mV at fs, 1.40 V,
-40 C and 403 mV at ss (write-margin bench, without mismatch). So the assist is headroom, and
the write-margin bench shows how much.

That bench (``bench/write_margin.py``, a command bench on the bitcell) raises the word line
with the low bitline held at a fixed level and BLB at VDD, and takes the margin as VDD less the
word-line voltage at which the cell flips. It does this with the bitline at 0 V and at -120 mV,
the specification's shallowest boost level, so the figure needs no boost run and exists at every
corner and supply. Over 50 mismatch samples at 1.40 V (write-margin testbench at commit 5aebae4,
whose cell is the one built here), in mV:

============  ========================  ============================
Corner        bitline at 0 V            bitline at -120 mV
              (mean, sigma)             (mean, sigma)
============  ========================  ============================
tt            487, 52.5                 619, 53.7
ss_cold       432, 52.9                 568, 54.4
ff_hot        531, 52.3                 661, 54.2
sf_cold       643, 52.9                 779, 54.2
fs_hot        346, 53.2                 475, 55.1
sf, -40 C     643, 52.9                 779, 54.2
fs, -40 C     343, 52.2                 473, 53.2
============  ========================  ============================

At fs, 1.40 V, -40 C the cell keeps 134 mV at mean minus 4 sigma without the assist and 260 mV
with the bitline at -120 mV. The sigmas are nearly equal because every corner draws the same
seeds.

The supply sweep (``make supply-sweep``) runs the write bench at fs, -40 C from 1.40 V down in
50 mV steps with the assist on and off, and prints the lowest supply at which the cell still
takes the new value.

With the circuit of commit 4eaf911 (``make supply-sweep`` on 2026-12-24) the cell writes down to
1.00 V with the assist on and off alike, in 2.07 and 2.11 ns from the word line's rise there
against 0.157 and 0.154 ns at 1.40 V. Below 1.00 V the one-shot and decoder no longer open the
word line, so the periphery sets the lowest supply, not the cell.

The sweep cannot tell the two apart, because the written cell flips before the kick at every
supply that still opens the word line. The margin is where the assist shows.

Read path
---------

The read mux of the addressed column is on from T1. The word line discharges one bitline, and
SAE fires at T7. The sense amplifier (``sense_amp``) is a StrongARM latch: input pair 4/0.25 um
(1 um2, 4.5 mV of threshold sigma a device), cross-coupled NMOS 2/0.15 um and PMOS 0.5/0.15 um,
and a 1 um tail. The latch NMOS start from VDD - Vtn on the drain nodes and decide as much as
the inputs; at minimum length they carry the most current for the charge they put on OUT, and
less charge is recharged on every reset than with the former 3.33/0.3 um shape (the design
failures, Supply power over the limit). The amplifier
also precharges and equalizes its own sense lines, so a stale split from the last read never
reaches the next one. Its drain nodes have no reset devices. They come back to about VDD - Vtn
through the latch NMOS when OUT and OUTB reset, which takes less charge, and since both
discharge fully in every read, the level they start from does not depend on the last data.
The output stage (``output``) drives Q straight from the amplifier's pulses, a PMOS from ONE_N
and an NMOS from ZERO (ZERO_N inverted), so a 1 reaches Q in one stage and a 0 in two; a minimum
keeper holds Q through writes and deselected cycles, and the pulse that drives Q the other way
cuts the keeper's feedback first, so the driver never fights it. A read that leaves the data
unchanged switches only the pulse.

The offset bench (``bench/sense_offset.sp``) feeds the amplifier as in the macro, through the
read-mux PMOS from 20 fF bitlines, and finds each mismatch sample's offset by a bisection of
the split. Over 30 samples at 1.40 V, -40 C at tt, sf and fs the offset sigma is 8.1 to 8.8 mV
(fs the largest), with means under 0.6 mV (``make sense-offset`` at commit 53ddf97; 8.4, 8.1 and
8.8 mV in the CI run of commit 5182328), against the plan's 12 mV.

The split at SAE over the 30 mismatch samples of the sense bench at 1.40 V, -40 C is 216.0 to
313.6 mV at sf and 284.4 to 395.0 mV at fs, and at ff, 1.40 V, 125 C, where the window is placed,
223.9 to 340.6 mV, 292.9 mV without mismatch (CI run of commit 1f57e77, with SAE held back for the
read window): the weakest sample keeps 74 mV over the plan's 150 mV, and the mean less three
sigmas of those 30 samples is 187.2 mV (sense_split_hot_3sigma). Before the read window's change
the same runs gave 168 to 296 mV and 238 mV at ff, 1.40 V, 125 C (CI run of commit b6b6029, with
the sense testbench's former 50 ps step, which read about 20 mV high there). The
read access at ss, 1.40 V, -40 C is 3.879 ns in the same run (3.805 ns before SAE's change),
against 6 ns.

Read window in sigmas
---------------------

A read fails when the sense amplifier's offset, counted against the data, is larger than the
split at SAE. The window is judged on the sense testbench's own spread at ff, 1.40 V, 125 C, the
least-split corner: the mean less three sigmas of the smaller split, over at least 60 mismatch
samples, is at least the plan's 150 mV. This is the criterion, and not the model's read margin,
because most of the bench's spread is the periphery's timing, which one macro draws once for all
its cells and which the model leaves out (54 to 75% of the bench's variance in the table under
Model). Three sigmas of the whole spread cover a macro with slow timing as well as a weak cell,
and the 150 mV left is about 17 offset sigmas, which also bounds the amplifier's regeneration
time and with it the access. The model's read margin, the cell and the offset alone, is the
weaker bound (Model).

The sense testbench leaves its step to a truncation tolerance of 0.3 with a 1 ns cap (design
failures: the former 50 ps cap read about 20 mV high at this corner). On one draw of 100 samples
(seed 20261226, ``signoff sim`` with ``--samples 100 --seed 20261226``, the command of ``make
read-window``):

==========================================  =====  =====  ==========  =====  ==========
Read window                                 mean   sigma  mean less   least  samples
                                            (mV)   (mV)   3 sigma     (mV)   under 150
==========================================  =====  =====  ==========  =====  ==========
before (circuits of commit 21dba75)         216.9  41.1   93.6        100.3  7
SAE and the read word line's close (commit  320.0  41.6   195.2       194.9  0
3199c70, make read-window)
SAE alone (circuits of commit 1f57e77)      290.3  42.0   164.4       165.9  0
==========================================  =====  =====  ==========  =====  ==========

No sample read wrong in any draw. The window missed, so SAE's NAND went from 0.84 to 0.5 um in
series, which holds SAE back by 47 ps at ff, 1.40 V, 125 C (35 ps at sf and 80 ps at fs, 1.40 V,
-40 C). Without mismatch the split there went from 217.6 to 292.9 mV. The sigma did not grow,
because it is mostly timing, which the change does not add to. A weaker pull-up on WLE's input
inverter (2.0 um, 3.0 before) closed the read word line later as well and gave the middle row,
but it also opened the write word line 13 ps sooner, and NEG then started the kick 10.1 mV above
VSS at fs, 1.98 V, 125 C (design failures), so it went back. A whole stage more (WLE_W to T7_N
and SAE_W from T8) gave 390 mV without mismatch for 2.6 uW more at tt and a stage of access, and
a replica column was not built. The cost of SAE's change is in the read
access at ss, 1.40 V, -40 C and the energy (Energy; Results in the datasheet).

The project's row sense_split_hot_3sigma judges the same criterion in CI on sense_mismatch_hot's
30 samples, and ``make read-window`` on the 100 samples above; sense_split_hot still asks every one
of the 30 samples for 150 mV.

Decoder
-------

The predecoder (``predecoder``) decodes A[2:1] with NAND2 and a line driver (PA). A[4:3] is
decoded by a static NAND2 and inverter while WLE is low, and a NAND3 of WLE, that decode and the
group's MISS line drives the PB line, so every word line is low between accesses. WLE sits on top
of the stack at 2 um and the two static inputs below it at 4 um, so the stack pulls down about
as hard as the two 2 um devices did before the spare row. The row decoder (``row_decoder``) is a NAND2 and a word-line driver per row. The
pull-ups that carry the closing edge (the predecoder's 2 um WLE PMOS, the row NAND's 2.5 um PB
PMOS) are sized so that the word line's rising and falling delays from WLE_W agree, which lets
the read window reach the word line whole at ff, 1.40 V, 125 C. Both files are typed out by
``spice/make_decoder.py`` from its size table.

Spare row and repair compare
----------------------------

The spare row is a 17th cell in every column on the word line SWL. With RED_EN high, an access
whose registered A[4:1] equals RED_A[3:0] opens SWL in place of its own row. The compare
(``compare``) is built from the static repair pins outward, so that the registered address
goes through as few gates as possible.

- Each address bit's equality is a pass-gate mux between buffered copies of RA and RA_N, chosen
  by the static RED_A bit.
- EQL_N is the NAND of the A[2:1] equalities, and EQH_N the NAND of the A[4:3] equalities and
  RED_EN. Their inverters give EQL and EQH.
- Each A[4:3] group of the predecoder has a MISS line. In the group that RED_A[3:2] names (and
  only with RED_EN high) MISS is EQL_N through a pass gate, and in the other groups a PMOS holds
  it at VDD. MISS is the fourth input of the group's predecoder gate, under WLE, so on a match
  the replaced row's PB line never falls and the row stays closed.

The spare row's path (``spare_row``, typed out by ``spice/make_decoder.py`` with the same size
table as the main rows) is a copy of a predecoder gate whose static inputs are EQL and EQH in
place of the decode and MISS, then a copy of a row gate with its PA input tied high. Its
predecode line carries three more row gates as load, as a PB line does, and the same 5 fF of
wire, and SWL carries 16 cells like every word line. The spare word line therefore opens and
closes with a main row's delay from WLE, and a write of the spare row keeps the kick's assist.

The compare must settle before WLE rises, or a row opens late or briefly. WLE rises about 0.9 ns
after the registered address at ss, 1.40 V, -40 C, and 0.4 ns at tt, which is only three or
four gate delays. The repair pins are static, so nothing of the compare but the mux, one NAND and
one pass gate lies on the address's path to MISS, and one NAND and an inverter to EQL and EQH.
The boost testbench's spare-row run (``bench/boost_spare.sp``) starts the address registers at
row 0 and writes row 15 with RED_A at 1111, so every equality changes at the write's edge, and
prints the time from the last of EQL, EQH and MISS3 past VDD/2 to WLE at a tenth of VDD: 229 ps
at ss, 1.40 V, -40 C and 143 ps at ff, 1.40 V, 125 C (``signoff sim`` runs at commit 0efee86).
The repaired function run gives the same lead for every access, matches and misses alike.

Control and pin timing
----------------------

The registers for WEN, A and D capture on every rising edge. A deselected cycle (CEN high)
leaves GO low, so no window opens, no word line rises and Q holds. The word-line enable is an
AOI gate, WLE = WLE_W or (WRITE and WLX_W), so reads and writes share the opening edge and the
same falling path. Every gate of the control block is near minimum where timing allows,
because it switches on every cycle.

The register bench (``bench/register_timing.sp``) finds setup and hold against the CLK pin by
bisection for D0 and for CEN (through GO), both directions. Setup runs from 41 ps (ff_hot) to
232 ps (ss_cold, from CEN falling), and hold from -73 ps (ss_cold) to 15 ps (ff_hot), in the
CI run of commit 42c236f. The datasheet
gives 0.5 ns for both, and the function bench holds every input valid only from 0.5 ns before to
0.5 ns after each rising edge, with the opposite value outside, at every corner.

Model
-----

``model/ullvar_model.py`` is the macro in a few equations, and ``model/bench.py`` measures its
parameters at one corner and then runs the transistor read there, so that signoff can compare
the two (``model_access_error``, at most 10% at every corner, on the extracted column). The
block testbenches it writes and runs are:

* the bit-0 slice reading word 31, for the word line's 10% and 90% points and SAE, all from CLK;
* the bitcell with its storage nodes brought out, for the read current against the bitline and
  against the word line, the leakage of an unselected cell, the trip point of the cell's
  inverter, the write current (pass gate less pull-up) with the bitline at 0 V and at the boost
  level, and the written node's capacitance (from its admittance at 100 MHz);
* the extracted column, for the bitline's capacitance through the read mux to the sense
  amplifier (admittance at 100 MHz), the kick ratio (the plate driven by a small signal, NEG
  floating), and a table of the read mux's current against the bitline and sense-line voltages
  on one read path;
* the sense amplifier and output stage fed as in the offset bench, for the regeneration time
  against the split and the output delay of each data value;
* 100 mismatched copies of each device shape, for its threshold sigma (the gate voltage at
  100 nA a square);
* the offset bench with one device of each pair shifted by 20 mV, and the cell's butterfly and
  write-margin sweeps with each of its six devices shifted, for the sensitivities.

The transistor read that it is judged against is ``bench/model_read.sp``: the read testbench's
main-row toggle, a read of word 30 (0x55) and then the toggle read of word 31 (0xAA), in a deck of
two cycles (35 ns against the read deck's 180 ns), whose access agrees with the read deck's
within 2 ps at fs, 1.40 V, 125 C (1.4170 against 1.4187 ns). It took the model bench from about
34 to 14.5 CPU-minutes over its five corners.

Read access is then clock to SAE, plus the regeneration from the split at SAE, plus the output
stage, for the slower data value. The split is the read side's sense line at SAE, from two nodes
taken from the extracted column, the bitline and the sense line (about 14 fF each). The cell draws
w(t) I_cell(V_b) from the bitline, where w follows the word line's edges, and the read mux passes
I_mux(V_s, V_b) from the sense line into the bitline, from a table swept on one read path with
the other column's mux and the amplifier's input attached. At the cold corners the cell empties
the bitline within about 0.4 ns, and the sense line then falls at the mux's current (46 uA at sf,
1.40 V, -40 C), so the mux and not the cell sets the split there. The other side loses only the
leakage of the 16 unselected cells (the spare row's among them). A read whose split is under six offset sigmas counts as
failed, and the testbench then gives no access time.

The offset sigma and the margins' sigmas are the devices' threshold sigmas times their
sensitivities, added in power, and a margin's failure probability over the macro's 256 cells
follows from its distance in sigmas. For reads, the split's sigma comes from the read cell's
sensitivity to its devices' thresholds through the same transient, and a read fails when the
offset, counted against the data, exceeds the split: the distance is (split less the magnitude of the offset mean) over
the split's and the offset's sigmas added in power, for the worse data value, and a cell fails
if either of its two reads fails. The model prints read_split_sigma_mv, read_margin_sigmas and
read_fail_log10 beside the write-margin and SNM figures.

The model agreed with the transistor read within 4.2% at every corner (model testbench in the
CI run of commit 1f57e77, with the 17-cell bitline of the extraction and SAE held back for the
read window; each corner at its own supply and temperature):

=======  ===========  ================  ======  ==========  ===========  ===========  =======  ==========
Corner   model (ns)   transistor (ns)   error   split (mV)  offset (mV)  cell split   read     log10 P,
                                                                         sigma (mV)   margin   256 cells
=======  ===========  ================  ======  ==========  ===========  ===========  =======  ==========
tt       1.530        1.559             1.9%    531         10.9         17.8         25.4     -139.4
ss_cold  3.960        3.878             2.1%    336         9.8          10.7         23.0     -114.3
ff_hot   1.144        1.194             4.2%    524         12.8         21.7         20.8     -93.1
sf_cold  3.506        3.407             2.9%    302         8.4          6.7          28.1     -170.7
fs_hot   1.417        1.450             2.3%    554         12.8         26.8         18.7     -74.6
=======  ===========  ================  ======  ==========  ===========  ===========  =======  ==========

The sense testbench's own spread under mismatch moves every device, the one-shot and decoder
that place the word line and SAE as well as the cell, so its sample sigma is larger than the
model's, which is the cell alone. In the CI run of commit 1f57e77 the bench's sigma of the
smaller split is 19.6 mV at sf and 30.8 mV at fs (1.40 V, -40 C) and 33.3 mV at ff, 1.40 V,
125 C, against the model's 6.7 mV at sf_cold, whose supply and temperature are the same. The
split below was made on the circuits of commit 7652641, before the present sense amplifier, by
rerunning the sense testbench's sample decks with extra probes (per read, 1 read / 0 read, in
mV; the model's column is the cell alone at the same supply and temperature):

=================  ============  ==========================  =========  ==========
Condition          bench sigma   explained by SAE - WL       remainder  model, cell
                                 timing
=================  ============  ==========================  =========  ==========
sf, 1.40 V, -40 C  20.8 / 23.8   15.3 / 20.6 (sigma 44 ps)   14.1/12.0  6.5
fs, 1.40 V, -40 C  35.1 / 43.7   26.9 / 32.0 (sigma 41 ps)   22.5/29.8  21.9
ff, 1.40 V, 125 C  41.8 / 47.8   35.5 / 37.3 (sigma 21 ps)   22.1/29.9  20.7
=================  ============  ==========================  =========  ==========

The periphery's timing is 54 to 75% of the bench's variance, the cell 7 to 39%, and the read
mux's PMOS up to 28% (at sf). The timing is shared by all 256 cells of a macro, so it shifts them
together rather than adding to each; taken as a 3-sigma shift of the whole macro it leaves 6.0
sigmas (log10 P = -6.3) at ff, 1.40 V, 125 C. The model does not have the 22 to 29 mV droop of
the held sense line on the 0 read, which accounts for most of the gap between the bench's two
reads. The sense testbench's split sigma is printed by the project's rows sense_split_sigma and
sense_split_sigma_ff, from the runs of sense_mismatch.

``make model-sweep`` runs the blocks and the model alone at every corner from 1.30 to 1.98 V
(``model/sweep.toml``) and prints the tables that the datasheet quotes.

Read stability at sf and -40 C
------------------------------

With the word line and both bitlines at VDD, the cell at sf, -40 C has a third, weakly stable
state: at 1.40 V both nodes rest near 0.63 V. Once the pull-down conducts, the weak pull-up
leaves the high node to the pass gate from the bitline, and the transfer curve runs on with a
gain under one, so the butterfly's wings cross five times. The SNM measurement first took the
small lobes around that middle state and reported 16.6 mV (rsnm and model testbenches at
sf_cold). The margin that holds a stored value is the lobe between the stored state and the
saddle next to it, because noise that carries the cell past that saddle loses the value
whether the cell ends in the middle or in the other state. The measurement now takes that lobe:
233 mV at sf, 1.40 V, -40 C, and 212 to 327 mV from 1.30 to 1.98 V. The middle state only
exists while the word line is open, so it cannot hold data.

March C- sequencer
------------------

``rtl/march.sv`` runs March C- over the 32 words, once with the solid background (0x00 and
0xFF) and once with the checkerboard (0x55 and 0xAA), one access a cycle, 644 cycles from start
to done. The elements are a table of bit masks (direction, read value, write value), and the
expected word of each read rides a pipeline of READ_LATENCY stages to meet Q. READ_LATENCY is 1,
the model's access at ss, 1.40 V, -40 C (3.96 ns) rounded up to 20 ns cycles, and a test holds
the two files to that. An X on Q turns pass to X rather than counting as a match.

The testbench (``tb/march_tb.sv``) runs a good behavioural macro (``tb/ullvar_behav.sv``, whose
Q is X from the clock edge until the access time), 30 faulty ones and 14 repair cases. The faults are stuck-at, transition,
inverting and forcing couplings within and across words, two addresses on one word and an
address that reaches no word, in bits 0 and 7 at low and high addresses. It prints the count of
wrong verdicts, and the reset test prints the count of output bits that are X or Z after reset.

The sequencer also carries each read's row (A[4:1]) down the pipeline beside its expected word.
During the first pass it keeps the row of the first failure and a flag that rises when a failure
lands in any other row. Once that pass has drained, REPAIR_VALID is set if the pass failed and
the flag is low, and REPAIR_A takes the row. With ``self_repair`` high it then drives RED_EN high
and RED_A with REPAIR_A at an edge at which the macro already sees CEN high, so the pins change
in a deselected cycle as the datasheet requires, and runs both backgrounds again (1,287 cycles
in all). Until it applies a repair of its own it passes ``fuse_en`` and ``fuse_a`` through
logic to RED_EN and RED_A, so a fused macro is tested with its repair on, also while the
sequencer is held in reset. With ``self_repair`` low it only tests and reports, which is how
the tester checks a part after blowing its fuses.

The behavioural model has the spare row as words 32 and 33, reached when RED_EN is high and
A[4:1] equals RED_A. A change of RED_EN or RED_A between an access's edge and the next edge,
or unknown repair pins at an access, makes the written word or the read data X and prints a
message, so a sequencer that moved the pins in an access cycle fails its testbench. The 30
faulty models run with ``self_repair`` low. The 14 repair cases check REPAIR_VALID and
REPAIR_A as well as pass, and use rows 3 and 5 (0011 and 0101) so that a swap of any two
address bits shows. The repair rule is strict: a decoder fault whose failures fall in two rows
is reported as not repairable even where replacing one of them would have been enough.

``flow/run.sh`` takes the sequencer through the stock OpenROAD flow on sky130hd at 50 MHz and
then times the routed block once a corner with only that corner's Liberty loaded and a 5%
derate: ss, 1.40 V, -40 C with maximum RC, and ff, 1.95 V, -40 C with minimum RC (the kit has no
faster view at 1.98 V). The macro's pins are budgeted as the datasheet gives them: 0.5 ns setup
and hold on CEN, WEN, A and D, and Q valid 6 ns after the edge and stable for 1 ns. The flow's
``make lvs`` fails as installed here, so the sequencer's layout gets no LVS.

Column layout
-------------

``layout/column.py`` draws the slice in one klayout.db script: the cells as point-symmetric thin
cells with rows mirrored in pairs (the spare row last, unmirrored, sharing its lower edge with
row 15, and the top tap row turned by 180 degrees to face it), the precharge above the array, the read mux, write drivers,
clamp and logic below it, and the twenty MIM units in one column at one pitch over the array
and the logic. BL and BLB are mirror-image tracks with the same neighbours (8.4 fF of wiring
each in the extraction, 8.0 fF before the spare cell). The spare cell adds 0.5 fF in all to a
bitline of about 14 fF, 3.5%, because the precharge, mux and driver junctions do not grow, and
SWL loads its driver with 2.19 fF a column against 2.20 fF on WL0 (a charge deck on the
extraction at tt, 1.40 V, commit 253f499). BOOST enters on met2 from the bottom edge, on its own
track beside VDD, and its met1 strip runs only from that track to the boost NAND's gate, so
abutted slices can never join BOOST0 and BOOST1 (the whole-array assembly would otherwise tie
both drivers together on every assisted write). The risers raised each column's BOOST input from
4.61 to 6.33 fF, and the BOOST drivers' PMOS went from 2.52 to 3.78 um to keep the kick's timing
(design failures), about 0.045 pJ more a write at 1.8 V. The slice is 5.07 x 91.04 um (461.6 um2). ``signoff/column.toml`` checks it alone:
DRC in KLayout's deck and Magic's full rules, LVS, and the slice bench, which drives the
column's pins from bench buffers in the macro's order and loads the sense lines with an
amplifier's input.

Corners and crossings
---------------------

In this kit the corner called sf has the faster NMOS and the slower PMOS (nfet Idsat +8%, pfet
-13% against tt at 1.8 V, 25 C), and fs the reverse, so fs is the hard write and the weak read
current. The write and sense mismatch rows run at both skewed corners at 1.40 V, -40 C.

Each block's shortest benches (boost, write, sense) were also run once at the crossings that
the ranges allow, with ``make crossings`` (corners in ``bench/crossings.toml``): ss with the
MIMs high, ff with the MIMs low, ff at 1.40 V and 125 C, fs at 1.40 V, -40 C, and sf at 1.98 V,
125 C.

Every crossing held (``make crossings`` at commit 5182328, 2026-12-25, rerun for the sense
amplifier and output stage after the runs at commit c5ff62d for the read window, the decoder,
the clamp and the ballast):

=================  ===============  ===============  ======  ===========  =======
Crossing           boost at 1.40 V  boost at 1.98 V  assist  split (mV)   write
                   (mV)             (mV)             (st.)
=================  ===============  ===============  ======  ===========  =======
ss, cap high       -173 to -155     -252 to -228     1.8     304          yes
ff, cap low        -179 to -160     -250 to -227     1.7     416          yes
ff, 1.40 V, 125 C  -187 to -166     -261 to -235     1.4     256          yes
fs, -40 C          -171 to -154     -242 to -220     1.8     328          yes
sf, 125 C          -185 to -165     -260 to -235     1.5     472          yes
=================  ===============  ===============  ======  ===========  =======

NEG at the kick's start stayed between -2.5 and 9.8 mV at every crossing and both supplies.
The split and write columns are at the crossing's own supply and temperature; the boost runs at
both supplies. The write at 1.30 V (the stretch row) also took at every crossing. No block
stopped working, so no crossing became a row of its own.

Energy
------

The power testbench measures 286.9 uW at tt, 1.8 V, 50 MHz with the repair off (CI run of
commit 1f57e77), against 150 uW, and the row stands in the open items as unmet and recorded as
out of reach: the lock names the records of its rounds of rework, ``doc/energy/round4.rst`` to
``round7.rst``. The best figure, 281.5 uW, was measured before the spare row. Since then the
spare row added 0.07 pJ a cycle and the drawn BOOST channel's stronger drivers 0.04 pJ (284.9 to
287.0 uW); SAE held back for the read window changed nothing that shows (287.0 to 286.9 uW,
``make energy-detail`` on the circuits before and after). The testbench feeds each block group
from a supply of its own, which together are the macro's supply, and prints the groups as the
energy rows, in pJ a cycle (CI run of commit 1f57e77):

=========================================  =====
Block group                                pJ
=========================================  =====
Clock buffer, registers, control drivers   1.46
One-shot delay line and windows            0.70
Predecoder, row decoder, compare, spare    0.40
16 columns (extracted)                     2.69
8 sense amplifiers and output stages       0.49
Total                                      5.74
=========================================  =====

``make energy-detail`` runs the same deck again with a supply for each sub-block, and adds them
up by the groups of the revised energy budget (commit 5e3037b, whose circuits are those of the
CI run; pJ a cycle; the bitline rows are half of the write and of the read cycle's bitline
precharge):

==============================================  =====  ======
Budget group                                    pJ     budget
==============================================  =====  ======
Bitlines on writes, written and half-selected   0.63   0.57
Bitlines on reads                               0.35   0.15
Kick plates                                     0.94   0.88
Boost logic and write drivers                   0.74   0.25
Precharge line (PRE_N)                          0.26   0.18
Clock buffer and registers                      0.65   0.50
WLE, SAE, BOOST, WSEL and RSEL drivers          0.54   0.35
One-shot stages and windows                     0.70   0.35
Decoder and word line                           0.40   0.32
Sense amplifiers and outputs                    0.50   0.50
Other (cells, read mux, wiring)                 0.02
Total                                           5.74   4.05
==============================================  =====  ======

A write cycle takes 7.69 pJ and a read 4.11 pJ. The spare row costs 0.07 pJ a cycle with the
repair off: the compare takes 0.02 pJ (its buffered address rails switch on every address
change, so it is 0.13 pJ on a write to a new word and nothing on the read of the same word), the
spare row's path 0.004 pJ, the predecoder's NAND3 under WLE and its larger decode inverter 0.01
pJ, the address registers 0.01 pJ for the compare's input buffers, and the 17th cell on every
bitline 0.02 pJ in the bitline rows (against the split at commit 69bfab9). The BOOST drivers for
the met2 risers put 0.03 pJ on the drivers' group (0.51 to 0.54 pJ). A read word line closed later
for the read window as well (commit 3199c70, since undone) put 0.02 pJ on the read bitlines. The
sense amplifier and output stage of the read path took their group from 0.69 to 0.49 pJ, inside
its budget (0.495 against 0.50). Before them,
the read window through the matched decoder took the read bitlines from 0.40 to 0.35 pJ, BOOST
decoded per column of the pair took 0.04 pJ off its driver, and the minimum precharge with a
smaller PRE_N driver 0.07 pJ off the precharge line. The settled NEG costs 0.28 pJ in the clamp
and its logic, and the extra ballast 0.05 pJ in the kick. Every group but the sense amplifiers'
is over its budget. The design failures (Supply power over the limit) give each group's cause
and the tries.

Runs outside CI
---------------

Rows that repeat what a locked row already covers run as make targets, each of which prints its
figures and exits non-zero on a miss. Each was run once on the design as it stands (the
write-margin and offset benches simulate only the cell and the amplifier, which have not changed
since their runs; the read window's 100 samples ran the target's command on a copy of the tree
with the circuits of commit 1f57e77):

==================  ========================  ====================================================
Target              Run                       Figures
==================  ========================  ====================================================
read-window         circuits of commit        100 samples at ff, 1.40 V, 125 C: 0 read errors,
                    1f57e77, 2026-12-26,      split at SAE 165.9 to 386.3 mV, mean 290.3 mV,
                    33 CPU-minutes            sigma 42.0 mV, 164.4 mV at the mean less three
                                              sigmas (section Read window in sigmas)
repair-corners      commit 5e3037b,           repaired accesses at ss_cold and ff_hot: 0 errors,
                    2026-12-26, 8.2           compare lead over WLE 100.2 (ff_hot) to 231.6 ps
                    CPU-minutes               (ss_cold)
spare-boost         commit 5e3037b,           spare row's boost at five corners, 1.40 and 1.98 V:
                    2026-12-26, 4.5           level -259.1 to -136.4 mV, assist at least 1.66
                    CPU-minutes               stages, release at least 166.9 ps, compare lead
                                              97.2 to 242.4 ps, replaced row's word line at most
                                              6.9 mV
register-timing     commit 5e3037b,           setup of the D0 and CEN registers 41.5 to 231.9 ps
                    2026-12-26, 4.3           (ss_cold worst), hold -73.0 to 15.4 ps (ff_hot
                    CPU-minutes               worst), against 500 ps
write-margin        commit 53ddf97,           50 samples a condition, 1.40 V: mean 345.7 to
                    2026-12-26                642.8 mV with the low bitline at 0 V and 474.7 to
                                              778.9 mV at -120 mV, sigmas 52.2 to 55.1 mV
                                              (section What the assist buys)
sense-offset        commit 53ddf97,           30 samples at tt, sf and fs, 1.40 V, -40 C: offset
                    2026-12-26                sigma 8.10 to 8.84 mV (fs worst), mean 0.53 to
                                              0.56 mV, against 12 mV
==================  ========================  ====================================================

The planted kick polarity is judged on the spare row's boost rows, two runs, where boost_level
runs ten; with the fault the spare row's level is +47.6 mV.

CPU time
--------

The CI run of commit 1f57e77 (``bash .ci/run`` in a clean clone with an empty HOME and
CI=true, 2026-12-26, 8 cores) took 42.1 minutes and 254.1 CPU-minutes of user time (15,248 s,
with 4.7 minutes of system time), against the plan's 190; the open items carry the miss. The
issue's starting point was 265 CPU-minutes. signoff runs as many benches at once as memory
allows (a macro run holds about 3 GB). The time by bench, as wall time of the single-threaded
runs from their run folders, so with the contention of up to eight runs at once (266.4 minutes
in all against 254.1 of user time). A second run of the same benches, on commit 7ed8e70 (which
changed only the documents, the stress measure's end and the behavioural macro's access time),
gave every figure equal and took 41.1 minutes and 276.2 CPU-minutes of user time (16,573 s), with
the benches' wall times 6 to 19% longer: the user time of a whole run moves by about a tenth
between runs on this machine. The split of the first run:

=========================================  ======  ============
Bench                                      Runs    CPU-minutes
=========================================  ======  ============
checkerboard (5 corners, 1.40 and 1.98 V)  10      100.4
checkerboard_noassist (5 corners, 1.62 V)  5       46.4
sense (90 samples and 2 nominal runs)      92      37.4
function (5 corners)                       5       16.2
write (90 samples, 1.30 V)                 91      15.7
model (5 corners, with the two-cycle       5       14.5
transistor read)
planted faults                             14      11.5
function_repair (tt)                       1       4.9
power                                      1       4.5
read (main and spare row)                  1       4.3
boost (5 corners, 1.40 and 1.98 V)         10      3.7
standby                                    1       2.2
flow (OpenROAD, one run)                   1       1.9
rsnm                                       250     1.8
boost_spare (ff_hot and ss_cold, 1.40 V)   2       0.8
march, reset (Icarus)                      2       under 0.1
column configuration                       14      0.4
=========================================  ======  ============

What left CI for make targets (design notes, Runs outside CI): the repaired accesses at ss_cold
and ff_hot (two macro runs, about 7.9 minutes in the CI run of commit b6b6029), the spare row's
boost beyond ff_hot and ss_cold at 1.40 V (eight slice runs, about 3.1), the write-margin sweep (6.3), the
registers' setup and hold (4.1) and the amplifier's offset sweep (3.7). The planted kick
polarity is judged on the spare row's two boost runs instead of the ten of boost_level (faults
17.2 to 11.5), and the model's transistor read is a two-cycle deck (27.8 to 14.5). The
checkerboards end at the last read's sample and leave the step to the error control; a
truncation tolerance of 10 saved another 8 to 10% of them but read 72 bits wrong at tt, 1.40 V
on the read window's circuits, and went back to the default (design failures).

What remains is the locked rows themselves. The checkerboards alone are 147 of the 266 minutes,
nine to ten minutes a run: the macro's transient, 5,000 to 5,900 time points of 16,100 unknowns a
checkerboard, because the kit's MOSFETs carry body-resistance nodes (rbodymod = 1), at about six
Newton iterations a point and three quarters of the time in device evaluation. With the
function, sense and write mismatch, model, power, read, boost, standby, SNM and flow rows the
locked rows take about 235 of the 266 minutes, or about 225 CPU-minutes at this run's ratio of
user to wall time, so 190 is out of reach without a faster run per deck whatever the project's
own rows do. Those take about 31 minutes: the sense runs at ff, 1.40 V, 125 C (13.8), the planted
faults (11.5), the repaired accesses at tt (4.9) and the spare row's boost (0.8).

On two cores the run is longer than CI's 120 minutes. A clean clone of commit 01c022b under
``taskset -c 0,1`` ran each macro deck in about the same time as on 8 cores (function 234 to 283 s,
checkerboard 546 to 656 s a run) and had done about 97 CPU-minutes when it was stopped at 48.5
minutes to free the machine for the 8-core run; at 254 to 276 CPU-minutes the whole run would
take about 130 to 140 minutes on two cores. That run was not taken to its end.

Before the spare row, from 268 CPU-minutes in the CI run of commit 4febeb5 to 231 in that of
commit 5182328, CI lost the energy testbench's macro run (folded into the power testbench), and
gained the sense rows at ff, 1.40 V, 125 C, the cold write-margin rows and a function testbench
capped at 200 ps. What brought the macro runs down then is the operating point. ngspice's
operating point with ``.ic`` looks up every circuit node in the matrix row of each forced node
at every iteration (ZeroNoncurRow in its load routine), so the 513 forced nodes of a macro deck
cost 0.3 s an iteration, against about 10 ms for a transient iteration, and the operating point
took 68 s of the 80 s of a checkerboard deck run to 6 ns at ss, 1.40 V, -40 C. The benches now
force one node a cell (the other follows through the cell's inverter) and skip the direct Newton
attempt, which went on to gmin stepping in every macro and slice run looked at: 25 s for the same
run, and 10.5 to 7.7 s for a slice deck. All 256 cells started in their set states at every
corner and at 1.40, 1.62 and 1.98 V, and the checkerboard at ss, 1.40 V, -40 C and at ff, 1.98 V,
125 C gave 0 errors and 0 flips as before (``signoff sim`` on the testbenches of commit d5c989b).

Ways to shorten the transient that were tried and rejected on copies of signoff's run folders at
ss, 1.40 V, -40 C: ngspice's device bypass (no gain in the transient, 69 against 67 s over
300 ns), a truncation tolerance of 14 (22% shorter, but 136 wrong sampled levels on the outputs
and cells), and the pins changing 1 ns after the clock edge with a 30% duty (1,349 time points
over 300 ns against 1,179). The design failures (Solver tolerances tried for CI time) give the
others: reltol = 2e-3, gear integration, chgtol, smooth pin edges, itl4 and xmu, and the
tolerance of 10. The sum of wall times moves by about a tenth between runs of
the same benches on this machine.

The column's own configuration (DRC, LVS, extraction, the slice bench and its fault) takes under
a minute. The supply sweep, the crossings and the runs listed under Runs outside CI are make
targets outside CI.
