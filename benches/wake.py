"""Wake-up time, fast-charge release, enabled power, recovery from an en glitch, and wake-up in low gain and at low power."""

import numpy as np

from benches.post import plot, report, run_supply
from measure import crossing, greatest, settling_time
from measure.glitch import low_pulse, lowest_between, recovery_time

run = plot("wake.raw", "Transient Analysis", 0)
t = run.scale
vdd = run_supply()
en = run["v(en)"]
i1 = run["i(v.xenv.xcoils.vid1)"]
i2 = run["i(v.xenv.xcoils.vid2)"]
edge = crossing(t, en, vdd / 2)
glitch_start, glitch_end = low_pulse(t, en, vdd / 2, edge)

# The wake-up figures read the record up to the glitch only, so that their
# final values are those the first enable edge reached.
wake = t < glitch_start
t_wake = t[wake]
settle_1 = settling_time(t_wake, i1[wake], edge)
settle_2 = settling_time(t_wake, i2[wake], edge)
report("wakeup_us", 1e6 * greatest({"i1": settle_1, "i2": settle_2})[0])
report("wakeup_i1_us", 1e6 * settle_1)
report("wakeup_i2_us", 1e6 * settle_2)

# settled currents over the last microsecond before the glitch
last = wake & (t > glitch_start - 1e-6)
supply = -np.mean(run["i(vdd)"][last])
report("power_mw", 1e3 * vdd * supply)
report("i1_ma", 1e3 * np.mean(i1[last]))
report("i2_ma", 1e3 * np.mean(i2[last]))

# fast-charge release: the switch must open with M2's gate already at vg
after = (t > edge) & wake
fc = run["v(xdut.fc)"]
release = crossing(t[after], fc[after], vdd / 2)
gap = np.interp(release, t, run["v(xdut.xcore.g2)"] - run["v(xdut.vg)"])
report("tfc_us", 1e6 * (release - edge))
report("gate_gap_at_release_mv", 1e3 * gap)
report("vg_settle_us", 1e6 * settling_time(t_wake, run["v(xdut.vg)"][wake], edge))

# en glitch: the timer must clear, and both currents must recover from the end of the pulse
report("glitch_width_ns", 1e9 * (glitch_end - glitch_start))
report("glitch_timer_min_v",
       lowest_between(t, run["v(xdut.xbias.timer)"], glitch_start, glitch_end + 5e-9))
report("glitch_recovery_i1_us", 1e6 * settling_time(t, i1, glitch_end))
report("glitch_recovery_i2_us", 1e6 * settling_time(t, i2, glitch_end))
report("glitch_recovery_us", 1e6 * recovery_time(t, [i1, i2], glitch_end))

def wake_run(index):
    """A later run's record up to its glitch, with its enable edge."""
    record = plot("wake.raw", "Transient Analysis", index)
    t = record.scale
    edge = crossing(t, record["v(en)"], vdd / 2)
    glitch_start, _ = low_pulse(t, record["v(en)"], vdd / 2, edge)
    return record, t < glitch_start, edge


def wakeup(record, wake, edge, suffix):
    t = record.scale
    settle_1 = settling_time(t[wake], record["i(v.xenv.xcoils.vid1)"][wake], edge)
    settle_2 = settling_time(t[wake], record["i(v.xenv.xcoils.vid2)"][wake], edge)
    report(f"wakeup{suffix}_us", 1e6 * greatest({"i1": settle_1, "i2": settle_2})[0])
    report(f"wakeup{suffix}_i1_us", 1e6 * settle_1)
    report(f"wakeup{suffix}_i2_us", 1e6 * settle_2)


# the same enable edge with lg held high, up to the glitch
wakeup(*wake_run(1), "_lg")

# and with lp held high: wake-up, fast-charge release and power
power, wake, edge = wake_run(2)
wakeup(power, wake, edge, "_lp")
t = power.scale
after = (t > edge) & wake
release = crossing(t[after], power["v(xdut.fc)"][after], vdd / 2)
report("tfc_lp_us", 1e6 * (release - edge))
report("gate_gap_at_release_lp_mv",
       1e3 * np.interp(release, t, power["v(xdut.xcore.g2)"] - power["v(xdut.vg)"]))
report("vg_settle_lp_us", 1e6 * settling_time(t[wake], power["v(xdut.vg)"][wake], edge))
last = wake & (t > t[wake][-1] - 1e-6)
report("power_lp_mw", 1e3 * vdd * -np.mean(power["i(vdd)"][last]))
report("i1_lp_ma", 1e3 * np.mean(power["i(v.xenv.xcoils.vid1)"][last]))
report("i2_lp_ma", 1e3 * np.mean(power["i(v.xenv.xcoils.vid2)"][last]))
