# aon_vco design notes

Short records of what failed while designing, with cause and fix, and the operating points that
the design review asked for. Every figure here is from a schematic simulation (ngspice 45 with
the kit's continuous model set) unless it says otherwise, and names the run that made it.

## The top of the span at 70 C and 1.62 V

The tuning rows run every corner at both ends of the supply (1.62 and 1.98 V) and at 0, 27
and 70 C. There the top of both ranges falls short at 70 C and 1.62 V, and the two rows stay
open in signoff/pending. Figures in this section are from the whole IP with the delay cell and
the bias block extracted and the restorers and buffer on their schematics, unless they name the
bias block alone.

| corner, 70 C | tune_hi top at 1.62 / 1.98 V (MHz) | tune_lo top at 1.62 / 1.98 V (MHz) |
|---|---|---|
| fast (ff, R and C low) | 12.07 / 12.46 | 1.246 / 1.292 |
| slow (ss, R and C high) | 12.48 / 12.70 | 1.245 / 1.267 |
| tt | 12.71 / 13.06 | 1.285 / 1.324 |

(`signoff run signoff/aon_vco.toml`, 2026-12-26.) The limits are 12.5 and 1.25 MHz.

**The bench reference was 1% high.** The benches fed IREF from 100 nA in parallel with 1 GOhm
from the bench supply, which put (VDD - V(IREF)) / 1 GOhm more into the pin, about 1.1 nA at
1.62 V. Every frequency read about 1% high and every supply figure about 0.3 points high. The
source resistance is now 1 TOhm, so the pin gets 100 nA within 2 pA. current_hi at tt then
reads 2.936 uA (`signoff sim signoff/aon_vco.toml current --corner tt`).

**Cause.** At fast and 70 C, VCTRL 1.0 V, the whole IP runs at 12.02 MHz at 1.62 V and
12.41 MHz at 1.98 V, 3.1% apart, while NG stays at 0.544 V and the tail of cell B moves only
0.56% (566.8 against 570.0 nA), and BP swings 1.4% more at the low supply (scratch whole-IP
deck, edges 50 to 80 after EN). The rest is the input pair's body effect. TAIL follows VDD
(0.54 V at 1.62 V, 0.85 V at 1.98 V) while the pair's bulk sits at VSS, so the pair's slope
factor and gate capacitance grow at the low supply. With the pair's bulk tied to TAIL in the
same deck the two supplies came within 0.6% (12.61 and 12.69 MHz), the tail's own share. That
is not a fix as it stands: with the pair in an isolated p-well (an estimated 4.4 fF of p-well to
deep n-well on TAIL and the MIM at W 3.0) the swing grew to 0.39 V at tt and 0.48 V at slow,
and the top fell to 12.14 MHz at tt and 10.41 MHz at slow, so CT would have to be chosen again.
Even with no supply dependence the fast corner would read about 12.3 MHz at 70 C, because the
frequency also falls about 6% from 27 to 70 C at a fixed tail (the swing grows with UT, and
IREF does not). The rows need about 4% more at 70 C, and current_hi at tt leaves 2%.

**Attempts.** Each was built, redrawn where a drawn block changed (DRC and LVS clean), and
measured. None is in the repository; attempt 4 has its own paragraphs below the table.

| attempt | change | tuning | current_hi, tt | duty under mismatch, tt (20 draws) |
|---|---|---|---|---|
| 1 | pair units lvt W 1 L 0.5 (the cascode's size, so the ring runs about 17% faster at a given tail); converter sink units L 0.9 (tails 7% lower) | tune_hi top 13.42 MHz at worst (fast, 70 C, 1.62 V; fast and slow run) | 2.886 uA | hi: 10 without CLK, others 19.0 to 83.2%; lo: 9 without, 6.1 to 68.1% |
| 2 | three lvt W 3 L 14.5 in series under three sink units in the converter diode, reference stack 5: the lvt share of the stack conducts relatively more when hot, so every tail rises with temperature | tails +6.6% at fast, 70 C over the landed design and within 0.2% of tt at 27 C at every corner (bias block alone, schematic) | 3.54 uA | hi: 9 without CLK, 12.5 to 96.8%; lo: 9 without, 15.4 to 95.4% |
| 3 | the same idea in the input diode: an lvt W 2 L 8 under the IREF self-cascode, its 43% gain at 27 C taken back with a converter stack of 6 (was 4), a buffer leg of 7 in series (was 5) and sink units at L 1.35; bias block 3045 um2 | tails +5.3% at fast, 70 C over the landed design, within 0.5% of tt at 27 C (bias block alone) | 2.919 uA | hi: 10 without CLK, 24.1 to 90.0%; lo: 14 without, 23.6 to 71.5% |
| 4 | attempt 3 with VREF moved back (VREF diode of two lvt units, was three), sink units at L 1.33, and a layout rule for the rail-to-rail nets; bias block 4001 um2 | every tuning row met: tune_hi_max 12.58 MHz (fast, 70 C, 1.62 V), tune_lo_max 1.260 MHz (slow, 70 C, 1.62 V); restorer_start missed at slow, and without the layout rule pins_cmos | 2.936 uA | hi: 6 without CLK; lo: 7 without (sign-off run) |

Attempt 2 put 130 um2 of gate on NG, which only the converter diode charges, so the bias
settled for microseconds after EN. At VCTRL 0.6 V the frequency read 11.6, 9.95, 9.07 and 8.67
MHz in windows starting 1.4, 2.4, 3.8 and 6.3 us after EN, against about 9.3 MHz in every window before
(scratch whole-IP deck), and main_typical_hi and current_hi, which are measured 1.4 us after
EN, read 11.13 MHz and 3.54 uA. With narrow lvt devices (W 0.42 or 1) the same stack moved
the tail by 2 to 7% between the process corners at 27 C. Attempt 3 keeps the gate area on the
IREF node, which the reference itself drives. Its reference stack carries 43% more, so VREF
rose and the middle of the tuning curve fell: main_typical_hi read 8.36 MHz against 9.31.

Every attempt also moved the duty figures by more than a tenth (the draws without CLK, or the
spread of the others), which the change had to avoid. Those 20-draw figures move by more than
that with no electrical change at all. One unconnected lvt device (every terminal on VSS) added
to the bias block gave 14 and 17 draws without CLK against 9 and 9 (`signoff sim
signoff/aon_vco.toml duty_hi duty_lo --corner tt` on a scratch copy). We think the draws follow
the order of the devices in the extracted netlist, so any change to the device list redraws
the restorers, and 20 draws of a yield near one half do not separate two designs. We kept the rule and did not land attempt 3, which met its aims in the bias block
alone, and started attempt 4 from it.

**Attempt 4: the tuning rows met, another row lost.** The warm device is attempt 3's lvt
W 2 L 8 under the input diode. It drops 11, 13 and 16 mV at 0, 27 and 70 C (tt, bias block
alone, operating point), so every copy of the input line carries 1.36, 1.41 and 1.48 times
IREF. The gain at 27 C is taken back by a converter stack of six, a buffer leg of seven in
series and sink units at L 1.33. The VREF diode of two lvt units puts VREF within 0.5 mV of the
landed design (596.5 against 596.1 mV at tt), where three left it 16 mV high and cost attempt 3
its centre frequency. The top tail at VCTRL 1.0 V reads 559.0 nA at tt and 27 C (559.7 landed),
+5.2% at fast and 70 C and +4.1% at slow and 70 C, and 3 to 4% less at 0 C, where the top has
room (bias block alone, 1.62 V). Drawn under the layout rule below, in `signoff run
signoff/aon_vco.toml` (2026-12-26) every
tuning row held at every corner and both supply ends, with tune_hi_max 12.58 MHz and
tune_lo_max 1.260 MHz at worst. current_hi read 2.936 uA, main_typical_hi 9.245 MHz and
model_agreement 1.75% at worst, and startup_hi 7.89 periods at slow (1.71 landed), all inside
their rows. signoff/delay_cell.toml met its tune_hi_max at 12.59 MHz. The planted fault
sink_stack_short could not run: its patch no longer applied to the changed generator.

**The redrawn block kicked the bias lines at EN.** The larger input row split in two, and the
generator put ENI's metal4 column beside pmos_gate's. ENI coupled 4.5 fF into pmos_gate, where
the landed block has 0.8 fF, and at EN the mirror gate rose 136 mV. At VCTRL 0.2 V the clock
ran at 4.1 MHz 1.5 us after EN against 5.1 MHz settled (scratch whole-IP deck, tt, drawn
blocks). In the landed block ENB's coupling wins on pmos_gate, ENI couples 8.6 fF into NC and
2.9 fF into NG, and the clock runs 20% high in the same window (6.2 against 5.15 MHz). A rule
in the generator fixed it: the rail-to-rail nets (EN, ENB, ENI, RANGE and the two range lines)
take the track levels furthest from the devices, two levels above the others, so that the bias
lines' many gate risers do not cross them, and their columns keep two free slots from any other
signal's. ENI then coupled 1.5 fF into NC and 1.5 fF into pmos_gate, and the clock read
5.19 MHz 1.5 us after EN against 5.14 MHz settled at VCTRL 0.2 V, and 13.70 against 13.68 MHz
at 1.0 V (same deck).

**Under the rule, restorer_start missed at slow.** CKP did not fall below 10% of VDD within
three ring periods of EN. In the landed design CKP's low level at slow is 0.21 V (13% of
1.62 V) once the restorer has settled, the same as in attempt 4. It reaches 0.10 V only in the
first 200 ns after EN, while the kick holds NG and NC high and the restorers' legs carry more
(scratch runs of bench/restorer_start.sp at slow, last microsecond and first periods). So the
landed design meets the row through the EN kick of its drawn bias block. The landed circuit
drawn under the rule misses it too (started = 0), and attempt 4 drawn without the rule meets
it (started = 1; `signoff sim signoff/aon_vco.toml restorer_start --corner slow` on scratch
copies). In a scratch run the restorer's DRAINN stayed below 1.05 V through the low half
period in attempt 4, so the pull-up's gate sat at least 0.57 V below VDD and the pull-up still conducted.
A kick device of its own (an nfet W 1 L 1 from ENI onto NG) did not bring the row back.

**Without the rule, pins_cmos missed.** Attempt 4 drawn by the landed generator met
restorer_start and every tuning row in `signoff run signoff/aon_vco.toml` (2026-12-26), with 7
and 10 of 20 duty draws without CLK, but pins_cmos read 1.21 to 2.54% against at most 1% at
every corner (2.54% at slow). There the clock runs about three times its settled frequency for
the first 0.25 us after EN at VCTRL 0.2 V, falls 20% below it 1.5 to 2.5 us after EN
(3.96 MHz at tt, 27 C, 1.98 V) and is still rising at the end of the hold, so the frequency in
the row's window depends on how the EN edge couples in. The EN pin itself couples 1.8 fF into
pmos_gate in that block, against 0.9 fF in the landed one.

**Duty over more draws.** Because the draws follow the device list, the duty rows were also
compared over 60 draws at tt (`signoff sim signoff/aon_vco.toml duty_hi duty_lo --corner tt
--samples 60`; for the landed design its first 20 draws repeat the sign-off run's):

| design | duty_hi: draws without CLK, the others (within 45 to 55%) | duty_lo |
|---|---|---|
| landed | 23, 16.4 to 85.5% (15) | 26, 9.3 to 96.4% (12) |
| landed circuit drawn under the rule | 24, 7.6 to 89.5% (9) | 27, 14.5 to 91.9% (10) |
| attempt 4, drawn under the rule | 27, 5.9 to 85.8% (7) | 29, 9.5 to 91.7% (9) |

The counts without CLK lie within the sampling error of 60 draws (about 4 either way). The
rule alone took most of the draws within 45 to 55%: the landed design's draws are measured
while the kick still lifts the restorers' legs. The landed design with four unconnected spare
units in its bias block gave 6 and 9 of 20 without CLK, against 9 and 9, with no electrical
change. The sign-off run of attempt 4 under the rule gave 6 and 7 of 20; its extracted block
listed two devices more than the one of the 60-draw run, which was not looked into, so their
draws differ.

Attempt 4 was not kept: with the layout rule restorer_start fails at slow, and without it
pins_cmos fails, and both rows hold in the landed design. The restorer's low level at slow has
to be mended first; after that attempt 4 with the layout rule should meet every row. Its
scripts are not in the repository.

## Pin inputs

EN and RANGE now each drive one input inverter in the bias block, and every block takes the
enable from the bias block's ENI and ENB. Before, EN gated PMOS devices on 20 nA bias lines in
the buffer directly, so a pin held at 0.7 VDD left those devices partly on. The inverter's NMOS is two W 0.42 L 8 devices
in series, so with a pin at 0.3 VDD its crowbar current is 6 nA at tt and 38 nA at fast, 70 C
(bias block alone, operating point, RANGE at 0.3 VDD against 0 V). The tail current is the same
to four digits with the pins at the rails or at 0.7 and 0.3 VDD at tt, slow and fast (same run).
The rows pins_cmos and pins_cmos_disabled hold it on the whole IP.

**The low hold of the tuning bench moved.** With the pin inverters, tune_hi's low hold (VCTRL
0.2 V) at tt, 27 C read 5.59 MHz against 5.01 MHz with the old inputs, while the top stayed at
13.85 MHz (`signoff sim signoff/aon_vco.toml tune_hi --corner tt`, drawn blocks). A scratch
variant that took low_range from a third inverter read 3.70 MHz, and one that took ENB from an
inverter of ENI read 5.46 MHz, top unchanged in both. So the figure at the bottom of the span
depends on how the enable and range logic come up, not only on VCTRL. The cause is the EN edge's
coupling into NG, NC and the mirror gate in the drawn bias block, which moves the frequency for
microseconds after EN (The top of the span at 70 C and 1.62 V, attempt 4).
Every such figure is inside the row (at most 8 MHz).
The model's agreement at VCTRL 0.6 V moved the same way: 2.90% at slow, 0 C against 1.27%
before (model bench in the sign-off run and `make records`, 2026-12-26), where the whole IP
ran at 7.93 MHz and the model made from the staircase held at 7.70 MHz. It stays inside the
row's 5% (2.63% once the bench reference delivered 100 nA).

## The drawn cell's wiring where its schematic is simulated

signoff/bias_mirror.toml simulates the drawn bias block with the delay cell's schematic, and its
current_hi row read 3.09 uA because that schematic ran about 14% faster than the drawn cell.
Capacitors in the cell's schematic fail its LVS. Fix: the configuration's deck places the drawn
cell's extracted wiring on the ring's nets from outside, through XDUT's hierarchical node names
(bench/delay_cell_wiring.inc, about 3.7 fF on each output, 2.9 fF on each tail, couplings over
0.1 fF). The row then read 2.968 uA (`signoff run signoff/bias_mirror.toml`, 2026-12-26), and
the configuration ends SIGNOFF PASS. The values are typed from the extraction, so they must be
redone when the cell's layout changes.

## Revision 3: divide-by-two, tried and not kept

The divide-by-two revision of the plan was built block by block on schematics, put together,
and measured. It is not the design in the repository: on the whole IP it drew 4.0 uA at the
top of the high range at tt, where the specification allows 3 uA. The blocks and figures below
are kept so that the next attempt starts from them. Every figure is from a scratch run named
beside it; none of these circuits is committed.

**Ring for frequency per ampere.** Loads pfet W 1 L 0.18, one diode and two cross-coupled units
a side; lvt pair W 0.5 L 0.18 a side; one nfet W 1 L 1.5 sink under an lvt W 1 L 0.5 cascode
(0.87 of a tail-sink unit); the generator's smallest MIM, W 2 L 2 (9.25 fF at tt, 11.24 at slow,
7.52 at fast). Ring alone on the bias block with 2 fF on BP and BN, high range:

