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
b6b6029, on the 17-cell slice; lowest over the boost and release, highest from the kick to the
word line's fall, NEG at the kick's start, assist in stages):

=========  ================  ================  ======  ======  ======  ======
Corner     1.40 V level      1.98 V level      NEG     NEG     assist  assist
                                               1.40 V  1.98 V  1.40 V  1.98 V
=========  ================  ================  ======  ======  ======  ======
tt         -177.0 / -159.1   -250.8 / -227.6   0.2     5.7     1.8     2.3
ss_cold    -170.0 / -141.8   -242.5 / -212.2   -2.3    -1.7    2.0     2.7
ff_hot     -184.6 / -164.3   -259.5 / -233.5   7.0     9.5     1.5     1.9
sf_cold    -169.0 / -150.0   -248.3 / -224.9   -1.3    -0.7    1.7     2.4
fs_hot     -174.7 / -157.5   -247.7 / -225.1   5.5     8.0     2.0     2.3
=========  ================  ================  ======  ======  ======  ======

The levels stay inside the specification's -120 to -280 mV, but not 25 mV inside both ends, the
aim for the extracted slice: the shallowest level is -141.8 mV (ss, 1.40 V, -40 C) and the deepest
-259.5 mV (ff, 1.98 V, 125 C), 21.8 and 20.5 mV inside. With NEG settled the deepest over the
shallowest is 1.83, where the aim needs 1.76 or less. The supply alone gives a factor of 1.41, and
the droop over the assist, longest at ss, 1.40 V, adds the rest. With the spare row the assist
at ss, 1.40 V is 2.03 stages against 1.96 before (the word line falls later through the
predecoder's NAND3), and the shallow end lost 1.3 mV (-143.1 mV in the CI run of commit 5182328),
which the longer droop and the spare cell's 3.5% on the bitline account for together.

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
the split. Over 30 samples at 1.40 V, -40 C the offset sigma is 8.4 mV at tt, 8.1 mV at sf
and 8.8 mV at fs, with means under 0.6 mV (CI run of commit 5182328), against the plan's 12 mV.

The split at SAE over the 30 mismatch samples of the sense bench at 1.40 V, -40 C is 216 to
299 mV at sf and 229 to 352 mV at fs, and at ff, 1.40 V, 125 C, where the window is placed, 168
to 296 mV, 238 mV without mismatch (CI run of commit b6b6029, with the spare row): the weakest
sample keeps 18 mV over the plan's 150 mV and 19 offset sigmas. Before the spare row the same
runs gave 167 to 327 mV and 256 mV at ff, 1.40 V, 125 C (CI run of commit 5182328); the 17th
cell and the predecoder's NAND3 took 18 mV off the nominal split there. The read access at ss,
1.40 V, -40 C is 3.81 ns in the same run, against 6 ns.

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

The model agreed with the transistor read within 4.1% at every corner (model testbench in the
CI run of commit b6b6029, with the 17-cell bitline of the extraction):

=======  ===========  ================  ======  ==========  ===========  ===========  =======  ==========
Corner   model (ns)   transistor (ns)   error   split (mV)  offset (mV)  cell split   read     log10 P,
                                                                         sigma (mV)   margin   256 cells
=======  ===========  ================  ======  ==========  ===========  ===========  =======  ==========
tt       1.493        1.518             1.7%    441         11.4         19.5         19.5     -81.5
ss_cold  3.884        3.805             2.1%    310         9.8          11.3         20.6     -91.7
ff_hot   1.122        1.169             4.1%    392         12.8         18.9         17.1     -62.8
sf_cold  3.471        3.372             2.9%    286         9.0          7.7          24.2     -126.2
fs_hot   1.375        1.419             3.1%    424         12.8         22.6         16.3     -56.9
=======  ===========  ================  ======  ==========  ===========  ===========  =======  ==========

The sense testbench's own spread under mismatch moves every device, the one-shot and decoder
that place the word line and SAE as well as the cell, so its sample sigma is larger than the
model's, which is the cell alone. In the CI run of commit b6b6029 the bench's sigma of the
smaller split is 18.8 mV at sf and 36.4 mV at fs (1.40 V, -40 C) and 33.9 mV at ff, 1.40 V,
125 C, against the model's 7.7 mV at sf_cold, whose supply and temperature are the same. The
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
the model's access at ss, 1.40 V, -40 C (3.88 ns) rounded up to 20 ns cycles, and a test holds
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

The power testbench measures 284.9 uW at tt, 1.8 V, 50 MHz with the repair off (CI run of commit
1bb48c3), against 150 uW, and the row stands in the open items; the lock marks it out of reach.
The best figure, 281.5 uW, was measured before the spare row. The testbench feeds each block
group from a supply of its own, which together are the macro's supply, and prints the groups as
the energy rows, in pJ a cycle (same run):

=========================================  =====
Block group                                pJ
=========================================  =====
Clock buffer, registers, control drivers   1.43
One-shot delay line and windows            0.70
Predecoder, row decoder, compare, spare    0.40
16 columns (extracted)                     2.68
8 sense amplifiers and output stages       0.49
Total                                      5.70
=========================================  =====

``make energy-detail`` runs the same deck again with a supply for each sub-block, and adds them
up by the groups of the revised energy budget (commit de2e76c, pJ a cycle; the bitline rows are
half of the write and of the read cycle's bitline precharge):

==============================================  =====  ======
Budget group                                    pJ     budget
==============================================  =====  ======
Bitlines on writes, written and half-selected   0.63   0.57
Bitlines on reads                               0.36   0.15
Kick plates                                     0.93   0.88
Boost logic and write drivers                   0.74   0.25
Precharge line (PRE_N)                          0.26   0.18
Clock buffer and registers                      0.65   0.50
WLE, SAE, BOOST, WSEL and RSEL drivers          0.51   0.35
One-shot stages and windows                     0.70   0.35
Decoder and word line                           0.40   0.32
Sense amplifiers and outputs                    0.49   0.50
Other (cells, read mux, wiring)                 0.02
Total                                           5.70   4.05
==============================================  =====  ======

A write cycle takes 7.62 pJ and a read 4.10 pJ. The spare row costs 0.07 pJ a cycle with the
repair off: the compare takes 0.02 pJ (its buffered address rails switch on every address
change, so it is 0.13 pJ on a write to a new word and nothing on the read of the same word), the
spare row's path 0.004 pJ, the predecoder's NAND3 under WLE and its larger decode inverter 0.01
pJ, the address registers 0.01 pJ for the compare's input buffers, and the 17th cell on every
bitline 0.02 pJ in the bitline rows (against the split at commit 69bfab9). The sense amplifier and output
stage of the read path took their group from 0.69 to 0.49 pJ, inside its budget. Before them,
the read window through the matched decoder took the read bitlines from 0.40 to 0.35 pJ, BOOST
decoded per column of the pair took 0.04 pJ off its driver, and the minimum precharge with a
smaller PRE_N driver 0.07 pJ off the precharge line. The settled NEG costs 0.28 pJ in the clamp
and its logic, and the extra ballast 0.05 pJ in the kick. Every group but the sense amplifiers'
is over its budget. The design failures (Supply power over the limit) give each group's cause
and the tries.

CPU time
--------

The CI run of commit b6b6029 (``bash .ci/run`` in a clean clone, 2026-12-25) took 37.3 minutes
on 8 cores and 280 CPU-minutes in all, against the plan's 200; the open items carry the miss.
signoff runs as many benches at once as memory allows (a macro run holds about 3 GB). The time
by bench, as wall time of the single-threaded runs from their run folders (so with the
contention of up to eight runs at once):

=========================================  ======  ============
Bench                                      Runs    CPU-minutes
=========================================  ======  ============
checkerboard (5 corners, 1.40 and 1.98 V)  10      90.7
checkerboard_noassist (5 corners)          5       43.9
model (5 corners, with the transistor      5       27.8
read)
sense (90 samples and the nominal runs)    92      21.0
write (90 samples, 1.30 V)                 91      18.3
function (5 corners)                       5       14.7
function_repair (tt, ss_cold, ff_hot)      3       11.8
write_margin (7 conditions, 50 samples)    350     6.3
power                                      1       4.3
register_timing                            5       4.1
boost_spare (5 corners, 1.40 and 1.98 V)   10      3.9
sense_offset (90 samples)                  90      3.7
read (main and spare row)                  1       3.6
boost                                      10      3.2
standby                                    1       2.0
flow (OpenROAD, one run)                   1       1.9
rsnm                                       250     1.9
march, reset (Icarus)                      2       under 0.1
planted faults                             19      17.2
column configuration                       11      0.3
=========================================  ======  ============

The spare row added about 50 CPU-minutes to the CI run of commit 5182328 (231). Its own runs
are 27: the repaired accesses (11.8), the spare row's boost and compare runs (3.9), the planted
compare slip on the repaired run at tt (7.6 of the faults) and the spare row's read in the read
deck (about 1). The rest is the larger circuit in every deck: the checkerboards gained 6.5
minutes with 16 more cells and the compare, the model 6 (its transistor read is the read deck,
three cycles longer), and the slice decks of the sense and write benches 8 between them, with
the compare, the spare row's path and 16 more cells in the slice. The repaired accesses run
in a deck of their own at three corners, because in the function deck they would have run at
all five.

Before the spare row, from 268 CPU-minutes in the CI run of commit 4febeb5 to 231 in that of commit 5182328, CI lost the energy testbench's
macro run (folded into the power testbench), and gained the sense rows at ff, 1.40 V, 125 C,
the cold write-margin rows and a function testbench capped at 200 ps. What brought the macro
runs down is the operating point. ngspice's operating point with ``.ic`` looks up every circuit
node in the matrix row of each forced node at every iteration (ZeroNoncurRow in its load
routine), so the 513 forced nodes of a macro deck cost 0.3 s an iteration, against about 10 ms
for a transient iteration, and the operating point took 68 s of the 80 s of a checkerboard deck
run to 6 ns at ss, 1.40 V, -40 C. The benches now force one node a cell (the other follows
through the cell's inverter) and skip the direct Newton attempt, which went on to gmin stepping
in every macro and slice run looked at: 25 s for the same run, and 10.5 to 7.7 s for a slice
deck. All 256 cells started in their set states at every corner and at 1.40, 1.62 and 1.98 V,
and the checkerboard at ss, 1.40 V, -40 C and at ff, 1.98 V, 125 C gave 0 errors and 0 flips as
before (``signoff sim`` on the testbenches of commit d5c989b).

The rest is the macro's transient: about 5,000 time points of 16,100 unknowns for a 66-cycle
checkerboard, because the kit's MOSFETs carry body-resistance nodes (rbodymod = 1), at about six
Newton iterations a point. Three ways to shorten it were tried on copies of signoff's run
folders at ss, 1.40 V, -40 C and rejected:

- ngspice's device bypass: no gain in the transient (69 against 67 s over 300 ns);
- a truncation-error tolerance twice ngspice's (trtol = 14): the transient 22% shorter, but the
  full checkerboard then sampled 136 wrong levels on the outputs and cells;
- the pins changing 1 ns after the clock edge and a 30% duty, so that their edges and the
  clock's fall land inside the access: 1,349 time points over 300 ns against 1,179.

The CI run of commit f0a5712, whose benches differ only in the second slice column's initial
conditions, took 33.4 minutes on 8 cores and 255 CPU-minutes, every bench about a tenth longer
than above (checkerboards 94 and 48, model 24, sense 19, write 17, function 15): the sum of wall
times moves by that much between runs of the same benches on this machine.

The column's own configuration (DRC, LVS, extraction, the slice bench and its fault) takes under
a minute. The supply sweep and the crossings are make targets outside CI.
