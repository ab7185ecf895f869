import math
import os

import numpy as np
import pytest

from benches.model import emf_amplitude
from measure import find_plot, read_raw, tone_amplitude
from model.fit import (MAX_SQUARE_SPREAD, MAX_SWING_RESIDUAL_DB, FitError, ModelParameters,
                       fit_square, fit_swing, path_response, read_environment)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENVIRONMENT = read_environment(os.path.join(ROOT, "benches", "environment.spice"))
TONE = 2.4e9


# square term

def second_harmonic(fundamental, gm, tau, c2, load, harmonic=0.0, sign=1):
    """Output phasor at 2 f of gm (x + c2 x^2) behind a pole, into load."""
    behind = fundamental / (1 + 2j * math.pi * TONE * tau)
    own = harmonic / (1 + 4j * math.pi * TONE * tau)
    return sign * load * gm * (c2 * behind ** 2 / 2 + own)


@pytest.mark.parametrize("c2, sign", [(-2.75, 1), (2.3, -1)])
def test_square_fit_recovers_known_coefficient(c2, sign):
    fundamental = np.array([0.0084, 0.0167, 0.0335]) * np.exp(-0.4j)
    harmonic = np.array([5e-5, 2e-4, 8e-4]) * np.exp(1.1j)
    load = 120 - 40j
    output = second_harmonic(fundamental, 24e-3, 11e-12, c2, load, harmonic, sign)
    fit = fit_square(TONE, fundamental, harmonic, output, 24e-3, 11e-12, load, sign)
    assert fit.c2 == pytest.approx(c2, rel=5e-3, abs=0)
    assert fit.spread < 1e-9


def test_square_fit_gives_the_quadrature_part_to_the_charge():
    # gm c2 x^2 + d(q2 x^2)/dt is gm (c2 + j 2 w q2 / gm) at the harmonic
    gm, q2 = 20e-3, 1.5e-12
    fundamental = np.array([0.01, 0.02, 0.04])
    output = second_harmonic(fundamental, gm, 0.0, 2.0 + 4j * math.pi * TONE * q2 / gm, 100.0)
    fit = fit_square(TONE, fundamental, np.zeros(3), output, gm, 0.0, 100.0)
    assert fit.c2 == pytest.approx(2.0, rel=1e-9, abs=0)
    assert fit.q2 == pytest.approx(q2, rel=1e-9, abs=0)


@pytest.mark.parametrize("disagreement, fails", [(0.5 * MAX_SQUARE_SPREAD, False),
                                                  (2 * MAX_SQUARE_SPREAD, True)])
def test_square_fit_refuses_levels_that_disagree(disagreement, fails):
    fundamental = np.array([0.01, 0.02, 0.04])
    c2 = 2.0 * np.array([1 - disagreement, 1.0, 1 + disagreement])
    output = second_harmonic(fundamental, 20e-3, 0.0, c2, 100.0)
    if fails:
        with pytest.raises(FitError, match="do not agree"):
            fit_square(TONE, fundamental, np.zeros(3), output, 20e-3, 0.0, 100.0)
    else:
        fit_square(TONE, fundamental, np.zeros(3), output, 20e-3, 0.0, 100.0)


@pytest.mark.parametrize("fundamental, harmonic, output", [
    ([0.01], [0.0], [1e-4]),
    ([0.01, 0.02], [0.0], [1e-4, 4e-4]),
    ([0.01, np.nan], [0.0, 0.0], [1e-4, 4e-4]),
    ([0.01, 0.0], [0.0, 0.0], [1e-4, 4e-4]),
])
def test_square_fit_refuses_bad_phasors(fundamental, harmonic, output):
    with pytest.raises(FitError):
        fit_square(TONE, fundamental, harmonic, output, 20e-3, 0.0, 100.0)


# output swing

def clipped_gain(vfloor, vknee, levels=(0.2, 0.4, 0.6), vout0=1.0):
    """Gain in dB of a tone whose output swing is levels, behind the model's saturation."""
    gains = []
    for swing in levels:
        phase = np.linspace(0, 2 * math.pi, 512, endpoint=False)
        v = vout0 - swing * np.cos(phase)
        share = (1 + np.exp((vfloor - vout0) / vknee)) / (1 + np.exp((vfloor - v) / vknee))
        current = share * np.cos(phase)
        gains.append(20 * math.log10(abs(2 * np.mean(current * np.cos(phase)))))
    return np.array(gains)


def test_swing_fit_recovers_known_floor_and_knee():
    target = clipped_gain(0.35, 0.06)
    fit = fit_swing(clipped_gain, target, 1.0)
    assert fit.vfloor == pytest.approx(0.35, abs=5e-3)
    assert fit.vknee == pytest.approx(0.06, rel=0.05, abs=0)
    assert fit.residual_db < 1e-3


@pytest.mark.parametrize("offset, fails", [(0.5 * MAX_SWING_RESIDUAL_DB, False),
                                           (2 * MAX_SWING_RESIDUAL_DB, True)])
