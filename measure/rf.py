"""RF figures of the dholna benches, from simulated phasors, spectra and waveforms."""

from __future__ import annotations

import numpy as np
from scipy.constants import k as BOLTZMANN, zero_Celsius
from scipy.interpolate import CubicSpline
from skrf.network import z2s

REFERENCE_TEMPERATURE = 290.0
RELATIVE_SLACK = 1e-9


def _array(name, values, allow_complex=True):
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not (np.issubdtype(array.dtype, np.number) or array.dtype == bool):
        raise ValueError(f"{name} is not numeric ({array.dtype})")
    if np.iscomplexobj(array) and not allow_complex:
        raise ValueError(f"{name} must be real")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds nan or inf")
    return array


def _scalar(name, value, allow_complex=False):
    array = _array(name, value, allow_complex)
    if array.ndim != 0 and array.size != 1:
        raise ValueError(f"{name} must be a single number")
    return array.reshape(()).item()


def _nonzero(name, array):
    if np.any(array == 0):
        raise ValueError(f"{name} is zero")
    return array


def _curve(x_name, x, y_name, y):
    x = _array(x_name, x, allow_complex=False).astype(float)
    y = _array(y_name, y, allow_complex=False).astype(float)
    if x.ndim != 1 or y.shape != x.shape:
        raise ValueError(f"{x_name} and {y_name} must be 1-D and of equal length "
                         f"({x.shape} and {y.shape})")
    return x, y


def _sorted_curve(x_name, x, y_name, y):
    x, y = _curve(x_name, x, y_name, y)
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise ValueError(f"{x_name} repeats a point")
    return x, y


def _time_record(t, y):
    t, y = _curve("t", t, "y", y)
    if t.size < 2:
        raise ValueError("the record needs at least two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if t[-1] <= t[0]:
        raise ValueError("the record spans no time")
    return t, y


# gain and match

def gain_db(v_diff, vs_emf):
    """Gain over the available source voltage, 20 log10(|v_diff| / (|Vs|/2))."""
    v_diff = _array("v_diff", v_diff)
    vs_emf = _nonzero("vs_emf", _array("vs_emf", vs_emf))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(v_diff) / (np.abs(vs_emf) / 2))


def s11_db(v_board, vs_emf):
    """Input reflection from the board node behind a 50 ohm EMF source.

    V(board)/Vs = Zin/(Zin + Rs), so 2 V(board)/Vs - 1 is (Zin - Rs)/(Zin + Rs).
    The phasors must be complex, with their phase.
    """
    v_board = _array("v_board", v_board)
    vs_emf = _nonzero("vs_emf", _array("vs_emf", vs_emf))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(2 * v_board / vs_emf - 1))


def s11_from_z(z, z0=50.0):
    """Complex reflection coefficient of a one-port impedance z in a z0 system."""
    z = _array("z", z)
    z0 = _scalar("z0", z0)
    if z0 <= 0:
        raise ValueError(f"z0 must be positive, got {z0}")
    s = z2s(np.asarray(z, dtype=complex).reshape(-1, 1, 1), z0)
    return s.reshape(z.shape)


# noise

def noise_factor(total_output_psd, gain_from_emf, rs, temp_c):
    """Noise factor with the source's noise referred to 290 K.

    total_output_psd is the output noise in V^2/Hz (square ngspice's
    onoise_spectrum, which is in V/sqrt(Hz)). ngspice runs the source resistor
    at the circuit temperature, so its share 4kT Rs |A|^2 at the run's
    temperature is swapped for the same share at 290 K.
    """
    total = _array("total_output_psd", total_output_psd, allow_complex=False)
    gain = _nonzero("gain_from_emf", _array("gain_from_emf", gain_from_emf))
    rs = _scalar("rs", rs)
    temp_c = _scalar("temp_c", temp_c)
    if rs <= 0:
        raise ValueError(f"rs must be positive, got {rs}")
    if np.any(total < 0):
        raise ValueError("total_output_psd is negative")
    temperature = temp_c + zero_Celsius
    if temperature <= 0:
        raise ValueError(f"temp_c {temp_c} is below absolute zero")

    source_share = 4 * BOLTZMANN * rs * np.abs(gain) ** 2
    at_run = source_share * temperature
    at_reference = source_share * REFERENCE_TEMPERATURE

    # A circuit cannot make less noise than its own source.
    if np.any(total < at_run * (1 - 1e-6)):
        raise ValueError("output noise is below the source resistor's own share; "
                         "check that the PSD is in V^2/Hz and the gain is |V(out)/Vs|")
    return (total - at_run + at_reference) / at_reference


