import json
import math
import shutil
from pathlib import Path

import pytest

from isoquart import bandgap, equations, fits, kit, spice
from isoquart.cli import main
from isoquart.equations import DesignError, Mos, Point
from isoquart.fit import pnp as pnp_fit
from isoquart.sizes import SizesError

from conftest import ROOT

KIT = "sky130A"
LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
FITS = ROOT / "design" / "fits"
SIZES = ROOT / "design" / "bandgap.toml"
PNP = "pnp_05v5_W3p40L3p40"
SCHEMATIC_NETLIST = ROOT / "build" / "netlist" / "bandgap.spice"
NODES = {"ta": "xbg.ta", "cs": "xbg.xamp.cs", "cst": "xbg.xstart.cst"}

RAMP = 1e-6   # s, vdd from zero
STOP = 20e-6  # s
VR_TOLERANCE = 0.01
VR_CORNERS = ("tt", "ss_cold_low", "ss_hot_low_rc_high")  # the last takes its PNP from two fitted corners
HEADROOM_TEMPS = (-40, 125)
# Holds ta's share of a 1 % VR error (5 mV), the law's own |Vgs| error in moderate inversion (10 to 15 mV) and
# 10 % of pair current (4 mV in weak inversion), and is a tenth of the amplifier's headroom at tt and 1.62 V.
NODE_TOLERANCE = 0.03  # V


def command(*words):
    return main(["predict", "--bandgap", "--bandgap-sizes", str(SIZES), "--fits", str(FITS), "--limits", str(LIMITS),
                 *words])


def netlist():
    assert SCHEMATIC_NETLIST.is_file(), f"no bandgap netlist at {SCHEMATIC_NETLIST} (make netlists)"
    return SCHEMATIC_NETLIST


# DECKS
def deck(point, path, cell=None, tool=None):
    """The cell started by a vdd ramp and read at the end of the transient; with TOOL, lone devices of the
    amplifier's and the start-up's pair, bulk on source, driven at the tool's currents."""
    lines = [f"* bandgap at {point.name}",
             kit.corner_header(KIT, point.temp, point.process, point.passives) + f".include {path}",
             f"vdd vdd 0 pwl(0 0 {RAMP:g} {point.vdd:g})", "xbg vdd 0 vr vxr vor pbias hold bandgap"]
    ends = {"sim_vr": "vr"}
    if tool:
        ends.update({f"sim_{name}": node for name, node in NODES.items()})
        lines.append("* LONE DEVICES")
        lines.append(f"vlone lone 0 {point.vdd:g}")
        for name, device, current in (("pair", cell.pair, tool.pair_current),
                                      ("startup", cell.startup_pair, tool.startup_current)):
            lines.append(f"x{name} d{name} d{name} lone lone sky130_fd_pr__{device.model} W={device.finger_w:g} "
                         f"L={device.l:g} nf=1 m={device.fingers}")
            lines.append(f"i{name} d{name} 0 {current:.6g}")
            ends[f"sim_lone_{name}"] = f"d{name}"
    control = [f"tran 10n {STOP:g}"]
    control += [f"let {name} = v({node})[length(v({node})) - 1]" for name, node in ends.items()]
    control.append("print " + " ".join(ends))
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


def simulate(sweeps, root):
    folders = spice.run(sweeps, root, jobs=1, progress=False)
    return {name: spice.printed(folder) for name, folder in folders.items()}


def figure(values, name):
    assert name in values, f"ngspice printed no {name}"
    return values[name]


# VR AGAINST NGSPICE
@pytest.mark.parametrize("corner", VR_CORNERS)
def test_vr_against_ngspice(corner, tmp_path):
    point = equations.corner(LIMITS, corner)
    tool = bandgap.build(bandgap.design(SIZES), point, FITS).core.vr
    values = simulate([spice.Sweep(corner, deck(point, netlist()))], tmp_path)[corner]
    ngspice = figure(values, "sim_vr")
    print(f"{corner} ({netlist().name}): tool {tool:.5f} V, ngspice {ngspice:.5f} V, "
          f"{(tool / ngspice - 1) * 100:+.2f} %")
    assert tool == pytest.approx(ngspice, rel=VR_TOLERANCE)


