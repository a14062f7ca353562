import pytest

from isoquart import estimate, kit, netlist, sizes
from isoquart.netlist import NetlistError

from conftest import CELLS, PDK_ROOT, ROOT, build_netlists, ngspice_op

VDD = 1.8
GATE = 0.8
TOLERANCE = 0.15  # of the load drop; a factor of 2 in R or W, or a swapped terminal, is far outside

DECK = """* combiner operating point
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {netlist}
.temp 27
vdd vdd 0 {vdd}
vg g 0 {gate}
xdut g g out vdd 0 {cell}
.control
op
print v(out)
.endc
.end
"""


# HAND ESTIMATE AGAINST NGSPICE
@pytest.mark.parametrize("cell", CELLS)
def test_estimate_against_ngspice(cell, hand_netlists, terms, tmp_path):
    # on the hand sizes, whose lengths the hand terms cover; the writer draws every size alike
    path = hand_netlists / f"{cell}.spice"
    hand = estimate.output_voltage(netlist.read(path, cell), terms, VDD, GATE, GATE)
    deck = DECK.format(pdk=PDK_ROOT, netlist=path, vdd=VDD, gate=GATE, cell=cell)
    simulated = ngspice_op(tmp_path / cell, deck, ["v(out)"])["v(out)"]
    drop_hand, drop_simulated = VDD - hand, VDD - simulated
    assert drop_simulated > 0.01
    assert abs(drop_hand - drop_simulated) <= TOLERANCE * drop_simulated, (hand, simulated)


def test_segment_against_ngspice(tmp_path):
    deck = f"""* one load segment
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
v1 top 0 1
xr top 0 0 sky130_fd_pr__res_high_po_2p85 l=15.19 mult=1
.control
op
print -1/i(v1)
.endc
.end
"""
    simulated = ngspice_op(tmp_path, deck, ["-1/i(v1)"])["-1/i(v1)"]
    assert estimate.segment_resistance("res_high_po_2p85", 15.19) == pytest.approx(simulated, rel=0.01)


def test_load_matches_model_formula(netlists):
    # one 15.19 um segment of res_high_po_2p85: 115.1 Ohm head + 325 * 15.437 / 2.849 body
    assert estimate.segment_resistance("res_high_po_2p85", 15.19) == pytest.approx(1876.1, abs=1.0)
    load = sizes.load(ROOT / "design" / "sizes.toml")["input_combiner"].load
    _, resistance = estimate.combiner(netlist.read(netlists / "input_combiner.spice", "input_combiner"))
    assert resistance == pytest.approx(load.segments * estimate.segment_resistance(load.model, load.segment_l))


# REPLICA AGAINST CORE
def test_replica_output_matches_core(netlists, tmp_path):
    vcm, half = 0.85, 0.1
    deck = f"""* replica against core
{kit.corner_header("sky130A", 27, "tt", "typ")}.include {netlists / "multiplier_core.spice"}
.include {netlists / "replica.spice"}
vdd vdd 0 {VDD}
vcm vcm 0 {vcm}
vxp xp vcm {half}
vxn xn vcm {-half}
vyp yp vcm {half}
vyn yn vcm {-half}
xcore xp xn yp yn vcm outp_core outn_core vdd 0 multiplier_core
xreplica xp xn yp yn outp_replica outn_replica n1_replica vdd 0 replica
.control
op
let core = v(outp_core) - v(outn_core)
let replica = v(outp_replica) - v(outn_replica)
let n1_core = v(xcore.n1)
let n1 = v(n1_replica)
print core replica n1_core n1
.endc
.end
"""
    found = ngspice_op(tmp_path / "replica", deck, ["core", "replica", "n1_core", "n1"])
    assert found["core"] > 0.01
    assert found["replica"] == pytest.approx(found["core"], rel=0.01)
    assert found["n1"] == pytest.approx(found["n1_core"], abs=1e-3)


