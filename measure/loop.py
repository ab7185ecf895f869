"""Loop gain by Tian's double injection, and the netlist edit that breaks a loop."""

from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from .rawfile import find_plot, read_raw


class LoopEditError(ValueError):
    """A netlist that cannot be broken where the bench asks."""


@dataclass
class BrokenLoop:
    netlist: str
    devices: list[tuple[str, str]]


# netlist edit

def _logical_lines(lines):
    """Index ranges of SPICE statements, each line with its + continuations."""
    groups = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and groups:
            groups[-1][1] = index + 1
        else:
            groups.append([index, index + 1])
    return groups


def _statement(lines, start, stop):
    text = " ".join([lines[start]] + [line.lstrip()[1:] for line in lines[start + 1:stop]])
    return re.sub(r"\s*=\s*", "=", text).split()


def _subckt_body(lines, subckt):
    """Statements at the top level of subckt, as (start, stop, tokens), and the index of its .ends."""
    wanted = subckt.lower()
    body = []
    depth = 0
    inside = False
    for start, stop in _logical_lines(lines):
        tokens = _statement(lines, start, stop)
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside:
                depth += 1
            elif len(tokens) > 1 and tokens[1].lower() == wanted:
                inside = True
            continue
        if keyword == ".ends" and inside:
            if depth == 0:
                return body, start
            depth -= 1
            continue
        if inside and depth == 0:
            body.append((start, stop, tokens))
    if inside:
        raise LoopEditError(f"subcircuit {subckt} has no .ends")
    raise LoopEditError(f"the netlist holds no subcircuit {subckt}")


def _is_element(tokens):
    return tokens[0][0].isalpha()


def positional(tokens):
    """The tokens of a statement before its first key=value."""
    for index, token in enumerate(tokens):
        if "=" in token:
            return tokens[:index]
    return tokens


def statements(netlist: str) -> list[list[str]]:
    """Every statement of a netlist as tokens, continuations joined and = glued to its key."""
    lines = netlist.splitlines()
    return [_statement(lines, start, stop) for start, stop in _logical_lines(lines)]


def device_count(netlist: str, subckt: str) -> int:
    """Number of element statements at the top level of subckt."""
    body, _ = _subckt_body(netlist.splitlines(), subckt)
    return sum(1 for _, _, tokens in body if _is_element(tokens))


def break_gates(netlist: str, subckt: str, gate: str, drains, node: str) -> BrokenLoop:
    """Move the gate of every nfet of subckt on net gate, with a channel end on drains, to node.

    Extracted devices may list drain and source either way round, so a device
    matches on either channel terminal. The edited statements are written on
    one line each, and every other line is kept as it is.
    """
    lines = netlist.splitlines()
    body, _ = _subckt_body(lines, subckt)
    drains = {net.lower() for net in drains}
    used = {token.lower() for _, _, tokens in body for token in tokens}
    if node.lower() in used:
        raise LoopEditError(f"net {node} already exists in {subckt}")

    devices = []
    for start, stop, tokens in reversed(body):
        terminals = positional(tokens)
        if tokens[0][0].lower() not in "xm" or len(terminals) != 6:
            continue
        name, drain, gate_net, source, _, model = terminals
        if "nfet" not in model.lower() or gate_net.lower() != gate.lower():
            continue
        ends = [net for net in (drain, source) if net.lower() in drains]
        if not ends:
            continue
        tokens = list(tokens)
        tokens[2] = node
        lines[start:stop] = [" ".join(tokens)]
        devices.append((name, ends[0].lower()))

    if not devices:
        raise LoopEditError(f"no nfet in {subckt} has its gate on {gate} and a channel end "
                            f"on {' or '.join(sorted(drains))}")
    devices.reverse()
    return BrokenLoop("\n".join(lines) + "\n", devices)


def probe_lines(driver: str, load: str, name: str = "loop") -> list[str]:
    """Tian's probe between driver and load, set up for the voltage run.

    v<name> runs from driver to load and i<name> injects into driver, the
    orientation that tian_loop_gain expects.
    """
    return [f"v{name} {driver} {load} dc 0 ac 1",
            f"i{name} 0 {driver} dc 0 ac 0"]


def insert_probe(netlist: str, subckt: str, driver: str, load: str, name: str = "loop") -> str:
    """The netlist with the probe as the last statements of subckt."""
    lines = netlist.splitlines()
    body, ends = _subckt_body(lines, subckt)
    names = {tokens[0].lower() for _, _, tokens in body}
    for line in probe_lines(driver, load, name):
        if line.split()[0].lower() in names:
            raise LoopEditError(f"{subckt} already holds an element {line.split()[0]}")
    lines[ends:ends] = probe_lines(driver, load, name)
    return "\n".join(lines) + "\n"


