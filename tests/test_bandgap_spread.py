import math
import shutil
from pathlib import Path

import pytest

from isoquart import bandgap, bandgapcheck, bench, equations
from isoquart.bandgap import Draw, Parts
from isoquart.bench import BenchError
from isoquart.cli import main
from isoquart.equations import DesignError

from conftest import ROOT
from test_bandgap import Diode

LIMITS = ROOT / "signoff" / "multiplier.limits.toml"
SIZES = ROOT / "design" / "bandgap.toml"
TT = equations.Point("tt", "tt", "typ", 1.8, 27)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

NETLIST = """.subckt bandgap_core vdd vss vg vr
XMP0 vg vg vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRA1 vr ra_1 vss sky130_fd_pr__res_high_po_0p69 L=32 mult=1 m=1
XQ2 vss vss eb sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24 mult=24
.ends
.subckt bandgap_amp vdd vss ta tb g1
XMA da ta cs cs sky130_fd_pr__pfet_01v8_lvt L=20 W=15 nf=1 mult=2 m=2
XRM1 g1 gz vss sky130_fd_pr__res_high_po_0p69 L=32 mult=1 m=1
.ends
"""


# QUIETING ALL BUT ONE GROUP
def _models(text):
    return {line.split()[0]: next(word for word in line.split() if "sky130_fd_pr__" in word)
            for line in text.splitlines() if line.startswith("X")}


def test_quiet_keeps_the_group_and_wraps_the_rest():
    text = bandgapcheck.quiet(NETLIST, "mirrors")
    models = _models(text)
    assert models["XMP0"] == "sky130_fd_pr__pfet_01v8"
    for name in ("XRA1", "XQ2", "XMA", "XRM1"):
        assert models[name].startswith("quiet") and models[name].endswith(_models(NETLIST)[name])
    # the continuation line is joined, so every parameter reaches the wrapper
    line = next(line for line in text.splitlines() if line.startswith("XMP0"))
    assert "sa=0 sb=0 sd=0 mult=1 m=1" in line
    # one wrapper for each model and set of parameters: the PNP, both resistors, the pair
    assert "mismatch_factor=0" in text and text.count(".subckt quiet") == 3


def test_quiet_wrapper_passes_every_parameter_but_m():
    text = bandgapcheck.quiet(NETLIST, "amplifier pair")
    wrapper = next(line for line in text.splitlines() if line.startswith(".subckt quiet") and "pnp" in line)
    assert wrapper.split()[-2:] == ["mult=1", "mismatch_factor=0"]
    inner = text.splitlines()[text.splitlines().index(wrapper) + 1]
    assert inner.endswith("sky130_fd_pr__pnp_05v5_W3p40L3p40 mult={mult}")


def test_quiet_puts_a_device_of_an_unnamed_subcircuit_in_the_rest():
    # XRM1 of the amplifier shares its stem with no group of the amplifier
    models = _models(bandgapcheck.quiet(NETLIST, bandgapcheck.REST))
    assert models["XRM1"] == "sky130_fd_pr__res_high_po_0p69"
    assert models["XRA1"].startswith("quiet")


def test_quiet_refuses_an_unknown_group():
    with pytest.raises(BenchError, match="no device group 'tails'"):
        bandgapcheck.quiet(NETLIST, "tails")


def test_quiet_refuses_a_group_that_the_netlist_lacks():
    with pytest.raises(BenchError, match="no device of the group 'amplifier load'"):
        bandgapcheck.quiet(NETLIST, "amplifier load")


# THE TOOL'S SHARES AGAINST THE SAMPLES
def _samples(sigma, count=40):
    """Values of exactly SIGMA over mean about 1 (alternating, so the sample sigma is SIGMA to first order)."""
    spread = sigma * math.sqrt((count - 1) / count)
    return [1 + spread * (1 if k % 2 else -1) for k in range(count)]


def test_samples_helper_gives_its_sigma():
    assert bandgapcheck.spread(_samples(0.01))[2] == pytest.approx(0.01, rel=1e-3)


def test_every_takes_the_root_sum_of_squares_and_rest_zero():
    split = {"amplifier pair": 0.003, "mirrors": 0.004}
    found = bandgapcheck.shares(split, {bandgapcheck.EVERY: _samples(0.005), bandgapcheck.REST: _samples(0.001),
                                        "mirrors": _samples(0.004)})
    by_group = {share.group: share for share in found}
    assert by_group[bandgapcheck.EVERY].tool == pytest.approx(0.005)
    assert by_group[bandgapcheck.REST].tool == 0.0
    assert by_group["mirrors"].distance == pytest.approx(0.0, abs=2e-3)


def test_shares_refuse_a_group_without_a_tool_figure():
    with pytest.raises(BenchError, match="no sigma for the group 'PNPs'"):
        bandgapcheck.shares({"mirrors": 0.004}, {"PNPs": _samples(0.001)})


