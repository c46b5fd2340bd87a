"""Overshoot and settling of a step response."""

import numpy as np

from .response import MeasureError

# share of the record at its end that gives the final value
FINAL_SHARE = 0.1


def _settle(time, normalised, start, tolerance):
    outside = np.nonzero(np.abs(normalised - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the step has not settled within {tolerance:.2%} by the end of the record")

    # crossing of the tolerance band between the last sample outside and the next one
    error = np.abs(normalised[last:last + 2] - 1)
    fraction = (error[0] - tolerance) / (error[0] - error[1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def step_figures(time, signal, start, initial=None):
    """Size of the step, overshoot in percent of it and the 1% and 0.1% settling times in seconds from start.

    The record runs from before start to well after the step has settled; the final value is the
    mean of its last tenth, and the initial value is the signal at start unless one is given.
    """
    time = np.asarray(time, dtype=float)
    signal = np.real(np.asarray(signal))
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 20:
        raise MeasureError("a step record needs matching time and signal vectors of 20 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the step record holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise through the step record")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the step's start lies outside the record")

    if initial is None:
        initial = np.interp(start, time, signal)
    tail = time >= time[-1] - FINAL_SHARE * (time[-1] - time[0])
    final = np.mean(signal[tail])
    size = final - initial
    if abs(size) <= 1e-6 * max(abs(initial), abs(final)):
        raise MeasureError("the record holds no step")

    after = time >= start
    normalised = (signal[after] - initial) / size
    overshoot = max(0.0, float(np.max(normalised)) - 1) * 100
    return {
        "size": size,
        "overshoot_pct": overshoot,
        "settle_1pct_s": _settle(time[after], normalised, start, 0.01),
        "settle_01pct_s": _settle(time[after], normalised, start, 0.001),
    }
