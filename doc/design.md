# KUSMO design notes

These notes give how the design departs from the project's architecture plan, how the core is drawn, and the runs made outside the sign-off. The electrical figures of this version are in the datasheet, `doc/datasheet.md`.

## Departures from the plan

| Point | Plan | This design | Reason |
|---|---|---|---|
| Core sum | V_1 = 2·V_E − V_GS,w | V_1 = (7/3)·V_E − (4/3)·V_GS,w, with R_K of three 50 µm units and R_K' of four | the extractor's drift left too small a PTAT part for the slope code to reach, and a larger weight of V_GS,w spread the corners' slope codes with the sheet resistance |
| Extractor bias | I_a : I_b = 4 : 9 from I_P | I_b = 2.6·I_P, I_a = 0.15·I_P + 0.47·I_Q, so kusmo_vtx has an IQ port inside the core | takes the convex bow of the extractor out of V_1, and leaves V_E an overdrive term that narrows the corners' slope codes |
| Squarer divisor | I_Q = I_P² / I_D | I_Q = 3.33·I_P² / I_F with I_F = 0.8·I_P + 3 I_D copies | I_D falls with temperature, so the plan's I_Q was not PTAT-squared |
| ADA bias | curvature set by the bias of w | I_Q copy of 0.5 I_Q over a four-unit I_P tail | the extractor's bias now carries most of the curvature correction |
| ADA output stage | compensation and output device referred to VSS, or cascoded | PMOS output devices (low threshold) with the compensation capacitor from V_C into the source of the OUTA-side drain cascode | keeps the pair and its curvature setting, and OUTA then follows VDD through the output devices' gate capacitance |
| Buffer ports | VDD VSS VBP INP INN OUT | VDD VSS VBP INP INN OUT FB FAST | FB is the output of the buffer's feedback network, closed to INN by the top level so that a bench can break the whole loop there, and FAST is its start-up timer's output, which also drives the filter's bypass |
| Buffer output | a class-AB stage that sources far more than its quiescent current | an NMOS follower on a VSS-referred gate, sensed at low frequency through 8 MΩ and at high frequency through a replica follower | the follower alone recovers a charge kick, and the loop, which no longer sees the kick, cannot wind up |
| Filter | a series resistor shorted until V_C has settled | kusmo_filt, 0.7 MΩ into 16 pF with a bypass switch on FAST, a leaf of its own | the buffer's timer runs from its own filtered bias, which the start-up kick does not reach |
| Current copies | 4x4 stacks of the 10/2 unit for every I_P copy | every I_P copy, the VBN and VBD diodes with their copies and the follower mirror's units as 4x4 stacks, each level one four-finger device (`nf=4`) | a four-finger device is binned and mismatched exactly as four units in parallel, and sixteen separate units a stack made ngspice read the netlist in 94 s instead of 20 s |
| Resistor corner | out of the untrimmed output | still 11.8 mV between the resistor corners at tt, the level string centred on the four crossings | balancing the extractor, which takes it out, also takes 21 mV from the output's rise over temperature, and the squarer's divisor returns it only at the cost of the I_Q law and the curvature |
| Supply current | about 25 µA | 29.2 µA at typical | larger extractor bias, the I_Q share in I_a and the follower and replica currents of the buffer |
| Least branch | 0.5 µA at ss_cold | also 0.5 µA over −40 °C to 125 °C at every corner | the specification's rule covers the whole range |

The beta multiplier starts from a MIM capacitor that couples the supply ramp into its gates and draws no static current. An operating point can still land in the zero-current state, so every bench that starts from an operating point sets a nodeset on the PTAT bias line, and start-up itself is shown only by the transients of the start-up benches.

## Layout

