"""Writing the sizes of design/sizes.toml into the attributes of the xschem schematics."""

import re
from pathlib import Path

from .sizes import SizesError

INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<place>[^{]*)\{(?P<body>[^}]*)\}", re.M)


DIFFUSION = 0.29  # um, source and drain extension of the kit's formula


def _number(value):
    return f"{value:.6g}"


def _set(body, key, value, where):
    pattern = re.compile(rf'(^|\s){key}=("[^"]*"|\S*)', re.M)
    if not pattern.search(body):
        raise SizesError(f"{where}: no {key}= attribute to write")
    return pattern.sub(lambda match: f"{match.group(1)}{key}={value}", body, count=1)


def _write(text, where, parts):
    """Set the attributes of every kit instance by its model; PARTS maps a model to (attributes, count, kind)."""
    counts = dict.fromkeys(parts, 0)

    def size(match):
        symbol, body = match["symbol"], match["body"]
        name = re.search(r"name=(\S+)", body)
        label = f"{where}: {name[1] if name else 'an instance'}"
        model = symbol.removeprefix("sky130_fd_pr/").removesuffix(".sym")
        if symbol.startswith("sky130_fd_pr/") and model in parts:
            counts[model] += 1
            for key, value in parts[model][0].items():
                body = _set(body, key, value, label)
        elif symbol.startswith("sky130_fd_pr/"):
            raise SizesError(f"{label}: {symbol} has no entry in the sizes")
        return f"C {{{symbol}}} {match['place']}{{{body}}}"

    text = INSTANCE.sub(size, text)
    for model, (_, count, kind) in parts.items():
        if counts[model] != count:
            raise SizesError(f"{where}: expected {count} {model} {kind}, found {counts[model]}")
    return text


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


def write_cell(text, combiner, where):
    """The schematic text with the sizes of one combiner written into it."""
    device, load = combiner.device, combiner.load
    return _write(text, where, {
        device.model: (finger_attributes(device), 2, "devices"),
        load.model: ({"L": _number(load.segment_l)}, load.segments, "segments")})


def write_core(text, capacitor, where):
    """The core schematic text with the size of its two output loads written into it."""
    return _write(text, where, {capacitor.model: ({"W": _number(capacitor.w), "L": _number(capacitor.l)}, 2, "loads")})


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
