import statistics

import pytest

from isoquart import equations, kit, margincheck, sizes, spice
from isoquart.spice import SweepError

from conftest import ROOT, build_netlists

KIT = "sky130A"
LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
CORNERS = ("tt", "ss_hot_low_rc_high")
OFFSET_CORNERS = ("tt", "ff_cold_high")  # the output-stage gain, and with it the offset, peaks at the cold fast corner
INPUT_CORNERS = ((1, 1), (1, -1), (-1, 1), (-1, -1))  # signs of vx and vy at full scale
NODES = ("n1", "n2", "n3", "n4", "outp", "outn")
FREQUENCIES = {"bandwidth": lambda core: core.bandwidth(),
               "pole_input": lambda core: core.poles()[0],
               "pole_output": lambda core: core.poles()[1]}
SAMPLES = 40
SEED = 4409

NODE_TOLERANCE = 0.03  # of the load drop vdd - node
CURRENT_TOLERANCE = 0.05
# Covers the Elmore delays of the load strings, which overstate their delay most at rc high, the Miller
# effect of the output devices, which the tool leaves out, and junction capacitances moving with bias. The
# deck carries only the wiring budget, so wiring beyond it is left to the extracted benches.
BANDWIDTH_TOLERANCE = 0.15
# 40 samples give a sigma with about 11 % standard error, so a factor of 2 still lies far outside.
OFFSET_TOLERANCE = 0.30


# DECKS
def instance(tag, vdd, vcm, vx, vy, ac=False):
    """One core with its own supply and input sources; AC drives x differentially."""
    xp, xn = (" ac 0.5", " ac -0.5") if ac else ("", "")
    return (f"vdd{tag} vdd{tag} 0 {vdd}\n"
            f"vxp{tag} xp{tag} 0 {vcm + vx / 2}{xp}\n"
            f"vxn{tag} xn{tag} 0 {vcm - vx / 2}{xn}\n"
            f"vyp{tag} yp{tag} 0 {vcm + vy / 2}\n"
            f"vyn{tag} yn{tag} 0 {vcm - vy / 2}\n"
            f"x{tag} xp{tag} xn{tag} yp{tag} yn{tag} vcm outp{tag} outn{tag} vdd{tag} 0 multiplier_core")


