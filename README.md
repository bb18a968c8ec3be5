# KUSMO

KUSMO is a trimmed 0.5 V voltage reference for the SAR converters of a data-acquisition chip, built on SKY130 from MOS devices and poly resistors only. It runs from 1.62 V to 1.98 V over −40 °C to 125 °C, drives a 10 pF load and draws 27.0 µA at typical.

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

You trim each part from two readings of VREF, one at 27 °C and one at 125 °C. The procedure in `trim/procedure.py` first sets the slope code so that the 27 °C to 125 °C chord matches the stored target of the typical corner, then solves the level code from the tap ratio and checks it with one last reading, which may move it by one step. `benches/trim_bench.py` runs the same procedure on simulated readings. It reads each point as a lone operating point at its temperature, because a DC sweep of the whole reference falls back to gmin stepping at every point. In the sign-off only the nominal part of each corner is swept from −40 °C to 125 °C for its TC, and the mismatch samples are trimmed and read at 27 °C and both supply ends. `make drift` sweeps every sample as well, outside the sign-off.

## Results

The figures below come from one `signoff run signoff/kusmo.toml` at commit a2b7711 (25 December 2026), with the core extracted from its layout and every other block as its schematic. The sign-off's table labels every row "met on the schematic", because the other blocks are schematics. The core bench's rows gave no value in that run (a replica read a node by a wrong name) and come from `signoff sim signoff/kusmo.toml core` at commit 50b5927, which fixed only that name. The trimmed rows are taken after the procedure has set both codes at each corner. The corner ss_cold_lowrc crosses slow transistors at −40 °C and 1.62 V with low resistance and capacitance. Mismatch figures come from the 30-sample run at typical and the 12-sample runs at ss_cold, ff_hot and ss_cold_lowrc.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|---|
| TC after trim, box, −40 °C to 125 °C (ppm/°C) | at most 80 (30 at tt, stretch) | 21.1 | 18.1 | 19.8 | 37.5 |
| Trimmed output at 27 °C, error from 0.5 V (%) | at most 0.3 | 0.033 | 0.008 | 0.032 | 0.003 |
| Codes chosen by the trim (level, slope) | | 35, 9 | 15, 15 | 55, 4 | 14, 15 |
| Trimmed output, change from 1.62 V to 1.98 V at 27 °C (%) | at most 0.15 | 0.106 | 0.111 | 0.103 | 0.151 |
| Untrimmed output after power-up (V) | 0.472 to 0.531 | 0.4974 | 0.5128 | 0.4729 | 0.5164 |
| Start-up, within 1 % after a 10 µs ramp ends (µs) | at most 50 | 18.1 | 29.3 | 3.5 | 18.9 |
| Start-up, within 1 % after a 1 µs ramp ends (µs) | at most 50 | | 30.4 | 9.5 | |
| Supply current (µA) | at most 30 at tt | 27.0 | 21.6 | 35.9 | 29.3 |
| PSRR at 1 kHz at the corner's supply, 1.62 V and 1.98 V (dB) | at least 30 | 57.6, 47.0, 58.5 | 45.8, 45.8, 56.8 | 61.4, 58.8, 61.4 | 46.0, 46.0, 58.0 |
| Buffer phase margin into 10 pF (°) | at least 50 | 73.1 | 82.7 | 65.6 | 73.3 |
| ADA phase margin, least of slope codes 0, 8 and 15 (°) | at least 50 | 68.3 | 68.5 | 73.2 | 63.9 |
| Model against transistors (mV) | at most 1 | open | open | open | open |

The 30 mismatch samples at typical give a TC after trim of 12.5 ppm/°C to 35.2 ppm/°C and a trimmed error of at most 0.092 %. Their level codes run from 16 to 50 and their slope codes from 7 to 12, so every sample keeps at least 3 codes from an end of both ranges.

At the extreme corners the codes run out. Both slow corners need the slope code at or beyond 15, at nominal and in most samples, and at ff_hot samples 4 and 9 clamp the level code at 63, which leaves sample 9 0.835 % off after trim. The TC after trim of the corner samples stays between 10.8 ppm/°C and 78.8 ppm/°C (ss_cold_lowrc sample 2). These rows are open (`signoff/pending`), with their causes in the design review table (DR10, DR11, DR20, DR21).

The untrimmed output's mismatch sigma and each group's share are in `doc/mismatch.md`. The last measured version gives 6.86 mV (1.37 %) over 16 samples at typical, against the 0.6 % that the level range needs.

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|---|
| Drain-source voltage of device w (V) | at least 0.15 at ff_hot | 0.16 | 0.12 | 0.23 | 0.13 |
| Curvature box of VREF at nominal codes (mV) | at most 1.0 at tt | 1.045 | 1.42 | 1.17 | 2.55 |
| Least branch current at the corner's temperature (µA) | at least 0.5 at ss_cold | 0.78 | 0.52 | 0.91 | 0.72 |
| Least branch current over −40 °C to 125 °C, every leg (µA) | at least 0.5 | 0.60 | 0.52 | 0.71 | 0.72 |
| Regulated follower phase margin (°) | at least 50 | 79.1 | 82.0 | 74.7 | 80.1 |
| I_Q against I_P², largest deviation (%) | at most 5 at tt | 0.42 | | | |
| ADA phase margin over 12 mismatch samples (°) | at least 50 at ss_cold_lowrc | | | | 53.8 |
| Buffer offset sigma over 30 samples (mV) | at most 0.75 at tt | 0.572 | | | |
| Every code pin open, output change (%) | at most 0.1 | < 2e-6 | < 2e-6 | < 2e-6 | < 2e-6 |
| Every code pin open, supply current change (µA) | at most 1 | < 3e-6 | < 3e-6 | < 3e-6 | < 3e-6 |

