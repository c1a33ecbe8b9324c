* aon_vco ring in the whole IP: frequency, transition time and tail current for the noise estimate
* Composed by tools/noise_estimate.py after the corner header, .param high_range and the blocks'
* schematics. The IP runs at VCTRL 0.6 V with EN rising early, and the ring nodes and the tail
* currents of both cells are written for the second half of the run, after the restorers settle.
.option method=gear
.csparam high_range={high_range}

VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 0.2u 0 0.201u {vdd})
VRANGE range 0 {high_range*vdd}
VCTRL vctrl 0 0.6
VBENCH bench 0 {vdd}
IREF bench iref 100n
* 1 TOhm of source resistance keeps the pin within 2 pA of 100 nA
RIREF bench iref 1t
XDUT vdd 0 iref vctrl en range clk aon_vco
CLOAD clk 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.xring.ap xdut.xring.an xdut.bp xdut.bn
save @m.xdut.xring.xa.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xring.xa.xnc2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xring.xb.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xring.xb.xnc2.msky130_fd_pr__nfet_01v8_lvt[id]

* ten times slower on the low range
if high_range = 1
  tran 0.1n 4u 2u 0.1n
else
  tran 1n 40u 20u 1n
end

let stage_a = v(xdut.xring.ap) - v(xdut.xring.an)
let stage_b = v(xdut.bp) - v(xdut.bn)
let common_b = (v(xdut.bp) + v(xdut.bn)) / 2
let tail_a = @m.xdut.xring.xa.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xring.xa.xnc2.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_b = @m.xdut.xring.xb.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xring.xb.xnc2.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata noise_ring.txt stage_a stage_b common_b tail_a tail_b
.endc
.end
