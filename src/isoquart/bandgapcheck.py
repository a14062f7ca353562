"""The bandgap bench over the specification's corners, and its start-up with the amplifier's offset."""

from dataclasses import dataclass
from pathlib import Path

from . import bandgap, bench, equations
from .bench import BenchError

BENCH = "benches/bandgap.sp"
DESIGN = "design/bandgap.toml"
NAMES = ("vr_v", "vxr_v", "vor_mv", "idd_ua", "hold_release_pct", "settle_us")
SETTLE_LIMIT_US = 20.0
RAMPS_US = (1, 100)
AT_VDDS = (1.62, 1.98)
AT_TEMPS = (-40, 125)
STUCK_V = 0.5               # V, both branches of the state with the PNPs off
STUCK_SPAN_US = 40
STUCK_NAMES = ("va_start_v", "vb_start_v", "vr_v", "escape_us")

# a state with both branches at STUCK_V, the supply already up, and the start-up's own measure of the escape
STUCK_BODY = """.ic v(xcore.va)={stuck} v(xcore.vb)={stuck} v(ta)={tap} v(tb)={tap} v(vr)={vr} v(tr)={tr}{released}
vss vss 0 0
vdd vdd 0 {vdd}

.control
tran 20n {span}u
let last = length(v(vr)) - 1
let final = v(vr)[last]
let index = vector(length(v(vr)))
let outside = abs(v(vr) - final) gt 0.01 * final
let escape = time[vecmax(outside * index)] * 1e6
let vr_final = final
let va_start = v(xcore.va)[0]
let vb_start = v(xcore.vb)[0]
echo "va_start_v = $&va_start"
echo "vb_start_v = $&vb_start"
echo "vr_v = $&vr_final"
echo "escape_us = $&escape"
.endc
.end
"""


@dataclass(frozen=True)
class Run:
    point: equations.Point
    offset_mv: float
    vr: float
    settle_us: tuple       # one per ramp of RAMPS_US
    hold_release_pct: float
    idd_ua: float
    vxr: float
    vor_mv: float


@dataclass(frozen=True)
class Stuck:
    point: equations.Point
    offset_mv: float
    startup: bool
    va_start: float
    vb_start: float
    vr: float
    escape_us: float


def points(limits_path):
    """Every corner at its own point and at both supply and temperature extremes, each point once."""
    return equations.distinct(point for corner in equations.corners(limits_path)
                              for point in [corner] + [equations.at(corner, vdd, temp)
                                                       for vdd in AT_VDDS for temp in AT_TEMPS])


def cold_corners(limits_path):
    return [corner for corner in equations.corners(limits_path) if corner.temp == min(AT_TEMPS)]


def tool_offset_mv(limits_path, sizes_path=DESIGN, fits="design/fits"):
    """The tool's largest 3 sigma offset of the amplifier at the cold corners."""
    cell = bandgap.design(sizes_path)
    return max(bandgap.build(cell, point, fits).figures()["amp_offset_3sigma_mv"]
               for point in cold_corners(limits_path))


def _run(name, values, point, offset_mv):
    settle = values["settle_us"]
    if len(settle) != len(RAMPS_US):
        raise BenchError(f"{name}: {len(settle)} settling times for {len(RAMPS_US)} ramps")
    return Run(point, offset_mv, values["vr_v"][0], tuple(settle), values["hold_release_pct"][0],
               values["idd_ua"][0], values["vxr_v"][0], values["vor_mv"][0])


def run(netlist, limits_path, root, offset_mv, jobs=1, kit="sky130A", offset_only=False):
    """The bench at every point (with OFFSET_ONLY, at tt alone), and at the cold corners with OFFSET_MV of the
    amplifier in both signs."""
    text = Path(BENCH).read_text()
    plain = {f"plain_{point.name}": (point, 0.0) for point in points(limits_path)
             if not offset_only or point.name == "tt"}
    offset = {f"offset_{sign}_{point.name}": (point, value)
              for point in cold_corners(limits_path)
              for sign, value in (("plus", offset_mv), ("minus", -offset_mv))}
    decks = {name: bench.deck(text, netlist, point, kit) for name, (point, _) in plain.items()}
    decks.update({name: bench.deck(text, netlist, point, kit, params={"vos": value * 1e-3},
                                   instance=bench.OFFSET_INSTANCE)
                  for name, (point, value) in offset.items()})
    values = bench.run(decks, root, NAMES, jobs=jobs)
    return [_run(name, values[name], point, value) for name, (point, value) in {**plain, **offset}.items()]


