"""Mode change: lg edge until both drain currents stay within 2 % of the new state's value."""

import numpy as np

from benches.post import plot, report, run_supply
from measure import crossing, greatest
from measure.glitch import edge_dips, lowest_after, recovery_time

COILS = ("i(v.xenv.xcoils.vid1)", "i(v.xenv.xcoils.vid2)")

run = plot("mode.raw", "Transient Analysis")
t = run.scale
vdd = run_supply()
lg = run["v(lg)"]
rise = crossing(t, lg, vdd / 2)
after_rise = t > rise
fall = crossing(t[after_rise], -lg[after_rise], -vdd / 2)

# Each state is judged on its own stretch of the record, whose last
# microsecond gives the final value.
low_gain = t < fall
to_low = recovery_time(t[low_gain], [run[coil][low_gain] for coil in COILS], rise)
to_high = recovery_time(t, [run[coil] for coil in COILS], fall)
report("mode_change_us", 1e6 * greatest({"to_low_gain": to_low, "to_high_gain": to_high})[0])
report("to_low_gain_us", 1e6 * to_low)
report("to_high_gain_us", 1e6 * to_high)

# currents of both states
before = t < rise
for name, coil in zip(("i1", "i2"), COILS):
    report(f"{name}_hg_ma", 1e3 * float(np.mean(run[coil][before & (t > rise - 0.2e-6)])))
    report(f"{name}_lg_ma", 1e3 * float(np.mean(run[coil][low_gain & (t > fall - 0.5e-6)])))

# dips of vcas at both edges, and the lowest cascode drains over the changes
dip_rise, dip_fall = edge_dips(t, run["v(xdut.vcas)"], [rise, fall])
report("vcas_dip_mv", 1e3 * greatest({"rise": dip_rise, "fall": dip_fall})[0])
report("vcas_dip_rise_mv", 1e3 * dip_rise)
report("vcas_dip_fall_mv", 1e3 * dip_fall)
for name in ("d1", "d2"):
    drain = run[f"v(xdut.xcore.{name})"]
    report(f"{name}_hg_v", float(np.mean(drain[before & (t > rise - 0.2e-6)])))
    report(f"{name}_min_v", lowest_after(t, drain, rise))
