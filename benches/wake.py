"""Wake-up time, fast-charge release, enabled power, recovery from an en glitch, and wake-up in low gain and at low power."""

import numpy as np

from benches.post import plot, report, run_supply
from measure import crossing, greatest, settling_time
from measure.glitch import low_pulse, lowest_between, recovery_time

COIL_1 = "i(v.xenv.xcoils.vid1)"
COIL_2 = "i(v.xenv.xcoils.vid2)"
vdd = run_supply()


def wake_run(index):
    """One run's record, the part of it before the en glitch, its enable edge and the glitch."""
    record = plot("wake.raw", "Transient Analysis", index)
    t = record.scale
    edge = crossing(t, record["v(en)"], vdd / 2)
    glitch = low_pulse(t, record["v(en)"], vdd / 2, edge)
    return record, t < glitch[0], edge, glitch


def wakeup(record, wake, edge, suffix):
    t = record.scale
    settle_1 = settling_time(t[wake], record[COIL_1][wake], edge)
    settle_2 = settling_time(t[wake], record[COIL_2][wake], edge)
    report(f"wakeup{suffix}_us", 1e6 * greatest({"i1": settle_1, "i2": settle_2})[0])
    report(f"wakeup{suffix}_i1_us", 1e6 * settle_1)
    report(f"wakeup{suffix}_i2_us", 1e6 * settle_2)


def settled(record, wake, edge, glitch_start, suffix):
    """Power and drain currents over the last microsecond before the glitch, and the
    fast-charge release, which must open the switch with M2's gate already at vg."""
    t = record.scale
    last = wake & (t > glitch_start - 1e-6)
    report(f"power{suffix}_mw", 1e3 * vdd * -np.mean(record["i(vdd)"][last]))
    report(f"i1{suffix}_ma", 1e3 * np.mean(record[COIL_1][last]))
    report(f"i2{suffix}_ma", 1e3 * np.mean(record[COIL_2][last]))

    after = (t > edge) & wake
    release = crossing(t[after], record["v(xdut.fc)"][after], vdd / 2)
    gap = np.interp(release, t, record["v(xdut.xcore.g2)"] - record["v(xdut.vg)"])
    report(f"tfc{suffix}_us", 1e6 * (release - edge))
    report(f"gate_gap_at_release{suffix}_mv", 1e3 * gap)
    report(f"vg_settle{suffix}_us", 1e6 * settling_time(t[wake], record["v(xdut.vg)"][wake], edge))


# The wake-up figures read each record up to the glitch only, so that their
# final values are those the first enable edge reached.
run, wake, edge, (glitch_start, glitch_end) = wake_run(0)
wakeup(run, wake, edge, "")
settled(run, wake, edge, glitch_start, "")

# en glitch: the timer must clear, and both currents must recover from the end of the pulse
t, i1, i2 = run.scale, run[COIL_1], run[COIL_2]
report("glitch_width_ns", 1e9 * (glitch_end - glitch_start))
report("glitch_timer_min_v",
       lowest_between(t, run["v(xdut.xbias.timer)"], glitch_start, glitch_end + 5e-9))
report("glitch_recovery_i1_us", 1e6 * settling_time(t, i1, glitch_end))
report("glitch_recovery_i2_us", 1e6 * settling_time(t, i2, glitch_end))
report("glitch_recovery_us", 1e6 * recovery_time(t, [i1, i2], glitch_end))

# the same enable edge with lg held high
wakeup(*wake_run(1)[:3], "_lg")

# and with lp held high
run, wake, edge, (glitch_start, _) = wake_run(2)
wakeup(run, wake, edge, "_lp")
settled(run, wake, edge, glitch_start, "_lp")
