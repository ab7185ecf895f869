"""Noise figure over the band, source referred to 290 K."""

from benches.post import plot, report, run_temperature
from measure import band_max, noise_figure_db, value_at

VS = 1.0
RS = 50.0

gain = plot("noise.raw", "AC Analysis")
spectrum = plot("noise.raw", "Noise Spectral Density")
if len(gain.scale) != len(spectrum.scale) or abs(gain.scale - spectrum.scale).max() > 1.0:
    raise SystemExit("the ac and noise sweeps of noise.raw differ")

v_diff = gain["v(outp)"] - gain["v(outn)"]
total = spectrum["onoise_spectrum"] ** 2
nf = noise_figure_db(total, v_diff / VS, RS, run_temperature())

nf_max, f_nf_max = band_max(gain.scale.real, nf, 0.4e9, 2.5e9)
report("nf_2g4_db", value_at(gain.scale.real, nf, 2.4e9))
report("nf_max_db", nf_max)
report("nf_max_freq_ghz", f_nf_max / 1e9)
