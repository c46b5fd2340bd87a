#!/usr/bin/env python3
"""THD of a deck's output current: thd_post.py [RAW FREQUENCY PERIODS FIGURE]."""

import sys

import numpy as np

from compose import output
from measure import thd, tone_amplitudes

name, frequency, periods, figure = (sys.argv[1:5] if len(sys.argv) > 1
                                    else ("thd.raw", "1e6", "5", "thd_dbc"))
frequency, periods = float(frequency), int(periods)

time, current = output(name)
current = np.real(current)

# the window is the last whole periods of the run, after the poles and the bias have settled
print(f"{figure} = {thd(time, current, frequency, periods=periods):.2f}")
print(f"{figure.replace('thd', 'fundamental').replace('_dbc', '')}_ua = "
      f"{tone_amplitudes(time, current, [frequency], frequency, periods)[0] * 1e6:.3f}")
