* Ullvar sense amplifier: input-referred offset by bisection

.param vdd=1.8
.param split=0

* bench input buffer: two kit inverters on VDRV
.subckt bench_buffer IN OUT VDRV VSS
XP1 MID IN VDRV VDRV sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 OUT MID VDRV VDRV sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends bench_buffer

VDD vdd 0 {vdd}
VDRV vdrv 0 {vdd}

* input levels, centred on VDD
VSOURCE source 0 {vdd + split / 2}
VSOURCEB sourceb 0 {vdd - split / 2}

* controls: PRE_N rises at 1 ns, the bitlines are let go at 2 ns and SAE rises at 2.5 ns
VPREIN pre_in 0 PWL(0 0 1n 0 1.1n {vdd})
VHOLDIN hold_in 0 PWL(0 0 2n 0 2.1n {vdd})
VSAEIN sae_in 0 PWL(0 0 2.5n 0 2.6n {vdd})
XBUFPRE pre_in pre_n vdrv 0 bench_buffer
XBUFHOLD hold_in hold_n vdrv 0 bench_buffer
XBUFSAE sae_in sae vdrv 0 bench_buffer
XBUFSELECT 0 rsel_n vdrv 0 bench_buffer
XBUFDESELECT vdrv rsel_other_n vdrv 0 bench_buffer

* bitlines of the read column, 20 fF each
* They are held at the input level until PRE_N has released the sense lines and these have
* settled through the mux, then float like a real bitline, so the kickback lands on 20 fF.
XHOLD bl hold_n source source sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHOLDB blb hold_n sourceb sourceb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
CBL bl 0 20f
CBLB blb 0 20f

* read mux: the selected column, and the other column's pair off with its bitlines at VDD
XMUX sbl rsel_n bl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMUXB sblb rsel_n blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMUXOTHER sbl rsel_other_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMUXOTHERB sblb rsel_other_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* sense-line wire across both columns
CSBL sbl 0 1f
CSBLB sblb 0 1f

XSENSE sbl sblb sae pre_n one_n zero_n vdd 0 sense_amp
XOUTPUT one_n zero_n q vdd 0 output
CQ q 0 15f
* the other seven sense amplifiers and the SAE wire
CSAE sae 0 38f

* Bisection on the source split over +-128 mV: 9 halvings leave a 0.5 mV bracket. Both ends
* are run first, and an offset outside them voids the run. The middle of the bracket is then
* run once more, and the offset is SBL - SBLB as SAE passes 10% of VDD, because the release
* of the bitlines and the mux pass only about 95% of the source split to the sense lines.
* It is positive when the amplifier needs SBL above SBLB to read a 1.
.control
save v(one_n) v(zero_n) v(vdd) v(sbl) v(sblb) v(sae)

* loop vectors first, so that they live in the const plot across the runs
let low = -0.128
let high = 0.128
let middle = 0
let half = 0
let tenth = 0
let ends = 0
let step = 0
let one_last = 0
let zero_last = 0

alterparam split = $&low
reset
tran 10p 5n
let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10
let one_last = v(one_n)[length(v(one_n)) - 1]
let zero_last = v(zero_n)[length(v(zero_n)) - 1]
if (zero_last lt half) and (one_last gt half)
  let ends = ends + 1
end

alterparam split = $&high
reset
tran 10p 5n
let one_last = v(one_n)[length(v(one_n)) - 1]
let zero_last = v(zero_n)[length(v(zero_n)) - 1]
if (one_last lt half) and (zero_last gt half)
  let ends = ends + 1
end

if ends lt 2
  echo "Error: the read does not change between splits of -128 and +128 mV"
else
  while step lt 9
    let middle = (low + high) / 2
    alterparam split = $&middle
    reset
    tran 10p 5n
    let one_last = v(one_n)[length(v(one_n)) - 1]
    let zero_last = v(zero_n)[length(v(zero_n)) - 1]
    if one_last lt zero_last
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end

  * the bracket's middle, measured at the amplifier
  let middle = (low + high) / 2
  alterparam split = $&middle
  reset
  tran 10p 5n
  meas tran sense_start when v(sae)=$&tenth rise=1
  meas tran sense_true find v(sbl) at=sense_start
  meas tran sense_bar find v(sblb) at=sense_start
  let offset_mv = 1000 * (sense_true - sense_bar)
  print offset_mv
end
.endc
.end
