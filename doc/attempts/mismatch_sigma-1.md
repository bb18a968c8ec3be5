# mismatch sigma, attempt 1

Before: 9.95 mV (2.0 %) sigma of the untrimmed output over 16 samples at tt (`signoff sim benches/mismatch.toml share --corner tt --samples 16` at commit fc7c649). The largest shares were the squarer (6.96 mV), the buffer (6.11 mV), the extractor's bias (3.81 mV) and the ADA (3.79 mV).

Change: the extractor's bias sources became 4x4 stacks of their unit, the I_w mirror, its copies and return 2x2 stacks of 40/4, the ADA's narrow side, its loads, its I_Q diode and copy and its tail 2x2 stacks.

After: the extractor's bias share fell to 1.2 mV and the ADA's to 1.46 mV (same command, 16 samples, at commit e870f87, with attempt 2 in place). Not met: the squarer and the beta multiplier now dominate.
