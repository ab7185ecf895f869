"""Compression and two-tone intermodulation of the fitted model at the typical corner."""

import argparse
import math
import shlex
import shutil
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.model import OSDI, deck, emf_amplitude
from benches.post import run_deck
from measure import (RawFileError, crossing, dbm_from_peak, find_plot, gain_db, iip3_dbm,
                     read_raw, tone_amplitude, two_tone_iip3_dbm)

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CARD = ROOT / "build/signoff/dholna.sim.model/spec/model/tt/dholna_model.card"
LIMITS = ROOT / "signoff/dholna.limits.toml"
CORNER = "tt"
OUT = ROOT / "build/linearity"
FIGURE = ROOT / "doc/figures/linearity.png"

# one tone, stopped once the gain has dropped by COMPRESSION_STOP_DB
TONE = 2.4e9
TONE_LEVELS_DBM = np.arange(-40.0, 10.5, 1.0)
TONE_SETTLE = 30e-9
TONE_WINDOW = 10e-9
COMPRESSION_STOP_DB = 3.0

# two tones and their third-order products, each side
TWO_TONES = (2.39e9, 2.41e9)
SIDES = {"lower": (2.39e9, 2.37e9), "upper": (2.41e9, 2.43e9)}
TWO_TONE_LEVELS_DBM = np.arange(-40.0, -4.5, 1.0)
TWO_TONE_SETTLE = 30e-9
TWO_TONE_WINDOW = 100e-9

# An IM3 slope off by 0.1 moves the intercept by about 2 dB over the 40 dB it is
# extrapolated here, so the fit is refused beyond that.
FIT_RANGE_DBM = (-40.0, -25.0)
FUNDAMENTAL_SLOPE_TOLERANCE = 0.05
INTERMOD_SLOPE_TOLERANCE = 0.1
FLAT_DB = 0.5

# transistor points for comparison, on the cells that the card was fitted from
CHECK_TWO_TONE_DBM = -25.0
CHECK_SMALL_DBM = -40.0

MAX_STEP = 2e-12
SIZE = (6.0, 3.8)
DPI = 100


def shown(path):
    path = Path(path).absolute()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corner_supply():
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return float(corners[CORNER]["vdd"])


# runs

def transient(folder, name):
    run = find_plot(read_raw(folder / f"{name}.raw"), "Transient Analysis")
    return run.scale, run["v(outp)"] - run["v(outn)"]


def control(name, stop):
    return [f"tran {MAX_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
            f"write {name}.raw v(outp) v(outn)"]


@dataclass
class ToneLevel:
    input_dbm: float
    output_dbm: float = math.nan
    gain_db: float = math.nan
    failure: str = ""


@dataclass
class TwoToneLevel:
    input_dbm: float
    output_dbm: dict = field(default_factory=dict)
    iip3_dbm: float = math.nan
    failure: str = ""


def one_tone(folder, card, vdd, level, cells=None):
    name = f"{'transistors_' if cells else ''}tone_{level:+.0f}dbm"
    amplitude = emf_amplitude(level)
    stop = TONE_SETTLE + TONE_WINDOW

    sources = [f"vs emf 0 sin(0 {amplitude:.6g} {TONE:.6g})", f"ven endrive 0 {vdd}"]
    row = ToneLevel(level)
    row.failure = run_deck(folder, name, deck(f"one tone, {level:g} dBm", sources,
                                             control(name, stop), cells, card, vdd))
    if row.failure:
        return row
    try:
        t, v_diff = transient(folder, name)
        phasor = tone_amplitude(t, v_diff, TONE, TONE_SETTLE, stop)
        row.output_dbm = float(dbm_from_peak(abs(phasor)))
        row.gain_db = float(gain_db(phasor, amplitude))
    except (RawFileError, KeyError, ValueError) as error:
        row.failure = f"{name}: {error}"
    return row


