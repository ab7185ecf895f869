"""Ageing record after Maris Ferreira, Petit and Naviner (NEWCAS 2009), high gain, drawn cells."""

import argparse
import json
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.model import deck, simulate
from benches.post import environment_file, report, run_folder, run_supply, \
    run_temperature
from measure import RawFileError, band_max, find_plot, gain_db, greatest, noise_figure_db, \
    read_raw, s11_db, value_at
from measure.ageing import Limits, band_edge, current_fall, failed_criteria, first_failure, \
    mos_fingers, refine, subckt_nets

LIMITS = Limits()
RS = 50.0
F_REF = 2.4e9
MATCH_BAND = (0.4e9, 2.5e9)

# 10 MHz steps, with 2.4 GHz on the grid
SWEEP = "lin 791 0.1e9 8e9"
SWEEP_TOP_GHZ = 8

# the coarse grid, then twice four points inside the bracket of the first failure
REFINE_PASSES = 2
REFINE_POINTS = 4

HCI_COARSE = [0.1 * step for step in range(1, 10)]
EM_COARSE_OHM = [10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1e3, 2e3, 5e3, 1e4, 1e5, 1e6]
SBD_COARSE_OHM = [1e6, 1e5, 5e4, 2e4, 1e4, 5e3, 2e3, 1e3, 500.0, 200.0, 100.0]
SBD_OHM = 1e4

# At a shift of TOP_SHIFT every aged device is off, so the search brackets any loss.
TOP_SHIFT = 2.0
SHIFT_TOLERANCE = 1e-3
SHIFT_ITERATIONS = 60
CURRENT_TOLERANCE = 0.01

COILS = ("i(v.xenv.xcoils.vid1)", "i(v.xenv.xcoils.vid2)")
MOS = "msky130_fd_pr__nfet_01v8"


@dataclass(frozen=True)
class Device:
    gates: tuple
    channel: tuple
    fingers: int
    branch: str
    gate_node: str
    drain_node: str
    source_node: str


# Nets of lna_core, and the nodes by which a bench element reaches them. The
# cascodes' SBD path starts on vcas_hg, the gate of four of M3's five units and
# eight of M4's ten in high gain.
DEVICES = {
    "M1": Device(("vg",), ("d1", "rfin"), 30, "i1_ma", "xdut.vg", "xdut.xcore.d1", "rfin"),
    "M2": Device(("g2",), ("d2", "vss"), 60, "i2_ma", "xdut.xcore.g2", "xdut.xcore.d2", "0"),
    "M3": Device(("vcas", "vcas_hg"), ("outp", "d1"), 30, "i1_ma", "xdut.xcore.vcas_hg", "outp",
                 "xdut.xcore.d1"),
    "M4": Device(("vcas", "vcas_hg"), ("outn", "d2"), 60, "i2_ma", "xdut.xcore.vcas_hg", "outn",
                 "xdut.xcore.d2"),
}

# EM adds to the bench coil's winding resistance, which lies between the coil and lp1 or lp2.
LOADS = {"RL1": "r.xenv.xcoils.rl1", "RL2": "r.xenv.xcoils.rl2"}


@dataclass
class Case:
    key: str
    device: str
    mechanism: str
    scale: str
    coarse: list
    setup: list
    apply: list
    card: str = None
    fingers: tuple = ()

    def deck_value(self, degradation):
        # an SBD path is searched by its conductance and written as a resistance
        return 1.0 / degradation if self.scale == "conductance" else degradation

    def label(self, degradation):
        if self.scale == "fraction":
            return f"{100 * degradation:.1f} %"
        return ohms(self.deck_value(degradation))


def ohms(value):
    if value >= 1e6:
        return f"{value / 1e6:.3g} Mohm"
    if value >= 1e3:
        return f"{value / 1e3:.3g} kohm"
    return f"{value:.3g} ohm"


def progress(text):
    print(f"{os.environ.get('SIGNOFF_CORNER', '')}: {text}", file=sys.stderr, flush=True)


# control lines