| case | VCTRL 0.2 V (MHz) | VCTRL 1.0 V (MHz) | kind |
|---|---|---|---|
| tt, 27 C | 12.50 | 36.20 | schematic |
| tt, 27 C | 11.01 | 31.64 | extracted cell |
| slow, 70 C | 8.54 | 24.71 | extracted cell |
| fast, 0 C | 12.67 | 36.28 | extracted cell |

The ring drew 0.489 uA at the top at tt. Failures on the way: a first layout lost 36% of the
frequency to 1.5 fF of OUTP to OUTN coupling, which counts twice in a latch (fix: OUTP on
metal3, six load units instead of ten); a 3:2 latch collapsed to 31 mV of swing in 1 of 20
draws (fix: 2:1); two-finger L 0.25 PMOS from the generator failed DRC (fix: single fingers).
The drawn cell's f(CT) peaks at 7 to 8 fF, so the slow corner's MIM sits 13% down the falling
side, and the corner spread of the top grew to 0.78 of the tt figure (0.91 in revision 2). The
tuning curve also flattened: at tt the centre (VCTRL 0.6 V) ran at 0.76 of the top against 0.68
before. Together they leave no room between the two rows that bound it: the tt centre was
23.9 MHz of ring (CLK 11.95 against main_typical_hi's 12.5) while the slow, 70 C top was
24.7 MHz (CLK 12.35 against tune_hi_max's 12.5). Open for the next attempt.

**Restorers.** Four attempts, each on bench/restorer_block.sp style ideal inputs (two antiphase
sines through 100 kOhm) with 20 mismatch draws at the top of the range:

| attempt | idea | result |
|---|---|---|
| 1 | split-gate push-pull, output devices ordered by 2:3 and 2:1 mirror ratios, 250 nA leg | 6 of 20 draws lost every transition at tt and 10 of 20 at slow (28 MHz); 1.04 uA |
| 2 | symmetric OTA, 1:1 minimum copies, node X into a length-starved inverter, 250 nA | 5 to 8 of 20 lost at each corner; 0.8 uA plus crowbar |
| 3 | five-transistor OTA, X pulled down by the pair itself | X cannot fall below the pair's tail, about VDD - 0.95 V, which an NMOS output gate still reads as high at a ring common mode of 1.3 V; 7 of 80 cases lost at slow |
| 4 | attempt 2 with PMOS copies L 0.5 and NMOS copies W 1 L 0.5, 420 nA | none of 80 lost at tt on both range tops at the ring's real tt levels, but 12 of 80 at slow and 14 of 80 at fast; 1.08 uA at tt |

Cause, common to all four: the ring's input (0.17 to 0.45 V of swing, 0.35 to 0.6 V below VDD)
must be folded to a rail-to-rail node through a mirror, and the mirror's spread decides the
contest between the active copy and the decaying copy of the side that has just turned off.
Mirror units with a spread of 0.2 in ln I carry about 2.5 fF of gate each (spread squared
times gate capacitance stayed near 0.1 fF over the sizes measured), which at a few hundred
nanoamperes is too slow for a 16 ns half period. Attempt 4 is the best figure; its current is
the problem.

**Output buffer.** A static master-slave divider on CKP alone, a two-flip-flop EN synchroniser
and RUN = EN or sync1 or sync2 or CLK worked on ideal inputs at every corner: duty within 0.35%
of 50% over 81 cases, 20 mismatch draws within 0.42%, first CLK high time one full CKP period
after EN and the last one whole. It drew 1.86 uA at 28 MHz and 2.09 uA at 31.6 MHz (tt, block
bench), of which 0.6 uA is the 20 fF load. Its latches were written against a weak head device
and clocked by a causal chain of three inverters, so a master and its slave can never be open
together. Clock gating of the synchroniser was not tried.

**A 1 ns time step toggles latches.** In the whole IP the divider seemed to toggle twice at
some CKP edges on the low range. With a maximum time step of 1 ns ngspice put the latches into
their other state in one step while their clocks had not moved; at 0.1 ns the same deck divided
exactly by two. A bench with a latch on a slow clock needs a maximum step near 0.1 ns, which
makes a 28 us low-range run take about 4.5 minutes. Revision 2's losses under mismatch are not
of this kind: its duty_hi bench with a 0.05 ns step still gave no CLK edge in sample 1 (`signoff
sim signoff/aon_vco.toml duty_hi --corner tt --samples 4`, run stopped after that sample).

**Current.** `make current`'s deck on the put-together IP (drawn cell and bias block
schematics, attempt-2 restorer with its 1:1 minimum copies, first buffer), tt, high range,
VCTRL 1.0 V: bias 0.11, ring 0.50, one restorer 1.14, buffer 2.23, total 4.0 uA, with CLK at
15.2 MHz. The plan's budget was 0.10, 0.5, 0.8 for two restorers and 1.0 for the buffer.

## Revision 2: a defined tail

The first cut's notes follow this section and keep their figures. What changed, and why, is
here first.

**The tail node now carries only the pair, the sink and CT.** In the first cut the control
pairs fed the tail through a cascode that sat in triode, so the capacitance at the tail moved
with VDD and the frequency jumped between regimes (supply rows 21 to 89%). The cell now has a
cascoded NMOS sink (two nfet W 1 L 1 units under two lvt W 1 L 0.5 cascodes) on gate lines NG
and NC from the bias block, and a designed capacitor CT from TAIL to VDD. VCTRL never enters
the cell.

**The frequency peaks over CT, with a cliff below.** Ring alone, ideal cascoded 200 nA tails
(`make ring`, schematic, bench/ring.sp, CT set by `alter`):

| CT (fF) | 8 | 12 | 16 | 20 | 24 | 28 | 32 |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C (MHz) | 1.81 | 4.07 | 5.41 | 6.18 | 6.31 | 5.60 | 4.60 |
| slow, 1.62 V, 0 C (MHz) | 1.59 | 1.76 | 5.55 | 6.30 | 6.44 | 5.71 | 4.59 |
| fast, 1.98 V, 70 C (MHz) | 2.17 | 3.72 | 5.04 | 5.81 | 5.96 | 5.40 | 4.63 |

Below about 12 fF (16 fF at slow) the ring drops into its slow full-swing mode (0.7 to 0.9 V of
swing). The cell's MIM, W 3.3 L 3.3, is 23.8 fF at tt in the model, 26.5 fF at slow (cap high)
and 21.2 fF at fast (cap low), so it sits at the top of the curve at every corner and 1.6 times
above the cliff at slow. Over VDD 1.62 to 1.98 V the frequency then moves 2.0% at tt, 0.65% at
slow and 2.8% at fast (same run), against 3% allowed by the ring's share of the supply row.

**A MOS tail capacitor moved with VDD.** An nfet W 2 L 1 with its gate at VDD and channel on
TAIL, and a pfet with its gate on TAIL, gave 2 to 6% over VDD at the same frequency (scratch
ring runs at tt, slow and fast, 200 nA), against 0.2 to 1.3% for a MIM of equal value. Cause:
the nfet's channel and junctions follow TAIL against the substrate, and TAIL follows VDD; the
pfet sits near its threshold at slow. Fix: a MIM capacitor.

**Larger CT is flatter over VDD but spreads the corners.** At MIM W 3.6 (25.9 fF) the ring
moved under 1.4% over VDD everywhere, but it sits on the falling side of f(CT), where the MIM's
own 11% corner spread moved the frequency by 15 to 18% (scratch ring runs with the MIM scaled
to the cap corners). At W 3.3 the spread at fixed tail current is -14% (ss, 70 C, cap high) to
+9% (ff, 0 C, 1.98 V, cap low) around tt.

**The loads set the duty spread.** Ring alone, 20 mismatch draws at tt, differential duty
(scratch runs at 200 nA with CT near its optimum): loads of one W 2 L 0.5 unit a side gave a
sigma of 2.3%, twice that width 1.55%, a pair of twice the area with the small loads 2.2%.
Loads of W 4 L 1 gave 1.1%, but their capacitance moved the cliff above 22 fF and halved the
frequency per ampere. Fix: every load is a W 2 L 0.5 unit, two diode and four cross-coupled
units a side, and the pair is two lvt W 1 L 1 units a side. `make ring` on the cell as drawn in
the schematic gives 47.1 to 52.8% over the 20 draws, a sigma of 1.58%, against the 1.4% that
the duty budget gives the ring.

**The ring's frequency per ampere is lower than planned.** Ring alone at tt: 6.3 MHz at 200 nA
a tail, 11.5 MHz at 400 nA (scratch runs). With the corner spread above, the top of the high
range at tt must reach about 14.5 MHz, so the tails need about 480 nA there and the ring about
1 uA, against 0.8 uA in the budget.

**The first layout doubled the output capacitance.** The delay cell as first drawn (one guard
ring per device, 35 x 10 um) extracted 15.6 fF of wiring on OUTP, 16.7 fF on OUTN and 9.1 fF on
TAIL. The ring alone on that extraction ran at 3.36 MHz at 200 nA against 6.32 MHz on the
schematic (tt, scratch run). Fix: the cell is redrawn compact, with shared wells and short
output tracks.

**Restorer: a self-biased core on the limit leg.** Ten recorded attempts at a restorer whose
whole bias comes from itself failed at 16 MHz within the current budget (tt unless noted, 0.35 V
ring-shaped inputs through 150 kohm, ideal limit legs, 20 fF on CLK):

| attempt | circuit | result |
|---|---|---|
| 1 | symmetric self-biased amplifier, pair W 2 L 0.5, loads W 2 L 0.25 | CKP 0.34 to 0.68 V, CLK never toggles; the 10 fF load nodes lag by 10 ns |
| 2 | the same, devices shrunk | CKP 0.19 to 0.87 V, duty 47.3%, buffer 8.7 uA |
| 5 | cross-coupled PMOS loads 1:1, NMOS cross-coupled side, minimum copies | works at tt, slow and fast, but the restorers draw 1.47 uA and the buffer 1.85 uA; at slow duty 43.9% at 80 nA |
| 7 | cross-coupled loads at 2:1 | hysteresis wider than the input, never flips |
| 8 | every PMOS a W 0.42 L 0.15 unit | 0.49 uA but CKP only 0.35 to 1.31 V |
| 9 | every PMOS a W 1 L 0.25 unit | 0.48 uA, too slow to reach the rails |

A minimum-length PMOS copy of an L 0.25 diode carried about eight times its current, because
the threshold drops at 0.15 um. What works is the first cut's restorer (pair as a current
switch, PMOS diodes at L 0.18, mirrored push-pull output) with its tail made self-biased: two
wide lvt halves, each gated from one of the amplifier's own load nodes, between the pair and
the range-switched limit leg. With the limit leg shorted the core draws 8.4 uA at ss, 1.62 V,
0 C with balanced inputs, 70 times the 120 nA limit, so the limit sets the current at every
corner (design review D1). In a scratch run of two restorers and the buffer on the first cut's
mirror, 16 MHz inputs, CLK duty was 49.6% at tt and slow and 49.7% at fast, and the restorers
drew 0.74 uA at tt; without the self-biased tail the same bench gave no CLK at slow.

