"""Edges of a logic pulse, the recovery of several records after it, and dips at edges."""

from __future__ import annotations

import numpy as np

from .rf import _array, _scalar, _time_record, mean_after, settling_time


def level_crossings(t, y, level):
    """Rising and falling crossings of level, each interpolated linearly.

    A sample exactly at level counts as low.
    """
    t, y = _time_record(t, y)
    level = _scalar("level", level)
    high = y > level
    changes = np.nonzero(high[1:] != high[:-1])[0]
    times = t[changes] + (level - y[changes]) * (t[changes + 1] - t[changes]) \
        / (y[changes + 1] - y[changes])
    rising = high[changes + 1]
    return times[rising], times[~rising]


def low_pulse(t, y, level, t_from):
    """Start and end of the first pulse below level that begins after t_from."""
    t, y = _time_record(t, y)
    t_from = _scalar("t_from", t_from)
    rising, falling = level_crossings(t, y, level)
    starts = falling[falling > t_from]
    if starts.size == 0:
        raise ValueError(f"no falling edge through {level:g} after {t_from:g}")
    start = float(starts[0])
    ends = rising[rising > start]
    if ends.size == 0:
        raise ValueError(f"the pulse that falls at {start:g} never rises again")
    return start, float(ends[0])


def recovery_time(t, records, t_edge, tol=0.02, final_window=1e-6):
    """Time from t_edge until every record stays within tol of its own final value.

    Each record is judged by settling_time, and the slowest one sets the result.
    """
    records = list(records)
    if not records:
        raise ValueError("records is empty")
    return max(settling_time(t, y, t_edge, tol, final_window) for y in records)


def edge_dips(t, y, edges, reference_window=0.2e-6):
    """How far y falls at each edge, below its mean over reference_window before it.

    Each dip is read from that edge up to the next edge (or the end of the
    record), so every edge is judged against its own level. A record that
    only rises after an edge gives a dip of zero, never a negative one.
    """
    t, y = _time_record(t, y)
    edges = _array("edges", edges, allow_complex=False).astype(float).reshape(-1)
    reference_window = _scalar("reference_window", reference_window)
    if reference_window <= 0:
        raise ValueError(f"reference_window must be positive, got {reference_window}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be in increasing order")
    if edges[0] - reference_window < t[0] or edges[-1] >= t[-1]:
        raise ValueError(f"edges {edges[0]:g} to {edges[-1]:g} s with a reference window of "
                         f"{reference_window:g} s do not fit the record {t[0]:g} to {t[-1]:g} s")
    if np.any(np.diff(edges) < reference_window):
        raise ValueError("two edges are closer than reference_window")

    dips = []
    stops = np.append(edges[1:], t[-1])
    for edge, stop in zip(edges, stops):
        before = t < edge
        times = np.append(t[before], edge)
        samples = np.append(y[before], np.interp(edge, t, y))
        reference = mean_after(times, samples, edge - reference_window)
        inside = (t >= edge) & (t <= stop)
        lowest = min(float(np.min(y[inside], initial=np.inf)), float(np.interp(edge, t, y)))
        dips.append(max(reference - lowest, 0.0))
    return dips


def lowest_after(t, y, t_from):
    """Least value of y from t_from to the end of the record."""
    t, y = _time_record(t, y)
    t_from = _scalar("t_from", t_from)
    if not t[0] <= t_from < t[-1]:
        raise ValueError(f"t_from {t_from:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    return min(float(np.min(y[t >= t_from])), float(np.interp(t_from, t, y)))


def lowest_between(t, y, t_from, t_to):
    """Least sample of y from t_from to t_to, both ends included.

    Only the samples count, with no value interpolated at either end.
    """
    t, y = _time_record(t, y)
    t_from = _scalar("t_from", t_from)
    t_to = _scalar("t_to", t_to)
    if t_to < t_from:
        raise ValueError(f"the window {t_from:g} to {t_to:g} s is reversed")
    inside = (t >= t_from) & (t <= t_to)
    if not np.any(inside):
        raise ValueError(f"no sample from {t_from:g} to {t_to:g} s")
    return float(np.min(y[inside]))