def two_tones(folder, card, vdd, level, cells=None):
    name = f"{'transistors_' if cells else ''}two_tone_{level:+.0f}dbm"
    amplitude = emf_amplitude(level)
    first, second = TWO_TONES
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW

    # The tones start at zero. From a peak the operating point holds the peak EMF as DC,
    # and after 30 ns the choke current this leaves still lifts the IM3 at -40 dBm by 1 dB.
    sources = [f"vs1 emf mid sin(0 {amplitude:.6g} {first:.6g})",
               f"vs2 mid 0 sin(0 {amplitude:.6g} {second:.6g})",
               f"ven endrive 0 {vdd}"]
    row = TwoToneLevel(level)
    row.failure = run_deck(folder, name, deck(f"two tones, {level:g} dBm each", sources,
                                             control(name, stop), cells, card, vdd))
    if row.failure:
        return row
    try:
        t, v_diff = transient(folder, name)
        for fundamental, product in SIDES.values():
            for freq in (fundamental, product):
                phasor = tone_amplitude(t, v_diff, freq, TWO_TONE_SETTLE, stop)
                row.output_dbm[freq] = float(dbm_from_peak(abs(phasor)))
        row.iip3_dbm = two_tone_iip3_dbm(t, v_diff, TWO_TONES, level, TWO_TONE_SETTLE, stop)
    except (RawFileError, KeyError, ValueError) as error:
        row.failure = f"{name}: {error}"
    return row


def compression_sweep(folder, card, vdd):
    rows = []
    for level in TONE_LEVELS_DBM:
        row = one_tone(folder, card, vdd, float(level))
        rows.append(row)
        print(f"one tone {level:+5.0f} dBm: " + (row.failure or f"gain {row.gain_db:.3f} dB"),
              flush=True)
        small_signal = rows[0].gain_db
        if not row.failure and small_signal - row.gain_db >= COMPRESSION_STOP_DB:
            break
    return rows


def intermod_sweep(folder, card, vdd):
    rows = []
    for level in TWO_TONE_LEVELS_DBM:
        row = two_tones(folder, card, vdd, float(level))
        rows.append(row)
        print(f"two tones {level:+5.0f} dBm: " + (row.failure or f"IIP3 {row.iip3_dbm:.2f} dBm"),
              flush=True)
    return rows


# read-off

@dataclass
class Intercept:
    side: str
    fundamental_slope: float
    intermod_slope: float
    fundamental_offset: float
    intermod_offset: float

    @property
    def iip3_dbm(self):
        return (self.fundamental_offset - self.intermod_offset) / 2

    @property
    def oip3_dbm(self):
        return self.iip3_dbm + self.fundamental_offset


def read_compression(rows, figures, failures):
    good = [row for row in rows if not row.failure]
    if not good or rows[0].failure:
        failures.append("no small-signal gain: the lowest single-tone level did not run")
        return
    small_signal = rows[0].gain_db
    figures["gain_db"] = small_signal
    levels = np.array([row.input_dbm for row in good])
    gains = np.array([row.gain_db for row in good])
    try:
        figures["p1db_dbm"] = crossing(levels, gains, small_signal - 1.0)
    except ValueError:
        failures.append(f"no 1 dB compression up to {levels[-1]:g} dBm "
                        f"(least gain {gains.min():.3f} dB against {small_signal:.3f} dB)")
        return
    figures["op1db_dbm"] = figures["p1db_dbm"] + small_signal - 1.0


