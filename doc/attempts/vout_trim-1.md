# vout_trim, attempt 1

Before: 0.5636 % at tt sample 19, 1 of 30 samples outside 0.3 % (`signoff run signoff/kusmo.toml`, ADA I_Q copy 22/10 of a unit). The sample's level code clamped at 63 because the untrimmed output spread by about 2.8 % sigma.

Change: the I_w mirror became 2x2 stacks of w = 20 µm, l = 4 µm, and the extractor's a device, I_b source and I_a sinks became 2x2 stacks of their units. The extractor's I_a took a share of I_Q at the same time, which moved V_C to 0.86 V.

After: 0.096 % worst over the 30 samples at tt, level codes 18 to 55 (`signoff run signoff/kusmo.toml` at commit eefad44). Met.
