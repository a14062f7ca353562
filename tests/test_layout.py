import os
import shutil
import subprocess

import pytest

from isoquart import sizes

from conftest import PDK_ROOT, ROOT

CELLS = ("input_combiner", "output_combiner")


def _magic(folder, script):
    """The generator SCRIPT run in FOLDER as the Makefile runs it."""
    rcfile = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)))


# A GENERATOR THAT FAILS EXITS NON-ZERO WITHOUT A GDS
@pytest.mark.parametrize("cell", CELLS)
def test_without_sizes_tcl(tmp_path, cell):
    run = _magic(tmp_path, ROOT / "layout" / f"{cell}.tcl")
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"{cell}: no sizes.tcl in " in run.stdout + run.stderr
    assert "`make build/layout/sizes.tcl` or `make layout` writes it" in run.stdout + run.stderr
    assert not (tmp_path / f"{cell}.gds").exists()


@pytest.mark.parametrize("cell", CELLS)
def test_sizes_tcl_without_the_cell(tmp_path, cell):
    (tmp_path / "sizes.tcl").write_text("set sizes [dict create]\n")
    run = _magic(tmp_path, ROOT / "layout" / f"{cell}.tcl")
    assert run.returncode == 1 and f"{cell}: key \"{cell}\" not known in dictionary" in run.stdout + run.stderr
    assert not (tmp_path / f"{cell}.gds").exists()


def test_bandgap_without_its_sizes(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    (tmp_path / "build").mkdir()
    run = _magic(tmp_path / "build", tmp_path / "layout" / "bandgap.tcl")
    assert run.returncode == 1 and "bandgap: couldn't open" in run.stdout + run.stderr
    assert not (tmp_path / "build" / "bandgap.gds").exists()


@pytest.mark.parametrize("cell", CELLS)
def test_with_sizes_tcl(tmp_path, cell):
    (tmp_path / "sizes.tcl").write_text(sizes.tcl(sizes.load(ROOT / "design" / "sizes.toml")))
    run = _magic(tmp_path, ROOT / "layout" / f"{cell}.tcl")
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / f"{cell}.gds").stat().st_size > 0


# THE BANDGAP'S FIRST STAGE HAS THE INNERMOST COLUMNS, VSS NEXT
def test_bandgap_columns_of_the_first_stage(tmp_path):
    layout = ROOT / "layout"
    script = tmp_path / "columns.tcl"
    script.write_text("".join(f"source {layout / name}\n" for name in
                              ("combiner.tcl", "bandgap_groups.tcl", "bandgap_route.tcl")) + """
foreach {name x direction nets} {
    right 0 1 {so act vss hold g1 pbias da}
    left 0 -1 {vss hold act g1}
    unshielded 0 1 {so hold act}
} {
    set columns [bandgap::columns $x $direction $nets]
    puts "$name [dict keys $columns] [expr {[lindex $columns end] * $direction > 0}]"
}
quit -noprompt
""")
    run = _magic(tmp_path, script)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert "right da g1 vss act hold pbias so 1" in lines
    assert "left g1 vss act hold 1" in lines
    assert "unshielded act hold so 1" in lines
