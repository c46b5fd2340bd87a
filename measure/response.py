"""Figures of a frequency response: -3 dB frequency, passband deviation, least rejection."""

import numpy as np


class MeasureError(ValueError):
    pass


def worst(values, lowest=True):
    """Index and value of the worst entry: the lowest, or with lowest=False the highest."""
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError("no values to pick from")
    if not np.all(np.isfinite(array)):
        raise MeasureError("values hold NaN or infinity")
    index = int(np.argmin(array) if lowest else np.argmax(array))
    return index, float(array[index])


def _prepare(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise MeasureError("frequency and response must be equal 1-D arrays of two or more points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and rising")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("response has a zero or non-finite magnitude")
    return frequency, 20 * np.log10(magnitude)


def _band(frequency, low, high):
    if not low < high:
        raise MeasureError(f"band edges out of order: {low} to {high}")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"band {low} to {high} lies outside the sweep {frequency[0]} to {frequency[-1]}")


def _at(frequency, decibels, target):
    return float(np.interp(np.log10(target), np.log10(frequency), decibels))


def _reference_db(frequency, decibels, reference):
    return decibels[0] if reference is None else 20 * np.log10(abs(reference))


def gain_at(frequency, response, target):
    """Gain in dB at one frequency, interpolated on a log axis."""
    frequency, decibels = _prepare(frequency, response)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target} Hz lies outside the sweep {frequency[0]} to {frequency[-1]}")
    return _at(frequency, decibels, target)


def _in_band(frequency, decibels, low, high):
    inside = (frequency > low) & (frequency < high)
    edges = [_at(frequency, decibels, low), _at(frequency, decibels, high)]
    return np.concatenate([[low], frequency[inside], [high]]), np.concatenate([[edges[0]], decibels[inside], [edges[1]]])


def f3db(frequency, response, reference=None):
    """First frequency where the gain falls 3 dB below the reference (default: the first point)."""
    frequency, decibels = _prepare(frequency, response)
    relative = decibels - _reference_db(frequency, decibels, reference)
    below = np.nonzero(relative <= -3.0)[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB below its reference")
    index = int(below[0])
    if index == 0:
        raise MeasureError("the response starts 3 dB or more below its reference")
    x = np.log10(frequency[index - 1:index + 1])
    y = relative[index - 1:index + 1]
    return float(10 ** (x[0] + (-3.0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def passband_deviation(frequency, response, low, high, reference=None):
    """Largest departure in dB, either way, from the reference over the band."""
    frequency, decibels = _prepare(frequency, response)
    _band(frequency, low, high)
    _, band = _in_band(frequency, decibels, low, high)
    deviation = np.abs(band - _reference_db(frequency, decibels, reference))
    return worst(deviation, lowest=False)[1]


def least_rejection(frequency, response, low, high, reference=None):
    """Least attenuation in dB below the reference over the band, and the frequency where it falls."""
    frequency, decibels = _prepare(frequency, response)
    _band(frequency, low, high)
    points, band = _in_band(frequency, decibels, low, high)
    rejection = _reference_db(frequency, decibels, reference) - band
    index, value = worst(rejection, lowest=True)
    return value, float(points[index])
