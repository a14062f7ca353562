import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from isoquart import netlist

ROOT = Path(__file__).resolve().parents[1]
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# PORT ORDERS OF THE HAND-WRITTEN NETLIST
PORTS = {
    "bandgap": ["vdd", "vss", "vr", "vxr", "vor", "pbias", "hold"],
    "bandgap_core": ["vdd", "vss", "vg", "ta", "tb", "tc", "tr", "vr", "vxr", "vor"],
    "bandgap_amp": ["vdd", "vss", "vg", "ta", "tb", "g1"],
    "bandgap_startup": ["vdd", "vss", "vg", "tr", "tc", "g1", "hold"],
}
TOP = {
    "XCORE": ("bandgap_core", ["vdd", "vss", "pbias", "ta", "tb", "tc", "tr", "vr", "vxr", "vor"]),
    "XAMP": ("bandgap_amp", ["vdd", "vss", "pbias", "ta", "tb", "g1"]),
    "XSTART": ("bandgap_startup", ["vdd", "vss", "pbias", "tr", "tc", "g1", "hold"]),
}


@pytest.fixture(scope="module")
def circuits(tmp_path_factory):
    """The four subcircuits of bandgap.spice, netlisted from the schematics as `make netlists` does."""
    folder = tmp_path_factory.mktemp("build")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(["make", "-s", f"BUILD={folder}", f"{folder}/netlist/bandgap.spice"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return netlist.parse((folder / "netlist" / "bandgap.spice").read_text(), "bandgap.spice")


@pytest.fixture(scope="module")
def design():
    return tomllib.loads((ROOT / "design" / "bandgap.toml").read_text())


def _count(instance):
    return int(instance.params.get("m") or 1)


def _fingers(circuit, model, w, l):
    return sum(_count(i) for i in circuit.instances
               if i.model == f"sky130_fd_pr__{model}" and i.params.get("w") == w and i.params.get("l") == l)


def _resistor_model(design):
    width = f"{design['resistors']['width']:g}".replace(".", "p")
    return f"sky130_fd_pr__{design['resistors']['model']}_{width}"


# PORTS
@pytest.mark.parametrize("cell", PORTS)
def test_port_order(circuits, cell):
    assert circuits[cell].ports == PORTS[cell]


def test_top_instances(circuits):
    instances = {i.name: (i.model, i.nodes) for i in circuits["bandgap"].instances}
    assert instances == TOP


def test_every_mos_is_one_finger(circuits):
    for cell in ("bandgap_core", "bandgap_amp", "bandgap_startup"):
        for instance in circuits[cell].instances:
            if "fet_" in instance.model:
                assert instance.params.get("nf") == 1, (cell, instance.name)


# CORE
def test_core_pnps(circuits, design):
    pnps = [i for i in circuits["bandgap_core"].instances if i.model == PNP]
    assert sorted(_count(i) for i in pnps) == [1, design["core"]["ratio"]]
    assert all(i.nodes[0] == i.nodes[1] == "vss" for i in pnps)


def test_core_resistor_units(circuits, design):
    core, reference = design["core"], design["reference"]
    resistors = [i for i in circuits["bandgap_core"].instances if i.model.startswith("sky130_fd_pr__res_")]
    assert {i.model for i in resistors} == {_resistor_model(design)}
    assert all(_count(i) == 1 for i in resistors)
    lengths = Counter(i.params["l"] for i in resistors)
    assert lengths == {
        design["resistors"]["core_length"]: 2 * (core["r0_top"] + core["r0_bottom"]) + core["r1"],
        design["resistors"]["reference_length"]: sum(reference[key] for key in
                                                     ("top", "upper", "shunt", "chain", "bottom")),
    }


def test_core_mirrors(circuits, design):
    # one mirror device for the amplifier's diode, the two PNP branches and the reference string
    mirror = design["core"]["mirror"]
    mos = [i for i in circuits["bandgap_core"].instances if "fet_" in i.model]
    assert len(mos) == 4
    assert _fingers(circuits["bandgap_core"], mirror["model"], mirror["w"], mirror["l"]) == 4


# AMPLIFIER
def test_amplifier_devices(circuits, design):
    amp, circuit = design["amplifier"], circuits["bandgap_amp"]
    expected = Counter()
    # two devices of the pair and of the load, each of its own finger count
    for role, devices in (("tail", 1), ("pair", 2), ("load", 2), ("second", 1)):
        device = amp[role]
        expected[(device["model"], device["w"], device["l"])] += devices * device.get("fingers", 1)
    for (model, w, l), fingers in expected.items():
        assert _fingers(circuit, model, w, l) == fingers, (model, w, l)
    mos = [i for i in circuit.instances if "fet_" in i.model]
    assert sum(_count(i) for i in mos) == sum(expected.values())
    second = [i for i in mos if i.nodes[0] == "vg"]
    assert [_count(i) for i in second] == [amp["second"]["fingers"]]


def test_compensation(circuits, design):
    # the nulling units from g1 to gz, then the Miller capacitor with its top plate on gz and its bottom on vg
    amp, circuit = design["amplifier"], circuits["bandgap_amp"]
    units = [i for i in circuit.instances if i.model == _resistor_model(design)]
    assert len(units) == amp["nulling"] and all(i.params["l"] == design["resistors"]["core_length"] for i in units)
    ends = Counter(node for i in units for node in i.nodes[:2])
    assert {node for node, count in ends.items() if count == 1} == {"g1", "gz"}
    capacitors = [i for i in circuit.instances if i.model == "sky130_fd_pr__cap_mim_m3_1"]
    compensation = amp["compensation"]
    assert [(i.nodes, i.params["w"], i.params["l"], _count(i)) for i in capacitors] == [
        (["gz", "vg"], compensation["w"], compensation["l"], compensation["count"])]


# START-UP
def test_startup_devices(circuits, design):
    start, circuit = design["startup"], circuits["bandgap_startup"]
    expected = Counter()
    for role, fingers in (("tail", 1), ("pair", 2), ("injector", 1), ("delay_source", 1), ("delay_cap", 1),
                          ("load", 1 + start["output_load"] + start["hysteresis"])):
        device = start[role]
        expected[(device["model"], device["w"], device["l"])] += fingers
    for (model, w, l), fingers in expected.items():
        assert _fingers(circuit, model, w, l) == fingers, (model, w, l)
    load = start["load"]
    loads = [i for i in circuit.instances if i.model == f"sky130_fd_pr__{load['model']}"
             and i.params.get("w") == load["w"] and i.params.get("l") == load["l"]]
    hysteresis = [i for i in loads if i.nodes[2] != "vss"]
    assert [_count(i) for i in hysteresis] == [start["hysteresis"]]
    injector = [i for i in circuit.instances if i.nodes[0] == "g1"]
    assert len(injector) == 1 and injector[0].params["l"] == start["injector"]["l"]
