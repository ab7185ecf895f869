"""Parameters of the dholna model, fitted from transistor runs."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

# least sweep points for a three-parameter path fit, and the worst residual it may leave
MIN_PATH_POINTS = 6
MAX_PATH_RESIDUAL_DB = 0.25
MAX_PATH_RESIDUAL_DEG = 3.0
MAX_INPUT_RESIDUAL = 0.05

# The cubic may miss each level by a tenth of the compression it spans, plus a floor.
MAX_CUBIC_RESIDUAL = 0.1
CUBIC_FLOOR_DB = 0.002

SETTLING_BAND = 0.02


class FitError(ValueError):
    """The runs cannot give the model's parameters."""


# SPICE values

_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text: str) -> float:
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise FitError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Environment:
    """The bench parts that load dholna's outputs."""

    coil_p_h: float
    coil_p_ohm: float
    coil_n_h: float
    coil_n_ohm: float
    mixer_p_f: float
    mixer_n_f: float


def read_environment(path) -> Environment:
    """Coil and mixer values from the bench environment deck."""
    values = {}
    subckt = None
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            subckt = tokens[1].lower()
        elif keyword == ".ends":
            subckt = None
        elif subckt in ("peaking_coils", "mixer_load") and len(tokens) >= 4:
            values[tokens[0].lower()] = spice_number(tokens[3])

    wanted = {"coil_p_h": "l1", "coil_p_ohm": "rl1", "coil_n_h": "l2", "coil_n_ohm": "rl2",
              "mixer_p_f": "cmixp", "mixer_n_f": "cmixn"}
    missing = [name for name in wanted.values() if name not in values]
    if missing:
        raise FitError(f"{path} has no {', '.join(missing)} in peaking_coils or mixer_load")
    return Environment(**{key: values[name] for key, name in wanted.items()})


# small-signal response

def load_impedance(freq, rload, cout, coil_h, coil_ohm, mixer_f):
    """Impedance at one output: load and coil in series, shunted by cout and the mixer."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    series = rload + coil_ohm + 1j * omega * coil_h
    return 1 / (1 / series + 1j * omega * (cout + mixer_f))


def path_response(freq, gm, tau, rload, cout, coil_h, coil_ohm, mixer_f):
    """V(out)/V(rfin) of one path, as the model gives it (the CS path carries a minus)."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return gm / (1 + 1j * omega * tau) * load_impedance(freq, rload, cout, coil_h, coil_ohm,
                                                        mixer_f)


def _sweep(freq, values, least):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or values.shape != freq.shape:
        raise FitError(f"frequencies and values must be 1-D and of equal length "
                       f"({freq.shape} and {values.shape})")
    if freq.size < least:
        raise FitError(f"{freq.size} points are too few, the fit needs at least {least}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise FitError("the sweep holds nan or inf")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must be positive and increasing")
    if np.any(values == 0):
        raise FitError("the sweep holds a zero response")
    return freq, values


@dataclass(frozen=True)
class PathFit:
    gm: float
    tau: float
    cout: float
    residual_db: float
    residual_deg: float


