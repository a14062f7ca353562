"""The plain ngspice benches of benches/, run on a named netlist outside the sign-off."""

import math
import re
from pathlib import Path

from . import kit as kits, spice
from .spice import SweepError

FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = ?(?P<value>.*)$")
INSTANCE = "xbg vdd vss vr vxr vor pbias hold bandgap"

# the bandgap from its sub-cells, with a source between the core's tb and the amplifier's input
OFFSET_INSTANCE = """xcore vdd vss pbias ta tb tc tr vr vxr vor bandgap_core
xamp vdd vss pbias ta tbo g1 bandgap_amp
xstart vdd vss pbias tr tc g1 hold bandgap_startup
vos tbo tb {vos}"""

# the same without the start-up, whose hold output is then a plain node
NO_STARTUP_INSTANCE = """xcore vdd vss pbias ta tb tc tr vr vxr vor bandgap_core
xamp vdd vss pbias ta tbo g1 bandgap_amp
vos tbo tb {vos}
rhold hold vss 1meg"""


class BenchError(SweepError):
    """A bench that did not run, or whose figures can't be read."""


def split(text):
    """The title line and the body of a bench deck."""
    title, _, body = text.partition("\n")
    if not title.strip() or not body.strip():
        raise BenchError("a bench needs a title line and a body")
    return title, body


def deck(bench, netlist, point, kit="sky130A", params=None, instance=None, extra="", mismatch=False):
    """BENCH (its text) at POINT on NETLIST, with models and parameters as the sign-off supplies them.

    INSTANCE replaces the bench's own instance line, which must be there exactly once.
    """
    title, body = split(bench)
    if instance is not None:
        if body.count(INSTANCE) != 1:
            raise BenchError(f"the bench has no single line {INSTANCE!r} to replace")
        body = body.replace(INSTANCE, instance)
    values = {"vdd": point.vdd, **(params or {})}
    if mismatch:
        models = kits.header(kit, point.temp, point.process, point.passives, mismatch=True)
    else:
        models = kits.corner_header(kit, point.temp, point.process, point.passives)
    lines = [f"{title}\n", models,
             f".include {Path(netlist).resolve()}\n",
             "".join(f".param {name}={value:g}\n" for name, value in values.items()), extra, body]
    return "".join(lines)


def read(text, names):
    """Every value printed as 'name = number', by name; each of NAMES must be there at least once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise BenchError(f"figure {match['name']}: {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {match['name']} is {value}")
        found.setdefault(match["name"], []).append(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the bench's output")
    return found


def read_log(folder, names):
    path = Path(folder) / "ngspice.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    return read(text, names)


def run(decks, root, names, jobs=1, seeds=None, progress=True, label="bench"):
    """Run named DECKS and read NAMES from each, by run name; SEEDS fixes each run's mismatch by name."""
    seeds = seeds or {}
    folders = spice.run([spice.Sweep(name, text, seed=seeds.get(name)) for name, text in decks.items()], root,
                        jobs=jobs, progress=progress, label=label)
    return {name: read_log(folder, names) for name, folder in folders.items()}
