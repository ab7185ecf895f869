"""Noise figure at 2.4 GHz, source referred to 290 K."""

from benches.post import plot, report, run_temperature
from measure import noise_figure_db

VS = 1.0
RS = 50.0

gain = plot("noise.raw", "AC Analysis")
spectrum = plot("noise.raw", "Noise Spectral Density")
v_diff = (gain["v(outp)"] - gain["v(outn)"])[0]
total = spectrum["onoise_spectrum"][0] ** 2

report("nf_2g4_db", float(noise_figure_db(total, v_diff / VS, RS, run_temperature())))
