* Ullvar control registers: setup and hold of D0 and CEN against CLK

.param vdd=1.8
.param rising=1
.param d_shift=0
.param cen_shift=0
.include spice/wire_loads.spice

* bench input buffer: two kit inverters on VDRV
.subckt bench_buffer IN OUT VDRV VSS
XP1 MID IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 OUT MID VDRV VDRV sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends bench_buffer

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* clock: a first edge at 1 ns loads the old data, the edge under test rises at 6 ns
VCLKIN clk_in 0 PWL(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd})
XBUFCLK clk_in clk vdrv 0 bench_buffer

* D0 changes d_shift after the edge under test: up when rising = 1, else down
VD0IN d0_in 0 PWL(0 {vdd * (1 - rising)} {6n + d_shift} {vdd * (1 - rising)} {6.1n + d_shift} {vdd * rising})
XBUFD0 d0_in d0 vdrv 0 bench_buffer

* CEN is high at the first edge, so the one-shot stays idle until the edge under test. When
* rising = 1 it enables that edge by falling cen_shift after it. Otherwise it falls at 4.5 ns
* and disables the edge by rising cen_shift after it.
VCENIN cen_in 0 PWL(0 {vdd} 4.5n {vdd} 4.6n {vdd * rising} {6n + cen_shift} {vdd * rising} {6.1n + cen_shift} {vdd * (1 - rising)})
XBUFCEN cen_in cen vdrv 0 bench_buffer

* static pins: a read of word 0 with the assist on
XBUFHIGH vdrv high vdrv 0 bench_buffer
XBUFLOW 0 low vdrv 0 bench_buffer

XCONTROL clk cen high low low low low low d0 low low low low low low low high rst pre_w wle_w wlx_w wr_w rd_w sae_w bst_w go pre_n wle sae boost0 boost1 wsel0 wsel1 rsel0_n rsel1_n ra1 ra1_n ra2 ra2_n ra3 ra3_n ra4 ra4_n wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd0_n wd1_n wd2_n wd3_n wd4_n wd5_n wd6_n wd7_n vdd 0 control
XDELAY go rst pre_w wle_w wlx_w wr_w rd_w sae_w bst_w vdd 0 delay_line
* wire loads
* The predecode and repair lines have no driver in this testbench, so their ports are grounded.
XWIRE clk go pre_w wle_w wlx_w wr_w rd_w sae_w bst_w rst pre_n wle sae boost0 boost1 wsel0 wsel1 rsel0_n rsel1_n
+ ra1 ra1_n ra2 ra2_n ra3 ra3_n ra4 ra4_n 0 0 0 0 0 0 0 0
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd0_n wd1_n wd2_n wd3_n wd4_n wd5_n wd6_n wd7_n 0 0 0 0 0 0 0 wire_loads_periphery

* next stages of a whole macro, estimated from the column's measured input charge
CPRE pre_n 0 60f
CWLE wle 0 8f
CSAE sae 0 44f
CBOOST0 boost0 0 18f
CBOOST1 boost1 0 18f
CWSEL0 wsel0 0 29f
CWSEL1 wsel1 0 29f
CRSEL0 rsel0_n 0 15f
CRSEL1 rsel1_n 0 15f
CRA1 ra1 0 4f
CRA1N ra1_n 0 4f
CRA2 ra2 0 4f
CRA2N ra2_n 0 4f
CRA3 ra3 0 4f
CRA3N ra3_n 0 4f
CRA4 ra4 0 4f
CRA4N ra4_n 0 4f
CWD0 wd0 0 4f
CWD0N wd0_n 0 4f

* the one-shot starts idle (its set flop cleared)
.ic v(xcontrol.xreg_go.s)=0

* Each register's search is a bisection of its data edge from 1024 ps before to 1024 ps after
* the source's clock edge: 10 halvings leave a 2 ps bracket. Both ends are run first, and
* must capture the new and the old value, or the run is void. The two registers are searched
* together, each on its own shift. A capture is judged 2 ns after the edge: WD0 for D0, and
* for CEN whether GO fired. Setup is CLK minus the data pin at the latest edge that still
* gave the new value, and hold is the data pin minus CLK at the earliest that kept the old
* one, both taken at the pins of the control block. The 20 ps step keeps a corner under a
* minute, and moves the figures by at most 3.3 ps against a 5 ps step at tt.
.control
save v(clk) v(d0) v(cen) v(wd0) v(go) v(vdd)

