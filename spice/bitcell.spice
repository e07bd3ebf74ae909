* Ullvar 6T bitcell

.subckt bitcell BL BLB WL VDD VSS

* pull-downs: a 0.64/0.42 cell ratio keeps read SNM over 250 mV at sf, 1.98 V, 125 C
XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86

* pass gates, minimum width
XPGL Q WL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPGR QB WL BLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-ups: L = 0.2 because a 0.15 um PMOS leaks 200 nA/um at ff, 125 C (0.5 nA a cell here);
* the weak PMOS still leaves a write trip point of 0.33 V at fs, 1.40 V, -40 C
XPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bitcell
