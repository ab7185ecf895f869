"""Band edge, failure criteria and failure search of the ageing record."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .loop import positional, statements


@dataclass(frozen=True)
class Limits:
    gain_loss_db: float = 3.0
    bandwidth_loss: float = 0.10
    nf_max_db: float = 4.5
    s11_max_db: float = -8.0


def band_edge(freq, gain_db, f_ref, drop_db=3.0):
    """First frequency above f_ref where the gain has fallen drop_db below its value there.

    Interpolated linearly in frequency. None when the gain stays above that
    level up to the end of the sweep.
    """
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape or len(freq) < 2:
        raise ValueError("freq and gain_db must be 1-D curves of the same length")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must increase")
    if not freq[0] <= f_ref <= freq[-1]:
        raise ValueError(f"{f_ref:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    level = float(np.interp(f_ref, freq, gain_db)) - drop_db
    above = freq > f_ref
    f = np.concatenate(([f_ref], freq[above]))
    g = np.concatenate(([level + drop_db], gain_db[above]))
    below = np.nonzero(g <= level)[0]
    if len(below) == 0:
        return None
    index = below[0]
    f0, f1, g0, g1 = f[index - 1], f[index], g[index - 1], g[index]
    return float(f0 + (level - g0) * (f1 - f0) / (g1 - g0))


def failed_criteria(figures: dict, fresh: dict, limits: Limits = Limits()) -> list[str]:
    """Names of the criteria that figures fail against the fresh circuit's.

    Both dicts hold gain_db (at 2.4 GHz), edge_hz (None above the sweep),
    nf_db (at 2.4 GHz) and s11_max_db (0.4 to 2.5 GHz).
    """
    failed = []
    if fresh["gain_db"] - figures["gain_db"] >= limits.gain_loss_db:
        failed.append("gain")
    if fresh["edge_hz"] is None:
        raise ValueError("the fresh circuit's band edge lies above the sweep")
    if figures["edge_hz"] is not None and \
            1 - figures["edge_hz"] / fresh["edge_hz"] >= limits.bandwidth_loss:
        failed.append("bandwidth")
    if figures["nf_db"] > limits.nf_max_db:
        failed.append("noise figure")
    if figures["s11_max_db"] > limits.s11_max_db:
        failed.append("S11")
    return failed


def current_fall(aged, fresh):
    """Share of the fresh current that ageing took away."""
    if fresh <= 0:
        raise ValueError(f"fresh current must be positive, got {fresh:g}")
    return 1.0 - aged / fresh


# search

def first_failure(points):
    """(last passing, first failing) degradation of points, a list of (degradation, failed).

    The degradation is a number that grows with the damage, and the search
    takes the lowest failing one. None when no point fails.
    """
    ordered = sorted(points)
    passing = None
    for degradation, failed in ordered:
        if failed:
            if passing is None:
                raise ValueError(f"the least degradation {degradation:g} already fails, "
                                 "so there is no passing point below it")
            return passing, degradation
        passing = degradation
    return None


def refine(lower, upper, count):
    """count degradations evenly spaced strictly between lower and upper."""
    if not upper > lower:
        raise ValueError(f"upper {upper:g} is not above lower {lower:g}")
    if count < 1:
        raise ValueError("count must be at least 1")
    step = (upper - lower) / (count + 1)
    return [lower + step * index for index in range(1, count + 1)]


# netlist

def _subckt_statements(netlist: str, subckt: str):
    body = []
    inside = False
    for tokens in statements(netlist):
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == subckt.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append(tokens)
    raise ValueError(f"the netlist holds no complete subcircuit {subckt}")


def mos_fingers(netlist: str, subckt: str, gates, channel) -> list[str]:
    """Names of the MOS instances of subckt with a gate in gates and channel ends on both nets of channel.

    Extracted devices list drain and source either way round, so the two
    channel nets match in either order.
    """
    gates = {net.lower() for net in gates}
    wanted = sorted(net.lower() for net in channel)
    if len(wanted) != 2:
        raise ValueError("channel must name two nets")
    names = []
    for tokens in _subckt_statements(netlist, subckt):
        terminals = positional(tokens)
        if tokens[0][0].lower() not in "xm" or len(terminals) != 6:
            continue
        name, drain, gate, source, _, _ = terminals
        if gate.lower() in gates and sorted((drain.lower(), source.lower())) == wanted:
            names.append(name)
    return names


def subckt_nets(netlist: str, subckt: str) -> set[str]:
    """Every net named at the top level of subckt, its ports among them."""
    nets = set()
    for tokens in statements(netlist):
        if tokens and tokens[0].lower() == ".subckt" and len(tokens) > 1 \
                and tokens[1].lower() == subckt.lower():
            nets.update(token.lower() for token in positional(tokens)[2:])
    for tokens in _subckt_statements(netlist, subckt):
        if tokens[0][0].isalpha():
            terminals = positional(tokens)
            nets.update(token.lower() for token in terminals[1:-1])
    return nets

