"""isoquart predict: the design equations at one point of the grid, or over all of it."""

from pathlib import Path

from . import loop as loops, margins
from .equations import DesignError, largest

SPEC_BANDWIDTH = 200    # MHz
SPEC_OFFSET = 15        # mV, 3 sigma
SPEC_CURRENT = 1000     # uA, whole block
SPEC_FRACTION = 0.1     # 3 sigma offset over the full-scale output
GROUPS = ("input_devices", "input_loads", "output_devices", "output_loads")


def figures(core):
    """Every predicted figure of the core at its point, with the names of the limits it misses."""
    found, misses = {}, []
    try:
        vcm, vcm_peak, k_peak = core.lock()
    except DesignError:
        vcm_peak, k_peak = core.peak()
        return {"k_peak": k_peak, "vcm_peak": vcm_peak, "k_margin_pct": core.lock_margin(k_peak) * 100}, \
            ["vcm", "k_margin_pct"]
    found.update(vcm=vcm, vcm_peak=vcm_peak, k_peak=k_peak, k_margin_pct=core.lock_margin(k_peak) * 100,
                 k_paper=core.k_paper(vcm), k_odd=core.k_odd(vcm))
    lowest, threshold_margin, saturation_margin = core.input_node_limits(vcm)
    out, output_margin = core.output_node_limit(vcm)
    swing_low, swing_high = core.swing_bound()
    p1, p2 = core.poles()
    found.update(lowest_input_node=lowest, input_threshold_margin=threshold_margin,
                 input_saturation_margin=saturation_margin, lowest_output_node=out,
                 output_saturation_margin=output_margin, swing_low=swing_low, swing_high=swing_high,
                 pole_input_mhz=p1 / 1e6, pole_output_mhz=p2 / 1e6, bw_mhz=core.bandwidth() / 1e6,
                 idd_ua=core.supply_current(vcm) * 1e6, offset_3sigma_mv=3 * core.offset_sigma(vcm) * 1e3,
                 full_scale_mv=core.full_scale_output(vcm) * 1e3, offset_fraction=core.offset_fraction(vcm))
    groups = core.offset_groups(vcm)
    found.update({f"offset_{name}_mv": 3 * groups[name] ** 0.5 * 1e3 for name in GROUPS})
    found["inversion"] = core.inversion(vcm)
    checks = [("k_margin_pct", found["k_margin_pct"] < 0),
              ("input_threshold_margin", threshold_margin < 0), ("input_saturation_margin", saturation_margin < 0),
              ("output_saturation_margin", output_margin < 0),
              ("swing_high", vcm + core.targets.full_scale / 2 > swing_high),
              ("bw_mhz", found["bw_mhz"] < core.targets.bandwidth_budget),
              ("offset_3sigma_mv", found["offset_3sigma_mv"] > SPEC_OFFSET),
              ("offset_fraction", found["offset_fraction"] > SPEC_FRACTION),
              ("idd_ua", found["idd_ua"] > SPEC_CURRENT)]
    misses += [name for name, missed in checks if missed]
    return found, misses


