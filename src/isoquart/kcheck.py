"""The tool's K against ngspice on the core netlist, at the vcm that the tool predicts."""

from dataclasses import dataclass
from pathlib import Path

from . import equations, kit as kits, spice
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


def deck(kit, point, netlist, vcm, amplitude):
    """Four copies of the core at the four full-scale sign pairs, K by the same four-point formula."""
    lines = [f"* core K at {point.name}\n", kits.corner_header(kit, point.temp, point.process, point.passives),
             f".include {netlist}\n", f"vdd vdd 0 {point.vdd:g}\n", f"vcm vcm 0 {vcm:.6f}\n"]
    for i, (sx, sy) in enumerate(SIGNS, 1):
        for name, level in ((f"xp{i}", sx * amplitude / 2), (f"xn{i}", -sx * amplitude / 2),
                            (f"yp{i}", sy * amplitude / 2), (f"yn{i}", -sy * amplitude / 2)):
            lines.append(f"v{name} {name} 0 {vcm + level:.6f}\n")
        lines.append(f"x{i} xp{i} xn{i} yp{i} yn{i} vcm outp{i} outn{i} vdd 0 multiplier_core\n")
    difference = " + ".join(f"{'-' if sx * sy < 0 else ''}(v(outp{i}) - v(outn{i}))"
                            for i, (sx, sy) in enumerate(SIGNS, 1))
    lines += [".control\n", "op\n", f"let k = ({difference}) / {4 * amplitude * amplitude:g}\n",
              "echo k_measured = $&k\n", ".endc\n", ".end\n"]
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


def run(sizes, points, fit_folder, design_targets, netlist, runs, kit="sky130A", jobs=None, progress=False):
    """A Row for every point: the tool's vcm and K, and ngspice's K at that vcm."""
    predicted, sweeps = {}, []
    for point in points:
        core = equations.build(sizes, point, fit_folder, design_targets)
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
