#!/usr/bin/env python3
"""THD of a deck's output current: thd_post.py [RAW FREQUENCY PERIODS FIGURE]."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import read_raw, thd, tone_amplitudes  # noqa: E402

name, frequency, periods, figure = (sys.argv[1:5] if len(sys.argv) > 1
                                    else ("thd.raw", "1e6", "5", "thd_dbc"))
frequency, periods = float(frequency), int(periods)

plot, = read_raw(pathlib.Path(os.environ["SIGNOFF_DIR"]) / name)
time = np.real(plot.scale)
current = np.real(plot["iout"])

# the window is the last whole periods of the run, after the poles and the bias have settled
print(f"{figure} = {thd(time, current, frequency, periods=periods):.2f}")
print(f"{figure.replace('thd', 'fundamental').replace('_dbc', '')}_ua = "
      f"{tone_amplitudes(time, current, [frequency], frequency, periods)[0] * 1e6:.3f}")