def loop_figures(loop):
    """The gain loop's figures at its point, with the names of the limits it misses: the servo's levels from
    the bandgap, the replica's lock at vor'/vxr^2, its nodes and output there, the core's K there, the clamp's
    distance, the loop's slope, and the replica's and the amplifier's errors with K's spread from them."""
    levels, replica, core = loop.levels, loop.replica, loop.core
    vcm, vcm_peak, k_peak = loop.lock()
    rest = loop.rest()
    nodes = replica.nodes(rest, levels.vxr, levels.vxr)
    found = {"vr": levels.vr, "vxr": levels.vxr, "vor_mv": levels.vor * 1e3, "k_servo": levels.k}
    if vcm is not None:
        found["vcm_servo"] = vcm
    found.update(replica_k_peak=k_peak, replica_vcm_peak=vcm_peak,
                 **{f"replica_n{i}": nodes[i - 1] for i in range(1, 5)},
                 replica_outp=nodes[4], replica_outn=nodes[5], replica_output_mv=(nodes[4] - nodes[5]) * 1e3,
                 k_replica=replica.k(rest), k_held=core.k(rest), vcl=levels.vcl,
                 clamp_over_threshold=levels.vcl - core.output_device.vt, clamp_distance=loop.clamp_distance(rest),
                 loop_slope=replica.output_slope(rest, levels.vxr, levels.vxr))
    offsets = loop.offsets()
    found.update({f"loop_sigma_replica_{name}_mv": value * 1e3 for name, value in offsets.replica.items()})
    found.update({f"loop_sigma_{name}_mv": value * 1e3 for name, value in offsets.amplifier.items()})
    found.update(loop_sigma_replica_mv=offsets.replica_sigma * 1e3,
                 loop_sigma_amplifier_mv=offsets.amplifier_sigma * 1e3, loop_sigma_mv=offsets.sigma * 1e3,
                 k_spread_replica_pct=offsets.k_spread(offsets.replica_sigma) * 100,
                 k_spread_amplifier_pct=offsets.k_spread(offsets.amplifier_sigma) * 100,
                 k_spread_pct=offsets.k_spread(offsets.sigma) * 100)
    misses = ["vcm_servo"] if vcm is None else []
    if loop.clamp_on(rest):
        misses.append("clamp_distance")
    return found, misses


def all_figures(core, loop):
    """The core's figures and the loop's together, with every missed limit."""
    found, misses = figures(core)
    more, missed = loop_figures(loop)
    return {**found, **more}, misses + missed


UNITS = {"vcm": "V", "vcm_peak": "V", "k_peak": "1/V", "k_margin_pct": "%", "k_paper": "1/V",
         "k_odd": "1/V", "lowest_input_node": "V", "input_threshold_margin": "V", "input_saturation_margin": "V",
         "lowest_output_node": "V", "output_saturation_margin": "V", "swing_low": "V", "swing_high": "V",
         "pole_input_mhz": "MHz", "pole_output_mhz": "MHz", "bw_mhz": "MHz", "idd_ua": "uA",
         "offset_3sigma_mv": "mV", "full_scale_mv": "mV", "offset_fraction": "",
         **{f"offset_{name}_mv": "mV" for name in GROUPS}, "inversion": "",
         "vr": "V", "vxr": "V", "vor_mv": "mV", "k_servo": "1/V", "vcm_servo": "V", "replica_k_peak": "1/V",
         "replica_vcm_peak": "V", **{f"replica_n{i}": "V" for i in range(1, 5)}, "replica_outp": "V",
         "replica_outn": "V", "replica_output_mv": "mV", "k_replica": "1/V", "k_held": "1/V", "vcl": "V",
         "clamp_over_threshold": "V", "clamp_distance": "V", "loop_slope": "V/V",
         **{f"loop_sigma_replica_{name}_mv": "mV" for name in loops.REPLICA_GROUPS},
         **{f"loop_sigma_{name}_mv": "mV" for name in loops.PARTS}, "loop_sigma_replica_mv": "mV",
         "loop_sigma_amplifier_mv": "mV", "loop_sigma_mv": "mV", "k_spread_replica_pct": "%",
         "k_spread_amplifier_pct": "%", "k_spread_pct": "%"}

