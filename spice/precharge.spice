* Ullvar bitline precharge and equalizer

.subckt precharge BL BLB PRE_N VDD

* Minimum devices. The cycle leaves more than 10 ns from the precharge's turn-on to the next
* word line at ss, 1.40 V, 50 MHz, and a written bitline needs a small part of it, so more
* width would only cost PRE_N charge.
XPREL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRER BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* minimum equalizer, only trims the last few mV
XEQ BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends precharge
