Design review of the aon_vco plan
=================================

The plan went through two design reviews, made by reading and by hand calculation against the
kit's model cards. The first gave R1 to R13 and the second S1 and S2. Each row names the
failing case, how serious it is, what the design does about it, and the bench or run that
covers it. Rows marked *open* are in ``signoff/pending`` or in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - High range, fast end: a full diode-drop swing and a net pull-down of only (1 - k) I_T
       would need far more tail current than the plan allowed for 18 MHz.
     - serious
     - The clamp by bleed sinks was dropped (S1) and the swing is budgeted up to a full PMOS
       diode drop with L = 0.25 um loads; the tails were sized from loaded-ring runs. Measured
       at tt (cell operating-point run): node capacitance of BP 9.4 fF, over the planned 5 fF;
       swing 0.21 V; tail 93 nA at VCTRL 0.6 V. The swing is not set by anything but the time
       in a half period, which makes the frequency move with supply and temperature (open).
     - tune_hi, tune_lo, main, supply_*; ``make cell-op`` (design notes, operating points)
   * - R2
     - Every corner, VCTRL = 0.2 V: a control current gated directly by VCTRL is near zero, so
       the ring rests or the tuning sits in a 100 mV window.
     - serious
     - VCTRL never gates a device against VSS. A fixed tail leg keeps every cell running, and
       three lvt pairs, whose switching points are spread by unit-count ratios of 1:16, 1:1
       and 16:1 around one VREF, steer a bounded control current into the tail. The pairs
       move the frequency from about 0.35 to 0.85 V; within 0.15 V of either end of the span
       the curve is flatter (open).
     - tune_hi and tune_lo ramp the whole span and fail on a missing edge; startup at both ends
   * - R3
     - A series PMOS tail under the cross-coupled pair needs a large size ratio and leaves the
       pair unable to latch at equal sizes.
     - serious
     - No series tail. Measured too: a tail-limited second pair stalled the ring. The pair is
       two units of the diode's size, so the pair-to-diode ratio is exactly 2 in every model
       bin; the cell current, and with it the pair's current, is what VCTRL sets.
     - tune_hi, tune_lo; ``make cell-op`` at tt and slow
   * - R4
     - A weak inverter cannot be flipped by a 0.25 uA restorer, and a slow class-A edge moves
       the duty by several percent.
     - serious
     - Push-pull restorer output (mirrored pull-up and pull-down, two units each, 120 nA cap
       on the high range). Each restorer drives two minimum gates of the buffer's sense and
       latch. At tt CKP reaches both rails within one 100 ns input period; the 5% edge budget
       is not met at the top of the high range, and under mismatch the restorers cannot follow
       the ring's skewed half periods at VCTRL 1.0 V (open).
     - duty_hi, duty_lo, main_swing
   * - R5
     - Slow corner: a self-biased loop of standard devices needs about 1.6 V and collapses at
       1.62 V.
     - serious
     - The restorer is not a self-biased loop. It is a standard-nfet pair on a range-switched
       ILIM leg, so its current is the leg's at every corner; its start from zero current is
       still tested. That the specification names a self-biased amplifier is a listed
       deviation in ``signoff/pending``.
     - restorer_start at every corner
   * - R6
     - Low range: crowbar and inner-node charge were missing from the budget, and the restorer
       current did not scale by ten.
     - serious
     - Every leg scales by ten with RANGE, and the first inverters are starved from the mirror.
     - current (current_hi, current_lo, current_lo_stretch)
   * - R7
     - EN also switched the control legs, so bias nodes drifted while disabled and start-up
       from the balanced point exceeded 20 periods.
     - serious
     - EN opens series switches inside the legs only, and every gate line stays biased.
       Cell A's OUTP is preset to VDD while EN is low. Power-up with EN high is a case of the
       start-up benches.
     - startup_hi, startup_lo
   * - R8
     - An NMOS preset on OUTN draws tens of microamperes through a diode, and restorers parked
       at one level fight the keeper.
     - moderate
     - PMOS preset on OUTP. The restorers park at opposite levels (PD on one, PU on the other).
     - startup_*, current
   * - R9
     - Supply row: an uncascoded control drain moves with VDD and the frequency leverage
       breaks 5%.
     - moderate
     - The control pairs steer through an lvt cascode on VCAS, and the mirror legs are
       self-cascoded. Measured: the cascode sits in triode (VDS 9 mV at tt, 0.2 mV at slow)
       because the pair's common source is above its source node, so it shields nothing (open).
     - supply_hi, supply_lo; ``make cell-op``
   * - R10
     - Model at 0.6 V: coarse, linearly interpolated tables miss by 3.8%.
     - moderate
     - Tables every 0.1 V, interpolated in log f, with every block's current. The model is not
       built yet.
     - model_agreement (pending)
   * - R11
     - Slow corner: loads at L >= 0.5 um leave the tail without headroom.
     - moderate
     - Loads at L = 0.25 um. At slow the pair keeps 0.53 V and the control pairs 0.26 V
       across them (cell operating-point run).
     - tune_* and startup_* at slow; ``make cell-op``
   * - R12
     - Fast corner, top of the span: PMOS mirror mismatch moves the duty.
     - moderate
     - The buffer's mirrors use stacked unit devices; mismatch is judged on 20 samples.
     - duty_hi_mismatch, duty_lo_mismatch
   * - R13
     - The restorer's input range was stated as 0.6 to 1.4 V, while ring nodes reach VDD.
     - moderate
     - The restorer bench drives the ring's measured levels (VDD - 0.5 V to VDD - 0.05 V).
     - restorer_start
   * - S1
     - Bleed sinks cannot clamp the swing: the cross-coupled device on the high side sources
       R times the tail against a small bleed, so the node rises to VDD and the swing is a full
       diode drop.
     - serious
     - Held for the plan; fixed. The bleeds were dropped and the full swing was budgeted
       (R1). Swing, flipping and tail current were measured on a loaded ring before the other
       blocks were sized, and are recorded for the finished cell by ``make cell-op``. The high
       range draws 2.22 uA at tt, under 3 uA.
     - loaded-ring runs in the design notes; tune_*, current
   * - S2
     - Nothing makes the tuning and current benches use the extracted delay cell and mirror,
       so a schematic would pass where the layout misses.
     - serious
     - Held for the plan; not built yet. No block is drawn. The rule stands in the pending
       rows of the two layouts: when delay_cell and bias_mirror are drawn, their netlists
       extracted in the same run replace the schematics in the configuration's cell list, so
       that the tune, current and model benches simulate the extraction and fail if it is
       missing.
     - delay_cell and bias_mirror layouts (pending)
