# KUSMO 0.5 V trimmed voltage reference

KUSMO is a 0.5 V voltage reference for SAR converters on SKY130. It is built from MOS devices and poly resistors only, with no bipolar device, and draws 27.6 µA at typical. It runs from a 1.62 V to 1.98 V supply over −40 °C to 125 °C and drives a 10 pF converter load directly. You trim each part once with two static codes, a 6-bit level code and a 4-bit slope code, from readings at 27 °C and 125 °C. After trim the output stays within 0.3 % of 0.5 V at 27 °C and drifts 12 to 20 ppm/°C at the process corners.

The output is set by a threshold-voltage extractor and a weak-inversion device, which together cancel most of the temperature drift, and an asymmetric amplifier adds a PTAT-squared term against the remaining curvature. The slope code sets the amplifier's feedback tap and with it the PTAT term. The level code selects a tap of a resistor string below the amplifier's output V_C, and a unity-gain buffer drives VREF from that tap.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| VREF | output | 0.5 V after trim, into 10 pF |
| LVL5 to LVL0 | input | level code, 0 to 63, 32 nominal, 0.2 % of the tap ratio a step |
| SLP3 to SLP0 | input | slope code, 0 to 15, 8 nominal |

The code pins take static CMOS levels from VSS to VDD. Each pin has a weak long-channel pull toward the nominal code (LVL5 and SLP3 up, the others down), so an open pin reads the nominal code and a part with every code pin open behaves as one driven to level 32 and slope 8. A pull draws 0.1 µA to 0.3 µA only while its pin is driven against it. Drive the pins from fuses or a register that holds them for as long as the reference runs.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | −40 | 27 | 125 | °C |
| Load capacitance on VREF | | 10 | | pF |
| Supply ramp time, 0 V to VDD | 1 µs | 10 µs | 10 ms | |

Every figure below was simulated with 10 pF on VREF and with each code pin driven to VSS or VDD through 1 kΩ. Intermediate pin levels were not simulated. The reference has no enable pin and starts by itself when VDD rises. Start-up was simulated from 1 µs, 10 µs and 10 ms ramps and after a 20 µs dip to 0 V.

## Electrical characteristics

