* Ullvar slice boost testbench: one assisted write of 0 over a stored 1 in cell 15 of the drawn column

.param vdd=1.8
.include spice/column.spice
.include spice/sense_amp.spice

* bench input buffer: two kit inverters on VDRV
.subckt bench_buffer IN OUT VDRV VSS
XP1 MID IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 OUT MID VDRV VDRV sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends bench_buffer

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* the access, in the macro's order and at about its spacing at typical: PRE_N rises, WSEL with
* WD low, WL15 0.3 ns later, BOOST 0.3 ns after that, while the written cell may still be
* settling; the release brings WL15, BOOST, WSEL and PRE_N down in that order, 0.3 ns apart.
* RSEL_N and WD_N stay high. WL15 falls 0.5 ns after BOOST rises, so that at ss, 1.40 V, -40 C
* the plate is down before the word line falls. BOOST pulses once more with WSEL low, as in a
* column that is not written.
VPRE pre_in 0 PWL(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0)
VWSEL wsel_in 0 PWL(0 0 1.5n 0 1.6n {vdd} 3.2n {vdd} 3.3n 0)
VWL wl_in 0 PWL(0 0 1.8n 0 1.9n {vdd} 2.6n {vdd} 2.7n 0)
VBOOST boost_in 0 PWL(0 0 2.1n 0 2.2n {vdd} 2.9n {vdd} 3n 0 4n 0 4.1n {vdd} 4.5n {vdd} 4.6n 0)
VRSEL rsel_in 0 {vdd}
VWD wd_in 0 0
VWDN wd_n_in 0 {vdd}
XBUFPRE pre_in pre_n vdrv 0 bench_buffer
XBUFWSEL wsel_in wsel vdrv 0 bench_buffer
XBUFWL15 wl_in wl15 vdrv 0 bench_buffer
XBUFBOOST boost_in boost vdrv 0 bench_buffer
XBUFRSEL rsel_in rsel_n vdrv 0 bench_buffer
XBUFWD wd_in wd vdrv 0 bench_buffer
XBUFWDN wd_n_in wd_n vdrv 0 bench_buffer
XBUFWL0 0 wl0 vdrv 0 bench_buffer
XBUFWL1 0 wl1 vdrv 0 bench_buffer
XBUFWL2 0 wl2 vdrv 0 bench_buffer
XBUFWL3 0 wl3 vdrv 0 bench_buffer
XBUFWL4 0 wl4 vdrv 0 bench_buffer
XBUFWL5 0 wl5 vdrv 0 bench_buffer
XBUFWL6 0 wl6 vdrv 0 bench_buffer
XBUFWL7 0 wl7 vdrv 0 bench_buffer
XBUFWL8 0 wl8 vdrv 0 bench_buffer
XBUFWL9 0 wl9 vdrv 0 bench_buffer
XBUFWL10 0 wl10 vdrv 0 bench_buffer
XBUFWL11 0 wl11 vdrv 0 bench_buffer
XBUFWL12 0 wl12 vdrv 0 bench_buffer
XBUFWL13 0 wl13 vdrv 0 bench_buffer
XBUFWL14 0 wl14 vdrv 0 bench_buffer
XBUFSWL 0 swl vdrv 0 bench_buffer
XBUFSAE 0 sae vdrv 0 bench_buffer

* the input charge of the column's PRE_N, WSEL and BOOST and of the amplifier's PRE_N, through
* sources of 0 V
VQPRE pre_n pre_n_column 0
VQWSEL wsel wsel_column 0
VQBOOST boost boost_column 0
VQSENSE pre_n pre_n_sense 0
XCOLUMN wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 swl pre_n_column rsel_n wsel_column wd wd_n boost_column sbl sblb bl blb neg vdd 0 column
XSENSE sbl sblb sae pre_n_sense one_n zero_n vdd 0 sense_amp

* every cell holds 1 on the boosted side, the worst for droop
.ic v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0
.ic v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)={vdd} v(xcolumn.xcell2.qb)=0
.ic v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)={vdd} v(xcolumn.xcell4.qb)=0
.ic v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)={vdd} v(xcolumn.xcell6.qb)=0
.ic v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)={vdd} v(xcolumn.xcell8.qb)=0
.ic v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell10.qb)=0
.ic v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell12.qb)=0
.ic v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell14.qb)=0
.ic v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0
.ic v(xcolumn.xcell16.q)={vdd} v(xcolumn.xcell16.qb)=0

.control
save v(vdd) v(bl) v(neg) v(boost) v(wl15) v(xcolumn.xboost_clamp) v(xcolumn.xboost_plate) i(vqpre) i(vqwsel) i(vqboost) i(vqsense)
tran 10p 5n
meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* lowest over the boost and its release; highest from the end of the kick to the word
* line's fall. The kick ends where NEG bottoms out while BOOST is high. A kick that ends
* only after the word line has closed is judged by the bitline at the word line's fall,
* read with find, because a max over a window shorter than one time step finds nothing.
meas tran boost_on when v(boost)=$&half rise=1
meas tran boost_off when v(boost)=$&half fall=1
meas tran word_off when v(wl15)=$&half fall=1
meas tran lowest min v(bl) from=$&boost_on to=5n
meas tran kick_end min_at v(neg) from=$&boost_on to=$&boost_off
if kick_end lt word_off
  meas tran highest max v(bl) from=$&kick_end to=$&word_off
else
  meas tran highest find v(bl) at=$&word_off
end
let level_mv = 1000 * lowest
print level_mv
let level_mv = 1000 * highest
print level_mv

* NEG at the kick's start: its highest level from the clamp gate starting to fall (90% of VDD)
* to the plate starting to fall (90%). Read at the plate's crossing alone, NEG would already
* carry a tenth of the kick, k VDD / 10, and a settled NEG would read below -10 mV.
let ninetenths = 0.9 * supply
meas tran clamp_open when v(xcolumn.xboost_clamp)=$&ninetenths fall=1
* A plate that never falls (the kick-polarity fault) prints no figure here, and the level is
* still judged.
let plate_start = 0
meas tran plate_start when v(xcolumn.xboost_plate)=$&ninetenths fall=1 td=$&clamp_open
if plate_start gt 0
  meas tran neg_start max v(neg) from=$&clamp_open to=$&plate_start
  let neg_start_mv = 1000 * neg_start
  print neg_start_mv
end

* input charge on each rising edge over the supply, in fF, for the lumped loads of the macro's
* block testbenches
meas tran q_pre integ i(vqpre) from=0.9n to=1.45n
meas tran q_wsel integ i(vqwsel) from=1.45n to=1.78n
meas tran q_boost integ i(vqboost) from=2.05n to=2.55n
meas tran q_boost_idle integ i(vqboost) from=3.95n to=4.45n
meas tran q_sense integ i(vqsense) from=0.9n to=1.45n
let pre_n_ff = 1e15 * q_pre / supply
let wsel_ff = 1e15 * q_wsel / supply
let boost_ff = 1e15 * q_boost / supply
let boost_idle_ff = 1e15 * q_boost_idle / supply
let sense_pre_n_ff = 1e15 * q_sense / supply
print pre_n_ff
print wsel_ff
print boost_ff
print boost_idle_ff
print sense_pre_n_ff
.endc
.end
