Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan added one more case (R1). The change that feeds a share of I_Q into the extractor was reviewed in the same way, by a reviewer who had no part in it, and gave R2 to R4. Each fault is listed with the case that shows it, its severity, the fix in this design and the test or run that covers it. The figures in the last column come from ``signoff run signoff/kusmo.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A flat V_1 from the weak-inversion device alone needs W/L near 10^5, and V_GS,w then reaches about 0.02 V at 125 °C, so a diode-connected w leaves the subthreshold region.
     - Blocks the design
     - Device w runs about five e-folds below its specific current (W/L = 800). It is a source follower with its own cascode, so its drain stays far above its source. The ADA's width ratio and the doubled R_K' supply the rest of the PTAT term.
     - Own row ``w_drain_margin`` (core bench, at least 0.15 V at ff_hot), and the ``tc`` row at every corner.
   * - DR2
     - With a constant density ratio the ADA only adds a linear term, and with the same sign of T·ln T it doubles the curvature of V_1.
     - Misses tc
     - I_Q enters the V_1 side of the pair over a tail of I_P units, so the ADA's offset is concave where V_1 is convex. The ratio of the I_Q copy to the tail sets the size. The extractor's I_a carries a share of I_Q, which takes most of the bow out of V_1 first, so the ADA runs far from the end of its range.
     - Own row ``curvature`` (core bench, typical), and the ``tc`` and ``tc_stretch`` rows.
   * - DR3
     - I_D = V_E/R_D from a source follower puts no voltage across R_D, and loading the extractor moves V_E by 95 mV at 125 °C.
     - Blocks the design
     - I_D = V_GS,d/R_D from a two-transistor regulated follower biased at I_P, separate from the extractor, with an L = 0.25 µm output diode.
     - Own row ``follower_pm`` (sq bench, every corner), and the ``startup`` row.
   * - DR4
     - Trimming the 27 °C to 125 °C chord to zero tilts a 1.0 mV parabola to a 1.98 mV box.
     - Misses tc_stretch
     - The procedure trims the chord to the stored target S*, the typical corner's best-box chord.
     - Unit test ``test_chord_target_beats_zero_chord_on_a_parabola``, and the ``tc_stretch`` row.
   * - DR5
     - With R_P of 70 kΩ, I_P is 0.77 µA and the squarer's output falls to 0.46 µA at ss_cold.
     - Breaks the 0.5 µA rule
     - R_P is sized for about 0.93 µA at typical, and every probed branch of the core is at least 0.5 µA at ss_cold.
     - Own rows ``least_branch`` (core bench, ss_cold) and ``least_branch_range`` (every corner over −40 °C to 125 °C), and the ``idd`` row.
   * - DR6
     - The extractor stack in nfet_01v8 needs 1.64 V at ss and −40 °C.
     - Blocks the design
     - The extractor and device w are nfet_01v8_lvt.
     - The ``function`` and ``startup`` rows at ss_cold.
   * - DR7
     - A stability bench that breaks the loop at the ADA input removes the pole of the slope tree's resistance into the ADA's input capacitance.
     - ada_pm passes falsely
     - The ``ada_pm`` bench uses voltage and current injection at FB with the string and tree in place, at slope codes 0, 8 and 15. The slope tree's NMOS halves keep the worst path near 12 kΩ at ss_cold.
     - The ``ada_pm`` row at every corner.
   * - DR8
     - An open code pin floats near mid-rail, draws crowbar current and mixes taps.
     - Bad input
     - Every code pin has a long-channel pull toward its nominal code (0.1 µA to 0.3 µA when driven against it).
     - Own rows ``open_pins_level`` and ``open_pins_current`` (openpins bench, every corner).
   * - DR9
     - Counting 0.2 % steps from a +4.9 % error gives −0.345 %.
     - Misses vout_trim
     - The level code is solved from the tap ratio, then one last reading may move it by one.
     - Unit tests at +4.9 % and −5 %, and the ``vout_trim`` row.
   * - R1
     - Dividing I_P² by the CTAT current I_D makes I_Q rise by 2.2 from 27 °C to 125 °C where I_P² rises by 1.76, so the bias is not PTAT-squared and depends on the threshold of device d.
     - Misses tc at corners
     - The squarer divides by I_F = 0.8·I_P + 3 I_D units, which is flat within 1 % over temperature.
     - Own row ``iq_law`` (sq bench, typical, at most 5 %).
   * - R2
     - The corner shift of the untrimmed output (level code 14 at ss_cold_lowrc, 47 at ff_hot, against 32 at tt) adds to the mismatch spread (about 9 codes sigma), so some samples at the extreme corners need a level code past 0 or 63. At ff_hot, sample 11 clamps at 63 and is left 2.14 % off after trim. The I_Q share in the extractor adds the squarer's offset to V_1, estimated from the kit's mismatch coefficient at about 0.7 % sigma of VREF.
     - Misses vout_trim at corners
     - Not fixed yet. The mend is less mismatch into V_1 (more area in the squarer loop and the I_Q copies, or a smaller I_Q share) and less corner spread of V_C.
     - Own row ``vout_trim_corners`` (12 mismatch samples at ff_hot and ss_cold_lowrc), still missed and listed in ``signoff/pending``.
   * - R3
     - The half-I_Q branch (QN) that feeds the extractor's I_a had no current probe, and runs 0.53 µA at ss_cold. The 0.3·I_P leg of the I_a sink carries 0.16 µA at ss_cold.
     - Minor
     - The QN branch is probed. The rule is applied to each current path between the rails, and the I_a sink's two legs are parallel devices of one path (0.56 µA at ss_cold).
     - Own rows ``least_branch`` and ``least_branch_range``.
   * - R4
     - At ss, −40 °C and 1.62 V the cascode on device w has about 1 mV across it and sits in triode, so the supply reaches the drain of w. In an AC deck written for the review, V_1 rejects 35 dB at 1 kHz there against 62 dB at tt.
     - Minor
     - Not fixed. The cell's comment says so, and the rejection at VREF still meets its limit (40.9 dB at ss_cold).
     - The ``psrr`` row at every corner.
