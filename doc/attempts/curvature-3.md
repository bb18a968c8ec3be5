# curvature, attempt 3

Before: 1.04 mV box of VREF at tt after the supply cascodes (PTAT copy, a device, ADA drains) and the cascode of w on AD (`signoff sim signoff/kusmo.toml core --corner tt`), against at most 1.0 mV.

Change: the I_Q part of I_a was scanned at w = 3.6, 3.8, 4.0, 4.3 and 4.6 µm, and the ADA's I_Q copy at 12, 12.5 and 13 µm.

After: the least box is 1.04 mV at the present sizes (4.0 µm, 12.5 µm). The curvature now has its minimum inside the knob's range, so the 1.0 mV row is missed by 0.04 mV and stays in `signoff/pending`. The TC after trim at tt is 21.1 ppm/°C (`signoff sim signoff/kusmo.toml trim --corner tt --samples 0`).
