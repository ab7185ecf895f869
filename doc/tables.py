"""Write the datasheet's tables of characteristics and model parameters from a sign-off run.

Run with the project's Python after make signoff: build/venv/bin/python doc/tables.py
It writes doc/characteristics.rst and doc/model_parameters.rst, which the
datasheet includes.
"""

import argparse
import csv
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.post import printed_figures  # noqa: E402
LIMITS = ROOT / "signoff/dholna.limits.toml"
OWN_ROWS = ROOT / "signoff/dholna.toml"
RUN = ROOT / "build/signoff/dholna/spec"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# row, label, digits
HIGH_GAIN = [
    ("gain", "Gain, least from 0.4 to 2.5 GHz (dB)", 2),
    ("noise_figure", "Noise figure at 2.4 GHz (dB)", 2),
    ("noise_figure_with_dump_units", "Noise figure at 2.4 GHz, ss_hot, with the dump units (dB)",
     2),
    ("noise_figure_mismatch", "Noise figure at 2.4 GHz, each of 30 mismatch samples (dB)", 2),
    ("input_match", "S11, greatest from 0.4 to 2.5 GHz (dB)", 2),
    ("stability", "Input reflection, 10 MHz to 20 GHz, with the mixer load (dB)", 2),
    ("gain_imbalance", "Gain imbalance at 2.4 GHz, mean and 3 sigma of 30 samples (dB)", 2),
    ("phase_imbalance", "Phase error at 2.4 GHz, same samples (deg)", 1),
    ("function", "Whole circuit from sleep, 2.4 GHz tone gain 2.0 to 2.1 us after en (dB)", 2),
    ("cascode_headroom", "VDS less VDSAT of M3 and M4 (mV)", 0),
    ("input_headroom", "VDS less VDSAT of M1 and M2 (mV)", 0),
    ("model_gain", "Model gain less transistor gain at 2.4 GHz (dB)", 3),
    ("iip3", "IIP3 at 2.4 GHz, two tones of -25 dBm on the model (dBm)", 2),
]
LOW_GAIN = [
    ("lowgain_gain", "Gain at 2.4 GHz (dB)", 2),
    ("lowgain_gain_step", "Gain step at 2.4 GHz, high gain less low gain (dB)", 2),
    ("gain_step_mismatch", "Gain step at 2.4 GHz, each of 30 mismatch samples (dB)", 2),
    ("lowgain_input_match", "S11, greatest from 0.4 to 2.5 GHz (dB)", 2),
    ("lowgain_noise_figure", "Noise figure at 2.4 GHz (dB)", 2),
    ("lowgain_imbalance", "Gain imbalance at 2.4 GHz, mean and 3 sigma of 30 samples (dB)", 2),
    ("lowgain_phase_imbalance", "Phase error at 2.4 GHz, same samples (deg)", 1),
    ("model_lowgain_gain", "Model gain less transistor gain at 2.4 GHz (dB)", 3),
    ("model_lowgain_iip3", "IIP3 at 2.4 GHz, two tones of -25 dBm on the model (dBm)", 2),
]
BOTH_MODES = [
    ("power", "Power, enabled, high gain (mW)", 2),
    ("sleep_current", "Supply current with en low (uA)", 3),
    ("lowgain_sleep_current", "Supply current with en low and lg high (uA)", 3),
    ("wakeup", "Wake-up, en edge until both drain currents stay within 2 % (us)", 2),
    ("lowgain_wakeup", "Wake-up with lg high (us)", 2),
    ("glitch_recovery", "Recovery from a 3 ns low pulse on en (us)", 2),
    ("mode_change", "Mode change, lg edge until both drain currents stay within 2 % (us)", 3),
    ("vcas_dip", "vcas dip at an lg edge (mV)", 0),
    ("startup", "M1 current after a 50 us supply ramp with en high (mA)", 2),
    ("bias_loop_stability", "Phase margin of the bias loop (deg)", 1),
    ("gm1_spread", "gm1, sigma over mean of 30 mismatch samples at tt (%)", 2),
    ("schematic_match", "Drain currents, schematic against extracted cells (%)", 3),
    ("rest", "Move of a drain current in 200 ns from the operating point (%)", 3),
    ("model_input_match", "Model S11, greatest from 0.4 to 2.5 GHz, high gain (dB)", 2),
    ("model_bias_time_constant", "Model bias time constant (us)", 3),
]
PERCENT = {"gm1_spread"}