def noise_figure_db(total_output_psd, gain_from_emf, rs, temp_c):
    """Noise figure in dB, see noise_factor."""
    return 10 * np.log10(noise_factor(total_output_psd, gain_from_emf, rs, temp_c))


# balance

def imbalance_db(v_p, v_n):
    """Amplitude imbalance 20 log10(|v_p| / |v_n|)."""
    v_p = _nonzero("v_p", _array("v_p", v_p))
    v_n = _nonzero("v_n", _array("v_n", v_n))
    return 20 * np.log10(np.abs(v_p) / np.abs(v_n))


def phase_error_deg(v_p, v_n):
    """arg v_p - arg v_n - 180 deg, wrapped to (-180, 180]."""
    v_p = _nonzero("v_p", _array("v_p", v_p))
    v_n = _nonzero("v_n", _array("v_n", v_n))
    error = np.degrees(np.angle(v_p * np.conj(v_n))) - 180.0
    return 180.0 - np.mod(180.0 - error, 360.0)


# sampled curves

def _band(freq, values, f_lo, f_hi):
    freq, values = _curve("freq", freq, "values", values)
    f_lo = _scalar("f_lo", f_lo)
    f_hi = _scalar("f_hi", f_hi)
    if f_hi < f_lo:
        raise ValueError(f"band [{f_lo:g}, {f_hi:g}] is reversed")
    slack = RELATIVE_SLACK * max(abs(f_lo), abs(f_hi))
    if freq.min() > f_lo + slack or freq.max() < f_hi - slack:
        raise ValueError(f"sweep {freq.min():g} to {freq.max():g} Hz does not cover "
                         f"the band {f_lo:g} to {f_hi:g} Hz")
    inside = (freq >= f_lo - slack) & (freq <= f_hi + slack)
    if not np.any(inside):
        raise ValueError(f"no sweep point inside {f_lo:g} to {f_hi:g} Hz")
    return freq[inside], values[inside]


def band_min(freq, values, f_lo, f_hi):
    """Least sampled value over [f_lo, f_hi], as (value, frequency)."""
    freq, values = _band(freq, values, f_lo, f_hi)
    index = int(np.argmin(values))
    return float(values[index]), float(freq[index])


def band_max(freq, values, f_lo, f_hi):
    """Greatest sampled value over [f_lo, f_hi], as (value, frequency)."""
    freq, values = _band(freq, values, f_lo, f_hi)
    index = int(np.argmax(values))
    return float(values[index]), float(freq[index])


