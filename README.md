# Ullvar

Ullvar is a 256-bit (32 words x 8 bits) 6T SRAM hard macro on SKY130 for an automotive
microcontroller. It runs from one supply of 1.40 to 1.98 V over -40 to 125 C. The column being
written gets a negative bitline: a cap_mim_m3_1 capacitor kicks the low bitline about 136 to
259 mV below ground while the word line is open, so that the cell writes at 1.40 V. A static
pin (NBL_EN) turns the assist off for the production tester, which then writes at 1.62 V.
A spare row (one more cell in every column) can take the place of any one of the 16 rows: with
the static repair pins RED_EN high and RED_A[3:0] naming the row by its A[4:1], every access to
that row goes to the spare row instead.

The macro is a set of SPICE subcircuits on nfet_01v8 and pfet_01v8, one block a file in
`spice/`, simulated in ngspice with the kit's models. The column slice is drawn by
`layout/column.py`, signed off on its own in `signoff/column.toml`, and its capacitance
extraction stands in for the column schematic in every macro testbench. The periphery is still
simulated from its schematics with estimated wire loads.

A Python model in `model/` gives read access, write time, sense offset and the cells' margin
spread from block testbenches at each corner, and is checked against the transistor read. A
March C- sequencer in `rtl/` tests the macro from its pins; its testbench in `tb/` runs it
against a behavioural model of the macro with injected faults, and `flow/` takes it through the
stock OpenROAD flow on sky130hd.

```
 CLK ─► clock buffer ─► CEN register (GO) ─► delay line ─┬─ PRE_N ──────────► precharge
 CEN ─┘                     ▲                             ├─ WLE ─► predecoder ─► row decoder ─► WL[15:0]
                            └──────── RST (last tap) ─────┤            ▲ MISS[3:0]
                                                          │            │
 RED_EN, RED_A[3:0] ─────────────────────────────► repair compare ─┬───┘
                                                          │        └ EQL, EQH ─► spare row path ─► SWL
 WEN, A[4:0], D[7:0] ─► input registers ─► control ───────┼─ WSEL, RSEL_N, BOOST0/1, SAE
 NBL_EN ──────────────────────────────────► control       │
                                                           ▼
                       16 columns: 16 bitcells and a spare, precharge and equalizer,
                       read mux, write driver, boost (clamp, kick MIM, ballast MIM)
                                                           │ SBL, SBLB (two columns a bit)
 Q[7:0] ◄── output driver, keeper ◄─── 8 sense amplifiers ◄┘
```
## Results

