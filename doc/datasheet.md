# KUSMO 0.5 V trimmed voltage reference

KUSMO is a 0.5 V voltage reference for SAR converters on SKY130. It is built from MOS devices and poly resistors only, with no bipolar device, and draws 29.2 µA at typical. It runs from a 1.62 V to 1.98 V supply over −40 °C to 125 °C and drives a 10 pF converter load directly. You trim each part once with two static codes, a 6-bit level code and a 4-bit slope code, from readings at 27 °C and 125 °C. After trim the output stays within 0.3 % of 0.5 V at 27 °C and drifts 11.2 to 39.4 ppm/°C at the process corners. A discharged 10 pF meeting VREF is recovered to within 0.1 % of its level before the kick in at most 1.5 µs.

The output is set by a threshold-voltage extractor and a weak-inversion device, which together cancel most of the temperature drift, and an asymmetric amplifier adds a PTAT-squared term against the remaining curvature. The slope code sets the amplifier's feedback tap and with it the PTAT term. The level code selects a tap of a resistor string below the amplifier's output V_C. A low-pass filter between the tap and the buffer keeps the core's noise and supply feed-through from VREF, and a unity-gain buffer drives VREF from the filtered tap. The buffer's output device is an NMOS source follower, which sources many times its quiescent current when a converter draws charge, and its loop senses VREF slowly through a resistor and fast through a replica follower, so that a charge kick never reaches the loop.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| VREF | output | 0.5 V after trim, into 10 pF |
| LVL5 to LVL0 | input | level code, 0 to 63, 32 nominal, 0.2 % of the tap ratio a step |
| SLP3 to SLP0 | input | slope code, 0 to 15, 8 nominal |

The code pins take static CMOS levels from VSS to VDD. Each pin has a weak long-channel pull toward the nominal code (LVL5 and SLP3 up, the others down), so an open pin reads the nominal code and a part with every code pin open behaves as one driven to level 32 and slope 8. A pull draws a few tenths of a microampere while its pin is driven against it. A pull-down draws this current from the pin's driver, so it is not part of the supply current. Drive the pins from fuses or a register that holds them for as long as the reference runs.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | −40 | 27 | 125 | °C |
| Load capacitance on VREF | 1 | 10 | 20 | pF |
| Supply ramp time, 0 V to VDD | 1 µs | 10 µs | 10 ms | |

Every figure below was simulated with 10 pF on VREF, unless the row names another load, and with each code pin driven to VSS or VDD through 1 kΩ. Intermediate pin levels were not simulated. The reference has no enable pin and starts by itself when VDD rises. Start-up was simulated from 1 µs and 10 µs ramps on this version, and from a 10 ms ramp and after a 20 µs dip to 0 V on an earlier one (see `doc/design.md`).

## Electrical characteristics