The core (extractor, device w with its cascode, the I_w mirrors with their cascodes, R_K and R_K', and the ADA with its compensation) is drawn by the Magic script `layout/kusmo_core.tcl` from the kit's device generators. It places rows of unit devices, draws its own straps and vertical trunks, labels every port on metal3 and surrounds the core with a substrate guard ring. `make layout` writes `build/layout/kusmo_core.gds`, which is never committed. The unit counts of every group are set at the top of the script.

Matched groups are common-centroid arrays with a dummy at each end of every row: the extractor's a and b units, the I_w mirror with its two copies, the n mirror with its return, the ADA's mirror load, and the ADA pair with the stacked narrow device at the centre of the wide one. R_K is three 50 µm units and R_K' four, interleaved so that R_K' takes both ends and the centre and both share one centroid, with a dummy strip at each side. The bias sources of the extractor are 4x4 stacks of their unit, each in its own row. Each b device of the extractor is two levels of 18 units in series, and the a device a 4x4 stack, all in one centroid array. The ADA's tail (four stacks) and output sink (two stacks) are 4x4 stacks of the VBN unit, two stacks a row, and its mirror load is drawn with low-threshold units. Every unit of device w has its own drain and source diffusion, as the netlist gives it, because the leakage of a shared drain would move V_1 by about 3 mV at 125 °C. The 40 µm mirror units have a tap column in every gap of their rows, because the taps above and below a row would otherwise leave the middle of the diffusion more than 15 µm from a tap. The ADA's compensation capacitor is six 28 µm MIM units, and its cascode-gate filter one more with a 60 µm resistor.

`signoff/kusmo_core.toml` holds the core's DRC, LVS and TC with the core extracted, and plants one layout fault (the cascode gate of device w left on TOP), which LVS must catch. `signoff/kusmo.toml` lists the core with its layout, so every row there simulates the extracted core. Inner nets of the core then carry flattened names (`xdut.xcore.xwip_vk` for `xwip/VK`), which the schematic does not have. The core testbench therefore reads the core only through its ports and the top-level nets, and takes every inner figure from a replica of the core's leaves on the same VBP, VBN and IQ (`benches/core_replica.spice`, typed out from the schematic by `make core-replica`). `make core-views` runs it on the schematic and on the extracted core. The other blocks are schematics and are not drawn yet.

![Core layout](kusmo_core_layout.png)

The picture is made by `make layout-plot` (`doc/layout_plot.py`, KLayout).

## Runs outside the sign-off

The converter benches (start-up at both ramps, supply rejection, buffer margins, kick and supply step) were run on this version at the three crossings below (`signoff sim benches/crossings.toml startup startup_fast psrr buf_pm buf_load kick supply_step --corner ff_hot_low,ff_hot_highrc,ss_hot_low` at commit d5263f5). Every row of the sign-off that they feed holds there: the kick recovers within 0.1 % in 1.14 µs to 1.55 µs (the longest at ff_hot_highrc), the buffer's margin is at least 98.3°, the least rejection from 10 Hz to 1 MHz is 40.2 dB, the supply step moves VREF at most 2.0 mV, the start-up takes at most 35.7 µs (ss_hot_low, 1 µs ramp) and VREF peaks at 0.517 V.

The other runs below were made on earlier versions and were not repeated on this one, whose buffer, filter and core amplifier differ. They are kept for what they showed about the core and the trim.

`make crossings` at commit 322a27a ran every bench once at three more crossings, with the core extracted: fast transistors at 125 °C with the lowest supply (ff_hot_low), fast transistors at 125 °C and 1.98 V with high resistance and capacitance (ff_hot_highrc), and slow transistors at 125 °C with the lowest supply and high resistance and capacitance (ss_hot_low). Every limit of the sign-off held there, except the specification's own corners for the supply current (bounded at typical only) and the curvature row (judged at typical only). At ff_hot_highrc the trim chose level code 59, which leaves 4 codes for mismatch.

`make power` at commit e62c2b8 showed that the reference settles during a 10 ms supply ramp at ss_cold and ff_hot, and comes back within 1 % 17.3 µs (tt) and 25.9 µs (ss_cold) after a 20 µs dip to 0 V.

`make drift` gives the TC after trim of every mismatch sample and was not run on this version.
