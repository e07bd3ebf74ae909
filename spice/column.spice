* Ullvar column slice

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SWL PRE_N RSEL_N WSEL WD WD_N BOOST SBL SBLB BL BLB NEG VDD VSS

* cells
XCELL0 BL BLB WL0 VDD VSS bitcell
XCELL1 BL BLB WL1 VDD VSS bitcell
XCELL2 BL BLB WL2 VDD VSS bitcell
XCELL3 BL BLB WL3 VDD VSS bitcell
XCELL4 BL BLB WL4 VDD VSS bitcell
XCELL5 BL BLB WL5 VDD VSS bitcell
XCELL6 BL BLB WL6 VDD VSS bitcell
XCELL7 BL BLB WL7 VDD VSS bitcell
XCELL8 BL BLB WL8 VDD VSS bitcell
XCELL9 BL BLB WL9 VDD VSS bitcell
XCELL10 BL BLB WL10 VDD VSS bitcell
XCELL11 BL BLB WL11 VDD VSS bitcell
XCELL12 BL BLB WL12 VDD VSS bitcell
XCELL13 BL BLB WL13 VDD VSS bitcell
XCELL14 BL BLB WL14 VDD VSS bitcell
XCELL15 BL BLB WL15 VDD VSS bitcell

* spare row, next to the precharge
XCELL16 BL BLB SWL VDD VSS bitcell

XPRECHARGE BL BLB PRE_N VDD precharge

* read mux: 0.84 um, the split reaches the sense amplifier's gates with no loss at 150 mV
XMUXL SBL RSEL_N BL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMUXR SBLB RSEL_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

XDRIVER BL BLB NEG WSEL WD WD_N WSEL_B VDD VSS write_driver
XBOOST NEG BOOST WSEL_B VDD VSS boost

.ends column
