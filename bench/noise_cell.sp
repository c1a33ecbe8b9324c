* aon_vco noise of one delay cell at its balanced point, tail from the bias block
* The cross-coupled loads make the balanced cell a latch, so its outputs are held. Copy 1 holds
* them on 0 V sources to a floating common node and copies their difference current into a
* noiseless resistor. Copy 2 holds them with a noiseless resistor across them, which sees half
* that current, as a cross-check. The inputs sit at the outputs' common mode.
* KLU breaks .noise, so the deck asks for Sparse.
.option sparse
.param resistor_sense=1meg resistor_hold=1k
.csparam sense_ohms={resistor_sense}
.csparam hold_ohms={resistor_hold}

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VRANGE range 0 {high_range*vdd}
VCTRL vctrl 0 0.6

* copy 1, held by sources
VBENCH bench 0 {vdd}
IREF bench iref 100n
XBIAS vdd 0 iref vctrl en range ng nc ra rb sa sb bs eni enb bias_mirror
XCELL vdd 0 inp inn outp outn ng nc vdd delay_cell
VHOLDP outp common 0
VHOLDN outn common 0
EINPUT input 0 common 0 1
VTEST inp input dc 0 ac 1
VINN inn input 0
FSENSEP 0 sense VHOLDP 1
FSENSEN sense 0 VHOLDN 1
RSENSE sense 0 {resistor_sense} noisy=0

* copy 2, held by a resistor
VBENCHR bench_r 0 {vdd}
IREFR bench_r iref_r 100n
XBIASR vdd 0 iref_r vctrl en range ng_r nc_r ra_r rb_r sa_r sb_r bs_r eni_r enb_r bias_mirror
XCELLR vdd 0 inp_r inn_r outp_r outn_r ng_r nc_r vdd delay_cell
RHOLD outp_r outn_r {resistor_hold} noisy=0
BINPUTR input_r 0 v=(v(outp_r)+v(outn_r))/2
VTESTR inp_r input_r dc 0 ac 1
VINNR inn_r input_r 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let tail = @m.xcell.xnc1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcell.xnc2.msky130_fd_pr__nfet_01v8_lvt[id]
let common_mode = v(common)
let offset_r = v(outp_r) - v(outn_r)
echo "noise_cell tail=$&tail common=$&common_mode offset_r=$&offset_r sense_ohms=$&sense_ohms hold_ohms=$&hold_ohms"

* noise of both copies
* noise leaves its totals plot current, and the spectrum is the plot before it.
noise v(sense) vtest dec 10 0.1 1g
setplot previous
wrdata noise_short.txt onoise_spectrum inoise_spectrum
destroy all
noise v(outp_r,outn_r) vtestr dec 10 0.1 1g
setplot previous
wrdata noise_resistor.txt onoise_spectrum
.endc
.end
