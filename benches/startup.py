"""Drain currents after a slow supply ramp with en tied high."""

import numpy as np

from benches.post import plot, report

run = plot("startup.raw", "Transient Analysis")
t = run.scale
last = t > t[-1] - 1e-6
report("id1_ma", 1e3 * np.mean(run["i(v.xenv.xcoils.vid1)"][last]))
report("id2_ma", 1e3 * np.mean(run["i(v.xenv.xcoils.vid2)"][last]))
