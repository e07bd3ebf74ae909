* Ullvar control: clock buffer, input registers and access enables
* Every PMOS has L = 0.18: at 0.15 um a pfet_01v8 leaks about 200 nA/um at ff, 1.98 V, 125 C.

* positive-edge register
.subckt control_dff D CK CKB Q QN VDD VSS

* minimum: keeps the pin off the latch node
XIN_N DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_P DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master, open while CK is low
* minimum pass gate: one latch node
XTM_N DN CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTM_P DN CK M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x: charges the slave node through its pass gate
XMI_N MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI_P MB M VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* keeper, minimum: only holds M
XMK_P1 MK1 MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_P2 M CKB MK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_N2 M CK MK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_N1 MK2 MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while CK is high
* 2x pass gate: the slave node carries the QN driver
XTS_N MB CK S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTS_P MB CKB S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum: keeper and Q driver
XSI_N SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSI_P SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* keeper, minimum
XSK_P1 SK1 SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_P2 S CK SK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_N2 S CKB SK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_N1 SK2 SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
* 2x n, 6x p: 15 fF each, rise as fast as fall
XQ_N Q SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ_P Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XQN_N QN S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN_P QN S VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

.ends control_dff

* CEN register: GO set on an enabled edge, cleared directly by RST
.subckt control_go CEN CK CKB RST GO VDD VSS

* input buffer, minimum: two stages keep M in CEN polarity
XIN1_N CENB CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1_P CENB CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2_N CENI CENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2_P CENI CENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset inverter, minimum: one NAND input
XRI_N RSTN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRI_P RSTN RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master, open while CK is low
* minimum pass gate
XTM_N CENI CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTM_P CENI CK M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR with RST
* Reset holds EN low in both clock phases, so a master that captured an enabled edge
* cannot set GO again when RST falls while CK is still high.
* 0.84 n, 2.52 p in series: drives the wide slave pass gate
XMG_N1 EN M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG_N2 EN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG_P1 MG RST VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMG_P2 EN M MG VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* keeper, minimum
XMK_P1 MK1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_P2 M CKB MK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_N2 M CK MK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_N1 MK2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while CK is high
* 3x pass gate: the GO edge starts here, on CKB
XTS_N EN CK S VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XTS_P EN CKB S VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* NAND with RSTN, one inverter from GO
* 3x: drives the 5x GO driver
XSG_N1 GON S SG VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSG_N2 SG RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSG_P1 GON S VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSG_P2 GON RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* keeper, minimum
XSK_P1 SK1 GON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_P2 S CK SK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_N2 S CKB SK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_N1 SK2 GON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GO driver, 5x n, 12x p: 15 fF, the first delay stage and the PRE_W gate
XGO_N GO GON VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XGO_P GO GON VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

.ends control_go

* three-input NAND
.subckt control_nand3 A B C Y VDD VSS
* 2.1 n, three in series: a 6x output driver behind it
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XN2 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XN3 N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* 1.68 p: release edges only
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends control_nand3

.subckt control CLK CEN WEN A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 NBL_EN RST PRE_W WLE_W WR_W RD_W SAE_W BST_W GO PRE_N WLE SAE BOOST WSEL0 WSEL1 RSEL0_N RSEL1_N RA1 RA1_N RA2 RA2_N RA3 RA3_N RA4 RA4_N WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD0_N WD1_N WD2_N WD3_N WD4_N WD5_N WD6_N WD7_N VDD VSS

