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

## Bias mirror

**A mirror gate of several picofarads starts too slowly.** The first mirror used 10 um^2 units,
about 170 of them on one gate line, which IREF alone needs tens of microseconds to charge from
power-up, far beyond the 20-period start-up budget. Every whole-IP bench that starts from
power-up then ran on starved legs (the first run of the main bench printed 49 MHz at tt).

## Measurement

**Crossing measures between two signals miscounted.** `meas ... when v(a)=v(b) rise=N from=T`
counted edges inconsistently and gave frequencies off by a factor of two, and decks that looped
over settings with `alter` started each run from the previous run's end state. Fix: the benches
write waveforms and tools/clockmeas.py measures whole periods; decks that loop use `alterparam`
and `reset`.
