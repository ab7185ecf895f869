"""Mode changes: an lg edge, then an lp edge, until both drain currents stay within 2 % of the new state's value."""

import numpy as np

from benches.post import plot, report, run_supply
from measure import crossing, greatest
from measure.glitch import edge_dips, lowest_after, recovery_time

COILS = ("i(v.xenv.xcoils.vid1)", "i(v.xenv.xcoils.vid2)")
vdd = run_supply()


def edges(run, pin):
    t = run.scale
    level = run[f"v({pin})"]
    rise = crossing(t, level, vdd / 2)
    after_rise = t > rise
    fall = crossing(t[after_rise], -level[after_rise], -vdd / 2)
    return rise, fall


def changes(run, rise, fall):
    """Settling after each edge. Each state is judged on its own stretch of the
    record, whose last microsecond gives the final value."""
    t = run.scale
    first_state = t < fall
    to_set = recovery_time(t[first_state], [run[coil][first_state] for coil in COILS], rise)
    to_clear = recovery_time(t, [run[coil] for coil in COILS], fall)
    return to_set, to_clear


def currents(run, start, end, suffix):
    """Mean drain currents over the last stretch before end, from start on."""
    t = run.scale
    window = (t > start) & (t < end)
    for name, coil in zip(("i1", "i2"), COILS):
        report(f"{name}{suffix}_ma", 1e3 * float(np.mean(run[coil][window])))


# lg edges
run = plot("mode.raw", "Transient Analysis", 0)
t = run.scale
rise, fall = edges(run, "lg")
to_low, to_high = changes(run, rise, fall)
report("mode_change_us", 1e6 * greatest({"to_low_gain": to_low, "to_high_gain": to_high})[0])
report("to_low_gain_us", 1e6 * to_low)
report("to_high_gain_us", 1e6 * to_high)
currents(run, rise - 0.2e-6, rise, "_hg")
currents(run, fall - 0.5e-6, fall, "_lg")

# dips of vcas at both edges, and the lowest cascode drains over the changes
dip_rise, dip_fall = edge_dips(t, run["v(xdut.vcas)"], [rise, fall])
report("vcas_dip_mv", 1e3 * greatest({"rise": dip_rise, "fall": dip_fall})[0])
report("vcas_dip_rise_mv", 1e3 * dip_rise)
report("vcas_dip_fall_mv", 1e3 * dip_fall)
before = (t < rise) & (t > rise - 0.2e-6)
for name in ("d1", "d2"):
    drain = run[f"v(xdut.xcore.{name})"]
    report(f"{name}_hg_v", float(np.mean(drain[before])))
    report(f"{name}_min_v", lowest_after(t, drain, rise))

# lp edges
run = plot("mode.raw", "Transient Analysis", 1)
t = run.scale
rise, fall = edges(run, "lp")
to_low_power, to_high_power = changes(run, rise, fall)
report("power_change_us", 1e6 * greatest({"to_low_power": to_low_power,
                                           "to_high_power": to_high_power})[0])
report("to_low_power_us", 1e6 * to_low_power)
report("to_high_power_us", 1e6 * to_high_power)
currents(run, fall - 0.5e-6, fall, "_lp")
late = (t < fall) & (t > fall - 0.5e-6)
before = (t < rise) & (t > rise - 0.2e-6)
report("power_hp_mw", 1e3 * vdd * -float(np.mean(run["i(vdd)"][before])))
report("power_lp_mw", 1e3 * vdd * -float(np.mean(run["i(vdd)"][late])))
for name in ("vg", "vcas"):
    report(f"{name}_lp_v", float(np.mean(run[f"v(xdut.{name})"][late])))
for name in ("d1", "d2"):
    report(f"{name}_lp_v", float(np.mean(run[f"v(xdut.xcore.{name})"][late])))