# HEADROOM NODES AGAINST NGSPICE
@pytest.fixture(scope="module")
def headroom(tmp_path_factory):
    cell = bandgap.design(SIZES)
    tools, sweeps = {}, []
    for temp in HEADROOM_TEMPS:
        point = equations.at(equations.corner(LIMITS, "tt"), 1.62, temp)
        tools[temp] = bandgap.build(cell, point, FITS)
        sweeps.append(spice.Sweep(point.name, deck(point, netlist(), cell, tools[temp])))
    found = simulate(sweeps, tmp_path_factory.mktemp("headroom"))
    return {temp: (tools[temp], found[tools[temp].point.name]) for temp in HEADROOM_TEMPS}


def _pair(tool, values):
    return tool.cs - tool.ta, figure(values, "sim_cs") - figure(values, "sim_ta")


def _lone_pair(tool, values):
    return tool.cs - tool.ta, tool.point.vdd - figure(values, "sim_lone_pair")


def _lone_startup(tool, values):
    return tool.cst - min(tool.tr, tool.tc), tool.point.vdd - figure(values, "sim_lone_startup")


QUANTITIES = {"ta": lambda tool, values: (tool.ta, figure(values, "sim_ta")),
              "vsg_pair": _pair,
              "cs": lambda tool, values: (tool.cs, figure(values, "sim_cs")),
              "cst": lambda tool, values: (tool.cst, figure(values, "sim_cst")),
              "vsg_lone_pair": _lone_pair,
              "vsg_lone_startup": _lone_startup}
TAIL = pytest.mark.xfail(strict=True, reason="listed miss: the start-up's tail (pfet_01v8 W 0.42 L 20, gate on vss, "
                                             "in triode) lies outside the fitted lengths, and the tool's law gives it "
                                             "less current than ngspice, so the tool's cst reads 167 to 332 mV low")


@pytest.mark.parametrize("temp", HEADROOM_TEMPS)
@pytest.mark.parametrize("name", ["ta", "vsg_pair", "cs", pytest.param("cst", marks=TAIL), "vsg_lone_pair",
                                  "vsg_lone_startup"])
def test_headroom_node_against_ngspice(headroom, name, temp):
    tool, ngspice = QUANTITIES[name](*headroom[temp])
    print(f"tt 1.62 V {temp} C {name}: tool {tool:.4f} V, ngspice {ngspice:.4f} V, {(tool - ngspice) * 1e3:+.1f} mV")
    assert abs(tool - ngspice) <= NODE_TOLERANCE


# THE CORE'S SOLVER ON A MADE-UP DIODE
class Diode:
    """Ideal diode law with an emitter resistance, so that delta VEB moves with the current."""
    currents = (1e-7, 1e-4)

    def __init__(self, thermal=0.026, saturation=1e-17, emitter=6e3):
        self.thermal, self.saturation, self.emitter = thermal, saturation, emitter

    def veb(self, current):
        return self.thermal * math.log(current / self.saturation) + self.emitter * current

    def veb8(self, current):
        return self.thermal * math.log(current / (8 * self.saturation)) + self.emitter * current / 8

    def delta(self, current):
        return self.veb(current) - self.veb8(current)


def test_delta_veb_solve_on_made_up_diode():
    diode, r0, r1, string = Diode(), 300e3, 30e3, 190e3
    # thermal ln 8 + 7/8 emitter I1 = I1 r1
    expected = diode.thermal * math.log(8) / (r1 - 7 / 8 * diode.emitter)
    core = bandgap.solve(diode, r0, r1, string)
    assert core.i1 == pytest.approx(expected, rel=1e-9)
    assert core.va == pytest.approx(diode.veb(expected), rel=1e-9)
    assert core.current == pytest.approx(expected + core.va / r0, rel=1e-9)
    assert core.vr == pytest.approx(core.current * string, rel=1e-12)


