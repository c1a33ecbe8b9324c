* bias_mirror testbench: tail current against VCTRL and VDD, EN both ways, power-up settling
* The corner comes from corner.inc in the run folder, for example
*   .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
*   .temp 0
*   .param vdd=1.62 vtail=0.35 celsius=0
* and the deck runs there as ngspice -b /path/to/bench/bias.sp (-D mismatch: tuning sweeps only).
.include corner.inc
.include ../circuit/bias_mirror.spice
.option method=gear
.csparam celsius={celsius}

.param range_on=1 en_on=1 control=0.6 tail_track=0 tail_floor=0 leg_level=0.9 ramp_time=0

* supplies
* IREF comes from its own supply, so it is not part of I(VDD).
VDD vdd 0 pwl(0 {vdd*(ramp_time==0)} {ramp_time+1n} {vdd})
VBENCH bench 0 {vdd}
IREF bench iref pwl(0 {100n*(ramp_time==0)} 10n 100n)
BEN en_source 0 v={en_on}*v(vdd)
REN en_source en 1k
BRANGE range_source 0 v={range_on}*v(vdd)
RRANGE range_source range 1k
VCTRL vctrl_source 0 {control}
RCTRL vctrl_source vctrl 10k

XDUT vdd 0 iref vctrl en range ng nc ra rb sa sb bs eni enb bias_mirror

* estimated wire loads
CWNG ng 0 2f
CWNC nc 0 2f

* tail sinks of delay cells A and B
* The tails are held at vtail, at 0.3 V with tail_floor=1, and follow VDD with tail_track=1.
.param tail_level={vtail*(1-tail_floor)+0.3*tail_floor}
BTAILA tail_a 0 v={tail_level}+{tail_track}*(v(vdd)-{vdd})
BTAILB tail_b 0 v={tail_level}+{tail_track}*(v(vdd)-{vdd})
VMEASA tail_a drain_a 0
VMEASB tail_b drain_b 0
XSINKA1 middle_a ng 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKA2 middle_a ng 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASA1 drain_a nc middle_a 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASA2 drain_a nc middle_a 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKB1 middle_b ng 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSINKB2 middle_b ng 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASB1 drain_b nc middle_b 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASB2 drain_b nc middle_b 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restorer and buffer legs
VRA ra 0 {leg_level}
VRB rb 0 {leg_level}
VSA sa 0 {leg_level}
VSB sb 0 {leg_level}
VBS bs 0 {leg_level}

.control
set num_threads=1
set width=240
let thermal = 8.617e-5*(celsius+273.15)

* tuning curves
* Currents in nA: tails A and B, the block from VDD, the three legs.
foreach level 1 0
  alterparam range_on=$level
  reset
  dc vctrl 0.2 1.0 0.1
  let current_a = i(vmeasa)*1e9
  let current_b = i(vmeasb)*1e9
  let block = -i(vdd)*1e9
  let leg_ra = -i(vra)*1e9
  let leg_rb = -i(vrb)*1e9
  let leg_sa = -i(vsa)*1e9
  let leg_bs = -i(vbs)*1e9
  echo "tuning range_on=$level"
  print vctrl current_a current_b block leg_ra leg_rb leg_sa leg_bs v(ng) v(nc) v(middle_a)
  wrdata tuning_range{$level}.txt current_a current_b block leg_ra leg_rb leg_sa leg_bs v(ng) v(nc) v(middle_a)
end

if $?mismatch
  quit
end

* supply at mid control
foreach level 1 0
  foreach track 0 1
    alterparam range_on=$level
    alterparam tail_track=$track
    reset
    dc vdd 1.62 1.98 0.09
    let current_a = i(vmeasa)*1e9
    let block = -i(vdd)*1e9
    let change = 100*(current_a/current_a[2]-1)
    echo "supply range_on=$level tail_track=$track"
    print v(vdd) current_a block change
    wrdata supply_range{$level}_track{$track}.txt current_a block change
  end
end
alterparam tail_track=0

* EN both ways
foreach level 1 0
  foreach enable 1 0
    alterparam range_on=$level
    alterparam en_on=$enable
    reset
    op
    let current_a = i(vmeasa)*1e9
    let block = -i(vdd)*1e9
    let leg_ra = -i(vra)*1e9
    echo "enable range_on=$level en_on=$enable tail_a=$&current_a block=$&block ra=$&leg_ra ng=$&v(ng) nc=$&v(nc) startup=$&v(xdut.startup) vref=$&v(xdut.vref) line=$&v(iref)"
  end
end
alterparam en_on=1

* saturation margins at a 0.3 V tail, in UT
alterparam tail_floor=1
foreach level 1 0
  alterparam range_on=$level
  reset
  dc vctrl 0.2 1.0 0.4
  let current_a = i(vmeasa)*1e9
  let sink_margin = v(middle_a)/thermal
  let cascode_margin = (v(tail_a)-v(middle_a))/thermal
  echo "margins range_on=$level"
  print vctrl current_a v(middle_a) sink_margin cascode_margin
  wrdata margins_range{$level}.txt current_a v(middle_a) sink_margin cascode_margin
end
alterparam tail_floor=0

* leg compliance, high range
alterparam range_on=1
reset
dc vra 0.05 0.45 0.05
let leg_ra = -i(vra)*1e9
echo "compliance"
print leg_ra

* power-up
* VDD ramps from 0 over 1 us with EN high, VCTRL 0.2 V. Each line reports the last time it left
* a 1 mV band (the tail current a 1% band) around its final value.
alterparam ramp_time=1u
alterparam control=0.2
foreach level 1 0
  alterparam range_on=$level
  reset
  save v(ng) v(nc) v(iref) v(xdut.line) v(xdut.vref) v(xdut.pmos_gate) i(vmeasa) v(xdut.startup)
  if $level = 1
    tran 2n 4u
  else
    tran 20n 30u
  end
  wrdata powerup_range{$level}.txt v(ng) v(nc) v(iref) v(xdut.line) v(xdut.vref) v(xdut.pmos_gate) i(vmeasa) v(xdut.startup)
  let line_ng = v(ng)
  let line_nc = v(nc)
  let line_input = v(iref)
  let line_output = v(xdut.line)
  let line_vref = v(xdut.vref)
  let line_pmos = v(xdut.pmos_gate)
  let tail = i(vmeasa)/i(vmeasa)[length(time)-1]
  let tail_final = i(vmeasa)[length(time)-1]*1e9
  echo "settling range_on=$level tail current final=$&tail_final nA"
  foreach signal line_ng line_nc line_input line_output line_vref line_pmos tail
    let trace = $signal
    let final = trace[length(trace)-1]
    let band = 1e-3
    if $signal eq 'tail'
      let band = 0.01
    end
    let k = length(trace)-1
    while k > 0
      if abs(trace[k]-final) > band
        break
      end
      let k = k-1
    end
    if k = length(trace)-1
      echo "settling range_on=$level $signal never settled"
    else
      let settled = time[k+1]*1e6
      if $signal eq 'tail'
        echo "settling range_on=$level tail current settled_us=$&settled"
      else
        echo "settling range_on=$level $signal final=$&final settled_us=$&settled"
      end
    end
  end
end
.endc
.end
