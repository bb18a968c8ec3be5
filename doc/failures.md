# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix that was kept. The figures in an entry come from the single-bench runs (`signoff sim`) made while it was mended, at the corner that the entry names, or from the 30-sample run of the trim bench where it says so.

## First-order balance out of trim range

With V_1 = 2·V_E − V_GS,w the core output V_C drifted by −0.39 mV/°C (about −620 ppm/°C) at slope code 8, far beyond the slope code's reach. The extractor output V_E falls by 0.62 mV/°C, which is less than a threshold voltage's drift, so the PTAT part V_E − V_GS,w was too small. R_K' was made two R_K units (V_1 = 3·V_E − 2·V_GS,w) and the ADA's width ratio was raised from 30 to 115, which brings the untrimmed drift at code 8 inside the slope range.

## The ADA added curvature with a PTAT bias

In an early run the ADA's I_Q side was fed from an I_P copy, so its density ratio was constant and its offset added a convex term to a convex V_1. With the real PTAT-squared current the ratio falls with temperature and the term turns concave. The curvature is set by the ratio x = I_Qc/I_T of the injected I_Q copy to the tail, and it grows sharply as x nears 1.

## ADA phase margin of 44°

The Miller capacitor alone left a right-half-plane zero near the 1.5 MHz crossover. A res_high_po of about 40 kΩ in series with the capacitor moves the zero into the left half plane, and the margin at typical rose to 86°.

## Supply rejection of 31 dB

Device w is a source follower whose drain sat on a PMOS diode, so its drain followed VDD and drain-induced barrier lowering moved I_w. A cascode from the extractor's top node now holds the drain of w, and the rejection at typical rose by 3.4 dB. Note that V_1 = 3·V_E − 2·V_GS,w multiplies any ripple on V_E by three.

## Slope step too small, level moved by the slope code

The first slope string gave 7.8 ppm/°C a step, so ±7 steps could not cover the untrimmed spread. The I_D copies on VBD also carry about 1.24 times I_P at 27 °C, so ΔI was −0.3 µA there and the slope code shifted the level. The string unit was doubled to about 4.2 kΩ and the I_D copy in the slope block is 7.6/10 of a unit.

## Short-channel I_D mirror

The regulated follower's L = 0.25 µm output diode sits at about 0.83 V while its copies sit near 1.3 V, so the copies carry 1.2 times the follower's current and the ratio grows with temperature. Cascodes on the copies over-corrected. The copies were left plain and R_D and the I_F weights were set by simulating the copies themselves.

## Width-dependent model bins

I_D copies for I_F of different widths (4.5 µm, 5 µm and 6 µm at L = 0.25 µm) drifted differently over temperature because the pfet model bins change with width. The diode and every copy are now repeated w = 2 µm units, and the I_F drift fell from 4 % to 0.7 %.

## Weak regulating device in the squarer

An nfet_01v8 of W/L = 1/4 holding the squarer's common source node pushed its gate to 1.57 V and starved the I_F copies (5.5 % drift). An nfet_01v8_lvt of W/L = 10/1 in triode holds that gate near 0.5 V.

## Model range of long pull devices

An nfet_01v8 at exactly L = 20 µm, the edge of the binned range, gave a NaN operating point at ss_cold with two or more in series. The pin pulls use L = 18 µm.

## Leaky code inverters

Minimum-length code inverters leaked about 1.45 µA in total at ff_hot. Their channels are now 1 µm long because the code lines are static.

## Simulator conductance across the trees

ngspice's default gmin of 1e-12 S across every tree junction pulled about 0.2 nA out of the 1 MΩ level string, which read as a 60 ppm error in every tap ratio. Every simulation sets gmin = 1e-15 through the sign-off configuration.

## ADA input branch starved at 125 °C

With the I_Q copy at 23.75/10 of a unit the ADA left 2.1 mV of curvature on V_C at typical, but its input branch carries I_A = (I_T − I_Qc)/2, which fell to 0.26 µA at 125 °C. In the 30-sample mismatch run of the trim bench one sample lost that branch at 125 °C and its output fell to 33 mV, so its codes were wrong. Near x = I_Qc/I_T = 1 the offset also grows so steeply that a few percent of mismatch in x moved V_C by about 10 mV at 125 °C, and many samples needed slope codes past the end of the range. A smaller copy alone traded this for curvature (5.6 mV box on V_C with the copy at 22/10), because the ADA was cancelling an 11.8 mV bow of V_1 by itself. The fix was to take the bow out of V_1 (next entry), after which the copy is 12.5/10 of a unit over a four-unit tail and x stays near 0.5 at 27 °C.

## Convex bow of V_1 from the extractor

