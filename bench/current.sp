* aon_vco supply current at VCTRL 0.2, 0.6 and 1.0 V on both ranges
.param supply={vdd} supply_start={supply} en_time=0.2u en_rise=1n ramp_start=0 ramp_time=1n range_level={vdd} control=0.2 control_end={control} sweep_start=1 sweep_stop=2
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(vdd)
foreach level 0.2 0.6 1.0
  alterparam control=$level
  reset
  tran 0.1n 2.2u 0 0.5n
  wrdata current_hi_{$level}.txt v(clk) i(vdd)
end
alterparam range_level=0
alterparam en_time=2u
foreach level 0.2 0.6 1.0
  alterparam control=$level
  reset
  tran 1n 28u 0 5n
  wrdata current_lo_{$level}.txt v(clk) i(vdd)
end
.endc
.end
