import dataclasses
import re
import tomllib
from pathlib import Path

from .bandgap_schematic import (LIBRARY, MAX_CAP_SIDE, RESISTOR_WIDTHS, Mos, Sheet, _choice, _count, _keys, _length,
                                _ports, _resistor, _stub, _tied_to_rail, _transistor, symbol)
from .schematic import update
from .sizes import CAP_MODELS, DEVICE_MODELS, KITS, MIN_CAP_SIDE, MIN_FINGER_W, MIN_L, SizesError

SOURCE = "design/servo.toml"
RESISTOR_MODELS = tuple(f"{model}_{width:g}".replace(".", "p") for model, widths in RESISTOR_WIDTHS.items()
                        for width in widths)
NAME = re.compile(r"X[A-Z][A-Z0-9]*")
NET = re.compile(r"[a-z][a-z0-9_]*")
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}", re.M)

# PORTS OF THE CELLS
CELLS = {
    "servo": (["vdd", "vss", "pbias", "hold", "vcm", "vo", "rp", "rn", "routp", "routn", "rn1"],
              {"pbias": "in", "hold": "in", "vcm": "out", "vo": "out", "rp": "out", "rn": "out", "routp": "in",
               "routn": "in", "rn1": "in"}),
    "bias": (["vdd", "vss", "vcm", "rp", "rn", "routp", "routn", "rn1"],
             {"vcm": "out", "rp": "out", "rn": "out", "routp": "in", "routn": "in", "rn1": "in"}),
    "multiplier": (["vdd", "vss", "xp", "xn", "yp", "yn", "outp", "outn", "vcm"],
                   {"xp": "in", "xn": "in", "yp": "in", "yn": "in", "outp": "out", "outn": "out", "vcm": "out"}),
}

# DRAWING GRID
COLUMN = 440    # from one column of devices to the next
TALLEST = 1500  # height of a column before it wraps
ROW = 160       # one MOS or MIM
UNIT = 80       # one resistor unit of a string
PARALLEL = 240  # from one resistor unit in parallel to the next
PER_ROW = 2     # resistor units in parallel in one row


@dataclasses.dataclass(frozen=True)
class Part:
    name: str     # instance name of the netlist
    group: str
    model: str
    pins: tuple   # d g s b, the two ends and the body, or the top and bottom plate
    w: float = 0.0
    l: float = 0.0
    fingers: int = 1
    units: int = 1

    @property
    def kind(self):
        if self.model in DEVICE_MODELS:
            return "mos"
        return "resistor" if self.model in RESISTOR_MODELS else "capacitor"


# READING THE SIZES
KINDS = {
    "mos": (4, "d g s b", ("name", "group", "model", "pins", "w", "l"), ("fingers",)),
    "resistor": (3, "both ends and the body", ("name", "group", "model", "pins", "l"), ()),
    "capacitor": (2, "top and bottom plate", ("name", "group", "model", "pins", "w", "l"), ("units",)),
}


def _text(value, where, pattern=None):
    if not isinstance(value, str) or not value.strip():
        raise SizesError(f"{where}: expected a name, found {value!r}")
    if pattern and not pattern.fullmatch(value):
        raise SizesError(f"{where}: {value!r} is no name of the form {pattern.pattern}")
    return value


def _part(table, where):
    if not isinstance(table, dict):
        raise SizesError(f"{where}: expected a table, found {table!r}")
    if "name" in table:
        where = f"device {_text(table['name'], f'{where}.name', NAME)}"
    if "model" not in table:
        raise SizesError(f"no {where}.model")
    model = _choice(DEVICE_MODELS + RESISTOR_MODELS + CAP_MODELS)(table["model"], f"{where}.model")
    part = Part(table.get("name"), "", model, ())
    count, names, required, optional = KINDS[part.kind]
    _keys(table, where, required, required + optional)
    pins = table["pins"]
    if not isinstance(pins, list) or len(pins) != count:
        raise SizesError(f"{where}.pins: expected {count} nets ({names}), found {pins!r}")
    part = dataclasses.replace(part, group=_text(table["group"], f"{where}.group"),
                               pins=tuple(_text(net, f"{where}.pins", NET) for net in pins),
                               l=_length(table["l"], f"{where}.l"))
    if part.kind == "mos":
        part = dataclasses.replace(part, w=_length(table["w"], f"{where}.w"),
                                   fingers=_count(table.get("fingers", 1), f"{where}.fingers"))
        if part.w < MIN_FINGER_W:
            raise SizesError(f"{where}.w: {part.w:g} um is under the {MIN_FINGER_W} um minimum of {model}")
        if part.l < MIN_L:
            raise SizesError(f"{where}.l: {part.l:g} um is under the {MIN_L} um minimum")
    elif part.kind == "capacitor":
        part = dataclasses.replace(part, w=_length(table["w"], f"{where}.w"),
                                   units=_count(table.get("units", 1), f"{where}.units"))
        for side in ("w", "l"):
            value = getattr(part, side)
            if not MIN_CAP_SIDE <= value <= MAX_CAP_SIDE:
                raise SizesError(f"{where}.{side}: {value:g} um lies outside the {MIN_CAP_SIDE:g} to "
                                 f"{MAX_CAP_SIDE:g} um of one {model}")
    return part