Each gate-source voltage in the extractor runs in moderate inversion under a PTAT bias and bows by about −4 mV over −40 °C to 125 °C, while the model's threshold voltage is linear. V_E = 2·V_GS,b − V_GS,a keeps one such bow, and V_1 = 3·V_E − 2·V_GS,w triples it, so V_1 had an 11.8 mV box. The ratio I_a : I_b alone moved the box only between 9.9 mV and 11.8 mV. I_a is now 0.3·I_P plus 0.4·I_Q, so it rises faster with temperature than I_b (2.2·I_P), and V_1's box fell to 1.8 mV at typical.

## Output spread over the mismatch run

The untrimmed output spread by about 2.8 % sigma over the mismatch run, so one sample needed level code 63 and missed the trimmed-output limit. Switching off each group's mismatch term in turn, over 30 samples of an operating-point bench at typical, showed the I_w mirror and its return at VE as the largest shares (about 14 mV each of V_C), because a copy error of I_w reaches V_1 through 2·R_K, followed by the squarer's short devices and the I_a sink. The I_w mirror is now made of 2x2 stacks of w = 20 µm, l = 4 µm (16 times the area), and the extractor's a device, I_b source and I_a sinks are 2x2 stacks of their units. Sigma(V_C) fell to about 1.8 % of V_C in a 30-sample run of an operating-point bench at typical, and the trimmed output of the 30 samples in the trim bench stayed within 0.10 %.

## Zero state at the DC operating point

The beta multiplier's start-up kick is a MIM capacitor, which does nothing at DC, so an operating point can land in the zero-current state. Every bench that starts from an operating point sets `.nodeset v(xdut.vbn)=0.45`. The start-up itself is shown only by the transient of the `startup` bench.

## Code 15 of the ADA loop bench was code 8

The `ada_pm` bench set code 15 with one `alterparam` call that named four parameters. ngspice applied only the first, so the loop at code 15 was the loop at code 8 and gave the same margin. Each parameter now has its own call, and code 15 shows 73.4° against 76.2° at code 8 at typical.

## ADA phase margin of 49° at ss_cold

After the retune for the extractor's I_Q share, and once the loop bench really set code 15, the ADA's margin at ss_cold was 49.0° at code 15 and 50.7° at code 8. The nulling resistor left the zero too high at the slow corner. A 60 µm resistor and a 36 µm square Miller capacitor gave 70.5° at ss_cold, but the crossing of slow transistors with low resistance (ss, −40 °C, 1.62 V, low R and C) then gave 48.9°, because the low-resistance corner shrinks the nulling resistor while the slow transistors keep the second pole low. The resistor is now 80 µm long and the capacitor 40 µm square, which gives 63.5° at that crossing, and the crossing is a corner of the sign-off configuration.

## Follower branch under 0.5 µA at a crossing

The crossing run at ff, 125 °C and 1.98 V with high resistance put the regulated follower's branch, which carries I_D = V_GS,d/R_D, at 0.4955 µA. R_D was shortened from 558 µm to 536 µm, and the branch now carries 0.516 µA there. The level string's top was raised to 335 units for the 6 mV higher V_C, and the chord target was characterised again. The `sq` bench holds its own copy of the follower to open the loop, and it refused to measure until that copy's R_D was changed too.

## Level code range at the extreme corners (open)

The untrimmed output moves by +15 level codes at ff_hot and −18 at ss_cold_lowrc, and the mismatch spread at typical covers level codes 15 to 58. Together they exceed the 6-bit range, so sample 11 at ff_hot clamps at code 63 and is left 2.14 % off after trim (`signoff run signoff/kusmo.toml`, row `vout_trim_corners`). This is not fixed. The mend is less mismatch into V_1, from the squarer loop and the I_Q copies above all, and less corner spread of V_C. The row is listed in `signoff/pending`.

## Stacked copies against a single diode moved the chord

The extractor's bias sources were first made larger as copies of another length (l=4 against the l=2 diode), and then as series stacks of the unit against a single-unit diode in the beta multiplier. Each version changed the copy ratio over temperature and moved the 27 °C to 125 °C chord by up to 11 mV, about 20 slope steps, and a 4x4 stack of the bias sources raised the curvature box at tt from 0.93 mV to 2.03 mV. Every copy now keeps the diode's unit geometry, the stacks stay, and the I_a mix was scanned again for the curvature (1.04 mV at tt).

## The cascode of w on V_C closed a second loop

With the cascode's gate on V_C, the cascode stayed saturated at 1.62 V, but a change of V_C reached V_1 through the drain of w and the ADA's own gain, a positive loop beside the main one. The `ada_pm` bench, which opens only the loop at FB, then read a low-frequency phase of 180° and refused to give a margin. The gate now comes from AD, the source of a wide cascode on the a device, which follows the extractor's top node and no node of the loop.