def device_current(name, fingers):
    lines = [f"let {name} = 0"]
    lines += [f"let {name} = {name} + abs(@m.xdut.xcore.{finger}.{MOS}[id])"
              for finger in fingers]
    return lines


def shift_fingers(fingers, shift):
    # The kit's card sets delvto for the corner, so the shift goes on top of it.
    return [f"alter @m.xdut.xcore.{finger}.{MOS}[delvto] = base_{finger} + {shift}"
            for finger in fingers]


def hci_setup(fingers):
    lines = ["op", "setplot const"]
    lines += [f"let base_{finger} = @m.xdut.xcore.{finger}.{MOS}[delvto]" for finger in fingers]
    lines += device_current("fresh", fingers)
    lines += [f"let top = {TOP_SHIFT}", *shift_fingers(fingers, "top"), "op", "setplot const"]
    lines += device_current("itop", fingers)
    lines += ["destroy all"]
    return lines


def hci_apply(fingers):
    # Regula falsi on the log of the current, with the Illinois halving. Each
    # op makes a new current plot, so the search keeps its vectors in the
    # constant plot and throws the op plots away.
    return [
        "let target = (1 - $level) * fresh",
        "let lo = 0",
        "let flo = ln(fresh / target)",
        "let hi = top",
        "let fhi = ln(itop / target)",
        "let f = 1",
        "let side = 0",
        "let count = 0",
        f"while abs(f) > {SHIFT_TOLERANCE}",
        "let shift = lo - flo * (hi - lo) / (fhi - flo)",
        *shift_fingers(fingers, "shift"),
        "op",
        "setplot const",
        *device_current("isum", fingers),
        "let f = ln(isum / target)",
        "if f > 0",
        "let lo = shift",
        "let flo = f",
        "if side > 0",
        "let fhi = fhi / 2",
        "end",
        "let side = 1",
        "else",
        "let hi = shift",
        "let fhi = f",
        "if side < 0",
        "let flo = flo / 2",
        "end",
        "let side = -1",
        "end",
        "let count = count + 1",
        "destroy all",
        f"if count > {SHIFT_ITERATIONS}",
        "break",
        "end",
        "end",
    ]


def analyses(raw, fingers):
    """Operating point, sweep and noise at 2.4 GHz, appended to raw as one plot each."""
    lines = ["op"]
    vectors = list(COILS)
    if fingers:
        lines += device_current("aged_current", fingers)
        lines += ["let fresh_current = const.fresh", "let threshold_shift = const.shift"]
        vectors += ["aged_current", "fresh_current", "threshold_shift"]
    return lines + [
        f"write {raw} {' '.join(vectors)}",
        f"ac {SWEEP}",
        f"write {raw} v(outp) v(outn) v(board)",
        f"noise v(outp,outn) vs lin 1 {F_REF:.6g} {F_REF:.6g}",
        f"write {raw} onoise_spectrum",
        "setplot const",
        "destroy all",
    ]


def control(case, raw, degradations):
    values = " ".join(f"{case.deck_value(level):.6g}" for level in degradations)
    return ["set appendwrite", *case.setup, f"foreach level {values}", *case.apply,
            *analyses(raw, case.fingers), "end"]


# cases

def cases(netlist):
    core_nets = subckt_nets(netlist, "lna_core")
    found = []

    for name, device in DEVICES.items():
        fingers = mos_fingers(netlist, "lna_core", device.gates, device.channel)
        if len(fingers) != device.fingers:
            sys.exit(f"{name}: {len(fingers)} fingers in the extracted lna_core, "
                     f"{device.fingers} expected")
        fingers = tuple(finger.lower() for finger in fingers)
        found.append(Case(f"hci_{name.lower()}", name, "HCI", "fraction", HCI_COARSE,
                          hci_setup(fingers), hci_apply(fingers), fingers=fingers))

    for name, device in DEVICES.items():
        for terminal, node in (("drain", device.drain_node), ("source", device.source_node)):
            # an element on a net that the layout does not label would dangle silently
            for net in (device.gate_node, node):
                inner = net.split(".")[-1]
                if net.startswith("xdut.xcore.") and inner not in core_nets:
                    sys.exit(f"net {inner} is not labelled in the extracted lna_core")
            found.append(Case(
                f"sbd_{name.lower()}_g{terminal[0]}", name, f"SBD gate-{terminal}",
                "conductance", [1.0 / ohm for ohm in SBD_COARSE_OHM], [],
                ["alter @rsbd[resistance] = $level"],
                card=f"rsbd {device.gate_node} {node} {SBD_OHM:g}"))

    for name, element in LOADS.items():
        found.append(Case(f"em_{name.lower()}", name, "EM", "ohm", EM_COARSE_OHM,
                          [f"let base = @{element}[resistance]"],
                          [f"alter @{element}[resistance] = base + $level"]))
    return found