def read_intercepts(rows, figures, failures):
    low, high = FIT_RANGE_DBM
    fitted = [row for row in rows if not row.failure and low <= row.input_dbm <= high]
    if len(fitted) < 3:
        failures.append(f"only {len(fitted)} two-tone levels ran from {low:g} to {high:g} dBm, "
                        "too few for the intercept")
        return []

    levels = np.array([row.input_dbm for row in fitted])
    intercepts = []
    for side, (fundamental, product) in SIDES.items():
        output = np.array([row.output_dbm[fundamental] for row in fitted])
        intermod = np.array([row.output_dbm[product] for row in fitted])

        # slopes from free fits, the intercept from lines of slope 1 and 3
        intercept = Intercept(side, float(np.polyfit(levels, output, 1)[0]),
                              float(np.polyfit(levels, intermod, 1)[0]),
                              float(np.mean(output - levels)),
                              float(np.mean(intermod - 3 * levels)))
        intercepts.append(intercept)
        if abs(intercept.fundamental_slope - 1) > FUNDAMENTAL_SLOPE_TOLERANCE:
            failures.append(f"{side} fundamental slope {intercept.fundamental_slope:.3f} "
                            f"from {low:g} to {high:g} dBm is not 1 "
                            f"within {FUNDAMENTAL_SLOPE_TOLERANCE:g}")
        if abs(intercept.intermod_slope - 3) > INTERMOD_SLOPE_TOLERANCE:
            failures.append(f"{side} IM3 slope {intercept.intermod_slope:.3f} "
                            f"from {low:g} to {high:g} dBm is not 3 "
                            f"within {INTERMOD_SLOPE_TOLERANCE:g}")

    worse = min(intercepts, key=lambda item: item.iip3_dbm)
    figures["iip3_dbm"] = worse.iip3_dbm
    figures["oip3_dbm"] = worse.oip3_dbm
    figures["iip3_side"] = worse.side

    # per-level intercepts over the fit range, and how far up they stay flat
    per_level = np.array([row.iip3_dbm for row in fitted])
    figures["iip3_fit_range"] = (float(per_level.min()), float(per_level.max()))
    flat_to = None
    for row in rows:
        if row.failure or abs(row.iip3_dbm - worse.iip3_dbm) > FLAT_DB:
            break
        flat_to = row.input_dbm
    figures["iip3_flat_to_dbm"] = flat_to
    return intercepts


def transistor_check(folder, vdd, cells, figures, two_tone_rows, failures):
    """The extracted cells at the model's P1dB and at one two-tone level.

    Returns (figure, model, transistors) rows for the record.
    """
    missing = [shown(path) for path in cells if not path.is_file()]
    if missing:
        failures.append(f"no transistor check: {', '.join(missing)} missing")
        return []

    rows = []
    pair = two_tones(folder, None, vdd, CHECK_TWO_TONE_DBM, cells)
    model_pair = next((row for row in two_tone_rows
                       if row.input_dbm == CHECK_TWO_TONE_DBM and not row.failure), None)
    if pair.failure:
        failures.append(f"transistors: {pair.failure}")
    elif model_pair is not None:
        rows.append((f"IIP3 at {CHECK_TWO_TONE_DBM:g} dBm per tone, dBm", model_pair.iip3_dbm,
                     pair.iip3_dbm))

    if "p1db_dbm" in figures:
        level = round(figures["p1db_dbm"], 1)
        small = one_tone(folder, None, vdd, CHECK_SMALL_DBM, cells)
        large = one_tone(folder, None, vdd, level, cells)
        failed = [row.failure for row in (small, large) if row.failure]
        if failed:
            failures += [f"transistors: {failure}" for failure in failed]
        else:
            rows.append((f"gain at {CHECK_SMALL_DBM:g} dBm, dB", figures["gain_db"],
                         small.gain_db))
            rows.append((f"compression at the model's P1dB ({level:g} dBm), dB", 1.0,
                         small.gain_db - large.gain_db))
    return rows


# record

def table(header, lines):
    widths = [max(len(header[column]), *(len(line[column]) for line in lines))
              for column in range(len(header))]
    return ["  ".join(text.rjust(width) for text, width in zip(line, widths)).rstrip()
            for line in [header, *lines]]