def value_at(freq, values, f0):
    """Real curve at f0, interpolated linearly in frequency."""
    freq, values = _sorted_curve("freq", freq, "values", values)
    f0 = _scalar("f0", f0)
    slack = RELATIVE_SLACK * abs(f0)
    if f0 < freq[0] - slack or f0 > freq[-1] + slack:
        raise ValueError(f"{f0:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(f0, freq, values))


def crossing(x, values, level):
    """First x at which a real curve crosses level, interpolated linearly.

    Used for a bandwidth, e.g. crossing(freq, gain, gain[0] - 3.0103).
    """
    x, values = _sorted_curve("x", x, "values", values)
    level = _scalar("level", level)
    above = values - level
    if above[0] == 0:
        return float(x[0])
    changes = np.nonzero(np.sign(above[1:]) != np.sign(above[:-1]))[0]
    if changes.size == 0:
        raise ValueError(f"the curve never crosses {level:g} over {x[0]:g} to {x[-1]:g}")
    i = changes[0]
    return float(x[i] + (level - values[i]) * (x[i + 1] - x[i]) / (values[i + 1] - values[i]))


# transients

def mean_after(t, y, t_from):
    """Time-weighted mean of a record from t_from to its end."""
    inside = t > t_from
    times = np.concatenate(([t_from], t[inside]))
    samples = np.concatenate(([np.interp(t_from, t, y)], y[inside]))
    return float(np.trapezoid(samples, times) / (times[-1] - times[0]))


def settling_time(t, y, t_edge, tol=0.02, final_window=1e-6):
    """Time from t_edge until y stays within tol of its final value.

    The final value is the time-weighted mean of y over the last final_window
    of the record. The result is measured from t_edge (0 if y is already
    inside the band there), with the last exit from the band interpolated.
    """
    t, y = _time_record(t, y)
    t_edge = _scalar("t_edge", t_edge)
    tol = _scalar("tol", tol)
    final_window = _scalar("final_window", final_window)
    if not 0 < tol < 1:
        raise ValueError(f"tol must be between 0 and 1, got {tol}")
    if final_window <= 0:
        raise ValueError(f"final_window must be positive, got {final_window}")
    if not t[0] <= t_edge < t[-1]:
        raise ValueError(f"t_edge {t_edge:g} s is outside the record "
                         f"{t[0]:g} to {t[-1]:g} s")
    window_start = t[-1] - final_window
    if window_start < t[0]:
        raise ValueError(f"the record ({t[-1] - t[0]:g} s) is shorter than "
                         f"final_window ({final_window:g} s)")

    final = mean_after(t, y, window_start)
    peak = float(np.max(np.abs(y)))
    if peak == 0 or abs(final) <= 1e-9 * peak:
        raise ValueError("the final value is zero, so a relative band has no meaning")
    band = tol * abs(final)

    outside = np.abs(y - final) > band
    outside[t < t_edge] = False
    exits = np.nonzero(outside)[0]
    if exits.size == 0:
        return 0.0
    last = exits[-1]
    if last == t.size - 1:
        raise ValueError(f"y never settles within {tol:g} of {final:g} "
                         "(the last point is outside the band)")

    # last exit from the band
    edge = final + band if y[last] > final else final - band
    step = y[last + 1] - y[last]
    fraction = (edge - y[last]) / step if step != 0 else 1.0
    settled = t[last] + fraction * (t[last + 1] - t[last])
    if settled > window_start:
        raise ValueError(f"y settles only inside the final window (at {settled:g} s), "
                         "so its final value is not trustworthy")
    return max(settled - t_edge, 0.0)


def settled_mean(t, y, window, tol_abs, tol_rel=0.0):
    """Time-weighted mean of y over the last window of the record, once settled.

    The record is refused where the two halves of the window disagree by more
    than the tolerance, max(tol_abs, tol_rel |mean|), or where any two neighbouring
    samples differ by more than it. The first catches a slow tail, the second
    the sample-to-sample alternation of trapezoidal integration.
    """
    t, y = _time_record(t, y)
    window = _scalar("window", window)
    tol_abs = _scalar("tol_abs", tol_abs)
    tol_rel = _scalar("tol_rel", tol_rel)
    if window <= 0 or tol_abs <= 0 or tol_rel < 0:
        raise ValueError("window and tol_abs must be positive, and tol_rel not negative")
    start = t[-1] - window
    if start < t[0]:
        raise ValueError(f"the record ({t[-1] - t[0]:g} s) is shorter than the window ({window:g} s)")
    middle = start + window / 2
    if np.count_nonzero(t > middle) < 2 or np.count_nonzero((t > start) & (t <= middle)) < 2:
        raise ValueError("too few samples in the window")

    mean = mean_after(t, y, start)
    tol = max(tol_abs, tol_rel * abs(mean))

    first = mean_after(t[t <= middle], y[t <= middle], start)
    second = mean_after(t, y, middle)
    if abs(second - first) > tol:
        raise ValueError(f"not settled: the halves of the window read {first:g} and {second:g}")

    inside = t >= start
    jumps = np.abs(np.diff(y[inside]))
    if jumps.size and jumps.max() > tol:
        raise ValueError(f"not settled: neighbouring samples differ by up to {jumps.max():g}")
    return mean


def tone_amplitude(t, y, f0, t_start, t_stop):
    """Complex peak phasor X of the f0 component, y ~ Re(X exp(j 2 pi f0 t)).

    The record is resampled onto a uniform grid over a whole number of periods
    and a single-bin DFT is taken, with the phase referred to t = 0.
    """
    t, y = _time_record(t, y)
    f0 = _scalar("f0", f0)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if f0 <= 0:
        raise ValueError(f"f0 must be positive, got {f0}")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not inside the record "
                         f"{t[0]:g} to {t[-1]:g} s")
    periods = (t_stop - t_start) * f0
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 0.01:
        raise ValueError(f"window holds {periods:.4f} periods of {f0:g} Hz, "
                         "not a whole number within 1% of a period")

    # Keep the window exactly whole, moving it back if it would overrun the record.
    length = whole / f0
    start = t_start if t_start + length <= t[-1] else t_stop - length
    if start < t[0]:
        raise ValueError("the whole-period window does not fit in the record")

    # samples around the window
    first = max(int(np.searchsorted(t, start)) - 3, 0)
    last = min(int(np.searchsorted(t, start + length)) + 3, t.size)
    times, samples = t[first:last], y[first:last]

    # A repeated time point would stop the spline, so only the last of a repeat is kept.
    keep = np.append(np.diff(times) > 0, True)
    times, samples = times[keep], samples[keep]
    if times.size < 4:
        raise ValueError("too few samples in the window to resample")

    count = 128 * whole
    grid = start + np.arange(count) * (length / count)
    resampled = CubicSpline(times, samples)(grid)
    return complex(2 / count * np.sum(resampled * np.exp(-2j * np.pi * f0 * grid)))


