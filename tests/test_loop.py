import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from loop import loop_gain  # noqa: E402

FREQUENCY = np.logspace(5, 10, 201)


def injections(gain, driver_impedance, load_impedance):
    """Both injection readings for a driver (-gain v_load behind driver_impedance) into load_impedance."""
    voltage_ratio = gain + driver_impedance / load_impedance
    into_break = (1 / load_impedance) / (1 / load_impedance + (1 + gain) / driver_impedance)
    return voltage_ratio, into_break


def impedance(resistance, capacitance):
    return 1 / (1 / resistance + 2j * np.pi * FREQUENCY * capacitance)


def test_loaded_loop():
    driver, load = impedance(10e3, 20e-15), impedance(5e3, 60e-15)
    gain = 1e-3 * driver
    expected = gain * load / (driver + load)
    assert np.allclose(loop_gain(*injections(gain, driver, load)), expected, rtol=1e-9)


def test_loaded_loop_swapped_impedances():
    driver, load = impedance(5e3, 60e-15), impedance(10e3, 20e-15)
    gain = 2e-3 * driver
    expected = gain * load / (driver + load)
    assert np.allclose(loop_gain(*injections(gain, driver, load)), expected, rtol=1e-9)


def test_passive_break_reads_zero():
    driver, load = impedance(1e9, 18e-15), impedance(1e9, 30e-15)
    assert np.max(np.abs(loop_gain(*injections(0, driver, load)))) < 1e-9


def test_unloaded_loop_is_the_voltage_ratio():
    load = impedance(1e12, 1e-18)
    driver = np.full_like(load, 1.0)
    assert loop_gain(*injections(100.0, driver, load)) == pytest.approx(np.full(FREQUENCY.size, 100.0), rel=1e-6)
