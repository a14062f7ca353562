import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest
from PIL import Image

from isoquart import kcheck, plots
from isoquart.cli import main
from isoquart.equations import Point
from isoquart.plots import PlotError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PNG = b"\x89PNG\r\n\x1a\n"
LARGEST_BYTES = 200_000
TT = Point("tt", "tt", "typ", 1.8, 27)

# a tiny GDS of diff, poly and met1 with one label, written by KLayout
MADE_UP_GDS = """import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("made_up")
top.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 4000, 1000))
top.shapes(layout.layer(66, 20)).insert(db.Box(1000, -500, 1500, 1500))
top.shapes(layout.layer(68, 20)).insert(db.Box(0, 2000, 4000, 2500))
top.shapes(layout.layer(68, 5)).insert(db.Text("out", 2000, 2250))
layout.write(sys.argv[1])
"""


def _png(path):
    data = Path(path).read_bytes()
    assert data.startswith(PNG), f"{path} is not a PNG"
    assert len(data) < LARGEST_BYTES
    with Image.open(path) as image:
        return image.size


def _curve(k_peak, shift=0.0):
    return [(0.5 + 0.01 * i + shift, k_peak * math.exp(-((0.01 * i - 0.4) / 0.15) ** 2)) for i in range(80)]


# K AGAINST VCM
def test_k_figure_writes_png(tmp_path):
    curves = [kcheck.Curve(TT, _curve(0.7), _curve(0.72, 0.002), (0.75, 0.2)),
              kcheck.Curve(Point("ss_hot_low", "ss", "typ", 1.62, 125), _curve(0.3), _curve(0.29), (0.84, 0.2))]
    out = plots.k_figure(curves, 0.2, "made-up K", "made by a test", tmp_path / "k.png")
    _png(out)


@pytest.mark.parametrize("tool, ngspice", [
    ([(0.5, 0.1)], [(0.5, 0.1), (0.6, 0.2)]),                 # one point
    ([(0.5, 0.1), (0.6, math.nan)], [(0.5, 0.1), (0.6, 0.2)]),  # not finite
    ([(0.5, 0.1), (0.6, 0.2)], [(0.5, 0.1), (0.6,)]),         # one number
])
def test_k_figure_refuses_garbled_curve(tmp_path, tool, ngspice):
    with pytest.raises(PlotError):
        plots.k_figure([kcheck.Curve(TT, tool, ngspice, (0.5, 0.1))], 0.2, "t", "n", tmp_path / "k.png")
    assert not (tmp_path / "k.png").exists()


def test_k_figure_refuses_no_curve(tmp_path):
    with pytest.raises(PlotError, match="no K curve"):
        plots.k_figure([], 0.2, "t", "n", tmp_path / "k.png")


def test_plot_k_without_netlist(tmp_path, capsys):
    assert main(["plot", "k", "--netlist", str(tmp_path / "missing.spice"), "--out", str(tmp_path / "k.png")]) == 2
    assert "no core netlist" in capsys.readouterr().err


# VR AGAINST TEMPERATURE
def test_vr_figure_writes_png(tmp_path):
    temps = (-40, 27, 125)
    curves = [plots.VrCurve("tt, 1.8 V", [(t, 0.744 + 1e-5 * t) for t in temps], [(t, 0.747) for t in temps]),
              plots.VrCurve("ss, 1.62 V", [(t, 0.74) for t in temps], [(t, 0.745 - 1e-5 * t) for t in temps])]
    _png(plots.vr_figure(curves, "made-up VR", "made by a test", tmp_path / "vr.png"))


def test_vr_figure_refuses_one_temperature(tmp_path):
    with pytest.raises(PlotError, match="fewer than two"):
        plots.vr_figure([plots.VrCurve("tt", [(27, 0.74)], [(27, 0.75)])], "t", "n", tmp_path / "vr.png")


def test_plot_bandgap_without_netlist(tmp_path, capsys):
    assert main(["plot", "bandgap", "--netlist", str(tmp_path / "missing.spice"), "--runs", str(tmp_path / "runs"),
                 "--out", str(tmp_path / "vr.png")]) == 2
    assert "no bandgap netlist" in capsys.readouterr().err


def test_plot_bandgap_refuses_temperature_past_range(tmp_path, capsys):
    assert main(["plot", "bandgap", "--temp", "125.5", "--netlist", str(tmp_path / "missing.spice"),
                 "--out", str(tmp_path / "vr.png")]) == 2
    assert "outside the tool's range" in capsys.readouterr().err


# LAYOUTS
def test_layout_figure_of_made_up_dump(tmp_path):
    data = plots.read_shapes((CASES / "plot_layout.json").read_text(), "plot_layout.json")
    _png(plots.layout_figure(data, "made-up layout", "made by a test", tmp_path / "layout.png"))


