* Ullvar output latch and driver

.subckt output ONE_N ZERO_N Q VDD VSS

* Every PMOS here that is off in a stored state has VDD across it, so none is at 0.15 um.

* zero pulse
XZEROP ZERO ZERO_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZERON ZERO ZERO_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Q driver
* Q itself is the latch node, so a read that leaves the data unchanged switches nothing here
* but the pulse, and a 1 reaches Q in one stage from ONE_N.
* 1.26/0.18 um and 0.64 um: the least that keeps clock to Q at ss, 1.40 V, -40 C near the
* former output stage's, with 15 fF on Q
XDRIVEP Q ONE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XDRIVEN Q ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* keeper
* The feedback inverter is cut by the pulse that drives Q the other way, so the driver never
* fights it and the keeper can stay at minimum size.
XSTATEP Q_N Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTATEN Q_N Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHOLDP Q Q_N HOLD_P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHOLDPB HOLD_P ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHOLDN Q Q_N HOLD_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHOLDNB HOLD_N ONE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends output
