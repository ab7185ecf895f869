import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in batch mode inside tmp_path and return that folder.

    A missing ngspice fails the test, because a check that cannot run has not passed.
    """
    def run(deck, rawfile=None, ascii=False):
        executable = shutil.which("ngspice")
        if executable is None:
            pytest.fail("ngspice is not on PATH, so the simulation cases cannot run")
        command = [executable, "-b"]
        if rawfile is not None:
            command += ["-r", str(tmp_path / rawfile)]
        command.append(str(deck))

        # Keep the user's .spiceinit and codemodels out of the run.
        environment = dict(os.environ, HOME=str(tmp_path))
        environment.pop("SPICE_ASCIIRAWFILE", None)
        if ascii:
            environment["SPICE_ASCIIRAWFILE"] = "1"

        result = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True,
                                text=True, timeout=60)
        log = (result.stdout + result.stderr)[-2000:]
        if result.returncode != 0:
            pytest.fail(f"ngspice returned {result.returncode} on {deck}:\n{log}")
        if rawfile is not None and not (tmp_path / rawfile).is_file():
            pytest.fail(f"ngspice wrote no {rawfile} from {deck}:\n{log}")
        return tmp_path

    return run


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The model compiled by OpenVAF into a folder of the session's own."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        pytest.fail("openvaf is not on PATH, so the model cannot be compiled")
    target = tmp_path_factory.mktemp("model") / "dholna.osdi"
    result = subprocess.run([openvaf, str(ROOT / "model" / "dholna.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        pytest.fail(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return target


@pytest.fixture
def model_bench(osdi):
    """A deck of the compiled model in the bench environment, small-signal source at the EMF."""

    def text(card, low_gain, control):
        return f"""* model in the bench environment
.include {ROOT}/benches/environment.spice
vdd vdd 0 1.8
vs emf 0 dc 0 ac 1
ven endrive 0 1.8
vlg lgdrive 0 {1.8 if low_gain else 0}
vlp lpdrive 0 0
xenv emf board rfin outp outn lp1 lp2 endrive en lgdrive lg lpdrive lp vdd 0 environment
ndut rfin outp outn lp1 lp2 en lg vdd 0 dholna_model
{card}
.control
pre_osdi {osdi}
set num_threads=1
{control}
.endc
.end
"""

    return text
