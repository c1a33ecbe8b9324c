* aon_vco delay cell: lvt pair, PMOS diode loads with a cross-coupled PMOS pair, cascoded tail, MIM tail capacitor
.subckt delay_cell VDD VSS INP INN OUTP OUTN NG NC PRE

* input pair
* Two W 1 L 1 units a side, placed ABBA. The pair adds little to the duty spread (a pair of twice
* this area moved the ring's 20-draw duty sigma by under 0.1%), so it stays small to keep the
* previous stage's load down.
XNIP1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIP2 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN1 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode loads
* Every load device is the same W 2 L 0.5 unit, so the pair-to-diode ratio is a count. The loads
* set the duty spread under mismatch: going from 1 um2 to 2 um2 a side took the ring's duty sigma
* from 2.3% to 1.4%. L 0.5 keeps the stack saturated at ss, 1.62 V, 0 C.
XPDP1 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDP2 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDN1 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDN2 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair, twice the diode units
XPXP1 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXP2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXP3 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXP4 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXN1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXN2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXN3 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXN4 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset
* minimum device; holds OUTP at VDD against the running tail while PRE is low
XPPRE OUTP PRE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail sink
* Two units of the converter's diode, each an nfet W 1 L 1 under an lvt W 1 L 0.5 cascode, so
* the tail carries twice the diode current. Only the pair's sources, this sink and CT touch TAIL.
XNC1 TAIL NC MID VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC2 TAIL NC MID VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1 MID NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 MID NG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail capacitor
* 22 fF, at the top of the ring's frequency against CT (20 to 23 fF) and 1.55 times the value
* below which the ring drops into its slow full-swing mode (12.5 fF at fast, where the MIM is 11%
* low). Here VDD moves the frequency by under 3% at every corner, ring alone. A MOS capacitor
* moved it 2 to 6%, because its channel and junctions follow TAIL against the substrate, so this
* is a MIM. A larger CT is flatter over VDD but puts the ring on the falling side of f(CT), where
* the MIM's own corner spread moves the frequency by 15%.
XCT TAIL VDD sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3
.ends
