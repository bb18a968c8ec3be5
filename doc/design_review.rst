Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and a second reading of the plan added one more case (R1). The change that feeds a share of I_Q into the extractor was reviewed in the same way, by a reviewer who had no part in it, and gave R2 to R4. The first cut as built was then reviewed with cases that the project had not run (DR10 to DR19), and the revised plan once more (DR20 to DR24). A third review ran the reference as a converter sees it (charge kicks, loads other than 10 pF, supply edges, power-up peaks) and gave DR25 to DR30, which this version covers, with figures from the clean-clone CI run at commit 931758d. DR31 to DR34 of the same review, on the mismatch, the resistor corner, the supply row at both temperature ends and the core bench, are covered by this version. DR35 and DR36 concern a power-down mode, which is not built yet. Each fault is listed with the case that shows it, its severity, the fix in this design and the test or run that covers it. The figures in the last column come from ``signoff run signoff/kusmo.toml`` unless another run is named.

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
     - Every code pin has a long-channel pull toward its nominal code (a few tenths of a microampere when driven against it).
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
     - Fixed with DR12. The cascode's gate comes from AD, the source of the a device's cascode, and w keeps 0.12 V to 0.23 V across it at every corner.
     - The ``psrr`` row at every corner and the own row ``psrr_supply_ends``.
   * - DR10
     - Over 40 mismatch draws at typical the untrimmed output spreads with a sigma of 2.5 % (12.9 level steps), so parts clamp the level code at typical and 7 % to 10 % of parts fail at the extreme corners.
     - Misses vout_trim
     - Each group's share was measured by turning its mismatch off (``make mismatch``), and area went where it paid: 4x4 stacks for the extractor's bias, 2x2 stacks of 40/4 for the I_w mirror, a stacked narrow side and loads in the ADA, a 600 µm wide buffer pair, and a larger squarer loop with cascoded copies. The sigma fell from 2.0 % to the figure in ``doc/mismatch.md``, above the 0.6 % aim, with the beta multiplier's mirror and the squarer's I_P copies as the largest shares left. Not fixed.
     - ``vout_trim``, own rows ``vout_trim_corners``, ``codes_inside`` and ``codes_inside_corners``, and the share table. The open rows are in ``signoff/pending``.
   * - DR11
     - ss_cold needs slope code 13.5 and ss_cold_lowrc 4.9 without mismatch, so a quarter of ss_cold parts clamp at 15.
     - Misses tc for some parts
     - The I_P copies' cascodes are 10/1, so the copies stay saturated at ss. R_K' is four units against R_K's three, the ADA's I_Q copy is 0.5 I_Q and I_b is 2.45 I_P, which together take the sheet resistance's pull out of the chord, and the slope step is 1.46 times its first length. The nominal parts need codes 7 (tt), 9 (ss_cold), 5 (ff_hot) and 6 (ss_cold_lowrc), and 12 samples at each extreme corner keep codes 3 to 10 with a sigma of about one step (``doc/attempts/codes_inside_corners-*.md``).
     - ``tc`` at every corner and the own row ``codes_inside_corners``, which stays open on the level code only.
   * - DR12
     - The cascode of w takes its gate from the extractor's top node and sits in triode below about 1.78 V at tt, so the trimmed output moves 0.43 % over the supply range.
     - Misses vout_trim at the other supply
     - The cascode is 40/1 with its gate on AD, two V_GS below the top node, so w keeps 0.12 V (ss_cold) to 0.23 V (ff_hot) across it. A gate on V_C was tried first and closed a second loop around the ADA (``doc/failures.md``).
     - Own rows ``supply_trimmed`` (trim bench, both supply ends at 27 °C after trim, every corner), ``psrr_supply_ends`` and ``w_drain_margin``.
   * - DR13
     - The PTAT cascode-bias leg carries 0.406 µA at ss_cold and is not probed.
     - Breaks the branch rule
     - The leg is a full 10/2 copy of I_P, and every leg between the rails is probed, the level string's included (its sign was corrected).
     - Own row ``least_branch_range`` with 22 legs.
   * - DR14
     - The slope tree's code-8 path is 1.58 MΩ at ss_cold because its nfet halves conduct in subthreshold at V_C.
     - Moves the FB pole, ada_pm
     - The nfet halves are nfet_01v8_lvt, 10 µm wide, and the path is 28 kΩ at ss_cold. The comment is corrected.
     - Own row ``ada_pm_mismatch`` (12 mismatch samples at ss_cold_lowrc) and ``ada_pm``.
   * - DR15
     - The sq bench opens the follower's loop on its own copy of the follower.
     - follower_pm can pass a wrong circuit
     - The follower is the leaf block kusmo_rf, which kusmo_sq instantiates with its loop-break ports tied and the bench wraps.
     - Own row ``follower_pm`` on the product's block.
   * - DR16
     - A 1 µs supply step of 0.36 V moves VREF by up to 77 mV for about 2 µs.
     - Observation
     - No change in this version. With the present core the step moves VREF by +144 mV at tt and +146 mV at ss_cold, back within 0.1 % 10.1 µs and 14.3 µs after the edge ends (``make curves`` at commit 6f1def8). The datasheet gives the response and the supply rejection from 10 Hz to 1 MHz at both supply ends, and tells the user to filter VDD where it can step.
     - ``make curves`` (bench ``supply_step``) and the sign-off's ``psrr`` runs at 1.62 V and 1.98 V, drawn in the datasheet.
   * - DR17
     - With slow ramps at 125 °C the start-up kick is nearly off and the loop starts on its own gain.
     - Observation
     - Start-up is shown for 1 µs (own row ``startup_fast`` at ss_cold and ff_hot), 10 µs (``startup``) and 10 ms ramps and after a 20 µs dip to 0 V (``make power``, outside CI, figures in the README).
     - Own row ``startup_fast`` and the ``power`` runs.
   * - DR18
     - Output noise of about 67 µV rms from 0.1 Hz to 10 Hz at tt.
     - Observation
     - No change. With the present circuit .noise gives 33.9 µV rms from 0.1 Hz to 10 Hz and 164.8 µV rms from 10 Hz to 1 MHz at tt, 28.2 to 43.2 µV rms and 131.1 to 214.2 µV rms over the four corners (``make curves`` at commit 6f1def8). The squarer's two I_P copies that feed its numerator give the largest shares at 1 kHz (about 11 % and 12 % of the noise power at tt). The datasheet gives the spectrum and both bands as an estimate from .noise.
     - ``make curves`` (bench ``noise``), drawn in the datasheet.
   * - DR19
     - Every trimmed curve rises about 0.9 mV from 105 °C to 125 °C.
     - Observation
     - The rise is the junction leakage of device w. Its 160 diffusions leak 17 nA at 125 °C (1.6 % of I_w), which the I_w mirror copies into R_K', so VREF rises 2.9 mV at 125 °C at fixed codes. The curvature settings rely on it. Without it the TC after trim at tt is 52.7 ppm/°C instead of 19.1, and at half and twice the leakage 26.8 and 39.2 ppm/°C. No change in this version (``doc/attempts/hot_end_rise-*.md``).
     - ``tc`` at every corner, and six swept mismatch samples at ff_hot (``signoff sim benches/drift.toml trim_drift --corner ff_hot --samples 6`` at commit 22dfb48), which rise 0.71 mV to 0.99 mV from 105 °C to 125 °C and give 12.2 ppm/°C to 23.3 ppm/°C after trim.
   * - DR20
     - With 1.5 steps of slope sigma, the corners still need codes from −1.1 to 19.5.
     - Parts clamp
     - The nominal corners need slope codes 5 to 9 around code 7, with the step 1.46 times as long, and the samples' slope sigma is 0.9 to 1.0 steps (see DR11).
     - ``codes_inside_corners``, whose slope codes stay inside at every corner and sample. The row is open on the level code (DR21).
   * - DR21
     - At its chosen slope code ss_cold_lowrc sits 18 level steps low, and 18 + 4 × 3.75 steps passes the 32 steps below code 32.
     - Parts clamp
     - Not fixed. The corners need level codes from 12 (ss_cold_lowrc) to 53 (ff_hot) without mismatch, and the mismatch sigma is 8.6 mV, above 3 steps.
     - ``codes_inside`` and ``codes_inside_corners``, open.
   * - DR22
     - V_C moves 3.7 mV from 1.62 V to 1.98 V while VBN moves 0.35 mV.
     - New supply row fails
     - A node-by-node sweep found three paths, all drains on VDD: the PTAT copy to VBN, the a device and the ADA's input pair. Each is cascoded. A second sweep at ss_cold_lowrc found the I_w mirror, whose copies to V1 and NW saw the supply on their drains while the diode did not. The mirror now has wide-swing cascodes on every device, gated from VBP, and the trimmed output moves 0.045 % (tt, ss_cold, ff_hot, core extracted) to 0.088 % (ss_cold_lowrc) over the supply at 27 °C.
     - Own row ``supply_trimmed`` at every corner.
   * - DR23
     - At sizes for its share, the ADA's wide side loads the Miller node and the margin falls to 36.6° at ss_cold_lowrc.
     - ada_pm
     - Both drains of the pair are cascoded from the extractor's top node, which also cut a supply path (DR22). The nulling resistor was then shortened from 80 µm to 60 µm, so the loop crosses over on the Miller slope and not on the resistor's plateau, where the margin followed the spread of the input branch current. When the ADA's I_Q copy fell to 0.5 I_Q for the slope codes (DR11), the Miller capacitor grew to four 28 µm units. The nominal margin is 86.7° or more at every corner, and 12 samples of each of two draws at ss_cold_lowrc hold 78.7° and 82.1° four sigma below their means (``signoff sim signoff/kusmo.toml ada_pm --corner ss_cold_lowrc --samples 12``, with and without ``--seed 7``, at commit bdf6ea3).
     - ``ada_pm`` and own row ``ada_pm_mismatch``.
   * - DR24
     - The kit's Magic generator draws at most 30 µm of MIM a side and only warns.
     - LVS
     - Every MIM capacitor of the core is four 28 µm units, in the schematic and the layout, and the script stops on any generator message.
     - The core's LVS and ``tc_extracted`` in ``signoff/kusmo_core.toml``.
   * - DR25
     - A discharged 10 pF meeting VREF through 100 Ω dropped VREF 244 mV, and the class-A pull-up of 2·I_P took 13.6 µs (tt) to 21 µs (ss_cold) to bring it back within 0.1 %.
     - Converter unusable above a few kS/s
     - VREF is driven by an NMOS source follower, drain on VDD and gate on the first stage's output, with a sink of five mirror units on the pair's diode side, so the output sources and sinks far more than its quiescent current. The loop senses VREF through 8 MΩ below about 1.8 kHz and a replica follower through 11 pF above it, so the kick never winds up the loop and the follower alone recovers it. The dip is 168 mV to 186 mV, and VREF is back within 0.1 % of its level before the kick after 0.86 µs to 1.19 µs, 0.14 mV to 0.26 mV above that level.
     - Own row ``kick_settle`` at every corner, with the dip and the time to 122 µV printed.
   * - DR26
     - The buffer's margin was 43° into 1 pF and 32° to 42° into 100 pF, and its bench fed it from 50 kΩ instead of the level tap.
     - Ringing in use
     - The loop's fast path runs through the replica, whose load is fixed, so the margin no longer depends on the load on VREF. Both buffer benches feed the buffer from level tap 32 through the filter and break the loop between FB and INN with voltage and current injection. The margin is 95.3° to 99.1° from 1 pF to 20 pF at every corner.
     - Locked row ``buffer_pm`` with the real source, and own row ``buffer_pm_load`` (least of 1 pF, 10 pF and 20 pF) at every corner.
   * - DR27
     - A 0.36 V supply step in 1 µs railed the ADA's first stage through its Miller capacitor, swung V_C by +572 mV and −759 mV and VREF by +144 mV, and the rejection fell to 11 dB near 400 kHz.
     - Supply edges reach the converter
     - The ADA's compensation capacitor returns from V_C to the source of its OUTA-side drain cascode, the output devices are low-threshold ones, and the cascode gates take the extractor's top node through an RC filter. The level tap's filter and the buffer's 11 pF at NB take the rest. The step moves VREF 1.5 mV to 2.0 mV, and the least rejection from 10 Hz to 1 MHz is 40.2 dB.
     - Own rows ``step_rise_peak`` and ``step_fall_peak`` (at most 25 mV) and ``psrr_band`` (at least 30 dB at 1.62 V and 1.98 V) at every corner.
   * - DR28
     - At power-up the kick held VBP near 0 V, the buffer's pull-up ran at ten times its current, VL floated and the ADA railed, so VREF peaked at 0.84 V to 1.35 V.
     - Overstress of the converter
     - The buffer's PMOS sources and its start-up timer take VBP through a 1 MΩ and 3.6 pF filter whose capacitor returns to VDD, so the kick never reaches them, and the buffer starts only once its tail current is there. VREF follows the filtered tap through the follower, whose gate the loop holds. VREF peaks at 0.474 V to 0.522 V after a 10 µs ramp and 0.474 V to 0.530 V after a 1 µs ramp. V_C still overshoots by up to 0.43 V at ss_cold_lowrc during the ramp, which the filter keeps from VREF.
     - Own rows ``powerup_peak`` and ``powerup_peak_fast`` (at most 0.55 V) at every corner, and the ``startup`` and ``startup_fast`` rows.
   * - DR29
     - A class-AB PMOS pull-up driven from a VSS-referred first stage puts the whole supply ripple across its V_SG above crossover.
     - Loses the supply rejection
     - The pull-up is an NMOS follower whose drain is on VDD and whose gate node NB is referred to VSS through the mirror and an 11 pF capacitor to VSS. No compensation capacitor returns to VDD. The follower's drain overlap is the remaining path, about 40 dB down at 1 MHz.
     - The rows of DR25 and DR27.
   * - DR30
     - A single filter time constant cannot give 60 µV rms of noise and the 50 µs start-up.
     - Misses start-up
     - The filter between the level tap and the buffer is 0.7 MΩ into 16 pF, bypassed by a switch while the buffer's start-up timer runs, which ends once V_C and VREF have settled, and the buffer's feedback network is bypassed by the same signal. The noise from 10 Hz to 1 MHz fell from 165 µV to 64.5 µV rms at tt. The binding noise row waits for the larger devices of the mismatch work.
     - The ``startup`` rows with the filter in place, and the stretch row ``noise_wide_band`` at tt (an estimate from .noise).
   * - DR31
     - The ADA's drain cascodes kept 1 mV to 2 mV across the devices below them at ss, −40 °C, 1.62 V, so the untrimmed output moved 0.130 % (ss_cold) and 0.165 % (ss_cold_lowrc) from 1.62 V to 1.98 V at −40 °C, and the supply row read only at 27 °C.
     - Misses the supply row where the part is used
     - The ADA's mirror load is made of low-threshold units, which lift DA by about 0.5 V, so the DA-side cascode keeps 0.20 V and the FB-side input 0.44 V there. The trim bench reads the trimmed part's supply change at −40 °C and 125 °C as well as at 27 °C.
     - Own rows ``supply_trimmed_cold`` and ``supply_trimmed_hot`` at every corner, beside the locked ``supply_trimmed``.
   * - DR32
     - Single 10/2 current copies at g_m/I_D of 16 to 21 each erred by 2 % or more, and the untrimmed output's mismatch sigma was 1.1 % to 1.5 %.
     - Parts clamp their level code
     - Every I_P copy, the VBN and VBD diodes with their copies and the follower mirror's units are 4x4 stacks of their unit, each level one four-finger device, so that every copy keeps its ratio. The translinear loop's units have four fingers, the core's I_Q copies and the extractor's a and b devices four times their area, and the ADA's tail, sink and FB-side input are 4x4 stacks. The I_w mirror stays a 2x2 stack, because a 4x4 one slowed its gate node so much that VREF overshot at power-up.
     - Own row ``mismatch_sigma`` (at most 2.5 mV over 30 samples at tt), and the no-clamp rows.
   * - DR33
     - The level budget left out the fast corner with high resistance, where the trim used level code 59.
     - Parts clamp their level code
     - ff_hot_highrc is a corner of the sign-off, and the level string is centred on the four crossings. The sheet resistance still moves the untrimmed output by 11.8 mV at tt, because the extractor's overdrive term grows with the bias currents. Balancing the extractor nulls it but takes 21 mV from the output's rise between 27 °C and 125 °C, which only the squarer's divisor could return, at the cost of the I_Q law and the curvature (``doc/attempts/codes_inside_corners-5.md`` and ``-6.md``).
     - ``vout_trim_corners`` and ``codes_inside_corners`` at ss_cold, ff_hot, ss_cold_lowrc and ff_hot_highrc.
   * - DR34
     - The core bench probed flattened names of the extracted core and gave no operating point with ``--schematic``.
     - No schematic check of the core
     - The core bench reads the core only through its ports and top-level nets, and takes every inner figure from a replica of the core's leaves on the same VBP, VBN and IQ (``benches/core_replica.spice``, typed out from the schematic by ``make core-replica``).
     - ``make core-views`` runs the core bench on both views.
