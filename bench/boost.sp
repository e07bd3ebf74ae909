* Ullvar boost testbench: one assisted write of 0 over a stored 1 (word 30, bit 0)

.param vdd=1.8
.include spice/column.spice
.include spice/wire_loads.spice
.include bench/slice.spice

* bench input buffer: two kit inverters on VDRV
.subckt bench_buffer IN OUT VDRV VSS
XP1 MID IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 OUT MID VDRV VDRV sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends bench_buffer

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* clock: the write's edge at 5 ns and the next one at 25 ns (50 MHz); static pins: CEN 0,
* WEN 0, A 30, D0 0, NBL_EN 1
VCLKIN clk_in 0 PWL(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd})
XBUFCLK clk_in clk vdrv 0 bench_buffer
XBUFCEN 0 cen vdrv 0 bench_buffer
XBUFWEN 0 wen vdrv 0 bench_buffer
XBUFA0 0 a0 vdrv 0 bench_buffer
XBUFA1 vdrv a1 vdrv 0 bench_buffer
XBUFA2 vdrv a2 vdrv 0 bench_buffer
XBUFA3 vdrv a3 vdrv 0 bench_buffer
XBUFA4 vdrv a4 vdrv 0 bench_buffer
XBUFD0 0 d0 vdrv 0 bench_buffer
XBUFNBL vdrv nbl_en vdrv 0 bench_buffer

XSLICE clk cen wen a0 a1 a2 a3 a4 d0 nbl_en 0 0 0 0 0 q0 vdd 0 slice
CQ0 q0 0 15f

* every cell of column 0 holds 1 on the boosted side, the worst for droop, and the
* one-shot starts idle (its set flop cleared)
* one node a cell sets it (each forced node costs the operating point a matrix-row scan
* at every iteration); the direct Newton attempt does not converge here and is skipped
.options noopiter
.ic v(xslice.xcontrol.xreg_go.s)=0
.ic v(xslice.xcolumn0.xcell0_q)={vdd}
.ic v(xslice.xcolumn0.xcell1_q)={vdd}
.ic v(xslice.xcolumn0.xcell2_q)={vdd}
.ic v(xslice.xcolumn0.xcell3_q)={vdd}
.ic v(xslice.xcolumn0.xcell4_q)={vdd}
.ic v(xslice.xcolumn0.xcell5_q)={vdd}
.ic v(xslice.xcolumn0.xcell6_q)={vdd}
.ic v(xslice.xcolumn0.xcell7_q)={vdd}
.ic v(xslice.xcolumn0.xcell8_q)={vdd}
.ic v(xslice.xcolumn0.xcell9_q)={vdd}
.ic v(xslice.xcolumn0.xcell10_q)={vdd}
.ic v(xslice.xcolumn0.xcell11_q)={vdd}
.ic v(xslice.xcolumn0.xcell12_q)={vdd}
.ic v(xslice.xcolumn0.xcell13_q)={vdd}
.ic v(xslice.xcolumn0.xcell14_q)={vdd}
.ic v(xslice.xcolumn0.xcell15_q)={vdd}
.ic v(xslice.xcolumn0.xcell16_q)={vdd}
.ic v(xslice.xcolumn1.xcell0_q)=0
.ic v(xslice.xcolumn1.xcell1_q)=0
.ic v(xslice.xcolumn1.xcell2_q)=0
.ic v(xslice.xcolumn1.xcell3_q)=0
.ic v(xslice.xcolumn1.xcell4_q)=0
.ic v(xslice.xcolumn1.xcell5_q)=0
.ic v(xslice.xcolumn1.xcell6_q)=0
.ic v(xslice.xcolumn1.xcell7_q)=0
.ic v(xslice.xcolumn1.xcell8_q)=0
.ic v(xslice.xcolumn1.xcell9_q)=0
.ic v(xslice.xcolumn1.xcell10_q)=0
.ic v(xslice.xcolumn1.xcell11_q)=0
.ic v(xslice.xcolumn1.xcell12_q)=0
.ic v(xslice.xcolumn1.xcell13_q)=0
.ic v(xslice.xcolumn1.xcell14_q)=0
.ic v(xslice.xcolumn1.xcell15_q)=0
.ic v(xslice.xcolumn1.xcell16_q)=0