@pytest.mark.parametrize("tool, missed", [(1.205, True), (1.195, False), (0.795, True), (0.805, False)])
def test_share_just_past_the_agreement_in_both_signs(tool, missed):
    found = bandgapcheck.shares({"mirrors": tool * 0.004}, {"mirrors": _samples(0.004)})
    assert bool(bandgapcheck.share_misses(found)) == missed


def test_rest_is_not_judged():
    found = bandgapcheck.shares({}, {bandgapcheck.REST: _samples(0.002)})
    assert bandgapcheck.share_misses(found) == []


@pytest.mark.parametrize("sigma, missed", [(0.0151, True), (0.0149, False)])
def test_spread_just_past_its_limit(sigma, missed):
    found = bandgapcheck.shares({"mirrors": sigma}, {bandgapcheck.EVERY: _samples(sigma)})
    assert bool(bandgapcheck.spread_misses(found, 0.015)) == missed


def test_spread_of_one_group_is_not_judged_against_the_limit():
    found = bandgapcheck.shares({"mirrors": 0.02}, {"mirrors": _samples(0.02)})
    assert bandgapcheck.spread_misses(found, 0.015) == []


def test_spread_limit_is_the_locked_row():
    assert bandgapcheck.spread_limit(LIMITS) == 0.015


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = \"bandgap_vr\"\nmax = 1\n", "no single row bandgap_vr_mismatch"),
    ("[[spec]]\nname = \"bandgap_vr_mismatch\"\nmax = \"1.5 %\"\n", "no single row bandgap_vr_mismatch"),
    ("[[spec]]\nname = \"bandgap_vr_mismatch\"\n", "no single row bandgap_vr_mismatch"),
])
def test_spread_limit_refuses_a_missing_or_garbled_row(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        bandgapcheck.spread_limit(path)


# THE SPLIT ON A MADE-UP DIODE
PARTS = Parts(top=90e3, bottom=210e3, r1=45e3, string=190e3)


def test_draw_of_nothing_is_the_plain_core():
    plain = bandgap.solve_draw(Diode(), Parts(0.0, 300e3, 45e3, 190e3))
    assert plain == bandgap.solve(Diode(), 300e3, 45e3, 190e3)


def test_offset_at_the_taps_holds_their_difference():
    core = bandgap.solve_draw(Diode(), PARTS, Draw(offset=2e-3))
    share = PARTS.bottom / (PARTS.top + PARTS.bottom)
    assert share * core.va - share * core.vb == pytest.approx(2e-3, rel=1e-9)


def test_reference_leg_and_string_move_vr_one_to_one():
    plain = bandgap.solve_draw(Diode(), PARTS).vr
    assert bandgap.solve_draw(Diode(), PARTS, Draw(mirror_r=0.01)).vr == pytest.approx(1.01 * plain, rel=1e-9)
    assert bandgap.solve_draw(Diode(), PARTS, Draw(string=-0.02)).vr == pytest.approx(0.98 * plain, rel=1e-9)


def test_ptat_leg_error_by_hand():
    # with the taps at va and vb, an error e of the vb leg's current makes I8 = I1 + e I, and with an ideal diode
    # I8 r1 = kT/q ln(8 I1 / I8), so the PTAT term I8 r1 falls by kT/q e I / I8 to first order
    diode, error = Diode(emitter=0.0), 1e-4
    parts = Parts(0.0, 300e3, 45e3, 190e3)
    plain = bandgap.solve_draw(diode, parts)
    moved = bandgap.solve_draw(diode, parts, Draw(mirror_b=error))
    expected = -diode.thermal * error * plain.current / plain.i8
    assert (moved.i8 - plain.i8) * parts.r1 == pytest.approx(expected, rel=0.02)


def test_split_of_single_terms():
    diode = Diode()
    plain = bandgap.solve_draw(diode, PARTS).vr
    split = bandgap.spread(diode, PARTS, [("mirrors", Draw(mirror_r=0.003)), ("reference string", Draw(string=0.004))],
                           plain)
    assert split["mirrors"] == pytest.approx(0.003, rel=1e-6)
    assert split["reference string"] == pytest.approx(0.004, rel=1e-6)
    assert split["amplifier pair"] == 0.0


def test_terms_of_one_group_add_in_squares():
    diode = Diode()
    plain = bandgap.solve_draw(diode, PARTS).vr
    split = bandgap.spread(diode, PARTS, [("mirrors", Draw(mirror_r=0.003)), ("mirrors", Draw(mirror_r=0.004))],
                           plain)
    assert split["mirrors"] == pytest.approx(0.005, rel=1e-6)


def test_string_sigma_by_hand():
    # 1 + 4 units in series above vxr, then 2 units against 24 + 1: R = 5 + 2 * 25 / 27 = 6.852 units, and each
    # unit's share is (dR / dR_unit)^2: 1 above vxr, (25/27)^4 for the shunt's and (2/27)^4 for the chain's
    cell = bandgap.design(SIZES)
    weight = 5 + 2 * (25 / 27) ** 4 + 25 * (2 / 27) ** 4
    assert bandgap.string_sigma(cell, 0.01) == pytest.approx(0.01 * math.sqrt(weight) / (5 + 50 / 27), rel=1e-9)


def test_mirror_sigma_by_hand():
    law = equations.Mos(24, 12, 1, 0.9, 60e-6, 0.0, 0.0, 0.0, 0.0, 6e-3, 1e-3)
    vgs, current = 1.2, law.saturated(1.2)
    # square law: gm / I = 2 / Vov = 6.67 per volt, under the weak-inversion limit of 29.8 per volt at 27 C
    expected = math.hypot(2 / 0.3 * 6e-3 / math.sqrt(24 * 12), 1e-3 / math.sqrt(24 * 12))
    assert bandgap.mirror_sigma(law, vgs, current, 27) == pytest.approx(expected, rel=1e-3)


def test_transconductance_is_held_at_the_weak_inversion_limit():
    law = equations.Mos(24, 12, 1, 0.9, 60e-6, 0.0, 0.0, 0.0, 0.0, 6e-3, 1e-3)
    current = law.saturated(0.905)   # Vov of 5 mV, where the square law's 2 / Vov is 400 per volt
    limit = current / (bandgap.SLOPE * equations.BOLTZMANN_OVER_Q * 300.15)
    assert bandgap.transconductance(law, 0.905, current, 27) == pytest.approx(limit, rel=1e-9)


def test_split_at_tt_names_every_group():
    cell = bandgap.design(SIZES)
    found = bandgap.build(cell, equations.corner(LIMITS, "tt"), ROOT / "design" / "fits")
    assert set(found.split) == set(bandgap.GROUPS)
    assert all(value > 0 for value in found.split.values())
    assert found.vr_sigma == pytest.approx(math.sqrt(sum(value ** 2 for value in found.split.values())))


# THE GROUP RUNS
FAKE = """.subckt bandgap vdd vss vr vxr vor pbias hold
rvr vdd vr 100k
rl vr vss 70k
rx vr vxr 100k
ry vxr vss 25k
ro vxr vor 240k
rz vor vss 10k
rp vdd pbias 100k
rh hold vss 1meg
.ends
"""


@needs_ngspice
def test_group_runs_read_each_sample(tmp_path):
    netlist = tmp_path / "fake.spice"
    netlist.write_text(FAKE)
    found = bandgapcheck.run_groups(netlist, TT, tmp_path / "runs", 2, [bandgapcheck.EVERY])
    # vr: 100k from vdd against 70k in parallel with 100k + (25k in parallel with 250k)
    load = 1 / (1 / 70e3 + 1 / (100e3 + 1 / (1 / 25e3 + 1 / 250e3)))
    assert found[bandgapcheck.EVERY] == pytest.approx([1.8 * load / (100e3 + load)] * 2, rel=1e-3)


@needs_ngspice
def test_group_runs_fail_on_a_run_that_prints_no_vr(tmp_path):
    netlist = tmp_path / "fake.spice"
    netlist.write_text(FAKE.replace("rl vr vss 70k", "rl vr vss 70k\nbroken vr"))
    with pytest.raises(bench.SweepError):
        bandgapcheck.run_groups(netlist, TT, tmp_path / "runs", 2, [bandgapcheck.EVERY])


def test_group_runs_refuse_a_netlist_without_the_group(tmp_path):
    netlist = tmp_path / "fake.spice"
    netlist.write_text(FAKE)
    with pytest.raises(BenchError, match="no device of the group 'mirrors'"):
        bandgapcheck.run_groups(netlist, TT, tmp_path / "runs", 2, ["mirrors"])


def test_command_refuses_an_unknown_group(capsys):
    assert main(["bandgap-spread", "--group", "tails", "--limits", str(LIMITS)]) == 2
    assert "no group 'tails'" in capsys.readouterr().err


def test_command_refuses_one_sample(capsys):
    assert main(["bandgap-spread", "--samples", "1", "--limits", str(LIMITS)]) == 2
    assert "a spread needs two or more" in capsys.readouterr().err


def test_sample_log_that_is_garbled_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("vr_v = 0.74x\n")
    with pytest.raises(BenchError):
        bench.read_log(tmp_path, ("vr_v",))


def test_sample_log_that_is_missing_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.read_log(tmp_path / "nothing", ("vr_v",))


@needs_ngspice
def test_quieted_netlist_without_mismatch_is_the_cell(tmp_path):
    # the wrappers must hand every parameter to the kit's devices, so the cell is the same without mismatch
    netlist = ROOT / "build" / "netlist" / "bandgap.spice"
    assert netlist.is_file(), f"no bandgap netlist at {netlist} (make netlists)"
    quiet = tmp_path / "group_mirrors.spice"
    quiet.write_text(bandgapcheck.quiet(netlist.read_text(), "mirrors"))
    decks = {name: bench.deck(bandgapcheck.VR_DECK, path, TT) for name, path in (("cell", netlist), ("quiet", quiet))}
    found = bench.run(decks, tmp_path / "runs", ("vr_v",), jobs=2)
    assert found["quiet"]["vr_v"] == found["cell"]["vr_v"]