* clock buffer
* CKB is taken one stage from the pin and CK two, so slaves open on CKB and GO starts
* one stage early.
* 5x: 15 registers with four clock gates each, and the CK inverter (about 60 fF)
XCB1_N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XCB1_P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98
* 7x: 15 registers with four clock gates each (about 45 fF)
XCB2_N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCB2_P CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* registers
XREG_GO CEN CK CKB RST GO VDD VSS control_go
XREG_WEN WEN CK CKB READ WRITE VDD VSS control_dff
XREG_A0 A0 CK CKB COL1 COL0 VDD VSS control_dff
XREG_A1 A1 CK CKB RA1 RA1_N VDD VSS control_dff
XREG_A2 A2 CK CKB RA2 RA2_N VDD VSS control_dff
XREG_A3 A3 CK CKB RA3 RA3_N VDD VSS control_dff
XREG_A4 A4 CK CKB RA4 RA4_N VDD VSS control_dff
XREG_D0 D0 CK CKB WD0 WD0_N VDD VSS control_dff
XREG_D1 D1 CK CKB WD1 WD1_N VDD VSS control_dff
XREG_D2 D2 CK CKB WD2 WD2_N VDD VSS control_dff
XREG_D3 D3 CK CKB WD3 WD3_N VDD VSS control_dff
XREG_D4 D4 CK CKB WD4 WD4_N VDD VSS control_dff
XREG_D5 D5 CK CKB WD5 WD5_N VDD VSS control_dff
XREG_D6 D6 CK CKB WD6 WD6_N VDD VSS control_dff
XREG_D7 D7 CK CKB WD7 WD7_N VDD VSS control_dff

* precharge release
* 4x: a third of the output driver
XPB1_N PREB PRE_W VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB1_P PREB PRE_W VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* 12x n, 30x p: 130 fF of precharge gates, sense amplifiers and wire
XPB2_N PRE_N PREB VSS VSS sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XPB2_P PRE_N PREB VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.18 ad=3.654 as=3.654 pd=25.78 ps=25.78

* word-line enable
* 2x: a third of the output driver
XWB1_N WLEB WLE_W VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWB1_P WLEB WLE_W VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 3x n, 8x p: 15 fF to the predecoder
XWB2_N WLE WLEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XWB2_P WLE WLEB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* sense enable, reads only
* 3x: a third of the output driver
XSA1_N1 SAEB SAE_W SA1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSA1_N2 SA1 READ VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSA1_P1 SAEB SAE_W VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSA1_P2 SAEB READ VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 6x n, 15x p: 60 fF of sense-amplifier tails and wire
XSA2_N SAE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XSA2_P SAE SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=0.18 ad=1.827 as=1.827 pd=13.18 ps=13.18

* negative-bitline boost, writes with NBL_EN high only
XBO1 BST_W WRITE NBL_EN BOOSTB VDD VSS control_nand3
* 5x n, 12x p: 45 fF of boost gates and wire
XBO2_N BOOST BOOSTB VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XBO2_P BOOST BOOSTB VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* write select, one per column of the pair
XWS0 WR_W WRITE COL0 WSEL0B VDD VSS control_nand3
XWS1 WR_W WRITE COL1 WSEL1B VDD VSS control_nand3
* 6x n, 18x p: 50 fF, eight columns of write drivers and boost gates
XWS0_N WSEL0 WSEL0B VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XWS0_P WSEL0 WSEL0B VDD VDD sky130_fd_pr__pfet_01v8 w=7.56 l=0.18 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XWS1_N WSEL1 WSEL1B VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XWS1_P WSEL1 WSEL1B VDD VDD sky130_fd_pr__pfet_01v8 w=7.56 l=0.18 ad=2.1924 as=2.1924 pd=15.7 ps=15.7

* read select, active low
* The column and read decode settles with the registers, well before RD_W opens.
* minimum n, 2.52 p in series: one NAND input
XRC0_N1 RCOL0 WRITE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC0_N2 RCOL0 COL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC0_P1 RC0 WRITE VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRC0_P2 RCOL0 COL1 RC0 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRC1_N1 RCOL1 WRITE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC1_N2 RCOL1 COL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC1_P1 RC1 WRITE VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRC1_P2 RCOL1 COL0 RC1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* A single NAND stage into the load keeps RSEL_N well ahead of WLE.
* 3.36 n in series: 50 fF, eight read-mux PMOS pairs
XRS0_N1 RSEL0_N RD_W RS0 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XRS0_N2 RS0 RCOL0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XRS1_N1 RSEL1_N RD_W RS1 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XRS1_N2 RS1 RCOL1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* 2.52 p: release edge only
XRS0_P1 RSEL0_N RD_W VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRS0_P2 RSEL0_N RCOL0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRS1_P1 RSEL1_N RD_W VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XRS1_P2 RSEL1_N RCOL1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

.ends control
