"""Drift of the drain currents and bias nodes in a transient started from the operating point."""

import numpy as np

from benches.post import plot, report
from measure import greatest, greatest_drift

op = plot("rest.raw", "Operating Point")
run = plot("rest.raw", "Transient Analysis")

drifts = {}
for name, coil in (("i1", "i(v.xenv.xcoils.vid1)"), ("i2", "i(v.xenv.xcoils.vid2)")):
    start = float(np.real(op[coil][0]))
    drift = 100 * greatest_drift(run[coil], start, relative=True)
    drifts[name] = drift
    report(f"drift_{name}_pct", drift)
report("drift_pct", greatest(drifts)[0])

for name, node in (("vg", "v(xdut.vg)"), ("vcas", "v(xdut.vcas)")):
    start = float(np.real(op[node][0]))
    report(f"drift_{name}_mv", 1e3 * greatest_drift(run[node], start))
