"""Wake-up time, fast-charge release and enabled power."""

import numpy as np

from benches.post import plot, report, run_supply
from measure import crossing, settling_time

run = plot("wake.raw", "Transient Analysis")
t = run.scale
vdd = run_supply()
edge = crossing(t, run["v(en)"], vdd / 2)

i1 = run["i(v.xenv.xcoils.vid1)"]
i2 = run["i(v.xenv.xcoils.vid2)"]
settle_1 = settling_time(t, i1, edge)
settle_2 = settling_time(t, i2, edge)
report("wakeup_us", 1e6 * max(settle_1, settle_2))
report("wakeup_i1_us", 1e6 * settle_1)
report("wakeup_i2_us", 1e6 * settle_2)

# settled currents over the last microsecond
last = t > t[-1] - 1e-6
supply = -np.mean(run["i(vdd)"][last])
report("power_mw", 1e3 * vdd * supply)
report("i1_ma", 1e3 * np.mean(i1[last]))
report("i2_ma", 1e3 * np.mean(i2[last]))

# fast-charge release: the switch must open with M2's gate already at vg
after = t > edge
fc = run["v(xdut.fc)"]
release = crossing(t[after], fc[after], vdd / 2)
gap = np.interp(release, t, run["v(xdut.xcore.g2)"] - run["v(xdut.vg)"])
report("tfc_us", 1e6 * (release - edge))
report("gate_gap_at_release_mv", 1e3 * gap)
report("vg_settle_us", 1e6 * settling_time(t, run["v(xdut.vg)"], edge))
