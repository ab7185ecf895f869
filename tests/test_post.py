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


def write_raw(path, plots):
    path.write_text("".join(ascii_plot(*plot) for plot in plots))


def run_post(bench, folder, raw_name, plots):
    """Write the raw file into folder, run the bench's post script there, and read its figures."""
    write_raw(folder / raw_name, plots)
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
# time constants of i1 and i2 after the enable edge of each run, and after the glitch
WAKE_CASES = {
    "i1 slower": {"": (0.2e-6, 0.1e-6), "_lg": (0.3e-6, 0.15e-6), "_lp": (0.25e-6, 0.12e-6),
                  "glitch": (0.08e-6, 0.05e-6)},
    "i2 slower": {"": (0.1e-6, 0.2e-6), "_lg": (0.15e-6, 0.3e-6), "_lp": (0.12e-6, 0.25e-6),
                  "glitch": (0.05e-6, 0.08e-6)},
}
# settled coil currents, the rest of the supply current, vg and its time constant, the
# fast-charge release and the gate gap at the enable edge, per run
WAKE_RUNS = {
    "": {"currents": (2.4e-3, 5.2e-3), "bias": 50e-6, "vg": (0.8, 0.05e-6),
         "release": 1.9e-6, "gap": 2e-3},
    "_lg": {"currents": (2.0e-3, 4.4e-3), "bias": 45e-6, "vg": (0.8, 0.06e-6),
            "release": 2.1e-6, "gap": 1e-3},
    "_lp": {"currents": (1.1e-3, 2.5e-3), "bias": 30e-6, "vg": (0.7, 0.09e-6),
            "release": 2.6e-6, "gap": -3e-3},
}


def gate_gap(run, t):
    """g2 less vg, falling linearly from the run's gap at the edge to nothing at 4 us."""
    return run["gap"] * np.clip((4e-6 - t) / (4e-6 - EN_EDGE), 0.0, 1.0)


def wake_plot(run, taus, glitch_taus):
    t = np.arange(9001) * 1e-9
    en = ramp(t, [(0, 0), (1e-6, 0), (1.001e-6, VDD), (5e-6, VDD), (5.001e-6, 0), (5.003e-6, 0),
                  (5.004e-6, VDD), (9e-6, VDD)])
    currents = []
    for final, tau, glitch_tau in zip(run["currents"], taus, glitch_taus):
        current = approach(t, 0.0, final, EN_EDGE, tau)
        recovery = approach(t, 0.0, final, GLITCH[1], glitch_tau)
        currents.append(np.where(t < GLITCH[0], current, recovery))

    level, tau = run["vg"]
    vg = approach(t, 0.0, level, EN_EDGE, tau)
    release = run["release"]
    return {
        "time": t,
        "i(vdd)": -(currents[0] + currents[1] + run["bias"]),
        COIL_1: currents[0],
        COIL_2: currents[1],
        "v(en)": en,
        "v(xdut.fc)": ramp(t, [(0, 0), (1e-6, 0), (1.001e-6, VDD), (release, VDD),
                                (release + 1e-9, 0), (9e-6, 0)]),
        "v(xdut.vg)": vg,
        "v(xdut.vcas)": approach(t, 0.0, 1.1, EN_EDGE, 0.05e-6),
        "v(xdut.xcore.g2)": vg + gate_gap(run, t),
        # The timer is low in sleep, lower than it falls in the glitch.
        "v(xdut.xbias.timer)": ramp(t, [(0, 0), (1e-6, 0), (1.2e-6, VDD), (5.0005e-6, VDD),
                                        (5.002e-6, 0.3), (5.0035e-6, VDD), (9e-6, VDD)]),
    }


