Design failures
===============

Each failure met while the first circuits were built, with its cause and the fix that went in.

Boost gone before the word line closed
--------------------------------------
With 2 x 2 um MIM units and the kick a few hundred picoseconds after the word line opened,
the low bitline reached -166 mV at tt and was back to -10 mV when the word line fell.

Cause: the written cell flips before the kick. From then on its pull-down (gate at VDD) and
pass gate conduct from VSS into the negative bitline, about 40 uA at tt, and NEG decays with
a time constant of about 0.4 ns.

Fix: the kick now comes one delay-line stage (T13) before the word line closes (T14), and NEG
carries ten ballast units and two kick units of 2.5 x 2.5 um, about 190 fF. The decay from the
end of the kick to the word line's fall is now 3 to 20 mV.

Boost too shallow at 1.40 V, then too deep at 1.98 V
----------------------------------------------------
One 3 x 3 um kick unit over five ballast units left -127 mV at ss_cold, 1.40 V (7 mV inside the
row), and two 2.5 x 2.5 um kick units over nine ballast units reached -263 mV at sf_cold,
1.98 V (17 mV inside).

Cause: the ratio of the MIMs was chosen from the plan's k before the droop and the bitline's
lag behind NEG were known.

Fix: ten ballast units, which centres the boost between -150 and -246 mV over the corners.

Standby leakage of minimum-length PMOS
--------------------------------------
At ff, 1.98 V, 125 C a pfet_01v8 with L = 0.15 um leaks about 200 nA/um (12 nA/um at 0.18 um
and 1.2 nA/um at 0.2 um). With minimum pull-ups the array alone would draw about 22 uA, the
decoder measured 17.9 uA on its own before it was changed, and the first whole macro, with
lengthened cells and decoder but a control block and delay line at 0.15 um, leaked 25.7 uA
(standby sim at ff_hot).

Fix: bitcell pull-ups at L = 0.2 um (read SNM drops by about 15 mV), every PMOS of the control
block and delay line at 0.18 um, and every other PMOS that is off in standby at 0.18 um or
longer, in the write driver, boost, decoder, sense amplifier and output. The macro now leaks
1.74 uA at ff_hot (CI run).

Sense amplifier offset of 26 mV
-------------------------------
The first sizing gave 26 mV of offset sigma at tt.

Cause: with the inputs near VDD the input pair works in triode, so the cross-coupled NMOS decide
almost alone.

Fix: the cross-coupled NMOS are 5/0.2 um (1 um2) as well as the input pair (4/0.25 um).

Output stage too slow
---------------------
A NAND latch followed by an inverter took 350 ps from the sense amplifier to Q at ss, 1.40 V.

Fix: the Q driver repeats the set gate, so a 1 reaches Q in one stage and a 0 in two.

Supply power over the limit
---------------------------
The power bench (alternating write and read at 50 MHz, tt, 1.8 V) measured 274 uW on the first
cut, 5.5 pJ a cycle against 3.0. Six rounds of rework have not brought it under the limit. Each
was measured with the block groups of the energy testbench (``bench/energy.sp``, one supply source
a group), run in ngspice at tt outside CI (rounds 1 to 3 on 2026-12-24, round 4 by
``make energy-detail`` at commit da7f851); the figures are pJ a cycle.

=========  =======  =====  =======  =======  =====  =====
Round      control  delay  decoder  columns  read   total
=========  =======  =====  =======  =======  =====  =====
First cut  1.79     0.92   0.32     1.50     0.95   5.49
1          1.78     0.63   0.33     1.58     0.89   5.21
2          1.32     0.56   0.33     1.76     0.59   4.56
3          1.35     0.70   0.32     1.88     0.59   4.85
As built   1.54     0.70   0.38     2.37     0.81   5.79
4          1.53     0.69   0.38     2.37     0.70   5.67
5          1.42     0.70   0.37     2.67     0.68   5.83
6          1.41     0.70   0.37     2.67     0.49   5.63
Spare row  1.43     0.70   0.40     2.68     0.49   5.70
=========  =======  =====  =======  =======  =====  =====

- First cut: 19 skewed delay stages, SAE at T5, the word line open from T2 to T14.
- Round 1: 9 skewed stages, SAE at T4, and the read's word line closed as SAE fires.
- Round 2: 13 short stages, and the control block, sense amplifier and output stage sized for
  energy (a third of the control's energy went to oversized drivers and register outputs).
- Round 3: the kick's own slot and twice the MIM charge on NEG (3.5 um units), needed to hold
  the boost level with a stage-long assist. The columns grew by the plate energy.
- As built: the drawn column's extraction and the wider read window (CI run of commit 42c236f,
  288 uW from the power bench).
- Round 4: the sense amplifier without the reset devices on its drain nodes, with a 3.33/0.3 um
  latch in place of 5/0.2 um and smaller buffers (sense amplifier, below).
