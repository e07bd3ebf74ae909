* Ullvar column write driver

.subckt write_driver BL BLB NEG WSEL WD WD_N WSEL_B VDD VSS

* PMOS that are off in standby have L = 0.18: at 0.15 they leak 200 nA/um at ff, 125 C

* select inverter
* 1.26 n: WSEL_N falls fast, so the bitline's charge reaches NEG early and the clamp has
* time to sink it before the kick. The 0.42 p only turns the driver off at the end.
XSELP WSEL_N WSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSELN WSEL_N WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* WSEL again for the boost NAND, whose 3.8 um of NMOS would otherwise load WSEL
XBUFP WSEL_B WSEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBUFN WSEL_B WSEL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BL gate: WSEL and not WD (writes 0)
XBLP1 BLGATE_MID WSEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.10 ps=3.10
XBLP2 BLGATE WD BLGATE_MID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.10 ps=3.10
XBLN1 BLGATE WSEL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBLN2 BLGATE WD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BLB gate: WSEL and WD (writes 1)
XBBP1 BBGATE_MID WSEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.10 ps=3.10
XBBP2 BBGATE WD_N BBGATE_MID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.10 ps=3.10
XBBN1 BBGATE WSEL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBBN2 BBGATE WD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-downs to NEG, not VSS, so the boost reaches the bitline
* 1.5 um: BL from VDD to under 10 mV in about 0.3 ns at ss, 1.40 V, -40 C, against a fighting cell
XDRVL BL BLGATE NEG VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDRVR BLB BBGATE NEG VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends write_driver