@pytest.mark.parametrize("text, message", [
    ("{\"cell\": \"x\", \"shapes\": ", "not JSON"),
    (json.dumps({"shapes": {"65/20": [[[0, 0], [1, 0], [1, 1]]]}}), "no cell name"),
    (json.dumps({"cell": "x", "shapes": {"65/20": [[[0, 0], [1, 0]]]}}), "three or more points"),
    (json.dumps({"cell": "x", "shapes": {"65/20": [[[0, 0], [1, "a"], [1, 1]]]}}), "three or more points"),
    (json.dumps({"cell": "x", "shapes": {"65/20": []}}), "none of the drawn layers"),
    (json.dumps({"cell": "x", "shapes": {"65/20": [[[0, 0], [1, 0], [1, 1]]]}, "labels": [["a", 1]]}), "label"),
])
def test_read_shapes_refuses_garbled_dump(text, message):
    with pytest.raises(PlotError, match=message):
        plots.read_shapes(text)


def test_layout_of_missing_gds(tmp_path):
    with pytest.raises(PlotError, match="no layout"):
        plots.layout(tmp_path / "missing.gds", tmp_path / "layout.png")


def test_layout_without_klayout_python(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    (tmp_path / "cell.gds").write_bytes(b"")
    with pytest.raises(PlotError, match="PYTHON_EXE"):
        plots.layout(tmp_path / "cell.gds", tmp_path / "layout.png")


def _klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE names no Python with the klayout module"
    return python


def test_layout_of_made_up_gds(tmp_path):
    python = _klayout_python()
    subprocess.run([python, "-c", MADE_UP_GDS, str(tmp_path / "made_up.gds")], check=True)
    data = plots.layout_shapes(tmp_path / "made_up.gds", python)
    assert data["cell"] == "made_up"
    assert sorted(data["shapes"]) == ["65/20", "66/20", "68/20"]
    assert data["labels"] == [["out", 2.0, 2.25]]
    _png(plots.layout(tmp_path / "made_up.gds", tmp_path / "layout.png", python))


def test_layout_of_garbled_gds(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a layout at all")
    with pytest.raises(PlotError, match="KLayout could not read"):
        plots.layout_shapes(tmp_path / "garbled.gds", _klayout_python())


# SCHEMATICS
def test_text_box_is_the_same_in_both_orders():
    first = "T {wide text here} -100 -200 0 0 0.4 0.4 {}"
    second = "T {b} 300 50 0 0 0.3 0.3 {}"
    box = plots.text_box(f"{first}\n{second}\n")
    assert box == plots.text_box(f"{second}\n{first}\n")
    assert box[0] == -100 and box[1] == -200 and box[2] > 300 and box[3] > 50


def test_text_box_of_rotated_text():
    x1, y1, x2, y2 = plots.text_box("T {vertical} 0 0 1 0 0.4 0.4 {}")
    assert y2 - y1 > x2 - x1


def test_text_box_refuses_garbled_record():
    with pytest.raises(PlotError, match="text record"):
        plots.text_box("T {label} 10 twenty 0 0 0.4 0.4 {}")


def test_text_box_of_sheet_without_text():
    assert plots.text_box("N 0 0 10 0 {lab=a}\n") is None


def test_schematic_of_made_up_sheet(tmp_path):
    width, _ = _png(plots.schematic(CASES / "plot_sheet.sch", tmp_path / "sheet.png", ROOT / "xschem" / "xschemrc"))
    assert width == plots.SCHEMATIC_WIDTHS[0]  # a small sheet is drawn at the least width


def test_schematic_of_wide_sheet(tmp_path):
    sheet = tmp_path / "wide.sch"
    sheet.write_text((CASES / "plot_sheet.sch").read_text() + "T {far} 4000 0 0 0 0.4 0.4 {}\n")
    width, _ = _png(plots.schematic(sheet, tmp_path / "wide.png", ROOT / "xschem" / "xschemrc"))
    assert width == plots.SCHEMATIC_WIDTHS[1]  # a sheet past the greatest width is scaled down to it


def test_schematic_of_missing_sheet(tmp_path):
    with pytest.raises(PlotError, match="no schematic"):
        plots.schematic(tmp_path / "missing.sch", tmp_path / "sheet.png", ROOT / "xschem" / "xschemrc")


def test_schematic_of_garbled_sheet(tmp_path):
    (tmp_path / "garbled.sch").write_text("this is no schematic\n")
    with pytest.raises(PlotError, match="not an xschem schematic"):
        plots.schematic(tmp_path / "garbled.sch", tmp_path / "sheet.png", ROOT / "xschem" / "xschemrc")


def test_schematic_without_rsvg_convert(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "xschem").symlink_to(shutil.which("xschem"))
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(PlotError, match="rsvg-convert is not on PATH .Debian package librsvg2-bin."):
        plots.schematic(CASES / "plot_sheet.sch", tmp_path / "sheet.png", ROOT / "xschem" / "xschemrc")
