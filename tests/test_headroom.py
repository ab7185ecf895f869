import math

import pytest

from measure import least_headroom


def test_least_headroom_picks_the_tightest_finger_in_either_order():
    vds = {"a": 0.50, "b": 0.30}
    vdsat = {"a": 0.10, "b": 0.12}
    assert least_headroom(vds, vdsat) == pytest.approx((0.18, "b"))
    assert least_headroom(dict(reversed(vds.items())), dict(reversed(vdsat.items()))) == \
        pytest.approx((0.18, "b"))


def test_least_headroom_is_vds_less_vdsat_not_the_sum_or_the_ratio():
    value, name = least_headroom({"a": 0.4}, {"a": 0.1})
    assert name == "a"
    assert value == pytest.approx(0.3)


def test_least_headroom_can_be_negative_in_triode():
    assert least_headroom({"a": 0.05}, {"a": 0.12})[0] == pytest.approx(-0.07)


@pytest.mark.parametrize("vds, vdsat", [
    ({}, {}),
    ({"a": 0.4}, {"b": 0.1}),
    ({"a": math.nan}, {"a": 0.1}),
    ({"a": 0.4}, {"a": "0.1"}),
    ({"a": 0.4}, {"a": 0.0}),
])
def test_least_headroom_refuses_missing_or_garbled_probes(vds, vdsat):
    with pytest.raises(ValueError):
        least_headroom(vds, vdsat)