# figures whose name alone does not say what they are
NOTES = {"k_paper": "K in 1/V in the paper's form 8 R5 K5 (R1 K1 Vov1)^2, from the fitted square law at vcm",
         "k_odd": "K in 1/V from the odd part of one input device's load drop, 2 R5 K5 (g(a/2) - g(-a/2))^2 / a^2 "
                  "at full scale a, from the fitted law at vcm",
         "full_scale_mv": "full-scale output K a^2 in mV, both ports at full scale a, at vcm",
         "offset_fraction": "3 sigma offset over the full-scale output, a ratio without unit, from the tool's sigma "
                            "without the offset scale",
         **{f"offset_{name}_mv": f"3 sigma output offset in mV from the mismatch of the {name.replace('_', ' ')} "
                                 f"alone" for name in GROUPS},
         "inversion": "inversion coefficient of the input devices at zero input and vcm, a ratio without unit: "
                      "their drain current over 2 n (2 kprime) (W/L) (kT/q)^2, near 1 in moderate inversion",
         "vr": "the bandgap's VR in V from its mirror current I, as predict --bandgap gives it",
         "vxr": "the replica's drive rp - rn in V, a share of I through units of the bandgap's string "
                "([references] of the targets)",
         "vor_mv": "the servo's target refp - refn (vor') in mV, a share of I through units of the string",
         "k_servo": "the servo's own K target vor'/vxr^2 in 1/V, which the loop holds in place of the sizes' k_target",
         "vcm_servo": "the loop's vcm in V, where the replica's K at the drive vxr meets k_servo on the rising side; "
                      "the replica's figures are taken there, or at the replica's K peak where it never meets it",
         "replica_n1": "the replica's input node of xp and yp in V (rn1, the lowest), both ports at +vxr",
         "replica_output_mv": "the replica's routp - routn in mV, which the loop holds at vor'",
         "k_replica": "the replica's K in 1/V, routp - routn over vxr^2",
         "k_held": "the core's four-point K at full scale in 1/V at the loop's vcm",
         "vcl": "the clamp level in V: Vgs of the clamp's diode at its share of I plus its units times that current",
         "clamp_over_threshold": "vcl over the output-device threshold in V, meant to be the node margin",
         "clamp_distance": "rn1 - vcl in V; the clamp is off where it exceeds the clamp error plus the loop ripple",
         "loop_slope": "d(routp - routn)/d(vcm) in V/V at the loop's vcm, the replica's factor of the DC loop gain",
         **{f"loop_sigma_replica_{name}_mv": f"sigma in mV of the replica's routp - routn at its drive from the "
                                             f"mismatch of its {name.replace('_', ' ')} alone"
            for name in loops.REPLICA_GROUPS},
         "loop_sigma_pairs_mv": "sigma in mV of the servo amplifier's input offset from the threshold and current "
                                "factor of its two pairs",
         **{f"loop_sigma_{name}_mv": f"sigma in mV of the amplifier's input offset from the current mismatch of "
                                     f"{what}, over the gm of one pair device"
            for name, what in (("fold_sources", "its fold sources"), ("mirror", "its cascode mirror"),
                               ("drive", "the replica drive's source against its sink"))},
         "loop_sigma_replica_mv": "sigma in mV of the replica's output error at its drive, its four groups in "
                                  "quadrature",
         "loop_sigma_amplifier_mv": "sigma in mV of the amplifier's input offset, its four parts in quadrature",
         "loop_sigma_mv": "sigma in mV of the loop's error Vos against vor', the replica's and the amplifier's in "
                          "quadrature",
         "k_spread_replica_pct": "K's sigma over its mean in % from the replica's error alone, its sigma over vor'",
         "k_spread_amplifier_pct": "K's sigma over its mean in % from the amplifier's offset alone",
         "k_spread_pct": "K's sigma over its mean in % from both, without chopping"}

# every figure that can miss a limit has a column
GRID_COLUMNS = ("vcm", "k_peak", "k_margin_pct", "k_paper", "lowest_input_node", "input_threshold_margin",
                "input_saturation_margin", "output_saturation_margin", "swing_high", "bw_mhz", "idd_ua",
                "offset_3sigma_mv", "offset_fraction", "inversion", "k_servo", "vcm_servo", "k_held",
                "clamp_distance", "loop_slope")
HEADERS = {"vcm": "vcm (V)", "k_peak": "K peak (1/V)", "k_margin_pct": "lock margin (%)",
           "k_paper": "K paper form (1/V)", "lowest_input_node": "lowest input node (V)",
           "input_threshold_margin": "threshold margin (V)", "input_saturation_margin": "saturation margin (V)",
           "output_saturation_margin": "output margin (V)", "swing_high": "swing top (V)",
           "bw_mhz": "bandwidth (MHz)", "idd_ua": "core idd (uA)", "offset_3sigma_mv": "offset 3 sigma (mV)",
           "offset_fraction": "offset fraction",
           "inversion": "inversion", "k_servo": "servo K (1/V)", "vcm_servo": "loop vcm (V)",
           "k_held": "core K at loop vcm (1/V)", "clamp_distance": "rn1 - vcl (V)", "loop_slope": "loop slope (V/V)"}


UNREACHABLE = ("vcm", "vcm_servo")  # a vcm that no K target is met at


