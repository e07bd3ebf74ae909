* Ullvar sense amplifier

.subckt sense_amp SBL SBLB SAE PRE_N ONE_N ZERO_N VDD VSS

* sense line precharge and equalizer
* 0.42 um: restores only the sense lines (about 10 fF), with nanoseconds to spare
XPRECHARGE SBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRECHARGEB SBLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQUALIZE SBL PRE_N SBLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail
* 1 um: TAIL is recharged through the input pair on every reset, so its junction costs energy,
* and a slower fall also softens the kickback onto the sense lines
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 4/0.25 um: 1 um2 for a 4.5 mV threshold sigma a device. Longer shapes of the same area cost
* offset, shorter ones more. The pair shares one TAIL diffusion, so each carries half of its area
* and perimeter.
XINPUT DRAIN SBL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29
XINPUTB DRAINB SBLB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29

* latch
* 2/0.15 um: the drain nodes start at VDD - Vtn, so these conduct from the first moment and
* decide as much as the inputs. At minimum length they give the most current for the gate charge
* they put on OUT, which speeds the regeneration of a small split and lowers the offset more than
* a larger, longer device of the former 3.33/0.3 um shape did.
XLATCHN OUT OUTB DRAIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLATCHNB OUTB OUT DRAINB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5/0.15 um: at sf, 1.40 V, -40 C the latch has only a few hundred millivolts of overdrive
* at its trip point, and a weaker pair leaves a small split unresolved for nanoseconds.
* Both OUT nodes are high in standby, so these hold no voltage and stay at 0.15 um.
XLATCHP OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLATCHPB OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset
* minimum: least load on SAE
* DRAIN and DRAINB get no reset device. They return through the latch NMOS to about VDD - Vtn
* when OUT and OUTB reset, which takes less charge each read. Both discharge fully in every read,
* so the level they start the next one from does not depend on the data read.
XRESET OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRESETB OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffers
* The buffers keep the latch nodes free of the output stage, whose load on ONE_N depends on Q.
* Minimum size, the least load on OUT. The pull-up is at 0.18 um because it is off across VDD
* in standby, and its low threshold keeps the dip of the winning side during the decision off ONE.
XBUFFERP ONE OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBUFFERN ONE OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBUFFERPB ZERO OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBUFFERNB ZERO OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum: ONE_N drives the Q pull-up gate and ZERO_N one inverter in the output stage
XDRIVEN ONE_N ONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRIVEP ONE_N ONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRIVENB ZERO_N ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRIVEPB ZERO_N ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sense_amp