# figures

def figures(op, ac, spectrum):
    freq = ac.scale.real
    v_diff = ac["v(outp)"] - ac["v(outn)"]
    gain = gain_db(v_diff, 1.0)
    at_ref = int(np.argmin(np.abs(freq - F_REF)))
    if abs(freq[at_ref] - F_REF) > 1.0:
        raise ValueError("the sweep has no point at 2.4 GHz")
    if abs(spectrum.scale.real[0] - F_REF) > 1.0:
        raise ValueError("the noise analysis is not at 2.4 GHz")
    psd = np.abs(spectrum["onoise_spectrum"][:1]) ** 2
    nf = noise_figure_db(psd, v_diff[at_ref:at_ref + 1], RS, run_temperature())
    found = {
        "gain_db": value_at(freq, gain, F_REF),
        "edge_hz": band_edge(freq, gain, F_REF),
        "nf_db": float(nf[0]),
        "s11_max_db": band_max(freq, s11_db(ac["v(board)"], 1.0), *MATCH_BAND)[0],
        "i1_ma": 1e3 * float(np.real(op[COILS[0]][0])),
        "i2_ma": 1e3 * float(np.real(op[COILS[1]][0])),
    }
    if "aged_current" in op:
        found["aged_ma"] = 1e3 * float(np.real(op["aged_current"][0]))
        found["fresh_ma"] = 1e3 * float(np.real(op["fresh_current"][0]))
        found["shift_mv"] = 1e3 * float(np.real(op["threshold_shift"][0]))
    return found


def read_points(folder, raw, count):
    plots = read_raw(folder / raw)
    return [figures(find_plot(plots, "Operating Point", index),
                    find_plot(plots, "AC Analysis", index),
                    find_plot(plots, "Noise Spectral Density", index))
            for index in range(count)]


# runs

def cells():
    return environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST")


def sources():
    return ["vs emf 0 dc 0 ac 1", f"ven endrive 0 {run_supply()}"]


def run_fresh(folder):
    text = deck("fresh", sources(), ["set appendwrite", *analyses("fresh.raw", ())], cells())
    simulate(folder, "fresh", text)
    return read_points(folder, "fresh.raw", 1)[0]


def run_levels(folder, case, degradations, name):
    text = deck(f"{case.device} {case.mechanism}", sources(),
                control(case, f"{name}.raw", degradations), cells(), case.card)
    simulate(folder, name, text)
    points = read_points(folder, f"{name}.raw", len(degradations))

    # the solved shift must leave the asked share of the current at the aged operating point
    for degradation, point in zip(degradations, points):
        if case.fingers:
            fall = current_fall(point["aged_ma"], point["fresh_ma"])
            if abs(fall - degradation) > CURRENT_TOLERANCE:
                sys.exit(f"{case.key}: the current fell by {100 * fall:.2f} %, "
                         f"not {100 * degradation:.1f} %")
    return points


def search(folder, case, fresh):
    """Figures at every degradation run, and the bracket of the first failure (or None)."""
    points = {}
    degradations = list(case.coarse)
    for step in range(REFINE_PASSES + 1):
        progress(f"{case.key} pass {step + 1}, {len(degradations)} points")
        for degradation, point in zip(degradations, run_levels(folder, case, degradations,
                                                               f"{case.key}_{step + 1}")):
            point["failed"] = failed_criteria(point, fresh, LIMITS)
            points[degradation] = point
        bracket = first_failure([(0.0, False)] + [(level, bool(point["failed"]))
                                                  for level, point in points.items()])
        if bracket is None:
            break
        degradations = refine(*bracket, REFINE_POINTS)
    return points, bracket


