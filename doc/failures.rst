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
The power bench (alternating write and read at 50 MHz, tt, 1.8 V) measured 274 uW against
150 uW, 5.5 pJ a cycle against 3.0.

Cause: a split-supply copy of the bench put 1.8 pJ of each cycle in the control block (clock
buffer, 15 registers and the large output drivers), 0.9 pJ in the one-shot, 1.5 pJ in the
columns, 1.0 pJ in the sense amplifiers and outputs and 0.3 pJ in the decoder. With 130 uA of
cell current on 20 fF, every bitline of the open row swings nearly fully within any word-line
pulse the delay line can make, and the periphery was sized for speed, not energy.

Fix: none yet. The row stands in the open items with this figure.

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
