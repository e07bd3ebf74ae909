* Ullvar control: clock buffer, input registers and access enables
* Every PMOS has L = 0.18: at 0.15 um a pfet_01v8 leaks about 200 nA/um at ff, 1.98 V, 125 C.
* Gates are near minimum wherever timing allows, because the control block sees every cycle.

* positive-edge register
.subckt control_dff D CK CKB Q QN VDD VSS

XIN_N DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN_P DN D VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* master, open while CK is low
XTM_N DN CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTM_P DN CK M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_N MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI_P MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* keeper
XMK_P1 MK1 MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_P2 M CKB MK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_N2 M CK MK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_N1 MK2 MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while CK is high
XTS_N MB CK S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS_P MB CKB S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSI_N SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSI_P SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* keeper
XSK_P1 SK1 SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_P2 S CK SK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_N2 S CKB SK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_N1 SK2 SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
* 0.42/0.84: about 10 fF each, settled a stage before the access needs them
XQ_N Q SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ_P Q SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN_N QN S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN_P QN S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends control_dff

* CEN register: GO set on an enabled edge, cleared directly by RST
.subckt control_go CEN CK CKB RST GO VDD VSS

* input buffer, two stages keep M in CEN polarity
XIN1_N CENB CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1_P CENB CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XIN2_N CENI CENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2_P CENI CENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* reset inverter
XRI_N RSTN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRI_P RSTN RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* master, open while CK is low
XTM_N CENI CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTM_P CENI CK M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR with RST
* Reset holds EN low in both clock phases, so a master that captured an enabled edge
* cannot set GO again when RST falls while CK is still high.
XMG_N1 EN M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG_N2 EN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG_P1 MG RST VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMG_P2 EN M MG VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* keeper
XMK_P1 MK1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_P2 M CKB MK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_N2 M CK MK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK_N1 MK2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while CK is high
* 2x pass gate: the GO edge starts here, on CKB
XTS_N EN CK S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTS_P EN CKB S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND with RSTN, one inverter from GO
XSG_N1 GON S SG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSG_N2 SG RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSG_P1 GON S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSG_P2 GON RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* keeper
XSK_P1 SK1 GON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_P2 S CK SK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_N2 S CKB SK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK_N1 SK2 GON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GO driver, 0.84/1.68: the first delay stage, the PRE_W gate and 2.5 fF of wire
XGO_N GO GON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGO_P GO GON VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends control_go

* three-input NAND
.subckt control_nand3 A B C Y VDD VSS
* 1.26 n, three in series, ahead of a 3x driver
XN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN2 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3 N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 0.84 p: the release edges must still follow the word line within a stage
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends control_nand3

.subckt control CLK CEN WEN A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 NBL_EN RST PRE_W WLE_W WLX_W WR_W RD_W SAE_W BST_W GO PRE_N WLE SAE BOOST0 BOOST1 WSEL0 WSEL1 RSEL0_N RSEL1_N RA1 RA1_N RA2 RA2_N RA3 RA3_N RA4 RA4_N WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD0_N WD1_N WD2_N WD3_N WD4_N WD5_N WD6_N WD7_N VDD VSS

* clock buffer
* CKB is taken one stage from the pin and CK two, so slaves open on CKB and GO starts
* one stage early.
* 1.26/2.52: 15 registers with four clock gates each, and the CK inverter (about 35 fF)
XCB1_N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCB1_P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* 1.26/2.52: 15 registers with four clock gates each (about 30 fF)
XCB2_N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCB2_P CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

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
XPB1_N PREB PRE_W VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPB1_P PREB PRE_W VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 2 n, 5 p: 57 fF of precharge gates, sense amplifiers and wire
XPB2_N PRE_N PREB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2_P PRE_N PREB VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58