**The mirror now has 100 nA units and one converter.** The first cut's mirror had about 540
units, 180 of them for the low range alone. The bias block now takes IREF into one self-cascoded
unit (nfet W 1 L 1 under an lvt W 1 L 0.5), and every leg is that unit or a series stack of it,
so a leg of n units in series carries 1/n. The low range gets its own line from a stack of seven
units under the input, which gives 12.3:1 between the ranges at mid control (bench/bias.sp at
tt: 342.7 nA against 27.8 nA a tail). The converter splits one leg over a fixed share of two
units and three pairs of one, two and one units, whose VCTRL sides steer into the PMOS mirror
that feeds the NG and NC diodes. The block is 101 devices (circuit/bias_mirror.py), against the
plan's 60. The extra ones are series stacks, which we kept as units so that each ratio is a
count of equal devices.

| bench/bias.sp, schematic | tt | slow | fast |
|---|---|---|---|
| tail at VCTRL 0.2 / 0.6 / 1.0 V, high range (nA) | 174 / 343 / 540 | 173 / 283 / 539 | 176 / 407 / 544 |
| tail over VDD 1.62 to 1.98 V at 0.6 V | -0.66% | -0.57% | -0.33% |
| sink / cascode margin at a 0.3 V tail, 0.2 to 1.0 V (UT) | 6.3-6.5 / 5.1-5.3 | 6.3-6.6 / 6.1-6.5 | 6.1-6.2 / 3.9-4.1 |
| tail settled after a 1 us VDD ramp, high / low range (us) | 3.2 / 15.3 | 3.2 / 14.3 | 3.3 / 16.7 |

