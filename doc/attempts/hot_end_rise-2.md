# hot end rise, attempt 2

Before: 1.126 mV rise from 105 °C to 125 °C and 19.10 ppm/°C at tt, codes 35 and 9 (`signoff sim signoff/kusmo.toml trim --corner tt --samples 0` at commit 22dfb48). The rise is the junction leakage of device w (attempt 1).

Change: device w as 40 units of w = 10 µm, l = 0.5 µm instead of 80 units of l = 1 µm. W/L stays 800 and the junctions are halved, and the layout script has both sizes as parameters (`w_unit`, `w_count`). Tried on the trim run's extracted `cells.spice` with the units changed, trimmed by `python3 benches/trim_bench.py` as in attempt 1.

After: the rise falls to 0.235 mV, but the TC after trim is 38.43 ppm/°C and the codes move to 54 and 11. The shorter channel raises V_GS,w by 15.8 mV at 27 °C, so V1 falls 31.5 mV and VREF 18.5 mV at codes 35 and 9 (3.7 %, 19 level steps). ff_hot already needs level code 55 at the present size, so its parts would clamp at 63. The concave bow of attempt 1 shows again at half its size (least box over any tilt 1.55 mV). Not kept.
