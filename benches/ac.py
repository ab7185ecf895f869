"""Gain, S11 and CS gate coupling from the ac bench, in both gain modes at high and low power."""

import numpy as np

from benches.post import plot, report, run_supply
from measure import band_max, band_min, gain_db, s11_db, value_at

VS = 1.0

high = plot("ac.raw", "AC Analysis", 0)
freq = high.scale
gain = gain_db(high["v(outp)"] - high["v(outn)"], VS)
s11 = s11_db(high["v(board)"], VS)
coupling = 20 * np.log10(np.abs(high["v(xdut.xcore.g2)"] / high["v(rfin)"]))

gain_min, f_gain_min = band_min(freq, gain, 0.4e9, 2.5e9)
s11_max, f_s11_max = band_max(freq, s11, 0.4e9, 2.5e9)
report("gain_min_db", gain_min)
report("gain_min_freq_ghz", f_gain_min / 1e9)
report("gain_2g4_db", value_at(freq, gain, 2.4e9))
report("s11_max_db", s11_max)
report("s11_max_freq_ghz", f_s11_max / 1e9)
report("cs_gate_coupling_2g4_db", value_at(freq, coupling, 2.4e9))

# path transconductances at 100 MHz, from the coil currents
i_cg = high["i(v.xenv.xcoils.vid1)"][0]
i_cs = high["i(v.xenv.xcoils.vid2)"][0]
report("cg_gm_ms", 1e3 * abs(i_cg / high["v(rfin)"][0]))
report("cs_gm_ms", 1e3 * abs(i_cs / high["v(xdut.xcore.g2)"][0]))


def same_sweep(index):
    run = plot("ac.raw", "AC Analysis", index)
    if len(run.scale) != len(freq) or np.max(np.abs(run.scale - freq)) > 1.0:
        raise SystemExit(f"sweep {index} of ac.raw differs from the first")
    return run


# low gain, the same sweep with lg high
low = same_sweep(1)
gain_lg = gain_db(low["v(outp)"] - low["v(outn)"], VS)
s11_lg_max, f_s11_lg_max = band_max(freq, s11_db(low["v(board)"], VS), 0.4e9, 2.5e9)
report("gain_lg_2g4_db", value_at(freq, gain_lg, 2.4e9))
report("gain_lg_min_db", band_min(freq, gain_lg, 0.4e9, 2.5e9)[0])
report("gain_step_2g4_db", value_at(freq, gain - gain_lg, 2.4e9))
report("s11_lg_max_db", s11_lg_max)
report("s11_lg_max_freq_ghz", f_s11_lg_max / 1e9)

# low power, high gain then low gain
power = same_sweep(2)
gain_lp = gain_db(power["v(outp)"] - power["v(outn)"], VS)
gain_lp_min, f_gain_lp_min = band_min(freq, gain_lp, 0.4e9, 2.5e9)
s11_lp_max, f_s11_lp_max = band_max(freq, s11_db(power["v(board)"], VS), 0.4e9, 2.5e9)
report("gain_lp_min_db", gain_lp_min)
report("gain_lp_min_freq_ghz", f_gain_lp_min / 1e9)
report("gain_lp_2g4_db", value_at(freq, gain_lp, 2.4e9))
report("s11_lp_max_db", s11_lp_max)
report("s11_lp_max_freq_ghz", f_s11_lp_max / 1e9)
report("cg_gm_lp_ms", 1e3 * abs(power["i(v.xenv.xcoils.vid1)"][0] / power["v(rfin)"][0]))

power_low = same_sweep(3)
gain_lp_lg = gain_db(power_low["v(outp)"] - power_low["v(outn)"], VS)
s11_lp_lg_max = band_max(freq, s11_db(power_low["v(board)"], VS), 0.4e9, 2.5e9)[0]
report("gain_lp_lg_2g4_db", value_at(freq, gain_lp_lg, 2.4e9))
report("gain_step_lp_2g4_db", value_at(freq, gain_lp - gain_lp_lg, 2.4e9))
report("s11_lp_lg_max_db", s11_lp_lg_max)

# supply power at the operating point of each state
for index, state in enumerate(("hg", "lg", "lp", "lp_lg")):
    point = plot("ac_op.raw", "Operating Point", index)
    report(f"power_op_{state}_mw", 1e3 * run_supply() * -float(point["i(vdd)"][0].real))
