"""Compression and two-tone IIP3 at 2.4 GHz in both modes, the cells against the fitted model."""

import argparse
import json
import math
import shlex
import sys
from pathlib import Path

import numpy as np

from benches.model import (MODES, OSDI, TONE, TONE_STOP, TONE_WINDOW, TWO_TONE_SETTLE,
                           TWO_TONE_WINDOW, TWO_TONES, emf_amplitude, fit_model, plot, simulate,
                           tone_name, tones_deck)
from benches.model import two_tone_deck as model_two_tone_deck
from benches.post import environment_file, printed_figures, report, run_folder
from measure import (RawFileError, crossing, dbm_from_peak, gain_db, greatest, iip3_dbm, least,
                     tone_amplitude)

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "build" / "linearity" / "linearity.txt"
FIGURE = ROOT / "doc" / "figures" / "linearity.png"

# The record keeps the 2 ps steps that the fit gave up for time.
TONE_STEP = 2e-12

# Low gain swings its outputs five times less, so its levels sit higher.
TONE_LEVELS_DBM = {"hg": (-30.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0),
                   "lg": (-30.0, -10.0, -6.0, -3.0, 0.0, 3.0, 6.0)}
TWO_TONE_LEVELS_DBM = {"hg": (-30.0, -25.0), "lg": (-20.0, -15.0)}

# bins of the window that no odd-order product of the two tones reaches
EMPTY_BINS = (2.38e9, 2.40e9, 2.42e9)


# runs

def two_tone_deck(mode, level, cells=None, card=None):
    return model_two_tone_deck(card=card, cells=cells, level=level,
                               name=f"{mode}_two_tone_{level_name(level)}",
                               control=["option xmu=0.4"] if cells is not None else [],
                               low_gain=mode == "lg")


def level_name(dbm):
    return f"{'m' if dbm < 0 else 'p'}{abs(dbm):.0f}"


def differential(folder, name):
    run = plot(folder, name, "Transient Analysis")
    return run.scale, run["v(outp)"] - run["v(outn)"]


# read-off

def compression(folder, mode, levels):
    """Gain at each level, and the input P1dB against the lowest level's gain."""
    gains = []
    for dbm in levels:
        t, v_diff = differential(folder, tone_name(mode, dbm))
        phasor = tone_amplitude(t, v_diff, TONE, TONE_STOP - TONE_WINDOW, TONE_STOP)
        gains.append(float(gain_db(phasor, emf_amplitude(dbm))))
    gains = np.array(gains)
    try:
        p1db = float(crossing(np.array(levels), gains, gains[0] - 1.0))
    except ValueError:
        p1db = math.nan
    return gains, p1db


def intermodulation(folder, mode, level):
    """Output powers of the tones, their IM3 products and the empty bins, in dBm."""
    t, v_diff = differential(folder, f"{mode}_two_tone_{level_name(level)}.raw")
    first, second = TWO_TONES
    spacing = second - first
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    freqs = {"first": first, "second": second, "lower": first - spacing,
             "upper": second + spacing}
    powers = {name: float(dbm_from_peak(abs(tone_amplitude(t, v_diff, freq, TWO_TONE_SETTLE,
                                                             stop))))
              for name, freq in freqs.items()}
    powers["floor"] = greatest({freq: float(dbm_from_peak(abs(tone_amplitude(
        t, v_diff, freq, TWO_TONE_SETTLE, stop)))) for freq in EMPTY_BINS})[0]
    return powers


def intercept(level, powers):
    """IIP3 of the worse side, and how far its product stands above the empty bins."""
    iip3 = least({"lower": iip3_dbm(level, powers["first"], powers["lower"]),
                  "upper": iip3_dbm(level, powers["second"], powers["upper"])})[0]
    margin = least({side: powers[side] for side in ("lower", "upper")})[0] - powers["floor"]
    return iip3, margin


def slope(levels, powers):
    """IM3 slope in dB/dB of the weaker product between two levels."""
    weaker = [least({side: item[side] for side in ("lower", "upper")})[0] for item in powers]
    return (weaker[1] - weaker[0]) / (levels[1] - levels[0])