The ends of the span hold within 2% over the corners because the pairs are fully steered there.
Between them VREF sets where the curve sits. With the VREF diode an nfet unit the whole IP ran at
8.69 MHz at VCTRL 0.6 V (tt, main bench), only 23% of the way up its span. An lvt unit, the
follower's twin, gave 11.87 MHz and 1.255 MHz on the low range, above the specification's window.
Three lvt units in series put VREF 46 mV above the input line and give 10.45 and 1.106 MHz.

**Fixed restorer legs failed at the top of the span at slow.** With RA and RB at a fixed 100 nA
the whole IP gave no CLK edge at VCTRL 1.0 V at slow (CKP only fell to 0.53 V at 14 MHz). At
200 nA it worked, but that costs 0.4 uA at the bottom of the span where it is not needed. The
limit legs now copy a quarter of a cell's tail (two tail-sink units in series on NG and NC), so
they follow the frequency: 46 nA at 0.2 V and 137 nA at 1.0 V (tt). With the reset legs SA and
SB left at a fixed 33 nA the restorers then stopped at the bottom of the span, because the reset
leg drained the pull-down mirror faster than the limit leg could charge it. SA and SB now copy a
sixteenth of the tail (eight units in series). A fifth of the tail on RA and RB saved 0.1 uA but
cut the top at slow and 70 C to 12.76 MHz and cost 16 more units.

**The restorers take about 15 periods to settle.** After EN, the whole IP at the top of the high
range ran at 15.99 MHz over CLK periods 5 to 15 and at 15.31 MHz over periods 15 to 25 (bench/
blocks.sp at tt, schematic). Taken from BP crossing BN, the ring ran at 15.85 and then 15.32 MHz;
with the restorers replaced by 1 fF on each output it ran at 15.27 and 15.23 MHz. The restorers' bias
settles slowly and loads the ring differently meanwhile. The same happens after a VCTRL step, so
the first tuning bench, which took the highest period frequency of the whole run, reported up
to 4% more than the steady state. Every bench now measures at least ten periods after EN or a
step, and tune_hi and tune_lo take the frequencies of the two holds. The supply row was hit
hardest: supply_lo at slow read 6.4% at 0 C and 4.4% at 70 C with the old window and 0.93% and
0.06% once settled (`signoff sim ... supply_lo --corner slow`, deck lengthened to 32 us).

**The restorer start-up bench moved to the real ring.** The bench drove the restorers with an
ideal 10 MHz pulse of 0.45 V. The new cell swings 0.32 V at tt and 0.6 V at slow (`make
cell-op`), and at slow 10 MHz is above the middle of the span (6.7 MHz at VCTRL 0.6 V). With 0.3
V and 0.45 V ideal inputs at slow CKP stayed above 0.5 V, because the off diode of the
restorer's load decays only logarithmically and its copy keeps pulling up. The bench now runs
the bias block, the ring at VCTRL 0.6 V, both restorers and the buffer, counts three periods of
the ring itself, and prints the ring frequency and the current of a third restorer whose limit
leg is shorted. Even so CKP stopped at 0.34 V at slow, against 0.16 V needed. A third pull-down
copy in the restorer fixed that: started at tt, slow and fast, and at every crossing.

**Under mismatch the restorers, not the ring, lose CLK.** duty_hi over its 20 samples at tt gave
no CLK edge in 9 samples and 13 to 84% in others, while the ring's own differential duty stayed
at 48.5 to 52% in every sample that was traced (debug copies of the sample decks saving BP, BN,
CKP and CKN). In sample 10 CKP never fell below 1.22 V and in sample 2 it only rose to 1.36 V. The
restorer's mirrors were minimum devices, and the off half of the load decays only
logarithmically, so the push-pull output became a fight that mismatch decided. Measured spread
of ln I over 30 to 40 instances at tt (scratch runs):

| device | sigma of ln I |
|---|---|
| nfet W 0.42 L 0.15 | 1.17 |
| nfet W 1 L 0.15 | 0.53 |
| nfet W 0.84 L 0.3 | 0.26 |
| nfet W 1 L 0.5 | 0.17 |
| nfet_01v8_lvt W 1 L 0.15 | 0.27 |
| pfet W 1 L 0.18 | 0.15 |
| pfet W 0.42 L 0.15 | 0.31 to 0.39 |

Attempts on the restorer, with a block bench of two restorers and the buffer driven by a
recorded ring waveform through 100 kohm and 3 fF on the real bias legs, 20 seeds at tt, VCTRL
1.0 V unless noted:

