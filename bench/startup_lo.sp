* aon_vco start-up, low range: EN rising at each end of the span, and VDD rising with EN high
.param supply={vdd} supply_start={supply} en_time=2u en_rise=1n ramp_start=0 ramp_time=1n range_level=0 control=0.2 control_end={control} sweep_start=1 sweep_stop=2
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)
tran 1.0n 42u 0 5.0n
wrdata startup_low.txt v(clk)
alterparam control=1.0
reset
tran 1.0n 22u 0 5.0n
wrdata startup_high.txt v(clk)

* power-up: VDD and EN ramp together over 10 us from 5.0 us
alterparam control=0.2
alterparam supply_start=0
alterparam en_time=5u
alterparam ramp_start=5.0u
alterparam ramp_time=10u
alterparam en_rise=10u
reset
tran 1.0n 45u 0 5.0n
wrdata startup_power.txt v(clk)
.endc
.end
