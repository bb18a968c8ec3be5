# codes_inside_corners, attempt 5

Before: attempt 4. The resistor corners move the untrimmed output by 11.8 mV at tt, and the four crossings need 54.7 mV of the level range's 63 mV.

## Change

The sheet resistance reaches the output through the bias currents, which all scale with 1/R. V_1 = (7/3)·V_E − (4/3)·V_GS,w, and both V_E (its overdrive term) and V_GS,w grow with the current. With I_a : I_b below the balanced 4 : 9, V_E's overdrive term outweighs V_GS,w. Both I_a sinks (then 0.3 I_P + 0.4 I_Q) were widened together by a factor f on the circuit of commit d115fe0, the core of 3b0ed53 with the bias stacks, and read on the schematic at tt with the resistor corners at tt (a scratch deck of the whole reference at 27 °C and nominal codes). The rise comes from the same reference swept at slope codes 0, 8 and 15.

| f | tt_highrc − tt_lowrc (mV) | Rise from 27 °C to 125 °C at slope code 0 (mV) |
|---|---|---|
| 1.0 | −7.6 | −0.4 |
| 1.15 | −4.7 | |
| 1.3 | −2.0 | |
| 1.4 | −0.3 | −21.3 |

At f = 1.4 the crossings moved by less than 0.8 mV against their own transistor corner (ss_cold 446.67 mV, ss_cold_lowrc 446.64 mV, ff_hot 410.90 mV, ff_hot_highrc 410.43 mV), and the four crossings spread 36.2 mV. The output's rise fell by 21 mV, which put every corner below slope code 0. Lowering the I_Q share of I_a to bring the rise back needed an I_a of 1.5 I_P and almost no I_Q, which left a box of 5.2 mV (75 ppm/°C) at the best slope code. On the later core (I_a = 0.15 I_P + 0.47 I_Q, commit ab88d0b) the I_P sink alone, widened to 0.92 I_P, nulled the corner at tt (0.3 mV) and spread the four crossings over 32.1 mV. A divisor weight of 26/10 brought the rise back there, but I_Q then left the I_P² law by 10.3 % (own row iq_law, at most 5 %).

## After

Not kept. The resistor balance and the output's rise move together with every knob of the extractor's bias, and only the divisor's weight moves the rise alone.
