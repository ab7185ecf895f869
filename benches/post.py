"""Shared steps of the post scripts and command benches: find the run, run decks, print figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import find_plot, read_raw


# the schematic netlists of both cells, under the top level that the decks include
SCHEMATICS = [Path(__file__).resolve().parent.parent / "circuits" / name
              for name in ("lna_core.spice", "lna_bias.spice")]


def run_folder() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set: the post script runs after a signoff bench")
    return Path(folder)


def run_temperature() -> float:
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        sys.exit("SIGNOFF_TEMP is not set: the noise figure needs the run's temperature")
    return float(text)


def run_supply() -> float:
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        sys.exit("SIGNOFF_VDD is not set")
    return float(text)


def plot(raw_name: str, kind: str, index: int | None = None):
    return find_plot(read_raw(run_folder() / raw_name), kind, index)


def report(name: str, value: float) -> None:
    # a figure that is not a finite number must not reach the judge as one
    if not math.isfinite(value):
        sys.exit(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.6g}")


def printed_figures(text: str) -> dict:
    """The figures in a bench's printout, read back from its "name = value" lines."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def environment_file(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{name} is not set: this bench runs as a signoff command bench")
    path = Path(value)
    if not path.is_file():
        sys.exit(f"{name} names {path}, which does not exist")
    return path


def enabled_deck(title: str, includes: list, control: list, low_power: bool = False,
                 source: str = "0", cell_wiring: bool = False) -> str:
    """A deck of dholna enabled in high gain, in the bench environment, with lp low unless
    low_power, the source EMF quiet unless source gives its value, and the top level's
    estimate of lna_core's output wiring where cell_wiring (for the schematics).

    includes names the model header and the cells, in that order.
    """
    root = Path(__file__).resolve().parent.parent
    lines = [
        f"* {title}",
        *[f".include {path}" for path in includes],
        f".include {root / 'circuits' / 'dholna.spice'}",
        f".include {root / 'benches' / 'environment.spice'}",
        "",
        "vdd vdd 0 {vdd}",
        f"vs emf 0 {source}",
        "ven endrive 0 {vdd}",
        "vlg lgdrive 0 0",
        "vlp lpdrive 0 {vdd}" if low_power else "vlp lpdrive 0 0",
        "xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment",
        "xdut rfin outp outn lp1 lp2 en lg lp vdd 0 dholna" + " cell_wiring=1" * cell_wiring,
        "",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(folder: Path, name: str, text: str) -> str:
    """Write NAME.spice in folder and run it in batch mode, keeping NAME.log.

    Returns why the run failed, or an empty string.
    """
    path = folder / f"{name}.spice"
    path.write_text(text)
    log_path = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        return "ngspice is not on PATH"
    log = result.stdout + result.stderr
    log_path.write_text(log)

    # ngspice leaves 0 as its exit code after a failed write or a bad alter
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        shown = "\n".join(errors[:5]) or log[-1500:]
        return f"ngspice failed on {name} (exit {result.returncode}), see {log_path}:\n{shown}"
    return ""

