"""Gain of lna_core alone, with its drain currents and the CS gate coupling."""

import numpy as np

from benches.post import plot, report
from measure import gain_db, s11_db, value_at

VS = 1.0

sweep = plot("core_gain.raw", "AC Analysis")
freq = sweep.scale
gain = gain_db(sweep["v(outp)"] - sweep["v(outn)"], VS)
s11 = s11_db(sweep["v(board)"], VS)
coupling = 20 * np.log10(np.abs(sweep["v(xcore.g2)"] / sweep["v(rfin)"]))

report("gain_2g4_db", value_at(freq, gain, 2.4e9))
report("s11_2g4_db", value_at(freq, s11, 2.4e9))
report("cs_gate_coupling_2g4_db", value_at(freq, coupling, 2.4e9))

# path transconductances at 100 MHz, from the coil currents
i_cg = sweep["i(v.xcoils.vid1)"][0]
i_cs = sweep["i(v.xcoils.vid2)"][0]
report("cg_gm_ms", 1e3 * abs(i_cg / sweep["v(rfin)"][0]))
report("cs_gm_ms", 1e3 * abs(i_cs / sweep["v(xcore.g2)"][0]))
