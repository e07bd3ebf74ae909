# Ullvar

Ullvar is a 256-bit (32 words x 8 bits) 6T SRAM hard macro on SKY130 for an automotive
microcontroller. It runs from one supply of 1.40 to 1.98 V over -40 to 125 C. The column being
written gets a negative bitline: a cap_mim_m3_1 capacitor kicks the low bitline about 150 to
250 mV below ground before the word line closes, so that the cell writes at 1.40 V. A static
pin (NBL_EN) turns the assist off for the production tester, which then writes at 1.62 V.

The macro is a set of SPICE subcircuits on nfet_01v8 and pfet_01v8, one block a file in
`spice/`, simulated in ngspice with the kit's models. The macro is still simulated from its
schematics with estimated wire loads. The column slice is drawn by `layout/column.py` and signed
off on its own in `signoff/column.toml`; its extraction does not replace the column schematic in
the macro yet.

```
 CLK ─► clock buffer ─► CEN register (GO) ─► delay line ─┬─ PRE_N ──────────► precharge
 CEN ─┘                     ▲                             ├─ WLE ─► predecoder ─► row decoder ─► WL[15:0]
                            └──────── RST (last tap) ─────┤
 WEN, A[4:0], D[7:0] ─► input registers ─► control ───────┼─ WSEL, RSEL_N, BOOST, SAE
 NBL_EN ──────────────────────────────────► control       │
                                                           ▼
                       16 columns: 16 bitcells, precharge and equalizer, read mux,
                       write driver, boost (clamp, kick MIM, ballast MIM)
                                                           │ SBL, SBLB (two columns a bit)
 Q[7:0] ◄── output latch and driver ◄── 8 sense amplifiers ◄┘
```

## Results

