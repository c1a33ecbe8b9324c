* aon_vco restorer start-up: both restorers released from zero current by EN, ring-shaped inputs
VDD vdd 0 {vdd}
VRESTORER vdd_restorer 0 {vdd}
VBENCH bench 0 {vdd}
IREF bench iref 100n
RIREF bench iref 1g
VEN en_source 0 pwl(0 0 1u 0 1.001u {vdd})
REN en_source en 1k
RRANGE vdd range 1k

* ring outputs: 0.45 V below VDD to VDD, 100 ns period, 15 ns edges, through the ring's impedance
VBP bp_source 0 pulse({vdd-0.5} {vdd-0.05} 0 15n 15n 35n 100n)
VBN bn_source 0 pulse({vdd-0.05} {vdd-0.5} 0 15n 15n 35n 100n)
RBP bp_source bp 100k
RBN bn_source bn 100k
CBP bp 0 3f
CBN bn 0 3f

XBIAS vdd 0 iref en range enb vref vcas taila ctla1 ctla2 ctla3 tailb ctlb1 ctlb2 ctlb3 ra rb sa sb bs bias_mirror
XRP vdd_restorer 0 bp bn ra sa enb vdd ckp level_restorer
XRN vdd_restorer 0 bn bp rb sb 0 en ckn level_restorer
XBUF vdd 0 ckp ckn bs en clk output_buffer
CLOAD clk 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckp) i(vrestorer)
tran 0.1n 3u 0 0.5n
wrdata restorer.txt v(ckp) i(vrestorer)
.endc
.end
