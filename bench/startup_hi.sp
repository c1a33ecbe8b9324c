* aon_vco start-up, high range: EN rising at each end of the span, and VDD rising with EN high
.param supply={vdd} supply_start={supply} en_time=0.2u en_rise=1n ramp_start=0 ramp_time=1n range_level={vdd} control=0.2 control_end={control} sweep_start=1 sweep_stop=2
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)
tran 0.1n 4.2u 0 0.5n
wrdata startup_low.txt v(clk)
alterparam control=1.0
reset
tran 0.1n 2.2u 0 0.5n
wrdata startup_high.txt v(clk)

* power-up: VDD and EN ramp together over 1 us from 0.5 us
alterparam control=0.2
alterparam supply_start=0
alterparam en_time=0.5u
alterparam ramp_start=0.5u
alterparam ramp_time=1u
alterparam en_rise=1u
reset
tran 0.1n 4.5u 0 0.5n
wrdata startup_power.txt v(clk)
.endc
.end
