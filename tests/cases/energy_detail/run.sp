* Test input for bench/energy_detail.py: the energy deck's shape
.include cells.spice
.subckt ullvar_split CLK VDD_CONTROL VDD_DELAY VDD_DECODER VDD_COLUMNS VDD_READ VSS
XPREDECODER RA1 RA1_N WLE PA0 VDD_DECODER VSS predecoder
XOUTPUT0 ONE_N0 ZERO_N0 Q0 VDD_READ VSS output
.ends ullvar_split
VCONTROL vdd_control 0 {vdd}
VDELAY vdd_delay 0 {vdd}
VDECODER vdd_decoder 0 {vdd}
VCOLUMNS vdd_columns 0 {vdd}
VREAD vdd_read 0 {vdd}
VDRV vdrv 0 {vdd}
.control
save i(vcontrol)
tran 50p 205n
.endc
.param vdd=1.8
.end
