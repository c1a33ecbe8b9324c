* aon_vco delay cell: lvt pair, PMOS diode loads, cross-coupled PMOS pair, current-steering control
.subckt delay_cell VDD VSS INP INN OUTP OUTN VCTRL VREF VCAS TAIL CTL1 CTL2 CTL3 PRE

* input pair
* IC about 0.08 at 100 nA a side; L=0.5 keeps the offset and the gate load on the previous stage low
XNIP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode loads
* one unit a side, IC about 0.2 at 150 nA; L=0.25 gives a 0.4 to 0.6 V swing and less output
* conductance than L=0.15, which let the latch go soft at the fast corner
XPDP OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pair
* Two units of the diode's exact size a side set the pair-to-diode ratio at 2. Another width would
* land in another model bin with another threshold, and the ratio would no longer hold.
XPXP1 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPXP2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPXN1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPXN2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset
* minimum device; holds OUTP at VDD while PRE is low, the tails being off then
XPPRE OUTP PRE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* control cascode
* The tail moves with VDD, and without this device drain-induced barrier lowering in the control
* pairs would move the steered current by tens of percent over the supply range.
XNCAS TAIL VCAS STEER VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* control pairs
* Each pair steers its CTL leg into the tail as VCTRL passes its switching point, and the reference
* sides dump into VDD. The pairs share VREF. Unit-count ratios of 1:8, 1:1 and 8:1 shift their
* switching points by nUT*ln(8), about 0.09 V, so the three together tune over about 0.4 V around
* VREF. Units are lvt W=0.5 L=0.5, IC about 0.1 at 60 nA, kept small to load VREF lightly.
* pair 1, VCTRL side 1 unit, reference side 8
XNC11 STEER VCTRL CTL1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR11 VDD VREF CTL1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR12 VDD VREF CTL1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR13 VDD VREF CTL1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR14 VDD VREF CTL1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR15 VDD VREF CTL1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR16 VDD VREF CTL1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR17 VDD VREF CTL1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR18 VDD VREF CTL1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pair 2, 1:1
XNC21 STEER VCTRL CTL2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR21 VDD VREF CTL2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pair 3, VCTRL side 8 units, reference side 1
XNC31 STEER VCTRL CTL3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC32 STEER VCTRL CTL3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC33 STEER VCTRL CTL3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC34 STEER VCTRL CTL3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC35 STEER VCTRL CTL3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC36 STEER VCTRL CTL3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC37 STEER VCTRL CTL3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC38 STEER VCTRL CTL3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR31 VDD VREF CTL3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