def core_deck(core, vcm, netlist, operating_points):
    """AC from x with y at full scale, and with OPERATING_POINTS the four full-scale input corners."""
    point, targets = core.point, core.targets
    a = targets.full_scale
    lines = [f"* multiplier core at {point.name}",
             kit.corner_header(KIT, point.temp, point.process, point.passives) + f".include {netlist}",
             f"vcm vcm 0 {vcm}"]
    control = []

    if operating_points:
        lines.append("* FULL-SCALE CORNERS")
        lines += [instance(k, core.vdd, vcm, sx * a, sy * a) for k, (sx, sy) in enumerate(INPUT_CORNERS, 1)]
        control += ["op"] + [f"let idd{k} = -i(vdd{k})" for k in range(1, 5)]
        control += [f"let {name} = v(x1.{name})" for name in NODES[:4]]
        control += ["let outp = v(outp1)", "let outn = v(outn1)",
                    "print " + " ".join(NODES) + " idd1 idd2 idd3 idd4"]

    # the schematic has no wiring, so the tool's wiring budget goes on the inner nodes by their flat names
    lines.append("* AC FROM X")
    lines.append(instance("ac", core.vdd, vcm, 0.0, a, ac=True))
    lines += [f"cwire{k} xac.n{k} 0 {targets.wiring_input}" for k in range(1, 5)]
    lines += [f"cwire{side} out{side}ac 0 {targets.wiring_output}" for side in ("p", "n")]
    # input pole from x to n1, output pole from n1 to the output
    control += ["ac dec 100 1e6 1e10", "set wr_singlescale",
                "let gain = mag(v(outpac) - v(outnac))",
                "let input_stage = mag(v(xac.n1))",
                "let output_stage = gain / input_stage",
                "wrdata ac.txt gain input_stage output_stage"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def offset_deck(core, vcm, netlist, samples=SAMPLES):
    """SAMPLES cores at zero input, each instance drawing its own mismatch."""
    point = core.point
    lines = [f"* multiplier core offset over {samples} mismatch samples",
             kit.header(KIT, point.temp, point.process, point.passives, mismatch=True) + f".include {netlist}",
             f"vdd vdd 0 {core.vdd}", f"vcm vcm 0 {vcm}"]
    lines += [f"x{k} vcm vcm vcm vcm vcm outp{k} outn{k} vdd 0 multiplier_core" for k in range(1, samples + 1)]
    control = ["op"] + [f"let offset{k} = v(outp{k}) - v(outn{k})" for k in range(1, samples + 1)]
    control += [f"print offset{k}" for k in range(1, samples + 1)]
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


# FIXTURES
@pytest.fixture(scope="module")
def cores():
    design = sizes.load(ROOT / "design" / "sizes.toml")
    targets = equations.targets(ROOT / "design" / "multiplier.toml")
    found = {}
    for name in CORNERS + OFFSET_CORNERS:
        core = equations.build(design, equations.corner(LIMITS, name), ROOT / "design" / "fits", targets)
        found[name] = (core, core.lock()[0])
    return found


@pytest.fixture(scope="module")
def simulated(cores, tmp_path_factory):
    """Every deck once, in parallel."""
    build = tmp_path_factory.mktemp("build")
    netlist = build_netlists(build) / "multiplier_core.spice"
    sweeps = [spice.Sweep(name, core_deck(*cores[name], netlist, operating_points=name == "tt")) for name in CORNERS]
    sweeps += [spice.Sweep(f"offset_{name}", offset_deck(*cores[name], netlist), seed=SEED) for name in OFFSET_CORNERS]
    folders = spice.run(sweeps, tmp_path_factory.mktemp("runs"), progress=False)
    found = {name: spice.printed(folder) for name, folder in folders.items()}
    for name in CORNERS:
        table = spice.read_table(folders[name] / "ac.txt", 4)
        for column, figure in enumerate(FREQUENCIES, 1):
            try:
                found[name][figure] = margincheck.bandwidth([(row[0], row[column]) for row in table])
            except SweepError as error:
                found[name][f"{figure} error"] = str(error)
    return found


def figure(simulated, run, name):
    values = simulated[run]
    assert name in values, values.get(f"{name} error", f"run {run} printed no {name}")
    return values[name]


# NODE VOLTAGES
@pytest.mark.parametrize("index, name", list(enumerate(NODES)))
def test_node_voltage(cores, simulated, index, name):
    core, vcm = cores["tt"]
    a = core.targets.full_scale
    tool = core.nodes(vcm, a, a)[index]
    ngspice = figure(simulated, "tt", name)
    assert abs(tool - ngspice) <= NODE_TOLERANCE * (core.vdd - ngspice), (tool, ngspice)


def test_lowest_input_node(cores, simulated):
    core, vcm = cores["tt"]
    tool = core.input_node_limits(vcm)[0]
    ngspice = min(figure(simulated, "tt", name) for name in NODES[:4])
    assert abs(tool - ngspice) <= NODE_TOLERANCE * (core.vdd - ngspice), (tool, ngspice)


# BANDWIDTH
FEEDFORWARD = pytest.mark.xfail(reason="listed miss: ngspice's input nodes roll off far above the tool's input "
                                       "pole, because the gate-to-drain transcapacitance of the 3.96 um input "
                                       "devices feeds the gate forward, and the tool has no such path")


@pytest.mark.parametrize("name, corner", [
    pytest.param("bandwidth", "tt", marks=FEEDFORWARD), pytest.param("bandwidth", "ss_hot_low_rc_high",
                                                                       marks=FEEDFORWARD),
    pytest.param("pole_input", "tt", marks=FEEDFORWARD), pytest.param("pole_input", "ss_hot_low_rc_high",
                                                                        marks=FEEDFORWARD),
    ("pole_output", "tt"), ("pole_output", "ss_hot_low_rc_high")])
def test_bandwidth(cores, simulated, corner, name):
    core, _ = cores[corner]
    tool = FREQUENCIES[name](core)
    ngspice = figure(simulated, corner, name)
    assert tool == pytest.approx(ngspice, rel=BANDWIDTH_TOLERANCE), (tool, ngspice)


# SUPPLY CURRENT
def test_supply_current(cores, simulated):
    core, vcm = cores["tt"]
    ngspice = max(figure(simulated, "tt", f"idd{k}") for k in range(1, 5))
    assert core.supply_current(vcm) == pytest.approx(ngspice, rel=CURRENT_TOLERANCE)


# OFFSET
@pytest.mark.parametrize("corner", OFFSET_CORNERS)
def test_offset_sigma(cores, simulated, corner):
    core, vcm = cores[corner]
    offsets = [figure(simulated, f"offset_{corner}", f"offset{k}") for k in range(1, SAMPLES + 1)]
    assert len(set(offsets)) == SAMPLES, "the instances share one mismatch draw"
    tool, samples = core.offset_sigma(vcm), statistics.stdev(offsets)
    print(f"{corner}: tool {tool * 1e3:.3f} mV, {SAMPLES} samples {samples * 1e3:.3f} mV, "
          f"{(tool / samples - 1) * 100:+.1f} %")
    assert tool == pytest.approx(samples, rel=OFFSET_TOLERANCE)


# THE SIZING'S OFFSET BUDGET BY SAMPLES
BUDGET_SAMPLES = 200  # one sigma of a sigma near 5 %


@pytest.mark.parametrize("corner", OFFSET_CORNERS)
def test_offset_budget_by_samples(cores, tmp_path, corner):
    # the search scales the tool's sigma by offset_sigma_scale; the samples must hold the budget by the margin
    core, vcm = cores[corner]
    netlist = build_netlists(tmp_path / "build") / "multiplier_core.spice"
    folder = spice.run_one(spice.Sweep("offset", offset_deck(core, vcm, netlist, BUDGET_SAMPLES), seed=SEED),
                           tmp_path)
    values = spice.printed(folder)
    offsets = [values[f"offset{k}"] for k in range(1, BUDGET_SAMPLES + 1)]
    sigma = statistics.stdev(offsets)
    targets = core.targets
    print(f"{corner}: {BUDGET_SAMPLES} samples {sigma * 1e3:.3f} mV, tool {core.offset_sigma(vcm) * 1e3:.3f} mV, "
          f"ratio {sigma / core.offset_sigma(vcm):.3f}")
    assert 3 * sigma * 1e3 <= targets.offset_budget * (1 - targets.margin)
