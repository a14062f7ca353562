import shutil
import subprocess
from pathlib import Path

import pytest

from isoquart import bandgap_schematic, netlist
from isoquart.cli import main
from isoquart.sizes import SizesError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = (ROOT / "design" / "bandgap.toml").read_text()
SECOND = 'second = {model = "nfet_01v8_lvt", w = 8.0, l = 4.0, fingers = 16}'
COMPENSATION = 'compensation = {model = "cap_mim_m3_1", w = 27.0, l = 27.0, count = 3}'
PAIR = 'pair = {model = "pfet_01v8_lvt", w = 15.0, l = 20.0, fingers = 2}'
CELLS = ("bandgap_core", "bandgap_amp", "bandgap_startup", "bandgap")


def _copy(tmp_path, monkeypatch, text):
    """A copy of the schematics, the sizes and TEXT as design/bandgap.toml, in TMP_PATH as the working folder."""
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "xschem", "xschem")
    Path("design").mkdir()
    shutil.copy(ROOT / "design" / "sizes.toml", "design/sizes.toml")
    shutil.copy(ROOT / "design" / "servo.toml", "design/servo.toml")
    Path("design/bandgap.toml").write_text(text)
    return ["schematic", "--sizes", "design/sizes.toml", "--bandgap", "design/bandgap.toml", "--folder", "xschem"]


def _netlist(folder, cell):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"), "--tcl",
                          "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", f"{cell}.spice",
                          str(folder / f"{cell}.sch")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return netlist.read(folder / f"{cell}.spice", cell)


# COMMITTED SCHEMATICS
def test_committed_schematics_in_step():
    design = bandgap_schematic.load(ROOT / "design" / "bandgap.toml")
    assert bandgap_schematic.write(design, ROOT / "xschem", check=True) == []


def test_generated_files_say_so():
    for cell in CELLS:
        second = (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines()[1]
        assert second.startswith("T {Written by `isoquart schematic` from design/bandgap.toml. Do not edit by hand.}")
        second = (ROOT / "xschem" / f"{cell}.sym").read_text().splitlines()[1]
        assert second.startswith("T {Written by `isoquart schematic`. Do not edit by hand.}")


# REFUSED SIZES
def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="can't read the bandgap sizes"):
        bandgap_schematic.load(tmp_path / "none.toml")


def test_garbled_toml():
    with pytest.raises(SizesError, match="not valid TOML"):
        bandgap_schematic.parse(DESIGN[: len(DESIGN) // 2] + "\n[[[")


@pytest.mark.parametrize("old, new, message", [
    (SECOND, SECOND.replace(", fingers = 16", ""), "no amplifier.second.fingers"),
    ("r1 = 3 ", "", "no core.r1"),
    ("startup_tap = 11 ", "startup_tap = 14 ", "core.startup_tap: 14 units must lie under"),
    ("[reference]", "[references]", r"no \[reference\] table"),
    (SECOND, SECOND.replace("w = 8.0", 'w = "8"'), r"amplifier.second.w: expected a number, found '8'"),
    (SECOND, SECOND.replace("l = 4.0", "l = -4.0"), "amplifier.second.l: must be positive"),
    (SECOND, SECOND.replace("fingers = 16", "fingers = 1.5"), "amplifier.second.fingers: expected a whole number"),
    ("chain = 24", "chain = 0", "reference.chain: expected a whole number"),
    ("core_length = 32.0", "core_length = true", "resistors.core_length: expected a number"),
    ('mirror = {model = "pfet_01v8"', 'mirror = {model = "nfet_01v8"', "core.mirror.model: 'nfet_01v8' is not one"),
    ("width = 0.69", "width = 0.7", "resistors.width: res_high_po comes in 0.35, 0.69"),
    (COMPENSATION, COMPENSATION.replace("w = 27.0", "w = 31.0"), "amplifier.compensation.w: 31 um lies outside"),
    (COMPENSATION, COMPENSATION.replace(", count = 3", ""), "no amplifier.compensation.count"),
    (COMPENSATION, COMPENSATION.replace("cap_mim_m3_1", "cap_mim_m4_2"),
     "amplifier.compensation.model: 'cap_mim_m4_2'"),
    ("nulling = 3 ", "nulling = 0 ", "amplifier.nulling: expected a whole number"),
    (PAIR, PAIR.replace("fingers = 2", "fingers = 0"), "amplifier.pair.fingers: expected a whole number"),
    (SECOND, SECOND.replace("fingers = 16", "fingers = 16, nf = 2"), "amplifier.second: unknown key 'nf'"),
])
def test_bad_sizes(old, new, message):
    assert old in DESIGN
    with pytest.raises(SizesError, match=f"^design/bandgap.toml: {message}"):
        bandgap_schematic.parse(DESIGN.replace(old, new, 1))


def test_refused_sizes_write_nothing(tmp_path, monkeypatch, capsys):
    command = _copy(tmp_path, monkeypatch, DESIGN.replace(SECOND, SECOND.replace("w = 8.0", 'w = "8"')))
    before = {path.name: path.read_text() for path in Path("xschem").iterdir()}
    assert main(command) == 2
    assert "design/bandgap.toml: amplifier.second.w: expected a number" in capsys.readouterr().err
    assert {path.name: path.read_text() for path in Path("xschem").iterdir()} == before


# CHECK AND WRITE
def test_check_reports_stale(tmp_path, monkeypatch, capsys):
    command = _copy(tmp_path, monkeypatch, DESIGN)
    assert main(command + ["--check"]) == 0
    Path("design/bandgap.toml").write_text(DESIGN.replace(SECOND, SECOND.replace("fingers = 16", "fingers = 12")))
    before = (Path("xschem") / "bandgap_amp.sch").read_text()
    capsys.readouterr()
    assert main(command + ["--check"]) == 1
    assert capsys.readouterr().out.splitlines() == [f"stale {Path('xschem') / 'bandgap_amp.sch'}"]
    assert (Path("xschem") / "bandgap_amp.sch").read_text() == before
    assert main(command) == 0
    assert main(command + ["--check"]) == 0


def test_size_change_reaches_schematic(tmp_path, monkeypatch):
    text = (DESIGN.replace(SECOND, SECOND.replace("fingers = 16", "fingers = 12"))
            .replace("chain = 24", "chain = 25").replace("ratio = 24 ", "ratio = 6 "))
    command = _copy(tmp_path, monkeypatch, text)
    assert main(command) == 0
    folder = Path("xschem").resolve()
    assert "T {second stage, 12 fingers}" in (folder / "bandgap_amp.sch").read_text()
    second = [i for i in _netlist(folder, "bandgap_amp").instances if i.name == "XN0"]
    assert [(i.nodes[0], i.params["w"], i.params["m"]) for i in second] == [("vg", 8, 12)]
    core = _netlist(folder, "bandgap_core")
    chain = sorted(i.name for i in core.instances if i.name.startswith("XRO"))
    assert len(chain) == 25 and next(i for i in core.instances if i.name == "XRO25").nodes[:2] == ["ro_24", "vor"]
    assert next(i for i in core.instances if i.name == "XQ2").params["m"] == 6
