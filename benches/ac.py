"""Gain, S11 and CS gate coupling from the ac bench."""

import numpy as np

from benches.post import plot, report
from measure import band_max, band_min, gain_db, s11_db, value_at

VS = 1.0

sweep = plot("ac.raw", "AC Analysis")
freq = sweep.scale
gain = gain_db(sweep["v(outp)"] - sweep["v(outn)"], VS)
s11 = s11_db(sweep["v(board)"], VS)
coupling = 20 * np.log10(np.abs(sweep["v(xdut.xcore.g2)"] / sweep["v(rfin)"]))

gain_min, f_gain_min = band_min(freq, gain, 0.4e9, 2.5e9)
s11_max, f_s11_max = band_max(freq, s11, 0.4e9, 2.5e9)

report("gain_min_db", gain_min)
report("gain_min_freq_ghz", f_gain_min / 1e9)
report("gain_2g4_db", value_at(freq, gain, 2.4e9))
report("s11_max_db", s11_max)
report("s11_max_freq_ghz", f_s11_max / 1e9)
report("cs_gate_coupling_2g4_db", value_at(freq, coupling, 2.4e9))

# path transconductances at 100 MHz, from the coil currents
i_cg = sweep["i(v.xenv.xcoils.vid1)"][0]
i_cs = sweep["i(v.xenv.xcoils.vid2)"][0]
report("cg_gm_ms", 1e3 * abs(i_cg / sweep["v(rfin)"][0]))
report("cs_gm_ms", 1e3 * abs(i_cs / sweep["v(xdut.xcore.g2)"][0]))