.control
save v(vdd) v(clk) v(xslice.bl0) v(xslice.neg0) v(xslice.boost0) v(xslice.wl15) v(xslice.xcolumn0.xboost_plate) v(xslice.xcolumn0.xboost_clamp) v(xslice.xdelay.t2) v(xslice.xdelay.t6)
tran 20p 25.5n
wrdata boost_wave.txt v(xslice.bl0) v(xslice.neg0) v(xslice.boost0) v(xslice.wl15)
meas tran supply find v(vdd) at=1n
let half = supply / 2
let tenth = supply / 10
let ninetenths = 0.9 * supply

* lowest over the boost and its release; highest from the end of the kick to the word
* line's fall. The kick ends where NEG bottoms out while BOOST is high. A kick that ends
* only after the word line has closed is judged by the bitline at the word line's fall,
* read with find, because a max over a window shorter than one time step finds nothing.
meas tran boost_on when v(xslice.boost0)=$&half rise=1
meas tran boost_off when v(xslice.boost0)=$&half fall=1
meas tran word_on when v(xslice.wl15)=$&half rise=1
meas tran word_off when v(xslice.wl15)=$&half fall=1
meas tran lowest min v(xslice.bl0) from=$&boost_on to=15n
meas tran kick_end min_at v(xslice.neg0) from=$&boost_on to=$&boost_off
if kick_end lt word_off
  meas tran highest max v(xslice.bl0) from=$&kick_end to=$&word_off
else
  meas tran highest find v(xslice.bl0) at=$&word_off
end
let level_mv = 1000 * lowest
print level_mv
let level_mv = 1000 * highest
print level_mv

* The assist lasts from the plate being down (10% of VDD) to the word line starting to fall
* (90%), counted also in stages of the delay line (T2 to T6 over four). The release margin
* runs from the word line being low (10%) to the clamp gate passing VDD/2.
meas tran plate_down when v(xslice.xcolumn0.xboost_plate)=$&tenth fall=1
meas tran word_falling when v(xslice.wl15)=$&ninetenths fall=1 td=$&word_on
meas tran word_low when v(xslice.wl15)=$&tenth fall=1 td=$&word_on
meas tran clamp_closed when v(xslice.xcolumn0.xboost_clamp)=$&half rise=1 td=$&boost_on
meas tran tap_two when v(xslice.xdelay.t2)=$&half rise=1
meas tran tap_six when v(xslice.xdelay.t6)=$&half rise=1
let assist_ps = 1e12 * (word_falling - plate_down)
let stage_ps = 1e12 * (tap_six - tap_two) / 4
let assist_stages = assist_ps / stage_ps
let release_ps = 1e12 * (clamp_closed - word_low)
print assist_ps
print stage_ps
print assist_stages
print release_ps

* NEG at the kick's start: its highest level from the clamp gate starting to fall (90% of VDD)
* to the plate starting to fall (90%). Read at the plate's crossing alone, NEG would already
* carry a tenth of the kick, k VDD / 10, and a settled NEG would read below -10 mV.
meas tran clamp_open when v(xslice.xcolumn0.xboost_clamp)=$&ninetenths fall=1
* A plate that never falls (the kick-polarity fault) prints no figure here, and the level is
* still judged.
let plate_start = 0
meas tran plate_start when v(xslice.xcolumn0.xboost_plate)=$&ninetenths fall=1 td=$&clamp_open
if plate_start gt 0
  meas tran neg_start max v(xslice.neg0) from=$&clamp_open to=$&plate_start
  let neg_start_mv = 1000 * neg_start
  print neg_start_mv
end

* Oxide stress: the written cell's pass gate and the driver's pull-down see VDD less the lowest
* bitline from gate to source, and every unselected pass gate on the boosted column that holds
* a 1 sees it from drain to source, for as long as the bitline is below ground: from its first
* fall through -10 mV to its last rise. The first rise can come before the kick, where at sf,
* 1.40 V, -40 C the released clamp leaves the bitline a millivolt either side of -10 mV. A
* bitline that never goes 10 mV below ground (the kick-polarity fault) prints no duration.
let stress_v = supply - lowest
print stress_v
let stress_in = 0
meas tran stress_in when v(xslice.bl0)=-0.01 fall=1 td=$&boost_on
if stress_in gt 0
  meas tran stress_out when v(xslice.bl0)=-0.01 rise=last
  let stress_ps = 1e12 * (stress_out - stress_in)
  print stress_ps
end

* the written bitline's restore at the next clock edge, about 1 ns before its word line opens
meas tran next_edge when v(clk)=$&half rise=2
meas tran restored find v(xslice.bl0) at=$&next_edge
let restore_mv = 1000 * abs(supply - restored)
print restore_mv
.endc
.end
