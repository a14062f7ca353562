"""isoquart fit: every device of the block fitted from ngspice sweeps of the kit."""

import importlib
import math
from pathlib import Path

from .. import fits, kit as kits, spice
from ..fits import FitError

MODULES = ("mos", "resistor", "mim", "pnp")
COMPARE_TOLERANCE = 1e-3  # relative, between a rerun and the committed table


def fitters():
    """Each fitter module by the devices it fits."""
    found = {}
    for name in MODULES:
        try:
            module = importlib.import_module(f"{__name__}.{name}")
        except ModuleNotFoundError as error:
            if error.name == f"{__name__}.{name}":
                continue
            raise
        for device in module.DEVICES:
            found[device] = module
    return found


def plan(kit, devices=None, typical_only=False, temps=None):
    """The sweeps of every device asked for, with the corners and temperatures each covers."""
    kits.library(kit)
    available = fitters()
    if not available:
        raise FitError("no fitter module is installed")
    devices = devices or list(available)
    unknown = [device for device in devices if device not in available]
    if unknown:
        raise FitError(f"no fitter for {', '.join(unknown)} (known: {', '.join(available)})")
    jobs = []
    for device in devices:
        module = available[device]
        corners = [module.TYPICAL] if typical_only else list(module.CORNERS)
        device_temps = [t for t in module.TEMPS if temps is None or t in temps]
        if not device_temps:
            raise FitError(f"{device}: none of the temperatures {temps} is fitted (known: {module.TEMPS})")
        jobs.append((device, module, corners, device_temps, module.sweeps(kit, device, corners, device_temps)))
    return jobs


def run(kit, devices=None, typical_only=False, temps=None, jobs=None, runs="build/fits", progress=True):
    """Fit the devices and return their tables."""
    planned = plan(kit, devices, typical_only, temps)
    sweeps = [sweep for *_, device_sweeps in planned for sweep in device_sweeps]
    folders = spice.run(sweeps, runs, jobs=jobs, progress=progress, label="fit")
    tables = {}
    for device, module, corners, device_temps, device_sweeps in planned:
        mine = {sweep.name: folders[sweep.name] for sweep in device_sweeps}
        table = module.fit(kit, device, corners, device_temps, mine)
        table.setdefault("model_file", kits.model_file(kit))
        tables[device] = table
    return tables


def compare(table, committed, tolerance=COMPARE_TOLERANCE):
    """Every entry of a rerun TABLE against the committed one at the same keys; the differences."""
    differences = []
    for key, value in table.items():
        if key in ("entries", "written_by"):
            continue
        if key not in committed.data:
            differences.append(f"{table['device']}: {key} is not in the committed table")
        else:
            differences += _differ({key: value}, {key: committed[key]}, table["device"], tolerance)
    for entry in table["entries"]:
        keys = {key: entry[key] for key in committed.keys}
        old = committed.entry(**keys)
        differences += _differ(entry, old, f"{table['device']} {keys}", tolerance)
    return differences


def _differ(new, old, where, tolerance):
    found = []
    for key, value in new.items():
        if key not in old:
            found.append(f"{where}: {key} is not in the committed table")
        elif isinstance(value, dict):
            found += _differ(value, old[key], f"{where} {key}", tolerance) if isinstance(old[key], dict) \
                else [f"{where}: {key} differs in form"]
        elif isinstance(value, (list, tuple)):
            reference = old[key]
            if not isinstance(reference, list) or len(reference) != len(value):
                found.append(f"{where}: {key} differs in length")
            else:
                found += _differ(dict(enumerate(value)), dict(enumerate(reference)), f"{where} {key}", tolerance)
        elif isinstance(value, int) and not isinstance(value, bool) and isinstance(old[key], int):
            # counts and seeds are held exactly, because a seed one off is within the relative tolerance
            if value != old[key]:
                found.append(f"{where}: {key} = {value}, committed {old[key]}")
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            reference = old[key]
            if not isinstance(reference, (int, float)) or not math.isclose(
                    value, reference, rel_tol=tolerance, abs_tol=1e-18):
                found.append(f"{where}: {key} = {value:.6g}, committed {reference}")
        elif value != old[key]:
            found.append(f"{where}: {key} = {value!r}, committed {old[key]!r}")
    return found


def write(tables, folder):
    return [fits.write(folder, table) for table in tables.values()]
