"""Body, head, parasitic and mismatch terms of the poly resistors, fitted from ngspice sweeps."""

import math
import statistics

from .. import fits, kit as kits, spice
from ..fits import FitError
from ..spice import SweepError

DEVICES = ("res_high_po", "res_xhigh_po")
CORNERS = tuple(kits.PASSIVE_CORNERS)
TYPICAL = "typ"
TEMPS = (-40, 27, 125)
REFERENCE_TEMP = 27
HEADS = {"res_high_po": 1, "res_xhigh_po": 2}  # head resistors in series with the body
PROBES = {"res_high_po": ("rb",), "res_xhigh_po": ("t1", "t2")}  # kit's nodes between heads and body

# SWEEP GRID
WIDTHS = (0.69, 1.41, 2.85, 5.73)       # um
LENGTHS = (2.0, 5.0, 10.0, 20.0, 40.0)  # um
BIAS = 0.1                              # V across each resistor, r1 end and substrate at 0 V
FREQUENCY = 1e6                         # Hz, substrate driven for the poly capacitance
LIMIT = 1e-3                            # relative rms error of R over the grid
CAP_LIMIT = 1e-3                        # relative rms error of the poly capacitance
HEAD_BIAS_RANGE = (-0.5, 3.0)           # um, searched for the head width bias
SEARCH_POINTS = 351
SEARCH_ROUNDS = 80

# MISMATCH
MISMATCH_SIZES = ((0.69, 5.0), (2.85, 20.0))  # W, L in um
SAMPLES = 400  # each size; 40 read the body and head mismatch of res_high_po 6 % under the model text
SEED = 2203
MISMATCH_TEMP = 27

NOTES = {
    "res_xhigh_po": "ngspice turns the body of this model into a behavioural source and drops the body's "
                    "tc1 = -1.47e-3 - 5e-7 rsh and tc2 = 2.7e-6 (tnom 25) of the model text, as the kit's "
                    "upstream issue 'ngspice does not apply tc1, tc2 to resistors with equation for r' "
                    "describes, so the body is flat over temperature in every ngspice run and only the heads "
                    "move. The model text gives about -2.47e-3 per K for the body.",
}


def sweep_name(device, corner, temp):
    return f"{device}_{corner}_t{temp:g}"


def mismatch_name(device):
    return f"{device}_mismatch"


# SWEEPS
def nominal_deck(kit, device, corner, temp):
    """Every grid size at BIAS (op), then the substrate driven at FREQUENCY (ac)."""
    lines = [f"* {device} {corner} {temp:g} C\n", kits.header(kit, temp, passives=corner),
             "vsub b 0 dc 0 ac 1\n"]
    currents = []
    k = 0
    for w in WIDTHS:
        for l in LENGTHS:
            k += 1
            lines.append(f"v{k} a{k} 0 {BIAS:g}\nx{k} a{k} n{k} b sky130_fd_pr__{device} w={w:g} l={l:g}\n"
                         f"vs{k} n{k} 0 0\n")
            currents += [f"i(v{k})", f"i(vs{k})"]
    lines.append(".control\nset wr_singlescale\nop\n"
                 f"wrdata op.txt {' '.join(currents[::2])}\n"
                 f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
                 f"wrdata ac.txt {' '.join(currents)}\n.endc\n.end\n")
    return "".join(lines)


def mismatch_deck(kit, device):
    """SAMPLES instances of each mismatch size in the _mm section, each drawing its own deviation."""
    lines = [f"* {device} mismatch\n", kits.header(kit, MISMATCH_TEMP, passives=TYPICAL, mismatch=True)]
    vectors = []
    k = 0
    for w, l in MISMATCH_SIZES:
        for _ in range(SAMPLES):
            k += 1
            lines.append(f"v{k} a{k} 0 {BIAS:g}\nx{k} a{k} 0 0 sky130_fd_pr__{device} w={w:g} l={l:g}\n")
            vectors += [f"i(v{k})"] + [f"v(x{k}.{node})" for node in PROBES[device]]
    lines.append(f".control\nset wr_singlescale\nop\nwrdata mismatch.txt {' '.join(vectors)}\n.endc\n.end\n")
    return "".join(lines)


def sweeps(kit, device, corners, temps):
    found = [spice.Sweep(sweep_name(device, corner, temp), nominal_deck(kit, device, corner, temp),
                         ["op.txt", "ac.txt"]) for corner in corners for temp in temps]
    if TYPICAL in corners and MISMATCH_TEMP in temps:
        found.append(spice.Sweep(mismatch_name(device), mismatch_deck(kit, device), ["mismatch.txt"], seed=SEED))
    return found


