# hot end rise, attempt 1

Before: the trimmed output at tt rises 1.126 mV from 105 °C to 125 °C. Its box is 1.576 mV (19.10 ppm/°C at codes 35 and 9), with the top at 125 °C and the bottom at −40 °C (`signoff sim signoff/kusmo.toml trim --corner tt --samples 0` at commit 22dfb48, core extracted). At ff_hot the rise is 0.775 mV and the TC 18.60 ppm/°C at codes 55 and 4 (the same command with `--corner ff_hot`).

The trimmed part was then solved at 85 °C, 105 °C and 125 °C with every node printed (`dc temp 85 125 20` and `print all` in ngspice on the run's `header.spice` and `cells.spice` with kusmo at codes 35 and 9, commit 22dfb48). The bend is the second difference over the three points.

| Node | 85 °C to 105 °C (mV) | 105 °C to 125 °C (mV) | Bend (mV) |
|---|---|---|---|
| VE | −15.91 | −16.23 | −0.33 |
| V1 | −3.08 | −0.62 | +2.47 |
| FB | +2.49 | +4.95 | +2.46 |
| VC | −0.63 | +1.90 | +2.53 |
| VREF | −0.36 | +1.13 | +1.49 |

FB follows V1 with a linear offset, so the ADA adds no bend. V1 = V_E + 2·R_K·I_w bends while V_E does not, so the bend comes with the I_w copy. Each of the 80 units of device w has its own drain and source diffusion, and at 125 °C each leaks 0.106 nA from the one and 0.108 nA from the other (`ibd` and `ibs` of the operating point) beside 13.2 nA of channel current. The cascode of w hands the 17.1 nA, 1.6 % of I_w, to the I_w mirror, which copies it into R_K'. The same leakage is 3.7 nA at 105 °C and 0.7 nA at 85 °C.

To weigh each group, the area and perimeter of its junctions were set to zero in `cells.spice` and the three points solved again at the same codes.

| Junctions removed | VREF at 125 °C (mV) | Rise 105 °C to 125 °C (mV) |
|---|---|---|
| none | 0 | +1.126 |
| device w | −2.916 | −1.164 |
| every device of the core | −3.326 | −1.489 |
| every device of every block | −3.125 | −1.335 |

Device w alone gives 2.29 mV of the rise at fixed codes (V1 moves 4.97 mV at 125 °C). The rest of the core adds 0.33 mV, and the trees and the other blocks take 0.15 mV off. At ff_hot and codes 55 and 4, w's leakage is the same per unit and lifts VREF by 2.65 mV at 125 °C.

Change: the junctions of device w removed in the trim run's `cells.spice`, which bounds what any layout or sizing cut of those junctions can do, and the part trimmed again (`python3 benches/trim_bench.py` with `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR` and `SIGNOFF_VDD` set to that run's files and 1.8 V).

After: codes 34 and 6, TC after trim 52.74 ppm/°C, box 4.35 mV with the top at 80 °C, and the output now falls 0.55 mV from 105 °C to 125 °C. The least box that any tilt of the curve can reach grows from 1.06 mV to 1.99 mV. The curvature settings (the I_Q share of I_a, the ADA's I_Q copy and the chord target S*) were found with the leakage present, and its upturn cancels about 2 mV of concave bow at the hot end. Not kept.
