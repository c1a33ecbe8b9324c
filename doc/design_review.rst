Design review of the aon_vco plan
=================================

The plan was reviewed twice before design work, by reading and hand calculation against the
kit's model cards. The first review gave R1 to R13; a second reading gave S1 and S2. Each row
names the failing case, how serious it is, what the design does about it, and the bench or run
that covers it. Rows marked *open* are in ``signoff/pending`` or in the design notes.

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
     - Node capacitance kept near 3 to 5 fF (minimum restorer loads, estimated wiring). The
       clamp by bleed sinks was dropped (S1) and the swing is budgeted as a full PMOS diode
       drop of 0.4 to 0.6 V with L = 0.25 um loads. The tails were sized from loaded-ring runs
       at tt, slow and fast.
     - tune_hi, tune_lo, main; loaded-ring runs in the design notes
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
     - tune_hi, tune_lo; operating points in the design notes
   * - R4
     - A weak inverter cannot be flipped by a 0.25 uA restorer, and a slow class-A edge moves
       the duty by several percent.
     - serious
     - Push-pull restorer output (mirrored pull-up and pull-down, two diode units each). Each
       restorer drives one starved inverter of the buffer. The 5% edge budget is not met at
       the top of the high range (open).
     - duty_hi, duty_lo, main_swing
   * - R5
     - Slow corner: a self-biased loop of standard devices needs about 1.6 V and collapses at
       1.62 V.
     - serious
     - The restorer is not a self-biased loop. It is an lvt pair on a range-switched ILIM leg,
       so its current is the leg's at every corner; its start from zero current is still
       tested.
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
       self-cascoded.
     - supply_hi, supply_lo
   * - R10
     - Model at 0.6 V: coarse, linearly interpolated tables miss by 3.8%.
     - moderate
     - Tables every 0.1 V, interpolated in log f, with every block's current. The model is not
       built yet.
     - model_agreement (pending)
   * - R11
     - Slow corner: loads at L >= 0.5 um leave the tail without headroom.
     - moderate
     - Loads at L = 0.25 um.
     - tune_* and startup_* at slow; operating points in the design notes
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
     - Held. The bleeds were dropped and the full swing was budgeted (R1). Swing, flipping and
       tail current were measured on a loaded ring at three corners before the other blocks
       were sized.
     - loaded-ring runs in the design notes; tune_*, current
   * - S2
     - Nothing makes the tuning and current benches use the extracted delay cell and mirror,
       so a schematic would pass where the layout misses.
     - serious
     - Held. When a block is drawn its extracted netlist replaces the schematic in the models
       configuration through its ``layout`` key, so every bench that instantiates it
       simulates the extraction; the drawn blocks are open.
     - delay_cell and bias_mirror layouts (pending)
