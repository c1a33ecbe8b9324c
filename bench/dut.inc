* aon_vco under test, shared by the clock benches
.include ../circuit/vco_ring.spice
.include ../circuit/aon_vco.spice

* supply_start = supply: the run starts from the DC operating point with EN low, so the mirror is
* settled and only enable is exercised; supply_start = 0: power-up ramp from ramp_start.
* The pins swing between pin_low and pin_high times the supply; the pins bench moves them to the
* CMOS input levels.
.param pin_low=0 pin_high=1
VDD vdd 0 pwl(0 {supply_start} {ramp_start} {supply_start} {ramp_start+ramp_time} {supply})
VEN en_source 0 pwl(0 {pin_low*supply} {en_time} {pin_low*supply} {en_time+en_rise} {pin_high*supply})
REN en_source en 1k
VRANGE range_source 0 {pin_low*supply + (pin_high-pin_low)*range_level}
RRANGE range_source range 1k
VCTRL vctrl_source 0 pwl(0 {control} {sweep_start} {control} {sweep_stop} {control_end})
RCTRL vctrl_source vctrl 10k

* reference current from its own supply, so it is not part of I(VDD)
VBENCH bench 0 {supply}
IREF bench iref 100n
* 1 TOhm of source resistance keeps the pin within 2 pA of 100 nA
RIREF bench iref 1t

XDUT vdd 0 iref vctrl en range clk aon_vco
CLOAD clk 0 20f
