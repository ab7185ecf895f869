"""Fit the Verilog-A model from the cells at this corner, then compare it with them."""

import math
import sys
from pathlib import Path

import numpy as np

from benches.post import environment_file, report, run_deck, run_folder, run_supply
from measure import (RawFileError, band_max, crossing, find_plot, gain_db, read_raw, s11_db,
                     settling_time, tone_amplitude, two_tone_iip3_dbm, value_at)
from model.fit import (ModelParameters, bias_time_constant, fit_cubic, fit_input, fit_path,
                       read_environment)

ROOT = Path(__file__).resolve().parent.parent
ENVIRONMENT = ROOT / "benches" / "environment.spice"
OSDI = ROOT / "build" / "model" / "dholna.osdi"

# The row compares the gain at 2.4 GHz, so the fit leaves out 2.3 to 2.5 GHz.
SWEEP = np.round(np.arange(0.4e9, 3.0e9 + 1, 0.1e9))
COMPARED = 2.4e9
LEFT_OUT = (2.25e9, 2.55e9)

TONE = 2.4e9
TONE_LEVELS_DBM = (-30.0, -24.0, -18.0)
TONE_STOP = 10e-9
TONE_WINDOW = 2.5e-9

EDGE = 50e-9
WAKE_STOP = 6.05e-6

TWO_TONES = (2.39e9, 2.41e9)
TWO_TONE_DBM = -25.0
TWO_TONE_SETTLE = 30e-9
TWO_TONE_WINDOW = 100e-9

COILS = ("i(v.xenv.xcoils.vid1)", "i(v.xenv.xcoils.vid2)")
OP_VECTORS = ("v(rfin)", "v(outp)", "v(outn)", "v(lp1)", "v(lp2)", "i(vdd)", *COILS)


