import numpy as np
import pytest
import skrf

from measure.touchstone import write_touchstone

FREQ = np.linspace(10e6, 6e9, 600)
DELAY = 35e-12
COMMENTS = ["resistive star splitter, 16.67 ohm in each arm", "corner tt, 27 C"]


def splitter():
    # Each port sees 50/3 + (50/3 + 50)/2 = 50 ohm, and half the incident wave
    # reaches each other port. A delay on the through paths keeps the phase in play.
    through = 0.5 * np.exp(-2j * np.pi * FREQ * DELAY)
    s = np.zeros((FREQ.size, 3, 3), dtype=complex)
    for row in range(3):
        for column in range(3):
            if row != column:
                s[:, row, column] = through
    return s


def test_splitter_reads_back(tmp_path):
    path = tmp_path / "splitter.s3p"
    write_touchstone(path, FREQ, splitter(), comments=COMMENTS)
    network = skrf.Network(str(path))

    assert network.nports == 3
    assert network.frequency.unit == "GHz"
    np.testing.assert_allclose(network.f, FREQ, rtol=1e-9)
    np.testing.assert_allclose(network.s, splitter(), atol=1e-9)
    np.testing.assert_allclose(network.z0, 50.0)
    assert 20 * np.log10(abs(network.s[0, 1, 0])) == pytest.approx(-6.0206, abs=1e-4)
    np.testing.assert_allclose(np.abs(network.s[:, 0, 0]), 0.0, atol=1e-12)

    text = path.read_text()
    assert "# GHz S RI R 50" in text
    for line in COMMENTS:
        assert f"! {line}" in text
        assert line in network.comments


def test_two_port_attenuator(tmp_path):
    # 6 dB pi attenuator, matched
    loss = 10 ** (-6 / 20)
    s = np.zeros((FREQ.size, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = loss
    write_touchstone(tmp_path / "pad.s2p", FREQ, s, unit="MHz")
    network = skrf.Network(str(tmp_path / "pad.s2p"))

    assert network.nports == 2
    assert network.frequency.unit == "MHz"
    np.testing.assert_allclose(network.s[:, 1, 0], loss, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 0, 1], loss, atol=1e-12)


@pytest.mark.parametrize("s", [
    np.zeros((599, 3, 3)),
    np.zeros((600, 3, 2)),
    np.zeros((600, 9)),
    np.full((600, 3, 3), np.nan),
    np.full((600, 3, 3), np.inf + 0j),
])
def test_malformed_array_is_refused(tmp_path, s):
    path = tmp_path / "bad.s3p"
    with pytest.raises(ValueError):
        write_touchstone(path, FREQ, s)
    assert not path.exists()


def test_bad_frequencies_and_names_are_refused(tmp_path):
    with pytest.raises(ValueError):
        write_touchstone(tmp_path / "a.s3p", FREQ[::-1], splitter())
    with pytest.raises(ValueError):
        write_touchstone(tmp_path / "a.s3p", FREQ - 1e9, splitter())
    with pytest.raises(ValueError):
        write_touchstone(tmp_path / "a.s2p", FREQ, splitter())
    with pytest.raises(ValueError):
        write_touchstone(tmp_path / "a.s3p", FREQ, splitter(), z0=0)
    with pytest.raises(ValueError):
        write_touchstone(tmp_path / "a.s3p", FREQ, splitter(), comments=["two\nlines"])
