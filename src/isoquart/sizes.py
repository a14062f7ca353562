"""Reading design/sizes.toml, the one place that holds every size of the block."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)
DEVICE_MODELS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
LOAD_MODELS = {"res_high_po_0p69": 0.69, "res_high_po_1p41": 1.41,
               "res_high_po_2p85": 2.85, "res_high_po_5p73": 5.73}
MIN_FINGER_W = 0.42
MIN_L = 0.15
CAP_MODELS = ("cap_mim_m3_1",)
MIN_CAP_SIDE = 2.0  # um, smallest side of cap_mim_m3_1
CELLS = ("input_combiner", "output_combiner")

# KEYS OF A SIZES FILE
DEVICE_KEYS = ("model", "w", "l", "fingers")
LOAD_KEYS = ("model", "w", "segment_l", "segments")
CAP_KEYS = ("model", "w", "l")
COMBINER_KEYS = {"device": DEVICE_KEYS, "load": LOAD_KEYS}
KEYS = {"kit": None, "k_target": None, "input_combiner": COMBINER_KEYS, "output_combiner": COMBINER_KEYS,
        "multiplier_core": {"load_cap": CAP_KEYS},
        "replica": {"n": None, "input_device": DEVICE_KEYS, "input_load": LOAD_KEYS, "output_device": DEVICE_KEYS,
                    "output_load": LOAD_KEYS},
        "margins": None}
MARGIN_KEYS = ("value", "point")


class SizesError(ValueError):
    """A sizes file that can't be used."""


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    fingers: int

    @property
    def finger_w(self):
        return self.w / self.fingers


@dataclass(frozen=True)
class Load:
    model: str
    w: float
    segment_l: float
    segments: int


@dataclass(frozen=True)
class Combiner:
    name: str
    device: Device
    load: Load


@dataclass(frozen=True)
class Capacitor:
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Replica:
    """The core at 1/n of its current: one finger of each n-finger core device, n core loads in series."""
    n: int
    input_device: Device
    input_load: Load
    output_device: Device
    output_load: Load


@dataclass(frozen=True)
class Sizes:
    kit: str
    k_target: float
    cells: dict
    load_cap: Capacitor
    replica: Replica = None
    margins: dict = None  # smallest margin of each kind over the grid, as the search found it

    def __getitem__(self, name):
        return self.cells[name]


def _key(where, key):
    return f"{where}.{key}" if where else key


def _number(table, key, where):
    if key not in table:
        raise SizesError(f"no {_key(where, key)}")
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{_key(where, key)}: expected a number, found {value!r}")
    if value <= 0:
        raise SizesError(f"{_key(where, key)}: must be positive, found {value}")
    return float(value)


def _count(table, key, where):
    if key not in table:
        raise SizesError(f"no {_key(where, key)}")
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizesError(f"{where}.{key}: expected a whole number of 1 or more, found {value!r}")
    return value


def _table(parent, key, prefix=""):
    value = parent.get(key)
    if not isinstance(value, dict):
        name = f"{prefix}.{key}" if prefix else key
        raise SizesError(f"no [{name}] table")
    return value


def _device(table, where):
    if "model" not in table:
        raise SizesError(f"no {where}.model")
    model = table["model"]
    if model not in DEVICE_MODELS:
        raise SizesError(f"{where}.model: {model!r} is not one of {', '.join(DEVICE_MODELS)}")
    device = Device(model, _number(table, "w", where), _number(table, "l", where),
                    _count(table, "fingers", where))
    if device.finger_w < MIN_FINGER_W:
        raise SizesError(f"{where}: finger width {device.finger_w:.3f} um is under the "
                         f"{MIN_FINGER_W} um minimum of {model}")
    if device.l < MIN_L:
        raise SizesError(f"{where}.l: {device.l} um is under the {MIN_L} um minimum")
    return device


def _load(table, where):
    if "model" not in table:
        raise SizesError(f"no {where}.model")
    model = table["model"]
    if model not in LOAD_MODELS:
        raise SizesError(f"{where}.model: {model!r} is not one of {', '.join(LOAD_MODELS)}")
    load = Load(model, _number(table, "w", where), _number(table, "segment_l", where),
                _count(table, "segments", where))
    if abs(load.w - LOAD_MODELS[model]) > 1e-9:
        raise SizesError(f"{where}.w: {model} is {LOAD_MODELS[model]} um wide, found {load.w}")
    return load


def _unknown(table, known, prefix=""):
    """Refuse a key of TABLE, or of a table in it, that KNOWN does not name."""
    for key, value in table.items():
        if key not in known:
            where = f"in [{prefix.rstrip('.')}]" if prefix else "at the top level"
            raise SizesError(f"unknown key {prefix}{key} (known {where}: {', '.join(known)})")
        inner = known.get(key) if isinstance(known, dict) else None
        if inner and isinstance(value, dict):
            _unknown(value, inner, f"{prefix}{key}.")


def _margins(found):
    """The smallest margin of each kind as the search wrote it, by name."""
    from .margins import NAMES

    if not isinstance(found, dict):
        raise SizesError("margins must be a table")
    margins = {}
    for name, entry in found.items():
        if name not in NAMES:
            raise SizesError(f"unknown key margins.{name} (known in [margins]: {', '.join(NAMES)})")
        if isinstance(entry, dict):
            _unknown(entry, MARGIN_KEYS, f"margins.{name}.")
        value = entry.get("value") if isinstance(entry, dict) else None
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not isinstance(entry.get("point"), str)):
            raise SizesError(f"margins.{name} needs a value and a point")
        margins[name] = (float(value), entry["point"])
    return margins


