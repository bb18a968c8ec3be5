# curvature, attempt 1

Before: 3.83 mV box of VREF at tt (`signoff sim signoff/kusmo.toml core --corner tt`, I_Q copy 22/10 of a unit), against at most 1.0 mV. V_1 alone had an 11.8 mV box.

Change: the extractor's I_a became 0.3·I_P plus 0.4·I_Q and its I_b 2.2·I_P, which took V_1's box to 1.8 mV. The ADA's I_Q copy was then scanned from 10/10 to 19/10 of a unit, with five and with four tail units, and set to 12.5/10 over four units.

After: 0.94 mV at tt (`signoff run signoff/kusmo.toml` at commit eefad44). Met.