# FITTING
def line(xs, ys):
    """Least-squares slope and intercept of YS against XS."""
    mean_x, mean_y = statistics.fmean(xs), statistics.fmean(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def two_term(rows, targets):
    """Least-squares a, b of a * row[0] + b * row[1] = target."""
    s11 = sum(r[0] * r[0] for r in rows)
    s12 = sum(r[0] * r[1] for r in rows)
    s22 = sum(r[1] * r[1] for r in rows)
    t1 = sum(r[0] * t for r, t in zip(rows, targets))
    t2 = sum(r[1] * t for r, t in zip(rows, targets))
    determinant = s11 * s22 - s12 * s12
    return (t1 * s22 - t2 * s12) / determinant, (s11 * t2 - s12 * t1) / determinant


def resistance(terms, heads, w, l):
    body = terms["rsh"] * (l + terms["dl"]) / (w + terms["dw"])
    return body + heads * terms["rhead"] / (w + terms["dw_head"])


def read_sweep(folder):
    """Resistances and poly capacitances by (w, l) from one nominal sweep."""
    count = len(WIDTHS) * len(LENGTHS)
    currents = spice.read_table(folder / "op.txt", 1 + count, rows=1)[0][1:]
    ac = spice.read_table(folder / "ac.txt", 1 + 4 * count, rows=1)[0][1:]
    sizes = [(w, l) for w in WIDTHS for l in LENGTHS]
    resistances, capacitances = {}, {}
    for k, size in enumerate(sizes):
        if currents[k] >= 0:
            raise SweepError(f"{folder}: no current through the resistor of size {size}")
        resistances[size] = BIAS / -currents[k]
        imaginary = ac[4 * k + 1] + ac[4 * k + 3]  # both ends, each a real and an imaginary column
        capacitances[size] = imaginary / (2 * math.pi * FREQUENCY)
        if capacitances[size] <= 0:
            raise SweepError(f"{folder}: no capacitance to the substrate at size {size}")
    return resistances, capacitances


def head_terms(intercepts, rsh, dw, head_bias):
    """Body length bias and head resistance at one head width bias, with the weighted misfit."""
    if math.isclose(head_bias, dw, abs_tol=1e-9):
        return math.inf, 0.0, 0.0  # head and body length bias are one term there
    rows = [(1.0, (w + dw) / (w + head_bias)) for w in WIDTHS]
    targets = [intercepts[w] * (w + dw) for w in WIDTHS]  # end resistance in Ohm um, weighted like R
    a, b = two_term(rows, targets)
    misfit = sum((a * r[0] + b * r[1] - t) ** 2 for r, t in zip(rows, targets))
    return misfit, a / rsh, b


def fit_resistance(resistances, heads):
    """rsh, dw, dl, rhead, dw_head of R = rsh (l + dl) / (w + dw) + heads rhead / (w + dw_head)."""
    slopes, intercepts = {}, {}
    for w in WIDTHS:
        slopes[w], intercepts[w] = line(LENGTHS, [resistances[w, l] for l in LENGTHS])
    inverse_slope, offset = line(WIDTHS, [1 / slopes[w] for w in WIDTHS])
    rsh = 1 / inverse_slope
    dw = offset * rsh

    # head width bias on a coarse grid, then by golden section
    low, high = HEAD_BIAS_RANGE
    step = (high - low) / (SEARCH_POINTS - 1)
    grid = [low + i * step for i in range(SEARCH_POINTS)]
    best = min(range(SEARCH_POINTS), key=lambda i: head_terms(intercepts, rsh, dw, grid[i])[0])
    if best in (0, SEARCH_POINTS - 1):
        raise FitError(f"head width bias at the edge of its search range {HEAD_BIAS_RANGE}")
    a, b = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(SEARCH_ROUNDS):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if head_terms(intercepts, rsh, dw, c)[0] < head_terms(intercepts, rsh, dw, d)[0]:
            b = d
        else:
            a = c
    head_bias = (a + b) / 2
    _, dl, total_head = head_terms(intercepts, rsh, dw, head_bias)

    terms = {"rsh": rsh, "dw": dw, "dl": dl, "rhead": total_head / heads, "dw_head": head_bias}
    errors = [resistance(terms, heads, w, l) / r - 1 for (w, l), r in resistances.items()]
    terms["fit_error"] = math.sqrt(statistics.fmean(e * e for e in errors))
    return terms


def fit_capacitance(capacitances):
    """Capacitance per area, width and length bias of C = cap (w + cap_dw) (l + cap_dl), both ends."""
    slopes, intercepts = {}, {}
    for w in WIDTHS:
        slopes[w], intercepts[w] = line(LENGTHS, [capacitances[w, l] for l in LENGTHS])
    cap, offset = line(WIDTHS, [slopes[w] for w in WIDTHS])
    terms = {"cap": cap, "cap_dw": offset / cap, "cap_dl": sum(intercepts.values()) / sum(slopes.values())}
    errors = [cap * (w + terms["cap_dw"]) * (l + terms["cap_dl"]) / c - 1 for (w, l), c in capacitances.items()]
    terms["cap_fit_error"] = math.sqrt(statistics.fmean(e * e for e in errors))
    return terms


def tempco(values):
    """tc1, tc2 of value(T) = value(REFERENCE_TEMP) (1 + tc1 d + tc2 d^2), d = T - REFERENCE_TEMP."""
    reference = values[REFERENCE_TEMP]
    others = [temp for temp in values if temp != REFERENCE_TEMP]
    rows = [(temp - REFERENCE_TEMP, (temp - REFERENCE_TEMP) ** 2) for temp in others]
    return two_term(rows, [values[temp] / reference - 1 for temp in others])


def fit_mismatch(folder, device):
    """Body and head mismatch terms from the mismatch sweep, pooled over both sizes."""
    probes = PROBES[device]
    per_instance = 1 + len(probes)
    count = SAMPLES * len(MISMATCH_SIZES)
    values = spice.read_table(folder / "mismatch.txt", 1 + per_instance * count, rows=1)[0][1:]
    body_squares, head_squares = [], []
    for index, (w, l) in enumerate(MISMATCH_SIZES):
        bodies, heads = [], []
        for sample in range(SAMPLES):
            start = (index * SAMPLES + sample) * per_instance
            current, *nodes = values[start:start + per_instance]
            if current >= 0:
                raise SweepError(f"{folder}: no current through mismatch sample {sample} of size {w} x {l}")
            current = -current
            if len(nodes) == 1:
                heads.append((BIAS - nodes[0]) / current)
                bodies.append(nodes[0] / current)
            else:
                heads += [(BIAS - nodes[0]) / current, nodes[1] / current]
                bodies.append((nodes[0] - nodes[1]) / current)
        body_squares.append((statistics.stdev(bodies) / statistics.fmean(bodies)) ** 2 * w * l)
        head_squares.append((statistics.stdev(heads) / statistics.fmean(heads)) ** 2 * w)
    return {"body": math.sqrt(statistics.fmean(body_squares)), "head": math.sqrt(statistics.fmean(head_squares))}


def fit(kit, device, corners, temps, folders):
    heads = HEADS[device]
    entries = []
    for corner in corners:
        by_temp = {}
        for temp in temps:
            name = sweep_name(device, corner, temp)
            resistances, capacitances = read_sweep(folders[name])
            entry = {"corner": corner, "temp": temp, **fit_resistance(resistances, heads),
                     **fit_capacitance(capacitances)}
            fits.check_error(entry["fit_error"], LIMIT, f"{device} {corner} {temp:g} C resistance")
            fits.check_error(entry["cap_fit_error"], CAP_LIMIT, f"{device} {corner} {temp:g} C capacitance")
            by_temp[temp] = entry
            entries.append(entry)
        if REFERENCE_TEMP in by_temp and len(by_temp) >= 3:
            tc1, tc2 = tempco({temp: entry["rsh"] for temp, entry in by_temp.items()})
            head_tc1, head_tc2 = tempco({temp: entry["rhead"] for temp, entry in by_temp.items()})
            for entry in by_temp.values():
                entry.update(tc1=tc1, tc2=tc2, head_tc1=head_tc1, head_tc2=head_tc2)
        if corner == TYPICAL and MISMATCH_TEMP in by_temp:
            mismatch = fit_mismatch(folders[mismatch_name(device)], device)
            by_temp[MISMATCH_TEMP].update(body_mismatch=mismatch["body"], head_mismatch=mismatch["head"])

    table = {
        "device": device,
        "kind": "poly_resistor",
        "keys": ["corner", "temp"],
        "model_file": kits.model_file(kit),
        "form": "R = rsh (l + dl) / (w + dw) + heads rhead / (w + dw_head); "
                "C to the substrate = cap (w + cap_dw) (l + cap_dl), both ends together",
        "heads": heads,
        "widths": list(WIDTHS),
        "lengths": list(LENGTHS),
        "bias": f"{BIAS:g} V across, r1 end and substrate at 0 V",
        "limit": LIMIT,
        "cap_limit": CAP_LIMIT,
        "tempco": f"value(T) = value({REFERENCE_TEMP} C) (1 + tc1 d + tc2 d^2), d = T - {REFERENCE_TEMP}, "
                  "tc1 and tc2 of the body sheet resistance, head_tc1 and head_tc2 of rhead",
        "mismatch": f"{SAMPLES} samples of each size {[list(size) for size in MISMATCH_SIZES]} at "
                    f"{TYPICAL}, {MISMATCH_TEMP} C; body_mismatch = sigma(Rbody) / Rbody * sqrt(w l), "
                    "head_mismatch = sigma(Rhead) / Rhead * sqrt(w) of each head alone (heads draw "
                    "independently), drawn w and l in um, one resistor (a pair's difference has sqrt(2) times)",
        "units": {"rsh": "Ohm/sq", "rhead": "Ohm um", "dw": "um", "dl": "um", "dw_head": "um",
                  "cap": "F/um2", "cap_dw": "um", "cap_dl": "um", "tc1": "1/K", "tc2": "1/K2",
                  "body_mismatch": "um", "head_mismatch": "um^0.5", "temp": "C"},
        "entries": entries,
    }
    if device in NOTES:
        table["note"] = NOTES[device]
    return table
