import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from isoquart import spice
from isoquart.cli import main
from isoquart.estimate import Terms

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = ("input_combiner", "output_combiner")
NETLISTS = CELLS + ("multiplier_core", "replica")


def row_max(config, name):
    """The max of the sign-off row NAME in the configuration CONFIG (a path under the project's root)."""
    rows = tomllib.loads((ROOT / config).read_text())["spec"]
    found = [row["max"] for row in rows if row["name"] == name]
    assert len(found) == 1, f"{config}: {len(found)} rows named {name}"
    return found[0]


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
def hand_netlists(tmp_path_factory):
    """The combiner netlists of the hand sizes (tests/cases/hand_sizes.toml), drawn and netlisted in a copy."""
    folder = tmp_path_factory.mktemp("hand")
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    assert main(["schematic", "--sizes", str(CASES / "hand_sizes.toml"), "--folder", str(folder / "xschem"),
                 "--bandgap", str(ROOT / "design" / "bandgap.toml"),
                 "--servo", str(ROOT / "design" / "servo.toml")]) == 0
    for cell in CELLS:
        run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschem" / "xschemrc"),
                              "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(folder),
                              "-N", f"{cell}.spice", str(folder / "xschem" / f"{cell}.sch")],
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.fixture(scope="session")
def terms():
    data = tomllib.loads((CASES / "combiner_terms.toml").read_text())
    return {entry["l"]: Terms(entry["vt"], entry["ucox"]) for entry in data["terms"]}


def ngspice_op(folder, deck, names):
    """Run DECK in FOLDER as the tool runs its sweeps and return the printed values of NAMES."""
    values = spice.printed(spice.run_one(spice.Sweep(folder.name, deck), folder.parent))
    missing = [name for name in names if name not in values]
    assert not missing, f"ngspice printed no {', '.join(missing)} in {folder}/ngspice.log"
    return {name: values[name] for name in names}
