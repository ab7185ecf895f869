"""Two-tone IIP3 at 2.4 GHz on the simulated cells, high gain, at two tone levels, with lp low and high."""

import sys

from benches.model import TWO_TONE_SETTLE, TWO_TONE_WINDOW, TWO_TONES, two_tone_deck
from benches.post import environment_file, plot, report, run_deck, run_folder
from measure import RawFileError, least, two_tone_iip3_dbm

LEVELS_DBM = (-30.0, -25.0)


def main():
    folder = run_folder()
    cells = (environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST"))
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    for suffix, low_power in (("", False), ("_lp", True)):
        intercepts = {}
        for level in LEVELS_DBM:
            name = f"two_tone{suffix}_{-level:.0f}"
            # damped as in the model bench's tone runs on the transistors
            text = two_tone_deck(cells=cells, level=level, name=name, control=["option xmu=0.4"],
                                 low_power=low_power)
            failure = run_deck(folder, name, text)
            if failure:
                sys.exit(failure)
            try:
                run = plot(f"{name}.raw", "Transient Analysis")
                iip3 = two_tone_iip3_dbm(run.scale, run["v(outp)"] - run["v(outn)"], TWO_TONES,
                                         level, TWO_TONE_SETTLE, stop)
            except (RawFileError, KeyError, ValueError) as error:
                sys.exit(f"two tones of {level:g} dBm{' with lp high' if low_power else ''}: {error}")
            report(f"iip3{suffix}_{-level:.0f}dbm_dbm", iip3)
            intercepts[level] = iip3
        report(f"iip3{suffix}_dbm", least(intercepts)[0])

if __name__ == "__main__":
    main()
