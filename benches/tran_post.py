#!/usr/bin/env python3
import numpy as np

from compose import output
from measure import tone_amplitudes

time, current = output("tran.raw")
current = np.real(current)

# both tones enter at 20 uA, so the ratio of their outputs is the blocker's rejection
wanted, blocker = tone_amplitudes(time, current, [1e6, 20e6], base_frequency=1e6, periods=4)
print(f"blocker_rejection_db = {20 * np.log10(wanted / blocker):.3f}")
print(f"wanted_ua = {wanted * 1e6:.3f}")
