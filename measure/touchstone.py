"""Touchstone files of simulated S-parameters, written through scikit-rf."""

from __future__ import annotations

from pathlib import Path

import numpy as np
import skrf

FREQUENCY_UNITS = ("Hz", "kHz", "MHz", "GHz")


def touchstone_network(freq, s, z0=50.0, comments=(), unit="GHz", name="network"):
    """An skrf Network of S-parameters s (points x ports x ports) over freq in Hz.

    Every comment becomes one '!' line of the file. The array is refused when its
    shape does not follow freq, or when it holds nan or inf.
    """
    freq = np.asarray(freq)
    s = np.asarray(s)
    if not (np.issubdtype(freq.dtype, np.number) and np.issubdtype(s.dtype, np.number)):
        raise ValueError("freq and s must be numeric")
    if np.iscomplexobj(freq):
        raise ValueError("freq must be real")
    freq = freq.astype(float)
    s = s.astype(complex)
    if freq.ndim != 1 or freq.size == 0:
        raise ValueError(f"freq must be 1-D and not empty, got shape {freq.shape}")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be finite, positive and strictly increasing")
    if s.ndim != 3 or s.shape[0] != freq.size or s.shape[1] != s.shape[2] or s.shape[1] < 1:
        raise ValueError(f"s must be {freq.size} x N x N for {freq.size} frequencies, "
                         f"got shape {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ValueError("s holds nan or inf")

    z0 = float(z0)
    if not np.isfinite(z0) or z0 <= 0:
        raise ValueError(f"z0 must be a positive resistance, got {z0}")
    if unit not in FREQUENCY_UNITS:
        raise ValueError(f"unit must be one of {', '.join(FREQUENCY_UNITS)}, got {unit!r}")
    comments = [str(line) for line in comments]
    if any("\n" in line or "\r" in line for line in comments):
        raise ValueError("a comment must be a single line")

    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    frequency.unit = unit
    network = skrf.Network(frequency=frequency, s=s, z0=z0, name=name)
    network.comments = "\n".join(f" {line}" if line else "" for line in comments)
    return network


def write_touchstone(path, freq, s, z0=50.0, comments=(), unit="GHz"):
    """Write s over freq to path (its suffix must be .sNp for N ports) and return the Network."""
    path = Path(path)
    network = touchstone_network(freq, s, z0, comments, unit, name=path.stem)
    expected = f".s{network.nports}p"
    if path.suffix.lower() != expected:
        raise ValueError(f"{path.name} must end in {expected} for {network.nports} ports")
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(path), form="ri", skrf_comment=False)
    return network
