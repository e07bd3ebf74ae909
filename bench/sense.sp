* Ullvar sense testbench: reads of a 1 (word 30) and a 0 (word 31) through bit 0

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

* clock: rising edges at 5 and 15 ns; CEN 0, WEN 1, A 30 then 31, NBL_EN 1
VCLKIN clk_in 0 PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0)
XBUFCLK clk_in clk vdrv 0 bench_buffer
XBUFCEN 0 cen vdrv 0 bench_buffer
XBUFWEN vdrv wen vdrv 0 bench_buffer
VA0IN a0_in 0 PWL(0 0 10n 0 10.1n {vdd})
XBUFA0 a0_in a0 vdrv 0 bench_buffer
XBUFA1 vdrv a1 vdrv 0 bench_buffer
XBUFA2 vdrv a2 vdrv 0 bench_buffer
XBUFA3 vdrv a3 vdrv 0 bench_buffer
XBUFA4 vdrv a4 vdrv 0 bench_buffer
XBUFD0 0 d0 vdrv 0 bench_buffer
XBUFNBL vdrv nbl_en vdrv 0 bench_buffer

XSLICE clk cen wen a0 a1 a2 a3 a4 d0 nbl_en 0 0 0 0 0 q0 vdd 0 slice
CQ0 q0 0 15f

* each cell read holds the opposite of the other 15 cells on its bitlines, the worst for
* the split; the one-shot starts idle (its set flop cleared)
* one node a cell sets it (each forced node costs the operating point a matrix-row scan
* at every iteration); the direct Newton attempt does not converge here and is skipped
* The split is read off the sense lines at SAE's edge, so the step is set by the truncation
* error (trtol 0.3) and not by a fixed cap: at ff, 1.40 V, 125 C a 50 ps cap with the default
* tolerance read 238.4 mV, this setting 217.6 mV and a 10 ps cap 216.2 mV; at sf and fs,
* 1.40 V, -40 C this setting and the 10 ps cap agree within 0.7 mV, for 0.6 times the time of
* the 10 ps cap (sense testbench, design notes).
.options noopiter trtol=0.3
.ic v(xslice.xcontrol.xreg_go.s)=0
.ic v(xslice.xcolumn0.xcell0_q)=0
.ic v(xslice.xcolumn0.xcell1_q)=0
.ic v(xslice.xcolumn0.xcell2_q)=0
.ic v(xslice.xcolumn0.xcell3_q)=0
.ic v(xslice.xcolumn0.xcell4_q)=0
.ic v(xslice.xcolumn0.xcell5_q)=0
.ic v(xslice.xcolumn0.xcell6_q)=0
.ic v(xslice.xcolumn0.xcell7_q)=0
.ic v(xslice.xcolumn0.xcell8_q)=0
.ic v(xslice.xcolumn0.xcell9_q)=0
.ic v(xslice.xcolumn0.xcell10_q)=0
.ic v(xslice.xcolumn0.xcell11_q)=0
.ic v(xslice.xcolumn0.xcell12_q)=0
.ic v(xslice.xcolumn0.xcell13_q)=0
.ic v(xslice.xcolumn0.xcell14_q)=0
.ic v(xslice.xcolumn0.xcell15_q)={vdd}
.ic v(xslice.xcolumn0.xcell16_q)={vdd}
.ic v(xslice.xcolumn1.xcell0_q)={vdd}
.ic v(xslice.xcolumn1.xcell1_q)={vdd}
.ic v(xslice.xcolumn1.xcell2_q)={vdd}
.ic v(xslice.xcolumn1.xcell3_q)={vdd}
.ic v(xslice.xcolumn1.xcell4_q)={vdd}
.ic v(xslice.xcolumn1.xcell5_q)={vdd}
.ic v(xslice.xcolumn1.xcell6_q)={vdd}
.ic v(xslice.xcolumn1.xcell7_q)={vdd}
.ic v(xslice.xcolumn1.xcell8_q)={vdd}
.ic v(xslice.xcolumn1.xcell9_q)={vdd}
.ic v(xslice.xcolumn1.xcell10_q)={vdd}
.ic v(xslice.xcolumn1.xcell11_q)={vdd}
.ic v(xslice.xcolumn1.xcell12_q)={vdd}
.ic v(xslice.xcolumn1.xcell13_q)={vdd}
.ic v(xslice.xcolumn1.xcell14_q)={vdd}
.ic v(xslice.xcolumn1.xcell15_q)=0
.ic v(xslice.xcolumn1.xcell16_q)=0

.control
save v(q0) v(xslice.sae) v(xslice.sbl0) v(xslice.sblb0) v(vdd)
tran 50p 20n 0 1n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran first find v(q0) at=14n
meas tran second find v(q0) at=19.9n
let errors = (first lt half) + (second gt half)
print errors

* split at the sense amplifier when SAE rises, positive in the direction of the data
meas tran sense_one when v(xslice.sae)=$&half rise=1
meas tran sense_zero when v(xslice.sae)=$&half rise=2
meas tran true_one find v(xslice.sbl0) at=$&sense_one
meas tran bar_one find v(xslice.sblb0) at=$&sense_one
meas tran true_zero find v(xslice.sbl0) at=$&sense_zero
meas tran bar_zero find v(xslice.sblb0) at=$&sense_zero
compose splits values true_one-bar_one bar_zero-true_zero
let split_mv = 1000 * vecmin(splits)
print split_mv
.endc
.end
