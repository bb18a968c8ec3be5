# KUSMO

KUSMO is a trimmed 0.5 V voltage reference for the SAR converters of a data-acquisition chip, built on SKY130 from MOS devices and poly resistors only. It runs from 1.62 V to 1.98 V over −40 °C to 125 °C, drives the converter's 1 pF to 20 pF and draws 29.2 µA at typical. A discharged 10 pF meeting VREF is recovered to within 0.1 % in at most 1.5 µs.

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

The codes are static CMOS levels. Each code pin has a long-channel pull toward its nominal code (LVL5 and SLP3 up, the others down), so an open pin reads the nominal code. A pull draws a few tenths of a microampere while its pin is driven against it. A pull-down draws this current from the pin's driver, so it is not part of the supply current. You trim each part from readings of VREF at 27 °C and 125 °C with the procedure in `trim/procedure.py`, which the datasheet gives step by step.

## Results

The figures below come from the `signoff run signoff/kusmo.toml` of one clean-clone run of `.ci/run` at commit b04f987, with the core extracted from its layout and every other block as its schematic. Later commits change documents and `signoff/pending`, and commit 2d20098 sets ngspice's mode (`doc/failures.md`). In the clean-clone run at 2d20098 every figure of the sign-off's `values.csv` equals that of the clean-clone run at commit bb88e25 (the same circuit, in HSPICE mode) to the digits given here, and the model row, which had no value at bb88e25, reads 0.1929, 0.1325, 0.4031, 0.2828 and 0.1986 mV. The sign-off's table labels every row "met on the schematic", because the other blocks are schematics. The corners are tt, ss_cold, ff_hot, ss_cold_lowrc (slow transistors with low resistance and capacitance, 1.62 V, −40 °C) and ff_hot_highrc (fast transistors with high resistance and capacitance, 1.98 V, 125 °C). The datasheet, `doc/datasheet.md`, gives the trim procedure, the model, the curves and a section on using VREF with a converter.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| TC after trim, box, −40 °C to 125 °C (ppm/°C) | at most 80 (30 at tt, stretch) | 11.2 | 12.2 | 12.8 | 28.0 | 39.4 |
| Trimmed output at 27 °C, error from 0.5 V (%) | at most 0.3 | 0.095 | 0.066 | 0.005 | 0.085 | 0.021 |
| Trimmed output, 30 mismatch samples at tt and 12 at each other corner, largest error (%) | at most 0.3 | 0.099 | 0.083 | 0.097 | 0.128 | 0.094 |
| Trimmed output, change from 1.62 V to 1.98 V at −40 °C, 27 °C and 125 °C (%) | at most 0.15 | 0.072, 0.072, 0.074 | 0.075, 0.076, 0.085 | 0.072, 0.072, 0.074 | 0.094, 0.103, 0.137 | 0.062, 0.058, 0.050 |
| Level code and slope code of the nominal part | inside 0 to 63 and 0 to 15 | 31, 2 | 15, 4 | 45, 0 | 4, 1 | 58, 3 |
| Untrimmed output after power-up (V) | 0.472 to 0.531 | 0.4998 | 0.5215 | 0.4732 | 0.5336 (open) | 0.4661 (open) |
| Start-up, within 1 % after a 10 µs ramp ends (µs) | at most 50 | 21.9 | 31.7 | 17.5 | 17.3 | 28.8 |
| Highest VREF at power-up, 10 µs ramp (V) | at most 0.55 | 0.500 | 0.522 | 0.473 | 0.534 | 0.466 |
| Supply current (µA) | at most 30 at tt | 29.2 | 23.3 | 40.4 | 32.1 | 29.9 |
| PSRR at 1 kHz at the corner's supply, 1.62 V and 1.98 V (dB) | at least 30 | 61.7, 57.0, 63.7 | 55.4, 55.4, 62.4 | 65.7, 57.2, 65.7 | 51.6, 51.6, 62.2 | 66.6, 61.0, 66.6 |
| PSRR, least from 10 Hz to 1 MHz at 1.62 V and 1.98 V (dB) | at least 30 | 43.6, 44.4 | 46.0, 45.9 | 41.7, 42.4 | 44.0, 43.3 | 43.7, 44.5 |
| Charge kick, within 0.1 % of the level before it (µs) | at most 2 | 1.13 | 1.15 | 1.08 | 0.83 | 1.49 |
| Charge kick, dip and shift left at 10 µs (mV) | | 182, +0.18 | 172, +0.14 | 185, +0.25 | 169, +0.17 | 188, +0.20 |
| Buffer phase margin, least of 1 pF, 10 pF and 20 pF (°) | at least 50 | 98.8 | 98.3 | 97.9 | 95.1 | 102.4 |
| ADA phase margin, least of slope codes 0, 8 and 15 (°) | at least 50 | 76.1 | 79.4 | 71.3 | 72.3 | 76.5 |
| Model against transistors, five code pairs, −40 °C to 125 °C (mV) | at most 1 | 0.193 | 0.133 | 0.403 | 0.283 | 0.199 |

