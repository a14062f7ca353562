"""Where the process kit's models are, and which library section gives a corner."""

import os
from pathlib import Path

KITS = {"sky130A": "libs.tech/combined/sky130.lib.spice"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = {"typ": "tt", "low": "ll", "high": "hh"}  # res and cap together, MOS at tt


class KitError(ValueError):
    """A kit, corner or model file that can't be used."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def library(kit):
    """The kit's combined model library, which loads several times faster than libs.tech/ngspice."""
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not on this machine (known: {', '.join(KITS)})")
    path = pdk_root() / kit / KITS[kit]
    if not path.is_file():
        raise KitError(f"kit {kit}: no model library at {path}")
    return path


def model_file(kit):
    """The model library as named in fit tables, relative to PDK_ROOT."""
    return f"{kit}/{KITS[kit]}" if kit in KITS else str(library(kit))


def section(process="tt", passives="typ", mismatch=False):
    """The library section for a MOS process corner or a res and cap corner (never both moved)."""
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process!r} (known: {', '.join(PROCESSES)})")
    if passives not in PASSIVE_CORNERS:
        raise KitError(f"unknown res and cap corner {passives!r} (known: {', '.join(PASSIVE_CORNERS)})")
    if process != "tt" and passives != "typ":
        raise KitError(f"the kit has no section for process {process} with res and cap {passives}")
    name = process if passives == "typ" else PASSIVE_CORNERS[passives]
    return f"{name}_mm" if mismatch else name


def header(kit, temp, process="tt", passives="typ", mismatch=False):
    """The model and temperature lines of a deck."""
    return f".lib {library(kit)} {section(process, passives, mismatch)}\n.temp {temp:g}\n"


PASSIVE_FILES = {"low": ("res_low", "cap_low", "res_low__cap_low"),
                 "high": ("res_high", "cap_high", "res_high__cap_high")}
MISMATCH_OFF = ".param MC_MM_SWITCH=0"
MISMATCH_ON = ".param MC_MM_SWITCH=1"


def corner_header(kit, temp, process, passives, mismatch=False):
    """Model lines for any process with any res and cap corner; the kit's sections move only one of them.

    With MISMATCH the devices draw their mismatch. A section and its _mm twin differ only in MC_MM_SWITCH,
    so a process section with other res and cap files has its switch turned on in the same way.
    """
    if process == "tt" or passives == "typ":
        return header(kit, temp, process if passives == "typ" else "tt", passives, mismatch)
    if passives not in PASSIVE_FILES:
        raise KitError(f"unknown res and cap corner {passives!r} (known: {', '.join(PASSIVE_CORNERS)})")
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process!r} (known: {', '.join(PROCESSES)})")
    path = library(kit)
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            break
        if inside:
            lines.append(line)
    if not lines:
        raise KitError(f"{path}: no section {process}")
    res, cap, rescap = PASSIVE_FILES[passives]
    text = "\n".join(lines)
    for old, new in (("parameters_res_nom", f"parameters_{res}"), ("parameters_cap_nom", f"parameters_{cap}"),
                     ("rescap/res_typical__cap_typical", f"rescap/{rescap}")):
        if old not in text:
            raise KitError(f"{path}: section {process} has no {old} to replace")
        text = text.replace(old, new)
    if mismatch:
        if MISMATCH_OFF not in text:
            raise KitError(f"{path}: section {process} has no {MISMATCH_OFF} to turn on")
        text = text.replace(MISMATCH_OFF, MISMATCH_ON)
    text = text.replace(".include ", f".include {path.parent}/")
    return f"* section {process} with res and cap {passives}\n{text}\n.temp {temp:g}\n"
