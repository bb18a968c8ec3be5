#!/usr/bin/env python3
"""Write startup_case.dat, a first-order power-up with a 4 us time constant"""

import math
import os

path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "startup_case.dat")
with open(path, "w") as handle:
    for index in range(2201):
        time = 110e-6 * index / 2200
        value = 0.0 if time < 10e-6 else 0.5 * (1 - math.exp(-(time - 10e-6) / 4e-6))
        handle.write(f"{time:.6e} {value:.9e} {time:.6e} {-20e-6:.6e}\n")
print(f"wrote {path}")