The project's own rows, judged at the corners that each names:

| Row | Limit | Figure |
|---|---|---|
| Untrimmed output's mismatch sigma, 30 samples at tt (mV) | at most 2.5 | 2.75 (open) |
| Codes of every sample at least 1 from an end of their ranges, 30 samples at tt | at least 1 | 1 |
| The same, 12 samples at each of the four extreme corners | at least 1 | 0 at ff_hot (slope code) and ss_cold_lowrc sample 10 (open) |
| ADA phase margin over 12 mismatch samples at ss_cold_lowrc (°) | at least 50 | 70.7 (least of 12) |
| Every code pin open, output change (%) and supply current change (µA) | at most 0.1 and 1 | < 1e-4 and < 2e-4 |
| Output noise at tt, .noise estimate, 0.1 Hz to 10 Hz and 10 Hz to 1 MHz (µV rms) | at most 20 and 60 | 17.4 and 58.7 |
| Least branch current over −40 °C to 125 °C, at every corner (µA) | at least 0.5 | 0.581, 0.505, 0.693, 0.708, 0.497 (open) |
| Curvature box of VREF at nominal codes, tt (mV) | at most 1.0 | 0.677 |
| Drain-source voltage of device w at ff_hot (V) | at least 0.15 | 0.270 |
| I_Q against I_P², largest deviation, tt (%) | at most 5 | 0.70 |
| Buffer offset sigma over 30 samples at tt (mV) | at most 0.75 | 0.627 |
| Supply step 1.62 V to 1.98 V and back with 1 µs edges, peak (mV) | at most 25 | 2.16 (ff_hot) |

Two circuit faults are planted in copies of the project by the sign-off and must be caught. `tests/faults/no_startup.patch` ties off the start-up kick and is caught by the start-up row. `tests/faults/slope_msb_inverted.patch` exchanges the gates of the slope tree's last stage, so every slope code acts with its top bit inverted, and the model bench catches it because the model, fitted from the blocks, no longer agrees with the transistors. `signoff/kusmo_core.toml` holds the drawn core's DRC, LVS and TC with the core extracted, with one planted layout fault that LVS must catch.

`signoff run signoff/kusmo.toml` ends SIGNOFF OPEN, with these rows open in `signoff/pending`:

- The untrimmed output after power-up leaves its window at ss_cold_lowrc (0.5336 V at −40 °C) and ff_hot_highrc (0.4661 V at 125 °C). The stacked bias copies made I_P rise faster with temperature, so the typical part's best slope code fell from 7 to 2, and at the nominal slope code 8 the untrimmed output now carries a larger drift. The resistor corner adds 11.8 mV at tt.
- The mismatch sigma is 2.75 mV, against 2.5 mV.
- ff_hot clamps its slope code at 0, and one ss_cold_lowrc sample clamps both codes. Every part still trims to within 0.13 %.
- At ff_hot_highrc, a new corner, the least branch current over −40 °C to 125 °C is 0.497 µA (the extractor's half-I_Q branch at −40 °C), against 0.5 µA.

The core bench runs on the schematic and on the extracted core (`make core-views`). At commit ac0df63, whose core is this one, both views gave the same figures: w's drain-source voltage 0.181 V, the curvature box at the nominal codes 0.676 mV and the least branch current over temperature 0.581 µA at tt.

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
| `make drift` | the TC after trim of every mismatch sample, 30 at typical and 12 at each of the four extreme corners (not run on this version) |
| `make model` | compiles the Verilog-A model into `build/model/kusmo.osdi` |
| `make curves` | the supply step and the output noise at every corner, outside the sign-off |
| `make plots` | the datasheet plots from the last sign-off run (needs matplotlib) |
| `make level` | types out `ip/kusmo_level.spice` from its generator `ip/gen_level.py` |
| `make layout` | draws the core into `build/layout/kusmo_core.gds` |
| `make layout-plot` | draws the core and writes the picture `doc/kusmo_core_layout.png` |
| `make core-views` | runs the core bench at tt on the schematic and on the extracted core |
| `make core-replica` | types out the core bench's replica of the core's leaves from the schematic |

CI runs `.ci/run`, which installs what it needs and runs `make test`. In the clean-clone run at commit 2d20098 on 8 cores the whole run took 95 minutes, of which the sign-off of kusmo took 88 (65 for the rows, 23 for the two planted faults) and that of kusmo_core 8, still far over the 30 minutes aimed at; on a 2-core machine it would take well over 120 minutes. Every simulation runs in ngspice's Spectre mode, where the points of a sweep follow on from each other (`doc/failures.md`); in HSPICE mode, which the sign-off sets for the kit, the same run at commit bb88e25 took 162 minutes and the model bench timed out at every corner. The rows' runs added up to about 507 minutes of one core, and 292 of them were the trim bench's 83 runs: each of its 78 mismatch samples takes about 3 minutes, because each of its 8 readings is an operating point that starts from gmin stepping. The model bench takes about 13 minutes a corner and runs again at every corner for the planted slope fault.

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
