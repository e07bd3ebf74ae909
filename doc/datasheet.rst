Ullvar datasheet
================

Ullvar is a 256-bit (32 x 8) synchronous single-port SRAM macro on SKY130 with a
negative-bitline write assist. It runs from one supply of 1.40 to 1.98 V (nominal 1.8 V) over
-40 to 125 C. Every figure here is from the transistor-level schematic with estimated wire loads;
no layout has been drawn yet.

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
VDD      pwr  1.40 to 1.98 V.
VSS      pwr  Ground.
=======  ===  ==================================================================

Timing at the pins
------------------

==============================  =========  =======================================
Parameter                       Value      Condition
==============================  =========  =======================================
Setup of CEN, WEN, A, D         0.5 ns     before CLK rises, every corner
Hold of CEN, WEN, A, D          0.5 ns     after CLK rises, every corner
Clock period                    20 ns      the only period tested; the one-shot
                                           re-arms inside it at every corner
Read access, CLK to Q           3.49 ns    ss, 1.40 V, -40 C, Q loaded with 15 fF
==============================  =========  =======================================

Results
-------

All figures are from the CI run of 2026-12-24 on commit d443b62 (schematic with estimated
wire loads). The corners are tt (1.8 V, 25 C), ss_cold (1.40 V, -40 C, cap low), ff_hot
(1.98 V, 125 C, cap high), sf_cold (1.40 V, -40 C, cap high) and fs_hot (1.98 V, 125 C, cap
low); a supply given with a row overrides the corner's own.

===========================================  ==============  ===================================
Figure                                       Limit           Result
===========================================  ==============  ===================================
Write then read back, 30% duty cycle,        0 errors        0 at every corner
setup and hold windows of 0.5 ns
Read access, CLK to Q, ss, 1.40 V, -40 C     6 ns max        3.49 ns
Checkerboard, 32 writes and 32 reads,        0 errors        0 errors, 0 flips at every corner,
assist on, 1.40 and 1.98 V                                   both supplies
Checkerboard with the assist off, 1.62 V     0 errors        0 at every corner
Boost level on the low bitline, 1.40 V       -120 to -280    -145 to -179 mV
Boost level on the low bitline, 1.98 V       -120 to -280    -210 to -246 mV
Half-selected read SNM, 1.98 V, 125 C,       60 mV min       116 (sf) to 260 (fs) mV
mean - 4 sigma of 50 samples
Assisted write, sf, 1.40 V, -40 C,           every sample    30 of 30, in 0.066 to 0.110 ns
30 samples
Sense path reads, sf, 1.40 V, -40 C,         0 errors        0, split at SAE 385 to 437 mV
30 samples
Standby leakage, ff, 1.98 V, 125 C           12 uA max       1.74 uA
Supply power, 50 MHz, alternating write      150 uW max      274 uW (missed)
and read, tt, 1.8 V
Assisted write at 1.30 V, tt (stretch)       written         written
Write time, ss, 1.40 V, mean + 4 sigma of    under 1.5 ns    0.134 + 4 x 0.012 = 0.18 ns
30 samples (stretch)
===========================================  ==============  ===================================

The read SNM means are 306 (tt), 349 (ss), 261 (ff), 230 (sf) and 375 (fs) mV, each with a
sigma of about 28.7 mV. The write time runs from the word line's rise to the cell's crossing;
the bitline is already low when the word line opens, so most cells flip within 0.15 ns.

The supply power misses its limit by 83%. An access spends about 1.8 pJ in the control block,
0.9 pJ in the one-shot, 1.5 pJ in the columns (every bitline of the open row swings nearly
fully), 1.0 pJ in the sense amplifiers and outputs and 0.3 pJ in the decoder (split-supply copy
of the power bench at tt, 2026-12-24). The first cut is not sized for power.

Plots
-----

The plots are drawn by doc/make_plots.py from the same CI run.

.. image:: butterfly.png

The butterfly curves of the half-selected cell (word line and both bitlines at VDD) for the
first mismatch sample at three corners. The sf corner, with the faster NMOS and the slower PMOS
of this kit, has the smallest lobes.

.. image:: boost_levels.png

The boost level at each corner: the lowest level over the boost and its release, and the highest
level from the end of the kick to the word line's fall. The grey band is the specification's
window.

.. image:: read_access.png

The read of the read bench at ss, 1.40 V, -40 C. Q held 0x55 from the previous read, so every
bit toggles.