# parameters, the model bench's figures for them, meaning, digits
PARAMETERS = [
    ("gm_p, gm_n", ("gm_p_ms", "gm_n_ms"), "transconductance of the CG and CS paths (mS)", 1),
    ("tau_p, tau_n", ("tau_p_ps", "tau_n_ps"), "pole of each path, high gain (ps)", 1),
    ("tau_p_lg, tau_n_lg", ("tau_p_lg_ps", "tau_n_lg_ps"), "pole of each path, low gain (ps)", 1),
    ("rload_p, rload_n", ("rload_p_ohm", "rload_n_ohm"), "load resistors (ohm)", 0),
    ("cout_p, cout_n", ("cout_p_ff", "cout_n_ff"),
     "capacitance on each output, mixer excluded, high gain (fF)", 0),
    ("cout_p_lg, cout_n_lg", ("cout_p_lg_ff", "cout_n_lg_ff"),
     "the same in low gain (fF)", 0),
    ("share_p, share_n", ("share_p", "share_n"),
     "share of each drain current that reaches its load in low gain", 3),
    ("c2_p, c2_n", ("c2_p_per_v", "c2_n_per_v"), "square term of each path, both modes (1/V)", 2),
    ("c3_p, c3_n", ("c3_p_per_v2", "c3_n_per_v2"), "cubic term of each path, high gain (1/V^2)",
     2),
    ("c3_p_lg, c3_n_lg", ("c3_p_lg_per_v2", "c3_n_lg_per_v2"),
     "cubic term of each path, low gain (1/V^2)", 2),
    ("vfloor_p, vfloor_n", ("vfloor_p_v", "vfloor_n_v"),
     "output level at which the path's current has halved (V)", 3),
    ("vknee_p, vknee_n", ("vknee_p_mv", "vknee_n_mv"), "width of that edge (mV)", 0),
    ("vout0_p, vout0_n", ("vout0_p_v", "vout0_n_v"), "outputs at the operating point (V)", 3),
    ("gx, cin", ("gx_ms", "cin_ff"),
     "input conductance beside the CG current (mS), input capacitance (fF)", 2),
    ("idrain_p, idrain_n", ("idrain_p_ma", "idrain_n_ma"), "drain currents, enabled (mA)", 2),
    ("ibias", ("ibias_ma",), "supply current of the bias, enabled (mA)", 2),
    ("isleep", ("isleep_ua",), "supply current with en low (uA)", 4),
    ("tau_bias", ("tau_bias_us",), "time constant from en to both drain currents (us)", 3),
]


