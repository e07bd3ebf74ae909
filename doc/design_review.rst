Design review findings
======================

The plan was reviewed before any circuit was drawn, and a second reading of the plan and the
specification added four cases (S1 to S4). Working through the first circuits added four more
(D1 to D4), and a review of the first cut, with its CI run and benches run on a copy with extra
probes, added L1 and W1 to W5. The model and the sequencer added M1 to M3. A review of the built specification added B1 to
B6, the review of the plan's energy revision V1, V3, V4 and V6, and its spare row V2, V5 and V7
to V9. The review of the energy revision and the spare row as built added G1 to G6, and the
review of the plan's Revision 3 (the periphery drawn) P2, which had to be settled before the row
path is drawn. This table keeps each finding with its fix and the check that
covers it. Figures quoted here come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single small kick MIM on a 17 fF node swings from k = 0.079 to 0.149 over the cap
       and junction corners, so no nominal k keeps the boost inside -120 to -280 mV.
     - serious
     - Kick and ballast MIMs from one 2.5 x 2.5 um unit (two units kick, ten units ballast,
       about 190 fF on NEG), so k is a ratio of like capacitors.
     - boost_level at five corners and 1.40 and 1.98 V
   * - R2
     - Taps that end on the clock's fall open precharge against an open word line and tie
       the word-line width to the clock's high time.
     - serious
     - One-shot set on the clock's rise and reset by its own last tap; every control is a
       window between two taps.
     - function (30% duty cycle), supply_power
   * - R3
     - With one BOOST edge the clamp is still on while the plate falls and swallows the kick.
     - serious
     - The clamp gate is the column's NAND output; the plate falls two local inverters later.
     - boost_level
   * - R4
     - A delay-line stage between clamp release and kick lets a fighting cell charge the
       floating NEG.
     - serious
     - Local gap only, bitline low before the word line opens, ballast MIM. The boost
       bench prints the lowest level and the highest level after the kick.
     - boost_level (both values), write_mismatch
   * - R5
     - A write driver released while the bitline floats below ground injects its charge and
       drives the bitline past -280 mV.
     - serious
     - Release order: word line, clamp, plate, driver, precharge.
     - boost_level (lowest value covers the release)
   * - R6
     - The first corner set paired cap high with heavy junctions and cap low with light ones,
       so neither end of the boost window was simulated.
     - serious
     - Cap high at ff_hot and sf_cold, cap low at ss_cold and fs_hot.
     - the locked corners
   * - R7
     - BOOST gated only by write and NBL_EN kicks the half-selected column, whose NEG holds
       little but the MIMs (about -0.9 V).
     - minor
     - Each column's boost NAND takes its own WSEL.
     - checkerboard_flips at 1.98 V
   * - R8
     - With CEN high the one-shot still fires, opening a word line and moving Q.
     - minor
     - The one-shot's set flop is the CEN register.
     - function (deselected cycle)
   * - R9
     - The checkerboard costs more CPU time than first budgeted.
     - serious
     - Time one checkerboard at ss_cold, 1.40 V and record it, with the whole CI run.
     - Design notes, section CPU time
   * - R10
     - With SAE far behind the word line, a planted early SAE changes no verdict.
     - serious
     - SAE is placed by the split at the slowest crossing (about 330 mV at fs, 1.40 V, -40 C
       in this first cut). The model and its planted early-SAE fault are still to come.
     - sense_mismatch; model_access_error (pending)
   * - R11
     - The sense amplifier had no mismatch row, and minimum input devices give about 29 mV of
       offset sigma.
     - serious
     - Input pair and cross-coupled NMOS of 1 um2 each; sense_mismatch and write_mismatch rows.
     - sense_mismatch, write_mismatch
   * - R12
     - 256 cells at 20 nA exceed the array's leakage budget.
     - minor
     - Cell leakage budget of 19 nA; see D3 for what the kit actually needs.
     - standby_leakage
   * - S1
     - A predecoder input slip that aliases half the rows passes a checkerboard that starts
       from unknown contents and reads back only repeated data.
     - serious
     - Every cell starts at the complement of its pattern, and after the write pass all 256
       cell nodes are compared with the physical address map (counted in errors).
     - checkerboard; one checkerboard with A[4] on both predecoder inputs (sim at tt,
       1.98 V, outside CI) gave 128 errors and 64 flips; tests/test_macro_check.py
   * - S2
     - A write into a cell that already holds the value, or starts balanced, proves nothing,
       so the assist-off row can pass with a driver too weak to overturn a cell.
     - serious
     - Both checkerboard benches start every cell at the complement of its target and
       refuse a run whose first sample does not show it.
     - checkerboard, assist_off; tests/test_macro_check.py
   * - S3
     - Write and boost benches with bench-made pulses cannot see the real kick-to-word-line
       timing or the real release order.
     - serious
     - The boost, write and sense benches run the real control, one-shot and decoder on a
       bit-0 slice (bench/slice.spice); only the clock and static pins come from the bench.
     - boost_level, write_mismatch, sense_mismatch
   * - S4
     - Inputs had no setup or hold time, so a user cannot know when A, D, WEN and CEN may move.
     - serious
     - Setup and hold limits in the datasheet's pin table; the function bench drives every
       input valid only inside that window and the opposite value outside it.
     - function at every corner
   * - D1
     - In this kit the corner called sf has the faster NMOS and the slower PMOS (nfet Idsat
       +8%, pfet -13% against tt), and fs the reverse. The plan took sf as the slow-write,
       slow-cell corner.
     - minor
     - Write and sense timing also checked at fs, 1.40 V, -40 C, outside CI; the locked
       corners are kept as they are.
     - Design notes, section Corners
   * - D2
     - Once the written cell has flipped, its pull-down and pass gate conduct from VSS into
       the negative bitline (about 40 uA at tt), so the boost decays towards ground within a
       nanosecond.
     - serious
     - The kick is placed one delay-line stage before the word line closes, and NEG carries
       about 190 fF, so the level at the word line's fall stays at -145 mV or deeper.
     - boost_level (highest value)
   * - D3
     - A 0.15 um pfet_01v8 leaks about 200 nA/um at ff, 1.98 V, 125 C; with minimum-length
       pull-ups the array alone would leak about 22 uA.
     - serious
     - Pull-ups at L = 0.2 um and every periphery PMOS that is off in standby at L = 0.18 um
       or more.
     - standby_leakage
   * - D4
     - The kick's path and the word line's falling path are about equally long, so at ff_hot,
       1.40 V and at fs, 1.40 V, -40 C the kick ends only 0 to 60 ps before the word line falls.
       The cells there write unassisted, but the assist barely acts on them.
     - minor
     - Closed by W2.
     - boost_assist, boost_release
   * - L1
     - The lock named the wrong skewed corner for the hard write and the weak read: in this
       kit's library sf has the faster NMOS and slower PMOS, fs the reverse. The mismatch rows
       ran only at sf.
     - serious
     - write_mismatch and sense_mismatch run at sf_cold and fs_hot, both at 1.40 V, -40 C
       (locked).
     - write_mismatch, sense_mismatch
   * - W1
     - Supply power 274 uW against 150 uW. The read word line stayed open nine stages after
       SAE, so one bitline of every column swung fully; kick plates and an oversized control
       block added the rest.
     - serious
     - Open. The one-shot was rebuilt with a short read window, the control, sense amplifier
       and output were sized for energy, and an energy bench splits the supply by block
       (``make energy-detail`` by sub-block). Four rounds are recorded in the design failures.
       The kick and the control, delay line and decoder alone take more than 3.0 pJ a cycle,
       and trials with fewer kick units broke a boost limit, so the row stays listed with its
       best figure.
     - supply_power (open), energy rows, make energy-detail
   * - W2
     - The kick's window was about 40 ps: the plate was down only 41 to 43 ps before the word
       line started to fall, and the clamp closed 14 to 37 ps before the word line was low.
     - serious
     - The kick has its own window (BST_W from T5), a write holds the word line to T8_N, and
       the clamp closes three stages after it. NEG carries about 360 fF so that the written
       cell's drain over the longer assist stays inside the limit.
     - boost_assist (at least one stage), boost_assist_ps, boost_release, boost_level
   * - W3
     - No simulated write needs the assist: the cell writes unassisted at every corner at
       1.40 V, and at fs, -40 C down to about 1.0 V.
     - minor
     - A write-margin bench under mismatch with the bitline at 0 V and at each corner's boost
       level, and a supply sweep with the assist on and off. Both are in the design notes.
     - write_margin rows; make supply-sweep
   * - W4
     - Figures quoted from benches that were not committed (sense offset, register setup and
       hold).
     - minor
     - Both benches are committed and run in CI; the notes quote their runs.
     - sense_offset_sigma, register_setup, register_hold
   * - W5
     - CI took 33.5 minutes before the slice, the fs mismatch rows and the column
       configuration were added.
     - minor
     - CPU time per bench is recorded in the design notes with each CI run.
     - CI's own run time
   * - M1
     - At sf, -40 C the half-selected cell's wings cross five times (a weakly stable middle
       state), and the SNM measurement took the small lobes around the middle: 16.6 mV at
       1.40 V and 1.35 mV at 1.80 V, which read as a cell that flips on every access.
     - serious (measurement)
     - The measurement takes each lobe between the stored state and the next crossing
       inwards: 233 mV at 1.40 V. A known answer with five crossings is in its tests.
     - tests/test_snm.py; rsnm rows; model testbench at sf_cold
   * - M2
     - SAE taken two delay-line stages early (tap T5) fires about a stage after the word line
       opens. At fs, 1.40 V, -40 C the split at SAE is 8.5 mV and the read still comes out
       right without mismatch; the read bench passes at ss_cold (3.57 ns) and ff_hot. Of the
       two corners run with the model, it calls the read failed at fs_hot (a 2 mV split) and
       agrees with the transistors at ss_cold.
     - planted
     - tests/faults/sae_early.patch. It is aimed at sense_split, the split at SAE at fs,
       1.40 V, -40 C held to 150 mV (the plan's timing point for SAE), which needs one 20 s
       run and falls to 8.5 mV under the fault. The model's own split moves from 452 to 2 mV
       at fs_hot and from 473 to 68 mV at ss_cold.
     - sense_split (fault entry); model_access_error fails too (run on a patched copy)
   * - M3
     - A descending March element run ascending: a forcing coupling whose aggressor sits above
       its victim, on odd bits, is then seen by no other element.
     - planted
     - tests/faults/march_ascending.patch (element r0,w1 descending run ascending). Case 20 of
       the March testbench is built so that only that element catches it.
     - march_bench (fault entry)
   * - B1
     - The write-margin command kept a typed table of boost levels from an earlier run, which
       went stale as the boost moved and gave no figure at a corner outside it (fs, 1.40 V,
       -40 C gave none).
     - serious
     - The assisted margin holds the low bitline at the specification's shallowest boost,
       -120 mV, and needs no other bench; the rows say so.
     - write_margin_nbl rows (means 475 to 779 mV, CI run of commit 5182328);
       tests/test_write_margin.py
   * - B2
     - The write margin ran at each corner's own temperature, so fs, the hard write, was seen
       only at 125 C (346 mV, sigma 53 mV there against 343 mV, 52 mV at -40 C).
     - minor
     - Rows at sf and fs at 1.40 V, -40 C, with the bitline at 0 V and at -120 mV.
     - write_margin_cold and write_margin_nbl_cold rows (fs, -40 C: 343 and 473 mV, sigma 52
       and 53 mV, CI run of commit 5182328)
   * - B3
     - The power row lies below this organization's floor.
     - serious
     - supply_power is marked out of reach in the lock, and the energy revision brings the
       groups towards their budgets (design failures, Supply power over the limit); the
       sense amplifiers' group is at its budget, the others are not.
     - supply_power (281.5 uW, CI run of commit 5182328), energy rows, make energy-detail at
       commit 69bfab9
   * - B4
     - CI took 281 CPU-minutes, about 140 minutes on 2 cores.
     - serious
     - The separate energy testbench is folded into the power testbench, the planted
       early-SAE fault is judged on one run, and the testbenches force one node a cell and
       skip the direct Newton attempt, which takes ngspice's operating point from 68 to 15 s
       a macro run. The CI time by bench is in the design notes: 231 CPU-minutes, still over
       the plan's 200, which is in the open items (ci-time) with the three rejected ways to
       shorten the macro's transient.
     - CI run of commit 5182328 (34.4 minutes on 8 cores, 231 CPU-minutes)
   * - B5
     - make sim failed in a fresh clone, because the bench targets did not build the slice.
     - serious
     - Every target that simulates the macro depends on gds.
     - make sim in a fresh clone of commit 472cbf4 (0 errors at tt)
   * - B6
     - NEG had not settled when the kick started: 18 to 61 mV above VSS (42 mV at fs, 1.40 V,
       125 C), which the shallow end of the boost lost.
     - serious
     - An 8 um clamp with a faster NAND and driver enable, seventeen ballast units for the
       deeper boost that follows; the boost testbench prints NEG at the kick's start.
     - boost_neg_start (-2.3 to 9.8 mV) and boost_level (-143.1 to -261.5 mV), CI run of
       commit 5182328
   * - V1
     - Halving NEG's units breaks the shallow end, because the flipped cell drains NEG for the
       whole assist.
     - serious
     - NEG keeps three kick units. With NEG settled the deep end needed more ballast, so it
       carries seventeen ballast units in place of fifteen.
     - boost_level at five corners and both supplies (-143.1 to -261.5 mV, CI run of commit
       5182328)
   * - V3
     - The read window was timed at the wrong corner: the least split is at ff, 1.40 V, 125 C.
     - serious
     - The window and SAE are placed for the weakest sample there, and sense_mismatch and
       sense_split run there with 30 samples.
     - sense_mismatch_hot (0 errors), sense_split_hot (167.5 mV in the weakest of 30
       samples), sense_split_hot_nominal (256.4 mV), CI run of commit 5182328
   * - V4
     - The energy budget does not close: this organization's floor is 3.7 to 4.1 pJ a cycle.
     - serious
     - Budget restated by group; make energy-detail prints each group against it.
     - energy rows and supply_power (281.5 uW), CI run of commit 5182328; make energy-detail
       at commit 69bfab9 (5.63 pJ against 4.05)
   * - V6
     - A write word line that opens late brings back the fight against the clamp.
     - minor
     - The word line opens with the read's, 2.4 stages ahead of the clamp at ss, 1.40 V,
       -40 C. Opening it later for energy cost 7 to 13 mV at the shallow end of the boost
       (design failures).
     - boost testbench probe at commit bf18fda (2.4 stages); write_mismatch (60 of 60) and
       boost_level, CI run of commit 5182328
   * - V2
     - A spare word line that opens on WLE skips the predecoder and row levels, so it falls about
       a stage early against the same kick.
     - serious
     - The spare row's path repeats a main row's predecoder and row gates from the same size
       table, with a predecode line loaded like a PB line; the hold-off of the replaced row is
       a fourth input under WLE in each A[4:3] predecoder stack.
     - boost_level_spare (-184.9 to -141.8 mV), boost_assist_spare (1.50 and 2.03 stages) and
       boost_release_spare (170 and 399 ps) at ff_hot and ss_cold, 1.40 V, against -184.6 to
       -141.8 mV, 1.50 and 2.03 stages, 170 and 399 ps for row 15; compare_lead (97 to 242 ps
       at every corner and both supplies), CI run of commit 1bb48c3
   * - V5
     - CI grows past its budget with the repaired runs and 6% more devices.
     - serious
     - The repaired accesses run in their own deck at tt, ss_cold and ff_hot only, and the
       planted compare slip is judged at tt alone.
     - CI's own time: 280 CPU-minutes, 37.3 minutes on 8 cores (CI run of commit b6b6029),
       still over the 200 of the plan; 254 CPU-minutes in the CI run of commit 1f57e77 (G2);
       the open item ci-time and the design notes (CPU time) give the split by bench
   * - V7
     - A planted swap of two RED_A bits hides whenever those bits are equal.
     - minor
     - The repaired run uses 0011 and then 0101. The planted swap of RED_A0 and RED_A1 works
       at 0011 and repairs row 6 in place of row 5 at 0101.
     - function_repaired (0 errors at tt, ss_cold, ff_hot) and the planted compare_swap fault,
       caught by the repaired run at tt, CI run of commit 1bb48c3; since commit e25d37a the
       repaired run is in CI at tt alone (function_repaired, with the fault, CI run of commit
       1f57e77) and at ss_cold and ff_hot in make repair-corners (0 errors at both, commit
       5e3037b)
   * - V8
     - The sequencer applied the repair with its clock running, where the pins could change
       only with the clock stopped.
     - minor
     - The repair pins may change in a deselected cycle. The sequencer moves them only at
       edges where the macro sees CEN high, and the behavioural model makes an access X when
       they change inside it.
     - march_bench (0 failures of 45 cases, 14 of them repair cases), CI run of commit 1bb48c3
   * - V9
     - 272 cells at 19 nA are over the array's leakage budget.
     - minor
     - 18 nA a cell.
     - standby_leakage (2.09 uA for the whole macro at ff, 1.98 V, 125 C, 272 cells, so at most
       7.7 nA a cell), CI run of commit 1bb48c3
   * - G1
     - The lock named supply_power's rounds in prose where signoff reads each entry as the path
       of an attempt's record, so the row showed as an error instead of unmet and recorded as
       out of reach.
     - serious
     - One short record a round, doc/energy/round4.rst to round7.rst (what changed, the run
       and its commit, the power figure and the split by group), which the lock now names.
     - supply_power, unmet and recorded as out of reach at 286.9 uW, CI run of commit 1f57e77
   * - G2
     - CI did not fit a 2-core machine: the clean clone under two cores was still in the spec
       check after 121 minutes, about 140 in all against 120.
     - serious
     - Rows that repeat a locked row's coverage became make targets (repaired accesses at
       ss_cold and ff_hot, the spare row's boost beyond ff_hot and ss_cold at 1.40 V, the
       write-margin sweep, the registers' setup and hold, the amplifier's offset sweep); the
       planted kick polarity is judged on the spare row's two boost runs; the model's
       transistor read is a two-cycle deck; the checkerboards leave the step to the error
       control and end at the last read's sample, and the write testbench ends before the
       clock falls, each compared with the former settings first (design notes, CPU time). A
       truncation tolerance of 10 on the checkerboards was taken and dropped again: it read 72
       bits wrong at tt, 1.40 V on the read window's circuits (design failures). Still open:
       the locked rows alone take more than 190 CPU-minutes at the present speed a run.
     - CI's own time in the CI run of commit 1f57e77 (design notes, CPU time); open in the
       pending row ci-time
   * - G3
     - The read split at ff, 1.40 V, 125 C was met on its own draw only; a 100-sample draw
       gave 116 mV at the mean less three sigmas, and with the sense testbench's step
       corrected 93.6 mV, with 7 of 100 samples under 150 mV.
     - minor
     - The criterion is the mean less three sigmas of at least 60 samples, at least 150 mV;
       SAE held back by a weaker SAE NAND (design notes, Read window in sigmas; a later close
       of the read word line as well was taken and dropped again, design failures); the sense
       testbench's step is set by a tight truncation tolerance.
     - make read-window's command on the circuits of commit 1f57e77 (100 samples, seed
       20261226: mean 290.3 mV, sigma 42.0 mV, 164.4 mV at the mean less three sigmas, least
       165.9 mV); sense_split_hot_3sigma (187.2 mV on 30 samples) and sense_split_hot (least
       223.9 mV), CI run of commit 1f57e77
   * - G4
     - The estimated wire loads follow the first floorplan, not the drawn slice: the select
       lines run about 100 um under the sense amplifiers against 20 um estimated, and PRE_N
       climbs 48 um to the precharge strip.
     - minor
     - Open: the row and sense paths are drawn next, and only the lines that leave drawn
       blocks stay estimated, from the drawn pitches.
     - not yet covered (every macro row, once the periphery is drawn)
   * - G5
     - The spare row's path holds an ideal capacitor for its predecode wire inside an IP
       netlist, which LVS of a drawn block refuses.
     - minor
     - Open: the wire is drawn with the row path.
     - not yet covered (the row path's LVS)
   * - G6
     - At 1.98 V the boost reaches about -259 mV, so the written cell's pass gate and the write
       driver's pull-down see about 2.24 V from gate to source, and unselected cells holding a
       1 on the boosted column see it across their pass gates, on 1.8 V devices.
     - minor
     - The datasheet states the stress under its operating conditions; the boost testbench
       prints it (stress_v, stress_ps) at every corner and both supplies.
     - boost testbench (stress_v 1.57 to 2.24 V), CI run of commit 1f57e77; the durations in
       the datasheet from signoff sim of the boost testbench of commit 5e3037b (0.53 to 0.82 ns
       at 1.98 V)
   * - P2
     - BOOST was one met1 strip from edge to edge, so abutted slices would join BOOST0 and
       BOOST1 and the two drivers would fight on every assisted write; the netlist keeps the
       nets apart, so no testbench could show it.
     - serious
     - BOOST enters each slice on met2 from the bottom edge, and its met1 strip stops short of
       both slice edges; the BOOST drivers' PMOS went from 2.52 to 3.78 um for the risers'
       load (design failures).
     - column.toml SIGNOFF PASS (DRC, LVS, slice_boost -169.9 to -258.3 mV) and the boost rows
       (-136.4 to -258.9 mV, NEG at the kick's start at most 9.0 mV, assist at least 1.66
       stages), CI run of commit 1f57e77
