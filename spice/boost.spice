* Ullvar negative-bitline boost

.subckt boost NEG BOOST WSEL VDD VSS

* Only the written column kicks: its WSEL gates the pulse. A column whose drivers are
* off holds little but the MIMs on NEG, so a kick there would go far below ground.
* WSEL comes in through the write driver's local buffer (WSEL_B), which takes the wide
* lower NMOS off the WSEL line.
XNANDP1 CLAMP BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNANDP2 CLAMP WSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 1.26 um on BOOST: the clamp gate falls about as fast as it did with a 2 um clamp, for a
* little more load on BOOST
XNANDN1 CLAMP BOOST NAND_MID VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* three 1.26 um fingers on WSEL, which is there four stages before BOOST
XNANDN2 NAND_MID WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNANDN3 NAND_MID WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNANDN4 NAND_MID WSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* The clamp opens on the NAND's own edge and the plate falls one inverter later, so the
* fighting cell has only one local gate delay to charge the floating NEG.
* 8 um: at ff, 1.98 V the driver dumps the bitline's charge into NEG only a little before
* the clamp opens, while the cell still fights, and NEG must be back within 10 mV of VSS
* when the plate falls
XCLAMP NEG CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
* on the drawn slice). The 400 fF on NEG also sets how fast the written cell, once flipped,
* drains the boost.
* kick: three units, top plate on NEG
XCKICK1 NEG PLATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCKICK2 NEG PLATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCKICK3 NEG PLATE sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* ballast: seventeen units to VSS, for k = 0.13. NEG now starts the kick from VSS, which
* deepens the boost at 1.98 V most, and fifteen units would take it past -280 mV there.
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
XCBAL16 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCBAL17 NEG VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends boost
