import numpy as np
import pytest

from measure import MeasureError, f3db, gain_at, least_rejection, passband_deviation, worst

FREQUENCY = np.logspace(4, 9, 2001)


def butterworth(frequency, corner, order):
    s = 1j * frequency / corner
    poles = [np.exp(1j * np.pi * (2 * k + order + 1) / (2 * order)) for k in range(order)]
    return np.real_if_close(1 / np.prod([s - p for p in poles], axis=0) * np.prod([-p for p in poles]))


def lowpass_notch(frequency, pole, zero, quality):
    s = 1j * 2 * np.pi * frequency
    w0, wz = 2 * np.pi * pole, 2 * np.pi * zero
    return (w0 / wz) ** 2 * (s ** 2 + wz ** 2) / (s ** 2 + s * w0 / quality + w0 ** 2)


def notch_f3db(pole, zero, quality):
    # |H|^2 = 1/2 is a quadratic in x = w^2 with no other root below the zero
    w0, wz = 2 * np.pi * pole, 2 * np.pi * zero
    a = 2 * w0 ** 4 / wz ** 4 - 1
    b = -4 * w0 ** 4 / wz ** 2 + 2 * w0 ** 2 - w0 ** 2 / quality ** 2
    c = 2 * w0 ** 4 - w0 ** 4
    roots = np.roots([a, b, c])
    x = min(r.real for r in roots if abs(r.imag) < 1e-6 and 0 < r.real < wz ** 2)
    return np.sqrt(x) / (2 * np.pi)


def test_butterworth_corner():
    response = butterworth(FREQUENCY, 5e6, 3)
    assert f3db(FREQUENCY, response) == pytest.approx(5e6, rel=2e-3)


def test_butterworth_passband_and_rejection():
    response = butterworth(FREQUENCY, 5e6, 3)
    expected_deviation = 10 * np.log10(1 + (3.5 / 5) ** 6)
    assert passband_deviation(FREQUENCY, response, 1e5, 3.5e6) == pytest.approx(expected_deviation, abs=2e-3)
    rejection, where = least_rejection(FREQUENCY, response, 13e6, 100e6)
    assert rejection == pytest.approx(10 * np.log10(1 + (13 / 5) ** 6), abs=2e-3)
    assert where == pytest.approx(13e6)


def test_notch_corner_and_rejection():
    pole, zero, quality = 5e6, 13e6, 0.8
    response = lowpass_notch(FREQUENCY, pole, zero, quality)
    assert f3db(FREQUENCY, response) == pytest.approx(notch_f3db(pole, zero, quality), rel=2e-3)
    # above the zero the gain rises towards (pole/zero)^2, so the band's top edge is the worst point
    at_top = abs(lowpass_notch(np.array([100e6]), pole, zero, quality))[0]
    rejection, where = least_rejection(FREQUENCY, response, 14e6, 100e6)
    assert rejection == pytest.approx(-20 * np.log10(at_top), abs=2e-3)
    assert where == pytest.approx(100e6)


def test_factor_of_two_is_caught():
    response = butterworth(FREQUENCY, 10e6, 3)
    assert f3db(FREQUENCY, response) != pytest.approx(5e6, rel=0.05)


def test_reference_sets_the_zero():
    response = 2 * butterworth(FREQUENCY, 5e6, 2)
    assert gain_at(FREQUENCY, response, 1e4) == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert f3db(FREQUENCY, response) == pytest.approx(5e6, rel=2e-3)
    # 3 dB below a reference already 3 dB down is the -6 dB point, 3^(1/4) times the corner
    assert f3db(FREQUENCY, response, reference=2 / np.sqrt(2)) == pytest.approx(5e6 * 3 ** 0.25, rel=2e-3)


def test_rejection_is_positive_for_attenuation():
    response = butterworth(FREQUENCY, 5e6, 3)
    rejection, _ = least_rejection(FREQUENCY, response, 13e6, 100e6)
    assert rejection > 20


def test_swapped_band_edges_fail():
    response = butterworth(FREQUENCY, 5e6, 3)
    with pytest.raises(MeasureError):
        passband_deviation(FREQUENCY, response, 3.5e6, 1e5)
    with pytest.raises(MeasureError):
        least_rejection(FREQUENCY, response, 100e6, 13e6)


def test_band_outside_the_sweep_fails():
    response = butterworth(FREQUENCY, 5e6, 3)
    with pytest.raises(MeasureError):
        least_rejection(FREQUENCY, response, 13e6, 2e9)


def test_response_that_never_falls_fails():
    with pytest.raises(MeasureError):
        f3db(FREQUENCY, np.ones_like(FREQUENCY))


@pytest.mark.parametrize("values", [[31.0, 27.5, 40.0], [40.0, 27.5, 31.0]])
def test_worst_lowest_in_both_orders(values):
    assert worst(values) == (1, 27.5)


@pytest.mark.parametrize("values", [[0.2, 0.9, 0.4], [0.4, 0.9, 0.2]])
def test_worst_highest_in_both_orders(values):
    assert worst(values, lowest=False) == (1, 0.9)


@pytest.mark.parametrize("gains", [[0.02, 0.05, 0.01, 0.03], [0.03, 0.01, 0.05, 0.02]])
def test_least_rejection_in_both_orders(gains):
    frequency = np.array([1e4, 13e6, 20e6, 50e6, 100e6])
    response = np.concatenate([[1.0], gains])
    rejection, where = least_rejection(frequency, response, 13e6, 100e6)
    assert rejection == pytest.approx(-20 * np.log10(0.05), abs=1e-9)
    assert where == frequency[1 + int(np.argmax(gains))]


def test_nan_fails():
    response = butterworth(FREQUENCY, 5e6, 3).astype(complex)
    response[10] = np.nan
    with pytest.raises(MeasureError):
        f3db(FREQUENCY, response)