The table below is `spec/table.md` of the CI run of 2026-12-24 (`bash .ci/run` in a clean
clone of commit d443b62, 29 minutes on 8 cores, 206 CPU-minutes), whose verdict was
SIGNOFF OPEN. Every figure is from the schematic with estimated wire loads. The power row is
missed, and the model, March sequencer and flow rows are not built; all of them stand in
`signoff/pending` with their reasons. The datasheet (doc/datasheet.rst) gives the figures corner
by corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write then read back, typical (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Write then read back, every corner at its own supply (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Read access, clock to data out, slow, 1.40 V, -40 C (extracted slice) | at most 6 | 3.4932 | ns | ss_cold | 3.4932 | 3.4932 | met on the schematic |
| Checkerboard write then read of all 32 words, assist on, 1.40 and 1.98 V | at most 0 | 0 | bits | tt vdd=1.4 | 0 | 0 | met on the schematic |
| Cells that flipped during the checkerboard writes, assist on, 1.40 and 1.98 V | at most 0 | 0 | cells | tt vdd=1.4 | 0 | 0 | met on the schematic |
| Boost level on the low bitline, 1.40 and 1.98 V (extracted slice) | at least -280, at most -120 | -144.86 | mV | ss_cold vdd=1.4 | -246.23 | -144.86 | met on the schematic |
| Assisted write at 1.40 V, sf, -40 C, every one of 30 mismatch samples | at least 1 | 1 | bit | sf_cold vdd=1.4 sample 1 | 1 | 1 | met on the schematic |
| Reads of both data values through the sense amplifier, sf, 1.40 V, -40 C, every one of 30 mismatch samples | at most 0 | 0 | bits | sf_cold sample 1 | 0 | 0 | met on the schematic |
| Checkerboard with the assist off, 1.62 V (tester guard band) | at most 0 | 0 | bits | tt vdd=1.62 | 0 | 0 | met on the schematic |
| Standby leakage, clock stopped, fast, 1.98 V, 125 C | at most 12 | 1.7357 | uA | ff_hot | 1.7357 | 1.7357 | met on the schematic |
| Average supply power, 50 MHz, alternating write and read, typical, 1.8 V | at most 150 | 273.86 | uW | tt | 273.86 | 273.86 | missed on the schematic |
| Half-selected read SNM, mean, tt process, 1.98 V, 125 C | at least 60 | 306.43 | mV | tt temp=125 vdd=1.98, mean of 50 samples | 306.43 | 306.43 | met on the schematic |
| Half-selected read SNM, sigma, tt process (term of the goal rsnm_tt_m4s) | no limit | 28.867 | mV | tt temp=125 vdd=1.98, sigma of 50 samples | 28.867 | 28.867 | measured on the schematic (stretch) |
| Half-selected read SNM, mean, ss process, 1.98 V, 125 C | at least 60 | 349.02 | mV | ss_cold temp=125 vdd=1.98, mean of 50 samples | 349.02 | 349.02 | met on the schematic |
| Half-selected read SNM, sigma, ss process (term of the goal rsnm_ss_m4s) | no limit | 28.587 | mV | ss_cold temp=125 vdd=1.98, sigma of 50 samples | 28.587 | 28.587 | measured on the schematic (stretch) |
| Half-selected read SNM, mean, ff process, 1.98 V, 125 C | at least 60 | 261.47 | mV | ff_hot temp=125 vdd=1.98, mean of 50 samples | 261.47 | 261.47 | met on the schematic |
| Half-selected read SNM, sigma, ff process (term of the goal rsnm_ff_m4s) | no limit | 28.639 | mV | ff_hot temp=125 vdd=1.98, sigma of 50 samples | 28.639 | 28.639 | measured on the schematic (stretch) |
| Half-selected read SNM, mean, sf process, 1.98 V, 125 C | at least 60 | 230.34 | mV | sf_cold temp=125 vdd=1.98, mean of 50 samples | 230.34 | 230.34 | met on the schematic |
| Half-selected read SNM, sigma, sf process (term of the goal rsnm_sf_m4s) | no limit | 28.664 | mV | sf_cold temp=125 vdd=1.98, sigma of 50 samples | 28.664 | 28.664 | measured on the schematic (stretch) |
| Half-selected read SNM, mean, fs process, 1.98 V, 125 C | at least 60 | 374.87 | mV | fs_hot temp=125 vdd=1.98, mean of 50 samples | 374.87 | 374.87 | met on the schematic |
| Half-selected read SNM, sigma, fs process (term of the goal rsnm_fs_m4s) | no limit | 28.712 | mV | fs_hot temp=125 vdd=1.98, sigma of 50 samples | 28.712 | 28.712 | measured on the schematic (stretch) |
| Assisted write at 1.30 V, typical (1 when the cell took the new value) | at least 1 | 1 | bit | tt vdd=1.3 | 1 | 1 | met on the schematic (stretch) |
| Write time, ss, 1.40 V, mean of 30 mismatch samples (stretch: mean + 4 sigma under 1.5 ns) | no limit | 0.13413 | ns | ss_cold vdd=1.4, mean of 30 samples | 0.13413 | 0.13413 | measured on the schematic (stretch) |
| Write time, ss, 1.40 V, sigma of 30 mismatch samples | no limit | 0.011648 | ns | ss_cold vdd=1.4, sigma of 30 samples | 0.011648 | 0.011648 | measured on the schematic (stretch) |
| Model read access time against the transistors, absolute error | at most 10 |  | % |  |  |  | not measured |
| March C- bench around the macro model: failed checks | at most 0 |  | checks |  |  |  | not measured |
| Unknown output bits after reset, Icarus | at most 0 |  | bits |  |  |  | not measured |
| Sequencer setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routed with no DRC or routing violation | at most 0 |  | markers |  |  |  | not measured |

## Column layout

![column slice](doc/column_layout.png)

The slice above lies on its side, with the bottom edge on the right. It is 5.07 x 82.04 um
(416 um2). The 16 cells are point-symmetric thin cells, rows mirrored in pairs so that BL, VDD
and VSS contacts are shared, with a tap row at each end of the array. The precharge and
equalizer sit above the array; the read mux, the write drivers with the clamp, and the write and
boost logic sit below it. The kick inverter is drawn as two fingers, because its 3 um NMOS would
not fit beside the well in one. The eighteen MIM units (three kick, fifteen ballast) stand in one
column at one pitch over the logic and the array, with NEG on met4 over all of them. The column
runs on well past the precharge, so it sets the slice's height. Word lines, PRE_N and BOOST
cross the slice in met1; WSEL, RSEL_N, SBL and SBLB leave through the bottom edge in met2, and
WD and WD_N leave through the right edge, where the other column of the bit is mirrored.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, which judges
every figure against the specification's locked limits. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of
open items in `signoff/pending`. It also needs ngspice 45, the SKY130 kit under `$PDK_ROOT`,
GNU make, and Python 3 with numpy and pytest (`.ci/run` installs the last two from PyPI).

## Commands

    make sim     # the function testbench at the typical corner
    make gds     # the column slice, build/gds/column.gds
    make layout-plot   # redraws doc/column_layout.png
    make test    # what CI runs: generated files, pytest, signoff run on every configuration, the open items
