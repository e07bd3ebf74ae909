Supply power, round 5: the planned energy revision
==================================================

The read window went through a decoder whose word line rises and falls with matched delays from
WLE, with SAE after it. BOOST was decoded per column of the pair, so that half-selected columns
switch no boost gate. The precharge devices went to minimum and the PRE_N driver to 2/5 um. NEG
gained the 8 um clamp and seventeen ballast units that a settled NEG at the kick's start needs.

Runs: ``make energy-detail`` at commit eb7607c, which also runs the power testbench.

Power testbench, tt, 1.8 V, 50 MHz: 291.5 uW, 9 uW more than round 4, against 150 uW.

==========================================  ==========
Block group (power testbench's supplies)    pJ a cycle
==========================================  ==========
Clock buffer, registers, control drivers    1.42
One-shot delay line and windows             0.70
Predecoder, row decoder and word lines      0.37
16 columns (extracted)                      2.67
8 sense amplifiers and output stages        0.68
Total                                       5.84
==========================================  ==========

==============================================  =====  ======
Budget group                                    pJ     budget
==============================================  =====  ======
Bitlines on writes, written and half-selected   0.62   0.57
Bitlines on reads                               0.35   0.15
Kick plates                                     0.93   0.88
Boost logic and write drivers                   0.75   0.25
Precharge line (PRE_N)                          0.26   0.18
Clock buffer and registers                      0.64   0.50
WLE, SAE, BOOST, WSEL and RSEL drivers          0.51   0.35
One-shot stages and windows                     0.70   0.35
Decoder and word line                           0.37   0.32
Sense amplifiers and outputs                    0.69   0.50
Other (cells, read mux, wiring)                 0.02
Total                                           5.84   4.05
==============================================  =====  ======

The settled NEG cost 0.28 pJ in the clamp's gate, the WSEL_B buffer and the wider select NMOS,
more than the read window (0.05 pJ), BOOST per column (0.04 pJ) and the precharge line (0.07 pJ)
saved.
