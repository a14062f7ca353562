"""The sizing's margins against ngspice on the core netlist at the weakest grid points."""

import math
from dataclasses import dataclass

from . import equations, kcheck, kit as kits, margins, spice, tables
from .spice import SweepError

SIGNS = kcheck.SIGNS
AC_START = 1e6    # Hz
AC_STOP = 1e10
AC_POINTS = 100   # per decade
FIGURES = ("lowest_input_node", "lowest_output_node", "idd_ua", "bw_mhz", "linearity_pct", "k_per_v",
           "full_scale_mv", "k_peak")
UNITS = {"lowest_input_node": "V", "lowest_output_node": "V", "idd_ua": "uA", "bw_mhz": "MHz",
         "linearity_pct": "%", "k_per_v": "1/V", "full_scale_mv": "mV", "k_peak": "1/V"}


@dataclass(frozen=True)
class Row:
    point: equations.Point
    vcm: float
    figure: str
    tool: float
    sim: float

    @property
    def error_pct(self):
        return (self.tool - self.sim) / abs(self.sim) * 100


def weakest(cores, replica_n, count=3):
    """COUNT grid points: where each margin kind is least, taken from the least kind up, each point once,
    with that margin and its name."""
    least = {}
    for core in cores:
        for name, value in margins.of(core, replica_n)[0].items():
            if value is not None and (name not in least or value < least[name][0]):
                least[name] = (value, name, core)
    found = []
    for value, name, core in sorted(least.values(), key=lambda item: (item[0], margins.NAMES.index(item[1]))):
        if all(core.point.name != other.point.name for *_, other in found):
            found.append((value, name, core))
    return found[:count]


def deck(kit, point, netlist, vcm, amplitude):
    """Four copies of the core at the full-scale sign pairs, each on its own supply, and a fifth with y at
    plus full scale and a differential AC drive on x."""
    lines = [f"* core margins at {point.name}\n", kits.corner_header(kit, point.temp, point.process, point.passives),
             f".include {netlist}\n", f"vcm vcm 0 {vcm:.6f}\n"]
    for i, (sx, sy) in enumerate(SIGNS + ((0, 1),), 1):
        lines.append(f"vdd{i} vdd{i} 0 {point.vdd:g}\n")
        for name, level, ac in ((f"xp{i}", sx * amplitude / 2, 0.5), (f"xn{i}", -sx * amplitude / 2, -0.5),
                                (f"yp{i}", sy * amplitude / 2, 0), (f"yn{i}", -sy * amplitude / 2, 0)):
            drive = f" ac {ac:g}" if i == 5 and ac else ""
            lines.append(f"v{name} {name} vcm dc {level:.6f}{drive}\n")
        lines.append(f"x{i} xp{i} xn{i} yp{i} yn{i} vcm outp{i} outn{i} vdd{i} 0 multiplier_core\n")

    # linearity: one port swept by vsw, the other held at plus and minus full scale
    lines += ["vsw sw 0 dc 0\n", f"vddl vddl 0 {point.vdd:g}\n"]
    for i, (port, other) in enumerate((("x", 1), ("x", -1), ("y", 1), ("y", -1)), 6):
        held = "y" if port == "x" else "x"
        lines += [f"e{port}p{i} {port}p{i} vcm sw 0 0.5\n", f"e{port}n{i} {port}n{i} vcm sw 0 -0.5\n",
                  f"v{held}p{i} {held}p{i} vcm dc {other * amplitude / 2:.6f}\n",
                  f"v{held}n{i} {held}n{i} vcm dc {-other * amplitude / 2:.6f}\n",
                  f"x{i} xp{i} xn{i} yp{i} yn{i} vcm outp{i} outn{i} vddl 0 multiplier_core\n"]
    lines += [".control\n", "op\n"]
    for i in range(1, 5):
        lines += [f"let idd{i} = -i(vdd{i})\n", f"echo idd{i} = $&idd{i}\n"]
        for node, vector in [(node, f"x{i}.{node}") for node in ("n1", "n2", "n3", "n4")] + [
                ("outp", f"outp{i}"), ("outn", f"outn{i}")]:
            lines += [f"let {node}_{i} = v({vector})\n", f"echo {node}_{i} = $&{node}_{i}\n"]
    lines += ["set wr_singlescale\n", f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}\n",
              "let gain = mag(v(outp5) - v(outn5))\n", "wrdata gain.txt gain\n",
              f"dc vsw {-amplitude:.6f} {amplitude:.6f} {2 * amplitude / (equations.LINEARITY_STEPS - 1):.6f}\n"]
    lines += [f"let out{i} = v(outp{i}) - v(outn{i})\n" for i in range(6, 10)]
    lines += ["wrdata linearity.txt out6 out7 out8 out9\n", ".endc\n", ".end\n"]
    return "".join(lines)


