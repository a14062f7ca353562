"""Pictures of the notes: schematics, layouts, K against vcm and VR against temperature."""

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

DPI = 100
COLOURS = 128               # palette of the schematic and layout pictures
SCHEMATIC_SCALE = 1.0       # pixels per xschem unit
SCHEMATIC_WIDTHS = (900, 2400)  # least and greatest picture width in pixels
LAYOUT_WIDTH = 1400         # pixels


class PlotError(RuntimeError):
    """A picture that can't be drawn: a missing tool, a missing or garbled input."""


def _pyplot():
    """matplotlib's pyplot on the Agg backend, which needs no display."""
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed; `make venv` installs it with the plots extra") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def _tool(name, package):
    path = shutil.which(name)
    if path is None:
        raise PlotError(f"{name} is not on PATH (Debian package {package})")
    return path


def _input(path, what):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no {what}")
    return path


def _palette(path):
    """Rewrite the PNG at PATH with a small palette, which keeps line drawings small."""
    from PIL import Image

    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=COLOURS)
    small.save(path, optimize=True)


def _save(figure, out, tight=False):
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI, bbox_inches="tight" if tight else None, pad_inches=0.1)
    _pyplot().close(figure)
    _palette(out)
    return Path(out)


# SCHEMATICS
TEXT = re.compile(r"^T \{(?P<text>.*?)\} (?P<numbers>[-0-9.e ]+?)(?: \{.*\})?$", re.S)
CHARACTER = 22.0            # xschem units across one character at text size 1, a little more than the font's
LINE = 50.0                 # xschem units of one text line at size 1

# Without an X display xschem leaves the texts out of its bounding box, so the picture's box adds them from
# the schematic, and the sheet is drawn in the light colour scheme to a box that holds all of it.
EXPORT = """lassign [xschem get bbox] x1 y1 x2 y2
lassign $texts t1 t2 t3 t4
if {$t1 < $t3} {
    set x1 [expr {min($x1, $t1)}]; set y1 [expr {min($y1, $t2)}]
    set x2 [expr {max($x2, $t3)}]; set y2 [expr {max($y2, $t4)}]
}
set pad [expr {0.03 * max($x2 - $x1, $y2 - $y1)}]
set x1 [expr {$x1 - $pad}]; set y1 [expr {$y1 - $pad}]
set x2 [expr {$x2 + $pad}]; set y2 [expr {$y2 + $pad}]
set w [expr {int(min(max(($x2 - $x1) * $scale, $least), $most))}]
set h [expr {int($w * ($y2 - $y1) / ($x2 - $x1))}]
xschem print svg $out $w $h $x1 $y1 $x2 $y2
xschem exit closewindow force
"""


