# KUSMO

KUSMO is a trimmed 0.5 V voltage reference for the SAR converters of a data-acquisition chip, built on SKY130 from MOS devices and poly resistors only. It runs from 1.62 V to 1.98 V over −40 °C to 125 °C, drives the converter's 1 pF to 20 pF and draws 28.8 µA at typical. A discharged 10 pF meeting VREF is recovered to within 0.1 % in at most 1.2 µs.

A beta multiplier sets a PTAT current I_P. A threshold extractor of nfet_01v8_lvt devices with a 9:1 ratio gives V_E, a threshold voltage with its linear drift, and a weak-inversion device w gives V_GS,w below it. The core forms V_1 = (7/3)·V_E − (4/3)·V_GS,w. An asymmetric differential amplifier (ADA) follows V_1 with an offset set by unequal current densities in its input pair. A PTAT-squared current I_Q from a translinear squarer enters one side of the pair, so the offset carries both the rest of the PTAT term and a concave term against the curvature of V_1. A share of I_Q also biases the extractor, which takes most of the curvature out of V_1 before the ADA. The slope string sets the feedback of the ADA, and the level string divides its output V_C down to 0.5 V. A low-pass filter takes the level tap VL to the buffer's input VF, and the buffer drives VREF from an NMOS source follower whose loop senses VREF slowly through a resistor and fast through a replica follower.