| attempt | change | result |
|---|---|---|
| 0 | restorer and buffer as they were | CLK in 12 and 13 of 20 draws; stuck states from the minimum NMOS mirror |
| 1 | RESET leg always on TURN, small tail halves | CLK in 13 and 18 of 20; duty sigma above 20% |
| 2 | inverted sense node in the restorer and an output switch | CKP reached only 0.93 V nominally |
| 3 | NMOS mirror W 0.84 L 0.3 at 1:3 | CKP high only 1.37 V, because the larger TURN decays slowly; 16 of 20 |
| 4 | pull-down switch gate clamped by an nfet W 0.42 L 1 | pull-down too weak at the 0.6 V clamp; 13 of 20 |
| 5 | two stacked diode clamps, or an L 1 clamp | no CLK at tt (the 1.24 V clamp cannot be emptied, the 0.61 V one is too weak) |
| 6 | PMOS diode clamp on the switch gate, minimum switch, reset legs at a quarter of a tail unit | every corner nominally; 17 of 20 draws, 42 to 64%, sigma 5.2% |
| 7 | wider or lvt switch, reset legs at a third of a unit | fewer draws with CLK, or sigma 10 to 19% |
| 8 | wider clamp and a W 1 switch | 19 of 20, sigma 5 to 6%, but CKP only reached 1.36 V at slow, VCTRL 0.2 V |
| 9 | the old topology with an lvt W 1 mirror and three pull-ups | 19 of 20, sigma 9 to 15%; the rise does not complete |
| 10 | attempt 6 with the reset legs halved | fs and sf crossings without CLK |

The buffer alone, on ideal 3 ns inputs, gave a duty sigma of 4.7%, because each side's header
mismatch set how fast its sense node ramped. One shared header feeding both sense nodes through a
PMOS pair gated by CKN and CKP brought it to 0.75%, with lvt W 0.84 L 0.3 pulse devices (two
header units gave 0.64%, or 0.22% with lvt pulse devices, for 0.07 uA more; W 0.84 L 0.3
headers broke the function).

Attempt 6 with the shared-header buffer, in the whole IP (duty_hi at tt, 20 samples, extracted
cell and bias block), left 1 sample without CLK and put the others between 31 and 72%, against 9
without CLK before. It failed at the crossings, though: at fs (27 C, 1.8 V) no CLK came out on
either range, because the slow PMOS copy could no longer lift the switch gate against its reset
leg (RESET peaked at 0.62 V while CKP stayed above 1.72 V), and at sf the low range stopped at
the bottom of its span. With the reset legs halved it failed at sf on both ranges as well
(`make crossings`, schematic). A part that stops at a process crossing is worse than one whose
duty misses under mismatch, so the design keeps the earlier restorer (the mirrored push-pull
output with three pull-down copies and the RESET turn-off) with the shared-header buffer, which
runs at every crossing.

duty_hi_mismatch and duty_lo_mismatch stay open with those results (README, Results). Cause:
every CLK edge comes from a different restorer's fall, 8 to 20 ns after the ring crossing, and
that delay is a few femtofarads charged through mirror ratios that mismatch by 15 to 30%, so each
restorer's delay spreads by about 3 ns, and in some draws one restorer never completes its fall.
At 15 MHz, 0.33 ns is 0.5% of duty. The pair's offset (about 13 mV against a crossing slope of
about 27 mV/ns) adds about 0.5 ns. A divide-by-two after the buffer would give 50% from one
restorer's edges alone, but the ring would then run at up to 31 MHz and draw about 2.2 uA by
itself, and the high range would need about 4.5 uA against the 3 uA allowed, so it is not used.
What remains is an edge that does not depend on a restorer's slewing, for example a buffer that
resolves the CKP and CKN crossing with one shared current.

**The redrawn cell.** The delay cell is now 15.0 x 19.7 um: bare generator devices with their
sources and dummies tied on local interconnect, the tail and pair rows each mirrored about their
centre, the PMOS block in two common-centroid rows that share a ring bar, and the MIM under the
cascode drains. OUTP rises on metal1 and OUTN on metal2, 2 um apart, because Magic counts
coupling between parallel wires of one layer even several microns apart. Extracted wiring
(`signoff extract signoff/delay_cell.toml delay_cell`, capacitance only):

| net | first layout (fF) | redrawn (fF) |
|---|---|---|
| OUTP / OUTN | 15.6 / 16.7 | 4.98 / 5.01 |
| OUTP to OUTN coupling | 4.85 | 0.95 |
| TAIL (beyond the MIM) | 9.1 | 4.03 (2.5) |
| INP / INN | 3.29 / 2.70 | 1.98 / 1.33 |
| NG / NC / MID | 6.22 / 4.90 / 6.08 | 1.96 / 1.10 / 1.47 |

Ring alone at 200 nA (scratch runs): 5.51 MHz at tt and 4.88 MHz at fast on the redrawn cell,
against 6.31 and 5.81 MHz on the schematic. INP carries 0.65 fF more than INN because the outer
ABBA units need a longer link; it moved the ring's duty by about 0.1%.

**The extraction cost the hot corners their top.** With both drawn blocks extracted, tune_hi's
top fell from 15.32 to 13.42 MHz at tt and 27 C, and to 12.20 MHz at slow and 70 C and 12.17
MHz at fast and 70 C. tune_lo's top at slow and 70 C fell to 1.245 MHz. The bottom of each
range kept a wide margin (4.4 MHz and 0.43 MHz against 8 and 0.8). Attempts, each `signoff sim
signoff/aon_vco.toml tune_hi` on the extraction:

| attempt | change | result |
|---|---|---|
| 1 | MIM W 3.0 and W 3.6 instead of 3.3 | W 3.0: 12.24 MHz at slow and 70 C but 12.51 MHz at tt and 27 C; W 3.6: 10.60 MHz at slow and 70 C. W 3.3 stays |
| 2 | converter sink units L 1.05 against the tail's L 1 | tails +1.1%, 12.30 MHz at fast and 70 C |
| 3 | sink units L 1.15 | tails +3.8% (540 to 561 nA at the top, tt); 12.59 MHz at fast and 70 C, 12.60 at slow and 70 C, 1.256 MHz on the low range at slow and 70 C; current_hi 2.96 uA |

The rows hold after attempt 3 with under 1% to spare, and the high range's current at tt is
1.3% under its limit. Both margins come from the same fact: the ring's frequency falls about
10% from 0 to 70 C at a fixed tail current, because its swing grows with UT, and IREF does not
rise with temperature. A tail current that rises with temperature would give back both margins,
but it needs a resistor or a second reference, which this revision does not have.

**Current at the top of the high range.** By block at the top of each range (`make current`, tt,
schematic, averaged over ten CLK periods once the restorers have settled):

| range, VCTRL 1.0 V | CLK (MHz) | bias | ring | restorers | buffer | total (uA) |
|---|---|---|---|---|---|---|
| high | 15.82 | 0.105 | 1.138 | 0.902 | 0.959 | 3.104 |
| low | 1.629 | 0.036 | 0.088 | 0.085 | 0.078 | 0.287 |

On the schematic the high range is over its 3 uA at the top. With both blocks drawn the ring
runs at 13.85 MHz there and current_hi is 2.98 uA (`signoff run signoff/aon_vco.toml`), so the
IP as drawn meets the row by 0.6%. signoff/bias_mirror.toml simulates the drawn bias block among
the other blocks' schematics and reads 3.09 uA, which stays open. The buffer's share is mostly
CLK's own load (20 fF at 1.8 V and 15.8 MHz is 0.57 uA). Attempts to cut it, each at tt:

| attempt | change | result |
|---|---|---|
| 1 | restorer limit legs at a fifth of a tail instead of a quarter | 0.1 uA less, but the top at slow and 70 C fell to 12.76 MHz (schematic), and 16 more units |
| 2 | buffer starve leg at a seventh of the line instead of a fifth | no saving at the top (buffer 0.958 uA); on the low range the buffer rose to 0.22 uA |
| 3 | the current bench's window moved past the restorers' settling | 3.02 to 2.96 uA; the first window measured the start-up overshoot |

The low range reads 0.310 uA in the sign-off run, over the 0.3 uA stretch goal of the
specification and under its 0.6 uA limit.

**Crossings.** The sign-off corners pair process with temperature and supply so that they pull
against each other. Each block's shortest bench was also run at the crossings (ss at 70 C and
1.62 V, ff at 70 C and 1.62 V, sf and fs at 27 C and 1.8 V, and ss and ff with resistor and
capacitor corners swapped against the transistors).

