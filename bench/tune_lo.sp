* aon_vco tuning, low range: VCTRL held at 0.2 V, ramped to 1.0 V, held
.param supply={vdd} en_time=5.0u en_rise=1n ramp_start=0 ramp_time=1n range_level=0 control=0.2 control_end=1.0 sweep_start=30u sweep_stop=80u
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)
tran 1.0n 100u 0 5.0n
wrdata tune.txt v(clk)
.endc
.end
