import json
import math
import shutil

import numpy
import pytest

from isoquart import kit, spice, tables
from isoquart.fit import tables as table_fit
from isoquart.spice import SweepError
from isoquart.tables import TableError

from conftest import ROOT

BUILT = ROOT / "build" / "tables"
# off every grid: length, finger width and temperature all between swept values
OFF_GRID = (("nfet_01v8", "ss", 76.0, 1.2, 0.8), ("nfet_01v8_lvt", "ff", -20.0, 3.1, 2.5),
            ("nfet_01v8", "tt", 85.0, 6.5, 0.45))
BIASES = ((0.45, 1.0), (0.6, 1.0), (0.8, 1.2), (1.3, 1.5), (1.0, 0.3))  # |Vgs|, |Vds| in V
# cubic interpolation between the swept points; a factor of 2, a swapped axis or a wrong temperature is far out
INTERPOLATION_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def built():
    return tables.open_tables(BUILT)


# LAGRANGE WEIGHTS
def test_weights_reproduce_a_cubic():
    grid = [0.0, 0.3, 0.5, 1.1, 1.7, 2.0]
    cubic = [1 - 2 * x + 0.5 * x ** 3 for x in grid]
    for x in (0.0, 0.2, 0.9, 1.4, 2.0):
        first, found = tables.weights(grid, x, "x")
        assert sum(w * cubic[first + i] for i, w in enumerate(found)) == pytest.approx(1 - 2 * x + 0.5 * x ** 3)


def test_weights_stay_inside_a_bin():
    grid = [0.42, 0.48, 0.55, 0.64, 0.7, 0.85, 1.0, 1.4, 2.0]
    for x, inside in ((0.5, (0.42, 0.55)), (0.6, (0.55, 0.7)), (0.9, (0.7, 1.0)), (1.2, (1.0, 2.0))):
        first, found = tables.weights(grid, x, "w", edges=(0.55, 0.7, 1.0))
        nodes = grid[first:first + len(found)]
        assert inside[0] <= min(nodes) and max(nodes) <= inside[1], (x, nodes)
    # on an edge the value itself carries the whole weight
    first, found = tables.weights(grid, 0.7, "w", edges=(0.55, 0.7, 1.0))
    assert grid[first + max(range(len(found)), key=lambda i: found[i])] == 0.7 and max(found) == pytest.approx(1)


@pytest.mark.parametrize("x", [-0.001, 2.001])
def test_weights_refuse_just_outside(x):
    with pytest.raises(TableError, match="outside the tables"):
        tables.weights([0.0, 1.0, 2.0], x, "x")


def test_uniform_weights_match_the_general_ones():
    grid = [0.02 * i for i in range(101)]
    for x in (0.0, 0.013, 0.51, 1.99, 2.0):
        first, found = tables.uniform_weights(0.0, 0.02, 101, x)
        again_first, again = tables.weights(grid, x, "x")
        values = numpy.sin(numpy.array(grid) * 3)
        assert numpy.dot(found, values[first:first + 4]) == pytest.approx(
            numpy.dot(again, values[again_first:again_first + len(again)]), abs=1e-12)


# RANGE OF THE TABLES
@pytest.mark.parametrize("temp, l, w, what", [
    (-40.1, 1.0, 1.0, "C"), (125.1, 1.0, 1.0, "C"), (27, 0.49, 1.0, "length"), (27, 8.1, 1.0, "length"),
    (27, 1.0, 0.41, "finger width"), (27, 1.0, 4.1, "finger width")])
def test_device_outside_the_tables(built, temp, l, w, what):
    with pytest.raises(TableError, match=what):
        built.device("nfet_01v8", "tt", temp, l, w, 1)


def test_device_at_the_ends(built):
    for temp, l, w in ((-40, 0.5, 0.42), (125, 8.0, 4.0)):
        assert built.device("nfet_01v8", "tt", temp, l, w, 1).current(1.0, 1.0) > 0


def test_gate_outside_the_tables(built):
    channel = built.device("nfet_01v8", "tt", 27, 1.0, 1.0, 1)
    with pytest.raises(TableError, match="gate at 2.1"):
        channel.current(2.1, 1.0)
    with pytest.raises(TableError, match="drain at 2.1"):
        channel.current(1.0, 2.1)


