"""The tool's K against ngspice on the core netlist, at the vcm that the tool predicts."""

from dataclasses import dataclass
from pathlib import Path

from . import equations, kit as kits, spice, tables
from .spice import SweepError

SIGNS = ((1, 1), (1, -1), (-1, 1), (-1, -1))
LIMIT_PCT = 10.0


@dataclass(frozen=True)
class Row:
    point: equations.Point
    vcm: float
    k_tool: float
    k_sim: float

    @property
    def error_pct(self):
        return (self.k_tool - self.k_sim) / self.k_sim * 100


def _cores(kit, point, netlist, vcm, amplitude, title):
    """Four copies of the core at the four full-scale sign pairs, the inputs riding on vcm, and the
    expression of K by the four-point formula."""
    lines = [f"* {title}\n", kits.corner_header(kit, point.temp, point.process, point.passives),
             f".include {netlist}\n", f"vdd vdd 0 {point.vdd:g}\n", f"vcm vcm 0 {vcm:.6f}\n"]
    for i, (sx, sy) in enumerate(SIGNS, 1):
        for name, level in ((f"xp{i}", sx * amplitude / 2), (f"xn{i}", -sx * amplitude / 2),
                            (f"yp{i}", sy * amplitude / 2), (f"yn{i}", -sy * amplitude / 2)):
            lines.append(f"v{name} {name} vcm {level:.6f}\n")
        lines.append(f"x{i} xp{i} xn{i} yp{i} yn{i} vcm outp{i} outn{i} vdd 0 multiplier_core\n")
    difference = " + ".join(f"{'-' if sx * sy < 0 else ''}(v(outp{i}) - v(outn{i}))"
                            for i, (sx, sy) in enumerate(SIGNS, 1))
    return lines, f"({difference}) / {4 * amplitude * amplitude:g}"


def deck(kit, point, netlist, vcm, amplitude):
    """K of the core at one vcm."""
    lines, k = _cores(kit, point, netlist, vcm, amplitude, f"core K at {point.name}")
    lines += [".control\n", "op\n", f"let k = {k}\n", "echo k_measured = $&k\n", ".endc\n", ".end\n"]
    return "".join(lines)


def read_k(folder):
    path = Path(folder) / "ngspice.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"{path}: can't read the run ({error.strerror})") from None
    found = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith("k_measured =")]
    if len(found) != 1:
        raise SweepError(f"{path}: {len(found)} k_measured lines, expected 1")
    try:
        return float(found[0])
    except ValueError:
        raise SweepError(f"{path}: k_measured is not a number: {found[0]!r}") from None


def run(sizes, points, fit_folder, design_targets, netlist, runs, kit="sky130A", jobs=None, progress=False,
        table_folder=tables.FOLDER):
    """A Row for every point: the tool's vcm and K, and ngspice's K at that vcm."""
    predicted, sweeps = {}, []
    for point in points:
        core = equations.build(sizes, point, fit_folder, design_targets, table_folder)
        vcm = core.lock()[0]
        predicted[point.name] = (vcm, core.k(vcm))
        sweeps.append(spice.Sweep(f"k_{point.name}", deck(kit, point, netlist, vcm, design_targets.full_scale)))
    folders = spice.run(sweeps, runs, jobs=jobs, progress=progress)
    return [Row(point, *predicted[point.name], read_k(folders[f"k_{point.name}"])) for point in points]