def number(value, digits=2):
    return "-" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def write_record(path, command, card_path, card, vdd, tone_rows, two_tone_rows, intercepts,
                 figures, failures, checks=()):
    lines = [
        "dholna model linearity at the typical corner",
        "",
        f"command: {command}",
        f"card:    {shown(card_path)}",
        f"         {card}",
        f"model:   {shown(OSDI)}",
        f"supply:  {vdd:g} V ({CORNER} in {shown(LIMITS)})",
        "",
        "Output power is |V(outp) - V(outn)| as dBm into a 50 ohm reference, so output less",
        "available input power is the gain of the benches. Input power is the available",
        "power of the 50 ohm source, per tone in the two-tone runs.",
        "",
        "Figures",
        "",
    ]
    low, high = FIT_RANGE_DBM
    summary = [
        ("small-signal gain at 2.4 GHz (at -40 dBm)", number(figures.get("gain_db"), 3), "dB"),
        ("input P1dB, 2.4 GHz", number(figures.get("p1db_dbm")), "dBm"),
        ("output P1dB, 2.4 GHz", number(figures.get("op1db_dbm")), "dBm"),
        (f"IIP3, lines fitted from {low:g} to {high:g} dBm, worse side "
         f"({figures.get('iip3_side', '-')})", number(figures.get("iip3_dbm")), "dBm"),
        ("OIP3, same side", number(figures.get("oip3_dbm")), "dBm"),
    ]
    for intercept in intercepts:
        summary += [
            (f"IIP3, {intercept.side} side", number(intercept.iip3_dbm), "dBm"),
            (f"fundamental slope, {intercept.side} side", number(intercept.fundamental_slope, 3),
             "dB/dB"),
            (f"IM3 slope, {intercept.side} side", number(intercept.intermod_slope, 3), "dB/dB"),
        ]
    if "iip3_fit_range" in figures:
        least, most = figures["iip3_fit_range"]
        summary.append((f"IIP3 per level from {low:g} to {high:g} dBm",
                        f"{least:.2f} to {most:.2f}", "dBm"))
        flat_to = figures["iip3_flat_to_dbm"]
        summary.append((f"IIP3 per level within {FLAT_DB:g} dB of the fit, from -40 dBm up to",
                        number(flat_to, 0), "dBm"))
    lines += table(("figure", "value", "unit"), summary)

    lines += ["", "Single tone at 2.4 GHz", ""]
    tone_lines = []
    small_signal = figures.get("gain_db")
    for row in tone_rows:
        if row.failure:
            tone_lines.append((f"{row.input_dbm:.0f}", "failed", "-", "-", "-"))
            continue
        compression = small_signal - row.gain_db if small_signal is not None else None
        tone_lines.append((f"{row.input_dbm:.0f}", f"{1e3 * emf_amplitude(row.input_dbm):.3f}",
                           number(row.output_dbm, 3), number(row.gain_db, 3),
                           number(compression, 3)))
    lines += table(("pin_dbm", "emf_peak_mv", "pout_dbm", "gain_db", "compression_db"),
                   tone_lines)

    lines += ["", "Two tones at 2.39 and 2.41 GHz (pin per tone; IM3 at 2.37 and 2.43 GHz)", ""]
    two_tone_lines = []
    for row in two_tone_rows:
        if row.failure:
            two_tone_lines.append((f"{row.input_dbm:.0f}", "failed", *["-"] * 6))
            continue
        output = row.output_dbm
        sides = [iip3_dbm(row.input_dbm, output[fundamental], output[product])
                 for fundamental, product in SIDES.values()]
        two_tone_lines.append((f"{row.input_dbm:.0f}", *(number(output[freq], 2) for freq in
                                                         (2.39e9, 2.41e9, 2.37e9, 2.43e9)),
                               *(number(float(value), 2) for value in sides),
                               number(row.iip3_dbm, 2)))
    lines += table(("pin_dbm", "fund_2g39_dbm", "fund_2g41_dbm", "im3_2g37_dbm", "im3_2g43_dbm",
                    "iip3_lower_dbm", "iip3_upper_dbm", "iip3_dbm"), two_tone_lines)

    lines += ["", "Model against the extracted transistors, same corner and cells", ""]
    lines += table(("figure", "model", "transistors"),
                   [(name, number(model), number(transistors))
                    for name, model, transistors in checks]) if checks else ["not run"]

    lines += ["", "Result", ""]
    lines += [f"FAILED: {failure}" for failure in failures] or ["every figure was read"]
    path.write_text("\n".join(lines) + "\n")