def _connections(parts, ports):
    """Every port reaches a device and every other net at least two pins."""
    pins = {}
    for part in parts:
        for net in part.pins:
            pins.setdefault(net, []).append(part.name)
    for port in ports:
        if port not in pins:
            raise SizesError(f"port {port} reaches no device")
    for net, names in pins.items():
        if net not in ports and len(names) < 2:
            raise SizesError(f"net {net} reaches only one pin, of {names[0]}")


def parse(text, where=SOURCE):
    """The devices of TEXT in their order, every one checked, as Parts."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{where}: not valid TOML ({error})") from None
    try:
        for key in ("kit", "device"):
            if key not in data:
                raise SizesError(f"no {key}")
        unknown = sorted(set(data) - {"kit", "device"})
        if unknown:
            raise SizesError(f"unknown key {unknown[0]!r} (known: kit, device)")
        _choice(KITS)(data["kit"], "kit")
        if not isinstance(data["device"], list) or not data["device"]:
            raise SizesError(f"device: expected a list of device tables, found {data['device']!r}")
        parts = [_part(table, f"device {i + 1}") for i, table in enumerate(data["device"])]
        seen = set()
        for part in parts:
            if part.name in seen:
                raise SizesError(f"device {part.name}: the name is used twice")
            seen.add(part.name)
        _connections(parts, CELLS["servo"][0])
    except SizesError as error:
        raise SizesError(f"{where}: {error}") from None
    return parts


def load(path=SOURCE):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizesError(f"{path}: can't read the servo's sizes ({error.strerror})") from None
    return parse(text, str(path))


# SERVO
def _blocks(parts):
    """The parts of one group as drawing blocks: one MOS or MIM, a string of resistor units in series, or a run of
    units in parallel."""
    runs = []
    for part in parts:
        if part.kind == "resistor" and runs and runs[-1][0] == "resistor" and runs[-1][1][-1].pins == part.pins:
            runs[-1][1].append(part)
        else:
            runs.append((part.kind, [part]))
    blocks = []
    for kind, members in runs:
        if kind != "resistor":
            blocks.append((kind, members))
        elif len(members) > 1:
            blocks.append(("parallel", members))
        elif (blocks and blocks[-1][0] == "series" and blocks[-1][1][-1].pins[1] == members[0].pins[0]
              and blocks[-1][1][-1].pins[2] == members[0].pins[2]):
            blocks[-1][1].append(members[0])
        else:
            blocks.append(("series", members))
    return blocks


def _height(kind, members):
    if kind == "series":
        return UNIT * len(members) + 80
    if kind == "parallel":
        return ROW * ((len(members) + PER_ROW - 1) // PER_ROW)
    return ROW


def _mos(sheet, part, x, top):
    y = top + 80
    device = Mos(part.model, part.w, part.l, part.fingers)
    terminals = _transistor(sheet, part.name[1:], device, x, y)
    drain, gate, source, body = part.pins
    outward = 1 if part.model.startswith("pfet") else -1  # the drain's side
    end = _stub(sheet, terminals["D"], 0, 20 * outward, drain, right=True)
    if gate == drain:
        sheet.wire(terminals["G"], (x - 40, y), (x - 40, end[1]), end)
    else:
        _stub(sheet, terminals["G"], -40, 0, gate)
    if source == body:
        _tied_to_rail(sheet, terminals, terminals["S"][1] - 20 * outward, source)
    else:
        _stub(sheet, terminals["S"], 0, -20 * outward, source, right=True)
        _stub(sheet, terminals["B"], 40, 0, body)


def _capacitor(sheet, part, x, top):
    y = top + 60
    body = [f"name={part.name[1:]}", f"model={part.model}", f"W={part.w:g}", f"L={part.l:g}", f"MF={part.units}",
            "spiceprefix=X"]
    sheet.place(f"{LIBRARY}/{part.model}.sym", x, y, "\n".join(body))
    _stub(sheet, (x, y - 30), 0, -20, part.pins[0], right=True)
    _stub(sheet, (x, y + 30), 0, 20, part.pins[1], right=True)


def _unit(sheet, part, x, y):
    """One unit with its first end on top."""
    terminals = _resistor(sheet, part.name[1:], part.model, part.l, x, y, rotation=2, flip=0)
    return {"top": terminals["M"], "bottom": terminals["P"], "body": terminals["B"]}


def _series(sheet, members, x, top):
    centers = [top + 60 + UNIT * i for i in range(len(members))]
    units = [_unit(sheet, part, x, center) for part, center in zip(members, centers)]
    for part, upper, lower in zip(members, units, units[1:]):
        joint = (x, (upper["bottom"][1] + lower["top"][1]) // 2)
        sheet.wire(upper["bottom"], joint, lower["top"])
        sheet.label(part.pins[1], *joint)
    _stub(sheet, units[0]["top"], 0, -20, members[0].pins[0], right=True)
    _stub(sheet, units[-1]["bottom"], 0, 20, members[-1].pins[1], right=True)
    for center in centers:
        sheet.wire((x + 20, center), (x + 40, center))
    sheet.wire((x + 40, centers[0]), (x + 40, centers[-1]))
    sheet.label(members[0].pins[2], x + 40, centers[-1], right=True)


def _parallel(sheet, members, x, top):
    first, second, body = members[0].pins
    for row in range(0, len(members), PER_ROW):
        y = top + 60 + ROW * (row // PER_ROW)
        places = [x + PARALLEL * i for i in range(len(members[row:row + PER_ROW]))]
        for part, place in zip(members[row:row + PER_ROW], places):
            unit = _unit(sheet, part, place, y)
            sheet.wire(unit["top"], (place, y - 50))
            sheet.wire(unit["bottom"], (place, y + 50))
            _stub(sheet, unit["body"], 20, 0, body)
        sheet.wire((x, y - 50), (places[-1], y - 50))
        sheet.wire((x, y + 50), (places[-1], y + 50))
        sheet.label(first, x, y - 50)
        sheet.label(second, x, y + 50)


def servo(parts):
    """Each group of devices in columns of its own, in the order of the sizes; the nets are joined by labels."""
    sheet = Sheet()
    _ports(sheet, -400, 0, _port_entries("servo"))
    groups = {}
    for part in parts:
        groups.setdefault(part.group, []).append(part)
    x = 0
    for group, members in groups.items():
        sheet.text(group, x - 60, -60)
        y = 0
        for kind, block in _blocks(members):
            height = _height(kind, block)
            if y and y + height > TALLEST:
                x, y = x + COLUMN, 0
            if kind == "mos":
                _mos(sheet, block[0], x, y)
            elif kind == "capacitor":
                _capacitor(sheet, block[0], x, y)
            elif kind == "series":
                _series(sheet, block, x, y)
            else:
                _parallel(sheet, block, x, y)
            y += height
        x += COLUMN
    return sheet


# BIAS AND MULTIPLIER
def symbol_pins(text, where):
    """The pins of a symbol's TEXT in their order, each with its place."""
    pins = {name: (round((float(x1) + float(x2)) / 2), round((float(y1) + float(y2)) / 2))
            for x1, y1, x2, y2, name, _ in PIN.findall(text)}
    if not pins:
        raise SizesError(f"{where}: no pins in the symbol")
    return pins


