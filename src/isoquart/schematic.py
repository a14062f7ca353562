"""Writing the sizes of design/sizes.toml into the attributes of the xschem schematics."""

import re
from pathlib import Path

from .sizes import SizesError

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<place>[^{]*)\{(?P<body>[^}]*)\}", re.M)


def _number(value):
    return f"{value:g}"


def _set(body, key, value, where):
    pattern = re.compile(rf"(^|\s){key}=\S*", re.M)
    if not pattern.search(body):
        raise SizesError(f"{where}: no {key}= attribute to write")
    return pattern.sub(lambda match: f"{match.group(1)}{key}={value}", body, count=1)


def write_cell(text, combiner, where):
    """The schematic text with the sizes of one combiner written into it."""
    devices = loads = 0

    def size(match):
        nonlocal devices, loads
        symbol, body = match["symbol"], match["body"]
        name = re.search(r"name=(\S+)", body)
        label = f"{where}: {name[1] if name else 'an instance'}"
        if symbol.endswith(f"/{combiner.device.model}.sym"):
            devices += 1
            device = combiner.device
            body = _set(body, "W", _number(device.w), label)
            body = _set(body, "L", _number(device.l), label)
            body = _set(body, "nf", str(device.fingers), label)
        elif symbol.endswith(f"/{combiner.load.model}.sym"):
            loads += 1
            body = _set(body, "L", _number(combiner.load.segment_l), label)
        elif symbol.startswith("sky130_fd_pr/"):
            raise SizesError(f"{label}: {symbol} has no entry in the sizes")
        return f"C {{{symbol}}} {match['place']}{{{body}}}"

    text = INSTANCE.sub(size, text)
    if devices != 2:
        raise SizesError(f"{where}: expected 2 {combiner.device.model} devices, found {devices}")
    if loads != combiner.load.segments:
        raise SizesError(f"{where}: expected {combiner.load.segments} {combiner.load.model} "
                         f"segments, found {loads}")
    return text


def write_core(text, capacitor, where):
    """The core schematic text with the size of its two output loads written into it."""
    loads = 0

    def size(match):
        nonlocal loads
        symbol, body = match["symbol"], match["body"]
        if symbol.endswith(f"/{capacitor.model}.sym"):
            loads += 1
            body = _set(body, "W", _number(capacitor.w), where)
            body = _set(body, "L", _number(capacitor.l), where)
        elif symbol.startswith("sky130_fd_pr/"):
            raise SizesError(f"{where}: {symbol} has no entry in the sizes")
        return f"C {{{symbol}}} {match['place']}{{{body}}}"

    text = INSTANCE.sub(size, text)
    if loads != 2:
        raise SizesError(f"{where}: expected 2 {capacitor.model} loads, found {loads}")
    return text


def write(sizes, folder, check=False):
    """Write the sizes into FOLDER/CELL.sch of every cell; with check, only list the stale ones."""
    stale = []
    jobs = [(name, lambda text, where, part=combiner: write_cell(text, part, where))
            for name, combiner in sizes.cells.items()]
    jobs.append(("multiplier_core", lambda text, where: write_core(text, sizes.load_cap, where)))
    for name, writer in jobs:
        path = Path(folder) / f"{name}.sch"
        try:
            text = path.read_text()
        except OSError as error:
            raise SizesError(f"{path}: can't read the schematic ({error.strerror})") from None
        new = writer(text, str(path))
        if new != text:
            stale.append(str(path))
            if not check:
                path.write_text(new)
    return stale
