# codes_inside_corners, attempt 6

Before: attempt 5. Nulling the resistor corner costs 21 mV of the output's rise, and the divisor's weight can return it only at the cost of the I_Q law.

## Change

A partial balance: I_a = 0.46 I_P + 0.47 I_Q (I_P sink units 4.6/2) and the divisor's I_P weight at 18/10. The level string was re-centred with 265 units above tap 63.

## After

`signoff sim signoff/kusmo.toml trim --corner tt,ss_cold,ff_hot,ss_cold_lowrc,ff_hot_highrc --samples 0 -j 5` on that circuit (tune13 branch, commit 489e131, since reset), core extracted:

| Corner | Level code | Slope code | TC after trim (ppm/°C) | Supply change at 125 °C (%) |
|---|---|---|---|---|
| tt | 32 | 7 | 67.7 | 0.095 |
| ss_cold | 16 | 8 | 54.8 | 0.104 |
| ff_hot | 47 | 5 | 58.0 | 0.098 |
| ss_cold_lowrc | 8 | 5 | 20.0 | 0.159 |
| ff_hot_highrc | 56 | 7 | 71.3 | 0.072 |

The resistor corners moved the output by 7.3 mV at tt, the level codes kept seven and eight codes from the ends, and the slope codes sat in the middle. The TCs above used the former chord target. From a sweep of slope codes 0, 8 and 15 the best code at tt was 5, with a box of 2.18 mV (27 ppm/°C), and the box after the best line at the nominal codes was 2.08 mV against the 1.0 mV of the curvature row. The supply change of a part trimmed at ss_cold_lowrc was 0.159 % at 125 °C, against 0.15 %. I_Q left the I_P² law by 4.6 %.

Not kept, because it breaks the curvature row and the supply row at 125 °C, both met by the circuit of attempt 4. The row stays open with attempt 4's figures.
