"""Drain-current tables of the core's MOS types, swept in ngspice over gate and drain voltage."""

import json
import math
from pathlib import Path

import numpy

from .. import kit as kits, spice, tables
from ..fits import FitError
from ..spice import SweepError

DEVICES = ("nfet_01v8", "nfet_01v8_lvt")
CORNERS = kits.PROCESSES
TYPICAL = "tt"
# -20 and 76 C fall between the swept temperatures, so the k_prediction_between row sees the interpolation
TEMPS = (-40, -15, 5, 27, 55, 90, 125)

# SWEEP GRID
# The grids hold the edges where the model bins of either device meet, and no interpolation reaches across
# an edge: the models are continuous there, but not smooth.
LENGTH_EDGES = (0.6, 0.9, 1.0, 2.0, 4.0)                                 # um
WIDTH_EDGES = (0.55, 0.7, 1.0, 3.0)                                      # um
LENGTHS = (0.5, 0.55, 0.6, 0.75, 0.9, 1.0, 1.4, 2.0, 2.8, 3.4, 4.0, 5.7, 8.0)  # um
WIDTHS = (0.42, 0.48, 0.55, 0.64, 0.7, 0.85, 1.0, 1.4, 2.0, 3.0, 3.5, 4.0)  # um, one finger
GATE_STEP = 0.02   # V
GATE_TOP = 2.0     # V
DRAIN_STEP = 0.05  # V, the first drain point is one step above zero
DRAIN_TOP = 2.0    # V
THRESHOLD_STEP = 0.005  # V, added to every instance's delvto for the second sweep
THRESHOLD_FILE = "threshold.txt"

INSTANCE = ("x{name} d{name} g 0 0 sky130_fd_pr__{device} W={w:g} L={l:g} nf=1 "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\n"
            "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\n")


def gates():
    return [round(i * GATE_STEP, 6) for i in range(int(GATE_TOP / GATE_STEP + 1e-9) + 1)]


def drains():
    return [round(i * DRAIN_STEP, 6) for i in range(1, int(DRAIN_TOP / DRAIN_STEP + 1e-9) + 1)]


def shapes():
    return [(l, w) for l in LENGTHS for w in WIDTHS]


def sweep_name(device, process, temp):
    return f"table_{device}_{process}_t{temp:g}"


def threshold_name(device, process, temp):
    return f"{sweep_name(device, process, temp)}_threshold"


def deck(kit, device, process, temp):
    """Every shape on one gate and one drain node, swept over both voltages in one nested DC run, then again
    with each instance's threshold raised by THRESHOLD_STEP."""
    lines = [f"* {device} drain-current table {process} {temp:g} C\n", kits.header(kit, temp, process=process),
             f"vg g 0 0\nvd d 0 {DRAIN_STEP:g}\n"]
    for k, (l, w) in enumerate(shapes()):
        lines.append(f"vd{k} d{k} d 0\n")
        lines.append(INSTANCE.format(name=k, device=device, w=w, l=l))
    count = len(shapes())
    currents = " ".join(f"i(vd{k})" for k in range(count))
    sweep = f"dc vg 0 {GATE_TOP:g} {GATE_STEP:g} vd {DRAIN_STEP:g} {DRAIN_TOP:g} {DRAIN_STEP:g}\n"
    lines += [".control\n", "set wr_singlescale\n", sweep, f"wrdata currents.txt {currents}\n"]

    # delvto holds the corner's own threshold shift, so the step is added to it
    for k in range(count):
        probe = f"@m.x{k}.msky130_fd_pr__{device}[delvto]"
        lines.append(f"let raised{k} = {probe} + {THRESHOLD_STEP:g}\nalter {probe} = raised{k}\n")
    lines += [sweep, f"wrdata {THRESHOLD_FILE} {currents}\n", ".endc\n", ".end\n"]
    return "".join(lines)


def plan(kit, devices=None, typical_only=False, temps=None):
    kits.library(kit)
    devices = devices or list(DEVICES)
    unknown = [device for device in devices if device not in DEVICES]
    if unknown:
        raise FitError(f"no drain-current table for {', '.join(unknown)} (known: {', '.join(DEVICES)})")
    chosen = [t for t in TEMPS if temps is None or t in temps]
    if not chosen:
        raise FitError(f"none of the temperatures {temps} is in the tables (swept: {list(TEMPS)})")
    corners = [TYPICAL] if typical_only else list(CORNERS)
    return [(device, process, temp) for device in devices for process in corners for temp in chosen]


def sweeps(kit, planned):
    return [spice.Sweep(sweep_name(device, process, temp), deck(kit, device, process, temp),
                        ["currents.txt", THRESHOLD_FILE])
            for device, process, temp in planned]


