"""Shared steps of the post scripts: find the run, read its raw file, print figures."""

import math
import os
import sys
from pathlib import Path

from measure import find_plot, read_raw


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
