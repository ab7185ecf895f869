"""Fit the Verilog-A model from the cells at this corner in both modes, then compare it with them."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches.post import environment_file, report, run_deck, run_folder, run_supply
from measure import (RawFileError, band_max, crossing, find_plot, gain_db, greatest, read_raw,
                     s11_db, settling_time, tone_amplitude, two_tone_iip3_dbm, value_at)
from model.fit import (FitError, ModelParameters, bias_time_constant, fit_cubic, fit_input,
                       fit_path, fit_square, fit_swing, load_impedance, read_environment)

ROOT = Path(__file__).resolve().parent.parent
ENVIRONMENT = ROOT / "benches" / "environment.spice"
OSDI = ROOT / "build" / "model" / "dholna.osdi"

# The row compares the gain at 2.4 GHz, so the fit leaves out 2.3 to 2.5 GHz.
SWEEP = np.round(np.arange(0.4e9, 3.0e9 + 1, 0.1e9))
COMPARED = 2.4e9
LEFT_OUT = (2.25e9, 2.55e9)

# The small levels give each mode's square and cubic terms, the large ones the output swing.
TONE = 2.4e9
SMALL_LEVELS_DBM = (-30.0, -24.0, -18.0)
LARGE_LEVELS_DBM = (-12.0, -6.0)
TONE_STOP = 10e-9
TONE_STEP = 4e-12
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

DUT_TRANSISTORS = "xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna"
DUT_MODEL = "ndut rfin outp outn lp1 lp2 en lg vdd 0 dholna_model"
MODES = ("hg", "lg")


def deck(title, sources, control, cells=None, card=None, vdd=None, low_gain=False,
         low_power=False):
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
        f"vlg lgdrive 0 {vdd if low_gain else 0}",
        f"vlp lpdrive 0 {vdd if low_power else 0}",
        "xenv emf board rfin_env outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment",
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
    vdd = run_supply()
    sweep = f"ac lin {len(SWEEP)} {SWEEP[0]:.6g} {SWEEP[-1]:.6g}"
    sources = ["vs emf 0 dc 0 ac 1", f"ven endrive 0 {vdd}"]
    control = [
        "op",
        "write op.raw " + " ".join(OP_VECTORS),
        sweep,
        "write ac.raw v(rfin) v(outp) v(outn) v(board) i(vin)",
        "alter ven dc=0",
        "op",
        "write sleep.raw i(vdd)",
        f"alter ven dc={vdd}",
        f"alter vlg dc={vdd}",
        "op",
        "write op_lg.raw " + " ".join(OP_VECTORS),
        sweep,
        "write ac_lg.raw v(rfin) v(outp) v(outn) v(board) i(vin)",
    ]
    return deck("operating point, sweep and sleep, then the sweep in low gain", sources, control,
                cells, card)


def tones_deck(mode, levels, cells=None, card=None, step=TONE_STEP):
    # The tone starts at zero. From a peak, the operating point would hold half
    # the peak at rfin as DC, and the move to a zero mean would pass Cc and hold
    # M2's gate off its bias for the 0.15 us of Rb Cc.
    sources = [f"vs emf 0 sin(0 1m {TONE:.6g})", f"ven endrive 0 {run_supply()}"]

    # Plain trapezoidal integration took 11 Newton iterations a point at ss_hot
    # (135 s of CPU), and gear as many at ss_cold (218 s). A little damping
    # (xmu 0.4 against 0.5) kept every corner near 20 to 30 s. Steps of 4 ps
    # instead of 2 ps move the cubic terms by 0.2 % and the harmonic by 0.6 % at
    # tt, for a third less time.
    control = ["option xmu=0.4"] if cells is not None else []
    for dbm in levels:
        control += [
            f"alter @vs[sin] = [ 0 {emf_amplitude(dbm):.6g} {TONE:.6g} 0 0 0 ]",
            f"tran {step:.6g} {TONE_STOP:.6g} 0 {step:.6g}",
            f"write {tone_name(mode, dbm)} v(rfin) v(outp) v(outn)",
        ]
    return deck(f"one tone at {len(levels)} levels, {mode}", sources, control, cells, card,
                low_gain=mode == "lg")


def tone_name(mode, dbm):
    return f"tone_{mode}_{-dbm:.0f}.raw"


def wake_deck(cells=None, card=None):
    sources = ["vs emf 0 0", f"ven endrive 0 pulse(0 {run_supply()} {EDGE:.6g} 0.2n 0.2n 1 2)"]
    control = [f"tran 1n {WAKE_STOP:.6g} 0 5n", "write wake.raw v(en) " + " ".join(COILS)]
    return deck("enable edge", sources, control, cells, card)


def two_tone_deck(card=None, cells=None, level=TWO_TONE_DBM, name="two_tone", control=(),
                  low_gain=False, tones=TWO_TONES, stop=TWO_TONE_SETTLE + TWO_TONE_WINDOW,
                  low_power=False):
    amplitude = emf_amplitude(level)
    first, second = tones

    # The tones start at zero. From a peak, the operating point would hold the peak
    # EMF as DC, and the choke current that leaves takes tens of ns to decay.
    sources = [f"vs1 emf mid sin(0 {amplitude:.6g} {first:.6g})",
               f"vs2 mid 0 sin(0 {amplitude:.6g} {second:.6g})",
               f"ven endrive 0 {run_supply()}"]
    control = [*control, f"tran 2p {stop:.6g} 0 2p",
               f"write {name}.raw v(rfin) v(outp) v(outn)"]
    return deck(f"two tones of {level:g} dBm each", sources, control, cells, card,
                low_gain=low_gain, low_power=low_power)


# runs

def simulate(folder, name, text):
    failure = run_deck(folder, name, text)
    if failure:
        sys.exit(failure)


def simulate_at_once(folder, decks):
    """Run independent decks (name to text) at once, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        failures = [failure for failure in
                    pool.map(lambda item: run_deck(folder, *item), decks.items()) if failure]
    if failures:
        sys.exit("\n".join(failures))


