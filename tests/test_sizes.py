import shutil
from pathlib import Path

import pytest

from isoquart import schematic, sizes
from isoquart.cli import main
from isoquart.sizes import SizesError

ROOT = Path(__file__).resolve().parents[1]
SIZES = (ROOT / "design" / "sizes.toml").read_text()


def test_committed_sizes_read():
    design = sizes.load(ROOT / "design" / "sizes.toml")
    assert design["input_combiner"].device.w == 4.0
    assert design["output_combiner"].load.segments == 2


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
    ("w = 4.0 ", "w = -4.0 ", "positive"),
    ("fingers = 2\n\n[input_combiner.load]", "fingers = 0\n\n[input_combiner.load]", "whole number"),
    ("fingers = 2\n\n[input_combiner.load]", "fingers = true\n\n[input_combiner.load]", "whole number"),
    ("w = 4.0 ", 'w = "4" ', "expected a number"),
    ('model = "nfet_01v8"', 'model = "nfet_nokit"', "is not one of"),
    ("w = 2.85\nsegment_l = 15.19", "w = 2.8\nsegment_l = 15.19", "2.85 um wide"),
])
def test_bad_values(old, new, message):
    assert old in SIZES
    with pytest.raises(SizesError, match=message):
        sizes.parse(SIZES.replace(old, new, 1))


def test_finger_width_limit():
    # 0.84 um in 2 fingers is exactly the 0.42 um minimum; 0.83 is just under it
    sizes.parse(SIZES.replace("w = 1.0", "w = 0.84"))
    with pytest.raises(SizesError, match="finger width 0.415"):
        sizes.parse(SIZES.replace("w = 1.0", "w = 0.83"))


def test_length_limit():
    sizes.parse(SIZES.replace("l = 2.0", "l = 0.15"))
    with pytest.raises(SizesError, match="under the 0.15 um minimum"):
        sizes.parse(SIZES.replace("l = 2.0", "l = 0.14"))


# SCHEMATIC WRITER
def test_committed_schematics_in_step_with_sizes():
    assert schematic.write(sizes.load(ROOT / "design" / "sizes.toml"), ROOT / "xschem", check=True) == []


def test_writer_changes_only_sizes(tmp_path):
    for path in (ROOT / "xschem").glob("*.sch"):
        shutil.copy(path, tmp_path)
    before = (tmp_path / "input_combiner.sch").read_text()
    (tmp_path / "sizes.toml").write_text(SIZES.replace("w = 4.0 ", "w = 6.0 ").replace("segment_l = 15.19", "segment_l = 12.5"))
    assert main(["schematic", "--sizes", str(tmp_path / "sizes.toml"), "--folder", str(tmp_path)]) == 0
    after = (tmp_path / "input_combiner.sch").read_text()
    # 6 um in two fingers: each finger its own device of 3 um, with the shared diffusion of the layout
    assert after.count("W=3\n") == 2 and after.count("mult=2\n") == 2 and after.count("L=12.5") == 4
    assert after.count("ad=0.435\n") == 2 and after.count("as=0.87\n") == 2
    assert after.count("pd=3.29\n") == 2 and after.count("ps=6.58\n") == 2
    changed = [(a, b) for a, b in zip(before.splitlines(), after.splitlines()) if a != b]
    assert len(changed) == 14 and len(before.splitlines()) == len(after.splitlines())
    assert main(["schematic", "--sizes", str(tmp_path / "sizes.toml"), "--folder", str(tmp_path), "--check"]) == 0


def test_writer_refuses_wrong_segment_count(tmp_path):
    for path in (ROOT / "xschem").glob("*.sch"):
        shutil.copy(path, tmp_path)
    (tmp_path / "sizes.toml").write_text(SIZES.replace("segments = 4", "segments = 3"))
    assert main(["schematic", "--sizes", str(tmp_path / "sizes.toml"), "--folder", str(tmp_path)]) == 2
    with pytest.raises(SizesError, match="expected 3 res_high_po_2p85 segments, found 4"):
        schematic.write(sizes.load(tmp_path / "sizes.toml"), tmp_path)


def test_check_mode_reports_stale(tmp_path):
    for path in (ROOT / "xschem").glob("*.sch"):
        shutil.copy(path, tmp_path)
    (tmp_path / "sizes.toml").write_text(SIZES.replace("l = 1.0", "l = 1.5"))
    assert main(["schematic", "--sizes", str(tmp_path / "sizes.toml"), "--folder", str(tmp_path), "--check"]) == 1
    assert "L=1\n" in (tmp_path / "input_combiner.sch").read_text()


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


def test_writer_sets_core_loads(tmp_path):
    for path in (ROOT / "xschem").glob("*.sch"):
        shutil.copy(path, tmp_path)
    (tmp_path / "sizes.toml").write_text(SIZES.replace("w = 6.92", "w = 8.5"))
    assert main(["schematic", "--sizes", str(tmp_path / "sizes.toml"), "--folder", str(tmp_path)]) == 0
    text = (tmp_path / "multiplier_core.sch").read_text()
    assert text.count("W=8.5") == 2 and text.count("L=6.92") == 2


def test_core_load_limits():
    with pytest.raises(SizesError, match="2.0 um minimum"):
        sizes.parse(SIZES.replace("w = 6.92", "w = 1.9"))
    with pytest.raises(SizesError, match="is not one of"):
        sizes.parse(SIZES.replace('model = "cap_mim_m3_1"', 'model = "cap_mim_nokit"'))
    with pytest.raises(SizesError, match=r"no \[multiplier_core\] table"):
        sizes.parse(SIZES.split("[multiplier_core.load_cap]")[0])
