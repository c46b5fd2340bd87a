#!/usr/bin/env python3
"""THD of each level and tone of the level sweep."""

import numpy as np

from compose import output
from measure import thd, tone_amplitudes

TONES = {"1meg": (1e6, 5), "3.5meg": (3.5e6, 14)}
LEVELS_UA = (10, 20, 30, 40, 50, 60)

for name, (frequency, periods) in TONES.items():
    for level in LEVELS_UA:
        time, current = output(f"thd_{name}_{level}.raw")
        current = np.real(current)
        label = f"{frequency / 1e6:g}".replace(".", "p")
        print(f"thd_{label}mhz_{level}ua_dbc = {thd(time, current, frequency, periods=periods):.2f}")
        print(f"fundamental_{label}mhz_{level}ua = "
              f"{tone_amplitudes(time, current, [frequency], frequency, periods)[0] * 1e6:.3f}")
