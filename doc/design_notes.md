# aon_vco design notes

Short records of what failed while designing, with cause and fix, and the operating points that
the design review asked for. Every figure here is from a schematic simulation (ngspice 45 with
the kit's continuous model set) unless it says otherwise, and names the run that made it.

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

## Operating points of the delay cell

From `make cell-op` (bench/cell_op.sp): cell B inside the whole IP, high range, VCTRL 0.6 V,
EN high, at the DC balanced point where both sides carry half the tail and the stack has least
headroom. Schematic, kit models from libs.tech/combined; at slow the wire capacitors stay ideal.
VTH is the model's; for the PMOS rows the voltages are magnitudes (VSG, VSD, |VTH|); gm/id in 1/V is the printed gm
over the printed id. The pair and loads sit 0.12 V and 0.24 V below their
thresholds, so both are in weak inversion; the loads' gm/id of 16.5/V reflects a slope factor of
about 2.4 in this short PMOS, not moderate inversion.

Typical (tt, 27 °C, 1.8 V):

| device | role | I (nA) | VGS (V) | VDS (V) | VTH (V) | gm/id |
|---|---|---|---|---|---|---|
| XNIP, XNIN | lvt pair, W 1 L 0.5 | 46.4 | 0.521 | 0.521 | 0.639 | 25.9 |
| XNCAS | lvt control cascode | 62.2 | 0.598 | 0.009 | 0.637 | 19.7 |
| XNC21 | control pair 2, VCTRL side | 21.0 | 0.426 | 0.487 | 0.548 | 25.7 |
| XNR21 | control pair 2, VREF side | 19.1 | 0.409 | 1.626 | 0.548 | 26.2 |
| XPDP, XPDN | PMOS diode loads, W 1 L 0.25 | 15.5 | 0.609 | 0.609 | 0.845 | 16.5 |
| XPXP1, XPXN1 | cross-coupled units | 15.5 | 0.609 | 0.609 | 0.845 | 16.5 |

Nodes: BP = BN 1.191 V, TAIL 0.670 V, STEER 0.661 V, VCAS 1.259 V, VREF 0.583 V. Node
capacitance of BP 9.39 fF. In the running ring (2 to 4 us): BP swings 0.208 V (1.142 to
1.350 V), the tail averages 93.3 nA, TAIL stays above 0.681 V and STEER above 0.670 V.

Slow (ss, 0 °C, 1.62 V):

| device | role | I (nA) | VGS (V) | VDS (V) | VTH (V) | gm/id |
|---|---|---|---|---|---|---|
| XNIP, XNIN | lvt pair | 34.5 | 0.528 | 0.528 | 0.652 | 27.8 |
| XNCAS | lvt control cascode | 38.8 | 0.948 | 0.0002 | 0.651 | 3.5 |
| XNC21 | control pair 2, VCTRL side | 9.5 | 0.456 | 0.261 | 0.596 | 28.7 |
| XNR21 | control pair 2, VREF side | 30.2 | 0.482 | 1.476 | 0.596 | 26.8 |
| XPDP, XPDN | PMOS diode loads | 11.5 | 0.687 | 0.687 | 0.918 | 17.4 |
| XPXP1, XPXN1 | cross-coupled units | 11.5 | 0.687 | 0.687 | 0.918 | 17.4 |

Nodes: BP = BN 0.933 V, TAIL 0.405 V, STEER 0.405 V, VCAS 1.353 V, VREF 0.626 V. Node
capacitance of BP 9.62 fF. Running: BP swings 0.385 V (0.846 to 1.232 V), the tail averages
71.4 nA, TAIL and STEER stay above 0.512 V.

What this shows for the review: there is no series PMOS tail (R3); the loads at L = 0.25 um
leave the pair 0.53 V and the control pairs 0.26 V at slow, well above 3 UT (R11); the control
cascode is in triode at both corners (R9, open); and stage B carries about 9.5 fF, not the
planned 5 fF (R1, open).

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

One ngspice run on one thread at tt, from `signoff sim signoff/aon_vco.toml BENCH --corner tt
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

The whole `signoff run` (all corners, 20 mismatch samples for each duty row) is timed in the
README.
