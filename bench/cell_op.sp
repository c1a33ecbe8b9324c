* aon_vco delay cell B in the whole IP: operating point, node capacitance, swing and tail current
* A plain deck for the design record, not a sign-off bench. `make cell-op` runs it at the typical
* and slow corners from build/cell_op/, where a short header gives it the kit's models, the
* corner's temperature and supply, and the leaf cells' schematics. High range, VCTRL 0.6 V, EN high.
.include ../circuit/vco_ring.spice
.include ../circuit/aon_vco.spice

* DC sources, so that the operating point is the powered, enabled circuit
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VRANGE range 0 {vdd}
VCTRL vctrl_source 0 0.6
RCTRL vctrl_source vctrl 10k
VBENCH bench 0 {vdd}
IREF bench iref 100n
* 1 TOhm of source resistance keeps the pin within 2 pA of 100 nA
RIREF bench iref 1t
XDUT vdd 0 iref vctrl en range clk aon_vco
CLOAD clk 0 20f
ITEST 0 xdut.bp dc 0 ac 0

.control
set num_threads=1

* 1. DC operating point with EN high: the ring sits at its balanced point, which is where the
* stack has least headroom (both sides carry half the tail).
op
echo "operating point of cell B at the balanced point"
show m.xdut.xring.xb.xnip1.msky130_fd_pr__nfet_01v8_lvt m.xdut.xring.xb.xnc1.msky130_fd_pr__nfet_01v8_lvt m.xdut.xring.xb.xns1.msky130_fd_pr__nfet_01v8 : id gm vgs vds vth
show m.xdut.xring.xb.xpdp1.msky130_fd_pr__pfet_01v8 m.xdut.xring.xb.xpxp1.msky130_fd_pr__pfet_01v8 : id gm vgs vds vth
let nbp = v(xdut.bp)
let nbn = v(xdut.bn)
let ntail = v(xdut.xring.xb.tail)
let nmid = v(xdut.xring.xb.mid)
let nng = v(xdut.ng)
let nnc = v(xdut.nc)
echo "node voltages: BP $&nbp BN $&nbn TAIL $&ntail MID $&nmid NG $&nng NC $&nnc"

* 2. Node capacitance of BP at the balanced point: a 1 A test current into BP gives its impedance,
* and the imaginary part of the admittance at 100 MHz over 2 pi f is the capacitance, Miller
* contributions included.
alter itest acmag=1
ac lin 1 100meg 100meg
let cbp = imag(1 / v(xdut.bp)) / (2 * pi * 100e6)
echo "node capacitance of BP at 100 MHz: $&cbp F"
alter itest acmag=0

* 3. Loaded ring in steady state: swing of BP, average tail current of cell B, least headroom.
save xdut.bp xdut.xring.xb.tail xdut.xring.xb.mid @m.xdut.xring.xb.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xring.xb.xnc2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.1n 4u 0 0.5n uic
meas tran bp_max max v(xdut.bp) from=2u to=4u
meas tran bp_min min v(xdut.bp) from=2u to=4u
let itail = @m.xdut.xring.xb.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xring.xb.xnc2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran tail_avg avg itail from=2u to=4u
meas tran tail_min min v(xdut.xring.xb.tail) from=2u to=4u
meas tran mid_min min v(xdut.xring.xb.mid) from=2u to=4u
let swing = bp_max - bp_min
echo "swing of BP: $&swing V, from $&bp_min to $&bp_max V"
echo "tail current of cell B, average: $&tail_avg A; least TAIL $&tail_min V, least MID $&mid_min V"
.endc
.end
