# mismatch sigma, attempt 5

Before: attempt 4, with the core's groups at 1.37 mV to 1.75 mV each.

Change: the core's I_Q copies and the extractor's a and b devices got four times their area, the ADA's tail, sink and FB-side input became 4x4 stacks, and the I_w mirror, its copies and its return became 4x4 stacks of the 40/4 unit.

After: over 12 draws with the core's groups alone, the extractor bias fell to 1.13 mV, the I_w mirror to 1.10 mV, the extractor to 0.68 mV and the ADA to 0.78 mV (doc/mismatch.md, commit 2bf1504). The 4x4 I_w mirror put about 65 pF on its gate node, and VREF overshot to 0.68 V at power-up, so the mirror went back to 2x2 stacks (commit ac0df63). The sign-off's 30 samples at tt then gave a sigma of 2.75 mV (0.55 %) with the core extracted, against 2.5 mV (clean-clone run of `.ci/run` at commit b04f987, see the README). The largest shares left are the extractor bias and the I_w mirror, whose area the start-up speed of its gate node limits.