def bandwidth(curve, where="gain"):
    """The first frequency where the gain falls to its low-frequency value over root 2, interpolated in
    the logarithm of frequency; a curve that never falls that far is refused."""
    if len(curve) < 2:
        raise SweepError(f"{where}: fewer than two points")
    if any(f <= 0 or g <= 0 for f, g in curve):
        raise SweepError(f"{where}: a frequency or gain that is not positive")
    target = curve[0][1] / math.sqrt(2)
    for (f0, g0), (f1, g1) in zip(curve, curve[1:]):
        if g0 >= target > g1:
            share = (g0 - target) / (g0 - g1)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    raise SweepError(f"{where}: the gain never falls 3 dB below its value at {curve[0][0]:g} Hz")


def measured(folder, amplitude):
    """The simulated figures of one run: lowest input node with both ports high, lowest output node with
    one port high and the other low, largest supply current, bandwidth, linearity, and K from the four
    full-scale sign pairs with the full-scale output K a^2."""
    values = spice.printed(folder)
    names = [f"{node}_{i}" for i in range(1, 5) for node in ("n1", "n2", "n3", "n4", "outp", "outn")]
    names += [f"idd{i}" for i in range(1, 5)]
    missing = [name for name in names if name not in values]
    if missing:
        raise SweepError(f"{folder}/ngspice.log: no {', '.join(missing[:4])}")
    curve = [tuple(row) for row in spice.read_table(folder / "gain.txt", 2)]
    sweep = spice.read_table(folder / "linearity.txt", 5, equations.LINEARITY_STEPS)
    inputs = [row[0] for row in sweep]
    linearity = max(equations.endpoint_linearity(inputs, [row[k] for row in sweep], str(folder / "linearity.txt"))
                    for k in range(1, 5))
    lowest_output = min(values[f"{out}_{i}"] for i in (2, 3) for out in ("outp", "outn"))
    # the copies 1 to 4 carry the sign pairs of SIGNS: (+, +), (+, -), (-, +), (-, -)
    k = equations.four_point_k(*(values[f"outp_{i}"] - values[f"outn_{i}"] for i in range(1, 5)), amplitude)
    return {"k_per_v": k, "full_scale_mv": k * amplitude ** 2 * 1e3,
            "lowest_input_node": min(values[f"n{node}_1"] for node in range(1, 5)),
            "lowest_output_node": lowest_output,
            "idd_ua": max(values[f"idd{i}"] for i in range(1, 5)) * 1e6,
            "bw_mhz": bandwidth(curve, str(folder / "gain.txt")) / 1e6, "linearity_pct": linearity}


def predicted(core, vcm):
    a = core.targets.full_scale
    return {"lowest_input_node": core.input_node_limits(vcm)[0],
            "lowest_output_node": min(min(core.nodes(vcm, a, -a)[4:]), min(core.nodes(vcm, -a, a)[4:])),
            "idd_ua": core.supply_current(vcm) * 1e6, "bw_mhz": core.bandwidth() / 1e6,
            "linearity_pct": core.linearity(vcm), "k_per_v": core.k(vcm),
            "full_scale_mv": core.full_scale_output(vcm) * 1e3}


def run(sizes, points, fit_folder, design_targets, netlist, runs, kit="sky130A", jobs=None, progress=False,
        table_folder=tables.FOLDER, derate=0.0):
    """Rows of every figure at every point: the tool's and ngspice's, at the tool's lock vcm."""
    tool, sweeps = {}, []
    for point in points:
        core = equations.build(sizes, point, fit_folder, design_targets, table_folder, derate)
        vcm = core.lock()[0]
        tool[point.name] = (vcm, predicted(core, vcm))
        sweeps.append(spice.Sweep(f"margins_{point.name}", deck(kit, point, netlist, vcm, design_targets.full_scale),
                                  ["gain.txt", "linearity.txt"]))
    folders = spice.run(sweeps, runs, jobs=jobs, progress=progress)
    peaks = {row.point.name: row for row in kcheck.run_peak(sizes, points, fit_folder, design_targets, netlist,
                                                             runs, kit, jobs, table_folder=table_folder)}
    rows = []
    for point in points:
        vcm, found = tool[point.name]
        simulated = measured(folders[f"margins_{point.name}"], design_targets.full_scale)
        rows += [Row(point, vcm, figure, found[figure], simulated[figure]) for figure in FIGURES[:-1]]
        peak = peaks[point.name]
        rows.append(Row(point, peak.vcm_tool, "k_peak", peak.k_tool, peak.k_sim))
    return rows


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - grid point", "     - figure", "     - tool",
             "     - ngspice", "     - distance"]
    for row in rows:
        lines += [f"   * - ``{row.point.name}``", f"     - {row.figure} ({UNITS[row.figure]})",
                  f"     - {row.tool:.4g}", f"     - {row.sim:.4g}", f"     - {row.error_pct:+.1f} %"]
    return "\n".join(lines) + "\n"