def rows_of(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {row["name"]: row for row in table.get("spec", [])}


def read_values(path):
    if not path.is_file():
        sys.exit(f"{path} is missing: run make signoff first")
    values = defaultdict(list)
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            values[line["row"]].append((line["where"], float(line["value"])))
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        return "reported"
    return f"{text} (stretch)" if row.get("stretch") else text


def margin(row, least, greatest):
    distances = []
    if row.get("min") is not None:
        distances.append(least - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - greatest)
    return min(distances) if distances else None


def corner_of(where):
    return where.split(",")[0].split(" sample")[0]


def characteristic(name, label, digits, row, values, own):
    if name not in values:
        sys.exit(f"no figures of the row {name} in {RUN / 'values.csv'}: run make signoff first")
    scale = 100 if name in PERCENT else 1
    row = {key: row[key] * scale if key in ("min", "max") else row[key] for key in row}
    entries = [(where, scale * value) for where, value in values[name]]
    least = min(entries, key=lambda item: item[1])
    greatest = max(entries, key=lambda item: item[1])
    typical = [value for where, value in entries if where == "tt"]
    places = sorted({corner_of(where) for where, _ in entries}, key=CORNERS.index)
    samples = any("sample" in where for where, _ in entries)

    def shown(value):
        return f"{value:.{digits}f}"

    if len(places) == 1:
        low_text = shown(least[1]) if len(entries) > 1 else ""
        typical_text = ""
        high_text = shown(greatest[1])
    else:
        low_text = f"{shown(least[1])} ({corner_of(least[0])})"
        typical_text = shown(typical[0]) if typical else ""
        high_text = f"{shown(greatest[1])} ({corner_of(greatest[0])})"
    room = margin(row, least[1], greatest[1])
    source = "model" if name.startswith("model") or name == "iip3" else "extracted"
    if len(places) < len(CORNERS):
        source += f", {', '.join(places)}"
    if samples:
        source += ", mismatch"
    return [f"{label}, own" if own else label, low_text, typical_text, high_text,
            limit_text(row), "" if room is None else shown(room), source]


def list_table(title, header, widths, lines):
    text = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1",
            f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}".rstrip() for cell in line[1:]]
    return text + [""]


def characteristics(commit):
    locked, own = rows_of(LIMITS), rows_of(OWN_ROWS)
    rows = {**locked, **own}
    values = read_values(RUN / "values.csv")
    header = ["Parameter", "Min", "Typ", "Max", "Limit", "Margin", "Source"]
    widths = [34, 11, 8, 11, 13, 8, 15]
    text = [f".. Generated by doc/tables.py from make signoff on commit {commit}; do not edit.",
            ""]
    for title, group in (("High gain (lg low)", HIGH_GAIN), ("Low gain (lg high)", LOW_GAIN),
                         ("Both modes, bias and sequencing", BOTH_MODES)):
        lines = [characteristic(name, label, digits, rows[name], values, name in own)
                 for name, label, digits in group]
        text += list_table(title, header, widths, lines)
    return "\n".join(text)


def read_figures(corner):
    path = RUN / "model" / corner / "command.log"
    if not path.is_file():
        sys.exit(f"{path} is missing: run make signoff first")
    return printed_figures(path.read_text())


def model_parameters(commit):
    figures = {corner: read_figures(corner) for corner in CORNERS}
    header = ["Parameter", "Meaning", "tt", "Range over the corners"]
    lines = []
    for parameter, names, meaning, digits in PARAMETERS:
        for name in names:
            missing = [corner for corner in CORNERS if name not in figures[corner]]
            if missing:
                sys.exit(f"the model bench printed no {name} at {', '.join(missing)}")

        def range_of(name):
            values = [figures[corner][name] for corner in CORNERS]
            return f"{min(values):.{digits}f} to {max(values):.{digits}f}"

        lines.append([parameter, meaning,
                      ", ".join(f"{figures['tt'][name]:.{digits}f}" for name in names),
                      ", ".join(range_of(name) for name in names)])
    text = [f".. Generated by doc/tables.py from make signoff on commit {commit}; do not edit.",
            ""]
    text += list_table("Fitted parameters", header, [18, 46, 16, 20], lines)
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--commit", help="the commit that make signoff ran on (default HEAD, "
                                         "right for a run just made)")
    arguments = parser.parse_args()
    commit = arguments.commit or subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
        check=True).stdout.strip()
    for name, text in (("characteristics.rst", characteristics(commit)),
                       ("model_parameters.rst", model_parameters(commit))):
        path = ROOT / "doc" / name
        path.write_text(text + "\n")
        print(path.relative_to(ROOT))


if __name__ == "__main__":
    main()
