import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from isoquart import loop_schematic, netlist
from isoquart.cli import main
from isoquart.sizes import SizesError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = (ROOT / "design" / "servo.toml").read_text()
KIT = "sky130_fd_pr__"
CLAMP = '{name = "XNCR", group = "headroom clamp", model = "nfet_01v8", pins = ["vcr", "vcr", "vss", "vss"], w = 0.5'
LOOP = '{name = "XCL", group = "loop capacitor and hold", model = "cap_mim_m3_1", pins = ["vcm", "vss"], w = 22, l = 22'
UNIT = '{name = "XRO11", group = "reference shift", model = "res_high_po_0p69", pins = ["refp", "refn", "vss"], l = 57}'
PORTS = {
    "servo": ["vdd", "vss", "pbias", "hold", "vcm", "vo", "rp", "rn", "routp", "routn", "rn1"],
    "bias": ["vdd", "vss", "vcm", "rp", "rn", "routp", "routn", "rn1"],
    "multiplier": ["vdd", "vss", "xp", "xn", "yp", "yn", "outp", "outn", "vcm"],
}
TOP = {
    "multiplier": {"XCORE": ("multiplier_core", ["xp", "xn", "yp", "yn", "vcm", "outp", "outn", "vdd", "vss"]),
                   "XREPLICA": ("replica", ["rp", "rn", "rp", "rn", "routp", "routn", "rn1", "vdd", "vss"]),
                   "XBIAS": ("bias", ["vdd", "vss", "vcm", "rp", "rn", "routp", "routn", "rn1"])},
    "bias": {"XBANDGAP": ("bandgap", ["vdd", "vss", "vr", "vxr", "vor", "pbias", "hold"]),
             "XSERVO": ("servo", [net if net != "vo" else "vcm" for net in PORTS["servo"]])},
}


@pytest.fixture(scope="module")
def circuits(tmp_path_factory):
    """Every subcircuit of multiplier.spice, netlisted from the committed schematics as `make netlists` does."""
    folder = tmp_path_factory.mktemp("build")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(["make", "-s", f"BUILD={folder}", f"{folder}/netlist/multiplier.spice"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return netlist.parse((folder / "netlist" / "multiplier.spice").read_text(), "multiplier.spice")


def _copy(tmp_path, monkeypatch, text):
    """A copy of the schematics and the sizes with TEXT as design/servo.toml, in TMP_PATH as the working folder."""
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "xschem", "xschem")
    Path("design").mkdir()
    for name in ("sizes.toml", "bandgap.toml"):
        shutil.copy(ROOT / "design" / name, Path("design") / name)
    Path("design/servo.toml").write_text(text)
    return ["schematic", "--sizes", "design/sizes.toml", "--bandgap", "design/bandgap.toml", "--servo",
            "design/servo.toml", "--folder", "xschem"]


def _netlist(folder, cell):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"), "--tcl",
                          "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", f"{cell}.spice",
                          str(folder / f"{cell}.sch")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return netlist.parse((folder / f"{cell}.spice").read_text(), f"{cell}.spice")


def _expected(device):
    """The netlist's view of one device of the sizes: nodes, model and sizes, with the kit's m for the count."""
    model = device["model"]
    sizes = {"l": device["l"], "m": device.get("fingers", device.get("units", 1))}
    if "fet_" in model or "cap_" in model:
        sizes["w"] = device["w"]
    return device["pins"], KIT + model, sizes


def _found(instance):
    sizes = {key: instance.params.get(key) for key in ("l", "w") if key in instance.params}
    sizes["m"] = instance.params.get("m")
    return instance.nodes, instance.model, sizes


# COMMITTED SCHEMATICS
def test_committed_schematics_in_step():
    parts = loop_schematic.load(ROOT / "design" / "servo.toml")
    assert loop_schematic.write(parts, ROOT / "xschem", check=True) == []


def test_generated_files_say_so():
    second = (ROOT / "xschem" / "servo.sch").read_text().splitlines()[1]
    assert second.startswith("T {Written by `isoquart schematic` from design/servo.toml. Do not edit by hand.}")
    for name in ("bias.sch", "multiplier.sch", "servo.sym", "bias.sym", "multiplier.sym"):
        second = (ROOT / "xschem" / name).read_text().splitlines()[1]
        assert second.startswith("T {Written by `isoquart schematic`. Do not edit by hand.}"), name


# DRAWN SERVO AGAINST ITS SIZES
def test_servo_holds_every_device(circuits):
    devices = tomllib.loads(DESIGN)["device"]
    instances = circuits["servo"].instances
    assert [i.name for i in instances] == [device["name"] for device in devices]
    for device, instance in zip(devices, instances):
        assert _found(instance) == _expected(device), device["name"]


def test_repeated_units_stay_separate(circuits):
    units = [i for i in circuits["servo"].instances if i.nodes[:2] == ["refp", "refn"]]
    assert len(units) == 12 and all(i.params["m"] == 1 for i in units)


@pytest.mark.parametrize("cell", PORTS)
def test_port_order(circuits, cell):
    assert circuits[cell].ports == PORTS[cell]


@pytest.mark.parametrize("cell", TOP)
def test_top_instances(circuits, cell):
    assert {i.name: (i.model, i.nodes) for i in circuits[cell].instances} == TOP[cell]


def test_only_kit_devices_below_the_multiplier(circuits):
    # the reader refuses any element but X lines, so a source, an ideal resistor or a controlled source fails it
    def leaves(cell):
        for instance in circuits[cell].instances:
            if instance.model in circuits:
                yield from leaves(instance.model)
            else:
                yield instance
    models = {instance.model for instance in leaves("multiplier")}
    assert models and all(model.startswith(KIT) for model in models), models


def test_size_change_reaches_the_netlist(tmp_path, monkeypatch):
    text = DESIGN.replace(CLAMP + ", l = 3.67, fingers = 96}", CLAMP + ", l = 3.67, fingers = 72}")
    text = text.replace(f"    {UNIT},\n", "").replace(LOOP + ", units = 1}", LOOP + ", units = 2}")
    assert text.count("\n") == DESIGN.count("\n") - 1 and "fingers = 72" in text and "units = 2" in text
    command = _copy(tmp_path, monkeypatch, text)
    assert main(command) == 0
    circuit = _netlist(Path("xschem").resolve(), "servo")["servo"]
    instances = {i.name: i for i in circuit.instances}
    assert "XRO11" not in instances and len(instances) == 75
    assert instances["XNCR"].params["m"] == 72 and instances["XCL"].params["m"] == 2


# REFUSED SIZES
def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="none.toml: can't read the servo's sizes"):
        loop_schematic.load(tmp_path / "none.toml")


