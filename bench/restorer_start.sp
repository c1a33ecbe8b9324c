* aon_vco restorer start-up: both restorers released from zero current by EN, driven by the ring at mid control
* The ring is released by the same EN edge, so the restorers see its first cycles.
.include ../circuit/vco_ring.spice

VDD vdd 0 {vdd}
VRESTORER vdd_restorer 0 {vdd}
VCORE vdd_core 0 {vdd}
VCTRL vctrl 0 0.6
VBENCH bench 0 {vdd}
IREF bench iref 100n
* 1 TOhm of source resistance keeps the pin within 2 pA of 100 nA
RIREF bench iref 1t
VEN en_source 0 pwl(0 0 1u 0 1.001u {vdd})
REN en_source en 1k
RRANGE vdd range 1k

XBIAS vdd 0 iref vctrl en range ng nc ra rb sa sb bs eni enb bias_mirror
XRING vdd 0 ng nc eni bp bn vco_ring
XRP vdd_restorer 0 bp bn ra sa enb vdd ckp level_restorer
XRN vdd_restorer 0 bn bp rb sb 0 eni ckn level_restorer
XBUF vdd 0 ckp ckn bs eni clk output_buffer
CLOAD clk 0 20f
CWCKP ckp 0 0.5f
CWCKN ckn 0 0.5f

* a third restorer with its limit leg shorted, so its core alone sets its current
* It loads the ring like one more restorer, which slows the ring by a few percent.
XCORE vdd_core 0 bp bn 0 0 enb vdd core level_restorer
CCORE core 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckp) v(bp) v(bn) i(vrestorer) i(vcore)
tran 0.1n 4u 0 0.5n
wrdata restorer.txt v(ckp) v(bp) v(bn) i(vrestorer) i(vcore)
.endc
.end
