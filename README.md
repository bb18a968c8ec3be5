# KUSMO

KUSMO is a trimmed 0.5 V voltage reference for the SAR converters of a data-acquisition chip, built on SKY130 from MOS devices and poly resistors only. It runs from 1.62 V to 1.98 V over −40 °C to 125 °C, drives a 10 pF load and draws 27.6 µA at typical.

A beta multiplier sets a PTAT current I_P. A threshold extractor of nfet_01v8_lvt devices with a 9:1 ratio gives V_E, a threshold voltage with its linear drift, and a weak-inversion device w gives V_GS,w below it. The core forms V_1 = (7/3)·V_E − (4/3)·V_GS,w. An asymmetric differential amplifier (ADA) follows V_1 with an offset set by unequal current densities in its input pair. A PTAT-squared current I_Q from a translinear squarer enters one side of the pair, so the offset carries both the rest of the PTAT term and a concave term against the curvature of V_1. A share of I_Q also biases the extractor, which takes most of the curvature out of V_1 before the ADA. The slope string sets the feedback of the ADA, the level string divides its output V_C down to 0.5 V, and a two-stage PMOS-input buffer drives VREF.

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

The figures below come from the `signoff run signoff/kusmo.toml` of one clean-clone run of `.ci/run` at commit 7f2d978 (26 December 2026), with the core extracted from its layout and every other block as its schematic. The datasheet, `doc/datasheet.md`, gives the same figures as minimum, typical and maximum, with the trim procedure, the model and the curves. The sign-off's table labels every row "met on the schematic", because the other blocks are schematics. The trimmed rows are taken after the procedure has set both codes at each corner. The corner ss_cold_lowrc crosses slow transistors at −40 °C and 1.62 V with low resistance and capacitance. Mismatch figures come from the 30-sample run at typical and the 12-sample runs at ss_cold, ff_hot and ss_cold_lowrc. The supply current at the other corners comes from the start-up bench of that run, where no row reads it.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|---|
| TC after trim, box, −40 °C to 125 °C (ppm/°C) | at most 80 (30 at tt, stretch) | 13.8 | 11.9 | 19.7 | 18.6 |
| Trimmed output at 27 °C, error from 0.5 V (%) | at most 0.3 | 0.028 | 0.002 | 0.016 | 0.057 |
| Codes chosen by the trim (level, slope) | | 34, 7 | 16, 9 | 53, 5 | 12, 6 |
| Trimmed output, change from 1.62 V to 1.98 V at 27 °C (%) | at most 0.15 | 0.040 | 0.053 | 0.032 | 0.113 |
| Untrimmed output after power-up (V) | 0.472 to 0.531 | 0.4976 | 0.5155 | 0.4734 | 0.5213 |
| Start-up, within 1 % after a 10 µs ramp ends (µs) | at most 50 | 14.8 | 25.5 | 3.7 | 16.8 |
| Start-up, within 1 % after a 1 µs ramp ends (µs) | at most 50 | | 25.5 | 9.0 | |
| Supply current (µA) | at most 30 at tt | 27.6 | 22.0 | 36.9 | 30.0 |
| PSRR at 1 kHz at the corner's supply, 1.62 V and 1.98 V (dB) | at least 30 | 59.6, 49.3, 60.9 | 48.2, 48.2, 59.3 | 61.3, 57.1, 61.3 | 48.1, 48.1, 63.1 |
| Buffer phase margin into 10 pF (°) | at least 50 | 73.0 | 82.5 | 65.6 | 73.3 |
| ADA phase margin, least of slope codes 0, 8 and 15 (°) | at least 50 | 91.8 | 95.4 | 86.8 | 87.7 |
| Model against transistors, five code pairs, −40 °C to 125 °C (mV) | at most 1 | 0.043 | 0.043 | 0.078 | 0.051 |

The supply current at typical keeps 8 % of its limit to spare, a little less than the 10 % aimed at, because I_b grew to 2.45·I_P for the slope codes.

The trim with every block as its schematic (`signoff sim signoff/kusmo.toml trim --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0 --schematic` at commit e62c2b8, whose circuit is the same) stands beside the extracted core below. The two agree to the printed digit, because the extraction adds only capacitance and the drawn diffusions of every device match the netlist's.

| Trim of the nominal part | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|
| TC after trim, schematic (ppm/°C) | 13.8 | 11.9 | 19.7 | 18.6 |
| TC after trim, core extracted (ppm/°C) | 13.8 | 11.9 | 19.7 | 18.6 |
| Codes, schematic and extracted (level, slope) | 34, 7 | 16, 9 | 53, 5 | 12, 6 |

