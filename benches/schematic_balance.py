"""Gain and phase imbalance at 2.4 GHz on the schematics of both cells, beside the simulated (extracted) cells."""

import sys

from benches.post import (SCHEMATICS, enabled_deck, environment_file, plot, report, run_deck,
                          run_folder, run_supply)
from measure import RawFileError, imbalance_db, phase_error_deg, value_at

# passes of each deck: figure suffix, lg and lp levels
MODES = {"": (0, 0), "_lg": (1, 0), "_lp": (0, 1)}


def balance_deck(name, includes, modes, cell_wiring):
    vdd = run_supply()
    control = ["save v(outp) v(outn)"]
    for index, suffix in enumerate(modes):
        lg, lp = MODES[suffix]
        control += [f"alter vlg dc={lg * vdd:g}", f"alter vlp dc={lp * vdd:g}",
                    "ac lin 3 0.4e9 2.4e9", f"write {name}.raw v(outp) v(outn)"]
        if index == 0:
            control.append("set appendwrite")
    return enabled_deck(f"dholna schematic balance: {name}", includes, control, source="dc 0 ac 1",
                        cell_wiring=cell_wiring)


def imbalance(folder, name, includes, modes, cell_wiring=False):
    """Imbalance and phase error at 2.4 GHz of each pass, by figure suffix."""
    failure = run_deck(folder, name, balance_deck(name, includes, modes, cell_wiring))
    if failure:
        sys.exit(failure)
    figures = {}
    for index, suffix in enumerate(modes):
        sweep = plot(f"{name}.raw", "AC Analysis", index)
        outp, outn = sweep["v(outp)"], sweep["v(outn)"]
        figures[suffix] = (value_at(sweep.scale, imbalance_db(outp, outn), 2.4e9),
                           value_at(sweep.scale, phase_error_deg(outp, outn), 2.4e9))
    return figures


def main():
    folder = run_folder()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    try:
        schematic = imbalance(folder, "schematic", [header, *SCHEMATICS], list(MODES),
                              cell_wiring=True)
        simulated = imbalance(folder, "simulated", [header, netlist], [""])
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"schematic balance: {error}")
    for suffix, (amplitude, phase) in schematic.items():
        report(f"imbalance{suffix}_db", amplitude)
        report(f"phase_error{suffix}_deg", phase)
    report("imbalance_simulated_db", simulated[""][0])
    report("imbalance_difference_db", schematic[""][0] - simulated[""][0])


if __name__ == "__main__":
    main()
