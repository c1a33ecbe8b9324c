* aon_vco tuning, high range: VCTRL held at 0.2 V, ramped to 1.0 V, held; the run starts from the operating point with EN low
.param supply={vdd} supply_start={supply} en_time=0.2u en_rise=1n ramp_start=0 ramp_time=1n range_level={vdd} control=0.2 control_end=1.0 sweep_start=2.7u sweep_stop=4.3u
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)
tran 0.1n 6.5u 0 0.5n
wrdata tune.txt v(clk)
.endc
.end
