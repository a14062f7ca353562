import dataclasses
import math
import tomllib
from pathlib import Path

from .schematic import VERSION, Drawing, finger_attributes, update
from .sizes import CAP_MODELS, DEVICE_MODELS, KITS, MIN_CAP_SIDE, MIN_FINGER_W, MIN_L, SizesError

SOURCE = "design/bandgap.toml"
LIBRARY = "sky130_fd_pr"
RESISTOR_WIDTHS = {"res_xhigh_po": (0.35, 0.69, 1.41, 2.85, 5.73), "res_high_po": (0.35, 0.69, 1.41, 2.85, 5.73)}
PNP_MODELS = ("pnp_05v5_W3p40L3p40", "pnp_05v5_W0p68L0p68")
PER_COLUMN = 6  # units of the output chain in one column
MAX_CAP_SIDE = 30.0  # um, largest side of one cap_mim_m3_1 that the kit's layout generator draws


@dataclasses.dataclass(frozen=True)
class Mos:
    model: str
    w: float  # um, each finger
    l: float
    fingers: int = 1

    @property
    def finger_w(self):
        return self.w


# READING THE SIZES
def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizesError(f"{where}: expected a whole number of 1 or more, found {value!r}")
    return value


def _length(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where}: expected a number, found {value!r}")
    if value <= 0:
        raise SizesError(f"{where}: must be positive, found {value}")
    return float(value)


def _choice(choices):
    def read(found, where):
        if found not in choices:
            raise SizesError(f"{where}: {found!r} is not one of {', '.join(choices)}")
        return found
    return read


def _keys(table, where, required, known):
    """TABLE is a table with every key of REQUIRED and no key outside KNOWN."""
    if not isinstance(table, dict):
        raise SizesError(f"{where}: expected a table of {', '.join(required)}, found {table!r}")
    for key in required:
        if key not in table:
            raise SizesError(f"no {where}.{key}")
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise SizesError(f"{where}: unknown key {unknown[0]!r} (known: {', '.join(known)})")


def _device(polarity, fingers=False):
    """A reader of one device table of POLARITY (pfet or nfet); its finger count is required if FINGERS, and
    is 1 where it is left out otherwise."""
    keys = ("model", "w", "l", "fingers") if fingers else ("model", "w", "l")
    known = ("model", "w", "l", "fingers")
    models = tuple(model for model in DEVICE_MODELS if model.startswith(polarity))

    def read(table, where):
        _keys(table, where, keys, known)
        count = _count(table["fingers"], f"{where}.fingers") if "fingers" in table else 1
        device = Mos(_choice(models)(table["model"], f"{where}.model"), _length(table["w"], f"{where}.w"),
                     _length(table["l"], f"{where}.l"), count)
        if device.w < MIN_FINGER_W:
            raise SizesError(f"{where}.w: {device.w} um is under the {MIN_FINGER_W} um minimum of {device.model}")
        if device.l < MIN_L:
            raise SizesError(f"{where}.l: {device.l} um is under the {MIN_L} um minimum")
        return device
    return read


def _capacitor(table, where):
    keys = ("model", "w", "l", "count")
    _keys(table, where, keys, keys)
    found = {"model": _choice(CAP_MODELS)(table["model"], f"{where}.model"), "w": _length(table["w"], f"{where}.w"),
             "l": _length(table["l"], f"{where}.l"), "count": _count(table["count"], f"{where}.count")}
    for side in ("w", "l"):
        if not MIN_CAP_SIDE <= found[side] <= MAX_CAP_SIDE:
            raise SizesError(f"{where}.{side}: {found[side]:g} um lies outside the {MIN_CAP_SIDE:g} to "
                             f"{MAX_CAP_SIDE:g} um of one {found['model']}")
    return found