- Round 5, the plan's energy revision (``make energy-detail`` at commit eb7607c): the read window
  through a matched decoder with SAE after it, BOOST per column of the pair, minimum precharge
  and a smaller PRE_N driver, and the 8 um NEG clamp with seventeen ballast units that the
  settled NEG needs. The power testbench gives 291.5 uW, 9 uW more than round 4.
- Round 6 (``make energy-detail`` at commit 69bfab9): the sense amplifier with a 1 um tail,
  2/0.15 um latch NMOS and 0.5/0.15 um latch PMOS and minimum buffers and drivers, and an output
  stage that drives Q straight from the amplifier's pulses and holds it with a keeper that the
  driving pulse cuts. The power testbench gives 281.5 uW, the best so far.
- Spare row (CI run of commit 1bb48c3): the repair compare and the spare row's path, the
  predecoder's NAND3 under WLE with its larger decode inverter, and a 17th cell on every
  bitline. The power testbench gives 284.9 uW, 3.4 uW more than round 6, with the repair off.

Cause: the energy testbench split by sub-block (``bench/energy_detail.py`` of commit 0ee0407 on
the energy testbench's run of the design as built, as ``make energy-detail`` runs it) shows
where the cycle goes, in pJ:

==============================================  =====  =====  =====
Sub-block                                       cycle  write  read
==============================================  =====  =====  =====
Bitline precharge, 16 columns                   0.99   1.18   0.80
Kick plate drivers, 8 written columns           0.88   1.77   0
Sense amplifier reset                           0.39   0      0.78
Delay line stages                               0.38   0.38   0.38
PRE_N driver                                    0.33   0.33   0.33
Boost logic (clamp gate, pulse, kick gates)     0.25   0.51   0
Data registers                                  0.23   0.26   0.22
Write drivers                                   0.22   0.42   0.01
Row decoder and word lines                      0.20   0.21   0.20
Clock buffer                                    0.20   0.19   0.21
Seven delay-line windows                        0.31   0.32   0.32
Other control, decoder, sense and output        1.40   1.26   1.76
Total                                           5.79   6.87   4.99
==============================================  =====  =====  =====

Two things set a third of it, and neither yields to sizing. The bitline precharge puts back what
the open row took. On a read that is all sixteen bitlines, about 1 V each at tt, because the
cell's 100 uA empties a bitline within the two and a half stages that the decoder needs to pass
the window at sf, 1.40 V, -40 C (below). On a write it is the eight written bitlines from below
ground and the eight half-selected ones. The kick plate drivers recharge 60 fF of MIM and 11 fF
of plate wiring by VDD in every written column, 0.22 pJ each. The plate is that large because
the written cell, once flipped, drains NEG at about 30 uA for as long as the assist lasts (about
500 ps at ss, 1.40 V, -40 C), and the level must still be below -120 mV there. Two trials with
fewer units, each a scratch copy with ``layout/column.py`` and the boost schematic changed, run by
``signoff sim`` outside CI on 2026-12-25, show that the count cannot come down:

- two kick and nine ballast units held -181 to -122 mV in the macro's boost testbench at ss,
  1.40 V, -40 C, 2 mV inside the limit;
- two kick and eight ballast units reached -298 mV in the slice testbench at ff, 1.98 V, 125 C,
  past -280 mV, and held only -127 mV at ss, 1.40 V, -40 C.

The kick (1.13 pJ) and the control, delay line and decoder (2.60 pJ) alone already exceed the
3.0 pJ a cycle of the limit, before any bitline or sense amplifier. The control, delay line and
decoder are some thirty groups of near-minimum gates, none over 0.4 pJ, and the plan's budget of
1.1 pJ for them would need every one cut by more than half. The levers left outside the plan
would not close the gap either. A divided word line, one for each column of the pair, would
drop half of the read swing and all of the half-selected swing on writes, about 0.4 pJ a
cycle, but it needs a second word-line track in every row, and the drawn slice's 1.36 um row
has its word line on met1 and the MIMs over the array on met3 and met4. A replica bitline that
closes the read window at the split the sense amplifier needs would save perhaps 0.2 pJ more at
tt. With both, the cycle would still be near 5.0 pJ (250 uW).

Fix: none within the plan. The row stands in the open items with the best figure, round 6's.

Rounds 5 and 6 worked the groups of the revised budget, which ``make energy-detail`` now prints
beside the sub-blocks. Round 5 at commit eb7607c and round 6 at commit 69bfab9, in pJ a cycle
(the bitline rows are half of the write and of the read cycle's bitline precharge):

==============================================  ========  ========  ========  ======
Budget group                                    round 4   round 5   round 6   budget
==============================================  ========  ========  ========  ======
Bitlines on writes, written and half-selected   0.59      0.62      0.62      0.57
Bitlines on reads                               0.40      0.35      0.35      0.15
Kick plates                                     0.88      0.93      0.93      0.88
Boost logic and write drivers                   0.47      0.75      0.75      0.25
Precharge line (PRE_N)                          0.33      0.26      0.26      0.18
Clock buffer and registers                      0.66      0.64      0.64      0.50
WLE, SAE, BOOST, WSEL and RSEL drivers          0.54      0.51      0.50      0.35
One-shot stages and windows                     0.69      0.70      0.70      0.35
Decoder and word line                           0.38      0.37      0.37      0.32
Sense amplifiers and outputs                    0.70      0.69      0.49      0.50
Other                                           0.02      0.02      0.02
Total                                           5.67      5.84      5.63      4.05
==============================================  ========  ========  ========  ======

The sense amplifiers and outputs are at their budget since round 6; every other group misses
its budget. The causes, group by group:

- Bitlines on reads. Three windows were tried (design failures above): one and a half stages
  was lost in the decoder at ff, 1.40 V, 125 C; two stages read right in the sense testbench and
  took the group to 0.21 pJ, but the macro testbenches at their 1 ns step limit read it wrong at
  ss, 1.40 V, -40 C; two and a half stages through the matched decoder, closing soon after SAE,
  give 0.35 pJ. A delay-line window cannot follow the cell: at tt the cell's current is about
  1.8 times that at ff, 1.40 V, 125 C, where the window is placed, while the stage is only a
  few percent shorter, so at tt the window still empties most of a bitline. The replica column that the plan
  allows as the alternative was not built.
- Boost logic and write drivers. The settled NEG costs 0.28 pJ: the 8 um clamp's gate, the WSEL_B
  buffer and the wider select NMOS switch in every written column. Three clamp variants are in
  the design failures (NEG not settled before the kick, A wider clamp slowed the kick); none
  settled NEG with less gate.
- Kick plates. Seventeen ballast units for the deep end raised it by 0.05 pJ. V1 keeps the three
  kick units.
- Bitlines on writes. The write word line opens with the read's, 2.4 stages ahead of the clamp.
  Three later openings are in the design failures; each cost 7 to 13 mV at the shallow end of the
  boost.
- PRE_N. The precharge devices went to minimum and the driver to 2/5 um (0.33 to 0.26 pJ). The
  rest is the 57 fF of the line itself, sixteen columns and eight amplifiers, every cycle.
- Drivers. BOOST decoded per column saved 0.04 pJ, and the WLE path gained 0.02 pJ in the
  stronger first stages that the read window needs; a lighter WLE path kept only 179 mV at SAE
  in the weakest sample at ff, 1.40 V, 125 C, against 218 mV.
- Clock and registers, one-shot, decoder. Not reworked beyond the decoder's read path. The
  fifteen registers' clock gates and the fifteen stages and seven windows of the one-shot are
  near-minimum gates that switch on every access; clocked keepers replaced by weak feedback
  would trade clock load for the same capacitance on the toggling latch nodes, so that was not
  tried.
- Sense amplifiers and outputs, met in round 6 (0.69 to 0.49 pJ). The amplifier's reset, which
  recharges the latch's and the tail's nodes after every read, fell from 0.39 pJ in the
  sub-block table above to 0.23 pJ with the smaller latch (2/0.15 um NMOS, 0.5/0.15 um PMOS)
  and the 1 um tail, and the output stage now switches only its driving pulse when the data do
  not change. The offset sigma stays at 8.4 mV at tt, 1.40 V, -40 C (``signoff sim`` at commit
  69bfab9).

The kick's window was 40 ps
---------------------------
On the first cut, at ff, 1.40 V, 125 C and at fs, 1.40 V, -40 C, the plate reached 10% of VDD
only 41 to 43 ps before the word line started to fall, and the clamp closed 14 to 37 ps before
the word line was low.

Cause: the kick started one delay-line stage before the word line's window closed, and the
kick's path (control gate, BOOST driver, column NAND, two local inverters and the plate) is
about as long as the word line's falling path through the decoder.

Fix: the kick has its own window (BST_W, T5 to T11_N), a write holds the word line open to T8_N
through a second window (WLX_W), and the clamp closes three stages after the word line. The
boost bench prints both margins, and the rows boost_assist (at least one stage), boost_assist_ps
and boost_release hold them.

Boost drained by the written cell
---------------------------------
With the kick a stage and a half ahead of the word line's fall, the boost bench at ss, 1.40 V,
-40 C gave a lowest level of -193 mV but a highest of -109 mV, outside the -120 mV limit.

Cause: once flipped, the written cell conducts from VSS through its pull-down and pass gate into
the negative bitline, about 30 uA at -150 mV. Over a stage of 230 ps that takes 40 to 60 mV off
the 190 fF of the first cut.

Fix: MIM units of 3 x 3 um (about 20 fF), three kick and fifteen ballast, about 360 fF on NEG.
The extracted slice now holds -139 to -244 mV in the macro's boost bench.

Kick before the bitline was low
-------------------------------
With the kick two stages after WSEL, the boost bench at fs, 125 C and 1.40 V gave only -89 mV.

Cause: at hot and slow NMOS the write driver and the clamp had not yet brought the bitline
down, and the cell was still fighting, so the clamp opened on a bitline at about 50 mV and the
kick started from there.

Fix: WSEL opens at T1 and the kick comes four stages later.

A narrow word-line window lost in the decoder
---------------------------------------------
A read window of one and a half stages (T4 to T6_N) left 4 of 30 mismatch samples at sf, 1.40 V,
-40 C without any split (sense bench), and a write window of the same width at ff, 1.40 V, 125 C
never opened the word line.

Cause: the window's rising edge goes through three PMOS pull-ups on its way to the word line, so
a positive pulse shrinks at every stage where the PMOS is slow, and a pulse of about 150 ps did
not survive.

Fix: every word-line window is at least two and a half stages wide (T3 to T6_N for every access).

Clamp closed after WSEL fell
----------------------------
After the BOOST driver was widened, WSEL fell before the clamp closed at the cold corners (by up
to 155 ps at sf, 1.40 V, -40 C), which releases the write driver on a bitline still below ground.

Cause: the control's three-input NANDs had minimum PMOS, and the wider driver behind them made
BOOST's falling edge slow.

Fix: 0.84 um PMOS in the NANDs, a 4.2 um BOOST driver, and WR_W closing two stages after BST_W.

Extraction slowed the kick
--------------------------
On the extracted slice the plate fell later than on the schematic, and the boost bench gave an
assist of 0.41 stages at ff, 1.40 V, 125 C, where the schematic had 1.3.

Cause: the extraction adds the wiring of PLATE along the three kick units and of the kick
inverter's input, drawn as two fingers, which the schematic did not carry.

Fix: the kick window opens one stage earlier (T5).

Narrower sense amplifier
------------------------
For energy the input pair and the cross-coupled NMOS were reshaped from 4/0.25 and 5/0.2 um
to 2/0.5 um, the same 1 um2 each. The offset bench then gave 11.3 to 11.8 mV of sigma over 30
samples at tt, sf and fs, 1.40 V, -40 C, against 12 mV allowed (signoff run of commit daa05ca).

Cause: not traced. The same gate area gave a larger offset, so in this latch the offset is not
set by the device area alone.

Fix: the wider shapes are back (7.1 mV at tt, 30 samples, sim); the buffers and the tail keep
their smaller sizes.

In round 4 of the power work only the cross-coupled NMOS were reshaped, and the offset testbench
(30 samples at sf, 1.40 V, -40 C, signoff sim outside CI on 2026-12-25) gave 10.2 mV at
2.5/0.4 um and 9.1 mV at 3/0.33 um, over the 9 mV that we allow ourselves. They are 3.33/0.3 um
(8.3 mV there).

Layout of the column slice
--------------------------
These were met while the slice was drawn and are kept because each took a DRC or LVS run to
find.

- The array's n+ implant met the tap row's through a 0.13 um neck, and two p+ implant corners
  were 0.36 um apart (0.38 needed). The implant columns now overlap by 0.38 um and the substrate
  taps are narrower.
- VDD via pads drawn across 0.34 um tracks came within 0.11 um of the neighbouring tracks. They
  are drawn along the track, and vias on neighbouring tracks are staggered.
- The poly stepped from NMOS to PMOS gate length only 0.1 um before the PMOS diffusion (poly.8
  wants 0.13). The step is now in the middle of the gap.
- The clamp gate's end ran 0.02 um from the taller driver diffusion (poly.4), and the NEG
  contacts were under-enclosed. The clamp gate moved right, with the step between the gates.
- Gate contact pads hung 0.035 um below their poly bar. They are attached to the bar.
- Input contacts between the NMOS and PMOS blocked the output li of the next row. Inputs now
  enter at the right end of each row, and VSS leaves by li to the left strap.
- Two gate contacts stacked 0.46 um apart broke poly and npc spacing. The second is offset by
  0.45 um and the npc is merged.
- A 3 um kick NMOS in one finger ran into the well. The kick inverter is drawn as two fingers
  sharing three contact rows.

Model of the split without the read mux
---------------------------------------
The model's first split came from the cell current and the bitline alone: 851 mV at ss, 1.40 V,
-40 C, where the sense lines carry 313 mV when SAE rises. The read-mux PMOS stops passing the
bitline's fall about a threshold above ground (0.93 V there), and the sense lines follow the
bitline with an 80 ps lag. The model now takes both from the extracted column, and with SAE two
stages early it tracks the transistors' collapse of the split.

Threshold sigma from the transconductance
-----------------------------------------
Dividing each mismatched copy's current by its transconductance gave 186 mV of threshold sigma
for the pass gate at ss, -40 C, with the gate at 0.6 VDD, where the copies sit at threshold and
the linear estimate breaks down (the write-margin sigma came out at 161 mV against 53 mV from
Monte Carlo). The threshold is now the gate voltage at 100 nA a square, found on a sweep.

Read SNM measured on the wrong lobe
-----------------------------------
At sf, -40 C the half-selected cell's wings cross five times, with a weakly stable state in the
middle, and the SNM measurement took the lobe from the middle crossing to the next one. It
reported 16.6 mV at 1.40 V and 1.35 mV at 1.80 V, then 320 mV at 1.90 V, a jump that gave it
away. The lobe that holds a stored value lies between the stored state and the saddle next to
it, 233 mV at 1.40 V. The measurement now takes that lobe, and a known answer with five
crossings is in its tests.

SAE fired while the word line was open
--------------------------------------
On the design as landed the read word line stayed open 210 ps (tt, 1.8 V) to 430 ps (ss, 1.40 V,
-40 C) after SAE had fired, so every bitline of the open row went on discharging after the split
had been taken. At tt the read cell empties its bitline almost to ground in that time (probe
reruns of the sense testbench at commit 7652641).

Cause: the word line's falling edge came through the decoder 100 to 320 ps later than its rising
edge, because every node that rises on the closing edge (the AOI of WLE, the NAND3 of the
predecoder, the row NAND) was pulled up by one or two small PMOS.

Fix: the WLE gate is a NAND whose closing edge runs through NMOS in series, the predecoder's
WLE gate a NAND2 behind a static decode of A[4:3], and the NAND pull-ups are wider. The rising
and falling delays from WLE_W to the word line now agree within 5 to 75 ps.

A read window of one and a half stages lost at ff, 1.40 V, 125 C
----------------------------------------------------------------
With the window cut to T3 to T5_N, the word line at ff, 1.40 V, 125 C reached only 1.32 V
without mismatch, and 8 of 30 mismatch samples read no split at all (sense testbench, 30 samples,
signoff sim outside CI on 2026-12-25). An earlier try, with the window's NAND driving the WLE gate
directly, left WLE at 1.0 V at ff and 0.86 V at sf, 1.40 V, -40 C, and no word line opened.

Cause: against the delay line's lightly loaded stages, the decoder's loaded gates are slowest at
ff, 1.40 V, 125 C, and a pulse of about 190 ps there does not survive three NMOS in series or a
weak first stage.

Fix: the NAND2 predecoder above and a stronger first stage (the window's output drives a
1.0/3.0 um inverter into a 3/5 um WLE NAND).

A two-stage read window too short for the macro testbenches
-----------------------------------------------------------
A window of two stages (T3 to a slow inverter's fall between T4_N and T5_N) passed the sense
testbench everywhere, with 204 to 380 mV at SAE over 30 samples at ff, 1.40 V, 125 C, and cut the
read cycle's bitline energy at tt from 0.80 to 0.43 pJ. The function testbench at ss, 1.40 V,
-40 C then read word 0 wrong (10 bits), and the checkerboard there failed 24 bits. With the
solver's step capped at 50 ps the function testbench passed, and with a 200 ps cap the
checkerboard passed, in 35% more time (reruns of the failing decks outside CI).

Cause: the macro testbenches cap the solver's step at 1 ns and let its error control choose the
rest. It took 100 to 150 ps steps across a word-line pulse of about 400 ps whose edges are 150 ps
long, and the pulse came out as a runt of 1.0 V.

Fix: the read window is two and a half stages (T3 to T6_N), which reads right at the 1 ns cap
(checkerboard at ss, 1.40 V, -40 C: 0 errors), and the function testbench caps its step at 200 ps.
A finer cap on the checkerboards would cost about 40 CPU-minutes of CI.

Read mux shut before SAE
------------------------
Shutting the read mux at T7_N, half a stage before SAE's window opens, cut the split at ff,
1.40 V, 125 C from 247 to 184 mV and at sf, 1.40 V, -40 C from 286 to 174 mV (sense testbench
without mismatch), because the sense lines were cut off from bitlines that were still falling.

Fix: the mux shuts at T8_N, soon after SAE, which still keeps most of the latch's kickback off the
bitlines.

The write word line leads the clamp by 2.4 stages
-------------------------------------------------
The plan asks the write word line to lead the clamp by a stage and a half at ss, 1.40 V, -40 C and
no more, so that the half-selected bitlines swing less. It leads by 2.4 stages (575 ps against a
238 ps stage, boost testbench probe), and three tries to shorten it were rejected (boost
testbench at ss, sf, ff and fs, both supplies, outside CI on 2026-12-25):

- a faster boost path (a stronger BST_W window and 2 um boost NAND, or a 1.26/4.2 um BOOST
  driver) brought the lead to 1.6 stages, but the longer assist lets the flipped cell drain NEG
  for longer, and the shallowest level fell from -139.7 to -129.5 mV, and later from -143.1 to
  -130.3 mV;
- the write word line opened from WLX_W at T4 through the small WXB NAND led by only 0.34 stage,
  and the level fell to -134.9 mV, because the cell was still fighting at the kick;
- the same with a 2 um WXB pull-down led by 1.40 stages, but the shallowest level fell to
  -136.0 mV.

The half-selected bitlines take 0.17 pJ a cycle, within their budget, while the shallow end of the
boost is where its 25 mV aim is short, so the word line keeps its early opening.

NEG not settled before the kick
-------------------------------
The boost testbench read NEG 18 to 61 mV above VSS when the kick started (commit 7652641), at fs,
1.40 V, 125 C 42 mV.

Cause: the 2 um clamp (about 1.4 kOhm) sank the bitline's dumped charge (about 42 fC into 440 fF)
and the fighting cell's current only a stage or less before the kick.

Fix: an 8 um clamp, drawn as eight 1 um fingers below the write drivers, a boost NAND with 1.26 um
on BOOST and three fingers on a local WSEL_B buffer, and a 1.26 um select NMOS so that the driver
turns on early. NEG at the kick's start is now -2.6 to 9.6 mV (boost_neg_start). The cost is
0.28 pJ a cycle more in the boost logic and write drivers (Supply power over the limit).

A wider clamp slowed the kick
-----------------------------
On the old NAND a 12 um clamp cut the assist at fs, 1.40 V, 125 C to 0.6 stage. A NAND with its
wide lower NMOS on WSEL loaded WSEL with 9.2 fF a column and left NEG 20 mV up at ff, 1.40 V, and a
0.42 um BOOST PMOS closed the clamp after the driver had turned off at sf, 1.40 V, -40 C (scratch
copies of the extraction of commit 7652641).

Fix: the lower NMOS moved to the local WSEL_B buffer, and the BOOST PMOS stays at 0.84 um.

Boost too deep with NEG settled
-------------------------------
Once the kick started from VSS, the deep end moved most, to -287.6 mV at ff, 1.98 V, 125 C with
fifteen ballast units and -275.6 mV with sixteen (scratch copies of the extraction).

Fix: seventeen ballast units, three kick units as before (k about 0.13, about 400 fF on NEG).

The model's split sat at the mux floor
--------------------------------------
The model's split at sf, 1.40 V, -40 C was 446 mV, VDD less the read mux's static floor, where the
sense testbench gives 286 to 323 mV. Since the split was clamped, no threshold moved it, and the
cell's split sigma came out as zero.

Cause: the bitline is empty 0.4 ns after the word line rises, and the sense line is then pulled
down by the mux PMOS in saturation, still 0.1 V above the floor at SAE. A first-order lag fitted
to a 100 mV step cannot show this.

Fix: a table of the mux's current against both voltages, with the bitline and the sense line as
separate capacitances. The table has its own deck for one read path (5 s), after a sweep inside
the column deck ran past the model testbench's 20 minutes.

Solver tolerances tried for CI time
-----------------------------------
The checkerboard at ss, 1.40 V, -40 C was run with looser tolerances (outside CI): reltol = 0.002
took as long and changed cell levels, method = gear took longer, and chgtol = 1e-13 halved the
time points and ran 27% faster but left eight cells unwritten on every write.

A second round, for CI on two cores, compared each setting with the deck as it was, on the same
corner, before a bench took it (``signoff sim`` on scratch copies of the decks):

- The checkerboards took a truncation tolerance of 10 with the step left to the error control
  and the run ending at the last read's sample: every sampled cell and Q level within 0.5 uV of
  the former settings at tt and ss, 1.40 V, and at ff, 1.98 V, 125 C, for 14 to 15% less time
  (commits 8a31b0b and 53ddf97). On the read window's circuits the tolerance of 10 read 72 bits
  wrong at tt, 1.40 V, and the checkerboards went back to the default tolerance (below, A loose
  truncation tolerance cut the one-shot short); they keep the step left to the error control
  and the shorter run.
- itl4 = 20 and xmu = 0.4 on a short checkerboard: no gain.
- Clock and pin edges from smooth behavioural sources: the solver stepped over clock edges, which
  then have no breakpoints, and a variant that kept only the breakpoints saved about 4%.
  Rejected.
- The repaired accesses with a 1 ns step cap and trtol = 10: the compare's lead over WLE read
  62.9 ps against 112.2 ps with the 200 ps cap, so that deck keeps its cap.
- The standby deck with a shorter settling window read 2.138 uA against 2.088 uA, so it keeps
  its window.
- The function testbench with trtol = 10 and a 1 ns or 20 ns step cap in place of its 200 ps cap:
  0 errors and every Q level at the strobes within 0.34 mV at ss, 1.40 V, -40 C and ff, 1.98 V,
  125 C, for 15 to 35% less time (about 5 CPU-minutes over its runs), but the read word lines'
  peaks moved by up to 24 mV, so the pulse that the cap was set for is resolved less finely.
  The deck keeps its cap.

The repair compare settled after WLE
------------------------------------
WLE rises only three or four gate delays after the registered address (0.4 ns at tt, 0.9 ns at
ss, 1.40 V, -40 C), and the first three compares were slower than that. Each was measured with
the repaired function run (tt) or the spare row's boost run (ss, 1.40 V, -40 C and ff, 1.40 V,
125 C), outside CI.

- A MISS line from a NAND and NOR tree after pass-gate equalities, into the static A[4:3]
  decode. MISS and the decode took 0.44 ns after the address at tt, so at tt MISS was still at
  0.44 V when WLE rose on a miss after a match, and on the next read both the replaced row and
  the spare row opened.
- MISS moved into the predecoder's stack under WLE, with MATCH from a NOR of the two halves.
  MISS now led WLE by 90 ps at tt and 160 ps at ss on a miss, but on a change to a match MATCH
  rose 200 ps after WLE at ss. The pass gates hung straight off the registers' small output
  stages, whose edges slowed under the load.
- The compare taken from the PA lines and the static A[4:3] decode through pass gates with
  static selects. EQL and EQH led WLE, but MISS, a NAND after EQL, fell 260 ps after WLE at ss
  and 42 ps after it at ff, 1.40 V.

Cause: every level after the address costs 100 to 250 ps at ss, 1.40 V, -40 C, and each try
kept a loaded level or two on the way to MISS. Fix: the address rails are buffered inside the
compare, the equalities are pass-gate muxes, EQL_N is one NAND, and MISS is EQL_N through a pass
gate in the repaired group. The lead is 229 ps at ss, 1.40 V, -40 C and 143 ps at ff, 1.40 V,
125 C.

BOOST driver too weak for the drawn BOOST channel
-------------------------------------------------
With BOOST on met2 risers from the slice's bottom edge (Column layout), each column's BOOST input
rose from 4.61 to 6.33 fF on the extraction, and the BOOST driver's 2.52 um PMOS brought the assist
down to 1.04 stages at ff, 1.40 V (boost testbench, every corner and both supplies, outside CI).
At 2.94 um NEG was 10.6 mV above VSS when the kick started at ff, 1.98 V, past the 10 mV row; at
3.36 um it was 9.7 mV, but the shallowest level fell to -140.1 mV.

Cause: the kick must land well ahead of the word line's fall, and NEG must be settled at VSS when
it starts; a slower BOOST edge loses the first, a faster one the second.

Fix: a 3.78 um PMOS. The shallowest level is -136.4 mV (ss, 1.40 V), NEG starts at most 9.0 mV
above VSS (fs, 1.98 V, 125 C) and the assist is at least 1.66 stages (commit 7611b35).

BOOST joined across abutted slices
----------------------------------
The slice drew BOOST as one met1 strip from edge to edge, so sixteen abutted slices would join
BOOST0 and BOOST1: on an assisted write to an even column BOOST0's driver would fight BOOST1's for
the whole boost window. The macro's netlist keeps the two nets apart, so no testbench could show
it.

Fix: BOOST enters each slice on met2 from the bottom edge on its own track beside VDD, and its met1
strip runs only from that track to the boost NAND's gate (commit 84396a1). Tests on the layout
script check that the strip keeps the met1 spacing from both slice edges.

The sense testbench's step overstated the split
-----------------------------------------------
With a 50 ps step cap and the default truncation tolerance, the sense testbench read 238.4 mV at
SAE at ff, 1.40 V, 125 C, where a 10 ps cap reads 216.2 mV and 5 ps 214.9 mV; at sf, 1.40 V,
-40 C it read 254.6 mV against 263.7 mV. Every split quoted before commit 21dba75 carries this
error, about 20 mV too high at ff, 1.40 V, 125 C.

Cause: the split is read at SAE's edge on sense lines that are still moving, and a 50 ps cap
with the default tolerance lets the step grow across that edge. A larger cap with the default
tolerance was worse (290 mV with 100 ps, 171 mV with 200 ps).

Fix: a truncation tolerance of 0.3 with a 1 ns cap, within 1.4 mV of the 10 ps cap at ff, 1.40 V,
125 C and at sf and fs, 1.40 V, -40 C, for 1.26 times the time of the former deck.

A read window met on 30 samples and missed at three sigmas
----------------------------------------------------------
The read window passed sense_split_hot (every one of 30 samples at least 150 mV at ff, 1.40 V,
125 C), but with the accurate deck a draw of 100 other samples (seed 20261226) gave a mean of
216.9 mV and a sigma of 41.1 mV: 93.6 mV at the mean less three sigmas, a least split of 100.3 mV,
and 7 samples under 150 mV, with no read error.

Cause: the window was placed for 150 mV in the weakest of 30 samples, a two-sigma statement,
and the 50 ps step of the sense testbench added about 20 mV to every split.

Fix: SAE held back by a weaker SAE NAND (0.5 um in series, 0.84 before). With the read word line
also closed later by a weaker pull-up on WLE's input inverter (2.0 um, 3.0 before), the same draw
gave a mean of 320.0 mV and a sigma of 41.6 mV, 195.2 mV at the mean less three sigmas (commit
3199c70), but that pull-up moved the write word line and NEG's start (below, NEG above VSS at the
kick after the read window's change) and went back. With SAE's change alone the same draw gives
a mean of 290.3 mV and a sigma of 42.0 mV, 164.4 mV at the mean less three sigmas and 165.9 mV at
the least (``make read-window``'s command on the circuits of commit 1f57e77). A whole stage more
(WLE_W to T7_N, SAE_W from T8) gave 390 mV without mismatch, but 2.6 uW more at tt and a whole
stage more of read access, so the smaller change went in.

A loose truncation tolerance cut the one-shot short
---------------------------------------------------
The CI run of commit 01c022b read 72 bits wrong in the checkerboard at tt, 1.40 V: nine reads
left Q at the word read before, while every cell held its data. The checkerboards ran with a
truncation tolerance of 10, which had matched ngspice's default to a microvolt on the sampled
levels of the earlier circuits. Rerun to 720 ns with every point written, the failing read
(word 1) took 55 points against 72 with the default: the one-shot's GO fell 0.8 ns early, SAE was
0.2 ns wide against 0.9 ns, and the amplifier gave a 0 for a 1. With the default tolerance the
whole run read 0 errors, and its one-shot edges fell on the same points as with the former 1 ns
step cap.

Cause: the error control with a tolerance of 10 let the step grow across the delay line's edges,
and the read window's changes (commit 3199c70) moved those edges to where it stepped over them;
sampled levels at a few corners cannot show that a setting is safe on a self-timed circuit.

Fix: the checkerboards keep the step left to the error control and the run ending at the last
read's sample, with the default truncation tolerance (commit 1f57e77): 0 errors at tt, 1.40 V
when the failing run's deck was rerun with the default, and 0 errors and 0 flips at every corner
and both supplies in the CI run of commit 1f57e77. The time that the tolerance saved, 8 to 10% of
the checkerboards by the earlier comparison, is back in CI.

NEG above VSS at the kick after the read window's change
--------------------------------------------------------
In the same CI run boost_neg_start read 10.10 mV at fs, 1.98 V, 125 C, past the 10 mV row; it was
9.03 mV on the circuits before the read window's change. Run on that corner with each half of the
change alone, the weaker SAE NAND gave 9.03 mV and the 2.0 um pull-up on WLE's input inverter
10.10 mV: the smaller pull-up lets WLEB fall sooner, so the write word line opened 13 ps earlier
(6.003 against 6.016 ns in the run), with the kick's timing unchanged. A BOOST driver of 4.2 um
with the pull-up kept gave 9.37 mV.

Cause: the pull-up was sized for the read window's close and checked on reads, and the boost rows
were not rerun before the CI run; it also sets when the write word line opens, against which
NEG's start has only about 1 mV of margin at fs, 1.98 V, 125 C.

Fix: the pull-up is 3.0 um again and the read window keeps SAE's change alone (commit 1f57e77).

Testbench issues
----------------
These were faults of the testbenches, not of the design, and are kept here because they hid
or faked results.

- Thresholds written as {vdd/2} in a .control block are not expanded by ngspice. The decks now
  measure the supply after the transient and compare with half of it.
- The one-shot's set flop can power up set, and the access that follows writes whatever the
  registers hold. Every deck clears the set flop's slave node with .ic.
- A tran step of 5 ps is also ngspice's largest step, which forced 5,000 points per 25 ns. The
  decks use 50 ps (or an explicit 1 ns limit) and let the error control choose.
- On the drawn column, inner nets named as in the schematic (xcolumn0.xcell0.q) are not found,
  in .ic lines or in probes. The decks use the extraction's flat names (xcolumn0.xcell0_q).
- The boost bench's fallback for a kick that ends after the word line falls took a maximum over
  a 1 ps window, which ngspice returns as 0. Both boost benches now read the bitline at the word
  line's fall with find.
- A sample deck rerun by hand must use signoff's start-up file (SPICE_USERINIT_DIR, with
  ngbehavior=hsa). Without it the same seed draws other samples (splits up to 68 mV off), the
  kick ratio at ff, 1.40 V, 125 C reads 0.118 instead of 0.158, and a narrow word-line pulse
  survived that failed under signoff.
- With interpolated output (.options interp) and a step cap above the output step, ngspice 45
  stopped writing points after 56 ns of a 240 ns run. The function testbench writes the solver's
  own points.
- NEG read at the plate's 90% crossing already carries a tenth of the kick, so a settled NEG read
  below -10 mV. neg_start_mv is the highest NEG from the clamp gate at 90% to the plate at 90%.
- Under the planted kick-polarity fault the plate never falls, and that measure voided the run.
  It is printed only when the plate falls, so the fault is caught by its level.
- After the repair ports were added, the CI run of commit 1bb48c3 gave no model or register
  figures: the model's decks did not include the compare and the spare row's path, and the
  register testbench still wired the periphery's wire loads with their old port list. Both now
  follow the top level.
- The boost testbench's stress duration ran from the bitline's first fall through -10 mV to its
  first rise. At sf, 1.40 V, -40 C the released clamp leaves the bitline a millivolt either side
  of -10 mV before the kick, so it read 130 ps where the bitline stays below ground for 1.50 ns
  (CI run of commit 1f57e77). It now runs to the last rise (commit 5e3037b).
- The bit-0 slice's lumped loads of the other columns came from the schematic. On the extraction
  the column measured 49 fF (BOOST) and 45 fF (WSEL) where 40 and 29 fF were lumped. They now come
  from the slice testbench's input-charge figures.
