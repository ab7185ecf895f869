import math
import os

import numpy as np
import pytest

from benches.model import COILS, emf_amplitude, loads_of
from measure import find_plot, read_raw, two_tone_iip3_dbm
from model.fit import (Environment, FitError, ModelParameters, bias_time_constant, fit_cubic,
                       fit_input, fit_path, input_admittance, path_response, read_environment,
                       spice_number)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENVIRONMENT = read_environment(os.path.join(ROOT, "benches", "environment.spice"))

# fitted values must come back within 0.5 %
TOLERANCE = 5e-3

FREQ = np.arange(0.4e9, 3.0e9 + 1, 0.1e9)
FIT_FREQ = FREQ[(FREQ < 2.25e9) | (FREQ > 2.55e9)]


def cg_response(freq, gm=22e-3, tau=9e-12, cout=115e-15):
    return path_response(freq, gm, tau, 300.0, cout, ENVIRONMENT.coil_p_h,
                         ENVIRONMENT.coil_p_ohm, ENVIRONMENT.mixer_p_f)


def cg_fit(freq, response):
    return fit_path(freq, response, 300.0, ENVIRONMENT.coil_p_h, ENVIRONMENT.coil_p_ohm,
                    ENVIRONMENT.mixer_p_f)


# values and the bench environment

