import math

import numpy as np
import pytest

from measure import find_plot, noise_factor, noise_figure_db, read_raw

LOSS = 4.0
SOURCE_RESISTANCE = 50.0


def attenuator_run(ngspice, cases, tmp_path, temp_c):
    deck = (cases / "attenuator.spice").read_text()
    assert deck.count(".temp 16.85\n") == 1
    copy = tmp_path / "attenuator.spice"
    copy.write_text(deck.replace(".temp 16.85\n", f".temp {temp_c}\n"))

    folder = ngspice(copy, rawfile="attenuator.raw")
    plots = read_raw(folder / "attenuator.raw")
    ac = find_plot(plots, "AC Analysis")
    noise = find_plot(plots, "Noise Spectral Density")
    assert np.allclose(ac.scale, noise.scale, rtol=1e-12)

    # onoise_spectrum is in V/sqrt(Hz)
    psd = noise["onoise_spectrum"] ** 2
    gain = ac["out"] / ac["src"]
    return psd, gain


def expected_nf_db(temp_c):
    temperature = temp_c + 273.15
    return 10 * math.log10(1 + (LOSS - 1) * temperature / 290.0)


def test_gain_of_matched_attenuator(ngspice, cases, tmp_path):
    _, gain = attenuator_run(ngspice, cases, tmp_path, 16.85)
    assert np.allclose(np.abs(gain), 0.25, rtol=1e-9)


def test_nf_at_290_kelvin(ngspice, cases, tmp_path):
    psd, gain = attenuator_run(ngspice, cases, tmp_path, 16.85)
    nf = noise_figure_db(psd, gain, SOURCE_RESISTANCE, 16.85)
    assert expected_nf_db(16.85) == pytest.approx(6.0206, abs=1e-4)
    assert np.allclose(nf, 6.0206, atol=0.02)


def test_nf_hot_attenuator_with_source_at_290_kelvin(ngspice, cases, tmp_path):
    psd, gain = attenuator_run(ngspice, cases, tmp_path, 70)
    nf = noise_figure_db(psd, gain, SOURCE_RESISTANCE, 70)

    # F = 1 + (L - 1) T/290 is 4.550 (6.58 dB) at 343.15 K
    assert expected_nf_db(70) == pytest.approx(6.580, abs=1e-3)
    assert np.allclose(nf, expected_nf_db(70), atol=0.02)


def test_unreferred_source_reads_wrong(ngspice, cases, tmp_path):
    psd, gain = attenuator_run(ngspice, cases, tmp_path, 70)
    wrong = noise_figure_db(psd, gain, SOURCE_RESISTANCE, 16.85)
    assert np.all(np.abs(wrong - expected_nf_db(70)) > 0.1)


def test_noise_factor_is_linear_figure(ngspice, cases, tmp_path):
    psd, gain = attenuator_run(ngspice, cases, tmp_path, 16.85)
    assert np.allclose(noise_factor(psd, gain, SOURCE_RESISTANCE, 16.85), LOSS, rtol=0.005)


def test_noise_below_source_share_is_refused():
    gain = 0.25
    source_share = 4 * 1.380649e-23 * 290 * SOURCE_RESISTANCE * gain**2
    with pytest.raises(ValueError, match="below the source"):
        noise_factor(source_share / 2, gain, SOURCE_RESISTANCE, 16.85)


def test_noise_of_known_amplifier():
    # gain 10 from EMF, noise factor 2 at 290 K
    gain = 10.0
    source_share = 4 * 1.380649e-23 * 290 * SOURCE_RESISTANCE * gain**2
    assert noise_figure_db(2 * source_share, gain, SOURCE_RESISTANCE, 16.85) == pytest.approx(
        10 * math.log10(2), abs=1e-9)
    assert noise_figure_db(2 * source_share, 10j, SOURCE_RESISTANCE, 16.85) == pytest.approx(
        10 * math.log10(2), abs=1e-9)
