"""Emitter-base voltage of the diode-connected PNP and its 1 to 8 difference, from ngspice sweeps."""

import math
import statistics

from .. import fits, kit as kits, spice
from ..spice import SweepError
from .resistor import line

DEVICES = ("pnp_05v5_W3p40L3p40",)
# The kit's PNP takes is from the res corner's p+ sheet resistance and bf from the MOS corner's n-well,
# so it moves in both kinds of section. ll and hh are MOS tt with res and cap low and high.
SECTIONS = {"tt": ("tt", "typ"), "ss": ("ss", "typ"), "ff": ("ff", "typ"), "sf": ("sf", "typ"),
            "fs": ("fs", "typ"), "ll": ("tt", "low"), "hh": ("tt", "high")}
CORNERS = tuple(SECTIONS)
TYPICAL = "tt"
TEMPS = (-40, 27, 125)

CURRENTS = tuple(float(f"{1e-7 * 10 ** (k / 4):.4g}") for k in range(13))  # A, 0.1 to 100 uA
RATIO = 8                          # devices in parallel against one
FIT_RANGE = (1e-7, 1e-5)           # A, where VEB follows the diode law
LIMIT = 1e-3                       # V, rms error of VEB over FIT_RANGE
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def sweep_name(device, corner, temp):
    return f"{device}_{corner}_t{temp:g}"


def label(current):
    return f"{current:g}"


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


# SWEEPS
def deck(kit, device, corner, temp):
    """At every current, one device and RATIO devices in parallel, collector and base at 0 V."""
    process, passives = SECTIONS[corner]
    lines = [f"* {device} {corner} {temp:g} C\n", kits.header(kit, temp, process=process, passives=passives)]
    for k, current in enumerate(CURRENTS, 1):
        lines.append(f"ie{k} 0 e{k} {current:g}\nxe{k} 0 0 e{k} sky130_fd_pr__{device}\n"
                     f"ip{k} 0 p{k} {current:g}\n")
        lines += [f"xp{k}_{j} 0 0 p{k} sky130_fd_pr__{device}\n" for j in range(1, RATIO + 1)]
    voltages = " ".join(f"v(e{k})" for k in range(1, len(CURRENTS) + 1))
    voltages += " " + " ".join(f"v(p{k})" for k in range(1, len(CURRENTS) + 1))
    lines.append(f".control\nset wr_singlescale\nop\nwrdata veb.txt {voltages}\n.endc\n.end\n")
    return "".join(lines)


def sweeps(kit, device, corners, temps):
    return [spice.Sweep(sweep_name(device, corner, temp), deck(kit, device, corner, temp), ["veb.txt"])
            for corner in corners for temp in temps]


# FITTING
def fit_diode(currents, voltages, temp):
    """Saturation current and ideality of I = is exp(VEB / (n Vt)) over FIT_RANGE, with the rms error in V."""
    points = [(math.log(i), v) for i, v in zip(currents, voltages) if FIT_RANGE[0] <= i <= FIT_RANGE[1]]
    slope, intercept = line([p[0] for p in points], [p[1] for p in points])
    errors = [intercept + slope * x - v for x, v in points]
    return {"saturation_current": math.exp(-intercept / slope), "ideality": slope / thermal_voltage(temp),
            "fit_error": math.sqrt(statistics.fmean(e * e for e in errors))}


def fit_entry(folder, corner, temp):
    values = spice.read_table(folder / "veb.txt", 1 + 2 * len(CURRENTS), rows=1)[0][1:]
    single, parallel = values[:len(CURRENTS)], values[len(CURRENTS):]
    if min(single) <= 0 or min(parallel) <= 0:
        raise SweepError(f"{folder}: an emitter below its base")
    return {"corner": corner, "temp": temp,
            "veb": {label(i): v for i, v in zip(CURRENTS, single)},
            "delta_veb": {label(i): s - p for i, s, p in zip(CURRENTS, single, parallel)},
            **fit_diode(CURRENTS, single, temp)}


def fit(kit, device, corners, temps, folders):
    entries = []
    for corner in corners:
        for temp in temps:
            entry = fit_entry(folders[sweep_name(device, corner, temp)], corner, temp)
            fits.check_error(entry["fit_error"], LIMIT, f"{device} {corner} {temp:g} C")
            entries.append(entry)
    return {
        "device": device,
        "kind": "pnp",
        "keys": ["corner", "temp"],
        "model_file": kits.model_file(kit),
        "corners": {corner: f"process {process}, res and cap {passives}"
                    for corner, (process, passives) in SECTIONS.items()},
        "bias": "collector and base at 0 V, emitter current forced; veb by emitter current in A",
        "delta_veb": f"VEB of one device at the current minus VEB of {RATIO} devices in parallel "
                     "sharing the same current",
        "form": "I = saturation_current exp(VEB / (ideality k T / q)), fitted over "
                f"{FIT_RANGE[0]:g} to {FIT_RANGE[1]:g} A",
        "limit": LIMIT,
        "units": {"veb": "V", "delta_veb": "V", "saturation_current": "A", "fit_error": "V", "temp": "C"},
        "entries": entries,
    }
