import numpy as np
import pytest

from measure import dbm_from_peak, iip2_dbm, im2_frequencies, two_tone_iip2_dbm

TONES = (1.0e9, 1.4e9)
T = np.linspace(0, 40e-9, 40001)
WINDOW = (30e-9, 40e-9)


def test_intercept_arithmetic():
    # -58 dBm at the input, so 2 x (-25) - (-58) = 8
    assert iip2_dbm(-25.0, -40.0, 18.0) == pytest.approx(8.0)
    np.testing.assert_allclose(iip2_dbm(np.array([-25.0, -31.0]), np.array([-40.0, -52.0]), 18.0),
                               [8.0, 8.0])


def test_square_law_reaches_its_intercept():
    # y = a1 x + a2 x^2 puts a2 A^2 at f1 + f2 and f2 - f1, so the intercept is
    # the input amplitude a1/a2.
    a1, a2 = 8.0, 0.5
    amplitude = 0.02
    x = amplitude * (np.cos(2 * np.pi * TONES[0] * T) + np.cos(2 * np.pi * TONES[1] * T))
    y = a1 * x + a2 * x ** 2
    gain = 20 * np.log10(a1)
    total, difference = two_tone_iip2_dbm(T, y, TONES, float(dbm_from_peak(amplitude)), gain,
                                          gain, *WINDOW)
    expected = float(dbm_from_peak(a1 / a2))
    assert total == pytest.approx(expected, abs=0.01)
    assert difference == pytest.approx(expected, abs=0.01)


def test_each_product_takes_its_own_gain():
    input_dbm = -25.0
    sum_level, difference_level = 3e-3, 1e-3
    y = (sum_level * np.cos(2 * np.pi * 2.4e9 * T + 0.3)
         + difference_level * np.sin(2 * np.pi * 0.4e9 * T)
         + 0.5 * np.cos(2 * np.pi * TONES[0] * T) + 0.5 * np.cos(2 * np.pi * TONES[1] * T))
    total, difference = two_tone_iip2_dbm(T, y, TONES, input_dbm, 18.0, 12.0, *WINDOW)
    assert total == pytest.approx(-50 - float(dbm_from_peak(sum_level)) + 18.0, abs=0.01)
    assert difference == pytest.approx(-50 - float(dbm_from_peak(difference_level)) + 12.0,
                                       abs=0.01)


def test_products_that_land_on_a_tone_are_refused():
    assert im2_frequencies((1.4e9, 1.0e9)) == pytest.approx((2.4e9, 0.4e9))
    with pytest.raises(ValueError):
        im2_frequencies((1.0e9, 2.0e9))
    with pytest.raises(ValueError):
        im2_frequencies((1.0e9, 1.0e9))


def test_window_must_hold_whole_periods():
    y = np.cos(2 * np.pi * TONES[0] * T)
    with pytest.raises(ValueError):
        two_tone_iip2_dbm(T, y, TONES, -25.0, 18.0, 18.0, 30e-9, 33.7e-9)