def legend(names):
    """One line for each of NAMES that NOTES explains."""
    return "\n".join(f"{name}: {NOTES[name]}" for name in names if name in NOTES)


def largest_group(found):
    """The device group whose mismatch alone gives the largest offset among the figures FOUND."""
    return largest({name: found[f"offset_{name}_mv"] for name in GROUPS})


def chopping(found, limit):
    """Whether the loop needs chopping: the replica's or the amplifier's error alone spreads K past LIMIT, the
    specification's largest sigma over mean of K."""
    parts = {"replica": found["k_spread_replica_pct"], "amplifier": found["k_spread_amplifier_pct"]}
    over = [name for name, value in parts.items() if value > 100 * limit]
    shares = ", ".join(f"{name} {value:.3g} %" for name, value in parts.items())
    if over:
        return f"needed ({shares} of K; {' and '.join(over)} over {100 * limit:g} %)"
    return f"not needed ({shares} of K, each within {100 * limit:g} %)"


def text(point, found, misses, k_target, k_spread_limit):
    lines = [f"point = {point.name} ({point.process}, res and cap {point.passives}, {point.vdd:g} V, "
             f"{point.temp:g} C)",
             f"k_target = {k_target:g} 1/V (held by the gain loop at vcm)"]
    if "vcm" in misses:
        lines.append("vcm = none, K never reaches the target  MISS")
    if "vcm_servo" in misses:
        lines.append("vcm_servo = none, the replica's K never reaches k_servo  MISS")
    for name, value in found.items():
        mark = "  MISS" if name in misses else ""
        lines.append(f"{name} = {value:.4g} {UNITS[name]}{mark}".rstrip())
    if all(f"offset_{name}_mv" in found for name in GROUPS):
        lines.append(f"offset_largest_group = {largest_group(found)}")
    if "clamp_distance" in found:
        lines.append(f"clamp = {'on  MISS' if 'clamp_distance' in misses else 'off'}")
    if "k_spread_replica_pct" in found:
        lines.append(f"chopping = {chopping(found, k_spread_limit)}")
    notes = legend(found)
    return "\n".join(lines) + (f"\n\n{notes}" if notes else "")