def fit_path(freq, response, rload, coil_h, coil_ohm, mixer_f, sign=1) -> PathFit:
    """gm, tau and cout of one path from its V(out)/V(rfin) over a sweep.

    The error is taken on the logarithm of the response, so magnitude (dB) and
    phase count alike at every frequency. sign is -1 for the inverting CS path.
    """
    freq, response = _sweep(freq, response, MIN_PATH_POINTS)
    target = sign * response
    if rload <= 0:
        raise FitError(f"rload must be positive, got {rload}")

    def model(x):
        gm, tau, cout = x[0] * 1e-3, x[1] * 1e-12, x[2] * 1e-15
        return path_response(freq, gm, tau, rload, cout, coil_h, coil_ohm, mixer_f)

    def residual(x):
        error = np.log(model(x) / target)
        return np.concatenate((error.real, error.imag))

    # start from the low-frequency magnitude with no pole or capacitance
    resistive = abs(load_impedance(freq[0], rload, 0.0, coil_h, coil_ohm, mixer_f))
    start = [abs(target[0]) / resistive * 1e3, 1.0, 50.0]
    result = least_squares(residual, start, bounds=([0, 0, 0], [np.inf, 1e3, 1e5]),
                           x_scale=[10.0, 10.0, 100.0], xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the path fit did not converge: {result.message}")

    error = np.log(model(result.x) / target)
    residual_db = 20 / math.log(10) * float(np.sqrt(np.mean(error.real ** 2)))
    residual_deg = math.degrees(float(np.sqrt(np.mean(error.imag ** 2))))
    if residual_db > MAX_PATH_RESIDUAL_DB or residual_deg > MAX_PATH_RESIDUAL_DEG:
        raise FitError(f"the path does not follow the model: rms error {residual_db:.3f} dB "
                       f"and {residual_deg:.2f} deg")
    gm, tau, cout = result.x * [1e-3, 1e-12, 1e-15]
    return PathFit(float(gm), float(tau), float(cout), residual_db, residual_deg)


@dataclass(frozen=True)
class InputFit:
    gx: float
    cin: float
    residual: float


def input_admittance(freq, gm_p, tau_p, gx, cin):
    """Admittance into rfin: the CG current, gx and cin."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return gm_p / (1 + 1j * omega * tau_p) + gx + 1j * omega * cin


def fit_input(freq, admittance, gm_p, tau_p) -> InputFit:
    """gx and cin from the admittance into rfin, once the CG path is fitted."""
    freq, admittance = _sweep(freq, admittance, 3)
    omega = 2 * np.pi * freq
    rest = admittance - gm_p / (1 + 1j * omega * tau_p)
    gx = float(np.mean(rest.real))
    cin = float(np.sum(omega * rest.imag) / np.sum(omega ** 2))
    if cin < 0:
        raise FitError(f"the input admittance is not capacitive (cin {cin:g} F)")

    error = input_admittance(freq, gm_p, tau_p, gx, cin) - admittance
    relative = float(np.sqrt(np.mean(np.abs(error / admittance) ** 2)))
    if relative > MAX_INPUT_RESIDUAL:
        raise FitError(f"the input admittance does not follow gx and cin "
                       f"(rms error {100 * relative:.1f} %)")
    return InputFit(gx, cin, relative)


# cubic term

@dataclass(frozen=True)
class CubicFit:
    gain: float
    c3: float
    residual_db: float


def fit_cubic(amplitude, gain, freq=0.0, tau=0.0) -> CubicFit:
    """Cubic term of a path from its gain at a few input amplitudes.

    For i = gm (v + c3 v^3) a tone of peak A gives gm (1 + 3/4 c3 A^2) at the
    fundamental, so the gains are fitted to a line in A^2. The model applies the
    cubic behind the path's pole, where the tone is |1 + j w tau| smaller, so
    c3 is scaled up by that factor squared.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if amplitude.ndim != 1 or gain.shape != amplitude.shape:
        raise FitError("amplitudes and gains must be 1-D and of equal length")
    if amplitude.size < 3:
        raise FitError(f"{amplitude.size} levels are too few, the cubic needs at least 3")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(gain))):
        raise FitError("the levels hold nan or inf")
    if np.any(amplitude <= 0) or np.any(gain <= 0):
        raise FitError("amplitudes and gains must be positive")
    if np.unique(amplitude).size < amplitude.size:
        raise FitError("two levels have the same amplitude")

    slope, intercept = np.polyfit(amplitude ** 2, gain, 1)
    fitted = intercept + slope * amplitude ** 2
    if np.any(fitted <= 0):
        raise FitError("the fitted gain is not positive over the levels")
    residual_db = float(np.max(np.abs(20 * np.log10(gain / fitted))))
    spread_db = float(np.ptp(20 * np.log10(gain)))
    if residual_db > MAX_CUBIC_RESIDUAL * spread_db + CUBIC_FLOOR_DB:
        raise FitError(f"the gains do not follow a cubic: error {residual_db:.4f} dB "
                       f"over a spread of {spread_db:.4f} dB")

    pole = abs(1 + 2j * math.pi * freq * tau) ** 2
    return CubicFit(float(intercept), float(4 * slope / (3 * intercept) * pole), residual_db)


# square term

MAX_SQUARE_SPREAD = 0.1


@dataclass(frozen=True)
class SquareFit:
    c2: float
    q2: float
    spread: float


