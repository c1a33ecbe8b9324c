* aon_vco tuning, high range: VCTRL held at 0.2 V, ramped to 1.0 V, held
.param supply={vdd} en_time=0.5u en_rise=1n ramp_start=0 ramp_time=1n range_level={vdd} control=0.2 control_end=1.0 sweep_start=3u sweep_stop=8u
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)
tran 0.1n 10u 0 0.5n
wrdata tune.txt v(clk)
.endc
.end
