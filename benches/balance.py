"""Gain and phase imbalance of outp against outn."""

from benches.post import plot, report
from measure import imbalance_db, phase_error_deg, value_at

sweep = plot("balance.raw", "AC Analysis")
freq = sweep.scale
imbalance = imbalance_db(sweep["v(outp)"], sweep["v(outn)"])
phase = phase_error_deg(sweep["v(outp)"], sweep["v(outn)"])

report("imbalance_db", value_at(freq, imbalance, 2.4e9))
report("phase_error_deg", value_at(freq, phase, 2.4e9))
report("imbalance_0g4_db", value_at(freq, imbalance, 0.4e9))
