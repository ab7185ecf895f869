import math

import numpy as np
import pytest

from measure import greatest, greatest_drift, least
from measure.glitch import lowest_between


# greatest and least of named figures

@pytest.mark.parametrize("order", [1, -1])
def test_greatest_and_least_in_either_order(order):
    figures = dict(list({"i1": 0.22e-6, "i2": 0.25e-6, "vg": 0.16e-6}.items())[::order])
    assert greatest(figures) == (pytest.approx(0.25e-6), "i2")
    assert least(figures) == (pytest.approx(0.16e-6), "vg")


@pytest.mark.parametrize("first, second", [(-0.3, 0.2), (0.2, -0.3)])
def test_sign_counts_in_greatest_and_least(first, second):
    figures = {"a": first, "b": second}
    assert greatest(figures)[0] == 0.2
    assert least(figures)[0] == -0.3


def test_single_figure_is_both_greatest_and_least():
    assert greatest({"only": 1.5}) == least({"only": 1.5}) == (1.5, "only")


def test_tie_gives_the_first_name():
    assert greatest({"rise": 0.07, "fall": 0.07}) == (0.07, "rise")
    assert least({"rise": 0.07, "fall": 0.07}) == (0.07, "rise")


def test_numpy_figures_come_back_as_floats():
    value, name = greatest({-25.0: np.float64(4.1), -30.0: np.float32(3.5)})
    assert type(value) is float and name == -25.0


@pytest.mark.parametrize("figures", [
    {},
    {"a": math.nan, "b": 1.0},
    {"a": 1.0, "b": math.inf},
    {"a": "1.0"},
    {"a": None},
    {"a": True},
    {"a": 1.0 + 2.0j},
])
def test_bad_figures_are_refused(figures):
    with pytest.raises(ValueError):
        greatest(figures)
    with pytest.raises(ValueError):
        least(figures)


# drift of a record

@pytest.mark.parametrize("excursions, expected", [
    ([0.002, -0.005], 0.005),
    ([-0.005, 0.002], 0.005),
    ([0.005, -0.002], 0.005),
    ([-0.002, 0.005], 0.005),
])
def test_drift_counts_either_direction_in_either_order(excursions, expected):
    start = 2.4e-3
    record = start * (1 + np.array([0.0, *excursions, 0.0]))
    assert greatest_drift(record, start, relative=True) == pytest.approx(expected, rel=1e-9)
    assert greatest_drift(record, start) == pytest.approx(start * expected, rel=1e-9)


def test_drift_of_a_still_record_is_zero():
    assert greatest_drift(np.full(5, 0.62), 0.62) == 0.0


def test_relative_drift_of_a_negative_start():
    assert greatest_drift([-1.0, -1.1, -0.95], -1.0, relative=True) == pytest.approx(0.1)


@pytest.mark.parametrize("record, start, relative", [
    ([], 1.0, False),
    ([1.0, math.nan], 1.0, False),
    ([1.0, 2.0], math.inf, False),
    ([1.0, 2.0], 0.0, True),
    ([1.0 + 1.0j], 1.0, False),
    (["1.0"], 1.0, False),
])
def test_bad_drift_input_is_refused(record, start, relative):
    with pytest.raises(ValueError):
        greatest_drift(record, start, relative)


# least sample in a window

@pytest.mark.parametrize("order", [1, -1])
def test_lowest_between_reads_the_window_only(order):
    t = np.arange(0.0, 10.5, 1.0)
    y = np.full_like(t, 1.8)
    y[2], y[6] = [0.1, 0.4][::order]
    assert lowest_between(t, y, 4.0, 8.0) == y[6]
    assert lowest_between(t, y, 1.5, 2.5) == y[2]
    assert lowest_between(t, y, 0.0, 10.0) == 0.1


def test_lowest_between_includes_both_ends_and_interpolates_neither():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 2.0, 3.0])
    assert lowest_between(t, y, 1.0, 2.0) == 1.0
    assert lowest_between(t, y, 0.5, 2.5) == 1.0


@pytest.mark.parametrize("t_from, t_to", [(2.0, 1.0), (1.2, 1.8), (4.0, 5.0)])
def test_lowest_between_refuses_an_empty_window(t_from, t_to):
    with pytest.raises(ValueError):
        lowest_between([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], t_from, t_to)