def fit_square(freq, fundamental, harmonic, output, gm, tau, load, sign=1) -> SquareFit:
    """Square term and square-law charge of a path from the second harmonic at its
    output, a tone at freq.

    fundamental and harmonic are the rfin phasors at freq and 2 freq at each level,
    output the path's output phasor at 2 freq, and load the output's impedance at
    2 freq. Behind the pole the tone is X = fundamental / (1 + j w tau), and
    gm (x + c2 x^2) + d(q2 x^2)/dt puts (gm c2 + j 2 w q2) X^2 / 2 at 2 freq, beside
    the linear response to rfin's own harmonic.
    """
    values = [np.asarray(item, dtype=complex) for item in (fundamental, harmonic, output)]
    if any(item.ndim != 1 or item.shape != values[0].shape for item in values):
        raise FitError("phasors must be 1-D and of equal length")
    if values[0].size < 2:
        raise FitError(f"{values[0].size} levels are too few, the square term needs at least 2")
    if not all(np.all(np.isfinite(item)) for item in values):
        raise FitError("the phasors hold nan or inf")
    fundamental, harmonic, output = values
    if np.any(fundamental == 0) or gm <= 0 or load == 0:
        raise FitError("the fundamental, gm and the load must not be zero")

    omega = 2 * math.pi * freq
    behind = fundamental / (1 + 1j * omega * tau)
    own = harmonic / (1 + 2j * omega * tau)
    c2 = (sign * output / load / gm - own) / (behind ** 2 / 2)
    mean = complex(np.mean(c2))
    spread = float(np.max(np.abs(c2 - mean)) / abs(mean)) if mean else math.inf
    if spread > MAX_SQUARE_SPREAD:
        raise FitError(f"the levels give square terms of {', '.join(f'{v:.3g}' for v in c2)} "
                       "1/V, which do not agree")
    return SquareFit(mean.real, gm * mean.imag / (2 * omega), spread)


# output swing

MAX_SWING_RESIDUAL_DB = 0.25


@dataclass(frozen=True)
class SwingFit:
    vfloor: float
    vknee: float
    residual_db: float


def fit_swing(simulate, target_db, vout0, start_headroom=0.5, start_knee=0.1) -> SwingFit:
    """Floor and knee of one output's swing from its gains at a few large levels.

    simulate(vfloor, vknee) returns the path's gains (dB) at the levels of
    target_db. The floor is sought between vout0 - 2 V and vout0, the knee
    between 5 mV and 1 V.
    """
    target_db = np.asarray(target_db, dtype=float)
    if target_db.ndim != 1 or target_db.size < 2 or not np.all(np.isfinite(target_db)):
        raise FitError("the swing fit needs at least two finite gains")

    def residual(x):
        headroom, knee = x
        gains = np.asarray(simulate(vout0 - headroom, knee), dtype=float)
        if gains.shape != target_db.shape or not np.all(np.isfinite(gains)):
            raise FitError("the simulated gains do not match the levels")
        return gains - target_db

    result = least_squares(residual, [start_headroom, start_knee],
                           bounds=([0.0, 0.005], [2.0, 1.0]), diff_step=1e-2,
                           xtol=1e-4, ftol=1e-6, max_nfev=60)
    error = float(np.max(np.abs(result.fun)))
    if error > MAX_SWING_RESIDUAL_DB:
        raise FitError(f"the output swing does not follow the model: error {error:.3f} dB")
    headroom, knee = result.x
    return SwingFit(float(vout0 - headroom), float(knee), error)


# bias time constant

def bias_time_constant(settling_time, band=SETTLING_BAND):
    """First-order time constant that settles to band in settling_time."""
    if not settling_time > 0 or not math.isfinite(settling_time):
        raise FitError(f"settling time must be positive, got {settling_time}")
    return settling_time / math.log(1 / band)


# the model card

@dataclass
class ModelParameters:
    vin0: float
    gx: float
    cin: float
    idrain_p: float
    gm_p: float
    tau_p: float
    c3_p: float
    rload_p: float
    cout_p: float
    idrain_n: float
    gm_n: float
    tau_n: float
    c3_n: float
    rload_n: float
    cout_n: float
    ibias: float
    isleep: float
    tau_bias: float
    c2_p: float = 0.0
    c2_n: float = 0.0
    q2_p: float = 0.0
    q2_n: float = 0.0
    share_p: float = 1.0
    tau_p_lg: float = 0.0
    cout_p_lg: float = 0.0
    c3_p_lg: float = 0.0
    share_n: float = 1.0
    tau_n_lg: float = 0.0
    cout_n_lg: float = 0.0
    c3_n_lg: float = 0.0
    vout0_p: float = 1.0
    vfloor_p: float = -1e3
    vknee_p: float = 0.1
    vout0_n: float = 1.0
    vfloor_n: float = -1e3
    vknee_n: float = 0.1

    def card(self, name="dholna_model", module="dholna") -> str:
        values = " ".join(f"{item.name}={getattr(self, item.name):.9g}" for item in fields(self))
        return f".model {name} {module} {values}"
