# ada_pm, attempt 3

Before: at ss_cold_lowrc the 12 samples of the default draw gave a mean of 61.21° with a sigma of 4.28° and a least of 53.25°, so four sigma below the mean was 44.1° (`signoff sim signoff/kusmo.toml ada_pm --corner ss_cold_lowrc --samples 12 -j 2` at commit 22dfb48). The nominal part gave 65.8° there. The 12 samples of `--seed 7` gave a mean of 66.57° with a sigma of 3.70° and a least of 60.53°, so four sigma below the mean was 51.8° (the same command with `--seed 7`, at commit 898cfa0, whose circuit is that of 22dfb48). Miller capacitor four 20 µm units, nulling resistor 80 µm.

The margin of a sample followed its crossover (correlation −0.92 at code 15), and the crossover followed the current of the pair's narrow side, I_A = (I_T − I_Qc)/2. The nulling resistor's mismatch (about 0.4 %) and the output stage's gm (20.6 µS to 20.7 µS a unit) hardly moved. The loop gain of sample 7 showed why a 29 % higher I_A cost 14° of margin: above the zero it levels off near gm1·R_Z·β, about 2 dB between 1 MHz and 2 MHz, and the loop crossed 0 dB on that plateau. The cause is given in full in `doc/failures.md` (ADA margin followed the input branch current).

Change: the resistor and the capacitor were scanned on scratch copies of the extracted netlist of samples 2, 4, 7 and 11 and the nominal part at ss_cold_lowrc, each with its own draw unchanged. One and a half and two times the capacitance with the 80 µm resistor left the crossover of sample 7 almost where it was (3446 kHz and 3387 kHz at code 8). The resistor alone mattered. The table gives the least margin of the codes, where code 0 was never the least. The 80 µm row comes from the sign-off run above, the others from the scratch copies.

| Resistor (µm) | Nominal part (°) | Sample 4 (°) | Sample 7 (°) | Sample 11 (°) |
|---|---|---|---|---|
| 40 | 58.9 | | 59.6 | |
| 50 | 66.0 | 67.1 | 66.2 | 63.4 |
| 60 | 70.8 | 72.0 | 68.5 | 66.9 |
| 80 | 65.8 | 67.7 | 53.3 | 56.2 |

The resistor was shortened to 60 µm in `ip/kusmo_core.spice` and `layout/kusmo_core.tcl` (`rz_length`). The capacitor stays four 20 µm units.

After: at commit 0c3899e (`signoff sim signoff/kusmo.toml ada_pm --corner ss_cold_lowrc --samples 12 -j 2`, and the same with `--seed 7`):

| Draw | Mean (°) | Sigma (°) | Least (°) | Mean less four sigma (°) |
|---|---|---|---|---|
| default | 68.17 | 1.53 | 65.08 | 62.1 |
| seed 7 | 68.83 | 1.05 | 67.17 | 64.6 |

The nominal margins (`signoff sim signoff/kusmo.toml ada_pm --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0 -j 2`) are:

| Corner | Code 0 (°) | Code 8 (°) | Code 15 (°) |
|---|---|---|---|
| tt | 93.69 | 81.80 | 75.25 |
| ss_cold | 96.43 | 85.80 | 80.14 |
| ff_hot | 85.59 | 75.12 | 68.88 |
| ss_cold_lowrc | 85.93 | 74.98 | 69.20 |

Start-up and supply rejection at the same commit and corners (`signoff sim signoff/kusmo.toml startup startup_fast psrr --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0 -j 2`) are:

| Corner | Start-up, 10 µs ramp (µs) | Start-up, 1 µs ramp (µs) | PSRR at 1 kHz at 1.62 V and 1.98 V (dB) |
|---|---|---|---|
| tt | 18.2 | 19.6 | 49.1, 63.2 |
| ss_cold | 29.2 | 30.5 | 47.6, 61.3 |
| ff_hot | 3.7 | 9.6 | 63.0, 62.9 |
| ss_cold_lowrc | 18.9 | 20.1 | 47.7, 63.9 |

`signoff run signoff/kusmo_core.toml -j 2` at commit 0c3899e ended SIGNOFF PASS (DRC, LVS, the planted layout fault, and `tc_extracted` of 19.10, 17.97 and 18.60 ppm/°C at tt, ss_cold and ff_hot, the same as before). Met.