## V_C followed the supply through drains on VDD

After the cascode of w was fixed, V_C still moved 5.5 mV from 1.62 V to 1.98 V at tt (0.63 % at VREF). A node-by-node sweep showed three paths: the beta multiplier's copy to VBN had its drain on the supply, the a device's drain sat on VDD (V_GS,a fell 0.8 mV through DIBL), and the drains of the ADA's input pair followed the supply through the load mirror (1.9 mV of offset). A low-threshold cascode on the PTAT copy, a cascode on the a device and drain cascodes on both sides of the ADA pair took the untrimmed change at 27 °C to 0.118 % at tt, 0.144 % at ss_cold and 0.097 % at ff_hot (`signoff sim signoff/kusmo.toml supply`).

## The level-string leg read the slope current with the wrong sign

The core bench's level-string leg subtracted the slope string's net current where it adds to V_C, so the leg read 0.03 µA at 125 °C and failed the branch row. The level string carries 0.68 µA to 0.70 µA over temperature at tt, and the sign is corrected.

## Shared diffusions halved the junction of w

The first layout drew device w as cells of 20 fingers with shared diffusions. The extracted drain junction was about half of the netlist's, and its leakage moved V_1 by −3.4 mV at 125 °C, which took the TC at tt from 41.8 ppm/°C to 68.4 ppm/°C. Every unit of w now has its own drain and source diffusion.

## Squarer cascodes moved the temperature shape of VBD and I_F

The short l=0.25 copies of I_D carried a current boost from their higher drain voltage that grew with temperature. Exact cascoded copies lost it, so the VBD current fell ×0.85 from 27 °C to 125 °C instead of ×0.916 and I_F drifted 6 %. VBD and I_F are now mixes of I_D and I_P refitted over −40 °C to 125 °C, and the fraction of I_P is a series stack of five 10/2 units, because a narrow copy (w=2.26) falls in another model bin and gave 0.33 µA instead of 0.2 µA.

## A replica read a node that the extracted core does not have

The core bench holds replica devices at the voltages of the drawn ones. The replica of the a device read `xdut.xcore.xvtx_ad`, but that node is a port of the extractor and carries the core's own name VA in the flat netlist. ngspice made a new floating node of it, the operating point failed, and the core bench gave no value in the full sign-off run at commit a2b7711. The replica now reads `xdut.xcore.va`.

## The trim bench spent most of its time re-reading the kit

Each code change and each supply change was an `alterparam` followed by `reset`, which re-reads the whole kit, and a trim run took several minutes. The bench now alters the code and supply sources in place, with identical figures at tt and ss_cold. A trim run still takes about 4 minutes with the larger circuit, so the sign-off with its 70 trim runs is longer than the 30-minute aim.

## Every sweep point restarted from gmin stepping

A trim run still took about 3 minutes after the kit was no longer re-read, because ngspice solved every point of a temperature or supply sweep of the whole reference from zero by dynamic gmin stepping (about 1,000 Newton iterations a point), even with steps of 1 nV. Small decks showed the cause. Newton iteration from the previous point fails once certain diode-connected devices sit inside a loop (the beta multiplier's cascode-bias diode w=1 l=4, the low-threshold cascodes of the squarer's output diode), and a shunt of 1 nS on each node, or any change of those devices, restores continuation. Neither is acceptable in the product, and source stepping lands the whole reference in a wrong state. So the trim bench now reads each point as a lone operating point at its temperature (the same solution, to the printed digit, at tt sample 1), takes a repeated reading once, and sweeps the trimmed part over temperature only on the nominal part, where the drift rows are judged. A mismatch run takes 42 s instead of 190 s. `make drift` sweeps every sample outside the sign-off.

## The I_w copies followed the supply

The trimmed output still moved 0.1506 % from 1.62 V to 1.98 V at ss_cold_lowrc, over the 0.15 % limit. A node-by-node sweep of that corner at the trimmed codes showed V1 moving 1.3 mV. About 0.5 mV of it came from the I_w mirror, whose copies to V1 and NW had their drains on nodes that stay put while their sources follow VDD, so their drain-source voltage grew by the whole supply step against a diode that saw none of it. The rest came through V_E, whose I_w return is one of those copies. Every device of the mirror now has a low-threshold cascode gated from VBP, the diode's included, so all sit at the same drain voltage about 0.5 V below VDD. The trimmed output moves 0.045 % at tt, ss_cold and ff_hot with the core extracted, and 0.088 % at ss_cold_lowrc. The remaining path is the extractor's I_b source, whose 4x4 stack has only 0.33 V across it at 1.62 V.

