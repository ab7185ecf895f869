"""IIP2 of the differential output from tones at 1.0 and 1.4 GHz, extracted cells, high gain."""

import sys

import numpy as np

from benches.model import deck, two_tone_deck
from benches.post import environment_file, plot, report, run_deck, run_folder, run_supply
from measure import (RawFileError, dbm_from_peak, gain_db, im2_frequencies, least,
                     tone_amplitude, two_tone_iip2_dbm)

TONES = (1.0e9, 1.4e9)
LEVELS_DBM = (-25.0, -31.0)
SETTLE = 30e-9
WINDOW = 10e-9
SWEEP = (241, 0.1e9, 2.5e9)

NODES = ("rfin", "outp", "outn")
SAVED = " ".join(f"v({node})" for node in NODES)

# Small-signal runs: the source, then unit currents standing in for each
# device's own IM2 (M1 from d1 to rfin, M2 from d2 to vss) and for IM2 current
# drawn from either output.
INJECTIONS = {
    "m1": "xdut.xcore.d1 rfin",
    "m2": "xdut.xcore.d2 0",
    "outp": "outp 0",
    "outn": "outn 0",
}


def tones_deck(cells, level, name):
    return two_tone_deck(cells=cells, level=level, name=name, control=["option xmu=0.4"],
                         tones=TONES, stop=SETTLE + WINDOW)


def small_signal_deck(cells):
    sources = ["vs emf 0 dc 0 ac 1", f"ven endrive 0 {run_supply()}"]
    sources += [f"iinj_{name} {nodes} dc 0 ac 0" for name, nodes in INJECTIONS.items()]
    points, start, stop = SWEEP
    sweep = f"ac lin {points} {start:.6g} {stop:.6g}"
    control = [sweep, f"write ac_source.raw {SAVED}", "alter @vs[acmag]=0"]
    previous = None
    for name in INJECTIONS:
        if previous:
            control.append(f"alter @iinj_{previous}[acmag]=0")
        control += [f"alter @iinj_{name}[acmag]=1", sweep, f"write ac_{name}.raw {SAVED}"]
        previous = name
    return deck("small signal from the source and from unit currents", sources, control, cells)


def phasors_at(run, freq):
    """Every saved node of an ac run at freq, as a vector in the order of NODES."""
    index = int(np.argmin(np.abs(run.scale - freq)))
    if abs(run.scale[index] - freq) > 1.0:
        raise ValueError(f"the ac sweep has no point at {freq:g} Hz")
    return np.array([run[f"v({node})"][index] for node in NODES])


def output_dbm(value):
    return float(dbm_from_peak(abs(value)))


def im2_terms(label, record, responses, product):
    """Split the differential IM2 at one product into the terms that could set it."""
    t = record.scale
    im2 = np.array([tone_amplitude(t, record[f"v({node})"], product, SETTLE, SETTLE + WINDOW)
                    for node in NODES])
    rfin, outp, outn = im2
    differential = outp - outn

    source = phasors_at(responses["source"], product)
    from_rfin = (source[1] - source[2]) / source[0]
    through_rfin = rfin * from_rfin

    # A common-mode current shared 1:2 like the devices cancels only while
    # Z(outp) = 2 Z(outn) at this frequency.
    z_p = phasors_at(responses["outp"], product)[1]
    z_n = phasors_at(responses["outn"], product)[2]
    common = (outp + outn) / 2
    mismatch = 2 * (z_p - 2 * z_n) / (z_p + 2 * z_n)

    # device currents that best explain the IM2 at the three pins
    columns = np.column_stack([phasors_at(responses["m1"], product),
                               phasors_at(responses["m2"], product)])
    currents, *_ = np.linalg.lstsq(columns, im2, rcond=None)
    residual = np.linalg.norm(columns @ currents - im2) / np.linalg.norm(im2)
    share_m1 = currents[0] * (columns[1, 0] - columns[2, 0])
    share_m2 = currents[1] * (columns[1, 1] - columns[2, 1])

    report(f"{label}_out_dbm", output_dbm(differential))
    report(f"{label}_rfin_dbm", output_dbm(rfin))
    report(f"{label}_through_rfin_dbm", output_dbm(through_rfin))
    report(f"{label}_direct_dbm", output_dbm(differential - through_rfin))
    report(f"{label}_common_dbm", output_dbm(common))
    report(f"{label}_path_mismatch_db", 20 * np.log10(abs(mismatch)))
    report(f"{label}_common_leak_dbm", output_dbm(common * mismatch))
    report(f"{label}_m1_current_ua", 1e6 * abs(currents[0]))
    report(f"{label}_m2_current_ua", 1e6 * abs(currents[1]))
    report(f"{label}_m1_share_dbm", output_dbm(share_m1))
    report(f"{label}_m2_share_dbm", output_dbm(share_m2))
    report(f"{label}_fit_residual_pct", 100 * residual)


def main():
    folder = run_folder()
    cells = (environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST"))
    total, difference = im2_frequencies(TONES)

    failure = run_deck(folder, "small_signal", small_signal_deck(cells))
    if failure:
        sys.exit(failure)
    try:
        responses = {name: plot(f"ac_{name}.raw", "AC Analysis")
                     for name in ("source", *INJECTIONS)}
        source = responses["source"]
        gains = [float(gain_db(phasors_at(source, product)[1] - phasors_at(source, product)[2],
                               1.0))
                 for product in (total, difference)]
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"small signal: {error}")
    report("gain_sum_db", gains[0])
    report("gain_difference_db", gains[1])

    levels = {}
    for level in LEVELS_DBM:
        name = f"tones_{-level:.0f}"
        failure = run_deck(folder, name, tones_deck(cells, level, name))
        if failure:
            sys.exit(failure)
        try:
            record = plot(f"{name}.raw", "Transient Analysis")
            differential = record["v(outp)"] - record["v(outn)"]
            intercepts = two_tone_iip2_dbm(record.scale, differential, TONES, level, *gains,
                                           SETTLE, SETTLE + WINDOW)
            products = [output_dbm(tone_amplitude(record.scale, differential, product, SETTLE,
                                                  SETTLE + WINDOW))
                        for product in (total, difference)]
            suffix = f"{-level:.0f}dbm"
            report(f"iip2_sum_{suffix}_dbm", intercepts[0])
            report(f"iip2_difference_{suffix}_dbm", intercepts[1])
            if level == LEVELS_DBM[0]:
                im2_terms("sum", record, responses, total)
                im2_terms("difference", record, responses, difference)
        except (RawFileError, KeyError, ValueError) as error:
            sys.exit(f"two tones of {level:g} dBm: {error}")
        levels[level] = (intercepts, products)

    # IM2 should fall 2 dB for each dB less input, well above the integrator's floor.
    (upper, lower) = LEVELS_DBM
    step = upper - lower
    for index, label in enumerate(("sum", "difference")):
        drop = levels[upper][1][index] - levels[lower][1][index]
        report(f"im2_{label}_drop_db", drop)
        report(f"im2_{label}_slope", drop / step)
    report("iip2_sum_dbm", levels[upper][0][0])
    report("iip2_difference_dbm", levels[upper][0][1])
    report("iip2_dbm", least({"sum": levels[upper][0][0],
                              "difference": levels[upper][0][1]})[0])


if __name__ == "__main__":
    main()
