* Ullvar negative-bitline boost

.subckt boost NEG BOOST WSEL VDD VSS

* Only the written column kicks: its WSEL gates the pulse. A column whose drivers are
* off holds little but the MIMs on NEG, so a kick there would go far below ground.
XNANDP1 CLAMP BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNANDP2 CLAMP WSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNANDN1 CLAMP BOOST NAND_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNANDN2 NAND_MID WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* The clamp opens on the NAND's own edge and the plate falls one inverter later, so the
* fighting cell has only one local gate delay to charge the floating NEG.
* 2 um: about 1.5 kOhm, holds NEG at VSS while the driver discharges a full bitline
XCLAMP NEG CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pulse inverter, L = 0.18: off in standby
* 1.26 p: KICK rises on the kick's own path
XPULSEP KICK CLAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1
XPULSEN KICK CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick inverter
* 3 um NMOS: the 60 fF plate falls in a fraction of a delay-line stage, so the slot before
* the word line falls is spent with NEG low
XKICKN PLATE KICK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1 um PMOS, L = 0.18: the plate only rises after the clamp has closed
XKICKP PLATE KICK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIMs, all one 3 x 3 um unit (20 fF), so the kick ratio is a ratio of like capacitors
* and moves with the cap corner only through the bitline, junctions and wiring (about 50 fF
* on the drawn slice). The
* 360 fF on NEG also sets how fast the written cell, once flipped, drains the boost.
* kick: three units, top plate on NEG
XCKICK1 NEG PLATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCKICK2 NEG PLATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCKICK3 NEG PLATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* ballast: fifteen units to VSS, for k = 0.15
XCBAL1 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL2 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL3 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL4 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL5 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL6 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL7 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL8 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL9 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL10 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL11 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL12 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL13 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL14 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL15 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends boost
