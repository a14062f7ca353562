import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from isoquart.estimate import Terms

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = ("input_combiner", "output_combiner")
NETLISTS = CELLS + ("multiplier_core",)


def build_netlists(folder):
    """Netlist the combiners and the core with xschem into FOLDER/netlist, as `make netlists` does."""
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(["make", "-s", f"BUILD={folder}"] + [f"{folder}/netlist/{cell}.spice" for cell in NETLISTS],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return Path(folder) / "netlist"


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    return build_netlists(tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="session")
def terms():
    data = tomllib.loads((CASES / "combiner_terms.toml").read_text())
    return {entry["l"]: Terms(entry["vt"], entry["ucox"]) for entry in data["terms"]}


def ngspice_op(folder, deck, names):
    """Run DECK in FOLDER with one thread and return the printed values of NAMES."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = {}
    for line in run.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key.strip() in names:
            values[key.strip()] = float(value.split()[0])
    missing = [name for name in names if name not in values]
    assert not missing, f"ngspice printed no {', '.join(missing)}:\n{run.stdout[-2000:]}"
    return values
