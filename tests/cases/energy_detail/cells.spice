* Test input for bench/energy_detail.py: one device or instance of each kind
.subckt column WL0 PRE_N RSEL_N WSEL BOOST SBL BL NEG VDD VSS
X0 xcell0_q WL0 BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 xcell0_q xcell0_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2
X2 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 SBL RSEL_N BL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 xboost_plate xboost_kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18
X5 VDD BOOST xboost_clamp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X6 xdriver_wsel_n WSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
X7 NEG xboost_plate sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 VDD xboost_plate 1e-15
.ends column

.subckt control CLK D0 VDD VSS
XCB1_P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18
XREG_D0 D0 CK CKB WD0 WD0_N VDD VSS control_dff
XPB2_P PRE_N PREB VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.18
.ends control

.subckt delay_line GO VDD VSS
XS1 GO T1_N T1 VDD VSS delay_line_stage
XWLE T3 T6_N WLE_W VDD VSS delay_line_window
.ends delay_line

.subckt delay_line_stage IN MID OUT VDD VSS
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
.ends delay_line_stage

.subckt sense_amp SBL SAE VDD VSS
XRESET OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XLATCHP OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.3
.ends sense_amp