def test_fingers_scale_the_current(built):
    one = built.device("nfet_01v8", "tt", 27, 1.0, 2.0, 1)
    ten = built.device("nfet_01v8", "tt", 27, 1.0, 2.0, 10)
    assert ten.current(0.8, 1.0) == pytest.approx(10 * one.current(0.8, 1.0), rel=1e-9)
    assert ten.vt == pytest.approx(one.vt, abs=1e-9)


def test_current_rises_with_gate_and_drain(built):
    channel = built.device("nfet_01v8_lvt", "ss", 125, 4.0, 1.0, 1)
    assert channel.current(0.7, 1.0) < channel.current(0.72, 1.0)
    assert channel.current(0.9, 0.2) < channel.current(0.9, 0.4) < channel.current(0.9, 1.2)
    assert channel.current(0.9, 0.0) == 0.0


# ONE INTERPOLATION AGAINST A DIRECT OPERATING POINT
def _op_deck(device, process, temp, l, w):
    lines = [f"* {device} off the table grid\n", kit.header("sky130A", temp, process)]
    for k, (gate, drain) in enumerate(BIASES):
        lines.append(f"vg{k} g{k} 0 {gate}\nvd{k} d{k} 0 {drain}\n")
        lines.append(table_fit.INSTANCE.format(name=k, device=device, w=w, l=l).replace(f"d{k} g 0", f"d{k} g{k} 0"))
    lines.append(".control\nop\n" + "".join(f"let id{k} = -i(vd{k})\n" for k in range(len(BIASES)))
                 + "print " + " ".join(f"id{k}" for k in range(len(BIASES))) + "\n.endc\n.end\n")
    return "".join(lines)


@pytest.mark.parametrize("device, process, temp, l, w", OFF_GRID)
def test_interpolation_against_ngspice(built, tmp_path, device, process, temp, l, w):
    assert l not in table_fit.LENGTHS and w not in table_fit.WIDTHS and temp not in table_fit.TEMPS
    folder = spice.run_one(spice.Sweep("op", _op_deck(device, process, temp, l, w)), tmp_path)
    printed = spice.printed(folder)
    channel = built.device(device, process, temp, l, w, 1)
    for k, (gate, drain) in enumerate(BIASES):
        assert f"id{k}" in printed, f"ngspice printed no id{k}"
        assert channel.current(gate, drain) == pytest.approx(printed[f"id{k}"], rel=INTERPOLATION_TOLERANCE), \
            (gate, drain)


# THE THRESHOLD SLOPE AGAINST THE KIT'S OWN THRESHOLD
def _threshold_deck(device, process, temp, l, w, step=1e-3):
    """Each bias at delvto of the corner, and that plus and minus STEP."""
    lines = [f"* {device} threshold slope off the table grid\n", kit.header("sky130A", temp, process)]
    for k, (gate, drain) in enumerate(BIASES):
        lines.append(f"vg{k} g{k} 0 {gate}\nvd{k} d{k} 0 {drain}\n")
        lines.append(table_fit.INSTANCE.format(name=k, device=device, w=w, l=l).replace(f"d{k} g 0", f"d{k} g{k} 0"))
    control = [".control", "op"]
    # the second move goes from the first, each from delvto as it stands
    for name, move in (("up", f"+ {step:g}"), ("down", f"- {2 * step:g}")):
        for k in range(len(BIASES)):
            probe = f"@m.x{k}.msky130_fd_pr__{device}[delvto]"
            control += [f"let shift{k} = {probe} {move}", f"alter {probe} = shift{k}"]
        control += ["op"] + [f"let {name}{k} = -i(vd{k})" for k in range(len(BIASES))]
        control.append("print " + " ".join(f"{name}{k}" for k in range(len(BIASES))))
    return "".join(lines) + "\n".join(control + [".endc", ".end", ""])


