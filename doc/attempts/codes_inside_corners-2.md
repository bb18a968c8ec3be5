# codes_inside_corners, attempt 2

Before: after attempt 1 the nominal parts need slope codes 6 (tt), 10 (ss_cold), 1 (ff_hot) and 3 (ss_cold_lowrc), with a TC after trim of 29.2 ppm/°C to 52.6 ppm/°C (`signoff sim signoff/kusmo.toml trim --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0 -j 2` at commit 97e4f54). Commit d5603a8 has the same circuit, because it only takes back the unsimulated R_K' of 158 µm units.

## Where the spread comes from

The spread was traced with a scratch deck of operating points of the whole reference at 27 °C and 125 °C, at level code 32 and slope codes 0 and 8, in the same form as in attempt 1. It includes the kit's corner files and the block netlists directly, so a changed block needs no sign-off run, and it is not committed. Its core is the schematic, which gave the same operating points as the extracted core to every printed digit at commit d5603a8. The code that a corner needs is (C0 − S*)/step, where C0 is the 27 °C to 125 °C chord at slope code 0, scaled to 0.5 V as the trim procedure does, and the step is the chord change per code. The figures below use one chord target S* = −0.631 mV (the best box at tt at d5603a8), so that they can be compared.

| Circuit at d5603a8, one change | tt | ss_cold | ff_hot | ss_cold_lowrc | Spread |
|---|---|---|---|---|---|
| none | 6.99 | 10.67 | 2.69 | 3.76 | 7.98 |
| I_b +18 % (w = 26 µm) | 14.99 | 18.69 | 10.84 | 12.89 | 7.85 |
| I_a −15 % (both sinks) | 16.66 | 20.24 | 12.59 | 14.86 | 7.65 |
| ADA I_Q copy 10 µm instead of 12.5 µm | 11.34 | 14.79 | 7.30 | 8.08 | 7.49 |
| R_K' 10 % shorter | 3.28 | 6.75 | −0.75 | 0.37 | 7.50 |

Most of the spread lies between ss_cold and ss_cold_lowrc, which differ only in the sheet resistance. Every resistor of ss_cold_lowrc made 1.336 times longer gives 10.96, against 10.67 at ss_cold, so the resistor corner acts through the bias currents and nothing else. Shortening R_K and R_K' alone at ss_cold moves the chord by −3.05 mV, so about half of it is the density of device w, whose V_GS,w enters V_1 with a weight of −2. Each knob in the table shifts every corner by nearly the same amount, so none of them narrows the spread by more than half a code, and the codes scale with the chord itself. The step can grow by 1.5 times at most, so the spread had to come down to about 5.9 codes of the old step with its centre near 11.

Changes that cut the weight of V_GS,w (a smaller R_K'/R_K), give the ADA's offset more PTAT (a smaller I_Q copy) and leave V_E a PTAT overdrive term that rises with the current (a larger I_b against I_a) add up. Together (R_K' 1.5 R_K, copy 7.5 µm, I_b 24.5 µm) they give 6.98, 9.10, 4.65 and 5.62 codes of the new step with the same deck, and the box at the best code falls to 10 ppm/°C at tt.

## Change

| Item | Before | After |
|---|---|---|
| R_K | one 150 µm unit | two 75 µm units in series |
| R_K' | two 150 µm units | three 75 µm units, interleaved with R_K between dummies |
| V_1 | 3·V_E − 2·V_GS,w | 2.5·V_E − 1.5·V_GS,w |
| ADA I_Q copy | 12.5/10 of a unit (2x2 stack) | 7.5/10 of a unit |
| I_b source | 2.2 I_P (22 µm units, 4x4 stack) | 2.45 I_P (24.5 µm units) |
| Slope string unit | 5.3 µm (6.2 kΩ) | 7.4 µm (8.3 kΩ), 1.38 times the step |
| Level string above tap 63 | 335 units | 314 units, for V_C = 0.837 V at tt |
| Chord target S* | 0.235 mV | 0.007 mV, from the scratch deck |

The I_a sinks are unchanged. A 10 % smaller I_a would have centred the codes as well, but I_a is 0.559 µA at ss_cold (`signoff sim signoff/kusmo.toml core --corner ss_cold` at commit d5603a8), so it would sit near the 0.5 µA branch limit. The core's layout script draws the new widths and the interleaved strips, and the core bench's replicas follow the new widths.

## After

`signoff sim signoff/kusmo.toml trim --corner tt,ss_cold_lowrc --samples 0 -j 1` and `--corner ss_cold,ff_hot` at commit 06b2753.

| Corner | Level code | Slope code | Code from the readings | TC after trim (ppm/°C) | Supply change at 27 °C (%) |
|---|---|---|---|---|---|
| tt | 36 | 7 | 7.01 | 10.0 | 0.043 |
| ss_cold | 18 | 9 | 9.45 | 22.8 | 0.057 |
| ff_hot | 55 | 4 | 4.38 | 19.6 | 0.041 |
| ss_cold_lowrc | 14 | 6 | 5.98 | 27.7 | 0.117 |

The code from the readings is 8 + (S* − C8) / s before rounding, where C8 is the chord at code 8 and s the chord change per code that the procedure measures. `signoff sim trim/characterise.toml characterise --corner tt --samples 0` at the same commit gives a chord target of 0.058 mV, with code 7 best at 10.03 ppm/°C. With that target every corner rounds to the same code. The core bench (`signoff sim signoff/kusmo.toml core --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0 -j 1`, same circuit) gives a least branch of 0.532 µA at ss_cold, a drain-source voltage of w of 0.233 V at ff_hot and a curvature box of VREF of 0.843 mV at tt, so the curvature row is met there.

The codes span 4 to 9 and are centred on 6.5, with the step 1.38 times as long. The TC after trim improved at every corner. Not met, because ff_hot and ss_cold are five codes apart.

The scratch deck predicted 4.65 at ff_hot and 9.10 at ss_cold, where the trim bench read 4.38 and 9.45. The deck had run without the sign-off's ngspice settings (`ngbehavior=hsa` among them). With them it reproduces the trim bench's readings to the printed digit, so the table of knobs above reads ss_cold about 0.35 codes low and ff_hot about 0.3 codes high, and its trends hold. Attempt 3 was tuned with the settings in place.