def run_samples(netlist, limits_path, root, samples, jobs=1, kit="sky130A"):
    """VR at tt over SAMPLES mismatch draws, seeds 1 to SAMPLES."""
    point = next(corner for corner in equations.corners(limits_path) if corner.name == "tt")
    text = Path(BENCH).read_text()
    decks = {f"sample_{seed}": bench.deck(text, netlist, point, kit, mismatch=True) for seed in range(1, samples + 1)}
    seeds = {f"sample_{seed}": seed for seed in range(1, samples + 1)}
    values = bench.run(decks, root, NAMES, jobs=jobs, seeds=seeds)
    return [values[f"sample_{seed}"]["vr_v"][0] for seed in range(1, samples + 1)]


def spread(values):
    """Mean, sigma and sigma over mean of at least two values."""
    if len(values) < 2:
        raise BenchError(f"{len(values)} samples; a spread needs two or more")
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    return mean, sigma, sigma / mean


def stuck_levels(design_path=DESIGN, level=STUCK_V):
    """The taps and the string's nodes with LEVEL on both branches and all of their current in r0.

    Unit resistance is taken in proportion to length, which is close enough for a starting point.
    """
    cell = bandgap.design(design_path)
    r0 = (cell.r0_top + cell.r0_bottom) * cell.core_length
    below_tr = cell.upper + cell.lower
    vr = level * cell.string * cell.reference_length / r0
    return {"tap": level * cell.tap, "vr": vr, "tr": vr * below_tr / cell.string}


def stuck_deck(netlist, point, offset_mv, startup, kit="sky130A", design_path=DESIGN):
    """The bandgap from its sub-cells, started from both branches at STUCK_V with the PNPs off."""
    instance = bench.OFFSET_INSTANCE if startup else bench.NO_STARTUP_INSTANCE
    levels = {name: f"{value:.4f}" for name, value in stuck_levels(design_path).items()}
    released = " v(xstart.d)=0" if startup else ""
    body = STUCK_BODY.format(stuck=STUCK_V, vdd="{vdd}", span=STUCK_SPAN_US, released=released, **levels)
    text = f"Bandgap left at both branches near {STUCK_V} V\n{instance}\n{body}"
    return bench.deck(text, netlist, point, kit, params={"vos": offset_mv * 1e-3})


def run_stuck(netlist, limits_path, root, offset_mv, jobs=1, kit="sky130A", design_path=DESIGN):
    """The stuck state at the cold corners with the offset in the sign that pushes toward zero current,
    with and without the start-up."""
    cases = {f"stuck_{'with' if startup else 'without'}_{point.name}": (point, startup)
             for point in cold_corners(limits_path) for startup in (True, False)}
    decks = {name: stuck_deck(netlist, point, offset_mv, startup, kit, design_path)
             for name, (point, startup) in cases.items()}
    values = bench.run(decks, root, STUCK_NAMES, jobs=jobs)
    return [Stuck(point, offset_mv, startup, *(values[name][figure][0] for figure in STUCK_NAMES))
            for name, (point, startup) in cases.items()]


def offset_misses(runs):
    """The offset runs whose start-up takes longer than the limit."""
    return [run for run in runs if run.offset_mv and max(run.settle_us) > SETTLE_LIMIT_US]


def stuck_misses(stucks, runs, tolerance=0.01):
    """The runs with the start-up that end away from VR of the ramped start at the same corner and offset."""
    found = []
    for stuck in stucks:
        if not stuck.startup:
            continue
        same = [run for run in runs if run.point == stuck.point and run.offset_mv == stuck.offset_mv]
        if len(same) != 1:
            raise BenchError(f"{len(same)} ramped runs at {stuck.point.name} with {stuck.offset_mv:+g} mV; one is needed")
        if abs(stuck.vr / same[0].vr - 1) > tolerance:
            found.append(stuck)
    return found