def test_offset_through_the_ptat_current():
    diode, r0, r1, offset = Diode(emitter=0.0), 300e3, 30e3, 5e-3
    plain, moved = bandgap.solve(diode, r0, r1, 1.0), bandgap.solve(diode, r0, r1, 1.0, offset=offset)
    assert moved.va - moved.vb == pytest.approx(offset, rel=1e-12)
    assert moved.i8 == pytest.approx(moved.i1 + offset / r0, rel=1e-12)
    assert moved.vb == pytest.approx(diode.veb8(moved.i8) + moved.i8 * r1, abs=1e-9)
    assert moved.i1 < plain.i1


def test_no_ptat_current_in_the_fitted_range():
    with pytest.raises(DesignError, match="no PTAT current"):
        bandgap.solve(Diode(), 300e3, 10.0, 1.0)


# VEB BETWEEN THE FITTED TEMPERATURES
VG0, XTI, IDEALITY, SCALE = 1.17, 3.5, 1.01, 1e-9
SHIFTS = {"tt": 0.0, "ss": 0.004, "ff": -0.003, "sf": 0.001, "fs": -0.002, "ll": -0.006, "hh": 0.007}


def _made_up_veb(current, temp, shift=0.0):
    """is = SCALE T^XTI exp(-VG0 / (n kT/q))."""
    kelvin = temp + 273.15
    thermal = IDEALITY * equations.BOLTZMANN_OVER_Q * kelvin
    return VG0 + thermal * (math.log(current / SCALE) - XTI * math.log(kelvin)) + shift


@pytest.fixture
def made_up_pnp(tmp_path):
    entries = []
    for corner, shift in SHIFTS.items():
        for temp in pnp_fit.TEMPS:
            thermal = IDEALITY * equations.BOLTZMANN_OVER_Q * (temp + 273.15)
            entries.append({"corner": corner, "temp": temp,
                            "veb": {pnp_fit.label(i): _made_up_veb(i, temp, shift) for i in pnp_fit.CURRENTS},
                            "delta_veb": {pnp_fit.label(i): thermal * math.log(8) for i in pnp_fit.CURRENTS}})
    fits.write(tmp_path, {"device": PNP, "kind": "pnp", "keys": ["corner", "temp"], "model_file": "made up",
                          "entries": entries})
    return tmp_path


@pytest.mark.parametrize("temp", [76, -15, 27, 125])
def test_veb_between_temperatures_follows_the_diode_law(made_up_pnp, temp):
    diode = bandgap.pnp(made_up_pnp, PNP, Point("x", "tt", "typ", 1.8, temp))
    for current in (1.3e-6, 2e-6, 7e-6):
        assert diode.veb(current) == pytest.approx(_made_up_veb(current, temp), abs=2e-6)
    thermal = IDEALITY * equations.BOLTZMANN_OVER_Q * (temp + 273.15)
    assert diode.delta(2e-6) == pytest.approx(thermal * math.log(8), abs=2e-6)


@pytest.mark.parametrize("process, passives, shift", [
    ("ss", "typ", SHIFTS["ss"]), ("tt", "high", SHIFTS["hh"]), ("tt", "low", SHIFTS["ll"]),
    ("ss", "high", SHIFTS["ss"] + SHIFTS["hh"]), ("ff", "low", SHIFTS["ff"] + SHIFTS["ll"])])
def test_pnp_corner_of_process_and_passives(made_up_pnp, process, passives, shift):
    diode = bandgap.pnp(made_up_pnp, PNP, Point("x", process, passives, 1.62, 76))
    assert diode.veb(2e-6) == pytest.approx(_made_up_veb(2e-6, 76, shift), abs=2e-6)


