* Ullvar write testbench: one assisted write of 0 over a stored 1 (word 30, bit 0)

.param vdd=1.8
* nbl = 0 turns the assist off, as the tester does
.param nbl=1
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

* clock: one rising edge at 5 ns; static pins: CEN 0, WEN 0, A 30, D0 0, NBL_EN nbl
VCLKIN clk_in 0 PWL(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
XBUFCLK clk_in clk vdrv 0 bench_buffer
XBUFCEN 0 cen vdrv 0 bench_buffer
XBUFWEN 0 wen vdrv 0 bench_buffer
XBUFA0 0 a0 vdrv 0 bench_buffer
XBUFA1 vdrv a1 vdrv 0 bench_buffer
XBUFA2 vdrv a2 vdrv 0 bench_buffer
XBUFA3 vdrv a3 vdrv 0 bench_buffer
XBUFA4 vdrv a4 vdrv 0 bench_buffer
XBUFD0 0 d0 vdrv 0 bench_buffer
VNBLIN nbl_in 0 {vdd * nbl}
XBUFNBL nbl_in nbl_en vdrv 0 bench_buffer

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
save v(xslice.wl15) v(xslice.xcolumn0.xcell15_q) v(xslice.xcolumn0.xcell15_qb) v(vdd)

* The word line closes before the cell has to hold on its own, so the new value is read
* 9 ns after the edge, long after the access and before the clock falls.
tran 50p 14.5n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran word_on when v(xslice.wl15)=$&half rise=1
meas tran stored find v(xslice.xcolumn0.xcell15_q) at=14n
let written = stored lt half
print written
meas tran flipped when v(xslice.xcolumn0.xcell15_q)=v(xslice.xcolumn0.xcell15_qb) cross=1
let time_ns = 1e9 * (flipped - word_on)
print time_ns
.endc
.end
