* aon_vco at VCTRL 0.6 V on both ranges: the whole IP, or the model in its place
* tools/model_bench.py puts the corner header, the circuits or the model, and the instance XDUT or
* NDUT ahead of this body. EN rises 0.2 us (2 us on the low range) into a run that starts from the
* operating point with EN low, as in the main bench.
.param supply={vdd} en_time=0.2u range_level={vdd}

VDD vdd 0 {supply}
VEN en_source 0 pwl(0 0 {en_time} 0 {en_time+1n} {supply})
REN en_source en 1k
VRANGE range_source 0 {range_level}
RRANGE range_source range 1k
VCTRL vctrl_source 0 0.6
RCTRL vctrl_source vctrl 10k
VBENCH bench 0 {supply}
IREF bench iref 100n
* 1 TOhm of source resistance keeps the pin within 2 pA of 100 nA
RIREF bench iref 1t
CLOAD clk 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(vdd)
tran 0.1n 2.6u 0 0.5n
wrdata clock_hi.txt v(clk) i(vdd)
destroy all
alterparam range_level=0
alterparam en_time=2u
reset
save v(clk) i(vdd)
tran 1n 28u 0 5n
wrdata clock_lo.txt v(clk) i(vdd)
.endc
.end
