"""Settling of vg and vcas after the enable edge, bias cell alone."""

import numpy as np

from benches.post import plot, report, run_supply
from measure import crossing, settling_time

run = plot("bias_wake.raw", "Transient Analysis")
t = run.scale
vdd = run_supply()
edge = crossing(t, run["v(en)"], vdd / 2)

vg = run["v(vg)"]
vcas = run["v(vcas)"]
report("vg_settle_us", 1e6 * settling_time(t, vg, edge))
report("vcas_settle_us", 1e6 * settling_time(t, vcas, edge))

last = t > t[-1] - 1e-6
report("vg_final_v", float(np.mean(vg[last])))
report("vcas_final_v", float(np.mean(vcas[last])))
report("bias_current_ua", -1e6 * float(np.mean(run["i(vdd)"][last])))

# fc must fall once after the edge
after = t > edge
release = crossing(t[after], run["v(fc)"][after], vdd / 2)
report("tfc_us", 1e6 * (release - edge))