@pytest.mark.parametrize("text, value", [
    ("16n", 16e-9), ("30.2", 30.2), ("2.02k", 2020.0), ("250f", 250e-15), ("1meg", 1e6),
    ("1e-3", 1e-3), ("4.7uF", 4.7e-6),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_words():
    with pytest.raises(FitError):
        spice_number("{vdd}")


def test_environment_values():
    assert ENVIRONMENT == Environment(coil_p_h=16e-9, coil_p_ohm=30.2, coil_n_h=8e-9,
                                      coil_n_ohm=15.1, mixer_p_f=250e-15, mixer_n_f=250e-15)


def test_environment_without_coils_fails(tmp_path):
    deck = tmp_path / "environment.spice"
    deck.write_text(".subckt mixer_load outp outn vss\ncmixp outp vss 250f\n.ends\n")
    with pytest.raises(FitError, match="l1"):
        read_environment(deck)



ENVIRONMENT_DECK = """.subckt peaking_coils vdd lp1 lp2
l1 a1 c1 16n
rl1 c1 lp1 30.2
l2 a2 c2 8n
rl2 c2 lp2 15.1
.ends peaking_coils
.subckt mixer_load outp outn vss
cmixp outp vss {outp}
cmixn outn vss {outn}
.ends mixer_load
"""


@pytest.mark.parametrize("outp, outn", [(200e-15, 310e-15), (310e-15, 200e-15)])
def test_environment_keeps_each_mixer_capacitance_on_its_output(tmp_path, outp, outn):
    deck = tmp_path / "environment.spice"
    deck.write_text(ENVIRONMENT_DECK.format(outp=f"{outp * 1e15:g}f", outn=f"{outn * 1e15:g}f"))
    read = read_environment(deck)
    # in fF, because approx would take any two femtofarad values within its 1e-12 as equal
    assert 1e15 * read.mixer_p_f == pytest.approx(1e15 * outp)
    assert 1e15 * read.mixer_n_f == pytest.approx(1e15 * outn)


@pytest.mark.parametrize("outp, outn", [(200e-15, 310e-15), (310e-15, 200e-15)])
def test_loads_take_each_mixer_capacitance_and_load_from_their_own_output(outp, outn):
    environment = Environment(coil_p_h=16e-9, coil_p_ohm=30.2, coil_n_h=8e-9, coil_n_ohm=15.1,
                              mixer_p_f=outp, mixer_n_f=outn)
    # 300 ohm and 150 ohm carrying 2 mA and 4 mA
    op = {"v(lp1)": 1.8, "v(outp)": 1.2, COILS[0]: 2e-3,
          "v(lp2)": 1.8, "v(outn)": 1.2, COILS[1]: 4e-3}
    load_p, load_n = loads_of(op, environment)
    assert (load_p.output, load_p.sign, 1e15 * load_p.mixer_f) == ("v(outp)", 1, pytest.approx(1e15 * outp))
    assert (load_n.output, load_n.sign, 1e15 * load_n.mixer_f) == ("v(outn)", -1, pytest.approx(1e15 * outn))
    assert load_p.rload == pytest.approx(300.0)
    assert load_n.rload == pytest.approx(150.0)
    assert (load_p.coil_h, load_n.coil_h) == (16e-9, 8e-9)

# path fit

@pytest.mark.parametrize("gm, tau, cout", [(22e-3, 9e-12, 115e-15), (17e-3, 20e-12, 300e-15)])
def test_path_fit_recovers_known_pole(gm, tau, cout):
    fit = cg_fit(FIT_FREQ, cg_response(FIT_FREQ, gm, tau, cout))
    assert fit.gm == pytest.approx(gm, rel=TOLERANCE, abs=0)
    assert fit.tau == pytest.approx(tau, rel=TOLERANCE, abs=0)
    assert fit.cout == pytest.approx(cout, rel=TOLERANCE, abs=0)
    assert fit.residual_db < 1e-6


def test_path_fit_of_inverting_path():
    response = -path_response(FIT_FREQ, 45e-3, 12e-12, 150.0, 480e-15, ENVIRONMENT.coil_n_h,
                              ENVIRONMENT.coil_n_ohm, ENVIRONMENT.mixer_n_f)
    fit = fit_path(FIT_FREQ, response, 150.0, ENVIRONMENT.coil_n_h, ENVIRONMENT.coil_n_ohm,
                   ENVIRONMENT.mixer_n_f, sign=-1)
    assert fit.gm == pytest.approx(45e-3, rel=TOLERANCE, abs=0)
    assert fit.cout == pytest.approx(480e-15, rel=TOLERANCE, abs=0)


def test_path_fit_predicts_the_left_out_gain():
    fit = cg_fit(FIT_FREQ, cg_response(FIT_FREQ))
    predicted = cg_response(2.4e9, fit.gm, fit.tau, fit.cout)
    assert 20 * math.log10(abs(predicted / cg_response(2.4e9))) == pytest.approx(0, abs=0.01)


def test_path_fit_needs_enough_points():
    with pytest.raises(FitError, match="too few"):
        cg_fit(FIT_FREQ[:5], cg_response(FIT_FREQ[:5]))


@pytest.mark.parametrize("garble", ["nan", "order", "phase", "zero"])
def test_path_fit_refuses_garbled_points(garble):
    freq = FIT_FREQ.copy()
    response = cg_response(freq)
    if garble == "nan":
        response[3] = np.nan
    elif garble == "order":
        freq = freq[::-1]
    elif garble == "phase":
        response = response * np.exp(1j * np.random.default_rng(7).uniform(-1, 1, freq.size))
    else:
        response[4] = 0
    with pytest.raises(FitError):
        cg_fit(freq, response)


# The limits are written out here, not read from model.fit, so that a limit
# changed there shows up as a failing case.
PATH_LIMIT_DB = 0.25
PATH_LIMIT_DEG = 3.0
INPUT_LIMIT = 0.05
CUBIC_SHARE = 0.1
CUBIC_FLOOR_DB = 0.002


def alternating(size):
    return (-1.0) ** np.arange(size)


@pytest.mark.parametrize("share, passes", [(0.95, True), (1.5, False)])
def test_path_fit_magnitude_residual_limit(share, passes):
    # An error of alternating sign from one point to the next is one the model cannot take up.
    ripple_db = share * PATH_LIMIT_DB * alternating(FIT_FREQ.size)
    response = cg_response(FIT_FREQ) * 10 ** (ripple_db / 20)
    if passes:
        fit = cg_fit(FIT_FREQ, response)
        assert PATH_LIMIT_DB * 0.9 < fit.residual_db < PATH_LIMIT_DB
    else:
        with pytest.raises(FitError, match="does not follow the model"):
            cg_fit(FIT_FREQ, response)


@pytest.mark.parametrize("share, passes", [(0.95, True), (1.5, False)])
def test_path_fit_phase_residual_limit(share, passes):
    ripple_deg = share * PATH_LIMIT_DEG * alternating(FIT_FREQ.size)
    response = cg_response(FIT_FREQ) * np.exp(1j * np.radians(ripple_deg))
    if passes:
        fit = cg_fit(FIT_FREQ, response)
        assert PATH_LIMIT_DEG * 0.9 < fit.residual_deg < PATH_LIMIT_DEG
        assert fit.residual_db < PATH_LIMIT_DB / 10
    else:
        with pytest.raises(FitError, match="does not follow the model"):
            cg_fit(FIT_FREQ, response)


# input admittance

def test_input_fit_recovers_conductance_and_capacitance():
    admittance = input_admittance(FIT_FREQ, 22e-3, 9e-12, 0.9e-3, 1.05e-12)
    fit = fit_input(FIT_FREQ, admittance, 22e-3, 9e-12)
    assert fit.gx == pytest.approx(0.9e-3, rel=TOLERANCE, abs=0)
    assert fit.cin == pytest.approx(1.05e-12, rel=TOLERANCE, abs=0)


def test_input_fit_refuses_an_inductive_input():
    admittance = 22e-3 - 1j / (2 * np.pi * FIT_FREQ * 5e-9)
    with pytest.raises(FitError):
        fit_input(FIT_FREQ, admittance, 22e-3, 0.0)


@pytest.mark.parametrize("share, passes", [(0.95, True), (1.5, False)])
def test_input_fit_residual_limit(share, passes):
    admittance = input_admittance(FIT_FREQ, 22e-3, 9e-12, 0.9e-3, 1.05e-12)
    admittance = admittance * (1 + share * INPUT_LIMIT * alternating(FIT_FREQ.size))
    if passes:
        fit = fit_input(FIT_FREQ, admittance, 22e-3, 9e-12)
        assert INPUT_LIMIT * 0.9 < fit.residual < INPUT_LIMIT
    else:
        with pytest.raises(FitError, match="does not follow gx and cin"):
            fit_input(FIT_FREQ, admittance, 22e-3, 9e-12)


# cubic term

def compressed(amplitude, gain, c3):
    return gain * (1 + 0.75 * c3 * np.asarray(amplitude) ** 2)


@pytest.mark.parametrize("c3", [-8.6, -2.6, 3.0])
def test_cubic_fit_recovers_known_coefficient(c3):
    amplitude = np.array([0.0086, 0.0172, 0.0345])
    fit = fit_cubic(amplitude, compressed(amplitude, 5.0, c3))
    assert fit.c3 == pytest.approx(c3, rel=TOLERANCE, abs=0)
    assert fit.gain == pytest.approx(5.0, rel=TOLERANCE, abs=0)


def test_cubic_moves_behind_the_pole():
    amplitude = np.array([0.01, 0.02, 0.04])
    fit = fit_cubic(amplitude, compressed(amplitude, 5.0, -4.0), 2.4e9, 10e-12)
    assert fit.c3 == pytest.approx(-4.0 * abs(1 + 2j * math.pi * 2.4e9 * 10e-12) ** 2,
                                   rel=TOLERANCE, abs=0)


@pytest.mark.parametrize("amplitude, gain, message", [
    ([0.01, 0.02], [5.0, 4.99], "too few"),
    ([0.01, 0.02, 0.02], [5.0, 4.99, 4.98], "same amplitude"),
    ([0.01, 0.02, np.nan], [5.0, 4.99, 4.98], "nan"),
    ([0.01, 0.02, 0.04], [5.0, 4.9, 4.99], "do not follow"),
])
def test_cubic_fit_refuses_bad_levels(amplitude, gain, message):
    with pytest.raises(FitError, match=message):
        fit_cubic(amplitude, gain)


def cubic_miss(amplitude, gain):
    """Worst miss of the fitted line in dB, and the limit it is held to."""
    slope, intercept = np.polyfit(amplitude ** 2, gain, 1)
    miss = np.max(np.abs(20 * np.log10(gain / (intercept + slope * amplitude ** 2))))
    return miss, CUBIC_SHARE * np.ptp(20 * np.log10(gain)) + CUBIC_FLOOR_DB


# One level is moved off the cubic. With 1 dB of compression the share of the
# spread sets the limit, and with flat gains the floor does.
@pytest.mark.parametrize("case, bump_db, passes", [
    ("compressed", 0.15, True),
    ("compressed", 0.25, False),
    ("flat", 0.0032, True),
    ("flat", 0.005, False),
])
def test_cubic_fit_residual_limit(case, bump_db, passes):
    if case == "compressed":
        amplitude = np.array([0.01, 0.02, 0.03, 0.04])
        gain = compressed(amplitude, 5.0, -100.0) * 10 ** (np.array([0, bump_db, 0, 0]) / 20)
    else:
        amplitude = 0.01 * np.sqrt([1.0, 2.0, 3.0])
        gain = 5.0 * 10 ** (np.array([0, bump_db, 0]) / 20)
    miss, limit = cubic_miss(amplitude, gain)
    if passes:
        assert 0.9 * limit < miss < limit
        assert fit_cubic(amplitude, gain).residual_db == pytest.approx(miss)
    else:
        assert limit < miss < 1.5 * limit
        with pytest.raises(FitError, match="do not follow a cubic"):
            fit_cubic(amplitude, gain)


# bias time constant

def test_bias_time_constant_settles_in_the_given_time():
    tau = bias_time_constant(2e-6)
    assert math.exp(-2e-6 / tau) == pytest.approx(0.02)
    with pytest.raises(FitError):
        bias_time_constant(0.0)


# the compiled model

def parameters(**changes):
    values = dict(vin0=0.0, gx=0.0, cin=0.0, idrain_p=0.0, gm_p=20e-3, tau_p=0.0, c3_p=0.0,
                  rload_p=300.0, cout_p=0.0, idrain_n=0.0, gm_n=40e-3, tau_n=0.0, c3_n=0.0,
                  rload_n=150.0, cout_n=0.0, ibias=0.0, isleep=0.0, tau_bias=0.1e-6)
    values.update(changes)
    return ModelParameters(**values)


def test_model_sweep_follows_its_equations(model_bench, tmp_path, ngspice):
    card = parameters(idrain_p=2.2e-3, gm_p=22.8e-3, tau_p=9.6e-12, rload_p=299.4,
                      cout_p=115e-15, idrain_n=4.7e-3, gm_n=45.6e-3, tau_n=12.2e-12,
                      rload_n=149.7, cout_n=478e-15, gx=0.86e-3, cin=1.06e-12).card()
    deck = tmp_path / "sweep.spice"
    deck.write_text(model_bench(card, False, "ac lin 27 0.4e9 3.0e9\n"
                                             "write sweep.raw v(rfin) v(outp) v(outn)"))
    run = find_plot(read_raw(ngspice(deck) / "sweep.raw"), "AC Analysis")
    freq = run.scale
    simulated_p = run["v(outp)"] / run["v(rfin)"]
    simulated_n = run["v(outn)"] / run["v(rfin)"]
    expected_p = path_response(freq, 22.8e-3, 9.6e-12, 299.4, 115e-15, ENVIRONMENT.coil_p_h,
                               ENVIRONMENT.coil_p_ohm, ENVIRONMENT.mixer_p_f)
    expected_n = -path_response(freq, 45.6e-3, 12.2e-12, 149.7, 478e-15, ENVIRONMENT.coil_n_h,
                                ENVIRONMENT.coil_n_ohm, ENVIRONMENT.mixer_n_f)
    for simulated, expected in ((simulated_p, expected_p), (simulated_n, expected_n)):
        ratio = simulated / expected
        assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.01
        assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.1


@pytest.mark.parametrize("c3", [-4.0, 4.0])
def test_model_iip3_meets_the_closed_form(osdi, tmp_path, ngspice, c3):
    # Matched input (gm_p = 1/50 ohm) and resistive loads, so rfin is half the EMF.
    rload_p, rload_n, gm_p, gm_n = 300.0, 150.0, 20e-3, 40e-3
    card = parameters(c3_n=c3).card()
    tone_dbm = -20.0
    amplitude = emf_amplitude(tone_dbm)
    deck = tmp_path / "two_tone.spice"
    deck.write_text(f"""* two tones on the model
vdd vdd 0 1.8
vs1 emf mid sin(0 {amplitude:.6g} 2.39e9 0 0 90)
vs2 mid 0 sin(0 {amplitude:.6g} 2.41e9 0 0 90)
rsource emf rfin 50
ndut rfin outp outn vdd vdd vdd 0 vdd 0 dholna_model
{card}
.control
pre_osdi {osdi}
set num_threads=1
tran 2p 110n 0 2p
write two_tone.raw v(outp) v(outn)
.endc
.end
""")
    run = find_plot(read_raw(ngspice(deck) / "two_tone.raw"), "Transient Analysis")
    iip3 = two_tone_iip3_dbm(run.scale, run["v(outp)"] - run["v(outn)"], (2.39e9, 2.41e9),
                             tone_dbm, 10e-9, 110e-9)

    linear = rload_p * gm_p + rload_n * gm_n
    intercept = math.sqrt(4 / 3 * linear / (rload_n * gm_n * abs(c3)))
    closed_form = 10 * math.log10((2 * intercept) ** 2 / (8 * 50) / 1e-3)
    assert iip3 == pytest.approx(closed_form, abs=0.2)