# linearity

def dbm_from_peak(amplitude, resistance=50.0):
    """Power in dBm of a sine of the given peak amplitude across resistance."""
    amplitude = _nonzero("amplitude", _array("amplitude", amplitude))
    resistance = _scalar("resistance", resistance)
    if resistance <= 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def iip3_dbm(input_dbm, fundamental_dbm, intermod_dbm):
    """Input-referred third-order intercept from a two-tone run.

    input_dbm is the available power of each input tone in 50 ohm, and
    fundamental_dbm and intermod_dbm are one output tone and its nearer IM3
    product, in the same output units.
    """
    input_dbm = _array("input_dbm", input_dbm, allow_complex=False)
    fundamental_dbm = _array("fundamental_dbm", fundamental_dbm, allow_complex=False)
    intermod_dbm = _array("intermod_dbm", intermod_dbm, allow_complex=False)
    return input_dbm + (fundamental_dbm - intermod_dbm) / 2


def two_tone_iip3_dbm(t, y, tones, input_dbm, t_start, t_stop):
    """Input-referred intercept of a two-tone record, the worse of its two sides.

    tones are the two input frequencies, each of input_dbm available power. Each
    output tone is set against the IM3 product next to it, 2 f1 - f2 below and
    2 f2 - f1 above.
    """
    first, second = sorted(float(tone) for tone in tones)
    spacing = second - first
    if spacing <= 0 or first - spacing <= 0:
        raise ValueError(f"tones {first:g} and {second:g} Hz leave no room for the products")

    def level(freq):
        return float(dbm_from_peak(abs(tone_amplitude(t, y, freq, t_start, t_stop))))

    lower = iip3_dbm(input_dbm, level(first), level(first - spacing))
    upper = iip3_dbm(input_dbm, level(second), level(second + spacing))
    return float(min(lower, upper))


def iip2_dbm(input_dbm, intermod_dbm, gain_db):
    """Input-referred second-order intercept, 2 Pin - (P_IM2 - G).

    input_dbm is the available power of each input tone, intermod_dbm the output
    IM2 product and gain_db the small-signal gain at the product's frequency, in
    the same output units (P_out = Pin + G for one small tone).
    """
    input_dbm = _array("input_dbm", input_dbm, allow_complex=False)
    intermod_dbm = _array("intermod_dbm", intermod_dbm, allow_complex=False)
    gain_db = _array("gain_db", gain_db, allow_complex=False)
    return 2 * input_dbm - (intermod_dbm - gain_db)


def im2_frequencies(tones):
    """Sum and difference products of two tones, refused where one lands on a tone or DC."""
    first, second = sorted(float(tone) for tone in tones)
    total, difference = first + second, second - first
    if first <= 0 or difference <= 0:
        raise ValueError(f"tones {first:g} and {second:g} Hz must be positive and distinct")
    for product in (total, difference):
        if any(abs(product - tone) < RELATIVE_SLACK * total for tone in (first, second)):
            raise ValueError(f"the product at {product:g} Hz lands on a tone")
    return total, difference


def two_tone_iip2_dbm(t, y, tones, input_dbm, gain_sum_db, gain_difference_db, t_start,
                      t_stop):
    """IIP2 of a two-tone record at the sum and at the difference product.

    y is the output in volts, and each gain is the small-signal gain at that
    product's frequency with its output read as dbm_from_peak (50 ohm).
    """
    total, difference = im2_frequencies(tones)
    result = []
    for product, gain in ((total, gain_sum_db), (difference, gain_difference_db)):
        level = float(dbm_from_peak(abs(tone_amplitude(t, y, product, t_start, t_stop))))
        result.append(float(iip2_dbm(input_dbm, level, gain)))
    return tuple(result)
