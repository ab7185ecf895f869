import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN, zero_Celsius

from benches.post import printed_figures

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
TEMPERATURE_C = 27.0
LN50 = math.log(50)
COIL_1 = "i(v.xenv.xcoils.vid1)"
COIL_2 = "i(v.xenv.xcoils.vid2)"


def ascii_plot(name, vectors):
    """One plot of an ASCII raw file, the first vector being the scale."""
    names = list(vectors)
    columns = [np.atleast_1d(vectors[vector]) for vector in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    lines = ["Title: test record", "Date: today", f"Plotname: {name}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {columns[0].size}", "Variables:"]
    lines += [f"\t{index}\t{vector}\tnotype" for index, vector in enumerate(names)]
    lines.append("Values:")
    for point in range(columns[0].size):
        for index, column in enumerate(columns):
            value = column[point]
            if is_complex:
                text = f"{float(np.real(value))!r},{float(np.imag(value))!r}"
            else:
                text = repr(float(value))
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    return "\n".join(lines) + "\n"


def run_post(bench, folder, raw_name, plots):
    """Write the raw file into folder, run the bench's post script there, and read its figures."""
    (folder / raw_name).write_text("".join(ascii_plot(*plot) for plot in plots))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD),
                       SIGNOFF_TEMP=str(TEMPERATURE_C))
    result = subprocess.run([sys.executable, "-m", f"benches.{bench}"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"benches.{bench} failed:\n{result.stdout}{result.stderr}")
    return printed_figures(result.stdout)


def ramp(t, points):
    """Piecewise-linear waveform through (time, value) points."""
    times, values = zip(*points)
    return np.interp(t, times, values)


def approach(t, start, final, t_from, tau):
    """start before t_from, then an exponential approach to final."""
    return np.where(t <= t_from, start, final + (start - final) * np.exp(-(t - t_from) / tau))


# wake

EN_EDGE = 1.0005e-6
GLITCH = (5.0005e-6, 5.0035e-6)
WAKE_CASES = {
    "i1 slower": {"wake": (0.2e-6, 0.1e-6), "glitch": (0.08e-6, 0.05e-6), "lg": (0.3e-6, 0.15e-6)},
    "i2 slower": {"wake": (0.1e-6, 0.2e-6), "glitch": (0.05e-6, 0.08e-6), "lg": (0.15e-6, 0.3e-6)},
}


def wake_plot(taus, glitch_taus=None):
    t = np.arange(9001) * 1e-9
    en = ramp(t, [(0, 0), (1e-6, 0), (1.001e-6, VDD), (5e-6, VDD), (5.001e-6, 0), (5.003e-6, 0),
                  (5.004e-6, VDD), (9e-6, VDD)])
    currents = []
    for final, tau, index in zip((2.4e-3, 5.2e-3), taus, (0, 1)):
        current = approach(t, 0.0, final, EN_EDGE, tau)
        if glitch_taus is not None:
            recovery = approach(t, 0.0, final, GLITCH[1], glitch_taus[index])
            current = np.where(t < GLITCH[0], current, recovery)
        currents.append(current)
    vectors = {"time": t, "v(en)": en, COIL_1: currents[0], COIL_2: currents[1]}
    if glitch_taus is None:
        return vectors

    vg = approach(t, 0.0, 0.8, EN_EDGE, 0.05e-6)
    vectors.update({
        "i(vdd)": -(currents[0] + currents[1] + 50e-6),
        "v(xdut.fc)": ramp(t, [(0, 0), (1e-6, 0), (1.001e-6, VDD), (1.9e-6, VDD), (1.901e-6, 0),
                                (9e-6, 0)]),
        "v(xdut.xcore.g2)": vg - 1e-4,
        "v(xdut.vg)": vg,
        # The timer is low in sleep, lower than it falls in the glitch.
        "v(xdut.xbias.timer)": ramp(t, [(0, 0), (1e-6, 0), (1.2e-6, VDD), (5.0005e-6, VDD),
                                        (5.002e-6, 0.3), (5.0035e-6, VDD), (9e-6, VDD)]),
    })
    return vectors


@pytest.mark.parametrize("case", WAKE_CASES)
def test_wake_reads_the_slower_current(tmp_path, case):
    taus = WAKE_CASES[case]
    figures = run_post("wake", tmp_path, "wake.raw", [
        ("Transient Analysis", wake_plot(taus["wake"], taus["glitch"])),
        ("Transient Analysis", wake_plot(taus["lg"])),
    ])
    assert figures["wakeup_us"] == pytest.approx(1e6 * LN50 * 0.2e-6, rel=1e-3)
    assert figures["wakeup_us"] == max(figures["wakeup_i1_us"], figures["wakeup_i2_us"])
    assert figures["wakeup_lg_us"] == pytest.approx(1e6 * LN50 * 0.3e-6, rel=1e-3)
    assert figures["wakeup_lg_us"] == max(figures["wakeup_lg_i1_us"], figures["wakeup_lg_i2_us"])
    assert figures["glitch_recovery_us"] == pytest.approx(1e6 * LN50 * 0.08e-6, rel=1e-3)
    assert figures["glitch_timer_min_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["vg_settle_us"] == pytest.approx(1e6 * LN50 * 0.05e-6, rel=1e-3)


# mode change

LG_RISE = 2.0005e-6
LG_FALL = 5.0005e-6
HIGH_GAIN = (2.4e-3, 5.2e-3)
LOW_GAIN = (2.0e-3, 4.4e-3)
MODE_CASES = {
    "to low gain slower": {"down": (60e-9, 50e-9), "up": (20e-9, 30e-9), "dips": (0.09, 0.04)},
    "to high gain slower": {"down": (20e-9, 30e-9), "up": (60e-9, 50e-9), "dips": (0.04, 0.09)},
}


def change_time(tau, start, final):
    return tau * math.log(abs(start - final) / (0.02 * final))


@pytest.mark.parametrize("case", MODE_CASES)
def test_mode_reads_the_slower_change_and_the_deeper_dip(tmp_path, case):
    taus, dips = MODE_CASES[case], MODE_CASES[case]["dips"]
    t = np.arange(8001) * 1e-9
    lg = ramp(t, [(0, 0), (2e-6, 0), (2.001e-6, VDD), (5e-6, VDD), (5.001e-6, 0), (8e-6, 0)])
    currents = []
    for high, low, down, up in zip(HIGH_GAIN, LOW_GAIN, taus["down"], taus["up"]):
        current = np.where(t < LG_FALL, approach(t, high, low, LG_RISE, down),
                           approach(t, low, high, LG_FALL, up))
        currents.append(current)
    # each dip has its bottom on a sample
    vcas = 1.0 - ramp(t, [(0, 0), (2.005e-6, 0), (2.012e-6, dips[0]), (2.020e-6, 0),
                          (5.005e-6, 0), (5.012e-6, dips[1]), (5.020e-6, 0), (8e-6, 0)])
    # d1 is lowest before the first edge, which the figure must not see
    d1 = 0.6 - ramp(t, [(0, 0), (0.9e-6, 0), (1e-6, 0.4), (1.1e-6, 0), (2.005e-6, 0),
                        (2.015e-6, 0.15), (2.030e-6, 0), (8e-6, 0)])
    d2 = 0.5 - ramp(t, [(0, 0), (5.005e-6, 0), (5.015e-6, 0.12), (5.030e-6, 0), (8e-6, 0)])
    figures = run_post("mode", tmp_path, "mode.raw", [("Transient Analysis", {
        "time": t, "v(lg)": lg, COIL_1: currents[0], COIL_2: currents[1],
        "v(xdut.vcas)": vcas, "v(xdut.xcore.d1)": d1, "v(xdut.xcore.d2)": d2})])

    to_low = max(change_time(tau, high, low)
                 for tau, high, low in zip(taus["down"], HIGH_GAIN, LOW_GAIN))
    to_high = max(change_time(tau, low, high)
                  for tau, high, low in zip(taus["up"], HIGH_GAIN, LOW_GAIN))
    assert figures["to_low_gain_us"] == pytest.approx(1e6 * to_low, rel=0.01)
    assert figures["to_high_gain_us"] == pytest.approx(1e6 * to_high, rel=0.01)
    assert figures["mode_change_us"] == pytest.approx(1e6 * max(to_low, to_high), rel=0.01)
    assert figures["vcas_dip_mv"] == pytest.approx(90.0, abs=1e-3)
    assert (figures["vcas_dip_rise_mv"], figures["vcas_dip_fall_mv"]) == pytest.approx(
        (1e3 * dips[0], 1e3 * dips[1]), abs=1e-3)
    assert figures["d1_min_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["d2_min_v"] == pytest.approx(0.38, abs=1e-6)


# rest

REST_CASES = {
    "i1 drifts more": {"i1": (0.0004, -0.0015), "i2": (0.0005, -0.0002), "vg": (0.3e-3, -0.5e-3)},
    "i2 drifts more": {"i1": (0.0005, -0.0002), "i2": (0.0004, -0.0015), "vg": (0.5e-3, -0.3e-3)},
}


@pytest.mark.parametrize("case", REST_CASES)
def test_rest_reads_the_greatest_drift(tmp_path, case):
    moves = REST_CASES[case]
    start = {COIL_1: 2.4e-3, COIL_2: 5.2e-3, "v(xdut.vg)": 0.8, "v(xdut.vcas)": 1.1}
    t = np.linspace(0, 200e-9, 201)
    shape = {key: ramp(t, [(0, 0), (50e-9, up), (100e-9, 0), (150e-9, down), (200e-9, 0)])
             for key, (up, down) in moves.items()}
    run = {"time": t,
           COIL_1: start[COIL_1] * (1 + shape["i1"]),
           COIL_2: start[COIL_2] * (1 + shape["i2"]),
           "v(xdut.vg)": start["v(xdut.vg)"] + shape["vg"],
           "v(xdut.vcas)": np.full_like(t, start["v(xdut.vcas)"])}
    figures = run_post("rest", tmp_path, "rest.raw", [
        ("Operating Point", {key: np.array([value]) for key, value in start.items()}),
        ("Transient Analysis", run),
    ])
    expected_i1 = 100 * max(abs(value) for value in moves["i1"])
    expected_i2 = 100 * max(abs(value) for value in moves["i2"])
    assert figures["drift_i1_pct"] == pytest.approx(expected_i1, rel=1e-6)
    assert figures["drift_i2_pct"] == pytest.approx(expected_i2, rel=1e-6)
    assert figures["drift_pct"] == pytest.approx(0.15, rel=1e-6)
    assert figures["drift_vg_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["drift_vcas_mv"] == 0.0


# balance

BALANCE_FREQ = np.array([0.3e9, 0.4e9, 1.0e9, 2.4e9, 2.6e9])


def outputs(p_magnitude, n_magnitude, error_deg):
    outp = np.full(BALANCE_FREQ.size, p_magnitude * np.exp(1j * math.radians(63 + 180 + error_deg)))
    outn = np.full(BALANCE_FREQ.size, n_magnitude * np.exp(1j * math.radians(63)), dtype=complex)
    return {"frequency": BALANCE_FREQ, "v(outp)": outp, "v(outn)": outn}


# (outp, outn, phase error) of the high-gain run, its loaded copy and the low-gain run
BALANCE_CASES = {
    "outp larger": [(1.1, 1.0, 3.0), (1.1, 0.99, 3.0), (0.9, 1.0, -2.0)],
    "outn larger": [(1.0, 1.1, -3.0), (1.0, 1.11, -3.0), (1.0, 0.9, 2.0)],
}


@pytest.mark.parametrize("case", BALANCE_CASES)
def test_balance_is_outp_over_outn(tmp_path, case):
    runs = BALANCE_CASES[case]
    figures = run_post("balance", tmp_path, "balance.raw",
                       [("AC Analysis", outputs(*run)) for run in runs])
    (p, n, error), (loaded_p, loaded_n, _), (low_p, low_n, low_error) = runs
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(p / n), abs=1e-5)
    assert figures["imbalance_0g4_db"] == pytest.approx(20 * math.log10(p / n), abs=1e-5)
    assert figures["phase_error_deg"] == pytest.approx(error, abs=1e-5)
    assert figures["imbalance_per_10ff_outn_db"] == pytest.approx(
        20 * math.log10(loaded_p / loaded_n) - 20 * math.log10(p / n), abs=1e-5)
    assert figures["imbalance_lg_db"] == pytest.approx(20 * math.log10(low_p / low_n), abs=1e-5)
    assert figures["phase_error_lg_deg"] == pytest.approx(low_error, abs=1e-5)


# band extremes of ac, noise and stability

AC_FREQ = np.arange(1, 31) * 0.1e9


def sloped(freq, at_0g4, at_2g5):
    """A straight line in frequency through the band's two ends."""
    return at_0g4 + (at_2g5 - at_0g4) * (freq - 0.4e9) / 2.1e9


def ac_sweep(gain_db, s11_db):
    output = 0.25 * 10 ** (gain_db / 20)
    return {"frequency": AC_FREQ,
            "v(outp)": output.astype(complex), "v(outn)": -output.astype(complex),
            "v(board)": ((1 + 10 ** (s11_db / 20)) / 2).astype(complex),
            "v(xdut.xcore.g2)": np.full(AC_FREQ.size, 0.4 + 0j),
            "v(rfin)": np.full(AC_FREQ.size, 0.5 + 0j),
            COIL_1: np.full(AC_FREQ.size, 0.01 + 0j),
            COIL_2: np.full(AC_FREQ.size, 0.018 + 0j)}


# each figure's value at 0.4 and at 2.5 GHz
AC_CASES = {
    "worst at the top": {"gain": (19.0, 16.0), "s11": (-13.0, -9.5),
                         "gain_lg": (5.0, 3.0), "s11_lg": (-12.0, -10.5)},
    "worst at the bottom": {"gain": (16.0, 19.0), "s11": (-9.5, -13.0),
                            "gain_lg": (3.0, 5.0), "s11_lg": (-10.5, -12.0)},
}


@pytest.mark.parametrize("case", AC_CASES)
def test_ac_reads_the_least_gain_and_greatest_reflection(tmp_path, case):
    ends = AC_CASES[case]
    figures = run_post("ac", tmp_path, "ac.raw", [
        ("AC Analysis", ac_sweep(sloped(AC_FREQ, *ends["gain"]), sloped(AC_FREQ, *ends["s11"]))),
        ("AC Analysis", ac_sweep(sloped(AC_FREQ, *ends["gain_lg"]),
                                 sloped(AC_FREQ, *ends["s11_lg"]))),
    ])
    worst_at = 2.5 if case == "worst at the top" else 0.4
    assert figures["gain_min_db"] == pytest.approx(16.0, abs=1e-5)
    assert figures["gain_min_freq_ghz"] == pytest.approx(worst_at)
    assert figures["s11_max_db"] == pytest.approx(-9.5, abs=1e-5)
    assert figures["s11_max_freq_ghz"] == pytest.approx(worst_at)
    assert figures["gain_lg_min_db"] == pytest.approx(3.0, abs=1e-5)
    assert figures["s11_lg_max_db"] == pytest.approx(-10.5, abs=1e-5)
    assert figures["s11_lg_max_freq_ghz"] == pytest.approx(worst_at)


def noise_runs(nf_db):
    gain = 10 ** (np.full(AC_FREQ.size, 18.0) / 20) / 2
    source_share = 4 * BOLTZMANN * 50.0 * gain ** 2
    at_run = source_share * (TEMPERATURE_C + zero_Celsius)
    total = at_run + (10 ** (nf_db / 10) - 1) * source_share * 290.0
    return [("AC Analysis", {"frequency": AC_FREQ, "v(outp)": (gain / 2).astype(complex),
                             "v(outn)": (-gain / 2).astype(complex)}),
            ("Noise Spectral Density Curves", {"frequency": AC_FREQ,
                                               "onoise_spectrum": np.sqrt(total)})]


@pytest.mark.parametrize("ends", [(4.2, 3.1), (3.1, 4.2)])
def test_noise_reads_the_greatest_noise_figure(tmp_path, ends):
    high = noise_runs(sloped(AC_FREQ, *ends))
    low = noise_runs(sloped(AC_FREQ, *ends) + 9.0)
    figures = run_post("noise", tmp_path, "noise.raw", high + low)
    assert figures["nf_max_db"] == pytest.approx(4.2, abs=1e-5)
    assert figures["nf_max_freq_ghz"] == pytest.approx(0.4 if ends[0] > ends[1] else 2.5)
    assert figures["nf_lg_max_db"] == pytest.approx(13.2, abs=1e-5)


@pytest.mark.parametrize("ends", [(-0.3, -6.0), (-6.0, -0.3)])
def test_stability_reads_the_greatest_reflection(tmp_path, ends):
    freq = np.logspace(7, math.log10(2e10), 61)
    s11 = np.interp(np.log10(freq), [7, math.log10(2e10)], ends)
    figures = run_post("stability", tmp_path, "stability.raw", [("AC Analysis", {
        "frequency": freq, "v(board)": ((1 + 10 ** (s11 / 20)) / 2).astype(complex)})])
    assert figures["s11_wide_max_db"] == pytest.approx(-0.3, abs=1e-5)
    assert figures["s11_wide_max_freq_ghz"] == pytest.approx(0.01 if ends[0] > ends[1] else 20.0)


# command benches on fixed results

@pytest.fixture
def command_bench(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


# per device: VDS from the nodes, VDSAT of all fingers but one (which has
# 20 mV more), and the schematic's own VDS less the nodes'
HEADROOM_CASES = {
    "m2 and m3 tightest on the schematic": {
        "vds": {"m1": 0.40, "m2": 0.50, "m3": 0.60, "m4": 0.70},
        "vdsat": {"m1": 0.20, "m2": 0.28, "m3": 0.30, "m4": 0.35},
        "own": {"m1": 0.01, "m2": -0.03, "m3": -0.02, "m4": 0.01},
        "node_moves": {"v(xdut.xcore.d1)": 2e-3, "v(outn)": -5e-3},
        "expected": {"m1": 0.18, "m2": 0.17, "m3": 0.26, "m4": 0.33,
                     "input": 0.17, "cascode": 0.26},
    },
    "m1 and m4 tightest on the schematic": {
        "vds": {"m1": 0.40, "m2": 0.50, "m3": 0.60, "m4": 0.70},
        "vdsat": {"m1": 0.20, "m2": 0.28, "m3": 0.30, "m4": 0.35},
        "own": {"m1": -0.03, "m2": 0.01, "m3": 0.01, "m4": -0.06},
        "node_moves": {"v(xdut.xcore.d1)": -5e-3, "v(outn)": 2e-3},
        "expected": {"m1": 0.15, "m2": 0.20, "m3": 0.28, "m4": 0.27,
                     "input": 0.15, "cascode": 0.27},
    },
}


@pytest.mark.parametrize("case", HEADROOM_CASES)
def test_headroom_reads_the_least_of_each_pair(command_bench, monkeypatch, capsys, case):
    from benches import headroom as bench
    setup = HEADROOM_CASES[case]
    vds = setup["vds"]
    nodes = {"v(rfin)": 0.3, "v(xdut.vcas)": 1.5}
    nodes["v(xdut.xcore.d1)"] = nodes["v(rfin)"] + vds["m1"]
    nodes["v(xdut.xcore.d2)"] = vds["m2"]
    nodes["v(outp)"] = nodes["v(xdut.xcore.d1)"] + vds["m3"]
    nodes["v(outn)"] = nodes["v(xdut.xcore.d2)"] + vds["m4"]
    schematic = {vector: value + setup["node_moves"].get(vector, 0.0)
                 for vector, value in nodes.items()}
    for device in bench.DEVICES:
        for index, (_, unit, finger) in enumerate(bench.fingers(device)):
            tight = 0.02 if index == 8 else 0.0
            schematic[bench.probe(unit, finger, "vdsat")] = setup["vdsat"][device] + tight
            schematic[bench.probe(unit, finger, "vds")] = vds[device] + setup["own"][device]

    def operating_point(folder, name, includes, vectors):
        values = nodes if name == "simulated" else schematic
        return {vector: values[vector] for vector in vectors}

    monkeypatch.setattr(bench, "operating_point", operating_point)
    bench.main()
    figures = printed_figures(capsys.readouterr().out)
    for figure, value in setup["expected"].items():
        assert figures[f"{figure}_headroom_mv"] == pytest.approx(1e3 * value, abs=1e-6)
    assert figures["node_difference_mv"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("moves", [(0.002, -0.005), (-0.005, 0.002)])
def test_schematic_match_reads_the_greater_difference(command_bench, monkeypatch, capsys, moves):
    from benches import schematic_match as bench
    simulated = {"i1": 2.4e-3, "i2": 5.2e-3}
    schematic = {name: value * (1 + move) for (name, value), move in zip(simulated.items(), moves)}

    def drain_currents(folder, name, header, cells):
        return simulated if name == "simulated" else schematic

    monkeypatch.setattr(bench, "drain_currents", drain_currents)
    bench.main()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["i1_difference_pct"] == pytest.approx(100 * moves[0], abs=1e-9)
    assert figures["i2_difference_pct"] == pytest.approx(100 * moves[1], abs=1e-9)
    assert figures["difference_pct"] == pytest.approx(0.5, abs=1e-9)


class FakeRun:
    scale = np.zeros(2)

    def __getitem__(self, name):
        return np.zeros(2)


@pytest.mark.parametrize("intercepts", [{-30.0: 6.5, -25.0: 5.9}, {-30.0: 5.9, -25.0: 6.5}])
def test_two_tone_reads_the_lower_intercept(command_bench, monkeypatch, capsys, intercepts):
    from benches import two_tone as bench
    monkeypatch.setattr(bench, "two_tone_deck", lambda **arguments: "")
    monkeypatch.setattr(bench, "run_deck", lambda folder, name, text: "")
    monkeypatch.setattr(bench, "plot", lambda name, kind: FakeRun())
    monkeypatch.setattr(bench, "two_tone_iip3_dbm",
                        lambda t, y, tones, level, start, stop: intercepts[level])
    bench.main()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["iip3_30dbm_dbm"] == intercepts[-30.0]
    assert figures["iip3_25dbm_dbm"] == intercepts[-25.0]
    assert figures["iip3_dbm"] == 5.9