def record_case(case, points, bracket):
    entry = {
        "key": case.key, "device": case.device, "mechanism": case.mechanism,
        "points": [{"degradation": level, "label": case.label(level), **points[level]}
                   for level in sorted(points)],
        "end": case.label(max(case.coarse)),
        "failure": None,
    }
    if bracket is not None:
        passing, failing = bracket
        entry["failure"] = {"degradation": failing, "label": case.label(failing),
                            "passing": case.label(passing) if passing else "fresh",
                            "criteria": points[failing]["failed"]}
        if case.scale == "fraction":
            report(f"{case.key}_failure_pct", 100 * failing)
        else:
            report(f"{case.key}_failure_ohm", case.deck_value(failing))
    return entry


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", nargs=2, type=Path, metavar=("RUNS", "OUT"),
                        help="write the table of a finished run folder")
    parser.add_argument("--follow", nargs=2, metavar=("RUNS", "PID"),
                        help="print the corners' progress until process PID ends")
    arguments = parser.parse_args()
    if arguments.table:
        write_table(*arguments.table)
        return
    if arguments.follow:
        follow(Path(arguments.follow[0]), int(arguments.follow[1]))
        return

    folder = run_folder()
    netlist = environment_file("SIGNOFF_NETLIST").read_text()
    started = time.monotonic()

    progress("fresh")
    try:
        fresh = run_fresh(folder)
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"fresh run: {error}")
    if fresh["edge_hz"] is None or failed_criteria(fresh, fresh, LIMITS):
        sys.exit("the fresh circuit already fails a criterion")

    record = {"corner": os.environ.get("SIGNOFF_CORNER"),
              "process": os.environ.get("SIGNOFF_PROCESS"),
              "vdd": run_supply(), "temp": run_temperature(), "fresh": fresh, "cases": []}
    for case in cases(netlist):
        try:
            points, bracket = search(folder, case, fresh)
        except (RawFileError, KeyError, ValueError) as error:
            sys.exit(f"{case.key}: {error}")
        record["cases"].append(record_case(case, points, bracket))
        progress(f"{case.key} done at {time.monotonic() - started:.0f} s")
    (folder / "ageing.json").write_text(json.dumps(record, indent=1) + "\n")

    report("fresh_gain_db", fresh["gain_db"])
    report("fresh_edge_ghz", fresh["edge_hz"] / 1e9)
    report("fresh_nf_db", fresh["nf_db"])
    report("fresh_s11_max_db", fresh["s11_max_db"])
    errors = {f"{entry['key']} {point['label']}":
              abs(current_fall(point["aged_ma"], point["fresh_ma"]) - point["degradation"])
              for entry in record["cases"] for point in entry["points"] if "aged_ma" in point}
    report("hci_current_error_pct", 100 * greatest(errors)[0])


# progress and table

def follow(runs, pid):
    shown = {}
    while True:
        for log in sorted(runs.glob("spec/ageing/*/command.log")):
            lines = log.read_text(errors="replace").splitlines()
            for line in lines[shown.get(log, 0):]:
                print(line, flush=True)
            shown[log] = len(lines)
        try:
            os.kill(pid, 0)
        except OSError:
            return
        time.sleep(10)


CRITERIA = ("3 dB of gain lost at 2.4 GHz, 10 % of the band edge lost, the noise figure at "
            "2.4 GHz above 4.5 dB, or S11 above -8 dB anywhere from 0.4 to 2.5 GHz")
NOTES = [
    f"Failure: {CRITERIA}.",
    "Band edge: the first frequency above 2.4 GHz where the differential gain has fallen "
    "3 dB below its 2.4 GHz value.",
    "HCI: every finger of the device takes the threshold shift that leaves (1 - alpha) of "
    "its fresh drain current at the aged operating point.",
    "SBD: a path from the gate to the drain or the source (M3 and M4 from vcas_hg), given "
    "by its resistance, lower is worse.",
    "EM: resistance in series with the load, between the bench coil and lp1 or lp2.",
]


