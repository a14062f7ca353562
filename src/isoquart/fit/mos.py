"""Square-law terms, capacitances and Pelgrom terms of the MOS devices, fitted from ngspice sweeps."""

import math
import statistics

from .. import fits, kit as kits, spice
from ..fits import FitError
from ..spice import SweepError

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = kits.PROCESSES
TYPICAL = "tt"
TEMPS = (-40, 27, 125)
POLARITY = {"nfet_01v8": 1, "pfet_01v8": -1, "nfet_01v8_lvt": 1, "pfet_01v8_lvt": -1}

# SWEEP GRID
LENGTHS = (0.5, 1.0, 2.0, 4.0)    # um
WIDTHS = (0.5, 1.0, 2.0, 4.0)     # um, one finger, for the narrow-width effect
SHAPES = tuple((w, l) for w in WIDTHS for l in LENGTHS)
DRAINS = (0.9, 1.35, 1.8)         # |Vds| in V, all in saturation over the fitted range
GATE_STEP = 0.01                  # V
GATE_TOP = 1.98                   # V, the highest supply
OVERDRIVE = (0.1, 0.6)            # V above the tangent threshold
OVERDRIVE_HIGH = (0.4, 1.2)       # V, the output devices' range, cut at GATE_TOP
LIMIT = 0.05                      # relative rms error of Id over the fitted range

# CAPACITANCE BIAS
CAP_STEP = 0.05                   # V, gate grid of the ac points
CAP_OVERDRIVE = 0.3               # V above the tangent threshold
CAP_DRAIN = DRAINS[0]             # |Vds| and |Vdb| in V
CAP_FREQUENCY = 1e6               # Hz

# MISMATCH
# The kit scales the threshold mismatch of nfet_01v8 and pfet_01v8 by factors of the finger's own width
# and length on top of 1/sqrt(W L), so the terms are fitted at every finger width and length of the grid.
MISMATCH_WIDTHS = (0.5, 1.0, 2.0, 4.0)
MISMATCH_LENGTHS = (0.5, 1.0, 2.0, 4.0)
MISMATCH_SIZES = tuple((w, l) for l in MISMATCH_LENGTHS for w in MISMATCH_WIDTHS)  # W, L in um
SAMPLES = 100  # of each size; one sigma of a sigma near 7 %
SEED = 1301
MISMATCH_DRAIN = 0.9
MISMATCH_TEMP = 27

ROUNDS = 200  # Levenberg-Marquardt steps

INSTANCE = ("x{name} {drain} {gate} 0 0 sky130_fd_pr__{device} W={w:g} L={l:g} nf=1 "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\n"
            "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1\n")


def _grid(step, top=GATE_TOP):
    return [round(i * step, 6) for i in range(int(top / step + 1e-9) + 1)]


def _tag(shape, drain):
    """Instance name of shape SHAPE and drain voltage DRAIN, both indices."""
    return f"m{shape}_{drain}"


def _probe(device, name, value):
    return f"@m.x{name}.msky130_fd_pr__{device}[{value}]"


# SWEEPS
def sweep_name(device, process, temp):
    return f"{device}_{process}_t{temp:g}"


def mismatch_name(device):
    return f"{device}_mismatch"


