# codes_inside_corners, attempt 3

Before: after attempt 2 (R_K' 1.5 R_K, I_Q copy 7.5/10, I_b 2.45 I_P, slope unit 7.4 µm) the nominal parts need slope codes 7 (tt), 9 (ss_cold), 4 (ff_hot) and 6 (ss_cold_lowrc), so ff_hot and ss_cold are five codes apart (`signoff sim signoff/kusmo.toml trim --corner X --samples 0 -j 1` at commit 06b2753). Before rounding they read 9.45 and 4.38.

## Change

The scratch deck of attempt 2, now with the sign-off's ngspice settings, was run on the knobs that had narrowed the spread. A 4 : 3 resistor ratio narrowed the codes by 0.25 and moved them down by 2.5, and a copy of 5/10 narrowed them by 0.12 and moved them up by 2.35. Together they leave the centre in place and the spread at 4.4 codes. In the deck a slope unit of 7.7 µm, 4 % longer, moves ss_cold and ff_hot into their rounding intervals by 0.35 and 0.23 codes.

| Item | Attempt 2 | Attempt 3 |
|---|---|---|
| R_K | two 75 µm units | three 50 µm units in series |
| R_K' | three 75 µm units | four 50 µm units, interleaved with R_K between dummies |
| V_1 | 2.5·V_E − 1.5·V_GS,w | (7/3)·V_E − (4/3)·V_GS,w |
| ADA I_Q copy | 7.5/10 of a unit | 5/10 of a unit |
| I_b source | 2.45 I_P | 2.45 I_P |
| Slope string unit | 7.4 µm (8.3 kΩ) | 7.7 µm (8.6 kΩ), 1.46 times the step of commit 22dfb48 at tt |
| Level string above tap 63 | 314 units | 294 units, for V_C = 0.821 V at tt |
| Chord target S* | 0.007 mV | −0.395 mV |
| ADA Miller capacitor | four 20 µm units | four 28 µm units |

The core's layout script draws the new units, and the core bench's replica of the I_Q copy follows its width. The chord target is the chord of slope code 7, the best code at tt (13.80 ppm/°C), from `signoff sim trim/characterise.toml characterise --corner tt --samples 0` at commit 0223147.

The smaller copy and the longer string took the ADA's least margin over slope codes 0, 8 and 15 to 57.0° at tt and 56.4° at ss_cold_lowrc (`signoff sim signoff/kusmo.toml ada_pm` at commit 0223147), against 68.3° and 63.9° in the README's figures. The Miller capacitor was taken through units of 23 µm, 26 µm and 28 µm, which gave 63.3°, 67.1° and 68.7° at tt. With 298 units above tap 63 the untrimmed output at ff_hot was 0.4711 V, under the function row's 0.472 V, so the top is 294 units (commit 31f52a2).

## After

`signoff sim signoff/kusmo.toml trim --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0 -j 1` at commit 761a123, with the core extracted.

| Corner | Level code | Slope code | Code from the readings | Chord step (mV) | TC after trim (ppm/°C) | Supply change at 27 °C (%) |
|---|---|---|---|---|---|---|
| tt | 34 | 7 | 6.97 | 1.428 | 13.8 | 0.040 |
| ss_cold | 16 | 9 | 9.12 | 1.372 | 11.9 | 0.053 |
| ff_hot | 53 | 5 | 4.70 | 1.486 | 19.7 | 0.032 |
| ss_cold_lowrc | 12 | 6 | 6.19 | 1.352 | 18.6 | 0.113 |

The code from the readings is formed as in attempt 2. The codes span 5 to 9 around code 7, so every corner keeps five codes to an end of the range, and ff_hot and ss_cold sit 0.20 and 0.38 codes inside their rounding intervals. The step at tt is 1.46 times that of commit 22dfb48 (0.979 mV). `signoff run signoff/kusmo_core.toml -j 1` at the same commit ends SIGNOFF PASS (DRC, LVS, the planted layout fault and the TC with the core extracted: 13.80, 11.95 and 19.72 ppm/°C at tt, ss_cold and ff_hot). The core measures 66,244 µm².

The rows that were met on main, from single-bench runs at the four corners (`signoff sim signoff/kusmo.toml BENCH --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0 -j 1`):

| Row | Commit | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|---|
| ADA phase margin, least of codes 0, 8 and 15 (°) | 0223147, 28 µm units | 68.7 | 70.3 | 73.6 | 70.5 |
| Least branch current, over −40 °C to 125 °C (µA) | 31f52a2 | 0.614 | 0.532 | 0.712 | 0.735 |
| Curvature box of VREF at nominal codes (mV) | 31f52a2 | 0.682 | 0.764 | 0.631 | 1.148 |
| Drain-source voltage of w (V) | 31f52a2 | 0.162 | 0.120 | 0.233 | 0.135 |
| Start-up after a 10 µs ramp (µs) | 0223147, 28 µm units | 14.6 | 25.0 | 3.7 | 16.7 |
| Untrimmed output after power-up (V) | 31f52a2 | | | 0.4734 | 0.5213 |
| Supply current (µA) | 0223147, 28 µm units | 27.6 | 22.0 | 36.9 | 30.0 |
| PSRR at 1 kHz at the corner's supply (dB) | 31f52a2 | 59.6 | 48.2 | 61.3 | 48.1 |
| PSRR at 1 kHz at 1.62 V and 1.98 V (dB) | 31f52a2 | 49.3, 60.9 | 48.2, 59.3 | 57.1, 61.3 | 48.1, 63.1 |

The rows marked "28 µm units" ran on commit 0223147 with the Miller capacitor of commit 31f52a2 and the level string still at 298 units (4 of its 829 units more). The output row was run again at 294 units. The curvature row (at most 1.0 mV at tt) is now met. Commit 22dfb48 was not run again here, so the comparison is with the figures of commit a2b7711 in the README. Against them the supply rejection at ff_hot is 1.7 dB lower at 1.62 V (58.8 dB there) and 0.1 dB lower at 1.98 V, the start-up at ff_hot is 0.2 µs longer and the supply current at tt is 0.6 µA higher (the larger I_b). Every other figure is equal or better, and every row holds its limit. The buffer margin, the follower's loop and the squarer were not run again, because their blocks did not change.

The row itself runs mismatch samples. `signoff sim signoff/kusmo.toml trim --corner ss_cold,ff_hot,ss_cold_lowrc --samples 12 -j 2` at commit 761a123 gives:

| Corner | Slope codes of 12 samples | Slope code sigma | Level codes | Least code margin |
|---|---|---|---|---|
| ss_cold | 7 to 10 | 1.00 | 6 to 28 | 5 |
| ff_hot | 3 to 6 | 0.91 | 41 to 63 | 0 |
| ss_cold_lowrc | 4 to 7 | 1.00 | 1 to 25 | 1 |

No sample clamps its slope code, and the slope code's sigma is under the 1.5 steps of the budget at every corner. The row still fails, because sample 9 at ff_hot needs a level code past 63 and is left 0.750 % off after trim. On main both samples 4 and 9 clamped there. That is the level range (the mismatch sigma of the untrimmed output, about 6.8 level codes here), which this change does not touch.

The row therefore stays open on the level code, while the slope codes of the nominal parts and the TC after trim meet their goals.

The clean-clone sign-off run of `.ci/run` at commit e62c2b8, whose operating points differ only in the ADA's compensation, gives other codes for the same sample numbers (the two draws were not compared device by device). There ff_hot samples 4, 6 and 9 clamp the level code at 63 and ss_cold_lowrc sample 3 at 0, while the slope codes run from 3 to 10 at the extreme corners.

The slope codes are met. The row stays open on the level code.
