* Ullvar estimated wire loads
* Plain capacitors to VSS, estimated from the planned floorplan: a column pitch of about
* 4 um, a row pitch of about 2.7 um and 0.12 fF per um of minimum metal.
* The column is drawn, and its extraction carries its own wiring.

* decoder, control and sense amplifier rows
.subckt wire_loads_periphery CLK GO PRE_W WLE_W WLX_W WR_W RD_W SAE_W BST_W RST PRE_N WLE SAE BOOST0 BOOST1 WSEL0 WSEL1 RSEL0_N RSEL1_N
+ RA1 RA1_N RA2 RA2_N RA3 RA3_N RA4 RA4_N PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD0_N WD1_N WD2_N WD3_N WD4_N WD5_N WD6_N WD7_N EQL EQH MISS0 MISS1 MISS2 MISS3 VSS
* clock and one-shot, about 20 um each
CCLK CLK VSS 2.5f
CGO GO VSS 2.5f
CPREW PRE_W VSS 2.5f
CWLEW WLE_W VSS 2.5f
CWLXW WLX_W VSS 2.5f
CWRW WR_W VSS 2.5f
CRDW RD_W VSS 2.5f
CSAEW SAE_W VSS 2.5f
CBSTW BST_W VSS 2.5f
CRST RST VSS 2.5f
* control to the array edge, about 20 um
CPRE PRE_N VSS 2.5f
CBOOST0 BOOST0 VSS 2.5f
CBOOST1 BOOST1 VSS 2.5f
CWSEL0 WSEL0 VSS 2.5f
CWSEL1 WSEL1 VSS 2.5f
CRSEL0 RSEL0_N VSS 2.5f
CRSEL1 RSEL1_N VSS 2.5f
CWLE WLE VSS 2.5f
* SAE along the eight sense amplifiers, about 64 um
CSAE SAE VSS 8f
* registered address to the predecoder, about 15 um
CRA1 RA1 VSS 2f
CRA1N RA1_N VSS 2f
CRA2 RA2 VSS 2f
CRA2N RA2_N VSS 2f
CRA3 RA3 VSS 2f
CRA3N RA3_N VSS 2f
CRA4 RA4 VSS 2f
CRA4N RA4_N VSS 2f
* predecode lines along the 16 rows, about 45 um
CPA0 PA0 VSS 5f
CPB0 PB0 VSS 5f
CPA1 PA1 VSS 5f
CPB1 PB1 VSS 5f
CPA2 PA2 VSS 5f
CPB2 PB2 VSS 5f
CPA3 PA3 VSS 5f
CPB3 PB3 VSS 5f
* write data to the columns, about 30 um
CWD0 WD0 VSS 3.5f
CWD0N WD0_N VSS 3.5f
CWD1 WD1 VSS 3.5f
CWD1N WD1_N VSS 3.5f
CWD2 WD2 VSS 3.5f
CWD2N WD2_N VSS 3.5f
CWD3 WD3 VSS 3.5f
CWD3N WD3_N VSS 3.5f
CWD4 WD4 VSS 3.5f
CWD4N WD4_N VSS 3.5f
CWD5 WD5 VSS 3.5f
CWD5N WD5_N VSS 3.5f
CWD6 WD6 VSS 3.5f
CWD6N WD6_N VSS 3.5f
CWD7 WD7 VSS 3.5f
CWD7N WD7_N VSS 3.5f
* repair compare to the predecoder and the spare row, about 30 um
CEQL EQL VSS 3.5f
CEQH EQH VSS 3.5f
CMISS0 MISS0 VSS 3.5f
CMISS1 MISS1 VSS 3.5f
CMISS2 MISS2 VSS 3.5f
CMISS3 MISS3 VSS 3.5f
.ends wire_loads_periphery
