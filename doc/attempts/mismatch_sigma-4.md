# mismatch sigma, attempt 4

Before: 1.13 % (5.7 mV) over the sign-off's 30 samples at tt with the core extracted (clean-clone CI run at commit 931758d), and 6.51 mV on the schematic over the same draws with the squarer at 4.21 mV (`signoff sim benches/mismatch.toml share --corner tt --samples 30 --schematic -j 4` at commit fde55df).

Change: every copy of I_P, the VBN and VBD diodes with their copies and the follower mirror's units became 4x4 stacks of their unit, all at once, so every copy keeps its ratio. Each level of a stack is one four-finger device, because sixteen separate units a stack made the netlist take 94 s to read. The translinear loop's units got four fingers.

After: 2.84 mV (0.57 %) on the schematic over the same 30 draws with the core unchanged, the squarer at 1.36 mV and the beta multiplier at 0.35 mV (the same bench at commit dd13d2a). The core's groups were then the largest: extractor bias 1.75 mV, I_w mirror 1.50 mV, extractor a and b 1.44 mV, ADA 1.37 mV.
