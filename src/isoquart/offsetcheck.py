"""The core's offset over its full-scale output over mismatch samples, by device group and over the corners."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import bench, equations, kit as kits, spice
from .bench import BenchError

CORE = "multiplier_core"
PORTS = ("xp", "xn", "yp", "yn")

# each group by its subcircuit and the instance names without their numbers
GROUPS = {
    "input_devices": ("input_combiner", ("XM",)),
    "input_loads": ("input_combiner", ("XR",)),
    "output_devices": ("output_combiner", ("XM",)),
    "output_loads": ("output_combiner", ("XR",)),
}
REST = bench.REST   # every kit device in no group: the output capacitors
EVERY = "every"     # the whole core with its mismatch
SEED = 4409         # of every deck
AGREEMENT = 0.2     # the tool's sigma of a group against the samples', relative
AIM = 0.1
FRACTION_ROW = "offset_fraction"
REDRAW_TOLERANCE = 1e-6  # V, zero-input output before and after the full-scale inputs
INPUTS = (("pp", 1, 1), ("pm", 1, -1), ("mp", -1, 1), ("mm", -1, -1))  # signs of vx and vy at full scale
FIGURES = ("offset", *(name for name, _, _ in INPUTS), "again")


# DECK
def _levels(vcm, vx, vy):
    return dict(zip(PORTS, (vcm + vx / 2, vcm - vx / 2, vcm + vy / 2, vcm - vy / 2)))


def _op(figure, samples):
    lines = ["op"] + [f"let {figure}_{k} = v(outp{k}) - v(outn{k})" for k in range(1, samples + 1)]
    return lines + [f'echo "{figure}_{k} = $&{figure}_{k}"' for k in range(1, samples + 1)]


def deck(netlist, point, vcm, amplitude, samples, mismatch=True, kit="sky130A"):
    """SAMPLES cores at POINT on one supply, one vcm and one source for each input port, each core drawing its
    own mismatch: op at zero input, at the four full-scale sign pairs and at zero input again.

    The inputs are moved by alter, which keeps every instance's draw; the last op shows that it did.
    """
    if samples < 1:
        raise BenchError(f"{samples} samples; a deck needs one or more")
    models = kits.corner_header(kit, point.temp, point.process, point.passives, mismatch=mismatch)
    lines = [f"Multiplier core: {samples} instances at {point.name}, zero and full-scale inputs", models.rstrip(),
             f".include {Path(netlist).resolve()}", f"vdd vdd 0 {point.vdd:g}", f"vcm vcm 0 {vcm:.6f}"]
    lines += [f"v{port} {port} 0 {vcm:.6f}" for port in PORTS]
    lines += [f"x{k} xp xn yp yn vcm outp{k} outn{k} vdd 0 {CORE}" for k in range(1, samples + 1)]

    control = _op("offset", samples)
    for figure, sign_x, sign_y in INPUTS:
        levels = _levels(vcm, sign_x * amplitude, sign_y * amplitude)
        control += [f"alter v{port} dc = {level:.6f}" for port, level in levels.items()]
        control += _op(figure, samples)
    control += [f"alter v{port} dc = {vcm:.6f}" for port in PORTS]
    control += _op("again", samples)
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


# SAMPLES
@dataclass(frozen=True)
class Sample:
    offset: float     # V, differential output at zero input
    k: float          # 1/V, four-point K at full scale
    amplitude: float  # V

    @property
    def fraction(self):
        return self.offset / (self.k * self.amplitude ** 2)


def names(count):
    return [f"{figure}_{k}" for figure in FIGURES for k in range(1, count + 1)]


def samples_of(values, count, amplitude, where="deck"):
    """COUNT samples from the printed VALUES (lists by name) of one deck; each figure printed exactly once."""
    for name in names(count):
        found = values.get(name, [])
        if len(found) != 1:
            raise BenchError(f"{where}: {name} printed {len(found)} times, once is needed")
    samples = []
    for k in range(1, count + 1):
        value = {figure: values[f"{figure}_{k}"][0] for figure in FIGURES}
        if abs(value["again"] - value["offset"]) > REDRAW_TOLERANCE:
            raise BenchError(f"{where}: instance {k} reads {value['offset']:.6g} V at zero input before the "
                             f"full-scale inputs and {value['again']:.6g} V after; its mismatch was drawn again")
        k_value = equations.four_point_k(value["pp"], value["pm"], value["mp"], value["mm"], amplitude)
        if not k_value > 0:
            raise BenchError(f"{where}: instance {k} has K = {k_value:.4g}/V; a positive K is needed")
        samples.append(Sample(value["offset"], k_value, amplitude))
    return samples


def read_samples(folder, count, amplitude):
    return samples_of(bench.read_log(folder, names(count)), count, amplitude, where=str(folder))


def run(cases, root, samples, amplitude, jobs=1, kit="sky130A", mismatch=True, progress=True):
    """SAMPLES samples of each case, by name; CASES gives each its netlist, point and vcm."""
    sweeps = [spice.Sweep(name, deck(netlist, point, vcm, amplitude, samples, mismatch, kit),
                          seed=SEED if mismatch else None)
              for name, (netlist, point, vcm) in cases.items()]
    folders = spice.run(sweeps, Path(root), jobs=jobs, progress=progress, label="offset-spread", whole=True)
    return {name: read_samples(folders[name], samples, amplitude) for name in cases}


def group_netlists(netlist, groups, root):
    """The netlist of each group with the mismatch of every other kit device off; EVERY takes NETLIST itself.

    Each is written as group_NAME.spice in ROOT, because ngspice reads a file called all.spice from the folder
    of an included netlist as well.
    """
    text = Path(netlist).read_text()
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    paths = {}
    for group in groups:
        if group == EVERY:
            paths[group] = Path(netlist)
            continue
        paths[group] = root / f"group_{group}.spice"
        paths[group].write_text(bench.quiet(text, group, GROUPS))
    return paths


def spread(values):
    """Mean and sigma of at least two values."""
    values = list(values)
    if len(values) < 2:
        raise BenchError(f"{len(values)} samples; a spread needs two or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# THE TOOL'S GROUPS AGAINST THE SAMPLES
@dataclass(frozen=True)
class Share:
    group: str
    tool_offset: float  # V, sigma
    full_scale: float   # V, the tool's K target times a^2
    samples: tuple

    @property
    def tool(self):
        """The tool's sigma of the fraction."""
        return self.tool_offset / self.full_scale

    @property
    def measured(self):
        return spread(sample.fraction for sample in self.samples)[1]

    @property
    def measured_offset(self):
        return spread(sample.offset for sample in self.samples)[1]

    @property
    def distance(self):
        """The tool's sigma of the fraction over the samples', less one."""
        return self.tool / self.measured - 1 if self.measured else math.inf


