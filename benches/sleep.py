"""Supply current with en low, and how fast the gates are pulled off."""

import numpy as np

from benches.post import plot, report, run_supply
from measure import crossing

run = plot("sleep.raw", "Transient Analysis")
t = run.scale
vdd = run_supply()
after = t > crossing(t, -run["v(en)"], -vdd / 2)
edge = t[after][0]

last = t > t[-1] - 2e-6
report("idd_ua", 1e6 * -np.mean(run["i(vdd)"][last]))

# time for vg and vcas to fall under 50 mV
report("vg_off_ns", 1e9 * (crossing(t[after], run["v(xdut.vg)"][after], 0.05) - edge))
report("vcas_off_ns", 1e9 * (crossing(t[after], run["v(xdut.vcas)"][after], 0.05) - edge))
