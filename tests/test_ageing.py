import math

import numpy as np
import pytest

from measure.ageing import (Limits, band_edge, current_fall, failed_criteria, first_failure,
                            mos_fingers, refine, subckt_nets)


# band edge

def single_pole_db(freq, corner, flat_db=20.0):
    return flat_db - 10 * np.log10(1 + (freq / corner) ** 2)


def test_band_edge_of_a_single_pole():
    freq = np.linspace(0.1e9, 20e9, 19901)
    corner = 3e9
    gain = single_pole_db(freq, corner)

    # gain(f_edge) = gain(f_ref) - 3 dB, so 1 + (f_edge/fc)^2 = 10^0.3 (1 + (f_ref/fc)^2)
    f_ref = 2.4e9
    expected = corner * math.sqrt(10 ** 0.3 * (1 + (f_ref / corner) ** 2) - 1)
    assert band_edge(freq, gain, f_ref) == pytest.approx(expected, rel=1e-5)


def test_band_edge_interpolates_between_points():
    freq = np.array([1e9, 2e9, 3e9, 4e9])
    gain = np.array([10.0, 10.0, 8.0, 5.0])
    assert band_edge(freq, gain, 2e9) == pytest.approx(3e9 + 1e9 / 3)
    assert band_edge(freq, gain, 2e9, drop_db=2.0) == pytest.approx(3e9)


def test_band_edge_skips_a_peak_above_the_reference():
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    gain = np.array([10.0, 10.0, 12.0, 9.0, 4.0])
    assert band_edge(freq, gain, 2e9) == pytest.approx(4.4e9)


def test_band_edge_above_the_sweep_is_none():
    freq = np.array([1e9, 2e9, 3e9])
    assert band_edge(freq, np.array([10.0, 10.0, 9.0]), 2e9) is None


def test_band_edge_refuses_bad_curves():
    freq = np.array([1e9, 2e9, 3e9])
    gain = np.array([10.0, 9.0, 5.0])
    with pytest.raises(ValueError):
        band_edge(freq, gain, 4e9)
    with pytest.raises(ValueError):
        band_edge(freq[::-1], gain, 2e9)
    with pytest.raises(ValueError):
        band_edge(freq, gain[:2], 2e9)


# criteria

FRESH = {"gain_db": 18.0, "edge_hz": 3.0e9, "nf_db": 3.7, "s11_max_db": -10.5}


def test_fresh_figures_fail_nothing():
    assert failed_criteria(FRESH, FRESH) == []


@pytest.mark.parametrize("change, name", [
    ({"gain_db": 15.0}, "gain"),
    ({"edge_hz": 2.69e9}, "bandwidth"),
    ({"nf_db": 4.51}, "noise figure"),
    ({"s11_max_db": -7.9}, "S11"),
])
def test_each_criterion_past_its_limit(change, name):
    assert failed_criteria({**FRESH, **change}, FRESH) == [name]


def test_figures_just_inside_the_limits_pass():
    figures = {"gain_db": 15.01, "edge_hz": 2.701e9, "nf_db": 4.5, "s11_max_db": -8.0}
    assert failed_criteria(figures, FRESH) == []


def test_gain_and_edge_rises_are_no_failure():
    figures = {**FRESH, "gain_db": 25.0, "edge_hz": None}
    assert failed_criteria(figures, FRESH) == []


def test_several_criteria_are_listed_in_order():
    figures = {"gain_db": 10.0, "edge_hz": 1e9, "nf_db": 6.0, "s11_max_db": -3.0}
    assert failed_criteria(figures, FRESH) == ["gain", "bandwidth", "noise figure", "S11"]


def test_limits_can_be_set():
    assert failed_criteria({**FRESH, "nf_db": 4.0}, FRESH, Limits(nf_max_db=3.9)) == \
        ["noise figure"]


def test_fresh_edge_above_the_sweep_is_refused():
    with pytest.raises(ValueError):
        failed_criteria(FRESH, {**FRESH, "edge_hz": None})


def test_current_fall():
    assert current_fall(1.5, 2.5) == pytest.approx(0.4)
    assert current_fall(2.5, 2.5) == 0.0
    with pytest.raises(ValueError):
        current_fall(1.0, 0.0)


# search

def test_first_failure_brackets_the_least_failing_point():
    points = [(0.3, True), (0.0, False), (0.1, False), (0.2, False), (0.4, True)]
    assert first_failure(points) == (0.2, 0.3)


def test_first_failure_ignores_passes_above_it():
    points = [(0.0, False), (0.1, True), (0.2, False)]
    assert first_failure(points) == (0.0, 0.1)


def test_no_failure_is_none():
    assert first_failure([(0.0, False), (0.5, False)]) is None


def test_failure_at_the_least_point_is_refused():
    with pytest.raises(ValueError):
        first_failure([(0.1, True), (0.2, True)])


def test_refine_spaces_points_inside_the_bracket():
    assert refine(0.2, 0.3, 4) == pytest.approx([0.22, 0.24, 0.26, 0.28])
    with pytest.raises(ValueError):
        refine(0.3, 0.2, 4)
    with pytest.raises(ValueError):
        refine(0.2, 0.3, 0)


# netlist

NETLIST = """\
* two cells
.subckt other d1 vg rfin
X0 d1 vg rfin rfin sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends other
.subckt lna_core rfin outp vg vss
X1 d1 vg rfin rfin sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 rfin vg d1 rfin sky130_fd_pr__nfet_01v8
+ ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 outp vcas_hg d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 d1 vcas_lg vdd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 outp vss sky130_fd_pr__cap_mim_m3_1 l=11.5 w=13.2
C0 g2 vss 1.5f
.ends lna_core
"""


def test_fingers_match_either_channel_order():
    assert mos_fingers(NETLIST, "lna_core", ["vg"], ["d1", "rfin"]) == ["X1", "X2"]


def test_fingers_need_the_gate_and_both_channel_nets():
    assert mos_fingers(NETLIST, "lna_core", ["vcas", "vcas_hg"], ["outp", "d1"]) == ["X3"]
    assert mos_fingers(NETLIST, "lna_core", ["vcas"], ["outp", "d1"]) == []
    with pytest.raises(ValueError):
        mos_fingers(NETLIST, "lna_core", ["vg"], ["d1"])


def test_missing_subckt_is_refused():
    with pytest.raises(ValueError):
        mos_fingers(NETLIST, "lna_bias", ["vg"], ["d1", "rfin"])


def test_nets_of_a_subckt():
    nets = subckt_nets(NETLIST, "lna_core")
    assert {"d1", "vcas_hg", "vcas_lg", "g2", "outp", "rfin", "vss", "vg"} <= nets
    assert "sky130_fd_pr__nfet_01v8" not in nets
    assert "x1" not in nets
