* Ullvar repair compare: registered A[4:1] against the repair pins
* Every PMOS has L = 0.18, because each one is off across VDD in some standby state.

* one address bit: A when the repair bit is 1, A_N when it is 0
* The repair bit is static, so the equality is a pass-gate mux. Each rail is buffered here
* first, because the register's small output stage would take the mux's load slowly.
.subckt compare_bit RED A A_N EQ RED_N VDD VSS
XRI_N RED_N RED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRI_P RED_N RED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/1.68: a pass gate and two NAND inputs (about 6 fF)
XBA_N B_N A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBA_P B_N A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XBB_N B A_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBB_P B A_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* B follows A and B_N follows A_N
XT1_N EQ RED B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1_P EQ RED_N B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT0_N EQ RED_N B_N VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT0_P EQ RED B_N VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends compare_bit

* static select: high when RED_EN is set and the two repair bits name this A[4:3] group
.subckt compare_select EN B0 B1 S S_N VDD VSS
XN1 S_N EN X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 X1 B0 X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 X2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 S_N EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 S_N B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 S_N B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN S S_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP S S_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends compare_select

* hold-off of one A[4:3] group: EQL_N in the repaired group, VDD in the others
* MISS must be low before WLE rises, so it is a pass gate after EQL_N and not one more
* NAND. 1.68 um: the group's stack gate and wire (about 10 fF).
.subckt compare_hold G G_N EQL_N MISS VDD VSS
XT_N MISS G EQL_N VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XT_P MISS G_N EQL_N VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPU MISS G VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends compare_hold

.subckt compare RED_EN RED_A0 RED_A1 RED_A2 RED_A3 RA1 RA1_N RA2 RA2_N RA3 RA3_N RA4 RA4_N EQL EQH MISS0 MISS1 MISS2 MISS3 VDD VSS

* RED_A[k] names A[k+1]
XBIT1 RED_A0 RA1 RA1_N EQ1 RED_A0_N VDD VSS compare_bit
XBIT2 RED_A1 RA2 RA2_N EQ2 RED_A1_N VDD VSS compare_bit
XBIT3 RED_A2 RA3 RA3_N EQ3 RED_A2_N VDD VSS compare_bit
XBIT4 RED_A3 RA4 RA4_N EQ4 RED_A3_N VDD VSS compare_bit

* A[2:1] equal, low active, twice: EQL_N for the hold-off and EQS_N for the spare row, so
* that neither edge of EQL waits on the hold-off's load
* 1.68 n in series, 2.0 p: four hold-off pass gates and the selected group's MISS behind
* one of them (about 16 fF)
XL_N1 EQL_N EQ2 XL VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL_N2 XL EQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XL_P1 EQL_N EQ2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL_P2 EQL_N EQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS_N1 EQS_N EQ2 XS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS_N2 XS EQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS_P1 EQS_N EQ2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS_P2 EQS_N EQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* A[4:3] equal and the repair on, low active
XH_N1 EQH_N EQ4 XH1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XH_N2 XH1 EQ3 XH2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XH_N3 XH2 RED_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XH_P1 EQH_N EQ4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH_P2 EQH_N EQ3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH_P3 EQH_N RED_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* EQL and EQH, into the spare row's stack in place of a main row's address and MISS
* 0.84/1.68: one stack gate and 3.5 fF of wire (about 10 fF)
XEL_N EQL EQS_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEL_P EQL EQS_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XEH_N EQH EQH_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEH_P EQH EQH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* hold-off of the main rows, groups named as in the predecoder
XSH0 RED_EN RED_A2_N RED_A3_N SH0 SH0_N VDD VSS compare_select
XSH1 RED_EN RED_A2 RED_A3_N SH1 SH1_N VDD VSS compare_select
XSH2 RED_EN RED_A2_N RED_A3 SH2 SH2_N VDD VSS compare_select
XSH3 RED_EN RED_A2 RED_A3 SH3 SH3_N VDD VSS compare_select
XHOLD0 SH0 SH0_N EQL_N MISS0 VDD VSS compare_hold
XHOLD1 SH1 SH1_N EQL_N MISS1 VDD VSS compare_hold
XHOLD2 SH2 SH2_N EQL_N MISS2 VDD VSS compare_hold
XHOLD3 SH3 SH3_N EQL_N MISS3 VDD VSS compare_hold

.ends compare