```
              VBP, VBN
  kusmo_ptat ----+--------> kusmo_sq ------- IQ ------+
                 |             |                      v
                 +-------------|----------------> kusmo_core --- VC ---+--> kusmo_level -- VL --> kusmo_filt -- VF --> kusmo_buf --> VREF
                 |             | VBD             (vtx, wip, ada)       |        ^                     ^                  |
                 |             v                      ^ FB             |        LVL5..LVL0            +------ FAST ------+
                 +--------> kusmo_slope --------------+                |
                               ^   ^                                   |
                               |   +----------------- VC --------------+
                               SLP3..SLP0
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| VREF | output | 0.5 V into 1 pF to 20 pF |
| LVL5 to LVL0 | input | level code, offset binary, 32 nominal, 0.2 % of the tap ratio a step (−6.4 % to +6.2 %) |
| SLP3 to SLP0 | input | slope code, 0 to 15, 8 nominal |

The codes are static CMOS levels. Each code pin has a long-channel pull toward its nominal code (LVL5 and SLP3 up, the others down), so an open pin reads the nominal code. A pull draws 0.1 µA to 0.3 µA only while its pin is driven against it. You trim each part from readings of VREF at 27 °C and 125 °C with the procedure in `trim/procedure.py`, which the datasheet gives step by step.

## Results

The figures below come from the `signoff run signoff/kusmo.toml` of one clean-clone run of `.ci/run` at commit 931758d, with the core extracted from its layout and every other block as its schematic. The sign-off's table labels every row "met on the schematic", because the other blocks are schematics. The datasheet, `doc/datasheet.md`, gives the same run's figures as minimum, typical and maximum, with the trim procedure, the model, the curves and a section on using VREF with a converter.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|---|
| TC after trim, box, −40 °C to 125 °C (ppm/°C) | at most 80 (30 at tt, stretch) | 25.7 | 12.4 | 26.2 | 16.0 |
| Trimmed output at 27 °C, error from 0.5 V (%) | at most 0.3 | 0.090 | 0.035 | 0.064 | 0.063 |
| Trimmed output, 30 mismatch samples at tt and 12 at each other corner, largest error (%) | at most 0.3 | 0.096 | 0.087 | 0.115 | 0.142 |
| Trimmed output, change from 1.62 V to 1.98 V at 27 °C (%) | at most 0.15 | 0.113 | 0.126 | 0.094 | 0.138 |
| Untrimmed output after power-up (V) | 0.472 to 0.531 | 0.4967 | 0.5155 | 0.4744 | 0.5219 |
| Start-up, within 1 % after a 10 µs ramp ends (µs) | at most 50 | 23.1 | 30.7 | 16.4 | 16.0 |
| Start-up, within 1 % after a 1 µs ramp ends (µs) | at most 50 | 29.7 | 29.4 | 19.1 | 20.3 |
| Highest VREF at power-up, 10 µs and 1 µs ramps (V) | at most 0.55 | 0.497, 0.497 | 0.515, 0.516 | 0.474, 0.474 | 0.522, 0.530 |
| Supply current (µA) | at most 30 at tt | 28.8 | 22.9 | 38.7 | 31.2 |
| PSRR at 1 kHz at the corner's supply, 1.62 V and 1.98 V (dB) | at least 30 | 62.1, 46.9, 72.1 | 45.0, 45.0, 70.0 | 71.4, 53.9, 71.4 | 44.6, 44.6, 73.9 |
| PSRR, least from 10 Hz to 1 MHz at 1.62 V and 1.98 V (dB) | at least 30 | 41.2, 41.8 | 41.7, 42.2 | 40.2, 40.8 | 40.6, 41.1 |
| Supply step 1.62 V to 1.98 V and back with 1 µs edges, peak (mV) | at most 25 | +1.96, −1.49 | +1.98, −1.57 | +2.03, −1.63 | +1.99, −1.55 |
| Charge kick, within 0.1 % of the level before it (µs) | at most 2 | 1.16 | 1.19 | 1.13 | 0.86 |
| Charge kick, dip and shift left at 10 µs (mV) | | 182, +0.19 | 171, +0.14 | 186, +0.26 | 168, +0.18 |
| Buffer phase margin into 10 pF (°) | at least 50 | 99.0 | 98.5 | 98.3 | 95.4 |
| Buffer phase margin, least of 1 pF, 10 pF and 20 pF (°) | at least 50 | 98.9 | 98.4 | 98.2 | 95.3 |
| ADA phase margin, least of slope codes 0, 8 and 15 (°) | at least 50 | 83.6 | 86.7 | 80.1 | 82.0 |
| Model against transistors, five code pairs, −40 °C to 125 °C (mV) | at most 1 | 0.193 | 0.106 | 0.326 | 0.232 |

The supply current at typical keeps 1.2 µA of its limit to spare. The other corners' supply currents are read from the same start-up bench, where no row bounds them.

The project's own rows, judged at the corners that each names:

| Row | Limit | Figure |
|---|---|---|
| Codes of every sample at least 1 from an end of their ranges, 30 samples at tt | at least 1 | 6 (tt) |
| The same, 12 samples at each extreme corner | at least 1 | 0 at ff_hot sample 9 and ss_cold_lowrc sample 11 (open) |
| Drain-source voltage of device w at ff_hot (V) | at least 0.15 | 0.233 |
| Curvature box of VREF at nominal codes, tt (mV) | at most 1.0 | 0.79 |
| Least branch current at ss_cold, and over −40 °C to 125 °C at every corner (µA) | at least 0.5 | 0.53 at ss_cold; 0.61, 0.53, 0.71, 0.73 at tt, ss_cold, ff_hot, ss_cold_lowrc |
| Regulated follower phase margin (°) | at least 50 | 79.1, 81.8, 74.5, 79.7 |
| I_Q against I_P², largest deviation, tt (%) | at most 5 | 0.75 |
| ADA phase margin over 12 mismatch samples at ss_cold_lowrc (°) | at least 50 | 79.5 (least of 12) |
| Buffer offset sigma over 30 samples at tt (mV) | at most 0.75 | 0.548 |
| Every code pin open, output change (%) and supply current change (µA) | at most 0.1 and 1 | < 2e-4 and < 3e-5 |
| Output noise from 10 Hz to 1 MHz at tt, .noise estimate (µV rms) | at most 60, stretch | 64.5 (stretch, missed) |

Two circuit faults are planted in copies of the project by the sign-off and must be caught, and both were caught in that run. `tests/faults/no_startup.patch` ties off the start-up kick and is caught by the start-up row. `tests/faults/slope_msb_inverted.patch` exchanges the gates of the slope tree's last stage, so every slope code acts with its top bit inverted, and the model bench catches it because the model, fitted from the blocks, no longer agrees with the transistors. `signoff/kusmo_core.toml` holds the drawn core's DRC, LVS and TC with the core extracted, with one planted layout fault that LVS must catch, and ended SIGNOFF PASS in the same run.

`signoff run signoff/kusmo.toml` ends SIGNOFF OPEN. The open items, each with its figure and reason, are in `signoff/pending`: two mismatch samples at the extreme corners clamp their level code, because the untrimmed output's mismatch sigma (1.13 % at tt) is above the 0.6 % that the level range needs.

## Use

You need ngspice, OpenVAF, Magic, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest and numpy (matplotlib for the plots, and KLayout's Python module for the layout picture), and the project's sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make sim` | draws the core, compiles the model, then runs the power-up and trim of the whole reference at typical, printing VREF, TC and both codes |
| `make test` | draws the core, compiles the model, runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints the open items of `signoff/pending` |
| `make characterise` | sweeps every slope code at typical and prints the chord target for `trim/procedure.py` |
| `make crossings` | every bench once at the crossing corners, outside the sign-off |
| `make mismatch` | each group's share of the untrimmed output's mismatch sigma, 30 samples at typical on the schematic |
| `make power` | power-up from a 10 ms ramp, recovery from a 20 µs dip to 0 V and the untrimmed output against the supply |
| `make drift` | the TC after trim of every mismatch sample, 30 at typical and 12 at each extreme corner |
| `make model` | compiles the Verilog-A model into `build/model/kusmo.osdi` |
| `make curves` | the supply step and the output noise at every corner, outside the sign-off |
| `make plots` | the datasheet plots from the last sign-off run (needs matplotlib) |
| `make level` | types out `ip/kusmo_level.spice` from its generator `ip/gen_level.py` |
| `make layout` | draws the core into `build/layout/kusmo_core.gds` |
| `make layout-plot` | draws the core and writes the picture `doc/kusmo_core_layout.png` |

CI runs `.ci/run`, which installs what it needs and runs `make test`. The clean-clone run at commit 931758d took 21.5 minutes on 8 cores. The trim bench takes about 3 minutes for a corner's nominal part and about 45 s for a mismatch sample, and the model bench about 5 minutes a corner.

## Files

| Path | Content |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `kusmo.spice`; `kusmo_level.spice` is generated by `gen_level.py` |
| `benches/` | ngspice testbenches and `measure.py`, which turns their data into figures |
| `trim/` | the trim procedure and its characterisation configuration |
| `model/` | the Verilog-A model and the fit of its parameters |
| `layout/` | the Magic script that draws the core |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests, the stored test case and the planted faults |
| `doc/` | the datasheet and its plots, the design notes (departures from the plan, layout, runs outside the sign-off), the design review table, the design failures met on the way, the mismatch shares, the attempts at missed rows and the core layout picture |