def nominal_deck(kit, device, process, temp):
    """One gate sweep of every length at every drain voltage, then ac gate currents at Vds = CAP_DRAIN."""
    sign = POLARITY[device]
    lines = [f"* {device} {process} {temp:g} C\n", kits.header(kit, temp, process=process),
             "vg g 0 dc 0 ac 1\n"]
    for i, (width, length) in enumerate(SHAPES):
        for j, drain in enumerate(DRAINS):
            tag = _tag(i, j)
            lines.append(f"vg{tag} g{tag} g 0\nvd{tag} d{tag} 0 {sign * drain:g}\n")
            lines.append(INSTANCE.format(name=tag, drain=f"d{tag}", gate=f"g{tag}", device=device,
                                         w=width, l=length))
    currents = [f"i(vd{_tag(i, j)})" for i in range(len(SHAPES)) for j in range(len(DRAINS))]
    junctions = [_probe(device, _tag(i, 0), "capbd") for i in range(len(SHAPES))]
    capacitances = [f"c{i}" for i in range(len(SHAPES))]
    gates = " ".join(f"{sign * gate:g}" for gate in _grid(CAP_STEP))
    lines += [".control\n", "set wr_singlescale\n",
              f"dc vg 0 {sign * GATE_TOP:g} {sign * GATE_STEP:g}\n",
              f"wrdata currents.txt {' '.join(currents + junctions)}\n",
              "set appendwrite\n", f"foreach gate {gates}\n", "alter vg dc = $gate\n",
              f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}\n"]
    lines += [f"let c{i} = -imag(i(vg{_tag(i, 0)}))/(2*pi*{CAP_FREQUENCY:g})\n" for i in range(len(SHAPES))]
    lines += [f"wrdata capacitances.txt {' '.join(capacitances)}\n", "end\n", ".endc\n", ".end\n"]
    return "".join(lines)


def mismatch_deck(kit, device):
    """SAMPLES instances of each mismatch size in the _mm section, one gate sweep at MISMATCH_DRAIN."""
    sign = POLARITY[device]
    lines = [f"* {device} mismatch\n", kits.header(kit, MISMATCH_TEMP, mismatch=True), "vg g 0 0\n"]
    names = []
    for size, (w, l) in enumerate(MISMATCH_SIZES):
        for sample in range(SAMPLES):
            tag = f"s{size}n{sample}"
            names.append(tag)
            lines.append(f"vd{tag} d{tag} 0 {sign * MISMATCH_DRAIN:g}\n")
            lines.append(INSTANCE.format(name=tag, drain=f"d{tag}", gate="g", device=device, w=w, l=l))
    lines += [".control\n", "set wr_singlescale\n",
              f"dc vg 0 {sign * GATE_TOP:g} {sign * GATE_STEP:g}\n",
              f"wrdata currents.txt {' '.join(f'i(vd{tag})' for tag in names)}\n", ".endc\n", ".end\n"]
    return "".join(lines)


def sweeps(kit, device, corners, temps):
    found = [spice.Sweep(sweep_name(device, process, temp), nominal_deck(kit, device, process, temp),
                         ["currents.txt", "capacitances.txt"])
             for process in corners for temp in temps]
    if _has_mismatch(corners, temps):
        found.append(spice.Sweep(mismatch_name(device), mismatch_deck(kit, device), ["currents.txt"],
                                 seed=SEED))
    return found


def _has_mismatch(corners, temps):
    return TYPICAL in corners and MISMATCH_TEMP in temps


# READING
def _read_gate_sweep(path, device, columns):
    """The gate grid as |Vgs| and the rows of a gate sweep, checked against the deck's grid."""
    sign = POLARITY[device]
    grid = _grid(GATE_STEP)
    table = spice.read_table(path, 1 + columns, rows=len(grid))
    for row, gate in zip(table, grid):
        if abs(sign * row[0] - gate) > 1e-6:
            raise SweepError(f"{path}: gate at {row[0]:g} V where the grid has {sign * gate:g} V")
    return grid, table


def _currents(device, table, count):
    """|Id| of the first COUNT drain-source columns; a pfet's drain current is positive in ngspice."""
    sign = POLARITY[device]
    return [[-sign * row[1 + column] for row in table] for column in range(count)]


def _read_nominal(folder, device):
    count = len(SHAPES) * len(DRAINS)
    grid, table = _read_gate_sweep(folder / "currents.txt", device, count + len(SHAPES))
    columns = _currents(device, table, count)
    currents = [columns[i * len(DRAINS):(i + 1) * len(DRAINS)] for i in range(len(SHAPES))]
    junctions = [[row[1 + count + i] for row in table] for i in range(len(SHAPES))]
    gates = _grid(CAP_STEP)
    path = folder / "capacitances.txt"
    ac = spice.read_table(path, 1 + len(SHAPES), rows=len(gates))
    if any(abs(row[0] / CAP_FREQUENCY - 1) > 1e-9 for row in ac):
        raise SweepError(f"{path}: a frequency other than {CAP_FREQUENCY:g} Hz")
    capacitances = [[row[1 + i] for row in ac] for i in range(len(SHAPES))]
    return grid, currents, junctions, gates, capacitances


