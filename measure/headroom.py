"""Saturation headroom of the gain stage's devices, from operating-point probes."""

from __future__ import annotations

import math


def least_headroom(vds: dict, vdsat: dict) -> tuple[float, str]:
    """The least VDS - VDSAT over the named fingers, in volts, and the finger that has it."""
    if not vds:
        raise ValueError("no finger to judge")
    if set(vds) != set(vdsat):
        missing = sorted(set(vds) ^ set(vdsat))
        raise ValueError(f"vds and vdsat name different fingers: {', '.join(missing)}")
    least = None
    for name in vds:
        values = (vds[name], vdsat[name])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"{name} has no finite vds and vdsat ({values})")
        if vdsat[name] <= 0:
            raise ValueError(f"{name} reads a VDSAT of {vdsat[name]} V, so it is not conducting")
        headroom = vds[name] - vdsat[name]
        if least is None or headroom < least[0]:
            least = (headroom, name)
    return least