def parse(text, where="sizes"):
    """The sizes of TEXT, every one checked; WHERE names the file in every error."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{where}: not valid TOML ({error})") from None
    try:
        return _parse(data)
    except SizesError as error:
        raise SizesError(f"{where}: {error}") from None


def _parse(data):
    _unknown(data, KEYS)
    if "kit" not in data:
        raise SizesError(f"no kit, the process kit of the sizes ({', '.join(KITS)} on this machine)")
    kit = data["kit"]
    if kit not in KITS:
        raise SizesError(f"kit {kit!r} is not on this machine (known: {', '.join(KITS)})")
    cells = {}
    for name in CELLS:
        cell = _table(data, name)
        cells[name] = Combiner(name, _device(_table(cell, "device", name), f"{name}.device"),
                               _load(_table(cell, "load", name), f"{name}.load"))
    table = _table(_table(data, "multiplier_core"), "load_cap", "multiplier_core")
    k_target = _number(data, "k_target", "")
    replica = _replica(_table(data, "replica"), cells, "replica") if "replica" in data else None
    margins = _margins(data.get("margins", {}))
    return Sizes(kit, k_target, cells, _capacitor(table, "multiplier_core.load_cap"), replica, margins)


def fraction(cells, n):
    """The replica of the core cells at 1/n of their current; every core finger count must divide by n."""
    parts = []
    for name in CELLS:
        device, load = cells[name].device, cells[name].load
        if device.fingers % n:
            raise SizesError(f"{name}: {device.fingers} fingers do not divide by the replica's n of {n}")
        parts += [Device(device.model, device.w / n, device.l, device.fingers // n),
                  Load(load.model, load.w, load.segment_l, load.segments * n)]
    return Replica(n, *parts)


def _replica(table, cells, where):
    n = _count(table, "n", where)
    found = Replica(n, _device(_table(table, "input_device", "replica"), "replica.input_device"),
                    _load(_table(table, "input_load", "replica"), "replica.input_load"),
                    _device(_table(table, "output_device", "replica"), "replica.output_device"),
                    _load(_table(table, "output_load", "replica"), "replica.output_load"))
    expected = fraction(cells, n)
    for name in ("input_device", "input_load", "output_device", "output_load"):
        have, want = getattr(found, name), getattr(expected, name)
        for key, value in vars(have).items():
            wanted = getattr(want, key)
            if abs(value - wanted) > 1e-9 if isinstance(value, float) else value != wanted:
                raise SizesError(f"{where}.{name}.{key} is {_value(value)}, where the exact 1/{n} fraction of the "
                                 f"core has {_value(wanted)}")
    return found


def _capacitor(table, where):
    if "model" not in table:
        raise SizesError(f"no {where}.model")
    model = table["model"]
    if model not in CAP_MODELS:
        raise SizesError(f"{where}.model: {model!r} is not one of {', '.join(CAP_MODELS)}")
    capacitor = Capacitor(model, _number(table, "w", where), _number(table, "l", where))
    if min(capacitor.w, capacitor.l) < MIN_CAP_SIDE:
        raise SizesError(f"{where}: a side under the {MIN_CAP_SIDE} um minimum of {model}")
    return capacitor


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: can't read the sizes ({error.strerror})") from None
    return parse(text, str(path))


def tcl(sizes):
    """A Tcl dict of every size, for the Magic layout generators."""
    lines = [f"# Written by `isoquart export-sizes` from design/sizes.toml.",
             f"set sizes [dict create]"]
    for name, cell in sizes.cells.items():
        for group, part in (("device", cell.device), ("load", cell.load)):
            for key, value in vars(part).items():
                lines.append(f"dict set sizes {name} {group} {key} {value}")
    for key, value in vars(sizes.load_cap).items():
        lines.append(f"dict set sizes multiplier_core load_cap {key} {value}")
    if sizes.replica:
        lines.append(f"dict set sizes replica n {sizes.replica.n}")
        for group in ("input_device", "input_load", "output_device", "output_load"):
            for key, value in vars(getattr(sizes.replica, group)).items():
                lines.append(f"dict set sizes replica {group} {key} {value}")
    return "\n".join(lines) + "\n"


WRITER = "isoquart size"


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        found = f"{value:.6g}"
        return found if any(mark in found for mark in ".en") else found + ".0"
    return str(value)


def _section(name, part):
    return [f"[{name}]"] + [f"{key} = {_value(value)}" for key, value in vars(part).items()] + [""]


def text(design, source):
    """design/sizes.toml as `isoquart size` writes it; SOURCE names what it was sized from."""
    lines = [f"# Written by `{WRITER}` from {source}. Do not edit by hand.",
             "# Lengths and widths in um. A load is a string of equal res_high_po segments in series.", "",
             f'kit = "{design.kit}"', f"k_target = {_value(design.k_target)}  # 1/V, held by the gain loop", ""]
    for name in CELLS:
        lines += _section(f"{name}.device", design[name].device) + _section(f"{name}.load", design[name].load)
    lines += _section("multiplier_core.load_cap", design.load_cap)
    if design.replica:
        lines += ["[replica]", f"n = {design.replica.n}", ""]
        for group in ("input_device", "input_load", "output_device", "output_load"):
            lines += _section(f"replica.{group}", getattr(design.replica, group))
    if design.margins:
        lines += ["# smallest margin of each kind over the grid, as a fraction of its limit, and where", "[margins]"]
        for name, (value, point) in design.margins.items():
            lines.append(f'{name} = {{ value = {value:.4f}, point = "{point}" }}')
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"