* loop vectors first, so that they live in the const plot across the runs
let half = 0
let step = 0
let ends = 0
let d_new = 0
let cen_new = 0
let d_early = 0
let d_late = 0
let d_middle = 0
let cen_early = 0
let cen_late = 0
let cen_middle = 0
let d_early_pin = 0
let d_late_pin = 0
let cen_early_pin = 0
let cen_late_pin = 0
let setup_d0_rise_ps = 0
let hold_d0_rise_ps = 0
let setup_d0_fall_ps = 0
let hold_d0_fall_ps = 0
let setup_cen_fall_ps = 0
let hold_cen_fall_ps = 0
let setup_cen_rise_ps = 0
let hold_cen_rise_ps = 0

foreach direction 1 0
  alterparam rising = $direction
  let d_early = -1.024e-9
  let d_late = 1.024e-9
  let cen_early = -1.024e-9
  let cen_late = 1.024e-9
  let ends = 0

  * earliest edges: the new value
  alterparam d_shift = $&d_early
  alterparam cen_shift = $&cen_early
  reset
  tran 20p 8n
  let half = v(vdd)[0] / 2
  meas tran clock_edge when v(clk)=$&half rise=2
  meas tran d_edge when v(d0)=$&half cross=1
  meas tran cen_edge when v(cen)=$&half cross=last
  meas tran go_peak max v(go) from=6n to=8n
  let d_new = (v(wd0)[length(v(wd0)) - 1] gt half) eq $direction
  let cen_new = (go_peak gt half) eq $direction
  let ends = ends + d_new + cen_new
  let d_early_pin = d_edge - clock_edge
  let cen_early_pin = cen_edge - clock_edge

  * latest edges: the old value
  alterparam d_shift = $&d_late
  alterparam cen_shift = $&cen_late
  reset
  tran 20p 8n
  meas tran clock_edge when v(clk)=$&half rise=2
  meas tran d_edge when v(d0)=$&half cross=1
  meas tran cen_edge when v(cen)=$&half cross=last
  meas tran go_peak max v(go) from=6n to=8n
  let d_new = (v(wd0)[length(v(wd0)) - 1] gt half) eq $direction
  let cen_new = (go_peak gt half) eq $direction
  let ends = ends + (1 - d_new) + (1 - cen_new)
  let d_late_pin = d_edge - clock_edge
  let cen_late_pin = cen_edge - clock_edge

  if ends lt 4
    echo "Error: a register does not change its capture between data edges 1024 ps before and after CLK"
  end

  let step = 0
  while step lt 10
    let d_middle = (d_early + d_late) / 2
    let cen_middle = (cen_early + cen_late) / 2
    alterparam d_shift = $&d_middle
    alterparam cen_shift = $&cen_middle
    reset
    tran 20p 8n
    meas tran clock_edge when v(clk)=$&half rise=2
    meas tran d_edge when v(d0)=$&half cross=1
    meas tran cen_edge when v(cen)=$&half cross=last
    meas tran go_peak max v(go) from=6n to=8n
    let d_new = (v(wd0)[length(v(wd0)) - 1] gt half) eq $direction
    let cen_new = (go_peak gt half) eq $direction
    if d_new
      let d_early = d_middle
      let d_early_pin = d_edge - clock_edge
    else
      let d_late = d_middle
      let d_late_pin = d_edge - clock_edge
    end
    if cen_new
      let cen_early = cen_middle
      let cen_early_pin = cen_edge - clock_edge
    else
      let cen_late = cen_middle
      let cen_late_pin = cen_edge - clock_edge
    end
    let step = step + 1
  end

  if $direction eq 1
    let setup_d0_rise_ps = -1e12 * d_early_pin
    let hold_d0_rise_ps = 1e12 * d_late_pin
    let setup_cen_fall_ps = -1e12 * cen_early_pin
    let hold_cen_fall_ps = 1e12 * cen_late_pin
  else
    let setup_d0_fall_ps = -1e12 * d_early_pin
    let hold_d0_fall_ps = 1e12 * d_late_pin
    let setup_cen_rise_ps = -1e12 * cen_early_pin
    let hold_cen_rise_ps = 1e12 * cen_late_pin
  end
end

print setup_d0_rise_ps setup_d0_fall_ps setup_cen_fall_ps setup_cen_rise_ps
print hold_d0_rise_ps hold_d0_fall_ps hold_cen_fall_ps hold_cen_rise_ps
compose setups values setup_d0_rise_ps setup_d0_fall_ps setup_cen_fall_ps setup_cen_rise_ps
compose holds values hold_d0_rise_ps hold_d0_fall_ps hold_cen_fall_ps hold_cen_rise_ps
let setup_ps = vecmax(setups)
let hold_ps = vecmax(holds)
print setup_ps hold_ps
.endc
.end
