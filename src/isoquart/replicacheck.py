"""The replica's lowest input node and K against the core's, by the tool and by ngspice at the loop's vcm."""

from dataclasses import dataclass

from . import equations, kcheck, kit as kits, loop as loops, margincheck, spice, tables
from .spice import SweepError

SLOPE_STEP = 0.005  # V of vcm either side of the lock, for ngspice's slope
FIGURES = ("replica_n1", "core_lowest_node", "k_replica", "k_core", "loop_slope", "vcl")
UNITS = {"replica_n1": "V", "core_lowest_node": "V", "k_replica": "1/V", "k_core": "1/V", "loop_slope": "V/V",
         "vcl": "V"}
# the tool against ngspice, in % of ngspice's figure: the nodes as the margins check holds them, K at our aim
LIMITS_PCT = {"replica_n1": 1.0, "core_lowest_node": 1.0, "k_replica": 3.0, "k_core": 3.0, "loop_slope": 5.0,
              "vcl": 1.0}
# the replica against the core, the tool's distance against ngspice's
NODE_LIMIT = 0.002   # V, of rn1 over the core's lowest input node
K_LIMIT_PCT = 0.5    # percentage points, of the replica's K over the core's
DIODE = ("xdiode d d 0 0 sky130_fd_pr__{model} W={w:g} L={l:g} nf=1 nrd='0.29 / W' nrs='0.29 / W' "
         "sa=0 sb=0 sd=0 mult={fingers} m={fingers}\n")


@dataclass(frozen=True)
class Clamp:
    """The clamp level's leg as the deck draws it: a current into vcl, units of the string down to the diode."""
    current: float     # A
    resistor: str      # the unit's kit model
    length: float      # um, of one unit
    units: int
    diode: object      # sizes.Device whose finger the diode repeats
    fingers: int


@dataclass(frozen=True)
class Row(margincheck.Row):
    @property
    def missed(self):
        return not abs(self.error_pct) <= LIMITS_PCT[self.figure]


@dataclass(frozen=True)
class Pair:
    """The replica against the core at one point: rn1 over the core's lowest input node in V, and the replica's
    K over the core's less one, by the tool and by ngspice."""
    point: equations.Point
    node_tool: float
    node_sim: float
    k_tool: float
    k_sim: float

    @property
    def missed(self):
        return (not abs(self.node_tool - self.node_sim) <= NODE_LIMIT
                or not abs(self.k_tool - self.k_sim) * 100 <= K_LIMIT_PCT)


def deck(kit, point, core_netlist, replica_netlist, vcm, vxr, amplitude, clamp, step=SLOPE_STEP):
    """The replica at the drive VXR at VCM and one STEP either side, the core at the four full-scale sign pairs
    at VCM, and the leg of CLAMP."""
    lines = [f"* replica against core at {point.name}\n",
             kits.corner_header(kit, point.temp, point.process, point.passives),
             f".include {core_netlist}\n", f".include {replica_netlist}\n",
             f"vdd vdd 0 {point.vdd:g}\n", f"vcm vcm 0 {vcm:.6f}\n"]

    # replica at the servo's drive
    for j, shift in enumerate((0.0, step, -step)):
        lines += [f"vs{j} s{j} vcm {shift:.6f}\n", f"vrp{j} rp{j} s{j} {vxr / 2:.6f}\n",
                  f"vrn{j} rn{j} s{j} {-vxr / 2:.6f}\n",
                  f"xr{j} rp{j} rn{j} rp{j} rn{j} routp{j} routn{j} rn1_{j} vdd 0 replica\n"]

    # core at the four full-scale sign pairs
    for i, (sx, sy) in enumerate(kcheck.SIGNS, 1):
        for name, level in ((f"xp{i}", sx * amplitude / 2), (f"xn{i}", -sx * amplitude / 2),
                            (f"yp{i}", sy * amplitude / 2), (f"yn{i}", -sy * amplitude / 2)):
            lines.append(f"v{name} {name} vcm {level:.6f}\n")
        lines.append(f"x{i} xp{i} xn{i} yp{i} yn{i} vcm outp{i} outn{i} vdd 0 multiplier_core\n")

    # clamp level from the tool's current
    lines.append(f"iclamp vdd vcl {clamp.current:.6e}\n")
    nodes = ["vcl"] + [f"u{k}" for k in range(1, clamp.units)] + ["d"]
    lines += [f"xu{k} {a} {b} 0 sky130_fd_pr__{clamp.resistor} L={clamp.length:g} mult=1 m=1\n"
              for k, (a, b) in enumerate(zip(nodes, nodes[1:]), 1)]
    lines.append(DIODE.format(model=clamp.diode.model, w=clamp.diode.finger_w, l=clamp.diode.l,
                              fingers=clamp.fingers))

    # differences are printed whole, because echo gives six digits of each node
    lines += [".control\n", "op\n"]
    printed = [("replica_output", "v(routp0) - v(routn0)"),
               ("replica_rise", "(v(routp1) - v(routn1)) - (v(routp2) - v(routn2))"),
               ("rn1", "v(rn1_0)"), ("vcl", "v(vcl)")]
    printed += [(f"n{node}_1", f"v(x1.n{node})") for node in range(1, 5)]
    printed += [(f"core_output{i}", f"v(outp{i}) - v(outn{i})") for i in range(1, 5)]
    for name, vector in printed:
        lines += [f"let {name}_v = {vector}\n", f"echo {name} = $&{name}_v\n"]
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