def plot(folder, name, kind):
    return find_plot(read_raw(folder / name), kind)


def operating_point(folder, name="op.raw"):
    run = plot(folder, name, "Operating Point")
    return {vector: float(np.real(run[vector][0])) for vector in OP_VECTORS}


def sleep_current(folder):
    return -float(np.real(plot(folder, "sleep.raw", "Operating Point")["i(vdd)"][0]))


def sweep(folder, name="ac.raw"):
    run = plot(folder, name, "AC Analysis")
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


@dataclass
class Tones:
    """Phasors of one mode's tone runs: rfin, outp and outn at the tone and its harmonic."""

    levels: tuple
    fundamental: dict = field(default_factory=dict)
    harmonic: dict = field(default_factory=dict)

    def gains(self, output):
        return np.abs(self.fundamental[output] / self.fundamental["v(rfin)"])


def tone_phasors(folder, mode, levels):
    runs = [plot(folder, tone_name(mode, dbm), "Transient Analysis") for dbm in levels]

    def phasors(name, harmonic):
        return np.array([tone_amplitude(run.scale, run[name], harmonic * TONE,
                                        TONE_STOP - TONE_WINDOW, TONE_STOP) for run in runs])

    names = ("v(rfin)", "v(outp)", "v(outn)")
    return Tones(tuple(levels), {name: phasors(name, 1) for name in names},
                 {name: phasors(name, 2) for name in names})


def small_signal_figures(run):
    freq = run.scale
    gain = gain_db(run["v(outp)"] - run["v(outn)"], 1.0)
    s11 = s11_db(run["v(board)"], 1.0)
    return value_at(freq, gain, COMPARED), band_max(freq, s11, 0.4e9, 2.5e9)[0]


def two_tone_iip3(folder, name="two_tone"):
    run = plot(folder, f"{name}.raw", "Transient Analysis")
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    return two_tone_iip3_dbm(run.scale, run["v(outp)"] - run["v(outn)"], TWO_TONES,
                             TWO_TONE_DBM, TWO_TONE_SETTLE, stop)


# fit

@dataclass
class Load:
    """One output's load, as seen in the operating point and the bench environment."""

    output: str
    sign: int
    rload: float
    coil_h: float
    coil_ohm: float
    mixer_f: float

    def impedance(self, freq, cout):
        return load_impedance(freq, self.rload, cout, self.coil_h, self.coil_ohm, self.mixer_f)


