"""Drain currents after a slow supply ramp with en tied high, and with lp tied high too."""

import numpy as np

from benches.post import plot, report

for index, suffix in ((0, ""), (1, "_lp")):
    run = plot("startup.raw", "Transient Analysis", index)
    last = run.scale > run.scale[-1] - 1e-6
    report(f"id1{suffix}_ma", 1e3 * np.mean(run["i(v.xenv.xcoils.vid1)"][last]))
    report(f"id2{suffix}_ma", 1e3 * np.mean(run["i(v.xenv.xcoils.vid2)"][last]))