@pytest.mark.parametrize("case", WAKE_CASES)
def test_wake_reads_the_slower_current(tmp_path, case):
    taus = WAKE_CASES[case]
    figures = run_post("wake", tmp_path, "wake.raw", [
        ("Transient Analysis", wake_plot(WAKE_RUNS[suffix], taus[suffix], taus["glitch"]))
        for suffix in ("", "_lg", "_lp")])

    for suffix in ("", "_lg", "_lp"):
        slower = max(taus[suffix])
        assert figures[f"wakeup{suffix}_us"] == pytest.approx(1e6 * LN50 * slower, rel=1e-3)
        assert (figures[f"wakeup{suffix}_i1_us"], figures[f"wakeup{suffix}_i2_us"]) == \
            pytest.approx(tuple(1e6 * LN50 * tau for tau in taus[suffix]), rel=1e-3)
    assert figures["glitch_recovery_us"] == pytest.approx(1e6 * LN50 * 0.08e-6, rel=1e-3)
    assert figures["glitch_timer_min_v"] == pytest.approx(0.3, abs=1e-6)

    # release, gate gap, vg and the settled supply, in high power and in low power
    for suffix in ("", "_lp"):
        run = WAKE_RUNS[suffix]
        release = run["release"] + 0.5e-9
        assert figures[f"tfc{suffix}_us"] == pytest.approx(1e6 * (release - EN_EDGE), rel=1e-6)
        assert figures[f"gate_gap_at_release{suffix}_mv"] == pytest.approx(
            1e3 * float(gate_gap(run, release)), rel=1e-3)
        assert figures[f"vg_settle{suffix}_us"] == pytest.approx(
            1e6 * LN50 * run["vg"][1], rel=1e-3)
        i1, i2 = run["currents"]
        assert figures[f"power{suffix}_mw"] == pytest.approx(
            1e3 * VDD * (i1 + i2 + run["bias"]), rel=1e-4)
        assert figures[f"i1{suffix}_ma"] == pytest.approx(1e3 * i1, rel=1e-4)
        assert figures[f"i2{suffix}_ma"] == pytest.approx(1e3 * i2, rel=1e-4)


# mode change

LG_EDGES = (2.0005e-6, 5.0005e-6)
LP_EDGES = (1.5005e-6, 4.5005e-6)
HIGH_GAIN = (2.4e-3, 5.2e-3)
LOW_GAIN = (2.0e-3, 4.4e-3)
LOW_POWER = (1.1e-3, 2.5e-3)
# time constants of i1 and i2 after each edge, and the vcas dips at the lg edges
MODE_CASES = {
    "to low gain and to high power slower": {
        "down": (60e-9, 50e-9), "up": (20e-9, 30e-9), "dips": (0.09, 0.04),
        "lp_down": (25e-9, 35e-9), "lp_up": (80e-9, 70e-9)},
    "to high gain and to low power slower": {
        "down": (20e-9, 30e-9), "up": (60e-9, 50e-9), "dips": (0.04, 0.09),
        "lp_down": (80e-9, 70e-9), "lp_up": (25e-9, 35e-9)},
}
# supply current beside the coils, and the bias nodes, at high and at low power
MODE_POWER = {"bias": (60e-6, 35e-6), "v(xdut.vg)": (0.8, 0.72), "v(xdut.vcas)": (1.0, 1.05),
              "v(xdut.xcore.d1)": (0.6, 0.75), "v(xdut.xcore.d2)": (0.5, 0.68)}


def change_time(tau, start, final):
    return tau * math.log(abs(start - final) / (0.02 * final))


def toggled(t, first, second, edges, taus):
    """first, then an approach to second from the first edge and back from the second."""
    rise, fall = edges
    return np.where(t < fall, approach(t, first, second, rise, taus[0]),
                    approach(t, second, first, fall, taus[1]))


def pulse(t, edges):
    rise, fall = (edge - 0.5e-9 for edge in edges)
    return ramp(t, [(0, 0), (rise, 0), (rise + 1e-9, VDD), (fall, VDD), (fall + 1e-9, 0),
                    (8e-6, 0)])


def slowest(taus, starts, finals):
    return max(change_time(tau, start, final) for tau, start, final in zip(taus, starts, finals))


