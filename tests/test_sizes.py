import shutil
import subprocess
from pathlib import Path

import pytest

from isoquart import netlist, schematic, sizes
from isoquart.cli import main
from isoquart.sizes import SizesError

ROOT = Path(__file__).resolve().parents[1]
SIZES = (ROOT / "tests" / "cases" / "hand_sizes.toml").read_text()
CORE_ONLY = SIZES.split("[replica]")[0]


def test_committed_sizes_read():
    design = sizes.load(ROOT / "design" / "sizes.toml")
    assert design.replica == sizes.fraction(design.cells, design.replica.n)
    assert (ROOT / "design" / "sizes.toml").read_text().startswith("# Written by `isoquart size`")
    hand = sizes.parse(SIZES)
    assert hand["input_combiner"].device.w == 4.0 and hand["output_combiner"].load.segments == 2


def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="can't read"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_toml():
    with pytest.raises(SizesError, match="not valid TOML"):
        sizes.parse(SIZES[: len(SIZES) // 2] + "\n[[[")


def test_wrong_kit():
    with pytest.raises(SizesError, match="nokit"):
        sizes.parse(SIZES.replace('kit = "sky130A"', 'kit = "nokit"'))


def test_missing_table():
    with pytest.raises(SizesError, match=r"\[output_combiner.load\]"):
        sizes.parse(SIZES.split("[output_combiner.load]")[0])


@pytest.mark.parametrize("old, new, message", [
    ("w = 4.0\nl = 1.0", "w = -4.0\nl = 1.0", "positive"),
    ("fingers = 2\n\n[input_combiner.load]", "fingers = 0\n\n[input_combiner.load]", "whole number"),
    ("fingers = 2\n\n[input_combiner.load]", "fingers = true\n\n[input_combiner.load]", "whole number"),
    ("w = 4.0\nl = 1.0", 'w = "4"\nl = 1.0', "expected a number"),
    ("k_target = 0.75", "k_target = 0", "positive"),
    ("n = 2", "n = 0", "whole number"),
    ('model = "nfet_01v8"', 'model = "nfet_nokit"', "is not one of"),
    ("w = 2.85\nsegment_l = 15.19", "w = 2.8\nsegment_l = 15.19", "2.85 um wide"),
])
def test_bad_values(old, new, message):
    assert old in SIZES
    with pytest.raises(SizesError, match=message):
        sizes.parse(SIZES.replace(old, new, 1))


def test_finger_width_limit():
    # 0.84 um in 2 fingers is exactly the 0.42 um minimum; 0.83 is just under it
    sizes.parse(CORE_ONLY.replace("w = 1.0", "w = 0.84"))
    with pytest.raises(SizesError, match="finger width 0.415"):
        sizes.parse(CORE_ONLY.replace("w = 1.0", "w = 0.83"))


def test_replica_must_be_the_exact_fraction():
    with pytest.raises(SizesError, match=r"replica.output_device.w is 0.5, where the exact 1/2 fraction of the core "
                                         r"has 0.6$"):
        sizes.parse(SIZES.replace("w = 1.0", "w = 1.2", 1))
    with pytest.raises(SizesError, match="do not divide"):
        sizes.parse(SIZES.replace("n = 2", "n = 4"))


@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130A"', 'kit = "sky130A"\nkits = 1', r"unknown key kits \(known at the top level: kit, "),
    ("fingers = 2\n", "fingers = 2\nfinger = 2\n", r"unknown key input_combiner.device.finger \(known in "
                                                   r"\[input_combiner.device\]: model, w, l, fingers\)"),
    ("[replica]\nn = 2", "[replica]\nn = 2\nm = 2", "unknown key replica.m "),
    ("[multiplier_core.load_cap]", "[multiplier_core.load_caps]", "unknown key multiplier_core.load_caps "),
    ("[output_combiner.load]", "[output_combiner.loads]", "unknown key output_combiner.loads "),
])
def test_unknown_key_refused(old, new, message):
    assert old in SIZES
    with pytest.raises(SizesError, match=r"^hand.toml: " + message):
        sizes.parse(SIZES.replace(old, new, 1), "hand.toml")


def test_unknown_margin_refused():
    text = SIZES + '\n[margins]\nlock = { value = 0.45, point = "tt" }\n'
    assert sizes.parse(text).margins == {"lock": (0.45, "tt")}
    with pytest.raises(SizesError, match=r"^hand.toml: unknown key margins.locks "):
        sizes.parse(text.replace("lock =", "locks ="), "hand.toml")
    with pytest.raises(SizesError, match=r"^hand.toml: unknown key margins.lock.where "):
        sizes.parse(text.replace('point = "tt"', 'point = "tt", where = "tt"'), "hand.toml")


@pytest.mark.parametrize("text, message", [
    ("", "no kit, the process kit of the sizes"),
    ('kit = "sky130A"\n', r"no \[input_combiner\] table"),
    (SIZES.replace("k_target = 0.75", ""), "no k_target$"),
    (SIZES.replace("segment_l = 15.19\nsegments = 4", "segment_l = 15.19", 1), "no input_combiner.load.segments$"),
    (SIZES.replace('model = "nfet_01v8"\n', "", 1), "no input_combiner.device.model$"),
    (SIZES.replace("w = 4.0", "w = -4.0"), "input_combiner.device.w: must be positive"),
    (SIZES.replace("n = 2", "n = 4"), "input_combiner: 2 fingers do not divide by the replica's n of 4"),
    (SIZES.replace('kit = "sky130A"', 'kit = "nokit"'), "kit 'nokit' is not on this machine"),
])
def test_every_error_names_the_file(text, message):
    with pytest.raises(SizesError, match=r"^hand.toml: " + message):
        sizes.parse(text, "hand.toml")


def test_sizes_text_reads_back():
    design = sizes.parse(SIZES)
    assert sizes.parse(sizes.text(design, "a test")) == design


def test_length_limit():
    sizes.parse(CORE_ONLY.replace("l = 2.0", "l = 0.15"))
    with pytest.raises(SizesError, match="under the 0.15 um minimum"):
        sizes.parse(CORE_ONLY.replace("l = 2.0", "l = 0.14"))


# SCHEMATIC WRITER
def _schematics(tmp_path, monkeypatch, text):
    """A copy of the schematics, TEXT as design/sizes.toml and the bandgap's and servo's sizes, in TMP_PATH as the
    working folder."""
    monkeypatch.chdir(tmp_path)
    shutil.copytree(ROOT / "xschem", "xschem")
    Path("design").mkdir()
    Path("design/sizes.toml").write_text(text)
    shutil.copy(ROOT / "design" / "bandgap.toml", "design/bandgap.toml")
    shutil.copy(ROOT / "design" / "servo.toml", "design/servo.toml")
    return Path("xschem"), "design/sizes.toml"


def _netlist(folder, cell):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"), "--tcl",
                          "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", f"{cell}.spice",
                          str(folder / f"{cell}.sch")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return netlist.read(folder / f"{cell}.spice", cell)


def _string(circuit, node):
    """The segments from NODE up to vdd, which must be one series string."""
    segments = [i for i in circuit.instances if "res_high_po" in i.model]
    chain, here = [], node
    while here != "vdd":
        step = [s for s in segments if here in s.nodes[:2] and s not in chain]
        assert len(step) == 1, f"{circuit.name}: no single segment from {here} towards vdd"
        chain.append(step[0])
        here = next(n for n in step[0].nodes[:2] if n != here)
    return chain


def test_committed_schematics_in_step_with_sizes():
    assert schematic.write(sizes.load(ROOT / "design" / "sizes.toml"), ROOT / "xschem", check=True) == []


def test_generated_schematics_say_so():
    for cell in ("input_combiner", "output_combiner", "replica"):
        first, second = (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines()[:2]
        assert first.startswith("v {xschem version=")
        assert second.startswith("T {Written by `isoquart schematic` from design/sizes.toml. Do not edit by hand.}")


def test_check_mode_reports_stale(tmp_path, monkeypatch, capsys):
    folder, path = _schematics(tmp_path, monkeypatch, SIZES)
    assert main(["schematic", "--sizes", path, "--folder", str(folder)]) == 0
    Path(path).write_text(SIZES.replace("l = 1.0", "l = 1.5"))
    capsys.readouterr()
    before = {p.name: p.read_text() for p in folder.glob("*.sch")}
    assert main(["schematic", "--sizes", path, "--folder", str(folder), "--check"]) == 1
    assert {p.name: p.read_text() for p in folder.glob("*.sch")} == before
    assert set(capsys.readouterr().out.splitlines()) == {f"stale {folder / 'input_combiner.sch'}",
                                                         f"stale {folder / 'replica.sch'}"}
    assert main(["schematic", "--sizes", path, "--folder", str(folder)]) == 0
    assert main(["schematic", "--sizes", path, "--folder", str(folder), "--check"]) == 0


def test_model_change_reaches_symbol(tmp_path, monkeypatch):
    folder, path = _schematics(tmp_path, monkeypatch, SIZES.replace('model = "nfet_01v8"', 'model = "nfet_01v8_lvt"'))
    assert main(["schematic", "--sizes", path, "--folder", str(folder)]) == 0
    for cell, devices in (("input_combiner", 2), ("output_combiner", 2), ("replica", 12)):
        text = (folder / f"{cell}.sch").read_text()
        assert text.count("C {sky130_fd_pr/nfet_01v8_lvt.sym}") == devices and "nfet_01v8.sym" not in text
        assert text.count("model=nfet_01v8_lvt\n") == devices
        models = {i.model for i in _netlist(folder, cell).instances if i.name.startswith("XM")}
        assert models == {"sky130_fd_pr__nfet_01v8_lvt"}


def test_device_sizes_reach_attributes(tmp_path, monkeypatch):
    text = SIZES
    for old, new in (("w = 4.0\nl = 1.0\nfingers = 2", "w = 6.0\nl = 1.0\nfingers = 2"),
                     ("w = 2.0\nl = 1.0\nfingers = 1", "w = 3.0\nl = 1.0\nfingers = 1"),
                     ("w = 1.0\nl = 2.0\nfingers = 2", "w = 2.0\nl = 2.0\nfingers = 4"),
                     ("w = 0.5\nl = 2.0\nfingers = 1", "w = 1.0\nl = 2.0\nfingers = 2")):
        assert old in text
        text = text.replace(old, new)
    folder, path = _schematics(tmp_path, monkeypatch, text)
    assert main(["schematic", "--sizes", path, "--folder", str(folder)]) == 0
    # 6 um in two fingers: each finger its own device of 3 um, with the shared diffusion of the layout
    combiner = (folder / "input_combiner.sch").read_text()
    assert combiner.count("W=3\nnf=1\nmult=2\nad=0.435\npd=3.29\nas=0.87\nps=6.58\n") == 2
    assert (folder / "output_combiner.sch").read_text().count("L=2\nW=0.5\nnf=1\nmult=4\n") == 2
    replica = (folder / "replica.sch").read_text()
    assert replica.count("L=1\nW=3\nnf=1\nmult=1\n") == 8 and replica.count("L=2\nW=0.5\nnf=1\nmult=2\n") == 4


def test_segment_change_redraws_string(tmp_path, monkeypatch):
    text = (SIZES.replace("segment_l = 15.19\nsegments = 4", "segment_l = 15.19\nsegments = 3")
            .replace("segment_l = 15.19\nsegments = 8", "segment_l = 15.19\nsegments = 6")
            .replace('"res_high_po_2p85"\nw = 2.85\nsegment_l = 16.28',
                     '"res_high_po_1p41"\nw = 1.41\nsegment_l = 12.5'))
    folder, path = _schematics(tmp_path, monkeypatch, text)
    assert main(["schematic", "--sizes", path, "--folder", str(folder)]) == 0
    combiner = _netlist(folder, "input_combiner")
    chain = _string(combiner, "out")
    assert len(chain) == 3 == sum("res_high_po" in i.model for i in combiner.instances)
    assert {(s.model, s.params["l"]) for s in chain} == {("sky130_fd_pr__res_high_po_2p85", 15.19)}
    replica = _netlist(folder, "replica")
    for node, count, model in (("n1", 6, "2p85"), ("n2", 6, "2p85"), ("n3", 6, "2p85"), ("n4", 6, "2p85"),
                               ("outn", 4, "1p41"), ("outp", 4, "1p41")):
        chain = _string(replica, node)
        assert len(chain) == count and {s.model for s in chain} == {f"sky130_fd_pr__res_high_po_{model}"}
    assert sum("res_high_po" in i.model for i in replica.instances) == 4 * 6 + 2 * 4
    assert (folder / "output_combiner.sch").read_text().count("C {sky130_fd_pr/res_high_po_1p41.sym}") == 2


def test_replica_is_an_exact_fraction(netlists):
    circuits = netlist.parse((netlists / "multiplier_core.spice").read_text() +
                             (netlists / "replica.spice").read_text())
    n = sizes.load(ROOT / "design" / "sizes.toml").replica.n

    def parts(instances):
        fingers, segments = {}, {}
        for i in instances:
            if i.model in circuits:
                inner = parts(circuits[i.model].instances)
                for found, more in zip((fingers, segments), inner):
                    for key, count in more.items():
                        found[key] = found.get(key, 0) + count
            elif "nfet" in i.model:
                key = (i.model, i.params["w"], i.params["l"])
                fingers[key] = fingers.get(key, 0) + int(i.params["mult"])
            elif "res_high_po" in i.model:
                key = (i.model, i.params["l"])
                segments[key] = segments.get(key, 0) + int(i.params["mult"])
        return fingers, segments

    core_fingers, core_segments = parts(circuits["multiplier_core"].instances)
    replica_fingers, replica_segments = parts(circuits["replica"].instances)
    design = sizes.load(ROOT / "design" / "sizes.toml")
    first, second = design["input_combiner"], design["output_combiner"]
    assert sum(core_fingers.values()) == 8 * first.device.fingers + 4 * second.device.fingers
    assert sum(core_segments.values()) == 4 * first.load.segments + 2 * second.load.segments
    assert core_fingers == {key: n * count for key, count in replica_fingers.items()}
    assert replica_segments == {key: n * count for key, count in core_segments.items()}
    assert not any("m" in i.params for c in ("multiplier_core", "replica") for i in circuits[c].instances
                   if i.model in circuits)


def test_replica_wiring(netlists):
    replica = netlist.read(netlists / "replica.spice", "replica")
    assert replica.ports == ["xp", "xn", "yp", "yn", "outp", "outn", "n1", "vdd", "vss"]
    gates = {}
    for device in (i for i in replica.instances if "nfet" in i.model):
        assert device.nodes[2:] == ["vss", "vss"]
        gates.setdefault(device.nodes[0], set()).add(device.nodes[1])
    assert gates == {"n1": {"xp", "yp"}, "n2": {"xn", "yn"}, "n3": {"xp", "yn"}, "n4": {"xn", "yp"},
                     "outn": {"n1", "n2"}, "outp": {"n3", "n4"}}


def test_missing_schematic_folder(tmp_path):
    with pytest.raises(SizesError, match="no schematic folder"):
        schematic.write(sizes.parse(SIZES), tmp_path / "none")


def test_garbled_sizes_refused(tmp_path, monkeypatch, capsys):
    folder, path = _schematics(tmp_path, monkeypatch, SIZES.replace("[replica.output_load]", "[replica.output_load"))
    assert main(["schematic", "--sizes", path, "--folder", str(folder)]) == 2
    assert "not valid TOML" in capsys.readouterr().err


def test_replica_not_a_fraction_refused(tmp_path, monkeypatch, capsys):
    text = SIZES.replace("segment_l = 16.28\nsegments = 4", "segment_l = 16.28\nsegments = 3")
    folder, path = _schematics(tmp_path, monkeypatch, text)
    before = (folder / "replica.sch").read_text()
    assert main(["schematic", "--sizes", path, "--folder", str(folder)]) == 2
    error = capsys.readouterr().err
    assert "design/sizes.toml: replica.output_load.segments is 3, where the exact 1/2 fraction" in error
    assert "Load(" not in error and (folder / "replica.sch").read_text() == before


def test_unknown_key_leaves_the_schematics(tmp_path, monkeypatch, capsys):
    text = SIZES.replace("fingers = 2\n", "fingers = 2\nfinger = 4\n", 1)
    folder, path = _schematics(tmp_path, monkeypatch, text)
    before = {sheet.name: sheet.read_text() for sheet in folder.iterdir()}
    assert main(["schematic", "--sizes", path, "--folder", str(folder)]) == 2
    assert "design/sizes.toml: unknown key input_combiner.device.finger" in capsys.readouterr().err
    assert {sheet.name: sheet.read_text() for sheet in folder.iterdir()} == before


def test_writer_sets_core_loads(tmp_path, monkeypatch):
    folder, path = _schematics(tmp_path, monkeypatch, SIZES.replace("w = 6.92", "w = 8.5"))
    before = (folder / "multiplier_core.sch").read_text()
    assert main(["schematic", "--sizes", path, "--folder", str(folder)]) == 0
    after = (folder / "multiplier_core.sch").read_text()
    assert after.count("W=8.5 L=6.92") == 2
    assert [a for a in after.splitlines() if a not in before.splitlines()] == [
        line.replace("W=6.92", "W=8.5") for line in before.splitlines() if "W=6.92" in line]


@pytest.mark.parametrize("fingers, drains, sources", [(1, 1, 1), (2, 1, 2), (3, 2, 2), (10, 5, 6)])
def test_finger_attributes(fingers, drains, sources):
    # the kit's formula for nf fingers of width w, shared out over the fingers, worked by hand
    device = sizes.Device("nfet_01v8", 2.0 * fingers, 1.0, fingers)
    found = schematic.finger_attributes(device)
    assert (found["W"], found["nf"], found["mult"]) == ("2", "1", str(fingers))
    assert float(found["ad"]) == pytest.approx(drains * 2.0 * 0.29 / fingers, rel=1e-5)
    assert float(found["as"]) == pytest.approx(sources * 2.0 * 0.29 / fingers, rel=1e-5)
    assert float(found["pd"]) == pytest.approx(2 * drains * 2.29 / fingers, rel=1e-5)
    assert float(found["ps"]) == pytest.approx(2 * sources * 2.29 / fingers, rel=1e-5)


def test_tcl_export():
    text = sizes.tcl(sizes.parse(SIZES))
    assert "dict set sizes input_combiner device w 4.0" in text
    assert "dict set sizes output_combiner load segments 2" in text


def test_core_load_limits():
    with pytest.raises(SizesError, match="2.0 um minimum"):
        sizes.parse(SIZES.replace("w = 6.92", "w = 1.9"))
    with pytest.raises(SizesError, match="is not one of"):
        sizes.parse(SIZES.replace('model = "cap_mim_m3_1"', 'model = "cap_mim_nokit"'))
    with pytest.raises(SizesError, match=r"no \[multiplier_core\] table"):
        sizes.parse(SIZES.split("[multiplier_core.load_cap]")[0])