On another mismatch draw (`--seed 7`, `signoff sim signoff/kusmo.toml buf_offset --corner tt --samples 30` and `ada_pm --corner ss_cold_lowrc --samples 12` at commit 7486269) the buffer's offset sigma is 0.544 mV and the ADA's least margin 56.4°, with a sigma of 4.0°, so four sigma below its mean falls under 50° and is listed as open. The trim rows were not run on another draw. The curvature row is missed by 0.045 mV at typical and stays open. The planted fault `tests/faults/no_startup.patch`, which ties off the start-up kick, is caught by the start-up row.

`make power` at commit 8575ee1 gives the start-up from a 10 ms ramp and the recovery from a 20 µs dip to 0 V, outside the sign-off:

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 ms ramp, within 1 % after the ramp ends (µs) | | 0 (settled during the ramp, 0.5128 V) | 0 (settled during the ramp, 0.4729 V) |
| 20 µs dip to 0 V, within 1 % after the supply returns (µs) | 19.4 | 30.0 | |

The crossing runs (`make crossings`) were not run on this version. The plots below and the crossing table come from commit ab0cd63, an earlier version of the circuit.

![Trimmed output against temperature](doc/vref_temperature.png)

![Power-up](doc/startup.png)

The plots are made by `doc/plots.py` from a sign-off run (`make plots`).

The full `signoff run signoff/kusmo.toml` at commit a2b7711 took 60 minutes while other simulations shared the machine. A clean-clone run of `.ci/run` at commit 50b5927 was stopped after 12 minutes, with 24 of its 70 trim runs started, so the CI time of this version is not measured. Each trim run takes about 4 minutes, so the whole of `.ci/run` is expected to take about 40 minutes on 8 cores, over the 30-minute aim of the specification.

### Crossings

`make crossings` runs every bench once at two more crossings, outside the sign-off. The figures below come from that run at commit ab0cd63. The crossings are fast transistors at 125 °C with the lowest supply (ff_hot_low), and fast transistors at 125 °C and 1.98 V with high resistance and capacitance (ff_hot_highrc).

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

The TC figures below come from `signoff run signoff/kusmo_core.toml` at commit 77b8839, which ended SIGNOFF PASS (DRC, LVS, the planted fault and `tc_extracted` at every corner) in 4 minutes. At ss_cold the slope code is clamped at 15 and the TC still holds.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| TC after trim, core extracted (ppm/°C, at most 80) | 21.1 | 18.1 | 19.8 |

The core measures 117 µm × 495 µm (58,110 µm²). DRC is clean in KLayout and in Magic, and LVS matches.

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
| `make power` | power-up from a 10 ms ramp at ss_cold and ff_hot, and recovery from a 20 µs dip to 0 V at tt and ss_cold, and the untrimmed output against the supply |
| `make drift` | the TC after trim of every mismatch sample, 30 at typical and 12 at each extreme corner |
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
| Core sum | V_1 = 2·V_E − V_GS,w | V_1 = (7/3)·V_E − (4/3)·V_GS,w, with R_K of three 50 µm units and R_K' of four | the extractor's drift left too small a PTAT part for the slope code to reach, and a larger weight of V_GS,w spread the corners' slope codes with the sheet resistance |
| Extractor bias | I_a : I_b = 4 : 9 from I_P | I_b = 2.45·I_P, I_a = 0.3·I_P + 0.4·I_Q, so kusmo_vtx has an IQ port inside the core | takes the convex bow of the extractor out of V_1, and leaves V_E an overdrive term that narrows the corners' slope codes |
| Squarer divisor | I_Q = I_P² / I_D | I_Q = 3.33·I_P² / I_F with I_F = 0.8·I_P + 3 I_D copies | I_D falls with temperature, so the plan's I_Q was not PTAT-squared |
| ADA bias | curvature set by the bias of w | I_Q copy of 0.5 I_Q over a four-unit I_P tail | the extractor's bias now carries most of the curvature correction |
| Supply current | about 25 µA | 27.0 µA at typical | larger extractor bias and the I_Q share in I_a |
| Least branch | 0.5 µA at ss_cold | also 0.5 µA over −40 °C to 125 °C at every corner | the specification's rule covers the whole range |

The beta multiplier starts from a MIM capacitor that couples the supply ramp into its gates and draws no static current. An operating point can still land in the zero-current state, so every bench that starts from an operating point sets a nodeset on the PTAT bias line, and start-up itself is shown only by the transient of the `startup` bench.