Ring alone at 200 nA tails (`make ring` with those corners, schematic): the MIM at its size keeps
the ring on the top of f(CT) at every crossing, and the frequency over VDD 1.62 to 1.98 V moves
by 0.13% (ss hot), 2.8% (ff hot, 1.62 V), 2.2% (sf), 1.9% (fs), 3.3% (ss with low R and C) and
0.19% (ff with high R and C). At the sign-off corners it moves 2.0% (tt), 0.65% (slow) and 2.8%
(fast). The aim of 1% for the ring alone is met only at slow, ss hot and ff with high R and C;
the whole IP's supply rows stay under 5% everywhere (Results in the README).

| ring alone, 200 nA, 1.8 V (MHz) | tt | slow | fast | ss hot | ff hot | sf | fs | ss, R C low | ff, R C high |
|---|---|---|---|---|---|---|---|---|---|
| CT as drawn (23.8 fF at tt) | 6.32 | 5.69 | 5.74 | 5.17 | 5.74 | 6.30 | 6.31 | 6.42 | 5.40 |

Bias block (bench/bias.sp, schematic): the ends of the span hold at every crossing (178 to 182 nA
at VCTRL 0.2 V, 553 to 572 nA at 1.0 V on the high range; 42.6 to 43.7 nA at 1.0 V on the low
range), the tail moves under 0.31% each way over VDD, and at a 0.3 V tail the sink keeps at least
5.2 UT and the cascode at least 3.9 UT (ff at 70 C).

Whole IP (`make crossings`, every block on its schematic, so the tops read 4 to 9% higher than
on the drawn cell; windows as in signoff/aon_vco.toml):

| crossing | restorer_start (core current, uA) | main hi / lo (MHz) | tune_hi min / max (MHz) | tune_lo min / max (MHz) |
|---|---|---|---|---|
| ss, 70 C, 1.62 V | 1 (44.8) | 8.97 / 0.934 | 4.78 / 13.12 | 0.501 / 1.330 |
| ff, 70 C, 1.62 V | 1 (82.0) | 11.30 / 1.183 | 5.47 / 14.41 | 0.565 / 1.498 |
| sf, 27 C | 1 (73.5) | 12.10 / 1.272 | 6.02 / 15.94 | 0.628 / 1.658 |
| fs, 27 C | 1 (86.2) | 9.28 / 0.977 | 5.86 / 15.79 | 0.616 / 1.620 |
| ss, 0 C, R and C low | 1 (12.7) | 9.06 / 1.033 | 5.99 / 15.66 | 0.670 / 1.749 |
| ff, 70 C, R and C high | 1 (209) | 10.56 / 1.083 | 5.02 / 13.70 | 0.528 / 1.376 |

Every crossing starts and oscillates over both spans. The ss hot case equals the sign-off slow
corner at 70 C, which the sign-off run covers on the drawn cell (12.60 MHz). No crossing case
needed a row of its own.

## Delay cell and ring

**A tail-limited second cross-coupled pair does not tune.** The first cell set the strength of
the cross-coupled pair by a second PMOS pair whose tail carried a control share k of the cell
current. Cause: the ring is a chain of hysteretic stages, so its period is set by how fast a node
slews, and the extra pair only matters near the point where it stalls the cell. Loaded-ring runs
at tt gave a flat frequency up to k = 0.5 and then a cliff (18 to 6 MHz between k = 0.5 and 0.75),
and with a real PMOS tail the ring stalled at k = 0.3. A parallel PMOS current-source load and an
NMOS cross-coupled pair on a steered tail behaved the same way. Fix: VCTRL sets the cell current,
and the pair-to-diode ratio is fixed by geometry, so the regeneration is the same at every point
of the span and the frequency follows the current.

**A wider cross-coupled device is not a stronger one.** With the pair at W = 3 um and the diodes
at W = 1 um (L = 0.2 um), the pair carried only 1.45 times the diode current instead of three
times, and the load conductance stayed positive, so the cell never latched. Cause: the two widths
fall in different model bins with different thresholds. Fix: every load device is the same
W = 1 um unit, and the ratio is a count of units.

**L = 0.15 um loads let the latch go soft.** With a 2:1 ratio at L = 0.15 um the swing was only
0.15 to 0.3 V and the ring ran nearly sinusoidal, at the fast corner in particular, which left
the restorers nothing sharp to work on. Cause: the output conductance of the short PMOS eats most
of the pair's excess transconductance. Fix: loads at L = 0.25 um (R11 still holds), which gave
swings of 0.45 to 0.6 V at tt, slow and fast with the ring still a 2:1 latch.

**One control pair tunes over 0.3 V only.** A weak-inversion pair moves from 10 to 90% over about
0.2 V. Three pairs share one VREF and are shifted by unit-count ratios of 1:16, 1:1 and 16:1
(nUT ln 16, about 0.125 V each way), which spreads the tuning over about 0.35 to 0.85 V. Within
0.15 V of either end of the span the curve is still flatter, and spreading it further is open.

**The control cascode cut the pairs off at the top of the span.** With the cascode gate at
0.94 V, the VCTRL side of each pair had its source at VCTRL - 0.3 V, above the cascode's source,
once VCTRL passed about 0.75 V, so the frequency would fall back there. Fix: VCAS stands two lvt
diodes above VREF (about 1.45 V at tt) and the cascode is an lvt device.

**The ring changes regime with temperature and supply.** Whole-IP runs at tt, high range,
VCTRL 0.6 V (debug decks built like the main bench, saving the ring nodes): at 27 °C the ring
ran at 11.8 MHz with BP between 1.14 and 1.35 V (0.21 V of swing); at 70 °C it ran at 7.0 MHz
with BP between 1.22 and 1.60 V. At 70 °C each cell latches fully and its high node climbs
towards VDD before the next stage flips it; at 27 °C the nodes turn round before the latch
completes. The frequency therefore jumps between two regimes: the supply bench at tt printed
9.4, 11.4 and 7.7 MHz at 0 °C and 12.1, 7.0 and 6.8 MHz at 70 °C for 1.62, 1.8 and 1.98 V
(supply_hi, `signoff sim ... --corner tt`), and tune_hi_max fell to 10.25 MHz at 70 °C. Cause:
nothing bounds the high level except the time left in the half period, so the period depends on
how far the latch gets. Open: supply_hi, supply_lo and the tuning rows at 70 °C stay in
signoff/pending. The next step is a clamp that carries the pair's whole current (for example
diode-connected lvt devices across the outputs), so that the swing, and with it the period, is
set by the clamp at every temperature and supply.

**The control cascode sits in triode.** The cell operating point at tt (`make cell-op`, below)
has the cascode XNCAS at VDS = 9 mV: the pair's common source settles at 0.67 V and the cascode's
source only 10 mV lower, so the cascode shields nothing and the control pairs' drains follow the
tail. The control pairs themselves keep 0.49 V across them. Open, with R9 in the design review.

**Stage B carries 9.4 fF, not 5 fF.** The node capacitance of BP at the balanced point, from the
imaginary part of its admittance at 100 MHz (`make cell-op`, tt), is 9.4 fF against the plan's
5 fF. The frequency at tt is still inside the band; the budget is open for the layout, where
wiring adds to it.

**Supply row, attempts on the ring.** Each attempt ran the whole IP at tt, high range,
VCTRL 0.6 V, at 0, 27 and 70 °C and 1.62, 1.8 and 1.98 V (nine debug runs each, built like the
main bench); frequencies in MHz as (1.62, 1.8, 1.98 V).

| attempt | change | 0 °C | 27 °C | 70 °C |
|---|---|---|---|---|
| base | pair 2 units : diode 1 unit | 9.42, 11.40, 7.55 | 10.97, 11.78, 6.79 | 12.02, 6.95, 6.70 |
| 1 | pair 3 units : diode 1 | 7.67, 3.92, 2.93 | 8.55, 3.50, 3.31 | 4.28, 3.91, 3.88 |
| 2a | pair 3 units : diodes 2 | 11.73, 11.86, 7.86 | 12.11, 10.90, 7.37 | 11.16, 7.46, 7.24 |
| 2b | pair 4 units : diodes 3 | 10.57, 10.50, 7.42 | 10.75, 9.49, 7.16 | 9.71, 7.18, 7.03 |