NAMES = (["replica_output", "replica_rise", "rn1", "vcl"] + [f"n{node}_1" for node in range(1, 5)]
         + [f"core_output{i}" for i in range(1, 5)])


def measured(folder, vxr, amplitude, step=SLOPE_STEP):
    """ngspice's figures of one run; a missing or garbled line fails."""
    values = spice.printed(folder)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise SweepError(f"{folder}/ngspice.log: no {', '.join(missing[:4])}")
    k = equations.four_point_k(*(values[f"core_output{i}"] for i in range(1, 5)), amplitude)
    return {"replica_n1": values["rn1"], "core_lowest_node": min(values[f"n{node}_1"] for node in range(1, 5)),
            "k_replica": values["replica_output"] / (vxr * vxr), "k_core": k,
            "loop_slope": values["replica_rise"] / (2 * step), "vcl": values["vcl"]}


def predicted(found, vcm):
    """The tool's figures of the loop FOUND at VCM."""
    replica, core, levels = found.replica, found.core, found.levels
    vxr = levels.vxr
    return {"replica_n1": replica.nodes(vcm, vxr, vxr)[0], "core_lowest_node": core.input_node_limits(vcm)[0],
            "k_replica": replica.k(vcm), "k_core": core.k(vcm), "loop_slope": replica.output_slope(vcm, vxr, vxr),
            "vcl": levels.vcl}


def pairs(rows):
    """The replica against the core at each point of ROWS, by the tool and by ngspice."""
    found = {}
    for row in rows:
        found.setdefault(row.point.name, {})[row.figure] = row
    result = []
    for figures in found.values():
        n1, node, kr, kc = (figures[name] for name in ("replica_n1", "core_lowest_node", "k_replica", "k_core"))
        result.append(Pair(n1.point, n1.tool - node.tool, n1.sim - node.sim, kr.tool / kc.tool - 1,
                           kr.sim / kc.sim - 1))
    return result


def run(design, points, fit_folder, design_targets, core_netlist, replica_netlist, refs, cell, runs,
        kit="sky130A", jobs=None, progress=False, table_folder=tables.FOLDER, derate=0.0):
    """Rows of every figure at every point: the tool's and ngspice's, at the loop's vcm and drive."""
    tool, sweeps = {}, []
    output_device = design["output_combiner"].device
    unit_model = f"{cell.resistor}_{cell.width:.2f}".replace(".", "p")
    if refs.clamp_units != int(refs.clamp_units):
        raise equations.DesignError(f"the clamp's {refs.clamp_units:g} units are not a whole number to draw")
    for point in points:
        core = equations.build(design, point, fit_folder, design_targets, table_folder, derate)
        found = loops.build(core, design, fit_folder, refs, cell, table_folder)
        vcm = found.lock()[0]
        if vcm is None:
            raise equations.DesignError(f"{point.name}: the replica's K never reaches the servo's "
                                        f"{found.levels.k:.4f}/V")
        tool[point.name] = (vcm, found.levels.vxr, predicted(found, vcm))
        clamp = Clamp(refs.clamp_current * found.levels.current, unit_model, cell.reference_length,
                      int(refs.clamp_units), output_device, refs.clamp_fingers)
        sweeps.append(spice.Sweep(f"replica_{point.name}",
                                  deck(kit, point, core_netlist, replica_netlist, vcm, found.levels.vxr,
                                       design_targets.full_scale, clamp)))
    folders = spice.run(sweeps, runs, jobs=jobs, progress=progress)
    rows = []
    for point in points:
        vcm, vxr, found = tool[point.name]
        simulated = measured(folders[f"replica_{point.name}"], vxr, design_targets.full_scale)
        rows += [Row(point, vcm, figure, found[figure], simulated[figure]) for figure in FIGURES]
    return rows


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - grid point", "     - loop vcm (V)",
             "     - figure", "     - tool", "     - ngspice", "     - distance", "     - limit"]
    for row in rows:
        lines += [f"   * - ``{row.point.name}``", f"     - {row.vcm:.4f}", f"     - {row.figure} ({UNITS[row.figure]})",
                  f"     - {row.tool:.4g}", f"     - {row.sim:.4g}",
                  f"     - {row.error_pct:+.2f} %{' (miss)' if row.missed else ''}",
                  f"     - {LIMITS_PCT[row.figure]:g} %"]
    return "\n".join(lines) + "\n"


def pair_table(found):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - grid point", "     - rn1 - core node, tool (mV)",
             "     - rn1 - core node, ngspice (mV)", "     - replica K over core K, tool",
             "     - replica K over core K, ngspice"]
    for pair in found:
        mark = " (miss)" if pair.missed else ""
        lines += [f"   * - ``{pair.point.name}``", f"     - {pair.node_tool * 1e3:+.2f}",
                  f"     - {pair.node_sim * 1e3:+.2f}{mark}", f"     - {pair.k_tool * 100:+.2f} %",
                  f"     - {pair.k_sim * 100:+.2f} %{mark}"]
    return "\n".join(lines) + "\n"
