"""The one figure a bench reports out of several: the slowest, the lowest, the farthest off."""

from __future__ import annotations

import math
from numbers import Real

import numpy as np


def _named(figures):
    figures = dict(figures)
    if not figures:
        raise ValueError("no figure to choose from")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number ({value!r})")
    return figures


def greatest(figures):
    """The greatest of several named figures, as (value, name).

    This is the worst case where a larger number is worse, such as the slower
    of two settling times, the deeper of two dips or the larger of two drifts.
    On a tie the first name is given.
    """
    figures = _named(figures)
    name = max(figures, key=figures.get)
    return float(figures[name]), name


def least(figures):
    """The least of several named figures, as (value, name).

    This is the worst case where a smaller number is worse, such as the
    tighter of two headrooms or the lower of two intercepts. On a tie the
    first name is given.
    """
    figures = _named(figures)
    name = min(figures, key=figures.get)
    return float(figures[name]), name


def greatest_drift(y, start, relative=False):
    """How far a record gets from its starting value, at its farthest.

    The result is max |y - start|, or max |y / start - 1| with relative set,
    so a move down counts as much as a move up.
    """
    y = np.asarray(y)
    if y.size == 0:
        raise ValueError("the record is empty")
    if np.iscomplexobj(y) or not np.issubdtype(y.dtype, np.number):
        raise ValueError(f"the record must be real numbers, not {y.dtype}")
    if not np.all(np.isfinite(y)):
        raise ValueError("the record holds nan or inf")
    if isinstance(start, bool) or not isinstance(start, Real) or not math.isfinite(start):
        raise ValueError(f"start must be a finite number, got {start!r}")
    if relative:
        if start == 0:
            raise ValueError("a drift relative to a start of zero has no meaning")
        return float(np.max(np.abs(y / start - 1)))
    return float(np.max(np.abs(y - start)))
