"""Writing the sizes of design/sizes.toml into the xschem schematics."""

import itertools
import re
from pathlib import Path

from .sizes import SizesError

VERSION = "v {xschem version=3.4.5 file_version=1.2}"
SOURCE = "design/sizes.toml"
DIFFUSION = 0.29  # um, source and drain extension of the kit's formula

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<place>[^{]*)\{(?P<body>[^}]*)\}", re.M)

# CORE CONNECTIVITY
INPUTS = (("xp", "yp", "n1"), ("xn", "yn", "n2"), ("xp", "yn", "n3"), ("xn", "yp", "n4"))
OUTPUTS = (("n1", "n2", "outn"), ("n3", "n4", "outp"))

# DRAWING GRID
PITCH = 600           # from one combiner to the next in the replica
SEGMENT_PITCH = 80    # from one load segment to the next
PIN_X = -120          # pins of a combiner cell
REPLICA_PIN_X = -240  # pins of the replica
BUS_Y = {"xp": 160, "xn": 200, "yp": 240, "yn": 280, "n1": 340, "n2": 380, "n3": 420, "n4": 460,
         "outn": 520, "outp": 560}


def _number(value):
    return f"{value:.6g}"


def finger_attributes(device):
    """Each finger as its own device, as the layout extracts; the diffusion is shared as in the layout.

    The kit's models scale a corner's threshold shift by the total width, so away from tt a device of nf
    fingers does not carry nf times the current of one finger, while the extracted fingers do.
    """
    fingers, w = device.fingers, device.finger_w
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {"W": _number(w), "L": _number(device.l), "nf": "1", "mult": str(fingers),
            "ad": _number(drains * w * DIFFUSION / fingers), "as": _number(sources * w * DIFFUSION / fingers),
            "pd": _number(2 * drains * (w + DIFFUSION) / fingers),
            "ps": _number(2 * sources * (w + DIFFUSION) / fingers)}


def _inside(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    if point in (start, end):
        return False
    if x1 == x2 == x:
        return min(y1, y2) < y < max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) < x < max(x1, x2)
    return False


class Drawing:
    """Wires and symbols of one schematic, every wire split where another one ends on it."""

    def __init__(self):
        self.wires, self.symbols = [], []
        self.counters = {}

    def name(self, prefix):
        counter = self.counters.setdefault(prefix, itertools.count(1))
        return f"{prefix}{next(counter)}"

    def wire(self, *points):
        self.wires += [pair for pair in zip(points, points[1:]) if pair[0] != pair[1]]

    def place(self, symbol, x, y, attributes, flip=0):
        self.symbols.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{{attributes}}}")

    def pin(self, kind, net, x, y, flip=0):
        self.place(f"{kind}.sym", x, y, f"name={self.name('p')} lab={net}", flip)

    def label(self, net, x, y):
        self.place("lab_pin.sym", x, y, f"name={self.name('l')} sig_type=std_logic lab={net}")

    def lines(self):
        ends = {point for wire in self.wires for point in wire}
        segments = {}
        for start, end in self.wires:
            inner = sorted((p for p in ends if _inside(p, start, end)),
                           key=lambda p: abs(p[0] - start[0]) + abs(p[1] - start[1]))
            points = [start, *inner, end]
            for a, b in zip(points, points[1:]):
                segments[tuple(sorted((a, b)))] = None
        return ([f"N {x1} {y1} {x2} {y2} {{}}" for (x1, y1), (x2, y2) in segments]
                + self.symbols)


