"""Two-tone IIP3 at 2.4 GHz on the simulated cells, high gain, at two tone levels."""

import sys

from benches.model import TWO_TONE_SETTLE, TWO_TONE_WINDOW, TWO_TONES, deck, emf_amplitude
from benches.post import environment_file, plot, report, run_deck, run_folder, run_supply
from measure import RawFileError, two_tone_iip3_dbm

LEVELS_DBM = (-30.0, -25.0)


def two_tone_deck(cells, level):
    amplitude = emf_amplitude(level)
    first, second = TWO_TONES

    # The tones start at zero, as in the model bench, so that the choke holds no
    # DC from a peak. Damping as in the model bench's tone runs.
    sources = [f"vs1 emf mid sin(0 {amplitude:.6g} {first:.6g})",
               f"vs2 mid 0 sin(0 {amplitude:.6g} {second:.6g})",
               f"ven endrive 0 {run_supply()}"]
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    control = ["option xmu=0.4", f"tran 2p {stop:.6g} 0 2p",
               f"write two_tone_{-level:.0f}.raw v(outp) v(outn)"]
    return deck(f"two tones of {level:g} dBm each", sources, control, cells)


def main():
    folder = run_folder()
    cells = (environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST"))
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    intercepts = []
    for level in LEVELS_DBM:
        name = f"two_tone_{-level:.0f}"
        failure = run_deck(folder, name, two_tone_deck(cells, level))
        if failure:
            sys.exit(failure)
        try:
            run = plot(f"{name}.raw", "Transient Analysis")
            iip3 = two_tone_iip3_dbm(run.scale, run["v(outp)"] - run["v(outn)"], TWO_TONES,
                                     level, TWO_TONE_SETTLE, stop)
        except (RawFileError, KeyError, ValueError) as error:
            sys.exit(f"two tones of {level:g} dBm: {error}")
        report(f"iip3_{-level:.0f}dbm_dbm", iip3)
        intercepts.append(iip3)
    report("iip3_dbm", min(intercepts))


if __name__ == "__main__":
    main()
