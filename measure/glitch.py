"""Edges of a logic pulse, and the recovery of several records after it."""

from __future__ import annotations

import numpy as np

from .rf import _scalar, _time_record, settling_time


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