def loads_of(op, environment):
    rload_p = (op["v(lp1)"] - op["v(outp)"]) / op[COILS[0]]
    rload_n = (op["v(lp2)"] - op["v(outn)"]) / op[COILS[1]]
    return (Load("v(outp)", 1, rload_p, environment.coil_p_h, environment.coil_p_ohm,
                 environment.mixer_p_f),
            Load("v(outn)", -1, rload_n, environment.coil_n_h, environment.coil_n_ohm,
                 environment.mixer_n_f))


def fit_small_signal(op, sleep, runs, settling):
    """Linear parameters of both modes; runs maps each mode to its ac sweep."""
    environment = read_environment(ENVIRONMENT)
    path_p, path_n = loads_of(op, environment)
    values, residuals = {}, {}
    for mode, run in runs.items():
        freq = run.scale
        used = (freq < LEFT_OUT[0]) | (freq > LEFT_OUT[1])
        v_in = run["v(rfin)"][used]
        for suffix, path in (("p", path_p), ("n", path_n)):
            fitted = fit_path(freq[used], run[path.output][used] / v_in, path.rload,
                              path.coil_h, path.coil_ohm, path.mixer_f, sign=path.sign)
            residuals[f"fit_path_{suffix}_{mode}_residual_db"] = fitted.residual_db
            if mode == "hg":
                values.update({f"gm_{suffix}": fitted.gm, f"tau_{suffix}": fitted.tau,
                               f"cout_{suffix}": fitted.cout})
            else:
                values.update({f"share_{suffix}": fitted.gm / values[f"gm_{suffix}"],
                               f"tau_{suffix}_lg": fitted.tau,
                               f"cout_{suffix}_lg": fitted.cout})
        if mode == "hg":
            inlet = fit_input(freq[used], run["i(vin)"][used] / v_in, values["gm_p"],
                              values["tau_p"])
            residuals["fit_input_residual_pct"] = 100 * inlet.residual

    if not (0 < values["share_p"] <= 1 and 0 < values["share_n"] <= 1):
        raise FitError(f"the low-gain shares {values['share_p']:.3g} and "
                       f"{values['share_n']:.3g} are not fractions")
    drains = op[COILS[0]] + op[COILS[1]]
    parameters = ModelParameters(
        vin0=op["v(rfin)"], gx=inlet.gx, cin=inlet.cin,
        idrain_p=op[COILS[0]], gm_p=values["gm_p"], tau_p=values["tau_p"], c3_p=0.0,
        rload_p=path_p.rload, cout_p=values["cout_p"],
        idrain_n=op[COILS[1]], gm_n=values["gm_n"], tau_n=values["tau_n"], c3_n=0.0,
        rload_n=path_n.rload, cout_n=values["cout_n"],
        ibias=-op["i(vdd)"] - drains, isleep=sleep,
        tau_bias=bias_time_constant(greatest(dict(zip(COILS, settling)))[0]),
        share_p=values["share_p"], tau_p_lg=values["tau_p_lg"], cout_p_lg=values["cout_p_lg"],
        share_n=values["share_n"], tau_n_lg=values["tau_n_lg"], cout_n_lg=values["cout_n_lg"],
        vout0_p=op["v(outp)"], vout0_n=op["v(outn)"])
    return parameters, (path_p, path_n), residuals


def fit_nonlinear(parameters, loads, tones):
    """Cubic terms of each path in each mode, and its square term and square-law
    charge from the high-gain runs, at the small levels."""
    residuals = {}
    for mode, modal in tones.items():
        lg = "_lg" if mode == "lg" else ""
        for suffix, path in zip(("p", "n"), loads):
            tau = getattr(parameters, f"tau_{suffix}{lg}")
            cubic = fit_cubic(np.abs(modal.fundamental["v(rfin)"]), modal.gains(path.output),
                              TONE, tau)
            setattr(parameters, f"c3_{suffix}{lg}", cubic.c3)
            residuals[f"fit_cubic_{suffix}_{mode}_residual_db"] = cubic.residual_db
            if mode == "hg":
                load = path.impedance(2 * TONE, getattr(parameters, f"cout_{suffix}"))
                square = fit_square(TONE, modal.fundamental["v(rfin)"],
                                    modal.harmonic["v(rfin)"], modal.harmonic[path.output],
                                    getattr(parameters, f"gm_{suffix}"), tau, load,
                                    sign=path.sign)
                setattr(parameters, f"c2_{suffix}", square.c2)
                setattr(parameters, f"q2_{suffix}", square.q2)
                residuals[f"fit_square_{suffix}_spread_pct"] = 100 * square.spread
    return residuals


