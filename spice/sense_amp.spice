* Ullvar sense amplifier

.subckt sense_amp SBL SBLB SAE PRE_N ONE_N ZERO_N VDD VSS

* sense line precharge and equalizer
* 0.42 um: restores only the sense lines (about 10 fF), with nanoseconds to spare
XPRECHARGE SBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRECHARGEB SBLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEQUALIZE SBL PRE_N SBLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail
* 1.5 um: the amplifier resolves within 0.3 ns at ss, 1.40 V, and SAE sees about 3 fF
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* input pair
* 4/0.25 um: 1 um2 gives 4.5 mV sigma a device. A 2/0.5 um pair of the same area gave
* 11.8 mV of offset sigma against 7 mV for this shape with the former 5/0.2 um latch, so the
* wider shape stays. With the present latch the amplifier's sigma is 8.0 to 8.3 mV.
XINPUT DRAIN SBL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINPUTB DRAINB SBLB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch
* 3.33/0.3 um: with the sense lines near VDD the inputs fall into triode early, and these devices
* then carry the decision almost one to one, so they keep the inputs' 1 um2. This shape puts two
* thirds of the junction and overlap of a 5/0.2 um device on OUT and DRAIN. Longer shapes of the
* same area raise the offset sigma at sf, 1.40 V, -40 C: 9.1 mV at 3/0.33 um, 10.2 mV at 2.5/0.4 um.
XLATCHN OUT OUTB DRAIN VSS sky130_fd_pr__nfet_01v8 w=3.33 l=0.3 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
XLATCHNB OUTB OUT DRAINB VSS sky130_fd_pr__nfet_01v8 w=3.33 l=0.3 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
* 0.42/0.3 um: they only restore the high side after the decision, so their offset share is tiny
XLATCHP OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLATCHPB OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset
* minimum: least load on SAE
* DRAIN and DRAINB get no reset device. They return through the latch NMOS to about VDD - Vtn
* when OUT and OUTB reset, which takes less charge each read. Both discharge fully in every read,
* so the level they start the next one from does not depend on the data read.
XRESET OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRESETB OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffers
* The buffers keep the latch nodes free of the output latch, whose input load depends on its state.
* 0.84/0.18 um pull-up: ONE must rise soon after OUT passes the slow PMOS threshold at ss, -40 C.
* L is 0.18 because this device is off across VDD in standby. At 0.15 um it would leak about 0.2 uA at ff, 125 C.
* 0.42 um pull-down: resets ONE after SAE falls
XBUFFERP ONE OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUFFERN ONE OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBUFFERPB ZERO OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBUFFERNB ZERO OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.64 um pull-down: ONE_N drives the Q driver gate in the output stage (about 5 fF)
* 0.42 um pull-up: returns ONE_N high after SAE falls, off the critical path
XDRIVEN ONE_N ONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XDRIVEP ONE_N ONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDRIVENB ZERO_N ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XDRIVEPB ZERO_N ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sense_amp