def test_garbled_toml():
    with pytest.raises(SizesError, match="^design/servo.toml: not valid TOML"):
        loop_schematic.parse(DESIGN[: len(DESIGN) // 2] + "\n[[[")


def test_smallest_sizes_pass():
    text = DESIGN.replace(CLAMP + ", l = 3.67", CLAMP.replace("w = 0.5", "w = 0.42") + ", l = 0.15")
    text = text.replace(LOOP, LOOP.replace("w = 22, l = 22", "w = 2, l = 30"))
    parts = {part.name: part for part in loop_schematic.parse(text)}
    assert (parts["XNCR"].w, parts["XNCR"].l) == (0.42, 0.15) and (parts["XCL"].w, parts["XCL"].l) == (2, 30)


@pytest.mark.parametrize("old, new, message", [
    (CLAMP, CLAMP.replace("w = 0.5", "w = 0.41"), "device XNCR.w: 0.41 um is under the 0.42 um minimum"),
    (CLAMP + ", l = 3.67", CLAMP + ", l = 0.14", "device XNCR.l: 0.14 um is under the 0.15 um minimum"),
    (CLAMP + ", l = 3.67", CLAMP + ", l = -3.67", "device XNCR.l: must be positive"),
    (CLAMP, CLAMP.replace("w = 0.5", 'w = "0.5"'), "device XNCR.w: expected a number, found '0.5'"),
    (CLAMP, CLAMP.replace(", w = 0.5", ""), "no device XNCR.w"),
    ("fingers = 96", "fingers = 0", "device XNCR.fingers: expected a whole number"),
    ("fingers = 96", "fingers = 1.5", "device XNCR.fingers: expected a whole number"),
    ("fingers = 96", "fingers = 96, nf = 2", "device XNCR: unknown key 'nf'"),
    (CLAMP, CLAMP.replace("nfet_01v8", "nfet_03v3_nvt"), "device XNCR.model: 'nfet_03v3_nvt' is not one of"),
    (CLAMP, CLAMP.replace('"vcr", "vcr", "vss", "vss"', '"vcr", "vcr", "vss"'),
     r"device XNCR.pins: expected 4 nets \(d g s b\), found \['vcr', 'vcr', 'vss'\]"),
    (CLAMP, CLAMP.replace('"vcr", "vcr"', '"vcr", "Vcr"'), r"device XNCR.pins: 'Vcr' is no name"),
    (CLAMP, CLAMP.replace('"XNCR"', '"NCR"'), r"device \d+.name: 'NCR' is no name of the form"),
    (CLAMP, CLAMP.replace('"XNCR"', '"XNQ1"'), "device XNQ1: the name is used twice"),
    (CLAMP, CLAMP.replace('group = "headroom clamp", ', ""), "no device XNCR.group"),
    (UNIT, UNIT.replace("l = 57}", "l = 57, fingers = 2}"), "device XRO11: unknown key 'fingers'"),
    (UNIT, UNIT.replace("res_high_po_0p69", "res_high_po_0p70"), "device XRO11.model: 'res_high_po_0p70'"),
    (LOOP, LOOP.replace("w = 22", "w = 30.5"), "device XCL.w: 30.5 um lies outside the 2 to 30 um"),
    (LOOP, LOOP.replace("l = 22", "l = 1.9"), "device XCL.l: 1.9 um lies outside the 2 to 30 um"),
    (LOOP + ", units = 1", LOOP + ", units = 0", "device XCL.units: expected a whole number"),
    ('pins = ["rc1", "vcr", "vss"]', 'pins = ["rc1", "vcrr", "vss"]', "net vcrr reaches only one pin, of XRCR1"),
    ('pins = ["c1", "rn1", "qs", "qs"]', 'pins = ["c1", "rn2", "qs", "qs"]', "port rn1 reaches no device"),
    ('kit = "sky130A"', 'kit = "nokit"', "kit: 'nokit' is not one of sky130A"),
    ('kit = "sky130A"\n', "", "no kit"),
    ('kit = "sky130A"', 'kit = "sky130A"\nports = []', r"unknown key 'ports' \(known: kit, device\)"),
    (LOOP, LOOP.replace('pins = ["vcm", "vss"]', 'pins = ["vcm"]'), "device XCL.pins: expected 2 nets"),
    (UNIT, UNIT.replace('model = "res_high_po_0p69", ', ""), "no device XRO11.model"),
])
def test_bad_sizes(old, new, message):
    assert old in DESIGN
    with pytest.raises(SizesError, match=f"^design/servo.toml: {message}"):
        loop_schematic.parse(DESIGN.replace(old, new, 1))


def test_no_devices():
    text = DESIGN[: DESIGN.index("device = [")] + "device = []\n"
    with pytest.raises(SizesError, match=r"^design/servo.toml: device: expected a list of device tables"):
        loop_schematic.parse(text)


def test_refused_sizes_write_nothing(tmp_path, monkeypatch, capsys):
    command = _copy(tmp_path, monkeypatch, DESIGN.replace(CLAMP, CLAMP.replace("w = 0.5", 'w = "0.5"')))
    before = {path.name: path.read_text() for path in Path("xschem").iterdir()}
    assert main(command) == 2
    assert "design/servo.toml: device XNCR.w: expected a number" in capsys.readouterr().err
    assert {path.name: path.read_text() for path in Path("xschem").iterdir()} == before


def test_missing_sizes_refused_by_the_command(tmp_path, monkeypatch, capsys):
    command = _copy(tmp_path, monkeypatch, DESIGN)
    Path("design/servo.toml").unlink()
    assert main(command) == 2
    assert "design/servo.toml: can't read the servo's sizes" in capsys.readouterr().err


# CHECK AND WRITE
def test_check_reports_stale(tmp_path, monkeypatch, capsys):
    command = _copy(tmp_path, monkeypatch, DESIGN)
    assert main(command + ["--check"]) == 0
    Path("design/servo.toml").write_text(DESIGN.replace("fingers = 96", "fingers = 72"))
    before = (Path("xschem") / "servo.sch").read_text()
    capsys.readouterr()
    assert main(command + ["--check"]) == 1
    assert capsys.readouterr().out.splitlines() == [f"stale {Path('xschem') / 'servo.sch'}"]
    assert (Path("xschem") / "servo.sch").read_text() == before
    assert main(command) == 0
    assert main(command + ["--check"]) == 0


def test_missing_core_symbol_refused(tmp_path, monkeypatch):
    command = _copy(tmp_path, monkeypatch, DESIGN)
    Path("xschem/replica.sym").unlink()
    with pytest.raises(SizesError, match="replica.sym: can't read the symbol"):
        loop_schematic.write(loop_schematic.load("design/servo.toml"), "xschem")
    assert main(command) == 2
