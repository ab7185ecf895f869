"""Greatest input reflection over a wide band."""

from benches.post import plot, report
from measure import band_max, s11_db

VS = 1.0

sweep = plot("stability.raw", "AC Analysis")
worst, at = band_max(sweep.scale, s11_db(sweep["v(board)"], VS), 1e7, 2e10)
report("s11_wide_max_db", worst)
report("s11_wide_max_freq_ghz", at / 1e9)
