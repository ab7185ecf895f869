"""Noise figure over the band in high and low gain and at low power, source referred to 290 K."""

from benches.post import plot, report, run_temperature
from measure import band_max, noise_figure_db, value_at

VS = 1.0
RS = 50.0


def noise_figure(index):
    gain = plot("noise.raw", "AC Analysis", index)
    spectrum = plot("noise.raw", "Noise Spectral Density", index)
    if len(gain.scale) != len(spectrum.scale) or abs(gain.scale - spectrum.scale).max() > 1.0:
        raise SystemExit("the ac and noise sweeps of noise.raw differ")
    v_diff = gain["v(outp)"] - gain["v(outn)"]
    total = spectrum["onoise_spectrum"] ** 2
    return gain.scale.real, noise_figure_db(total, v_diff / VS, RS, run_temperature())


# high gain
freq, nf = noise_figure(0)
nf_max, f_nf_max = band_max(freq, nf, 0.4e9, 2.5e9)
report("nf_2g4_db", value_at(freq, nf, 2.4e9))
report("nf_max_db", nf_max)
report("nf_max_freq_ghz", f_nf_max / 1e9)

# low gain
freq, nf = noise_figure(1)
report("nf_lg_2g4_db", value_at(freq, nf, 2.4e9))
report("nf_lg_max_db", band_max(freq, nf, 0.4e9, 2.5e9)[0])

# low power, high gain
freq, nf = noise_figure(2)
nf_lp_max, f_nf_lp_max = band_max(freq, nf, 0.4e9, 2.5e9)
report("nf_lp_2g4_db", value_at(freq, nf, 2.4e9))
report("nf_lp_max_db", nf_lp_max)
report("nf_lp_max_freq_ghz", f_nf_lp_max / 1e9)