# RANGE OF THE TOOL
@pytest.mark.parametrize("vdd, temp", [(1.62, -40), (1.98, 125), (1.7, 76)])
def test_answers_inside_the_range(vdd, temp):
    found = bandgap.build(bandgap.design(SIZES), Point("x", "tt", "typ", vdd, temp), FITS)
    assert 0.6 < found.core.vr < 0.9


@pytest.mark.parametrize("vdd, temp, message", [
    (1.619, 27, "supply 1.619"), (1.981, 27, "supply 1.981"), (1.8, -40.1, "temperature -40.1"),
    (1.8, 125.1, "temperature 125.1")])
def test_refused_outside_the_range(vdd, temp, message, capsys):
    with pytest.raises(DesignError, match=message):
        bandgap.build(bandgap.design(SIZES), Point("x", "tt", "typ", vdd, temp), FITS)
    assert command("--vdd", f"{vdd}", "--temp", f"{temp}") == 2
    assert message in capsys.readouterr().err


# BAD INPUTS
def _fits_copy(folder, skip=None):
    for path in FITS.glob("*.json"):
        if path.name != skip:
            shutil.copy(path, folder)
    return folder


def test_missing_fit(tmp_path):
    point = equations.corner(LIMITS, "tt")
    with pytest.raises(DesignError, match=f"{PNP}.json: can't read"):
        bandgap.build(bandgap.design(SIZES), point, _fits_copy(tmp_path, f"{PNP}.json"))


def _truncate(path):
    path.write_text(path.read_text()[:500])


def _edit(change):
    def damage(path):
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
    return damage


def _drop_rsh(data):
    for entry in data["entries"]:
        del entry["rsh"]


@pytest.mark.parametrize("device, damage, message", [
    (PNP, _truncate, "not valid JSON"),
    (PNP, _edit(lambda data: data["entries"][4].pop("veb")), "no veb curve"),
    (PNP, _edit(lambda data: data["entries"][4]["veb"].update({"1e-06": "x"})), "not a positive number"),
    ("res_high_po", _edit(_drop_rsh), "lacks or garbles 'rsh'"),
    ("pfet_01v8_lvt", _truncate, "not valid JSON")])
def test_garbled_fit(tmp_path, device, damage, message):
    folder = _fits_copy(tmp_path)
    damage(folder / f"{device}.json")
    with pytest.raises(DesignError, match=message):
        bandgap.build(bandgap.design(SIZES), equations.corner(LIMITS, "tt"), folder)


@pytest.mark.parametrize("old, new, error, message", [
    ("[core]", "[kern]", SizesError, r"no \[core\]"),
    ("r1 = 3 ", "r1 = 0 ", SizesError, "core.r1: expected a whole number"),
    ("startup_tap = 11 ", "startup_tap = 14 ", SizesError, "must lie under"),
    ('pair = {model = "pfet_01v8_lvt"', 'pair = {model = "pfet_99"', SizesError, "pfet_99"),
    ("ratio = 24 ", "ratio = 4 ", DesignError, "1 to 24")])
def test_garbled_sizes(tmp_path, old, new, error, message):
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / "bandgap.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(error, match=message):
        bandgap.build(bandgap.design(path), equations.corner(LIMITS, "tt"), FITS)


def test_missing_sizes(tmp_path):
    with pytest.raises(DesignError, match="can't read the bandgap sizes"):
        bandgap.design(tmp_path / "none.toml")


# WORST HEADROOM AND MISSES
def _figures(amp=0.3, drain=0.3, startup=0.3, mirror=0.3):
    found = dict.fromkeys(bandgap.FIGURES, 1.0)
    found.update(amp_headroom_v=amp, amp_drain_headroom_v=drain, startup_headroom_v=startup,
                 mirror_headroom_v=mirror)
    return found


A, B = Point("a", "tt", "typ", 1.62, -40), Point("b", "ss", "typ", 1.62, 125)