# SQUARE LAW
def current(terms, w, l, vgs, vds):
    """|Id| of the square law with mobility degradation and channel-length modulation (magnitudes)."""
    overdrive = vgs - terms["vt"]
    if overdrive <= 0:
        return 0.0
    return (terms["kprime"] * w / l * overdrive * overdrive / (1 + terms["theta"] * overdrive)
            * (1 + terms["lambda"] * vds))


def _model(p, vgs, vds):
    """The law with p = (vt, k, theta, lambda), k = kprime W / L, and its gradient in p."""
    vt, k, theta, lam = p
    x = vgs - vt
    shape = x * x / (1 + theta * x)
    drain = 1 + lam * vds
    value = k * shape * drain
    gradient = (-k * drain * x * (2 + theta * x) / (1 + theta * x) ** 2,
                shape * drain,
                -k * drain * x ** 3 / (1 + theta * x) ** 2,
                k * shape * vds)
    return value, gradient


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if rows[pivot][column] == 0:
            raise FitError("singular normal equations")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for c in range(column, size + 1):
                rows[r][c] -= factor * rows[column][c]
    solution = [0.0] * size
    for r in reversed(range(size)):
        solution[r] = (rows[r][size] - sum(rows[r][c] * solution[c] for c in range(r + 1, size))) / rows[r][r]
    return solution


def _valid(p, points):
    return all(1 + p[2] * (vgs - p[0]) > 0 and vgs > p[0] for vgs, _, _ in points)


def _cost(p, points):
    return sum((_model(p, vgs, vds)[0] / measured - 1) ** 2 for vgs, vds, measured in points)


def least_squares(points, start, free):
    """Levenberg-Marquardt on the relative error of the law over POINTS (vgs, vds, id); FREE indexes p."""
    p = list(start)
    if not _valid(p, points):
        raise FitError("the starting point of the fit is outside the law's domain")
    cost, damping = _cost(p, points), 1e-3
    for _ in range(ROUNDS):
        normal = [[0.0] * len(free) for _ in free]
        slope = [0.0] * len(free)
        for vgs, vds, measured in points:
            value, gradient = _model(p, vgs, vds)
            residual = value / measured - 1
            row = [gradient[i] / measured for i in free]
            for a in range(len(free)):
                slope[a] += row[a] * residual
                for b in range(len(free)):
                    normal[a][b] += row[a] * row[b]
        improved = False
        while damping < 1e12:
            damped = [[normal[a][b] * (1 + damping if a == b else 1) for b in range(len(free))]
                      for a in range(len(free))]
            step = _solve(damped, [-value for value in slope])
            trial = list(p)
            for a, i in enumerate(free):
                trial[i] += step[a]
            if _valid(trial, points) and (new := _cost(trial, points)) < cost:
                improved = cost - new > 1e-12 * cost
                p, cost, damping = trial, new, damping / 10
                break
            damping *= 10
        if not improved:
            break
    return p, math.sqrt(cost / len(points))


def tangent(grid, measured):
    """Threshold and k of the steepest tangent of sqrt(Id) against Vgs."""
    roots = [math.sqrt(max(value, 0.0)) for value in measured]
    slopes = [(roots[i + 1] - roots[i - 1]) / (grid[i + 1] - grid[i - 1]) for i in range(1, len(grid) - 1)]
    steepest = max(range(len(slopes)), key=slopes.__getitem__) + 1
    slope = slopes[steepest - 1]
    if slope <= 0:
        raise FitError("the drain current never rises with the gate")
    return grid[steepest] - roots[steepest] / slope, slope * slope


def _sample(grid, values, x):
    """VALUES at X by cubic interpolation through the four nearest grid points."""
    if not grid[0] <= x <= grid[-1]:
        raise FitError(f"{x:.3f} V is outside the sweep of {grid[0]:g} to {grid[-1]:g} V")
    step = grid[1] - grid[0]
    first = min(max(int((x - grid[0]) / step) - 1, 0), len(grid) - 4)
    total = 0.0
    for i in range(first, first + 4):
        weight = 1.0
        for j in range(first, first + 4):
            if j != i:
                weight *= (x - grid[j]) / (grid[i] - grid[j])
        total += weight * values[i]
    return total