def text_box(text, where="schematic"):
    """The box (x1, y1, x2, y2) that holds the sheet's own texts, estimated from their length and size;
    None when the sheet has no text."""
    boxes = []
    for record in re.findall(r"^T \{.*?\} [^\n]*", text, re.M | re.S):
        match = TEXT.match(record)
        numbers = match["numbers"].split() if match else []
        if len(numbers) != 6:
            raise PlotError(f"{where}: can't read the text record {record[:60]!r}")
        try:
            x, y, rotation, flip, xsize, ysize = (float(number) for number in numbers)
        except ValueError:
            raise PlotError(f"{where}: can't read the text record {record[:60]!r}") from None
        lines = match["text"].split("\n")
        along = max(len(line) for line in lines) * CHARACTER * xsize
        across = len(lines) * LINE * ysize
        # at rotation 0 a text runs right and down from its anchor; each step turns it a quarter clockwise
        dx, dy = {0: (along, across), 1: (-across, along), 2: (-along, -across), 3: (across, -along)}[int(rotation) % 4]
        if int(flip):
            dx = -dx
        boxes.append((min(x, x + dx), min(y, y + dy), max(x, x + dx), max(y, y + dy)))
    if not boxes:
        return None
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def schematic(sheet, out, rcfile="xschem/xschemrc"):
    """A PNG of an xschem sheet: xschem writes SVG, which needs no X display, and rsvg-convert turns it
    into PNG."""
    sheet = _input(sheet, "schematic")
    rcfile = _input(rcfile, "xschem rcfile")
    xschem = _tool("xschem", "xschem")
    convert = _tool("rsvg-convert", "librsvg2-bin")
    text = sheet.read_text(errors="replace")
    if not text.startswith("v {xschem version="):
        raise PlotError(f"{sheet}: not an xschem schematic")
    box = text_box(text, str(sheet)) or (0, 0, 0, 0)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        svg = Path(folder) / "sheet.svg"
        settings = (f"set dark_colorscheme 0; set out {{{svg}}}; set texts {{{' '.join(f'{v:g}' for v in box)}}}; "
                    f"set scale {SCHEMATIC_SCALE:g}; set least {SCHEMATIC_WIDTHS[0]}; "
                    f"set most {SCHEMATIC_WIDTHS[1]}")
        run = subprocess.run([xschem, "-q", "-x", "--rcfile", str(rcfile), "--tcl", settings, "--command", EXPORT,
                              str(sheet)], capture_output=True, text=True, timeout=120)
        if run.returncode != 0 or not svg.is_file() or svg.stat().st_size == 0:
            raise PlotError(f"{sheet}: xschem wrote no SVG (exit {run.returncode}): "
                            f"{(run.stderr or run.stdout).strip()[-300:]}")
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        run = subprocess.run([convert, "--background-color", "white", "-o", str(out), str(svg)],
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0 or not Path(out).is_file():
            raise PlotError(f"{sheet}: rsvg-convert failed (exit {run.returncode}): {run.stderr.strip()[-300:]}")
    _palette(out)
    return Path(out)


# LAYOUTS
# (layer, datatype, name, colour, opacity), drawn in this order
LAYERS = (
    (64, 20, "nwell", "#c8b4e6", 0.35),
    (65, 20, "diff", "#2ca02c", 0.55),
    (65, 44, "tap", "#8c564b", 0.55),
    (66, 20, "poly", "#d62728", 0.60),
    (67, 20, "li1", "#9edae5", 0.45),
    (68, 20, "met1", "#1f77b4", 0.40),
    (69, 20, "met2", "#e377c2", 0.40),
    (70, 20, "met3", "#ff7f0e", 0.35),
    (89, 44, "capm (MIM)", "#17becf", 0.60),
    (71, 20, "met4", "#7f7f7f", 0.30),
)
LABEL_DATATYPES = (5, 16)   # the kit's label and pin-text datatypes


def klayout_python(given=None):
    python = given or os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("no Python with the klayout module: set PYTHON_EXE or give --klayout-python")
    if shutil.which(python) is None:
        raise PlotError(f"{python}: no such interpreter (the Python with the klayout module)")
    return python


def layout_shapes(gds, python=None):
    """The polygons of LAYERS and the labels of the top cell of GDS, read by KLayout in its own process."""
    gds = _input(gds, "layout")
    wanted = json.dumps([[number, datatype] for number, datatype, *_ in LAYERS])
    script = Path(__file__).with_name("layout_dump.py")
    run = subprocess.run([klayout_python(python), str(script), str(gds), wanted, json.dumps(LABEL_DATATYPES)],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise PlotError(f"{gds}: KLayout could not read the layout: {run.stderr.strip()[-300:]}")
    return read_shapes(run.stdout, str(gds))


def read_shapes(text, where="layout"):
    """The dump of layout_dump.py, checked: a cell name, polygons of three or more points by layer, and labels."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise PlotError(f"{where}: the layout dump is not JSON ({error.msg})") from None
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not isinstance(data.get("shapes"), dict):
        raise PlotError(f"{where}: the layout dump has no cell name or no shapes")
    for layer, polygons in data["shapes"].items():
        for polygon in polygons:
            if len(polygon) < 3 or any(len(point) != 2 or not all(isinstance(v, (int, float)) for v in point)
                                       for point in polygon):
                raise PlotError(f"{where}: layer {layer} has a polygon that is not a list of three or more points")
    if not any(data["shapes"].values()):
        raise PlotError(f"{where}: none of the drawn layers holds a shape")
    for label in data.get("labels", []):
        if len(label) != 3 or not isinstance(label[0], str):
            raise PlotError(f"{where}: a label that is not [text, x, y]")
    return data


def layout_figure(data, title, note, out):
    """The polygons of DATA, layer by layer in the colours of LAYERS, with the labels, in um."""
    points = [point for polygons in data["shapes"].values() for polygon in polygons for point in polygon]
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    width, height = max(xs) - min(xs), max(ys) - min(ys)
    pyplot = _pyplot()
    from matplotlib.collections import PolyCollection

    inches = LAYOUT_WIDTH / DPI
    figure, axes = pyplot.subplots(figsize=(inches, max(3.0, min(inches * height / max(width, 1e-9) + 0.8, 16.0))))
    handles = []
    for number, datatype, name, colour, opacity in LAYERS:
        polygons = data["shapes"].get(f"{number}/{datatype}")
        if not polygons:
            continue
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors=colour, linewidths=0.3,
                                           alpha=opacity))
        handles.append(pyplot.Rectangle((0, 0), 1, 1, facecolor=colour, alpha=opacity, label=name))
    for text, x, y in data.get("labels", []):
        axes.annotate(text, (x, y), fontsize=7, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.7, "linewidth": 0})
    margin = 0.02 * max(width, height)
    axes.set_xlim(min(xs) - margin, max(xs) + margin)
    axes.set_ylim(min(ys) - margin, max(ys) + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=10)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8, frameon=False)
    axes.annotate(note, (0, 0), xycoords="axes fraction", xytext=(0, -36), textcoords="offset points", fontsize=7,
                  color="#555555", va="top")
    figure.tight_layout()
    return _save(figure, out, tight=True)


def layout(gds, out, python=None, command="isoquart plot layout"):
    data = layout_shapes(gds, python)
    return layout_figure(data, f"{data['cell']} layout ({gds})", f"made by `{command}`", out)


# K AGAINST VCM
def _finite(curve, what):
    if len(curve) < 2:
        raise PlotError(f"{what}: fewer than two points")
    if not all(len(item) == 2 and all(isinstance(v, (int, float)) and math.isfinite(v) for v in item)
               for item in curve):
        raise PlotError(f"{what}: a point that is not two finite numbers")


def _finish(figure, axes, labels, title, note, out):
    """Axis labels, title, grid, legend and the note of the command that made the picture, then the file."""
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, note, fontsize=7, color="#555555")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return _save(figure, out)


def k_figure(curves, target, title, note, out):
    """K against vcm of kcheck's curves, ngspice's wide and pale and the tool's dashed over it, in one colour
    by corner, with the target."""
    if not curves:
        raise PlotError("no K curve to draw")
    figure, axes = _pyplot().subplots(figsize=(9, 5.5))
    for index, curve in enumerate(curves):
        name = curve.point.name
        _finite(curve.tool, f"{name}, tool")
        _finite(curve.ngspice, f"{name}, ngspice")
        colour = f"C{index}"
        axes.plot(*zip(*curve.ngspice), color=colour, linewidth=3, alpha=0.4, label=f"{name}, ngspice")
        axes.plot(*zip(*curve.tool), color=colour, linewidth=1, linestyle="--", label=f"{name}, tool")
        axes.plot(*curve.lock, "o", color=colour, markersize=4)
    axes.axhline(target, color="black", linewidth=0.8, linestyle=":")
    axes.annotate(f"K target {target:g} 1/V", (axes.get_xlim()[0], target), xytext=(4, 4),
                  textcoords="offset points", fontsize=8)
    return _finish(figure, axes, ("vcm (V)", "K (1/V)"), title, note, out)


# VR AGAINST TEMPERATURE
@dataclass(frozen=True)
class VrCurve:
    name: str
    tool: list       # (temp, VR) of the tool
    ngspice: list    # (temp, VR) of the bench


def vr_figure(curves, title, note, out):
    """VR against temperature, ngspice's with markers and the tool's dashed, in one colour by corner."""
    if not curves:
        raise PlotError("no VR curve to draw")
    figure, axes = _pyplot().subplots(figsize=(9, 5.5))
    for index, curve in enumerate(curves):
        _finite(curve.tool, f"{curve.name}, tool")
        _finite(curve.ngspice, f"{curve.name}, ngspice")
        colour = f"C{index}"
        axes.plot(*zip(*curve.ngspice), color=colour, marker="o", markersize=3, label=f"{curve.name}, ngspice")
        axes.plot(*zip(*curve.tool), color=colour, linestyle="--", label=f"{curve.name}, tool")
    return _finish(figure, axes, ("temperature (C)", "VR (V)"), title, note, out)


def run_vr(netlist, corners, temps, sizes, fits, root, jobs=1, kit="sky130A"):
    """A VrCurve for every corner at its own supply over TEMPS: VR of the bandgap bench on NETLIST at the
    end of its first transient, and the tool's VR of the cell at SIZES."""
    from . import bandgap, bandgapcheck, bench, equations

    netlist = _input(netlist, "bandgap netlist (make netlists)")
    text = _input(bandgapcheck.BENCH, "bandgap bench").read_text()
    cell = bandgap.design(sizes)
    points = {corner.name: [equations.at(corner, temp=temp) for temp in temps] for corner in corners}
    tool = {name: [(point.temp, bandgap.build(cell, point, fits).figures()["vr_v"]) for point in chosen]
            for name, chosen in points.items()}
    decks = {f"vr_{point.name}": bench.deck(text, netlist, point, kit)
             for chosen in points.values() for point in chosen}
    values = bench.run(decks, root, ("vr_v",), jobs=jobs)
    curves = []
    for corner in corners:
        passives = "" if corner.passives == "typ" else f" rc {corner.passives}"
        measured = [(point.temp, values[f"vr_{point.name}"]["vr_v"][0]) for point in points[corner.name]]
        curves.append(VrCurve(f"{corner.process}{passives}, {corner.vdd:g} V", tool[corner.name], measured))
    return curves
