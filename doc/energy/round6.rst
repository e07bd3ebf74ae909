Supply power, round 6: the sense amplifier and output stage
===========================================================

The sense amplifier got a 1 um tail, 2/0.15 um latch NMOS, 0.5/0.15 um latch PMOS and minimum
buffers and drivers. The output stage drives Q straight from the amplifier's pulses and holds it
with a keeper that the driving pulse cuts, so a read that leaves the data unchanged switches only
the pulse.

Runs: ``make energy-detail`` at commit 69bfab9 for the split, and the power testbench in the CI
run of commit 5182328 for the power.

Power testbench, tt, 1.8 V, 50 MHz: 281.5 uW, the best figure so far, against 150 uW.

==========================================  ==========
Block group (power testbench's supplies)    pJ a cycle
==========================================  ==========
Clock buffer, registers, control drivers    1.41
One-shot delay line and windows             0.70
Predecoder, row decoder and word lines      0.37
16 columns (extracted)                      2.67
8 sense amplifiers and output stages        0.49
Total                                       5.63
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
WLE, SAE, BOOST, WSEL and RSEL drivers          0.50   0.35
One-shot stages and windows                     0.70   0.35
Decoder and word line                           0.37   0.32
Sense amplifiers and outputs                    0.49   0.50
Other (cells, read mux, wiring)                 0.02
Total                                           5.63   4.05
==============================================  =====  ======

The sense amplifiers and outputs met their budget. The amplifier's reset fell from 0.39 to
0.23 pJ, and the offset sigma stayed at 8.4 mV at tt, 1.40 V, -40 C.
