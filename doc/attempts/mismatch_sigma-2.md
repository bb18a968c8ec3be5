# mismatch sigma, attempt 2

Before: the buffer's share was 6.11 mV of the untrimmed output's sigma (run of attempt 1, commit fc7c649).

Change: the buffer's pair became twelve 50/0.5 units a side, L kept at 0.5 µm for headroom, with a w=2 l=16 load in strong inversion and a stage-2 device of the load's unit. Its Miller capacitor is six 30 µm MIM units. The phase margin was run again: 65.5° (ff_hot) to 82.2° (ss_cold), 65.6° and 71.8° at the crossings (`signoff sim signoff/kusmo.toml buf_pm`).

After: buffer share 0.55 mV, input-referred offset sigma 0.436 mV over 30 samples (`signoff sim signoff/kusmo.toml buf_offset --corner tt --samples 30`), total 8.79 mV (1.76 %) over 16 samples at commit e870f87. Not met.
