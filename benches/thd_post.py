#!/usr/bin/env python3
"""THD of a deck's output current: thd_post.py [RAW FREQUENCY PERIODS FIGURE [HALF]]."""

import sys

import numpy as np

from compose import output
from measure import thd, tone_amplitudes

name, frequency, periods, figure, *half = (sys.argv[1:6] if len(sys.argv) > 1
                                           else ("thd.raw", "1e6", "5", "thd_dbc", "ihalf"))
frequency, periods = float(frequency), int(periods)

time, current = output(name)
current = np.real(current)

# the window is the last whole periods of the run, after the poles and the bias have settled
print(f"{figure} = {thd(time, current, frequency, periods=periods):.2f}")
print(f"{figure.replace('thd', 'fundamental').replace('_dbc', '')}_ua = "
      f"{tone_amplitudes(time, current, [frequency], frequency, periods)[0] * 1e6:.3f}")

# one half's own current carries the even harmonics that the difference cancels
if half:
    half_time, half_current = output(name, half[0])
    tones = tone_amplitudes(half_time, np.real(half_current), [frequency, 2 * frequency], frequency, periods)
    print(f"hd2_half_dbc = {20 * np.log10(tones[1] / tones[0]):.2f}")