def rst_point(point, found, misses):
    """The figures of one point as a reStructuredText list-table; a missed limit is marked with !."""
    lines = [f"Figures at ``{point.name}`` ({point.process}, res and cap {point.passives}, {point.vdd:g} V, "
             f"{point.temp:g} C).", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - value", "     - unit"]
    lines += [line for name in UNREACHABLE if name in misses
              for line in (f"   * - {name}", "     - unreachable !", "     - V")]
    for name, value in found.items():
        lines += [f"   * - {name}", f"     - {value:.4g}{' !' if name in misses else ''}", f"     - {UNITS[name]}"]
    return "\n".join(lines) + "\n"


def _marked(point, least):
    """The mark after the name of POINT where LEAST (point, margin, value) is at it, naming the margin."""
    return f" (smallest margin, {least[1]})" if least and point.name == least[0] else ""


def table(rows, least=None):
    """A reStructuredText-ready plain table of the grid; a missed limit is marked with !, and the point of
    LEAST (point, margin, value) with the margin's name."""
    header = ["point"] + list(GRID_COLUMNS) + ["misses"]
    lines = [" | ".join(header)]
    for point, found, misses in rows:
        cells = [point.name + _marked(point, least)]
        for name in GRID_COLUMNS:
            value = found.get(name)
            if name in UNREACHABLE and value is None and name in misses:
                cells.append("unreachable!")
            else:
                cells.append("-" if value is None else f"{value:.3g}{'!' if name in misses else ''}")
        cells.append(", ".join(misses) or "none")
        lines.append(" | ".join(cells))
    return "\n".join(lines)


def rst_table(rows, least=None):
    """The grid as a reStructuredText list-table; a missed limit is marked with !, and the point of LEAST
    (point, margin, value) with the margin's name."""
    header = ["point"] + [HEADERS[column] for column in GRID_COLUMNS]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   {'*' if i == 0 else ' '} - {name}" for i, name in enumerate(header)]
    for point, found, misses in rows:
        name = f"``{point.name}``" + _marked(point, least)
        cells = [name] + ["unreachable !" if column in UNREACHABLE and column in misses else
                          "-" if found.get(column) is None else
                          f"{found[column]:.3g}{' !' if column in misses else ''}" for column in GRID_COLUMNS]
        lines += [f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


def margin_rows(cores, replica_n):
    """Each point's margins as fractions of their limits."""
    return [(core.point, margins.of(core, replica_n)[0]) for core in cores]


def smallest(rows):
    """The point of the smallest margin over ROWS, that margin's name and its value; the first point keeps a
    tie."""
    least = None
    for point, found in rows:
        value, name = margins.smallest(found)
        if least is None or value < least[2]:
            least = (point.name, name, value)
    if least is None:
        raise DesignError("no grid point to take the smallest margin of")
    return least


# THE LEVEL SERVO OF THE DYNAMIC-RANGE STUDY
SERVO_FLOOR = 0.9       # V, the lowest rail that the servo is tried at
SERVO_BISECTIONS = 14   # halvings of the rail's interval, 0.06 mV at the end from 0.9 to 1.83 V


def servo_rail(make, replica_n, top, required, floor=SERVO_FLOOR, bisections=SERVO_BISECTIONS):
    """The rail and core where a servo sets the input loads' rail as low as the lowest input node allows: both
    of that node's margins (over the output threshold and to the input devices' saturation) held by REQUIRED.

    MAKE(v) builds the core with its input loads on a rail of v volts. At TOP, the rail's dropout below vdd,
    the servo runs out of range and the rail stays there, whatever the node's margins are. A rail that holds
    the node at FLOOR is outside the range that the servo is tried in, and fails.
    """
    def held(v):
        try:
            core = make(v)
            found = margins.of(core, replica_n)[0]
        except DesignError:
            return False, None
        return min(found["input_node"], found["input_saturation"]) >= required, core

    ok, core = held(top)
    if not ok:
        if core is None:
            raise DesignError(f"no operating point with the rail at its top, {top:.4f} V")
        return top, core
    if held(floor)[0]:
        raise DesignError(f"the input node holds its margins with the rail at {floor:g} V, the lowest tried")
    low, high = floor, top
    for _ in range(bisections):
        middle = 0.5 * (low + high)
        ok, found = held(middle)
        if ok:
            high, core = middle, found
        else:
            low = middle
    return high, core


# a shortfall that the pending row of this key lists is printed as a miss and does not fail the check
LISTED = {"multiplier:spec:offset_fraction": "offset_fraction"}


def listed(path):
    """The margins and figures whose shortfall signoff/pending lists, by the rows of LISTED that it holds."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DesignError(f"{path}: can't read the pending list ({error.strerror})") from None
    found = set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or not words[1].strip():
            raise DesignError(f"{path}:{number}: a pending row needs a key and a reason")
        if words[0] in LISTED:
            found.add(LISTED[words[0]])
    return found


def margin_short(rows, required):
    """Every (point, margin, value) under REQUIRED, in grid order."""
    return [(point.name, name, found[name]) for point, found in rows for name in margins.NAMES
            if found.get(name) is not None and found[name] < required]


def margin_table(rows, required):
    """The margins of every point in %, a value under REQUIRED marked with !, under a heading."""
    lines = [f"margins of the sizing in % of each limit (! marks one under {100 * required:g} %)",
             " | ".join(["point"] + list(margins.NAMES))]
    for point, found in rows:
        cells = [point.name] + ["-" if found.get(name) is None else
                                f"{100 * found[name]:+.1f}{'!' if found[name] < required else ''}"
                                for name in margins.NAMES]
        lines.append(" | ".join(cells))
    return "\n".join(lines)


def rst_margins(rows, required):
    """The margins of every point in % as a reStructuredText list-table, a value under REQUIRED marked !."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   {'*' if i == 0 else ' '} - {name}" for i, name in enumerate(["point", *margins.NAMES])]
    for point, found in rows:
        cells = [f"``{point.name}``"] + ["-" if found.get(name) is None else
                                         f"{100 * found[name]:+.1f}{' !' if found[name] < required else ''}"
                                         for name in margins.NAMES]
        lines += [f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"
