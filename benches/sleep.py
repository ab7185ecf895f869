"""Supply current with en low, and how fast the gates are pulled off."""

from benches.post import plot, report, run_supply
from measure import crossing, settled_mean

run = plot("sleep.raw", "Transient Analysis")
t = run.scale
vdd = run_supply()
after = t > crossing(t, -run["v(en)"], -vdd / 2)
edge = t[after][0]

# last 2 us, refused unless settled to 50 nA
report("idd_ua", 1e6 * -settled_mean(t, run["i(vdd)"], 2e-6, tol_abs=50e-9, tol_rel=0.05))

# time for vg and vcas to fall under 50 mV
report("vg_off_ns", 1e9 * (crossing(t[after], run["v(xdut.vg)"][after], 0.05) - edge))
report("vcas_off_ns", 1e9 * (crossing(t[after], run["v(xdut.vcas)"][after], 0.05) - edge))
