* Ullvar one-shot delay line
* Every PMOS has L = 0.18: at 0.15 um a pfet_01v8 leaks about 200 nA/um at ff, 1.98 V, 125 C.

* first stage, fast and unskewed
.subckt delay_line_fast IN MID OUT VDD VSS
* minimum: GO is the only input
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2x: T1 also opens WR_W and RD_W
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends delay_line_fast

* delay stage
* Skewed so that the reset wave runs about twice as fast as the timing wave, which keeps
* the re-arm time short at ss.
.subckt delay_line_stage IN MID OUT VDD VSS
* 0.42/0.30 n: slow MID fall, half the stage delay
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84 p: fast MID rise on reset
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 n: fast OUT fall on reset
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum p: slow OUT rise, the other half
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends delay_line_stage

* window gate, high from the rise of OPEN to the fall of CLOSE_N
.subckt delay_line_window OPEN CLOSE_N W VDD VSS
* 0.84: light tap load
XN1 WB OPEN X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 X CLOSE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 WB OPEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 WB CLOSE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1.26/3.36: about 15 fF of control inputs and wire
XN3 W WB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP3 W WB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends delay_line_window

.subckt delay_line GO RST PRE_W WLE_W WR_W RD_W SAE_W BST_W VDD VSS

* taps
* Tk rises k stages after GO (T0), and Tk_N falls half a stage before Tk.
XS1 GO T1_N T1 VDD VSS delay_line_fast
XS2 T1 T2_N T2 VDD VSS delay_line_stage
XS3 T2 T3_N T3 VDD VSS delay_line_stage
XS4 T3 T4_N T4 VDD VSS delay_line_stage
XS5 T4 T5_N T5 VDD VSS delay_line_stage
XS6 T5 T6_N T6 VDD VSS delay_line_stage
XS7 T6 T7_N T7 VDD VSS delay_line_stage
XS8 T7 T8_N T8 VDD VSS delay_line_stage
XS9 T8 T9_N T9 VDD VSS delay_line_stage
XS10 T9 T10_N T10 VDD VSS delay_line_stage
XS11 T10 T11_N T11 VDD VSS delay_line_stage
XS12 T11 T12_N T12 VDD VSS delay_line_stage
XS13 T12 T13_N T13 VDD VSS delay_line_stage
XS14 T13 T14_N T14 VDD VSS delay_line_stage
XS15 T14 T15_N T15 VDD VSS delay_line_stage
XS16 T15 T16_N T16 VDD VSS delay_line_stage
XS17 T16 T17_N T17 VDD VSS delay_line_stage
XS18 T17 T18_N T18 VDD VSS delay_line_stage
XS19 T18 T19_N RST VDD VSS delay_line_stage

* windows
* Each opens at the rise of Ti and closes at the fall of Tj_N, and every one closes before RST
* rises, so the reset wave cannot open a window. One stage is about 130 ps at tt.
*   PRE_W        T0 to T18
*   WR_W, RD_W   T1 to T16
*   WLE_W        T2 to T14
*   BST_W        T13 to T15
*   SAE_W        T5 to T17
*   RST          T19
XPRE GO T18_N PRE_W VDD VSS delay_line_window
XWR T1 T16_N WR_W VDD VSS delay_line_window
XRD T1 T16_N RD_W VDD VSS delay_line_window
XWLE T2 T14_N WLE_W VDD VSS delay_line_window
XBST T13 T15_N BST_W VDD VSS delay_line_window
XSAE T5 T17_N SAE_W VDD VSS delay_line_window

.ends delay_line