def tian_control(voltage_source: str, current_source: str, vectors, sweep: str,
                 voltage_raw: str, current_raw: str) -> list[str]:
    """Control lines of the two AC runs, voltage injection then current injection.

    The sources are the flattened names, e.g. v.xdut.xbias.vloop.
    """
    saved = " ".join(vectors)
    return [f"save {saved}",
            f"ac {sweep}",
            f"write {voltage_raw} {saved}",
            f"alter @{voltage_source}[acmag] = 0",
            f"alter @{current_source}[acmag] = 1",
            f"ac {sweep}",
            f"write {current_raw} {saved}"]


# loop gain

def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Loop gain T from the two runs of the probe, positive at DC in a regulating loop.

    v is the driver node and i the current through the probe's voltage source,
    from driver to load. The result is (Y12 + Y21)/(Y11 + Y22) of the network
    seen by the probe, so loading on either side of the break is accounted for.
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex)
                      for value in (v_voltage_run, i_voltage_run, v_current_run, i_current_run))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def read_tian_runs(voltage_raw, current_raw, driver: str, load: str, source: str):
    """Frequency and loop gain from the raw files of the two runs.

    Each run is checked against the excitation it should have had, so a run
    in which the alter did not take reads as an error and not as a loop.
    """
    runs = [find_plot(read_raw(path), "AC Analysis") for path in (voltage_raw, current_raw)]
    voltage_run, current_run = runs
    frequency = voltage_run.scale
    if current_run.points != voltage_run.points or not np.allclose(
            current_run.scale, frequency, rtol=1e-12, atol=0):
        raise ValueError("the two runs were not swept over the same frequencies")

    values = {}
    for label, run in (("voltage", voltage_run), ("current", current_run)):
        for vector in (driver, load, source):
            data = run[vector]
            if not np.all(np.isfinite(data)):
                raise ValueError(f"{vector} of the {label} run holds nan or inf")
            values[label, vector] = data

    across_voltage = values["voltage", driver] - values["voltage", load]
    across_current = values["current", driver] - values["current", load]
    if not np.allclose(across_voltage, 1, rtol=0, atol=1e-6):
        raise ValueError("the voltage run does not hold 1 V across the probe")
    if not np.allclose(across_current, 0, rtol=0, atol=1e-9 * np.abs(values["current", driver]).max()):
        raise ValueError("the current run holds a voltage across the probe")
    if not np.any(values["current", driver]):
        raise ValueError("the current run shows no response, so its source was not excited")

    gain = tian_loop_gain(values["voltage", driver], values["voltage", source],
                          values["current", driver], values["current", source])
    return frequency, gain


def _loop_curve(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be 1-D, of equal length, with two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("the loop gain holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must be positive and rising")
    return frequency, gain


def loop_phase_deg(frequency, gain):
    """Phase of T in degrees, unwrapped from its first point, which lies within 90 degrees of 0."""
    frequency, gain = _loop_curve(frequency, gain)
    if gain[0].real <= 0:
        raise ValueError(f"the loop gain starts at {gain[0]:.4g}, with a phase beyond 90 degrees, "
                         "so the loop does not regulate")
    return np.degrees(np.unwrap(np.angle(gain)))


def dc_loop_gain_db(frequency, gain):
    """|T| in dB at the first point of the sweep."""
    frequency, gain = _loop_curve(frequency, gain)
    return float(20 * np.log10(abs(gain[0])))


def unity_crossings(frequency, gain):
    """Every frequency at which |T| crosses 1, with the phase there, interpolated in log f.

    Returns a list of (frequency, phase in degrees).
    """
    frequency, gain = _loop_curve(frequency, gain)
    phase = loop_phase_deg(frequency, gain)
    level = 20 * np.log10(np.abs(gain))
    decade = np.log10(frequency)
    crossings = [(float(frequency[0]), float(phase[0]))] if level[0] == 0 else []
    for i in np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]:
        if level[i] == 0:
            continue
        share = level[i] / (level[i] - level[i + 1])
        at = decade[i] + share * (decade[i + 1] - decade[i])
        crossings.append((float(10 ** at), float(phase[i] + share * (phase[i + 1] - phase[i]))))
    return crossings


def phase_margin(frequency, gain):
    """Least phase margin over the unity crossings of T, as (degrees, frequency).

    The margin is 180 degrees plus the phase of T, unwrapped from DC.
    """
    frequency, gain = _loop_curve(frequency, gain)
    if abs(gain[0]) <= 1:
        raise ValueError(f"|T| starts at {abs(gain[0]):.4g}, not above unity, so the loop does not regulate")
    crossings = unity_crossings(frequency, gain)
    if not crossings:
        raise ValueError(f"|T| never falls to unity between {frequency[0]:g} and {frequency[-1]:g} Hz")
    at, phase = min(crossings, key=lambda crossing: 180 + crossing[1])
    return 180 + phase, at
