import math

import numpy as np
import pytest

from measure.glitch import edge_dips, level_crossings, low_pulse, lowest_after, recovery_time

VDD = 1.8
EDGE = 2e-6


def enable_record(pulses, stop=20e-9, step=0.01e-9):
    """en low until 1 ns, then high with a low pulse for each (fall, rise) pair.

    Every edge is a 0.2 ns ramp, so each crossing of VDD/2 lies 0.1 ns after
    the ramp starts.
    """
    t = np.arange(0, stop + step / 2, step)
    y = np.clip((t - 1e-9) / 0.2e-9, 0, 1)
    for fall, rise in pulses:
        y = y - np.clip((t - fall) / 0.2e-9, 0, 1) + np.clip((t - rise) / 0.2e-9, 0, 1)
    return t, VDD * y


# edges

def test_crossings_of_a_pulse():
    t, y = enable_record([(5e-9, 8e-9)])
    rising, falling = level_crossings(t, y, VDD / 2)
    assert rising == pytest.approx([1.1e-9, 8.1e-9], abs=1e-15)
    assert falling == pytest.approx([5.1e-9], abs=1e-15)


def test_low_pulse_after_the_wake_edge():
    t, y = enable_record([(5e-9, 8e-9)])
    start, end = low_pulse(t, y, VDD / 2, 1.1e-9)
    assert start == pytest.approx(5.1e-9, abs=1e-15)
    assert end == pytest.approx(8.1e-9, abs=1e-15)
    assert low_pulse(t, y, VDD / 2, 0.0) == pytest.approx((start, end), abs=1e-15)


def test_low_pulse_takes_the_first_after_t_from():
    t, y = enable_record([(4e-9, 5e-9), (9e-9, 15e-9)])
    assert low_pulse(t, y, VDD / 2, 2e-9) == pytest.approx((4.1e-9, 5.1e-9), abs=1e-15)
    assert low_pulse(t, y, VDD / 2, 6e-9) == pytest.approx((9.1e-9, 15.1e-9), abs=1e-15)


def test_missing_pulse_is_refused():
    t, y = enable_record([])
    with pytest.raises(ValueError, match="no falling edge"):
        low_pulse(t, y, VDD / 2, 1.1e-9)
    t, y = enable_record([(5e-9, 8e-9)])
    with pytest.raises(ValueError, match="no falling edge"):
        low_pulse(t, y, VDD / 2, 6e-9)


def test_pulse_that_never_ends_is_refused():
    t, y = enable_record([(5e-9, 30e-9)])
    with pytest.raises(ValueError, match="never rises"):
        low_pulse(t, y, VDD / 2, 1.1e-9)


# recovery

def recovery_record(final, tau, stop=30e-6, step=2e-9):
    """A current that drops to zero at EDGE and returns as exp(-t/tau)."""
    t = np.arange(0, stop + step / 2, step)
    y = np.where(t < EDGE, final, final * (1 - np.exp(-(t - EDGE) / tau)))
    return t, y


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_record_sets_the_recovery(order):
    t, fast = recovery_record(2.2e-3, 0.1e-6)
    _, slow = recovery_record(4.8e-3, 0.25e-6)
    records = [fast, slow][::order]
    assert recovery_time(t, records, EDGE) == pytest.approx(math.log(50) * 0.25e-6, rel=0.003)


@pytest.mark.parametrize("order", [1, -1])
def test_each_record_is_judged_against_its_own_final_value(order):
    # A 1 % band doubles the settling time of a record that starts 100 % out.
    t, small = recovery_record(1e-3, 0.2e-6)
    _, large = recovery_record(5e-3, 0.15e-6)
    records = [small, large][::order]
    assert recovery_time(t, records, EDGE, tol=0.01) == pytest.approx(
        math.log(100) * 0.2e-6, rel=0.003)


def test_recovery_is_measured_from_t_edge():
    t, y = recovery_record(2e-3, 0.2e-6)
    later = EDGE + 0.1e-6
    assert recovery_time(t, [y], later) == pytest.approx(math.log(50) * 0.2e-6 - 0.1e-6, rel=0.003)


def test_unsettled_record_is_refused():
    t, settled = recovery_record(2e-3, 0.2e-6)
    ringing = 1e-3 * (1 + 0.1 * np.sin(2 * np.pi * 1e6 * t))
    with pytest.raises(ValueError, match="settles"):
        recovery_time(t, [settled, ringing], EDGE)


