* Ullvar bit-0 slice for the block testbenches
* The real clock, control, one-shot and decoder drive both columns of bit 0, its sense
* amplifier and its output.  The other 14 columns and 7 bits are lumped loads, and word
* line 15, which the block testbenches use, and the spare word line carry the 14 cells
* of the other columns.

.include spice/bitcell.spice

.subckt slice CLK CEN WEN A0 A1 A2 A3 A4 D0 NBL_EN RED_EN RED_A0 RED_A1 RED_A2 RED_A3 Q0 VDD VSS

XCONTROL CLK CEN WEN A0 A1 A2 A3 A4 D0 VSS VSS VSS VSS VSS VSS VSS NBL_EN RST PRE_W WLE_W WLX_W WR_W RD_W SAE_W BST_W GO PRE_N WLE SAE BOOST0 BOOST1 WSEL0 WSEL1 RSEL0_N RSEL1_N RA1 RA1_N RA2 RA2_N RA3 RA3_N RA4 RA4_N WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD0_N WD1_N WD2_N WD3_N WD4_N WD5_N WD6_N WD7_N VDD VSS control
XDELAY GO RST PRE_W WLE_W WLX_W WR_W RD_W SAE_W BST_W VDD VSS delay_line
XCOMPARE RED_EN RED_A0 RED_A1 RED_A2 RED_A3 RA1 RA1_N RA2 RA2_N RA3 RA3_N RA4 RA4_N EQL EQH MISS0 MISS1 MISS2 MISS3 VDD VSS compare
XPREDECODER RA1 RA1_N RA2 RA2_N RA3 RA3_N RA4 RA4_N WLE MISS0 MISS1 MISS2 MISS3 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS predecoder
XROWDECODER PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder
XSPAREROW WLE EQL EQH SWL VDD VSS spare_row

XCOLUMN0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SWL PRE_N RSEL0_N WSEL0 WD0 WD0_N BOOST0 SBL0 SBLB0 BL0 BLB0 NEG0 VDD VSS column
XCOLUMN1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SWL PRE_N RSEL1_N WSEL1 WD0 WD0_N BOOST1 SBL0 SBLB0 BL1 BLB1 NEG1 VDD VSS column
XSENSE0 SBL0 SBLB0 SAE PRE_N ONE_N0 ZERO_N0 VDD VSS sense_amp
XOUTPUT0 ONE_N0 ZERO_N0 Q0 VDD VSS output

XWIREPERIPHERY CLK GO PRE_W WLE_W WLX_W WR_W RD_W SAE_W BST_W RST PRE_N WLE SAE BOOST0 BOOST1 WSEL0 WSEL1 RSEL0_N RSEL1_N RA1 RA1_N RA2 RA2_N RA3 RA3_N RA4 RA4_N PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD0_N WD1_N WD2_N WD3_N WD4_N WD5_N WD6_N WD7_N EQL EQH MISS0 MISS1 MISS2 MISS3 VSS wire_loads_periphery

* the other 14 columns on word line 15, bitlines held at VDD
XLOADCELL0 VDD VDD WL15 VDD VSS bitcell
XLOADCELL1 VDD VDD WL15 VDD VSS bitcell
XLOADCELL2 VDD VDD WL15 VDD VSS bitcell
XLOADCELL3 VDD VDD WL15 VDD VSS bitcell
XLOADCELL4 VDD VDD WL15 VDD VSS bitcell
XLOADCELL5 VDD VDD WL15 VDD VSS bitcell
XLOADCELL6 VDD VDD WL15 VDD VSS bitcell
XLOADCELL7 VDD VDD WL15 VDD VSS bitcell
XLOADCELL8 VDD VDD WL15 VDD VSS bitcell
XLOADCELL9 VDD VDD WL15 VDD VSS bitcell
XLOADCELL10 VDD VDD WL15 VDD VSS bitcell
XLOADCELL11 VDD VDD WL15 VDD VSS bitcell
XLOADCELL12 VDD VDD WL15 VDD VSS bitcell
XLOADCELL13 VDD VDD WL15 VDD VSS bitcell
CLOADWL15 WL15 VSS 7f

* and on the spare word line, which the spare-row testbenches write
XLOADSPARE0 VDD VDD SWL VDD VSS bitcell
XLOADSPARE1 VDD VDD SWL VDD VSS bitcell
XLOADSPARE2 VDD VDD SWL VDD VSS bitcell
XLOADSPARE3 VDD VDD SWL VDD VSS bitcell
XLOADSPARE4 VDD VDD SWL VDD VSS bitcell
XLOADSPARE5 VDD VDD SWL VDD VSS bitcell
XLOADSPARE6 VDD VDD SWL VDD VSS bitcell
XLOADSPARE7 VDD VDD SWL VDD VSS bitcell
XLOADSPARE8 VDD VDD SWL VDD VSS bitcell
XLOADSPARE9 VDD VDD SWL VDD VSS bitcell
XLOADSPARE10 VDD VDD SWL VDD VSS bitcell
XLOADSPARE11 VDD VDD SWL VDD VSS bitcell
XLOADSPARE12 VDD VDD SWL VDD VSS bitcell
XLOADSPARE13 VDD VDD SWL VDD VSS bitcell
CLOADSWL SWL VSS 7f

* the other 14 columns and 7 sense amplifiers, from their measured input charge
* PRE_N, WSEL and BOOST come from the drawn column's extraction, with its wiring across the
* slice, on a rising edge: PRE_N 2.73 fF, WSEL 4.02 fF and 1.31 fF on the amplifier's PRE_N
* (signoff sim signoff/column.toml slice_boost --corner tt --at vdd=1.8, commit 709d363), and
* BOOST 6.33 fF in a written column with its met2 riser from the bottom edge (the same, commit
* 84396a1). Each BOOST line reaches the seven other columns of its parity, which are written
* together.
* RSEL_N 1.8 fF and WD 2.1 fF from the schematic, plus wire
CLOADPRE PRE_N VSS 47f
CLOADBOOST0 BOOST0 VSS 44f
CLOADBOOST1 BOOST1 VSS 44f
CLOADWSEL0 WSEL0 VSS 28f
CLOADWSEL1 WSEL1 VSS 28f
CLOADRSEL0 RSEL0_N VSS 16f
CLOADRSEL1 RSEL1_N VSS 16f
* 7 sense amplifiers on SAE at 2.4 fF each, plus wire
CLOADSAE SAE VSS 22f
CLOADWD1 WD1 VSS 5f
CLOADWD1N WD1_N VSS 5f
CLOADWD2 WD2 VSS 5f
CLOADWD2N WD2_N VSS 5f
CLOADWD3 WD3 VSS 5f
CLOADWD3N WD3_N VSS 5f
CLOADWD4 WD4 VSS 5f
CLOADWD4N WD4_N VSS 5f
CLOADWD5 WD5 VSS 5f
CLOADWD5N WD5_N VSS 5f
CLOADWD6 WD6 VSS 5f
CLOADWD6N WD6_N VSS 5f
CLOADWD7 WD7 VSS 5f
CLOADWD7N WD7_N VSS 5f

.ends slice
