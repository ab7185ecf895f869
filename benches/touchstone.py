"""Three-port S-parameters of dholna at its pins, both modes, written as Touchstone files."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.post import environment_file, plot, report, run_deck, run_folder, run_supply
from measure import RawFileError, band_max, value_at
from measure.touchstone import write_touchstone

ROOT = Path(__file__).resolve().parent.parent

Z0 = 50.0
SWEEP = (600, 10e6, 6e9)
FEED_H = 10e-3
COUPLING_F = 10e-6
MODES = {"high_gain": 0, "low_gain": 1}
PORTS = ("rfin", "outp", "outn")
CHECKED = 2.4e9
BAND = (0.4e9, 2.5e9)
COMMAND = ("signoff sim signoff/records/touchstone.toml touchstone "
           "--corner tt,ss_cold,ss_hot,ff_hot -j 2 (make touchstone)")

# bench environment outside the network, as in benches/environment.spice
RSOURCE = 50.0
CBOND, LBOND, RBOND = 200e-15, 1e-9, 0.5
CPAD, RPAD = 200e-15, 0.2
LCHOKE, RWIND, RCHOKE_LOSS = 100e-9, 2.0, 2.02e3
CMIX = 250e-15


def s_vectors(ports):
    return [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]


def touchstone_deck(header, netlist, supply):
    lines = [
        "* dholna touchstone: S-parameters at the pins, rfin outp outn",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuits' / 'dholna.spice'}",
        f".include {ROOT / 'benches' / 'environment.spice'}",
        "",
        f"vdd vdd 0 {supply}",
        f"ven en 0 {supply}",
        "vlg lg 0 0",
        "vlp lp 0 0",
        "xcoils vdd lp1 lp2 peaking_coils",
        "xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna",
        "",
        "* DC feed of rfin in place of the choke, open above 10 MHz",
        f"lfeed rfin 0 {FEED_H:g}",
        "",
        "* The port sources hold z0 at DC too, so each port is AC-coupled.",
    ]
    for number, pin in enumerate(PORTS, start=1):
        lines += [f"cport{number} {pin} port{number} {COUPLING_F:g}",
                  f"vport{number} port{number} 0 dc 0 ac 1 portnum {number} z0 {Z0:g}"]

    points, start, stop = SWEEP
    control = []
    for mode, lg in MODES.items():
        control += [
            f"alter vlg dc={lg * supply:g}",
            "op",
            f"write op_{mode}.raw i(v.xcoils.vid1) i(v.xcoils.vid2)",
            f"sp lin {points} {start:g} {stop:g}",
            f"write sp_{mode}.raw " + " ".join(s_vectors(len(PORTS))),
        ]
    lines += ["", ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def s_matrix(run):
    ports = len(PORTS)
    s = np.empty((run.points, ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            s[:, row, column] = run[f"S_{row + 1}_{column + 1}"]
    return s


# the bench environment added back around the network

def environment_response(freq, s):
    """S11 at the board node and gain from the source, with the pad, choke and mixer load."""
    omega = 2 * np.pi * freq
    identity = np.eye(s.shape[1])
    y = np.linalg.solve(Z0 * (identity + s), identity - s)

    # outputs into the mixer's capacitors
    load = np.zeros_like(y[:, 1:, 1:])
    load[:, 0, 0] = load[:, 1, 1] = 1j * omega * CMIX
    outputs = -np.linalg.solve(y[:, 1:, 1:] + load, y[:, 1:, :1])[:, :, 0]
    y_in = y[:, 0, 0] + np.einsum("fk,fk->f", y[:, 0, 1:], outputs)

    # rfin back through the pad and bond wire to the board
    z_rfin = 1 / y_in
    z_pad_branch = RPAD + z_rfin
    y_pad = 1j * omega * CPAD + 1 / z_pad_branch
    z_bond_branch = RBOND + 1j * omega * LBOND + 1 / y_pad
    y_choke = 1 / (RWIND + 1j * omega * LCHOKE) + 1 / RCHOKE_LOSS
    z_board = 1 / (1j * omega * CBOND + y_choke + 1 / z_bond_branch)

    # from a 1 V EMF
    v_board = z_board / (z_board + RSOURCE)
    v_rfin = v_board * (1 / y_pad) / z_bond_branch * z_rfin / z_pad_branch
    v_diff = v_rfin * (outputs[:, 0] - outputs[:, 1])
    s11 = (z_board - RSOURCE) / (z_board + RSOURCE)
    return s11, v_diff / 0.5


def db(values):
    return 20 * np.log10(np.abs(values))


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "not available"
    return head + (" with uncommitted changes" if changes.strip() else "")


def comments(mode, op):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    process = os.environ.get("SIGNOFF_PROCESS", "unknown")
    res = os.environ.get("SIGNOFF_RES", "nominal")
    cap = os.environ.get("SIGNOFF_CAP", "nominal")
    points, start, stop = SWEEP
    lg = "lg low" if MODES[mode] == 0 else "lg high"
    return [
        "dholna, three-port S-parameters at the pins, from the extracted cells lna_core and lna_bias",
        "Ports: 1 rfin, 2 outp, 3 outn, each referred to 50 ohm against vss",
        f"Corner {corner}: process {process}, vdd {run_supply():g} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '?')} C, resistors {res}, capacitors {cap}",
        f"Mode: {mode.replace('_', ' ')} ({lg}), en high",
        f"Drain currents through L1 and L2: {1e3 * op[0]:.3f} mA and {1e3 * op[1]:.3f} mA",
        "  rfin sits at 0 V on the ideal feed. The bench's choke, with its 2 ohm winding,",
        "  holds rfin about 5 mV up, where the drain currents are about 5 % lower at tt.",
        f"Sweep: ngspice .sp, linear, {points} points from {start / 1e6:g} MHz to "
        f"{stop / 1e9:g} GHz",
        "Inside the network: both extracted cells with the top level circuits/dholna.spice,",
        "  the peaking coils from vdd with their series loss (L1 16 nH and 30.2 ohm on lp1,",
        "  L2 8 nH and 15.1 ohm on lp2), an ideal 10 mH DC feed from rfin to vss in place",
        "  of the choke, and an ideal 10 uF coupling capacitor in series with each port.",
        "Outside the network: the source, pad and bond wire, the input choke and the mixer",
        "  load of benches/environment.spice. vdd, en and lg come from ideal sources.",
        f"Commit: {commit()}",
        f"Command: {COMMAND}",
    ]


def main():
    folder = run_folder()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    supply = run_supply()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    failure = run_deck(folder, "touchstone", touchstone_deck(header, netlist, supply))
    if failure:
        sys.exit(failure)

    for mode in MODES:
        try:
            run = plot(f"sp_{mode}.raw", "SP Analysis")
            bias = plot(f"op_{mode}.raw", "Operating Point")
            op = [float(np.real(bias[name][0])) for name in ("i(v.xcoils.vid1)", "i(v.xcoils.vid2)")]
            freq = np.real(run.scale)
            s = s_matrix(run)
            path = folder / f"dholna_{corner}_{mode}.s3p"
            write_touchstone(path, freq, s, Z0, comments(mode, op))
            s11_board, gain = environment_response(freq, s)
        except (RawFileError, KeyError, ValueError) as error:
            sys.exit(f"{mode}: {error}")

        def at(values):
            return value_at(freq, db(values), CHECKED)

        short = "hg" if mode == "high_gain" else "lg"
        report(f"{short}_s11_max_db", band_max(freq, db(s[:, 0, 0]), *BAND)[0])
        report(f"{short}_s21_2g4_db", at(s[:, 1, 0]))
        report(f"{short}_s31_2g4_db", at(s[:, 2, 0]))
        report(f"{short}_s22_2g4_db", at(s[:, 1, 1]))
        report(f"{short}_s33_2g4_db", at(s[:, 2, 2]))
        report(f"{short}_s12_2g4_db", at(s[:, 0, 1]))
        report(f"{short}_s13_2g4_db", at(s[:, 0, 2]))
        report(f"{short}_gain_50ohm_2g4_db", at(s[:, 1, 0] - s[:, 2, 0]))
        report(f"{short}_s11_env_max_db", band_max(freq, db(s11_board), *BAND)[0])
        report(f"{short}_gain_env_2g4_db", at(gain))


if __name__ == "__main__":
    main()
