# mismatch sigma, attempt 3

Before: squarer share 7.18 mV of 8.79 mV (run of attempt 2, commit e870f87).

Change: the squarer's loop got twice the units, the follower mirror ten stacked units of pfet 7/0.5 under low-threshold cascodes on every side, and the I_P copies low-threshold cascodes. A 4x4 stack of the beta multiplier's mirror was tried as well and dropped, because the single-unit I_P copies then carried 16 % less current (I_Q fell from 1.38 µA to 1.16 µA) and the curvature did not improve.

After: squarer share 3.93 mV, total 6.86 mV (1.37 %) over 16 samples at commit 1d8f245. The final design's shares are in `doc/mismatch.md`. Not met: the beta multiplier's single 10/2 mirror (2.9 mV) and the squarer's single I_P copies, which must stay the diode's unit, are the largest shares left, and more area there means more supply current or a stacked diode for every copy in the design.