def _device(drawing, device, x, flip):
    attributes = finger_attributes(device)
    body = [f"name={drawing.name('M')}"] + [f"{key}={attributes[key]}" for key in
                                            ("L", "W", "nf", "mult", "ad", "pd", "as", "ps")]
    body += ["nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"", "sa=0 sb=0 sd=0", f"model={device.model}", "spiceprefix=X", ""]
    drawing.place(f"sky130_fd_pr/{device.model}.sym", x, 0, "\n".join(body), flip)


def _segment(drawing, load, x, y):
    body = [f"name={drawing.name('R')}", f"L={_number(load.segment_l)}", f"model={load.model}", "spiceprefix=X",
            "mult=1"]
    drawing.place(f"sky130_fd_pr/{load.model}.sym", x, y, "\n".join(body), flip=1)


def _top(load):
    return -120 - SEGMENT_PITCH * (load.segments - 1)


def _combiner(drawing, x, device, load):
    """One combiner at X: the first device's gate on the left, the second's on the right, the drains up to
    the foot of the load string, sources and bodies down to the vss rail; the points where its nets leave."""
    _device(drawing, device, x, flip=0)
    _device(drawing, device, x + 240, flip=1)
    drawing.wire((x + 20, -30), (x + 20, -60), (x + 360, -60))
    drawing.wire((x + 220, -30), (x + 220, -60))

    # load string and its bodies
    column = x + 360
    centers = [-90 - SEGMENT_PITCH * (load.segments - 1 - i) for i in range(load.segments)]
    for center in centers:
        _segment(drawing, load, column, center)
        drawing.wire((column + 20, center), (column + 40, center))
    for upper, lower in zip(centers, centers[1:]):
        drawing.wire((column, upper + 30), (column, lower - 30))
    drawing.wire((column + 40, centers[0]), (column + 40, 60))

    # sources and bodies
    drawing.wire((x + 20, 30), (x + 20, 60), (x + 400, 60))
    drawing.wire((x + 220, 30), (x + 220, 60))
    drawing.wire((x + 20, 0), (x + 50, 0), (x + 50, 60))
    drawing.wire((x + 220, 0), (x + 190, 0), (x + 190, 60))
    return {"a": (x - 20, 0), "b": (x + 260, 0), "out": (x + 20, -60), "top": (column, _top(load)),
            "vss": (x + 20, 60), "vss_right": (x + 400, 60)}


def _schematic(drawing, source, x, y):
    note = f"Written by `isoquart schematic` from {source}. Do not edit by hand."
    return "\n".join([VERSION, f"T {{{note}}} {x} {y - 100} 0 0 0.4 0.4 {{}}",
                      "G {}", "K {}", "V {}", "S {}", "E {}"] + drawing.lines()) + "\n"


def combiner(cell, source=SOURCE):
    """The whole schematic of one combiner cell, ports a, b, out, vdd and vss in the order of its symbol."""
    drawing = Drawing()
    ends = _combiner(drawing, 0, cell.device, cell.load)
    rail = ends["top"][1] - 40
    drawing.wire(ends["a"], (PIN_X, 0))
    drawing.wire(ends["b"], (300, 0))
    drawing.wire(ends["out"], (PIN_X, -60))
    drawing.wire(ends["top"], (ends["top"][0], rail), (PIN_X, rail))
    drawing.wire(ends["vss"], (PIN_X, 60))
    drawing.pin("ipin", "a", PIN_X, 0)
    drawing.pin("ipin", "b", 300, 0, flip=1)
    drawing.pin("opin", "out", PIN_X, -60, flip=1)
    drawing.pin("iopin", "vdd", PIN_X, rail, flip=1)
    drawing.pin("iopin", "vss", PIN_X, 60, flip=1)
    return _schematic(drawing, source, PIN_X, rail)


def replica(part, source=SOURCE):
    """The whole replica schematic: the core's six combiners drawn from kit devices at the replica's sizes,
    inputs and inner nodes on buses below them, vdd and vss on rails."""
    drawing = Drawing()
    stages = [(a, b, node, part.input_device, part.input_load) for a, b, node in INPUTS]
    stages += [(a, b, node, part.output_device, part.output_load) for a, b, node in OUTPUTS]
    rail = min(_top(part.input_load), _top(part.output_load)) - 40
    buses = {net: [] for net in BUS_Y}
    for i, (a, b, node, device, load) in enumerate(stages):
        x = PITCH * i
        ends = _combiner(drawing, x, device, load)
        drawing.wire(ends["a"], (x - 40, 0), (x - 40, BUS_Y[a]))
        drawing.wire(ends["b"], (x + 280, 0), (x + 280, BUS_Y[b]))
        drawing.wire(ends["out"], (x - 80, -60), (x - 80, BUS_Y[node]))
        drawing.wire(ends["top"], (ends["top"][0], rail))
        buses[a].append(x - 40)
        buses[b].append(x + 280)
        buses[node].append(x - 80)

    # buses, rails and pins
    right = PITCH * len(stages) - 80
    for net in ("xp", "xn", "yp", "yn", "n1"):
        buses[net].append(REPLICA_PIN_X)
    for net in ("outn", "outp"):
        buses[net].append(right)
    for net, points in buses.items():
        drawing.wire((min(points), BUS_Y[net]), (max(points), BUS_Y[net]))
    for net in ("n2", "n3", "n4"):
        drawing.label(net, min(buses[net]), BUS_Y[net])
    drawing.wire((REPLICA_PIN_X, rail), (ends["top"][0], rail))
    drawing.wire((REPLICA_PIN_X, 60), ends["vss_right"])
    for net in ("xp", "xn", "yp", "yn"):
        drawing.pin("ipin", net, REPLICA_PIN_X, BUS_Y[net])
    drawing.pin("opin", "outp", right, BUS_Y["outp"])
    drawing.pin("opin", "outn", right, BUS_Y["outn"])
    drawing.pin("opin", "n1", REPLICA_PIN_X, BUS_Y["n1"], flip=1)
    drawing.pin("iopin", "vdd", REPLICA_PIN_X, rail, flip=1)
    drawing.pin("iopin", "vss", REPLICA_PIN_X, 60, flip=1)
    return _schematic(drawing, source, REPLICA_PIN_X, rail)


def _set(body, key, value, where):
    pattern = re.compile(rf'(^|\s){key}=("[^"]*"|\S*)', re.M)
    if not pattern.search(body):
        raise SizesError(f"{where}: no {key}= attribute to write")
    return pattern.sub(lambda match: f"{match.group(1)}{key}={value}", body, count=1)


def write_core(text, capacitor, where):
    """The hand-drawn core schematic with the size of its two output loads written into it."""
    found = 0

    def size(match):
        nonlocal found
        symbol, body = match["symbol"], match["body"]
        if symbol == f"sky130_fd_pr/{capacitor.model}.sym":
            found += 1
            name = re.search(r"name=(\S+)", body)
            label = f"{where}: {name[1] if name else 'an instance'}"
            body = _set(_set(body, "W", _number(capacitor.w), label), "L", _number(capacitor.l), label)
        elif symbol.startswith("sky130_fd_pr/"):
            raise SizesError(f"{where}: {symbol} has no entry in the sizes")
        return f"C {{{symbol}}} {match['place']}{{{body}}}"

    text = INSTANCE.sub(size, text)
    if found != 2:
        raise SizesError(f"{where}: expected 2 {capacitor.model} loads, found {found}")
    return text


def write(sizes, folder, check=False, source=SOURCE):
    """Write every schematic of FOLDER from the sizes; with check, only list the stale ones.

    The combiner cells and the replica are drawn whole, and only the load caps are set in the hand-drawn core.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise SizesError(f"{folder}: no schematic folder")
    if sizes.replica is None:
        raise SizesError("the sizes have no [replica] table, so the replica schematic can't be drawn")
    core = folder / "multiplier_core.sch"
    try:
        core_text = core.read_text()
    except OSError as error:
        raise SizesError(f"{core}: can't read the schematic ({error.strerror})") from None
    texts = {folder / f"{name}.sch": combiner(cell, source) for name, cell in sizes.cells.items()}
    texts[folder / "replica.sch"] = replica(sizes.replica, source)
    texts[core] = write_core(core_text, sizes.load_cap, str(core))
    return update(texts, check)


def update(texts, check=False):
    """Write each text to its path where the file differs; with check, write nothing. The paths that differed."""
    stale = []
    for path, new in texts.items():
        old = path.read_text() if path.is_file() else None
        if new != old:
            stale.append(str(path))
            if not check:
                path.write_text(new)
    return stale
