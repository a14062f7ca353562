"""Emitter-base voltage of the diode-connected PNP, its 1 to RATIO difference and its mismatch, from ngspice sweeps."""

import math
import statistics

from .. import fits, kit as kits, spice
from ..fits import FitError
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
RATIO = 24                         # devices in parallel against one
FIT_RANGE = (1e-7, 1e-5)           # A, where VEB follows the diode law
LIMIT = 1e-3                       # V, rms error of VEB over FIT_RANGE
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# MISMATCH
MISMATCH_CURRENTS = (3.162e-7, 1e-6, 3.162e-6)  # A, around the bandgap's 1 to 3 uA, on the CURRENTS grid
SAMPLES = 40
SEED = 2609
MISMATCH_TEMP = 27


def sweep_name(device, corner, temp):
    return f"{device}_{corner}_t{temp:g}"


def label(current):
    return f"{current:g}"


def mismatch_name(device):
    return f"{device}_mismatch"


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


def mismatch_deck(kit, device):
    """SAMPLES single devices in the _mm section, each drawing its own deviation, at each MISMATCH_CURRENTS."""
    process, passives = SECTIONS[TYPICAL]
    lines = [f"* {device} mismatch\n",
             kits.header(kit, MISMATCH_TEMP, process=process, passives=passives, mismatch=True),
             f"vset set 0 {MISMATCH_CURRENTS[0]:g}\n"]
    for k in range(1, SAMPLES + 1):
        lines.append(f"ge{k} 0 e{k} set 0 1\nxe{k} 0 0 e{k} sky130_fd_pr__{device}\n")
    voltages = "v(set) " + " ".join(f"v(e{k})" for k in range(1, SAMPLES + 1))

    # alter moves every emitter current together and keeps each instance's draw, so a row is one current
    lines.append(f".control\nset wr_singlescale\nop\nwrdata mismatch.txt {voltages}\nset appendwrite\n")
    for current in MISMATCH_CURRENTS[1:]:
        lines.append(f"alter vset dc = {current:g}\nop\nwrdata mismatch.txt {voltages}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def sweeps(kit, device, corners, temps):
    found = [spice.Sweep(sweep_name(device, corner, temp), deck(kit, device, corner, temp), ["veb.txt"])
             for corner in corners for temp in temps]
    if _has_mismatch(corners, temps):
        found.append(spice.Sweep(mismatch_name(device), mismatch_deck(kit, device), ["mismatch.txt"], seed=SEED))
    return found


def _has_mismatch(corners, temps):
    return TYPICAL in corners and MISMATCH_TEMP in temps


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


def fit_mismatch(folder):
    """Sigma of VEB over the SAMPLES devices at each of MISMATCH_CURRENTS."""
    rows = spice.read_table(folder / "mismatch.txt", 2 + SAMPLES, rows=len(MISMATCH_CURRENTS))
    sigmas = {}
    for current, row in zip(MISMATCH_CURRENTS, rows):
        forced, voltages = row[1], row[2:]
        if not math.isclose(forced, current, rel_tol=1e-6):
            raise SweepError(f"{folder}: emitter current {forced:g} A in place of {current:g} A")
        if min(voltages) <= 0:
            raise SweepError(f"{folder}: an emitter below its base at {current:g} A")
        sigmas[label(current)] = statistics.stdev(voltages)
    return {"corner": TYPICAL, "temp": MISMATCH_TEMP, "samples": SAMPLES, "seed": SEED,
            "currents": list(MISMATCH_CURRENTS), "veb_sigma": sigmas,
            "convention": "sigma of VEB of one device (one instance, mult=1) at each emitter current in A, "
                          "collector and base at 0 V; the kit divides the is and bf deviations by "
                          "sqrt(mult), so N devices in parallel drawn as one instance with m=N mult=N have "
                          "veb_sigma / sqrt(N), while m=N with mult=1 keeps the single device's veb_sigma"}


def fit(kit, device, corners, temps, folders):
    entries = []
    for corner in corners:
        for temp in temps:
            entry = fit_entry(folders[sweep_name(device, corner, temp)], corner, temp)
            fits.check_error(entry["fit_error"], LIMIT, f"{device} {corner} {temp:g} C")
            entries.append(entry)
    table = {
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
        "units": {"veb": "V", "delta_veb": "V", "saturation_current": "A", "fit_error": "V", "temp": "C",
                  "veb_sigma": "V"},
        "entries": entries,
    }
    if _has_mismatch(corners, temps):
        table["mismatch"] = fit_mismatch(folders[mismatch_name(device)])
    return table


# READING
def veb_sigma(folder, device, current):
    """Sigma of VEB of one device at CURRENT, linear in log current between the tabulated currents."""
    table = fits.load(folder, device)
    mismatch = table.data.get("mismatch")
    if not isinstance(mismatch, dict) or not isinstance(mismatch.get("veb_sigma"), dict) \
            or not mismatch["veb_sigma"]:
        raise FitError(f"{table.where}: no VEB mismatch term")
    points = []
    for key, value in mismatch["veb_sigma"].items():
        try:
            tabulated = float(key)
        except ValueError:
            tabulated = math.nan
        if not math.isfinite(tabulated) or tabulated <= 0:
            raise FitError(f"{table.where}: VEB mismatch at {key!r}, not a current")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise FitError(f"{table.where}: VEB mismatch at {key} A is {value!r}, not a positive number")
        points.append((math.log(tabulated), value))
    points.sort()
    logs = [point[0] for point in points]
    if any(math.isclose(a, b, abs_tol=1e-9) for a, b in zip(logs, logs[1:])):
        raise FitError(f"{table.where}: VEB mismatch tabulated twice at one current")
    if not current > 0 or not logs[0] - 1e-9 <= math.log(current) <= logs[-1] + 1e-9:
        raise FitError(f"{table.where}: {current:.4g} A is outside the VEB mismatch fitted from "
                       f"{math.exp(logs[0]):.4g} to {math.exp(logs[-1]):.4g} A")
    x = min(max(math.log(current), logs[0]), logs[-1])
    upper = next(i for i, log in enumerate(logs) if log >= x)
    if upper == 0:
        return points[0][1]
    (x0, y0), (x1, y1) = points[upper - 1], points[upper]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