def fit_cubic_through_model(parameters, loads, tones, folder, passes=2):
    """Cubic terms that give the transistors' compression in the model itself.

    The square terms compress the model too, through the harmonic and the DC
    shift that they leave on rfin, so each pass runs the model at the small
    levels, reads its compression as a cubic, and moves c3 by what is missing.
    """
    residuals = {}
    trials = folder / "cubic"
    trials.mkdir(parents=True, exist_ok=True)
    for mode, modal in tones.items():
        lg = "_lg" if mode == "lg" else ""
        taus = {suffix: getattr(parameters, f"tau_{suffix}{lg}") for suffix in ("p", "n")}
        wanted = {suffix: fit_cubic(np.abs(modal.fundamental["v(rfin)"]),
                                    modal.gains(path.output), TONE, taus[suffix]).c3
                  for suffix, path in zip(("p", "n"), loads)}
        for _ in range(passes):
            simulate_deck(trials, f"tones_{mode}", tones_deck(mode, modal.levels,
                                                               card=parameters.card()))
            model = tone_phasors(trials, mode, modal.levels)
            for suffix, path in zip(("p", "n"), loads):
                seen = fit_cubic(np.abs(model.fundamental["v(rfin)"]), model.gains(path.output),
                                 TONE, taus[suffix]).c3
                name = f"c3_{suffix}{lg}"
                setattr(parameters, name, getattr(parameters, name) + wanted[suffix] - seen)
                residuals[f"fit_cubic_{suffix}_{mode}_model_error_pct"] = (
                    100 * abs(seen - wanted[suffix]) / abs(wanted[suffix]))
    return residuals


def fit_output_swing(parameters, loads, large, folder):
    """Floor and knee of each output, so that the model's path gains at the large
    levels in high gain meet the transistors'. Each trial is a run of the model."""
    residuals = {}
    trials = folder / "swing"
    trials.mkdir(parents=True, exist_ok=True)
    for suffix, path in zip(("p", "n"), loads):
        target = 20 * np.log10(large.gains(path.output))

        def simulate(vfloor, vknee):
            setattr(parameters, f"vfloor_{suffix}", vfloor)
            setattr(parameters, f"vknee_{suffix}", vknee)
            simulate_deck(trials, "tones", tones_deck("hg", large.levels,
                                                       card=parameters.card()))
            tones = tone_phasors(trials, "hg", large.levels)
            return 20 * np.log10(tones.gains(path.output))

        vout0 = getattr(parameters, f"vout0_{suffix}")
        swing = fit_swing(simulate, target, vout0)
        setattr(parameters, f"vfloor_{suffix}", swing.vfloor)
        setattr(parameters, f"vknee_{suffix}", swing.vknee)
        residuals[f"fit_swing_{suffix}_residual_db"] = swing.residual_db
    return residuals


def simulate_deck(folder, name, text):
    failure = run_deck(folder, name, text)
    if failure:
        raise FitError(failure)


def report_parameters(parameters):
    scales = {
        "vin0": ("vin0_mv", 1e3), "gx": ("gx_ms", 1e3), "cin": ("cin_ff", 1e15),
        "idrain_p": ("idrain_p_ma", 1e3), "gm_p": ("gm_p_ms", 1e3), "tau_p": ("tau_p_ps", 1e12),
        "c2_p": ("c2_p_per_v", 1.0), "q2_p": ("q2_p_fc_per_v2", 1e15),
        "c3_p": ("c3_p_per_v2", 1.0),
        "rload_p": ("rload_p_ohm", 1.0), "cout_p": ("cout_p_ff", 1e15),
        "idrain_n": ("idrain_n_ma", 1e3), "gm_n": ("gm_n_ms", 1e3), "tau_n": ("tau_n_ps", 1e12),
        "c2_n": ("c2_n_per_v", 1.0), "q2_n": ("q2_n_fc_per_v2", 1e15),
        "c3_n": ("c3_n_per_v2", 1.0),
        "rload_n": ("rload_n_ohm", 1.0), "cout_n": ("cout_n_ff", 1e15),
        "share_p": ("share_p", 1.0), "tau_p_lg": ("tau_p_lg_ps", 1e12),
        "cout_p_lg": ("cout_p_lg_ff", 1e15), "c3_p_lg": ("c3_p_lg_per_v2", 1.0),
        "share_n": ("share_n", 1.0), "tau_n_lg": ("tau_n_lg_ps", 1e12),
        "cout_n_lg": ("cout_n_lg_ff", 1e15), "c3_n_lg": ("c3_n_lg_per_v2", 1.0),
        "vout0_p": ("vout0_p_v", 1.0), "vfloor_p": ("vfloor_p_v", 1.0),
        "vknee_p": ("vknee_p_mv", 1e3),
        "vout0_n": ("vout0_n_v", 1.0), "vfloor_n": ("vfloor_n_v", 1.0),
        "vknee_n": ("vknee_n_mv", 1e3),
        "ibias": ("ibias_ma", 1e3), "isleep": ("isleep_ua", 1e6), "tau_bias": ("tau_bias_us", 1e6),
    }
    for field_name, (name, scale) in scales.items():
        report(name, scale * getattr(parameters, field_name))


