"""Gain and phase imbalance of outp against outn in both gain modes and at low power, and its sensitivity to outn's load."""

from benches.post import plot, report
from measure import imbalance_db, phase_error_deg, value_at

sweep = plot("balance.raw", "AC Analysis", 0)
freq = sweep.scale
imbalance = imbalance_db(sweep["v(outp)"], sweep["v(outn)"])
phase = phase_error_deg(sweep["v(outp)"], sweep["v(outn)"])
report("imbalance_db", value_at(freq, imbalance, 2.4e9))
report("phase_error_deg", value_at(freq, phase, 2.4e9))
report("imbalance_0g4_db", value_at(freq, imbalance, 0.4e9))

# the same sweep with 10 fF more on outn
loaded = plot("balance.raw", "AC Analysis", 1)
shifted = imbalance_db(loaded["v(outp)"], loaded["v(outn)"])
report("imbalance_per_10ff_outn_db",
       value_at(loaded.scale, shifted, 2.4e9) - value_at(freq, imbalance, 2.4e9))

# low gain
low = plot("balance.raw", "AC Analysis", 2)
imbalance_lg = imbalance_db(low["v(outp)"], low["v(outn)"])
report("imbalance_lg_db", value_at(low.scale, imbalance_lg, 2.4e9))
report("phase_error_lg_deg", value_at(low.scale, phase_error_deg(low["v(outp)"], low["v(outn)"]), 2.4e9))
report("imbalance_lg_0g4_db", value_at(low.scale, imbalance_lg, 0.4e9))

# low power, high gain
power = plot("balance.raw", "AC Analysis", 3)
imbalance_lp = imbalance_db(power["v(outp)"], power["v(outn)"])
report("imbalance_lp_db", value_at(power.scale, imbalance_lp, 2.4e9))
report("phase_error_lp_deg",
       value_at(power.scale, phase_error_deg(power["v(outp)"], power["v(outn)"]), 2.4e9))
report("imbalance_lp_0g4_db", value_at(power.scale, imbalance_lp, 0.4e9))
