* aon_vco frequency at VCTRL 0.6 V over VDD 1.62, 1.8 and 1.98 V, low range
.param supply={vdd} supply_start={supply} en_time=2u en_rise=1n ramp_start=0 ramp_time=1n range_level=0 control=0.6 control_end={control} sweep_start=1 sweep_stop=2
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)
foreach level 1.62 1.8 1.98
  alterparam supply=$level
  reset
  tran 1.0n 28u 0 5.0n
  wrdata supply_{$level}.txt v(clk)
end
.endc
.end
