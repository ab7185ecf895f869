import cmath
import math

import numpy as np
import pytest

from measure import (
    band_max,
    band_min,
    crossing,
    dbm_from_peak,
    gain_db,
    iip3_dbm,
    imbalance_db,
    noise_figure_db,
    phase_error_deg,
    s11_db,
    s11_from_z,
    settled_mean,
    settling_time,
    tone_amplitude,
    two_tone_iip3_dbm,
    value_at,
)


def phasor(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


# gain and match

def test_gain_over_available_voltage():
    assert gain_db(1.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert gain_db(phasor(4.0, 73), phasor(2.0, -10)) == pytest.approx(12.0412, abs=1e-4)


def test_s11_of_known_loads():
    # V(board)/Vs = Z/(Z + 50)
    for impedance in (25.0, 75.0, 150.0, 50 + 30j):
        v_board = impedance / (impedance + 50)
        gamma = (impedance - 50) / (impedance + 50)
        assert s11_db(v_board, 1.0) == pytest.approx(20 * math.log10(abs(gamma)), abs=1e-9)
        assert complex(s11_from_z(impedance)) == pytest.approx(gamma, abs=1e-12)


def test_s11_from_z_keeps_shape():
    impedance = np.array([25.0, 50.0, 100.0])
    assert np.allclose(s11_from_z(impedance), [-1 / 3, 0, 1 / 3])
    assert np.allclose(s11_from_z(np.array([100.0]), z0=100.0), [0.0])


# balance

def test_imbalance():
    assert imbalance_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert imbalance_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)


def test_phase_error_of_ideal_balun_is_zero():
    assert phase_error_deg(phasor(1.1, 37), phasor(0.9, -143)) == pytest.approx(0, abs=1e-9)


def test_swapped_outputs_flip_phase_error():
    positive = phasor(1.1, 40 + 183)
    negative = phasor(0.9, 40)
    assert phase_error_deg(positive, negative) == pytest.approx(3.0, abs=1e-9)
    assert phase_error_deg(negative, positive) == pytest.approx(-3.0, abs=1e-9)
    assert imbalance_db(negative, positive) == pytest.approx(-imbalance_db(positive, negative))


def test_phase_error_wraps_to_half_open_range():
    # in-phase outputs are 180 deg off, and read +180, never -180
    assert phase_error_deg(phasor(1, 20), phasor(1, 20)) == pytest.approx(180.0)
    assert phase_error_deg(phasor(1, 10), phasor(1, 20)) == pytest.approx(170.0)
    assert phase_error_deg(phasor(1, 30), phasor(1, 20)) == pytest.approx(-170.0)
    errors = phase_error_deg(np.array([phasor(1, 179), phasor(1, -179)]), 1.0)
    assert np.allclose(errors, [-1.0, 1.0])


# band extremes and interpolation

FREQUENCY = np.array([0.3e9, 0.4e9, 1.0e9, 1.7e9, 2.5e9, 2.6e9])


@pytest.mark.parametrize("values, lowest, highest", [
    ([9.0, 15.0, 14.0, 13.0, 12.0, 20.0], (12.0, 2.5e9), (15.0, 0.4e9)),
    ([20.0, 12.0, 13.0, 14.0, 15.0, 9.0], (12.0, 0.4e9), (15.0, 2.5e9)),
])
def test_band_extremes_in_both_orders(values, lowest, highest):
    assert band_min(FREQUENCY, values, 0.4e9, 2.5e9) == lowest
    assert band_max(FREQUENCY, values, 0.4e9, 2.5e9) == highest
    assert band_min(FREQUENCY[::-1], values[::-1], 0.4e9, 2.5e9) == lowest
    assert band_max(FREQUENCY[::-1], values[::-1], 0.4e9, 2.5e9) == highest


def test_band_not_covered_is_refused():
    values = np.arange(FREQUENCY.size, dtype=float)
    with pytest.raises(ValueError, match="does not cover"):
        band_min(FREQUENCY, values, 0.2e9, 2.5e9)
    with pytest.raises(ValueError, match="does not cover"):
        band_max(FREQUENCY, values, 0.4e9, 3.0e9)
    with pytest.raises(ValueError, match="no sweep point"):
        band_min(FREQUENCY, values, 1.1e9, 1.6e9)


def test_value_at():
    values = np.array([1.0, 2.0, 8.0, 1.0, -4.0, 0.0])
    assert value_at(FREQUENCY, values, 1.35e9) == pytest.approx(4.5)
    assert value_at(FREQUENCY[::-1], values[::-1], 1.35e9) == pytest.approx(4.5)
    assert value_at(FREQUENCY, values, 2.6e9) == pytest.approx(0.0)
    with pytest.raises(ValueError, match="outside the sweep"):
        value_at(FREQUENCY, values, 2.7e9)
    with pytest.raises(ValueError, match="real"):
        value_at(FREQUENCY, values + 1j, 1e9)


def test_crossing():
    assert crossing([0.0, 1.0, 2.0, 3.0], [10.0, 8.0, 4.0, 2.0], 5.0) == pytest.approx(1.75)
    with pytest.raises(ValueError, match="never crosses"):
        crossing([0.0, 1.0], [10.0, 8.0], 5.0)


# settling

TAU = 100e-9
EDGE = 2e-6


def step_record(start, final, stop=20e-6, seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-9, 1.5e-9, size=int(stop / 1e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.sort(np.concatenate((t[t < stop], [EDGE, stop])))
    y = np.where(t < EDGE, start, final + (start - final) * np.exp(-(t - EDGE) / TAU))
    return t, y


@pytest.mark.parametrize("start, final, multiple", [
    (0.0, 1.0, math.log(50)),
    (2.0, 1.0, math.log(50)),
    (3.0, 1.0, math.log(100)),
    (0.0, -0.5, math.log(50)),
])
def test_settling_of_exponential(start, final, multiple):
    t, y = step_record(start, final)
    assert settling_time(t, y, EDGE) == pytest.approx(multiple * TAU, rel=0.003)


def test_settling_tolerance_is_relative_to_final_value():
    t, y = step_record(0.0, 1.0)
    assert settling_time(t, y, EDGE, tol=0.01) == pytest.approx(math.log(100) * TAU, rel=0.003)


def test_settled_before_edge_reads_zero():
    t, y = step_record(1.0, 1.0)
    assert settling_time(t, y, EDGE) == 0.0


@pytest.mark.parametrize("shape", ["ringing", "ramp"])
def test_never_settles(shape):
    t = np.linspace(0, 20e-6, 20001)
    if shape == "ringing":
        y = 1 + 0.1 * np.sin(2 * np.pi * 1e6 * t)
    else:
        y = 1 + t / 1e-6
    with pytest.raises(ValueError, match="settles"):
        settling_time(t, y, EDGE)


def test_settling_refuses_bad_records():
    t, y = step_record(0.0, 1.0, stop=3e-6)
    with pytest.raises(ValueError, match="outside the record"):
        settling_time(t, y, 4e-6)
    with pytest.raises(ValueError, match="shorter than final_window"):
        settling_time(t, y, EDGE, final_window=5e-6)
    t, y = step_record(1.0, 0.0)
    with pytest.raises(ValueError, match="final value is zero"):
        settling_time(t, y, EDGE)


# tones and linearity

def jittered_time(start, stop, step, seed):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.6 * step, 1.4 * step, size=int(1.2 * (stop - start) / step))
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((t[t < stop], [stop]))


def test_tone_amplitude_of_known_sine():
    f0 = 100e6
    t = jittered_time(0, 2.5e-6, 1 / f0 / 50, seed=2)
    y = 0.3 + 0.01 * np.cos(2 * np.pi * f0 * t + 0.7) + 0.004 * np.cos(2 * np.pi * 130e6 * t + 1.1)
    tone = tone_amplitude(t, y, f0, 1.0e-6, 2.0e-6)
    assert abs(tone) == pytest.approx(0.01, rel=1e-3)
    assert cmath.phase(tone) == pytest.approx(0.7, abs=1e-3)


def test_tone_phase_of_sine_is_minus_90_degrees():
    f0 = 2.4e9
    t = jittered_time(0, 2.2e-6, 1 / f0 / 40, seed=3)
    tone = tone_amplitude(t, 0.05 * np.sin(2 * np.pi * f0 * t), f0, 2.0e-6, 2.1e-6)
    assert tone == pytest.approx(-0.05j, abs=1e-4)


def test_tone_window_must_hold_whole_periods():
    t = np.linspace(0, 1e-6, 10001)
    y = np.cos(2 * np.pi * 100e6 * t)
    with pytest.raises(ValueError, match="whole number"):
        tone_amplitude(t, y, 100e6, 0.0, 0.505e-6)
    with pytest.raises(ValueError, match="not inside the record"):
        tone_amplitude(t, y, 100e6, 0.5e-6, 1.5e-6)


def test_iip3_formula():
    assert iip3_dbm(-30.0, -20.0, -60.0) == pytest.approx(-10.0)


def test_iip3_of_cubic_stage():
    # y = a1 x + a3 x^3 has an input intercept amplitude of sqrt(4/3 |a1/a3|)
    linear, cubic = 10.0, -100.0
    amplitude = 0.01
    f1, f2 = 100e6, 110e6
    t = jittered_time(0, 1.2e-6, 1 / 200e6 / 40, seed=4)
    x = amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = linear * x + cubic * x**3

    fundamental = dbm_from_peak(tone_amplitude(t, y, f1, 0.1e-6, 1.1e-6))
    intermod = dbm_from_peak(tone_amplitude(t, y, 2 * f1 - f2, 0.1e-6, 1.1e-6))
    measured = iip3_dbm(dbm_from_peak(amplitude), fundamental, intermod)
    expected = dbm_from_peak(math.sqrt(4 / 3 * abs(linear / cubic)))
    assert measured == pytest.approx(expected, abs=0.01)


# Tones at 100 and 110 MHz with their products at 90 and 120 MHz, each of a
# peak amplitude of its own. The lower side reads 20 dB above the input in
# both cases, and the upper side 27 dB. Pairing each tone with the far product
# would read 17 dB.
TWO_TONE_CASES = {
    "lower side worse": {100e6: 1.0, 110e6: 0.5, 90e6: 0.01, 120e6: 0.001},
    "upper side worse": {100e6: 0.5, 110e6: 1.0, 90e6: 0.001, 120e6: 0.01},
}


def tone_record(levels, seed):
    t = jittered_time(0, 1.2e-6, 1 / 120e6 / 40, seed=seed)
    return t, sum(peak * np.cos(2 * np.pi * freq * t) for freq, peak in levels.items())


@pytest.mark.parametrize("case", TWO_TONE_CASES)
@pytest.mark.parametrize("tones", [(100e6, 110e6), (110e6, 100e6)])
def test_two_tone_iip3_takes_the_worse_side(case, tones):
    t, y = tone_record(TWO_TONE_CASES[case], seed=5)
    iip3 = two_tone_iip3_dbm(t, y, tones, -30.0, 0.1e-6, 1.1e-6)
    assert iip3 == pytest.approx(-30.0 + 20.0, abs=0.01)


def test_two_tone_iip3_follows_the_upper_side_once_it_is_worse():
    levels = dict(TWO_TONE_CASES["lower side worse"])
    levels[90e6] = 0.0001
    t, y = tone_record(levels, seed=6)
    upper = -30.0 + 10 * math.log10(0.5 / 0.001)
    iip3 = two_tone_iip3_dbm(t, y, (100e6, 110e6), -30.0, 0.1e-6, 1.1e-6)
    assert iip3 == pytest.approx(upper, abs=0.01)


def test_dbm_from_peak():
    # 1 mW in 50 ohm is 0.316 V peak
    assert dbm_from_peak(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)


# input checks

BAD = [np.nan, np.inf, -np.inf]
CALLS = {
    "gain_db": lambda bad: gain_db(bad, 1.0),
    "s11_db": lambda bad: s11_db(1.0, bad),
    "s11_from_z": lambda bad: s11_from_z(bad),
    "noise_figure_db": lambda bad: noise_figure_db(bad, 1.0, 50.0, 27.0),
    "imbalance_db": lambda bad: imbalance_db(bad, 1.0),
    "phase_error_deg": lambda bad: phase_error_deg(1.0, bad),
    "band_min": lambda bad: band_min([1.0, 2.0], [bad, 1.0], 1.0, 2.0),
    "band_max": lambda bad: band_max([1.0, bad], [1.0, 1.0], 1.0, 2.0),
    "value_at": lambda bad: value_at([1.0, 2.0], [1.0, 2.0], bad),
    "crossing": lambda bad: crossing([1.0, 2.0], [bad, 2.0], 1.5),
    "settling_time": lambda bad: settling_time([0.0, 1.0, 2.0], [0.0, bad, 1.0], 0.5, 0.02, 1.0),
    "tone_amplitude": lambda bad: tone_amplitude([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], bad, 0, 1),
    "dbm_from_peak": lambda bad: dbm_from_peak(bad),
    "iip3_dbm": lambda bad: iip3_dbm(-30.0, bad, -60.0),
}


@pytest.mark.parametrize("name", CALLS)
@pytest.mark.parametrize("bad", BAD)
def test_nan_and_inf_are_refused(name, bad):
    with pytest.raises(ValueError, match="nan or inf"):
        CALLS[name](bad)


@pytest.mark.parametrize("call", [
    lambda: gain_db([], 1.0),
    lambda: s11_db([], 1.0),
    lambda: imbalance_db([], [1.0]),
    lambda: band_min([], [], 1.0, 2.0),
    lambda: value_at([], [], 1.0),
    lambda: settling_time([], [], 0.0),
    lambda: tone_amplitude([], [], 1e6, 0.0, 1e-6),
    lambda: noise_figure_db([], 1.0, 50.0, 27.0),
    lambda: iip3_dbm([], -20.0, -60.0),
])
def test_empty_input_is_refused(call):
    with pytest.raises(ValueError, match="empty"):
        call()


# settled mean of a sleep record

def sleep_record(shape, points=2001):
    t = np.linspace(0, 10e-6, points)
    if shape == "flat":
        y = np.full_like(t, -80e-9)
    elif shape == "tail":
        y = -80e-9 - 2e-6 * np.exp(-(t - 2e-6) / 3e-6)
    elif shape == "ringing":
        y = -80e-9 + 12e-6 * (-1.0) ** np.arange(points)
    return t, y


def test_settled_mean_of_flat_record():
    t, y = sleep_record("flat")
    assert settled_mean(t, y, 2e-6, tol_abs=50e-9) == pytest.approx(-80e-9, rel=1e-9)


def test_settled_mean_reads_the_last_window_only():
    t = np.linspace(0, 10e-6, 2001)
    y = np.where(t < 7e-6, 5e-6, 1e-6)
    assert settled_mean(t, y, 2e-6, tol_abs=50e-9) == pytest.approx(1e-6, rel=1e-9)
    y = np.where(t < 7e-6, 1e-6, 5e-6)
    assert settled_mean(t, y, 2e-6, tol_abs=50e-9) == pytest.approx(5e-6, rel=1e-9)


@pytest.mark.parametrize("shape", ["tail", "ringing"])
def test_unsettled_record_is_refused(shape):
    t, y = sleep_record(shape)
    with pytest.raises(ValueError, match="not settled"):
        settled_mean(t, y, 2e-6, tol_abs=50e-9)


def test_settled_mean_refuses_bad_records():
    t, y = sleep_record("flat")
    with pytest.raises(ValueError):
        settled_mean(t, y, 20e-6, tol_abs=50e-9)
    with pytest.raises(ValueError):
        settled_mean(t[:3], y[:3], 2e-6, tol_abs=50e-9)
    garbled = y.copy()
    garbled[-5] = np.nan
    with pytest.raises(ValueError):
        settled_mean(t, garbled, 2e-6, tol_abs=50e-9)