A stronger latch (1) moves more runs into the slow, full-swing regime; a weaker one (2a, 2b) does
not remove it. In every case the frequency falls as the swing grows: at 27 °C the base cell's
swing on BP goes from 0.21 V at 1.8 V to 0.35 V at 1.98 V while its tail current (93.3 and
92.5 nA) and node capacitance (9.4 and 9.0 fF) hardly move (`make cell-op` deck run at 1.8 and
1.98 V). The ring alone, with the restorers replaced by 1.5 fF, behaves the same, so the
restorers are not the cause. A diagnostic run with VCAS forced to 1.5 V, which saturates the
control cascode, changed the figures (8.7 to 12.3 MHz) but not the spread. Conclusion so far: the
swing must be set by a clamp or a replica loop rather than by how far the latch gets in a half
period. A diode-connected clamp across the outputs cannot do it with these devices: at the ring's
common mode of about 1.2 V an lvt NMOS clamp has about 0.65 V of threshold with body effect and a
PMOS clamp about 0.85 V, more than the 0.6 V diode drop it would have to undercut. supply_hi and
supply_lo stay pending after these two attempts.

**Under mismatch the ring's own duty skews at the top of the span.** In 16 of 20 duty_hi
mismatch samples CLK has no edge at one end of the span or both. Debug runs of samples 1 to 8
(the signoff run's decks with the ring nodes saved) had no CLK edge in 5 of them at VCTRL 1.0 V
and in 1 of them (sample 1) at 0.2 V. In sample 1 at VCTRL 1.0 V (18 MHz) BN is high
for only 12 ns of the 56 ns period, and the restorer on BP/BN cannot pull CKP below 1.0 V in that
time. The cells' load devices are single W = 1, L = 0.25 um units, whose threshold mismatch in
weak inversion unbalances the latch. Two restorer variants were tried on samples 1 to 8 at
VCTRL 1.0 V, where the restorer as built let CLK toggle in 3 of the 8: four pull-up and four
pull-down units, all nfet units at W = 1 um (4 of 8), and a reset leg that always drains TURN
(3 of 8). Neither helps while the ring's half periods
are this unequal; the fix belongs in the cell's matching (larger load units in common-centroid
placement), with the current that their capacitance needs. duty_hi_mismatch and
duty_lo_mismatch stay pending.

## Restorer

**The self-biased amplifier of the plan has no headroom here.** The ring outputs sit between
VDD - 0.6 V and VDD, so an NMOS pair has its source near 1.1 V and a PMOS diode load leaves it a
few tens of millivolts. A pulsed push-pull restorer built instead switched well at tt but drew up
to 1.3 uA at the fast corner from PMOS leakage into floating gate nodes, and failed on the low
range there. A restorer made of copies of the ring's own diode currents needs a hard-latched ring
and failed where the ring's high level sat 0.3 V below VDD. Fix: an lvt pair on the ILIM leg,
used as a current switch, with PMOS diodes and a mirrored push-pull output. It works at tt, slow
and fast.

**The NMOS mirror of the restorer lingered.** Its diode-connected gate decays only
logarithmically once its current stops, so the pull-down still conducted during the next rise
and the output never reached VDD. Fix: an NMOS gated by OUT drains that node through a small
RESET leg once OUT is high.

**An ideal current sink on the reset node pulled it below VSS.** In exploration the RESET leg
was an ideal source, which dragged the node to -0.5 V while the reset device was off. Fix:
exploration benches use an NMOS mirror leg there, as the product does.

**Short PMOS mirrors copied three times the current.** In the first restorer the PMOS diodes
and their copies were W = 1, L = 0.15 um. In an operating point at tt with 60 nA on ILIM
(restorer alone, ideal sinks) the copy into the pull-down mirror carried 201 nA, because it saw
1.17 V across it where its diode saw 0.51 V. After each fall the pull-down therefore lingered at
several times the reset current, and in the restorer_start bench CKP swung only between 0.3 and
1.6 V: restorer_start printed 0 at tt. Fix: the PMOS diodes, pull-ups and copy are L = 0.18 um
(105 nA for 60 nA, same run).

**Long PMOS diodes left the pair no headroom.** Diode voltage at 60 nA, W = 1 um, tt
(operating points of a diode and a copy at 0.6 V): 0.51 V at L = 0.15 um, 0.60 V at 0.18 um,
0.69 V at 0.25 um, 0.78 V at 0.35 um and 0.83 V at 0.5 um, with W barely mattering. With
L = 0.5 um the pair's drains sat at 0.97 V, below its common source at 1.05 V, and neither
output moved. Fix: L = 0.18 um, which leaves the drains 0.15 V above the source.

**At 60 nA the restorer could not reach the rails in a 50 ns half period.** Two pull-up units at
60 nA give about 0.2 uA into about 4 fF, so CKP rose 1.3 V in 25 ns and turned round short of
90% of VDD. Fix: ILIM is 12 units (120 nA on the high range) and the reset leg 3 units (30 nA).
In the restorer_start bench at tt CKP now reaches 1.80 V and 0.01 V within one input period of
release, and restorer_start prints 1. The pull-down mirror was also shortened to L = 0.15 um to
take charge off the node that the reset leg drains.

**The restorer pair moved to standard nfet_01v8.** With the ring low level near VDD - 0.5 V the
lvt pair put its common source near 1.16 V, 0.1 V closer to the PMOS diodes than the standard
device (1.05 V) in the same bench at tt. The change made no other difference in that run.

## Bias mirror

**A mirror gate of several picofarads starts too slowly.** The first mirror used 10 um^2 units,
about 170 of them on one gate line, which IREF alone needs tens of microseconds to charge from
power-up, far beyond the 20-period start-up budget. Every whole-IP bench that starts from
power-up then ran on starved legs (the first run of the main bench printed 49 MHz at tt).

**A very long reference device stopped the slow-corner run.** A W = 0.42, L = 20 um diode in
the reference stack ended the ngspice run at ss, and the VCAS line it set came up slowly and too
high there. Fix: the stack is two shorter diodes (W = 0.5 um, L = 4 and 8 um) on a 30 nA branch,
with VREF near 0.58 V and VCAS near 1.26 V at tt (cell-op run). VREF and VCAS at the slow and
fast corners are not yet recorded.

**The gate line of the mirror was the start-up bottleneck.** About 0.3 pF of gate on the IREF
line settles in about 1.5 us on the high range; this is why the units are small (W = 1, L = 0.7
under a W = 0.5, L = 0.5 lvt cascode) and why the low-range input units sit on a separately
switched gate line.

## Output buffer

**A starved inverter chain with a keeper gave 40% duty.** Its stacked devices switched late on
one edge. Fix: a sense pair whose lvt inputs trip near 0.5 V on each restorer output, pulse
stages and a set-reset latch that drives CLK. On an earlier ring it gave 50.1 to 51.1% duty and
drew 1.22 uA at 20.7 MHz at tt. Open: with the narrower CKP and CKN swing of the low range at
ss, the buffer did not toggle at VCTRL 1.0 V in one exploration run.

## Measurement

**Crossing measures between two signals miscounted.** `meas ... when v(a)=v(b) rise=N from=T`
counted edges inconsistently and gave frequencies off by a factor of two, and decks that looped
over settings with `alter` started each run from the previous run's end state. Fix: the benches
write waveforms and tools/clockmeas.py measures whole periods; decks that loop use `alterparam`
and `reset`.

**An ngspice variable followed by a dot is read as one name.** `wrdata current_hi_$level.txt`
was read as the variable `level.txt`, so the first runs of the current, supply and duty benches
wrote nothing and their rows were not measured. Fix: `{$level}`.

## Phase-domain model

