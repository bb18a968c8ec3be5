# codes_inside_corners, attempt 4

Before: the untrimmed output spread with a mismatch sigma of 1.13 % (5.7 mV) at tt, and the corners alone needed level codes 11 (ss_cold_lowrc) to 54 (ff_hot). ff_hot_highrc was not a corner of the sign-off.

## Change

Every copy of I_P, the VBN and VBD diodes with their copies, and the follower mirror's units became 4x4 stacks of their unit (each level one four-finger device). The translinear loop's units got four fingers. The core's I_Q copies and the extractor's a and b devices got four times their area, and the ADA's tail, sink and FB-side input became 4x4 stacks. ff_hot_highrc joined the corners, and the level string was centred on the four crossings (295 units above tap 63).

## After

The mismatch sigma at tt fell to 2.84 mV with the bias stacks and the former core (`signoff sim benches/mismatch.toml share --corner tt --samples 30 --schematic -j 3` at commit dd13d2a, all 30 draws), and the core's own shares fell from about 3.2 mV to about 2.2 mV (doc/mismatch.md).

The stacks also changed the untrimmed output's temperature law. I_P now rises by 24.5 % from 27 °C to 125 °C instead of 20.6 %, so I_Q rises faster and the output's rise from 27 °C to 125 °C fell by 8.2 mV at slope code 0 (a sweep of slope codes 0, 8 and 15 on the schematic at tt). The core was re-centred for the curvature (I_b 2.6 I_P, I_a 0.15 I_P + 0.47 I_Q).

`signoff sim signoff/kusmo.toml trim --corner tt,ss_cold,ff_hot,ss_cold_lowrc,ff_hot_highrc --samples 0 -j 5` at commit 6936d8c, core extracted:

| Corner | Level code | Slope code | TC after trim (ppm/°C) | Untrimmed (mV) |
|---|---|---|---|---|
| tt | 31 | 2 | 11.2 | 499.72 |
| ss_cold | 15 | 4 | 12.2 | 516.63 |
| ff_hot | 45 | 0 | 12.8 | 483.72 |
| ss_cold_lowrc | 4 | 1 | 28.0 | 527.95 |
| ff_hot_highrc | 58 | 3 | 39.4 | 473.35 |

The level codes keep four and five codes from the ends, not the ten that four sigma needs, because the resistor corner moves the untrimmed output by 11.8 mV at tt (tt_highrc against tt_lowrc). The slope codes sit at the bottom of their range, and ff_hot clamps at code 0.
