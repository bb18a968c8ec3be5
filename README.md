# KUSMO

KUSMO is a trimmed 0.5 V voltage reference for the SAR converters of a data-acquisition chip, built on SKY130 from MOS devices and poly resistors only. It runs from 1.62 V to 1.98 V over −40 °C to 125 °C, drives a 10 pF load and draws 28.6 µA at typical.

A beta multiplier sets a PTAT current I_P. A threshold extractor of nfet_01v8_lvt devices with a 9:1 ratio gives V_E, a threshold voltage with its linear drift, and a weak-inversion device w gives V_GS,w below it. The core forms V_1 = 3·V_E − 2·V_GS,w. An asymmetric differential amplifier (ADA) follows V_1 with an offset set by unequal current densities in its input pair. A PTAT-squared current I_Q from a translinear squarer enters one side of the pair, so the offset carries both the rest of the PTAT term and a concave term against the curvature of V_1. A share of I_Q also biases the extractor, which takes most of the curvature out of V_1 before the ADA. The slope string sets the feedback of the ADA, the level string divides its output V_C down to 0.5 V, and a two-stage PMOS-input buffer drives VREF.

```
              VBP, VBN
  kusmo_ptat ----+--------> kusmo_sq ------- IQ ------+
                 |             |                      v
                 +-------------|----------------> kusmo_core --- VC ---+--> kusmo_level -- VL --> kusmo_buf --> VREF
                 |             | VBD             (vtx, wip, ada)       |        ^
                 |             v                      ^ FB             |        LVL5..LVL0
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
| VREF | output | 0.5 V into 10 pF |
| LVL5 to LVL0 | input | level code, offset binary, 32 nominal, 0.2 % of the tap ratio a step (−6.4 % to +6.2 %) |
| SLP3 to SLP0 | input | slope code, 0 to 15, 8 nominal |

The codes are static CMOS levels. Each code pin has a long-channel pull toward its nominal code (LVL5 and SLP3 up, the others down), so an open pin reads the nominal code. A pull draws 0.1 µA to 0.3 µA only while its pin is driven against it.

## Trim

You trim each part from two readings of VREF, one at 27 °C and one at 125 °C. The procedure in `trim/procedure.py` first sets the slope code so that the 27 °C to 125 °C chord matches the stored target of the typical corner, then solves the level code from the tap ratio and checks it with one last reading, which may move it by one step. `benches/trim_bench.py` runs the same procedure on simulated readings.

## Results

The figures below come from one `signoff run signoff/kusmo.toml` of the circuits at commit ab0cd63 (25 December 2026, the clean-clone run of `.ci/run`), on the schematics with estimated wire loads (no layout is drawn yet). The trimmed rows are taken after the procedure has set both codes at each corner. The corner ss_cold_lowrc crosses slow transistors at −40 °C and 1.62 V with low resistance and capacitance. Mismatch figures come from the 30-sample run at typical and the 12-sample runs at ff_hot and ss_cold_lowrc.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|---|
| TC after trim, box, −40 °C to 125 °C (ppm/°C) | at most 80 (30 at tt, stretch) | 11.6 | 13.6 | 16.3 | 18.1 |
| Trimmed output at 27 °C, error from 0.5 V (%) | at most 0.3 | 0.064 | 0.074 | 0.036 | 0.024 |
| Codes chosen by the trim (level, slope) | | 32, 9 | 19, 14 | 47, 6 | 14, 5 |
| Untrimmed output after power-up (V) | 0.472 to 0.531 | 0.4998 | 0.5121 | 0.4846 | 0.5178 |
| Start-up, within 1 % after the ramp ends (µs) | at most 50 | 6.5 | 9.7 | 2.5 | 7.1 |
| Supply current (µA) | at most 30 at tt | 28.6 | 22.4 | 38.5 | 30.6 |
| PSRR at 1 kHz (dB) | at least 30 | 48.3 | 40.6 | 43.0 | 42.8 |
| Buffer phase margin into 10 pF (°) | at least 50 | 72.7 | 74.6 | 68.7 | 69.8 |
| ADA phase margin, least of slope codes 0, 8 and 15 (°) | at least 50 | 91.9 | 77.9 | 104.1 | 62.5 |
| Model against transistors (mV) | at most 1 | open | open | open | open |

The 30 mismatch samples at typical give a TC after trim of 11.3 ppm/°C to 27.4 ppm/°C and a trimmed error of at most 0.100 %. Their level codes run from 15 to 58 and their slope codes from 5 to 13, so every sample stays inside both code ranges.

At the two corners where the untrimmed output is furthest from typical, 12 mismatch samples each were trimmed as well. At ss_cold_lowrc the error stays at or below 0.103 % (level codes 0 to 38, slope codes 1 to 7). At ff_hot one sample needs a level code above 63, clamps there and is left 2.14 % off after trim, so this row is open (see `signoff/pending` and the design review table, R2). The TC after trim of these samples runs from 9.2 ppm/°C to 27.7 ppm/°C.

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|---|
| Trimmed output at 27 °C over 12 mismatch samples (%) | at most 0.3 at ff_hot and ss_cold_lowrc | | | 2.14 | 0.103 |
| Drain-source voltage of device w (V) | at least 0.15 at ff_hot | 0.59 | 0.32 | 0.90 | 0.30 |
| Curvature box of VREF at nominal codes (mV) | at most 1.0 at tt | 0.93 | 1.05 | 0.79 | 1.12 |
| Least branch current at the corner's temperature (µA) | at least 0.5 at ss_cold | 0.79 | 0.53 | 1.02 | 0.72 |
| Least branch current over −40 °C to 125 °C (µA) | at least 0.5 | 0.62 | 0.53 | 0.73 | 0.72 |
| Regulated follower phase margin (°) | at least 50 | 79.0 | 81.8 | 74.5 | 79.6 |
| I_Q against I_P², largest deviation (%) | at most 5 at tt | 0.73 | 1.49 | 1.47 | 1.06 |
| Every code pin open, output change (%) | at most 0.1 | < 1e-6 | < 1e-6 | < 1e-6 | < 1e-6 |
| Every code pin open, supply current change (µA) | at most 1 | < 1e-4 | < 1e-4 | < 1e-4 | < 1e-4 |

The planted fault `tests/faults/no_startup.patch`, which ties off the start-up kick, is caught by the start-up row (85 µs at ff_hot).

![Trimmed output against temperature](doc/vref_temperature.png)

![Power-up](doc/startup.png)

During the supply ramp VREF overshoots while the start-up kick and the buffer catch up, with its highest point between 0.56 V (ff_hot) and 0.76 V (ss_cold_lowrc), then falls back and settles. The plots are made by `doc/plots.py` from the sign-off run (`make plots`).

The whole of `.ci/run`, nearly all of it the sign-off run, took 8 minutes 42 seconds of wall time on 8 cores, and between 8 minutes 27 seconds and 9 minutes 17 seconds in two later clean-clone runs, which gave the same figures. Most of that goes to the 54 trim runs with mismatch.

### Crossings

`make crossings` runs every bench once at two more crossings, outside the sign-off. The figures below come from that run on the circuits at commit ab0cd63, with the `sq` bench run again after its copy of the follower was corrected. The crossings are fast transistors at 125 °C with the lowest supply (ff_hot_low), and fast transistors at 125 °C and 1.98 V with high resistance and capacitance (ff_hot_highrc). The third crossing, slow transistors with low resistance, is a corner of the sign-off itself (above). The table gives the figures at these crossings that lie beyond a limit or a rule, or that a row judges only at typical.

| Item | ff_hot_low | ff_hot_highrc | Status |
|---|---|---|---|
| Supply current (µA) | 37.9 | 28.7 | the specification bounds it at typical only |
| Curvature box of VREF (mV) | 0.78 | 1.32 | the own row holds at typical only |
| Least current in the squarer's follower branch (µA) | 0.72 | 0.516 | met after R_D was shortened (it was 0.4955 µA) |
| TC after trim (ppm/°C) | 11.1 | 16.4 | met |

## Layout

The core (extractor, device w with its cascode, the I_w mirrors, R_K and R_K', and the ADA with its compensation) is drawn by the Magic script `layout/kusmo_core.tcl` from the kit's device generators. It places rows of unit devices, draws its own straps and vertical trunks, labels every port on metal3 and surrounds the core with a substrate guard ring. `make layout` writes `build/layout/kusmo_core.gds`, which is never committed. The unit counts of every group are set at the top of the script.

Matched groups are common-centroid arrays with a dummy at each end of every row: the extractor's a and b units, the I_w mirror with its two copies, the n mirror with its return, the ADA's mirror load, and the ADA pair with the stacked narrow device at the centre of the wide one. R_K lies between the two units of R_K', with a dummy strip at each side. The bias sources of the extractor are 4x4 stacks of their unit, each in its own row. Every unit of device w has its own drain and source diffusion, as the netlist gives it, because the leakage of a shared drain would move V_1 by about 3 mV at 125 °C. The 40 µm mirror units have a tap column in every gap of their rows, because the taps above and below a row would otherwise leave the middle of the diffusion more than 15 µm from a tap.

`signoff/kusmo_core.toml` holds the core's DRC, LVS and TC with the core extracted, and plants one layout fault (the cascode gate of device w left on TOP), which LVS must catch. `signoff/kusmo.toml` lists the core with its layout, so every row there simulates the extracted core. Inner nets of the core then carry flattened names (`xdut.xcore.xwip_vk` for `xwip/VK`), and device currents are read from replicas in the testbench.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| TC after trim, core extracted (ppm/°C, at most 80) | 41.8 | 42.4 | 46.4 |

The core measures 115 µm × 418 µm (48,230 µm²). DRC is clean in KLayout and in Magic, and LVS matches.

![Core layout](doc/kusmo_core_layout.png)

The picture is made by `make layout-plot` (`doc/layout_plot.py`, KLayout).

## Use

You need ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest, and the project's sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and this version ends OPEN.

| Command | What it does |
|---|---|
| `make sim` | power-up and trim of the whole reference at typical, printing VREF, TC and both codes |
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/`, then the open items of `signoff/pending` |
| `make characterise` | sweeps every slope code at typical and prints the chord target for `trim/procedure.py` |
| `make crossings` | every bench once at the crossing corners, outside the sign-off |
| `make mismatch` | each group's share of the untrimmed output's mismatch sigma, 30 samples at typical on the schematic |
| `make power` | power-up from a 10 ms ramp at ss_cold and ff_hot, and recovery from a 20 µs dip to 0 V at tt and ss_cold |
| `make plots` | the datasheet plots from the last sign-off run (needs matplotlib) |
| `make level` | types out `ip/kusmo_level.spice` from its generator `ip/gen_level.py` |
| `make layout` | draws the core into `build/layout/kusmo_core.gds` |
| `make layout-plot` | draws the core and writes the picture `doc/kusmo_core_layout.png` |