model/aon_vco.va integrates the clock's phase on an internal node at the frequency that its tables
give for VCTRL and RANGE, with no event function. The model bench (bench `model` of
signoff/aon_vco.toml, tools/model_bench.py) builds those tables at each corner from the bias
block and delay cell as extracted and the restorers and buffer as schematics. One deck
(bench/model_table.sp) steps VCTRL from 0.2 to 1.0 V in 0.1 V holds on both ranges, with the
buffer on its own supply so that its charge per cycle is read apart, repeats the steps with EN low
for the disabled current, runs VCTRL 0.6 V at 1.62, 1.8 and 1.98 V for the supply terms, and
sweeps IREF by DC for the input pin. The bench then compiles the model, runs it and the whole IP
at VCTRL 0.6 V (one deck, bench/model_compare.sp, in the main bench's sources), and
prints the frequencies and the worse error of the two ranges. It takes about four minutes a
corner on one thread.

| corner (`signoff sim ... model`) | high range, model / IP (MHz) | low range, model / IP (MHz) | model.error_pct |
|---|---|---|---|
| tt | 9.320 / 9.364 | 0.9936 / 0.9898 | 0.47 |
| slow | 7.732 / 7.831 | 0.8348 / 0.8323 | 1.27 |
| fast | 9.793 / 9.815 | 1.0259 / 1.0222 | 0.36 |

`make records` runs the same bench at 0, 27 and 70 °C at each corner, and every case stays under
2.7% (doc/records/agreement.csv). The largest error is at slow, 0 °C on the high range, where the
model reads 2.6% low. The whole IP there is measured 1.4 us after EN and the table 1 us after a
0.1 V step, and the bias lines are still settling at both.

**The first model ran 1.25% fast.** The benches then fed IREF from a 100 nA source with 1 Gohm
across it, so the pin took 101.25 nA at its 0.55 V, and the model scaled its frequency by the pin
current over 100 nA. Fix: the table deck reads the pin current through a 0 V source, and that
current is the card's i_ref0. The error at tt fell from 1.63% to 0.37% (`signoff sim ... model
--corner tt`, before and after).

**The bias lines settle for a microsecond after a VCTRL step.** In the first staircase at tt
(2 us holds), the frequency at 0.5 V still crept up by 0.2% a period at the end of its hold, and
at 0.2 V the first hold after EN was still falling at 2 us (5.06 MHz). Fix: the first hold lasts
3 us and each point is read over the second half of its hold.

**A slow ring ran out of edges in a short window.** The first trial of the planted tail-capacitor
fault (a 4.6 um square) put the high range at 3 MHz at VCTRL 0.3 V, where a 0.8 us window held
two rising edges and the bench stopped without a figure. Fix: the window is half the hold (1 us),
and the planted slip is a 4.3 um square, at which the bench measures the model at 6.09 MHz.

**The disabled current depends on VCTRL and RANGE.** The first card took one disabled current
from the start of the high-range staircase, 0.43 uA at VCTRL 0.2 V, but the low range draws 0.06
uA there, and the ring's tails, which run with EN low, follow VCTRL. Fix: a second staircase with
EN low gives a table a range.

**The ngspice variable trap again.** `wrdata model_supply_hi_$level.txt` wrote a file named
`model_supply_hi_` (see Measurement). Fix: `{$level}`.

**Estimated wire loads cannot stay in a drawn block's schematic.** To bring the schematic delay
cell nearer the drawn one for signoff/bias_mirror.toml (current_hi reads 3.09 uA there), 3 fF of
wiring from each output to VDD and 1 fF between the outputs were added to circuit/delay_cell.spice.
LVS of the drawn cell then failed ("the schematic holds ideal elements, which can't be drawn").
The loads were taken out again, and the row stays open (Current at the top of the high range).

## Operating points of the delay cell

From `make cell-op` (bench/cell_op.sp): cell B inside the whole IP, high range, VCTRL 0.6 V,
EN high, at the DC balanced point where both sides carry half the tail and the stack has least
headroom. Schematic, kit models from libs.tech/combined. VTH is the model's; for the PMOS rows
the voltages are magnitudes (VSG, VSD, abs(VTH)); gm/id in 1/V is the printed gm over the printed
id. Currents are per unit: each side has two pair units and six load units. The pair and loads
sit 0.06 to 0.17 V below their thresholds, in weak inversion; the sink sits 0.04 V below its
threshold, at the edge of moderate inversion, which keeps its drain voltage small.

Typical (tt, 27 °C, 1.8 V):

| device | role | I (nA) | VGS (V) | VDS (V) | VTH (V) | gm/id |
|---|---|---|---|---|---|---|
| XNS1, XNS2 | tail sink, nfet W 1 L 1 | 179.4 | 0.576 | 0.169 | 0.615 | 20.7 |
| XNC1, XNC2 | tail cascode, lvt W 1 L 0.5 | 179.4 | 0.505 | 0.323 | 0.563 | 23.3 |
| XNIP1 to XNIN2 | lvt pair units, W 1 L 1 | 89.7 | 0.524 | 0.524 | 0.582 | 24.2 |
| XPDP1 to XPXN4 | PMOS load units, W 2 L 0.5 | 29.9 | 0.784 | 0.784 | 0.956 | 17.3 |

Nodes: BP = BN 1.016 V, TAIL 0.492 V, MID 0.169 V, NG 0.576 V, NC 0.674 V. Node capacitance of
BP 34.7 fF. In the running ring (2 to 4 us): BP swings 0.323 V (0.929 to 1.252 V), the tail
averages 380 nA, TAIL stays above 0.470 V and MID above 0.156 V.

Slow (ss, 0 °C, 1.62 V):

| device | role | I (nA) | VGS (V) | VDS (V) | VTH (V) | gm/id |
|---|---|---|---|---|---|---|
| XNS1, XNS2 | tail sink | 146.3 | 0.611 | 0.149 | 0.657 | 21.9 |
| XNC1, XNC2 | tail cascode | 146.3 | 0.550 | 0.092 | 0.610 | 24.7 |
| XNIP1 to XNIN2 | lvt pair units | 73.2 | 0.524 | 0.524 | 0.588 | 25.7 |
| XPDP1 to XPXN4 | PMOS load units | 24.4 | 0.854 | 0.854 | 1.016 | 18.3 |

Nodes: BP = BN 0.766 V, TAIL 0.242 V, MID 0.149 V, NG 0.611 V, NC 0.699 V. Node capacitance of
BP 35.6 fF. Running: BP swings 0.637 V (0.642 to 1.278 V), the tail averages 374 nA, TAIL stays
above 0.245 V and MID above 0.129 V.

The corners are tools/corner.py's, as in the sign-off runs, so slow has R and C high. An earlier
run of this record loaded slow from the kit's plain ss section, with nominal R and C, and read
a lower swing and a tail that dipped to 0.206 V; the operating point at the balanced point was
the same.

What this shows for the review: no series PMOS tail (R3). At slow the sink keeps 0.149 V (6.3
UT) and the cascode 0.092 V (3.9 UT) at the balanced point, which is their least, since the
tail never falls below its balanced value in the swing. The aim of 4 UT across each tail device
is missed by the cascode at slow by 0.1 UT. The frequency does not show it: the supply rows hold
at slow.
Stage B carries 34.7 fF at tt, most of it the six W 2 L 0.5 load units that matching asks for.

**Bench runs took up to two and a half minutes.** Every bench first powered the IP up and waited
about 1.5 us (15 us on the low range) for the mirror's gate line, and the tuning ramp took 5 us.
Fix: the steady-state benches (tune, current, supply, duty, main) start from the DC operating
point with VDD up and EN low, so the mirror is settled and only enable is exercised; power-up
stays a case of the start-up benches. Holds and ramps were then cut to what their measures need
(at least three periods at the lowest frequency of a hold, one whole period for a current
average). A first tuning window that began 0.5 us after EN caught a start-up period (406 ns
against 348 to 366 ns in steady state at tt, VCTRL 0.2 V), so the low hold now starts 1 us after
EN.

## Bench run times

For the first cut's benches, one ngspice run on one thread at tt, from `signoff sim signoff/aon_vco.toml BENCH --corner tt
--samples 0 -j 1`, with at most one other such run on the machine, in seconds (a record, not a
timed test). The tune and supply benches run once per temperature of their rows.

| bench | run time (s) |
|---|---|
| main | 26 |
| restorer_start | 15 |
| current | 49 |
| startup_hi | 55 |
| startup_lo | 56 |
| duty_hi | 27 |
| duty_lo | 25 |
| supply_hi | 46 (0 °C), 23 (70 °C) |
| supply_lo | 31 (0 °C), 58 (70 °C) |
| tune_hi | 27 (0 °C), 55 (27 °C), 37 (70 °C) |
| tune_lo | 28 (0 °C), 57 (27 °C), 35 (70 °C) |

Revision 2 lengthened the runs so that every window opens after the restorers settle (tuning
6.5 and 65 us, main, supply and duty 2.6 and 28 us, current 2.2 and 28 us). The whole `signoff
run` of signoff/aon_vco.toml (all corners, 20 mismatch samples for each duty row, the planted
fault) then took 5.6 minutes on 8 cores with `-j 7`, and each block configuration about one
minute.
