Supply power, round 7: the spare row
====================================

The spare row added the repair compare and the spare row's decoder path, the predecoder's NAND3
under WLE with a larger decode inverter, and a 17th cell on every bitline. The repair pins were
low for the measurement.

Runs: the power testbench in the CI run of commit 1bb48c3, and ``make energy-detail`` at commit
de2e76c for the split by budget group.

Power testbench, tt, 1.8 V, 50 MHz: 284.9 uW, 3.4 uW more than round 6, against 150 uW.

==========================================  ==========
Block group (power testbench's supplies)    pJ a cycle
==========================================  ==========
Clock buffer, registers, control drivers    1.43
One-shot delay line and windows             0.70
Predecoder, row decoder, compare, spare     0.40
16 columns (extracted)                      2.68
8 sense amplifiers and output stages        0.49
Total                                       5.70
==========================================  ==========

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

The spare row costs 0.07 pJ a cycle with the repair off: the compare 0.02 pJ, the predecoder's
NAND3 and its decode inverter 0.01 pJ, the address registers' compare buffers 0.01 pJ, the
spare row's path 0.004 pJ and the 17th cell on every bitline 0.02 pJ.