CI runs `.ci/run`, which installs what it needs, draws the core and runs `make test`.

## Files

| Path | Content |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `kusmo.spice`; `kusmo_level.spice` is generated by `gen_level.py` |
| `benches/` | ngspice testbenches and `measure.py`, which turns their data into figures |
| `trim/` | the trim procedure and its characterisation configuration |
| `layout/` | the Magic script that draws the core |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, the stored test case and the planted faults |
| `doc/` | the design review table, the design failures met on the way, the mismatch shares, the attempts at missed rows and the core layout picture |

## Departures from the plan

The design follows the project's architecture plan except in these points.

| Point | Plan | This design | Reason |
|---|---|---|---|
| Core sum | V_1 = 2·V_E − V_GS,w | V_1 = 3·V_E − 2·V_GS,w, with R_K' made of two R_K units | the extractor's drift left too small a PTAT part for the slope code to reach |
| Extractor bias | I_a : I_b = 4 : 9 from I_P | I_b = 2.2·I_P, I_a = 0.3·I_P + 0.4·I_Q, so kusmo_vtx has an IQ port inside the core | takes the convex bow of the extractor out of V_1 |
| Squarer divisor | I_Q = I_P² / I_D | I_Q = 3.33·I_P² / I_F with I_F = 0.8·I_P + 3 I_D copies | I_D falls with temperature, so the plan's I_Q was not PTAT-squared |
| ADA bias | curvature set by the bias of w | I_Q copy of 1.25 units over a four-unit I_P tail | the extractor's bias now carries most of the curvature correction |
| Supply current | about 25 µA | 28.6 µA at typical | larger extractor bias and the I_Q share in I_a |
| Least branch | 0.5 µA at ss_cold | also 0.5 µA over −40 °C to 125 °C at every corner | the specification's rule covers the whole range |

The beta multiplier starts from a MIM capacitor that couples the supply ramp into its gates and draws no static current. An operating point can still land in the zero-current state, so every bench that starts from an operating point sets a nodeset on the PTAT bias line, and start-up itself is shown only by the transient of the `startup` bench.
