* Ullvar bitcell: half-selected read SNM (WL, BL and BLB at VDD)

.param vdd=1.8
.include spice/bitcell.spice

VDD vdd 0 {vdd}
VWL wl 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
XCELL bl blb wl vdd 0 bitcell

* force one storage node at a time through a switchable resistor
VRAMP ramp 0 0
BFORCE force 0 V={vdd}*v(ramp)
RFQ force xcell.q 1m
RFQB force xcell.qb 1T

.control
dc vramp 0 1 2.5m
wrdata qb_of_q.txt v(xcell.q) v(xcell.qb)
alter rfq 1T
alter rfqb 1m
dc vramp 0 1 2.5m
wrdata q_of_qb.txt v(xcell.qb) v(xcell.q)
.endc
.end
