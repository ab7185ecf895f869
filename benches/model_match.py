"""S11 of the model's linear part, fitted from the cells at this corner."""

import sys

from benches.model import (OSDI, drain_settling, fit_small_signal, operating_point, simulate,
                           simulate_at_once, sleep_current, small_signal_deck,
                           small_signal_figures, sweep, wake_deck)
from benches.post import environment_file, report, run_folder
from measure import RawFileError


def main():
    if not OSDI.is_file():
        sys.exit(f"{OSDI} is missing: run make first, which compiles the model")
    folder = run_folder()
    cells = (environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST"))

    # transistor runs
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    simulate_at_once(transistors, {"small_signal": small_signal_deck(cells),
                                   "wake": wake_deck(cells)})

    # linear fit, and the model in the same bench environment
    try:
        runs = {"hg": sweep(transistors), "lg": sweep(transistors, "ac_lg.raw")}
        parameters, _, _ = fit_small_signal(operating_point(transistors),
                                            sleep_current(transistors), runs,
                                            drain_settling(transistors))
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"model fit: {error}")
    behavioural = folder / "model"
    behavioural.mkdir(exist_ok=True)
    simulate(behavioural, "small_signal", small_signal_deck(card=parameters.card()))

    try:
        for mode, suffix, name in (("hg", "", "ac.raw"), ("lg", "_lg", "ac_lg.raw")):
            report(f"s11{suffix}_max_transistors_db", small_signal_figures(runs[mode])[1])
            report(f"s11{suffix}_max_db", small_signal_figures(sweep(behavioural, name))[1])
    except (RawFileError, KeyError, ValueError) as error:
        sys.exit(f"model run: {error}")


if __name__ == "__main__":
    main()