# bad input

def test_missing_records_are_refused():
    t, _ = recovery_record(2e-3, 0.2e-6)
    with pytest.raises(ValueError, match="empty"):
        recovery_time(t, [], EDGE)
    with pytest.raises(ValueError, match="empty"):
        low_pulse([], [], VDD / 2, 0.0)


@pytest.mark.parametrize("call", [
    lambda t, y: low_pulse(t, np.where(t > 6e-9, np.nan, y), VDD / 2, 0.0),
    lambda t, y: low_pulse(t[::-1], y, VDD / 2, 0.0),
    lambda t, y: low_pulse(t[:-1], y, VDD / 2, 0.0),
    lambda t, y: low_pulse(t, y, np.nan, 0.0),
    lambda t, y: level_crossings(t, y.astype(str), VDD / 2),
    lambda t, y: recovery_time(t, [y, y[:-1]], 2e-9, final_window=1e-9),
    lambda t, y: recovery_time(t, [y, np.full_like(y, np.inf)], 2e-9, final_window=1e-9),
])
def test_garbled_input_is_refused(call):
    t, y = enable_record([(5e-9, 8e-9)])
    with pytest.raises(ValueError):
        call(t, y)


# dips at edges

def supply_record(dips, level=1.4, stop=6e-6, step=1e-9):
    """A level with a triangular dip of (centre, depth, half width) for each entry."""
    t = np.arange(0, stop + step / 2, step)
    y = np.full_like(t, level)
    for centre, depth, half_width in dips:
        y = y - depth * np.clip(1 - np.abs(t - centre) / half_width, 0, None)
    return t, y


def test_dip_at_each_edge():
    t, y = supply_record([(1.05e-6, 0.35, 20e-9), (3.04e-6, 0.12, 30e-9)])
    rise, fall = edge_dips(t, y, [1e-6, 3e-6])
    assert rise == pytest.approx(0.35, abs=1e-9)
    assert fall == pytest.approx(0.12, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_deepest_point_after_an_edge_sets_its_dip(order):
    depths = [0.08, 0.21][::order]
    t, y = supply_record([(1.1e-6, depths[0], 20e-9), (1.6e-6, depths[1], 20e-9)])
    assert edge_dips(t, y, [1e-6]) == pytest.approx([0.21], abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_each_edge_keeps_its_own_dip(order):
    depths = [0.3, 0.05][::order]
    t, y = supply_record([(1.1e-6, depths[0], 20e-9), (3.1e-6, depths[1], 20e-9)])
    assert edge_dips(t, y, [1e-6, 3e-6]) == pytest.approx(depths, abs=1e-9)


def test_dip_is_taken_from_the_level_before_each_edge():
    # the level steps up by 50 mV between the edges, and the second dip is
    # read from the new level
    t, y = supply_record([(3.1e-6, 0.1, 20e-9)])
    y = y + 0.05 * np.clip((t - 2e-6) / 0.1e-6, 0, 1)
    assert edge_dips(t, y, [1e-6, 3e-6]) == pytest.approx([0.0, 0.1], abs=1e-9)


def test_lowest_after():
    t, y = supply_record([(0.5e-6, 0.4, 20e-9), (2e-6, 0.1, 20e-9)])
    assert lowest_after(t, y, 1e-6) == pytest.approx(1.3, abs=1e-9)
    assert lowest_after(t, y, 0.0) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda t, y: edge_dips(t, y, [3e-6, 1e-6]),
    lambda t, y: edge_dips(t, y, [0.1e-6]),
    lambda t, y: edge_dips(t, y, [1e-6, 7e-6]),
    lambda t, y: edge_dips(t, y, [1e-6, 1.1e-6]),
    lambda t, y: edge_dips(t, y, [1e-6], reference_window=0.0),
    lambda t, y: edge_dips(t, y, []),
    lambda t, y: edge_dips(t, np.where(t > 2e-6, np.nan, y), [1e-6]),
    lambda t, y: edge_dips(t[::-1], y, [1e-6]),
    lambda t, y: lowest_after(t, y[:-1], 1e-6),
    lambda t, y: lowest_after(t, y, 7e-6),
])
def test_garbled_dip_input_is_refused(call):
    t, y = supply_record([(1.1e-6, 0.2, 20e-9)])
    with pytest.raises(ValueError):
        call(t, y)
