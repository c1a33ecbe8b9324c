* aon_vco level restorer: self-biased pair above the ILIM limit leg, mirrored push-pull output to full rail
.subckt level_restorer VDD VSS INP INN ILIM RESET PD PU OUT

* input pair
* The ring sits 0.5 to 0.85 V below VDD, so the pair's common source is near 0.85 V at tt. It
* works as a current switch. Standard nfet, not lvt, keeps the source lower; W=1 L=0.15 keeps
* the input near 1 fF
XNIP DRAINN INP COMMON VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN DRAINP INN COMMON VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* self-biased tail
* Each half is gated from one of the amplifier's own load nodes, so the core biases itself. The
* halves are wide lvt devices that would carry several times the ILIM leg at ss, 1.62 V, 0 C, so
* the range-switched leg below them, not the core, sets the current at every corner.
XNTP COMMON DRAINP ILIM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTN COMMON DRAINN ILIM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diodes
* L=0.18: 0.60 V at 60 nA; L=0.15 copies 3.4x at full VSD (DIBL), L>=0.25 leaves the pair no headroom
XPDP DRAINP DRAINP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN DRAINN DRAINN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up, two diode units: about twice ILIM into OUT, more while VSD is large
XPUP1 OUT DRAINN PULLUP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUP2 OUT DRAINN PULLUP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down, through an NMOS mirror of three
* minimum NMOS, so that TURN holds little charge for the reset leg to drain
XPTURN TURN DRAINP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTURN TURN TURN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDN1 OUT TURN PULLDOWN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDN2 OUT TURN PULLDOWN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNDN3 OUT TURN PULLDOWN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* mirror turn-off
* A diode-connected gate left alone decays only logarithmically, so the pull-down would linger
* into the next rise and fight it. Once OUT is high this device drains TURN with the small
* RESET leg, which the copy current still beats at the start of the next fall.
XNRESET TURN OUT RESET VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* park
* PD cuts the pull-up and holds OUT low, PU cuts the pull-down and holds OUT high
XPPDEN PULLUP PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPD OUT PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNPUEN PULLDOWN PU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPPU OUT PU VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
