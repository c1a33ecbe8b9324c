* aon_vco output buffer: sense pair, pulse stages and set-reset latch driving CLK
.subckt output_buffer VDD VSS CKP CKN BS EN CLK

* bias
XPBD1 diode1 BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-unit stack on the 20 nA BS leg, so one unit gives 0.1 to 0.19 uA
XPBD2 diode2 BS diode1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit
XPBD3 diode3 BS diode2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit
XPBD4 BS BS diode3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack unit, short L keeps BS near 5 fF
XPBPARK BS EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XPENI enable_b EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XNENI enable_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* sense pair
* One header feeds both sense nodes through a PMOS pair on CKN and CKP, so only the side with the
* lower input gets its current. That side rises once its input also falls below the level where
* the lvt device sinks the header current (about 0.5 V). A header per side put their mismatch
* straight into the duty (sigma 4.7% over 20 draws on ideal inputs, 0.8% shared). Current flows
* only while an input moves, so the header needs no arming.
XPHEAD steer BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, 0.1 to 0.19 uA, sets the sense slope
XPSS sense_set CKN steer VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for input load
XNIS sense_set CKN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for input load, lvt for a low trip level
XPSR sense_reset CKP steer VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XPSS
XNIR sense_reset CKP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XNIS

* set pulse
XPPS1 pulse_set BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two units, restore within 15 ns at 20 MHz
XPPS2 pulse_set BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ header unit
XPHOLDS pulse_set EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the node while the headers are off
XNPS pulse_set sense_set foot_clk VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt for an early trip on the sense slope, W 0.84 L 0.3 for a matched one

* reset pulse
XPPR1 pulse_reset BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XPPS1
XPPR2 pulse_reset BS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ header unit
XPHOLDR pulse_reset EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XPHOLDS
XNPR pulse_reset sense_reset foot_clkb VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XNPS

* latch
* CLK and clk_b are pulled down through an input and a sense node rather than through the pulses.
* The input is near ground when its pulse fires, so the slow pulse edge meets no pull-down.
* Each pulse stage shares the foot of the leg that disarms it, and the sneak path through that
* foot can only charge the pulse node.
XPQ1 CLK pulse_set VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 20 fF edge 1.2 ns at tt and 1.4 ns at ss
XPQ2 CLK clk_b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds CLK high
XNQ1 CLK CKN foot_clk VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for input load, CKN is above 1 V at reset
XNQ3 CLK sense_reset foot_clk VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds CLK low once CKN has fallen
XNQ2 foot_clk clk_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, also disarms the set pulse
XPQB1 clk_b pulse_reset VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XPQ1
XPQB2 clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XPQ2
XNQB1 clk_b CKP foot_clkb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XNQ1, equal load on CKP and CKN
XNQB3 clk_b sense_set foot_clkb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XNQ3
XNQB2 foot_clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XNQ2

* enable
XNCLKOFF CLK enable_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, beats XPQ2 to clear the latch
.ends
