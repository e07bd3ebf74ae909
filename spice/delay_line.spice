* Ullvar one-shot delay line
* Every PMOS has L = 0.18: at 0.15 um a pfet_01v8 leaks about 200 nA/um at ff, 1.98 V, 125 C.

* delay stage, two minimum inverters
* Short stages keep the kick's slot, one stage ahead of the word line's fall, close to the
* fall itself, because the written cell discharges the boosted bitline from the moment it flips.
.subckt delay_line_stage IN MID OUT VDD VSS
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends delay_line_stage

* window gate, high from the rise of OPEN to the fall of CLOSE_N
.subckt delay_line_window OPEN CLOSE_N W VDD VSS
* 0.84 n in series, 0.84 p: the closing edge is as fast as the opening one
XN1 WB OPEN X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 X CLOSE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 WB OPEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 WB CLOSE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.64/1.26: one control gate and 2.5 fF of wire
XN3 W WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP3 W WB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends delay_line_window

.subckt delay_line GO RST PRE_W WLE_W WLX_W WR_W RD_W SAE_W BST_W VDD VSS

* taps
* Tk rises k stages after GO (T0), and Tk_N falls half a stage before Tk.
XS1 GO T1_N T1 VDD VSS delay_line_stage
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
XS15 T14 T15_N RST VDD VSS delay_line_stage

* windows
* Each opens at the rise of Ti and closes at the fall of Tj_N, and every one closes before RST
* rises, so the reset wave cannot open a window. One stage is about 110 ps at tt.
*   PRE_W        T0 to T14_N
*   WR_W         T1 to T13_N
*   RD_W         T1 to T8_N, the read mux, shut soon after SAE
*   WLE_W        T3 to T6_N, the word line of every access
*   WLX_W        T4 to T8_N, which holds it open on a write
*   BST_W        T5 to T11_N
*   SAE_W        T7 to T13_N
*   RST          T15
* A read opens the word line for two and a half stages, because every bitline of the open row
* discharges for as long as it is open. The decoder passes the window with its rising and
* falling delays matched, so the word line closes soon after SAE. Two stages were enough for
* the sense amplifier but not for the whole-macro testbenches, whose 1 ns step limit leaves
* a pulse that short too few solver points at ss, 1.40 V, -40 C. The read mux shuts right
* after SAE, so that the latch's kickback stays off the bitlines. The kick comes four stages
* after the write driver starts, so that the low bitline is at ground, and the write's word
* line closes two and a half stages later.
XPRE GO T14_N PRE_W VDD VSS delay_line_window
XWR T1 T13_N WR_W VDD VSS delay_line_window
XRD T1 T8_N RD_W VDD VSS delay_line_window
XWLE T3 T6_N WLE_W VDD VSS delay_line_window
XWLX T4 T8_N WLX_W VDD VSS delay_line_window
XBST T5 T11_N BST_W VDD VSS delay_line_window
XSAE T7 T13_N SAE_W VDD VSS delay_line_window

.ends delay_line