The 30 mismatch samples at typical give a trimmed error of at most 0.107 %. Their level codes run from 17 to 48 and their slope codes from 5 to 9, so every sample keeps at least 5 codes from an end of both ranges. At the extreme corners the slope codes stay inside as well, from 7 to 10 at ss_cold, 3 to 6 at ff_hot and 4 to 7 at ss_cold_lowrc, with a sigma of 0.9 to 1.0 steps. The level codes run out. They spread with a sigma of about 7 codes around a corner shift of −22 to +19 codes, so ff_hot samples 4, 6 and 9 clamp at 63 and ss_cold_lowrc sample 3 at 0. Sample 9 is left 0.969 % off after trim and sample 3 0.331 %. These rows (`vout_trim_corners` and `codes_inside_corners`) are open in `signoff/pending`, with their causes in the design review table (DR10 and DR21). The sign-off sweeps only the nominal part of each corner over temperature. `make drift` gives the TC after trim of every sample and was not run on this version.

The untrimmed output's mismatch sigma over the sign-off's 30 samples at typical is 1.48 % (mean −0.37 %, from −3.30 % to +3.19 %), against the 0.6 % that the level range needs. Each group's share is in `doc/mismatch.md`, from an earlier 30-sample run on the schematic (8.6 mV, 1.72 %), where the squarer is the largest share at 5.5 mV.

The project's own rows. Where a row is judged at one corner, its other columns come from `signoff sim signoff/kusmo.toml core sq --corner tt,ss_cold,ff_hot,ss_cold_lowrc --samples 0` at commit bdf6ea3, whose circuit is the same.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|---|
| Drain-source voltage of device w (V) | at least 0.15 at ff_hot | 0.16 | 0.12 | 0.23 | 0.14 |
| Curvature box of VREF at nominal codes (mV) | at most 1.0 at tt | 0.68 | 0.76 | 0.63 | 1.15 |
| Least branch current at the corner's temperature (µA) | at least 0.5 at ss_cold | 0.80 | 0.53 | 1.22 | 0.74 |
| Least branch current over −40 °C to 125 °C, every leg (µA) | at least 0.5 | 0.61 | 0.53 | 0.71 | 0.74 |
| Regulated follower phase margin (°) | at least 50 | 79.1 | 81.8 | 74.5 | 79.7 |
| I_Q against I_P², largest deviation (%) | at most 5 at tt | 0.75 | | | |
| ADA phase margin over 12 mismatch samples (°) | at least 50 at ss_cold_lowrc | | | | 82.6 |
| Buffer offset sigma over 30 samples (mV) | at most 0.75 at tt | 0.572 | | | |
| Every code pin open, output change (%) | at most 0.1 | < 2e-6 | < 2e-6 | < 2e-6 | < 2e-6 |
| Every code pin open, supply current change (µA) | at most 1 | < 2e-4 | < 2e-4 | < 2e-4 | < 2e-4 |

The ADA's 12 samples at ss_cold_lowrc have a mean margin of 85.7° with a sigma of 1.75°, so four sigma below the mean is 78.7°. Another draw (`--seed 7`, `signoff sim signoff/kusmo.toml ada_pm --corner ss_cold_lowrc --samples 12` at commit bdf6ea3) gives a least of 85.2° and 82.1° four sigma below its mean. The buffer's offset sigma on that draw was 0.544 mV at commit 7486269, whose buffer is unchanged. On the same draw (`signoff sim signoff/kusmo.toml trim --corner tt --seed 7`, and `trim buf_offset --corner ss_cold,ff_hot,ss_cold_lowrc --seed 7`, at commit 92efccf) the 30 samples at typical keep a trimmed error of at most 0.100 %, with level codes 26 to 48 and slope codes 5 to 8. At the extreme corners that run trimmed 30 samples each. Their slope codes stay between 3 and 10, and 2 of the 30 samples at ff_hot clamp the level code at 63. The worse of them (sample 70007, among the 12 that the corner rows read) is left 0.377 % off. The buffer's offset sigma there is 0.517 mV to 0.597 mV.

Two circuit faults are planted in copies of the project by the sign-off and must be caught. `tests/faults/no_startup.patch` ties off the start-up kick and is caught by the start-up row. `tests/faults/slope_msb_inverted.patch` exchanges the gates of the slope tree's last stage, so every slope code acts with its top bit inverted. The model bench catches it at every corner, because the model, fitted from the blocks, no longer agrees with the transistors (21.5 mV at tt and 23.8 mV at ff_hot in `signoff sim signoff/kusmo.toml model --corner tt,ff_hot` on a patched copy of commit 47cbae8, whose circuit and benches are those of 7f2d978, and caught again by the CI run's fault check).

`make power` at commit e62c2b8 gives the start-up from a 10 ms ramp, the recovery from a 20 µs dip to 0 V and the untrimmed output against the supply, outside the sign-off:

