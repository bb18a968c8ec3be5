# least_branch_range, attempt 1

Before: 0.429 µA at tt and 0.406 µA at ss_cold, the ADA input branch at 125 °C (`signoff sim signoff/kusmo.toml core`, I_Q copy 22/10 of a unit), against at least 0.5 µA.

Change: the same as curvature attempt 1. With the bow taken out of V_1 by the extractor, the ADA's I_Q copy fell to 12.5/10 of a unit, so x = I_Qc/I_T is about 0.5 at 27 °C and the input branch keeps current when hot.

After: 0.57 µA at ss_cold, the least over the three corners (`signoff run signoff/kusmo.toml` at commit eefad44). Met.