def _instance(sheet, cell, name, x, y, pins, nets):
    """CELL at X, Y with a short wire and a label on each pin; NETS maps every pin to its net."""
    if set(nets) != set(pins):
        raise SizesError(f"{cell}.sym: pins {', '.join(pins)} against the nets of {', '.join(nets)}")
    sheet.place(f"{cell}.sym", x, y, f"name={name}")
    for pin, (dx, dy) in pins.items():
        point = (x + dx, y + dy)
        if pin == "vdd":
            _stub(sheet, point, 0, -20, nets[pin], right=True)
        elif pin == "vss":
            _stub(sheet, point, 0, 20, nets[pin], right=True)
        else:
            _stub(sheet, point, 40 if dx > 0 else -40, 0, nets[pin])


def _port_entries(cell):
    order, directions = CELLS[cell]
    kinds = {"in": "ipin", "out": "opin"}
    return [(kinds.get(directions.get(net), "iopin"), net) for net in order]


def bias(symbols):
    """The bandgap and the gain servo, pbias and hold wired across and the amplifier's output vo on vcm; the
    bandgap's references vr, vxr and vor are not used by the servo."""
    sheet = Sheet()
    _ports(sheet, -400, -200, _port_entries("bias"))
    sheet.text("bandgap", 0, -260)
    _instance(sheet, "bandgap", "XBANDGAP", 100, 0, symbols["bandgap"],
              {net: net for net in ("vdd", "vss", "vr", "vxr", "vor", "pbias", "hold")})
    sheet.text("gain servo", 600, -260)
    servo_y = symbols["bandgap"]["pbias"][1] - symbols["servo"]["pbias"][1]
    # the amplifier's output vo joins vcm here; the loop bench opens the loop between them
    nets = {net: net for net in CELLS["servo"][0]} | {"vo": "vcm"}
    _instance(sheet, "servo", "XSERVO", 700, servo_y, symbols["servo"], nets)
    for net in ("pbias", "hold"):
        start = (100 + symbols["bandgap"][net][0] + 40, symbols["bandgap"][net][1])
        end = (700 + symbols["servo"][net][0] - 40, servo_y + symbols["servo"][net][1])
        if start[1] != end[1]:
            raise SizesError(f"bandgap.sym and servo.sym: {net} lies at {start[1]} and at {end[1]}")
        sheet.wire(start, end)
    return sheet


