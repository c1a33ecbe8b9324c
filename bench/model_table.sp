* aon_vco model tables: the blocks on two supplies, VCTRL in nine steps on both ranges
* The bias block, ring and restorers share VCORE and the output buffer has VBUF, so the buffer's
* charge per cycle is read apart. Times scale by ten on the low range. VCTRL holds 0.2 V until
* 3 us, steps by 0.1 V every 2 us and reaches 1.0 V at 17 us; fixed_control >= 0 holds it there.
* enable=0 keeps EN low for the disabled current.
.param supply={vdd} range_level={supply} scale=1 fixed_control=-1 enable=1
.csparam nominal={vdd}
.param first={3u*scale} hold={2u*scale} edge={5n*scale}

VCORE vdd_core 0 {supply}
VBUF vdd_buf 0 {supply}
VEN en_source 0 pwl(0 0 {0.2u*scale} 0 {0.2u*scale+1n} {supply*enable})
REN en_source en 1k
VRANGE range_source 0 {range_level}
RRANGE range_source range 1k
VSTAIR stair 0 pwl(0 0.2
+ {first} 0.2 {first+edge} 0.3
+ {first+hold} 0.3 {first+hold+edge} 0.4
+ {first+2*hold} 0.4 {first+2*hold+edge} 0.5
+ {first+3*hold} 0.5 {first+3*hold+edge} 0.6
+ {first+4*hold} 0.6 {first+4*hold+edge} 0.7
+ {first+5*hold} 0.7 {first+5*hold+edge} 0.8
+ {first+6*hold} 0.8 {first+6*hold+edge} 0.9
+ {first+7*hold} 0.9 {first+7*hold+edge} 1.0)
BCTRL vctrl_source 0 v = {fixed_control} >= 0 ? {fixed_control} : v(stair)
RCTRL vctrl_source vctrl 10k
VBENCH bench 0 {supply}
IREF bench iref_source 100n
* 1 TOhm of source resistance keeps the pin within 2 pA of 100 nA
RIREF bench iref_source 1t
VPIN iref_source iref 0

XBIAS vdd_core 0 iref vctrl en range ng nc ra rb sa sb bs eni enb bias_mirror
XRING vdd_core 0 ng nc eni bp bn vco_ring
XRP vdd_core 0 bp bn ra sa enb vdd_core ckp level_restorer
XRN vdd_core 0 bn bp rb sb 0 eni ckn level_restorer
XBUF vdd_buf 0 ckp ckn bs eni clk output_buffer
CLOAD clk 0 20f
* the top level's estimated wire loads
CWCKP ckp 0 0.5f
CWCKN ckn 0 0.5f
CWNG ng 0 2f
CWNC nc 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reference pin, EN low
dc IREF 90n 110n 10n
wrdata model_iref.txt v(iref) i(vpin)
destroy all
save v(clk) i(vcore) i(vbuf)
* staircases
tran 0.1n 19u 0 0.5n
wrdata model_stair_hi.txt v(clk) i(vcore) i(vbuf)
destroy all
alterparam range_level=0
alterparam scale=10
reset
tran 1n 190u 0 5n
wrdata model_stair_lo.txt v(clk) i(vcore) i(vbuf)
destroy all
* the same staircases with EN low
alterparam enable=0
reset
save i(vcore) i(vbuf)
tran 10n 190u 0 100n
wrdata model_off_lo.txt i(vcore) i(vbuf)
destroy all
alterparam range_level=$&nominal
alterparam scale=1
reset
save i(vcore) i(vbuf)
tran 1n 19u 0 10n
wrdata model_off_hi.txt i(vcore) i(vbuf)
destroy all
alterparam enable=1
* VCTRL 0.6 V at three supplies, each from its own operating point with EN low
alterparam fixed_control=0.6
foreach level 1.62 1.8 1.98
  alterparam supply=$level
  alterparam range_level=$level
  alterparam scale=1
  reset
  save v(clk)
  tran 0.1n 3u 0 0.5n
  wrdata model_supply_hi_{$level}.txt v(clk)
  destroy all
  alterparam range_level=0
  alterparam scale=10
  reset
  save v(clk)
  tran 1n 30u 0 5n
  wrdata model_supply_lo_{$level}.txt v(clk)
  destroy all
end
.endc
.end
