# ada_pm, attempt 1

Before: 48.98° at ss_cold, code 15 (`signoff run signoff/kusmo.toml` after the extractor change), against at least 50°. Miller capacitor 32 µm square, nulling resistor 40 µm.

Change: the capacitor and resistor were scanned at ss_cold with `signoff sim ... ada_pm`. A 36 µm square capacitor with a 60 µm resistor was kept.

After: 70.5° at ss_cold (`signoff run signoff/kusmo.toml` at commit eefad44). Met at the three sign-off corners, but the crossing of ss transistors with low resistance then gave 48.9° (attempt 2).