Every figure is a simulation in ngspice with the SKY130 models. "Extracted" means that the core (extractor, weak-inversion device, resistors R_K and R_K' and the asymmetric amplifier) was simulated from its drawn layout with capacitance extracted, and every other block from its schematic with estimated wire loads. The corners are tt (typical, 1.8 V, 27 °C), ss_cold (slow, 1.62 V, −40 °C), ff_hot (fast, 1.98 V, 125 °C), ss_cold_lowrc (slow transistors with low resistance and capacitance, 1.62 V, −40 °C) and ff_hot_highrc (fast transistors with high resistance and capacitance, 1.98 V, 125 °C). Min and max are taken over these corners, and where a mismatch run is named, over its samples as well. The runs are:

- **CI**: `signoff run signoff/kusmo.toml` in a clean-clone run of `.ci/run` at commit b04f987, core extracted, 30 mismatch samples at tt and 12 at each of ss_cold, ff_hot, ss_cold_lowrc and ff_hot_highrc.
- **model**: the model's own equations with the defaults of `model/kusmo.va`, the typical fit of `signoff sim signoff/kusmo.toml model` at commit 36dd0e1. The circuit has changed since, and the defaults were not fitted again (the CI run fits the model at each corner and compares it with the transistors there).

The table below was last filled from the clean-clone run at commit 931758d, before the stacked current copies of this version, except for the rows marked CI b04f987. The README gives the figures of the run at commit b04f987 for every corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Run, kind |
|---|---|---|---|---|---|---|
| Output voltage after trim | 27 °C, nominal part of each corner | 0.49955 | 0.49955 | 0.49983 | V | CI, extracted |
| Output error after trim | 27 °C, 30 mismatch samples at tt | | | 0.099 | % | CI b04f987, extracted |
| Output error after trim | 27 °C, 12 mismatch samples at each of the four extreme corners | | | 0.128 | % | CI b04f987, extracted |
| TC after trim, box method | −40 °C to 125 °C, nominal part | 11.2 | 11.2 | 39.4 | ppm/°C | CI b04f987, extracted |
| Output before trim | level 32, slope 8, 27 °C at tt, each corner's own temperature elsewhere | 0.4744 | 0.4967 | 0.5219 | V | CI, extracted |
| Output before trim, mismatch | 30 samples at tt, 27 °C | | 0.55 (sigma) | | % | CI b04f987, extracted |
| Level step | tap ratio a code | | 0.200 | | % | model |
| Level range | codes 0 to 63, against code 32 | −6.4 | | +6.2 | % | model |
| Supply change, trimmed part | 1.62 V to 1.98 V at −40 °C, 27 °C and 125 °C | 0.050 | 0.072 | 0.137 | % | CI b04f987, extracted |
| PSRR at 1 kHz | VDD 1.62 V, 1.8 V and 1.98 V | 44.6 | 62.1 | 73.9 | dB | CI, extracted |
| PSRR, least from 10 Hz to 1 MHz | VDD 1.62 V and 1.98 V, near 1 MHz | 40.2 | 41.2 | 42.2 | dB | CI, extracted |
| Supply step response, peak | 1.62 V to 1.98 V and back, 1 µs edges | 1.49 | 1.96 | 2.03 | mV | CI, extracted |
| Supply step response, within 0.1 % | after either edge ends | 6.2 | 13.3 | 20.2 | µs | CI, extracted |
| Supply current | settled after power-up | 23.3 | 29.2 | 40.4 | µA | CI b04f987, extracted |
| Start-up, within 1 % | after a 10 µs ramp ends | 16.0 | 23.1 | 30.7 | µs | CI, extracted |
| Start-up, within 1 % | after a 1 µs ramp ends | | | | µs | see below |
| Highest VREF at power-up | 10 µs ramp | 0.474 | 0.497 | 0.522 | V | CI, extracted |
| Highest VREF at power-up | 1 µs ramp | 0.474 | 0.497 | 0.530 | V | CI, extracted |
| Charge kick, dip | discharged 10 pF through 100 Ω and the testbench's transmission gate (nfet w = 5 µm, pfet w = 10 µm, l = 0.15 µm, 2 ns edges), codes 32 and 8, 10 pF load | 167.9 | 182.0 | 186.0 | mV | CI, extracted |
| Charge kick, within 0.1 % | of the level before the kick, after the switch closes | 0.83 | 1.13 | 1.49 | µs | CI b04f987, extracted |
| Charge kick, within 122 µV | of VREF 10 µs after the switch closes | 1.19 | 1.59 | 1.67 | µs | CI, extracted |
| Charge kick, shift | VREF 10 µs after the switch closes, against the level before | 0.14 | 0.19 | 0.26 | mV | CI, extracted |
| Buffer phase margin | 1 pF, 10 pF and 20 pF | 95.3 | 99.0 | 99.1 | ° | CI, extracted |
| Core amplifier phase margin | least of slope codes 0, 8 and 15 | 80.1 | 83.6 | 86.7 | ° | CI, extracted |
| Core amplifier phase margin, mismatch | 12 samples at ss_cold_lowrc | 79.5 | | | ° | CI, extracted |
| Buffer offset, mismatch | 30 samples at tt | | 0.548 (sigma) | | mV | CI, extracted |
| Output noise | 0.1 Hz to 10 Hz, .noise estimate, tt | | 17.4 | | µV rms | CI b04f987, extracted |
| Output noise | 10 Hz to 1 MHz, .noise estimate, tt | | 58.7 | | µV rms | CI b04f987, extracted |
| Output change, every code pin open | against the nominal codes driven | | | 1.9e-4 | % | CI, extracted |
| Model against transistors | −40 °C to 125 °C, five code pairs | 0.133 | 0.193 | 0.403 | mV | CI b04f987, extracted |

Typ is the tt corner unless the column says otherwise. The mismatch rows are schematic blocks with the extracted core, like every other CI figure.

No figure is given on this version for start-up after a 1 µs ramp. At ss_cold it takes longer than the 10 µs row's figure. The sign-off's row for it, at most 50 µs after a 1 µs ramp ends at ss_cold and ff_hot, held in the CI run at commit b04f987.

The supply current is that of the whole reference at the corner's supply after power-up. It keeps 0.8 µA (2.8 %) of the 30 µA limit at typical (CI b04f987). A part's supply current follows its own I_P, whose mismatch was not simulated for this row. At ff_hot it rises to 40.4 µA, because the PTAT bias currents grow with temperature.

## Trim

You trim a part at two temperatures, 125 °C and 27 °C, with six readings of VREF in all. The readings are taken with a 10 pF load and at the supply at which the part will be used, ideally 1.8 V. A part trimmed at one supply moves at most 0.137 % when the supply goes from 1.62 V to 1.98 V at −40 °C, 27 °C or 125 °C (CI b04f987, ss_cold_lowrc at 125 °C), so the supply at trim is not critical.

1. At 125 °C, read VREF at level 32, slope 8 (V_H8) and at level 32, slope 0 (V_H0).
2. At 27 °C, read VREF at level 32, slope 8 (V_R8) and at level 32, slope 0 (V_R0).
3. Compute the chord of each slope code, scaled to 0.5 V: C8 = (V_H8 − V_R8) · 0.5 / V_R8 and C0 = (V_H0 − V_R0) · 0.5 / V_R8. The chord per slope step is s = (C8 − C0) / 8.
4. Set the slope code to k_s = 8 + round((S* − C8) / s), clamped to 0 to 15, where the target chord S* = +0.853 mV is that of the typical corner's flattest curve.
5. At 27 °C, read VREF at level 32 and slope k_s (V_RS). Set the level code to k_l = 32 + round(500 · (0.5 / V_RS − 1)), clamped to 0 to 63.
6. Read VREF at k_l and k_s. If the tap ratio predicts that k_l − 1 or k_l + 1 lands closer to 0.5 V, that is V · (500 + k − 32) / (500 + k_l − 32) for the neighbour k, move to it.

Round halves away from zero. `trim/procedure.py` holds the same procedure (`run_trim`), and the sign-off runs it on every simulated part through `benches/trim_bench.py`.

The level code covers −6.4 % to +6.2 % of the untrimmed output. The four extreme corners need level codes from 4 (ss_cold_lowrc) to 58 (ff_hot_highrc), and mismatch spreads the untrimmed output with a sigma of 0.55 % (about 2.7 codes), so a part at the slow and cold edge with low resistance or at the fast and hot edge with high resistance can run out of level code. The slope codes of the nominal parts are 0 (ff_hot) to 4 (ss_cold), and fast hot parts clamp at 0. In the CI run at commit b04f987, 11 of the 13 ff_hot parts clamped their slope code at 0 and one ss_cold_lowrc part clamped both codes at 0. Every part still trimmed to within 0.13 % (0.099 % over the 30 samples at tt).

## Behavioural model

`model/kusmo.va` is a Verilog-A model of the reference for system simulation. It gives VREF from the temperature and both codes, and has the same pins in the same order as the subcircuit `kusmo` in `ip/kusmo.spice`. It reads each code pin against VDD/2. It holds no dynamics, supply dependence, noise, supply current or mismatch, so use the transistor netlist where those matter. A fit describes the nominal part of one corner. The bench refuses a mismatch sample, because each of its block decks would draw other mismatch than the whole reference.

The model follows the circuit's equations. The core output at the nominal slope code, V_C,nom(T), is a polynomial in temperature. The amplifier holds its feedback tap at V_FB = V_C,nom + 8·R_s·ΔI, and at slope code k_s the string drops k_s·R_s·ΔI(k_s) from there to V_C, where ΔI = I_P − I_D is the current that the slope string carries and R_s its unit resistance. ΔI(k_s) includes the change that the output conductance of its sources gives when the string's top moves with the code. The level tap then gives V_L = V_C·(R_0 + k_l·R_u)/R_tot, and the buffer adds its offset, which changes with V_L by a fitted gain term (about −10 mV a volt at tt, because the input pair's drains sit at different voltages and follow the output on one side only).

Compile it with OpenVAF (`make model` writes `build/model/kusmo.osdi`) and load it in ngspice before the netlist is read:

```
.control
pre_osdi build/model/kusmo.osdi
.endc
.model kusmo_tt kusmo vc_0=... di_1=...
nref vdd 0 vref lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 kusmo_tt
```

The parameters' defaults in `model/kusmo.va` are the typical fit of an earlier version and do not describe this circuit. Take a card from the model testbench at your corner. The model testbench, `benches/model_bench.py`, fits the parameters at any corner from simulations of the blocks alone: the core with its bias blocks and both strings at their nominal codes, the slope string with V_C held by a source (and swept again with V_C 50 mV lower for the output conductance), the level string at codes 0, 32 and 63, and the buffer as a follower, swept again with its input 50 mV lower for the gain term. It writes the fitted card to `kusmo_fit.mod` in its run folder. It then compares the model with the whole reference as transistors, core extracted, at five code pairs (32 and 8, and each corner of both ranges) every 15 °C from −40 °C to 125 °C.

The largest \|model − transistors\| is the electrical table's row "Model against transistors", and the README gives it at each corner. The model holds no output resistance, so it gives VREF with no load. The charge kick and the load regulation are in the transistor netlist only.

## Using VREF with a converter

A SAR converter draws charge from VREF at every bit trial. The worst single draw is its whole capacitor array recharged from 0 V. With a 10 pF array on the 10 pF that VREF always carries, that is 5 pC, and charge sharing drops VREF by 168 mV to 186 mV within a few nanoseconds with the testbench's transmission gate. A faster or stronger switch gives a deeper dip. The buffer's NMOS follower then turns on about a hundredfold and brings VREF back within 0.1 % of its level before the kick in 0.86 µs to 1.19 µs at the four corners (CI), and in 1.14 µs to 1.55 µs at the three crossings of `make crossings` (the converter benches alone, `signoff sim benches/crossings.toml startup startup_fast psrr buf_pm buf_load kick supply_step --corner ff_hot_low,ff_hot_highrc,ss_hot_low` at commit d5263f5, whose circuit is that of the CI run), where every converter row of the sign-off holds as well. A bit trial that moves less charge recovers sooner. The buffer's phase margin stays above 95° for loads from 1 pF to 20 pF, because its loop takes its fast feedback from a replica of the output follower and not from VREF.

The loop senses VREF itself through an 88 µs network, so each kick leaves VREF a little above its level before the kick, by the dip's area over 88 µs. That shift is 0.14 mV to 0.26 mV after a 10 pF kick, and it decays with the same time constant. VREF is within 122 µV of its value 10 µs after the kick in 1.19 µs to 1.67 µs, and within 122 µV of its level before the kick only once the shift has decayed. Under continuous conversion the loop holds the average of VREF, so VREF between kicks settles above its idle level by about the dip's area times the conversion rate. The shift grows with the rate and the charge a conversion draws, and it is constant at a constant rate, so a converter that calibrates its reference at its own conversion rate does not see it. No kick train was simulated in the sign-off.

You need a reservoir capacitor on VREF when a bit trial must settle faster than the buffer recovers, or when the shift with the conversion rate matters to you. A capacitor C_R on VREF holds the dip of a trial that draws the charge Q near Q/C_R, so half an LSB of a 12-bit converter (61 µV) for a 5 pC trial needs about 82 nF. The buffer recharges it between trials with the follower's time constant, about C_R times 35 mV over 2 µA. No load above 20 pF was simulated on this version, and the buffer's margin with such a capacitor was not checked.

## Curves

The curves are drawn by `doc/plots.py` (`make plots`) from the clean-clone CI run at commit b04f987, at all five corners.

TC after trim at every corner, nominal part:

![Trimmed output against temperature](vref_temperature.png)

Untrimmed and trimmed output of the 30 mismatch samples at tt, at 27 °C:

![Mismatch spread](vref_mismatch.png)

Charge kick at tt and ss_cold, against the level before the kick. The lower panel shows the ±0.1 % band and the 2 µs mark:

![Charge kick](kick.png)

Buffer phase margin against the load on VREF, with the buffer fed from level tap 32 through the filter:

![Buffer margin against load](buffer_margin.png)

Supply rejection from 10 Hz to 1 MHz at both ends of the supply range, nominal codes. The rejection is 44.6 dB to 89 dB at low frequency and falls to its least, 40.2 dB to 42.2 dB, near 1 MHz:

![Supply rejection](psrr.png)

Response to a supply step from 1.62 V to 1.98 V with a 1 µs edge and back, nominal codes:

![Supply step](supply_step.png)

Power-up from a 10 µs supply ramp, nominal codes. VREF rises without overshoot once the buffer's bias and the filtered tap are up:

![Power-up](startup.png)

Output noise density at tt, nominal codes, with the filter in place. These are estimates from ngspice's small-signal `.noise` analysis at the operating point. Flicker noise dominates up to about 1 kHz:

![Output noise](noise.png)

Model error against the transistors, the largest of the five code pairs at each temperature:

![Model error](model_error.png)

## Supply disturbances

A 0.36 V supply step with a 1 µs edge moves VREF by at most 2.0 mV, and VREF is back within 0.1 % 6.2 µs to 20.2 µs after the edge ends (CI). The core amplifier's output stage follows VDD through its gate capacitance, the filter between the level tap and the buffer takes most of what remains on V_C, and the buffer's follower sees the supply only through its drain. The least rejection, 40.2 dB near 1 MHz, comes from the follower's drain overlap into its gate node.

## Layout

The core is drawn, about 168 µm × 698 µm (117,420 µm², from its layout run at commit ac0df63), with matched groups in common-centroid arrays, dummies at every row end, and a substrate guard ring. It passes DRC in KLayout and Magic and matches its schematic in LVS. The other blocks (beta multiplier, squarer, strings, decoders, filter and buffer) are schematics. Their layout is not drawn yet. `doc/design.md` describes the drawing.

![Core layout](kusmo_core_layout.png)

## Limitations

- The untrimmed output at the nominal codes leaves the 0.472 V to 0.531 V window at ss_cold_lowrc (0.5336 V) and ff_hot_highrc (0.4661 V), because the typical part's best slope code is 2, not the nominal 8, and the sheet resistance moves the untrimmed output by 11.8 mV at tt. A part must be trimmed before use.
- The slope code of fast hot parts clamps at 0 (their best code lies just below it), and a slow cold part with low resistance can clamp its level code at 0. Every simulated part still trims to within 0.13 % at 27 °C and drifts at most 39.4 ppm/°C.
- The untrimmed output's mismatch sigma is 0.55 % (2.75 mV) at tt, against the 0.5 % aimed at.
- After a charge kick VREF stays up to 0.25 mV above its idle level and returns with an 88 µs time constant, and under continuous conversion it sits above its idle level by an amount that grows with the conversion rate (see Using VREF with a converter).
- The output noise from 10 Hz to 1 MHz is 58.7 µV rms at tt, within 1.3 µV of the 60 µV rms allowed.
- Only the core is drawn. The figures take every other block from its schematic with estimated wire loads.