@dataclass
class Fitted:
    """A card fitted from the cells, with the transistor runs it came from."""

    parameters: ModelParameters
    residuals: dict
    settling: list
    runs: dict


def fit_model(folder, cells):
    """Run the transistors in folder/transistors and fit the model's card from them."""
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)

    # The decks are independent, so they run at once, one ngspice thread each. The
    # bench then takes as long as its longest deck (about a minute) instead of the
    # sum (about four), which keeps the sign-off within its time.
    decks = {"small_signal": small_signal_deck(cells), "wake": wake_deck(cells),
             "tones_hg_small": tones_deck("hg", SMALL_LEVELS_DBM, cells),
             "tones_hg_large": tones_deck("hg", LARGE_LEVELS_DBM, cells),
             "tones_lg": tones_deck("lg", SMALL_LEVELS_DBM, cells)}
    simulate_at_once(transistors, decks)
    return fit_from_runs(folder)


def fit_from_runs(folder):
    transistors = folder / "transistors"
    try:
        op = operating_point(transistors)
        runs = {"hg": sweep(transistors), "lg": sweep(transistors, "ac_lg.raw")}
        settling = drain_settling(transistors)
        parameters, loads, residuals = fit_small_signal(op, sleep_current(transistors), runs,
                                                        settling)
        tones = {mode: tone_phasors(transistors, mode, SMALL_LEVELS_DBM) for mode in MODES}
        residuals.update(fit_nonlinear(parameters, loads, tones))
        residuals.update(fit_cubic_through_model(parameters, loads, tones, folder / "model"))
        large = tone_phasors(transistors, "hg", LARGE_LEVELS_DBM)
        residuals.update(fit_output_swing(parameters, loads, large, folder / "model"))
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"model fit: {error}")
    return Fitted(parameters, residuals, settling, runs)


def main():
    if not OSDI.is_file():
        sys.exit(f"{OSDI} is missing: run make first, which compiles the model")
    folder = run_folder()
    cells = (environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST"))
    fitted = fit_model(folder, cells)
    parameters, residuals, settling, runs = (fitted.parameters, fitted.residuals,
                                             fitted.settling, fitted.runs)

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
    simulate(behavioural, "two_tone_lg", two_tone_deck(card, name="two_tone_lg", low_gain=True))

    try:
        figures = {}
        for mode, name in (("hg", "ac.raw"), ("lg", "ac_lg.raw")):
            figures[mode, "transistors"] = small_signal_figures(runs[mode])
            figures[mode, "model"] = small_signal_figures(sweep(behavioural, name))
        model_settling = drain_settling(behavioural)
        iip3 = two_tone_iip3(behavioural)
        iip3_lg = two_tone_iip3(behavioural, "two_tone_lg")
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"model run: {error}")

    # the model's S11 is judged on its linear part, by the model_match bench
    for mode, suffix in (("hg", ""), ("lg", "_lg")):
        gain_transistors = figures[mode, "transistors"][0]
        gain_model = figures[mode, "model"][0]
        report(f"gain{suffix}_transistors_db", gain_transistors)
        report(f"gain{suffix}_model_db", gain_model)
        report(f"gain{suffix}_error_db", gain_model - gain_transistors)

    report("model_wakeup_us", 1e6 * greatest(dict(zip(COILS, model_settling)))[0])
    report("iip3_dbm", iip3)
    report("iip3_lg_dbm", iip3_lg)


if __name__ == "__main__":
    main()