@pytest.mark.parametrize("device, process, temp, l, w", OFF_GRID)
def test_threshold_slope_against_ngspice(built, tmp_path, device, process, temp, l, w):
    step = 1e-3
    printed = spice.printed(spice.run_one(spice.Sweep("slope", _threshold_deck(device, process, temp, l, w, step)),
                                          tmp_path))
    channel = built.device(device, process, temp, l, w, 1)
    for k, (gate, drain) in enumerate(BIASES):
        assert f"up{k}" in printed and f"down{k}" in printed, f"ngspice printed no current at bias {k}"
        slope = (printed[f"down{k}"] - printed[f"up{k}"]) / (2 * step)
        assert channel.threshold_slope(gate, drain) == pytest.approx(slope, rel=INTERPOLATION_TOLERANCE), \
            (gate, drain)


def test_threshold_slope_exceeds_gm_far_above_threshold(built):
    channel = built.device("nfet_01v8_lvt", "tt", 27, 3.42, 0.5, 2)
    near, far = (channel.threshold_slope(gate, 1.6) / channel.gm(gate, 1.6) for gate in (0.6, 1.52))
    assert near == pytest.approx(1.0, abs=0.02) and far > 1.2


def test_channel_without_a_raised_table_has_no_threshold_slope(built):
    channel = built.device("nfet_01v8", "tt", 27, 1.0, 1.0, 1)
    bare = tables.Channel(channel.values, 1, channel.gate, channel.drain, "bare")
    with pytest.raises(TableError, match="no table with the threshold raised"):
        bare.threshold_slope(0.8, 1.0)


# MISSING OR GARBLED TABLES
def _copy(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    shutil.copy(BUILT / tables.INDEX, folder)
    name = json.loads((BUILT / tables.INDEX).read_text())["files"]["nfet_01v8"]["tt"]["27"]
    shutil.copy(BUILT / name, folder)
    return folder, name


def test_missing_tables(tmp_path):
    with pytest.raises(TableError, match="make tables"):
        tables.Tables(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:40], "not valid JSON"),
    (lambda text: text.replace(tables.WRITTEN_BY, "another tool"), "not an index written by"),
    (lambda text: text.replace('"lengths"', '"lengthz"'), "no lengths"),
    (lambda text: json.dumps({**json.loads(text), "widths": [1.0, 0.5]}), "widths are not rising"),
    (lambda text: text.replace('"threshold_files"', '"threshold_filez"'), "no threshold_files; `make tables`"),
    (lambda text: json.dumps({**json.loads(text), "threshold_step": 0.0}), "threshold_step 0 V is not between"),
])
def test_garbled_index(tmp_path, change, message):
    folder, _ = _copy(tmp_path)
    path = folder / tables.INDEX
    path.write_text(change(path.read_text()))
    with pytest.raises(TableError, match=message):
        tables.Tables(folder)


def test_missing_or_garbled_array(tmp_path):
    folder, name = _copy(tmp_path)
    found = tables.Tables(folder)
    with pytest.raises(TableError, match="can't read the table"):
        found.array("nfet_01v8", "ss", 27.0)
    with pytest.raises(TableError, match="at 6 C"):
        found.array("nfet_01v8", "tt", 6.0)
    with pytest.raises(TableError, match="at process xx"):
        found.array("nfet_01v8", "xx", 27.0)
    with pytest.raises(TableError, match="no table of pfet_01v8"):
        found.array("pfet_01v8", "tt", 27.0)
    numpy.save(folder / name, numpy.zeros((2, 2, 2, 2), dtype=numpy.float32))
    with pytest.raises(TableError, match="shape"):
        tables.Tables(folder).array("nfet_01v8", "tt", 27.0)
    (folder / name).write_text("not an array")
    with pytest.raises(TableError, match="can't read"):
        tables.Tables(folder).array("nfet_01v8", "tt", 27.0)
    values = numpy.load(BUILT / name)
    values[0, 0, 0, 0] = numpy.nan
    numpy.save(folder / name, values)
    with pytest.raises(TableError, match="not finite"):
        tables.Tables(folder).array("nfet_01v8", "tt", 27.0)


# READING A SWEEP
def _sweep_text(columns=None, first=-1e-6, gate_shift=0.0):
    gates, drains, count = table_fit.gates(), table_fit.drains(), len(table_fit.shapes())
    lines = []
    for d in drains:
        for g in gates:
            values = [g + gate_shift] + [first] * (columns or count)
            lines.append(" ".join(f"{v:.6e}" for v in values))
    return "\n".join(lines) + "\n"


