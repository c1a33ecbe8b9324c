* aon_vco current by block: the top level with one supply a block, at the top of the span on both ranges
* The corner header comes first (tools/corner.py); the blocks' schematics are included after it.
* Each block's current is averaged over ten CLK periods, from the 15th to the 25th rising edge
* after EN, so no part period enters the average. IREF has its own supply and is not counted.
.param range_level={vdd} control=1.0
.csparam nominal={vdd}
.csparam half={vdd/2}

.subckt aon_vco_by_block VDDBIAS VDDRING VDDREST VDDBUF VSS IREF VCTRL EN RANGE CLK
XBIAS VDDBIAS VSS IREF VCTRL EN RANGE NG NC RA RB SA SB BS ENI ENB bias_mirror
XRING VDDRING VSS NG NC ENI BP BN vco_ring
XRP VDDREST VSS BP BN RA SA ENB VDDREST CKP level_restorer
XRN VDDREST VSS BN BP RB SB VSS ENI CKN level_restorer
XBUF VDDBUF VSS CKP CKN BS ENI CLK output_buffer
CWCKP CKP VSS 0.5f
CWCKN CKN VSS 0.5f
CWNG NG VSS 2f
CWNC NC VSS 2f
.ends

VBIAS vdd_bias 0 {vdd}
VRING vdd_ring 0 {vdd}
VREST vdd_rest 0 {vdd}
VBUF vdd_buf 0 {vdd}
VEN en_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
REN en_source en 1k
VRANGE range_source 0 {range_level}
RRANGE range_source range 1k
VCTRL vctrl 0 {control}
VBENCH bench 0 {vdd}
IREF bench iref 100n
* 1 TOhm of source resistance keeps the pin within 2 pA of 100 nA
RIREF bench iref 1t
XDUT vdd_bias vdd_ring vdd_rest vdd_buf 0 iref vctrl en range clk aon_vco_by_block
CLOAD clk 0 20f

.control
set num_threads=1
save v(clk) i(vbias) i(vring) i(vrest) i(vbuf)
foreach range 1 0
  if $range = 1
    alterparam range_level=$&nominal
  else
    alterparam range_level=0
  end
  foreach level 1.0
    alterparam control=$level
    reset
    if $range = 1
      tran 0.2n 3u 0 1n
    else
      tran 2n 30u 0 10n
    end
    meas tran start when v(clk)=$&half rise=15
    meas tran stop when v(clk)=$&half rise=25
    meas tran bias avg i(vbias) from=start to=stop
    meas tran ring avg i(vring) from=start to=stop
    meas tran rest avg i(vrest) from=start to=stop
    meas tran buf avg i(vbuf) from=start to=stop
    let frequency = 10/(stop-start)/1e6
    let total = -(bias+ring+rest+buf)*1e6
    let ua_bias = -bias*1e6
    let ua_ring = -ring*1e6
    let ua_rest = -rest*1e6
    let ua_buf = -buf*1e6
    echo "blocks range=$range vctrl=$level mhz=$&frequency bias_ua=$&ua_bias ring_ua=$&ua_ring restorers_ua=$&ua_rest buffer_ua=$&ua_buf total_ua=$&total"
    destroy all
  end
end
.endc
.end