def test_swing_fit_refuses_what_it_cannot_follow(offset, fails):
    # a gain step at one level that no floor and knee can give
    target = clipped_gain(0.35, 0.06) + np.array([0.0, 0.0, offset]) * 2
    if fails:
        with pytest.raises(FitError, match="does not follow"):
            fit_swing(clipped_gain, target, 1.0)
    else:
        fit_swing(clipped_gain, clipped_gain(0.35, 0.06) + np.array([0.0, 0.0, offset]), 1.0)


def test_swing_fit_needs_two_levels():
    with pytest.raises(FitError):
        fit_swing(clipped_gain, [0.0], 1.0)


# the compiled model in both modes

CARD = dict(vin0=0.0, gx=0.86e-3, cin=1.06e-12, idrain_p=2.2e-3, gm_p=22.8e-3, tau_p=9.6e-12,
            c3_p=0.0, rload_p=299.4, cout_p=115e-15, idrain_n=4.7e-3, gm_n=45.6e-3,
            tau_n=12.2e-12, c3_n=0.0, rload_n=149.7, cout_n=478e-15, ibias=1e-3, isleep=0.0,
            tau_bias=0.1e-6, share_p=0.19, tau_p_lg=11e-12, cout_p_lg=105e-15, share_n=0.21,
            tau_n_lg=8e-12, cout_n_lg=450e-15)


def test_low_gain_sweep_follows_its_equations(model_bench, tmp_path, ngspice):
    currents = {}
    for lg in (False, True):
        deck = tmp_path / f"sweep_{lg}.spice"
        deck.write_text(model_bench(ModelParameters(**CARD).card(), lg,
                              "op\nwrite op.raw i(v.xenv.xcoils.vid1) i(v.xenv.xcoils.vid2)\n"
                              "ac lin 27 0.4e9 3.0e9\nwrite sweep.raw v(rfin) v(outp) v(outn)"))
        folder = ngspice(deck)
        op = find_plot(read_raw(folder / "op.raw"), "Operating Point")
        currents[lg] = [float(np.real(op[f"i(v.xenv.xcoils.vid{k})"][0])) for k in (1, 2)]
    run = find_plot(read_raw(folder / "sweep.raw"), "AC Analysis")
    freq = run.scale
    expected_p = 0.19 * path_response(freq, 22.8e-3, 11e-12, 299.4, 105e-15,
                                      ENVIRONMENT.coil_p_h, ENVIRONMENT.coil_p_ohm,
                                      ENVIRONMENT.mixer_p_f)
    expected_n = -0.21 * path_response(freq, 45.6e-3, 8e-12, 149.7, 450e-15,
                                       ENVIRONMENT.coil_n_h, ENVIRONMENT.coil_n_ohm,
                                       ENVIRONMENT.mixer_n_f)
    for output, expected in (("v(outp)", expected_p), ("v(outn)", expected_n)):
        ratio = run[output] / run["v(rfin)"] / expected
        assert np.max(np.abs(20 * np.log10(np.abs(ratio)))) < 0.01
        assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.1

    # only the share of each drain current reaches its coil
    assert currents[True][0] / currents[False][0] == pytest.approx(0.19, rel=1e-3, abs=0)
    assert currents[True][1] / currents[False][1] == pytest.approx(0.21, rel=1e-3, abs=0)


def test_output_swing_leaves_the_operating_point_alone_and_compresses(model_bench, tmp_path,
                                                                      ngspice):
    gains, currents, outputs = {}, {}, {}
    for name, floor in (("free", -1e3), ("limited", 0.75)):
        # the free run gives the operating point that the limited one is normalised at
        card = ModelParameters(**CARD, vout0_p=outputs.get("free", 1.0), vfloor_p=floor,
                               vknee_p=0.04).card()
        for dbm in (-40.0, -10.0):
            deck = tmp_path / f"{name}_{-dbm:.0f}.spice"
            source = model_bench(card, False,
                           f"alter @vs[sin] = [ 0 {emf_amplitude(dbm):.6g} 2.4e9 0 0 0 ]\n"
                           "op\nwrite op.raw i(v.xenv.xcoils.vid1) v(outp)\n"
                           "tran 2p 10n 0 2p\nwrite tone.raw v(rfin) v(outp)")
            deck.write_text(source.replace("vs emf 0 dc 0 ac 1", "vs emf 0 sin(0 1m 2.4e9)"))
            folder = ngspice(deck)
            op = find_plot(read_raw(folder / "op.raw"), "Operating Point")
            currents[name] = float(np.real(op["i(v.xenv.xcoils.vid1)"][0]))
            outputs[name] = float(np.real(op["v(outp)"][0]))
            run = find_plot(read_raw(folder / "tone.raw"), "Transient Analysis")
            phasors = [tone_amplitude(run.scale, run[node], 2.4e9, 7.5e-9, 10e-9)
                       for node in ("v(outp)", "v(rfin)")]
            gains[name, dbm] = 20 * math.log10(abs(phasors[0] / phasors[1]))

    # same operating point and small-signal gain, and the floor compresses the large tone
    assert currents["limited"] == pytest.approx(currents["free"], rel=1e-4, abs=0)
    assert gains["limited", -40.0] == pytest.approx(gains["free", -40.0], abs=0.01)
    assert gains["free", -10.0] - gains["limited", -10.0] > 0.5
