#!/usr/bin/env python3
import numpy as np

from compose import output
from measure.step import step_figures

STEP_START = 20e-6

# ideal prototype: the biquad's poles, the zeros of the summed tap on the imaginary axis and the
# pole mirror's real pole, with unity DC gain
BIQUAD_HZ = 5.13e6
BIQUAD_Q = 1.087
ZERO_HZ = 13.1e6
REAL_POLE_HZ = 5.57e6


def ideal_step(stop=5e-6, step=0.1e-9):
    """Step response of the prototype from the residues of H(s)/s, with the step at zero time."""
    w0, wz, wp = (2 * np.pi * f for f in (BIQUAD_HZ, ZERO_HZ, REAL_POLE_HZ))
    gain = w0 ** 2 * wp / wz ** 2
    numerator = gain * np.array([1, 0, wz ** 2])
    denominator = np.polymul(np.polymul([1, w0 / BIQUAD_Q, w0 ** 2], [1, wp]), [1, 0])
    poles = np.roots(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(np.polyder(denominator), poles)
    time = np.arange(-100, int(stop / step)) * step
    value = np.real(np.exp(np.outer(np.maximum(time, 0), poles)) @ residues)
    return time, np.where(time < 0, 0.0, value)


time, current = output("step.raw")
measured = step_figures(time, current, STEP_START)
ideal = step_figures(*ideal_step(), 0.0, initial=0.0)

for prefix, figures in (("", measured), ("ideal_", ideal)):
    print(f"{prefix}overshoot_pct = {figures['overshoot_pct']:.3f}")
    print(f"{prefix}settle_1pct_ns = {figures['settle_1pct_s'] * 1e9:.1f}")
    print(f"{prefix}settle_01pct_ns = {figures['settle_01pct_s'] * 1e9:.1f}")
print(f"step_ua = {measured['size'] * 1e6:.3f}")
