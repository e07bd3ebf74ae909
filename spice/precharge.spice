* Ullvar bitline precharge and equalizer

.subckt precharge BL BLB PRE_N VDD

* 0.84 um: a written bitline (-0.2 V) is back within 10 mV of VDD in under 2 ns at ss, 1.40 V
XPREL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPRER BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* minimum equalizer, only trims the last few mV
XEQ BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends precharge
