* aon_vco at VCTRL 0.6 V on both ranges
.param supply={vdd} supply_start={supply} en_time=0.2u en_rise=1n ramp_start=0 ramp_time=1n range_level={vdd} control=0.6 control_end={control} sweep_start=1 sweep_stop=2
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)
tran 0.1n 2.6u 0 0.5n
wrdata main_hi.txt v(clk)
alterparam range_level=0
alterparam en_time=2u
reset
tran 1n 28u 0 5n
wrdata main_lo.txt v(clk)
.endc
.end