The tables below are `spec/table.md` of the CI run of 2026-12-26 (`bash .ci/run` in a clean
clone of commit 1f57e77, 42.1 minutes on 8 cores, 254 CPU-minutes of user time), whose verdicts
were SIGNOFF PASS for the column slice and SIGNOFF OPEN for the macro. Every macro figure comes
from the extracted 17-cell column slice with the periphery's schematics and estimated wire
loads, which signoff's status column calls "on the schematic". The model row compares the
Python model with the transistor read on the same netlists, and the March, reset and flow rows
come from the sequencer's logic simulation and its OpenROAD run. The spare row's rows (repaired
accesses, the compare's lead over WLE, the spare row's boost and read) follow the locked rows,
which all hold with the repair off. Only the power row is missed; the lock records it as out of
reach in this organization, and it stands in `signoff/pending` with its reason and best figure,
as do the open aims of the design (the boost level 25 mV inside its limits, the energy budget by
block group, the write word line's lead and CI's 190 CPU-minutes). The datasheet gives the
figures corner by corner, and the design notes the runs outside CI (make targets).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write then read back, typical (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Write then read back, every corner at its own supply (transistors) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Read access, clock to data out, slow, 1.40 V, -40 C (extracted slice) | at most 6 | 3.8788 | ns | ss_cold | 3.8788 | 3.8788 | met on the schematic |
| Checkerboard write then read of all 32 words, assist on, 1.40 and 1.98 V | at most 0 | 0 | bits | tt vdd=1.4 | 0 | 0 | met on the schematic |
| Cells that flipped during the checkerboard writes, assist on, 1.40 and 1.98 V | at most 0 | 0 | cells | tt vdd=1.4 | 0 | 0 | met on the schematic |
| Boost level on the low bitline, 1.40 and 1.98 V (extracted slice) | at least -280, at most -120 | -136.41 | mV | ss_cold vdd=1.4 | -258.86 | -136.41 | met on the schematic |
| Assisted write at 1.40 V, -40 C, sf and fs, every one of 30 mismatch samples | at least 1 | 1 | bit | sf_cold temp=-40 vdd=1.4 sample 1 | 1 | 1 | met on the schematic |
| Reads of both data values through the sense amplifier, 1.40 V, -40 C, sf and fs, every one of 30 mismatch samples | at most 0 | 0 | bits | sf_cold temp=-40 vdd=1.4 sample 1 | 0 | 0 | met on the schematic |
| Checkerboard with the assist off, 1.62 V (tester guard band) | at most 0 | 0 | bits | tt vdd=1.62 | 0 | 0 | met on the schematic |
| Standby leakage, clock stopped, fast, 1.98 V, 125 C | at most 12 | 2.08 | uA | ff_hot | 2.08 | 2.08 | met on the schematic |
| Average supply power, 50 MHz, alternating write and read, typical, 1.8 V | at most 150 | 286.94 | uW | tt | 286.94 | 286.94 | missed on the schematic |
| Half-selected read SNM, mean, tt process, 1.98 V, 125 C | at least 60 | 306.43 | mV | tt temp=125 vdd=1.98, mean of 50 samples | 306.43 | 306.43 | met |
| Half-selected read SNM, sigma, tt process (term of the goal rsnm_tt_m4s) | no limit | 28.867 | mV | tt temp=125 vdd=1.98, sigma of 50 samples | 28.867 | 28.867 | measured (stretch) |
| Half-selected read SNM, mean, ss process, 1.98 V, 125 C | at least 60 | 349.02 | mV | ss_cold temp=125 vdd=1.98, mean of 50 samples | 349.02 | 349.02 | met |
| Half-selected read SNM, sigma, ss process (term of the goal rsnm_ss_m4s) | no limit | 28.587 | mV | ss_cold temp=125 vdd=1.98, sigma of 50 samples | 28.587 | 28.587 | measured (stretch) |
| Half-selected read SNM, mean, ff process, 1.98 V, 125 C | at least 60 | 261.47 | mV | ff_hot temp=125 vdd=1.98, mean of 50 samples | 261.47 | 261.47 | met |
| Half-selected read SNM, sigma, ff process (term of the goal rsnm_ff_m4s) | no limit | 28.639 | mV | ff_hot temp=125 vdd=1.98, sigma of 50 samples | 28.639 | 28.639 | measured (stretch) |
| Half-selected read SNM, mean, sf process, 1.98 V, 125 C | at least 60 | 230.34 | mV | sf_cold temp=125 vdd=1.98, mean of 50 samples | 230.34 | 230.34 | met |
| Half-selected read SNM, sigma, sf process (term of the goal rsnm_sf_m4s) | no limit | 28.664 | mV | sf_cold temp=125 vdd=1.98, sigma of 50 samples | 28.664 | 28.664 | measured (stretch) |
| Half-selected read SNM, mean, fs process, 1.98 V, 125 C | at least 60 | 374.87 | mV | fs_hot temp=125 vdd=1.98, mean of 50 samples | 374.87 | 374.87 | met |
| Half-selected read SNM, sigma, fs process (term of the goal rsnm_fs_m4s) | no limit | 28.712 | mV | fs_hot temp=125 vdd=1.98, sigma of 50 samples | 28.712 | 28.712 | measured (stretch) |
| Assisted write at 1.30 V, typical (1 when the cell took the new value) | at least 1 | 1 | bit | tt vdd=1.3 | 1 | 1 | met on the schematic (stretch) |
| Write time, ss, 1.40 V, mean of 30 mismatch samples (stretch: mean + 4 sigma under 1.5 ns) | no limit | 0.15937 | ns | ss_cold vdd=1.4, mean of 30 samples | 0.15937 | 0.15937 | measured on the schematic (stretch) |
| Write time, ss, 1.40 V, sigma of 30 mismatch samples | no limit | 0.013843 | ns | ss_cold vdd=1.4, sigma of 30 samples | 0.013843 | 0.013843 | measured on the schematic (stretch) |
| Model read access time against the transistors, absolute error | at most 10 | 4.22 | % | ff_hot | 1.87 | 4.22 | met |
| March C- bench around the macro model: failed checks | at most 0 | 0 | checks | tt | 0 | 0 | met |
| Unknown output bits after reset, Icarus | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Sequencer setup slack, slow corner, 5% derate | at least 0 | 5.652 | ns | tt | 5.652 | 5.652 | met |
| Sequencer hold slack, slow corner, 5% derate | at least 0 | 0.997 | ns | tt | 0.997 | 0.997 | met |
| Sequencer setup slack, fast corner, 5% derate | at least 0 | 12.898 | ns | tt | 12.898 | 12.898 | met |
| Sequencer hold slack, fast corner, 5% derate | at least 0 | 0.145 | ns | tt | 0.145 | 0.145 | met |
| Sequencer routed with no DRC or routing violation | at most 0 | 0 | markers | tt | 0 | 0 | met |
| Repaired writes and reads (RED_A 0011, then 0101), word lines of every access, and the spare and replaced rows' cell nodes, typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| EQL, EQH and the accessed group's MISS past VDD/2 to WLE at a tenth of VDD, every access of the repaired run, matches and misses | at least 0 | 112.2 | ps | tt | 112.2 | 112.2 | met on the schematic |
| Clock to Q of the spare row's read over the main row's (read_access), less one, ss, 1.40 V, -40 C | at most 10 | 0.011292 | % | ss_cold | 0.011292 | 0.011292 | met on the schematic |
| Clock to Q of a read that toggles every bit, from the spare row, ss, 1.40 V, -40 C | at most 6 | 3.8793 | ns | ss_cold | 3.8793 | 3.8793 | met on the schematic |
| Plate down (10%) to the word line starting to fall (90%), in delay-line stages of the same run, 1.40 and 1.98 V | at least 1 | 1.6572 | stages | ff_hot vdd=1.4 | 1.6572 | 2.9816 | met on the schematic |
| Plate down (10%) to the word line starting to fall (90%), 1.40 and 1.98 V (60 ps is under one delay-line stage at every corner) | at least 60 | 135.37 | ps | ff_hot vdd=1.98 | 135.37 | 565.68 | met on the schematic |
| Word line low (10%) to the clamp gate passing VDD/2, 1.40 and 1.98 V (25 ps, a third of the shortest delay-line stage, keeps the order with margin) | at least 25 | 166.83 | ps | ff_hot vdd=1.98 | 166.83 | 541.61 | met on the schematic |
| NEG at the kick's start (highest from the clamp gate at 90% to the plate at 90%, both falling), 1.40 and 1.98 V | at least -10, at most 10 | 9.0313 | mV | fs_hot vdd=1.98 | -2.4283 | 9.0313 | met on the schematic |
| Written bitline below VDD at the next clock edge, 50 MHz, 1.40 and 1.98 V | at most 10 | 0.007 | mV | ff_hot vdd=1.98 | 0 | 0.007 | met on the schematic |
| Low bitline during the assisted write of the spare row, lowest and highest, 1.40 V | at least -280, at most -120 | -136.41 | mV | ss_cold vdd=1.4 | -183.89 | -136.41 | met on the schematic |
| Plate down (10%) to the spare word line starting to fall (90%), in delay-line stages, 1.40 V | at least 1 | 1.6595 | stages | ff_hot vdd=1.4 | 1.6595 | 2.3739 | met on the schematic |
| Spare word line low (10%) to the clamp gate passing VDD/2, 1.40 V | at least 25 | 254.57 | ps | ff_hot vdd=1.4 | 254.57 | 541.67 | met on the schematic |
| EQL, EQH and the replaced row's MISS past VDD/2 to WLE at a tenth of VDD, on a change to a match, 1.40 V | at least 0 | 139.89 | ps | ff_hot vdd=1.4 | 139.89 | 242.42 | met on the schematic |
| Highest level of the replaced row's word line (row 15) while the spare row is written, 1.40 V | at most 100 | 3.6245 | mV | ff_hot vdd=1.4 | 1.6452 | 3.6245 | met on the schematic |
| Energy a cycle, clock buffer, registers and control drivers, tt, 1.8 V, 50 MHz | no limit | 1.4559 | pJ | tt | 1.4559 | 1.4559 | measured on the schematic (stretch) |
| Energy a cycle, one-shot delay line and windows, tt, 1.8 V, 50 MHz | no limit | 0.69883 | pJ | tt | 0.69883 | 0.69883 | measured on the schematic (stretch) |
| Energy a cycle, predecoder, row decoder and word lines, tt, 1.8 V, 50 MHz | no limit | 0.40246 | pJ | tt | 0.40246 | 0.40246 | measured on the schematic (stretch) |
| Energy a cycle, 16 columns: bitlines, precharge, write drivers and boost, tt, 1.8 V, 50 MHz | no limit | 2.6867 | pJ | tt | 2.6867 | 2.6867 | measured on the schematic (stretch) |
| Energy a cycle, 8 sense amplifiers and output stages, tt, 1.8 V, 50 MHz | no limit | 0.49488 | pJ | tt | 0.49488 | 0.49488 | measured on the schematic (stretch) |
| Split at the sense amplifier when SAE rises, smaller of both data values, fs, 1.40 V, -40 C | at least 150 | 357.7 | mV | fs_hot temp=-40 vdd=1.4 | 357.7 | 357.7 | met on the schematic |
| Reads of both data values through the sense amplifier, ff, 1.40 V, 125 C, every one of 30 mismatch samples | at most 0 | 0 | bits | ff_hot temp=125 vdd=1.4 sample 1 | 0 | 0 | met on the schematic |
| Split at the sense amplifier when SAE rises, smaller of both data values, ff, 1.40 V, 125 C, every one of 30 mismatch samples | at least 150 | 223.92 | mV | ff_hot temp=125 vdd=1.4 sample 16 | 223.92 | 340.57 | met on the schematic |
| Split at the sense amplifier when SAE rises, smaller of both data values, ff, 1.40 V, 125 C | at least 150 | 292.86 | mV | ff_hot temp=125 vdd=1.4 | 292.86 | 292.86 | met on the schematic |
| Split at SAE, smaller of both data values, sigma of 30 mismatch samples, 1.40 V, -40 C, sf and fs | no limit | 19.631 | mV | sf_cold temp=-40 vdd=1.4, sigma of 30 samples | 19.631 | 30.833 | measured on the schematic (stretch) |
| Split at SAE, smaller of both data values, sigma of 30 mismatch samples, ff, 1.40 V, 125 C | no limit | 33.302 | mV | ff_hot temp=125 vdd=1.4, sigma of 30 samples | 33.302 | 33.302 | measured on the schematic (stretch) |
| Split at SAE, smaller of both data values, mean less three sigmas of 30 mismatch samples, ff, 1.40 V, 125 C | at least 150 | 187.24 | mV | ff_hot temp=125 vdd=1.4, 3sigma of 30 samples | 187.24 | 387.05 | met on the schematic |

The column slice alone (`signoff/column.toml`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Boost level on the low bitline of the drawn column slice alone, 1.40 and 1.98 V (extracted slice) | at least -280, at most -120 | -258.28 | mV | ff_hot vdd=1.98 | -258.28 | -169.85 | met |

## Column layout

![column slice](doc/column_layout.png)

The slice above lies on its side, with the bottom edge on the right. It is 5.07 x 91.04 um
(461.6 um2). The 17 cells (16 rows and the spare row, drawn last, next to the precharge) are
point-symmetric thin cells, rows mirrored in pairs so that BL, VDD and VSS contacts are shared,
with a tap row at each end of the array. With an odd row count the top cell is unmirrored, so
the top tap row is the bottom one turned by 180 degrees, which faces the cell's upper edge. The
precharge and equalizer sit above the array; the read mux, the write drivers with the clamp, and the write and
boost logic sit below it, with the 8 um NEG clamp as a row of eight 1 um fingers under the write
drivers. The kick inverter is drawn as two fingers, because its 3 um NMOS would not fit beside
the well in one. The twenty MIM units (three kick, seventeen ballast) stand in one
column at one pitch over the logic and the array, with NEG on met4 over all of them. The column
runs on well past the precharge, so it sets the slice's height. Word lines (SWL among them) and PRE_N
cross the slice in met1; BOOST (BOOST0 or BOOST1), WSEL, RSEL_N, SBL and SBLB leave through the bottom
edge in met2, so abutted slices never join the two BOOST lines, and WD and WD_N leave through the
right edge, where the other column of the bit is mirrored.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, which judges
every figure against the specification's locked limits. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of
open items in `signoff/pending`. It also needs ngspice 45, KLayout with its Python module
(`klayout.db`, in the Python that `PYTHON_EXE` names), Magic and Netgen, the SKY130 kit under
`$PDK_ROOT`, GNU make, Python 3 with numpy, scipy and pytest (`.ci/run` installs these three
from PyPI), Icarus Verilog for the sequencer's testbenches, and OpenROAD with Yosys and
OpenROAD-flow-scripts under `$FLOW_HOME` for its flow. The plots need matplotlib.

## Commands

    make sim     # the function testbench at the typical corner
    make gds     # the column slice, build/gds/column.gds
    make layout-plot   # redraws doc/column_layout.png
    make supply-sweep  # the write bench at fs, -40 C down from 1.40 V, assist on and off
    make crossings     # boost, write and sense benches at the crossings of bench/crossings.toml
    make model   # the model against the transistor read at the typical corner
    make model-sweep   # the model alone at every corner from 1.30 to 1.98 V, with its tables
    make energy-detail # the power sequence at tt with a supply for each sub-block, pJ a cycle
    make read-window   # the sense bench at ff, 1.40 V, 125 C over 100 samples of another draw
    make repair-corners  # the repaired accesses at ss_cold and ff_hot
    make spare-boost   # the spare row's boost at every corner and both supplies
    make write-margin  # the cell's write margin under mismatch (bench/write_margin.toml)
    make register-timing # setup and hold of the input registers at every corner
    make sense-offset  # the sense amplifier's offset under mismatch
    make march   # the March C- testbench with the good and faulty macro models
    make flow    # the sequencer through the OpenROAD flow, timed at the slow and fast corners
    make test    # what CI runs: generated files, pytest, signoff run on every configuration, the open items