def typical(runs):
    """VR of the run at tt, 1.8 V and 27 C without offset."""
    found = [run for run in runs if not run.offset_mv and run.point.process == "tt"
             and run.point.passives == "typ" and run.point.vdd == 1.8 and run.point.temp == 27]
    if len(found) != 1:
        raise BenchError(f"{len(found)} runs at tt, 1.8 V and 27 C; one is needed")
    return found[0].vr


# TABLES
def rst(runs, stucks, netlist, offset_mv, samples=()):
    vr_typical = typical(runs)
    lines = [f".. Written by `isoquart bandgap-check` from {netlist}. Do not edit by hand.", "",
             ".. list-table:: VR and start-up without offset", "   :header-rows: 1", "",
             "   * - point", "     - VR (V)", "     - from tt (%)", "     - vxr (V)", "     - vor (mV)",
             "     - idd (uA)", "     - settle, 1 us ramp (us)", "     - settle, 100 us ramp (us)",
             "     - VR at hold release (%)"]
    for run in runs:
        if run.offset_mv:
            continue
        lines += [f"   * - {run.point.name}", f"     - {run.vr:.4f}", f"     - {(run.vr / vr_typical - 1) * 100:+.2f}",
                  f"     - {run.vxr:.4f}", f"     - {run.vor_mv:.3f}", f"     - {run.idd_ua:.1f}",
                  f"     - {run.settle_us[0]:.2f}", f"     - {run.settle_us[1]:.2f}",
                  f"     - {run.hold_release_pct:.1f}"]
    lines += ["", f".. list-table:: Start-up at the cold corners with {offset_mv:g} mV of amplifier offset",
              "   :header-rows: 1", "", "   * - corner", "     - offset (mV)", "     - VR (V)",
              "     - settle, 1 us ramp (us)", "     - settle, 100 us ramp (us)"]
    for run in runs:
        if run.offset_mv:
            lines += [f"   * - {run.point.name}", f"     - {run.offset_mv:+g}", f"     - {run.vr:.4f}",
                      f"     - {run.settle_us[0]:.2f}", f"     - {run.settle_us[1]:.2f}"]
    lines += ["", f".. list-table:: From both branches at {STUCK_V} V with the PNPs off, offset {offset_mv:+g} mV",
              "   :header-rows: 1", "", "   * - corner", "     - start-up", "     - va, vb at start (V)",
              "     - VR after "
              f"{STUCK_SPAN_US} us (V)", "     - last time 1 % away from it (us)"]
    for stuck in stucks:
        lines += [f"   * - {stuck.point.name}", f"     - {'with' if stuck.startup else 'without'}",
                  f"     - {stuck.va_start:.3f}, {stuck.vb_start:.3f}",
                  f"     - {stuck.vr:.4f}", f"     - {stuck.escape_us:.2f}"]
    if samples:
        mean, sigma, relative = spread(samples)
        lines += ["", f"VR at tt over {len(samples)} mismatch samples (seeds 1 to {len(samples)}): mean "
                  f"{mean:.4f} V, sigma {sigma * 1e3:.1f} mV, sigma over mean {relative * 100:.2f} %, from "
                  f"{min(samples):.4f} to {max(samples):.4f} V."]
    return "\n".join(lines) + "\n"


# MISMATCH BY DEVICE GROUP
# each group by its subcircuit and the instance names without their numbers
GROUPS = {
    "amplifier pair": ("bandgap_amp", ("XMA", "XMB")),
    "amplifier load": ("bandgap_amp", ("XNA", "XNB")),
    "mirrors": ("bandgap_core", ("XMP",)),
    "core resistors": ("bandgap_core", ("XRA", "XRB", "XRC", "XRD", "XRP")),
    "reference string": ("bandgap_core", ("XRN", "XRT", "XRX", "XRO", "XRZ")),
    "PNPs": ("bandgap_core", ("XQ",)),
}
REST = bench.REST  # every kit device in no group: the amplifier's tail and second stage, the start-up
EVERY = "every"    # the whole cell with its mismatch
AGREEMENT = 0.2    # the tool's sigma of a group against that of the samples, relative
SPREAD_ROW = "bandgap_vr_mismatch"

# VR after the bench's ramp of 1 us, alone
VR_DECK = """Bandgap: VR after a ramp of 1 us
xbg vdd vss vr vxr vor pbias hold bandgap
vss vss 0 0
vdd vdd 0 pwl(0 0 1u {vdd})

.control
tran 20n 41u uic
let vr_final = v(vr)[length(v(vr)) - 1]
echo "vr_v = $&vr_final"
.endc
.end
"""