SCHEMA = {
    "kit": _choice(KITS),
    "resistors": {"model": _choice(tuple(RESISTOR_WIDTHS)), "width": _length, "core_length": _length,
                  "reference_length": _length},
    "core": {"pnp": _choice(PNP_MODELS), "ratio": _count, "r0_top": _count, "r0_bottom": _count,
             "startup_tap": _count, "r1": _count,
             "mirror": _device("pfet")},
    "reference": {"top": _count, "upper": _count, "shunt": _count, "chain": _count, "bottom": _count},
    "amplifier": {"tail": _device("pfet"), "pair": _device("pfet"), "load": _device("nfet"),
                  "second": _device("nfet", fingers=True), "compensation": _capacitor, "nulling": _count},
    "startup": {"tail": _device("pfet"), "pair": _device("pfet"), "load": _device("nfet"), "output_load": _count,
                "hysteresis": _count, "hysteresis_switch": _device("nfet"), "inverter_pull_up": _device("pfet"),
                "inverter_pull_down": _device("nfet"), "injector": _device("pfet"), "delay_source": _device("pfet"),
                "delay_reset": _device("nfet"), "delay_cap": _device("nfet")},
}


def _read(data, schema, prefix=""):
    values = {}
    for key, reader in schema.items():
        where = f"{prefix}{key}"
        if key not in data:
            raise SizesError(f"no [{where}] table" if isinstance(reader, dict) else f"no {where}")
        if isinstance(reader, dict):
            if not isinstance(data[key], dict):
                raise SizesError(f"{where}: expected a table, found {data[key]!r}")
            values[key] = _read(data[key], reader, f"{where}.")
        else:
            values[key] = reader(data[key], where)
    return values


