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
cut, 5.5 pJ a cycle against 3.0. Four rounds of rework have not brought it under the limit. Each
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

Fix: none within the plan. The row stands in the open items with the best figure, round 4's.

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