def test_read_a_sweep(tmp_path):
    (tmp_path / "currents.txt").write_text(_sweep_text())
    values = table_fit.read(tmp_path)
    assert values.shape == (len(table_fit.LENGTHS), len(table_fit.WIDTHS), len(table_fit.gates()),
                            len(table_fit.drains()))
    # the same 1 uA at every drain point: ln(Id / Vds) falls as the drain rises
    assert values[0, 0, 0, 0] == pytest.approx(math.log(1e-6 / table_fit.DRAIN_STEP))
    assert values[0, 0, 0, -1] == pytest.approx(math.log(1e-6 / table_fit.DRAIN_TOP))


@pytest.mark.parametrize("text, message", [
    (_sweep_text(columns=3), "columns"),
    (_sweep_text(first=1e-6), "not positive"),
    (_sweep_text(gate_shift=0.01), "gate column"),
    ("\n".join(_sweep_text().splitlines()[:-1]) + "\n", "rows, expected"),
])
def test_garbled_sweep(tmp_path, text, message):
    (tmp_path / "currents.txt").write_text(text)
    with pytest.raises(SweepError, match=message):
        table_fit.read(tmp_path)


def test_compare_finds_a_difference(tmp_path):
    folder, name = _copy(tmp_path)
    index = json.loads((folder / tables.INDEX).read_text())
    raised = index["threshold_files"]["nfet_01v8"]["tt"]["27"]
    shutil.copy(BUILT / raised, folder)
    index["files"] = {"nfet_01v8": {"tt": {"27": name}}}
    index["threshold_files"] = {"nfet_01v8": {"tt": {"27": raised}}}
    arrays = {key: numpy.load(folder / key).astype(numpy.float64) for key in (name, raised)}
    assert table_fit.compare(index, arrays, folder) == []
    for key, what in ((name, "nfet_01v8 tt 27 C: "), (raised, "nfet_01v8 tt 27 C with the threshold raised")):
        changed = dict(arrays)
        changed[key] = arrays[key].copy()
        changed[key][3, 4, 50, 10] += 1e-3
        found = table_fit.compare(index, changed, folder)
        assert len(found) == 1 and what in found[0]


def test_deck_raises_every_threshold_by_the_step():
    text = table_fit.deck("sky130A", "nfet_01v8", "ss", 27)
    count = len(table_fit.shapes())
    assert text.count("alter @m.x") == count and text.count(f" + {table_fit.THRESHOLD_STEP:g}\n") == count
    assert text.count("\ndc vg") == 2 and f"wrdata {table_fit.THRESHOLD_FILE}" in text.split("alter @m.x")[-1]


# FINGERS OF THE KIT'S MODELS
def test_fingers_drawn_as_the_layout_extracts(tmp_path):
    # the kit scales a corner's threshold shift by the total width of an nf device, so at ff nf = 10 is not
    # ten fingers; mult = 10 of one finger is, and so are the extracted fingers of the layout
    forms = {"one": "W=2 L=0.5 nf=1 m=1", "nf": "W=20 L=0.5 nf=10 m=1", "mult": "W=2 L=0.5 nf=1 mult=10 m=10"}
    lines = ["* fingers of nfet_01v8\n", kit.header("sky130A", -40, "ff"), "vg g 0 0.55\nvd d 0 1.0\n"]
    for name, form in forms.items():
        lines.append(f"vd{name} d{name} d 0\nx{name} d{name} g 0 0 sky130_fd_pr__nfet_01v8 {form}\n")
    lines.append(".control\nop\n" + "".join(f"let i{name} = -i(vd{name})\n" for name in forms)
                 + "print " + " ".join(f"i{name}" for name in forms) + "\n.endc\n.end\n")
    printed = spice.printed(spice.run_one(spice.Sweep("fingers", "".join(lines)), tmp_path))
    assert printed["imult"] == pytest.approx(10 * printed["ione"], rel=1e-6)
    assert abs(printed["inf"] / (10 * printed["ione"]) - 1) > 0.02
    print(f"nf = 10 carries {100 * (printed['inf'] / (10 * printed['ione']) - 1):+.1f} % against ten fingers")
