* aon_vco duty cycle at each end of the span, low range
.param supply={vdd} supply_start={supply} en_time=2u en_rise=1n ramp_start=0 ramp_time=1n range_level=0 control=0.2 control_end={control} sweep_start=1 sweep_stop=2
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)
foreach level 0.2 1.0
  alterparam control=$level
  reset
  tran 1.0n 28u 0 5.0n
  wrdata duty_{$level}.txt v(clk)
end
.endc
.end