def multiplier(symbols):
    """The core, the replica at its fixed inputs rp and rn, and the bias that drives vcm."""
    sheet = Sheet()
    _ports(sheet, -400, -200, _port_entries("multiplier"))
    sheet.text("core", 0, -260)
    _instance(sheet, "multiplier_core", "XCORE", 100, 0, symbols["multiplier_core"],
              {net: net for net in ("xp", "xn", "yp", "yn", "vcm", "outp", "outn", "vdd", "vss")})
    sheet.text("replica", 450, -260)
    _instance(sheet, "replica", "XREPLICA", 550, 0, symbols["replica"],
              {"xp": "rp", "xn": "rn", "yp": "rp", "yn": "rn", "outp": "routp", "outn": "routn", "n1": "rn1",
               "vdd": "vdd", "vss": "vss"})
    sheet.text("bias", 900, -260)
    _instance(sheet, "bias", "XBIAS", 1000, 0, symbols["bias"], {net: net for net in CELLS["bias"][0]})
    return sheet


def texts(parts, folder, source=SOURCE):
    """The servo, bias and multiplier schematics and symbols in FOLDER, by path; the symbols of the core and the
    replica are read from FOLDER."""
    folder = Path(folder)
    found = {folder / f"{cell}.sym": symbol(cell, CELLS) for cell in CELLS}
    symbols = {"bandgap": symbol_pins(symbol("bandgap"), "bandgap")}
    for cell in ("multiplier_core", "replica"):
        path = folder / f"{cell}.sym"
        try:
            symbols[cell] = symbol_pins(path.read_text(), str(path))
        except OSError as error:
            raise SizesError(f"{path}: can't read the symbol ({error.strerror})") from None
    for cell in CELLS:
        symbols[cell] = symbol_pins(found[folder / f"{cell}.sym"], cell)
    found[folder / "servo.sch"] = servo(parts).render(source)
    found[folder / "bias.sch"] = bias(symbols).render()
    found[folder / "multiplier.sch"] = multiplier(symbols).render()
    return found


def write(parts, folder, check=False, source=SOURCE):
    """Write the servo, bias and multiplier schematics and symbols of FOLDER; with check, only list the stale ones."""
    if not Path(folder).is_dir():
        raise SizesError(f"{folder}: no schematic folder")
    return update(texts(parts, folder, source), check)
