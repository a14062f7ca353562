"""Capacitance per area, width bias and mismatch of the MIM capacitor, fitted from ngspice sweeps."""

import math
import statistics

from .. import fits, kit as kits, spice
from ..spice import SweepError
from .resistor import line

DEVICES = ("cap_mim_m3_1",)
CORNERS = tuple(kits.PASSIVE_CORNERS)
TYPICAL = "typ"
TEMPS = (-40, 27, 125)

# SWEEP GRID
SIDES = (5.0, 10.0, 20.0)  # um, square plates
FREQUENCY = 1e6            # Hz
LIMIT = 1e-3               # relative rms error of C

# MISMATCH
MISMATCH_SIDE = 10.0       # um
SAMPLES = 40
SEED = 3307
MISMATCH_TEMP = 27


def sweep_name(device, corner, temp):
    return f"{device}_{corner}_t{temp:g}"


def mismatch_name(device):
    return f"{device}_mismatch"


# SWEEPS
def deck(kit, device, corner, temp, sides, mismatch=False):
    """One plate of each side driven at FREQUENCY, the other plate at 0 V; writes ac.txt."""
    lines = [f"* {device} {corner} {temp:g} C{' mismatch' if mismatch else ''}\n",
             kits.header(kit, temp, passives=corner, mismatch=mismatch)]
    for k, side in enumerate(sides, 1):
        lines.append(f"v{k} c{k} 0 dc 0 ac 1\nx{k} c{k} 0 sky130_fd_pr__{device} w={side:g} l={side:g}\n")
    currents = " ".join(f"i(v{k})" for k in range(1, len(sides) + 1))
    lines.append(f".control\nset wr_singlescale\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
                 f"wrdata ac.txt {currents}\n.endc\n.end\n")
    return "".join(lines)


def sweeps(kit, device, corners, temps):
    found = [spice.Sweep(sweep_name(device, corner, temp), deck(kit, device, corner, temp, SIDES), ["ac.txt"])
             for corner in corners for temp in temps]
    if TYPICAL in corners and MISMATCH_TEMP in temps:
        samples = deck(kit, device, TYPICAL, MISMATCH_TEMP, [MISMATCH_SIDE] * SAMPLES, mismatch=True)
        found.append(spice.Sweep(mismatch_name(device), samples, ["ac.txt"], seed=SEED))
    return found


# FITTING
def read_capacitances(folder, count):
    values = spice.read_table(folder / "ac.txt", 1 + 2 * count, rows=1)[0][1:]
    capacitances = [-values[2 * k + 1] / (2 * math.pi * FREQUENCY) for k in range(count)]
    if min(capacitances) <= 0:
        raise SweepError(f"{folder}: a capacitor with no capacitance")
    return capacitances


def fit_capacitance(capacitances):
    """ca and dw of C = ca (w + dw) (l + dw) over square plates."""
    root, offset = line(SIDES, [math.sqrt(c) for c in capacitances])
    ca, dw = root * root, offset / root
    errors = [ca * (side + dw) ** 2 / c - 1 for side, c in zip(SIDES, capacitances)]
    return {"ca": ca, "dw": dw, "fit_error": math.sqrt(statistics.fmean(e * e for e in errors))}


def fit(kit, device, corners, temps, folders):
    entries = []
    for corner in corners:
        for temp in temps:
            capacitances = read_capacitances(folders[sweep_name(device, corner, temp)], len(SIDES))
            entry = {"corner": corner, "temp": temp, **fit_capacitance(capacitances)}
            fits.check_error(entry["fit_error"], LIMIT, f"{device} {corner} {temp:g} C")
            if corner == TYPICAL and temp == MISMATCH_TEMP:
                samples = read_capacitances(folders[mismatch_name(device)], SAMPLES)
                area = (MISMATCH_SIDE + entry["dw"]) ** 2
                entry["mismatch"] = statistics.stdev(samples) / statistics.fmean(samples) * math.sqrt(area)
            entries.append(entry)
    return {
        "device": device,
        "kind": "mim_capacitor",
        "keys": ["corner", "temp"],
        "model_file": kits.model_file(kit),
        "form": "C = ca (w + dw) (l + dw)",
        "sides": list(SIDES),
        "limit": LIMIT,
        "mismatch": f"{SAMPLES} samples of {MISMATCH_SIDE:g} x {MISMATCH_SIDE:g} um at {TYPICAL}, "
                    f"{MISMATCH_TEMP} C; mismatch = sigma(C) / C * sqrt((w + dw) (l + dw)), one capacitor "
                    "(a pair's difference has sqrt(2) times)",
        "units": {"ca": "F/um2", "dw": "um", "mismatch": "um", "temp": "C"},
        "entries": entries,
    }
