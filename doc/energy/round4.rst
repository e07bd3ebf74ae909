Supply power, round 4: the sense amplifier
==========================================

The sense amplifier lost the reset devices on its drain nodes, which now come back to about
VDD - Vtn through the latch NMOS. The cross-coupled NMOS went from 5/0.2 um to 3.33/0.3 um (the
same 1 um2), the latch PMOS to 0.42 um, the buffer pull-ups to 0.84 um and the output driver's
pull-downs to 0.64 um.

Runs: ``make energy-detail`` at commit da7f851 for the split, and the power testbench in the CI
run of commit 4febeb5 (``bash .ci/run`` in a clean clone) for the power.

Power testbench, tt, 1.8 V, 50 MHz: 282.38 uW (288.41 uW before the round), against 150 uW.

==========================================  ==========
Block group (power testbench's supplies)    pJ a cycle
==========================================  ==========
Clock buffer, registers, control drivers    1.53
One-shot delay line and windows             0.69
Predecoder, row decoder and word lines      0.38
16 columns (extracted)                      2.37
8 sense amplifiers and output stages        0.70
Total                                       5.67
==========================================  ==========

==============================================  =====  ======
Budget group                                    pJ     budget
==============================================  =====  ======
Bitlines on writes, written and half-selected   0.59   0.57
Bitlines on reads                               0.40   0.15
Kick plates                                     0.88   0.88
Boost logic and write drivers                   0.47   0.25
Precharge line (PRE_N)                          0.33   0.18
Clock buffer and registers                      0.66   0.50
WLE, SAE, BOOST, WSEL and RSEL drivers          0.54   0.35
One-shot stages and windows                     0.69   0.35
Decoder and word line                           0.38   0.32
Sense amplifiers and outputs                    0.70   0.50
Other (cells, read mux, wiring)                 0.02
Total                                           5.67   4.05
==============================================  =====  ======

The read group fell from 0.81 to 0.70 pJ. The offset sigma went up by about 0.8 mV, to 7.9 to
8.3 mV against a limit of 12 mV, and the read access at ss, 1.40 V, -40 C fell from 3.94 to
3.83 ns.
