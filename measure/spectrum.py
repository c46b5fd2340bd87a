"""Tone amplitudes and distortion by FFT over whole periods of a transient."""

import numpy as np

from .response import MeasureError


def _window(time, signal, base_frequency, periods, end=None):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise MeasureError("time and signal must be equal 1-D arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be rising")
    if base_frequency <= 0 or periods < 1:
        raise MeasureError("base frequency and period count must be positive")
    end = time[-1] if end is None else end
    start = end - periods / base_frequency
    if start < time[0] - 1e-18 or end > time[-1] + 1e-18:
        raise MeasureError(f"window {start} to {end} s lies outside the run {time[0]} to {time[-1]} s")
    count = 1 << int(np.ceil(np.log2(max(64 * periods, 4096))))
    grid = start + np.arange(count) * (end - start) / count
    return np.interp(grid, time, signal), count


def tone_amplitudes(time, signal, frequencies, base_frequency, periods, end=None):
    """Peak amplitude of each tone, from an FFT over `periods` whole periods of base_frequency.

    Every tone must be a whole multiple of base_frequency, so that it falls on a bin.
    """
    samples, count = _window(time, signal, base_frequency, periods, end)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / count
    amplitudes = []
    for frequency in frequencies:
        harmonic = frequency / base_frequency
        if abs(harmonic - round(harmonic)) > 1e-6:
            raise MeasureError(f"{frequency} Hz is not a multiple of {base_frequency} Hz")
        index = int(round(harmonic)) * periods
        if index >= spectrum.size:
            raise MeasureError(f"{frequency} Hz lies above the resampled band")
        amplitudes.append(float(abs(spectrum[index])))
    return amplitudes


def thd(time, signal, fundamental, periods, harmonics=9, end=None):
    """Total harmonic distortion in dBc, harmonics 2 to `harmonics` of the fundamental."""
    tones = [fundamental * order for order in range(1, harmonics + 1)]
    amplitudes = tone_amplitudes(time, signal, tones, fundamental, periods, end)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = np.sqrt(np.sum(np.square(amplitudes[1:])))
    return float(20 * np.log10(distortion / amplitudes[0]))