@pytest.mark.parametrize("rows, expected", [
    ([(A, _figures(startup=0.1)), (B, _figures(amp=0.05))], ("b", "amp_headroom_v", 0.05)),
    ([(B, _figures(amp=0.05)), (A, _figures(startup=0.1))], ("b", "amp_headroom_v", 0.05)),
    ([(A, _figures(amp=0.2, mirror=0.1))], ("a", "mirror_headroom_v", 0.1)),
    ([(A, _figures(amp=0.1, mirror=0.2))], ("a", "amp_headroom_v", 0.1)),
    ([(A, _figures(drain=-0.2)), (B, _figures(startup=-0.3))], ("b", "startup_headroom_v", -0.3)),
    ([(B, _figures(startup=-0.3)), (A, _figures(drain=-0.2))], ("b", "startup_headroom_v", -0.3))])
def test_worst_headroom_in_both_orders(rows, expected):
    assert bandgap.worst(rows) == expected


def test_worst_of_nothing():
    with pytest.raises(DesignError, match="no grid point"):
        bandgap.worst([])


def test_negative_headroom_just_past_zero():
    rows = [(A, _figures(startup=-1e-6)), (B, _figures(startup=0.0))]
    assert bandgap.misses(rows) == [("a", "startup_headroom_v", -1e-6)]
    lines = bandgap.table(rows, bandgap.worst(rows)).splitlines()
    assert "-1e-06! (worst)" in lines[1] and "!" not in lines[2]


@pytest.mark.parametrize("low, code", [(1e-6, 0), (-1e-6, 1)])
def test_grid_fails_on_a_negative_headroom(monkeypatch, capsys, low, code):
    class Found:
        def __init__(self, point):
            self.point = point

        def figures(self):
            return _figures(mirror=low) if self.point.name == "ss_1.62V_125C" else _figures()

    monkeypatch.setattr(bandgap, "build", lambda cell, point, folder: Found(point))
    assert command("--grid") == code
    out = capsys.readouterr().out
    assert "ss_1.62V_125C" in next(line for line in out.splitlines() if "(worst)" in line)
    assert f"worst mirror_headroom_v {low:+.3f} V at ss_1.62V_125C" in out


# THE COMMAND
def test_grid_points():
    points = bandgap.grid(LIMITS)
    assert len(points) == 7 * 2 * 3
    assert {point.vdd for point in points} == {1.62, 1.98}
    for point in points:
        assert equations.corner(LIMITS, point.name) == point


def test_point_prints_every_figure(capsys):
    assert command("--corner", "ss_cold_low", "--temp", "27") == 0
    values = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert values["point"].startswith("ss_1.62V_27C")
    for name in bandgap.FIGURES:
        assert math.isfinite(float(values[name].split()[0]))


def test_bandgap_takes_no_rst(capsys):
    assert command("--rst", "x.rst") == 2
    assert "--bandgap takes no --rst" in capsys.readouterr().err


# THE FITTED LAW
def test_gate_voltage_inverts_the_law():
    device = Mos(8.0, 4.0, 1, 0.4, 9e-5, -0.15, 0.04, 0, 0, 0, 0)
    for current in (1e-8, 4e-7, 2e-5):
        assert device.saturated(bandgap.gate_voltage(device, current)) == pytest.approx(current, rel=1e-9)


def test_common_source_shares_the_tail():
    tail = Mos(1.0, 4.0, 1, 0.9, 2.2e-5, -0.3, 0.007, 0, 0, 0, 0)
    pair = Mos(8.0, 8.0, 1, 0.42, 1.5e-5, -0.47, 0.015, 0, 0, 0, 0)
    source, current = bandgap.common_source(tail, 1.25, pair, 0.45, 1.62)
    assert 2 * current == pytest.approx(tail.current(1.25, 1.62 - source), rel=1e-6)
    assert current == pytest.approx(pair.saturated(source - 0.45), rel=1e-12)