## ADA margin followed the input branch current

At ss_cold_lowrc the 12 mismatch samples of the ADA loop gave 53.25° to 67.72° with a sigma of 4.28° (`signoff sim signoff/kusmo.toml ada_pm --corner ss_cold_lowrc --samples 12` at commit 22dfb48), so four sigma below the mean fell to 44°. The margin and the crossover moved together (correlation −0.92 at code 15). The resistor, the capacitors and the output stage were ruled out first: R_Z (w = 0.35 µm, l = 80 µm) has a mismatch sigma of about 0.4 %, and the output device's gm was 20.7 µS in the worst sample against 20.6 µS in the best. What moved was the input branch. The narrow side carries I_A = (I_T − I_Qc)/2, a difference of two currents, so a 12 % higher tail and an 8 % lower I_Q copy in sample 7 gave 29 % more I_A than in sample 4 (1.25 µA against 0.97 µA), and the crossover rose from 2258 kHz to 2975 kHz.

In a Miller loop the crossover gm1·β/C_C moves in proportion to gm1, but that costs little margin while it stays below the zero and the second pole. Here it did not stay there. Above the zero the compensation branch is R_Z alone, so the loop gain levels off near gm1·R_Z·β, which was only about 2 dB in sample 7 between 1 MHz and 2 MHz. The loop crossed 0 dB on that plateau, where a small change of gm1 moves the crossover far toward the poles at OUTA and VC. One and a half times the capacitance, tried on a scratch copy of the extracted netlist, moved the crossover of sample 7 at code 8 only from 3446 kHz to 3387 kHz, which confirmed it. With R_Z at 60 µm the plateau lies 2.5 dB lower, the crossover of every sample falls to 1.5 MHz to 2.0 MHz at code 15, before the poles at OUTA and VC turn the phase, and the margin of the same samples runs from 65.08° to 70.8° (sigma 1.53°), although their crossover still spreads by 7.7 %.

The 80 µm resistor was chosen (attempt 2) before the drain cascodes of DR23 took the wide side's drain off the Miller node.

## Slope codes spread by the sheet resistance

