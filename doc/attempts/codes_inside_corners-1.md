# codes_inside_corners, attempt 1

Before: the nominal parts need slope codes 9 (tt), 15 (ss_cold), 4 (ff_hot) and 15 (ss_cold_lowrc), and both slow corners clamp (`signoff sim signoff/kusmo.toml trim --corner X --samples 0 -j 2` at commit 22dfb48).

| Corner | Level code | Slope code | TC after trim (ppm/°C) |
|---|---|---|---|
| tt | 35 | 9 | 19.1 |
| ss_cold | 15 | 15 | 18.0 |
| ff_hot | 55 | 4 | 18.6 |
| ss_cold_lowrc | 14 | 15 | 38.0 |

The spread was traced with operating points of the whole reference at 27 °C and 125 °C at slope code 8. The deck reuses the trim run's `header.spice` and `cells.spice` (core extracted), reads V_C, V_1, FB and the string's end, and scales every chord to 0.5 V as the trim procedure does. The chord per step is the change of one string unit's drop from 27 °C to 125 °C. The code needed is 8 + (chord at code 8 − S*) / step, with S* = 0.235 mV.

| Corner | Chord at code 8 (mV) | V_1 chord (mV) | ADA offset chord (mV) | Chord per step (mV) | Code needed |
|---|---|---|---|---|---|
| tt | +1.39 | −6.90 | +16.08 | 0.979 | 9.2 |
| ss_cold | +6.98 | −1.87 | +16.21 | 0.925 | 15.3 |
| ff_hot | −4.05 | −11.94 | +16.08 | 1.027 | 3.8 |
| ss_cold_lowrc | +7.01 | −2.14 | +16.13 | 0.878 | 15.7 |

The untrimmed chord spreads by 11.0 mV, which is 11.6 steps, and all of it comes from V_1. The ADA's offset chord stays within 0.13 mV, and the step varies by ±8 %, which is worth less than one code at these distances from code 8. So the slope string's current is not the cause, and a process dependence given to it would have to change the step by a factor of 3.6 between ss and ff, which the step limit does not allow.

The parts of the slow corner were then set back to typical one at a time (ss, low resistance, 1.8 V, chord at code 8):

| Parameters at typical | Chord at code 8 (mV) |
|---|---|
| none (ss) | +6.59 |
| low-threshold pfet (threshold and mobility) | −0.47 |
| regular pfet | +8.91 |
| low-threshold nfet threshold | +5.27 |
| all (tt, low resistance) | −1.23 |

The low-threshold pfet alone carries 7.1 mV of the 7.8 mV. Its threshold moves by 90 mV with the corner while the regular pfet's moves by 10 mV. Every I_P copy in kusmo_ptat, kusmo_rf and kusmo_sq had a 3/8 low-threshold cascode gated from VBP, which leaves the copy only |V_GS,p| − |V_GS,lvt| across it. That was 0.17 V at 27 °C and 0.12 V at 125 °C at ss, against 0.28 V and 0.22 V at ff, so the copies left saturation as the part warmed at ss and I_P, I_Q and I_F changed their temperature law with the corner.

Change: the six cascodes (kusmo_ptat xmp2k, kusmo_rf xmpxk, kusmo_sq xmvqk, xmfpk, xmp1k and xmp2k) are 10/1 instead of 3/8, as in the I_w mirror. The copies keep about 0.43 V at ss and 0.56 V at ff. The stacked follower-diode units (7/0.5 under 2/8) were also tried at 7/1 and changed nothing, because every copy of I_D uses the same unit as its diode.

After: `signoff sim signoff/kusmo.toml trim --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0 -j 2` at commit 97e4f54.

| Corner | Chord at code 8 (mV) | Level code | Slope code | TC after trim (ppm/°C) |
|---|---|---|---|---|
| tt | −1.66 | 36 | 6 | 29.2 |
| ss_cold | +2.38 | 17 | 10 | 34.1 |
| ff_hot | −6.68 | 56 | 1 | 36.2 |
| ss_cold_lowrc | −4.19 | 17 | 3 | 52.6 |

The gap between ss_cold_lowrc and ff_hot, which share the low resistance, fell from 11.1 mV to 2.5 mV. The resistor corner now shows, and ss_cold (high resistance) sits 6.6 mV above ss_cold_lowrc. Before the change the slow copies' loss of saturation happened to mask it. Lengthening R_K and R_K' alone by the ratio of high to low sheet resistance (1.336) at ss_cold_lowrc moves the chord by +3.0 mV, so about half of the resistor effect is the current density of device w (I_w = (V_E − V_GS,w)/R_K against the device's own specific current), and the rest is the density of the extractor. The codes span 9 steps, and the whole set moved down by about three codes, so ff_hot now sits at code 1. Not met. The TC after trim got worse at every corner, because the extractor's I_Q share was tuned with the copies out of saturation.
