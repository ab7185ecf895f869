"""Mismatch budget of I1 and gm1 by device group of lna_bias, from gate offsets and the kit's sigma."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches.post import enabled_deck, environment_file, report, run_deck, run_folder
from measure import RawFileError, find_plot, positional, read_raw, statements

OFFSET = 1e-3
COIL = "i(v.xenv.xcoils.vid1)"
GM1 = "@m.xdut.xcore.xm1a.xf2.msky130_fd_pr__nfet_01v8[gm]"
M1_FINGERS = 30

# group, device, cell, instance names
DEVICES = [
    ("pair", "mn1", "lna_bias", r"xmn1(_\w+)?"),
    ("pair", "mn4", "lna_bias", r"xmn4\w*"),
    ("p1 mirror", "mp1", "lna_bias", r"xmp1(_\w+)?"),
    ("p1 mirror", "mp1s", "lna_bias", r"xmp1s(_\w+)?"),
    ("p4 mirror", "mp4", "lna_bias", r"xmp4(_\w+)?"),
    ("p4 mirror", "mp4s", "lna_bias", r"xmp4s(_\w+)?"),
    ("nm mirror", "mnm", "lna_bias", r"xmnm\w*"),
    ("nm mirror", "mns", "lna_bias", r"xmns\w*"),
    ("replica", "mr", "lna_bias", r"xmr\d+"),
    ("replica", "mrc", "lna_bias", r"xmrc\d+"),
    ("replica", "mpr", "lna_bias", r"xmpr_\w+"),
    ("replica", "m1", "lna_core", r"xm1[a-e]"),
    ("vcas generator", "mpv", "lna_bias", r"xmpv\w*"),
    ("vcas generator", "mvc", "lna_bias", r"xmvc\w*"),
    ("vcas generator", "m3", "lna_core", r"xm3[a-e]"),
]
GROUPS = ["pair", "p1 mirror", "p4 mirror", "nm mirror", "replica", "vcas generator", "RB"]


# netlist reading

def subcircuits(text):
    cells = {}
    name = None
    for tokens in statements(text):
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            name = tokens[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name and tokens[0][0].isalpha():
            cells[name].append(tokens)
    return cells


def parameters(tokens):
    return dict(token.lower().split("=", 1) for token in tokens if "=" in token)


def fingers(cells, tokens):
    """(kind, w, l) of every kit MOS under one instance."""
    model = positional(tokens)[-1].lower()
    if "fet_01v8" in model:
        values = parameters(tokens)
        kind = "nfet" if "nfet" in model else "pfet"
        return [(kind, float(values["w"]), float(values["l"]))]
    if model not in cells:
        sys.exit(f"no subcircuit {model} in the netlist")
    found = []
    for inner in cells[model]:
        if inner[0][0].lower() == "x":
            found += fingers(cells, inner)
    return found


def instances(cells, cell, pattern):
    matched = [tokens for tokens in cells[cell]
               if re.fullmatch(pattern, tokens[0], re.IGNORECASE)]
    if not matched:
        sys.exit(f"no instance of {cell} matches {pattern}")
    return matched


# kit mismatch

def kit_constants(header):
    """sw_mm_* matching constants from the models_global.spice that the header includes."""
    for line in header.read_text().splitlines():
        if line.lower().startswith(".include") and line.rstrip().endswith("models_global.spice"):
            text = Path(line.split()[1]).read_text()
            return {key.lower(): float(value) for key, value in
                    re.findall(r"(sw_mm_\w+)\s*=\s*\{?\s*([-0-9.eE+]+)", text)}
    sys.exit(f"{header} includes no models_global.spice")


def finger_sigma(constants, kind, w, l):
    """Sigma of one finger's threshold shift (delvto) in V.

    The continuous models in libs.tech/combined draw one AGAUSS per instance,
    sw_mm_vth0/sqrt(l w), and the nfet_01v8 card scales its delvto by a
    geometry factor (models_fet.spice, subckt sky130_fd_pr__nfet_01v8). That
    factor is 1.59 for a 4/0.15 finger, so the kit's sigma there is 6.9 mV,
    not the 4.3 mV that the matching constant alone gives.
    """
    sigma = constants[f"sw_mm_vth0_sky130_fd_pr__{kind}_01v8"] / math.sqrt(w * l)
    if kind == "nfet":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def device_sigma(constants, parts):
    """Sigma of the mean threshold shift of parallel fingers."""
    return math.sqrt(sum(finger_sigma(constants, *part) ** 2 for part in parts)) / len(parts)


def rb_sigma(constants, point):
    """Sigma of RB in ohm: the body's and the head's draws of res_high_po, over its fingers.

    RB is rb_count fingers in branches of rb_series in series, so it is
    rb_series^2 / rb_count fingers' worth and averages rb_count draws.
    """
    body, head = point["rbody"], point["rhead"]
    w, l, count, series = point["rb_w"], point["rb_l"], point["rb_count"], point["rb_series"]
    body_sigma = constants["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(w * l) * body
    head_sigma = constants["sw_mm_sky130_fd_pr__res_generic_po_head"] / math.sqrt(w) * head
    return math.hypot(body_sigma, head_sigma) * series ** 2 / count ** 1.5


# netlist edits

def with_gate_offset(text, cell, pattern, label):
    """Copy of the netlist with OFFSET in series with the gate of every matching instance of cell."""
    lines = text.splitlines()
    inside = False
    gates = []
    edited = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell
        elif tokens and tokens[0].lower() == ".ends" and inside:
            for gate in sorted(set(gates)):
                edited.append(f"voffset_{label}_{gate} {gate}_offset_{label} {gate} dc {OFFSET}")
            inside = False
        elif inside and tokens and re.fullmatch(pattern, tokens[0], re.IGNORECASE):
            if len(positional(tokens)) < 5:
                sys.exit(f"{tokens[0]} of {cell} is not written on one line")
            gates.append(tokens[2])
            tokens[2] = f"{tokens[2]}_offset_{label}"
            line = " ".join(tokens)
        edited.append(line)
    if not gates:
        sys.exit(f"no instance of {cell} matches {pattern}")
    return "\n".join(edited) + "\n"


def rb_top(body):
    """The node that RB's branches hang from, the first node of most of its fingers."""
    pattern = re.compile(r"^(xrb\w*)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    firsts = [match.group(2) for match in pattern.finditer(body)]
    if not firsts:
        sys.exit("lna_bias holds no RB finger")
    return max(set(firsts), key=firsts.count), pattern


def with_rb_step(text):
    """Copy of the netlist with 1 ohm in series with RB, between its top node and every branch."""
    start = re.search(r"^\.subckt\s+lna_bias\b", text, re.IGNORECASE | re.MULTILINE)
    if not start:
        sys.exit("the netlist holds no lna_bias")
    head, body = text[:start.start()], text[start.start():]
    node, pattern = rb_top(body.split(".ends")[0])
    body = pattern.sub(lambda match: f"{match.group(1)} rb_step" if match.group(2) == node
                       else match.group(0), body)
    body = body.replace("\n.ends lna_bias", f"\nrstep {node} rb_step 1\n.ends lna_bias", 1)
    return head + body


# runs

def operating_point(folder, name, header, cells_text, rb_name):
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(cells_text)
    control = [
        "op",
        f"let gm1 = {M1_FINGERS}*{GM1}",
        f"let rbody = @r.xdut.xbias.{rb_name}.rbody[resistance]",
        f"let rhead = @r.xdut.xbias.{rb_name}.rhead[resistance]",
        f"write op.raw {COIL} gm1 rbody rhead",
    ]
    failure = run_deck(folder, name, enabled_deck(f"dholna bias sensitivity: {name}",
                                                  [header, cells], control))
    if failure:
        sys.exit(failure)
    point = find_plot(read_raw(folder / "op.raw"), "Operating Point")
    return {key: float(np.real(point[vector][0])) for key, vector in
            (("i1", COIL), ("gm1", "gm1"), ("rbody", "rbody"), ("rhead", "rhead"))}


def rb_geometry(cells):
    """Name of one finger, and RB's finger width, length, count and fingers in series."""
    found = instances(cells, "lna_bias", r"xrb\w*")
    values = parameters(found[0])
    firsts = [tokens[1] for tokens in found]
    top = max(set(firsts), key=firsts.count)
    branches = firsts.count(top)
    if len(found) % branches:
        sys.exit(f"RB's {len(found)} fingers do not split into {branches} equal branches")
    return (found[0][0].lower(), float(values["w"]), float(values["l"]), len(found),
            len(found) // branches)


def budget(folder, header, text):
    cells = subcircuits(text)
    constants = kit_constants(header)
    rb_name, *geometry = rb_geometry(cells)
    nominal = operating_point(folder / "nominal", "nominal", header, text, rb_name)
    nominal["rb_w"], nominal["rb_l"], nominal["rb_count"], nominal["rb_series"] = geometry
    report("i1_ma", 1e3 * nominal["i1"])
    report("gm1_ms", 1e3 * nominal["gm1"])

    variance = {group: [0.0, 0.0] for group in GROUPS}
    for group, device, cell, pattern in DEVICES:
        parts = [part for tokens in instances(cells, cell, pattern)
                 for part in fingers(cells, tokens)]
        sigma = device_sigma(constants, parts)
        shifted = operating_point(folder / device, device, header,
                                  with_gate_offset(text, cell, pattern, device), rb_name)
        for index, key in enumerate(("i1", "gm1")):
            per_volt = (shifted[key] / nominal[key] - 1) / OFFSET
            variance[group][index] += (per_volt * sigma) ** 2
        report(f"{device}_sigma_mv", 1e3 * sigma)
        report(f"{device}_i1_pct_per_mv", 100 * (shifted["i1"] / nominal["i1"] - 1) * 1e-3 / OFFSET)

    sigma = rb_sigma(constants, nominal)
    shifted = operating_point(folder / "rb", "rb", header, with_rb_step(text), rb_name)
    for index, key in enumerate(("i1", "gm1")):
        variance["RB"][index] += ((shifted[key] / nominal[key] - 1) * sigma) ** 2
    report("rb_sigma_ohm", sigma)

    totals = [sum(values[index] for values in variance.values()) for index in (0, 1)]
    for group in GROUPS:
        label = group.replace(" ", "_")
        report(f"{label}_i1_pct", 100 * math.sqrt(variance[group][0]))
        report(f"{label}_i1_share_pct", 100 * variance[group][0] / totals[0])
        report(f"{label}_gm1_pct", 100 * math.sqrt(variance[group][1]))
    report("rss_i1_pct", 100 * math.sqrt(totals[0]))
    report("rss_gm1_pct", 100 * math.sqrt(totals[1]))


def sample(folder, header, text):
    point = operating_point(folder / "sample", "sample", header, text,
                            rb_geometry(subcircuits(text))[0])
    report("i1_ma", 1e3 * point["i1"])


# table from the two runs

def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def table(budget_folder, samples_folder):
    for corner_folder in sorted(budget_folder.iterdir()):
        corner = corner_folder.name
        nominal = figures(corner_folder / "command.log")
        runs = sorted(samples_folder.glob(f"{corner}_sample_*"))
        spread = None
        if runs:
            values = np.array([figures(run / "command.log")["i1_ma"] for run in runs])
            spread = 100 * np.std(values, ddof=1) / np.mean(values)
        print(f"\n{corner}: I1 {nominal['i1_ma']:.3f} mA, gm1 {nominal['gm1_ms']:.2f} mS")
        print(f"{'group':<16} {'I1 %':>6} {'share %':>8} {'gm1 %':>6}")
        for group in GROUPS:
            label = group.replace(" ", "_")
            print(f"{group:<16} {nominal[label + '_i1_pct']:6.2f} "
                  f"{nominal[label + '_i1_share_pct']:8.1f} {nominal[label + '_gm1_pct']:6.2f}")
        print(f"{'root sum square':<16} {nominal['rss_i1_pct']:6.2f} {'':>8} "
              f"{nominal['rss_gm1_pct']:6.2f}")
        # The gm1 probe reads one finger of M1, whose own draw would swamp a
        # sample's figure, so the samples are compared on I1 alone.
        if spread is not None:
            print(f"{f'{len(runs)} samples':<16} {spread:6.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", action="store_true",
                        help="print only I1 of this mismatch sample")
    parser.add_argument("--table", nargs=2, type=Path, metavar=("BUDGET", "SAMPLES"),
                        help="run folders of the budget and sample benches")
    arguments = parser.parse_args()
    if arguments.table:
        table(*arguments.table)
        return

    folder = run_folder()
    header = environment_file("SIGNOFF_HEADER")
    text = environment_file("SIGNOFF_NETLIST").read_text()
    try:
        if arguments.samples:
            sample(folder, header, text)
        else:
            budget(folder, header, text)
    except (RawFileError, KeyError) as error:
        sys.exit(f"bias sensitivity: {error}")


if __name__ == "__main__":
    main()
