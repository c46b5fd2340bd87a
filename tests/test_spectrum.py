import numpy as np
import pytest

from measure import MeasureError, thd, tone_amplitudes


def uneven_time(end, count, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * end / time[-1]


def test_third_harmonic_at_minus_40():
    time = uneven_time(10e-6, 200000)
    signal = 40e-6 * np.sin(2 * np.pi * 1e6 * time) + 0.4e-6 * np.sin(2 * np.pi * 3e6 * time + 0.3)
    assert thd(time, signal, 1e6, periods=5) == pytest.approx(-40.0, abs=0.05)


def test_thd_sums_every_harmonic():
    time = uneven_time(10e-6, 200000)
    signal = (np.sin(2 * np.pi * 1e6 * time) + 0.01 * np.sin(2 * np.pi * 2e6 * time)
              + 0.01 * np.sin(2 * np.pi * 3e6 * time))
    assert thd(time, signal, 1e6, periods=5) == pytest.approx(20 * np.log10(np.sqrt(2) * 0.01), abs=0.05)


def test_two_tones_and_their_ratio():
    time = uneven_time(4e-6, 400000)
    signal = 20e-6 * np.sin(2 * np.pi * 1e6 * time) + 1e-6 * np.cos(2 * np.pi * 20e6 * time) + 5e-6
    wanted, blocker = tone_amplitudes(time, signal, [1e6, 20e6], base_frequency=1e6, periods=2)
    assert wanted == pytest.approx(20e-6, rel=2e-3)
    assert blocker == pytest.approx(1e-6, rel=2e-2)
    assert 20 * np.log10(wanted / blocker) == pytest.approx(26.02, abs=0.2)


def test_tone_off_the_grid_fails():
    time = np.linspace(0, 4e-6, 10000)
    with pytest.raises(MeasureError):
        tone_amplitudes(time, np.sin(2 * np.pi * 1e6 * time), [1.5e6], base_frequency=1e6, periods=2)


def test_window_longer_than_the_run_fails():
    time = np.linspace(0, 4e-6, 10000)
    with pytest.raises(MeasureError):
        thd(time, np.sin(2 * np.pi * 1e6 * time), 1e6, periods=5)