def draw(path, tone_rows, two_tone_rows, intercepts, figures):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title("Linearity of the model at 2.4 GHz, tt", fontsize=10)
    axes.set_xlabel("Available input power, per tone (dBm)")
    axes.set_ylabel("Output power, 50 \u03a9 reference (dBm)")
    axes.grid(True, color="0.9")
    axes.set_axisbelow(True)

    tone = [row for row in tone_rows if not row.failure]
    two = [row for row in two_tone_rows if not row.failure]
    if two:
        levels = [row.input_dbm for row in two]
        for freq, color, marker, label in ((2.39e9, "tab:blue", "o", "two tones, 2.39 GHz"),
                                           (2.37e9, "tab:red", "v", "IM3, 2.37 GHz"),
                                           (2.43e9, "tab:orange", "^", "IM3, 2.43 GHz")):
            axes.plot(levels, [row.output_dbm[freq] for row in two], color=color,
                      marker=marker, markersize=4, markerfacecolor="none", linestyle="none",
                      label=label)
    if tone:
        axes.plot([row.input_dbm for row in tone], [row.output_dbm for row in tone],
                  color="black", linewidth=1.2, label="one tone, 2.4 GHz")

    low, high = FIT_RANGE_DBM
    if "iip3_dbm" in figures:
        worse = next(item for item in intercepts if item.side == figures["iip3_side"])
        x = np.array([low, worse.iip3_dbm + 3])
        axes.plot(x, x + worse.fundamental_offset, color="0.4", linestyle="--", linewidth=0.9,
                  label=f"slope 1 and 3, fitted {low:g} to {high:g} dBm")
        axes.plot(x, 3 * x + worse.intermod_offset, color="0.4", linestyle="--", linewidth=0.9)
        axes.plot(worse.iip3_dbm, worse.oip3_dbm, marker="x", color="black", markersize=7)
        axes.annotate(f"IIP3 {worse.iip3_dbm:.1f} dBm", (worse.iip3_dbm, worse.oip3_dbm),
                      xytext=(-8, 4), textcoords="offset points", ha="right", fontsize=8)
    if "p1db_dbm" in figures:
        axes.plot(figures["p1db_dbm"], figures["op1db_dbm"], marker="s", markersize=6,
                  markerfacecolor="none", color="tab:green", linestyle="none")
        axes.annotate(f"P1dB {figures['p1db_dbm']:.1f} dBm", (figures["p1db_dbm"],
                      figures["op1db_dbm"]), xytext=(6, -14), textcoords="offset points",
                      fontsize=8, color="tab:green")

    axes.set_xlim(TWO_TONE_LEVELS_DBM[0] - 1, axes.get_xlim()[1])
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--card", type=Path, default=DEFAULT_CARD,
                        help=f"model card to sweep (default {shown(DEFAULT_CARD)})")
    arguments = parser.parse_args()
    command = shlex.join([shown(sys.executable), "-m", "model.linearity", *sys.argv[1:]])

    OUT.mkdir(parents=True, exist_ok=True)
    record = OUT / "linearity.txt"
    runs = OUT / "runs"
    shutil.rmtree(runs, ignore_errors=True)
    runs.mkdir()

    failures = []
    vdd = corner_supply()
    card = ""
    if not arguments.card.is_file():
        failures.append(f"{shown(arguments.card)} is missing: run "
                        "signoff sim signoff/dholna.toml model --corner tt first")
    else:
        card = arguments.card.read_text().strip()
    if not OSDI.is_file():
        failures.append(f"{shown(OSDI)} is missing: run make model first")
    if failures:
        write_record(record, command, arguments.card, card, vdd, [], [], [], {}, failures)
        sys.exit("\n".join(f"FAILED: {failure}" for failure in failures))

    tone_rows = compression_sweep(runs, card, vdd)
    two_tone_rows = intermod_sweep(runs, card, vdd)
    failures += [row.failure for row in tone_rows + two_tone_rows if row.failure]

    figures = {}
    read_compression(tone_rows, figures, failures)
    intercepts = read_intercepts(two_tone_rows, figures, failures)

    folder = arguments.card.resolve().parent
    checks = transistor_check(runs, vdd, (folder / "header.spice", folder / "cells.spice"),
                              figures, two_tone_rows, failures)
    for name, model, transistors in checks:
        print(f"{name}: model {model:.3f}, transistors {transistors:.3f}", flush=True)

    write_record(record, command, arguments.card, card, vdd, tone_rows, two_tone_rows,
                 intercepts, figures, failures, checks)
    draw(FIGURE, tone_rows, two_tone_rows, intercepts, figures)
    print(f"{shown(record)}, {shown(FIGURE)}")

    for key in ("gain_db", "p1db_dbm", "iip3_dbm"):
        if key in figures:
            print(f"{key} = {figures[key]:.6g}")
    if failures:
        sys.exit("\n".join(f"FAILED: {failure}" for failure in failures))


if __name__ == "__main__":
    main()