def emf_amplitude(dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


# decks

DUT_TRANSISTORS = "xdut rfin outp outn lp1 lp2 en lg vdd 0 dholna"
DUT_MODEL = "ndut rfin outp outn lp1 lp2 en vdd 0 dholna_model"


def deck(title, sources, control, cells=None, card=None, vdd=None):
    """A bench deck around the transistors (cells = (header, netlist)) or the model (card)."""
    vdd = run_supply() if vdd is None else vdd
    lines = [f"* dholna model bench: {title}"]
    if cells is not None:
        header, netlist = cells
        lines += [f".include {header}", f".include {netlist}",
                  f".include {ROOT / 'circuits' / 'dholna.spice'}"]
    lines += [
        f".include {ENVIRONMENT}",
        "",
        f"vdd vdd 0 {vdd}",
        *sources,
        "vlg lgdrive 0 0",
        "xenv emf board rfin_env outp outn lp1 lp2 endrive en lgdrive lg vdd 0 environment",
        "vin rfin_env rfin 0",
        DUT_TRANSISTORS if cells is not None else DUT_MODEL,
    ]
    if card is not None:
        lines.append(card)
    lines += ["", ".control"]
    if cells is None:
        lines.append(f"pre_osdi {OSDI}")
    lines += ["set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def small_signal_deck(cells=None, card=None):
    sources = ["vs emf 0 dc 0 ac 1", f"ven endrive 0 {run_supply()}"]
    control = [
        "op",
        "write op.raw " + " ".join(OP_VECTORS),
        f"ac lin {len(SWEEP)} {SWEEP[0]:.6g} {SWEEP[-1]:.6g}",
        "write ac.raw v(rfin) v(outp) v(outn) v(board) i(vin)",
        "alter ven dc=0",
        "op",
        "write sleep.raw i(vdd)",
    ]
    return deck("operating point, sweep and sleep", sources, control, cells, card)


def tones_deck(cells):
    # The tone starts at zero. From a peak, the operating point would hold half
    # the peak at rfin as DC, and the move to a zero mean would pass Cc and hold
    # M2's gate off its bias for the 0.15 us of Rb Cc.
    sources = [f"vs emf 0 sin(0 1m {TONE:.6g})", f"ven endrive 0 {run_supply()}"]

    # Plain trapezoidal integration took 11 Newton iterations a point at ss_hot
    # (135 s of CPU), and gear as many at ss_cold (218 s). A little damping
    # (xmu 0.4 against 0.5) kept every corner near 20 to 30 s.
    control = ["option xmu=0.4"]
    for index, dbm in enumerate(TONE_LEVELS_DBM):
        control += [
            f"alter @vs[sin] = [ 0 {emf_amplitude(dbm):.6g} {TONE:.6g} 0 0 0 ]",
            f"tran 2p {TONE_STOP:.6g} 0 2p",
            f"write tone{index}.raw v(rfin) v(outp) v(outn)",
        ]
    return deck("one tone at three levels", sources, control, cells)


def wake_deck(cells=None, card=None):
    sources = ["vs emf 0 0", f"ven endrive 0 pulse(0 {run_supply()} {EDGE:.6g} 0.2n 0.2n 1 2)"]
    control = [f"tran 1n {WAKE_STOP:.6g} 0 5n", "write wake.raw v(en) " + " ".join(COILS)]
    return deck("enable edge", sources, control, cells, card)


def two_tone_deck(card=None, cells=None, level=TWO_TONE_DBM, name="two_tone", control=()):
    amplitude = emf_amplitude(level)
    first, second = TWO_TONES

    # The tones start at zero. From a peak, the operating point would hold the peak
    # EMF as DC, and the choke current that leaves takes tens of ns to decay.
    sources = [f"vs1 emf mid sin(0 {amplitude:.6g} {first:.6g})",
               f"vs2 mid 0 sin(0 {amplitude:.6g} {second:.6g})",
               f"ven endrive 0 {run_supply()}"]
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    control = [*control, f"tran 2p {stop:.6g} 0 2p",
               f"write {name}.raw v(rfin) v(outp) v(outn)"]
    return deck(f"two tones of {level:g} dBm each", sources, control, cells, card)


# runs

def simulate(folder, name, text):
    failure = run_deck(folder, name, text)
    if failure:
        sys.exit(failure)


def plot(folder, name, kind):
    return find_plot(read_raw(folder / name), kind)


def operating_point(folder):
    run = plot(folder, "op.raw", "Operating Point")
    sleep = plot(folder, "sleep.raw", "Operating Point")
    value = {name: float(np.real(run[name][0])) for name in OP_VECTORS}
    return value, -float(np.real(sleep["i(vdd)"][0]))


def sweep(folder):
    run = plot(folder, "ac.raw", "AC Analysis")
    freq = run.scale
    if len(freq) != len(SWEEP) or np.max(np.abs(freq - SWEEP)) > 1.0:
        sys.exit("the ac sweep is not the one asked for")
    return run


def drain_settling(folder):
    """Settling of both drain currents after the edge, to the mean of their last microsecond."""
    run = plot(folder, "wake.raw", "Transient Analysis")
    t = run.scale
    edge = crossing(t, run["v(en)"], run_supply() / 2)
    return [settling_time(t, run[coil], edge) for coil in COILS]


def tone_gains(folder):
    """Peak amplitude at rfin and each path's gain from rfin, at each level."""
    amplitudes, gains_p, gains_n = [], [], []
    for index in range(len(TONE_LEVELS_DBM)):
        run = plot(folder, f"tone{index}.raw", "Transient Analysis")
        t = run.scale
        phasor = {name: tone_amplitude(t, run[name], TONE, TONE_STOP - TONE_WINDOW, TONE_STOP)
                  for name in ("v(rfin)", "v(outp)", "v(outn)")}
        amplitudes.append(abs(phasor["v(rfin)"]))
        gains_p.append(abs(phasor["v(outp)"] / phasor["v(rfin)"]))
        gains_n.append(abs(phasor["v(outn)"] / phasor["v(rfin)"]))
    return np.array(amplitudes), np.array(gains_p), np.array(gains_n)


def small_signal_figures(run):
    freq = run.scale
    gain = gain_db(run["v(outp)"] - run["v(outn)"], 1.0)
    s11 = s11_db(run["v(board)"], 1.0)
    return value_at(freq, gain, COMPARED), band_max(freq, s11, 0.4e9, 2.5e9)[0]


def two_tone_iip3(folder):
    run = plot(folder, "two_tone.raw", "Transient Analysis")
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    return two_tone_iip3_dbm(run.scale, run["v(outp)"] - run["v(outn)"], TWO_TONES,
                             TWO_TONE_DBM, TWO_TONE_SETTLE, stop)


# fit

def fit(op, sleep_current, run, settling, tones):
    environment = read_environment(ENVIRONMENT)
    freq = run.scale
    used = (freq < LEFT_OUT[0]) | (freq > LEFT_OUT[1])
    v_in = run["v(rfin)"][used]

    rload_p = (op["v(lp1)"] - op["v(outp)"]) / op[COILS[0]]
    rload_n = (op["v(lp2)"] - op["v(outn)"]) / op[COILS[1]]
    path_p = fit_path(freq[used], run["v(outp)"][used] / v_in, rload_p, environment.coil_p_h,
                      environment.coil_p_ohm, environment.mixer_p_f)
    path_n = fit_path(freq[used], run["v(outn)"][used] / v_in, rload_n, environment.coil_n_h,
                      environment.coil_n_ohm, environment.mixer_n_f, sign=-1)
    inlet = fit_input(freq[used], run["i(vin)"][used] / v_in, path_p.gm, path_p.tau)

    amplitudes, gains_p, gains_n = tones
    cubic_p = fit_cubic(amplitudes, gains_p, TONE, path_p.tau)
    cubic_n = fit_cubic(amplitudes, gains_n, TONE, path_n.tau)

    drains = op[COILS[0]] + op[COILS[1]]
    parameters = ModelParameters(
        vin0=op["v(rfin)"], gx=inlet.gx, cin=inlet.cin,
        idrain_p=op[COILS[0]], gm_p=path_p.gm, tau_p=path_p.tau, c3_p=cubic_p.c3,
        rload_p=rload_p, cout_p=path_p.cout,
        idrain_n=op[COILS[1]], gm_n=path_n.gm, tau_n=path_n.tau, c3_n=cubic_n.c3,
        rload_n=rload_n, cout_n=path_n.cout,
        ibias=-op["i(vdd)"] - drains, isleep=sleep_current,
        tau_bias=bias_time_constant(max(settling)))
    residuals = {
        "fit_path_p_residual_db": path_p.residual_db,
        "fit_path_n_residual_db": path_n.residual_db,
        "fit_input_residual_pct": 100 * inlet.residual,
        "fit_cubic_p_residual_db": cubic_p.residual_db,
        "fit_cubic_n_residual_db": cubic_n.residual_db,
    }
    return parameters, residuals


def report_parameters(parameters):
    scales = {
        "vin0": ("vin0_mv", 1e3), "gx": ("gx_ms", 1e3), "cin": ("cin_ff", 1e15),
        "idrain_p": ("idrain_p_ma", 1e3), "gm_p": ("gm_p_ms", 1e3), "tau_p": ("tau_p_ps", 1e12),
        "c3_p": ("c3_p_per_v2", 1.0), "rload_p": ("rload_p_ohm", 1.0),
        "cout_p": ("cout_p_ff", 1e15),
        "idrain_n": ("idrain_n_ma", 1e3), "gm_n": ("gm_n_ms", 1e3), "tau_n": ("tau_n_ps", 1e12),
        "c3_n": ("c3_n_per_v2", 1.0), "rload_n": ("rload_n_ohm", 1.0),
        "cout_n": ("cout_n_ff", 1e15),
        "ibias": ("ibias_ma", 1e3), "isleep": ("isleep_ua", 1e6), "tau_bias": ("tau_bias_us", 1e6),
    }
    for field, (name, scale) in scales.items():
        report(name, scale * getattr(parameters, field))


def main():
    if not OSDI.is_file():
        sys.exit(f"{OSDI} is missing: run make first, which compiles the model")
    folder = run_folder()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")

    # transistor runs
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    cells = (header, netlist)
    simulate(transistors, "small_signal", small_signal_deck(cells))
    simulate(transistors, "wake", wake_deck(cells))
    simulate(transistors, "tones", tones_deck(cells))

    try:
        op, sleep_current = operating_point(transistors)
        run = sweep(transistors)
        settling = drain_settling(transistors)
        tones = tone_gains(transistors)
        parameters, residuals = fit(op, sleep_current, run, settling, tones)
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"model fit: {error}")

    report_parameters(parameters)
    for name, value in residuals.items():
        report(name, value)
    report("wakeup_i1_us", 1e6 * settling[0])
    report("wakeup_i2_us", 1e6 * settling[1])

    # the model, in the same bench environment
    card = parameters.card()
    (folder / "dholna_model.card").write_text(card + "\n")
    behavioural = folder / "model"
    behavioural.mkdir(exist_ok=True)
    simulate(behavioural, "small_signal", small_signal_deck(card=card))
    simulate(behavioural, "wake", wake_deck(card=card))
    simulate(behavioural, "two_tone", two_tone_deck(card))

    try:
        gain_transistors, s11_transistors = small_signal_figures(run)
        gain_model, s11_model = small_signal_figures(sweep(behavioural))
        model_settling = drain_settling(behavioural)
        iip3 = two_tone_iip3(behavioural)
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"model run: {error}")

    report("gain_transistors_db", gain_transistors)
    report("gain_model_db", gain_model)
    report("gain_error_db", gain_model - gain_transistors)
    report("s11_max_transistors_db", s11_transistors)
    report("s11_max_db", s11_model)
    report("model_wakeup_us", 1e6 * max(model_settling))
    report("iip3_dbm", iip3)


if __name__ == "__main__":
    main()