def figure_cells(point):
    edge = f"above {SWEEP_TOP_GHZ}" if point["edge_hz"] is None else \
        f"{point['edge_hz'] / 1e9:.2f}"
    return [f"{point['gain_db']:.2f}", edge, f"{point['nf_db']:.2f}",
            f"{point['s11_max_db']:.2f}"]


def verdict(point):
    return " and ".join(point["failed"]) or "passes"


def layout(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def at_label(entry, label):
    return next((point for point in entry["points"] if point["label"] == label), None)


def failure_rows(record):
    rows = [("Device", "Mechanism", "Degradation at failure", "Last pass", "Fails on",
             "Gain dB", "Edge GHz", "NF dB", "S11 dB"),
            ("fresh", "", "", "", "", *figure_cells(record["fresh"]))]
    for entry in record["cases"]:
        failure = entry["failure"]
        if failure is None:
            words = "down to" if entry["mechanism"].startswith("SBD") else "up to"
            rows.append((entry["device"], entry["mechanism"],
                         f"no failure {words} {entry['end']}", "", "",
                         *figure_cells(at_label(entry, entry["end"]))))
            continue
        point = at_label(entry, failure["label"])
        rows.append((entry["device"], entry["mechanism"], failure["label"], failure["passing"],
                     " and ".join(failure["criteria"]), *figure_cells(point)))
    return rows


def sbd_rows(record):
    rows = [("Device", "Path", "Fails on", "Gain dB", "Edge GHz", "NF dB", "S11 dB", "I1 mA",
             "I2 mA")]
    for entry in record["cases"]:
        if entry["mechanism"].startswith("SBD"):
            point = at_label(entry, ohms(SBD_OHM))
            rows.append((entry["device"], entry["mechanism"][4:], verdict(point),
                         *figure_cells(point), f"{point['i1_ma']:.3f}", f"{point['i2_ma']:.3f}"))
    return rows


def hci_rows(record):
    rows = [("Device", "Fails on", "Gain dB", "Edge GHz", "NF dB", "S11 dB", "Shift mV",
             "Branch current fall %", "Worst current error %")]
    for entry in record["cases"]:
        if entry["mechanism"] != "HCI":
            continue
        point = at_label(entry, "40.0 %")
        branch = DEVICES[entry["device"]].branch
        error = max(abs(current_fall(item["aged_ma"], item["fresh_ma"]) - item["degradation"])
                    for item in entry["points"])
        rows.append((entry["device"], verdict(point), *figure_cells(point),
                     f"{point['shift_mv']:.0f}",
                     f"{100 * current_fall(point[branch], record['fresh'][branch]):.1f}",
                     f"{100 * error:.2f}"))
    return rows


def write_table(runs, out):
    records = [json.loads(path.read_text())
               for path in sorted(runs.glob("spec/ageing/*/ageing.json"))]
    if not records:
        sys.exit(f"no ageing.json under {runs}/spec/ageing")
    order = {"tt": 0, "ss_hot": 1}
    records.sort(key=lambda record: order.get(record["corner"], len(order)))

    lines = ["dholna ageing record, high gain, extracted cells", "", *NOTES]
    for record in records:
        fresh = record["fresh"]
        lines += ["", "",
                  f"Corner {record['corner']} ({record['process']}, {record['vdd']:g} V, "
                  f"{record['temp']:g} C), fresh drain currents I1 {fresh['i1_ma']:.3f} mA "
                  f"and I2 {fresh['i2_ma']:.3f} mA",
                  "", "Least degradation that fails, and the figures there:", ""]
        lines += layout(failure_rows(record))
        lines += ["", f"Soft breakdown through {ohms(SBD_OHM)}:", ""]
        lines += layout(sbd_rows(record))
        lines += ["", "Hot-carrier loss of 40 % of the drain current:", ""]
        lines += layout(hci_rows(record))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
