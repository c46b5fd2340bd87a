#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import read_raw, tone_amplitudes  # noqa: E402

plot, = read_raw(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "tran.raw")
time = np.real(plot.scale)
current = np.real(plot["iout"])

# both tones enter at 20 uA, so the ratio of their outputs is the blocker's rejection
wanted, blocker = tone_amplitudes(time, current, [1e6, 20e6], base_frequency=1e6, periods=4)
print(f"blocker_rejection_db = {20 * np.log10(wanted / blocker):.3f}")
print(f"wanted_ua = {wanted * 1e6:.3f}")
