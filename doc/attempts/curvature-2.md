# curvature, attempt 2

Before: 2.02 mV box of VREF at tt after the extractor's bias became 4x4 stacks (`signoff sim signoff/kusmo.toml core --corner tt`), against at most 1.0 mV. Putting the extractor's stacks back to 2x2 gave 1.23 mV, so most of the rise came from the stacked copies against the single-unit diode.

Change: the I_Q part of I_a (xmqa units) was scanned at w = 2.5, 3.0, 3.5, 4.0 and 4.5 µm, and at w = 2.5 µm with the I_P part raised to 4.5 and 5 µm.

After: 0.95 mV at w = 2.5 µm, but V_C rose 86 mV (0.876 V to 0.962 V), which would have taken the headroom of the ADA's output stage at ss_cold. Keeping I_a's total with more I_P gave 1.23 mV to 1.37 mV. Not kept.