@pytest.mark.parametrize("case", MODE_CASES)
def test_mode_reads_the_slower_change_and_the_deeper_dip(tmp_path, case):
    taus, dips = MODE_CASES[case], MODE_CASES[case]["dips"]
    t = np.arange(8001) * 1e-9

    # lg edges
    gain_currents = [toggled(t, high, low, LG_EDGES, (down, up))
                     for high, low, down, up in zip(HIGH_GAIN, LOW_GAIN, taus["down"], taus["up"])]
    # each dip has its bottom on a sample
    vcas = 1.0 - ramp(t, [(0, 0), (2.005e-6, 0), (2.012e-6, dips[0]), (2.020e-6, 0),
                          (5.005e-6, 0), (5.012e-6, dips[1]), (5.020e-6, 0), (8e-6, 0)])
    # d1 is lowest before the first edge, which the figure must not see
    d1 = 0.6 - ramp(t, [(0, 0), (0.9e-6, 0), (1e-6, 0.4), (1.1e-6, 0), (2.005e-6, 0),
                        (2.015e-6, 0.15), (2.030e-6, 0), (8e-6, 0)])
    d2 = 0.5 - ramp(t, [(0, 0), (5.005e-6, 0), (5.015e-6, 0.12), (5.030e-6, 0), (8e-6, 0)])
    gain_run = {"time": t, COIL_1: gain_currents[0], COIL_2: gain_currents[1],
                "v(lg)": pulse(t, LG_EDGES), "v(xdut.vcas)": vcas,
                "v(xdut.vg)": np.full(t.size, 0.8), "v(xdut.xcore.d1)": d1,
                "v(xdut.xcore.d2)": d2}

    # lp edges, with lg held low
    power_currents = [toggled(t, high, low, LP_EDGES, (down, up)) for high, low, down, up
                      in zip(HIGH_GAIN, LOW_POWER, taus["lp_down"], taus["lp_up"])]
    power_run = {"time": t,
                 "i(vdd)": -(power_currents[0] + power_currents[1]
                             + toggled(t, *MODE_POWER["bias"], LP_EDGES, (30e-9, 30e-9))),
                 COIL_1: power_currents[0], COIL_2: power_currents[1],
                 "v(lg)": np.zeros(t.size)}
    power_run.update({node: toggled(t, *levels, LP_EDGES, (30e-9, 30e-9))
                      for node, levels in MODE_POWER.items() if node != "bias"})
    power_run["v(lp)"] = pulse(t, LP_EDGES)
    figures = run_post("mode", tmp_path, "mode.raw", [("Transient Analysis", gain_run),
                                                      ("Transient Analysis", power_run)])

    to_low = slowest(taus["down"], HIGH_GAIN, LOW_GAIN)
    to_high = slowest(taus["up"], LOW_GAIN, HIGH_GAIN)
    assert figures["to_low_gain_us"] == pytest.approx(1e6 * to_low, rel=0.01)
    assert figures["to_high_gain_us"] == pytest.approx(1e6 * to_high, rel=0.01)
    assert figures["mode_change_us"] == pytest.approx(1e6 * max(to_low, to_high), rel=0.01)
    for suffix, currents in (("_hg", HIGH_GAIN), ("_lg", LOW_GAIN)):
        assert (figures[f"i1{suffix}_ma"], figures[f"i2{suffix}_ma"]) == pytest.approx(
            tuple(1e3 * current for current in currents), rel=1e-6)
    assert figures["vcas_dip_mv"] == pytest.approx(90.0, abs=1e-3)
    assert (figures["vcas_dip_rise_mv"], figures["vcas_dip_fall_mv"]) == pytest.approx(
        (1e3 * dips[0], 1e3 * dips[1]), abs=1e-3)
    assert (figures["d1_hg_v"], figures["d2_hg_v"]) == pytest.approx((0.6, 0.5), abs=1e-6)
    assert figures["d1_min_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["d2_min_v"] == pytest.approx(0.38, abs=1e-6)

    to_low_power = slowest(taus["lp_down"], HIGH_GAIN, LOW_POWER)
    to_high_power = slowest(taus["lp_up"], LOW_POWER, HIGH_GAIN)
    assert figures["to_low_power_us"] == pytest.approx(1e6 * to_low_power, rel=0.01)
    assert figures["to_high_power_us"] == pytest.approx(1e6 * to_high_power, rel=0.01)
    assert figures["power_change_us"] == pytest.approx(
        1e6 * max(to_low_power, to_high_power), rel=0.01)
    assert (figures["i1_lp_ma"], figures["i2_lp_ma"]) == pytest.approx(
        tuple(1e3 * current for current in LOW_POWER), rel=1e-6)
    for suffix, currents, bias in zip(("hp", "lp"), (HIGH_GAIN, LOW_POWER), MODE_POWER["bias"]):
        assert figures[f"power_{suffix}_mw"] == pytest.approx(
            1e3 * VDD * (sum(currents) + bias), rel=1e-6)
    for name, node in (("vg", "v(xdut.vg)"), ("vcas", "v(xdut.vcas)"),
                       ("d1", "v(xdut.xcore.d1)"), ("d2", "v(xdut.xcore.d2)")):
        assert figures[f"{name}_lp_v"] == pytest.approx(MODE_POWER[node][1], abs=1e-6)


# sleep

SLEEP_EDGE = 2.0001e-6
# sleep current, and the level and time constant of vg and vcas as they are pulled off, per run
SLEEP_RUNS = {
    "": {"idd": 1.2e-6, "v(xdut.vg)": (0.8, 10e-9), "v(xdut.vcas)": (1.1, 25e-9)},
    "_lg": {"idd": 1.5e-6, "v(xdut.vg)": (0.75, 14e-9), "v(xdut.vcas)": (1.2, 32e-9)},
    "_lp": {"idd": 0.45e-6, "v(xdut.vg)": (0.7, 20e-9), "v(xdut.vcas)": (1.0, 45e-9)},
}


def sleep_plot(run):
    # The edge's ends are samples, as ngspice's breakpoints make them.
    t = np.union1d(np.arange(10001) * 1e-9, [2.0002e-6])
    vectors = {"time": t, "i(vdd)": -approach(t, 7.7e-3, run["idd"], SLEEP_EDGE, 50e-9),
               "v(en)": ramp(t, [(0, VDD), (2e-6, VDD), (2.0002e-6, 0), (10e-6, 0)])}
    # Both gates rise from nothing at the start, which the figures must not see.
    for node in ("v(xdut.vg)", "v(xdut.vcas)"):
        level, tau = run[node]
        vectors[node] = np.minimum(ramp(t, [(0, 0), (0.5e-6, level), (10e-6, level)]),
                                   approach(t, level, 0.0, SLEEP_EDGE, tau))
    vectors["v(xdut.fc)"] = np.zeros(t.size)
    return vectors


def test_sleep_reads_each_run(tmp_path):
    figures = run_post("sleep", tmp_path, "sleep.raw",
                       [("Transient Analysis", sleep_plot(run)) for run in SLEEP_RUNS.values()])
    for suffix, run in SLEEP_RUNS.items():
        assert figures[f"idd{suffix}_ua"] == pytest.approx(1e6 * run["idd"], rel=1e-6)
        for name, node in (("vg", "v(xdut.vg)"), ("vcas", "v(xdut.vcas)")):
            level, tau = run[node]
            assert figures[f"{name}_off{suffix}_ns"] == pytest.approx(
                1e9 * tau * math.log(level / 0.05), abs=0.2)


# startup

STARTUP_RUNS = {"": (2.4e-3, 5.2e-3), "_lp": (1.1e-3, 2.5e-3)}


def test_startup_reads_the_last_microsecond(tmp_path):
    t = np.arange(5101) * 10e-9
    plots = []
    for currents in STARTUP_RUNS.values():
        vectors = {"time": t, "v(vdd)": ramp(t, [(0, 0), (50e-6, VDD), (51e-6, VDD)])}
        # still 5 % short of the final value at 49.5 us
        for coil, final in zip((COIL_1, COIL_2), currents):
            vectors[coil] = ramp(t, [(0, 0), (20e-6, 0), (45e-6, 0.8 * final),
                                     (49.5e-6, 0.95 * final), (50e-6, final), (51e-6, final)])
        plots.append(("Transient Analysis", vectors))
    figures = run_post("startup", tmp_path, "startup.raw", plots)
    for suffix, (i1, i2) in STARTUP_RUNS.items():
        assert figures[f"id1{suffix}_ma"] == pytest.approx(1e3 * i1, rel=1e-6)
        assert figures[f"id2{suffix}_ma"] == pytest.approx(1e3 * i2, rel=1e-6)


# function

FUNCTION_TONE = 2.4e9
FUNCTION_EMF_PEAK = 6.3246e-3
FUNCTION_GAINS = {"": 17.0, "_lp": 11.0}


def function_plot(gain_db):
    """en rises at 0.2005 us, and the tone starts at 2.1 us at twice its size until 2.19 us."""
    t = np.concatenate((np.arange(2150) * 1e-9, 2.15e-6 + np.arange(16001) * 10e-12))
    peak = FUNCTION_EMF_PEAK / 2 * 10 ** (gain_db / 20)
    size = np.where(t < 2.1e-6, 0.0, np.where(t < 2.19e-6, 2 * peak, peak))
    difference = size * np.sin(2 * np.pi * FUNCTION_TONE * t + 0.3)
    return {"time": t, "v(outp)": 0.9 + difference / 2, "v(outn)": 0.9 - difference / 2,
            "v(en)": ramp(t, [(0, 0), (0.2e-6, 0), (0.201e-6, VDD), (2.31e-6, VDD)])}


def test_function_reads_the_tone_of_each_run(tmp_path):
    figures = run_post("function", tmp_path, "function.raw", [
        ("Transient Analysis", function_plot(gain)) for gain in FUNCTION_GAINS.values()])
    for suffix, gain in FUNCTION_GAINS.items():
        assert figures[f"gain{suffix}_db"] == pytest.approx(gain, abs=1e-3)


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


def outputs(p_magnitude, n_magnitude, error_deg, p_at_0g4=None):
    """outp of p_magnitude at 2.4 GHz and p_at_0g4 at 0.4 GHz, against a flat outn."""
    p_at_0g4 = p_magnitude if p_at_0g4 is None else p_at_0g4
    p_curve = np.interp(BALANCE_FREQ, [0.4e9, 2.4e9], [p_at_0g4, p_magnitude])
    outp = p_curve * np.exp(1j * math.radians(63 + 180 + error_deg))
    outn = np.full(BALANCE_FREQ.size, n_magnitude * np.exp(1j * math.radians(63)), dtype=complex)
    return {"frequency": BALANCE_FREQ, "v(outp)": outp, "v(outn)": outn}


# (outp, outn, phase error, outp at 0.4 GHz) of the high-gain run, its loaded copy,
# the low-gain run and the low-power run
BALANCE_CASES = {
    "outp larger": [(1.1, 1.0, 3.0), (1.1, 0.99, 3.0), (0.9, 1.0, -2.0, 0.95),
                    (1.06, 1.0, 4.5, 1.03)],
    "outn larger": [(1.0, 1.1, -3.0), (1.0, 1.11, -3.0), (1.0, 0.9, 2.0, 0.97),
                    (1.0, 1.06, -4.5, 0.98)],
}


def ratio_db(p, n):
    return 20 * math.log10(p / n)


@pytest.mark.parametrize("case", BALANCE_CASES)
def test_balance_is_outp_over_outn(tmp_path, case):
    runs = BALANCE_CASES[case]
    figures = run_post("balance", tmp_path, "balance.raw",
                       [("AC Analysis", outputs(*run)) for run in runs])
    (p, n, error), (loaded_p, loaded_n, _), low, power = runs
    assert figures["imbalance_db"] == pytest.approx(ratio_db(p, n), abs=1e-5)
    assert figures["imbalance_0g4_db"] == pytest.approx(ratio_db(p, n), abs=1e-5)
    assert figures["phase_error_deg"] == pytest.approx(error, abs=1e-5)
    assert figures["imbalance_per_10ff_outn_db"] == pytest.approx(
        ratio_db(loaded_p, loaded_n) - ratio_db(p, n), abs=1e-5)
    for suffix, (p_run, n_run, error_run, p_at_0g4) in (("_lg", low), ("_lp", power)):
        assert figures[f"imbalance{suffix}_db"] == pytest.approx(ratio_db(p_run, n_run), abs=1e-5)
        assert figures[f"phase_error{suffix}_deg"] == pytest.approx(error_run, abs=1e-5)
        assert figures[f"imbalance{suffix}_0g4_db"] == pytest.approx(
            ratio_db(p_at_0g4, n_run), abs=1e-5)


# band extremes of ac, noise and stability

AC_FREQ = np.arange(1, 31) * 0.1e9


def sloped(freq, at_0g4, at_2g5):
    """A straight line in frequency through the band's two ends."""
    return at_0g4 + (at_2g5 - at_0g4) * (freq - 0.4e9) / 2.1e9


def ac_sweep(ends, coils):
    gain_db, s11_db = sloped(AC_FREQ, *ends[0]), sloped(AC_FREQ, *ends[1])
    output = 0.25 * 10 ** (gain_db / 20)
    return {"frequency": AC_FREQ,
            "v(outp)": output.astype(complex), "v(outn)": -output.astype(complex),
            "v(board)": ((1 + 10 ** (s11_db / 20)) / 2).astype(complex),
            "v(xdut.xcore.g2)": np.full(AC_FREQ.size, 0.4 + 0j),
            "v(rfin)": np.full(AC_FREQ.size, 0.5 + 0j),
            COIL_1: np.full(AC_FREQ.size, coils[0] + 0j),
            COIL_2: np.full(AC_FREQ.size, coils[1] + 0j)}


# Gain and S11 of each sweep at 0.4 and at 2.5 GHz. The case names the end where the
# high-power sweeps are worst, and the low-power sweeps are worst at the other end.
AC_CASES = {
    "worst at the top": {"hg": ((19.0, 16.0), (-13.0, -9.5)),
                         "lg": ((5.0, 3.0), (-12.0, -10.5)),
                         "lp": ((11.5, 14.0), (-8.0, -11.0)),
                         "lp_lg": ((-1.5, 1.0), (-7.5, -10.0))},
    "worst at the bottom": {"hg": ((16.0, 19.0), (-9.5, -13.0)),
                            "lg": ((3.0, 5.0), (-10.5, -12.0)),
                            "lp": ((14.0, 11.5), (-11.0, -8.0)),
                            "lp_lg": ((1.0, -1.5), (-10.0, -7.5))},
}
# coil currents of each sweep at 100 MHz, and the supply current at each operating point
AC_COILS = {"hg": (0.01, 0.018), "lg": (0.008, 0.015), "lp": (0.0055, 0.009),
            "lp_lg": (0.0045, 0.0075)}
AC_SUPPLY = {"hg": 7.7e-3, "lg": 6.5e-3, "lp": 3.6e-3, "lp_lg": 3.1e-3}


@pytest.mark.parametrize("case", AC_CASES)
def test_ac_reads_the_least_gain_and_greatest_reflection(tmp_path, case):
    ends = AC_CASES[case]
    # ngspice writes the deck's first saved vector ahead of i(vdd), as the scale of each op plot
    write_raw(tmp_path / "ac_op.raw", [
        ("Operating Point", {"v(outp)": np.array([0.9]), "i(vdd)": np.array([-current])})
        for current in AC_SUPPLY.values()])
    figures = run_post("ac", tmp_path, "ac.raw", [
        ("AC Analysis", ac_sweep(ends[state], AC_COILS[state])) for state in AC_CASES[case]])

    def gain_2g4(state):
        return sloped(2.4e9, *ends[state][0])

    worst_at, other_end = (2.5, 0.4) if case == "worst at the top" else (0.4, 2.5)
    assert figures["gain_min_db"] == pytest.approx(16.0, abs=1e-5)
    assert figures["gain_min_freq_ghz"] == pytest.approx(worst_at)
    assert figures["gain_2g4_db"] == pytest.approx(gain_2g4("hg"), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-9.5, abs=1e-5)
    assert figures["s11_max_freq_ghz"] == pytest.approx(worst_at)
    assert figures["cg_gm_ms"] == pytest.approx(20.0, rel=1e-9)
    assert figures["cs_gm_ms"] == pytest.approx(45.0, rel=1e-9)
    assert figures["gain_lg_min_db"] == pytest.approx(3.0, abs=1e-5)
    assert figures["gain_lg_2g4_db"] == pytest.approx(gain_2g4("lg"), abs=1e-4)
    assert figures["gain_step_2g4_db"] == pytest.approx(gain_2g4("hg") - gain_2g4("lg"), abs=1e-4)
    assert figures["s11_lg_max_db"] == pytest.approx(-10.5, abs=1e-5)
    assert figures["s11_lg_max_freq_ghz"] == pytest.approx(worst_at)

    assert figures["gain_lp_min_db"] == pytest.approx(11.5, abs=1e-5)
    assert figures["gain_lp_min_freq_ghz"] == pytest.approx(other_end)
    assert figures["gain_lp_2g4_db"] == pytest.approx(gain_2g4("lp"), abs=1e-4)
    assert figures["s11_lp_max_db"] == pytest.approx(-8.0, abs=1e-5)
    assert figures["s11_lp_max_freq_ghz"] == pytest.approx(other_end)
    assert figures["cg_gm_lp_ms"] == pytest.approx(11.0, rel=1e-9)
    assert figures["gain_lp_lg_2g4_db"] == pytest.approx(gain_2g4("lp_lg"), abs=1e-4)
    assert figures["gain_step_lp_2g4_db"] == pytest.approx(
        gain_2g4("lp") - gain_2g4("lp_lg"), abs=1e-4)
    assert figures["s11_lp_lg_max_db"] == pytest.approx(-7.5, abs=1e-5)
    for state, current in AC_SUPPLY.items():
        assert figures[f"power_op_{state}_mw"] == pytest.approx(1e3 * VDD * current, rel=1e-9)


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
    # low power is worst at the other end of the band
    power_ends = (ends[1] + 1.5, ends[0] + 1.5)
    high = noise_runs(sloped(AC_FREQ, *ends))
    low = noise_runs(sloped(AC_FREQ, *ends) + 9.0)
    power = noise_runs(sloped(AC_FREQ, *power_ends))
    figures = run_post("noise", tmp_path, "noise.raw", high + low + power)
    worst_at, other_end = (0.4, 2.5) if ends[0] > ends[1] else (2.5, 0.4)
    assert figures["nf_max_db"] == pytest.approx(4.2, abs=1e-5)
    assert figures["nf_max_freq_ghz"] == pytest.approx(worst_at)
    assert figures["nf_2g4_db"] == pytest.approx(sloped(2.4e9, *ends), abs=1e-4)
    assert figures["nf_lg_max_db"] == pytest.approx(13.2, abs=1e-5)
    assert figures["nf_lg_2g4_db"] == pytest.approx(sloped(2.4e9, *ends) + 9.0, abs=1e-4)
    assert figures["nf_lp_max_db"] == pytest.approx(5.7, abs=1e-5)
    assert figures["nf_lp_max_freq_ghz"] == pytest.approx(other_end)
    assert figures["nf_lp_2g4_db"] == pytest.approx(sloped(2.4e9, *power_ends), abs=1e-4)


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

    def operating_point(folder, name, includes, vectors, cell_wiring=False):
        assert cell_wiring == (name == "schematic")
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

    def drain_currents(folder, name, header, cells, cell_wiring=False):
        assert cell_wiring == (name == "schematic")
        return simulated if name == "simulated" else schematic

    monkeypatch.setattr(bench, "drain_currents", drain_currents)
    bench.main()
    figures = printed_figures(capsys.readouterr().out)
    assert figures["i1_difference_pct"] == pytest.approx(100 * moves[0], abs=1e-9)
    assert figures["i2_difference_pct"] == pytest.approx(100 * moves[1], abs=1e-9)
    assert figures["difference_pct"] == pytest.approx(0.5, abs=1e-9)


# (outp, outn, phase error) of the schematic's high-gain, low-gain and low-power passes,
# and of the simulated cells' high-gain pass
SCHEMATIC_BALANCE_CASES = {
    "schematic above the cells": {"schematic": [(1.12, 1.0, 6.0), (0.97, 1.0, -1.5), (1.13, 1.0, 7.5)],
                                  "simulated": [(1.06, 1.0, 4.0)]},
    "schematic below the cells": {"schematic": [(1.0, 1.09, -6.0), (1.0, 0.96, 1.5), (1.0, 1.1, -7.5)],
                                  "simulated": [(1.0, 1.03, -4.0)]},
}


@pytest.mark.parametrize("case", SCHEMATIC_BALANCE_CASES)
def test_schematic_balance_reads_each_view(command_bench, monkeypatch, capsys, case):
    from benches import schematic_balance as bench
    runs = SCHEMATIC_BALANCE_CASES[case]
    decks = {}

    def run_deck(folder, name, text):
        decks[name] = text
        write_raw(folder / f"{name}.raw", [("AC Analysis", outputs(*run)) for run in runs[name]])
        return ""

    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(bench, "run_deck", run_deck)
    bench.main()
    figures = printed_figures(capsys.readouterr().out)

    for suffix, (p, n, error) in zip(("", "_lg", "_lp"), runs["schematic"]):
        assert figures[f"imbalance{suffix}_db"] == pytest.approx(ratio_db(p, n), abs=1e-5)
        assert figures[f"phase_error{suffix}_deg"] == pytest.approx(error, abs=1e-5)
    (p, n, _), (p_cells, n_cells, _) = runs["schematic"][0], runs["simulated"][0]
    assert figures["imbalance_simulated_db"] == pytest.approx(ratio_db(p_cells, n_cells), abs=1e-5)
    assert figures["imbalance_difference_db"] == pytest.approx(
        ratio_db(p, n) - ratio_db(p_cells, n_cells), abs=1e-5)

    # the schematic alone carries the wiring estimate, and its passes are hg, lg, lp
    assert "dholna cell_wiring=1" in decks["schematic"]
    assert "cell_wiring" not in decks["simulated"]
    levels = [line for line in decks["schematic"].splitlines() if line.startswith("alter")]
    assert levels == ["alter vlg dc=0", "alter vlp dc=0", f"alter vlg dc={VDD:g}", "alter vlp dc=0",
                      "alter vlg dc=0", f"alter vlp dc={VDD:g}"]
    # each pass after the first is appended to the raw file, not written over it
    writes = [line for line in decks["schematic"].splitlines()
              if line.startswith("write") or line == "set appendwrite"]
    assert writes == ["write schematic.raw v(outp) v(outn)", "set appendwrite",
                      *["write schematic.raw v(outp) v(outn)"] * 2]


def test_schematic_balance_fails_on_a_cut_run(command_bench, monkeypatch):
    from benches import schematic_balance as bench

    def run_deck(folder, name, text):
        # one pass where the schematic deck writes three
        write_raw(folder / f"{name}.raw", [("AC Analysis", outputs(1.1, 1.0, 3.0))])
        return ""

    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(bench, "run_deck", run_deck)
    with pytest.raises(SystemExit) as failure:
        bench.main()
    assert "schematic balance" in str(failure.value)


class FakeRun:
    """A run whose scale is its raw file's name, for the fake intercept to look up."""

    def __init__(self, name):
        self.scale = name

    def __getitem__(self, vector):
        return np.zeros(2)


# intercept at -30 and at -25 dBm with lp low, then with lp high
TWO_TONE_CASES = {
    "lower at -25 dBm, at -30 dBm with lp high": {"": (6.5, 5.9), "_lp": (4.1, 4.8)},
    "lower at -30 dBm, at -25 dBm with lp high": {"": (5.9, 6.5), "_lp": (4.8, 4.1)},
}


@pytest.mark.parametrize("case", TWO_TONE_CASES)
def test_two_tone_reads_the_lower_intercept(command_bench, monkeypatch, capsys, case):
    from benches import two_tone as bench
    intercepts = {f"two_tone{suffix}_{level}.raw": value
                  for suffix, values in TWO_TONE_CASES[case].items()
                  for level, value in zip((30, 25), values)}
    decks = []

    def two_tone_deck(**arguments):
        return f"{arguments['name']} {arguments['level']:g} {arguments['low_power']}"

    def intercept(t, y, tones, level, start, stop):
        assert t.endswith(f"_{-level:.0f}.raw")
        return intercepts[t]

    monkeypatch.setattr(bench, "two_tone_deck", two_tone_deck)
    monkeypatch.setattr(bench, "run_deck", lambda folder, name, text: decks.append(text) or "")
    monkeypatch.setattr(bench, "plot", lambda name, kind: FakeRun(name))
    monkeypatch.setattr(bench, "two_tone_iip3_dbm", intercept)
    bench.main()
    figures = printed_figures(capsys.readouterr().out)

    assert decks == ["two_tone_30 -30 False", "two_tone_25 -25 False",
                     "two_tone_lp_30 -30 True", "two_tone_lp_25 -25 True"]
    for suffix, (at_30, at_25) in TWO_TONE_CASES[case].items():
        assert figures[f"iip3{suffix}_30dbm_dbm"] == at_30
        assert figures[f"iip3{suffix}_25dbm_dbm"] == at_25
        assert figures[f"iip3{suffix}_dbm"] == min(at_30, at_25)
