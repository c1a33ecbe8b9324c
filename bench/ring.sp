* aon_vco ring alone: two delay cells on ideal cascoded tails, frequency over VDD and CT, differential duty
* The tails copy an ideal current through one unit of the cell's own sink and cascode, so the
* ring sees exactly the tail it gets in the IP, without the converter.
.param supply={vdd} tail=200n cascode=0.6
.csparam nominal={vdd}
.csparam mismatch={mismatch}

VDD vdd 0 {supply}
VPRE preset 0 pwl(0 0 50n 0 51n {supply})
IBIAS vdd ng {tail/2}
XDIODE middle ng 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCASCODE ng nc middle 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VNC nc 0 {cascode}

XA vdd 0 bn bp ap an ng nc preset delay_cell
XB vdd 0 ap an bp bn ng nc vdd delay_cell

* wire loads, and two restorer inputs on each stage B output
CWAP ap 0 0.5f
CWAN an 0 0.5f
CWBP bp 0 4f
CWBN bn 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save v(bp) v(bn) i(vdd)

* supply sweep
foreach level 1.62 1.8 1.98
  alterparam supply=$level
  reset
  tran 0.2n 6u 0 1n
  wrdata ring_vdd_{$level}.txt v(bp) v(bn) i(vdd)
  destroy all
end

* tail capacitor sweep at the corner's own supply; a mismatch draw runs the supply sweep only
if mismatch = 0
  alterparam supply=$&nominal
  reset
  foreach value 8f 12f 16f 20f 24f 28f 32f
    alter @c.xa.xct.c1[capacitance]=$value
    alter @c.xb.xct.c1[capacitance]=$value
    tran 0.2n 6u 0 1n
    wrdata ring_ct_{$value}.txt v(bp) v(bn) i(vdd)
    destroy all
  end
end
.endc
.end
