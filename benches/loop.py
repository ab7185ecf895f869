"""Phase margin of the bias loop on ng, from Tian's probe in the whole dholna, at high and low power."""

import sys

from benches.post import enabled_deck, environment_file, report, run_deck, run_folder
from measure import (LoopEditError, RawFileError, break_gates, dc_loop_gain_db, device_count,
                     insert_probe, phase_margin, read_tian_runs, tian_control)

CELL = "lna_bias"
DRIVER = "ng"
LOAD = "ng_loop"
DRAINS = ("p1", "p4")
SWEEP = "dec 50 1e3 1e10"
INSTANCE = "xdut.xbias"


def broken_netlist(netlist):
    try:
        broken = break_gates(netlist, CELL, DRIVER, DRAINS, LOAD)
        edited = insert_probe(broken.netlist, CELL, DRIVER, LOAD)
    except LoopEditError as error:
        sys.exit(f"cannot break the loop: {error}")

    ends = {end for _, end in broken.devices}
    if ends != set(DRAINS):
        sys.exit(f"the broken gates reach only {', '.join(sorted(ends))} of {', '.join(DRAINS)}")
    for cell in ("lna_core", CELL):
        before = device_count(netlist, cell)
        after = device_count(edited, cell) - (2 if cell == CELL else 0)
        if before != after:
            sys.exit(f"the edit changed {cell} from {before} to {after} devices")
    names = ", ".join(f"{name} ({end})" for name, end in broken.devices)
    print(f"broken gates: {names}", file=sys.stderr)
    return edited


def deck(header, cells, name="loop", low_power=False):
    vectors = [f"v({INSTANCE}.{DRIVER})", f"v({INSTANCE}.{LOAD})", f"i(v.{INSTANCE}.vloop)"]
    control = tian_control(f"v.{INSTANCE}.vloop", f"i.{INSTANCE}.iloop", vectors, SWEEP,
                           f"{name}_voltage.raw", f"{name}_current.raw")
    text = enabled_deck("dholna loop: Tian's probe on ng, enabled, in the bench environment",
                        [header, cells], control, low_power)
    return text, vectors


def main():
    folder = run_folder()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST").read_text()

    cells = folder / "cells_loop.spice"
    cells.write_text(broken_netlist(netlist))
    for name, suffix, low_power in (("loop", "", False), ("loop_lp", "_lp", True)):
        text, (driver, load, source) = deck(header, cells, name, low_power)
        failure = run_deck(folder, name, text)
        if failure:
            sys.exit(failure)
        try:
            frequency, gain = read_tian_runs(folder / f"{name}_voltage.raw",
                                             folder / f"{name}_current.raw", driver, load, source)
            report(f"dc_loop_gain{suffix}_db", dc_loop_gain_db(frequency, gain))
            margin, unity = phase_margin(frequency, gain)
        except (RawFileError, KeyError, ValueError) as error:
            sys.exit(f"loop gain{' with lp high' if low_power else ''}: {error}")
        report(f"phase_margin{suffix}_deg", margin)
        report(f"unity_gain{suffix}_mhz", unity / 1e6)


if __name__ == "__main__":
    main()
