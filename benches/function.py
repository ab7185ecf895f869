"""Tone gain of the whole circuit from 2.0 to 2.1 us after the enable edge, at high and low power."""

import numpy as np

from benches.post import plot, report, run_supply
from measure import crossing, tone_amplitude

TONE = 2.4e9
VS_PEAK = 6.3246e-3

for index, suffix in ((0, ""), (1, "_lp")):
    run = plot("function.raw", "Transient Analysis", index)
    t = run.scale
    edge = crossing(t, run["v(en)"], run_supply() / 2)
    out = tone_amplitude(t, run["v(outp)"] - run["v(outn)"], TONE, edge + 2.0e-6, edge + 2.1e-6)
    report(f"gain{suffix}_db", 20 * np.log10(abs(out) / (VS_PEAK / 2)))