def shares(variances, full_scale, measured):
    """The tool's sigma of each group beside its samples; EVERY takes the root sum of the tool's variances and
    REST none, because the tool leaves those devices out."""
    found = []
    for group, samples in measured.items():
        if group == EVERY:
            variance = sum(variances.values())
        elif group == REST:
            variance = 0.0
        elif group in variances:
            variance = variances[group]
        else:
            raise BenchError(f"the tool gives no offset for the group {group!r}")
        found.append(Share(group, math.sqrt(variance), full_scale, tuple(samples)))
    return found


def share_misses(found, tolerance=AGREEMENT):
    """The groups where the tool's sigma is more than TOLERANCE away from the samples'; REST is not judged."""
    return [share for share in found if share.group != REST and abs(share.distance) > tolerance]


def largest_group(found, tool=False):
    """The group of the largest sigma of the fraction, by the samples or by the TOOL, of the groups of GROUPS."""
    return equations.largest({share.group: share.tool if tool else share.measured
                              for share in found if share.group in GROUPS})


def groups_rst(command, netlist, point, vcm, found):
    count = len(found[0].samples)
    lines = [f".. Written by `{command}` from {netlist}. Do not edit by hand.", "",
             f".. list-table:: Offset over the full-scale output at {point.name}, vcm {vcm:.4f} V, {count} "
             f"mismatch samples of each group (seed {SEED}), schematic",
             "   :header-rows: 1", "", "   * - mismatch on", "     - offset sigma, samples (mV)",
             "     - offset sigma, tool (mV)", "     - fraction sigma, samples", "     - fraction sigma, tool",
             "     - tool against samples (%)", "     - K mean, samples (1/V)"]
    for share in found:
        k_mean = spread(sample.k for sample in share.samples)[0]
        lines += [f"   * - {share.group}", f"     - {share.measured_offset * 1e3:.4f}",
                  f"     - {share.tool_offset * 1e3:.4f}", f"     - {share.measured:.4f}", f"     - {share.tool:.4f}",
                  "     - not modelled" if share.group == REST else f"     - {share.distance * 100:+.1f}",
                  f"     - {k_mean:.4f}"]
    text = (f"The tool's sigma of the fraction is the group's offset sigma over K a^2 at the tool's K target "
            f"(K a^2 = {found[0].full_scale * 1e3:.3f} mV). Each group is held to {AGREEMENT * 100:g} % of the "
            f"samples, and {AIM * 100:g} % is the aim.")
    if any(share.group in GROUPS for share in found):
        text += (f" The largest group is {largest_group(found)} by the samples and "
                 f"{largest_group(found, tool=True)} by the tool.")
    lines += ["", text]
    return "\n".join(lines) + "\n"


