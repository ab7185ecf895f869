"""Supply current with en low in both gain modes and from low power, and how fast the gates are pulled off."""

from benches.post import plot, report, run_supply
from measure import crossing, settled_mean

vdd = run_supply()

for index, suffix in ((0, ""), (1, "_lg"), (2, "_lp")):
    run = plot("sleep.raw", "Transient Analysis", index)
    t = run.scale
    after = t > crossing(t, -run["v(en)"], -vdd / 2)
    edge = t[after][0]

    # last 2 us, refused unless settled to 50 nA
    current = settled_mean(t, run["i(vdd)"], 2e-6, tol_abs=50e-9, tol_rel=0.05)
    report(f"idd{suffix}_ua", 1e6 * -current)

    # time for vg and vcas to fall under 50 mV
    report(f"vg_off{suffix}_ns", 1e9 * (crossing(t[after], run["v(xdut.vg)"][after], 0.05) - edge))
    report(f"vcas_off{suffix}_ns", 1e9 * (crossing(t[after], run["v(xdut.vcas)"][after], 0.05) - edge))
