import math

import numpy as np
import pytest

from measure import MeasureError
from measure.step import step_figures

TAU = 50e-9
START = 1e-6


def first_order(points=40000, stop=3e-6, size=10e-6):
    time = np.linspace(0, stop, points)
    value = np.where(time < START, 0.0, size * (1 - np.exp(-(time - START) / TAU)))
    return time, value


def test_first_order_settling():
    figures = step_figures(*first_order(), START)
    assert figures["settle_1pct_s"] == pytest.approx(TAU * math.log(100), rel=0.01)
    assert figures["settle_01pct_s"] == pytest.approx(TAU * math.log(1000), rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["size"] == pytest.approx(10e-6, rel=1e-6)


def test_falling_step_on_an_offset():
    time, value = first_order(size=-4e-6)
    figures = step_figures(time, value + 3e-6, START)
    assert figures["settle_1pct_s"] == pytest.approx(TAU * math.log(100), rel=0.01)
    assert figures["size"] == pytest.approx(-4e-6, rel=1e-6)


def test_second_order_overshoot():
    # zeta 0.4: overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 25.4%
    zeta, omega = 0.4, 2 * math.pi * 5e6
    time = np.linspace(0, 4e-6, 80000)
    shifted = np.maximum(time - START, 0)
    damped = omega * math.sqrt(1 - zeta ** 2)
    value = 1 - np.exp(-zeta * omega * shifted) * (np.cos(damped * shifted)
                                                   + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * shifted))
    figures = step_figures(time, value, START)
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.01)
    # the envelope bounds the settling from above
    assert figures["settle_1pct_s"] < math.log(100 / math.sqrt(1 - zeta ** 2)) / (zeta * omega)


def test_unsettled_record_fails():
    time, value = first_order(stop=1.2e-6)
    with pytest.raises(MeasureError):
        step_figures(time, value, START)


@pytest.mark.parametrize("garble", ["nan", "reversed", "flat", "short", "start"])
def test_garbled_record_fails(garble):
    time, value = first_order()
    start = START
    if garble == "nan":
        value[30000] = np.nan
    elif garble == "reversed":
        time = time[::-1]
    elif garble == "flat":
        value = np.zeros_like(value)
    elif garble == "short":
        time, value = time[:10], value[:10]
    elif garble == "start":
        start = 5e-6
    with pytest.raises(MeasureError):
        step_figures(time, value, start)