def table(rows):
    """reStructuredText list-table of the rows, a distance past the limit marked as a miss."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - vcm (V)", "     - tool K (1/V)", "     - ngspice K (1/V)", "     - distance"]
    for row in rows:
        miss = " (miss)" if abs(row.error_pct) > LIMIT_PCT else ""
        lines += [f"   * - ``{row.point.name}``", f"     - {row.vcm:.4f}", f"     - {row.k_tool:.4f}",
                  f"     - {row.k_sim:.4f}", f"     - {row.error_pct:+.1f} %{miss}"]
    return "\n".join(lines) + "\n"


# PEAK OF K AGAINST VCM
PEAK_VDD = 1.62
PEAK_TEMP = 125
PEAK_WINDOW = 0.12   # V each side of the tool's peak
PEAK_STEP = 0.002    # V


@dataclass(frozen=True)
class PeakRow:
    point: equations.Point
    vcm_tool: float
    k_tool: float
    vcm_sim: float
    k_sim: float
    margin_pct: float  # the tool's derated lock margin

    @property
    def error_pct(self):
        return (self.k_tool - self.k_sim) / self.k_sim * 100


def peak_points(limits_path):
    """The grid points at the lowest supply and the highest temperature, where the lock margin is least."""
    return [point for point in equations.grid(limits_path) if point.vdd == PEAK_VDD and point.temp == PEAK_TEMP]


def peak_deck(kit, point, netlist, start, stop, amplitude):
    """K of the core over a DC sweep of vcm."""
    lines, k = _cores(kit, point, netlist, start, amplitude, f"core K against vcm at {point.name}")
    lines += [".control\n", "set wr_singlescale\n", f"dc vcm {start:.6f} {stop:.6f} {PEAK_STEP:g}\n",
              f"let k = {k}\n", "wrdata curve.txt k\n", ".endc\n", ".end\n"]
    return "".join(lines)


def peak_of(curve, where="curve"):
    """The greatest K of a curve of (vcm, k), refined by a parabola through its neighbours; a peak at either
    end of the curve is refused, because the true peak may lie outside it."""
    if len(curve) < 3:
        raise SweepError(f"{where}: fewer than three points")
    best = max(range(len(curve)), key=lambda i: curve[i][1])
    if best in (0, len(curve) - 1):
        raise SweepError(f"{where}: K is greatest at the end of the scan (vcm {curve[best][0]:.3f} V)")
    (x0, y0), (x1, y1), (x2, y2) = curve[best - 1:best + 2]
    bend = y0 - 2 * y1 + y2
    if bend >= 0:
        return x1, y1
    shift = 0.5 * (y0 - y2) / bend
    return x1 + shift * (x2 - x1), y1 - 0.25 * (y0 - y2) * shift


def run_peak(sizes, points, fit_folder, design_targets, netlist, runs, kit="sky130A", jobs=None,
             table_folder=tables.FOLDER, progress=False):
    """A PeakRow for every point: the tool's K peak and ngspice's over a window around it, and the tool's
    lock margin derated by the largest overstatement that these points give."""
    predicted, sweeps = {}, []
    for point in points:
        core = equations.build(sizes, point, fit_folder, design_targets, table_folder)
        vcm, k_peak = core.peak()
        predicted[point.name] = (vcm, k_peak)
        start = max(vcm - PEAK_WINDOW, core.input_device.vt)
        stop = min(vcm + PEAK_WINDOW, core.vcm_top())
        sweeps.append(spice.Sweep(f"peak_{point.name}", peak_deck(kit, point, netlist, start, stop,
                                                                  design_targets.full_scale), ["curve.txt"]))
    folders = spice.run(sweeps, runs, jobs=jobs, progress=progress)
    rows = []
    for point in points:
        folder = folders[f"peak_{point.name}"]
        curve = [tuple(row) for row in spice.read_table(folder / "curve.txt", 2)]
        vcm_sim, k_sim = peak_of(curve, str(folder / "curve.txt"))
        rows.append((point, *predicted[point.name], vcm_sim, k_sim))
    derate = worst_overstatement([PeakRow(*row, 0.0) for row in rows])
    return [PeakRow(*row, (row[2] * (1 - derate) / sizes.k_target - 1) * 100) for row in rows]


def worst_overstatement(rows):
    """The largest amount by which the tool's peak exceeds ngspice's, as a fraction; never below zero."""
    if not rows:
        raise SweepError("no peak to derate from")
    return max(0.0, max(row.k_tool / row.k_sim - 1 for row in rows))


def peak_file(rows, netlist):
    """The derate file that the tool reads, with every point's figures."""
    lines = [f"# Written by `{equations.PEAK_WRITER}` from {netlist}. Do not edit by hand.",
             "# The lock margin is derated by the tool's largest overstatement of K's peak at these points.",
             f"derate = {worst_overstatement(rows):.4f}", ""]
    for row in rows:
        lines += ["[[point]]", f'name = "{row.point.name}"', f"vcm_tool = {row.vcm_tool:.4f}",
                  f"k_tool = {row.k_tool:.4f}", f"vcm_ngspice = {row.vcm_sim:.4f}", f"k_ngspice = {row.k_sim:.4f}", ""]
    return "\n".join(lines)


def peak_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - point", "     - tool peak vcm (V)", "     - tool K peak (1/V)", "     - ngspice peak vcm (V)",
             "     - ngspice K peak (1/V)", "     - distance", "     - derated lock margin"]
    for row in rows:
        lines += [f"   * - ``{row.point.name}``", f"     - {row.vcm_tool:.3f}", f"     - {row.k_tool:.4f}",
                  f"     - {row.vcm_sim:.3f}", f"     - {row.k_sim:.4f}", f"     - {row.error_pct:+.1f} %",
                  f"     - {row.margin_pct:+.1f} %"]
    return "\n".join(lines) + "\n"


# K AGAINST VCM OVER THE WHOLE RANGE
@dataclass(frozen=True)
class Curve:
    point: equations.Point
    tool: list        # (vcm, K) of the design equations
    ngspice: list     # (vcm, K) of ngspice's DC sweep
    lock: tuple       # the tool's vcm and K where K meets the target


CURVE_FALL = 0.02  # the curve ends past the peak where the tool's K has fallen to this share of it


def run_curves(sizes, points, fit_folder, design_targets, netlist, runs, kit="sky130A", jobs=None,
               table_folder=tables.FOLDER, progress=False):
    """A Curve for every point: K from the input threshold to past the peak, by the tool and by ngspice's
    sweep of peak_deck over the same vcm."""
    predicted, sweeps = {}, []
    for point in points:
        core = equations.build(sizes, point, fit_folder, design_targets, table_folder)
        tool = core.k_curve(fall=CURVE_FALL)
        start, stop = tool[0][0], tool[-1][0]
        vcm_lock = core.lock()[0]
        predicted[point.name] = (tool, (vcm_lock, core.k(vcm_lock)))
        sweeps.append(spice.Sweep(f"curve_{point.name}", peak_deck(kit, point, netlist, start, stop,
                                                                   design_targets.full_scale), ["curve.txt"]))
    folders = spice.run(sweeps, runs, jobs=jobs, progress=progress)
    curves = []
    for point in points:
        table = spice.read_table(folders[f"curve_{point.name}"] / "curve.txt", 2)
        tool, lock = predicted[point.name]
        curves.append(Curve(point, tool, [tuple(row) for row in table], lock))
    return curves