def parse(text, where=SOURCE):
    """The sizes of TEXT, every one checked; the value of a device table is a Mos."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{where}: not valid TOML ({error})") from None
    try:
        design = _read(data, SCHEMA)
        resistors = design["resistors"]
        widths = RESISTOR_WIDTHS[resistors["model"]]
        if design["core"]["startup_tap"] >= design["core"]["r0_bottom"]:
            raise SizesError(f"core.startup_tap: {design['core']['startup_tap']} units must lie under the "
                             f"{design['core']['r0_bottom']} below the amplifier's tap")
        if not any(abs(resistors["width"] - width) < 1e-9 for width in widths):
            raise SizesError(f"resistors.width: {resistors['model']} comes in "
                             f"{', '.join(f'{width:g}' for width in widths)} um, found {resistors['width']:g}")
    except SizesError as error:
        raise SizesError(f"{where}: {error}") from None
    return design


def load(path=SOURCE):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizesError(f"{path}: can't read the bandgap sizes ({error.strerror})") from None
    return parse(text, str(path))


# DRAWING
PINS = {
    "mos_p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "mos_n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "pnp": {"C": (20, 30), "B": (-20, 0), "E": (20, -30)},
}


def _transform(point, rotation, flip):
    x, y = point
    if flip:
        x = -x
    return {0: (x, y), 2: (-x, -y)}[rotation]


class Sheet(Drawing):
    """A drawing with rotated symbols, labels on either side and free texts."""

    def __init__(self):
        super().__init__()
        self.texts = []

    def place(self, symbol, x, y, attributes, flip=0, rotation=0):
        self.symbols.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}")

    def label(self, net, x, y, right=False):
        self.place("lab_pin.sym", x, y, f"name={self.name('l')} sig_type=std_logic lab={net}", flip=1 if right else 0)

    def port(self, kind, net, x, y):
        self.place(f"{kind}.sym", x, y, f"name={self.name('p')} lab={net}")

    def text(self, words, x, y, size=0.4):
        self.texts.append((words, x, y, size))

    def render(self, source=None):
        left = min(x for _, x, _, _ in self.texts)
        top = min(y for _, _, y, _ in self.texts)
        origin = f" from {source}" if source else ""
        note = f"Written by `isoquart schematic`{origin}. Do not edit by hand."
        texts = [f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}" for words, x, y, size in self.texts]
        return "\n".join([VERSION, f"T {{{note}}} {left} {top - 100} 0 0 0.4 0.4 {{}}",
                          "G {}", "K {}", "V {}", "S {}", "E {}"] + texts + self.lines()) + "\n"


def _pins(kind, x, y, rotation=0, flip=0):
    places = {}
    for name, point in PINS[kind].items():
        dx, dy = _transform(point, rotation, flip)
        places[name] = (x + dx, y + dy)
    return places


def _transistor(sheet, name, device, x, y, fingers=None, flip=0):
    device = device if fingers is None else dataclasses.replace(device, fingers=fingers)
    attributes = finger_attributes(device)
    body = [f"name={name}"] + [f"{key}={attributes[key]}" for key in
                               ("L", "W", "nf", "mult", "ad", "pd", "as", "ps")]
    body += ["nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"", "sa=0 sb=0 sd=0", f"model={device.model}", "spiceprefix=X", ""]
    sheet.place(f"{LIBRARY}/{device.model}.sym", x, y, "\n".join(body), flip=flip)
    return _pins("mos_p" if device.model.startswith("pfet") else "mos_n", x, y, flip=flip)


def _resistor_model(resistors):
    return f"{resistors['model']}_{resistors['width']:g}".replace(".", "p")


def _resistor(sheet, name, model, length, x, y, rotation=0, flip=1):
    body = [f"name={name}", f"L={length:g}", f"model={model}", "spiceprefix=X", "mult=1"]
    sheet.place(f"{LIBRARY}/{model}.sym", x, y, "\n".join(body), flip=flip, rotation=rotation)
    return _pins("res", x, y, rotation=rotation, flip=flip)


def _pnp(sheet, name, model, count, x, y):
    sheet.place(f"{LIBRARY}/pnp_05v5.sym", x, y, f"name={name}\nmodel={model}\nm={count}\nspiceprefix=X\n")
    return _pins("pnp", x, y)


def _stub(sheet, point, dx, dy, net, right=None):
    x, y = point
    end = (x + dx, y + dy)
    sheet.wire(point, end)
    sheet.label(net, *end, right=dx > 0 if right is None else right)
    return end


def _to_rail(sheet, terminals, rail_y, outward):
    """Source straight to the rail, body out to the side and down or up to it."""
    source, body = terminals["S"], terminals["B"]
    sheet.wire(source, (source[0], rail_y))
    sheet.wire(body, (body[0] + outward, body[1]), (body[0] + outward, rail_y))
    return (source[0], rail_y), (body[0] + outward, rail_y)


def _tied_to_rail(sheet, terminals, rail_y, net):
    """Source and body joined at the rail and labelled NET there."""
    source, body = _to_rail(sheet, terminals, rail_y, 30)
    sheet.wire(source, body)
    sheet.label(net, *body, right=True)


def _node(unit):
    """The net after a unit of a chain: ra_3 after RA3."""
    letters = unit.rstrip("0123456789")
    return f"{letters.lower()}_{unit[len(letters):]}"


def _column(sheet, resistor, x, first, units, start, end, taps=(), up=False, pitch=100):
    """Units in series, down from FIRST or up from it; bodies on a bus at the right, labelled vss at its far end;
    taps are (index, net) after that unit, labelled at the left."""
    model, length = resistor
    step = -pitch if up else pitch
    terminals = []
    for i, name in enumerate(units):
        terminals.append(_resistor(sheet, name, model, length, x, first + step * i,
                                   rotation=0 if up else 2, flip=1 if up else 0))
    taps = dict(taps)
    for i, (a, b) in enumerate(zip(terminals, terminals[1:])):
        joint = (x, (a["P"][1] + b["M"][1]) // 2)
        sheet.wire(a["P"], joint, b["M"])
        if i in taps:
            _stub(sheet, joint, -40, 0, taps[i])
        else:
            sheet.label(_node(units[i]), *joint)
    centers = [first + step * i for i in range(len(units))]
    for center in centers:
        sheet.wire((x + 20, center), (x + 40, center))
    sheet.wire((x + 40, centers[0]), (x + 40, centers[-1]))
    sheet.label("vss", x + 40, centers[0] if up else centers[-1], right=True)
    if start:
        _stub(sheet, terminals[0]["M"], 0, 20 if up else -20, start, right=True)
    if end:
        _stub(sheet, terminals[-1]["P"], 0, -20 if up else 20, end, right=True)
    return terminals


def _inverter(sheet, prefix, pull_up, pull_down, x, y, net_in, net_out):
    p = _transistor(sheet, f"{prefix}P", pull_up, x, y)
    n = _transistor(sheet, f"{prefix}N", pull_down, x, y + 100)
    sheet.wire(p["D"], n["D"])
    sheet.wire(p["G"], (x - 40, y), (x - 40, y + 100), n["G"])
    _stub(sheet, (x - 40, y + 50), -40, 0, net_in)
    _stub(sheet, (x + 20, y + 50), 40, 0, net_out)
    _tied_to_rail(sheet, p, y - 50, "vdd")
    _tied_to_rail(sheet, n, y + 150, "vss")


def _ports(sheet, x, y, entries):
    for i, (kind, net) in enumerate(entries):
        sheet.port(kind, net, x, y + 40 * i)
    sheet.text("ports", x - 60, y - 60)


# BANDGAP CORE
def core(design):
    sheet = Sheet()
    _ports(sheet, -400, -620, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vg"), ("opin", "ta"), ("opin", "tb"),
                               ("opin", "tc"), ("opin", "tr"), ("opin", "vr"), ("opin", "vxr"), ("opin", "vor")])
    cell, resistors = design["core"], design["resistors"]
    model = _resistor_model(resistors)

    # mirrors
    sheet.text("current mirrors", -40, -660)
    rail = []
    for i, drain in enumerate(("vg", "va", "vb", "vr")):
        terminals = _transistor(sheet, f"MP{i}", cell["mirror"], 200 * i, -500)
        rail += _to_rail(sheet, terminals, -580, 30)
        _stub(sheet, terminals["G"], -20, 0, "vg")
        _stub(sheet, terminals["D"], 0, 30, drain, right=True)
    sheet.wire((-40, -580), max(rail))
    sheet.label("vdd", -40, -580)

    # pnps
    sheet.text(f"PNPs, 1 and {cell['ratio']} in parallel", -40, -320)
    one = _pnp(sheet, "Q1", cell["pnp"], 1, 0, -200)
    many = _pnp(sheet, "Q2", cell["pnp"], cell["ratio"], 200, -200)
    for terminals, emitter in ((one, "va"), (many, "eb")):
        _stub(sheet, terminals["E"], 0, -30, emitter, right=True)
        sheet.wire(terminals["C"], (terminals["C"][0], -120))
        sheet.wire(terminals["B"], (terminals["B"][0] - 20, terminals["B"][1]), (terminals["B"][0] - 20, -120))
    sheet.wire((-40, -120), (220, -120))
    sheet.label("vss", -40, -120)

    # dividers
    unit = (model, resistors["core_length"])
    top, bottom = cell["r0_top"], cell["r0_bottom"]
    sheet.text("core dividers", 760, -660)
    names = [f"RA{i + 1}" for i in range(top)] + [f"RB{i + 1}" for i in range(bottom)]
    _column(sheet, unit, 800, -500, names, "va", "vss",
            taps=[(top - 1, "ta"), (top + bottom - cell["startup_tap"] - 1, "tc")])
    names = [f"RC{i + 1}" for i in range(top)] + [f"RD{i + 1}" for i in range(bottom)]
    _column(sheet, unit, 1000, -500, names, "vb", "vss", taps=[(top - 1, "tb")])
    _column(sheet, unit, 1200, -500, [f"RP{i + 1}" for i in range(cell["r1"])], "vb", "eb")

    # reference string
    reference = design["reference"]
    unit = (model, resistors["reference_length"])
    sheet.text("reference string", 1460, -660)
    names = [f"RN{i + 1}" for i in range(reference["top"])] + [f"RT{i + 1}" for i in range(reference["upper"])]
    _column(sheet, unit, 1500, -500, names, "vr", "vxr", taps=[(reference["top"] - 1, "tr")])
    _column(sheet, unit, 1700, -500, [f"RX{i + 1}" for i in range(reference["shunt"])], "vxr", "vss")
    chain = [f"RO{i + 1}" for i in range(reference["chain"])]
    groups = [chain[i:i + PER_COLUMN] for i in range(0, len(chain), PER_COLUMN)]
    first, last = -500, -500 + 100 * (PER_COLUMN - 1)
    previous = None
    for k, group in enumerate(groups):
        x = 1900 + 200 * k
        up = k % 2 == 1
        terminals = _column(sheet, unit, x, last if up else first, group, "vxr" if k == 0 else None,
                            "vor" if k == len(groups) - 1 else None, up=up)
        if previous is not None:
            turn = previous[1] + (30 if up else -30)
            sheet.wire(previous, (previous[0], turn), (x, turn), terminals[0]["M"])
            sheet.label(_node(groups[k - 1][-1]), previous[0], turn)
        previous = terminals[-1]["P"]
    _column(sheet, unit, 1900 + 200 * len(groups), -500, [f"RZ{i + 1}" for i in range(reference["bottom"])],
            "vor", "vss")
    return sheet


def _pair(sheet, names, tail_device, pair_device, tail_gate, source, gates, well, rail_end):
    """A pfet pair on its tail from vdd, the tail's gate on TAIL_GATE and the pair's n-well on WELL."""
    tail = _transistor(sheet, names[0], tail_device, 200, -300)
    _to_rail(sheet, tail, -380, 30)
    sheet.wire((60, -380), (rail_end, -380))
    sheet.label("vdd", 60, -380)
    _stub(sheet, tail["G"], -40, 0, tail_gate)
    a = _transistor(sheet, names[1], pair_device, 100, -150)
    b = _transistor(sheet, names[2], pair_device, 340, -150, flip=1)
    sheet.wire(tail["D"], (220, -230))
    sheet.wire(a["S"], (120, -230), (320, -230), b["S"])
    _stub(sheet, (120, -230), -40, 0, source)
    _stub(sheet, a["G"], -40, 0, gates[0])
    _stub(sheet, b["G"], 40, 0, gates[1])
    sheet.wire(a["B"], (220, -150), b["B"])
    _stub(sheet, (220, -150), 0, -40, well, right=True)
    return a, b


# BANDGAP AMPLIFIER
def amplifier(design):
    sheet = Sheet()
    cell = design["amplifier"]
    _ports(sheet, -300, -340, [("iopin", "vdd"), ("iopin", "vss"), ("opin", "vg"), ("ipin", "ta"), ("ipin", "tb"),
                               ("opin", "g1")])

    # tail and pair
    sheet.text("tail and input pair, n-well on the sources", 40, -460)
    a, b = _pair(sheet, ("MT", "MA", "MB"), cell["tail"], cell["pair"], "vg", "cs", ("ta", "tb"), "cs", 660)

    # loads
    sheet.text("mirror load", 40, 100)
    na = _transistor(sheet, "NA", cell["load"], 140, 0, flip=1)
    nb = _transistor(sheet, "NB", cell["load"], 300, 0)
    sheet.wire(a["D"], na["D"])
    sheet.wire(b["D"], nb["D"])
    sheet.wire(na["G"], nb["G"])
    sheet.wire((120, -70), (220, -70), (220, 0))
    sheet.label("da", 220, -70, right=True)
    _to_rail(sheet, na, 60, -30)
    _to_rail(sheet, nb, 60, 30)
    sheet.wire((60, 60), (620, 60))
    sheet.label("vss", 60, 60)

    # second stage
    second = cell["second"]
    sheet.text(f"second stage, {second.fingers} fingers", 400, 100)
    n0 = _transistor(sheet, "N0", second, 540, 0)
    sheet.wire((320, -80), (480, -80), (480, 0), n0["G"])
    sheet.wire((480, -80), (480, -250))
    sheet.label("g1", 480, -250, right=True)
    _to_rail(sheet, n0, 60, 30)
    _stub(sheet, n0["D"], 0, -40, "vg", right=True)

    # Miller capacitor behind its nulling resistor, the top plate on gz, so that the bottom plate's capacitance to
    # the substrate sits on vg
    resistors = design["resistors"]
    sheet.text("compensation", 700, -360)
    _column(sheet, (_resistor_model(resistors), resistors["core_length"]), 760, -260,
            [f"RM{i + 1}" for i in range(cell["nulling"])], "g1", "gz")
    capacitor = cell["compensation"]
    x, y = 960, -180
    body = [f"name=CC", f"model={capacitor['model']}", f"W={capacitor['w']:g}", f"L={capacitor['l']:g}",
            f"MF={capacitor['count']}", "spiceprefix=X"]
    sheet.place(f"{LIBRARY}/{capacitor['model']}.sym", x, y, "\n".join(body))
    _stub(sheet, (x, y - 30), 0, -20, "gz", right=True)
    _stub(sheet, (x, y + 30), 0, 20, "vg", right=True)
    return sheet


# START-UP
def startup(design):
    sheet = Sheet()
    cell = design["startup"]
    _ports(sheet, -300, -340, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vg"), ("ipin", "tr"), ("ipin", "tc"),
                               ("opin", "g1"), ("opin", "hold")])

    # comparator
    sheet.text("ratio comparator with hysteresis", 40, -460)
    a, b = _pair(sheet, ("ST", "SA", "SO"), cell["tail"], cell["pair"], "vss", "cst", ("tr", "tc"), "vdd", 360)
    nd = _transistor(sheet, "ND", cell["load"], 140, 0, flip=1)
    no = _transistor(sheet, "NO", cell["load"], 300, 0, fingers=cell["output_load"])
    nh = _transistor(sheet, "NH", cell["load"], 500, 0, fingers=cell["hysteresis"])
    sheet.wire(a["D"], nd["D"])
    sheet.wire(b["D"], no["D"])
    sheet.wire(nd["G"], no["G"])
    sheet.wire((120, -70), (220, -70), (220, 0))
    sheet.label("sd", 220, -70, right=True)
    sheet.wire(nh["D"], (520, -80), (320, -80))
    _stub(sheet, (520, -80), 60, 0, "so")
    _stub(sheet, nh["G"], -20, 0, "sd")
    sheet.wire(nh["B"], (550, 0), (550, 40))
    sheet.label("vss", 550, 40, right=True)
    _to_rail(sheet, nd, 60, -30)
    _to_rail(sheet, no, 60, 30)
    sheet.wire((60, 60), (350, 60))
    sheet.label("vss", 60, 60)
    ns = _transistor(sheet, "NS", cell["hysteresis_switch"], 500, 200)
    sheet.wire(nh["S"], ns["D"])
    _stub(sheet, (520, 100), 40, 0, "h")
    _stub(sheet, ns["G"], -20, 0, "act")
    _tied_to_rail(sheet, ns, 260, "vss")

    # inverters
    sheet.text("inverters", 760, -300)
    pull = (cell["inverter_pull_up"], cell["inverter_pull_down"])
    _inverter(sheet, "I1", *pull, 860, -180, "so", "act")
    _inverter(sheet, "I2", *pull, 1120, -180, "act", "actb")

    # injector
    sheet.text("injector into g1", 1280, -300)
    injector = _transistor(sheet, "INJ", cell["injector"], 1380, -150)
    _tied_to_rail(sheet, injector, -200, "vdd")
    _stub(sheet, injector["G"], -20, 0, "actb")
    _stub(sheet, injector["D"], 0, 30, "g1", right=True)

    # delay
    sheet.text("hold delay", 1560, -300)
    pd = _transistor(sheet, "PD", cell["delay_source"], 1620, -150)
    _tied_to_rail(sheet, pd, -200, "vdd")
    _stub(sheet, pd["G"], -20, 0, "vg")
    nr = _transistor(sheet, "NR", cell["delay_reset"], 1620, -20)
    sheet.wire(pd["D"], nr["D"])
    _stub(sheet, nr["G"], -20, 0, "act")
    _tied_to_rail(sheet, nr, 40, "vss")
    cd = _transistor(sheet, "CD", cell["delay_cap"], 1800, -20)
    sheet.wire((1640, -85), (1740, -85), (1740, -20), cd["G"])
    sheet.label("d", 1740, -85, right=True)
    _stub(sheet, cd["D"], 0, -20, "vss", right=True)
    _tied_to_rail(sheet, cd, 40, "vss")
    _inverter(sheet, "I3", *pull, 2040, -180, "d", "hold")
    return sheet


# TOP
CELLS = {
    "bandgap_core": (["vdd", "vss", "vg", "ta", "tb", "tc", "tr", "vr", "vxr", "vor"],
                     {"vg": "in", "ta": "out", "tb": "out", "tc": "out", "tr": "out", "vr": "out", "vxr": "out",
                      "vor": "out"}),
    "bandgap_amp": (["vdd", "vss", "vg", "ta", "tb", "g1"], {"vg": "out", "ta": "in", "tb": "in", "g1": "out"}),
    "bandgap_startup": (["vdd", "vss", "vg", "tr", "tc", "g1", "hold"],
                        {"vg": "in", "tr": "in", "tc": "in", "g1": "out", "hold": "out"}),
    "bandgap": (["vdd", "vss", "vr", "vxr", "vor", "pbias", "hold"],
                {"vr": "out", "vxr": "out", "vor": "out", "pbias": "out", "hold": "out"}),
}


def _symbol_pins(cell, cells=CELLS):
    order, directions = cells[cell]
    left = [net for net in order if directions.get(net) == "in"]
    right = [net for net in order if directions.get(net) == "out"]
    rows = max(len(left), len(right), 2)
    half = 15 * (rows - 1) + 30
    places = {"vdd": (40, -half - 20), "vss": (40, half + 20)}
    for side, nets in ((-1, left), (1, right)):
        for i, net in enumerate(nets):
            places[net] = (side * 100, -15 * (len(nets) - 1) + 30 * i)
    return places, half


def symbol(cell, cells=CELLS):
    """The symbol of CELL: inputs at the left, outputs at the right, vdd on top and vss below."""
    order, directions = cells[cell]
    places, half = _symbol_pins(cell, cells)
    note = "Written by `isoquart schematic`. Do not edit by hand."
    lines = [VERSION, f"T {{{note}}} -80 {-half - 85} 0 0 0.2 0.2 {{hide=instance}}",
             "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}"]
    lines += [f"L 4 -80 {-half} 80 {-half} {{}}", f"L 4 80 {-half} 80 {half} {{}}",
              f"L 4 80 {half} -80 {half} {{}}", f"L 4 -80 {half} -80 {-half} {{}}"]
    for net in order:
        x, y = places[net]
        if net == "vdd":
            lines.append(f"L 4 {x} {y} {x} {-half} {{}}")
        elif net == "vss":
            lines.append(f"L 4 {x} {half} {x} {y} {{}}")
        else:
            lines.append(f"L 4 {x} {y} {x - 20 if x > 0 else x + 20} {y} {{}}")
    for net in order:
        x, y = places[net]
        direction = directions.get(net, "inout")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
    for net in order:
        x, y = places[net]
        if net in ("vdd", "vss"):
            ty = -half + 5 if net == "vdd" else half - 20
            lines.append(f"T {{{net}}} {x - 10} {ty} 0 0 0.15 0.15 {{}}")
        elif x < 0:
            lines.append(f"T {{{net}}} -75 {y - 5} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"T {{{net}}} {75 - 8 * len(net)} {y - 5} 0 0 0.15 0.15 {{}}")
    lines += [f"T {{@symname}} -80 {-half - 25} 0 0 0.2 0.2 {{}}", f"T {{@name}} -80 {-half - 45} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def _instance(sheet, cell, name, x, y, nets):
    sheet.place(f"{cell}.sym", x, y, f"name={name}")
    places, _ = _symbol_pins(cell)
    order, _ = CELLS[cell]
    for pin, net in zip(order, nets):
        dx, dy = places[pin]
        sheet.label(net, x + dx, y + dy, right=dx > 0)


def top():
    sheet = Sheet()
    _ports(sheet, -300, -300, [("iopin", "vdd"), ("iopin", "vss"), ("opin", "vr"), ("opin", "vxr"), ("opin", "vor"),
                               ("opin", "pbias"), ("opin", "hold")])
    sheet.text("core", 0, -300)
    _instance(sheet, "bandgap_core", "XCORE", 100, -100, ["vdd", "vss", "pbias", "ta", "tb", "tc", "tr", "vr", "vxr",
                                                               "vor"])
    sheet.text("amplifier", 450, -300)
    _instance(sheet, "bandgap_amp", "XAMP", 550, -100, ["vdd", "vss", "pbias", "ta", "tb", "g1"])
    sheet.text("start-up", 900, -300)
    _instance(sheet, "bandgap_startup", "XSTART", 1000, -100, ["vdd", "vss", "pbias", "tr", "tc", "g1", "hold"])
    return sheet


def texts(design, folder, source=SOURCE):
    """Every bandgap schematic and symbol in FOLDER, by path."""
    folder = Path(folder)
    sheets = {"bandgap_core": core(design), "bandgap_amp": amplifier(design), "bandgap_startup": startup(design),
              "bandgap": top()}
    found = {}
    for cell, sheet in sheets.items():
        found[folder / f"{cell}.sch"] = sheet.render(source)
        found[folder / f"{cell}.sym"] = symbol(cell)
    return found


def write(design, folder, check=False, source=SOURCE):
    """Write the bandgap schematics and symbols of FOLDER from the sizes; with check, only list the stale ones."""
    if not Path(folder).is_dir():
        raise SizesError(f"{folder}: no schematic folder")
    return update(texts(design, folder, source), check)