def read_source(folder, source):
    """Every figure of one source (transistors or model) in both modes."""
    figures = {"curves": {}}
    for mode in MODES:
        levels = TONE_LEVELS_DBM[mode]
        gains, p1db = compression(folder, mode, levels)
        figures["curves"][mode] = {"levels": list(levels), "gains": gains.tolist()}
        figures[f"p1db_{mode}"] = p1db
        pairs = TWO_TONE_LEVELS_DBM[mode]
        powers = [intermodulation(folder, mode, level) for level in pairs]
        intercepts = [intercept(level, item) for level, item in zip(pairs, powers)]
        for level, (iip3, margin) in zip(pairs, intercepts):
            figures[f"iip3_{mode}_{level_name(level)}"] = iip3
            figures[f"im3_above_floor_{mode}_{level_name(level)}"] = margin
        figures[f"iip3_{mode}"] = intercepts[-1][0]
        figures[f"im3_slope_{mode}"] = slope(pairs, powers)
    for name, value in figures.items():
        if name == "curves":
            continue
        name = f"{name}_{source}" if source == "model" else name
        if math.isfinite(value):
            report(name, value)
        else:
            print(f"{name}: not compressed by 1 dB at the highest level", flush=True)
    return figures


# the bench

def main_bench():
    if not OSDI.is_file():
        sys.exit(f"{OSDI} is missing: run make first, which compiles the model")
    folder = run_folder()
    cells = (environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST"))

    print("fitting the model from the cells", flush=True)
    fitted = fit_model(folder, cells)
    card = fitted.parameters.card()
    (folder / "dholna_model.card").write_text(card + "\n")

    sources = {"transistors": {"cells": cells}, "model": {"card": card}}
    results = {}
    for source, where in sources.items():
        runs = folder / f"linearity_{source}"
        runs.mkdir(exist_ok=True)
        for mode in MODES:
            print(f"{source}, {mode}: one tone at {len(TONE_LEVELS_DBM[mode])} levels",
                  flush=True)
            simulate(runs, f"{mode}_tones",
                     tones_deck(mode, TONE_LEVELS_DBM[mode], step=TONE_STEP, **where))
            for level in TWO_TONE_LEVELS_DBM[mode]:
                print(f"{source}, {mode}: two tones of {level:g} dBm", flush=True)
                simulate(runs, f"{mode}_two_tone_{level_name(level)}",
                         two_tone_deck(mode, level, **where))
        try:
            results[source] = read_source(runs, source)
        except (RawFileError, KeyError, ValueError) as error:
            sys.exit(f"linearity, {source}: {error}")

    for mode in MODES:
        report(f"iip3_{mode}_error_db",
               results["model"][f"iip3_{mode}"] - results["transistors"][f"iip3_{mode}"])
    (folder / "linearity.json").write_text(json.dumps(results, indent=1))


# the record

def table(header, lines):
    widths = [max(len(header[column]), *(len(line[column]) for line in lines))
              for column in range(len(header))]
    return ["  ".join(text.rjust(width) for text, width in zip(line, widths)).rstrip()
            for line in [header, *lines]]


def number(value, digits=2):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def write_record(results, command, extra):
    first, second = TWO_TONES
    lines = [
        "dholna linearity at 2.4 GHz, extracted cells against the fitted model",
        "",
        f"command: {command}",
        "",
        "Input power is the available power of the 50 ohm source (per tone for two tones),",
        "and the output is v(outp) - v(outn) in the bench environment. P1dB is referred to",
        f"the gain at {TONE_LEVELS_DBM['hg'][0]:g} dBm. Two tones at {first / 1e9:g} and "
        f"{second / 1e9:g} GHz ({(second - first) / 1e6:g} MHz apart), read over",
        f"{TWO_TONE_WINDOW * 1e9:g} ns after {TWO_TONE_SETTLE * 1e9:g} ns, give IIP3 from the "
        "worse of the two IM3 products. The floor is the",
        "largest of the bins at 2.38, 2.40 and 2.42 GHz, which no odd-order product reaches.",
        "",
    ]
    for mode, title in (("hg", "High gain"), ("lg", "Low gain")):
        low, high = TWO_TONE_LEVELS_DBM[mode]
        rows = []
        for corner, figures in results.items():
            cells, model = figures["transistors"], figures["model"]
            rows.append((corner, number(cells[f"p1db_{mode}"]), number(model[f"p1db_{mode}"]),
                         number(cells[f"iip3_{mode}_{level_name(low)}"]),
                         number(cells[f"iip3_{mode}_{level_name(high)}"]),
                         number(model[f"iip3_{mode}"]),
                         number(model[f"iip3_{mode}"] - cells[f"iip3_{mode}"]),
                         number(cells[f"im3_slope_{mode}"]),
                         number(cells[f"im3_above_floor_{mode}_{level_name(low)}"], 0)))
        lines += [f"{title} (two tones of {low:g} and {high:g} dBm each)", ""]
        lines += table(("corner", "p1db_cells_dbm", "p1db_model_dbm",
                        f"iip3_cells_{level_name(low)}_dbm", f"iip3_cells_{level_name(high)}_dbm",
                        f"iip3_model_{level_name(high)}_dbm", "model_less_cells_db",
                        "im3_slope", "im3_above_floor_db"), rows)
        lines.append("")
    lines += extra
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines))