def read(folder, name="currents.txt"):
    """ln(Id / Vds) of one run, shaped [length, width, gate, drain]; Id is the drain current of one finger."""
    path = Path(folder) / name
    gate_grid, drain_grid, count = gates(), drains(), len(shapes())
    table = spice.read_table(path, 1 + count, rows=len(gate_grid) * len(drain_grid))
    data = numpy.array(table)
    expected = numpy.tile(gate_grid, len(drain_grid))
    if numpy.max(numpy.abs(data[:, 0] - expected)) > 1e-6:
        raise SweepError(f"{path}: the gate column does not follow the sweep's grid")
    current = -data[:, 1:]  # the drain source's current flows into the drain
    if numpy.any(current <= 0):
        row, column = (int(index) for index in numpy.argwhere(current <= 0)[0])
        raise SweepError(f"{path}: drain current {-current[row, column]:.3g} A of shape {column} at row {row + 1} "
                         "is not positive")
    # rows run over the gate inside the drain
    current = current.reshape(len(drain_grid), len(gate_grid), count)
    values = numpy.log(current / numpy.array(drain_grid)[:, None, None])
    return values.transpose(2, 1, 0).reshape(len(LENGTHS), len(WIDTHS), len(gate_grid), len(drain_grid))


def index(kit, planned):
    """The table index: grids, units and the file of every device, process and temperature."""
    files, raised = {}, {}
    for device, process, temp in planned:
        files.setdefault(device, {}).setdefault(process, {})[f"{temp:g}"] = f"{sweep_name(device, process, temp)}.npy"
        raised.setdefault(device, {}).setdefault(process, {})[f"{temp:g}"] = \
            f"{threshold_name(device, process, temp)}.npy"
    return {"written_by": f"{tables.WRITTEN_BY} from {kits.model_file(kit)}",
            "quantity": "ln(Id / Vds), Id in A of one finger of width w, source and bulk at 0 V",
            "threshold_step": THRESHOLD_STEP, "threshold_files": raised,
            "layout": ["l", "w", "gate", "drain"],
            "lengths": list(LENGTHS), "widths": list(WIDTHS),
            "length_edges": list(LENGTH_EDGES), "width_edges": list(WIDTH_EDGES), "temps": sorted({temp for *_, temp in planned}),
            "gate": {"start": 0.0, "step": GATE_STEP, "count": len(gates())},
            "drain": {"start": DRAIN_STEP, "step": DRAIN_STEP, "count": len(drains())},
            "units": {"l": "um", "w": "um", "temp": "C", "gate": "V", "drain": "V"},
            "files": files}


def run(kit, devices=None, typical_only=False, temps=None, jobs=None, runs="build/table-runs", progress=True):
    """Sweep the tables and return the index with every array by file name."""
    planned = plan(kit, devices, typical_only, temps)
    folders = spice.run(sweeps(kit, planned), runs, jobs=jobs, progress=progress, label="tables")
    arrays = {}
    for key in planned:
        folder = folders[sweep_name(*key)]
        arrays[f"{sweep_name(*key)}.npy"] = read(folder)
        arrays[f"{threshold_name(*key)}.npy"] = read(folder, THRESHOLD_FILE)
        # the text of one run is near 10 MB, and the array holds all of it
        (folder / "currents.txt").unlink()
        (folder / THRESHOLD_FILE).unlink()
    return index(kit, planned), arrays


def write(folder, table_index, arrays):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, values in arrays.items():
        numpy.save(folder / name, values.astype(numpy.float32))
    path = folder / tables.INDEX
    path.write_text(json.dumps(table_index, indent=1) + "\n")
    return path


def compare(table_index, arrays, folder, tolerance=1e-5):
    """A fresh sweep against the tables in FOLDER at the same device, process and temperature."""
    built = tables.Tables(folder)
    differences = []
    for key in ("lengths", "widths", "length_edges", "width_edges", "gate", "drain", "layout", "quantity",
                "threshold_step"):
        if built.index[key] != table_index[key]:
            differences.append(f"{key} differs from {folder}")
    if differences:
        return differences
    for raised, files in ((False, table_index["files"]), (True, table_index["threshold_files"])):
        for device, processes in files.items():
            for process, temps in processes.items():
                for temp, name in temps.items():
                    stored = built.array(device, process, float(temp), raised=raised)
                    fresh = arrays[name]
                    # the tables hold single precision, so the logarithm is compared in absolute terms
                    worst = float(numpy.max(numpy.abs(stored - fresh)))
                    if not math.isfinite(worst) or worst > tolerance:
                        what = " with the threshold raised" if raised else ""
                        differences.append(f"{device} {process} {temp} C{what}: ln(Id) differs by up to "
                                           f"{worst:.3g}")
    return differences
