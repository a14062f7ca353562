"""Reading the subcircuits of a SPICE netlist written by xschem or Magic."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    """A netlist that can't be read."""


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")


def _lines(text, where):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _number(text):
    text = text.strip("'\"{}")
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text, re.I)
    if not match:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def parse(text, where="netlist"):
    """Every subcircuit of TEXT by name; instances are X lines with their numeric parameters."""
    circuits = {}
    current = None
    for number, line in _lines(text, where):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}:{number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}:{number}: .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}:{number}: .ends with no .subckt")
            circuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{where}:{number}: element outside a subcircuit: {line[:60]}")
        elif keyword.startswith("x"):
            head = PARAM.sub("", line).split()
            if len(head) < 3:
                raise NetlistError(f"{where}:{number}: instance with no nodes: {line[:60]}")
            params = {}
            for key, value in PARAM.findall(line):
                params[key.lower()] = _number(value)
            current.instances.append(Instance(head[0], head[1:-1], head[-1], params))
        else:
            raise NetlistError(f"{where}:{number}: unexpected element {words[0]}")
    if current is not None:
        raise NetlistError(f"{where}: .subckt {current.name} has no .ends")
    return circuits


def read(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: can't read the netlist ({error.strerror})") from None
    circuits = parse(text, str(path))
    if cell not in circuits:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return circuits[cell]