def draw(figures, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=100)
    axes.set_title(f"Single-tone gain at 2.4 GHz, {corner}", fontsize=10)
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, color="0.9")
    axes.set_axisbelow(True)
    for mode, color in (("hg", "tab:blue"), ("lg", "tab:orange")):
        for source, style in (("transistors", "o-"), ("model", "x--")):
            curve = figures[source]["curves"][mode]
            axes.plot(curve["levels"], curve["gains"], style, color=color, markersize=4,
                      linewidth=1.0, markerfacecolor="none",
                      label=f"{'high' if mode == 'hg' else 'low'} gain, "
                            f"{'extracted cells' if source == 'transistors' else 'model'}")
            p1db = figures[source][f"p1db_{mode}"]
            if math.isfinite(p1db):
                axes.axvline(p1db, color=color, linewidth=0.6,
                             linestyle=":" if source == "model" else "-")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(FIGURE, dpi=100)
    plt.close(figure)


def printed(path):
    """The figures that a command bench printed, from its command.log."""
    if not path.is_file():
        sys.exit(f"{path} is missing: the bench did not run there")
    return printed_figures(path.read_text())


def iip2_lines(nominal, samples):
    """The IIP2 record: nominal at tt and ss_hot, and the spread of the samples at tt."""
    lines = ["IIP2 at the differential output, high gain, two tones of -25 dBm at 1.0 and 1.4 GHz",
             "(sum product at 2.4 GHz, difference at 0.4 GHz), IIP2 = 2 Pin - (P_IM2 - G(f_IM2))",
             ""]
    rows = []
    for corner in ("tt", "ss_hot"):
        figures = printed(nominal / corner / "command.log")
        rows.append((f"{corner}, nominal", number(figures["iip2_sum_dbm"]),
                     number(figures["iip2_difference_dbm"]),
                     f"{number(figures['im2_sum_slope'])} / "
                     f"{number(figures['im2_difference_slope'])}"))
    folders = sorted(samples.glob("tt_sample_*"))
    if len(folders) != 30:
        sys.exit(f"{samples} holds {len(folders)} samples at tt, not 30")
    spread = {}
    for product in ("sum", "difference"):
        values = np.array([printed(folder / "command.log")[f"iip2_{product}_dbm"]
                           for folder in folders])
        spread[product] = (f"{values.min():.2f} to {values.max():.2f}, mean {values.mean():.2f},"
                           f" sigma {values.std(ddof=1):.2f}")
    lines += table(("run", "iip2_sum_dbm", "iip2_difference_dbm", "im2_slope_sum_difference"),
                   rows)
    lines += ["", f"30 mismatch samples at tt, sum: {spread['sum']} dBm",
              f"30 mismatch samples at tt, difference: {spread['difference']} dBm", ""]
    return lines


def main_record(runs, nominal, samples):
    results = {}
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        path = runs / corner / "linearity.json"
        if not path.is_file():
            sys.exit(f"{path} is missing: the linearity bench did not run at {corner}")
        results[corner] = json.loads(path.read_text())
    write_record(results, shlex.join([sys.executable, "-m", "benches.linearity", *sys.argv[1:]]),
                 iip2_lines(nominal, samples))
    draw(results["tt"], "tt")
    print(RECORD.read_text())
    print(f"{RECORD.relative_to(ROOT)}, {FIGURE.relative_to(ROOT)}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", nargs=3, type=Path, metavar=("LINEARITY", "IIP2", "SAMPLES"),
                        help="the folders of signoff sim whose corners make the record: the "
                             "linearity bench's, the nominal IIP2 runs' and the samples'")
    arguments = parser.parse_args()
    if arguments.record:
        main_record(*arguments.record)
    else:
        main_bench()
