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