* word-line enable
* WLE = WLE_W or (WRITE and WLX_W). A read closes the word line two and a half stages after it
* opens, and a write holds it open past the kick. The gate into the predecoder is a NAND, so
* that its falling edge goes through NMOS in series and not PMOS, and the short read window
* reaches the word line with its rising and falling delays nearly matched.
XWX_NA WXB WRITE WX1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWX_NB WX1 WLX_W VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWX_PA WXB WRITE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XWX_PB WXB WLX_W VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* 1.0/3.0: the WLE NAND's input (about 14 fF). A 2.0 um pull-up held the read word line open
* longer (322 mV at SAE at ff, 1.40 V, 125 C against 293 mV), but its faster fall opened the
* write word line 13 ps sooner, and NEG then started the kick 10.1 mV above VSS at fs, 1.98 V,
* 125 C, past the 10 mV row.
XWI_N WLEB WLE_W VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWI_P WLEB WLE_W VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 n in series against 5 p: 30 fF of predecoder gates and wire. The read window of two and a
* half stages must still reach the word line whole at ff, 1.40 V, 125 C under mismatch: with
* 2.4 n and 4.2 p (and a 0.64/2.0 inverter before) the weakest of 30 samples kept 179 mV at SAE
* against 218 mV with these.
XWL_NA WLE WLEB WL1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWL_NB WL1 WXB VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWL_PA WLE WLEB VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XWL_PB WLE WXB VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.18 ad=1.218 as=1.218 pd=8.98 ps=8.98

* sense enable, reads only
* 0.5 n in series (0.84 before) hold SAE back about 47 ps at ff, 1.40 V, 125 C, 35 ps at sf and
* 80 ps at fs, 1.40 V, -40 C. Over 100 mismatch samples at ff, 1.40 V, 125 C the split at SAE
* then has a mean of 290 mV and a sigma of 42 mV, 164 mV at the mean less three sigmas against
* the plan's 150 mV (94 mV before: mean 217, sigma 41), design notes, Read window in sigmas.
XSA1_N1 SAEB SAE_W SA1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSA1_N2 SA1 READ VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSA1_P1 SAEB SAE_W VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XSA1_P2 SAEB READ VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* 1.26 n, 3.36 p: 40 fF of sense-amplifier tails and wire
XSA2_N SAE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSA2_P SAE SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* negative-bitline boost, writes with NBL_EN high only
* One BOOST line for each column of the pair, taken from its own WSEL, so the half-selected
* columns' boost gates never switch. WSEL spans BST_W on both sides, so BST_W sets both edges.
XBO0 BST_W NBL_EN WSEL0 BOOST0B VDD VSS control_nand3
XBO1 BST_W NBL_EN WSEL1 BOOST1B VDD VSS control_nand3
* 0.84 n, 3.78 p: 53 fF, eight columns of boost gates with their met2 risers and wire, with a
* fast rise because the kick must land well ahead of the word line's fall. At 2.52 um the
* assist fell to 1.04 stages at ff, 1.40 V, and at 2.94 um NEG was 10.6 mV above VSS at the
* kick's start at ff, 1.98 V.
XBO0_N BOOST0 BOOST0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBO0_P BOOST0 BOOST0B VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.18 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XBO1_N BOOST1 BOOST1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBO1_P BOOST1 BOOST1B VDD VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.18 ad=1.0962 as=1.0962 pd=8.14 ps=8.14

* write select, one per column of the pair
XWS0 WR_W WRITE COL0 WSEL0B VDD VSS control_nand3
XWS1 WR_W WRITE COL1 WSEL1B VDD VSS control_nand3
* 1.26 n, 3.36 p: 35 fF, eight columns of write drivers and boost gates
XWS0_N WSEL0 WSEL0B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XWS0_P WSEL0 WSEL0B VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XWS1_N WSEL1 WSEL1B VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XWS1_P WSEL1 WSEL1B VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* read select, active low
* The column and read decode settles with the registers, well before RD_W opens.
XRC0_N1 RCOL0 WRITE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC0_N2 RCOL0 COL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC0_P1 RC0 WRITE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRC0_P2 RCOL0 COL1 RC0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRC1_N1 RCOL1 WRITE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC1_N2 RCOL1 COL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRC1_P1 RC1 WRITE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRC1_P2 RCOL1 COL0 RC1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* A single NAND stage into the load keeps RSEL_N well ahead of WLE.
* 1.68 n in series: 25 fF, eight read-mux PMOS pairs
XRS0_N1 RSEL0_N RD_W RS0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRS0_N2 RS0 RCOL0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRS1_N1 RSEL1_N RD_W RS1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRS1_N2 RS1 RCOL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* release edge only
XRS0_P1 RSEL0_N RD_W VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRS0_P2 RSEL0_N RCOL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRS1_P1 RSEL1_N RD_W VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRS1_P2 RSEL1_N RCOL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends control