def quiet(text, group):
    """The netlist TEXT with the mismatch of every kit device outside GROUP of GROUPS turned off."""
    return bench.quiet(text, group, GROUPS)


def _slug(group):
    return group.replace(" ", "_")


def run_groups(netlist, point, root, samples, groups, jobs=1, kit="sky130A"):
    """VR at POINT over SAMPLES mismatch draws (seeds 1 to SAMPLES) with the mismatch of one group at a time.

    EVERY takes the netlist as it is. Each group's netlist is written as group_NAME.spice in ROOT, because ngspice
    reads a file called all.spice from the folder of an included netlist as well.
    """
    text = Path(netlist).read_text()
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    decks, seeds = {}, {}
    for group in groups:
        path = Path(netlist) if group == EVERY else root / f"group_{_slug(group)}.spice"
        if group != EVERY:
            path.write_text(quiet(text, group))
        for seed in range(1, samples + 1):
            name = f"{_slug(group)}_{seed}"
            decks[name] = bench.deck(VR_DECK, path, point, kit, mismatch=True)
            seeds[name] = seed
    values = bench.run(decks, root / "runs", ("vr_v",), jobs=jobs, seeds=seeds, label="bandgap-spread")
    return {group: [values[f"{_slug(group)}_{seed}"]["vr_v"][0] for seed in range(1, samples + 1)]
            for group in groups}


def spread_limit(limits_path):
    """The largest sigma over mean of VR that the specification's row allows."""
    data = equations._toml(limits_path, "the specification")
    rows = [row for row in data.get("spec", []) if row.get("name") == SPREAD_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or isinstance(rows[0]["max"], bool):
        raise BenchError(f"{limits_path}: no single row {SPREAD_ROW} with a max")
    return float(rows[0]["max"])


@dataclass(frozen=True)
class Share:
    group: str
    tool: float            # relative sigma of VR
    samples: tuple         # VR of each draw

    @property
    def measured(self):
        return spread(self.samples)[2]

    @property
    def distance(self):
        """The tool's sigma over the samples', less one."""
        return self.tool / self.measured - 1


def shares(tool_split, measured):
    """The tool's sigma of each group beside its samples; EVERY takes the tool's root sum of squares."""
    found = []
    for group, values in measured.items():
        if group == EVERY:
            tool = sum(value ** 2 for value in tool_split.values()) ** 0.5
        elif group == REST:
            tool = 0.0
        elif group in tool_split:
            tool = tool_split[group]
        else:
            raise BenchError(f"the tool gives no sigma for the group {group!r}")
        found.append(Share(group, tool, tuple(values)))
    return found


def share_misses(found, tolerance=AGREEMENT):
    """The groups where the tool's sigma is more than TOLERANCE away from the samples'; REST is not judged,
    because the tool leaves those devices out."""
    return [share for share in found if share.group != REST and abs(share.distance) > tolerance]


def spread_misses(found, limit):
    """EVERY where its samples spread wider than LIMIT (sigma over mean)."""
    return [share for share in found if share.group == EVERY and share.measured > limit]


def spread_rst(point, netlist, found, limit):
    lines = [f".. Written by `isoquart bandgap-spread` from {netlist}. Do not edit by hand.", "",
             f".. list-table:: VR over mismatch at {point.name}, {len(found[0].samples)} samples of each group "
             f"(seeds 1 to {len(found[0].samples)}), schematic",
             "   :header-rows: 1", "", "   * - mismatch on", "     - VR mean (V)", "     - sigma, samples (%)",
             "     - sigma, tool (%)", "     - tool against samples (%)"]
    for share in found:
        mean, _, relative = spread(share.samples)
        lines += [f"   * - {share.group}", f"     - {mean:.4f}", f"     - {relative * 100:.3f}",
                  f"     - {share.tool * 100:.3f}",
                  "     - not modelled" if share.group == REST else f"     - {share.distance * 100:+.1f}"]
    lines += ["", f"The specification holds VR's sigma over mean to {limit * 100:g} % on the extracted cell; the "
              f"tool's sigma of each group is held to {AGREEMENT * 100:g} % of the samples'."]
    return "\n".join(lines) + "\n"