# CORNERS
@dataclass(frozen=True)
class Row:
    low: float
    high: float
    corners: tuple


def fraction_row(limits_path):
    """The limits and corners of the specification's offset fraction row."""
    data = equations._toml(limits_path, "the specification")
    rows = [row for row in data.get("spec", []) if row.get("name") == FRACTION_ROW]
    if len(rows) != 1:
        raise BenchError(f"{limits_path}: {len(rows)} rows {FRACTION_ROW}, one is needed")
    row = rows[0]
    for key in ("min", "max"):
        if isinstance(row.get(key), bool) or not isinstance(row.get(key), (int, float)):
            raise BenchError(f"{limits_path}: row {FRACTION_ROW} has no number {key}")
    if not row["min"] < row["max"]:
        raise BenchError(f"{limits_path}: row {FRACTION_ROW} has min {row['min']} over max {row['max']}")
    names = row.get("corners")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise BenchError(f"{limits_path}: row {FRACTION_ROW} names no corners")
    return Row(float(row["min"]), float(row["max"]), tuple(names))


@dataclass(frozen=True)
class Corner:
    point: equations.Point
    vcm: float
    tool_fraction: float  # the tool's 3 sigma
    samples: tuple

    @property
    def mean(self):
        return spread(sample.fraction for sample in self.samples)[0]

    @property
    def sigma(self):
        return spread(sample.fraction for sample in self.samples)[1]

    @property
    def high(self):
        return self.mean + 3 * self.sigma

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def worst(self):
        return max(abs(self.high), abs(self.low))

    @property
    def offset_3sigma(self):
        return 3 * spread(sample.offset for sample in self.samples)[1]

    @property
    def k_mean(self):
        return spread(sample.k for sample in self.samples)[0]


def corner_misses(found, row):
    """The corners whose mean plus or minus three sigma passes the row's limits."""
    return [corner for corner in found if corner.high > row.high or corner.low < row.low]


def worst_corner(found):
    """The corner of the largest |mean +- 3 sigma|; the first keeps a tie."""
    if not found:
        raise BenchError("no corner to name the worst of")
    return max(found, key=lambda corner: (corner.worst, -found.index(corner)))


def corners_rst(command, netlist, found, row):
    count = len(found[0].samples)
    worst = worst_corner(found)
    lines = [f".. Written by `{command}` from {netlist}. Do not edit by hand.", "",
             f".. list-table:: Offset over the full-scale output with all mismatch, {count} samples at each corner "
             f"(seed {SEED}), schematic",
             "   :header-rows: 1", "", "   * - corner", "     - vcm (V)", "     - K mean (1/V)",
             "     - fraction mean", "     - fraction sigma", "     - mean + 3 sigma", "     - mean - 3 sigma",
             "     - worst", "     - offset 3 sigma (mV)", "     - tool's 3 sigma fraction"]
    for corner in found:
        mark = " !" if corner in corner_misses(found, row) else ""
        lines += [f"   * - ``{corner.point.name}``" + (" (worst)" if corner is worst else ""),
                  f"     - {corner.vcm:.4f}", f"     - {corner.k_mean:.4f}", f"     - {corner.mean:+.4f}",
                  f"     - {corner.sigma:.4f}", f"     - {corner.high:+.4f}", f"     - {corner.low:+.4f}",
                  f"     - {corner.worst:.4f}{mark}", f"     - {corner.offset_3sigma * 1e3:.3f}",
                  f"     - {corner.tool_fraction:.4f}"]
    lines += ["", f"The row {FRACTION_ROW} holds mean plus and minus three sigma within {row.low:g} to {row.high:g} "
              f"(! marks a corner past it). The worst corner is {worst.point.name}, at {worst.worst:.4f}."]
    return "\n".join(lines) + "\n"
