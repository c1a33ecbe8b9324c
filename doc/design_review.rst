Design review of the aon_vco plan
=================================

The plan went through three design reviews, made by reading and by hand calculation against the
kit's model cards. The first gave R1 to R13 and the second S1 and S2. The third read the
revision of the plan that followed the first cut (a defined tail, the converter in the bias
block, duty under mismatch, the current budget) and gave D1 to D4. The fourth read the
divide-by-two revision and gave E1 to E5. Each row names the failing
case, how serious it is, what the design does about it, and the bench or run that covers it.
Rows marked *open* are in ``signoff/pending`` or in the design notes. Figures are from
``signoff run signoff/aon_vco.toml``, on the whole IP with the delay cell and bias block
extracted and the restorers and buffer on their schematics, unless a row names another run.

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
     - The cell has no control pull-down at all: VCTRL sets the whole tail in the bias block,
       and a MIM capacitor on the tail fixes where the swing ends. Measured at tt (``make
       cell-op``, schematic): BP node 34.7 fF, swing 0.32 V, 380 nA a tail at VCTRL 0.6 V.
       The top of the high range needs 561 nA a tail, and the ring draws about 1.1 uA there.
     - tune_hi, tune_lo, main, current; ``make cell-op``, ``make ring``
   * - R2
     - Every corner, VCTRL = 0.2 V: a control current gated directly by VCTRL is near zero, so
       the ring rests or the tuning sits in a 100 mV window.
     - serious
     - VCTRL never gates a device against VSS. A fixed share of two units keeps every cell
       running, and three pairs of one, two and one units, whose switching points are spread
       by unit-count ratios around one VREF, steer the rest. The tail moves from 180 to 561 nA
       between VCTRL 0.4 and 0.8 V and is flat within 0.2 V of either end of the span
       (bench/bias.sp at tt, schematic).
     - tune_hi and tune_lo ramp the whole span and fail on a missing edge; startup at both ends
   * - R3
     - A series PMOS tail under the cross-coupled pair needs a large size ratio and leaves the
       pair unable to latch at equal sizes.
     - serious
     - No series tail. The cross-coupled pair is four units and the diode two, all W 2 L 0.5,
       so the ratio is exactly 2 as a count; the cell current is what VCTRL sets.
     - tune_hi, tune_lo; ``make cell-op`` at tt and slow
   * - R4
     - A weak inverter cannot be flipped by a 0.25 uA restorer, and a slow class-A edge moves
       the duty by several percent.
     - serious
     - Push-pull restorer output: two mirrored pull-up units and three pull-down units on a
       limit leg that follows the tail (137 nA at the top of the high range). CLK's edges
       come from the falls of CKP and CKN only, so the slow rise does not enter the duty.
       Duty holds at every corner (48.9 to 53.6%); under mismatch it does not (D2, open).
     - duty_hi, duty_lo, main_swing
   * - R5
     - Slow corner: a self-biased loop of standard devices needs about 1.6 V and collapses at
       1.62 V.
     - serious
     - The restorer's core is self-biased, but only above its limit leg: two lvt tail halves,
       each gated from one of its own load nodes, sit between the pair and the leg, so the
       loop never has to carry the whole supply (D1).
     - restorer_start at every corner and crossing
   * - R6
     - Low range: crowbar and inner-node charge were missing from the budget, and the restorer
       current did not scale by ten.
     - serious
     - Every leg hangs from one line that RANGE moves to a reference 12.3 times smaller, so
       every current scales together, the buffer's starve leg too.
     - current (current_hi, current_lo, current_lo_stretch); ``make current``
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
     - Closed. The control pairs left the cell. The tail is a sink unit under an lvt cascode,
       both on gate lines from the converter's diodes, and only the pair's sources, the sink
       and the MIM touch the tail. At a 0.3 V tail the sink keeps 6.1 to 6.6 UT and the
       cascode 3.9 to 6.5 UT at tt, slow and fast (bench/bias.sp); in the ring at slow the
       cascode keeps 3.9 UT at its least (``make cell-op``), 0.1 UT short of the aim. The
       tail current moves 0.3 to 0.7% over VDD.
     - supply_hi, supply_lo; bench/bias.sp; ``make cell-op``
   * - R10
     - Model at 0.6 V: coarse, linearly interpolated tables miss by 3.8%.
     - moderate
     - Tables every 0.1 V, interpolated in log f, with the current of the bias block, ring and
       restorers and the buffer's charge per cycle. The model is within 0.36 to 1.27% of the
       whole IP at tt, slow and fast.
     - model_agreement; ``make records`` (0, 27 and 70 °C, at most 1.27%)
   * - R11
     - Slow corner: loads at L >= 0.5 um leave the tail without headroom.
     - moderate
     - Loads at L = 0.5 um after all, for matching. At slow the tail sits at 0.24 V at the
       balanced point and stays above that in the swing, the sink keeps 0.15 V and the
       cascode 0.09 V (``make cell-op``, schematic).
     - tune_* and startup_* at slow; ``make cell-op``
   * - R12
     - Fast corner, top of the span: PMOS mirror mismatch moves the duty.
     - moderate
     - The buffer's mirrors use stacked unit devices; mismatch is judged on 20 samples.
     - duty_hi_mismatch, duty_lo_mismatch
   * - R13
     - The restorer's input range was stated as 0.6 to 1.4 V, while ring nodes reach VDD.
     - moderate
     - The restorer bench drives the restorers from the ring itself, at VCTRL 0.6 V.
     - restorer_start
   * - S1
     - Bleed sinks cannot clamp the swing: the cross-coupled device on the high side sources
       R times the tail against a small bleed, so the node rises to VDD and the swing is a full
       diode drop.
     - serious
     - Held for the plan; fixed. The bleeds were dropped. In revision 2 the swing ends where
       the tail capacitor stops the pair's common source, so it no longer depends on VDD. The
       high range draws 2.98 uA at tt at the top of its span, under 3 uA.
     - ``make ring``, ``make cell-op``; tune_*, current
   * - S2
     - Nothing makes the tuning and current benches use the extracted delay cell and mirror,
       so a schematic would pass where the layout misses.
     - serious
     - Closed. delay_cell and bias_mirror are drawn, and their ``layout`` keys in the
       configuration make every bench simulate the extraction made in the same run. Each
       block also has its own configuration whose row simulates it extracted among the
       other blocks' schematics.
     - every bench of signoff/aon_vco.toml; signoff/delay_cell.toml (tune_hi_max),
       signoff/bias_mirror.toml (current_hi)
   * - D1
     - ss, 1.62 V, 0 C: a self-biased restorer limited only at the fast corner runs at its own
       current, which falls about 240-fold from tt, and CLK stops at 12.5 MHz.
     - serious
     - The limit leg sets the current at every corner. With the leg shorted, the core draws
       13.3 uA at slow, 77.7 uA at tt and 210 uA at fast against a leg of about 90 nA at
       VCTRL 0.6 V; through the leg both restorers draw 0.40, 0.59 and 1.05 uA.
     - restorer_start at tt, slow and fast (it prints the shorted core's current) and at the
       six crossings (``make crossings``)
   * - D2
     - tt, 20 mismatch draws: restorer offset moves the CLK edges, and unit-sized restorers
       put one draw in five outside 45 to 55%.
     - serious
     - Open. The ring alone meets its share (47.1 to 52.8%, sigma 1.58%, ``make ring``), and
       the buffer's shared header took its own sigma from 4.7 to 0.75%. The restorers do not:
       9 of 20 draws give no CLK on the high range and 11 of 20 on the low range, and the rest
       spread from 15 to 92%. Ten attempts on the restorer are in the design notes; the one
       that lost only 1 draw stopped at the fs and sf crossings. A divide-by-two would need
       about 4.5 uA.
     - duty_hi_mismatch, duty_lo_mismatch (pending)
   * - D3
     - ss, 70 C, 1.62 V, top of the span: the ring is slowest at this crossing, which the
       paired corners leave out.
     - moderate
     - The sign-off corners run the tuning rows at 0, 27 and 70 C, so slow at 70 C is this
       case. With both blocks drawn the top is 12.59 MHz there (12.6 at fast and 70 C) and
       1.256 MHz on the low range, against 12.5 and 1.25. The tt span is 5.0 to 13.9 MHz and
       0.49 to 1.45 MHz. The other crossings run on the schematic by ``make crossings``.
     - tune_hi_max, tune_lo_max at 70 C; ``make crossings``
   * - D4
     - Low range, VCTRL 0.2 V, EN rising: if EN opens the legs that feed the converter, the
       gate lines discharge while disabled and start-up takes 6 to 20 us.
     - moderate
     - EN opens only the restorer and buffer legs. The converter, the tail gate lines and the
       tails stay biased while EN is low (bench/bias.sp: the tail current is the same with EN
       low and high), and the preset holds the ring. Start-up takes at most 14.1 periods on
       the high range (slow, power-up) and 1.3 periods on the low range.
     - startup_hi, startup_lo (EN at both ends of the span and power-up)
   * - E1
     - tt, VCTRL 1.0 V, a mismatch draw where CKN rises before CKP falls: a divider whose
       master runs on CKP and slave on CKN has both latches open in the overlap and runs free.
     - serious
     - Open, with the divide-by-two. The divider that was built and measured (design notes,
       Revision 3) takes every phase from CKP through a causal chain of three inverters, so a
       master and its slave are never open together; CKN clocks nothing. It is not in the
       design, because the revision drew 4.0 uA.
     - duty_hi_mismatch, duty_lo_mismatch (pending)
   * - E2
     - tt, VCTRL 1.0 V, both ranges: a class-A restorer of 0.3 uA cannot swing 3 fF to the rail
       in a half period at 28 MHz, least of all with its leg four sigma low.
     - serious
     - Open. Four restorers sized from their slew were measured on ideal inputs (design notes,
       Revision 3). The best completed every transition in 80 of 80 cases over 20 draws at tt
       but lost 12 and 14 of 80 at slow and fast, and drew 1.08 uA. The mirror that folds the
       ring's level to a rail-to-rail node needs a spread of 0.2 in ln I, and such units are
       too slow at a few hundred nanoamperes.
     - duty_hi_mismatch, duty_lo_mismatch (pending); the restorer block runs in the design
       notes
   * - E3
     - ss, 0 C, 1.62 V, VCTRL 0.2 V, EN rising after 200 ns low: the restorers' start-up
       transitions clock the buffer, and CLK gives an edge that no ring edge made.
     - serious
     - Open, with the divide-by-two: its two-flip-flop synchroniser on CKP gave a first CLK high
       time of 1.002 to 1.007 CKP periods at tt, slow and fast (buffer alone, ideal CKP).
     - startup_hi, startup_lo; a row on the first high time goes in with the synchroniser
   * - E4
     - tt, VCTRL 1.0 V: restorers sized by E2 take the total over 3 uA.
     - serious
     - Confirmed by measurement, so the divide-by-two revision was not kept: bias 0.11, ring 0.50,
       one restorer 1.14 and buffer 2.23 uA, 4.0 uA in all (design notes, Revision 3). The
       design in the repository draws 2.98 uA (current_hi).
     - current_hi; ``make current``
   * - E5
     - EN falling while CLK is high: an immediate reset cuts the last high time, and a runt
       reaches a counter.
     - minor
     - Open, with the divide-by-two: the synchroniser stops the divider at CLK's next fall, and
       RUN holds the ring until CLK has fallen (0.23 to 0.98 ns after it, buffer alone).
     - startup_hi, startup_lo; a row on the last high time goes in with the synchroniser
   * - T1
     - fast, 70 C, 1.62 V: the range tops fall to 12.07 and 1.246 MHz.
     - moderate
     - Open: body effect, swing growing with UT. Attempt 4 (design notes) meets both rows but
       loses restorer_start or pins_cmos.
     - tune_hi_max, tune_lo_max (pending)