# REPEAT BUILD
def test_second_build_gives_same_netlist(netlists, tmp_path):
    again = build_netlists(tmp_path / "again")
    for cell in CELLS:
        first = (netlists / f"{cell}.spice").read_text().splitlines()[1:]
        second = (again / f"{cell}.spice").read_text().splitlines()[1:]
        assert first == second, cell


# BAD NETLISTS
GOOD = """.subckt input_combiner a b out vdd vss
XM1 out a vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XM2 out b vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XR1 r1 vdd vss sky130_fd_pr__res_high_po_2p85 L=15.19 mult=1
XR2 out r1 vss sky130_fd_pr__res_high_po_2p85 L=15.19 mult=1
.ends
"""


def _circuit(text):
    return netlist.parse(text, "case")["input_combiner"]


def test_good_case_reads(terms):
    out = estimate.output_voltage(_circuit(GOOD), terms, VDD, GATE, GATE)
    assert 0 < out < VDD


def test_segment_order_does_not_matter():
    lines = GOOD.splitlines()
    swapped = "\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:])
    assert estimate.combiner(_circuit(swapped))[1] == pytest.approx(estimate.combiner(_circuit(GOOD))[1])


def test_device_order_does_not_matter(terms):
    lines = GOOD.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1]] + lines[3:])
    first = estimate.output_voltage(_circuit(GOOD), terms, VDD, 0.7, 0.9)
    second = estimate.output_voltage(_circuit(swapped), terms, VDD, 0.7, 0.9)
    assert first == pytest.approx(second)


def test_missing_netlist(tmp_path):
    with pytest.raises(NetlistError, match="can't read"):
        netlist.read(tmp_path / "none.spice", "input_combiner")


def test_wrong_cell_name(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(GOOD)
    with pytest.raises(NetlistError, match="no .subckt output_combiner"):
        netlist.read(path, "output_combiner")


@pytest.mark.parametrize("text, message", [
    (GOOD.replace(".ends\n", ""), "has no .ends"),
    ("+ L=1\n" + GOOD, "continuation"),
    (GOOD.replace("XM1", "QM1"), "unexpected element"),
    (GOOD.replace(".subckt input_combiner a b out vdd vss\n", ""), "outside a subcircuit"),
    (GOOD + ".ends\n", ".ends with no .subckt"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.parse(text, "case")


@pytest.mark.parametrize("old, new, message", [
    ("XM1 out a vss vss", "XM1 vss a out vss", "wired"),
    ("XM2 out b vss", "XM2 out a vss", "gates on a a"),
    ("XR2 out r1 vss", "XR2 out r2 vss", "not one series string"),
    ("XR1 r1 vdd vss", "XR1 r1 vdd out", "body on out"),
    ("L=1 W=4 nf=2\nXM2", "L=x W=4 nf=2\nXM2", "no numeric L"),
    ("XR1 r1 vdd vss sky130_fd_pr__res_high_po_2p85", "XR1 r1 vdd vss sky130_fd_pr__res_xhigh_po_2p85", "not a combiner part"),
    ("a b out vdd vss", "b a out vdd vss", "ports are"),
])
def test_miswired_netlist(old, new, message):
    assert old in GOOD
    with pytest.raises(NetlistError, match=message):
        estimate.combiner(_circuit(GOOD.replace(old, new)))


def test_unused_segment_fails():
    text = GOOD.replace(".ends", "XR3 r7 r8 vss sky130_fd_pr__res_high_po_2p85 L=15.19\n.ends")
    with pytest.raises(NetlistError, match="XR3 not in the load string"):
        estimate.combiner(_circuit(text))


def test_length_without_terms(terms):
    with pytest.raises(NetlistError, match="no hand terms"):
        estimate.output_voltage(_circuit(GOOD.replace("L=1 W=4", "L=0.5 W=4")), terms, VDD, GATE, GATE)