Every figure is a simulation in ngspice with the SKY130 models. "Extracted" means that the core (extractor, weak-inversion device, resistors R_K and R_K' and the asymmetric amplifier) was simulated from its drawn layout with capacitance extracted, and every other block from its schematic with estimated wire loads. The corners are tt (typical, 1.8 V, 27 °C), ss_cold (slow, 1.62 V, −40 °C), ff_hot (fast, 1.98 V, 125 °C) and ss_cold_lowrc (slow transistors with low resistance and capacitance, 1.62 V, −40 °C). Min and max are taken over these corners, and where a mismatch run is named, over its samples as well. The runs are:

- **CI** — `signoff run signoff/kusmo.toml` in a clean-clone run of `.ci/run` at commit 7f2d978, core extracted, 30 mismatch samples at tt and 12 at each of ss_cold, ff_hot and ss_cold_lowrc.
- **curves** — `make curves` (supply step and noise) at commit 6f1def8, core extracted, whose circuit is the same.
- **power** — `make power` at commit e62c2b8, core extracted, whose circuit is the same.
- **model** — the model's own equations with the defaults of `model/kusmo.va`, the typical fit of the CI run.

| Parameter | Conditions | Min | Typ | Max | Unit | Run, kind |
|---|---|---|---|---|---|---|
| Output voltage after trim | 27 °C, nominal part of each corner | 0.49986 | 0.49986 | 0.50029 | V | CI, extracted |
| Output error after trim | 27 °C, 30 mismatch samples at tt | | 0.057 (sigma) | 0.107 | % | CI, extracted |
| Output error after trim | 27 °C, 12 mismatch samples at each of ss_cold, ff_hot, ss_cold_lowrc | | | 0.969 | % | CI, extracted |
| TC after trim, box method | −40 °C to 125 °C, nominal part | 11.9 | 13.8 | 19.7 | ppm/°C | CI, extracted |
| Output before trim | level 32, slope 8, 27 °C at tt, each corner's own temperature elsewhere | 0.4734 | 0.4976 | 0.5213 | V | CI, extracted |
| Output before trim, mismatch | 30 samples at tt, 27 °C | −3.30 | −0.37 (mean), 1.48 (sigma) | +3.19 | % | CI, extracted |
| Level step | tap ratio a code | | 0.200 | | % | model |
| Level range | codes 0 to 63, against code 32 | −6.4 | | +6.2 | % | model |
| Slope step | change of V(125 °C) − V(27 °C) a code, at tt | | −1.44 | | mV | model |
| Supply change, trimmed part | 1.62 V to 1.98 V at 27 °C | 0.032 | 0.040 | 0.113 | % | CI, extracted |
| PSRR at 1 kHz | VDD 1.62 V, 1.8 V and 1.98 V | 48.1 | 59.6 | 63.1 | dB | CI, extracted |
| PSRR, least from 10 Hz to 1 MHz | VDD 1.62 V and 1.98 V, near 400 kHz | 9.6 | | 12.5 | dB | CI, extracted |
| Supply current | settled after power-up | 22.0 | 27.6 | 36.9 | µA | CI, extracted |
| Start-up, within 1 % | after a 10 µs ramp ends | 3.7 | 14.8 | 25.5 | µs | CI, extracted |
| Start-up, within 1 % | after a 1 µs ramp ends, ss_cold and ff_hot | 9.0 | | 25.5 | µs | CI, extracted |
| Start-up, 10 ms ramp | ss_cold and ff_hot | | settled before the ramp ends | | | power, extracted |
| Recovery from a 20 µs dip to 0 V, within 1 % | after VDD returns, tt and ss_cold | | 17.3 | 25.9 | µs | power, extracted |
| Output noise | 0.1 Hz to 10 Hz, .noise estimate | 28.2 | 33.9 | 43.2 | µV rms | curves, extracted |
| Output noise | 10 Hz to 1 MHz, .noise estimate | 131.1 | 164.8 | 214.2 | µV rms | curves, extracted |
| Output noise density | 1 kHz, .noise estimate | 413 | 483 | 598 | nV/√Hz | curves, extracted |
| Supply step response, peak | 1.62 V to 1.98 V in 1 µs, tt and ss_cold | | +144.3 | +146.0 | mV | curves, extracted |
| Supply step response, within 0.1 % | after the rising edge ends, tt and ss_cold | | 10.1 | 14.3 | µs | curves, extracted |
| Buffer phase margin | 10 pF | 65.6 | 73.0 | 82.5 | ° | CI, extracted |
| Core amplifier phase margin | least of slope codes 0, 8 and 15 | 86.8 | 91.8 | 95.4 | ° | CI, extracted |
| Core amplifier phase margin, mismatch | 12 samples at ss_cold_lowrc | 82.6 | | | ° | CI, extracted |
| Buffer offset, mismatch | 30 samples at tt | | 0.572 (sigma) | | mV | CI, extracted |
| Output change, every code pin open | against the nominal codes driven | | | 1.3e-6 | % | CI, extracted |
| Model against transistors | −40 °C to 125 °C, five code pairs | 0.043 | 0.043 | 0.078 | mV | CI, extracted |

Typ is the tt corner unless the column says otherwise. The mismatch rows are schematic blocks with the extracted core, like every other CI figure.

The supply current is that of the whole reference at the corner's supply after power-up. At ff_hot it rises to 36.9 µA, because the PTAT bias currents grow with temperature.

## Trim

You trim a part at two temperatures, 125 °C and 27 °C, with six readings of VREF in all. The readings are taken with a 10 pF load and at the supply at which the part will be used, ideally 1.8 V. A part trimmed at one supply moves at most 0.113 % at 27 °C when the supply goes from 1.62 V to 1.98 V (CI, ss_cold_lowrc), so the supply at trim is not critical.

1. At 125 °C, read VREF at level 32, slope 8 (V_H8) and at level 32, slope 0 (V_H0).
2. At 27 °C, read VREF at level 32, slope 8 (V_R8) and at level 32, slope 0 (V_R0).
3. Compute the chord of each slope code, scaled to 0.5 V: C8 = (V_H8 − V_R8) · 0.5 / V_R8 and C0 = (V_H0 − V_R0) · 0.5 / V_R8. The chord per slope step is s = (C8 − C0) / 8.
4. Set the slope code to k_s = 8 + round((S* − C8) / s), clamped to 0 to 15, where the target chord S* = −0.39476 mV is that of the typical corner's flattest curve.
5. At 27 °C, read VREF at level 32 and slope k_s (V_RS). Set the level code to k_l = 32 + round(500 · (0.5 / V_RS − 1)), clamped to 0 to 63.
6. Read VREF at k_l and k_s. If the tap ratio predicts that k_l − 1 or k_l + 1 lands closer to 0.5 V, that is V · (500 + k − 32) / (500 + k_l − 32) for the neighbour k, move to it.

Round halves away from zero. `trim/procedure.py` holds the same procedure (`run_trim`), and the sign-off runs it on every simulated part through `benches/trim_bench.py`.

The level code covers −6.4 % to +6.2 % of the untrimmed output. The corners alone need codes from 12 (ss_cold_lowrc) to 53 (ff_hot), and mismatch spreads the untrimmed output with a sigma of about 1.5 % (7 codes), so a part at the slow and cold or the fast and hot edge of the process can run out of level code. In the CI run, 4 of the 36 mismatch samples at the extreme corners clamped, and the worst was left 0.969 % from 0.5 V (ff_hot sample 9). Every one of the 30 samples at tt trimmed to within 0.107 %.

## Behavioural model

`model/kusmo.va` is a Verilog-A model of the reference for system simulation. It gives VREF from the temperature and both codes, and has the same pins in the same order as the subcircuit `kusmo` in `ip/kusmo.spice`. It reads each code pin against VDD/2. It holds no dynamics, supply dependence, noise, supply current or mismatch, so use the transistor netlist where those matter. A fit describes the nominal part of one corner. The bench refuses a mismatch sample, because each of its block decks would draw other mismatch than the whole reference.

The model follows the circuit's equations. The core output at the nominal slope code, V_C,nom(T), is a polynomial in temperature. The amplifier holds its feedback tap at V_FB = V_C,nom + 8·R_s·ΔI, and at slope code k_s the string drops k_s·R_s·ΔI(k_s) from there to V_C, where ΔI = I_P − I_D is the current that the slope string carries and R_s its unit resistance. ΔI(k_s) includes the change that the output conductance of its sources gives when the string's top moves with the code. The level tap then gives V_L = V_C·(R_0 + k_l·R_u)/R_tot, and the buffer adds its offset.

Compile it with OpenVAF (`make model` writes `build/model/kusmo.osdi`) and load it in ngspice before the netlist is read:

```
.control
pre_osdi build/model/kusmo.osdi
.endc
.model kusmo_tt kusmo vc_0=... di_1=...
nref vdd 0 vref lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 kusmo_tt
```

The parameters' defaults in `model/kusmo.va` are the fit at the typical corner from the CI run. The model testbench, `benches/model_bench.py`, fits the parameters at any corner from simulations of the blocks alone: the core with its bias blocks and both strings at their nominal codes, the slope string with V_C held by a source (and swept again with V_C 50 mV lower for the output conductance), the level string at codes 0, 32 and 63, and the buffer as a follower. It writes the fitted card to `kusmo_fit.mod` in its run folder. It then compares the model with the whole reference as transistors, core extracted, at five code pairs (32 and 8, and each corner of both ranges) every 15 °C from −40 °C to 125 °C.

| Corner | tt | ss_cold | ff_hot | ss_cold_lowrc |
|---|---|---|---|---|
| Largest \|model − transistors\| (mV) | 0.043 | 0.043 | 0.078 | 0.051 |
| Where (level, slope, temperature) | 0, 0, 125 °C | 63, 15, −40 °C | 0, 0, 125 °C | 0, 0, 125 °C |

The figures come from the CI run, with the core extracted. The bench took 5 to 6 minutes a corner in the CI run, most of it in the transistor reference.

## Curves

The curves are drawn by `doc/plots.py` (`make plots`) from the runs named in each caption.

TC after trim at every corner, nominal part (CI):

![Trimmed output against temperature](vref_temperature.png)

Untrimmed and trimmed output of the 30 mismatch samples at tt, at 27 °C (CI):

![Mismatch spread](vref_mismatch.png)

Supply rejection from 10 Hz to 1 MHz at both ends of the supply range, nominal codes (CI). The rejection is flat at 48 dB to 89 dB up to about 1 kHz and falls to its least, 9.6 dB to 12.5 dB, near 400 kHz:

![Supply rejection](psrr.png)

Power-up from a 10 µs supply ramp, nominal codes (CI). The output overshoots to between 0.84 V and 1.35 V before it settles, so a converter must not sample until 30 µs after the ramp ends:

![Power-up](startup.png)

Response to a fast supply step from 1.62 V to 1.98 V with a 1 µs edge and back, nominal codes (curves). DR16 of the design review table covers it:

![Supply step](supply_step.png)

Output noise density, nominal codes (curves). These are estimates from ngspice's small-signal `.noise` analysis at the operating point. Flicker noise dominates up to about 1 kHz:

![Output noise](noise.png)

Model error against the transistors, the largest of the five code pairs at each temperature (CI):

![Model error](model_error.png)

## Supply disturbances

The reference rejects slow supply changes well (48 dB or more at 1 kHz), but fast edges reach the output. A 0.36 V step with a 1 µs edge moves VREF by up to 146 mV, and VREF comes back within 0.1 % 10.1 µs (tt) and 14.3 µs (ss_cold) after the edge ends (curves). The falling step moves it by up to 69 mV for 4.5 µs. In that run the core amplifier's output leaves its operating point by more than 0.6 V before its loop recovers. Where the supply can step, filter VDD of the reference, or hold conversions until VREF has settled again. Slower edges were not simulated.

## Layout

The core is drawn, 123.7 µm × 535.4 µm (66,244 µm²), with matched groups in common-centroid arrays, dummies at every row end, and a substrate guard ring. It passes DRC in KLayout and Magic and matches its schematic in LVS. The other blocks (beta multiplier, squarer, strings, decoders and buffer) are schematics. Their layout is not drawn yet.

![Core layout](kusmo_core_layout.png)

## Limitations

- The level range does not hold four sigma of mismatch at the extreme corners, so some slow-cold and fast-hot parts clamp their level code and trim only to within about 1 % (see Trim). The untrimmed output's mismatch sigma is about 1.5 %, against the 0.6 % that the range needs.
- Fast supply edges disturb VREF for up to 14 µs (see Supply disturbances).
- Only the core is drawn. The figures take every other block from its schematic with estimated wire loads.