| Run | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|
| 10 ms ramp, within 1 % after the ramp ends (µs) | | 0 (settled during the ramp, 0.5155 V) | 0 (settled during the ramp, 0.4734 V) | |
| 20 µs dip to 0 V, within 1 % after the supply returns (µs) | 17.3 | 25.9 | | |
| Untrimmed output, change from 1.62 V to 1.98 V at 27 °C (%) | 0.034 | 0.058 | 0.016 | 0.103 |
| Untrimmed output, the same change at the corner's temperature (%) | 0.034 | 0.126 | 0.034 | 0.158 |

The plots below are drawn by `doc/plots.py` (`make plots`) from the CI run at commit 7f2d978, and the datasheet has the others.

![Trimmed output against temperature](doc/vref_temperature.png)

![Power-up](doc/startup.png)

The clean-clone run of `.ci/run` at commit 7f2d978, which draws the core, runs the unit tests and both sign-offs, took 19.7 minutes on 8 cores with nothing else running. The trim bench takes about 3 minutes for a corner's nominal part and about 45 s for a mismatch sample, and the model bench 5 to 6 minutes a corner.

## Model

`model/kusmo.va` is a Verilog-A model of the whole reference for OpenVAF, with the pins of `kusmo`. It gives VREF from the temperature and both codes through the circuit's own terms: the core output at the nominal slope code, the slope string's k_s·R_s·ΔI with the output conductance of the ΔI sources, the level tap ratio (R_0 + k_l·R_u)/R_tot and the buffer's offset. `make model` compiles it into `build/model/kusmo.osdi`. The model bench, `benches/model_bench.py`, fits its parameters at each corner from simulations of the blocks alone and compares it with the whole reference as transistors at five code pairs every 15 °C from −40 °C to 125 °C. The fit is `model/fit.py`, with its tests in `tests/test_model_fit.py`, and `tests/test_model_va.py` checks the compiled model against its equations. The model's defaults are the typical fit of the CI run at commit 7f2d978. The model has no mismatch: a fit describes the nominal part of one corner, and the bench refuses a mismatch sample, whose block decks would each draw other mismatch than the whole reference.

### Crossings

`make crossings` runs every bench once at three more crossings, outside the sign-off. The figures below come from that run at commit 322a27a (the same benches and corners, with `-j 4`), with the core extracted. The crossings are fast transistors at 125 °C with the lowest supply (ff_hot_low), fast transistors at 125 °C and 1.98 V with high resistance and capacitance (ff_hot_highrc), and slow transistors at 125 °C with the lowest supply and high resistance and capacitance (ss_hot_low).

| Item | ff_hot_low | ff_hot_highrc | ss_hot_low |
|---|---|---|---|
| TC after trim (ppm/°C) | 12.7 | 41.0 | 11.9 |
| Codes chosen by the trim (level, slope) | 53, 5 | 59, 8 | 16, 9 |
| Trimmed output, change from 1.62 V to 1.98 V at 27 °C (%) | 0.032 | 0.010 | 0.053 |
| Untrimmed output after power-up (V) | 0.4735 | 0.4737 | 0.5178 |
| Supply current (µA) | 36.8 | 27.5 | 29.4 |
| Curvature box of VREF (mV) | 0.73 | 1.04 | 0.76 |
| Drain-source voltage of device w (V) | 0.226 | 0.205 | 0.213 |
| Least branch current over −40 °C to 125 °C (µA) | 0.71 | 0.53 | 0.53 |
| PSRR at 1 kHz at 1.62 V and 1.98 V (dB) | 57.1, 61.3 | 57.0, 57.9 | 57.4, 58.8 |
| ADA and buffer phase margins (°) | 86.1, 65.6 | 95.3, 72.2 | 93.3, 72.1 |

Every limit of the sign-off holds at the crossings, except the specification's own corners for the supply current (bounded at typical only) and the curvature row (judged at typical only). At ff_hot_highrc the TC after trim is 41.0 ppm/°C, under the 80 ppm/°C limit but above the typical stretch, and the level code of 59 leaves 4 codes for mismatch.

## Layout

