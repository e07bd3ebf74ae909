* Ullvar output latch and driver

.subckt output ONE_N ZERO_N Q VDD VSS

* Every PMOS here is off across VDD in one of the two stored states, so none is at 0.15 um.
* At ff, 125 C the kit's PMOS of 1 to 4 um leaks 0.15 to 0.22 uA/um at 0.15 um, and under 10 nA/um at 0.18 um.

* set gate: STATE = nand(ONE_N, STATE_N)
* 0.84 um: only loads STATE_N and the clear gate, so kept small to spare ONE_N
XSETP STATE ONE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSETN STATE ONE_N SET_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSETNB SET_STACK STATE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum width: holds STATE high between reads
XSETHOLD STATE STATE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clear gate: STATE_N = nand(ZERO_N, STATE)
* 1.26/0.18 um pull-up: STATE_N rising is the first of the two stages from ZERO_N to Q
XCLEARP STATE_N ZERO_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 1 um stack: pulls STATE_N low after a set, while ONE_N is still low
XCLEARN STATE_N ZERO_N CLEAR_STACK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLEARNB CLEAR_STACK STATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width: holds STATE_N high between reads
XCLEARHOLD STATE_N STATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Q driver: Q = nand(ONE_N, STATE_N)
* The driver repeats the set gate, so a falling ONE_N reaches Q in one stage and the latch stays off the pin.
* 2/0.18 um: ONE_N pulls Q up into 15 fF, the fast path for a 1
XQP Q ONE_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.5/0.2 um: holds Q high from the latch between reads
XQHOLD Q STATE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.26 um stack: pulls 15 fF low within two stages of ZERO_N
XQN Q ONE_N DRIVE_STACK VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XQNB DRIVE_STACK STATE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends output