def fit_law(grid, curves, drains, free=(0, 1, 2, 3), theta=0.0, where="fit", overdrive=OVERDRIVE, cut=False):
    """Fit p = (vt, k, theta, lambda) to CURVES, |Id| along GRID at each of DRAINS; p, error and window."""
    # the window sits above the tangent threshold of the first curve, because a window anchored on the
    # fitted vt lets vt run down into moderate inversion on the pfets
    anchor, k = tangent(grid, curves[0])
    low, high = anchor + overdrive[0], anchor + overdrive[1]
    if cut:
        high = min(high, grid[-1] - 1e-6)
    if high > grid[-1]:
        raise FitError(f"{where}: the fitted range ends at {high:.3f} V, past the sweep's {grid[-1]:g} V")
    if high - low < 0.2:
        raise FitError(f"{where}: the fitted range {low:.3f} to {high:.3f} V is under 0.2 V")
    count = int((high - low) / GATE_STEP + 1e-6)
    gates = [low + i * GATE_STEP for i in range(count + 1)]
    points = [(gate, vds, _sample(grid, curve, gate)) for curve, vds in zip(curves, drains) for gate in gates]
    if any(measured <= 0 for *_, measured in points):
        raise FitError(f"{where}: a drain current of the wrong sign or zero in the fitted range")
    p, error = least_squares(points, (anchor, k, theta, 0.0), free)
    return p, error, (low, high)


def fit_sweep(folder, device, process, temp):
    """The table entries of one nominal sweep, one per length, each within LIMIT."""
    grid, currents, junctions, gates, capacitances = _read_nominal(folder, device)
    entries = []
    for (width, length), curves, junction, capacitance in zip(SHAPES, currents, junctions, capacitances):
        where = f"{device} {process} {temp:g} C W {width:g} L {length:g}"
        (vt, k, theta, lam), error, (low, high) = fit_law(grid, curves, DRAINS, where=where)
        fits.check_error(error, LIMIT, where)
        strong, strong_error, (strong_low, strong_high) = fit_law(
            grid, curves, DRAINS, where=f"{where} high overdrive", overdrive=OVERDRIVE_HIGH, cut=True)
        fits.check_error(strong_error, LIMIT, f"{where} high overdrive")
        tangent_vt = low - OVERDRIVE[0]
        bias = tangent_vt + CAP_OVERDRIVE
        entries.append({"process": process, "temp": temp, "l": length, "w": width, "vt": vt,
                        "kprime": k * length / width, "theta": theta, "lambda": lam,
                        "vt_tangent": tangent_vt, "gate_low": low, "gate_high": high,
                        "cgate_per_w": _sample(gates, capacitance, bias) / width,
                        "cdrain_per_w": _sample(grid, junction, bias) / width,
                        "fit_error": error,
                        "high": {"vt": strong[0], "kprime": strong[1] * length / width, "theta": strong[2],
                                 "lambda": strong[3], "gate_low": strong_low, "gate_high": strong_high,
                                 "fit_error": strong_error}})
    return entries


# MISMATCH
def pelgrom(areas):
    """A_vt (V um) and A_beta (um) of one device, sigma = A / sqrt(W L), with A^2 averaged over AREAS."""
    if len(areas) < 2:
        raise FitError("Pelgrom terms need at least two areas")
    terms = {}
    for key, name in (("sigma_vt", "a_vt"), ("sigma_beta", "a_beta")):
        terms[name] = math.sqrt(statistics.fmean(area[key] ** 2 * area["w"] * area["l"] for area in areas))
    return terms


