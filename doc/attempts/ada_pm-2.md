# ada_pm, attempt 2

Before: 48.93° at ss_cold_lowrc (ss, −40 °C, 1.62 V, low R and C), code 15, from the crossing run (`signoff sim benches/crossings.toml`).

Change: a 40 µm square capacitor with an 80 µm resistor, chosen from a scan at ss_cold_lowrc, and ss_cold_lowrc became a corner of the sign-off configuration.

After: 63.5° at ss_cold_lowrc and at least 79° at the other corners (`signoff run signoff/kusmo.toml` at commit 8655218). Met.
