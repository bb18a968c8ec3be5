# hot end rise, attempt 3

Before: the rise is the junction leakage of device w, and the curvature settings rely on it (attempts 1 and 2). At tt the TC after trim is 19.10 ppm/°C at codes 35 and 9 (`signoff sim signoff/kusmo.toml trim --corner tt --samples 0` at commit 22dfb48).

Change: none to the circuit. The leakage is kept and bounded instead. In the trim run's extracted `cells.spice`, the junction area of every unit of w and its perimeter beyond the gate edge were scaled together, and the part was trimmed again at tt (`python3 benches/trim_bench.py` as in attempt 1). The mismatch run at ff_hot sweeps every sample (`signoff sim benches/drift.toml trim_drift --corner ff_hot --samples 6 -j 2` at commit 22dfb48).

After: the TC after trim at tt against the leakage of w, as a multiple of the model's.

| Leakage of w | Codes (level, slope) | Rise 105 °C to 125 °C (mV) | TC after trim (ppm/°C) |
|---|---|---|---|
| none | 34, 6 | −0.553 | 52.74 |
| 0.5 | 34, 8 | +0.179 | 26.84 |
| 1 (model) | 35, 9 | +1.126 | 19.10 |
| 2 | 35, 12 | +2.801 | 39.17 |

The six mismatch samples at ff_hot rise 0.71 mV to 0.99 mV from 105 °C to 125 °C, and their TC after trim lies between 12.15 ppm/°C and 23.30 ppm/°C. The nominal part at ff_hot rises 0.775 mV and gives 18.60 ppm/°C. Samples 2, 4 and 6 clamp the level code at 63, which is the open level-range item (DR21) and not this one.

The TC after trim stays under the 80 ppm/°C limit from no leakage to twice the model's. The 30 ppm/°C stretch holds at half and at the model's leakage, but not without it or at twice it, and the slope code follows the leakage (6 to 12), because the procedure reads the chord at 125 °C, where the leakage is largest. Kept as an observation. Removing the dependence needs the curvature to be set again without the leakage of w, for example with a drawn leakage replica on V1 that cancels it, and this is left open. One knob at a time does not get there. With w's junctions removed, operating points at eight temperatures (−40 °C to 125 °C, codes 35 and 9, commit 22dfb48) give the least box over any tilt below.

| Change with w's junctions removed | Least box (mV) |
|---|---|
| none | 2.06 |
| I_Q share of I_a, units of 3.6 µm instead of 4 µm | 1.68 |
| ADA's I_Q copy, 11 µm instead of 12.5 µm | 1.70 |
| ADA's I_Q copy, 14 µm | 2.54 |

The same points give 1.04 mV for the design as it is, with the leakage. Note that the 3.6 µm share also tilts the curve by about four slope steps.
