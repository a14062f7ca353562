"""The plain ngspice benches of benches/, run on a named netlist outside the sign-off."""

import math
import re
from pathlib import Path

from . import kit as kits, spice
from .spice import SweepError

FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = ?(?P<value>.*)$")
INSTANCE = "xbg vdd vss vr vxr vor pbias hold bandgap"
KIT_PREFIX = "sky130_fd_pr__"
REST = "rest"  # the group of every kit device that no group of a table claims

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
    models = kits.corner_header(kit, point.temp, point.process, point.passives, mismatch=mismatch)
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


# MISMATCH OF ONE DEVICE GROUP
def group_of(groups, subcircuit, instance):
    """The group of GROUPS that claims INSTANCE of SUBCIRCUIT, or REST.

    GROUPS gives each group as its subcircuit and the instance names without their numbers.
    """
    stem = instance.upper().rstrip("0123456789")
    for group, (cell, stems) in groups.items():
        if subcircuit == cell and stem in stems:
            return group
    return REST


def quiet(text, group, groups):
    """The netlist TEXT with the mismatch of every kit device outside GROUP of GROUPS turned off.

    The kit draws each device's mismatch scaled by mismatch_factor, which a subcircuit's own parameter
    overrides for every device inside it, so each quieted device is called through a wrapper that sets it to 0.
    """
    if group not in (*groups, REST):
        raise BenchError(f"no device group {group!r} (known: {', '.join((*groups, REST))})")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    wrappers, found, subcircuit, out = {}, set(), None, []
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            subcircuit = words[1]
        elif words[:1] == [".ends"]:
            subcircuit = None
        elif words and words[0][:1].upper() == "X":
            model = next((i for i, word in enumerate(words) if word.startswith(KIT_PREFIX)), None)
            if model is not None:
                found.add(group_of(groups, subcircuit, words[0]))
                if group_of(groups, subcircuit, words[0]) != group:
                    names = tuple(word.split("=", 1)[0] for word in words[model + 1:] if "=" in word)
                    key = (words[model], model - 1, tuple(name for name in names if name.lower() != "m"))
                    wrapper = wrappers.setdefault(key, f"quiet{len(wrappers)}_{words[model]}")
                    line = " ".join(words[:model] + [wrapper] + words[model + 1:])
        out.append(line)
    if group not in found:
        raise BenchError(f"the netlist has no device of the group {group!r}")
    for (model, nodes, names), wrapper in wrappers.items():
        pins = " ".join(f"n{i}" for i in range(nodes))
        defaults = " ".join(f"{name}=1" for name in names)
        passed = " ".join(f"{name}={{{name}}}" for name in names)
        out += [f".subckt {wrapper} {pins} {defaults} mismatch_factor=0", f"xq {pins} {model} {passed}", ".ends"]
    return "\n".join(out) + "\n"
