import math

import numpy as np
import pytest

from measure import crossing, find_plot, gain_db, read_raw, s11_db, s11_from_z, value_at

RESISTANCE = 1e3
CAPACITANCE = 1.59e-9
POLE = 1 / (2 * math.pi * RESISTANCE * CAPACITANCE)
PASSBAND_GAIN_DB = 20 * math.log10(2.4)


@pytest.fixture(params=["binary", "ascii"])
def ac_plot(request, ngspice, cases):
    folder = ngspice(cases / "rc_lowpass.spice", rawfile="rc.raw", ascii=request.param == "ascii")
    return find_plot(read_raw(folder / "rc.raw"), "AC Analysis")


def test_passband_gain(ac_plot):
    gain = gain_db(ac_plot["v(out)"], ac_plot["v(src)"])
    assert gain[0] == pytest.approx(PASSBAND_GAIN_DB, abs=0.01)


def test_corner_frequency(ac_plot):
    frequency = ac_plot.scale
    gain = gain_db(ac_plot["out"], ac_plot["src"])
    corner = crossing(frequency, gain, gain[0] - 10 * math.log10(2))
    assert corner == pytest.approx(POLE, rel=0.01)


def test_phase_at_pole(ac_plot):
    phase = np.degrees(np.angle(ac_plot["out"] / ac_plot["src"]))
    assert value_at(ac_plot.scale, phase, POLE) == pytest.approx(-45.0, abs=0.2)


def test_input_match(ac_plot):
    s11 = s11_db(ac_plot["board"], ac_plot["src"])
    expected = 20 * math.log10(abs(s11_from_z(75.0)))
    assert expected == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert np.allclose(s11, expected, atol=0.01)
