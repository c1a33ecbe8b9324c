* aon_vco with EN and RANGE at the CMOS input levels (0.3 and 0.7 VDD) against rail-driven pins, VCTRL 0.6 V
.param supply={vdd} supply_start={supply} en_time=0.2u en_rise=1n ramp_start=0 ramp_time=1n range_level={vdd} control=0.6 control_end={control} sweep_start=1 sweep_stop=2
.csparam nominal={vdd}
.include dut.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk)

* rail-driven pins
tran 0.1n 2.6u 0 0.5n
wrdata pins_rail_hi.txt v(clk)
alterparam range_level=0
alterparam en_time=2u
reset
tran 1n 28u 0 5n
wrdata pins_rail_lo.txt v(clk)

* CMOS input levels
alterparam pin_low=0.3
alterparam pin_high=0.7
alterparam range_level=$&nominal
alterparam en_time=0.2u
reset
tran 0.1n 2.6u 0 0.5n
wrdata pins_cmos_hi.txt v(clk)
alterparam range_level=0
alterparam en_time=2u
reset
tran 1n 28u 0 5n
wrdata pins_cmos_lo.txt v(clk)
.endc
.end