The core (extractor, device w with its cascode, the I_w mirrors with their cascodes, R_K and R_K', and the ADA with its compensation) is drawn by the Magic script `layout/kusmo_core.tcl` from the kit's device generators. It places rows of unit devices, draws its own straps and vertical trunks, labels every port on metal3 and surrounds the core with a substrate guard ring. `make layout` writes `build/layout/kusmo_core.gds`, which is never committed. The unit counts of every group are set at the top of the script.

Matched groups are common-centroid arrays with a dummy at each end of every row: the extractor's a and b units, the I_w mirror with its two copies, the n mirror with its return, the ADA's mirror load, and the ADA pair with the stacked narrow device at the centre of the wide one. R_K is three 50 µm units and R_K' four, interleaved so that R_K' takes both ends and the centre and both share one centroid, with a dummy strip at each side. The bias sources of the extractor are 4x4 stacks of their unit, each in its own row. Every unit of device w has its own drain and source diffusion, as the netlist gives it, because the leakage of a shared drain would move V_1 by about 3 mV at 125 °C. The 40 µm mirror units have a tap column in every gap of their rows, because the taps above and below a row would otherwise leave the middle of the diffusion more than 15 µm from a tap. The Miller capacitor is four 28 µm MIM units.

`signoff/kusmo_core.toml` holds the core's DRC, LVS and TC with the core extracted, and plants one layout fault (the cascode gate of device w left on TOP), which LVS must catch. `signoff/kusmo.toml` lists the core with its layout, so every row there simulates the extracted core. Inner nets of the core then carry flattened names (`xdut.xcore.xwip_vk` for `xwip/VK`), and device currents are read from replicas in the testbench.

The same clean-clone run at commit 7f2d978 ended `signoff run signoff/kusmo_core.toml` with SIGNOFF PASS (DRC in KLayout and Magic, LVS, the planted fault and `tc_extracted` at every corner) in about 3 minutes.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| TC after trim, core extracted (ppm/°C, at most 80) | 13.8 | 11.9 | 19.7 |

The core measures 123.7 µm × 535.4 µm (66,244 µm² by the sign-off's figure). DRC is clean in KLayout and in Magic, and LVS matches.

![Core layout](doc/kusmo_core_layout.png)

The picture is made by `make layout-plot` (`doc/layout_plot.py`, KLayout).

## Use

You need ngspice, OpenVAF, the SKY130 PDK under `$PDK_ROOT`, Python 3 with pytest and numpy (matplotlib for the plots), and the project's sign-off command `signoff`, which judges every row of the specification. Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and this version ends OPEN.

| Command | What it does |
|---|---|
| `make sim` | power-up and trim of the whole reference at typical, printing VREF, TC and both codes |
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/`, then the open items of `signoff/pending` |
| `make characterise` | sweeps every slope code at typical and prints the chord target for `trim/procedure.py` |
| `make crossings` | every bench once at the crossing corners, outside the sign-off |
| `make mismatch` | each group's share of the untrimmed output's mismatch sigma, 30 samples at typical on the schematic |
| `make power` | power-up from a 10 ms ramp at ss_cold and ff_hot, and recovery from a 20 µs dip to 0 V at tt and ss_cold, and the untrimmed output against the supply |
| `make drift` | the TC after trim of every mismatch sample, 30 at typical and 12 at each extreme corner |
| `make model` | compiles the Verilog-A model into `build/model/kusmo.osdi` |
| `make curves` | the supply step at tt and ss_cold and the output noise at every corner, outside the sign-off |
| `make plots` | the datasheet plots from the last sign-off run and `make curves` (needs matplotlib) |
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
| `model/` | the Verilog-A model and the fit of its parameters |
| `layout/` | the Magic script that draws the core |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests, the stored test case and the planted faults |
| `doc/` | the datasheet and its plots, the design review table, the design failures met on the way, the mismatch shares, the attempts at missed rows and the core layout picture |

## Departures from the plan

The design follows the project's architecture plan except in these points.

| Point | Plan | This design | Reason |
|---|---|---|---|
| Core sum | V_1 = 2·V_E − V_GS,w | V_1 = (7/3)·V_E − (4/3)·V_GS,w, with R_K of three 50 µm units and R_K' of four | the extractor's drift left too small a PTAT part for the slope code to reach, and a larger weight of V_GS,w spread the corners' slope codes with the sheet resistance |
| Extractor bias | I_a : I_b = 4 : 9 from I_P | I_b = 2.45·I_P, I_a = 0.3·I_P + 0.4·I_Q, so kusmo_vtx has an IQ port inside the core | takes the convex bow of the extractor out of V_1, and leaves V_E an overdrive term that narrows the corners' slope codes |
| Squarer divisor | I_Q = I_P² / I_D | I_Q = 3.33·I_P² / I_F with I_F = 0.8·I_P + 3 I_D copies | I_D falls with temperature, so the plan's I_Q was not PTAT-squared |
| ADA bias | curvature set by the bias of w | I_Q copy of 0.5 I_Q over a four-unit I_P tail | the extractor's bias now carries most of the curvature correction |
| Supply current | about 25 µA | 27.6 µA at typical | larger extractor bias and the I_Q share in I_a |
| Least branch | 0.5 µA at ss_cold | also 0.5 µA over −40 °C to 125 °C at every corner | the specification's rule covers the whole range |

The beta multiplier starts from a MIM capacitor that couples the supply ramp into its gates and draws no static current. An operating point can still land in the zero-current state, so every bench that starts from an operating point sets a nodeset on the PTAT bias line, and start-up itself is shown only by the transient of the `startup` bench.