Once the I_P copies stayed saturated, the nominal parts needed slope codes 1 (ff_hot) to 10 (ss_cold), and most of that spread lay between ss_cold and ss_cold_lowrc, which differ only in the resistor corner. Every bias current follows the sheet resistance, and the untrimmed chord follows the current density of device w (whose V_GS,w entered V_1 twice) and of the extractor. Any one size moved every corner's code by nearly the same amount, so none of them narrowed the spread. R_K' is now four units against R_K's three, which takes weight off V_GS,w, the ADA's I_Q copy is 0.5 I_Q, which gives its offset more PTAT, and I_b is 2.45 I_P, so V_E keeps an overdrive term that drifts against w. With a slope step 1.46 times as long the corners need codes 5 to 9 (`signoff sim signoff/kusmo.toml trim`, in the second and third attempts at the corners' slope codes).

## Resistor pin lines on a row's segment

With R_K and R_K' drawn as shorter units, the layout script put the strips' lower pin lines at the height of a metal4 segment of V_C in the transistor rows and stopped on its own crossing check. The lower lines now form one block below the longest strip, which moves down past every metal4 segment of the rows.

## ADA margin after the smaller I_Q copy

With the ADA's I_Q copy at 0.5 I_Q and the 8.6 kΩ slope unit, the ADA's least margin over slope codes 0, 8 and 15 fell to 57.0° at tt and 56.4° at ss_cold_lowrc (`signoff sim signoff/kusmo.toml ada_pm`). Code 0, which has no string in its path, lost about 3° at tt, and codes 8 and 15 lost another 9° to the longer string at FB. Doubling the string's current sources and halving the unit made it worse (54.0° at tt), because the string end then loads V_C more. The Miller capacitor is now four 28 µm units instead of 20 µm, which gives 68.7° at tt and 70.5° at ss_cold_lowrc with the 80 µm nulling resistor. Combined with the 60 µm resistor of the entry above, the margins are those of the ADA rows in the README.

## Untrimmed output under the function row at ff_hot

The level string's top was first set so that the typical corner reads as before at level code 32 (298 units). The untrimmed output at ff_hot then fell to 0.4711 V, under the 0.472 V of the function row, because V_C spreads a little more between corners than before. At 294 units it is 0.4734 V at ff_hot and 0.5213 V at ss_cold_lowrc (`signoff sim signoff/kusmo.toml startup`).

## Model error at the slope code's far end

The first model took V_C at the nominal slope code from the core with only the slope string on V_C, and the slope term as k_s·R_s·ΔI with ΔI measured at the nominal string voltage. It missed the transistors by 0.27 mV (tt) to 0.39 mV (ss_cold_lowrc), largest at slope code 15 near 110 °C and about 0.1 mV to 0.2 mV at every code at −40 °C (`signoff sim signoff/kusmo.toml model`, all four corners). At code 15 the string's top sits 7 steps lower than at code 8, and the output conductance of the ΔI sources (about 0.2 µS) raises ΔI by about 2 %. The model now holds FB at its nominal level and corrects ΔI by that conductance, which the bench measures on a second copy of the string held 50 mV lower. The core's fit now also carries the level string as its load, as in the reference. The largest error fell to 0.04 mV to 0.08 mV at the same corners.

## Model bench on a mismatch sample

Run on three mismatch samples at tt (a scratch row with `samples = 3`, `--seed 7`), the model bench stopped on two of them, because the conductance of the ΔI sources came out negative, and missed by 4.08 mV on the third. The conductance was taken from two copies of the slope string, whose mismatch between them is far larger than the 50 mV change it measures, and every block deck draws its mismatch for its own devices, not for those of the whole reference. The conductance is now taken from the one string, swept a second time with V_C 50 mV lower. The model describes the nominal part of a corner, and the bench stops with an error on a mismatch sample.

## Buffer wound up on a charge kick

A discharged 10 pF meeting VREF through 100 Ω takes 5 pC, and charge sharing drops VREF by about 180 mV whatever the buffer does. The first class-AB buffer, with an NMOS follower as its pull-up behind two gain stages, brought VREF back in 0.4 µs but then overshot by 10 mV to 16 mV and needed 2.3 µs to 4.3 µs to come within 0.1 % (buffer-alone decks at every corner). A single gain stage driving the follower directly, with more follower current, reached 1.3 µs to 2.1 µs. The cause is the loop's integrator. The error that the dip leaves, about 8 mV·µs to 17 mV·µs, winds up the dominant-pole node, and an integrating loop must return the same area as overshoot before it settles, so the overshoot's size and decay are set by the loop's bandwidth, which the follower's pole at 20 pF holds near 300 kHz at 2 µA to 4 µA. The loop now senses VREF through a 4 MΩ and 11 pF network (8 MΩ since, see below) and takes its fast feedback from a replica follower, two fifths of the output follower, whose small fixed load the kick never reaches. The output follower alone recovers the kick, in 0.8 µs to 1.0 µs, and the loop's margin no longer depends on the load.

## Net name shared by two loops

The top level first named the buffer's feedback node FB, which is also the core amplifier's feedback input from the slope string. The two loops were joined, and VREF settled at 7 mV after power-up. The buffer's node is now BFB, and the buffer's benches use their own name for it as well.

## Loop break at a high-impedance node

With the buffer's feedback taken through the 4 MΩ network, the loop was first broken between FB and INN with the large inductor and capacitor used before. The loop gain came out noisy at ss_cold and ss_cold_lowrc, with single points at −1 + 0j and margins of 0° and −360°, because FB is a high-impedance node at low frequency and the break's element values span more than double precision there. The buffer's benches now break the loop with voltage and current injection, as the core amplifier's bench does.

## Start-up timer cut short by the kick

The filter's bypass timer first took its gate from VBP. The start-up kick pulls VBP to VSS for about 2 µs, so the timer ran at several times its current and opened the bypass after 5 µs to 9 µs, long before V_C settled. A kick made weak enough to spare the timer released before the beta multiplier's own loop had taken over, and the multiplier then fell back toward its zero-current state and took 30 µs to 40 µs to rise again at ss_cold after a 1 µs ramp. The original kick is kept. The timer now sits in the buffer and takes its gate from the buffer's filtered bias VBF, which the kick reaches only through its 3.6 µs time constant.

## Slow tail after start-up

With the replica feedback in place, VREF and the replica leave start-up a few mV apart, and the 44 µs network of that version then took some 200 µs to remove the difference, so the 1 % start-up time at ss_cold after a 1 µs ramp was 46 µs to 61 µs (`signoff sim signoff/kusmo.toml startup_fast`). A switch now ties FB to VREF while the start-up timer runs, so the loop starts as a plain follower and the network takes over once VREF has settled.

## Follower drain overlap and the buffer's rejection

The output follower's drain sits on VDD, so its overlap capacitance couples the supply into its gate NB. With 3.6 pF on NB the buffer alone rejected only 34 dB near 1 MHz (buffer-alone deck at every corner). NB now carries six MIM units, 11 pF, and the buffer alone rejects 40 dB to 42 dB over 10 Hz to 1 MHz. Longer followers were worse, because their larger overlap outweighed their lower drain conductance.

## Core amplifier's output followed the supply

The ADA's PMOS output stage took its gate from OUTA, and its Miller capacitor tied OUTA to V_C above the loop's crossover, so a supply edge fell across the output devices' V_SG. V_C's rejection was 3.4 dB to 6.5 dB at 1 MHz, and a 0.36 V step in 1 µs swung V_C by +565 mV and −844 mV. The compensation capacitor now returns from V_C to OAC, the source of the OUTA-side drain cascode, so OUTA follows VDD through the output devices' gate capacitance. Three failures were met on the way:

- With the regular-threshold output devices OUTA sat only about 0.2 V above the pair's tail, the cascode was in triode at 1.62 V and the compensation acted as plain Miller compensation with no zero, at 22° to 27° of margin at ss_cold and ss_cold_lowrc. The output devices are now low-threshold ones, which lift OUTA about 0.5 V.
- The 60 µm nulling resistor kept in series with the new capacitor made the path resistive above 75 kHz, and the loop gain flattened at +6 dB (−19° of margin at tt). The resistor was dropped.
- The cascode gates took the extractor's top node, which carries about −23 dB of supply ripple at 1 MHz, into OAC. They now take it through a 60 µm resistor and one MIM unit. A capacitor from OUTA to VDD, tried as well, lowered the rejection at 1 MHz from 32 dB to 23 dB and was not kept.

The core bench reads the ADA's output leg from a replica device, which must be of the same type as the output devices, or that leg reads almost nothing.

## Kick judged against the end of its record

The kick bench first measured the 0.1 % band about VREF's value at the end of its 12 µs record. With the buffer's feedback network at 44 µs that value was itself 0.31 mV to 0.55 mV above VREF's level before the kick, because the dip's area, 15 mV·µs to 25 mV·µs, drags FB down through the network and the loop returns it to VREF (clean-clone CI run at commit 275dd21, whose kick times of 1.13 µs to 1.56 µs were taken that way). A converter calibrated to the idle level would have seen VREF outside 0.1 % at ff_hot for tens of microseconds. The bench now takes the band about the level before the kick and prints the shift, and the network is 8 MΩ into 11 pF (88 µs), which halves the shift.

## Model error from the buffer's input level

With the follower buffer the model missed the transistors by 0.77 mV to 1.31 mV, largest at level 0 and slope 15 at 125 °C (`signoff run signoff/kusmo.toml` at commit 8dee65e). The buffer's offset changed with its input level by −10 mV a volt at tt and −20 mV a volt at ff_hot, because the input pair's drains sit at different voltages, one at the mirror's diode and one at the follower's gate, which follows VREF, and the 0.5 µm pair's drain-induced barrier lowering turns that difference into offset. The model took the offset at one level only. A longer pair halved the effect but left the tail source without headroom at ss_cold, so the model now carries the offset's change with V_L, fitted from a second buffer sweep 50 mV lower, and misses by 0.11 mV to 0.33 mV.

## Power-up peak from V_C's overshoot

V_C overshoots by up to 0.43 V during the supply ramp at ss_cold_lowrc, and with 11 pF in the filter the bypassed filter passed enough of it that VREF peaked at 0.5505 V after a 10 µs ramp, over the 0.55 V allowed (`signoff sim signoff/kusmo.toml startup`). The filter capacitor is now nine MIM units, 16 pF, and VREF peaks at 0.522 V (10 µs ramp) and 0.530 V (1 µs ramp) there. V_C's overshoot itself is not removed.

## Kick recovery at the fast, high-resistance crossing

With four sink units the follower carried twice the tail's half, and the kick recovered within 0.1 % in 1.06 µs to 1.47 µs at the sign-off's corners but 1.91 µs at ff_hot_highrc (`signoff sim benches/crossings.toml kick`), where the high sheet resistance lowers I_P and with it the follower's current. The sink is now five units and the follower fifteen, and the same crossing recovers in 1.55 µs, for 0.4 µA more supply current at typical.

## Core bench without an operating point on the schematic

The core bench read the core's inner nets by their flattened names in the extracted netlist (`xdut.xcore.xada_da`), which do not exist in the schematic, so with `--schematic` its probes floated and the run gave no operating point. The bench now reads the core only through its ports and the top-level nets, and every inner figure comes from a replica of the core's leaves on the same VBP, VBN and IQ (`benches/core_replica.spice`, typed out from the schematic by `make core-replica`). The replica amplifier follows its own output, so its input stage sits where the core's loop holds it. `make core-views` runs the bench on both views, which gave the same figures at tt (w_vds_v 0.16212 V, box_vref_mv 0.7877, min_branch_range_ua 0.6099).

## ADA drain cascode in triode at the slow cold corner

At ss, −40 °C and 1.62 V the ADA's mirror load (regular pfet_01v8 units) sat 1.19 V below VDD, so DA was near 0.43 V and the DA-side cascode, whose gate comes from the extractor's top node, kept 1 mV across it. The FB-side input then took the supply ripple at its drain, and the untrimmed output moved 0.219 % from 1.62 V to 1.98 V at −40 °C and 0.121 % at 27 °C (`signoff sim` of a supply sweep at ss_cold, schematic). The load is now made of pfet_01v8_lvt units, which raise DA by about 0.5 V. The cascode keeps 0.20 V and the FB-side stack 0.44 V there, and the output moves at most 0.056 % over the supply at −40 °C, 27 °C and 125 °C at tt, ss_cold and ss_cold_lowrc.

## Untrimmed output 1.6 % high after the larger I_Q copies

With the I_Q units doubled in width and length (5/2 to 10/4), the extractor's b devices as two levels in series and the ADA's tail as 4x4 stacks, the untrimmed output at tt rose from 0.4965 V to 0.5081 V and the trim chose level code 25 (`signoff sim signoff/kusmo.toml trim --corner tt --samples 0 --schematic`). At l=4 a 4x4 copy of the 2x2 I_Q diode carries about 7 % less than at l=2, which took 6.4 mV, and the b stacks' body effect took 4.4 mV. The I_Q copies are now 10.75 and 10.85 wide and the QN copy 7.9, so the copies carry their former currents at tt, and the same run gives 0.5021 V at level code 30 and slope code 8, with a box of 0.743 mV in the core bench.

## The a stack at 46 mV of margin when hot

As a 4x4 stack, the extractor's a device kept only 46 mV between its top unit's V_DS and V_DSsat at ss, 125 °C, 1.62 V. Its V_DS is the difference between its own V_GS and that of its cascode, so the cascode is now two 40/1 units, which keeps 66 mV or more over 1.62 V to 1.98 V at −40 °C and 125 °C (ss). The change raised the untrimmed output a little, and the larger b and a stacks had already raised it by 4.4 mV, so both parts of I_a were raised by 4 % (sink units 3.12/2, QN copy units 8.2/4). The untrimmed output at tt is now 0.4974 V, the trim chooses level code 34 and slope code 6 for 9.4 ppm/°C, and the curvature box is 0.715 mV.

## Stacked copies and the netlist's parse time

Writing every I_P copy and follower-mirror unit as a 4x4 stack of single devices took the reference from 1,982 to 3,002 kit instances, and ngspice then needed 94 s instead of 20 s to read the netlist before any analysis (an `op` deck of the whole reference at tt). The kit's instance expansion grows much faster than the count of one device type (1,000, 2,000 and 3,000 copies of one nfet took 8 s, 62 s and 155 s), so every bench and trim sample would have paid over a minute. Each level of a stack is now one four-finger device (`nf=4`), which the models bin and draw mismatch for exactly as four separate units (identical currents from −40 °C to 125 °C, and a mismatch scaled by the total gate area). The reference has 2,197 instances and reads in 19 s.

## Lone probe copies beside stacked diodes

After the stacks went in, the squarer bench reported its law 6.4 % off at −40 °C. The bench's own I_P probe was still a single 10/2 device on the stacked VBP diode, which carries a temperature-dependent fraction of I_P. The probes on VBP and VBD are now copies of the stacks, and the law is 0.70 % off at typical (`signoff sim signoff/kusmo.toml sq --corner tt`).

## Centring lost with the stacked bias diodes

With the VBP and VBN diodes as 4x4 stacks, every stacked copy in the core lost the 10 % that it had carried beside a single-unit diode. I_b fell from 2.56 I_P to 2.33 I_P and I_Q rose 7 % against I_P, so at tt the untrimmed output fell from 0.497 V to 0.479 V, the output's chord from −40 °C to 125 °C at the nominal codes went from −4.7 mV to −21.6 mV, the trim clamped the slope code at 0, and the curvature box rose to 1.03 mV (`signoff sim signoff/kusmo.toml trim` and `core`, tt, schematic). The I_b units are now 26/2, the I_a sink units 3.0/2 and the QN copy units 7.87/4, and the I_Q copies 10.0/4 and 10.1/4, which restores the core's former current ratios. The same trim run gives 0.5013 V at level code 30 and slope code 6.

## Curvature box of 1.48 mV after the stacked bias diodes

With the former current ratios restored, the core bench still gave a box of 1.48 mV at tt against 1.0 mV (`signoff sim signoff/kusmo.toml core --corner tt --schematic`). The output bowed downward by 1.5 mV at mid-range, because V_1 had lost the upward bow of 2.2 mV that it showed with the single-unit diodes, while the ADA's term was unchanged. Less I_Q in the ADA or in I_a made the bow deeper. I_a now takes 0.47 I_Q and 0.15 I_P (QN copy units 9.4/4, VBN sink units 1.5/2), and the box is 0.66 mV. The same trim run gives an untrimmed output of 0.5007 V at level code 30 and slope code 3, and a TC after trim of 31.4 ppm/°C, with the trim's chord target still that of the single-unit diodes.

## Power-up overshoot with the larger I_w mirror

With the I_w mirror, its copies and its return as 4x4 stacks of the 40/4 unit, VREF stayed near 0 V for 20 µs after the 10 µs ramp and then overshot to 0.68 V (at 37.6 µs), and it settled only at 48 µs (`signoff sim signoff/kusmo.toml startup --corner tt --schematic`). The mirror's gate node DW carried about 65 pF, which I_w of about 1 µA slews at some 15 mV/µs. The same run with the 2x2 stacks restored settles at 21.4 µs and peaks at 0.501 V, so the mirror keeps its 2x2 stacks and its share of the output's mismatch.

## Slope codes after the stacks

With the stacked beta multiplier I_P rises by 24.5 % from 27 °C to 125 °C instead of 20.6 %, because its single units had added a drain-induced term that fell with temperature. I_Q, which follows I_P², then rises faster, the extractor's I_a with it, and the untrimmed output's rise from 27 °C to 125 °C fell by 8 mV at slope code 0 (sweeps of slope codes 0, 8 and 15 on the schematic at tt). The typical part's best slope code fell from 7 to 2, and ff_hot's below 0. A larger I_P weight in the squarer's divisor returns the rise (16/10 brought the best code back to 7), but it takes the squarer's share of the curvature correction with it, and the box after the best line grew from 0.71 mV to 1.38 mV at 14.2/10. The divisor keeps 12.05/10, and the slope codes stay low (`doc/attempts/codes_inside_corners-4.md`).

## Chord target after the stacks

The trim procedure's chord target S* dated from the circuit before the stacks (−0.395 mV at slope code 7). With it the trim chose slope code 3 at tt on a part whose best code was 2, for 29.8 ppm/°C (`signoff sim signoff/kusmo.toml trim --corner tt` at commit ac0df63). S* is now the chord of the best code at tt (+0.853 mV, code 2), from sweeps of slope codes 0, 8 and 15 interpolated between the codes, because `make characterise` took over ten minutes a code on the stacked netlist, whose operating points often fall back to true gmin stepping. The same trim then gives slope code 2 and 11.2 ppm/°C (commit 6936d8c).

## Sweeps restarted from gmin stepping in ngspice's HSPICE mode

The sign-off's ngspice start-up file sets HSPICE mode for the kit (`set ngbehavior=hsa`), and in that mode almost every point of a DC sweep of the reference restarted from gmin stepping, whatever the step: the model bench's core deck (bias blocks, extracted core and both strings, 34 points from −40 °C to 125 °C at tt) started gmin stepping 34 times, and a supply sweep in 2 mV steps 11 times in 11 points. This, not the circuit alone, is why the whole sign-off ran for over two hours on 8 cores in the clean-clone run at commit bb88e25, with the model bench timing out at every corner. With no mode set, the same core deck falls back only 3 times in 34 points and takes 78 s alone, but ngspice then keeps every model bin of the kit and bins a multi-finger device by its whole width, and it took 63 s instead of 5 s to read a trim sample's netlist. Spectre mode (`spea`) bins by the width of one finger and drops the unused bins as HSPICE mode does, loads in 5 s, and continues sweeps as well as no mode: the core deck took 72 s with 3 fallbacks. HSPICE and Spectre mode give the same answers, 0.81267147981 V on V_C at 125 °C with reltol = 1e-7, and 0.4694584017 V and 0.4694584016 V at mismatch sample 1 of tt. Every simulation now sets `set ngbehavior=spea` through the configurations' `[spice] init`. At tt, alone on an 8-core machine, the model bench took 10.9 minutes instead of 19.7, the core bench 2.9 minutes, and the trim bench's nominal run 7.6 minutes, and the curvature box, the model error and the TC after trim came out at 0.6772 mV, 0.1929 mV and 11.190 ppm/°C against 0.6766 mV, 0.1933 mV and 11.184 ppm/°C in HSPICE mode at commit bb88e25 (commit 2d20098). The first point of every `dc` command still starts from gmin stepping in any mode, so a mismatch sample's readings remain lone points of about 15 s to 40 s each.
