"""Drain currents at the operating point, schematic against the simulated (extracted) cells."""

import sys

import numpy as np

from benches.post import SCHEMATICS, enabled_deck, environment_file, report, run_deck, run_folder
from measure import RawFileError, find_plot, greatest, read_raw

COILS = {"i1": "i(v.xenv.xcoils.vid1)", "i2": "i(v.xenv.xcoils.vid2)"}


def deck(header, cells, cell_wiring):
    control = ["op", "write op.raw v(en) " + " ".join(COILS.values())]
    return enabled_deck("dholna schematic match: operating point", [header, *cells], control,
                        cell_wiring=cell_wiring)


def drain_currents(folder, name, header, cells, cell_wiring=False):
    folder.mkdir(exist_ok=True)
    failure = run_deck(folder, name, deck(header, cells, cell_wiring))
    if failure:
        sys.exit(failure)
    point = find_plot(read_raw(folder / "op.raw"), "Operating Point")
    return {name: float(np.real(point[vector][0])) for name, vector in COILS.items()}


def main():
    folder = run_folder()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    try:
        simulated = drain_currents(folder / "simulated", "simulated", header, [netlist])
        schematic = drain_currents(folder / "schematic", "schematic", header, SCHEMATICS,
                                   cell_wiring=True)
    except (RawFileError, KeyError) as error:
        sys.exit(f"schematic match: {error}")
    differences = {}
    for name in COILS:
        difference = 100 * (schematic[name] / simulated[name] - 1)
        differences[name] = abs(difference)
        report(f"{name}_ma", 1e3 * simulated[name])
        report(f"{name}_schematic_ma", 1e3 * schematic[name])
        report(f"{name}_difference_pct", difference)
    report("difference_pct", greatest(differences)[0])


if __name__ == "__main__":
    main()