def fit_mismatch(folder, device):
    """Per-instance vt and beta at each size, their sigmas and the Pelgrom terms."""
    count = len(MISMATCH_SIZES) * SAMPLES
    grid, table = _read_gate_sweep(folder / "currents.txt", device, count)
    columns = _currents(device, table, count)
    areas, worst = [], 0.0
    for size, (w, l) in enumerate(MISMATCH_SIZES):
        samples = columns[size * SAMPLES:(size + 1) * SAMPLES]
        where = f"{device} mismatch W {w:g} L {l:g}"

        # ensemble law, then vt and k of each instance with the ensemble's theta
        mean = [statistics.fmean(values) for values in zip(*samples)]
        ensemble, _, _ = fit_law(grid, [mean], [MISMATCH_DRAIN], free=(0, 1, 2), where=where)
        thresholds, factors = [], []
        for number, sample in enumerate(samples):
            (vt, k, *_), error, _ = fit_law(grid, [sample], [MISMATCH_DRAIN], free=(0, 1), theta=ensemble[2],
                                            where=f"{where} instance {number}")
            worst = max(worst, error)
            thresholds.append(vt)
            factors.append(k)
        areas.append({"w": w, "l": l, "vt": statistics.fmean(thresholds), "theta": ensemble[2],
                      "sigma_vt": statistics.stdev(thresholds),
                      "sigma_beta": statistics.stdev(factors) / statistics.fmean(factors)})
    fits.check_error(worst, LIMIT, f"{device} mismatch")
    return {"process": TYPICAL, "temp": MISMATCH_TEMP, "samples": SAMPLES, "seed": SEED,
            "drain": MISMATCH_DRAIN, "overdrive": list(OVERDRIVE),
            "convention": "single device, sigma = A / sqrt(W L), A^2 averaged over the areas; "
                          "beta = 2 kprime W / L, theta of each area held at its ensemble fit",
            **pelgrom(areas), "areas": areas, "fit_error": worst}


# TABLE
def fit(kit, device, corners, temps, folders):
    entries = []
    for process in corners:
        for temp in temps:
            entries += fit_sweep(folders[sweep_name(device, process, temp)], device, process, temp)
    table = {"device": device, "kind": "mos", "keys": ["process", "temp", "l", "w"],
             "model_file": kits.model_file(kit), "polarity": "n" if POLARITY[device] > 0 else "p",
             "law": "Id = kprime (W/L) (Vgs - vt)^2 / (1 + theta (Vgs - vt)) (1 + lambda Vds), magnitudes",
             "fit_range": {"overdrive": list(OVERDRIVE), "high_overdrive": list(OVERDRIVE_HIGH),
                           "high": "the same law over the high overdrive range, cut at the top of the gate "
                                   "sweep, for devices driven far above threshold such as the output devices",
                           "drain": list(DRAINS), "widths": list(WIDTHS), "fingers": 1,
                           "gate": [0.0, GATE_TOP], "gate_step": GATE_STEP,
                           "window": "|Vgs| from gate_low to gate_high of each entry, the overdrive range "
                                     "above vt_tangent, where the steepest tangent of sqrt(Id) at "
                                     f"|Vds| = {DRAINS[0]:g} V crosses zero"},
             "capacitance_bias": {
                 "cgate_per_w": f"ac gate current at {CAP_FREQUENCY:g} Hz, "
                                f"|Vgs| = vt_tangent + {CAP_OVERDRIVE:g} V, |Vds| = {CAP_DRAIN:g} V",
                 "cdrain_per_w": f"capbd of the BSIM4 device at |Vdb| = {CAP_DRAIN:g} V, "
                                 "ad = 0.29 W and pd = 2 (W + 0.29) of one finger"},
             "units": {"l": "um", "temp": "C", "vt": "V", "kprime": "A/V2", "theta": "1/V", "lambda": "1/V",
                       "vt_tangent": "V", "gate_low": "V", "gate_high": "V",
                       "cgate_per_w": "F/um", "cdrain_per_w": "F/um", "a_vt": "V um", "a_beta": "um",
                       "sigma_vt": "V", "sigma_beta": "relative"},
             "limits": {"fit_error": LIMIT},
             "entries": entries}
    if _has_mismatch(corners, temps):
        table["mismatch"] = fit_mismatch(folders[mismatch_name(device)], device)
    return table
